"""Gain steps of the running receiver: each mode's conversion gain, the step sizes and the settling after each step."""

import math

import numpy as np

from . import figures, trim_decision
from .noise_table import report
from .waveform import MeasurementError, read_wrdata, window

LO_HZ = 960e6
TONE_OFFSET_HZ = 1e6

# Half a baseband period, over which a fit of the tone and the window's own DC
# is exact, where a plain phasor needs a whole period.
WINDOW_S = 0.5 / TONE_OFFSET_HZ

# enables (seg_en_1, seg_en_0) of each mode, and its gain against full gain
MODES = {
    (1, 1): ("full", 0.0),
    (0, 1): ("minus_2p5", 20.0 * math.log10(18 / 24)),
    (0, 0): ("minus_6", 20.0 * math.log10(12 / 24)),
}
SEQUENCE = ((1, 1), (0, 0), (0, 1), (1, 1))
SEGMENT_NAMES = ("full", "minus_6", "minus_2p5", "full_again")

AMPLITUDE_TOLERANCE_DB = 0.1
LEVEL_TOLERANCE_V = 10e-3
CM_TOLERANCE_V = 30e-3

# Both enables of one step must cross within this time, because the registers
# change them on one clock edge.
EDGE_GROUP_S = 5e-9

LEVEL_SIGNALS = ("am_out", "out_p", "out_n", "cm_i", "cm_q")


def crossings(t, x, threshold):
    """Times at which x crosses threshold, interpolated, with the level after each."""
    above = x > threshold
    changes = np.nonzero(above[1:] != above[:-1])[0]
    times = t[changes] + (threshold - x[changes]) * (t[changes + 1] - t[changes]) / (x[changes + 1] - x[changes])
    return list(zip(times.tolist(), above[changes + 1].astype(int).tolist()))


def mode_segments(t, seg_en_1, seg_en_0, threshold):
    """The enable states of the record as (start, stop, state), split at each step.

    A step is every crossing of either enable within EDGE_GROUP_S of the first;
    its time is that of the first crossing.
    """
    if not np.any(seg_en_1 > threshold) and not np.any(seg_en_0 > threshold):
        raise MeasurementError("neither enable ever reaches half the supply")
    state = [int(seg_en_1[0] > threshold), int(seg_en_0[0] > threshold)]
    events = sorted([(time, 0, level) for time, level in crossings(t, seg_en_1, threshold)]
                    + [(time, 1, level) for time, level in crossings(t, seg_en_0, threshold)])

    segments = []
    start = float(t[0])
    position = 0
    while position < len(events):
        edge = events[position][0]
        before = tuple(state)
        while position < len(events) and events[position][0] - edge <= EDGE_GROUP_S:
            _, bit, level = events[position]
            state[bit] = level
            position += 1
        if tuple(state) == before:
            raise MeasurementError(f"an enable pulses at {edge * 1e6:.4f} us and the mode does not change")
        segments.append((start, edge, before))
        start = edge
    segments.append((start, float(t[-1]), tuple(state)))
    return segments


def running_integral(t, x):
    return np.concatenate(([0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))))


def window_integral(t, x, length, ends):
    integral = running_integral(t, x)
    return np.interp(ends, t, integral) - np.interp(ends - length, t, integral)


def sliding_fit(t, x, frequency, length, ends):
    """Phasor V of x at frequency over [end - length, end] for each end.

    Each window is fitted by least squares with d + Re(V exp(j w t)), so a
    constant level in the window does not leak into V, and half a period of
    the tone is enough.
    """
    phase = 2.0 * math.pi * frequency * t
    basis = (np.ones_like(t), np.cos(phase), np.sin(phase))
    gram = np.empty((len(ends), 3, 3))
    for row in range(3):
        for column in range(row, 3):
            gram[:, row, column] = gram[:, column, row] = window_integral(t, basis[row] * basis[column], length, ends)
    moments = np.stack([window_integral(t, x * function, length, ends) for function in basis], axis=-1)
    _, cosine, sine = np.linalg.solve(gram, moments[..., None])[..., 0].T
    return cosine - 1j * sine


def sliding_mean(t, x, length, ends):
    return window_integral(t, x, length, ends) / length


def wanted_amplitude(table, length, ends):
    """Wanted sideband |V_I - j V_Q| / 2 at the TIA outputs over each window."""
    t = table.scale
    v_i, v_q = baseband(table)
    return np.abs(sliding_fit(t, v_i, TONE_OFFSET_HZ, length, ends)
                  - 1j * sliding_fit(t, v_q, TONE_OFFSET_HZ, length, ends)) / 2.0


def baseband(table):
    return table["v(bb_ip)"] - table["v(bb_in)"], table["v(bb_qp)"] - table["v(bb_qn)"]


