"""Where lnta_rx's IM3 comes from: the mixer and TIAs at the judged two tones, driven at RF or at baseband, one part linear at a time.

Every figure is an IM3 product over the tones that make it, P / (S1^2 conj(S2)),
on the wanted sideband (V_I - j V_Q)/2, which reads as one channel's
differential output, in 1/V^2.
"""

import cmath
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import linearity, tones
from .waveform import MeasurementError, read_wrdata

TABLE = "im3_split.txt"
RECEIVER_TABLE = linearity.TWO_TONE_TABLE
LEVEL_DBM = -30
NORTON_HZ = {"low": 961e6, "high": 961.2e6}
BASEBAND_HZ = {"low": linearity.LOW_TONE_HZ, "high": linearity.HIGH_TONE_HZ}
INPUTS = ("ip", "in", "qp", "qn")
WHATIF = Path("build/im3_split/whatif.spice")
CONFIG = "benches/diagnosis/im3_split.toml"

# the ideal switches' transition, in volts of LO, about 1 ps of a 50 ps edge
SWITCH_EDGE_V = 0.02

# A device that a what-if replaces keeps this share of its multiplier, because
# at m=0 the kit's body-resistor nodes have no conductance and the .op fails.
REMOVED_SHARE = 1e-6

# output-stage devices of tia_ota, each with the group whose operating point it takes
OUTPUT_STAGE = {"XM6P": "m6", "XM6N": "m6", "XM7P": "m7", "XM7N": "m7",
                "XM8P": "m8", "XM8N": "m8", "XM9P": "m9", "XM9N": "m9"}
OPERATING_POINT = ("id", "gm", "gds", "vgs", "vds", "cgs", "cgd", "cdb")
LINEARISED = ["switch_ohm", "switch_cd", "switch_cs", "vcm_v", "output_cm_v"] + [
    f"{group}_{name}" for group in ("m6", "m7", "m8", "m9") for name in OPERATING_POINT]

# (name, drive, linear_switches, linear_output, cm_hold, what it is)
CASES = (
    ("rf_transistors", 1, 0, 0, 0, "Norton currents at RF, transistors"),
    ("bb_transistors", 2, 0, 0, 0, "the same currents at baseband, transistors"),
    ("rf_linear_switches", 1, 1, 0, 0, "RF, linear switches (ideal-element what-if)"),
    ("bb_linear_switches", 2, 1, 0, 0, "baseband, linear switches (ideal-element what-if)"),
    ("rf_linear_output", 1, 0, 1, 0, "RF, linear output stages (ideal-element what-if)"),
    ("bb_linear_output", 2, 0, 1, 0, "baseband, linear output stages (ideal-element what-if)"),
    ("rf_cm_held", 1, 0, 0, 2, "RF, output common mode held (ideal-element what-if)"),
    ("bb_cm_held", 2, 0, 0, 2, "baseband, output common mode held (ideal-element what-if)"),
    ("rf_all_linear", 1, 1, 1, 2, "RF, switches and output stages linear, output common mode held (ideal-element what-if)"),
    ("bb_all_linear", 2, 1, 1, 2, "baseband, switches and output stages linear, output common mode held (ideal-element what-if)"),
    ("rf_vcm_held", 1, 0, 0, 1, "RF, vcm from an ideal source (ideal-element what-if)"),
    ("bb_vcm_held", 2, 0, 0, 1, "baseband, vcm from an ideal source (ideal-element what-if)"),
)
RECEIVER = ("receiver", "whole receiver, extracted core (twotone.sp)")


# arithmetic

def normalised_im3(products):
    """Each IM3 product over the tones that make it: lower P / (S_low^2 conj S_high), upper P / (S_high^2 conj S_low)."""
    low, high = products["low"], products["high"]
    if not (abs(low) > 0 and abs(high) > 0):
        raise MeasurementError("a tone is missing, so the IM3 can't be normalised")
    return {"lower": complex(products["im3_low"] / (low**2 * np.conj(high))),
            "upper": complex(products["im3_high"] / (high**2 * np.conj(low)))}


def relative_db(value, reference):
    if not (abs(value) > 0 and abs(reference) > 0):
        raise MeasurementError("an IM3 figure is zero, so it has no level in dB")
    return 20.0 * math.log10(abs(value) / abs(reference))


