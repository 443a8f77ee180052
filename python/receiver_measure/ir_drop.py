"""The ir_drop testbench: supply drop and Gm of the drawn core with Magic's resistance extraction."""

import hashlib
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import rc_network as rc
from .model_bench import simulate
from .waveform import MeasurementError

LAYOUT = Path("build/layout/lnta_core.gds")
LIMITS = Path("signoff/lnta_core.limits.toml")
CORE_AC = Path("benches/core_ac.sp")

CELL = "lnta_core"
FLAT_CELL = "lnta_core_flat"
RC_CELL = "lnta_core_rc"
PORTS = ("rf", "rf_fb", "am_out", "gate_n", "gate_n_fb", "gate_p", "gate_p_fb", "out_n", "out_p",
         "seg_en_0", "seg_en_1", "vdd", "vss", "vcore")

# the feedback ends as lnta_rx joins them, and the segment enables on vdd for
# full gain; out_n and out_p stay open at DC. vcore has an ideal source of its
# own at the supply, as in core_ac.
JOINED = {"rf_fb": "rf", "gate_n_fb": "gate_n", "gate_p_fb": "gate_p", "seg_en_0": "vdd", "seg_en_1": "vdd"}

MAGIC_SCRIPT = """\
gds read {layout}
load {cell}
flatten {flat}
load {flat}
select top cell

select area label
foreach label [lindex [what -list] 1] {{
    puts "ir_drop label [lindex $label 0]"
}}
select clear

# A net of gates alone has no drive point for extresist, which then skips it.
# A port on its label gives it one.
foreach net {{{gates}}} {{
    findlabel $net
    port make n s e w
    puts "ir_drop port $net [port $net index]"
}}

extract style {style}
extract all
ext2sim labels on
ext2sim

# extresist does nothing, and says nothing, unless the cell is selected
select top cell
extresist tolerance 1
extresist all
ext2spice cthresh 0.01
ext2spice extresist on
ext2spice
puts "ir_drop extraction finished"
quit -noprompt
"""

# The receiver's operating point needs gmin stepping, which KLU does four
# times faster than the default solver on the resistance-extracted core.
SOLVER = ".option klu"

# Started from the TIAs' outputs and bias inputs at the capacitance-only
# run's values, the receiver with the resistance-extracted core converges in
# about ten Newton steps, where the default start takes 400 with gmin
# stepping (the bias inputs alone were enough at tt but not at ss_hot). Each
# nodeset costs a pass over every node at each step, so only these six are set.
START_NODES = ("bb_ip", "bb_in", "bb_qp", "bb_qn", "xrx.ib_i", "xrx.ib_q")

TRANSIENT_OP = re.compile(r"transient op", re.I)
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


# Extraction

def extraction_style(corner, limits=LIMITS):
    """Magic's extraction style for the corner's resistor and capacitor corners."""
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read the corners of {limits}: {error}") from None
    found = [entry for entry in corners if entry.get("name") == corner]
    if len(found) != 1:
        raise MeasurementError(f"{limits} has no corner {corner}")
    res, cap = found[0].get("res"), found[0].get("cap")
    if "SIGNOFF_RES" in os.environ:
        given = os.environ["SIGNOFF_RES"]
        if (given if given in ("high", "low") else None) != res:
            raise MeasurementError(f"corner {corner}: signoff gives res {given!r}, {limits} gives {res!r}")
    if res is None and cap is None:
        return "ngspice()"
    letters = {"high": "h", "low": "l"}
    if res not in letters or cap not in letters:
        raise MeasurementError(f"corner {corner}: no Magic style for res {res!r} with cap {cap!r}")
    return f"ngspice({letters[res]}r{letters[cap]}c)"


def extract(folder, style, layout=None):
    """Magic's resistance extraction of the layout in the run folder; returns the network."""
    layout = Path(layout if layout is not None else LAYOUT).resolve()
    if not layout.is_file():
        raise MeasurementError(f"{layout} is missing (make layout)")
    run_magic(folder, style, layout)
    return checked_network(folder, style, layout)


