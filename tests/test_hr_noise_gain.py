import cmath
import functools
import math

import numpy as np
import pytest

from receiver_measure import benches, hr_noise_gain
from receiver_measure.waveform import MeasurementError
from test_benches import figures_of
from test_noise_gain import write_circuit

VCM = 0.6
LO_HZ = 960e6
PROBE_V = 1e-3
SOURCE_V = 2e-3

# each path's gains into I and Q at its own tone, path 0's n probe at 2 MHz, and the conversion gains
TO_I = {0: cmath.rect(1.9, 0.4), 45: cmath.rect(1.8, -0.2), 90: cmath.rect(1.0, 2.0), 135: cmath.rect(1.2, 1.1)}
TO_Q = {0: cmath.rect(1.0, -1.2), 45: cmath.rect(0.7, 0.3), 90: cmath.rect(1.9, 0.1), 135: cmath.rect(1.8, -2.5)}
AT_2MHZ = 2.05
CONVERSION = (19.0, 17.5)
RSS = math.sqrt(sum(abs(gain) ** 2 for gain in TO_I.values()))


@functools.lru_cache
def record_text(to_i=tuple(TO_I.items()), cm_offset=2e-3, drift=20e-6, shared_probe=False, start=0.69e-6):
    """The record as clocked_noise_gain writes it, with 4 GS/s over the last 5 us, where the RF tones at the source are read."""
    to_i = dict(to_i)
    coarse = start + np.arange(round((20.7e-6 - start) / 5e-9)) * 5e-9
    t = np.concatenate((coarse, 20.7e-6 + np.arange(20001) * 2.5e-10))
    probes = {}
    v_i = drift * (t - t[-1]) / 25e-6
    v_q = np.zeros(len(t))
    for path, frequency in hr_noise_gain.PROBE_HZ.items():
        phase = 0.3 * path / 45
        probes[path] = PROBE_V * np.cos(2 * math.pi * frequency * t + phase)
        v_i = v_i + PROBE_V * abs(to_i[path]) * np.cos(2 * math.pi * frequency * t + phase + cmath.phase(to_i[path]))
        v_q = v_q + PROBE_V * abs(TO_Q[path]) * np.cos(2 * math.pi * frequency * t + phase + cmath.phase(TO_Q[path]))
    probe_n = PROBE_V * np.cos(2 * math.pi * 2e6 * t)
    if shared_probe:
        probe_n = probe_n + PROBE_V * np.cos(2 * math.pi * 80e3 * t)
    v_i = v_i - AT_2MHZ * PROBE_V * np.cos(2 * math.pi * 2e6 * t + 0.6)
    source = np.zeros(len(t))
    for offset, gain in zip((200e3, 1e6), CONVERSION):
        source = source + SOURCE_V * np.sin(2 * math.pi * (LO_HZ + offset) * t)
        v_i = v_i + gain * SOURCE_V * np.cos(2 * math.pi * offset * t - 1.0)
        v_q = v_q + gain * SOURCE_V * np.sin(2 * math.pi * offset * t - 1.0)

    common = VCM + cm_offset
    columns = {
        "v(bb_ip)": common + v_i / 2, "v(bb_in)": common - v_i / 2,
        "v(bb_qp)": common + v_q / 2, "v(bb_qn)": common - v_q / 2,
        "v(xrx.vcm)": np.full(len(t), VCM), "v(source)": source,
        "probe_0": probes[0], "probe_45": probes[45], "probe_90": probes[90], "probe_135": probes[135], "probe_0_n": probe_n,
    }
    lines = [" time " + " ".join(columns)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack([t] + list(columns.values()))]
    return "\n".join(lines) + "\n"


def write_record(folder, **case):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / hr_noise_gain.TABLE_FILE).write_text(record_text(**case))


# rf_noise's F_bb and its OTA parts
F_BB = 0.35
F_BB_OTA = {0: 0.11, 45: 0.09, 90: 0.03, 135: 0.05}


