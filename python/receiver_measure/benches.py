"""Post scripts of the benches: each reads the tables its deck wrote and prints its figures."""

import math
import os
import re
from pathlib import Path

import numpy as np

from . import figures
from .waveform import MeasurementError, period_averages, phasor, read_wrdata

LO_HZ = 960e6
TONE_OFFSET_HZ = 1e6
SETTLE_TOLERANCE_V = 10e-3
RAMP_END_S = 100e-9
WANTED_HZ = 900e6
BLOCKER_WINDOW_S = 10e-9


def report(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def single_point(table, name):
    values = table[name]
    if len(values) != 1:
        raise MeasurementError(f"{name} should hold one frequency point, it holds {len(values)}")
    return complex(values[0])


def rf_balance(folder):
    table = read_wrdata(folder / "balance.txt")
    gain_db, phase_deg = figures.imbalance(single_point(table, "i_p"), single_point(table, "i_n"))
    report("imbalance_db", gain_db)
    report("imbalance_deg", phase_deg)


def rf_blocker(folder):
    amplitudes = {}
    for case in ("alone", "blocked"):
        table = read_wrdata(folder / f"blocker_{case}.txt")
        t = table.scale
        current = (table["i_p"] - table["i_n"]) / 2.0
        amplitudes[case] = phasor(t, current, WANTED_HZ, t[-1] - BLOCKER_WINDOW_S, t[-1])
    report("wanted_ua", abs(amplitudes["alone"]) * 1e6)
    report("wanted_blocked_ua", abs(amplitudes["blocked"]) * 1e6)
    report("drop_db", figures.drop_db(amplitudes["blocked"], amplitudes["alone"]))


def loop_gain(folder, name):
    voltage = read_wrdata(folder / f"{name}_tv.txt")
    current = read_wrdata(folder / f"{name}_ti.txt")
    if len(voltage.scale) != len(current.scale) or np.any(voltage.scale != current.scale):
        raise MeasurementError(f"the two injections of loop {name} use different frequencies")
    return voltage.scale, figures.middlebrook(voltage["tv"], current["ti"])


def loops(folder):
    frequency, gain = loop_gain(folder, "am")
    margin, crossing = figures.phase_margin(frequency, gain)
    report("am_pm_deg", margin)
    report("am_crossing_mhz", crossing / 1e6 if math.isfinite(crossing) else 0.0)
    report("am_gain_db", figures.gain_db_at(frequency, gain, 450e6))

    for bank in ("gmn", "gmp"):
        frequency, gain = loop_gain(folder, f"{bank}_bias")
        margin, _ = figures.phase_margin(frequency, gain)
        report(f"{bank}_bias_pm_deg", margin)
        report(f"{bank}_bias_gain_db", figures.gain_db_at(frequency, gain, frequency[0]))

    for mode, prefix in (("dm", "tia"), ("cm", "tia_cm")):
        margins = []
        gains = []
        for channel in ("i", "q"):
            frequency, gain = loop_gain(folder, f"tia_{channel}_{mode}")
            margins.append(figures.phase_margin(frequency, gain)[0])
            gains.append(figures.gain_db_at(frequency, gain, 100e3))
        report(f"{prefix}_pm_deg", min(margins))
        report(f"{prefix}_gain_db", min(gains))


def settle_of(table, release, finals):
    t = table.scale
    period = 1.0 / LO_HZ
    worst = 0.0
    for name, signal in settle_signals(table).items():
        ends, means = period_averages(t, signal, period, 0.0, t[-1])
        worst = max(worst, figures.settle_time(ends, means, finals[name], SETTLE_TOLERANCE_V, release))
    return worst


def settle_signals(table):
    return {
        "am_out": table["v(xrx.am_out)"],
        "out_p": table["v(xrx.out_p)"],
        "out_n": table["v(xrx.out_n)"],
        "cm_i": (table["v(bb_ip)"] + table["v(bb_in)"]) / 2.0,
        "cm_q": (table["v(bb_qp)"] + table["v(bb_qn)"]) / 2.0,
    }


def rx_tran(folder):
    ramp = read_wrdata(folder / "rx_ramp.txt")
    preset = read_wrdata(folder / "rx_preset.txt")
    t = ramp.scale
    stop = t[-1]
    start = stop - 1.0 / TONE_OFFSET_HZ

    # conversion gain over the last whole baseband period
    v_i = phasor(t, ramp["v(bb_ip)"] - ramp["v(bb_in)"], TONE_OFFSET_HZ, start, stop)
    v_q = phasor(t, ramp["v(bb_qp)"] - ramp["v(bb_qn)"], TONE_OFFSET_HZ, start, stop)
    v_rf = phasor(t, ramp["v(rf_in)"], LO_HZ + TONE_OFFSET_HZ, start, stop)
    report("conversion_gain_db", figures.conversion_gain_db(v_i, v_q, v_rf))
    report("image_rejection_db", figures.db20(abs(v_i - 1j * v_q) / max(abs(v_i + 1j * v_q), 1e-30)))

    # final values from the ramp start, which both starts must reach
    finals = {}
    for name, signal in settle_signals(ramp).items():
        _, means = period_averages(t, signal, 1.0 / LO_HZ, start, stop)
        finals[name] = float(np.mean(means))
    settle_ramp = settle_of(ramp, RAMP_END_S, finals)
    settle_preset = settle_of(preset, 0.0, finals)
    report("settle_ramp_us", settle_ramp * 1e6)
    report("settle_preset_us", settle_preset * 1e6)
    report("settle_us", max(settle_ramp, settle_preset) * 1e6)

    supply_current = -ramp["i(vdd)"]
    report("power_mw", figures.mean_power(t, ramp["v(vdd)"], supply_current, start, stop) * 1e3)


BOLTZMANN = 1.380649e-23
SOURCE_K = 290.0
SOURCE_OHM = 50.0

# groups of the noise table, by the instance path of each device
NOISE_GROUPS = (
    ("source", r"^rsource$"),
    ("am", r"^xrx\.xcore\.xam\d+\."),
    ("rf", r"^xrx\.xcore\.xrf\."),
    ("gmn", r"^xrx\.xcore\.xgn\d+\."),
    ("gmp", r"^xrx\.xcore\.xgp\d+\."),
    ("bias_resistors", r"^xrx\.xcore\.xrb[np]\."),
    ("mixer", r"^xrx\.xmix\."),
    ("tia", r"^xrx\.xtia_[iq]\."),
    ("bias", r"^xrx\.xbias\."),
    ("lo_drivers", r"^rlo_\d+$"),
)
NOISE_PART = re.compile(r"(\.(1overf|id|igb|igd|igs|rd|rs|rg|rbps|rbpd|rbpb|rbsb|rbdb|corl)|_(1overf|thermal))$")


def read_noise_summary(path):
    """Output noise of each device (V/sqrt(Hz)) and the totals, from ngspice's print all of noise1."""
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}: not a number in {line.strip()!r}") from None
    for total in ("onoise_spectrum", "inoise_spectrum"):
        if total not in values:
            raise MeasurementError(f"{path} has no {total}")
    devices = {}
    for name, value in values.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or NOISE_PART.search(name):
            continue
        device = re.sub(r"^onoise(_[a-z]\.|\.[a-z]\.|_)", "", name)
        devices[device] = value
    return values["onoise_spectrum"], values["inoise_spectrum"], devices


