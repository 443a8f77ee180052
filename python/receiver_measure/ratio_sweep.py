"""The gm ratio, Rf and C_lag choice of lnta_core, rerun on the schematic through signoff sim."""

import json
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .waveform import MeasurementError

SOURCE_OHM = 50.0
CORNERS = ("tt", "ss_hot")
WORKERS = 2
RUN_TIMEOUT_S = 900

# abs(Av) of the core at 960 MHz spans 4.7 to 5.1 over the corners, so the
# balance point is taken at the middle of that span rather than at Rf/Rs - 1
BALANCE_GAIN = 4.9
RF_STEP_OHM = 25.0

# res_high_po at its nominal corner, as the kit's model computes it:
# a head of 345.8 ohm um over (w + 0.1558) and a body of 325 ohm per square
# over (l + 0.247) by (w - 0.001)
HEAD_OHM_UM = 345.8312
HEAD_WIDTH_UM = 0.1558
SHEET_OHM = 325.0
BODY_LENGTH_UM = 0.247
BODY_WIDTH_UM = -0.001

BANKS = {"rf": "am", "gate_n": "gmn", "gate_p": "gmp"}

# bench, extra signoff sim options, figures read from its summary line
BENCHES = (
    ("rf_ac", (), ("s11_max_db", "gm_ms")),
    ("rf_balance", ("--samples", "0"), ("imbalance_db", "imbalance_deg")),
    ("rf_noise", (), ("nf_rf_db", "am_noise_pct")),
)

COLUMNS = (
    ("s11_max_db", "S11 dB", "{:.2f}"),
    ("gm_ms", "Gm mS", "{:.1f}"),
    ("nf_rf_db", "NF dB", "{:.2f}"),
    ("am_noise_pct", "Am noise %", "{:.2f}"),
    ("imbalance_db", "Gain imbalance dB", "{:.2f}"),
    ("imbalance_deg", "Phase imbalance deg", "{:.1f}"),
)


def res_high_po_ohm(width, length):
    body_width = width + BODY_WIDTH_UM
    return HEAD_OHM_UM / (body_width + HEAD_WIDTH_UM) + SHEET_OHM * (length + BODY_LENGTH_UM) / body_width


def res_high_po_length(width, ohm):
    body_width = width + BODY_WIDTH_UM
    length = (ohm - HEAD_OHM_UM / (body_width + HEAD_WIDTH_UM)) * body_width / SHEET_OHM - BODY_LENGTH_UM
    if length <= 0:
        raise MeasurementError(f"no res_high_po {width} um wide is as low as {ohm:g} ohm")
    return length


# netlist of the core

def parameter(line, name):
    match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", line, re.I)
    if not match:
        raise MeasurementError(f"no {name} in {line.strip()!r}")
    return float(match.group(1))


def set_parameter(line, name, value):
    return re.sub(rf"(\b{name}\s*=\s*)[0-9.eE+-]+", lambda match: f"{match.group(1)}{value:.4g}", line, count=1, flags=re.I)


@dataclass
class Core:
    """The lnta_core subcircuit as netlisted: its lines and where each part sits."""

    lines: list
    units: dict = field(default_factory=dict)
    rf_line: int = -1
    lag_line: int = -1

    def count(self, bank):
        return len(self.units.get(bank, []))

    @property
    def rf_width(self):
        return parameter(self.lines[self.rf_line], "W")

    @property
    def rf_length(self):
        return parameter(self.lines[self.rf_line], "L")

    @property
    def rf_ohm(self):
        return res_high_po_ohm(self.rf_width, self.rf_length)

    @property
    def lag(self):
        if self.lag_line < 0:
            return None
        line = self.lines[self.lag_line]
        return parameter(line, "W"), parameter(line, "L")