def run_magic(folder, style, layout):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasurementError("PDK_ROOT is not set")
    netlist, nodes = folder / f"{FLAT_CELL}.spice", folder / f"{FLAT_CELL}.res.ext"
    for stale in (netlist, nodes):
        stale.unlink(missing_ok=True)

    script = folder / "extract_rc.tcl"
    script.write_text(MAGIC_SCRIPT.format(layout=layout, cell=CELL, flat=FLAT_CELL,
                                          gates=" ".join(rc.BANKS), style=style))
    log = folder / "extract_rc.log"
    with log.open("w") as output:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                               f"{pdk_root}/sky130A/libs.tech/magic/sky130A.magicrc", script.name],
                              cwd=folder, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0 or "ir_drop extraction finished" not in log.read_text(errors="replace"):
        raise MeasurementError(f"Magic did not finish the extraction (exit status {done.returncode}); see {log}")


def checked_network(folder, style, layout):
    """The network of an extraction in folder, once its log shows the style, the ports and every supply pin."""
    netlist, nodes = folder / f"{FLAT_CELL}.spice", folder / f"{FLAT_CELL}.res.ext"
    log = folder / "extract_rc.log"
    if not log.is_file():
        raise MeasurementError(f"{log} is missing")
    report = log.read_text(errors="replace")
    if "ir_drop extraction finished" not in report:
        raise MeasurementError(f"Magic did not finish the extraction; see {log}")
    if f'Extraction style is now "{style}"' not in report:
        raise MeasurementError(f"Magic did not take the extraction style {style}; see {log}")
    for net in rc.BANKS:
        if not re.search(rf"^ir_drop port {net} \d+\s*$", report, re.M):
            raise MeasurementError(f"no label {net} in {layout.name} to make a port of; see {log}")
    # Magic names the node of every label after its net, so all pins of a
    # supply are one node of the netlist, fed together. A label that made no
    # node would be a pin left unfed.
    network = rc.read_extraction(netlist, nodes)
    for supply in rc.SUPPLIES:
        drawn = len(re.findall(rf"^ir_drop label {supply}\s*$", report, re.M))
        if network.labels.get(supply, 0) != drawn:
            raise MeasurementError(f"the layout labels {supply} {drawn} times, and Magic's network keeps "
                                   f"{network.labels.get(supply, 0)} of them as pins")
    return network


# Extractions made once by make (make rc_extract), one for each style of the
# corners, because ss_cold and ss_hot share theirs and each takes minutes.
# A run takes one only where its stamp holds the digest of the present GDS,
# and extracts in its own folder otherwise (a planted layout fault, say).
PREBUILT = Path("build/extracted/rc")
STAMP = "layout.sha256"


def style_folder(style, root=PREBUILT):
    inner = style[len("ngspice("):-1]
    return Path(root) / (inner or "nominal")


def layout_digest(layout):
    return hashlib.sha256(Path(layout).read_bytes()).hexdigest()


def prebuilt_network(style, layout=None, root=PREBUILT):
    """The network of the make-built extraction of this style, or None where there is none for this GDS."""
    layout = Path(layout if layout is not None else LAYOUT).resolve()
    folder = style_folder(style, root)
    stamp = folder / STAMP
    if not layout.is_file() or not stamp.is_file() or stamp.read_text().strip() != layout_digest(layout):
        return None
    return checked_network(folder, style, layout)


def build_extractions(corners, root=PREBUILT, layout=None):
    """Extract every style that the corners use, side by side, each into a folder of its own."""
    from concurrent.futures import ThreadPoolExecutor

    layout = Path(layout if layout is not None else LAYOUT).resolve()
    if not layout.is_file():
        raise MeasurementError(f"{layout} is missing (make layout)")
    styles = sorted({extraction_style(corner) for corner in corners})
    digest = layout_digest(layout)

    def one(style):
        folder = style_folder(style, root)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / STAMP).unlink(missing_ok=True)
        run_magic(folder, style, layout)
        checked_network(folder, style, layout)
        (folder / STAMP).write_text(digest + "\n")
        return folder

    with ThreadPoolExecutor(len(styles)) as pool:
        return list(pool.map(one, styles))


# Simulation

