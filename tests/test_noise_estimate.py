import functools
import math

import numpy as np
import pytest

from receiver_measure import benches, noise_estimate
from receiver_measure.waveform import MeasurementError
from test_rf_noise import OUTSIDE, SCHEMATIC_CORE, figures_of, write_run

BOLTZMANN = 1.380649e-23
SOURCE_DENSITY = 4 * BOLTZMANN * 290 * 50
FREQUENCY = 10 ** (3 + np.arange(81) / 20)

# write_run leaves F_rf at 2 and the source's own output noise at this value
SOURCE_OUTPUT = math.sqrt(SOURCE_DENSITY) * 0.025

# onoise at 3, 5, 7 and 9 LO in units of SOURCE_OUTPUT
FOLD = (1.5, 2.5, 0.7, 0.9)
FOLD_SUM = 1.5**2 / 9 + 2.5**2 / 25 + 0.7**2 / 49 + 0.9**2 / 81

FEEDBACK_OHM = 2000.0
FEEDBACK_POWER = 2 * 4 * BOLTZMANN * 290 * FEEDBACK_OHM
RUNNING_GAIN = 10.0

# R_F noise alone over the source noise of a flat gain of 10 per EMF volt
FEEDBACK_FACTOR = FEEDBACK_POWER / (2 * SOURCE_DENSITY * RUNNING_GAIN**2)

OTA = ("onoise.m.xrx.xtia_i.xota.xm1p.msky130_fd_pr__pfet_01v8_lvt", "onoise.m.xrx.xtia_i.xota.xm1n.msky130_fd_pr__pfet_01v8_lvt")
FEEDBACK = ("onoise_r.xrx.xtia_i.xrfp.rbody", "onoise_r.xrx.xtia_i.xrfn.rbody")
BIAS = ("onoise.m.xrx.xbias.xm1.msky130_fd_pr__nfet_01v8",)
EXCLUDED = (
    "onoise.m.xrx.xtia_q.xota.xm1p.msky130_fd_pr__pfet_01v8_lvt",
    "onoise.m.xrx.xcore.xgn1.xm1.msky130_fd_pr__nfet_01v8_lvt",
    "onoise.m.xrx.xmix.xm1.msky130_fd_pr__nfet_01v8",
    "onoise_rsource",
)
EXCLUDED_POWER = 1e-18


def flat(value):
    return np.full(len(FREQUENCY), float(value))


def write_sweep(path, response, frequency=FREQUENCY):
    rows = np.column_stack((frequency, np.real(response), np.imag(response)))
    np.savetxt(path, rows, fmt="%.10e", header=" frequency v_out v_out", comments="")


def write_spectra(path, densities):
    """A wrdata of noise1 with every device's total and its parts, as ngspice writes it."""
    names = ["frequency", "inoise_spectrum"]
    columns = [FREQUENCY, flat(1e-12)]
    for name, density in densities.items():
        names.append(name)
        columns.append(density)
        if name.startswith("onoise.m."):
            names += [f"{name}.1overf", f"{name}.id"]
            columns += [0.6 * density, 0.8 * density]
        else:
            names.append(f"{name}_thermal")
            columns.append(density)
    names.append("onoise_spectrum")
    columns.append(np.sqrt(sum(density**2 for density in densities.values())))
    rows = np.column_stack([FREQUENCY] + columns)
    np.savetxt(path, rows, fmt="%.10e", header=" frequency " + " ".join(names), comments="")


@functools.lru_cache
def running_record(probe_v, landed_v):
    """1 us of the I output and source, with 25 samples in every 962 MHz period."""
    t = 0.5e-6 + np.arange(25 * 962 + 1) * (1e-6 / (25 * 962))
    v_i = probe_v * np.cos(2 * np.pi * 1e6 * t + 0.4) + landed_v * np.cos(2 * np.pi * 2e6 * t - 1.1)
    source = 2e-3 * np.sin(2 * np.pi * 962e6 * t)
    constant = np.full(len(t), 0.6)
    rows = np.column_stack((t, 0.6 + v_i / 2, 0.6 - v_i / 2, constant, constant, source, constant))
    header = " time v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(source) v(xrx.vcm)"
    lines = [header] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def write_case(folder, ota=0.0, feedback=FEEDBACK_POWER, bias=0.0, noise_gain_held=1.0, transimpedance=1000.0,
               probe_v=3e-3, landed_v=20e-3, fold=FOLD):
    """A whole rf_noise run folder; powers are in V^2/Hz at the I output, spread evenly over each group's devices."""
    write_run(folder, "noise_core_schematic.spice", {**SCHEMATIC_CORE, **OUTSIDE})
    for harmonic, value in zip(noise_estimate.HARMONICS, fold):
        (folder / f"noise_lo{harmonic}.txt").write_text(
            f"onoise_spectrum = {value * SOURCE_OUTPUT:.10e}\ninoise_spectrum = 1.0000000000e-09\n"
        )

    densities = {}
    for names, power in ((OTA, ota), (FEEDBACK, feedback), (BIAS, bias), (EXCLUDED, EXCLUDED_POWER)):
        for name in names:
            densities[name] = np.sqrt(np.broadcast_to(power, FREQUENCY.shape) / len(names))
    write_spectra(folder / "bb_noise_spectra.txt", densities)
    write_sweep(folder / "bb_transimpedance.txt", np.broadcast_to(transimpedance, FREQUENCY.shape))
    write_sweep(folder / "bb_noise_gain_held.txt", np.broadcast_to(noise_gain_held, FREQUENCY.shape))
    (folder / "bb_running.txt").write_text(running_record(probe_v, landed_v))
    return folder