def read_core(text):
    """Find the Am, gmn and gmp units, Rf and C_lag by the nets they connect."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if re.match(r"^\.subckt\s+lnta_core\s", line, re.I)]
    if len(starts) != 1:
        raise MeasurementError("the netlist holds no single .subckt lnta_core")
    start = starts[0]
    end = next((number for number in range(start + 1, len(lines)) if re.match(r"^\.(ends|subckt)\b", lines[number], re.I)), None)
    if end is None or not re.match(r"^\.ends\b", lines[end], re.I):
        raise MeasurementError("the lnta_core subcircuit has no .ends")

    core = Core(lines)
    for number in range(start + 1, end):
        words = lines[number].lower().split()
        if not words or words[0].startswith(("*", "+")):
            continue
        # a bank unit of the segmented core carries its enables and its segment's
        # source nets (in out en en_b source_n source_p vdd vss)
        if (words[-1], len(words)) in (("lnta_unit", 6), ("lnta_unit_sw", 10)):
            if words[1] not in BANKS:
                raise MeasurementError(f"a unit with its input on {words[1]}: {lines[number].strip()!r}")
            core.units.setdefault(BANKS[words[1]], []).append(number)
        elif "sky130_fd_pr__res_high_po" in words and set(words[1:3]) == {"rf_fb", "am_out"}:
            core.rf_line = number
        elif "sky130_fd_pr__cap_mim_m3_1" in words and words[1:3] == ["out_n", "vss"]:
            if core.lag_line >= 0:
                raise MeasurementError("two MIM capacitors from out_n to vss")
            core.lag_line = number

    for bank in BANKS.values():
        if not core.count(bank):
            raise MeasurementError(f"lnta_core has no {bank} unit")
    if core.rf_line < 0:
        raise MeasurementError("lnta_core has no res_high_po from rf_fb to am_out")
    return core


def variant(core, gmn, gmp, lag, rf_length=None):
    """The core's netlist with its gmn and gmp banks resized, C_lag kept or dropped and Rf relengthened."""
    replace = {}
    drop = set()
    for bank, count in (("gmn", gmn), ("gmp", gmp)):
        numbers = core.units[bank]
        template = core.lines[numbers[0]].split(maxsplit=1)
        prefix = re.sub(r"\d+$", "", template[0])
        replace[numbers[0]] = [f"{prefix}{index} {template[1]}" for index in range(1, count + 1)]
        drop.update(numbers[1:])
    if rf_length is not None:
        replace[core.rf_line] = [set_parameter(core.lines[core.rf_line], "L", rf_length)]
    if not lag and core.lag_line >= 0:
        drop.add(core.lag_line)
    if lag and core.lag_line < 0:
        raise MeasurementError("the schematic has no C_lag to keep")

    out = []
    for number, line in enumerate(core.lines):
        if number in drop:
            continue
        out.extend(replace.get(number, [line]))
    return "\n".join(out) + "\n"


# sweep points

@dataclass
class Point:
    gmn: int
    gmp: int
    lag: bool
    rf_ohm: float
    rf_length: float = None
    role: str = ""
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    @property
    def slug(self):
        rf = f"-rf{self.rf_ohm:.0f}" if self.rf_length is not None else ""
        return f"{self.gmn}_{self.gmp}{rf}-{'lag' if self.lag else 'nolag'}"


def sweep_points(core):
    """Each gmn count from balance to cancellation and past the chosen one, and Rf one step each side."""
    gmn = core.count("gmn")
    gmp = core.count("gmp")
    rf = core.rf_ohm
    balance = round(BALANCE_GAIN * gmp)
    cancellation = round((rf / SOURCE_OHM + 1) * gmp)
    counts = range(min(balance, cancellation, gmn - 1), max(balance, cancellation, gmn + 1) + 1)
    roles = {count: "" for count in counts}
    roles[balance] = "balance"
    roles[cancellation] = "cancellation"
    roles[gmn] = "chosen"
    lags = (False, True) if core.lag else (False,)

    points = []
    for count in sorted(roles):
        for lag in lags:
            role = roles[count]
            if role == "chosen" and lag != bool(core.lag):
                role = ""
            points.append(Point(count, gmp, lag, rf, role=role))
    nominal = round(rf / RF_STEP_OHM) * RF_STEP_OHM
    for ohm in (nominal - RF_STEP_OHM, nominal + RF_STEP_OHM):
        length = round(res_high_po_length(core.rf_width, ohm), 2)
        points.append(Point(gmn, gmp, bool(core.lag), res_high_po_ohm(core.rf_width, length), length, "Rf step"))
    return points


# configurations

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise MeasurementError(f"can't write {value!r} in TOML")


