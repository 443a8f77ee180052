"""Post scripts of the bb_noise and power_split benches, which feed the datasheet's noise and power budgets."""

import math
import re

from . import noise_table
from .figures import CM_TOLERANCE_V
from .netlist import parse_instance, read_netlist
from .noise_table import read_printed, report, single_point
from .waveform import MeasurementError, read_wrdata

# baseband current per RF current of a 25% mixer: the fundamental of its
# +1, 0, -1, 0 switching, 2 sqrt(2)/pi, halved into the difference frequency
MIXER_FACTOR = math.sqrt(2.0) / math.pi

BASEBAND_GROUPS = ("tia", "bias", "mixer")
SUPPLY_METER = re.compile(r"^vmeter_(\w+)$")
RECEIVER = "lnta_rx"
# the bench drivers of the segment enables and sense_en, which stand for the gain logic
ENABLES_CELL = "gain_enables"
SENSE_CELL = "sense_enable"
TRIM_CELL = "trim_level"


def source_kelvin(output, referred, devices):
    """Temperature of the 50 ohm source from its own share of the output noise."""
    if "rsource" not in devices:
        raise MeasurementError("the noise table has no rsource")
    gain = output / referred
    return devices["rsource"] ** 2 / gain**2 / (4 * noise_table.BOLTZMANN * noise_table.SOURCE_OHM)


def group_shares(folder, output, devices):
    shares, _ = noise_table.group_shares(folder, devices, output**2)
    if abs(sum(shares.values()) - 1) > 1e-3:
        raise MeasurementError("the device contributions do not add up to the output noise")
    return shares


def bb_noise(folder):
    # RF path at 960 MHz, from a 1 V source
    rf = read_wrdata(folder / "bb_rf_ac.txt")
    v_pin = single_point(rf, "v_pin")
    if v_pin == 0:
        raise MeasurementError("the RF pin carries no signal")
    gm = abs((single_point(rf, "i_p") - single_point(rf, "i_n")) / 2.0 / v_pin)

    rf_output, rf_referred, rf_devices = noise_table.read_noise_summary(folder / "bb_rf_noise.txt")
    if rf_output <= 0 or rf_referred <= 0:
        raise MeasurementError("the RF noise totals are not positive")
    source_k = source_kelvin(rf_output, rf_referred, rf_devices)
    if abs(source_k - noise_table.SOURCE_K) > 0.5:
        raise MeasurementError(f"the source resistor makes the noise of {source_k:.1f} K, not {noise_table.SOURCE_K:.0f} K")
    source_density = 4 * noise_table.BOLTZMANN * noise_table.SOURCE_K * noise_table.SOURCE_OHM
    rf_factor = rf_referred**2 / source_density

    # I TIA at 100 kHz, per ampere of loop current into i_p and out of i_n
    transimpedance = abs(single_point(read_wrdata(folder / "bb_tia_ac.txt"), "v_out"))
    output, current, devices = noise_table.read_noise_summary(folder / "bb_tia_noise.txt")
    if output <= 0 or transimpedance <= 0:
        raise MeasurementError("the baseband noise or transimpedance is not positive")
    if abs(current * transimpedance / output - 1) > 1e-3:
        raise MeasurementError("the noise run and the AC run disagree on the TIA transimpedance")
    shares = group_shares(folder, output, devices)

    # Both sidebands of the source noise fold onto the I output, while I and Q
    # together take the wanted tone from one, hence the factor 2.
    gain = gm * MIXER_FACTOR * transimpedance
    pin_noise = output / gain
    excess = (pin_noise / abs(v_pin)) ** 2 / (2 * source_density)

    report("rf_nf_db", 10 * math.log10(rf_factor))
    report("gm_ms", gm * 1e3)
    report("tia_transimpedance_ohm", transimpedance)
    report("conversion_gain_estimate_db", 20 * math.log10(gain))
    report("output_noise_nv_rthz", output * 1e9)
    report("input_noise_pa_rthz", current * 1e12)
    report("pin_noise_nv_rthz", pin_noise * 1e9)
    report("bb_nf_db", 10 * math.log10(1 + excess))
    report("nf_with_bb_db", 10 * math.log10(rf_factor + excess))
    report("nf_added_db", 10 * math.log10((rf_factor + excess) / rf_factor))
    for group in BASEBAND_GROUPS:
        report(f"{group}_noise_pct", 100 * shares[group])


def supply_meters(deck):
    """Block name and vdd net of each zero-volt supply meter of the deck."""
    meters = {}
    for line in deck.top:
        words = line.split()
        match = SUPPLY_METER.match(words[0])
        if match:
            if len(words) < 4 or words[1] != "vdd" or float(words[3]) != 0:
                raise MeasurementError(f"supply meter {line!r} is not a zero-volt source from vdd")
            meters[match.group(1)] = words[2]
    if not meters:
        raise MeasurementError("the deck has no supply meters")
    return meters


def check_like_receiver(deck, rename, outside=(), receiver=RECEIVER):
    """The deck's blocks must be the receiver's own once rename maps its nets onto the receiver's.

    Instances of the subcircuits in outside stand beside the receiver and are not compared.
    """
    if receiver not in deck.subcircuits:
        raise MeasurementError(f"the run's netlist has no subcircuit {receiver}")

    def instances(lines, nets):
        found = {}
        for line in lines:
            name, letter, model, nodes = parse_instance(line)
            if letter == "x" and model not in outside:
                found[name] = (model, tuple(nets.get(node, node) for node in nodes))
        return found

    wanted = instances(deck.subcircuits[receiver].lines, {})
    built = instances(deck.top, rename)
    if wanted != built:
        differing = sorted(set(wanted.items()) ^ set(built.items()))
        raise MeasurementError(f"the deck's blocks differ from {receiver}: {differing[:4]}")


def power_split(folder, receiver=RECEIVER):
    deck = read_netlist(folder / "run.sp")
    meters = supply_meters(deck)
    check_like_receiver(deck, {**{net: "vdd" for net in meters.values()}, "0": "vss"}, outside=(ENABLES_CELL, SENSE_CELL, TRIM_CELL),
                        receiver=receiver)

    values = read_printed(folder / "power_op.txt")
    nodes = ["v(vdd)", "i(vdd)", "v(vcm)", "v(bb_ip)", "v(bb_in)", "v(bb_qp)", "v(bb_qn)"]
    for name in nodes + [f"i(vmeter_{block})" for block in meters]:
        if name not in values:
            raise MeasurementError(f"power_op.txt has no {name}")

    # a false operating point shows as a TIA output common mode away from vcm
    for channel in ("i", "q"):
        common = (values[f"v(bb_{channel}p)"] + values[f"v(bb_{channel}n)"]) / 2.0
        if abs(common - values["v(vcm)"]) > CM_TOLERANCE_V:
            raise MeasurementError(
                f"{channel.upper()} TIA output common mode {common:.3f} V is away from vcm {values['v(vcm)']:.3f} V"
            )

    supply = values["v(vdd)"]
    total = -supply * values["i(vdd)"]
    parts = {block: supply * values[f"i(vmeter_{block})"] for block in meters}
    if abs(sum(parts.values()) / total - 1) > 1e-6:
        raise MeasurementError("the metered blocks do not add up to the supply current")

    # the reference current is sunk by the bias mirror, so it is counted there
    if "ref" in parts:
        parts["bias"] = parts.get("bias", 0.0) + parts.pop("ref")
    for block, power in parts.items():
        report(f"{block}_mw", power * 1e3)
    report("total_mw", total * 1e3)