def write_estimate(runs, corner, gains, channel_db=25.0, running_db=25.5, feedback="l=27.9"):
    folder = hr_noise_gain.run_folder(runs, "rf_noise", corner)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["nf_db = 3.6", f"f_bb = {F_BB}"] + [f"f_bb_ota_{path} = {part}" for path, part in F_BB_OTA.items()]
    lines += [f"noise_gain_running_{path} = {gain}" for path, gain in gains.items()]
    lines += [f"conversion_gain_channel_db = {channel_db}", f"conversion_gain_running_db = {running_db}"]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    write_circuit(folder, "rf_noise", corner, feedback)


def write_corner(runs, corner, gains, channel_db=25.0, feedback="l=27.9"):
    folder = hr_noise_gain.run_folder(runs, "clocked_noise_gain", corner)
    write_record(folder)
    write_circuit(folder, "clocked_noise_gain", corner, "l=27.9")
    write_estimate(runs, corner, gains, channel_db, feedback=feedback)


ABOVE = {0: 2.1, 45: 1.7, 90: 1.1, 135: 1.3}


# one run

def test_known_record(tmp_path, capsys):
    write_record(tmp_path)
    benches.run("rx_hr_noise_gain", tmp_path)
    figures = figures_of(capsys)
    for path, gain in TO_I.items():
        assert figures[f"noise_gain_{path}"] == pytest.approx(abs(gain), rel=1e-3), path
    assert figures["noise_gain_rss"] == pytest.approx(RSS, rel=1e-3)
    assert figures["noise_gain_0_2000khz"] == pytest.approx(AT_2MHZ, rel=1e-3)
    assert figures["conversion_gain_200khz_db"] == pytest.approx(20 * math.log10(CONVERSION[0]), abs=1e-3)
    assert figures["conversion_gain_1000khz_db"] == pytest.approx(20 * math.log10(CONVERSION[1]), abs=1e-3)
    assert figures["cm_offset_mv"] == pytest.approx(2.0, abs=1e-3)

    # path 0's own gains into I and Q give the other paths by the eight-phase symmetry
    root2 = math.sqrt(2)
    expected = {0: TO_I[0], 45: (TO_I[0] - TO_Q[0]) / root2, 90: -TO_Q[0], 135: -(TO_I[0] + TO_Q[0]) / root2}
    for path, gain in expected.items():
        assert figures[f"noise_gain_{path}_from_path_0"] == pytest.approx(abs(gain), rel=1e-3), path


def test_paths_swapped_are_told_apart(tmp_path, capsys):
    swapped = dict(TO_I)
    swapped[45], swapped[135] = TO_I[135], TO_I[45]
    write_record(tmp_path, to_i=tuple(swapped.items()))
    benches.run("rx_hr_noise_gain", tmp_path)
    figures = figures_of(capsys)
    assert figures["noise_gain_45"] == pytest.approx(abs(TO_I[135]), rel=1e-3)
    assert figures["noise_gain_135"] == pytest.approx(abs(TO_I[45]), rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ({"cm_offset": 45e-3}, "from vcm"),
    ({"drift": 2e-3}, "drifts"),
    ({"shared_probe": True}, "probe_0_n carries the 80 kHz tone of probe_45"),
    ({"start": 5e-6}, "short of a 25 us window"),
])
def test_unusable_record_fails(tmp_path, case, message):
    write_record(tmp_path, **case)
    with pytest.raises(MeasurementError, match=message):
        benches.run("rx_hr_noise_gain", tmp_path)


def test_missing_probe_column_fails(tmp_path):
    write_record(tmp_path)
    path = tmp_path / hr_noise_gain.TABLE_FILE
    header, rows = path.read_text().split("\n", 1)
    path.write_text(header.replace("probe_90", "probe_9O") + "\n" + rows)
    with pytest.raises(MeasurementError, match="probe_90"):
        benches.run("rx_hr_noise_gain", tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="was not written"):
        benches.run("rx_hr_noise_gain", tmp_path)


