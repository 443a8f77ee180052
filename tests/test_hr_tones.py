import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from receiver_measure import benches, hr_tones
from receiver_measure.tones import phasor
from receiver_measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def figures_of(capsys):
    printed = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}


def baseband(t, amplitudes, phases=(0.3, -1.1, 2.0)):
    """A record with the three baseband tones and some LO ripple on top."""
    v = 0.6 + 0.02 * np.cos(2 * math.pi * 960e6 * t)
    for amplitude, phase, frequency in zip(amplitudes, phases, hr_tones.BASEBAND_HZ):
        v = v + amplitude * np.cos(2 * math.pi * frequency * t + phase)
    return v


@pytest.fixture
def record():
    return np.linspace(0.0, 1.2e-6, 60001)


# known answers

def test_rf_frequencies():
    assert hr_tones.rf_frequencies(960e6) == pytest.approx((961e6, 2878e6, 4803e6))


def test_tones_normalised_by_transfer_and_level(record):
    t = record
    v = baseband(t, (0.2, 2e-3, 1e-3))
    tones = hr_tones.output_tones(t, v, 0.1e-6, (1.0, 0.5, 0.25), (1e-3, 2e-3, 4e-3))
    assert tones.amplitudes == pytest.approx((0.2, 2e-3, 1e-3), rel=1e-4)
    assert tones.gains == pytest.approx((200.0, 2.0, 1.0), rel=1e-4)
    assert tones.hr3_db == pytest.approx(40.0, abs=0.01)
    assert tones.hr5_db == pytest.approx(46.02, abs=0.01)


def test_window_is_one_microsecond(record):
    # another baseband tone (4 MHz) must not leak into the three bins
    t = record
    v = baseband(t, (0.2, 2e-3, 1e-3)) + 0.05 * np.cos(2 * math.pi * 4e6 * t)
    tones = hr_tones.output_tones(t, v, 0.15e-6, (1, 1, 1), (1, 1, 1))
    assert tones.amplitudes == pytest.approx((0.2, 2e-3, 1e-3), rel=1e-4)


@pytest.mark.parametrize("worse", ["I", "Q"])
def test_worse_output_is_taken(record, worse):
    t = record
    clean = baseband(t, (0.2, 2e-4, 2e-4))
    dirty = baseband(t, (0.2, 2e-3, 1e-3))
    v_i, v_q = (dirty, clean) if worse == "I" else (clean, dirty)
    rejection = hr_tones.harmonic_rejection(t, v_i, v_q, 0.1e-6, (1, 1, 1), (1, 1, 1), (1, 1, 1))
    assert rejection.hr3_db == pytest.approx(40.0, abs=0.01)
    assert rejection.hr5_db == pytest.approx(46.02, abs=0.01)
    assert rejection.hr3_output == worse
    assert rejection.hr5_output == worse


def test_each_output_keeps_its_own_transfer(record):
    t = record
    v = baseband(t, (0.2, 2e-3, 1e-3))
    rejection = hr_tones.harmonic_rejection(t, v, v, 0.1e-6, (1, 1, 1), (1, 0.5, 1), (1, 1, 1))
    assert rejection.i.hr3_db == pytest.approx(40.0, abs=0.01)
    assert rejection.q.hr3_db == pytest.approx(33.98, abs=0.01)
    assert rejection.hr3_output == "Q"


# eight-phase commutation