def wanted_products(table, start, stop):
    """Tones and IM3 products of (V_I - j V_Q)/2 over one window."""
    below, above = tones.intermod_frequencies(linearity.LOW_TONE_HZ, linearity.HIGH_TONE_HZ)
    return {name: linearity.wanted(table, frequency, start, stop) / 2 for name, frequency in (
        ("low", linearity.LOW_TONE_HZ), ("high", linearity.HIGH_TONE_HZ), ("im3_low", below), ("im3_high", above))}


def measure(table):
    """Normalised IM3 of one run over its last 5 us, and how far the window 0.5 us earlier moves it."""
    window, earlier = linearity.measurement_windows(table, linearity.TWO_TONE_WINDOW_S)
    products = wanted_products(table, *window)
    moved = wanted_products(table, *earlier)
    steadiness = {name: abs(linearity.db20(abs(products[name])) - linearity.db20(abs(moved[name]))) for name in products}
    return {
        "im3": normalised_im3(products),
        "products": products,
        "steady_fundamental_db": max(steadiness["low"], steadiness["high"]),
        "steady_im3_db": max(steadiness["im3_low"], steadiness["im3_high"]),
    }


def steadiness_problems(result):
    problems = []
    if result["steady_fundamental_db"] > linearity.STEADY_FUNDAMENTAL_DB:
        problems.append(f"a fundamental moved by {result['steady_fundamental_db']:.3f} dB between two windows")
    if result["steady_im3_db"] > linearity.STEADY_IM3_DB:
        problems.append(f"an IM3 product moved by {result['steady_im3_db']:.3f} dB between two windows")
    return problems


def sine_parameters(value):
    """Amplitude and phase in degrees of sin(w t + phase) for the phasor of a cosine, A exp(j p)."""
    return abs(value), math.degrees(cmath.phase(value)) + 90.0


# bench post

def print_result(result):
    products = result["products"]
    for side in ("low", "high"):
        linearity.report(f"fundamental_{side}_v", abs(products[side]))
        linearity.report(f"im3_{side}_dbc", linearity.db20(abs(products[f"im3_{side}"]) / abs(products[side])))
    for side, value in result["im3"].items():
        linearity.report(f"im3_{side}_real", value.real)
        linearity.report(f"im3_{side}_imag", value.imag)
    linearity.report("steady_fundamental_db", result["steady_fundamental_db"])
    linearity.report("steady_im3_db", result["steady_im3_db"])


def post(folder):
    """The figures of one run. A run that moves more than twotone's limits is printed too, and marked in the summary."""
    result = measure(read_wrdata(Path(folder) / TABLE))
    print_result(result)
    for problem in steadiness_problems(result):
        print(f"not steady: {problem}")


# linear equivalents

def printed_figures(log_text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log_text)}