# the record beside rf_noise

def record_f_bb(gains, channel_db=25.0):
    """rf_noise's F_bb with the record's root sum of squares and conversion gain in place of its own."""
    ota = sum(F_BB_OTA.values())
    estimate = math.sqrt(sum(gain**2 for gain in gains.values()))
    referral = 10 ** ((channel_db - 20 * math.log10(CONVERSION[0])) / 10)
    return (ota * (RSS / estimate) ** 2 + F_BB - ota) * referral


def test_table_known_answer(tmp_path):
    for corner in ("tt", "ss_hot"):
        write_corner(tmp_path, corner, ABOVE)
    text, short = hr_noise_gain.table(tmp_path, ["tt", "ss_hot"])
    assert short == []
    assert "at every corner" in text
    estimate = math.sqrt(sum(gain**2 for gain in ABOVE.values()))
    assert f"{RSS:.3f}" in text and f"{estimate:.3f}" in text
    assert f"at or above ({100 * (estimate / RSS - 1):+.1f}%)" in text
    f_bb = record_f_bb(ABOVE)
    assert f_bb < F_BB
    assert f"{f_bb:.3f}" in text and f"at or above ({100 * (F_BB / f_bb - 1):+.1f}%)" in text
    assert f"{25.0 - 20 * math.log10(CONVERSION[0]):+.2f} dB" in text


@pytest.mark.parametrize("low", ["tt", "ss_hot"])
def test_estimate_below_the_record_at_one_corner(tmp_path, low):
    for corner in ("tt", "ss_hot"):
        gains = {path: 0.9 * abs(gain) for path, gain in TO_I.items()} if corner == low else ABOVE
        write_corner(tmp_path, corner, gains)
    text, short = hr_noise_gain.table(tmp_path, ["tt", "ss_hot"])
    assert short[0] == f"{low} noise gain"
    assert all(item.startswith(low) for item in short)
    assert "understates" in text


@pytest.mark.parametrize("high", ["tt", "ss_hot"])
def test_conversion_gain_read_high_at_one_corner(tmp_path, high):
    # 2.4 dB too much conversion gain refers the baseband noise to the source too low
    for corner in ("tt", "ss_hot"):
        write_corner(tmp_path, corner, ABOVE, channel_db=28.0 if corner == high else 25.0)
    assert record_f_bb(ABOVE, 28.0) > F_BB > record_f_bb(ABOVE)
    _, short = hr_noise_gain.table(tmp_path, ["tt", "ss_hot"])
    assert short == [f"{high} F_bb"]


def test_main_writes_the_table_and_fails_when_short(tmp_path):
    write_corner(tmp_path, "tt", {path: 0.5 for path in TO_I})
    with pytest.raises(SystemExit) as stop:
        hr_noise_gain.main([str(tmp_path / "out" / "table.txt"), str(tmp_path), "tt"])
    assert stop.value.code == 1
    assert "understates" in (tmp_path / "out" / "table.txt").read_text()


def test_estimate_without_its_figure_fails(tmp_path):
    write_corner(tmp_path, "tt", ABOVE)
    log = hr_noise_gain.run_folder(tmp_path, "rf_noise", "tt") / "post.log"
    log.write_text(log.read_text().replace("noise_gain_running_90", "noise_gain_held_90"))
    with pytest.raises(MeasurementError, match="noise_gain_running_90"):
        hr_noise_gain.table(tmp_path, ["tt"])


def test_missing_corner_fails(tmp_path):
    write_corner(tmp_path, "tt", ABOVE)
    with pytest.raises(MeasurementError, match="was not written"):
        hr_noise_gain.table(tmp_path, ["tt", "ss_hot"])


def test_estimate_of_another_circuit_fails(tmp_path):
    write_corner(tmp_path, "tt", ABOVE, feedback="l=30")
    with pytest.raises(MeasurementError, match="different circuits"):
        hr_noise_gain.table(tmp_path, ["tt"])