def point_config(reference, name, core_netlist):
    """A configuration like the reference one, with this point's core and the RF benches only."""
    library = reference.get("library", {})
    schematics = {}
    for cell in library.get("cells", []):
        if "schematic" not in library:
            raise MeasurementError(f"the reference configuration gives no schematic for {cell}")
        schematics[cell] = library["schematic"].replace("{cell}", cell)
    for cell in reference.get("cell", []):
        if "schematic" in cell:
            schematics[cell["name"]] = cell["schematic"]
        elif cell["name"] not in schematics:
            raise MeasurementError(f"the reference configuration gives no schematic for {cell['name']}")
    if "lnta_core" not in schematics:
        raise MeasurementError("the reference configuration has no lnta_core")
    schematics["lnta_core"] = str(core_netlist)

    benches = {bench["name"]: bench for bench in reference.get("bench", [])}
    includes = reference.get("include", [])
    lines = [f"include = {toml_value(includes)}", f"name = {toml_value(name)}", ""]
    if "vars" in reference:
        lines.append("[vars]")
        lines += [f"{key} = {toml_value(value)}" for key, value in reference["vars"].items()]
        lines.append("")
    if "spice" in reference:
        lines.append("[spice]")
        lines += [f"{key} = {toml_value(value)}" for key, value in reference["spice"].items()]
        lines.append("")
    for cell, schematic in schematics.items():
        lines += ["[[cell]]", f"name = {toml_value(cell)}", f"schematic = {toml_value(schematic)}", ""]
    for bench, _, _ in BENCHES:
        if bench not in benches:
            raise MeasurementError(f"the reference configuration has no bench {bench}")
        lines.append("[[bench]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in benches[bench].items()]
        lines.append("")
    return "\n".join(lines)


# runs

def signoff_sim(config, bench, corner, options):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--schematic", *options]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return None, f"timed out after {RUN_TIMEOUT_S} s"
    return done.returncode, done.stdout + done.stderr


def parse_figures(text):
    figures = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        try:
            if not equals:
                raise ValueError
            figures[name.strip()] = float(value)
        except ValueError:
            return {}, item
    return figures, ""


def summary(bench, corner, returncode, output):
    """Figures of the 'BENCH CORNER: name=value, ...' line and the rows missed, or why there are none.

    signoff sim also exits 1 when a row is missed, so a run counts as failed
    only where its figures can't be read or a row was not measured.
    """
    if returncode is None:
        return {}, output, []
    lines = output.splitlines()
    head = f"{bench} {corner}: "
    line = next((line[len(head):] for line in lines if line.startswith(head)), None)
    # signoff sim prints at most 30 figures on this line and ends it with
    # "and N more", so the tail is dropped and the rest still parses
    if line is not None:
        line = re.sub(r" and \d+ more$", "", line)
    if line is None:
        last = lines[-1] if lines else "no output"
        return {}, f"exit {returncode}, {last}" if returncode else "no summary line", []

    figures, unreadable = parse_figures(line)
    unmeasured = [text for text in lines if re.match(r"^row \S+, not measured", text)]
    missed = [match.group(1) for match in (re.match(r"^row (\S+), missed\b", text) for text in lines) if match]
    if returncode != 0 and (unreadable or unmeasured):
        return {}, f"exit {returncode}, {unmeasured[0] if unmeasured else line}", []
    if returncode != 0 and not missed:
        return {}, f"exit {returncode} with every row met", []
    if unreadable:
        return {}, f"unreadable figure {unreadable!r}", []
    return figures, "", missed


def judged(rows, name, corner):
    """Whether a missed row counts at this corner: stretch rows and rows of other corners don't."""
    row = rows.get(name, {})
    return not row.get("stretch") and corner in row.get("corners", [corner])


def run_point(point, config, rows=None, run=signoff_sim):
    for corner in CORNERS:
        for bench, options, names in BENCHES:
            figures, reason, missed = summary(bench, corner, *run(config, bench, corner, options))
            if reason:
                point.failures.append(f"{bench} at {corner} failed ({reason})")
            point.misses += [(corner, name) for name in missed if judged(rows or {}, name, corner)]
            for name in names:
                if name in figures:
                    point.figures[(corner, name)] = figures[name]
                elif not reason:
                    point.failures.append(f"{bench} at {corner} printed no {name}")
    return point


# table

def cell_text(point, corner, name, style):
    if (corner, name) not in point.figures:
        return "failed"
    return style.format(point.figures[(corner, name)])


def rst_table(header, rows):
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def document(core, points):
    header = ["gmn/gmp", "Rf ohm", "C_lag", "Role", "Corner", *(label for _, label, _ in COLUMNS), "Result"]
    rows = []
    for corner in CORNERS:
        for point in points:
            failures = [text for text in point.failures if f" at {corner} " in text]
            missed = [name for where, name in point.misses if where == corner]
            if missed:
                failures.append(f"misses {', '.join(missed)}")
            rows.append([
                f"{point.gmn}/{point.gmp}",
                f"{point.rf_ohm:.0f}",
                "on" if point.lag else "off",
                point.role,
                corner,
                *(cell_text(point, corner, name, style) for name, _, style in COLUMNS),
                ". ".join(failures) if failures else "met",
            ])

    lag = core.lag
    lag_text = f"is a cap_mim_m3_1 of W {lag[0]:g} L {lag[1]:g} um" if lag else "is absent"
    design = (
        f"The schematic's lnta_core has {core.count('am')} Am units, Rf of {core.rf_ohm:.0f} ohm "
        f"(res_high_po W {core.rf_width:g} L {core.rf_length:g} um), {core.count('gmn')} gmn and "
        f"{core.count('gmp')} gmp units, and C_lag {lag_text}. Each point below is that netlist with "
        "the gmn bank resized, C_lag removed, or Rf made one step shorter or longer at the same width. "
        "Every point is simulated on the schematic with the rf_ac, rf_balance and rf_noise testbenches "
        "through signoff sim."
    )
    method = (
        f"The balance ratio takes abs(Av) as {BALANCE_GAIN:g}, the middle of its spread over the corners "
        f"at 960 MHz, and the cancellation ratio is Rf/Rs + 1 with Rs of {SOURCE_OHM:g} ohm. "
        "S11 is the worst from 450 to 960 MHz. Gm, the noise figure, Am's share of the output noise "
        "power and the imbalances are at 960 MHz. The NF column is the held-on RF path at 960 MHz "
        "(F_rf, rf_noise's nf_rf_db), and Am's share is a part of that path's noise. The imbalances "
        "are magnitudes, as rf_balance prints them, from one run without mismatch. The last column "
        "names the rows of the specification that a point misses. The noise rows judge the whole "
        "estimate, which adds the mixer's folding and the baseband noise to F_rf, so a point can miss "
        "them with an NF below their limit. A point that failed keeps its row, with the failed "
        "testbench in the last column."
    )
    lines = [
        ".. Generated by make ratio_sweep from the netlisted schematic. Do not edit by hand.",
        "",
        "Gm ratio, Rf and C_lag sweep",
        "============================",
        "",
        *textwrap.wrap(design, 78),
        "",
        *textwrap.wrap(method, 78),
        "",
        *rst_table(header, rows),
        "",
    ]
    return "\n".join(lines)


def limit_rows(config):
    includes = config.get("include", [])
    rows = {}
    for include in [includes] if isinstance(includes, str) else includes:
        if not Path(include).is_file():
            raise MeasurementError(f"{include} is missing")
        rows.update({row["name"]: row for row in tomllib.loads(Path(include).read_text()).get("spec", [])})
    return rows


def sweep(netlist, reference, folder, output, run=signoff_sim):
    core = read_core(Path(netlist).read_text())
    config = tomllib.loads(Path(reference).read_text())
    rows = limit_rows(config)
    folder = Path(folder)
    points = sweep_points(core)

    # points of an earlier design would otherwise stay beside the new ones
    if folder.is_dir():
        for stale in folder.glob("*/point.toml"):
            shutil.rmtree(stale.parent)

    jobs = []
    for point in points:
        place = folder / point.slug
        place.mkdir(parents=True, exist_ok=True)
        length = point.rf_length
        (place / "lnta_core.spice").write_text(variant(core, point.gmn, point.gmp, point.lag, length))
        (place / "point.toml").write_text(point_config(config, f"ratio_sweep-{point.slug}", place / "lnta_core.spice"))
        jobs.append((point, place / "point.toml"))

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for point in pool.map(lambda job: run_point(*job, rows, run), jobs):
            misses = [f"misses {name} at {corner}" for corner, name in point.misses]
            print(f"{point.slug}: {'. '.join(point.failures + misses) or 'met'}", flush=True)
    text = document(core, points)
    Path(output).write_text(text)
    print(text)
    print(f"{len(jobs) * len(CORNERS) * len(BENCHES)} runs in {time.monotonic() - start:.0f} s, {WORKERS} at a time")
    return points


def main(arguments, run=signoff_sim):
    if len(arguments) != 4:
        sys.exit("usage: python3 -m receiver_measure.ratio_sweep CORE_NETLIST REFERENCE_CONFIG FOLDER OUTPUT_RST")
    try:
        points = sweep(*arguments, run=run)
    except MeasurementError as error:
        sys.exit(f"ratio sweep failed: {error}")
    failed = [point.slug for point in points if point.failures]
    if failed:
        sys.exit(f"ratio sweep: {len(failed)} points failed ({', '.join(failed)}), kept in {arguments[3]}")


if __name__ == "__main__":
    main(sys.argv[1:])
