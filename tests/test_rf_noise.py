import math
import re
import shutil
from pathlib import Path

import pytest

from receiver_measure import noise_estimate, noise_table
from receiver_measure.netlist import read_netlist, subcircuit_devices
from receiver_measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23

# shares of the output noise power outside the core, and the source's half
OUTSIDE = {
    "onoise.m.xrx.xmix.xm1.msky130_fd_pr__nfet_01v8": 0.006,
    "onoise.m.xrx.xmix.xm5.msky130_fd_pr__nfet_01v8": 0.004,
    "onoise.m.xrx.xtia_i.xota.xm1p.msky130_fd_pr__pfet_01v8_lvt": 0.008,
    "onoise.m.xrx.xtia_q.xota.xmt.msky130_fd_pr__pfet_01v8": 0.002,
    "onoise_r.xrx.xtia_i.xrfp.rbody": 0.005,
    "onoise.m.xrx.xbias.xm1.msky130_fd_pr__nfet_01v8": 0.004,
    "onoise_r.xrx.xbias.xr3.rbody": 0.001,
    "onoise_rlo_0": 0.012,
    "onoise_rlo_90": 0.008,
}

SCHEMATIC_CORE = {
    "onoise.m.xrx.xcore.xam1.xm1.msky130_fd_pr__nfet_01v8_lvt": 0.02,
    "onoise.m.xrx.xcore.xam2.xm2.msky130_fd_pr__pfet_01v8_lvt": 0.03,
    "onoise_r.xrx.xcore.xrf.rbody": 0.08,
    "onoise_r.xrx.xcore.xrf.rhead": 0.02,
    "onoise.m.xrx.xcore.xgn1.xm1.msky130_fd_pr__nfet_01v8_lvt": 0.12,
    "onoise.m.xrx.xcore.xgn2.xm2.msky130_fd_pr__pfet_01v8_lvt": 0.08,
    "onoise.m.xrx.xcore.xgp1.xm1.msky130_fd_pr__nfet_01v8_lvt": 0.07,
    "onoise_r.xrx.xcore.xrbn.rbody": 0.02,
    "onoise_r.xrx.xcore.xrbp.rbody": 0.01,
}

EXTRACTED_CORE = {
    "onoise.m.xrx.xcore.xm17.msky130_fd_pr__nfet_01v8_lvt": 0.02,
    "onoise.m.xrx.xcore.xm18.msky130_fd_pr__pfet_01v8_lvt": 0.03,
    "onoise_r.xrx.xcore.xr3.rbody": 0.08,
    "onoise_r.xrx.xcore.xr3.rhead": 0.02,
    "onoise.m.xrx.xcore.x1.msky130_fd_pr__pfet_01v8_lvt": 0.05,
    "onoise.m.xrx.xcore.x6.msky130_fd_pr__nfet_01v8_lvt": 0.05,
    "onoise.m.xrx.xcore.x11.msky130_fd_pr__nfet_01v8_lvt": 0.06,
    "onoise.m.xrx.xcore.x12.msky130_fd_pr__pfet_01v8_lvt": 0.04,
    "onoise.m.xrx.xcore.x2.msky130_fd_pr__nfet_01v8_lvt": 0.04,
    "onoise.m.xrx.xcore.x7.msky130_fd_pr__pfet_01v8_lvt": 0.03,
    "onoise_r.xrx.xcore.x5.rbody": 0.02,
    "onoise_r.xrx.xcore.x9.rbody": 0.01,
    "onoise.m.xrx.xcore.x0.msky130_fd_pr__nfet_01v8_lvt": 2e-6,
    "onoise.m.xrx.xcore.x4.msky130_fd_pr__pfet_01v8_lvt": 0.0,
}

EXPECTED_PCT = {"am": 5, "rf": 10, "gmn": 20, "gmp": 7, "bias_resistors": 3, "mixer": 1, "tia": 1.5, "bias": 0.5, "lo_drivers": 2}


