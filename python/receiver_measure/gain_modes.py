"""Each gain mode's S11, Gm, noise figure and model IIP3 at every corner, written as doc/gain_modes.rst."""

import math
import sys
import textwrap
from pathlib import Path

from .datasheet import bench_figures, core_view
from .waveform import MeasurementError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

# gain code, mode, gmn and gmp units on
MODES = ((0, "full gain", 24, 4), (1, "-2.5 dB", 18, 3), (2, "-6 dB", 12, 2))

# bench and figure of each column
FIGURES = {
    "s11": ("rf_ac", "s11_max_db"),
    "gm": ("rf_ac", "gm_ms"),
    "nf": ("rf_noise", "nf_db"),
    "iip3": ("model", "iip3_dbm"),
}
MODEL_BENCH = "model"


def run_folder(runs, bench, corner, code):
    """One run as signoff sim --out RUNS/BENCH --at gain_code=0,1,2 leaves it.

    The corners of a bench may also be split over several signoff sim runs,
    each with an --out folder of its own named RUNS/BENCH_SOMETHING.
    """
    leaf = Path("spec") / bench / f"{corner}_gain_code_{float(code):.1f}"
    found = [folder / leaf for folder in sorted(Path(runs).glob(f"{bench}*")) if (folder / leaf).is_dir()
             and (folder.name == bench or folder.name.startswith(f"{bench}_"))]
    if len(found) > 1:
        raise MeasurementError(f"{bench} at {corner} with gain code {code} ran more than once: {', '.join(map(str, found))}")
    return found[0] if found else Path(runs) / bench / leaf


def collect(runs, corners=CORNERS):
    """Figures by (corner, code), and the view of the core that each bench simulated."""
    values = {}
    views = {}
    for corner in corners:
        for code, _, _, _ in MODES:
            found = {}
            for column, (bench, name) in FIGURES.items():
                folder = run_folder(runs, bench, corner, code)
                figures = bench_figures(folder)
                if figures is None:
                    raise MeasurementError(f"{folder} is missing: no {bench} run at {corner} with gain code {code}")
                if name not in figures:
                    raise MeasurementError(f"{folder} holds no {name}")
                found[column] = figures[name]
                if bench != MODEL_BENCH:
                    views.setdefault(bench, set()).add(core_view(folder / "cells.spice"))
            values[(corner, code)] = found
    for bench, seen in views.items():
        if len(seen) != 1 or None in seen:
            raise MeasurementError(f"the runs of {bench} simulated different or unknown lnta_core views: {sorted(map(str, seen))}")
    return values, {bench: seen.pop() for bench, seen in views.items()}


def rows(values, corners=CORNERS):
    table = []
    for corner in corners:
        full_gm = values[(corner, 0)]["gm"]
        if full_gm <= 0:
            raise MeasurementError(f"Gm in full gain at {corner} is {full_gm} mS")
        for code, mode, gmn, gmp in MODES:
            found = values[(corner, code)]
            if found["gm"] <= 0:
                raise MeasurementError(f"Gm at {corner} with gain code {code} is {found['gm']} mS")
            step = 20.0 * math.log10(found["gm"] / full_gm)
            table.append((corner, mode, f"{gmn}/{gmp}", f"{found['s11']:.2f}", f"{found['gm']:.1f}",
                          f"{step:+.2f}", f"{found['nf']:.2f}", f"{found['iip3']:.1f}"))
    return table


def simple_table(header, body):
    widths = [max(len(row[column]) for row in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in body] + [rule]


def document(values, views, run_name, corners=CORNERS):
    view = views["rf_ac"]
    if views["rf_noise"] != view:
        raise MeasurementError(f"rf_ac simulated the {views['rf_ac']} core and rf_noise the {views['rf_noise']} one")
    core = "extracted core" if view == "extracted" else "schematic core"
    header = ("Corner", "Mode", "gmn/gmp on", "S11 dB", "Gm mS", "Gm step dB", "NF dB", "IIP3 dBm")
    design = (
        "The two reduced-gain modes switch off units of both banks in proportion, so gmn/gmp stays at 6.0, "
        "and Am and Rf stay on in every mode. Each mode was run at every corner with its gain code set "
        "(signoff sim --at gain_code=N). S11 is the worst from 450 to 960 MHz and Gm is at 960 MHz, from the "
        "rf_ac testbench, and NF is rf_noise's estimate at 960 MHz (nf_db), both on the "
        f"{core} with the schematic mixer and TIAs. IIP3 comes from the behavioural model at -30 dBm a tone, "
        "fitted in full gain at the same corner and run with its segment enables set to the mode. The Gm step "
        "is the mode's Gm against full gain at the same corner, where the unit counts give -2.50 and -6.02 dB. "
        "Where the third-order terms of the LNTA, the mixer and the TIA partly cancel, the IIP3 of one mode "
        "can read far above that of the others."
    )
    judged = ("No row of the sign-off judges these figures, and the rows of the specification apply to full "
              f"gain. The figures are from {run_name}.")
    text = [
        f".. Generated by make gain_modes (python/receiver_measure/gain_modes.py) from {run_name}. Do not edit by hand.",
        "",
        "Gain modes",
        "==========",
        "",
        textwrap.fill(design, 78),
        "",
        textwrap.fill(judged, 78),
        "",
    ]
    text += simple_table(header, rows(values, corners))
    return "\n".join(text) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m receiver_measure.gain_modes RUNS DOCUMENT RUN_NAME")
    runs, output, run_name = argv
    try:
        values, views = collect(runs)
        text = document(values, views, run_name)
    except MeasurementError as error:
        sys.exit(f"gain modes failed: {error}")
    Path(output).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv[1:])
