import math
import re

import numpy as np
import pytest

from receiver_measure import benches, noise_gain
from receiver_measure.waveform import MeasurementError
from test_benches import figures_of, write_table

VCM = 0.6
GAINS = {40e3: 3.05, 80e3: 2.95, 1e6: 3.25}
TONE_V = {40e3: 1.3e-3, 80e3: 0.92e-3, 1e6: 1e-3}


def write_run(folder, gains=GAINS, drift=50e-6, cm_offset=2e-3, stop=25.5e-6, step=5e-9, probe_n_extra=0.0):
    """A record whose I output carries each probe tone times its gain, with an offset, a slow drift and a Q channel at rest."""
    folder.mkdir(parents=True, exist_ok=True)
    t = np.arange(0.0, stop + step / 2, step)
    omega = {frequency: 2 * math.pi * frequency * t for frequency in GAINS}
    probe_p = TONE_V[40e3] * np.sin(omega[40e3]) + TONE_V[80e3] * np.sin(omega[80e3] + 0.4) + 0.2e-3 * np.sin(3 * omega[40e3])
    probe_n = TONE_V[1e6] * np.sin(omega[1e6]) + probe_n_extra * np.sin(omega[40e3])
    output = (
        -4e-3
        + drift * (t - t[-1]) / 25e-6
        + gains[40e3] * TONE_V[40e3] * np.sin(omega[40e3] - 0.3)
        + gains[80e3] * TONE_V[80e3] * np.sin(omega[80e3] + 0.4 - 0.5)
        + 2.0 * 0.2e-3 * np.sin(3 * omega[40e3])
        - gains[1e6] * TONE_V[1e6] * np.sin(omega[1e6] - 0.8)
    )
    common = VCM + cm_offset
    write_table(folder / noise_gain.TABLE_FILE, "time", t, {
        "v(bb_ip)": common + output / 2,
        "v(bb_in)": common - output / 2,
        "v(bb_qp)": np.full(len(t), common + 1e-3),
        "v(bb_qn)": np.full(len(t), common - 1e-3),
        "v(xrx.vcm)": np.full(len(t), VCM),
        "probe_p": probe_p,
        "probe_n": probe_n,
    })


def write_circuit(folder, bench, corner, feedback="l=7.5"):
    """A run.sp and cells.spice as signoff leaves them, with the TIA's feedback resistor as given."""
    (folder / "run.sp").write_text(
        f"* run at {corner}, 1.8 V, 27 C\n.param vdd=1.8\n.subckt tia inp inn outp outn\n"
        f"xrfp outp inn vss sky130_fd_pr__res_high_po w=5.73 {feedback}\n.ends tia\nxtia a b c d tia\n.end\n"
    )
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n.subckt tia_ota inp inn\nr1 inp inn 1k\n.ends tia_ota\n")