def run_deck(folder, name, text):
    simulate(name, folder, None, None, text)
    log = folder / f"{name}.log"
    if TRANSIENT_OP.search(log.read_text(errors="replace")):
        raise MeasurementError(f"{name}: the operating point did not converge and fell back to a transient; see {log}")


def read_operating_point(path):
    """Every vector of an ASCII rawfile of one operating point, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasurementError(f"{path} is not an ASCII rawfile") from None
    if points != 1:
        raise MeasurementError(f"{path} holds {points} points, not one operating point")
    names = [line.split()[1] for line in lines[start:start + count]]
    words = " ".join(lines[values_at:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise MeasurementError(f"{path} holds {len(words) - 1} values for {count} vectors")
    try:
        return dict(zip(names, (float(word) for word in words[1:])))
    except ValueError:
        raise MeasurementError(f"{path} holds a value that is not a number") from None


def core_voltages(values, network, names=None):
    """Node voltages of the instance xcore, with its ports on the deck's own nets.

    names maps a node to the name that the subcircuit gives it.
    """
    top = {port: JOINED.get(port, port) for port in PORTS}
    names = names or {}
    voltages = {}
    for node in network.nodes():
        key = f"v({top[node]})" if node in top else f"v(xcore.{names.get(node, node)})"
        if key in values:
            voltages[node] = values[key]
    return voltages


def core_current_ma(values, name, source="vsupply"):
    try:
        return -values[f"i({source})"] * 1e3
    except KeyError:
        raise MeasurementError(f"{name} wrote no current for {source}") from None


def operating_point(folder, name, header, netlist, cell):
    """DC operating point of the core alone from an ideal supply."""
    connections = " ".join(JOINED.get(port, port) for port in PORTS)
    raw = f"{name}.raw"
    text = f"""* {name}: operating point of the core alone
.include "{header}"
.include "{netlist}"

{SOLVER}

vsupply vdd 0 {{vdd}}
vcore_supply vcore 0 {{vdd}}
vground vss 0 0
xcore {connections} {cell}