def rf_noise(folder):
    output, referred, devices = read_noise_summary(folder / "noise_contributions.txt")
    if referred <= 0 or output <= 0:
        raise MeasurementError("the noise totals are not positive")
    gain = output / referred
    total_power = output**2
    if abs(sum(value**2 for value in devices.values()) / total_power - 1) > 1e-3:
        raise MeasurementError("the device contributions do not add up to the output noise")

    shares = {}
    for group, pattern in NOISE_GROUPS:
        members = [name for name in devices if re.search(pattern, name)]
        if not members:
            raise MeasurementError(f"no device of group {group} in the noise table")
        shares[group] = sum(devices[name] ** 2 for name in members) / total_power
        for name in members:
            devices.pop(name)
    if devices:
        raise MeasurementError(f"devices outside every noise group: {sorted(devices)[:5]}")

    # the source must sit at 290 K, whatever the circuit's temperature
    source_k = shares["source"] * total_power / gain**2 / (4 * BOLTZMANN * SOURCE_OHM)
    if abs(source_k - SOURCE_K) > 0.5:
        raise MeasurementError(f"the source resistor makes the noise of {source_k:.1f} K, not {SOURCE_K:.0f} K")

    report("nf_db", 10 * math.log10(referred**2 / (4 * BOLTZMANN * SOURCE_K * SOURCE_OHM)))
    report("source_k", source_k)
    for group, _ in NOISE_GROUPS:
        report(f"{group}_noise_pct", 100 * shares[group])


BENCHES = {"rf_noise": rf_noise, "rf_balance": rf_balance, "rf_blocker": rf_blocker, "loops": loops, "rx_tran": rx_tran}


def run(bench, folder=None):
    if bench not in BENCHES:
        raise MeasurementError(f"no post script for bench {bench!r} (have {sorted(BENCHES)})")
    if folder is None:
        if "SIGNOFF_DIR" not in os.environ:
            raise MeasurementError("SIGNOFF_DIR is not set, so the run folder is unknown")
        folder = os.environ["SIGNOFF_DIR"]
    BENCHES[bench](Path(folder))
