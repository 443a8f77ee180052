"""The trim map of make trim_map: each receiver untrimmed beside the sensor's decision, as table.md and table.json."""

import json
import sys
import tomllib
from pathlib import Path

from .datasheet import bench_figures, core_view, limit_text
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
SENSOR_FIGURES = ("unit_gm_t_us_per_k", "reading_us_per_k", "weak")
# the receiver benches of the map, each of which prints its own sensed operating point's decision
DECISION_BENCHES = ("rf_noise", "rf_ac", "rf_balance")

HEADING = ("| Point | Process | VDD, V | Temp, C | Unit gm/T, uS/K | Reading, uS/K | weak | trim | "
           + " | ".join(label for _, label, _ in ROWS) + " | Missed |")

NOT_BUILT = ("The trimmed state's columns are not built, because the core's trim groups are not landed. "
             "Every point runs the receiver untrimmed, with the TIAs' trim held low, and the sensor's decision "
             "stands beside it as a record of where it would trim.")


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


def receiver_decision(runs, point):
    """The trim that the receiver's own sensor gave at the point, the same in every bench."""
    decisions = {bench: figure_of(runs, bench, point, "trim") for bench in DECISION_BENCHES}
    if len(set(decisions.values())) != 1 or next(iter(decisions.values())) not in (0, 1):
        described = ", ".join(f"{bench} {value:g}" for bench, value in decisions.items())
        raise MeasurementError(f"the receiver's decisions at {point} are not one 0 or 1 ({described})")
    return int(next(iter(decisions.values())))


def collect(runs, sensor_runs, points, limits_path):
    """One record for each point, in falling sensor reading; a figure not measured fails."""
    rows = spec_rows(limits_path)
    records = []
    views = set()
    for point, where in points.items():
        record = {"point": point, **where}
        for name in SENSOR_FIGURES:
            record[name] = figure_of(sensor_runs, SENSOR_BENCH, point, name)
        record["trim"] = receiver_decision(runs, point)
        record["rows"] = {}
        for name, row in rows.items():
            value = figure_of(runs, row["bench"], point, row["figure"])
            record["rows"][name] = {"value": value, "status": judged(value, row)}
            cells = Path(runs) / row["bench"] / point / "cells.spice"
            if cells.is_file():
                views.add(core_view(cells))
        record["missed"] = [name for name in rows if record["rows"][name]["status"] == "missed"]
        records.append(record)
    if len(views) > 1:
        raise MeasurementError(f"the runs in {runs} simulated different lnta_core views: {sorted(map(str, views))}")
    records.sort(key=lambda record: -record["reading_us_per_k"])
    return {"rows": rows, "points": records, "core": views.pop() if views else "unknown"}


def points(records):
    return "1 point" if len(records) == 1 else f"{len(records)} points"


def named(records):
    return f" ({', '.join(record['point'] for record in records)})" if records else ""


def summary(records):
    """Where the receiver's own decision and the rows part, in one paragraph."""
    missing = [record for record in records if record["missed"]]
    trimmed = [record for record in missing if record["trim"]]
    left = [record for record in missing if not record["trim"]]
    spare = [record for record in records if record["trim"] and not record["missed"]]
    apart = [record for record in records if record["trim"] != int(record["weak"])]
    agreement = ("The receiver's own sensor and the sensor bench decide alike at every point." if not apart else
                 f"The receiver's own sensor and the sensor bench decide differently at {points(apart)}{named(apart)}.")
    return (f"{len(missing)} of {len(records)} points miss a row, and the receiver's sensor decides to trim at {len(trimmed)} of them. "
            f"It would trim {points(spare)} where every row is met{named(spare)}, and leaves {points(left)} "
            f"with a missed row untrimmed{named(left)}. " + agreement)


def markdown(receiver, found):
    rows = found["rows"]
    lines = [f"### {receiver} untrimmed, imbalance of the nominal circuit (no mismatch sample)", "",
             f"The LNTA core is the {found['core']} one, and the other blocks are schematics. The imbalance "
             "columns are rf_balance's nominal circuit, with no mismatch sample. " + NOT_BUILT, "",
             HEADING, "|" + "---|" * HEADING.count(" | ") + "---|",
             "| Limit | | | | | | | | " + " | ".join(limit_text(rows[name]) for name, _, _ in ROWS) + " | |"]
    for record in found["points"]:
        cells = [record["point"], record["process"], f"{record['vdd']:g}", f"{record['temp']:g}",
                 f"{record['unit_gm_t_us_per_k']:.2f}", f"{record['reading_us_per_k']:.2f}", f"{int(record['weak'])}",
                 f"{record['trim']}"]
        for name, _, style in ROWS:
            figure = record["rows"][name]
            cells.append(f"{style.format(figure['value'])} {figure['status']}")
        cells.append(", ".join(record["missed"]) or "none")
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
    record = {"trimmed": NOT_BUILT, "sensor": sensor_note, "receivers": receivers}
    output.with_suffix(".json").write_text(json.dumps(record, indent=1) + "\n")
    return lines


SENSOR_NOTE = ("The columns unit gm/T, reading and weak of both tables come from gm_sense in lnta_rx's run at the "
               "same points, because signoff/rx_hr.toml carries no sensor bench. The reading is the figure that the "
               "sensor's post decides on, and the unit's gm/T is that of the unit bench's device pair at the point. "
               "The trim column is the receiver's own decision, from the operating point with sense_en high that "
               "rf_noise, rf_ac and rf_balance each run before their analysis, which must agree.")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m receiver_measure.trim_map RX_RUNS RX_HR_RUNS TABLE")
    rx_runs, hr_runs, output = sys.argv[1:]
    try:
        receivers = {}
        for (receiver, limits), runs in zip(RECEIVERS, (rx_runs, hr_runs)):
            receivers[receiver] = collect(runs, rx_runs, map_points(limits), limits)
        for line in write(receivers, output, SENSOR_NOTE):
            print(line)
    except MeasurementError as error:
        sys.exit(f"trim_map failed: {error}")


if __name__ == "__main__":
    main()
