import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from receiver_measure import model_bench
from receiver_measure import model_fit as fit
from receiver_measure.tones import available_power_dbm
from receiver_measure.waveform import MeasurementError, Table, read_wrdata

ROOT = Path(__file__).resolve().parents[1]

# close to the fit of the extracted core at tt
LNTA = fit.Lnta(rin=49.7, crf=1.15e-12, gm_p=-0.054, gm_n=0.062, f_in=117e6, f_p=2.66e9, f_n=0.0, c3=-19.0,
                gout_p=1.19e-3, cout_p=0.18e-12, gout_n=5.89e-3, cout_n=2.02e-12)
MIXER = fit.Mixer(ron=28.4, cin=0.19e-12)
TIA = fit.Tia(rf=488.0, cf=41e-12, rin=9.3, csh=258e-12, c3=-0.006)


def forward_and_reverse(lnta):
    frequency = np.linspace(450e6, 960e6, 52)
    pin = 1 / (1 + fit.SOURCE_OHM * lnta.input_admittance(frequency))
    forward = Table(frequency, {"v(rf_in)": pin, "i(vrf)": -(1 - pin) / fit.SOURCE_OHM,
                                "i(vshort_p)": -lnta.response(frequency, "p") * pin,
                                "i(vshort_n)": -lnta.response(frequency, "n") * pin})
    omega = 2 * math.pi * frequency
    reverse = Table(frequency, {"v(rf_in)": np.zeros(52, complex), "i(vrf)": np.zeros(52, complex),
                                "i(vshort_p)": -0.5 * (lnta.gout_p + 1j * omega * lnta.cout_p),
                                "i(vshort_n)": 0.5 * (lnta.gout_n + 1j * omega * lnta.cout_n)})
    return forward, reverse


def test_lnta_fit_recovers_a_known_lnta():
    lnta, error = fit.fit_lnta_small_signal(*forward_and_reverse(LNTA))
    assert error < 1e-3
    assert lnta.rin == pytest.approx(LNTA.rin, rel=1e-6)
    assert lnta.crf == pytest.approx(LNTA.crf, rel=1e-6)
    assert lnta.gm_p == pytest.approx(LNTA.gm_p, rel=1e-3)
    assert lnta.gm_n == pytest.approx(LNTA.gm_n, rel=1e-3)
    assert lnta.f_in == pytest.approx(LNTA.f_in, rel=0.03)
    assert lnta.f_p == pytest.approx(LNTA.f_p, rel=0.03)
    assert lnta.gout_n == pytest.approx(LNTA.gout_n, rel=1e-6)
    assert lnta.cout_n == pytest.approx(LNTA.cout_n, rel=1e-6)


def test_lnta_fit_needs_the_carrier_point():
    forward, reverse = forward_and_reverse(LNTA)
    short = Table(forward.scale[:-1], {name: values[:-1] for name, values in forward.columns.items()})
    with pytest.raises(MeasurementError, match="no point at"):
        fit.fit_lnta_small_signal(short, reverse)


def test_lnta_fit_refuses_a_missing_vector():
    forward, reverse = forward_and_reverse(LNTA)
    del forward.columns["i(vshort_n)"]
    with pytest.raises(MeasurementError, match="i\\(vshort_n\\)"):
        fit.fit_lnta_small_signal(forward, reverse)


def levels_of(c3, gain=0.055):
    levels = []
    for amplitude in (0.01, 0.03, 0.05, 0.07, 0.09, 0.11):
        pin = amplitude * np.exp(0.3j)
        levels.append((pin, gain * pin * (1 + 0.75 * c3 * amplitude**2)))
    return levels


def test_cubic_fit_recovers_c3_and_tells_a_factor_of_two():
    assert fit.fit_cubic(levels_of(-19.0)) == pytest.approx(-19.0, rel=1e-6)
    assert fit.fit_cubic(levels_of(-38.0)) == pytest.approx(-38.0, rel=1e-6)
    assert fit.fit_cubic(levels_of(+5.0)) == pytest.approx(5.0, rel=1e-6)


