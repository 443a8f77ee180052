import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from receiver_measure import tones
from receiver_measure.waveform import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"


def uneven_grid(stop, count, seed=11):
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate(([0.0, stop], rng.uniform(0.0, stop, count))))


# phasor

def test_phasor_amplitude_and_phase_on_uneven_grid():
    t = uneven_grid(2e-6, 20000)
    x = 0.25 * np.cos(2 * math.pi * 3e6 * t - 1.1) + 0.4 * np.cos(2 * math.pi * 4e6 * t + 0.3) + 0.1
    value = tones.phasor(t, x, 3e6, 0.0, 2e-6)
    assert abs(value) == pytest.approx(0.25, rel=1e-4)
    assert cmath.phase(value) == pytest.approx(-1.1, abs=1e-4)


def test_phasor_window_between_samples():
    t = uneven_grid(3e-6, 30000, seed=3)
    x = 1e-3 * np.cos(2 * math.pi * 1e6 * t + 2.0) + 0.5 * np.cos(2 * math.pi * 1.5e6 * t)
    value = tones.phasor(t, x, 1e6, 0.4e-6 + 1.3e-11, 2.4e-6 + 1.3e-11)
    assert abs(value) == pytest.approx(1e-3, rel=1e-3)
    assert cmath.phase(value) == pytest.approx(2.0, abs=1e-3)


def test_phasor_of_absent_tone_is_small():
    # a strong neighbour must not leak into a weak product 200 kHz away
    t = uneven_grid(5e-6, 50000, seed=5)
    x = np.cos(2 * math.pi * 1.0e6 * t) + np.cos(2 * math.pi * 1.2e6 * t)
    assert abs(tones.phasor(t, x, 0.8e6, 0.0, 5e-6)) < 1e-6


def test_phasor_rejects_window_of_partial_periods():
    t = np.linspace(0, 2e-6, 20001)
    x = np.cos(2 * math.pi * 1e6 * t)
    with pytest.raises(MeasurementError, match="whole number"):
        tones.phasor(t, x, 1e6, 0.0, 1.5e-6)
    with pytest.raises(MeasurementError, match="whole number"):
        tones.phasor(t, x, 1e6, 0.0, 1e-6 * (1 + 1e-4))


def test_phasor_rejects_window_outside_data():
    t = np.linspace(0, 2e-6, 20001)
    x = np.cos(2 * math.pi * 1e6 * t)
    with pytest.raises(MeasurementError, match="not inside"):
        tones.phasor(t, x, 1e6, 1e-6, 3e-6)
    with pytest.raises(MeasurementError, match="not inside"):
        tones.phasor(t, x, 1e6, -1e-6, 1e-6)


def test_phasor_rejects_bad_samples():
    t = np.linspace(0, 2e-6, 20001)
    x = np.cos(2 * math.pi * 1e6 * t)
    broken = x.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        tones.phasor(t, broken, 1e6, 0.0, 1e-6)
    with pytest.raises(MeasurementError, match="shape"):
        tones.phasor(t, x[:-1], 1e6, 0.0, 1e-6)
    with pytest.raises(MeasurementError):
        tones.phasor(t[::-1], x, 1e6, 0.0, 1e-6)
    with pytest.raises(MeasurementError):
        tones.phasor(t[:1], x[:1], 1e6, 0.0, 1e-6)
    with pytest.raises(MeasurementError):
        tones.phasor(t, x, 0.0, 0.0, 1e-6)


def test_phasor_of_garbled_or_missing_table():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "garbled_table.txt")
    with pytest.raises(MeasurementError, match="was not written"):
        read_wrdata(CASES / "no_such_table.txt")


# sideband, power and frequencies

def test_upper_sideband_keeps_tone_above_lo_and_cancels_image():
    # lo_90 is a quarter period after lo_0: above the LO Q leads I by 90 degrees
    i_phasor = 0.2 * cmath.exp(0.5j)
    assert tones.upper_sideband(i_phasor, 1j * i_phasor) == pytest.approx(2 * i_phasor)
    assert abs(tones.upper_sideband(i_phasor, -1j * i_phasor)) < 1e-15


def test_upper_sideband_matches_mixing_with_delayed_lo():
    lo, offset = 960e6, 1e6
    t = np.linspace(0, 1e-6, 400001)
    rf = np.cos(2 * math.pi * (lo + offset) * t + 0.3)
    i_mixed = rf * np.cos(2 * math.pi * lo * t)
    q_mixed = rf * np.cos(2 * math.pi * lo * (t - 0.25 / lo))
    v_i = tones.phasor(t, i_mixed, offset, 0, 1e-6)
    v_q = tones.phasor(t, q_mixed, offset, 0, 1e-6)
    assert abs(tones.upper_sideband(v_i, v_q)) == pytest.approx(1.0, rel=1e-3)


