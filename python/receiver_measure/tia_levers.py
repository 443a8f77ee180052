"""The TIA's baseband noise levers, each point rerun on the schematic core through signoff sim."""

import os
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

from .datasheet import worst
from .ratio_sweep import judged, limit_rows, parameter, res_high_po_length, res_high_po_ohm, rst_table, set_parameter, summary
from .waveform import MeasurementError

CORNERS = ("tt", "ss_hot")
WORKERS = 3
RUN_TIMEOUT_S = 1800
MAKE_TIMEOUT_S = 600

OTA_SCHEMATIC = "xschem/tia_ota.sch"
CORE_SCHEMATIC = "xschem/lnta_core.sch"
TIA_DECK = "spice/tia.spice"
EDITED = (OTA_SCHEMATIC, CORE_SCHEMATIC, TIA_DECK)
NOT_COPIED = ("build", ".git")
POINT_FILE = "point.txt"
LAG = "Clag"
TAIL = "MT"
TAIL_UNIT_UA = 10

# cap_mim_m3_1 at its nominal corner, and the side of the C_F units
MIM_AREA_FF_UM2 = 2.0
MIM_PERIMETER_FF_UM = 0.19
C_F_UNIT_UM = 30

# the OTA before the redesign; M10P and M10N did not change
LANDED_OTA = {
    "MT": {"L": "1", "W": "8", "nf": "2", "mult": "10"},
    **{name: {"L": "1.0", "W": "80", "nf": "8", "mult": "1"} for name in ("M1P", "M1N")},
    **{name: {"L": "0.6", "W": "2", "nf": "1", "mult": "4"} for name in ("M3P", "M3N")},
    **{name: {"L": "0.6", "W": "2", "nf": "1", "mult": "12"} for name in ("M6P", "M6N")},
    **{name: {"L": "0.6", "W": "2", "nf": "1", "mult": "3"} for name in ("M8P", "M8N")},
    **{name: {"L": "0.5", "W": "4", "nf": "1", "mult": "3"} for name in ("M9P", "M9N")},
    **{name: {"L": "0.5", "W": "4", "nf": "1", "mult": "32"} for name in ("M7P", "M7N")},
    **{name: {"W": "0.35", "L": "86"} for name in ("R1P", "R1N")},
    **{name: {"W": "1", "L": "14.6"} for name in ("RZP", "RZN")},
    **{name: {"W": "30", "L": "30", "MF": "1"} for name in ("CCP", "CCN")},
}
# R_F length in um and C_F units, and C_lag's side in um
LANDED_FEEDBACK = (7.5, 44)
LANDED_LAG_UM = 24.5

SIDE_R_F_OHM = 1000.0
SIDE_C_F_UNITS = 22
SIDE_TAIL_UNITS = 200

# longest first, so that the pool does not end on a lone rf_noise
BENCHES = (
    ("rf_noise", (), ("nf_db", "f_rf", "f_fold", "f_bb", "f_bb_inner", "noise_gain_running")),
    ("model", (), ("iip3_dbm",)),
    ("rf_ac", (), ("gm_ms",)),
    ("rf_balance", ("--samples", "0"), ("imbalance_deg",)),
    ("loops", (), ("tia_pm_deg", "tia_cm_pm_deg")),
    ("power_split", (), ("total_mw",)),
)

COLUMNS = (
    ("nf_db", "NF dB", "{:.2f}"),
    ("f_rf", "F_rf", "{:.3f}"),
    ("f_fold", "F_fold", "{:.3f}"),
    ("f_bb", "F_bb", "{:.3f}"),
    ("f_bb_inner", "F_bb 1-15 kHz", "{:.3f}"),
    ("noise_gain_running", "Running noise gain", "{:.2f}"),
    ("gm_ms", "Gm mS", "{:.1f}"),
    ("imbalance_deg", "Phase imbalance deg", "{:.1f}"),
    ("tia_pm_deg", "TIA PM deg", "{:.1f}"),
    ("tia_cm_pm_deg", "TIA CM PM deg", "{:.1f}"),
    ("total_mw", "Held-on power mW", "{:.2f}"),
    ("iip3_dbm", "Model IIP3 dBm", "{:.1f}"),
)

