"""The I OTA's noise gain with the LO running, from clocked_noise_gain, and the record of it beside rf_noise's figure."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from .noise_table import report
from .waveform import MeasurementError, period_averages, read_wrdata, window

WINDOW_S = 25e-6
SETTLE_S = 0.5e-6
BLOCK_S = 1e-6
CM_TOLERANCE_V = 30e-3
SETTLE_TOLERANCE_V = 10e-3

# tone, the probe that carries it, and its figure
TONES = (
    (40e3, "probe_p", "noise_gain_40khz"),
    (80e3, "probe_p", "noise_gain_80khz"),
    (1e6, "probe_n", "noise_gain_1000khz"),
)
IN_CHANNEL = ("noise_gain_40khz", "noise_gain_80khz")

# The sffm tone on probe_p has harmonics of 40 kHz above 80 kHz, which the
# fit takes out with the rest.
FIT_HZ = tuple(40e3 * harmonic for harmonic in range(1, 7)) + (1e6,)
PROBES = ("probe_p", "probe_n")
TONE_MIN_V = 0.1e-3
CROSSTALK_MAX = 1e-3

# A settling tail that the fit's linear trend does not take up leaks into the
# 40 kHz tone, so the I output's 1 us averages must hold within a tenth of its
# smallest tone.
DRIFT_SHARE_MAX = 0.1

ESTIMATE_BENCH = "rf_noise"
ESTIMATE_FIGURE = "noise_gain_running"
RECORD_BENCH = "clocked_noise_gain"
TABLE_FILE = "noise_gain.txt"


def tone_fit(t, x, frequencies, start, stop):
    """Phasors of x at each frequency over [start, stop], fitted with an offset and a linear trend.

    Returns the phasors (a cosine of amplitude A and phase p gives A*exp(j*p)),
    the window's samples, and the residual with the offset and the tones taken
    out but the trend left in. Each sample is weighted by its share of the
    window, so uneven steps are fine.
    """
    inside = window(t, start, stop)
    ts = t[inside]
    xs = x[inside]
    weights = np.zeros(len(ts))
    weights[:-1] += np.diff(ts) / 2
    weights[1:] += np.diff(ts) / 2

    trend = (ts - ts[0]) / (ts[-1] - ts[0]) - 0.5
    columns = [np.ones(len(ts))]
    for frequency in frequencies:
        columns += [np.cos(2 * math.pi * frequency * ts), np.sin(2 * math.pi * frequency * ts)]
    basis = np.column_stack(columns + [trend])
    root = np.sqrt(weights)
    coefficients = np.linalg.lstsq(basis * root[:, None], xs * root, rcond=None)[0]

    phasors = {frequency: complex(coefficients[1 + 2 * k], -coefficients[2 + 2 * k]) for k, frequency in enumerate(frequencies)}
    residual = xs - basis[:, :-1] @ coefficients[:-1]
    return phasors, ts, residual


def block_drift(t, x, start, stop, block=BLOCK_S):
    """Largest move of x's averages over blocks of 1 us, unless block says otherwise, over [start, stop] from their mean."""
    _, means = period_averages(t, x, block, start, stop)
    return float(np.max(np.abs(means - np.mean(means))))


def output_common_mode(table, start, stop):
    """The worse of the two TIA output common modes against vcm over [start, stop], where both must hold still."""
    t = table.scale
    vcm = float(np.mean(period_averages(t, table["v(xrx.vcm)"], stop - start, start, stop)[1]))
    offsets = {}
    for channel in ("i", "q"):
        common = (table[f"v(bb_{channel}p)"] + table[f"v(bb_{channel}n)"]) / 2.0
        offsets[channel] = float(period_averages(t, common, stop - start, start, stop)[1][0]) - vcm
        moved = block_drift(t, common, start, stop)
        if moved > SETTLE_TOLERANCE_V:
            raise MeasurementError(
                f"the {channel.upper()} output common mode moves by {moved * 1e3:.1f} mV in the window, so it has not settled"
            )
    worst = max(offsets.values(), key=abs)
    if abs(worst) > CM_TOLERANCE_V:
        raise MeasurementError(
            f"TIA output common mode {worst * 1e3:+.1f} mV from vcm, so the receiver is not at its operating point"
        )
    return worst


def own_tones(probes, carriers):
    """Each probe's fitted phasors must hold its own tone, and no other probe may carry that tone."""
    for carrier, frequency in carriers:
        carried = abs(probes[carrier][frequency])
        if carried < TONE_MIN_V:
            raise MeasurementError(f"{carrier} carries no {frequency / 1e3:g} kHz tone ({carried * 1e3:.3g} mV)")
        for other in probes:
            if other != carrier and abs(probes[other][frequency]) > CROSSTALK_MAX * carried:
                raise MeasurementError(f"{other} carries the {frequency / 1e3:g} kHz tone of {carrier} as well")


def measure(folder):
    """Noise gain at each tone, the worst common-mode offset from vcm and the output drift, checked."""
    path = Path(folder) / TABLE_FILE
    table = read_wrdata(path)
    t = table.scale
    stop = t[-1]
    start = stop - WINDOW_S
    if t[0] > start - SETTLE_S + 1e-12:
        raise MeasurementError(
            f"{path} runs from {t[0] * 1e6:.3g} to {stop * 1e6:.3g} us, "
            f"short of {SETTLE_S * 1e6:.1f} us of settling and a {WINDOW_S * 1e6:.0f} us window"
        )

    worst = output_common_mode(table, start, stop)

    # each tone must be on its own probe only
    probes = {name: tone_fit(t, table[name], FIT_HZ, start, stop)[0] for name in PROBES}
    own_tones(probes, [(carrier, frequency) for frequency, carrier, _ in TONES])

    output, ts, residual = tone_fit(t, table["v(bb_ip)"] - table["v(bb_in)"], FIT_HZ, start, stop)
    gains = {name: abs(output[frequency]) / abs(probes[carrier][frequency]) for frequency, carrier, name in TONES}
    smallest = min(abs(output[frequency]) for frequency, _, _ in TONES)
    drift = block_drift(ts, residual, ts[0], ts[-1])
    if drift > DRIFT_SHARE_MAX * smallest:
        raise MeasurementError(
            f"the I output drifts by {drift * 1e6:.0f} uV in the window, more than {DRIFT_SHARE_MAX:g} of its "
            f"smallest tone ({smallest * 1e6:.0f} uV), so it has not settled"
        )
    return gains, worst, drift


