"""Generated plots of the datasheet: make plots draws them from the rf_ac and rf_noise runs at each corner."""

import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .datasheet import core_view  # noqa: E402
from .waveform import MeasurementError, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
BOLTZMANN = 1.380649e-23
SOURCE_K = 290.0
SOURCE_OHM = 50.0

# a plotted 960 MHz point must agree with the figure that the same run printed
AGREEMENT_DB = 0.01
AGREEMENT_MS = 0.01

TABLES = {"rf_ac": "rf_ac_sweep.txt", "rf_noise": "rf_noise_band.txt"}


def run_folder(runs, bench, corner):
    """Folder of one run as signoff sim --out RUNS/BENCH/CORNER leaves it."""
    return Path(runs) / bench / corner / "spec" / bench / corner


def printed_figures(log):
    """Figures a run printed into one log as 'name = number'."""
    figures = {}
    if log.is_file():
        for line in log.read_text().splitlines():
            match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)$", line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasurementError(f"{log}: {match.group(1)} is not a number") from None
    return figures


def read_run(runs, bench, corner):
    folder = run_folder(runs, bench, corner)
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is missing: run make plots, which simulates {bench} at {corner}")
    table = read_wrdata(folder / TABLES[bench])
    if len(table.scale) < 2 or not all(b > a for a, b in zip(table.scale, table.scale[1:])):
        raise MeasurementError(f"{folder / TABLES[bench]}: the frequencies do not rise over two or more points")
    figures = {**printed_figures(folder / "run.log"), **printed_figures(folder / "post.log")}
    view = core_view(folder / "cells.spice")
    if view is None:
        raise MeasurementError(f"{folder / 'cells.spice'} holds no lnta_core")
    return table, figures, view


def printed(figures, name, where):
    if name not in figures:
        raise MeasurementError(f"{where} printed no {name}")
    return figures[name]


def agree(plotted, printed_value, tolerance, what):
    if abs(plotted - printed_value) > tolerance:
        raise MeasurementError(f"{what}: the sweep gives {plotted:.4g} at 960 MHz, the run printed {printed_value:.4g}")


def noise_figure_db(referred):
    return [10 * math.log10(value**2 / (4 * BOLTZMANN * SOURCE_K * SOURCE_OHM)) for value in referred]


def limit_of(limits, row, key):
    for spec in limits["spec"]:
        if spec["name"] == row:
            if key not in spec:
                raise MeasurementError(f"row {row} has no {key}")
            return spec[key]
    raise MeasurementError(f"the limits have no row {row}")


def collect(runs):
    """Sweeps of every corner, checked against the figures each run printed."""
    sweeps = {}
    views = set()
    for corner in CORNERS:
        ac, ac_figures, ac_view = read_run(runs, "rf_ac", corner)
        noise, noise_figures, noise_view = read_run(runs, "rf_noise", corner)
        views |= {ac_view, noise_view}

        s11 = list(ac["s11_db"])
        gm = [value * 1e3 for value in ac["gm"]]
        nf = noise_figure_db(noise["inoise_spectrum"])
        where = f"rf_ac at {corner}"
        agree(s11[-1], printed(ac_figures, "s11_960_db", where), AGREEMENT_DB, f"S11 at {corner}")
        agree(gm[-1], printed(ac_figures, "gm_ms", where), AGREEMENT_MS, f"Gm at {corner}")
        agree(nf[-1], printed(noise_figures, "nf_rf_db", f"rf_noise at {corner}"), AGREEMENT_DB, f"NF at {corner}")
        if ac.scale[-1] != noise.scale[-1]:
            raise MeasurementError(f"the rf_ac and rf_noise sweeps at {corner} end at different frequencies")

        sweeps[corner] = {
            "ac_mhz": [value / 1e6 for value in ac.scale],
            "noise_mhz": [value / 1e6 for value in noise.scale],
            "s11": s11,
            "gm": gm,
            "nf": nf,
        }
    if len(views) != 1:
        raise MeasurementError(f"the runs simulated different lnta_core views: {sorted(views)}")
    return sweeps, views.pop()


def source_line(view):
    core = "extracted core" if view == "extracted" else "schematic core"
    return f"make plots (signoff sim signoff/rx.toml at each corner), {core}, schematic mixer, TIAs and bias"


def draw_ac(sweeps, view, limits, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    for corner, sweep in sweeps.items():
        left.plot(sweep["ac_mhz"], sweep["s11"], color=COLOURS[corner], label=corner)
        right.plot(sweep["ac_mhz"], sweep["gm"], color=COLOURS[corner], label=corner)
    left.axhline(limit_of(limits, "s11", "max"), color="grey", linestyle="--", label="limit")
    gm_limit = limit_of(limits, "gm", "min")
    right.axhline(gm_limit, color="grey", linestyle="--")
    right.annotate("limit at 960 MHz", (0.02, gm_limit), xycoords=("axes fraction", "data"),
                   xytext=(0, 3), textcoords="offset points", fontsize=7, color="grey")
    left.set_title("Input reflection S11", fontsize=10)
    left.set_ylabel("S11 (dB)")
    right.set_title("Transconductance, (ip - in)/2 per pin volt", fontsize=10)
    right.set_ylabel("Gm (mS)")
    for axes in (left, right):
        axes.set_xlabel("Frequency (MHz)")
        axes.grid(True, alpha=0.3)
    left.legend(fontsize=7, loc="upper right")
    finish(figure, view, path)


def draw_noise(sweeps, view, limits, path):
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for corner, sweep in sweeps.items():
        axes.plot(sweep["noise_mhz"], sweep["nf"], color=COLOURS[corner], label=corner)
    axes.axhline(limit_of(limits, "nf", "max"), color="grey", linestyle="--", label="nf limit on the whole estimate, 960 MHz")
    axes.set_title("Held-on RF path: .noise of i_d with the I switches held on", fontsize=10)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("NF of the held-on RF path, F_rf (dB)", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    finish(figure, view, path)


def finish(figure, view, path):
    figure.text(0.01, 0.01, source_line(view), fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, metadata={"Description": f"generated by make plots; {source_line(view)}"})
    plt.close(figure)


def main(runs, limits_path, doc):
    limits = tomllib.loads(Path(limits_path).read_text())
    sweeps, view = collect(runs)
    draw_ac(sweeps, view, limits, Path(doc) / "rf_ac.png")
    draw_noise(sweeps, view, limits, Path(doc) / "rf_noise.png")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m receiver_measure.plots RUNS LIMITS DOC_FOLDER")
    try:
        main(*sys.argv[1:])
    except (MeasurementError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"plots failed: {error}")
