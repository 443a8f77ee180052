"""The gm/T sensor's error budget at tt: its reading over the mismatch samples of one run, each part alone.

Each part is a what-if on copies of the sample folders of a signoff sim run of
the gm_sense bench at tt. Every mismatch coefficient of the kit is set to zero
after the header, and the part's own coefficients are set back inside the
subcircuit that holds it, so that only its devices draw. The seeds stay those
of the run. A last what-if moves the bias reference by 10% either way.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import gm_sense
from .noise_table import read_printed
from .waveform import MeasurementError

FET = {
    "nfet_01v8": 3.356e-03,
    "nfet_01v8_lvt": 5.456e-03,
    "pfet_01v8": 5.856e-03,
    "pfet_01v8_lvt": 1.089e-02,
}
OTHER = {
    "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf": 5.537e-02,
    "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is": 1.662e-02,
    "sw_mm_sky130_fd_pr__res_high_po": 2.060e-02,
    "sw_mm_sky130_fd_pr__res_generic_po_head": 6.300e-02,
}


def fet(model):
    return f"sw_mm_vth0_sky130_fd_pr__{model}"


ZERO = {**{fet(model): 0 for model in FET}, **{name: 0 for name in OTHER}}

# part: (subcircuit, coefficients drawn there)
PARTS = {
    "replica arrays": ("gm_sense_unit", {fet(model): value for model, value in FET.items()}),
    "PTAT pnp": ("gm_sense", {name: OTHER[name] for name in OTHER if "pnp" in name}),
    "OTA input pair (nfet_01v8_lvt)": ("gm_sense", {fet("nfet_01v8_lvt"): FET["nfet_01v8_lvt"]}),
    "PTAT sources, OTA loads, comparator pair (pfet_01v8_lvt)": ("gm_sense", {fet("pfet_01v8_lvt"): FET["pfet_01v8_lvt"]}),
    "nfet mirrors and comparator load (nfet_01v8)": ("gm_sense", {fet("nfet_01v8"): FET["nfet_01v8"]}),
    "pfet mirror and bias (pfet_01v8)": ("gm_sense", {fet("pfet_01v8"): FET["pfet_01v8"]}),
    "step dividers and Rp (res_high_po)": ("gm_sense", {name: OTHER[name] for name in OTHER if "res" in name}),
}
BIAS_STEPS = (0.9, 1.1)


def parameter_line(values):
    return ".param " + " ".join(f"{name}={value:g}" for name, value in values.items())


def what_if(source, target, part=None, bias=None):
    """A copy of one run folder with the part's mismatch alone, or with the bias reference scaled."""
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target)
    deck = (target / "run.sp").read_text()
    if part is not None:
        subcircuit, values = PARTS[part]
        deck = deck.replace(".include cells.spice", parameter_line(ZERO) + "\n.include cells.spice", 1)
        cells = (target / "cells.spice").read_text()
        local = {"gm_sense_unit": ZERO, "gm_sense": {}}
        local[subcircuit] = {**local[subcircuit], **values}
        for name, own in local.items():
            if own:
                cells, found = re.subn(rf"(?m)^(\.subckt {name} .*)$", lambda match: match[1] + "\n" + parameter_line(own), cells)
                if found != 1:
                    raise MeasurementError(f"{target / 'cells.spice'} has {found} subcircuits {name}")
        (target / "cells.spice").write_text(cells)
    if bias is not None:
        deck, found = re.subn(r"(?m)^(iref vdd_bias ibias )20u$", lambda match: f"{match[1]}{20 * bias:g}u", deck)
        if found != 1:
            raise MeasurementError(f"{target / 'run.sp'} has no 20 uA reference to move")
    (target / "run.sp").write_text(deck)


def simulate(folder, spice_init, root, temp_c):
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(spice_init)})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice failed in {folder}")
    values = gm_sense.figures(folder, temp_c)
    return values["reading_us_per_k"]


def three_sigma_pct(readings):
    readings = np.asarray(readings)
    return 300.0 * float(np.std(readings, ddof=1) / np.mean(readings))


def budget(run, output, jobs=2):
    """Rows of (what, percent of the reading) from the tt samples of RUN (a signoff sim --out folder)."""
    bench = Path(run) / "spec" / "gm_sense"
    samples = sorted(bench.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) < 10:
        raise MeasurementError(f"{bench} holds {len(samples)} tt samples, fewer than 10")
    spice_init = (Path(run) / "spice").resolve()
    root = Path.cwd()
    output = Path(output)

    jobs_list = [(part, sample, output / re.sub(r"\W+", "_", part).strip("_") / sample.name)
                 for part in PARTS for sample in samples]
    for part, sample, target in jobs_list:
        what_if(sample, target, part=part)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        readings = list(pool.map(lambda job: simulate(job[2], spice_init, root, 27.0), jobs_list))
    rows = []
    for part in PARTS:
        own = [reading for (name, _, _), reading in zip(jobs_list, readings) if name == part]
        rows.append((f"{part}, 3 sigma", three_sigma_pct(own)))
    parts_rss = math.sqrt(sum(value ** 2 for _, value in rows))
    together = [read_printed(sample / "post.log")["reading_us_per_k"] for sample in samples]
    rows.append(("the parts' root sum of squares, 3 sigma", parts_rss))
    rows.append((f"all parts at once (the run's {len(samples)} samples), 3 sigma", three_sigma_pct(together)))

    nominal = bench / "tt"
    base = read_printed(nominal / "post.log")["reading_us_per_k"]
    for step in BIAS_STEPS:
        target = output / f"bias_{step:g}"
        what_if(nominal, target, bias=step)
        moved = simulate(target, spice_init, root, 27.0)
        rows.append((f"bias reference at {step:g} x 20 uA, shift of the nominal reading", 100.0 * (moved / base - 1.0)))
    return rows


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m receiver_measure.gm_sense_budget RUN OUTPUT")
    try:
        rows = budget(sys.argv[1], sys.argv[2])
    except MeasurementError as error:
        sys.exit(f"gm_sense_budget failed: {error}")
    lines = ["| Part | Reading at tt, % |", "|---|---|"]
    lines += [f"| {part} | {value:.2f} |" for part, value in rows]
    Path(sys.argv[2], "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
