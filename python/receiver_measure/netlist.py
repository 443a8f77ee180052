"""Devices of a simulated SPICE netlist, flattened, with the nets of each device."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .waveform import MeasurementError

KIT_DEVICE = re.compile(r"^sky130_fd_pr__")


@dataclass(frozen=True)
class Device:
    path: str
    kind: str
    model: str
    nets: tuple


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


@dataclass
class Netlist:
    top: list
    subcircuits: dict


def kit_library(path):
    """A model file of the PDK, which holds no cell of the project."""
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root and Path(path).resolve().is_relative_to(Path(pdk_root).resolve()):
        return True
    return "libs.tech" in Path(path).parts


def logical_lines(path, title=False):
    """Lines of one file with continuations joined, comments dropped and case folded."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"netlist {path} is missing")
    lines = []
    for raw in path.read_text().splitlines()[1 if title else 0:]:
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def include_target(argument, folder):
    name = argument.strip().strip("'\"")
    candidates = [Path(name)] if Path(name).is_absolute() else [folder / name, Path.cwd() / name]
    for candidate in candidates:
        if candidate.is_file():
            return candidate
    if kit_library(name):
        return None
    raise MeasurementError(f"included file {name} is missing (looked in {folder} and {Path.cwd()})")


def read_netlist(path, netlist=None, seen=None):
    """Subcircuits and top-level lines of a deck and every project file it includes.

    The deck's first line is its title. The PDK's own libraries are not read,
    so their devices stand as leaves.
    """
    path = Path(path)
    top = netlist is None
    netlist = netlist or Netlist([], {})
    seen = seen if seen is not None else set()
    if path.resolve() in seen:
        return netlist
    seen.add(path.resolve())

    lines = logical_lines(path, title=top)
    current = None
    in_control = False
    for line in lines:
        words = line.split()
        card = words[0]
        if in_control:
            in_control = card != ".endc"
            continue
        if card == ".control":
            in_control = True
        elif card in (".include", ".inc"):
            if len(words) < 2:
                raise MeasurementError(f"{path}: {line!r} names no file")
            target = include_target(line.split(None, 1)[1], path.parent)
            if target is not None and not kit_library(target):
                read_netlist(target, netlist, seen)
        elif card == ".lib":
            if len(words) < 3 or not kit_library(words[1].strip("'\"")):
                raise MeasurementError(f"{path}: {line!r} is not a library of the PDK")
        elif card == ".subckt":
            if current is not None:
                raise MeasurementError(f"{path}: .subckt {words[1]} opens inside {current.name}")
            current = Subcircuit(words[1], terminals(words[2:]), [])
            if current.name in netlist.subcircuits:
                raise MeasurementError(f"{path}: subcircuit {current.name} is defined twice")
        elif card == ".ends":
            if current is None:
                raise MeasurementError(f"{path}: .ends with no .subckt open")
            netlist.subcircuits[current.name] = current
            current = None
        elif card == ".end":
            break
        elif card.startswith("."):
            continue
        elif current is not None:
            current.lines.append(line)
        else:
            netlist.top.append(line)
    if current is not None:
        raise MeasurementError(f"{path}: subcircuit {current.name} has no .ends")
    return netlist


def terminals(words):
    """Node names and model of an instance line, up to its first parameter."""
    names = []
    for word in words:
        if word == "params:" or "=" in word:
            break
        names.append(word)
    else:
        return names
    # a parameter written as "w = 5" leaves its name behind
    if word.startswith("=") and names:
        names.pop()
    return names


def parse_instance(line):
    words = line.split()
    name = words[0]
    fields = terminals(words[1:])
    letter = name[0]
    if letter == "x":
        if len(fields) < 2:
            raise MeasurementError(f"instance line {line!r} has no subcircuit")
        return name, letter, fields[-1], fields[:-1]
    if letter == "m":
        if len(fields) < 5:
            raise MeasurementError(f"MOSFET line {line!r} has too few nodes")
        return name, letter, fields[4], fields[:4]
    if letter in "rc":
        if len(fields) < 2:
            raise MeasurementError(f"line {line!r} has too few nodes")
        return name, letter, "", fields[:2]
    return name, letter, "", fields


def kit_kind(model):
    for key, kind in (("fet", "mos"), ("res", "resistor"), ("cap", "capacitor")):
        if key in model:
            return kind
    return "other"


def flatten(netlist, lines, stop=(), path="", nets=None):
    """Leaf devices below lines, named as ngspice names them (xrx.xcore.xam1.xm1).

    nets maps the local node names to the names in the outermost scope;
    a node of its own inside an instance is named by its path (x1.n).
    Instances of a subcircuit in stop are returned as they are, not expanded.
    """
    nets = nets or {}
    devices = []
    for line in lines:
        name, letter, model, nodes = parse_instance(line)
        outer = tuple(nets.get(node, path + node) for node in nodes)
        full = path + name
        if letter == "x" and model in netlist.subcircuits and model not in stop:
            cell = netlist.subcircuits[model]
            if len(cell.ports) != len(outer):
                raise MeasurementError(f"{full} gives {len(outer)} nodes to {model}, which has {len(cell.ports)} ports")
            inner = dict(zip(cell.ports, outer))
            inner["0"] = "0"
            devices += flatten(netlist, cell.lines, stop, full + ".", inner)
        elif letter == "x" and model in stop:
            devices.append(Device(full, "instance", model, outer))
        elif letter == "x":
            if not KIT_DEVICE.match(model):
                raise MeasurementError(f"{full} instantiates {model}, which no netlist defines")
            devices.append(Device(full, kit_kind(model), model, outer))
        elif letter == "m":
            devices.append(Device(full, "mos", model, outer))
        elif letter == "r":
            devices.append(Device(full, "resistor", model, outer))
        elif letter == "c":
            devices.append(Device(full, "capacitor", model, outer))
        else:
            devices.append(Device(full, letter, model, outer))
    return devices


def subcircuit_devices(netlist, cell):
    """Leaf devices of one subcircuit, on its own port names."""
    if cell not in netlist.subcircuits:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    ports = netlist.subcircuits[cell].ports
    return flatten(netlist, netlist.subcircuits[cell].lines, nets={**{port: port for port in ports}, "0": "0"})
