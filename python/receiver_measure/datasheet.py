"""Results table of the README, made from a sign-off run's spec/values.csv and the locked limits."""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from .waveform import MeasurementError

# the command bench of the behavioural model, whose figures are the model's
MODEL_BENCH = "model"
LOGIC_SOURCES = {"gain_logic": "Icarus, with the model's Gm", "gain_flow": "OpenROAD flow"}

BEGIN = "<!-- results table: made by make datasheet from the last signoff run; edit the generator, not the table -->"
END = "<!-- end of results table -->"
BEGIN_HR = "<!-- results table of lnta_rx_hr: made by make datasheet from the last signoff run; edit the generator, not the table -->"
END_HR = "<!-- end of results table of lnta_rx_hr -->"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {row['unit']}"
    if "min" in row:
        return f"at least {row['min']} {row['unit']}"
    if "max" in row:
        return f"at most {row['max']} {row['unit']}"
    return "shown"


def worst(row, values):
    """The figure nearest its limit (or the lowest where there is none), with where it was."""
    if "max" in row:
        return max(values, key=lambda item: item[1])
    return min(values, key=lambda item: item[1])


def read_values(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing: run signoff first")
    figures = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise MeasurementError(f"{path}: unreadable record {record}") from None
            figures.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    return figures


def core_view(cells_path):
    """'extracted' or 'schematic': the lnta_core that a run simulated, from its cells.spice.

    The schematic core instantiates lnta_unit; the extracted one is flat and
    holds the kit's devices itself.
    """
    lines = Path(cells_path).read_text().lower().splitlines()
    body = None
    for number, line in enumerate(lines):
        if line.split()[:2] == [".subckt", "lnta_core"]:
            body = []
            for inner in lines[number + 1 :]:
                if inner.startswith(".ends"):
                    break
                body.append(inner.split())
            break
    if body is None:
        return None
    if any(words and words[0].startswith("x") and words[-1] == "lnta_unit" for words in body):
        return "schematic"
    if any(words and words[0].startswith("x") and "fet_01v8" in " ".join(words) for words in body):
        return "extracted"
    raise MeasurementError(f"{cells_path}: lnta_core holds neither units nor devices")


def bench_source(run_folder, bench, netlist):
    """Source of a bench's figures: the csv's netlist, naming the extracted core where the run used it."""
    if bench == MODEL_BENCH:
        return "model"
    if bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench]
    if run_folder is None:
        return netlist
    runs = sorted((Path(run_folder) / bench).glob("*/cells.spice"))
    if not runs:
        return netlist
    views = {core_view(path) for path in runs}
    if len(views) != 1:
        raise MeasurementError(f"the runs of {bench} simulated different lnta_core views: {sorted(map(str, views))}")
    view = views.pop()
    if view == "extracted":
        return "extracted core"
    return netlist


ROW_HEADER = ("Row", "Limit", "At tt", "Worst", "Worst at", "From", "Status")


def spec_rows(limits_path, values_path, run_folder=None, extra_rows=()):
    """One list of cells for each row of the specification, in the order of ROW_HEADER."""
    limits = tomllib.loads(Path(limits_path).read_text())
    figures = read_values(Path(values_path))
    rows = []
    for row in list(limits["spec"]) + list(extra_rows):
        name = row["name"]
        if name not in figures:
            rows.append([row["about"], limit_text(row), "not run", "", "", "", "open"])
            continue
        values = [(where, value) for where, value, _ in figures[name]]
        bench = row["figure"].split(".")[0]
        sources = sorted({bench_source(run_folder, bench, netlist) for _, _, netlist in figures[name]})
        at_tt = [value for where, value in values if where.split()[0] == "tt"]
        tt_text = f"{max(at_tt) if 'max' in row else min(at_tt):.4g}" if at_tt else "not run"
        where, value = worst(row, values)
        met = all(
            ("min" not in row or item >= row["min"]) and ("max" not in row or item <= row["max"])
            for _, item in values
        )
        status = "shown" if "min" not in row and "max" not in row else ("met" if met else "missed")
        if row.get("stretch") and status != "shown":
            status += " (stretch)"
        rows.append([row["about"], limit_text(row), tt_text, f"{value:.4g}", where, ", ".join(sources), status])
    return rows