def at_frequency(table, name, frequency):
    frequencies = np.asarray(table.scale, dtype=float).real
    index = int(np.argmin(np.abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > 1.0:
        raise MeasurementError(f"the .ac table holds no point at {frequency:.6g} Hz")
    return complex(table[name][index])


def linear_parameters(folder):
    """The .params of im3_split.sp's linear equivalents, from one run of im3_linearise.sp."""
    folder = Path(folder)
    printed = printed_figures((folder / "run.log").read_text())
    missing = [name for name in LINEARISED if name not in printed]
    if missing:
        raise MeasurementError(f"{folder / 'run.log'} prints no {', '.join(missing)}")
    values = {name: printed[name] for name in LINEARISED}

    norton = read_wrdata(folder / "norton.txt")
    for side, node in (("p", "i(vshort_p)"), ("n", "i(vshort_n)")):
        for tone, frequency in NORTON_HZ.items():
            amplitude, degrees = sine_parameters(at_frequency(norton, node, frequency))
            values[f"norton_{side}_{tone}_amp"] = amplitude
            values[f"norton_{side}_{tone}_deg"] = degrees

    # the ammeters read the current out of the core, so Y = -I/V with 1 V on the driven side
    omega = 2 * math.pi * NORTON_HZ["low"]
    for driven, table_name in (("p", "admittance_p.txt"), ("n", "admittance_n.txt")):
        table = read_wrdata(folder / table_name)
        for into, node in (("p", "i(vshort_p)"), ("n", "i(vshort_n)")):
            admittance = -at_frequency(table, node, NORTON_HZ["low"])
            values[f"y_{into}{driven}_g"] = admittance.real
            values[f"y_{into}{driven}_c"] = admittance.imag / omega
    for side in ("pp", "nn"):
        if values[f"y_{side}_g"] <= 0 or values[f"y_{side}_c"] <= 0:
            raise MeasurementError(f"the core's output admittance y_{side} is not a conductance and a capacitance")
    return values


def baseband_parameters(table=None):
    """Amplitudes and phases of the baseband currents into the four TIA inputs, from an RF run; zero without one."""
    values = {}
    window = linearity.measurement_windows(table, linearity.TWO_TONE_WINDOW_S)[0] if table is not None else None
    for node in INPUTS:
        for tone, frequency in BASEBAND_HZ.items():
            if table is None:
                amplitude, degrees = 0.0, 0.0
            else:
                amplitude, degrees = sine_parameters(tones.phasor(table.scale, table[f"i(vbb_{node})"], frequency, *window))
            values[f"bb_{node}_{tone}_amp"] = amplitude
            values[f"bb_{node}_{tone}_deg"] = degrees
    return values


# what-if copies of the cells

def subcircuit(text, name):
    """The lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends\b[^\n]*", joined)
    if match is None:
        raise MeasurementError(f"no .subckt {name} to copy")
    return match[0].splitlines()


def multiplied(line, factor):
    """A device line with its instance multiplier m scaled by a parameter expression."""
    line, found = re.subn(r"(?<=\s)m=(\S+)", lambda match: f"m={{{match[1]}*({factor})}}", line)
    if found != 1:
        raise MeasurementError(f"device line without one m=: {line[:60]}")
    return line


def device_nodes(line):
    words = line.split()
    return words[0], words[1:5], words[5]


def linear_fet(line, group):
    """A tia_ota output device as its linear macromodel about the operating point, weighted by linear_output."""
    name, (drain, gate, source, bulk), model = device_nodes(line)
    weight = "linear_output"
    if "pfet" in model:
        # ngspice prints a pfet's operating point as source-referred magnitudes
        current = (f"B{name}_lin {source} {drain} i={{{weight}*{group}_id}} "
                   f"+ {{{weight}*{group}_gm}}*(v({source},{gate}) - {{{group}_vgs}}) "
                   f"+ {{{weight}*{group}_gds}}*(v({source},{drain}) - {{{group}_vds}})")
    else:
        current = (f"B{name}_lin {drain} {source} i={{{weight}*{group}_id}} "
                   f"+ {{{weight}*{group}_gm}}*(v({gate},{source}) - {{{group}_vgs}}) "
                   f"+ {{{weight}*{group}_gds}}*(v({drain},{source}) - {{{group}_vds}})")
    return [
        multiplied(line, f"1 - (1 - removed_share)*{weight}"),
        current,
        f"C{name}_gs {gate} {source} {{{weight}*(-{group}_cgs)}}",
        f"C{name}_gd {gate} {drain} {{{weight}*(-{group}_cgd)}}",
        f"C{name}_db {drain} {bulk} {{{weight}*{group}_cdb}}",
    ]


def linear_switch(line):
    """A mixer_quad switch as a linear on-resistance behind an ideal switch, weighted by linear_switches."""
    name, (drain, gate, source, bulk), _ = device_nodes(line)
    weight = "linear_switches"
    return [
        multiplied(line, f"1 - (1 - removed_share)*{weight}"),
        (f"B{name}_lin {drain} {source} i={{{weight}/switch_ohm}}*v({drain},{source})"
         f"*0.5*(1 + tanh((v({gate},{bulk}) - {{switch_threshold}})/{{switch_edge}}))"),
        f"C{name}_d {drain} {bulk} {{{weight}*switch_cd}}",
        f"C{name}_s {source} {bulk} {{{weight}*switch_cs}}",
    ]


def renamed(lines, old, new):
    header = lines[0].split()
    if header[:2] != [".subckt", old]:
        raise MeasurementError(f"expected .subckt {old}, found {lines[0][:60]}")
    return [" ".join([".subckt", new] + header[2:])] + lines[1:-1] + [f".ends {new}"]


def whatif_cells(tia_ota_netlist, mixer_netlist, tia_spice):
    """mixer_quad_whatif, tia_ota_whatif and tia_whatif: copies of the cells whose parts im3_split.sp makes linear."""
    mixer = renamed(subcircuit(mixer_netlist, "mixer_quad"), "mixer_quad", "mixer_quad_whatif")
    switches = [line for line in mixer if line.upper().startswith("XM")]
    if len(switches) != 8:
        raise MeasurementError(f"mixer_quad has {len(switches)} switches, not 8")
    mixer = [replaced for line in mixer for replaced in (linear_switch(line) if line in switches else [line])]

    ota = renamed(subcircuit(tia_ota_netlist, "tia_ota"), "tia_ota", "tia_ota_whatif")
    found = [line.split()[0] for line in ota if line.split() and line.split()[0] in OUTPUT_STAGE]
    if sorted(found) != sorted(OUTPUT_STAGE):
        raise MeasurementError(f"tia_ota's output stage is {sorted(found)}, not {sorted(OUTPUT_STAGE)}")
    ota = [replaced for line in ota for replaced in (
        linear_fet(line, OUTPUT_STAGE[line.split()[0]]) if line.split() and line.split()[0] in OUTPUT_STAGE else [line])]

    tia = renamed(subcircuit(tia_spice, "tia"), "tia", "tia_whatif")
    tia = [re.sub(r"\btia_ota$", "tia_ota_whatif", line) if line.lower().startswith("xota") else line for line in tia]
    if not any(line.endswith("tia_ota_whatif") for line in tia):
        raise MeasurementError("tia's OTA instance was not found")
    return "\n".join(mixer + [""] + ota + [""] + tia) + "\n"


def parameter_lines(values):
    return "".join(f".param {name}={value:.10g}\n" for name, value in values.items())


def write_whatif(path, cells, values):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* im3_split's linear equivalents and cell copies, made by receiver_measure.im3_split\n"
                    + parameter_lines({"switch_edge": SWITCH_EDGE_V, "removed_share": REMOVED_SHARE, **values}) + "\n" + cells)


# the record

def signoff_sim(config, bench, corner, out, at):
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    out.parent.mkdir(parents=True, exist_ok=True)
    log = open(f"{out}.log", "w")
    return subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT), log


def run_folder(out, bench):
    folders = sorted((out / "spec" / bench).glob("*/"))
    if len(folders) != 1:
        raise MeasurementError(f"{out / 'spec' / bench} holds {len(folders)} runs, not one")
    return folders[0]


def wait_all(started):
    for process, log in started:
        process.wait()
        log.close()


def run_cases(corner, output, jobs=2):
    """Every case at one corner, at most jobs simulations at a time, into output/CORNER."""
    base = Path(output) / corner
    if base.exists():
        shutil.rmtree(base)

    linearise = base / "linearise"
    wait_all([signoff_sim(CONFIG, "im3_linearise", corner, linearise, {})])
    values = linear_parameters(run_folder(linearise, "im3_linearise"))
    cells = whatif_cells(Path("build/xschem/tia_ota.spice").read_text(), Path("build/xschem/mixer_quad.spice").read_text(),
                         Path("spice/tia.spice").read_text())
    write_whatif(WHATIF, cells, values | baseband_parameters())

    # the RF run's baseband currents drive every baseband case
    first = [signoff_sim("signoff/rx.toml", "twotone", corner, base / RECEIVER[0], {"level": LEVEL_DBM})]
    name, drive, switches, output_stage, hold, _ = CASES[0]
    first.append(signoff_sim(CONFIG, "im3_split", corner, base / name,
                             {"drive": drive, "linear_switches": switches, "linear_output": output_stage, "cm_hold": hold}))
    first[1][0].wait()
    rf_table = read_wrdata(run_folder(base / name, "im3_split") / TABLE)
    write_whatif(WHATIF, cells, values | baseband_parameters(rf_table))
    shutil.copy(WHATIF, base / "whatif.spice")

    running = [first[0]]
    for name, drive, switches, output_stage, hold, _ in CASES[1:]:
        while sum(process.poll() is None for process, _ in running) >= jobs:
            time.sleep(5)
        running.append(signoff_sim(CONFIG, "im3_split", corner, base / name,
                                   {"drive": drive, "linear_switches": switches, "linear_output": output_stage, "cm_hold": hold}))
    wait_all(running)
    first[1][1].close()


def gather(base):
    """Results of every case found under one corner's folder, the receiver first."""
    results = []
    receiver = base / RECEIVER[0]
    entries = [(RECEIVER[0], RECEIVER[1], receiver, "twotone", RECEIVER_TABLE)]
    entries += [(name, described, base / name, "im3_split", TABLE) for name, *_, described in CASES]
    for name, described, out, bench, table in entries:
        try:
            result = measure(read_wrdata(run_folder(out, bench) / table))
        except MeasurementError as error:
            print(f"{name}: not measured ({error})")
            continue
        results.append((name, described, result))
    return results


def split_rows(results):
    """Each case's lower and upper figure with its level in dB against the first case, the receiver."""
    reference = results[0][2]["im3"]
    return [(name, result["im3"]["lower"], relative_db(result["im3"]["lower"], reference["lower"]),
             result["im3"]["upper"], relative_db(result["im3"]["upper"], reference["upper"]))
            for name, _, result in results]


# (name, case, case taken from it, what the difference is)
PARTS = (
    ("rf_only", "rf_transistors", "bb_transistors", "what only RF drive shows"),
    ("rf_switches", "rf_transistors", "rf_linear_switches", "RF, the switches' part"),
    ("rf_output", "rf_transistors", "rf_linear_output", "RF, the output stages' part"),
    ("rf_cm", "rf_transistors", "rf_cm_held", "RF, the common-mode shift's part"),
    ("rf_vcm", "rf_transistors", "rf_vcm_held", "RF, vcm's part"),
    ("bb_switches", "bb_transistors", "bb_linear_switches", "baseband, the switches' part"),
    ("bb_output", "bb_transistors", "bb_linear_output", "baseband, the output stages' part"),
    ("bb_cm", "bb_transistors", "bb_cm_held", "baseband, the common-mode shift's part"),
    ("bb_vcm", "bb_transistors", "bb_vcm_held", "baseband, vcm's part"),
)


def part_rows(results):
    """Differences between cases, as complex figures with their level against the receiver's."""
    figures = {name: result["im3"] for name, _, result in results}
    reference = results[0][2]["im3"]
    rows = []
    for name, whole, less, described in PARTS:
        if whole in figures and less in figures:
            lower = figures[whole]["lower"] - figures[less]["lower"]
            upper = figures[whole]["upper"] - figures[less]["upper"]
            rows.append((name, lower, relative_db(lower, reference["lower"]),
                         upper, relative_db(upper, reference["upper"]), described))
    return rows


def summary(base):
    results = gather(Path(base))
    if not results or results[0][0] != RECEIVER[0]:
        raise MeasurementError(f"{base} holds no measured receiver run to refer the cases to")
    lines = ["case                  lower, 1/V^2          dB      upper, 1/V^2          dB      moved dB",
             "--------------------  --------------------  ------  --------------------  ------  --------"]
    for (name, lower, lower_db, upper, upper_db), (_, _, result) in zip(split_rows(results), results):
        flag = " not steady" if steadiness_problems(result) else ""
        lines.append(f"{name:20s}  {lower.real:+.4f} {lower.imag:+.4f}j  {lower_db:+6.2f}  "
                     f"{upper.real:+.4f} {upper.imag:+.4f}j  {upper_db:+6.2f}  {result['steady_im3_db']:8.3f}{flag}")
    for name, lower, lower_db, upper, upper_db, _ in part_rows(results):
        lines.append(f"{name:20s}  {lower.real:+.4f} {lower.imag:+.4f}j  {lower_db:+6.2f}  "
                     f"{upper.real:+.4f} {upper.imag:+.4f}j  {upper_db:+6.2f}")
    lines.append("")
    lines += [f"{name}: {described}" for name, described, _ in results]
    lines += [f"{name}: {described}, {whole} less {less}" for name, whole, less, described in PARTS]
    text = "\n".join(lines) + "\n"
    (Path(base) / "table.txt").write_text(text)
    print(text, end="")


def main(argv):
    if len(argv) < 2 or argv[0] not in ("run", "table"):
        sys.exit("usage: python3 -m receiver_measure.im3_split {run|table} OUTPUT CORNER ...")
    output, corners = Path(argv[1]), argv[2:]
    try:
        for corner in corners:
            if argv[0] == "run":
                run_cases(corner, output)
            print(f"== {corner}")
            summary(output / corner)
    except MeasurementError as error:
        sys.exit(f"measurement failed: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
