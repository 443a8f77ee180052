"""The gain-step logic's testbench and reset test in Icarus, on the LNTA model's Gm for each enable pattern."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .model_bench import SIMULATOR_FAULT
from .waveform import MeasurementError

DECK = Path("benches/gain_logic.sp")
RTL = Path("rtl/gain_control.sv")
TESTBENCHES = {"bench": Path("tb/gain_control_tb.sv"), "reset": Path("tb/gain_control_reset_tb.sv")}

# {seg_en_1, seg_en_0}
PATTERNS = ("00", "01", "10", "11")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_value(text, name):
    """The one value printed as 'name = value'; a missing, repeated or garbled line fails."""
    lines = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", text)
    if not lines:
        raise MeasurementError(f"no line '{name} = ...' was printed")
    if len(lines) > 1:
        raise MeasurementError(f"'{name}' was printed {len(lines)} times")
    if not re.fullmatch(NUMBER, lines[0]):
        raise MeasurementError(f"{name} = {lines[0]!r} is not a number")
    return float(lines[0])


def count(text, name):
    """A count printed by a testbench: a whole number, at least 0."""
    value = printed_value(text, name)
    if value < 0 or value != int(value):
        raise MeasurementError(f"{name} = {value:g} is not a count")
    return int(value)


def gm_table(text):
    """Gm in mS of each enable pattern, from the model deck's log."""
    table = {pattern: printed_value(text, f"gm_{pattern}_ms") for pattern in PATTERNS}
    for pattern, gm in table.items():
        if not (math.isfinite(gm) and gm > 0):
            raise MeasurementError(f"gm_{pattern}_ms = {gm:g} is no transconductance")
    return table


def table_text(table):
    """The table that the testbench reads: seg_en_1 seg_en_0 gm_ms, a line a pattern."""
    return "".join(f"{pattern[0]} {pattern[1]} {table[pattern]:.9g}\n" for pattern in PATTERNS)


def run(command, folder, log_name):
    """Run one tool in the run folder with its output in log_name; a non-zero exit fails."""
    log = folder / log_name
    with log.open("w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {done.returncode}; see {log}")
    return text


def model_gm(folder, header):
    deck = DECK.read_text().replace(".include header.spice", f'.include "{header}"')
    (folder / "gain_logic.sp").write_text(deck)
    text = run(["ngspice", "-b", "gain_logic.sp"], folder, "gain_logic_model.log")
    fault = SIMULATOR_FAULT.search(text)
    if fault:
        raise MeasurementError(f"the model deck failed ({fault.group(0).strip()}); see {folder / 'gain_logic_model.log'}")
    return gm_table(text)


def testbench(folder, name, *arguments):
    sources = [str(RTL.resolve()), str(TESTBENCHES[name].resolve())]
    run(["iverilog", "-g2012", "-Wall", "-o", f"{name}.vvp", *sources], folder, f"{name}_compile.log")
    return run(["vvp", "-n", f"{name}.vvp", *arguments], folder, f"{name}.log")


def figures(folder, header):
    table = model_gm(folder, header)
    (folder / "gm_table.txt").write_text(table_text(table))

    bench = testbench(folder, "bench", "+gm_table=gm_table.txt")
    checks = count(bench, "checks")
    if checks == 0:
        raise MeasurementError("the testbench made no check")

    reset = testbench(folder, "reset")
    samples = count(reset, "reset_samples")
    if samples == 0:
        raise MeasurementError("the reset test took no sample")

    return {
        "failures": count(bench, "failures"),
        "checks": checks,
        "unknown_outputs": count(reset, "unknown_outputs"),
        "reset_samples": samples,
        **{f"gm_{pattern}_ms": gm for pattern, gm in table.items()},
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    except KeyError as missing:
        sys.exit(f"gain_logic: {missing} is not set; run it through signoff")
    try:
        values = figures(folder, header)
    except MeasurementError as error:
        sys.exit(f"gain_logic failed: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
