"""The trim decision of a start: the register's level against the decision of the deck's own operating point."""

import re

import numpy as np

from .waveform import MeasurementError

OPERATING_POINT_NAME = "trim_op"

# The trim register loads on the clock edge that closes the window, so its
# output crosses within the flop's delay and its driver's edge of sense_en's fall.
LOAD_DELAY_S = 5e-9


def logic_level(table, name):
    """A logic node's level at the end of a record, 0 within a tenth of the supply of vss and 1 of vdd."""
    level = table[name][-1]
    supply = table["v(vdd)"][-1]
    if level < 0.1 * supply:
        return 0
    if level > 0.9 * supply:
        return 1
    raise MeasurementError(f"{name} ends at {level:.3f} V, between the logic levels")


def window_closed(table, run):
    """sense_en must have risen during the run and be low again at its end."""
    supply = float(np.median(table["v(vdd)"]))
    if np.max(table["v(sense_en)"]) < 0.9 * supply:
        raise MeasurementError(f"sense_en never rose in the {run}, so it took no decision")
    if logic_level(table, "v(sense_en)"):
        raise MeasurementError(f"sense_en is still high at the end of the {run}")


def printed_decision(log_text, name=OPERATING_POINT_NAME):
    """The one 0 or 1 that the deck echoed as NAME."""
    printed = re.findall(rf"(?m)^{name} = (\S+)\s*$", log_text)
    if len(printed) != 1 or printed[0] not in ("0", "1"):
        raise MeasurementError(f"the run's log gives {name} as {printed!r}, not one 0 or 1")
    return int(printed[0])


def start_trim(folder, starts):
    """The trim that every start took into its register, which must be the operating point's decision."""
    trims = {}
    for run, table in starts.items():
        window_closed(table, f"{run} start")
        trims[run] = logic_level(table, "v(trim)")
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log} is missing, so the operating point's decision is unknown")
    decisions = {**trims, "operating point": printed_decision(log.read_text(errors="replace"))}
    if len(set(decisions.values())) != 1:
        described = ", ".join(f"{run} {value}" for run, value in decisions.items())
        raise MeasurementError(f"the trim decisions differ ({described})")
    return decisions["operating point"]


def crossings(t, x, threshold):
    """Each crossing of threshold as (time, rising), interpolated."""
    above = x > threshold
    changes = np.flatnonzero(above[1:] != above[:-1])
    times = t[changes] + (threshold - x[changes]) * (t[changes + 1] - t[changes]) / (x[changes + 1] - x[changes])
    return list(zip(times.tolist(), above[changes + 1].tolist()))


def start_timing(table, run):
    """sense_en's rise and fall in a start, in seconds; the fall is the trim register's load edge.

    The window must open and close once, and trim may move only on the
    window's last edge.
    """
    t = table.scale
    threshold = 0.5 * float(np.median(table["v(vdd)"]))
    window = crossings(t, table["v(sense_en)"], threshold)
    if [rising for _, rising in window] != [True, False]:
        raise MeasurementError(f"sense_en does not open and close one window in the {run}")
    (opened, _), (closed, _) = window
    for time, _ in crossings(t, table["v(trim)"], threshold):
        if abs(time - closed) > LOAD_DELAY_S:
            raise MeasurementError(f"trim moves at {time * 1e6:.4f} us in the {run}, "
                                   f"not on the window's last edge at {closed * 1e6:.4f} us")
    return opened, closed
