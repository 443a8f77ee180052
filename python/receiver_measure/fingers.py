"""Merge the parallel fingers of an extracted core back into devices of the schematic's geometry.

Magic writes every finger as a device of its own, so the drawn core has 616
MOSFETs where the schematic has 146, and a transient runs several times
slower. Fingers with the same nets, model, length and finger width are merged
here into devices of the schematic's width and finger count, with m and mult
set to the number of such devices. Every capacitor and resistor is kept as it
was extracted.
"""

import re
import sys
from pathlib import Path

from .waveform import MeasurementError

MOS = re.compile(r"fet_")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def logical_lines(text):
    """SPICE lines with their '+' continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise MeasurementError(f"{word!r} is not a name=value parameter")
        values[name.lower()] = value.strip("'")
    return values


# SPICE scale suffixes, which Magic writes on large areas and perimeters (5.33688k)
SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SCALED = re.compile(rf"^({NUMBER})(meg|[tgkmunpf])?$", re.I)


def number(values, name, line):
    match = SCALED.match(values.get(name, ""))
    if not match:
        raise MeasurementError(f"no number for {name} in {line!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def subcircuit(text, name):
    """The .subckt line and the body lines of one subcircuit."""
    lines = logical_lines(text)
    for position, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = []
            for inner in lines[position + 1 :]:
                if inner.split()[0].lower() == ".ends":
                    return line, body
                body.append(inner)
            raise MeasurementError(f"subcircuit {name} has no .ends")
    raise MeasurementError(f"no subcircuit {name}")


def schematic_geometry(text, cell):
    """(width, fingers) of each MOS model and finger width in the schematic, from the cell's netlist.

    One model may come in several sizes (a unit's nfet and a footer), told apart
    by their finger widths, which the layout keeps.
    """
    geometry = {}
    for line in logical_lines(text):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        models = [word for word in words[1:] if "=" not in word]
        if len(models) < 5 or not MOS.search(models[4]):
            continue
        values = parameters([word for word in words[1:] if "=" in word])
        width, fingers = number(values, "w", line), int(number(values, "nf", line))
        key = (models[4], round(width / fingers, 6))
        known = geometry.setdefault(key, (width, fingers))
        if known != (width, fingers):
            raise MeasurementError(f"{models[4]} has two geometries of one finger width in the schematic, {known} and {(width, fingers)}")
    if not geometry:
        raise MeasurementError(f"no MOS device in the schematic of {cell}")
    return geometry


def merge(extracted_text, schematic_text, cell):
    head, body = subcircuit(extracted_text, cell)
    geometry = schematic_geometry(schematic_text, cell)

    groups = {}
    kept = []
    for line in body:
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        if not (words[0].lower().startswith("x") and len(nets) == 5 and MOS.search(nets[4])):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = nets
        values = parameters([word for word in words[1:] if "=" in word])
        length, width = number(values, "l", line), number(values, "w", line)
        key = (model, gate, bulk, tuple(sorted({drain, source})), round(length, 6), round(width, 6))
        group = groups.setdefault(key, {"count": 0, "area": {}, "perimeter": {}})
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + number(values, area, line)
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(values, perimeter, line)

    merged = []
    for index, (key, group) in enumerate(sorted(groups.items())):
        model, gate, bulk, pair, length, finger_width = key
        sizes = {size: value for (name, size), value in geometry.items() if name == model}
        if not sizes:
            raise MeasurementError(f"{model} is in the layout but not in the schematic")
        matching = [value for size, value in sizes.items() if abs(size - finger_width) <= 1e-3 * finger_width]
        if not matching:
            widths = ", ".join(f"{size:.6g}" for size in sorted(sizes))
            raise MeasurementError(f"{model} fingers are {finger_width} um wide in the layout, {widths} um in the schematic")
        width, fingers = matching[0]
        if group["count"] % fingers:
            raise MeasurementError(f"{group['count']} fingers of {model} on {pair} are no whole number of {fingers}-finger devices")
        copies = group["count"] // fingers
        source = bulk if bulk in pair else pair[-1]
        drain = pair[0] if pair[0] != source else pair[-1]
        if drain == source:
            share = {name: group[name][drain] / 2.0 for name in ("area", "perimeter")}
            areas = (share["area"], share["area"], share["perimeter"], share["perimeter"])
        else:
            areas = (group["area"][drain], group["area"][source], group["perimeter"][drain], group["perimeter"][source])
        ad, as_, pd, ps = (value / copies for value in areas)
        merged.append(
            f"Xm{index} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={length:.6g} nf={fingers} "
            f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g} mult={copies} m={copies}"
        )

    header = f"* {cell}, extracted by Magic, with its parallel fingers merged by receiver_measure.fingers"
    return "\n".join([header, head, *merged, *kept, f".ends {cell}", ""])


def count_fingers(text, cell):
    """Number of MOS fingers in a subcircuit, counting m on merged devices."""
    _, body = subcircuit(text, cell)
    total = 0
    for line in body:
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        if words[0].lower().startswith("x") and len(nets) == 5 and MOS.search(nets[4]):
            values = parameters([word for word in words[1:] if "=" in word])
            total += int(float(values.get("m", 1))) * int(float(values.get("nf", 1)))
    return total


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: python3 -m receiver_measure.fingers EXTRACTED SCHEMATIC CELL OUTPUT")
    extracted, schematic, cell, output = sys.argv[1:]
    try:
        extracted_text = Path(extracted).read_text()
        text = merge(extracted_text, Path(schematic).read_text(), cell)
        if count_fingers(text, cell) != count_fingers(extracted_text, cell):
            raise MeasurementError("the merged netlist holds a different number of fingers")
    except (OSError, MeasurementError) as error:
        sys.exit(f"finger merge failed: {error}")
    Path(output).write_text(text)
    print(f"wrote {output}")