def clocked_noise_gain(folder):
    gains, offset, drift = measure(folder)
    for _, _, name in TONES:
        report(name, gains[name])
    report("cm_offset_mv", offset * 1e3)
    report("drift_uv", drift * 1e6)


def printed(log, name, gain=True):
    """A figure that a run printed into one log as 'name = number', a positive gain unless gain is false."""
    if not log.is_file():
        raise MeasurementError(f"{log} is missing")
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", log.read_text(), re.M)
    if not values:
        raise MeasurementError(f"{log} holds no {name}")
    try:
        value = float(values[-1])
    except ValueError:
        raise MeasurementError(f"{log}: {name} is not a number") from None
    if not math.isfinite(value) or (gain and value <= 0):
        raise MeasurementError(f"{log}: {name} = {values[-1]} is no gain")
    return value


def circuit_of(folder):
    """Title line and subcircuits of a run, from its run.sp and cells.spice, comments and case left out."""
    subcircuits = {}
    title = None
    for name in ("run.sp", "cells.spice"):
        path = Path(folder) / name
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        current = None
        for line in path.read_text().splitlines():
            if title is None:
                title = line.strip().lower()
            words = line.lower().split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt" and len(words) > 1:
                current = words[1]
                subcircuits[current] = []
            if current is not None:
                subcircuits[current].append(" ".join(words))
            if words[0] == ".ends":
                current = None
    return title, subcircuits


def same_circuit(record, estimate, corner):
    """The record and rf_noise must have simulated the same receiver at the same corner."""
    record_title, record_cells = circuit_of(record)
    estimate_title, estimate_cells = circuit_of(estimate)
    if record_title != estimate_title:
        raise MeasurementError(f"the record and rf_noise at {corner} ran at different conditions ({record_title!r}, {estimate_title!r})")
    differ = sorted(name for name in set(record_cells) | set(estimate_cells) if record_cells.get(name) != estimate_cells.get(name))
    if differ:
        raise MeasurementError(
            f"the record and rf_noise at {corner} simulated different circuits ({', '.join(differ)}), so run both again"
        )


def run_folder(runs, bench, corner):
    """Folder of one run as signoff sim --out leaves it: the record in RUNS/CORNER, rf_noise in RUNS/rf_noise_CORNER."""
    out = corner if bench == RECORD_BENCH else f"{bench}_{corner}"
    return Path(runs) / out / "spec" / bench / corner


def table(runs, corners):
    """The record's text, corner by corner, and the corners where the estimate reads below it."""
    rows = []
    below = []
    for corner in corners:
        record_folder = run_folder(runs, RECORD_BENCH, corner)
        estimate_folder = run_folder(runs, ESTIMATE_BENCH, corner)
        gains, _, _ = measure(record_folder)
        estimate = printed(estimate_folder / "post.log", ESTIMATE_FIGURE)
        same_circuit(record_folder, estimate_folder, corner)
        largest = max(gains[name] for name in IN_CHANNEL)
        margin = 100 * (estimate / largest - 1)
        if estimate >= largest:
            verdict = f"at or above the record ({margin:+.1f}%)"
        else:
            verdict = f"below the record ({margin:+.1f}%)"
            below.append(corner)
        rows.append((corner, *(f"{gains[name]:.3f}" for _, _, name in TONES), f"{estimate:.3f}", verdict))

    header = ("Corner", "40 kHz", "80 kHz", "1 MHz", "rf_noise at 1 MHz", "Estimate against the record")
    text = ["Noise gain of the I OTA with the LO running, per volt at Vin_probe_p (1 MHz at Vin_probe_n)", ""]
    text += columns(header, rows)
    if below:
        text += ["", f"rf_noise's {ESTIMATE_FIGURE} reads below the largest in-channel figure at {', '.join(below)}, "
                 "so the estimate understates the OTA's noise there."]
    else:
        text += ["", f"rf_noise's {ESTIMATE_FIGURE} is at or above the largest in-channel figure at every corner."]
    return "\n".join(text) + "\n", below


def columns(header, rows):
    """Lines of a plain text table, each column as wide as its widest cell, with a rule under the header."""
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]

    def format_row(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [format_row(header), format_row(["-" * width for width in widths])] + [format_row(row) for row in rows]


def write_record(argv, make_table, module):
    """The record's command line: write the table, print it, and fail where the estimate reads short of the record."""
    if len(argv) < 3:
        sys.exit(f"usage: python3 -m receiver_measure.{module} TABLE RUNS CORNER [CORNER ...]")
    try:
        text, short = make_table(Path(argv[1]), argv[2:])
    except MeasurementError as error:
        sys.exit(f"measurement failed: {error}")
    Path(argv[0]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[0]).write_text(text)
    print(text, end="")
    if short:
        sys.exit(1)


def main(argv):
    write_record(argv, table, "noise_gain")


if __name__ == "__main__":
    main(sys.argv[1:])
