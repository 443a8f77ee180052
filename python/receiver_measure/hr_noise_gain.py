"""Every path OTA's noise gain into I of lnta_rx_hr with the LO running, and the record of it beside rf_noise's figures."""

import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import hr_estimate
from .hr_estimate import LO_HZ, PATHS, path_gains, root_sum_square
from .noise_gain import DRIFT_SHARE_MAX, block_drift, columns, output_common_mode, own_tones, printed, same_circuit, tone_fit, write_record
from .noise_table import report
from .tones import phasor
from .waveform import MeasurementError, read_wrdata

WINDOW_S = 25e-6
TABLE_FILE = "noise_gain.txt"

# The source is the bench's own sine, so its last 5 us, which hold whole
# periods of both RF tones, give its level.
SOURCE_WINDOW_S = 5e-6

# The I output's settling is judged on 5 us averages of what the fit leaves,
# because the tones' products (240 kHz to 1.8 MHz) move 1 us averages by
# about 25 uV and largely average out over a whole period of 200 kHz.
RESIDUE_BLOCK_S = 5e-6

# each path's p probe and its tone, path 0's n probe at rf_noise's 2 MHz,
# and the RF tones just above the channel and at rf_noise's 1 MHz
PROBE_HZ = {0: 40e3, 45: 80e3, 90: 120e3, 135: 160e3}
PROBE_N_HZ = hr_estimate.PROBE_HZ
RF_OFFSET_HZ = (200e3, hr_estimate.TONE_HZ[0])
FIT_HZ = tuple(PROBE_HZ.values()) + RF_OFFSET_HZ + (PROBE_N_HZ,)

ESTIMATE_BENCH = "rf_noise"
RECORD_BENCH = "clocked_noise_gain"


def probes(table):
    """Column of each probe by name, path 0's n probe as probe_0_n."""
    columns = {f"probe_{path}": table[f"probe_{path}"] for path in PATHS}
    columns["probe_0_n"] = table["probe_0_n"]
    return columns


class Record(NamedTuple):
    to_i: dict
    to_q: dict
    at_probe_n: float
    conversion_gains: tuple
    cm_offset: float
    drift: float


def measure(folder):
    """Each path's gain into I and Q at its own tone, path 0's at 2 MHz, and the conversion gains, checked."""
    path = Path(folder) / TABLE_FILE
    table = read_wrdata(path)
    t = table.scale
    stop = t[-1]
    start = stop - WINDOW_S
    if t[0] > start + 1e-12:
        raise MeasurementError(f"{path} runs from {t[0] * 1e6:.3g} to {stop * 1e6:.3g} us, short of a {WINDOW_S * 1e6:.0f} us window")

    worst = output_common_mode(table, start, stop)

    # each probe must carry its own tone and no other probe's
    fitted = {name: tone_fit(t, values, FIT_HZ, start, stop)[0] for name, values in probes(table).items()}
    own_tones(fitted, [(f"probe_{path}", frequency) for path, frequency in PROBE_HZ.items()] + [("probe_0_n", PROBE_N_HZ)])

    v_i = table["v(bb_ip)"] - table["v(bb_in)"]
    v_q = table["v(bb_qp)"] - table["v(bb_qn)"]
    output_i, times, residual = tone_fit(t, v_i, FIT_HZ, start, stop)
    output_q = tone_fit(t, v_q, FIT_HZ, start, stop)[0]
    smallest = min(abs(output_i[frequency]) for frequency in PROBE_HZ.values())
    drift = block_drift(times, residual, times[0], times[-1], RESIDUE_BLOCK_S)
    if drift > DRIFT_SHARE_MAX * smallest:
        raise MeasurementError(
            f"the I output drifts by {drift * 1e6:.0f} uV in the window, more than {DRIFT_SHARE_MAX:g} of its "
            f"smallest probe tone ({smallest * 1e6:.0f} uV), so it has not settled"
        )

    to_i = {path: output_i[frequency] / fitted[f"probe_{path}"][frequency] for path, frequency in PROBE_HZ.items()}
    to_q = {path: output_q[frequency] / fitted[f"probe_{path}"][frequency] for path, frequency in PROBE_HZ.items()}
    at_probe_n = abs(output_i[PROBE_N_HZ] / fitted["probe_0_n"][PROBE_N_HZ])

    conversion_gains = []
    for offset in RF_OFFSET_HZ:
        source = abs(phasor(t, table["v(source)"], LO_HZ + offset, stop - SOURCE_WINDOW_S, stop))
        if not source > 0:
            raise MeasurementError(f"the record holds no RF tone at LO + {offset / 1e3:g} kHz at the source")
        conversion_gains.append(abs(output_i[offset]) / source)
    return Record(to_i, to_q, at_probe_n, tuple(conversion_gains), worst, drift)


def predicted(to_i, to_q):
    """Every path's gain into I from path 0's own gains into I and Q, by the eight-phase symmetry."""
    return {path: abs(gain) for path, gain in path_gains(to_i[0], to_q[0]).items()}