def run_case(folder, capsys, **case):
    write_case(folder, **case)
    benches.run("rf_noise", folder)
    return figures_of(capsys)


def test_folded_noise_from_hand_values(tmp_path, capsys):
    figures = run_case(tmp_path, capsys)
    assert figures["f_fold_3"] == pytest.approx(0.25, rel=1e-6)
    assert figures["f_fold_5"] == pytest.approx(0.25, rel=1e-6)
    assert figures["f_fold_7"] == pytest.approx(0.01, rel=1e-6)
    assert figures["f_fold_9"] == pytest.approx(0.01, rel=1e-6)
    assert figures["f_fold"] == pytest.approx(0.52, rel=1e-6)


def test_folded_noise_with_3_and_5_lo_swapped(tmp_path, capsys):
    figures = run_case(tmp_path, capsys, fold=(2.5, 1.5, 0.7, 0.9))
    assert figures["f_fold_3"] == pytest.approx(6.25 / 9, rel=1e-6)
    assert figures["f_fold_5"] == pytest.approx(2.25 / 25, rel=1e-6)
    assert figures["f_fold"] == pytest.approx(6.25 / 9 + 2.25 / 25 + 0.02, rel=1e-6)


def test_running_gains_of_a_synthetic_record(tmp_path, capsys):
    figures = run_case(tmp_path, capsys)
    assert figures["noise_gain_running"] == pytest.approx(3.0, rel=1e-5)
    assert figures["conversion_gain_running_db"] == pytest.approx(20.0, abs=1e-4)


