import pytest

from receiver_measure import pictures, start_plot
from receiver_measure.waveform import MeasurementError
from test_benches import receiver_run


def test_start_plot_is_written_with_the_settling(tmp_path):
    receiver_run(tmp_path / "rx_ramp.txt", 2.4e-6, 100e-9, 100e-9, 0.2)
    png = tmp_path / "start.png"
    settle = start_plot.start_plot(tmp_path, png)
    data = png.read_bytes()
    assert data.startswith(pictures.PNG_SIGNATURE)
    assert len(data) < pictures.MAX_BYTES
    # 0.2 V decaying with 100 ns into a 10 mV band takes about 300 ns
    assert 0.2e-6 < settle < 0.45e-6


def test_start_plot_without_its_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        start_plot.start_plot(tmp_path, tmp_path / "start.png")
