"""Post script of rf_noise on lnta_rx_hr: the I output's noise figure at 960 MHz as F_rf + F_fold + F_bb."""

import math
from dataclasses import dataclass

import numpy as np

from . import hr_tones, noise_estimate
from .figures import CM_TOLERANCE_V
from .noise_estimate import BAND_HZ, INNER_BAND_HZ, band_integral, gain_sweep, group_powers, read_spectra, referred_source, same_grid
from .noise_table import HR_RECEIVER, report
from .tones import phasor
from .waveform import MeasurementError, period_averages, read_wrdata

LO_HZ = 960e6
PATHS = (0, 45, 90, 135)

# landing bins of the running record: the wanted tone at 1 MHz, the OTA
# probe at 2 MHz, the 3 LO and 5 LO tones, and two empty bins for the floor
PROBE_HZ = 2e6
TONE_HZ = (1e6, 3e6, 4e6)
EMPTY_HZ = (5e6, 6e6)
WINDOW_S = hr_tones.WINDOW_S

PROBE_MIN_V = 0.1e-3
BLOCK_S = 100e-9
SETTLE_TOLERANCE_V = 10e-3

# 7 LO and 9 LO pass the recombination at 1/7 and 1/9 of the wanted gain
REMAINING_HARMONICS = {7: 1 / 49, 9: 1 / 81}

RECORD = "bb_running.txt"
MIXER_P = "i(v.xrx.xcpl.vmix_p)"
MIXER_N = "i(v.xrx.xcpl.vmix_n)"
PROBE = ("v(xrx.p0_p)", "v(xrx.xtia_0.ota_p)")

OTA_PATH = "xrx.xtia_{}.xota."
TIA_PATH = "xrx.xtia_"
RECOMBINER_PATH = "xrx.xcomb."
BIAS_PATH = "xrx.xbias."

# Each OTA's input noise is its devices' held-on noise over its held-on gain,
# read at I except for path 90, whose held-on gain into I the recombiner's
# weights cancel.
READ_AT = {0: "", 45: "", 90: "_q", 135: ""}


def path_gains(to_i, to_q):
    """Each path OTA's gain into I, from path 0's gains into I and Q.

    Shifting the eight-phase LO by an eighth of its period moves each path's
    slots onto the next path, path 135 going onto path 0 with its inputs
    swapped. That shift takes I into (I + Q)/sqrt2 and Q into (Q - I)/sqrt2,
    so a probe on path 45 sees path 0's gains in those two sums, and so on.
    """
    root2 = math.sqrt(2.0)
    return {0: to_i, 45: (to_i - to_q) / root2, 90: -to_q, 135: -(to_i + to_q) / root2}


def root_sum_square(gains):
    return math.sqrt(sum(abs(gain) ** 2 for gain in gains))


@dataclass
class Running:
    noise_gains: dict
    conversion_gain: float
    rejection: hr_tones.SidebandRejection
    cm_offset: float


def settled_common_modes(table, start, stop):
    """Worst output common mode against vcm over the window, which must hold still within it."""
    t = table.scale
    vcm = float(np.mean(period_averages(t, table["v(xrx.vcm)"], stop - start, start, stop)[1]))
    worst = 0.0
    for channel in ("i", "q"):
        common = (table[f"v(bb_{channel}p)"] + table[f"v(bb_{channel}n)"]) / 2.0
        _, means = period_averages(t, common, BLOCK_S, start, stop)
        moved = float(np.max(means) - np.min(means))
        if moved > SETTLE_TOLERANCE_V:
            raise MeasurementError(
                f"the {channel.upper()} output common mode moves by {moved * 1e3:.1f} mV in the window, so it has not settled"
            )
        offset = float(np.mean(means)) - vcm
        if abs(offset) > CM_TOLERANCE_V:
            raise MeasurementError(
                f"the {channel.upper()} output common mode sits {offset * 1e3:+.1f} mV from vcm, so the receiver is not at its operating point"
            )
        worst = max(worst, offset, key=abs)
    return worst