def write_run(folder, core_case, shares, source_k=290.0, gain=0.025, run="noise_run.sp", blocks="noise_blocks.spice"):
    """A run folder as signoff leaves it: run.sp, cells.spice and the noise1 print-out."""
    shutil.copy(CASES / run, folder / "run.sp")
    (folder / "cells.spice").write_text((CASES / core_case).read_text() + (CASES / blocks).read_text())

    source = math.sqrt(4 * BOLTZMANN * source_k * 50) * gain
    total_power = 2 * source**2
    lines = ["frequency = 9.600000e+08", f"onoise_rsource = {source:.9e}", f"onoise_rsource_thermal = {source:.9e}"]
    for name, share in shares.items():
        value = math.sqrt(share * total_power)
        part = ".id" if name.startswith("onoise.m.") else "_thermal"
        lines += [f"{name} = {value:.9e}", f"{name}{part} = {value:.9e}"]
    output = math.sqrt(total_power)
    lines += [f"onoise_spectrum = {output:.9e}", f"inoise_spectrum = {output / gain:.9e}"]
    (folder / "noise_contributions.txt").write_text("\n".join(lines) + "\n")


def rf_figures(folder):
    """F_rf of the run, with the source temperature and group shares printed."""
    part = noise_estimate.rf_part(folder)
    noise_estimate.report_groups(part)
    return part.factor


def figures_of(capsys):
    printed = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}


@pytest.mark.parametrize("core_case, core", [
    ("noise_core_schematic.spice", SCHEMATIC_CORE),
    ("noise_core_extracted.spice", EXTRACTED_CORE),
])
def test_groups_from_nets(tmp_path, capsys, core_case, core):
    write_run(tmp_path, core_case, {**core, **OUTSIDE})
    assert rf_figures(tmp_path) == pytest.approx(2, rel=1e-6)
    figures = figures_of(capsys)
    assert figures["source_k"] == pytest.approx(290, abs=0.01)
    assert figures["source_noise_pct"] == pytest.approx(50, abs=1e-4)
    for group, percent in EXPECTED_PCT.items():
        assert figures[f"{group}_noise_pct"] == pytest.approx(percent, abs=1e-4), group
    assert figures["dummy_noise_pct"] < 1e-3


def test_dummy_that_makes_noise_fails(tmp_path, capsys):
    core = dict(EXTRACTED_CORE)
    core["onoise.m.xrx.xcore.x0.msky130_fd_pr__nfet_01v8_lvt"] = 0.002
    core["onoise.m.xrx.xcore.x2.msky130_fd_pr__nfet_01v8_lvt"] -= 0.002
    write_run(tmp_path, "noise_core_extracted.spice", {**core, **OUTSIDE})
    with pytest.raises(MeasurementError, match="dummy"):
        rf_figures(tmp_path)
    assert figures_of(capsys)["dummy_noise_pct"] == pytest.approx(0.2, abs=1e-4)


def test_core_device_on_unknown_net_fails(tmp_path):
    write_run(tmp_path, "noise_core_extracted.spice", {**EXTRACTED_CORE, **OUTSIDE})
    cells = (tmp_path / "cells.spice").read_text()
    stray = "X23 out_p a_1210_388# vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n.ends\n"
    (tmp_path / "cells.spice").write_text(cells.replace(".ends\n", stray, 1))
    with pytest.raises(MeasurementError, match=r"x23 .* fits no noise group"):
        rf_figures(tmp_path)


SEGMENT_SWITCHES = """X30 a_10_20# seg_en_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15
X31 a_10_90# seg_en_0_b vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=0.15
X32 a_14_20# vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15
X33 seg_en_1_b seg_en_1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X34 load_n0_up out_n vss sky130_fd_pr__res_high_po_2p85 l=4.2
X35 load_n0_up seg_en_0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
"""