def slots(t, lo_hz, k):
    """Path k's ideal commutation: +1 during lo_k, -1 during lo_(k+180), else 0."""
    slot = np.floor(np.mod(t * lo_hz * 8.0 + 1e-6, 8.0)).astype(int)
    return np.where(slot == k // 45, 1.0, 0.0) - np.where(slot == k // 45 + 4, 1.0, 0.0)


def commutated(lo_hz, frequencies, duration=1.05e-6, samples_per_slot=26):
    t = np.arange(round(duration * lo_hz * 8 * samples_per_slot) + 1) / (lo_hz * 8 * samples_per_slot)
    i_d = sum(np.sin(2 * math.pi * frequency * t) for frequency in frequencies)
    return t, i_d, [i_d * slots(t, lo_hz, k) for k in hr_tones.PATHS]


@pytest.mark.parametrize("tone, lead", [(1, 1j), (2, 1j), (3, 1j)])
def test_chosen_sides_land_with_q_leading(tone, lead):
    lo_hz = 96e6
    frequency = hr_tones.rf_frequencies(lo_hz)[tone - 1]
    t, _, paths = commutated(lo_hz, [frequency])
    start, stop = t[-1] - 1e-6, t[-1]
    v0 = phasor(t, paths[0], hr_tones.BASEBAND_HZ[tone - 1], start, stop)
    v90 = phasor(t, paths[2], hr_tones.BASEBAND_HZ[tone - 1], start, stop)
    assert v90 / v0 == pytest.approx(lead, abs=1e-3)


@pytest.mark.parametrize("frequency, lead", [(3 * 96e6 + 2e6, -1j), (5 * 96e6 - 3e6, -1j)])
def test_other_sides_land_with_q_lagging(frequency, lead):
    t, _, paths = commutated(96e6, [frequency])
    start, stop = t[-1] - 1e-6, t[-1]
    offset = abs(frequency - round(frequency / 96e6) * 96e6)
    v0 = phasor(t, paths[0], offset, start, stop)
    v90 = phasor(t, paths[2], offset, start, stop)
    assert v90 / v0 == pytest.approx(lead, abs=1e-3)


def test_recombination_cancels_third_and_fifth():
    lo_hz = 96e6
    t, _, paths = commutated(lo_hz, hr_tones.rf_frequencies(lo_hz))
    v_i, v_q = hr_tones.recombine(paths)
    start, stop = t[-1] - 1e-6, t[-1]
    wanted_i = phasor(t, v_i, 1e6, start, stop)
    wanted_q = phasor(t, v_q, 1e6, start, stop)
    path_gain = 2 / math.pi * math.sin(math.pi / 8)
    assert abs(wanted_i) == pytest.approx(path_gain * 2 * math.sqrt(2) / (2 + math.sqrt(2)), rel=1e-3)
    assert wanted_q / wanted_i == pytest.approx(1j, abs=1e-4)
    rejection = hr_tones.harmonic_rejection(t, v_i, v_q, start, (1, 1, 1), (1, 1, 1), (1, 1, 1))
    assert rejection.hr3_db > 80 and rejection.hr5_db > 80


def test_weight_error_sets_hr3():
    # 1% high on path 45 leaves the 3 LO residue near 20 log10(2.5/e), about 48 dB
    lo_hz = 96e6
    t, _, paths = commutated(lo_hz, hr_tones.rf_frequencies(lo_hz))
    paths[1] = 1.01 * paths[1]
    v_i, v_q = hr_tones.recombine(paths)
    start = t[-1] - 1e-6
    rejection = hr_tones.harmonic_rejection(t, v_i, v_q, start, (1, 1, 1), (1, 1, 1), (1, 1, 1))
    assert 45 < rejection.hr3_db < 52


def test_recombine_takes_four_paths():
    with pytest.raises(MeasurementError, match="four paths"):
        hr_tones.recombine([np.zeros(3)] * 3)


# the hr_commutation bench

def write_commutation(path, frequencies, scale=1.0):
    t, i_d, paths = commutated(960e6, frequencies, samples_per_slot=8)
    columns = {"i(vmix_p)": scale * i_d, "i(vmix_n)": -scale * i_d}
    for k, current in zip(hr_tones.PATHS, paths):
        columns[f"i(vp{k}_p)"] = scale * current
        columns[f"i(vp{k}_n)"] = -scale * current
    data = np.column_stack([t] + list(columns.values()))
    np.savetxt(path, data, fmt="%.12e", header=" ".join(["time"] + list(columns)), comments="")


def test_hr_commutation_figures(tmp_path, capsys):
    write_commutation(tmp_path / "commutation.txt", hr_tones.rf_frequencies(960e6), scale=100e-6)
    benches.run("hr_commutation", tmp_path)
    figures = figures_of(capsys)
    for k in hr_tones.PATHS:
        assert figures[f"path_gain_{k}"] == pytest.approx(2 / math.pi * math.sin(math.pi / 8), rel=1e-3)
    assert figures["mixer_wanted_ua"] == pytest.approx(100.0, rel=1e-3)
    assert figures["hr3_db"] > 70 and figures["hr5_db"] > 70
    assert figures["hr3_db"] == min(figures["hr3_i_db"], figures["hr3_q_db"])


def test_hr_commutation_tone_not_driven_fails(tmp_path):
    frequencies = hr_tones.rf_frequencies(960e6)
    write_commutation(tmp_path / "commutation.txt", frequencies[:2])
    with pytest.raises(MeasurementError, match="unequal"):
        benches.run("hr_commutation", tmp_path)


# missing and garbled inputs

@pytest.mark.parametrize(
    "transfer, levels, message",
    [
        ((1, 1), (1, 1, 1), "three numbers"),
        ((1, 0, 1), (1, 1, 1), "zero or not finite"),
        ((1, math.nan, 1), (1, 1, 1), "zero or not finite"),
        ((1, 1, 1), (1, -1, 1), "not a positive"),
        ((1, 1, 1), (1, 1j, 1), "not a positive"),
        (("one", 1, 1), (1, 1, 1), "three numbers"),
    ],
)
def test_bad_transfer_or_levels_fail(record, transfer, levels, message):
    v = baseband(record, (0.2, 2e-3, 1e-3))
    with pytest.raises(MeasurementError, match=message):
        hr_tones.output_tones(record, v, 0.1e-6, transfer, levels)


def test_window_outside_record_fails(record):
    v = baseband(record, (0.2, 2e-3, 1e-3))
    with pytest.raises(MeasurementError, match="not inside the record"):
        hr_tones.output_tones(record, v, 0.5e-6, (1, 1, 1), (1, 1, 1))


def test_missing_wanted_tone_fails(record):
    v = np.zeros_like(record)
    with pytest.raises(MeasurementError, match="wanted tone is missing"):
        hr_tones.output_tones(record, v, 0.1e-6, (1, 1, 1), (1, 1, 1))


def test_record_with_nan_fails(record):
    v = baseband(record, (0.2, 2e-3, 1e-3))
    v[100] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        hr_tones.output_tones(record, v, 0.1e-6, (1, 1, 1), (1, 1, 1))


def test_hr_commutation_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not written"):
        benches.run("hr_commutation", tmp_path)


@pytest.mark.parametrize("case", ["hr_commutation_garbled.txt", "hr_commutation_short.txt", "hr_commutation_no_path.txt"])
def test_hr_commutation_bad_tables_fail(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "commutation.txt")
    with pytest.raises(MeasurementError):
        benches.run("hr_commutation", tmp_path)
