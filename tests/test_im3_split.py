import math
from pathlib import Path

import numpy as np
import pytest

from receiver_measure import im3_split, linearity, tones
from receiver_measure.waveform import MeasurementError, Table

CASES = Path(__file__).parent / "cases"


def made_up_results():
    results = []
    for line in (CASES / "im3_split_products.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, *values = line.split()
        low, high, im3_low, im3_high = (complex(value) for value in values)
        products = {"low": low, "high": high, "im3_low": im3_low, "im3_high": im3_high}
        results.append((name, name, {"im3": im3_split.normalised_im3(products)}))
    return results


def test_products_over_the_tones_that_make_them():
    rows = im3_split.split_rows(made_up_results())

    # lower: P / (S_low^2 conj S_high), upper: P / (S_high^2 conj S_low)
    name, lower, lower_db, upper, upper_db = rows[0]
    assert name == "receiver"
    assert lower == pytest.approx((-0.001 - 0.001j) / (0.25 * -0.5j))
    assert upper == pytest.approx(0.002j / (-0.25 * 0.5))
    assert lower_db == pytest.approx(0.0) and upper_db == pytest.approx(0.0)

    name, lower, lower_db, upper, upper_db = rows[1]
    assert lower == pytest.approx(-0.032j)
    assert upper == pytest.approx(-0.008)
    assert lower_db == pytest.approx(20 * math.log10(0.032 / abs(0.008 - 0.008j)))
    assert upper_db == pytest.approx(20 * math.log10(0.008 / 0.016))


def test_a_missing_tone_is_refused():
    with pytest.raises(MeasurementError):
        im3_split.normalised_im3({"low": 0.0, "high": 0.5, "im3_low": 1e-3, "im3_high": 1e-3})


def cubic_table(cubic, stop=7e-6, start=1.4e-6):
    """Both channels as v = s + c3 s^3 on their differential outputs, tones above the LO."""
    t = np.arange(start, stop + 1e-12, 2e-9)
    amplitude = 0.2
    phases = (0.3, -1.1)
    frequencies = (linearity.LOW_TONE_HZ, linearity.HIGH_TONE_HZ)
    linear_i = sum(amplitude * np.cos(2 * math.pi * f * t + p) for f, p in zip(frequencies, phases))
    linear_q = sum(amplitude * np.cos(2 * math.pi * f * t + p + math.pi / 2) for f, p in zip(frequencies, phases))
    v_i = linear_i + cubic * linear_i**3
    v_q = linear_q + cubic * linear_q**3
    return Table(t, {"v(bb_ip)": 0.6 + v_i / 2, "v(bb_in)": 0.6 - v_i / 2,
                     "v(bb_qp)": 0.6 + v_q / 2, "v(bb_qn)": 0.6 - v_q / 2})


def test_memoryless_cubic_reads_three_quarters_of_its_coefficient():
    result = im3_split.measure(cubic_table(-0.02))
    for side in ("lower", "upper"):
        assert result["im3"][side] == pytest.approx(0.75 * -0.02, rel=0.02)
    assert not im3_split.steadiness_problems(result)


def test_sine_source_reproduces_the_phasor():
    amplitude, degrees = im3_split.sine_parameters(2e-4 * np.exp(0.7j))
    t = np.linspace(0, 1e-6, 2001)
    wave = amplitude * np.sin(2 * math.pi * 1e6 * t + math.radians(degrees))
    assert tones.phasor(t, wave, 1e6, 0, 1e-6) == pytest.approx(2e-4 * np.exp(0.7j), rel=1e-4)


def test_parts_are_differences_of_cases():
    results = made_up_results()
    results.append(("bb_transistors", "bb_transistors", {"im3": {"lower": -0.012j, "upper": -0.004 + 0j}}))
    rows = {row[0]: row for row in im3_split.part_rows(results)}
    assert set(rows) == {"rf_only"}
    _, lower, _, upper, upper_db, _ = rows["rf_only"]
    assert lower == pytest.approx(-0.02j)
    assert upper == pytest.approx(-0.004)
    assert upper_db == pytest.approx(20 * math.log10(0.004 / 0.016))