def test_available_power():
    # 2 mV from 50 ohm is -50 dBm available
    assert tones.available_power_dbm(2e-3) == pytest.approx(-50.0, abs=1e-3)
    assert tones.available_power_dbm(2e-3, 100.0) == pytest.approx(-53.0103, abs=1e-3)
    assert tones.source_peak_volts(-50.0) == pytest.approx(2e-3, rel=1e-6)
    for bad in (0.0, -1e-3, float("nan")):
        with pytest.raises(MeasurementError):
            tones.available_power_dbm(bad)


def test_intermod_frequencies():
    assert tones.intermod_frequencies(961.0e6, 961.2e6) == pytest.approx((960.8e6, 961.4e6))
    assert tones.intermod_frequencies(1.2e6, 1.0e6) == pytest.approx((1.4e6, 0.8e6))


# intercept

def two_tone_cubic(a1, a3, source_peak, f1=1.0e6, f2=1.2e6):
    """Output phasors of y = a1 x + a3 x^3 behind a matched 50 ohm source, x being half the open-circuit voltage."""
    t = uneven_grid(5e-6, 200000, seed=17)
    x = 0.5 * source_peak * (np.cos(2 * math.pi * f1 * t) + np.cos(2 * math.pi * f2 * t + 0.9))
    y = a1 * x + a3 * x**3
    low, high = tones.intermod_frequencies(f1, f2)
    return [abs(tones.phasor(t, y, f, 0.0, 5e-6)) for f in (f1, f2, low, high)]


def test_iip3_of_cubic():
    a1, a3 = 20.0, -800.0
    expected = tones.dbm(4.0 / 3.0 * abs(a1 / a3) / (2 * 50.0))
    source_peak = 2e-3
    input_dbm = tones.available_power_dbm(source_peak)
    assert expected - input_dbm > 30
    fundamental_low, fundamental_high, im3_low, im3_high = two_tone_cubic(a1, a3, source_peak)
    assert tones.iip3_dbm(input_dbm, fundamental_low, fundamental_high, im3_low, im3_high) == pytest.approx(expected, abs=0.1)

    # twice the cubic term reads 3 dB low, sqrt(2) times 1.5 dB
    doubled = two_tone_cubic(a1, 2 * a3, source_peak)
    assert tones.iip3_dbm(input_dbm, *doubled) == pytest.approx(expected - 3.010, abs=0.1)
    raised = two_tone_cubic(a1, math.sqrt(2) * a3, source_peak)
    assert tones.iip3_dbm(input_dbm, *raised) == pytest.approx(expected - 1.505, abs=0.1)


def test_iip3_tracks_input_level():
    a1, a3 = 20.0, -800.0
    expected = tones.dbm(4.0 / 3.0 * abs(a1 / a3) / (2 * 50.0))
    for source_peak in (1e-3, 3e-3):
        input_dbm = tones.available_power_dbm(source_peak)
        measured = tones.iip3_dbm(input_dbm, *two_tone_cubic(a1, a3, source_peak))
        assert measured == pytest.approx(expected, abs=0.1)


def test_iip3_takes_worse_side_in_either_order():
    # an IM3 product 6 dB stronger costs its side 3 dB
    worse_low = tones.intercepts(-30.0, 1.0, 1.0, 2e-3, 1e-3)
    assert worse_low.worse_side == "low"
    assert worse_low.low_dbm == pytest.approx(-3.010, abs=0.001)
    assert worse_low.high_dbm == pytest.approx(0.0, abs=0.001)
    assert tones.iip3_dbm(-30.0, 1.0, 1.0, 2e-3, 1e-3) == pytest.approx(-3.010, abs=0.001)

    worse_high = tones.intercepts(-30.0, 1.0, 1.0, 1e-3, 2e-3)
    assert worse_high.worse_side == "high"
    assert worse_high.worse_dbm == pytest.approx(-3.010, abs=0.001)
    assert tones.iip3_dbm(-30.0, 1.0, 1.0, 1e-3, 2e-3) == pytest.approx(-3.010, abs=0.001)

    # a weaker fundamental on one side also counts against that side
    assert tones.intercepts(-30.0, 0.5, 1.0, 1e-3, 1e-3).worse_side == "low"
    assert tones.intercepts(-30.0, 1.0, 0.5, 1e-3, 1e-3).worse_side == "high"


@pytest.mark.parametrize("bad", [0.0, -1e-3, float("nan")])
def test_iip3_rejects_bad_magnitude(bad):
    for position in range(4):
        magnitudes = [1.0, 1.0, 1e-3, 1e-3]
        magnitudes[position] = bad
        with pytest.raises(MeasurementError):
            tones.iip3_dbm(-30.0, *magnitudes)
    with pytest.raises(MeasurementError):
        tones.iip3_dbm(float("nan"), 1.0, 1.0, 1e-3, 1e-3)


def test_slope():
    assert tones.slope_db_per_db([-30, -25, -20], [-90, -75, -60]) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        tones.slope_db_per_db([-30], [-90])
    with pytest.raises(MeasurementError):
        tones.slope_db_per_db([-30, -30], [-90, -80])
