"""The trim map of make trim_map: each receiver in both trim states beside the sensor's decision, as table.md and table.json."""

import json
import sys
import tomllib
from pathlib import Path

from .datasheet import bench_figures, core_view, limit_text
from .gm_sense import BAND, THRESHOLD_US_PER_K
from .waveform import MeasurementError

RECEIVERS = (
    ("lnta_rx", Path("signoff/rx.limits.toml")),
    ("lnta_rx_hr", Path("signoff/rx_hr.limits.toml")),
)
POINTS_FILE = Path("benches/trim_map_points.toml")

# specification rows of the map, each with its column heading and format
ROWS = (
    ("nf", "nf, dB", "{:.3f}"),
    ("s11", "S11, dB", "{:.2f}"),
    ("gm", "Gm, mS", "{:.2f}"),
    ("imbalance_phase", "Phase, deg", "{:.2f}"),
    ("imbalance_gain", "Gain, dB", "{:.3f}"),
)
SENSOR_BENCH = "gm_sense"
SENSOR_FIGURES = ("unit_gm_t_us_per_k", "reading_us_per_k", "weak", "compare_mv")
# the receiver benches of the map, each of which prints its own sensed operating point's decision
DECISION_BENCHES = ("rf_noise", "rf_ac", "rf_balance", "power_split")
POWER = ("power_split", "total_mw")

# The other state runs the same deck with the decision inverted on its way to
# trim. Its benches carry this suffix, and its decks print the sensed decision
# as trim_sensed beside the state that they ran in.
OTHER = "_other"
STATES = ("sensed", "other")
DECISION_LINE = "alterparam sensed_trim=$&sensed"
PRINTED_LINE = 'echo "trim = $&sensed"'

HEADING = ("| Point | Process | VDD, V | Temp, C | Passive | Unit gm/T, uS/K | Reading, uS/K | Comparator, mV | weak | trim | "
           + " | ".join(f"{label}, {state}" for state in STATES for _, label, _ in ROWS)
           + " | Power, mW, sensed | Power, mW, other | Missed, sensed | Missed, other |")


def other_deck(text, source="the deck"):
    """The record deck of the other trim state: the judged deck with the sensor's decision inverted."""
    lines = text.splitlines()
    for wanted in (DECISION_LINE, PRINTED_LINE):
        found = sum(1 for line in lines if line.strip() == wanted)
        if found != 1:
            raise MeasurementError(f"{source} has {found} lines '{wanted}', not one")
    if not lines[0].startswith("* "):
        raise MeasurementError(f"{source} has no title line")
    result = [f"* trim map record, the state that the sensor did not pick: {lines[0][2:]}"]
    for line in lines[1:]:
        if line.strip() == PRINTED_LINE:
            result += ["let other = 1 - sensed", 'echo "trim = $&other"', 'echo "trim_sensed = $&sensed"']
        elif line.strip() == DECISION_LINE:
            result.append("alterparam sensed_trim=$&other")
        else:
            result.append(line)
    return "\n".join(result) + "\n"


def map_points(limits_path, points_path=POINTS_FILE):
    """The map's points: the locked corners of one receiver, then those of the points file, by name."""
    corners = list(tomllib.loads(Path(limits_path).read_text()).get("corner", []))
    corners += tomllib.loads(Path(points_path).read_text()).get("corner", [])
    found = {}
    for corner in corners:
        if corner["name"] in found:
            raise MeasurementError(f"point {corner['name']} is defined twice")
        found[corner["name"]] = {key: corner[key] for key in ("process", "vdd", "temp")}
        found[corner["name"]]["passive"] = corner.get("res", "nominal")
    return found


def chosen_points(points, names=()):
    """The map's points, or those named in one comma-separated list, each of which must be a point of the map."""
    if not names:
        return points
    wanted = [name for name in names[0].split(",") if name]
    unknown = [name for name in wanted if name not in points]
    if unknown or not wanted:
        raise MeasurementError(f"no map point {', '.join(unknown) or 'named'}")
    return {name: points[name] for name in wanted}


def spec_rows(limits_path):
    """Each map row's bench, figure and limits, from the locked file."""
    rows = {row["name"]: row for row in tomllib.loads(Path(limits_path).read_text())["spec"]}
    chosen = {}
    for name, _, _ in ROWS:
        if name not in rows:
            raise MeasurementError(f"{limits_path} has no row {name}")
        bench, figure = rows[name]["figure"].split(".")
        chosen[name] = {"bench": bench, "figure": figure, "unit": rows[name].get("unit", "")}
        for bound in ("min", "max"):
            if bound in rows[name]:
                chosen[name][bound] = rows[name][bound]
    return chosen