def test_cubic_fit_refuses_too_few_levels():
    with pytest.raises(MeasurementError, match="at least 4"):
        fit.fit_cubic(levels_of(-19.0)[:3])


def test_lnta_intercept_from_its_cubic():
    # pin amplitude sqrt(4/(3 |c3|)), referred through the input divider
    lnta = fit.Lnta(**{**vars(LNTA), "c3": -4 / 3, "crf": 0.0, "rin": 50.0})
    assert fit.lnta_iip3_dbm(lnta) == pytest.approx(available_power_dbm(2.0), abs=1e-9)


def synthetic_tia_tones(c3, amplitude, swap=False):
    t = np.linspace(0, 7e-6, 14001)
    low, high = (fit.TONE_HIGH, fit.TONE_LOW) if swap else (fit.TONE_LOW, fit.TONE_HIGH)
    linear = amplitude * (np.cos(2 * math.pi * fit.TONE_LOW * t) + np.cos(2 * math.pi * fit.TONE_HIGH * t + 0.4))
    return t, linear + c3 * linear**3


def test_tia_cubic_fit_recovers_c3_of_either_sign():
    for c3 in (-0.006, 0.05, -1.5):
        levels = [fit.two_tone_products(*synthetic_tia_tones(c3, amplitude), 2e-6, 7e-6) for amplitude in (0.02, 0.05, 0.1)]
        assert fit.fit_tia_cubic(levels) == pytest.approx(c3, rel=0.02)


def test_tia_cubic_takes_the_worse_side_in_both_orders():
    for low, high in ((0.004, 0.016), (0.016, 0.004)):
        levels = [{"low": amplitude, "high": amplitude, "im3_low": 0.75 * low * amplitude**3,
                   "im3_high": 0.75 * high * amplitude**3} for amplitude in (0.01, 0.02, 0.03)]
        assert fit.fit_tia_cubic(levels) == pytest.approx(0.016, rel=1e-4)


def test_gm_error_is_a_magnitude_of_either_sign():
    assert fit.gm_error_db(0.05 * 10 ** (0.3 / 20), 0.05) == pytest.approx(0.3, rel=1e-9)
    assert fit.gm_error_db(0.05 * 10 ** (-0.3 / 20), 0.05) == pytest.approx(0.3, rel=1e-9)
    assert fit.gm_error_db(-0.05j, 0.05) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasurementError):
        fit.gm_error_db(0.0, 0.05)
    with pytest.raises(MeasurementError):
        fit.gm_error_db(0.05, float("nan"))


def two_tone_baseband(gain, im3_low, im3_high, image=False):
    """I and Q of a receiver with a known wanted-sideband gain and IM3 products."""
    t = np.linspace(0, 7e-6, 14001)
    pin = 0.01
    below, above = 0.8e6, 1.4e6
    parts = ((fit.TONE_LOW, gain * pin), (fit.TONE_HIGH, gain * pin), (below, im3_low), (above, im3_high))
    sign = -1 if image else 1
    in_phase = sum(amplitude * np.cos(2 * math.pi * frequency * t) for frequency, amplitude in parts)
    quadrature = sum(-sign * amplitude * np.sin(2 * math.pi * frequency * t) for frequency, amplitude in parts)
    return Table(t, {"v(pin_i)": pin * np.cos(2 * math.pi * fit.TONE_LOW * t), "v(bb_ip)": in_phase / 2,
                     "v(bb_in)": -in_phase / 2, "v(bb_qp)": quadrature / 2, "v(bb_qn)": -quadrature / 2})


def test_conversion_gain_and_the_worse_intercept():
    table = two_tone_baseband(20.0, 2e-5, 1e-5)
    gain, low, high = fit.conversion_and_intercept(table, -30.0, 2e-6, 7e-6)
    assert gain == pytest.approx(20 * math.log10(20.0), abs=1e-3)
    assert low == pytest.approx(-30 + 20 * math.log10(0.2 / 2e-5) / 2, abs=1e-3)
    assert high == pytest.approx(-30 + 20 * math.log10(0.2 / 1e-5) / 2, abs=1e-3)


