import math
import re
from pathlib import Path

import numpy as np
import pytest

from receiver_measure import benches, gain_step
from receiver_measure.waveform import MeasurementError, Table

CASES = Path(__file__).parent / "cases"

STEP = 1 / 960e6 / 8
VDD = 1.8
RF_AMPLITUDE = 2e-3
FULL_AMPLITUDE = 50e-3
FIRST = 1.3e-6
DWELL = 1.3e-6
WINDOW = 500e-9
EDGES = (FIRST, FIRST + DWELL, FIRST + 2 * DWELL)
STATES = ((1, 1), (0, 0), (0, 1), (1, 1))


def record(ratios=(1.0, 0.5, 0.75, 1.0), level_steps=None, amplitude_steps=None, edges=EDGES, states=STATES,
           skew=0.0):
    """A gain-step record with the wanted tone at ratio * FULL_AMPLITUDE in each mode.

    level_steps maps a mode number to (signal, offset in V, duration): the
    level sits away from its final value for that long after the mode's edge.
    amplitude_steps maps a mode number to (relative error, duration) likewise.
    """
    t = np.arange(0.0, edges[-1] + DWELL + STEP / 2, STEP)
    starts = (0.0,) + tuple(edges)
    mode = np.searchsorted(np.array(edges), t, side="right")
    amplitude = FULL_AMPLITUDE * np.array(ratios)[mode]
    levels = {name: np.full_like(t, 0.9) for name in gain_step.LEVEL_SIGNALS}
    for number, (signal, offset, duration) in (level_steps or {}).items():
        levels[signal] += np.where((t >= starts[number]) & (t < starts[number] + duration), offset, 0.0)
    for number, (error, duration) in (amplitude_steps or {}).items():
        amplitude *= np.where((t >= starts[number]) & (t < starts[number] + duration), 1.0 + error, 1.0)

    phase = 2 * math.pi * gain_step.TONE_OFFSET_HZ * t
    v_i = amplitude * np.cos(phase)
    v_q = -amplitude * np.sin(phase)
    cm_i = levels["cm_i"]
    cm_q = levels["cm_q"]

    def enable(bit, delay):
        value = np.full_like(t, VDD * states[0][bit])
        for edge, state in zip(edges, states[1:]):
            value = np.where(t >= edge + delay, VDD * state[bit], value)
        return value

    columns = {
        "v(bb_ip)": cm_i + v_i / 2, "v(bb_in)": cm_i - v_i / 2,
        "v(bb_qp)": cm_q + v_q / 2, "v(bb_qn)": cm_q - v_q / 2,
        "v(rf_in)": RF_AMPLITUDE * np.cos(2 * math.pi * (gain_step.LO_HZ + gain_step.TONE_OFFSET_HZ) * t),
        "v(xrx.am_out)": levels["am_out"], "v(xrx.out_p)": levels["out_p"], "v(xrx.out_n)": levels["out_n"],
        "v(xrx.vcm)": np.full_like(t, 0.9), "v(vdd)": np.full_like(t, VDD),
        "v(seg_en_1)": enable(0, 0.0), "v(seg_en_0)": enable(1, skew),
    }
    return Table(t, columns)


def nominal(ratio):
    return 20 * math.log10(ratio)