def write_estimate(runs, corner, gain, feedback="l=7.5"):
    folder = noise_gain.run_folder(runs, "rf_noise", corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text(f"nf_db = 2.9187\nnoise_gain_held = 1.51\nnoise_gain_running = {gain}\n")
    write_circuit(folder, "rf_noise", corner, feedback)


def write_corner(runs, corner, estimate, gains=GAINS, feedback="l=7.5"):
    folder = noise_gain.run_folder(runs, "clocked_noise_gain", corner)
    write_run(folder, gains=gains)
    write_circuit(folder, "clocked_noise_gain", corner)
    write_estimate(runs, corner, estimate, feedback)


# one run

def test_known_tones_give_their_gains(tmp_path, capsys):
    write_run(tmp_path)
    benches.run("clocked_noise_gain", tmp_path)
    figures = figures_of(capsys)
    assert figures["noise_gain_40khz"] == pytest.approx(GAINS[40e3], rel=1e-3)
    assert figures["noise_gain_80khz"] == pytest.approx(GAINS[80e3], rel=1e-3)
    assert figures["noise_gain_1000khz"] == pytest.approx(GAINS[1e6], rel=1e-3)
    assert figures["cm_offset_mv"] == pytest.approx(2.0, abs=1e-3)


def test_swapped_tones_are_told_apart(tmp_path, capsys):
    write_run(tmp_path, gains={40e3: 1.5, 80e3: 3.0, 1e6: 3.25})
    benches.run("clocked_noise_gain", tmp_path)
    figures = figures_of(capsys)
    assert figures["noise_gain_40khz"] == pytest.approx(1.5, rel=1e-3)
    assert figures["noise_gain_80khz"] == pytest.approx(3.0, rel=1e-3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="was not written"):
        benches.run("clocked_noise_gain", tmp_path)


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path)
    table = tmp_path / noise_gain.TABLE_FILE
    table.write_text(table.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(MeasurementError, match="not a number"):
        benches.run("clocked_noise_gain", tmp_path)


def test_missing_column_fails(tmp_path):
    write_run(tmp_path)
    table = tmp_path / noise_gain.TABLE_FILE
    table.write_text(table.read_text().replace("probe_n", "probe_x", 1))
    with pytest.raises(MeasurementError, match="'probe_n' is missing"):
        benches.run("clocked_noise_gain", tmp_path)


def test_short_record_fails(tmp_path):
    write_run(tmp_path, stop=25.2e-6)
    with pytest.raises(MeasurementError, match="short of"):
        benches.run("clocked_noise_gain", tmp_path)


def test_drifting_output_fails(tmp_path):
    write_run(tmp_path, drift=2e-3)
    with pytest.raises(MeasurementError, match="has not settled"):
        benches.run("clocked_noise_gain", tmp_path)


def test_common_mode_away_from_vcm_fails(tmp_path):
    write_run(tmp_path, cm_offset=40e-3)
    with pytest.raises(MeasurementError, match="not at its operating point"):
        benches.run("clocked_noise_gain", tmp_path)


def test_tone_on_both_probes_fails(tmp_path):
    write_run(tmp_path, probe_n_extra=0.1e-3)
    with pytest.raises(MeasurementError, match="probe_n carries the 40 kHz tone"):
        benches.run("clocked_noise_gain", tmp_path)


# the record

def test_table_known_answer(tmp_path):
    write_corner(tmp_path, "tt", 3.24)
    write_corner(tmp_path, "ss_hot", 3.41, gains={40e3: 3.2, 80e3: 3.1, 1e6: 3.4})
    text, below = noise_gain.table(tmp_path, ["tt", "ss_hot"])
    assert below == []
    assert re.search(r"^tt\s+3\.050\s+2\.950\s+3\.250\s+3\.240\s+at or above the record \(\+6\.2%\)$", text, re.M)
    assert re.search(r"^ss_hot\s+3\.200\s+3\.100\s+3\.400\s+3\.410\s+at or above the record \(\+6\.6%\)$", text, re.M)
    assert "at or above the largest in-channel figure at every corner" in text


@pytest.mark.parametrize("low", ["tt", "ss_hot"])
def test_estimate_below_the_record_at_one_corner(tmp_path, low):
    for corner in ("tt", "ss_hot"):
        write_corner(tmp_path, corner, 2.90 if corner == low else 3.24)
    text, below = noise_gain.table(tmp_path, ["tt", "ss_hot"])
    high = "ss_hot" if low == "tt" else "tt"
    assert below == [low]
    assert re.search(rf"^{low}\s.*below the record \(-4\.9%\)$", text, re.M)
    assert re.search(rf"^{high}\s.*at or above the record", text, re.M)
    assert f"reads below the largest in-channel figure at {low}," in text


def test_main_writes_the_table_and_fails_when_below(tmp_path):
    write_corner(tmp_path, "tt", 2.90)
    with pytest.raises(SystemExit) as stop:
        noise_gain.main([str(tmp_path / "table.txt"), str(tmp_path), "tt"])
    assert stop.value.code == 1
    assert "below the record" in (tmp_path / "table.txt").read_text()


def test_estimate_without_its_figure_fails(tmp_path):
    write_corner(tmp_path, "tt", 3.24)
    log = noise_gain.run_folder(tmp_path, "rf_noise", "tt") / "post.log"
    log.write_text("nf_db = 2.9187\n")
    with pytest.raises(MeasurementError, match="holds no noise_gain_running"):
        noise_gain.table(tmp_path, ["tt"])


def test_missing_corner_fails(tmp_path):
    write_corner(tmp_path, "tt", 3.24)
    with pytest.raises(MeasurementError, match="was not written"):
        noise_gain.table(tmp_path, ["tt", "ss_hot"])


def test_estimate_of_another_circuit_fails(tmp_path):
    write_corner(tmp_path, "tt", 3.24, feedback="l=11.8")
    with pytest.raises(MeasurementError, match=r"different circuits \(tia\)"):
        noise_gain.table(tmp_path, ["tt"])


def test_estimate_at_another_corner_fails(tmp_path):
    write_corner(tmp_path, "tt", 3.24)
    run = noise_gain.run_folder(tmp_path, "rf_noise", "tt") / "run.sp"
    run.write_text(run.read_text().replace("run at tt", "run at ss_hot"))
    with pytest.raises(MeasurementError, match="different conditions"):
        noise_gain.table(tmp_path, ["tt"])