def test_the_image_gives_no_conversion_gain():
    table = two_tone_baseband(20.0, 2e-5, 1e-5, image=True)
    with pytest.raises(MeasurementError):
        fit.conversion_and_intercept(table, -30.0, 2e-6, 7e-6)


def test_a_missing_block_result_fails_clearly(tmp_path):
    with pytest.raises(MeasurementError, match="lnta_forward.txt was not written"):
        model_bench.fit_blocks(tmp_path)


def test_a_garbled_block_result_fails_clearly(tmp_path):
    (tmp_path / "lnta_forward.txt").write_text(" frequency v(rf_in) v(rf_in)\n 9.6e8 0.48 nonsense\n")
    with pytest.raises(MeasurementError, match="not a number"):
        model_bench.fit_blocks(tmp_path)


ASSEMBLED = """* assembled model with ideal output couplers
.include parameters.spice
vrf source 0 dc 0 ac 1
rsource source rf_in 50
ven enable 0 1.8
nlnta rf_in out_p out_n enable enable lnta_fit
cop out_p mix_p 20p
con out_n mix_n 20p
vmix_p mix_p mp 0
vmix_n mix_n mn 0
nmix mp mn tia_p tia_n mixer_held
ntia tia_p tia_n bb_p bb_n tia_fit
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
ac lin 1 960e6 960e6
wrdata carrier.txt v(rf_in) i(vmix_p) i(vmix_n)
.endc
.end
"""