.control
op
set filetype=ascii
write {raw}
.endc
.end
"""
    run_deck(folder, name, text)
    return read_operating_point(folder / raw)


def absolute_includes(text):
    """Every .include of a project file as an absolute path."""

    def rewrite(match):
        path = Path(match.group(1).strip("'\""))
        return f'.include "{path if path.is_absolute() else path.resolve()}"'

    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", rewrite, text)


def core_on(deck, cell):
    """core_ac's deck with its receiver's core instance on cell."""
    pattern = re.compile(rf"(?im)^(xcore\s.*\s){CELL}\s*$")
    if len(pattern.findall(deck)) != 1:
        raise MeasurementError(f"{CORE_AC} does not hold exactly one xcore instance of {CELL}")
    return pattern.sub(lambda match: match.group(1) + cell, deck)


def core_gm_ms(folder, name, header, netlist, cell, nodesets=None, op_raw=None):
    """Gm at 960 MHz of the core_ac testbench with the given core.

    With op_raw given, the run writes the operating point there first. ngspice
    sets the circuit up again for a second analysis, which takes over a
    minute on the resistance-extracted core, so only the small decks do this.
    """
    deck = absolute_includes(core_on(CORE_AC.read_text().split("\n", 1)[1], cell))
    if op_raw is not None:
        if len(re.findall(r"(?im)^\.control\s*$", deck)) != 1:
            raise MeasurementError(f"{CORE_AC} does not hold exactly one control block")
        deck = re.sub(r"(?im)^\.control\s*$", f".control\nop\nset filetype=ascii\nwrite {op_raw}", deck)
    nodeset = ""
    if nodesets:
        nodeset = ".nodeset " + " ".join(f"v({node})={value:.12g}" for node, value in nodesets.items()) + "\n"
    text = f"* {name}: core_ac with {cell}\n.include \"{header}\"\n.include \"{netlist}\"\n{SOLVER}\n{nodeset}" + deck
    run_deck(folder, name, text)
    printed = re.findall(rf"(?m)^gm_ms = {NUMBER}\s*$", (folder / f"{name}.log").read_text(errors="replace"))
    if len(printed) != 1:
        raise MeasurementError(f"{name} printed gm_ms {len(printed)} times; see {folder / name}.log")
    return float(printed[0])


def start_nodesets(point, name):
    try:
        return {node: point[f"v({node})"] for node in START_NODES}
    except KeyError as missing:
        raise MeasurementError(f"{name} wrote no voltage {missing}") from None


def short_names(network):
    """A short name for every node of the network and its devices but the ports."""
    nodes = set(network.nodes())
    for element in network.lines:
        if isinstance(element, str) and element.lower().startswith("x"):
            words = element.split()
            model_at = next(index for index, word in enumerate(words) if word.lower().startswith("sky130_"))
            nodes.update(word.lower() for word in words[1:model_at])
    return {node: f"n{index}" for index, node in enumerate(sorted(nodes - set(PORTS)))}


# Figures

def write_stacks(path, stacks, voltages, positions):
    with open(path, "w") as table:
        table.write("supply,device,terminal,top,x_um,y_um,rail_drop_mv,contact_drop_mv\n")
        for supply, pieces in stacks.items():
            sign = -1.0 if supply == "vss" else 1.0
            pin = voltages[supply]
            for stack in pieces:
                x, y = (value * rc.UNIT_UM for value in positions[stack.top])
                table.write(f"{supply},{stack.mosfet.name},{stack.terminal},{stack.top},{x:.3f},{y:.3f},"
                            f"{sign * (pin - voltages[stack.top]) * 1e3:.4f},"
                            f"{sign * (voltages[stack.top] - voltages[stack.terminal]) * 1e3:.4f}\n")


# switch gates that are on in full gain, by polarity
ON_GATES = {"n": ("vdd", "seg_en_0", "seg_en_1"), "p": ("vss", "seg_en_0_b", "seg_en_1_b")}


def switched_rails(devices):
    """The supply that each inner net reaches through a switch that is on in full gain.

    devices holds (polarity, drain, gate, source) of the cell's MOSFETs. An
    inner net between a bank device and its footer or header, or an enable
    inverter's output, sits at AC ground on that supply.
    """
    rails = {}
    for polarity, drain, gate, source in devices:
        if gate not in ON_GATES[polarity]:
            continue
        for inner, rail in ((drain, source), (source, drain)):
            if rail in rc.SUPPLIES and inner not in PORTS:
                rails[inner] = rail
    return rails


def signoff_capacitors(netlist, cell=CELL):
    """Capacitor lines of the sign-off netlist's cell, on the ports of the extracted core.

    The resistance-extracted network names the inner nets otherwise, so a
    capacitor to an inner net is put on the supply that the net's switch
    holds it at in full gain, and one between two such nets is left out. A
    shunt load's inner net, whose switch is off in full gain, follows the
    port at the other end of its resistor and takes the capacitor there.
    """
    lines = Path(netlist).read_text(errors="replace").splitlines()
    inside, found, devices, resistors = False, [], [], []
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0][0] in "cC":
            if len(words) != 4:
                raise MeasurementError(f"{netlist}: capacitor {line!r} is not between two nets of {cell}")
            found.append(words)
        elif inside and words and words[0][0] in "xX" and len(words) > 5 and "fet_" in words[5]:
            polarity = "p" if "pfet" in words[5] else "n"
            devices.append((polarity, *(word.lower() for word in words[1:4])))
        elif inside and words and words[0][0] in "xX" and len(words) > 4 and "res_" in words[4]:
            resistors.append((words[1].lower(), words[2].lower()))
    rails = switched_rails(devices)
    for ends in resistors:
        for inner, port in (ends, ends[::-1]):
            if port in PORTS and inner not in PORTS:
                rails.setdefault(inner, port)
    capacitors = []
    for words in found:
        ends = []
        for net in (words[1].lower(), words[2].lower()):
            if net not in PORTS and net not in rails:
                raise MeasurementError(f"{netlist}: capacitor {' '.join(words)!r} reaches {net}, "
                                       f"neither a port of {cell} nor switched to a supply")
            ends.append(net if net in PORTS else rails[net])
        if ends[0] != ends[1]:
            capacitors.append(f"{words[0]} {ends[0]} {ends[1]} {words[3]}")
    if not capacitors:
        raise MeasurementError(f"{netlist} holds no wiring capacitors of {cell}")
    return capacitors


def figures(folder, corner, header, netlist):
    style = extraction_style(corner)
    network = prebuilt_network(style)
    if network is None:
        network = extract(folder, style)
    else:
        print(f"resistance extraction taken from {style_folder(style)}", file=sys.stderr)
    gates = rc.gate_resistances(network)
    stacks = {supply: rc.contact_stacks(network, supply) for supply in rc.SUPPLIES}

    # Magic's netlist with extresist keeps each net's lumped capacitance and adds
    # the same net's capacitance again on the pieces (out_p 20 fF at the pin and
    # 31 fF over the pieces, against 16 fF in the capacitance-only extraction).
    # The sign-off extraction's capacitors, on the port nodes, take their place,
    # so that the two Gm figures differ by the resistance alone.
    # Short node names, because ngspice reads each line of the network once
    # for every parameter of the kit, and its 322 thousand resistors take
    # most of each run. Magic's names (vdd.t12, a_1039_n125.n40) are kept
    # for the ports alone.
    capacitors = signoff_capacitors(netlist)
    names = short_names(network)
    rc_netlist = folder / f"{RC_CELL}.spice"
    rc_netlist.write_text(rc.subcircuit(network, RC_CELL, PORTS, capacitors=capacitors, names=names))
    shorted = rc.stack_resistors(network, [stack for pieces in stacks.values() for stack in pieces])
    no_contacts = folder / f"{RC_CELL}_no_contacts.spice"
    no_contacts.write_text(rc.subcircuit(network, RC_CELL, PORTS, shorted, capacitors, names))

    # core alone at DC
    rc_point = operating_point(folder, "op_rc", header, rc_netlist, RC_CELL)
    c_point = operating_point(folder, "op_c", header, netlist, CELL)
    values = {"current_ma": core_current_ma(rc_point, "op_rc") + core_current_ma(rc_point, "op_rc", "vcore_supply"),
              "vcore_current_ma": core_current_ma(rc_point, "op_rc", "vcore_supply"),
              "current_c_ma": core_current_ma(c_point, "op_c") + core_current_ma(c_point, "op_c", "vcore_supply")}
    for supply in rc.SUPPLIES:
        values[f"{supply}_pins"] = network.labels[supply]
    voltages = core_voltages(rc_point, network, names)
    values.update(rc.drop_figures(stacks, voltages))
    write_stacks(folder / "ir_drop_stacks.csv", stacks, voltages, network.positions)

    # Gm with the core_ac load
    gm_c = core_gm_ms(folder, "ac_c", header, netlist, CELL, op_raw="ac_c_op.raw")
    nodesets = start_nodesets(read_operating_point(folder / "ac_c_op.raw"), "ac_c")
    values["gm_ms"] = core_gm_ms(folder, "ac_rc", header, rc_netlist, RC_CELL, nodesets)
    values["gm_c_ms"] = gm_c
    values["gm_no_contacts_ms"] = core_gm_ms(folder, "ac_rc_no_contacts", header, no_contacts, RC_CELL, nodesets)
    # both losses are shares of the capacitance-only Gm, so the contacts' part is a part of the whole
    values["gm_loss_pct"] = (values["gm_c_ms"] - values["gm_ms"]) / values["gm_c_ms"] * 100
    values["contact_gm_loss_pct"] = (values["gm_no_contacts_ms"] - values["gm_ms"]) / values["gm_c_ms"] * 100

    values.update(gates)
    return values


def main():
    if sys.argv[1:2] == ["--extract"]:
        try:
            corners = [entry["name"] for entry in tomllib.loads(LIMITS.read_text())["corner"]]
            for folder in build_extractions(corners):
                print(f"wrote {folder}")
        except (MeasurementError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
            sys.exit(f"ir_drop extraction failed: {error}")
        return
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as missing:
        sys.exit(f"ir_drop testbench: {missing} is not set; run it through signoff")
    try:
        values = figures(folder, corner, header, netlist)
    except (MeasurementError, OSError) as error:
        sys.exit(f"ir_drop testbench failed: {error}")
    for name, value in values.items():
        if not math.isfinite(value):
            sys.exit(f"ir_drop testbench failed: {name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
