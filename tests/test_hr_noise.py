import math

import numpy as np
import pytest

from receiver_measure import benches
from receiver_measure.waveform import MeasurementError

# output noise of each device in V rms over the band, by its printed name
DEVICES = {
    "onoise_total.m.xtia_0.xota.xm1p.msky130_fd_pr__pfet_01v8_lvt": 3e-6,
    "onoise_total.m.xtia_0.xota.xm1p.msky130_fd_pr__pfet_01v8_lvt.1overf": 2.9e-6,
    "onoise_total_r.xtia_0.xrfp.rbody": 1e-6,
    "onoise_total_r.xtia_0.xrfp.rbody_thermal": 1e-6,
    "onoise_total_r.xtia_45.xrfn.rhead": 1e-6,
    "onoise_total_r.xcomb.xr1.rbody": 1e-6,
    "onoise_total.m.xbias.xm2.msky130_fd_pr__nfet_01v8": 1e-12,
}


GRID = np.linspace(1e3, 100e3, 100)
OTA_DEVICES = ("onoise.m.xtia_0.xota.xm1p.msky130_fd_pr__pfet_01v8_lvt", "onoise.m.xtia_0.xota.xm3p.msky130_fd_pr__nfet_01v8_lvt")


def write_ota(folder, densities, probe_gain=3.0, grid=GRID):
    """Spectra of path 0's OTA devices and one device elsewhere, and the probe's gain into I, on one grid."""
    columns = {"inoise_spectrum": np.ones_like(grid), "onoise_spectrum": np.ones_like(grid)}
    columns.update({name: density for name, density in zip(OTA_DEVICES, densities)})
    columns["onoise.m.xtia_45.xota.xm1p.msky130_fd_pr__pfet_01v8_lvt"] = 1e-6 * np.ones_like(grid)
    header = " frequency " + " ".join(columns)
    rows = [" ".join(f"{value:.10e}" for value in (frequency, *(column[index] for column in columns.values())))
            for index, frequency in enumerate(grid)]
    (folder / "ota_spectra.txt").write_text(header + "\n" + "\n".join(rows) + "\n")
    gain = [f"{frequency:.10e} {-probe_gain:.10e} 0.0" for frequency in grid]
    (folder / "ota_gain.txt").write_text(" frequency v_i v_i\n" + "\n".join(gain) + "\n")


def write_run(folder, devices=DEVICES, transimpedance=1500.0):
    write_ota(folder, (3 * 3e-9 * np.ones_like(GRID), 3 * 4e-9 * np.ones_like(GRID)))
    total = math.sqrt(sum(value**2 for name, value in devices.items() if not name.endswith(("1overf", "_thermal"))))
    lines = [f"onoise_total = {total:.10e}", "inoise_total = 1e-9"]
    lines += [f"{name} = {value:.10e}" for name, value in devices.items()]
    (folder / "noise_totals.txt").write_text("\n".join(lines) + "\n")
    (folder / "noise_gain.txt").write_text(f" frequency v_i v_i\n 1.0e+04 {transimpedance:.6e} 0.0\n")
    return total


def figures_of(folder, capsys):
    benches.run("hr_noise", folder)
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_known_shares(tmp_path, capsys):
    total = write_run(tmp_path)
    values = figures_of(tmp_path, capsys)
    assert values["ota_noise_pct"] == pytest.approx(900 / 12, rel=1e-5)
    assert values["r_f_noise_pct"] == pytest.approx(200 / 12, rel=1e-5)
    assert values["recombiner_noise_pct"] == pytest.approx(100 / 12, rel=1e-5)
    assert values["recombiner_over_r_f"] == pytest.approx(0.5, rel=1e-5)
    assert values["output_density_nv_rthz"] == pytest.approx(total / math.sqrt(89e3) * 1e9, rel=1e-5)
    assert values["input_noise_pa_rthz"] == pytest.approx(total / math.sqrt(89e3) / 1500 * 1e12, rel=1e-5)


@pytest.mark.parametrize("rf, comb", [(2e-6, 1e-6), (1e-6, 2e-6)])
def test_ratio_in_either_order(tmp_path, capsys, rf, comb):
    devices = dict(DEVICES)
    devices["onoise_total_r.xtia_0.xrfp.rbody"] = rf
    devices["onoise_total_r.xtia_45.xrfn.rhead"] = 0.0
    devices["onoise_total_r.xcomb.xr1.rbody"] = comb
    write_run(tmp_path, devices)
    assert figures_of(tmp_path, capsys)["recombiner_over_r_f"] == pytest.approx((comb / rf) ** 2, rel=1e-5)


def test_stray_noise_source_fails(tmp_path):
    write_run(tmp_path, {**DEVICES, "onoise_total_r.rsource_0": 1e-6})
    with pytest.raises(MeasurementError, match="rsource_0"):
        benches.run("hr_noise", tmp_path)


def test_garbled_totals_fail(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "noise_totals.txt"
    path.write_text(path.read_text().replace("onoise_total = ", "onoise_total = x", 1))
    with pytest.raises(MeasurementError):
        benches.run("hr_noise", tmp_path)


def test_missing_gain_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "noise_gain.txt").unlink()
    with pytest.raises(MeasurementError):
        benches.run("hr_noise", tmp_path)


def test_ota_input_noise_known_answer(tmp_path, capsys):
    write_run(tmp_path)
    # 3 and 4 nV/rtHz behind a probe gain of 3 add to 5 nV/rtHz; the 1/f part doubles 10 kHz's power
    flicker = np.sqrt(1 + 10e3 / GRID)
    write_ota(tmp_path, (9e-9 * flicker, 12e-9 * np.ones_like(GRID)))
    values = figures_of(tmp_path, capsys)
    assert values["ota_en_100khz_nv_rthz"] == pytest.approx(math.sqrt(9 * 1.1 + 16), rel=1e-6)
    assert values["ota_en_10khz_nv_rthz"] == pytest.approx(math.sqrt(9 * 2 + 16), rel=1e-6)
    # the band mean of 9 (1 + 1e4/f) + 16 from 1 to 90 kHz, with the trapezoid's own error
    mean = 25 + 9 * 1e4 * math.log(90) / 89e3
    assert values["ota_en_band_nv_rthz"] == pytest.approx(math.sqrt(mean), rel=2e-3)


def test_ota_noise_on_another_grid_fails(tmp_path):
    write_run(tmp_path)
    write_ota(tmp_path, (1e-8 * np.ones(50), 1e-8 * np.ones(50)), grid=np.linspace(1e3, 50e3, 50))
    with pytest.raises(MeasurementError, match="100000 Hz"):
        benches.run("hr_noise", tmp_path)


def test_missing_ota_spectra_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "ota_spectra.txt").unlink()
    with pytest.raises(MeasurementError):
        benches.run("hr_noise", tmp_path)
