import math
import re
from pathlib import Path

import pytest

from receiver_measure import benches, budget, noise_table
from receiver_measure.waveform import MeasurementError
from test_rf_noise import OUTSIDE, SCHEMATIC_CORE, write_run

ROOT = Path(__file__).resolve().parents[1]
SOURCE_DENSITY = 4 * noise_table.BOLTZMANN * noise_table.SOURCE_K * noise_table.SOURCE_OHM

# baseband output noise shares at 100 kHz
BASEBAND = {
    "onoise.m.xrx.xtia_i.xota.xm1p.msky130_fd_pr__pfet_01v8_lvt": 0.85,
    "onoise.m.xrx.xtia_q.xota.xmt.msky130_fd_pr__pfet_01v8": 0.05,
    "onoise_r.xrx.xtia_i.xrfp.rbody": 0.06,
    "onoise.m.xrx.xbias.xm1.msky130_fd_pr__nfet_01v8": 0.03,
    "onoise.m.xrx.xmix.xm1.msky130_fd_pr__nfet_01v8": 0.01,
}
V_PIN = 0.5
GM = 0.04
TRANSIMPEDANCE = 1000.0


def write_table(path, names, values):
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    row = " ".join(f"{value.real:.10e} {value.imag:.10e}" for value in values)
    path.write_text(f"{header}\n 1.0e+05 {row}\n")


def write_bb_run(folder, excess=1.0, source_k=290.0, transimpedance_seen=TRANSIMPEDANCE):
    """A bb_noise run whose baseband noise alone gives a noise factor of 1 + excess."""
    write_run(folder, "noise_core_schematic.spice", {**SCHEMATIC_CORE, **OUTSIDE}, source_k=source_k)
    (folder / "noise_contributions.txt").rename(folder / "bb_rf_noise.txt")
    write_table(folder / "bb_rf_ac.txt", ["v_pin", "i_p", "i_n"], [V_PIN, GM * V_PIN, -GM * V_PIN])
    write_table(folder / "bb_tia_ac.txt", ["v_out"], [complex(0, TRANSIMPEDANCE)])

    gain = GM * budget.MIXER_FACTOR * TRANSIMPEDANCE
    output = gain * V_PIN * math.sqrt(2 * SOURCE_DENSITY * excess)
    lines = ["frequency = 1.000000e+05"]
    for name, share in BASEBAND.items():
        lines.append(f"{name} = {math.sqrt(share) * output:.9e}")
    lines += [f"onoise_spectrum = {output:.9e}", f"inoise_spectrum = {output / transimpedance_seen:.9e}"]
    (folder / "bb_tia_noise.txt").write_text("\n".join(lines) + "\n")


def figures_of(capsys):
    printed = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}