NOISE_ROW = "nf"


# xschem properties

def property_blocks(text):
    """Each component's instance name with the start and end of its property block."""
    blocks = []
    for match in re.finditer(r"^C \{[^}\n]*\}[^{\n]*\{", text, re.M):
        start = match.end()
        quoted = False
        for end in range(start, len(text)):
            if text[end] == '"':
                quoted = not quoted
            elif text[end] == "}" and not quoted:
                break
        else:
            raise MeasurementError(f"the property block at {text[match.start():start]!r} has no end")
        name = re.match(r"name=(\S+)", text[start:end])
        if name:
            blocks.append((name.group(1), match.start(), start, end))
    return blocks


def block_of(text, instance):
    found = [block for block in property_blocks(text) if block[0] == instance]
    if len(found) != 1:
        raise MeasurementError(f"the schematic has {len(found)} instances called {instance}")
    return found[0]


def property_span(text, instance, key):
    _, _, start, end = block_of(text, instance)
    found = list(re.finditer(rf"(?<!\S){re.escape(key)}=(\"[^\"]*\"|[^\s}}]*)", text[start:end]))
    if len(found) != 1:
        raise MeasurementError(f"{instance} has {len(found)} properties {key}")
    return start + found[0].start(1), start + found[0].end(1)


def get_property(text, instance, key):
    start, end = property_span(text, instance, key)
    return text[start:end]


def set_properties(text, changes):
    """The schematic with each instance's properties set: {instance: {key: value}}."""
    for instance, values in changes.items():
        for key, value in values.items():
            start, end = property_span(text, instance, key)
            text = text[:start] + str(value) + text[end:]
    return text


def remove_instance(text, instance):
    _, line_start, _, end = block_of(text, instance)
    after = end + 1
    if text[after:after + 1] == "\n":
        after += 1
    return text[:line_start] + text[after:]


# the TIA deck

