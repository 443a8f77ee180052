"""Figures of the held-on receiver with ideal supplies and through supply leads, one run at a time and side by side."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import budget, figures
from .netlist import logical_lines, read_netlist
from .noise_table import report, single_point
from .waveform import MeasurementError, read_wrdata

BAND_HZ = (450e6, 960e6)
BALANCE_HZ = 960e6
LEAD_CELL = "supply_lead"
IDEAL_LEAD = 0.0
RECORD_LEAD = 1.0

# a larger move at any corner asks for decoupling between vdd and vss in the core
GM_BOUND_DB = 0.5
PHASE_BOUND_DEG = 2.0

LEAD_PARAMETER = re.compile(r"\blead\s*=\s*(\S+)")
RUN_FOLDER = re.compile(r"^(\w+?)_lead_")


@dataclass
class Run:
    frequency: np.ndarray
    gm: np.ndarray
    s11_max_db: float
    ratio: complex
    imbalance_db: float
    imbalance_deg: float
    margin_deg: float
    crossing_hz: float


def band(table):
    """Gm over the sweep in S and the worst S11 in dB, from a 1 V source behind 50 ohm as rf_ac takes them."""
    frequency = table.scale
    if len(frequency) < 2 or not (np.isclose(frequency[0], BAND_HZ[0]) and np.isclose(frequency[-1], BAND_HZ[1])):
        raise MeasurementError(f"the band sweep runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not 450 to 960 MHz")
    v_pin = table["v_pin"]
    if np.any(v_pin == 0):
        raise MeasurementError("the RF pin carries no signal")
    gm = np.abs((table["i_p"] - table["i_n"]) / 2.0 / v_pin)
    s11_db = 20.0 * np.log10(np.abs(2.0 * v_pin - 1.0))
    return gm, float(np.max(s11_db))


def measure(folder):
    folder = Path(folder)
    sweep = read_wrdata(folder / "band.txt")
    gm, s11_max_db = band(sweep)

    balance = read_wrdata(folder / "balance.txt")
    if len(balance.scale) != 1 or not np.isclose(balance.scale[0], BALANCE_HZ):
        raise MeasurementError(f"{folder / 'balance.txt'} is not one point at 960 MHz")
    i_p = single_point(balance, "i_p")
    i_n = single_point(balance, "i_n")
    imbalance_db, imbalance_deg = figures.imbalance(i_p, i_n)

    loop_frequency, loop = figures.read_loop_gain(folder, "am")
    margin, crossing = figures.phase_margin(loop_frequency, loop)
    return Run(sweep.scale, gm, s11_max_db, i_p / -i_n, imbalance_db, imbalance_deg, margin, crossing)


def supply_leads(folder):
    folder = Path(folder)
    budget.check_like_receiver(read_netlist(folder / "run.sp"), {"rf_fb": "rf"}, outside=(LEAD_CELL, budget.ENABLES_CELL, budget.SENSE_CELL, budget.TRIM_CELL))
    run = measure(folder)
    report("gm_ms", run.gm[-1] * 1e3)
    report("s11_max_db", run.s11_max_db)
    report("imbalance_db", run.imbalance_db)
    report("imbalance_deg", run.imbalance_deg)
    report("am_pm_deg", run.margin_deg)
    report("am_crossing_mhz", run.crossing_hz / 1e6 if math.isfinite(run.crossing_hz) else 0.0)


def lead_of(deck):
    """The lead parameter of a run, from the last .param that sets it, which is the one ngspice keeps."""
    values = []
    for line in logical_lines(deck, title=True):
        if line.split()[0] == ".param":
            values += LEAD_PARAMETER.findall(line)
    if not values:
        raise MeasurementError(f"{deck} sets no lead parameter")
    try:
        return float(values[-1].strip("{}'\""))
    except ValueError:
        raise MeasurementError(f"{deck}: the lead parameter {values[-1]!r} is not a number") from None


def corner_of(run):
    """Corner of a run, from the folder that signoff names after it and the swept parameter (ss_hot_lead_1.0)."""
    match = RUN_FOLDER.match(run.name)
    if not match:
        raise MeasurementError(f"run folder {run} is not named CORNER_lead_VALUE")
    return match.group(1)


def corner_runs(folder, corners):
    """Ideal run and run with leads of each corner, from a bench folder that must hold exactly those."""
    decks = sorted(Path(folder).glob("*/run.sp"))
    if not decks:
        raise MeasurementError(f"{folder} holds no run")
    runs = {}
    for deck in decks:
        corner, lead = corner_of(deck.parent), lead_of(deck)
        if lead in runs.setdefault(corner, {}):
            raise MeasurementError(f"{folder} holds two runs at {corner} with lead={lead:g}")
        runs[corner][lead] = deck.parent
    if set(runs) != set(corners):
        raise MeasurementError(f"{folder} holds runs at {sorted(runs)}, the record needs {sorted(corners)}")
    for corner, leads in runs.items():
        if set(leads) != {IDEAL_LEAD, RECORD_LEAD}:
            raise MeasurementError(f"{folder} holds runs at {corner} with lead={sorted(leads)}, "
                                   f"the record needs {IDEAL_LEAD:g} and {RECORD_LEAD:g}")
    return {corner: (measure(runs[corner][IDEAL_LEAD]), measure(runs[corner][RECORD_LEAD])) for corner in corners}


def moves(ideal, leads):
    """Magnitudes of the change of Gm at 960 MHz in dB and of the output phase balance in degrees.

    The phase move is taken from the complex ratios, so a phase that crosses
    from one side of 180 degrees to the other is not read as unchanged.
    """
    gm_db = abs(figures.db20(leads.gm[-1] / ideal.gm[-1]))
    phase_deg = abs(math.degrees(np.angle(leads.ratio / ideal.ratio)))
    return gm_db, phase_deg


def rows(corner, ideal, leads):
    if len(ideal.frequency) != len(leads.frequency) or np.any(ideal.frequency != leads.frequency):
        raise MeasurementError(f"the two runs at {corner} sweep different frequencies")
    change = 20.0 * np.log10(leads.gm / ideal.gm)
    widest = int(np.argmax(np.abs(change)))

    def crossing(run):
        return f"{run.crossing_hz / 1e6:.1f} MHz" if math.isfinite(run.crossing_hz) else "none"

    crossing_change = leads.crossing_hz - ideal.crossing_hz
    return [
        (corner, "Gm at 960 MHz", f"{ideal.gm[-1] * 1e3:.2f} mS", f"{leads.gm[-1] * 1e3:.2f} mS", f"{change[-1]:+.3f} dB"),
        (corner, f"Gm at {ideal.frequency[widest] / 1e6:.0f} MHz, where the leads move it most",
         f"{ideal.gm[widest] * 1e3:.2f} mS", f"{leads.gm[widest] * 1e3:.2f} mS", f"{change[widest]:+.3f} dB"),
        (corner, "S11, worst from 450 to 960 MHz", f"{ideal.s11_max_db:.2f} dB", f"{leads.s11_max_db:.2f} dB",
         f"{leads.s11_max_db - ideal.s11_max_db:+.2f} dB"),
        (corner, "Gain imbalance at 960 MHz", f"{ideal.imbalance_db:.3f} dB", f"{leads.imbalance_db:.3f} dB",
         f"{leads.imbalance_db - ideal.imbalance_db:+.3f} dB"),
        (corner, "Phase imbalance at 960 MHz", f"{ideal.imbalance_deg:.2f} deg", f"{leads.imbalance_deg:.2f} deg",
         f"{leads.imbalance_deg - ideal.imbalance_deg:+.3f} deg"),
        (corner, "Am loop phase margin", f"{ideal.margin_deg:.1f} deg", f"{leads.margin_deg:.1f} deg",
         f"{leads.margin_deg - ideal.margin_deg:+.2f} deg"),
        (corner, "Am loop 0 dB crossing", crossing(ideal), crossing(leads),
         f"{crossing_change / 1e6:+.1f} MHz" if math.isfinite(crossing_change) else "none"),
    ]


def verdict(corner_moves):
    """Judgement on decoupling from each corner's (Gm move dB, phase move deg); True where it is needed."""
    gm_corner = max(corner_moves, key=lambda corner: corner_moves[corner][0])
    phase_corner = max(corner_moves, key=lambda corner: corner_moves[corner][1])
    gm_db = corner_moves[gm_corner][0]
    phase_deg = corner_moves[phase_corner][1]
    needed = gm_db > GM_BOUND_DB or phase_deg > PHASE_BOUND_DEG
    text = (f"Gm moves by at most {gm_db:.3f} dB (at {gm_corner}) and the phase balance by at most "
            f"{phase_deg:.3f} degrees (at {phase_corner}), ")
    if needed:
        text += f"beyond {GM_BOUND_DB} dB or {PHASE_BOUND_DEG:g} degrees, so the core needs decoupling between vdd and vss."
    else:
        text += f"within {GM_BOUND_DB} dB and {PHASE_BOUND_DEG:g} degrees, so the core needs no decoupling between vdd and vss for these leads."
    return needed, text


def table(folder, corners):
    """The record's text from the runs of one bench folder, corner by corner, and whether decoupling is needed."""
    lines = []
    corner_moves = {}
    for corner, (ideal, leads) in corner_runs(folder, corners).items():
        lines += rows(corner, ideal, leads)
        corner_moves[corner] = moves(ideal, leads)
    header = ("Corner", "Figure", "Ideal", "With leads", "Difference")
    widths = [max(len(row[column]) for row in [header] + lines) for column in range(len(header))]

    def format_row(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    text = ["Held-on receiver with 1 nH and 0.1 ohm in each of vdd and vss, against ideal supplies", ""]
    text += [format_row(header), format_row(["-" * width for width in widths])]
    text += [format_row(row) for row in lines]
    needed, judgement = verdict(corner_moves)
    return "\n".join(text + ["", judgement]) + "\n", needed


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m receiver_measure.supply_leads TABLE BENCH_FOLDER CORNER[,CORNER...]")
    try:
        text, _ = table(Path(argv[1]), argv[2].split(","))
    except MeasurementError as error:
        sys.exit(f"measurement failed: {error}")
    Path(argv[0]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[0]).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv[1:])
