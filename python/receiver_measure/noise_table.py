"""Noise tables of ngspice and the noise groups of the receiver's devices, shared by the noise post scripts."""

import math
import re
from dataclasses import dataclass

import numpy as np

from .netlist import flatten, read_netlist, subcircuit_devices
from .waveform import MeasurementError, read_wrdata

BOLTZMANN = 1.380649e-23
SOURCE_K = 290.0
SOURCE_OHM = 50.0

# devices outside the core are grouped by their instance path, and core_feed (xfeed) counts as bias
PATH_GROUPS = (
    ("source", r"^rsource$"),
    ("mixer", r"^xrx\.xmix\."),
    ("tia", r"^xrx\.xtia_[iq]\."),
    ("bias", r"^xrx\.x(bias|feed)\."),
    ("sensor", r"^xrx\.xsense\."),
    ("lo_drivers", r"^(xlo\.)?rlo_\d+$"),
)
NOISE_GROUPS = ("source", "am", "rf", "gmn", "gmp", "switches", "bias_resistors", "dummy", "mixer", "tia", "bias", "sensor",
                "lo_drivers")
OPTIONAL_GROUPS = ("dummy", "switches", "sensor")

# lnta_rx_hr: four path TIAs, the recombiner, and the LO drivers inside lo_oct
HR_PATH_GROUPS = (
    ("source", r"^rsource$"),
    ("mixer", r"^xrx\.xmix\."),
    ("tia", r"^xrx\.xtia_\d+\."),
    ("recombiner", r"^xrx\.xcomb\."),
    ("bias", r"^xrx\.x(bias|feed)\."),
    ("sensor", r"^xrx\.xsense\."),
    ("lo_drivers", r"^xlo\.rlo_\d+$"),
)
HR_NOISE_GROUPS = ("source", "am", "rf", "gmn", "gmp", "switches", "bias_resistors", "dummy", "mixer", "tia", "recombiner", "bias",
                   "sensor", "lo_drivers")


@dataclass(frozen=True)
class Groups:
    """Noise groups of one receiver: device paths outside the core, every group's name, and those that may be empty."""

    paths: tuple
    names: tuple
    optional: tuple


RECEIVER = Groups(PATH_GROUPS, NOISE_GROUPS, OPTIONAL_GROUPS)
HR_RECEIVER = Groups(HR_PATH_GROUPS, HR_NOISE_GROUPS, OPTIONAL_GROUPS)

CORE_CELL = "lnta_core"
RAILS = ("vdd", "vss", "vcore")
# gates of the segment headers, footers and enable inverters: the enables,
# their inverted nets and, in the always-on segment, the rails
SWITCH_GATES = ("seg_en_0", "seg_en_1", "seg_en_0_b", "seg_en_1_b") + RAILS
CORE_PORTS = ("rf", "rf_fb", "am_out", "gate_n", "gate_n_fb", "gate_p", "gate_p_fb", "out_n", "out_p",
              "seg_en_0", "seg_en_1") + RAILS
DUMMY_SHARE_MAX = 1e-3