def test_known_gains_and_steps():
    values = gain_step.gain_step_figures(record(ratios=(1.0, 0.45, 0.75, 1.0)))
    full_db = 20 * math.log10(FULL_AMPLITUDE / RF_AMPLITUDE)
    assert values["conversion_gain_full_db"] == pytest.approx(full_db, abs=0.01)
    assert values["conversion_gain_minus_6_db"] == pytest.approx(full_db + nominal(0.45), abs=0.01)
    assert values["step_1_db"] == pytest.approx(nominal(0.45), abs=0.01)
    assert values["step_2_db"] == pytest.approx(nominal(0.75 / 0.45), abs=0.01)
    assert values["step_3_db"] == pytest.approx(nominal(1 / 0.75), abs=0.01)
    assert values["step_1_nominal_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert values["step_2_nominal_db"] == pytest.approx(3.5218, abs=1e-3)
    assert values["step_3_nominal_db"] == pytest.approx(2.4988, abs=1e-3)
    assert values["step_error_db"] == pytest.approx(abs(nominal(0.45) - nominal(0.5)), abs=0.01)


def test_exact_modes_settle_within_one_window():
    values = gain_step.gain_step_figures(record())
    assert values["step_error_db"] < 0.01
    assert values["settle_us"] == pytest.approx(0.5, abs=0.01)
    assert values["settle_start_us"] == pytest.approx(0.5, abs=0.01)


def test_window_fit_against_least_squares():
    t = np.arange(0.0, 2e-6, STEP)
    x = 0.02 + 0.05 * np.cos(2 * math.pi * 1e6 * t + 0.7) + 0.01 * np.cos(2 * math.pi * 960e6 * t)
    x = x * (1 + 0.2 * (t > 0.9e-6))
    ends = np.array([0.6e-6, 1.1e-6, 1.7e-6])
    fitted = gain_step.sliding_fit(t, x, 1e6, WINDOW, ends)
    for end, phasor in zip(ends, fitted):
        inside = (t >= end - WINDOW) & (t <= end)
        phase = 2 * math.pi * 1e6 * t[inside]
        basis = np.column_stack([np.ones(inside.sum()), np.cos(phase), np.sin(phase)])
        _, cosine, sine = np.linalg.lstsq(basis, x[inside], rcond=None)[0]
        assert phasor == pytest.approx(cosine - 1j * sine, abs=2e-4)
    assert abs(fitted[0]) == pytest.approx(0.05, rel=1e-3)
    assert abs(fitted[2]) == pytest.approx(0.06, rel=1e-3)


def test_baseband_offset_and_image_leave_the_gain():
    clean = gain_step.gain_step_figures(record())
    table = record()
    table.columns["v(bb_ip)"] = table.columns["v(bb_ip)"] + 10e-3
    phase = 2 * math.pi * gain_step.TONE_OFFSET_HZ * table.scale
    image = 5e-3 * np.cos(phase)
    table.columns["v(bb_qp)"] = table.columns["v(bb_qp)"] + image / 2
    table.columns["v(bb_qn)"] = table.columns["v(bb_qn)"] - image / 2
    values = gain_step.gain_step_figures(table)
    # Q gains 5 mV in phase with I: V_Q = j A + 0.005, so the wanted sideband is |2A - 0.005 j| / 2
    expected = 20 * math.log10(abs(2 * FULL_AMPLITUDE - 0.005j) / 2 / RF_AMPLITUDE)
    assert values["conversion_gain_full_db"] == pytest.approx(expected, abs=1e-3)
    assert clean["conversion_gain_full_db"] == pytest.approx(20 * math.log10(FULL_AMPLITUDE / RF_AMPLITUDE), abs=1e-3)


def test_level_settling_known_answer():
    # 50 mV for 0.3 us: the window mean is off by more than 10 mV while over
    # 100 ns of it is in the window, which ends up to 400 ns after it
    values = gain_step.gain_step_figures(record(level_steps={2: ("cm_i", 50e-3, 0.3e-6)}))
    assert values["settle_2_us"] == pytest.approx(0.7, abs=0.01)
    assert values["settle_us"] == pytest.approx(0.7, abs=0.01)


def test_amplitude_settling_known_answer():
    # 5% high for the first 0.2 us: the first window holds all of it, and
    # every window that ends 0.7 us after the step holds none
    values = gain_step.gain_step_figures(record(amplitude_steps={1: (0.05, 0.2e-6)}))
    assert 0.51 < values["settle_1_us"] < 0.7
    assert values["settle_2_us"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("slow", [1, 3])
def test_worst_settling_in_both_orders(slow):
    other = 4 - slow
    values = gain_step.gain_step_figures(record(level_steps={slow: ("out_p", 50e-3, 0.3e-6),
                                                             other: ("out_n", -50e-3, 0.15e-6)}))
    assert values["settle_us"] == pytest.approx(0.7, abs=0.01)
    assert values[f"settle_{slow}_us"] == pytest.approx(0.7, abs=0.01)
    assert values[f"settle_{other}_us"] == pytest.approx(0.55, abs=0.01)


@pytest.mark.parametrize("ratios, worst", [((1.0, 0.4, 0.6, 0.8), 1), ((1.0, 0.5, 0.75, 1.1), 3)])
def test_worst_step_error_in_both_orders(ratios, worst):
    values = gain_step.gain_step_figures(record(ratios=ratios))
    errors = [abs(values[f"step_{k}_db"] - values[f"step_{k}_nominal_db"]) for k in (1, 2, 3)]
    assert max(errors) == errors[worst - 1]
    assert values["step_error_db"] == pytest.approx(errors[worst - 1], abs=1e-9)
    assert values["step_error_db"] > 0.8


def test_mode_still_settling_at_its_end_fails():
    with pytest.raises(MeasurementError, match="still settling"):
        gain_step.gain_step_figures(record(level_steps={3: ("am_out", 50e-3, 0.5e-6)}))
    with pytest.raises(MeasurementError, match="still settling"):
        gain_step.gain_step_figures(record(level_steps={0: ("cm_q", 50e-3, 0.5e-6)}))


def test_skewed_enables_are_one_step():
    values = gain_step.gain_step_figures(record(skew=2e-9))
    assert values["settle_us"] == pytest.approx(0.5, abs=0.01)


def test_enables_that_miss_a_step_fail():
    with pytest.raises(MeasurementError, match="not full gain, -6 dB"):
        gain_step.gain_step_figures(record(states=((1, 1), (0, 1), (0, 0), (1, 1))))
    with pytest.raises(MeasurementError, match="seg_en 10"):
        gain_step.gain_step_figures(record(states=((1, 1), (0, 0), (1, 0), (1, 1))))


def test_enables_stuck_low_fail():
    with pytest.raises(MeasurementError, match="neither enable"):
        gain_step.gain_step_figures(record(states=((0, 0),) * 4))


def test_mode_shorter_than_a_window_fails():
    edges = (FIRST, FIRST + 0.2e-6, FIRST + 0.2e-6 + DWELL)
    with pytest.raises(MeasurementError, match="shorter than one window"):
        gain_step.gain_step_figures(record(edges=edges))


def test_common_mode_away_from_vcm_fails():
    table = record()
    table.columns["v(xrx.vcm)"] = table.columns["v(xrx.vcm)"] - 0.1
    with pytest.raises(MeasurementError, match="common mode"):
        gain_step.gain_step_figures(table)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasurementError, match="not written"):
        benches.run("gain_step", tmp_path)
    (tmp_path / "gain_step.txt").write_text((CASES / "garbled_table.txt").read_text())
    with pytest.raises(MeasurementError):
        benches.run("gain_step", tmp_path)


def test_missing_column_fails():
    table = record()
    del table.columns["v(seg_en_0)"]
    with pytest.raises(MeasurementError, match="missing"):
        gain_step.gain_step_figures(table)


# the bench's own control sources and logic, co-simulated without the receiver

CONTROL_LINES = (".param", ".model", "vclk", "vrst", "vload", "vcode_", "vretrim", "acontrol", "alogic", "aenable", "renable_",
                 "atrim", "rsense_en", "rtrim")


def bench_parameter(name):
    """A time parameter of benches/gain_step.sp in seconds, written in us or ns."""
    text = (Path(__file__).parents[1] / "benches" / "gain_step.sp").read_text()
    value, unit = re.search(rf"(?m)^\.param {name}=([0-9.]+)([un])$", text).groups()
    return float(value) * {"u": 1e-6, "n": 1e-9}[unit]


def control_deck(root):
    """benches/gain_step.sp cut down to its control sources, gain_control and the enable drivers."""
    logical = []
    for line in (Path(__file__).parents[1] / "benches" / "gain_step.sp").read_text().splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            logical.append(line)
    kept = [line.replace("$ROOT", str(root)) for line in logical if line.lower().startswith(CONTROL_LINES)]
    return "\n".join([
        "* gain_step control only", ".param vdd=1.8", "vdd vdd 0 {vdd}", "vweak weak 0 0", *kept,
        "cenable_0 seg_en_0 0 1p", "cenable_1 seg_en_1 0 1p",
        ".control", f"tran 1n {bench_parameter('first') + 3 * bench_parameter('dwell'):.4g}", "set wr_vecnames", "set wr_singlescale",
        "wrdata control.txt v(seg_en_0) v(seg_en_1) v(clk) v(sense_en) v(trim)", ".endc", ".end", ""])


def crossings_of(t, signal, level):
    above = signal > level
    return [t[k] for k in range(1, len(t)) if above[k] != above[k - 1]]


def test_bench_logic_steps_the_enables_on_clock_edges(tmp_path):
    import subprocess

    from receiver_measure.waveform import read_wrdata

    project = Path(__file__).parents[1]
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-s", "gain_control_cosim", "-o", str(tmp_path / "build/rtl/gain_control_cosim.vvp"),
                    str(project / "rtl/gain_control_cosim.sv"), str(project / "rtl/gain_control.sv")], check=True)
    (tmp_path / "control.sp").write_text(control_deck(tmp_path))
    done = subprocess.run(["ngspice", "-b", "control.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    table = read_wrdata(tmp_path / "control.txt")

    segments = gain_step.mode_segments(table.scale, table["v(seg_en_1)"], table["v(seg_en_0)"], 0.9)
    assert segments[0][1] < 100e-9
    assert tuple(state for _, _, state in segments[1:]) == STATES

    # one sense window of 12 cycles from the third edge after reset release, and with weak low no trim
    sense = crossings_of(table.scale, table["v(sense_en)"], 0.9)
    assert len(sense) == 2
    assert sense[1] - sense[0] == pytest.approx(12 / 26e6, abs=1e-9)
    assert max(table["v(trim)"]) < 0.1

    # each step follows the rising edge after its strobe by the logic's 1 ns and the bridge's edge
    clock = 1 / 26e6
    first, dwell = (bench_parameter(name) for name in ("first", "dwell"))
    for (start, _, _), target in zip(segments[2:], (first, first + dwell, first + 2 * dwell)):
        edge = (math.floor(target / clock) + 0.5) * clock
        assert edge + 0.5e-9 < start < edge + 3e-9


# the trim register's load edge against the first mode's last window

def test_trim_load_before_the_first_window_passes():
    assert gain_step.gain_step_figures(record(), trim_load=0.6e-6)["settle_start_us"] >= 0


def test_trim_load_inside_the_first_window_fails():
    with pytest.raises(MeasurementError, match="inside the first mode's last window"):
        gain_step.gain_step_figures(record(), trim_load=FIRST - 0.2e-6)