def deck_line(lines, name):
    found = [number for number, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise MeasurementError(f"the TIA deck has {len(found)} lines {name}")
    return found[0]


def feedback(deck):
    """R_F width and length in um and C_F units, as the deck's P side has them."""
    lines = deck.splitlines()
    resistor = lines[deck_line(lines, "xrfp")]
    capacitor = lines[deck_line(lines, "xcfp")]
    return parameter(resistor, "w"), parameter(resistor, "l"), int(parameter(capacitor, "mult"))


def set_feedback(deck, length, units):
    """The deck with R_F at this length and C_F, with its bottom-plate loads, of this many units."""
    lines = deck.splitlines(keepends=True)
    for name in ("xrfp", "xrfn"):
        number = deck_line(lines, name)
        parameter(lines[number], "l")
        lines[number] = set_parameter(lines[number], "l", length)
    for name in ("xcfp", "xcfn"):
        number = deck_line(lines, name)
        for key in ("mult", "m"):
            parameter(lines[number], key)
            lines[number] = set_parameter(lines[number], key, units)
    for name in ("cbfp", "cbfn"):
        number = deck_line(lines, name)
        line, count = re.subn(r"\{\d+\*", f"{{{units}*", lines[number], count=1)
        if not count:
            raise MeasurementError(f"{name} has no unit count: {lines[number].strip()!r}")
        lines[number] = line
    return "".join(lines)


# points

def mim_pf(width, length, units):
    return units * (MIM_AREA_FF_UM2 * width * length + MIM_PERIMETER_FF_UM * 2 * (width + length)) / 1e3


@dataclass
class Design:
    rf_width: float
    rf_length: float
    cf_units: int
    tail_units: int
    lag_side: float
    lag_units: int

    @property
    def rf_ohm(self):
        return res_high_po_ohm(self.rf_width, self.rf_length)


def read_design(texts):
    ota, core, deck = (texts[path] for path in EDITED)
    width, length, units = feedback(deck)
    side = float(get_property(core, LAG, "W"))
    if float(get_property(core, LAG, "L")) != side:
        raise MeasurementError("C_lag is not square")
    return Design(width, length, units, int(get_property(ota, TAIL, "mult")), side, int(get_property(core, LAG, "MF")))


@dataclass
class Point:
    name: str
    slug: str
    ota: dict = field(default_factory=dict)
    feedback: tuple = None
    lag_side: float = None
    no_lag: bool = False
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    def edit(self, texts):
        """The three sources with this point's values in place of the chosen ones."""
        ota, core, deck = (texts[path] for path in EDITED)
        ota = set_properties(ota, self.ota)
        if self.feedback:
            deck = set_feedback(deck, *self.feedback)
        if self.no_lag:
            core = remove_instance(core, LAG)
        elif self.lag_side is not None:
            core = set_properties(core, {LAG: {"W": f"{self.lag_side:g}", "L": f"{self.lag_side:g}"}})
        return dict(zip(EDITED, (ota, core, deck)))

    def changes(self, design):
        parts = []
        if self.ota == LANDED_OTA:
            parts.append("the OTA as it was before the redesign")
        elif TAIL in self.ota:
            units = int(self.ota[TAIL]["mult"])
            parts.append(f"a first-stage tail of {units} units ({units * TAIL_UNIT_UA / 1e3:.1f} mA)")
        if self.feedback:
            length, units = self.feedback
            parts.append(f"R_F of {res_high_po_ohm(design.rf_width, length):.0f} ohm (L {length:g} um) "
                         f"with C_F of {units} units ({mim_pf(C_F_UNIT_UM, C_F_UNIT_UM, units):.0f} pF)")
        if self.lag_side is not None:
            parts.append(f"C_lag of {mim_pf(self.lag_side, self.lag_side, design.lag_units):.2f} pF "
                         f"({design.lag_units} units of {self.lag_side:g} um)")
        if self.no_lag:
            parts.append("no C_lag")
        return ", ".join(parts) if parts else "the design as drawn"


def lever_points(design):
    side_length = round(res_high_po_length(design.rf_width, SIDE_R_F_OHM), 2)
    return [
        Point("landed", "landed", LANDED_OTA, LANDED_FEEDBACK, LANDED_LAG_UM),
        Point("quiet OTA", "quiet_ota", {}, LANDED_FEEDBACK, LANDED_LAG_UM),
        Point(f"R_F {design.rf_ohm:.0f} ohm", "rf_chosen", {}, None, LANDED_LAG_UM),
        Point("chosen", "chosen"),
        Point(f"R_F {SIDE_R_F_OHM:.0f} ohm", "rf_side", {}, (side_length, SIDE_C_F_UNITS)),
        Point(f"tail {SIDE_TAIL_UNITS * TAIL_UNIT_UA / 1e3:.1f} mA", "tail", {TAIL: {"mult": str(SIDE_TAIL_UNITS)}}),
        Point("C_lag off", "no_lag", no_lag=True),
    ]


# copies of the project

def make_netlist(place):
    # The outer make's flags and jobserver mean nothing to the copy's own make.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    try:
        done = subprocess.run(["make", "netlist"], cwd=place, env=environment, capture_output=True, text=True,
                              timeout=MAKE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return f"make netlist timed out after {MAKE_TIMEOUT_S} s"
    if done.returncode:
        lines = (done.stdout + done.stderr).strip().splitlines()
        return f"make netlist exit {done.returncode}, {lines[-1] if lines else 'no output'}"
    return ""


def prepare(root, place, point, design, make=make_netlist):
    """Copy the project into place with the point's values, and netlist it; the reason if that failed."""
    if place.exists():
        shutil.rmtree(place)
    skip = shutil.ignore_patterns("__pycache__", ".pytest_cache")

    def ignore(folder, names):
        top = NOT_COPIED if Path(folder).resolve() == root.resolve() else ()
        return set(skip(folder, names)) | {name for name in names if name in top}

    shutil.copytree(root, place, symlinks=True, ignore=ignore)
    texts = {path: (place / path).read_text() for path in EDITED}
    for path, text in point.edit(texts).items():
        (place / path).write_text(text)
    (place / POINT_FILE).write_text(f"{point.name}: {point.changes(design)}\n")
    return make(place)


# runs

def signoff_sim(place, config, bench, corner, options):
    out = f"build/runs/{bench}_{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--schematic", "-j", "1", "--out", out, *options]
    try:
        done = subprocess.run(command, cwd=place, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return None, f"timed out after {RUN_TIMEOUT_S} s"
    return done.returncode, done.stdout + done.stderr


def uncut(bench, corner, output):
    # signoff sim prints at most 30 figures on the summary line and ends it
    # with "and N more", which is dropped here so that the rest still parses
    head = f"{bench} {corner}: "
    return "\n".join(re.sub(r" and \d+ more$", "", line) if line.startswith(head) else line
                     for line in output.splitlines())


def row_misses(rows, bench, corner, figures):
    """Rows of this bench that the figures miss at this corner, and rows whose figure is absent."""
    missed, absent = [], []
    for name, row in rows.items():
        source, _, figure = row.get("figure", "").partition(".")
        if source != bench or not judged(rows, name, corner) or not ("min" in row or "max" in row):
            continue
        if figure not in figures:
            absent.append(name)
        elif figures[figure] < row.get("min", figures[figure]) or figures[figure] > row.get("max", figures[figure]):
            missed.append(name)
    return missed, absent


def run_bench(point, place, config, rows, corner, bench, options, names, run=signoff_sim):
    returncode, output = run(place, config, bench, corner, options)
    figures, reason, reported = summary(bench, corner, returncode, uncut(bench, corner, output))
    if reason:
        point.failures.append((corner, f"{bench} failed ({reason})"))
        return
    missed, absent = row_misses(rows, bench, corner, figures)

    # rows left out of the summary line are still judged by signoff itself
    missed += [name for name in reported if name in absent and judged(rows, name, corner)]
    point.misses += [(corner, name) for name in missed]
    for name in names:
        if name in figures:
            point.figures[(corner, name)] = figures[name]
        else:
            point.failures.append((corner, f"{bench} printed no {name}"))


# the record

def cell_text(point, corner, name, style):
    if (corner, name) not in point.figures:
        return "failed"
    return style.format(point.figures[(corner, name)])


def result_text(point, corner):
    failures = [text for where, text in point.failures if where in (corner, None)]
    missed = [name for where, name in point.misses if where == corner]
    if missed:
        failures.append(f"misses {', '.join(missed)}")
    return ". ".join(failures) if failures else "met"


def noise_sentence(points, row):
    """The noise figure of each point at its worse corner."""
    readings = []
    for point in points:
        values = [(corner, point.figures[(corner, "nf_db")]) for corner in CORNERS if (corner, "nf_db") in point.figures]
        if len(values) == len(CORNERS):
            corner, value = worst(row, values)
            readings.append(f"{point.name} {value:.2f} dB ({corner})")
        else:
            readings.append(f"{point.name} not measured at both corners")
    return f"Against the nf row's {row['max']:g} dB, the worse corner of each point reads: {', '.join(readings)}."


def document(design, points, rows, run_name):
    header = ["Point", "Corner", *(label for _, label, _ in COLUMNS), "Result"]
    table = []
    for corner in CORNERS:
        for point in points:
            table.append([point.name, corner, *(cell_text(point, corner, name, style) for name, _, style in COLUMNS),
                          result_text(point, corner)])

    chosen = (
        f"The TIA as drawn has R_F of {design.rf_ohm:.0f} ohm (res_high_po W {design.rf_width:g} L "
        f"{design.rf_length:g} um) and C_F of {design.cf_units} MIM units ({mim_pf(C_F_UNIT_UM, C_F_UNIT_UM, design.cf_units):.0f} pF) "
        f"on each side, and its OTA's first-stage tail has {design.tail_units} units "
        f"({design.tail_units * TAIL_UNIT_UA / 1e3:.1f} mA). C_lag in lnta_core is "
        f"{mim_pf(design.lag_side, design.lag_side, design.lag_units):.2f} pF ({design.lag_units} units of "
        f"{design.lag_side:g} um). This is the chosen point. Every other point is the chosen design with the "
        "values below set back or moved. The landed OTA sizes are the table LANDED_OTA in "
        "python/receiver_measure/tia_levers.py."
    )
    method = (
        "Each point is a copy of the project with its own netlists, simulated on the schematic core "
        "(signoff sim --schematic) at tt and ss_hot with the rf_noise, rf_ac, rf_balance (one run without "
        "mismatch), loops, power_split and model testbenches. NF is rf_noise's estimate at 960 MHz, "
        "10 log10(F_rf + F_fold + F_bb), and F_bb 1-15 kHz is the baseband part over 1 to 15 kHz alone. The "
        "running noise gain is the I OTA's with the mixer running. Gm and the phase imbalance are at 960 MHz, "
        "and the phase margins are the worse of I and Q. The power is power_split's total at the held-on "
        "operating point, and IIP3 is the behavioural model's, fitted at the same corner. The last column names "
        "the rows of signoff/rx.limits.toml that a point misses at that corner, with the imbalance rows judged "
        "on the run without mismatch. A point whose testbench failed keeps its row, with the testbench named."
    )
    lines = [
        ".. Generated by make tia_levers from copies of the project. Do not edit by hand.",
        "",
        "TIA baseband noise levers",
        "=========================",
        "",
        *textwrap.wrap(chosen, 78),
        "",
        *(wrapped for point in points for wrapped in
          textwrap.wrap(f"- {point.name}: {point.changes(design)}.", 78, subsequent_indent="  ")),
        "",
        *textwrap.wrap(method, 78),
        "",
        *rst_table(header, table),
        "",
    ]
    if NOISE_ROW in rows:
        lines += [*textwrap.wrap(noise_sentence(points, rows[NOISE_ROW]), 78), ""]
    lines += [*textwrap.wrap(f"Figures from {run_name}.", 78), ""]
    return "\n".join(lines)


def tree_state(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True)
    except OSError:
        return "a tree outside git"
    if head.returncode:
        return "a tree outside git"
    return f"commit {head.stdout.strip()}" + (" with changes not yet committed" if changed.stdout.strip() else "")


def sweep(reference, folder, output, root=".", run=signoff_sim, make=make_netlist, state=tree_state):
    root = Path(root)
    config = tomllib.loads((root / reference).read_text())
    rows = limit_rows(config)
    design = read_design({path: (root / path).read_text() for path in EDITED})
    points = lever_points(design)
    folder = root / folder
    source = state(root)

    # copies of an earlier run would otherwise stay beside the new ones
    if folder.is_dir():
        for stale in folder.glob(f"*/{POINT_FILE}"):
            shutil.rmtree(stale.parent)

    jobs = []
    for point in points:
        place = folder / point.slug
        reason = prepare(root, place, point, design, make)
        if reason:
            point.failures.append((None, reason))
            continue
        jobs += [(point, place, corner, bench) for bench in BENCHES for corner in CORNERS]
    jobs.sort(key=lambda job: BENCHES.index(job[3]))

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        def one(job):
            point, place, corner, (bench, options, names) = job
            run_bench(point, place, reference, rows, corner, bench, options, names, run)
            print(f"{point.slug} {bench} {corner} done", flush=True)
        list(pool.map(one, jobs))
    minutes = (time.monotonic() - start) / 60

    run_name = (f"make tia_levers on {time.strftime('%Y-%m-%d')} from {source}, {len(jobs)} runs "
                f"in {minutes:.0f} minutes, {WORKERS} at a time")
    text = document(design, points, rows, run_name)
    (root / output).write_text(text)
    print(text)
    return points


def main(arguments, run=signoff_sim, make=make_netlist):
    if len(arguments) != 3:
        sys.exit("usage: python3 -m receiver_measure.tia_levers REFERENCE_CONFIG FOLDER OUTPUT_RST")
    try:
        points = sweep(*arguments, run=run, make=make)
    except MeasurementError as error:
        sys.exit(f"tia levers failed: {error}")
    failed = [point.slug for point in points if point.failures]
    if failed:
        sys.exit(f"tia levers: {len(failed)} points failed ({', '.join(failed)}), kept in {arguments[2]}")


if __name__ == "__main__":
    main(sys.argv[1:])
