"""Wiring capacitance of named nets, summed from the capacitors of an extracted netlist."""

import re
import sys
from pathlib import Path

from .waveform import MeasurementError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    value = float(match.group(1))
    return value * SUFFIXES[match.group(2)] if match.group(2) else value


def capacitors(path):
    """(net, net, farads) of every capacitor element in the file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"netlist {path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    found = []
    for line in lines:
        fields = line.split()
        if fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise MeasurementError(f"{path}: capacitor line {line!r} has no value")
        try:
            value = spice_number(fields[3])
        except ValueError as error:
            raise MeasurementError(f"{path}: capacitor line {line!r}: {error}") from None
        found.append((fields[1].lower(), fields[2].lower(), value))
    return found


def net_totals(path, nets):
    """Total capacitance of each net to every other net, in fF."""
    totals = {net.lower(): 0.0 for net in nets}
    seen = set()
    for first, second, value in capacitors(path):
        for net in (first, second):
            if net in totals:
                totals[net] += value * 1e15
                seen.add(net)
    missing = [net for net in totals if net not in seen]
    if missing:
        raise MeasurementError(f"{path}: no capacitor on {', '.join(missing)}")
    return totals


def main(arguments):
    if len(arguments) < 2:
        sys.exit("usage: python3 -m receiver_measure.wiring NETLIST NET... [--difference NET NET]")
    path, nets = arguments[0], arguments[1:]
    difference = None
    if "--difference" in nets:
        position = nets.index("--difference")
        difference = nets[position + 1:position + 3]
        nets = nets[:position]
        if len(difference) != 2:
            sys.exit("--difference takes two nets")
    try:
        totals = net_totals(path, nets + (difference or []))
    except MeasurementError as error:
        sys.exit(f"wiring: {error}")
    for net in nets:
        print(f"{net:<24} {totals[net.lower()]:8.2f} fF")
    if difference:
        first, second = difference
        print(f"{first + ' - ' + second:<24} {totals[first.lower()] - totals[second.lower()]:8.2f} fF")


if __name__ == "__main__":
    main(sys.argv[1:])