def clocked_noise_gain(folder):
    record = measure(folder)
    expected = predicted(record.to_i, record.to_q)
    for path in PATHS:
        report(f"noise_gain_{path}", abs(record.to_i[path]))
        report(f"noise_gain_{path}_from_path_0", expected[path])
    report("noise_gain_rss", root_sum_square(record.to_i.values()))
    report(f"noise_gain_0_{PROBE_N_HZ / 1e3:g}khz", record.at_probe_n)
    for offset, gain in zip(RF_OFFSET_HZ, record.conversion_gains):
        report(f"conversion_gain_{offset / 1e3:g}khz_db", 20 * math.log10(gain))
    report("cm_offset_mv", record.cm_offset * 1e3)
    report("drift_uv", record.drift * 1e6)


def run_folder(runs, bench, corner):
    """Folder of one run as signoff sim --out leaves it: the record in RUNS/CORNER, rf_noise in RUNS/rf_noise_CORNER."""
    out = corner if bench == RECORD_BENCH else f"{bench}_{corner}"
    return Path(runs) / out / "spec" / bench / corner


def corner_rows(runs, corner):
    """The record's rows at one corner, and where the estimate reads short of it."""
    record_folder = run_folder(runs, RECORD_BENCH, corner)
    estimate_folder = run_folder(runs, ESTIMATE_BENCH, corner)
    record = measure(record_folder)
    log = estimate_folder / "post.log"
    estimates = {path: printed(log, f"noise_gain_running_{path}") for path in PATHS}
    estimate_conversion = printed(log, "conversion_gain_channel_db", gain=False)
    estimate_running = printed(log, "conversion_gain_running_db", gain=False)
    f_bb = printed(log, "f_bb")
    f_bb_ota = sum(printed(log, f"f_bb_ota_{path}") for path in PATHS)
    same_circuit(record_folder, estimate_folder, corner)

    rows = []
    short = []

    def verdict(name, margin, unit="%"):
        if margin < 0:
            short.append(f"{corner} {name}")
        return f"{'at or above' if margin >= 0 else 'below'} ({margin:+.1f}{unit})"

    expected = predicted(record.to_i, record.to_q)
    for path in PATHS:
        rows.append((corner, f"noise gain, path {path}", f"{abs(record.to_i[path]):.3f}", f"{expected[path]:.3f}",
                     f"{estimates[path]:.3f}", f"{100 * (estimates[path] / abs(record.to_i[path]) - 1):+.1f}%"))

    # the four OTAs are one cell, so the noise goes with the root sum of squares
    record_rss = root_sum_square(record.to_i.values())
    estimate_rss = root_sum_square(estimates.values())
    rows.append((corner, "noise gain, root sum of squares", f"{record_rss:.3f}", f"{root_sum_square(expected.values()):.3f}",
                 f"{estimate_rss:.3f}", verdict("noise gain", 100 * (estimate_rss / record_rss - 1))))
    rows.append((corner, f"noise gain, path 0 at {PROBE_N_HZ / 1e6:g} MHz", f"{record.at_probe_n:.3f}", "",
                 f"{estimates[0]:.3f}", f"{100 * (estimates[0] / record.at_probe_n - 1):+.1f}%"))

    channel, running = (20 * math.log10(gain) for gain in record.conversion_gains)
    rows.append((corner, f"conversion gain at {RF_OFFSET_HZ[0] / 1e3:g} kHz, dB", f"{channel:.2f}", "",
                 f"{estimate_conversion:.2f}", f"{estimate_conversion - channel:+.2f} dB"))
    rows.append((corner, f"conversion gain at {RF_OFFSET_HZ[1] / 1e6:g} MHz, dB", f"{running:.2f}", "",
                 f"{estimate_running:.2f}", f"{estimate_running - running:+.2f} dB"))

    # F_bb again with the record's noise gain and conversion gain in place of the estimate's
    referral = 10 ** ((estimate_conversion - channel) / 10)
    f_bb_record = (f_bb_ota * (record_rss / estimate_rss) ** 2 + f_bb - f_bb_ota) * referral
    rows.append((corner, "F_bb", f"{f_bb_record:.3f}", "", f"{f_bb:.3f}", verdict("F_bb", 100 * (f_bb / f_bb_record - 1))))
    return rows, short


def table(runs, corners):
    """The record's text, corner by corner, and where the estimate understates the noise."""
    rows = []
    short = []
    for corner in corners:
        corner_table, corner_short = corner_rows(runs, corner)
        rows += corner_table
        short += corner_short

    header = ("Corner", "Figure", "Record", "From path 0", "rf_noise", "Estimate against the record")
    text = [
        "Noise gain of each path OTA into I with the LO running, per volt at its p probe (40, 80, 120 and 160 kHz), and",
        "the conversion gain into I per EMF volt. rf_noise's noise gains are its 2 MHz figures and its conversion gain",
        "the channel's figure that refers the baseband noise to the source. The verdicts are on the four paths' root",
        "sum of squares, because the four OTAs are one cell, and on F_bb taken again with the record's gains.",
        "",
    ]
    text += columns(header, rows)
    if short:
        text += ["", f"rf_noise understates the baseband noise against the record at {', '.join(short)}."]
    else:
        text += ["", "rf_noise's noise gain and F_bb are at or above the record at every corner."]
    return "\n".join(text) + "\n", short


def main(argv):
    write_record(argv, table, "hr_noise_gain")


if __name__ == "__main__":
    main(sys.argv[1:])
