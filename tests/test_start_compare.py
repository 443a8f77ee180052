import math

import pytest

from receiver_measure import start_compare
from receiver_measure.waveform import MeasurementError

from test_benches import receiver_run


def runs(tmp_path, sensor_gain, sensor_trim=0):
    port = tmp_path / "port"
    sensor = tmp_path / "sensor"
    for folder in (port, sensor):
        folder.mkdir()
    receiver_run(port / "rx_ramp.txt", 2.4e-6, 100e-9, 50e-9, 0.2, gain=20.0)
    receiver_run(sensor / "rx_ramp.txt", 2.4e-6, 100e-9, 50e-9, 0.2, gain=sensor_gain, trim=sensor_trim, end_offset=3e-3)
    return port, sensor


def test_known_gain_and_level_differences(tmp_path):
    rows = start_compare.compare(*runs(tmp_path, 10.0))
    by_figure = {figure: (port, sensor, difference) for _, figure, port, sensor, difference in rows}
    assert by_figure["conversion gain, dB"][2] == pytest.approx(-20 * math.log10(2), abs=0.02)
    # the sensor run ends 3 mV higher on every level
    assert by_figure["out_n, mV"][0] == pytest.approx(900.0, abs=0.05)
    assert by_figure["out_n, mV"][2] == pytest.approx(3.0, abs=0.05)
    assert by_figure["cm_q, mV"][2] == pytest.approx(3.0, abs=0.05)
    assert {start for start, *_ in rows} == {"ramp"}


def test_a_different_decision_shows(tmp_path):
    rows = start_compare.compare(*runs(tmp_path, 20.0, sensor_trim=1))
    assert ("ramp", "trim", 0, 1, 1) in rows


def test_a_start_missing_on_one_side_fails(tmp_path):
    port, sensor = runs(tmp_path, 20.0)
    (sensor / "rx_ramp.txt").unlink()
    with pytest.raises(MeasurementError, match="not written"):
        start_compare.compare(port, sensor)


def test_no_start_at_all_fails(tmp_path):
    with pytest.raises(MeasurementError, match="holds a start"):
        start_compare.compare(tmp_path, tmp_path)


def test_table_names_each_start_and_figure(tmp_path):
    text = start_compare.table_text(start_compare.compare(*runs(tmp_path, 10.0, sensor_trim=1)), "lnta_rx at tt")
    assert "| ramp | trim | 0 | 1 | +1 |" in text
    assert "| ramp | out_n, mV | 900.000 | 903.000 | +3.0000 |" in text
