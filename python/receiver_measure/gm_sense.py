"""The gm/T sensor's figures from its bench, and the table of make gm_sense_points."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .noise_table import read_printed, report
from .waveform import MeasurementError, read_wrdata

# The sensor's threshold at tt, 1.8 V and 27 C in the reference unit's gm/T,
# from the nominal run of the bench there (schematic). The reading is this
# threshold times the ratio of the arrays' current to the PTAT injections.
THRESHOLD_US_PER_K = 9.06

# The sensor's error at 3 sigma, a fraction of the reading: the mismatch of
# 100 samples of the merged sensor (5.5%), the comparator's offset once more
# (0.6%, although its pair is among those samples) and ib at +-10% (0.1%),
# added rather than root-summed. Within it a die may trim either way.
BAND = 0.062

RAMP_SPAN_A = 2e-3
RAMP_FROM_A = -1e-3
ON_AVERAGE_S = 100e-9
IDLE_GUARD_S = 2e-9


def crossings(t, signal, level=0.0):
    """Times at which the signal crosses the level, interpolated between samples."""
    above = signal > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for k in found:
        t0, t1 = t[k], t[k + 1]
        s0, s1 = signal[k] - level, signal[k + 1] - level
        times.append(t0 if s1 == s0 else t0 - s0 * (t1 - t0) / (s1 - s0))
    return times


def at_time(t, signal, moment):
    if not t[0] <= moment <= t[-1]:
        raise MeasurementError(f"{moment * 1e9:.1f} ns lies outside the run")
    return float(np.interp(moment, t, signal))


def mean_between(t, signal, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"fewer than two samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.trapezoid(signal[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def reading_ratio(t, difference, source, sink, ramp_begin, ramp_length):
    """The arrays' current over the PTAT injections, from the test ramp's crossing.

    The test current runs from RAMP_FROM_A to RAMP_FROM_A + RAMP_SPAN_A over
    the ramp and adds to both injections, so where the comparator's inputs
    cross the arrays carry source + sink + 2 i.
    """
    inside = (t >= ramp_begin) & (t <= ramp_begin + ramp_length)
    found = crossings(t[inside], difference[inside])
    if len(found) != 1:
        raise MeasurementError(f"the comparator's inputs cross {len(found)} times on the test ramp, not once")
    current = RAMP_FROM_A + RAMP_SPAN_A * (found[0] - ramp_begin) / ramp_length
    return 1.0 + 2.0 * current / (source + sink)


def figures(folder, temp_c):
    table = read_wrdata(folder / "gm_sense.txt")
    times = read_printed(folder / "gm_sense_times.txt")
    unit = read_printed(folder / "gm_sense_unit.txt")
    t = table.scale
    enable = table["v(sense_en)"]
    weak = table["v(weak)"]
    difference = table["v(xsense.out_high)"] - table["v(xsense.out_low)"]
    supply = table["supply_ma"]

    high = float(np.max(enable))
    edges = crossings(t, enable, high / 2)
    if len(edges) != 1:
        raise MeasurementError(f"sense_en crosses half the supply {len(edges)} times, not once")
    start = edges[0]
    end = times["window_end"]

    weak_edges = [moment for moment in crossings(t, weak, high / 2) if start <= moment <= end]
    settle_ns = (weak_edges[-1] - start) * 1e9 if weak_edges else 0.0
    decision = 1.0 if at_time(t, weak, end) > high / 2 else 0.0

    source = at_time(t, table["source_ua"], end) * 1e-6
    sink = at_time(t, table["sink_ua"], end) * 1e-6
    if not (source > 0 and sink > 0):
        raise MeasurementError(f"the PTAT injections are {source:g} and {sink:g} A at the window's end")
    ratio = reading_ratio(t, difference, source, sink, times["ramp_begin"], times["ramp_length"])

    unit_gm_t = unit["unit_gm_ms"] * 1e3 / (temp_c + 273.15)
    reading = THRESHOLD_US_PER_K * ratio
    return {
        "weak": decision,
        "margin_pct": 100.0 * (ratio - 1.0),
        "reading_us_per_k": reading,
        "unit_gm_t_us_per_k": unit_gm_t,
        "threshold_us_per_k": unit_gm_t / ratio,
        "reading_error_pct": 100.0 * (reading / unit_gm_t - 1.0),
        "compare_mv": at_time(t, difference, end) * 1e3,
        "settle_ns": settle_ns,
        "on_ma": mean_between(t, supply, end - ON_AVERAGE_S, end),
        "idle_ua": mean_between(t, supply, t[0], start - IDLE_GUARD_S) * 1e3,
        "source_ua": source * 1e6,
        "sink_ua": sink * 1e6,
    }


def gm_sense(folder):
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_TEMP is not set to a temperature") from None
    for name, value in figures(folder, temp_c).items():
        report(name, value)


# the sixteen points of make gm_sense_points, in falling gm/T of the unit
POINTS = ("ff_cold", "ff_35", "fs_27", "tt", "ss_cold", "tt_1v75", "sf_27", "tt_40",
          "ff_85", "fs_1v7", "tt_1v7", "sf_1v7", "tt_85", "ss_27", "tt_1v7_85", "ss_hot")
COLUMNS = ("unit_gm_t_us_per_k", "reading_us_per_k", "margin_pct", "weak", "threshold_us_per_k",
           "settle_ns", "on_ma", "idle_ua")


def points_table(runs, output):
    """A table of the points from the post logs of one signoff sim run, RUNS/POINT/post.log."""
    found = {}
    for point in POINTS:
        log = Path(runs) / point / "post.log"
        if not log.is_file():
            raise MeasurementError(f"{log} was not written")
        values = read_printed(log)
        missing = [name for name in COLUMNS if name not in values]
        if missing:
            raise MeasurementError(f"{log} lacks {', '.join(missing)}")
        found[point] = values
    lines = ["| Point | Unit gm/T, uS/K | Reading, uS/K | Margin, % | weak | Threshold there, uS/K | Settling, ns | On, mA | Off, uA |",
             "|---|---|---|---|---|---|---|---|---|"]
    for point in POINTS:
        row = found[point]
        lines.append(f"| {point} | {row['unit_gm_t_us_per_k']:.2f} | {row['reading_us_per_k']:.2f} | {row['margin_pct']:+.1f} | "
                     f"{int(row['weak'])} | {row['threshold_us_per_k']:.2f} | {row['settle_ns']:.0f} | {row['on_ma']:.2f} | "
                     f"{row['idle_ua']:.3f} |")
    Path(output).write_text("\n".join(lines) + "\n")
    return lines


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m receiver_measure.gm_sense RUNS TABLE")
    try:
        for line in points_table(sys.argv[1], sys.argv[2]):
            print(line)
    except MeasurementError as error:
        sys.exit(f"gm_sense_points failed: {error}")


if __name__ == "__main__":
    main()
