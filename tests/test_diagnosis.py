import math

import numpy as np
import pytest

from receiver_measure import diagnosis, linearity, tones
from receiver_measure.waveform import MeasurementError, Table


def rf_two_tones(c3, power_dbm=-30.0, unequal=False):
    """A memoryless cubic driven by two RF tones from 50 ohm, with a matched pin."""
    t = np.linspace(0, 5.5e-6, 1_100_001)
    source = tones.source_peak_volts(power_dbm)
    low = linearity.LO_HZ + linearity.LOW_TONE_HZ
    high = linearity.LO_HZ + linearity.HIGH_TONE_HZ
    open_circuit = source * np.cos(2 * math.pi * low * t) + source * (1.05 if unequal else 1.0) * np.cos(2 * math.pi * high * t)
    pin = open_circuit / 2
    current = 0.05 * (pin + c3 * pin**3)
    return Table(t, {"v(source)": open_circuit, "v(rf_in)": pin, "i(a)": current, "i(b)": -current})


def test_rf_intercept_of_a_known_cubic():
    # pin amplitude of the intercept sqrt(4/(3 |c3|)), twice that at the source
    c3 = -19.0
    expected = tones.available_power_dbm(2 * math.sqrt(4 / (3 * abs(c3))))
    input_dbm, sides = diagnosis.rf_intercept(rf_two_tones(c3), "i(a)", "i(b)", *diagnosis.WINDOW)
    assert input_dbm == pytest.approx(-30.0, abs=1e-3)
    assert sides.worse_dbm == pytest.approx(expected, abs=0.05)
    _, doubled = diagnosis.rf_intercept(rf_two_tones(2 * c3), "i(a)", "i(b)", *diagnosis.WINDOW)
    assert sides.worse_dbm - doubled.worse_dbm == pytest.approx(10 * math.log10(2), abs=0.05)


def test_rf_intercept_refuses_unequal_tones_and_a_missing_current():
    with pytest.raises(MeasurementError, match="differ"):
        diagnosis.rf_intercept(rf_two_tones(-19.0, unequal=True), "i(a)", "i(b)", *diagnosis.WINDOW)
    with pytest.raises(MeasurementError, match="missing"):
        diagnosis.rf_intercept(rf_two_tones(-19.0), "i(a)", "i(c)", *diagnosis.WINDOW)


def test_mixer_input_impedance_and_a_missing_table(tmp_path):
    t = np.linspace(0, 1e-6, 200_001)
    frequency = 961e6
    table = Table(t, {"v(x)": 0.47 * np.cos(2 * math.pi * frequency * t + 0.3), "i(x)": 0.01 * np.cos(2 * math.pi * frequency * t)})
    assert diagnosis.mixer_input_ohm(table, "v(x)", "i(x)", frequency, 0, 1e-6) == pytest.approx(47.0, rel=1e-4)
    with pytest.raises(MeasurementError, match="was not written"):
        diagnosis.held_tones(tmp_path)