def settle_time(table, start, stop, length):
    """Time from start until the wanted amplitude and the levels stay settled up to stop.

    The wanted amplitude |V_I - j V_Q| / 2 over a sliding window must stay
    within AMPLITUDE_TOLERANCE_DB of its value over the last window before
    stop, and each level's mean over the same windows within
    LEVEL_TOLERANCE_V of its last. The time counts to the end of the last
    window outside those bounds, so it includes the window's own length. A
    mode that is not settled for at least one whole window before stop fails,
    because its settling is longer than the record shows.
    """
    t = table.scale
    window(t, start, stop)
    ends = t[(t >= start + length) & (t <= stop)]
    if len(ends) < 2:
        raise MeasurementError(f"the mode from {start * 1e6:.4f} us is shorter than one window of {length * 1e9:.0f} ns")
    ends = np.append(ends, stop) if ends[-1] < stop else ends

    wanted = wanted_amplitude(table, length, ends)
    if wanted[-1] == 0:
        raise MeasurementError(f"no wanted tone in the mode ending at {stop * 1e6:.4f} us")
    outside = np.abs(20.0 * np.log10(np.maximum(wanted, 1e-30) / wanted[-1])) > AMPLITUDE_TOLERANCE_DB
    for signal in figures.settle_signals(table).values():
        means = sliding_mean(t, signal, length, ends)
        outside |= np.abs(means - means[-1]) > LEVEL_TOLERANCE_V

    if not np.any(outside):
        return float(ends[0] - start)
    last = ends[np.nonzero(outside)[0][-1]]
    if last > stop - length:
        raise MeasurementError(f"the mode from {start * 1e6:.4f} to {stop * 1e6:.4f} us is still settling "
                               f"{(last - start) * 1e6:.3f} us after its start, within one window of its end")
    return float(last - start)


def mode_gain(table, stop, length):
    """Conversion gain over the last window before stop, in dB, and the TIA output offsets from vcm."""
    t = table.scale
    window(t, stop - length, stop)
    end = np.array([stop])
    v_i, v_q = baseband(table)
    gain = figures.conversion_gain_db(sliding_fit(t, v_i, TONE_OFFSET_HZ, length, end)[0],
                                      sliding_fit(t, v_q, TONE_OFFSET_HZ, length, end)[0],
                                      sliding_fit(t, table["v(rf_in)"], LO_HZ + TONE_OFFSET_HZ, length, end)[0])
    vcm = sliding_mean(t, table["v(xrx.vcm)"], length, end)[0]
    offsets = {}
    for channel in ("i", "q"):
        common = (table[f"v(bb_{channel}p)"] + table[f"v(bb_{channel}n)"]) / 2.0
        offsets[channel] = sliding_mean(t, common, length, end)[0] - vcm
    return gain, offsets


def gain_step_figures(table, trim_load=None):
    """Figures of one gain-step record, by name.

    trim_load, the trim register's load edge, must come before the first
    mode's last window, from which the first step is read.
    """
    t = table.scale
    length = WINDOW_S
    threshold = float(np.median(table["v(vdd)"])) / 2.0
    segments = mode_segments(t, table["v(seg_en_1)"], table["v(seg_en_0)"], threshold)

    # The operating point leaves the enables low, and reset sets full gain
    # within the first clock periods, so an edge inside the first window
    # belongs to the start.
    while len(segments) > 1 and segments[0][1] - segments[0][0] < length:
        segments = [(segments[0][0], segments[1][1], segments[1][2])] + segments[2:]
    states = tuple(state for _, _, state in segments)
    if states != SEQUENCE:
        described = ", ".join(MODES[state][0] if state in MODES else f"seg_en {state[0]}{state[1]}" for state in states)
        raise MeasurementError(f"the enables run through {described}, not full gain, -6 dB, -2.5 dB and full gain")

    values = {}
    gains = []
    for name, (start, stop, _) in zip(SEGMENT_NAMES, segments):
        gain, offsets = mode_gain(table, stop, length)
        worst = max(offsets.values(), key=abs)
        if abs(worst) > CM_TOLERANCE_V:
            raise MeasurementError(f"TIA output common mode {worst * 1e3:+.1f} mV from vcm at the end of mode {name}, "
                                   "so the receiver is not at its operating point")
        values[f"conversion_gain_{name}_db"] = gain
        gains.append(gain)

    first_start, first_stop, _ = segments[0]
    if trim_load is not None and trim_load > first_stop - length:
        raise MeasurementError(f"the trim register loads at {trim_load * 1e6:.4f} us, inside the first mode's last window "
                               f"from {(first_stop - length) * 1e6:.4f} us")
    values["settle_start_us"] = settle_time(table, first_start, first_stop, length) * 1e6

    errors = []
    settles = []
    for number in range(1, len(segments)):
        start, stop, state = segments[number]
        nominal = MODES[state][1] - MODES[segments[number - 1][2]][1]
        step = gains[number] - gains[number - 1]
        values[f"step_{number}_db"] = step
        values[f"step_{number}_nominal_db"] = nominal
        errors.append(abs(step - nominal))
        settles.append(settle_time(table, start, stop, length))
        values[f"settle_{number}_us"] = settles[-1] * 1e6

    values["step_error_db"] = max(errors)
    values["settle_us"] = max(settles) * 1e6
    return values


def gain_step(folder):
    table = read_wrdata(folder / "gain_step.txt")
    report("trim", trim_decision.start_trim(folder, {"gain steps": table}))
    opened, closed = trim_decision.start_timing(table, "gain steps")
    report("sense_open_us", opened * 1e6)
    report("trim_load_us", closed * 1e6)
    for name, value in gain_step_figures(table, closed).items():
        report(name, value)
