import math
import re
from pathlib import Path

import numpy as np
import pytest

from receiver_measure import benches, supply_leads
from receiver_measure.waveform import MeasurementError
from test_benches import figures_of, two_pole, write_loop, write_table

ROOT = Path(__file__).resolve().parents[1]
BAND = np.linspace(450e6, 960e6, 52)
REFLECTION = 0.2
GM = 0.04


def write_run(folder, lead=1.0, gm=GM, reflection=REFLECTION, gain=0.95, phase_deg=-6.0, deck_edit=None, band=BAND):
    """A run whose pin sees reflection from 50 ohm, whose outputs carry gm each and i_p / -i_n = gain at phase_deg."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches" / "supply_leads.sp").read_text()
    for name in ("lnta_rx", "tia"):
        deck = deck.replace(f".include spice/{name}.spice", f".include {ROOT}/spice/{name}.spice")
    deck = deck.replace(".endc\n.end", f".endc\n.param vdd=1.8 lead={lead}\n.end")
    if deck_edit:
        deck = deck_edit(deck)
    (folder / "run.sp").write_text(deck)

    v_pin = np.full(len(band), (1 + reflection) / 2, dtype=complex)
    v_pin[len(band) // 2] = (1 + reflection / 2) / 2
    write_table(folder / "band.txt", "frequency", band,
                {"v_pin": v_pin, "i_p": gm * v_pin, "i_n": -gm * v_pin})
    i_p = gain * np.exp(1j * math.radians(phase_deg)) * 1e-3
    write_table(folder / "balance.txt", "frequency", [960e6], {"i_p": np.array([i_p]), "i_n": np.array([-1e-3 + 0j])})
    frequency = np.logspace(2, 10.3, 167)
    write_loop(folder, "am", frequency, two_pole(frequency, 20.0, 5e6, 5e9))


def write_corner(bench, corner, **leads):
    write_run(bench / f"{corner}_lead_0.0", lead=0.0)
    write_run(bench / f"{corner}_lead_1.0", lead=1.0, **leads)


# one run

def test_run_prints_known_figures(tmp_path, capsys):
    write_run(tmp_path)
    benches.run("supply_leads", tmp_path)
    figures = figures_of(capsys)
    assert figures["gm_ms"] == pytest.approx(GM * 1e3, rel=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(REFLECTION), abs=1e-4)
    assert figures["imbalance_db"] == pytest.approx(-20 * math.log10(0.95), abs=1e-4)
    assert figures["imbalance_deg"] == pytest.approx(6.0, abs=1e-4)
    assert 80 < figures["am_pm_deg"] < 100


def test_deck_unlike_the_receiver_fails(tmp_path):
    write_run(tmp_path, deck_edit=lambda deck: deck.replace("xtia_q q_p q_n", "xtia_q q_n q_p"))
    with pytest.raises(MeasurementError, match="differ from lnta_rx"):
        benches.run("supply_leads", tmp_path)


def test_sweep_outside_the_band_fails(tmp_path):
    write_run(tmp_path, band=np.linspace(450e6, 900e6, 52))
    with pytest.raises(MeasurementError, match="not 450 to 960 MHz"):
        benches.run("supply_leads", tmp_path)


def test_garbled_band_table_fails(tmp_path):
    write_run(tmp_path)
    table = tmp_path / "band.txt"
    table.write_text(table.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(MeasurementError, match="not a number"):
        benches.run("supply_leads", tmp_path)


# the record

def test_table_known_answer(tmp_path):
    write_corner(tmp_path, "tt", gm=GM * 10 ** (-0.1 / 20), phase_deg=-7.0)
    write_corner(tmp_path, "ss_hot")
    text, needed = supply_leads.table(tmp_path, ["tt", "ss_hot"])
    assert not needed
    rows = [line for line in text.splitlines() if line.startswith(("tt ", "ss_hot "))]
    assert [row.split()[0] for row in rows] == ["tt"] * 7 + ["ss_hot"] * 7
    assert re.search(r"^tt\s+Gm at 960 MHz\s+40\.00 mS\s+39\.54 mS\s+-0\.100 dB$", text, re.M)
    assert re.search(r"^tt\s+Phase imbalance at 960 MHz\s+6\.00 deg\s+7\.00 deg\s+\+1\.000 deg$", text, re.M)
    assert "by at most 0.100 dB (at tt)" in text
    assert "by at most 1.000 degrees (at tt)" in text


@pytest.mark.parametrize("worse", ["tt", "ss_hot"])
def test_verdict_takes_the_worse_corner(tmp_path, worse):
    for corner in ("tt", "ss_hot"):
        move_db = 0.6 if corner == worse else 0.1
        write_corner(tmp_path, corner, gm=GM * 10 ** (-move_db / 20))
    text, needed = supply_leads.table(tmp_path, ["tt", "ss_hot"])
    assert needed
    assert f"by at most 0.600 dB (at {worse})" in text
    assert "needs decoupling" in text


def test_phase_crossing_180_degrees_is_a_move(tmp_path):
    write_run(tmp_path / "tt_lead_0.0", lead=0.0, phase_deg=1.5)
    write_run(tmp_path / "tt_lead_1.0", lead=1.0, phase_deg=-1.5)
    text, needed = supply_leads.table(tmp_path, ["tt"])
    assert needed
    assert "by at most 3.000 degrees" in text


def test_missing_run_fails(tmp_path):
    write_corner(tmp_path, "tt")
    write_run(tmp_path / "ss_hot_lead_0.0", lead=0.0)
    with pytest.raises(MeasurementError, match="needs 0 and 1"):
        supply_leads.table(tmp_path, ["tt", "ss_hot"])


def test_missing_corner_fails(tmp_path):
    write_corner(tmp_path, "tt")
    with pytest.raises(MeasurementError, match="the record needs"):
        supply_leads.table(tmp_path, ["tt", "ss_hot"])


def test_unreadable_lead_fails(tmp_path):
    write_corner(tmp_path, "tt")
    deck = tmp_path / "tt_lead_1.0" / "run.sp"
    deck.write_text(deck.read_text().replace("lead=1.0", "lead=one"))
    with pytest.raises(MeasurementError, match="not a number"):
        supply_leads.table(tmp_path, ["tt"])
