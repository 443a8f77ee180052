import cmath
import math

import numpy as np
import pytest

from receiver_measure import figures
from receiver_measure.waveform import MeasurementError, period_averages, phasor


# phasor

def test_phasor_amplitude_and_phase_on_uneven_steps():
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 1e-6], rng.uniform(0, 1e-6, 40000))))
    x = 0.3 * np.cos(2 * math.pi * 5e6 * t + 0.7) + 0.05 * np.cos(2 * math.pi * 11e6 * t)
    value = phasor(t, x, 5e6, 0.0, 1e-6)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert cmath.phase(value) == pytest.approx(0.7, abs=1e-3)


def test_phasor_window_outside_record_fails():
    t = np.linspace(0, 1e-6, 1000)
    with pytest.raises(MeasurementError):
        phasor(t, np.ones_like(t), 1e6, 0.5e-6, 1.5e-6)


def test_period_averages_of_offset_sine():
    t = np.linspace(0, 10e-9, 20001)
    x = 0.6 + 0.2 * np.sin(2 * math.pi * 1e9 * t)
    ends, means = period_averages(t, x, 1e-9, 0.0, 10e-9)
    assert len(ends) == 10
    assert np.allclose(means, 0.6, atol=1e-6)


# conversion gain

def receiver_outputs(gain, offset_hz, q_sign=1.0):
    """I and Q outputs of an ideal quadrature receiver for a tone at LO + offset_hz."""
    t = np.linspace(0, 1e-6, 200001)
    v_rf = 1e-3 * np.cos(2 * math.pi * (960e6 + offset_hz) * t)
    baseband = 2 * math.pi * abs(offset_hz) * t
    lead = math.copysign(math.pi / 2, offset_hz)
    v_i = gain * 1e-3 * np.cos(baseband + 0.4)
    v_q = q_sign * gain * 1e-3 * np.cos(baseband + 0.4 + lead)
    return t, v_i, v_q, v_rf


def gain_from_waveforms(t, v_i, v_q, v_rf, offset_hz):
    f_bb = abs(offset_hz)
    return figures.conversion_gain_db(
        phasor(t, v_i, f_bb, 0, 1e-6),
        phasor(t, v_q, f_bb, 0, 1e-6),
        phasor(t, v_rf, 960e6 + offset_hz, 0, 1e-6),
    )


def test_conversion_gain_upper_tone_reads_channel_gain():
    t, v_i, v_q, v_rf = receiver_outputs(10.0, 1e6)
    assert gain_from_waveforms(t, v_i, v_q, v_rf, 1e6) == pytest.approx(20.0, abs=0.02)


def test_conversion_gain_lower_tone_is_the_image():
    t, v_i, v_q, v_rf = receiver_outputs(10.0, -1e6)
    assert gain_from_waveforms(t, v_i, v_q, v_rf, -1e6) < -20.0


def test_conversion_gain_inverted_q_is_rejected():
    t, v_i, v_q, v_rf = receiver_outputs(10.0, 1e6, q_sign=-1.0)
    assert gain_from_waveforms(t, v_i, v_q, v_rf, 1e6) < -20.0


def test_conversion_gain_phasor_identity():
    v_i = 0.02 * cmath.exp(0.3j)
    assert figures.conversion_gain_db(v_i, 1j * v_i, 1e-3) == pytest.approx(20 * math.log10(20), abs=1e-9)
    with pytest.raises(MeasurementError):
        figures.conversion_gain_db(v_i, 1j * v_i, 0.0)


# imbalance and drop

def test_imbalance_of_larger_p_side():
    gain_db, phase_deg = figures.imbalance(1.2 * cmath.exp(1j * math.radians(10)), -1.0)
    assert gain_db == pytest.approx(20 * math.log10(1.2), abs=1e-9)
    assert phase_deg == pytest.approx(10.0, abs=1e-9)


def test_imbalance_negative_figures_print_as_magnitudes():
    gain_db, phase_deg = figures.imbalance(0.8 * cmath.exp(-1j * math.radians(12)), -1.0)
    assert gain_db == pytest.approx(-20 * math.log10(0.8), abs=1e-9)
    assert gain_db > 0
    assert phase_deg == pytest.approx(12.0, abs=1e-9)