def test_baseband_noise_referred_to_the_pin(tmp_path, capsys):
    write_bb_run(tmp_path)
    benches.run("bb_noise", tmp_path)
    figures = figures_of(capsys)
    assert figures["rf_nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert figures["gm_ms"] == pytest.approx(40, rel=1e-6)
    assert figures["tia_transimpedance_ohm"] == pytest.approx(TRANSIMPEDANCE, rel=1e-6)
    assert figures["pin_noise_nv_rthz"] == pytest.approx(V_PIN * math.sqrt(2 * SOURCE_DENSITY) * 1e9, rel=1e-5)
    assert figures["bb_nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert figures["nf_with_bb_db"] == pytest.approx(10 * math.log10(3), abs=1e-4)
    assert figures["nf_added_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-4)
    assert figures["tia_noise_pct"] == pytest.approx(96, abs=1e-3)
    assert figures["bias_noise_pct"] == pytest.approx(3, abs=1e-3)
    assert figures["mixer_noise_pct"] == pytest.approx(1, abs=1e-3)


def test_runs_that_disagree_on_the_transimpedance_fail(tmp_path):
    write_bb_run(tmp_path, transimpedance_seen=900.0)
    with pytest.raises(MeasurementError, match="transimpedance"):
        benches.run("bb_noise", tmp_path)


def test_source_at_wrong_temperature_fails(tmp_path):
    write_bb_run(tmp_path, source_k=300.15)
    with pytest.raises(MeasurementError, match="K, not 290 K"):
        benches.run("bb_noise", tmp_path)


def test_missing_baseband_table_fails(tmp_path):
    write_bb_run(tmp_path)
    (tmp_path / "bb_tia_noise.txt").unlink()
    with pytest.raises(MeasurementError, match="bb_tia_noise.txt was not written"):
        benches.run("bb_noise", tmp_path)


# supply currents of the operating point, in amperes
CURRENTS = {"ref": 20e-6, "core": 12.6e-3, "tia_i": 1.0e-3, "tia_q": 1.0e-3, "bias": 70e-6}


def write_power_run(folder, deck_edit=None, extra_current=0.0, common_mode=0.6, deck_path="power_split.sp",
                    currents=CURRENTS):
    deck = (ROOT / "benches" / deck_path).read_text()
    for name in ("lnta_rx", "lnta_rx_hr", "tia"):
        deck = deck.replace(f".include spice/{name}.spice", f".include {ROOT}/spice/{name}.spice")
    if deck_edit:
        deck = deck_edit(deck)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text("")

    lines = ["v(vdd) = 1.8", f"i(vdd) = {-(sum(currents.values()) + extra_current):.10e}"]
    lines += [f"i(vmeter_{block}) = {current:.10e}" for block, current in currents.items()]
    lines += [f"v({node}) = {common_mode}" for node in ("bb_ip", "bb_in", "bb_qp", "bb_qn")] + ["v(vcm) = 0.6"]
    (folder / "power_op.txt").write_text("\n".join(lines) + "\n")


def test_power_split_adds_up(tmp_path, capsys):
    write_power_run(tmp_path)
    benches.run("power_split", tmp_path)
    figures = figures_of(capsys)
    assert figures["core_mw"] == pytest.approx(1.8 * 12.6, rel=1e-6)
    assert figures["tia_i_mw"] == pytest.approx(1.8, rel=1e-6)
    assert figures["bias_mw"] == pytest.approx(1.8 * 0.09, rel=1e-6)
    assert "ref_mw" not in figures
    parts = sum(figures[f"{block}_mw"] for block in ("core", "tia_i", "tia_q", "bias"))
    assert parts == pytest.approx(figures["total_mw"], rel=1e-6)


def test_unmetered_supply_current_fails(tmp_path):
    write_power_run(tmp_path, extra_current=1e-3)
    with pytest.raises(MeasurementError, match="do not add up"):
        benches.run("power_split", tmp_path)


def test_deck_unlike_the_receiver_fails(tmp_path):
    write_power_run(tmp_path, deck_edit=lambda deck: deck.replace("xtia_q q_p q_n", "xtia_q q_n q_p"))
    with pytest.raises(MeasurementError, match="differ from lnta_rx"):
        benches.run("power_split", tmp_path)


def test_false_operating_point_fails(tmp_path):
    write_power_run(tmp_path, common_mode=1.7)
    with pytest.raises(MeasurementError, match="away from vcm"):
        benches.run("power_split", tmp_path)


def test_garbled_operating_point_fails(tmp_path):
    write_power_run(tmp_path)
    table = tmp_path / "power_op.txt"
    table.write_text(table.read_text().replace("i(vmeter_core) = ", "i(vmeter_core) = x"))
    with pytest.raises(MeasurementError, match="not a number"):
        benches.run("power_split", tmp_path)


HR_CURRENTS = {"ref": 20e-6, "core": 12.6e-3, "tia_0": 1.3e-3, "tia_45": 1.29e-3, "tia_90": 1.31e-3, "tia_135": 1.3e-3,
               "bias": 90e-6}


def write_hr_power_run(folder, deck_edit=None):
    write_power_run(folder, deck_edit, deck_path="hr/power_split.sp", currents=HR_CURRENTS)


def test_hr_power_split_names_each_path_tia(tmp_path, capsys):
    write_hr_power_run(tmp_path)
    benches.run("rx_hr_power_split", tmp_path)
    figures = figures_of(capsys)
    assert figures["tia_45_mw"] == pytest.approx(1.8 * 1.29, rel=1e-6)
    assert figures["tia_90_mw"] == pytest.approx(1.8 * 1.31, rel=1e-6)
    assert figures["bias_mw"] == pytest.approx(1.8 * 0.11, rel=1e-6)
    assert figures["total_mw"] == pytest.approx(1.8 * sum(HR_CURRENTS.values()) * 1e3, rel=1e-6)


def test_hr_deck_with_crossed_recombiner_fails(tmp_path):
    write_hr_power_run(tmp_path, deck_edit=lambda deck: deck.replace("xcomb v0_p v0_n", "xcomb v0_n v0_p"))
    with pytest.raises(MeasurementError, match="differ from lnta_rx_hr"):
        benches.run("rx_hr_power_split", tmp_path)