def running_gains(folder):
    """Noise gains, conversion gain and harmonic rejection of the running receiver over its last 1 us."""
    table = read_wrdata(folder / RECORD)
    t = table.scale
    stop = t[-1]
    start = stop - WINDOW_S
    if t[0] > start + 1e-9 * WINDOW_S:
        raise MeasurementError(f"{folder / RECORD} runs {(stop - t[0]) * 1e6:.3g} us, shorter than its {WINDOW_S * 1e6:g} us window")
    cm_offset = settled_common_modes(table, start, stop)

    v_i = table["v(bb_ip)"] - table["v(bb_in)"]
    v_q = table["v(bb_qp)"] - table["v(bb_qn)"]
    probe = phasor(t, table[PROBE[0]] - table[PROBE[1]], PROBE_HZ, start, stop)
    if abs(probe) < PROBE_MIN_V:
        raise MeasurementError(
            f"the probe on path 0's OTA input carries {abs(probe) * 1e3:.3g} mV at {PROBE_HZ / 1e6:g} MHz, so it is not driven"
        )
    to_i = phasor(t, v_i, PROBE_HZ, start, stop) / probe
    to_q = phasor(t, v_q, PROBE_HZ, start, stop) / probe

    # per EMF volt behind the 50 ohm source
    tones = hr_tones.rf_frequencies(LO_HZ, TONE_HZ)
    source = abs(phasor(t, table["v(source)"], tones[0], start, stop))
    if not source > 0:
        raise MeasurementError("the running record holds no wanted tone at the source")
    conversion_gain = abs(phasor(t, v_i, TONE_HZ[0], start, stop)) / source

    # the tones' mixed-mode currents into mixer_oct, as rx_hr_tran takes them
    mixer = (table[MIXER_P] - table[MIXER_N]) / 2.0
    levels = tuple(abs(phasor(t, mixer, frequency, start, stop)) for frequency in tones)
    calibration = tuple(abs(phasor(t, mixer, frequency, start, stop))
                        for frequency in hr_tones.calibration_frequencies(LO_HZ, TONE_HZ))
    rejection = hr_tones.sideband_rejection(t, v_i, v_q, start, levels, calibration, TONE_HZ, EMPTY_HZ)

    return Running(path_gains(to_i, to_q), conversion_gain, rejection, cm_offset)


def fold_parts(folder, source_output, hr3_db, hr5_db):
    """Folded noise at 3, 5, 7 and 9 LO over the source's own noise at the LO.

    The measured rejection is a gain ratio per mixer input current, the same
    quantity as the held-on i_d noise, so 3 LO and 5 LO take it as it is.
    """
    ratios = noise_estimate.fold_ratios(folder, source_output)
    parts = {3: ratios[3] * 10 ** (-hr3_db / 10), 5: ratios[5] * 10 ** (-hr5_db / 10)}
    parts.update({harmonic: ratios[harmonic] * weight for harmonic, weight in REMAINING_HARMONICS.items()})
    return dict(sorted(parts.items()))


@dataclass
class Baseband:
    frequency: np.ndarray
    estimate: np.ndarray
    held: np.ndarray
    source: np.ndarray
    parts: dict
    excluded: np.ndarray
    output: np.ndarray
    noise_gain_held: dict
    ota_input: dict


def ota_powers(devices, path):
    names = [name for name in devices if name.startswith(OTA_PATH.format(path))]
    if not names:
        raise MeasurementError(f"the baseband noise has no device of path {path}'s OTA")
    return sum(devices[name] ** 2 for name in names)


def ota_input_noise(folder, frequency, devices):
    """Each path OTA's input noise power density (V^2/Hz) from the held-on .noise."""
    inputs = {}
    for path in PATHS:
        suffix = READ_AT[path]
        if suffix:
            name = f"bb_noise_spectra{suffix}.txt"
            read_frequency, _, read_devices = read_spectra(folder, name)
            same_grid(frequency, read_frequency, folder / name)
        else:
            read_devices = devices
        held = gain_sweep(folder, f"bb_noise_gain_held_{path}{suffix}.txt", frequency)
        inputs[path] = ota_powers(read_devices, path) / held**2
    return inputs