NOISE_PART = re.compile(r"(\.(1overf|id|igb|igd|igs|rd|rs|rg|rbps|rbpd|rbpb|rbsb|rbdb|corl)|_(1overf|thermal))$")
NOISE_TOTALS = ("onoise_spectrum", "inoise_spectrum")
PRINTED_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def report(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def single_point(table, name):
    values = table[name]
    if len(values) != 1:
        raise MeasurementError(f"{name} should hold one frequency point, it holds {len(values)}")
    return complex(values[0])


def read_printed(path):
    """Values of an ngspice print to a file, one 'name = number' a line."""
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = PRINTED_LINE.match(line)
        if not match:
            raise MeasurementError(f"{path}: unreadable line {line.strip()!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}: not a number in {line.strip()!r}") from None
    if not values:
        raise MeasurementError(f"{path} holds no values")
    return values


def device_of(vector):
    """Device path of an onoise vector of one whole device, None for a total or a part of a device."""
    if not vector.startswith("onoise") or vector == "onoise_spectrum" or NOISE_PART.search(vector):
        return None
    return re.sub(r"^onoise(_[a-z]\.|\.[a-z]\.|_)", "", vector)


def read_noise_summary(path):
    """Output noise of each device (V/sqrt(Hz)) and the totals, from ngspice's print all of noise1."""
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        match = PRINTED_LINE.match(line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}: not a number in {line.strip()!r}") from None
    for total in NOISE_TOTALS:
        if total not in values:
            raise MeasurementError(f"{path} has no {total}")
    devices = {}
    for name, value in values.items():
        device = device_of(name)
        if device is not None:
            devices[device] = value
    return values["onoise_spectrum"], values["inoise_spectrum"], devices


def read_noise_spectra(path):
    """Frequencies, output noise and each device's output noise (V/sqrt(Hz)) from a wrdata of noise1."""
    table = read_wrdata(path)
    missing = [total for total in NOISE_TOTALS if total not in table.columns]
    if missing:
        raise MeasurementError(f"{path} has no {missing[0]}")
    devices = {}
    for name, values in table.columns.items():
        device = device_of(name)
        if device is not None:
            devices[device] = np.real(values)
    if not devices:
        raise MeasurementError(f"{path} holds no device noise")
    return table.scale, np.real(table["onoise_spectrum"]), devices


def core_group(device):
    """Noise group of a device of lnta_core from its nets on the core's own ports; None for a capacitor."""
    if device.kind == "capacitor":
        return None
    if device.kind == "mos":
        gate = device.nets[1]
        if all(net in RAILS for net in device.nets[:4]):
            return "dummy"
        for net, group in (("rf", "am"), ("gate_n", "gmn"), ("gate_p", "gmp")):
            if gate == net:
                return group
        if gate in SWITCH_GATES:
            return "switches"
    if device.kind == "resistor":
        ends = set(device.nets[:2])
        if ends == {"rf_fb", "am_out"}:
            return "rf"
        if ends in ({"out_n", "gate_n_fb"}, {"out_p", "gate_p_fb"}):
            return "bias_resistors"
        # a shunt load's resistor goes from a bank output to its own switch
        inner = ends - {"out_n", "out_p"}
        if len(ends) == 2 and len(inner) == 1 and not inner & set(CORE_PORTS):
            return "switches"
    raise MeasurementError(
        f"{CORE_CELL} device {device.path} ({device.kind} {device.model}) on nets {' '.join(device.nets)} fits no noise group"
    )


def noise_device_groups(folder, path_groups=PATH_GROUPS):
    """Noise group of each device path of the run, from its own run.sp and cells.spice.

    The core is classified inside lnta_core, where rf_fb, gate_n_fb and gate_p_fb
    are still nets of their own; lnta_rx merges them with rf, gate_n and gate_p.
    """
    deck = read_netlist(folder / "run.sp")
    top = flatten(deck, deck.top, stop=(CORE_CELL,))
    cores = [device.path for device in top if device.kind == "instance"]
    if not cores:
        raise MeasurementError(f"the run's netlist has no instance of {CORE_CELL}")

    groups = {}
    for device in top:
        if device.kind == "instance":
            continue
        for group, pattern in path_groups:
            if re.search(pattern, device.path):
                groups[device.path] = group
    for device in subcircuit_devices(deck, CORE_CELL):
        group = core_group(device)
        if group is not None:
            for core in cores:
                groups[f"{core}.{device.path}"] = group
    return groups


def group_of(name, groups):
    """Group of a noise source, from the longest device path that holds it."""
    parts = name.split(".")
    for count in range(len(parts), 0, -1):
        path = ".".join(parts[:count])
        if path in groups:
            return groups[path]
    return None


def group_shares(folder, devices, total_power, receiver=RECEIVER):
    """Each noise group's share of the output noise power, and how many devices it holds."""
    groups = noise_device_groups(folder, receiver.paths)
    shares = dict.fromkeys(receiver.names, 0.0)
    members = dict.fromkeys(receiver.names, 0)
    outside = []
    for name, value in devices.items():
        group = group_of(name, groups)
        if group is None:
            outside.append(name)
            continue
        shares[group] += value**2 / total_power
        members[group] += 1
    if outside:
        raise MeasurementError(f"devices outside every noise group: {sorted(outside)[:5]}")
    return shares, members
