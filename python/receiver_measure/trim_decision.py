"""The trim decision of a start: the register's level against the decision of the deck's own operating point."""

import re

import numpy as np

from .waveform import MeasurementError

OPERATING_POINT_NAME = "trim_op"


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


def window_compare_mv(table):
    """out_high - out_low at the last point of the record where sense_en is still above half the supply."""
    supply = float(np.median(table["v(vdd)"]))
    inside = np.flatnonzero(table["v(sense_en)"] > 0.5 * supply)
    if inside.size == 0:
        raise MeasurementError("sense_en never rose, so the comparator was never read")
    last = inside[-1]
    return 1000.0 * float(table["v(xrx.xsense.out_high)"][last] - table["v(xrx.xsense.out_low)"][last])