def rows_note(run_name, rows, baseband="the mixer, TIAs and bias mirror"):
    text = f"Figures from {run_name}. The worst figure of a row with samples is the worst sample."
    sources = {row[5] for row in rows}
    if "extracted core" in sources:
        text += f" Extracted core means the LNTA core as extracted from its layout, with {baseband} as schematics."
    if "model" in sources:
        text += " Model means the Verilog-A behavioural model, fitted to block runs of the same corner."
    return text


def markdown_rows(rows):
    lines = ["| " + " | ".join(ROW_HEADER) + " |", "|" + "---|" * len(ROW_HEADER)]
    for row in rows:
        cells = [row[0].replace("|", "\\|")] + row[1:]
        lines.append("|" + "|".join(f" {cell} " if cell else " " for cell in cells) + "|")
    return lines


def table(limits_path, values_path, run_name, run_folder=None, extra_rows=(), baseband="the mixer, TIAs and bias mirror"):
    rows = spec_rows(limits_path, values_path, run_folder, extra_rows)
    lines = markdown_rows(rows)
    lines.append("")
    lines.append(rows_note(run_name, rows, baseband))
    return "\n".join(lines)


HR_LIMITS = Path("signoff/rx_hr.limits.toml")
HR_CONFIG = Path("signoff/rx_hr.toml")


def hr_table(spec_folder, run_name):
    """Rows of lnta_rx_hr: the locked rows of its configuration, then the project's own."""
    own = tomllib.loads(HR_CONFIG.read_text()).get("spec", [])
    return table(HR_LIMITS, Path(spec_folder) / "values.csv", run_name, spec_folder, own,
                 "the eight-phase mixer, the path TIAs, the recombiner and the bias mirror")


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

# figures that the benches print besides their rows, shown per corner
SHOWN = (
    ("unit", "unit_gm_ms", "Unit inverter gm at its trip point", "mS"),
    ("unit", "unit_ma", "Unit inverter current", "mA"),
    ("unit", "unit_cin_ff", "Unit inverter input capacitance, output at AC ground", "fF"),
    ("rf_ac", "gm_450_ms", "Transconductance at 450 MHz", "mS"),
    ("rf_noise", "source_noise_pct", "Output noise from the 50 ohm source at 960 MHz", "%"),
    ("rf_noise", "am_noise_pct", "Residual Am noise at 960 MHz", "%"),
    ("rf_noise", "rf_noise_pct", "Rf noise at 960 MHz", "%"),
    ("rf_noise", "gmn_noise_pct", "gmn bank noise at 960 MHz", "%"),
    ("rf_noise", "gmp_noise_pct", "gmp bank noise at 960 MHz", "%"),
    ("rf_noise", "mixer_noise_pct", "Mixer switch noise at 960 MHz", "%"),
    ("loops", "am_crossing_mhz", "Am loop 0 dB crossing", "MHz"),
    ("loops", "gmn_bias_pm_deg", "gmn bank self-bias loop phase margin", "deg"),
    ("loops", "gmp_bias_pm_deg", "gmp bank self-bias loop phase margin", "deg"),
    ("rf_blocker", "wanted_ua", "Wanted 900 MHz current at -40 dBm, alone", "uA"),
    ("rx_tran", "settle_ramp_us", "Settling after the supply ramp", "us"),
    ("rx_tran", "settle_preset_us", "Settling from the TIA nodes preset to vdd", "us"),
)


FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (.*)$")