def baseband_noise(folder, running):
    """Noise power densities at the I output (V^2/Hz): every path TIA, the recombiner and the bias mirror."""
    frequency, output, devices = read_spectra(folder)
    transimpedance = gain_sweep(folder, "bb_transimpedance.txt", frequency)
    held_gains = {path: gain_sweep(folder, f"bb_noise_gain_held_{path}.txt", frequency) for path in PATHS}
    ota_input = ota_input_noise(folder, frequency, devices)

    prefixes = [(f"ota_{path}", OTA_PATH.format(path)) for path in PATHS]
    prefixes += [("feedback", TIA_PATH), ("recombiner", RECOMBINER_PATH), ("bias", BIAS_PATH)]
    powers = group_powers(devices, prefixes, frequency, folder / "bb_noise_spectra.txt")

    # each OTA's input noise at the running receiver's noise gain, never below the held-on one
    parts = {}
    for path in PATHS:
        running_gain = np.maximum(abs(running.noise_gains[path]), held_gains[path])
        parts[f"ota_{path}"] = ota_input[path] * running_gain**2
    for group in ("feedback", "recombiner", "bias"):
        parts[group] = powers[group]

    estimate = sum(parts.values())
    held = sum(powers[group] for group, _ in prefixes)
    source = referred_source(frequency, transimpedance, running.conversion_gain, TONE_HZ[0])
    return Baseband(frequency, estimate, held, source, parts, powers["excluded"], output**2, held_gains, ota_input)


def rx_hr_noise(folder):
    rf = noise_estimate.rf_part(folder, HR_RECEIVER)
    running = running_gains(folder)
    fold = fold_parts(folder, rf.source_output, running.rejection.hr3_db, running.rejection.hr5_db)
    baseband = baseband_noise(folder, running)

    def in_band(values, band=BAND_HZ):
        return band_integral(baseband.frequency, values, band)

    source = in_band(baseband.source)
    f_bb = in_band(baseband.estimate) / source
    if not f_bb > 0:
        raise MeasurementError("the baseband noise in band is not positive")

    noise_estimate.report_parts(rf.factor, fold, f_bb,
                                in_band(baseband.estimate, INNER_BAND_HZ) / in_band(baseband.source, INNER_BAND_HZ),
                                in_band(baseband.held) / source)
    for part, values in baseband.parts.items():
        report(f"f_bb_{part}", in_band(values) / source)

    # the four OTAs are one cell, so their noise into I goes with the root sum of squares of their gains
    bandwidth = BAND_HZ[1] - BAND_HZ[0]
    report("noise_gain_running_rss", root_sum_square(running.noise_gains.values()))
    for path in PATHS:
        report(f"noise_gain_running_{path}", abs(running.noise_gains[path]))
        report(f"noise_gain_held_{path}", in_band(baseband.noise_gain_held[path]) / bandwidth)
        report(f"ota_en_{path}_nv_rthz", math.sqrt(in_band(baseband.ota_input[path]) / bandwidth) * 1e9)

    # per volt of EMF behind the 50 ohm source, so about 6 dB below the gain per volt at the matched rf_in
    report("conversion_gain_running_db", 20 * math.log10(running.conversion_gain))
    report("conversion_gain_channel_db", 10 * math.log10(source / bandwidth / (2 * noise_estimate.source_density())))

    rejection = running.rejection
    report("hr3_db", rejection.hr3_db)
    report("hr5_db", rejection.hr5_db)
    report("hr3_read_db", rejection.reading.hr3_db)
    report("hr5_read_db", rejection.reading.hr5_db)
    report("floor_uv", rejection.floor * 1e6)
    report("cm_offset_mv", running.cm_offset * 1e3)

    # LNTA, mixer, source and LO drivers at baseband held on: not baseband noise, so only their share is shown
    report("bb_excluded_pct", 100 * in_band(baseband.excluded) / in_band(baseband.output))

    noise_estimate.report_groups(rf, HR_RECEIVER)