def figure_of(runs, bench, point, name):
    figures = bench_figures(Path(runs) / bench / point)
    if figures is None:
        raise MeasurementError(f"{bench} did not run at {point} ({Path(runs) / bench / point} is missing)")
    if name not in figures:
        raise MeasurementError(f"{bench} at {point} printed no {name}")
    return figures[name]


def judged(value, row):
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    return "met" if met else "missed"


def one_decision(decisions, point, what):
    values = set(decisions.values())
    if len(values) != 1 or next(iter(values)) not in (0, 1):
        described = ", ".join(f"{bench} {value:g}" for bench, value in decisions.items())
        raise MeasurementError(f"the {what} at {point} are not one 0 or 1 ({described})")
    return int(next(iter(values)))


def receiver_decision(runs, point):
    """The trim that the receiver's own sensor gave at the point, the same in every bench of both states."""
    sensed = one_decision({bench: figure_of(runs, bench, point, "trim") for bench in DECISION_BENCHES},
                          point, "receiver's decisions")
    recorded = one_decision({bench: figure_of(runs, bench + OTHER, point, "trim_sensed") for bench in DECISION_BENCHES},
                            point, "decisions of the other state's runs")
    if recorded != sensed:
        raise MeasurementError(f"the other state's runs at {point} sensed {recorded}, the sensed runs {sensed}")
    ran = one_decision({bench: figure_of(runs, bench + OTHER, point, "trim") for bench in DECISION_BENCHES},
                       point, "other state's trims")
    if ran != 1 - sensed:
        raise MeasurementError(f"the other state at {point} ran with trim {ran}, the same as the sensed state")
    return sensed


def in_band(reading, threshold, band):
    """Whether the sensor's 3-sigma error can put the reading on either side of the threshold."""
    return reading * (1 - band) <= threshold <= reading * (1 + band)


def collect(runs, sensor_runs, points, limits_path, threshold=THRESHOLD_US_PER_K, band=BAND):
    """One record for each point, in falling sensor reading; a figure not measured fails."""
    rows = spec_rows(limits_path)
    records = []
    views = set()
    for point, where in points.items():
        record = {"point": point, **where}
        for name in SENSOR_FIGURES:
            record[name] = figure_of(sensor_runs, SENSOR_BENCH, point, name)
        record["trim"] = receiver_decision(runs, point)
        record["band"] = in_band(record["reading_us_per_k"], threshold, band)
        for state, suffix in zip(STATES, ("", OTHER)):
            found = {}
            for name, row in rows.items():
                value = figure_of(runs, row["bench"] + suffix, point, row["figure"])
                found[name] = {"value": value, "status": judged(value, row)}
                cells = Path(runs) / (row["bench"] + suffix) / point / "cells.spice"
                if cells.is_file():
                    views.add(core_view(cells))
            record[state] = {"rows": found, "power_mw": figure_of(runs, POWER[0] + suffix, point, POWER[1]),
                             "missed": [name for name in rows if found[name]["status"] == "missed"]}
        records.append(record)
    if len(views) > 1:
        raise MeasurementError(f"the runs in {runs} simulated different lnta_core views: {sorted(map(str, views))}")
    records.sort(key=lambda record: -record["reading_us_per_k"])
    return {"rows": rows, "points": records, "core": views.pop() if views else "unknown",
            "threshold_us_per_k": threshold, "band": band}


def points(records):
    return "1 point" if len(records) == 1 else f"{len(records)} points"


def miss(records):
    return "misses" if len(records) == 1 else "miss"


def named(records):
    return f" ({', '.join(record['point'] for record in records)})" if records else ""


def summary(records):
    """Where the sensed state, the band and the rows part, in one paragraph."""
    sensed = [record for record in records if record["sensed"]["missed"]]
    trimmed = [record for record in records if record["trim"]]
    band = [record for record in records if record["band"]]
    either = [record for record in band if record["sensed"]["missed"] or record["other"]["missed"]]
    apart = [record for record in records if record["trim"] != int(record["weak"])]
    agreement = ("The receiver's own sensor and the sensor bench decide alike at every point." if not apart else
                 f"The receiver's own sensor and the sensor bench decide differently at {points(apart)}{named(apart)}.")
    return (f"The receiver's sensor trims at {points(trimmed)} of {len(records)}{named(trimmed)}. "
            f"In the state that it picks, {points(sensed)} {miss(sensed)} a row{named(sensed)}. "
            f"{points(band).capitalize()} {'reads' if len(band) == 1 else 'read'} within the sensor's band of the threshold{named(band)}, "
            f"and {len(either)} of them {miss(either)} a row in one state or the other{named(either)}. " + agreement)