def read_log(path):
    """Figures that a bench printed into one log as 'name = number'; a figure that is no number fails."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {name} is not a number ({text.strip()!r})") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {name} is {text.strip()}")
        if name in figures and figures[name] != value:
            raise MeasurementError(f"{path}:{number}: {name} printed twice with different values")
        figures[name] = value
    return figures


def bench_figures(folder):
    """Figures of one run folder from its logs; None where the folder is missing.

    A deck writes run.log and its post script post.log, a command bench command.log.
    """
    folder = Path(folder)
    if not folder.is_dir():
        return None
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise MeasurementError(f"{folder} has neither run.log nor command.log")
    if (folder / "post.log.cmd").is_file() and not (folder / "post.log").is_file():
        raise MeasurementError(f"{folder} ran a post script but has no post.log")
    if (folder / "post.log").is_file():
        logs.append(folder / "post.log")
    figures = {}
    for log in logs:
        figures.update(read_log(log))
    if not figures:
        raise MeasurementError(f"{folder}: the logs hold no figures")
    return figures


def summary_figures(path):
    """Figures from the first lines that signoff sim prints, such as 'unit tt: unit_ma=0.32, ...'."""
    figures = {}
    if path is not None and Path(path).is_file():
        for line in Path(path).read_text().splitlines():
            head, _, tail = line.partition(": ")
            words = head.split()
            if len(words) != 2 or not tail:
                continue
            for item in tail.split(", "):
                name, _, value = item.partition("=")
                try:
                    figures[(words[0], words[1], name)] = float(value)
                except ValueError:
                    pass
    return figures


def shown_table(run_folder, run_name, summary=None, summary_name=""):
    """Per-corner table of the figures that no row judges; a figure not found reads 'not run'."""
    summaries = summary_figures(summary)
    lines = ["| Figure | Unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for bench, name, label, unit in SHOWN:
        cells = []
        for corner in CORNERS:
            figures = bench_figures(Path(run_folder) / bench / corner) or {}
            if (bench, corner, name) in summaries:
                figures[name] = summaries[(bench, corner, name)]
            cells.append(f"{figures[name]:.4g}" if name in figures else "not run")
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    lines.append("")
    views = {bench_source(run_folder, bench, "schematic") for bench, *_ in SHOWN if bench != "unit"}
    core = "the extracted core" if views == {"extracted core"} else "the schematic" if views == {"schematic"} else "mixed views"
    source = f"{run_name} on {core}"
    if summaries:
        source += f", and the unit's from {summary_name} on the schematic"
    lines.append(f"Figures from {source}. Noise shares are parts of the held-on RF path's output noise power at 960 MHz.")
    return "\n".join(lines)


CORE_LIMITS = Path("signoff/lnta_core.limits.toml")
CORE_CONFIG = Path("signoff/lnta_core.toml")


def core_table(spec_folder, run_name):
    """Rows of the drawn core's own configuration: the locked row and the project's own."""
    own = tomllib.loads(CORE_CONFIG.read_text()).get("spec", [])
    rows = spec_rows(CORE_LIMITS, Path(spec_folder) / "values.csv", None, own)
    benches = [row["figure"].split(".")[0] for row in tomllib.loads(CORE_LIMITS.read_text())["spec"] + own]
    for row, bench in zip(rows, benches):
        if row[5] == "layout":
            row[5] = "resistance-extracted core" if bench == "ir_drop" else "extracted core"
    lines = markdown_rows(rows)
    lines.append("")
    lines.append(f"Rows of signoff/lnta_core.toml, from {run_name}. The ir_drop rows are the project's own and run on"
                 " the core as Magic's resistance extraction gives it, with the core_ac load.")
    return "\n".join(lines)


def update_readme(readme, text, begin=BEGIN, end=END):
    content = Path(readme).read_text()
    if begin not in content or end not in content:
        raise MeasurementError(f"{readme} has no results table markers ({begin})")
    head, rest = content.split(begin, 1)
    _, tail = rest.split(end, 1)
    Path(readme).write_text(f"{head}{begin}\n{text}\n{end}{tail}")


if __name__ == "__main__":
    if len(sys.argv) != 8:
        sys.exit("usage: python3 -m receiver_measure.datasheet LIMITS RUN_SPEC_FOLDER UNIT_TABLE README RUN_NAME"
                 " CORE_SPEC_FOLDER HR_SPEC_FOLDER")
    try:
        limits, folder, unit_table, readme, run_name, core_folder, hr_folder = sys.argv[1:]
        rows = table(limits, Path(folder) / "values.csv", run_name, folder)
        shown = shown_table(folder, run_name, unit_table, "make unit_table")
        core = core_table(core_folder, run_name)
        hr_rows = hr_table(hr_folder, run_name)
        update_readme(readme, rows + "\n\n" + core + "\n\n" + shown)
        update_readme(readme, hr_rows, BEGIN_HR, END_HR)
    except MeasurementError as error:
        sys.exit(f"datasheet failed: {error}")