def test_imbalance_same_sign_outputs_read_180_degrees():
    _, phase_deg = figures.imbalance(1.0, 1.0)
    assert phase_deg == pytest.approx(180.0)


def test_drop_both_directions_are_magnitudes():
    assert figures.drop_db(0.9, 1.0) == pytest.approx(-20 * math.log10(0.9), abs=1e-9)
    assert figures.drop_db(1.1, 1.0) == pytest.approx(20 * math.log10(1.1), abs=1e-9)
    assert figures.drop_db(-0.5j, 1.0) == pytest.approx(20 * math.log10(2), abs=1e-9)
    with pytest.raises(MeasurementError):
        figures.drop_db(0.0, 1.0)


# loops

def test_middlebrook_recovers_driver_load_loop():
    gain, source, load = 10.0, 100.0, 1000.0
    tv = gain + source / load
    ti = (1 + gain) * load / source
    assert figures.middlebrook(tv, ti) == pytest.approx(gain * load / (source + load))


def two_pole(frequency, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def exact_margin(dc_gain, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, dc_gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(two_pole(low, dc_gain, first, second)))


def test_phase_margin_two_pole_loop():
    frequency = np.logspace(1, 10, 181)
    gain = two_pole(frequency, 1000.0, 1e3, 1e6)
    margin, crossing = figures.phase_margin(frequency, gain)
    assert margin == pytest.approx(exact_margin(1000.0, 1e3, 1e6), abs=0.5)
    assert 5e5 < crossing < 2e6


def test_phase_margin_never_crossing_is_180():
    frequency = np.logspace(1, 10, 91)
    margin, _ = figures.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))
    assert margin == 180.0


def test_phase_margin_flipped_sign_never_reads_stable():
    frequency = np.logspace(1, 10, 91)
    margin, _ = figures.phase_margin(frequency, -10.0 / (1 + 1j * frequency / 1e9))
    assert margin < 0


def test_phase_margin_picks_worse_crossing_in_both_orders():
    frequency = np.logspace(3, 10, 141)
    low_margin = two_pole(frequency, 1000.0, 1e4, 1e5)
    high_margin = two_pole(frequency, 1000.0, 1e4, 1e9)
    joined_low_first = np.where(frequency < 1e6, low_margin, 0.01)
    joined_high_first = np.where(frequency < 1e6, high_margin, 0.01)
    margin_a, _ = figures.phase_margin(frequency, np.where(frequency < 3e5, high_margin, joined_low_first))
    margin_b, _ = figures.phase_margin(frequency, joined_high_first)
    assert margin_b > 80
    assert margin_a < margin_b


def test_loop_gain_at_frequency():
    frequency = np.logspace(2, 8, 61)
    gain = 100.0 / (1 + 1j * frequency / 1e4)
    assert figures.gain_db_at(frequency, gain, 1e3) == pytest.approx(40 - 10 * math.log10(1.01), abs=0.05)
    with pytest.raises(MeasurementError):
        figures.gain_db_at(frequency, gain, 1e9)


# settling and power

def test_settle_time_of_exponential():
    period = 1 / 960e6
    t = np.linspace(0, 2e-6, 400001)
    x = 0.6 + 0.1 * np.exp(-np.maximum(t - 100e-9, 0) / 200e-9)
    ends, means = period_averages(t, x, period, 0, t[-1])
    settle = figures.settle_time(ends, means, 0.6, 10e-3, 100e-9)
    assert settle == pytest.approx(200e-9 * math.log(10), abs=3 * period)


def test_settle_time_unsettled_reads_whole_span():
    ends = np.linspace(1e-9, 1e-6, 1000)
    means = np.linspace(0.0, 0.1, 1000)
    assert figures.settle_time(ends, means, 0.0, 1e-3, 0.0) == pytest.approx(1e-6)


def test_mean_power():
    t = np.linspace(0, 1e-6, 1001)
    current = 10e-3 + 1e-3 * np.sin(2 * math.pi * 5e6 * t)
    assert figures.mean_power(t, np.full_like(t, 1.8), current, 0, 1e-6) == pytest.approx(18e-3, rel=1e-4)