def markdown(receiver, found):
    rows = found["rows"]
    band_low = found["threshold_us_per_k"] / (1 + found["band"])
    band_high = found["threshold_us_per_k"] / (1 - found["band"])
    lines = [f"### {receiver} in both trim states, imbalance of the nominal circuit (no mismatch sample)", "",
             f"The LNTA core is the {found['core']} one, and the other blocks are schematics. The sensed state is "
             "the one that the receiver's own sensor picks at the point, and the other state is the same deck with "
             "that decision inverted, a record. The imbalance columns are rf_balance's nominal circuit, with no "
             f"mismatch sample. The threshold is {found['threshold_us_per_k']:.2f} uS/K, and a reading from "
             f"{band_low:.2f} to {band_high:.2f} uS/K lies within the sensor's 3-sigma band "
             f"({100 * found['band']:.1f}%), where a die may take either state. Power is the supply's at the "
             "held-on operating point (power_split).", "",
             HEADING, "|" + "---|" * HEADING.count(" | ") + "---|",
             "| Limit | | | | | | | | | | " + " | ".join(limit_text(rows[name]) for _ in STATES for name, _, _ in ROWS)
             + " | | | | |"]
    for record in found["points"]:
        cells = [record["point"], record["process"], f"{record['vdd']:g}", f"{record['temp']:g}", record["passive"],
                 f"{record['unit_gm_t_us_per_k']:.2f}", f"{record['reading_us_per_k']:.2f}"
                 + (" band" if record["band"] else ""), f"{record['compare_mv']:.1f}", f"{int(record['weak'])}",
                 f"{record['trim']}"]
        for state in STATES:
            for name, _, style in ROWS:
                figure = record[state]["rows"][name]
                cells.append(f"{style.format(figure['value'])} {figure['status']}")
        cells += [f"{record[state]['power_mw']:.2f}" for state in STATES]
        cells += [", ".join(record[state]["missed"]) or "none" for state in STATES]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", summary(found["points"])]
    return lines


def write(receivers, output, sensor_note=""):
    """table.md at OUTPUT and table.json beside it, from {receiver: collect(...)}."""
    lines = []
    for receiver, found in receivers.items():
        lines += markdown(receiver, found) + [""]
    if sensor_note:
        lines += [sensor_note, ""]
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    record = {"sensor": sensor_note, "receivers": receivers}
    output.with_suffix(".json").write_text(json.dumps(record, indent=1) + "\n")
    return lines


SENSOR_NOTE = ("The columns unit gm/T, reading, comparator and weak of both tables come from gm_sense in lnta_rx's run "
               "at the same points, because signoff/rx_hr.toml carries no sensor bench. The reading is the figure that "
               "the sensor's post decides on, the comparator column is out_high - out_low at the window's end, and the "
               "unit's gm/T is that of the unit bench's device pair at the point. The trim column is the receiver's own "
               "decision, from the operating point with sense_en high that rf_noise, rf_ac, rf_balance and power_split "
               "each run before their analysis, which must agree in both states.")


def write_other_deck(source, target):
    source, target = Path(source), Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(other_deck(source.read_text(), str(source)))


def main():
    arguments = sys.argv[1:]
    try:
        if len(arguments) == 3 and arguments[0] == "--other-deck":
            write_other_deck(*arguments[1:])
            return
        if len(arguments) not in (3, 4):
            sys.exit("usage: python3 -m receiver_measure.trim_map RX_RUNS RX_HR_RUNS TABLE [POINT,POINT...]\n"
                     "       python3 -m receiver_measure.trim_map --other-deck DECK RECORD_DECK")
        rx_runs, hr_runs, output = arguments[:3]
        receivers = {}
        for (receiver, limits), runs in zip(RECEIVERS, (rx_runs, hr_runs)):
            receivers[receiver] = collect(runs, rx_runs, chosen_points(map_points(limits), arguments[3:]), limits)
        for line in write(receivers, output, SENSOR_NOTE):
            print(line)
    except MeasurementError as error:
        sys.exit(f"trim_map failed: {error}")


if __name__ == "__main__":
    main()