def test_segment_switches_are_a_group_of_their_own(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "noise_core_extracted.spice").read_text().replace(".ends", SEGMENT_SWITCHES + ".ends", 1))
    devices = {device.path: noise_table.core_group(device)
               for device in subcircuit_devices(read_netlist(cells), "lnta_core")}
    assert [devices[name] for name in ("x30", "x31", "x32", "x33", "x34", "x35")] == ["switches"] * 6
    assert devices["x6"] == "gmn"


def test_switch_with_its_gate_on_a_signal_net_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    stray = "X30 a_10_20# out_n vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15\n.ends"
    cells.write_text((CASES / "noise_core_extracted.spice").read_text().replace(".ends", stray, 1))
    with pytest.raises(MeasurementError, match=r"x30 .* fits no noise group"):
        [noise_table.core_group(device) for device in subcircuit_devices(read_netlist(cells), "lnta_core")]


def test_resistor_across_wrong_nets_fails(tmp_path):
    write_run(tmp_path, "noise_core_schematic.spice", {**SCHEMATIC_CORE, **OUTSIDE})
    cells = (tmp_path / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(cells.replace("XRbp gate_p_fb out_p", "XRbp gate_p_fb out_n"))
    with pytest.raises(MeasurementError, match="xrbp"):
        rf_figures(tmp_path)


def test_missing_netlist_fails(tmp_path):
    write_run(tmp_path, "noise_core_schematic.spice", {**SCHEMATIC_CORE, **OUTSIDE})
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasurementError, match="cells.spice"):
        rf_figures(tmp_path)


def test_missing_group_fails(tmp_path):
    core = {name: share for name, share in SCHEMATIC_CORE.items() if ".xgp" not in name}
    outside = dict(OUTSIDE, onoise_rlo_0=OUTSIDE["onoise_rlo_0"] + SCHEMATIC_CORE["onoise.m.xrx.xcore.xgp1.xm1.msky130_fd_pr__nfet_01v8_lvt"])
    write_run(tmp_path, "noise_core_schematic.spice", {**core, **outside})
    with pytest.raises(MeasurementError, match="group gmp"):
        rf_figures(tmp_path)


def test_source_at_wrong_temperature_fails(tmp_path):
    write_run(tmp_path, "noise_core_schematic.spice", {**SCHEMATIC_CORE, **OUTSIDE}, source_k=317.15)
    with pytest.raises(MeasurementError, match="K"):
        rf_figures(tmp_path)


def test_device_outside_the_netlist_fails(tmp_path):
    write_run(tmp_path, "noise_core_schematic.spice", {**SCHEMATIC_CORE, **OUTSIDE})
    table = tmp_path / "noise_contributions.txt"
    table.write_text(table.read_text().replace("onoise_rlo_90", "onoise_rstray"))
    with pytest.raises(MeasurementError, match="outside every noise group"):
        rf_figures(tmp_path)


def test_missing_total_fails(tmp_path):
    write_run(tmp_path, "noise_core_schematic.spice", {**SCHEMATIC_CORE, **OUTSIDE})
    (tmp_path / "noise_contributions.txt").write_text("onoise_rsource = 1e-11\n")
    with pytest.raises(MeasurementError, match="onoise_spectrum"):
        rf_figures(tmp_path)


def test_resistor_from_an_output_to_another_port_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    stray = "X36 out_n gate_n vss sky130_fd_pr__res_high_po_2p85 l=4.2\n.ends"
    cells.write_text((CASES / "noise_core_extracted.spice").read_text().replace(".ends", stray, 1))
    with pytest.raises(MeasurementError, match=r"x36 .* fits no noise group"):
        [noise_table.core_group(device) for device in subcircuit_devices(read_netlist(cells), "lnta_core")]


def test_lo_drivers_inside_the_bench_lo_subcircuit():
    patterns = [pattern for group, pattern in noise_table.PATH_GROUPS if group == "lo_drivers"]
    assert any(re.search(pattern, "xlo.rlo_90") for pattern in patterns)
    assert any(re.search(pattern, "rlo_0") for pattern in patterns)
    assert not any(re.search(pattern, "xrx.xlo.rlo_0") for pattern in patterns)