def assembled_gm(folder, lnta, mixer, tia):
    """The Verilog-A model's held-on transconductance at 960 MHz, with ideal 20 pF output couplers."""
    for module in ("lnta", "mixer", "tia"):
        done = subprocess.run(["openvaf", str(ROOT / "model" / f"{module}.va"), "-o", str(folder / f"{module}.osdi")],
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    lines = [model_bench.card("lnta_fit", "lnta", vars(lnta)), model_bench.card("mixer_held", "mixer", {**vars(mixer), "share": 1}),
             model_bench.card("tia_fit", "tia", vars(tia))]
    (folder / "parameters.spice").write_text("\n".join(lines) + "\n")
    osdi = " ".join(str(folder / f"{module}.osdi") for module in ("lnta", "mixer", "tia"))
    deck = ASSEMBLED.replace("pre_osdi {osdi}", "\n".join(f"pre_osdi {path}" for path in osdi.split()))
    (folder / "assembled.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "assembled.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and "rror" not in done.stdout, done.stdout
    return fit.differential_gm(read_wrdata(folder / "carrier.txt"))


def expected_gm(lnta, mixer, tia, frequency=fit.CARRIER, coupler=20e-12):
    """The same assembly by hand: each side's Norton current into coupler, switch and TIA input."""
    omega = 2 * math.pi * frequency
    tia_input = 1 / (1 / tia.rin + 1j * omega * tia.csh)
    load = 1 / (1j * omega * coupler) + 1 / (1j * omega * mixer.cin + 1 / (mixer.ron + tia_input))
    currents = {}
    for side in "pn":
        output = getattr(lnta, f"gout_{side}") + 1j * omega * getattr(lnta, f"cout_{side}")
        norton = lnta.response(frequency, side)
        currents[side] = norton / (1 + output * load)
    return (currents["p"] - currents["n"]) / 2


def test_verilog_a_assembly_follows_its_equations(tmp_path):
    simulated = assembled_gm(tmp_path, LNTA, MIXER, TIA)
    assert abs(simulated) == pytest.approx(abs(expected_gm(LNTA, MIXER, TIA)), rel=2e-3)


def test_a_mixer_resistance_twice_too_large_shows_in_gm_error(tmp_path):
    right = assembled_gm(tmp_path, LNTA, MIXER, TIA)
    wrong = assembled_gm(tmp_path, LNTA, fit.Mixer(2 * MIXER.ron, MIXER.cin), TIA)
    expected = fit.gm_error_db(expected_gm(LNTA, fit.Mixer(2 * MIXER.ron, MIXER.cin), TIA), expected_gm(LNTA, MIXER, TIA))
    assert expected > 0.5
    assert fit.gm_error_db(wrong, right) == pytest.approx(expected, abs=0.02)


def spec_folder(tmp_path, model, transistors, corners=("tt", "ss_hot")):
    for corner in corners:
        (tmp_path / "model" / corner).mkdir(parents=True)
        (tmp_path / "model" / corner / "command.log").write_text(f"iip3_dbm = -2\nconversion_gain_db = {model}\n")
        (tmp_path / "rx_tran" / corner).mkdir(parents=True)
        (tmp_path / "rx_tran" / corner / "post.log").write_text(f"conversion_gain_db = {transistors}\n")
    return tmp_path


def test_model_check_takes_the_difference_of_either_sign(tmp_path):
    from receiver_measure import model_check
    rows = model_check.compare(spec_folder(tmp_path / "above", 26.3, 26.0))
    assert [round(row[3], 6) for row in rows] == [0.3, 0.3]
    rows = model_check.compare(spec_folder(tmp_path / "below", 25.4, 26.0))
    assert [round(row[3], 6) for row in rows] == [-0.6, -0.6]


def test_model_check_refuses_a_missing_corner_or_a_garbled_log(tmp_path):
    from receiver_measure import model_check
    folder = spec_folder(tmp_path / "missing", 26.3, 26.0)
    shutil.rmtree(folder / "rx_tran" / "ss_hot")
    with pytest.raises(MeasurementError, match="rx_tran at"):
        model_check.compare(folder)
    folder = spec_folder(tmp_path / "garbled", "n/a", 26.0)
    with pytest.raises(MeasurementError, match="not a number"):
        model_check.compare(folder)


def test_mixer_cubic_is_the_extra_compression_carried_by_the_mixer_current():
    lnta = levels_of(-19.0, gain=0.055)
    # into the mixer the gain is lower and a current cubic k of the mixer current is added
    gain, k = 0.047, -2500.0
    mixer = [(pin, gain * pin * (1 + 0.75 * (-19.0 + k * gain**2) * abs(pin) ** 2)) for pin, _ in lnta]
    assert fit.fit_mixer_cubic(lnta, mixer) == pytest.approx(k, rel=1e-6)
    assert fit.fit_mixer_cubic(lnta, lnta) == pytest.approx(0.0, abs=1e-6)


def test_segment_enables_scale_the_lnta_model(tmp_path):
    """Gm into short circuits for each enable pattern, and the output admittance seen from out_p."""
    done = subprocess.run(["openvaf", str(ROOT / "model" / "lnta.va"), "-o", str(tmp_path / "lnta.osdi")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    (tmp_path / "header.spice").write_text(f".param vdd=1.7\n.control\npre_osdi {tmp_path / 'lnta.osdi'}\n.endc\n")
    deck = (ROOT / "benches" / "gain_logic.sp").read_text().replace(".include header.spice", '.include "header.spice"')
    (tmp_path / "gm.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "gm.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    gm = {pattern: float(value) for pattern, value in re.findall(r"gm_(\d\d)_ms = (\S+)", done.stdout)}
    assert gm == pytest.approx({"00": 25.0, "01": 37.5, "10": 37.5, "11": 50.0}, rel=1e-6)

    (tmp_path / "output.sp").write_text(f"""* lnta output admittance with one segment off
.control
pre_osdi {tmp_path / 'lnta.osdi'}
.endc
vrf rf 0 0
ven_0 seg_en_0 0 1.7
ven_1 seg_en_1 0 0
vout out_p 0 dc 0 ac 1
vn out_n 0 0
nlnta rf out_p out_n seg_en_0 seg_en_1 lnta_output
.model lnta_output lnta gout_p=4e-3 cout_p=1e-12
.control
ac lin 1 1e9 1e9
let admittance = -i(vout)
print real(admittance) imag(admittance)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "output.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    real = float(re.search(r"real\(admittance\) = (\S+)", done.stdout).group(1))
    imaginary = float(re.search(r"imag\(admittance\) = (\S+)", done.stdout).group(1))
    assert real == pytest.approx(0.75 * 4e-3, rel=1e-6)
    assert imaginary == pytest.approx(2 * math.pi * 1e9 * 1e-12, rel=1e-6)