def test_pure_feedback_noise(tmp_path, capsys):
    figures = run_case(tmp_path, capsys)
    assert FEEDBACK_FACTOR == pytest.approx(0.4, rel=1e-12)
    for name in ("f_bb", "f_bb_inner", "f_bb_held"):
        assert figures[name] == pytest.approx(0.4, rel=1e-5), name
    assert figures["bb_feedback_pct"] == pytest.approx(100, abs=1e-4)
    assert figures["bb_ota_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["bb_excluded_pct"] == pytest.approx(100 * EXCLUDED_POWER / (FEEDBACK_POWER + EXCLUDED_POWER), rel=1e-5)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2 + FOLD_SUM + 0.4), abs=1e-4)
    assert figures["nf_rf_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert figures["nf_rf_bb_db"] == pytest.approx(10 * math.log10(2.4), abs=1e-4)
    assert figures["f_rf"] == pytest.approx(2, rel=1e-5)
    assert figures["source_noise_pct"] == pytest.approx(50, abs=1e-4)


def test_ota_noise_takes_the_running_noise_gain(tmp_path, capsys):
    figures = run_case(tmp_path, capsys, ota=FEEDBACK_POWER)
    assert figures["f_bb"] == pytest.approx(10 * FEEDBACK_FACTOR, rel=1e-5)
    assert figures["f_bb_held"] == pytest.approx(2 * FEEDBACK_FACTOR, rel=1e-5)
    assert figures["bb_ota_pct"] == pytest.approx(90, abs=1e-3)
    assert figures["bb_feedback_pct"] == pytest.approx(10, abs=1e-3)
    assert figures["noise_gain_held"] == pytest.approx(1, rel=1e-6)


@pytest.mark.parametrize("probe_v, held, scale", [
    (3e-3, 2.0, 2.25),
    (3e-3, 5.0, 1.0),
    (5e-3, 3.0, 25 / 9),
    (2e-3, 3.0, 1.0),
])
def test_larger_noise_gain_is_taken(tmp_path, capsys, probe_v, held, scale):
    figures = run_case(tmp_path, capsys, ota=FEEDBACK_POWER, noise_gain_held=held, probe_v=probe_v)
    assert figures["f_bb"] == pytest.approx((scale + 1) * FEEDBACK_FACTOR, rel=1e-5)
    assert figures["f_bb_held"] == pytest.approx(2 * FEEDBACK_FACTOR, rel=1e-5)
    assert figures["noise_gain_held"] == pytest.approx(held, rel=1e-6)


def test_flicker_noise_is_integrated_over_linear_frequency(tmp_path, capsys):
    source = 2 * SOURCE_DENSITY * RUNNING_GAIN**2
    figures = run_case(tmp_path, capsys, ota=source * 1e4 / FREQUENCY, feedback=0.0, noise_gain_held=5.0)
    assert figures["f_bb"] == pytest.approx(1e4 * math.log(90) / 89e3, rel=1e-5)
    assert figures["f_bb_inner"] == pytest.approx(1e4 * math.log(15) / 14e3, rel=1e-5)
    assert figures["f_bb_held"] == pytest.approx(figures["f_bb"], rel=1e-9)


def test_density_table_follows_the_transimpedance(tmp_path, capsys):
    pole = 1000.0 / (1 + 1j * FREQUENCY / 2e6)
    run_case(tmp_path, capsys, ota=FEEDBACK_POWER, bias=FEEDBACK_POWER / 4, transimpedance=pole)
    table = np.loadtxt(tmp_path / "bb_density.txt", skiprows=1)
    header = (tmp_path / "bb_density.txt").read_text().split("\n", 1)[0].split()
    assert header == ["frequency", "bb_noise", "source_noise", "ota_held_noise", "feedback_noise"]
    assert table[:, 0] == pytest.approx(FREQUENCY, rel=1e-9)

    # |Z_T| is 1/sqrt(2) of its low-frequency value at 2 MHz, where the running gain of 10 is taken
    expected = np.sqrt(2 * SOURCE_DENSITY) * RUNNING_GAIN * np.sqrt(2) * np.abs(pole) / 1000
    assert table[:, 2] == pytest.approx(expected, rel=2e-3)
    assert table[:, 1] == pytest.approx(np.sqrt(9 * FEEDBACK_POWER + 1.25 * FEEDBACK_POWER), rel=1e-6)
    assert table[:, 3] == pytest.approx(np.sqrt(FEEDBACK_POWER), rel=1e-6)
    assert table[:, 4] == pytest.approx(np.sqrt(1.25 * FEEDBACK_POWER), rel=1e-6)


def replace_in(name, old, new):
    def change(folder):
        path = folder / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return change


def remove(name):
    return lambda folder: (folder / name).unlink()


def header_only(name):
    def change(folder):
        path = folder / name
        path.write_text(path.read_text().split("\n", 1)[0] + "\n")
    return change


def double_feedback_resistor(folder):
    path = folder / "bb_noise_spectra.txt"
    lines = path.read_text().splitlines()
    column = lines[0].split().index(FEEDBACK[0])
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[column] = f"{2 * float(fields[column]):.10e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def ota_renamed(folder):
    path = folder / "bb_noise_spectra.txt"
    header, rows = path.read_text().split("\n", 1)
    names = [name.replace(".xota.", ".xamp.") if name in OTA else name for name in header.split()]
    path.write_text(" " + " ".join(names) + "\n" + rows)


def coarser_grid(folder):
    write_sweep(folder / "bb_transimpedance.txt", np.full(41, 1000.0), frequency=10 ** (3 + np.arange(41) / 10))


def short_record(folder):
    path = folder / "bb_running.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")


def quiet_source(folder):
    path = folder / "bb_running.txt"
    lines = path.read_text().splitlines()
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[5] = "0.0000000000e+00"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("change, message", [
    (replace_in("noise_lo5.txt", "onoise_spectrum = ", "onoise_spectrum = x"), "not a number"),
    (replace_in("noise_lo3.txt", "onoise_spectrum", "onoise spectrum"), "unreadable line"),
    (replace_in("bb_noise_gain_held.txt", "1.0000000000e+00", "1.0O00000000e+00"), "not a number"),
    (remove("bb_transimpedance.txt"), "bb_transimpedance.txt was not written"),
    (remove("noise_lo9.txt"), "noise_lo9.txt was not written"),
    (remove("bb_running.txt"), "bb_running.txt was not written"),
    (header_only("bb_noise_spectra.txt"), "holds no data rows"),
    (lambda folder: (folder / "noise_lo7.txt").write_text(""), "holds no values"),
    (replace_in("noise_lo9.txt", "onoise_spectrum", "inoise_total"), "noise_lo9.txt has no onoise_spectrum"),
    (replace_in("bb_noise_spectra.txt", " onoise_spectrum", " onoise_total"), "has no onoise_spectrum"),
    (double_feedback_resistor, "do not add up"),
    (coarser_grid, "not on the frequency grid"),
    (ota_renamed, "no device of the ota group"),
    (short_record, "not inside the record"),
    (quiet_source, "no RF tone"),
])
def test_unusable_run_fails(tmp_path, change, message):
    write_case(tmp_path)
    change(tmp_path)
    with pytest.raises(MeasurementError, match=message):
        benches.run("rf_noise", tmp_path)
