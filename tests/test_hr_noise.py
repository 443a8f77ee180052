import math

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


def write_run(folder, devices=DEVICES, transimpedance=1500.0):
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
