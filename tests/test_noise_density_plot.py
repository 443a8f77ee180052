import numpy as np
import pytest

from receiver_measure import noise_density_plot

FREQUENCY = 10 ** (3 + np.arange(81) / 20)


def density_run(folder, scale):
    folder.mkdir()
    flicker = scale * 2e-7 * np.sqrt(1e3 / FREQUENCY)
    rows = np.column_stack((FREQUENCY, flicker + 4e-8, np.full(81, 1.3e-8), flicker, np.full(81, 4e-9)))
    np.savetxt(folder / "bb_density.txt", rows, fmt="%.10e", comments="",
               header="frequency bb_noise source_noise ota_held_noise feedback_noise")
    return folder


def test_plot_of_two_corners(tmp_path):
    runs = [density_run(tmp_path / "tt", 1.0), density_run(tmp_path / "ss_hot", 1.4)]
    picture = tmp_path / "noise_density.png"
    noise_density_plot.main([str(picture)] + [str(folder) for folder in runs])
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < picture.stat().st_size < 100_000

    (tmp_path / "ff_cold").mkdir()
    with pytest.raises(SystemExit, match="bb_density.txt was not written"):
        noise_density_plot.main([str(tmp_path / "other.png"), str(tmp_path / "ff_cold")])
