"""Post script of rf_noise: the I output's noise figure at 960 MHz as F_rf + F_fold + F_bb."""

import math
from dataclasses import dataclass

import numpy as np

from . import noise_table
from .noise_table import BOLTZMANN, DUMMY_SHARE_MAX, RECEIVER, SOURCE_K, SOURCE_OHM, report
from .waveform import MeasurementError, phasor, read_wrdata

HARMONICS = (3, 5, 7, 9)

PROBE_HZ = 1e6
PROBE_V = 1e-3
RF_HZ = 962e6
LANDING_HZ = 2e6
RUNNING_WINDOW_S = 1e-6

BAND_HZ = (1e3, 90e3)
INNER_BAND_HZ = (1e3, 15e3)
BAND_POINTS = 4001
SUM_TOLERANCE = 1e-3
GRID_TOLERANCE = 1e-6

OTA_PATH = "xrx.xtia_i.xota."
TIA_PATH = "xrx.xtia_i."
BIAS_PATH = "xrx.xbias."

DENSITY_TABLE = "bb_density.txt"
DENSITY_COLUMNS = ("bb_noise", "source_noise", "ota_held_noise", "feedback_noise")


@dataclass
class RfPart:
    factor: float
    source_output: float
    source_k: float
    shares: dict


@dataclass
class Running:
    noise_gain: float
    conversion_gain: float


@dataclass
class Baseband:
    frequency: np.ndarray
    estimate: np.ndarray
    held: np.ndarray
    source: np.ndarray
    ota_scaled: np.ndarray
    ota_held: np.ndarray
    feedback: np.ndarray
    bias: np.ndarray
    excluded: np.ndarray
    output: np.ndarray
    noise_gain_held: np.ndarray


def source_density():
    return 4 * BOLTZMANN * SOURCE_K * SOURCE_OHM


def rf_part(folder, receiver=RECEIVER):
    """F_rf and the noise groups' shares of i_d at the LO, with the source's own output noise."""
    output, referred, devices = noise_table.read_noise_summary(folder / "noise_contributions.txt")
    if referred <= 0 or output <= 0:
        raise MeasurementError("the noise totals are not positive")
    gain = output / referred
    total_power = output**2
    if abs(sum(value**2 for value in devices.values()) / total_power - 1) > SUM_TOLERANCE:
        raise MeasurementError("the device contributions do not add up to the output noise")
    if not devices.get("rsource", 0) > 0:
        raise MeasurementError("the noise table has no output noise of rsource")

    shares, members = noise_table.group_shares(folder, devices, total_power, receiver)
    for group in receiver.names:
        if members[group] == 0 and group not in receiver.optional:
            raise MeasurementError(f"no device of group {group} in the noise table")

    # the source must sit at 290 K, whatever the circuit's temperature
    source_k = shares["source"] * total_power / gain**2 / (4 * BOLTZMANN * SOURCE_OHM)
    if abs(source_k - SOURCE_K) > 0.5:
        raise MeasurementError(f"the source resistor makes the noise of {source_k:.1f} K, not {SOURCE_K:.0f} K")

    return RfPart(referred**2 / source_density(), devices["rsource"], source_k, shares)


def report_groups(rf, receiver=RECEIVER):
    report("source_k", rf.source_k)
    for group in receiver.names:
        report(f"{group}_noise_pct", 100 * rf.shares[group])

    # a dummy has every terminal on a rail, so noise from one means a wrong tie
    if rf.shares["dummy"] > DUMMY_SHARE_MAX:
        raise MeasurementError(f"the dummy devices make {100 * rf.shares['dummy']:.3g}% of the output noise")


def fold_ratios(folder, source_output, harmonics=HARMONICS):
    """i_d noise power at each odd LO harmonic over the source's own i_d noise power at the LO."""
    ratios = {}
    for harmonic in harmonics:
        path = folder / f"noise_lo{harmonic}.txt"
        values = noise_table.read_printed(path)
        if "onoise_spectrum" not in values:
            raise MeasurementError(f"{path} has no onoise_spectrum")
        output = values["onoise_spectrum"]
        if not output > 0:
            raise MeasurementError(f"{path}: the output noise {output!r} is not positive")
        ratios[harmonic] = (output / source_output) ** 2
    return ratios


def fold_parts(folder, source_output):
    """Folded noise of each odd LO harmonic over the source's own output noise, with a 25% mixer's 1/n conversion."""
    return {harmonic: ratio / harmonic**2 for harmonic, ratio in fold_ratios(folder, source_output).items()}


def running_gains(folder):
    """Noise gain of the I OTA and gain per EMF volt of the I channel with the LO running."""
    table = read_wrdata(folder / "bb_running.txt")
    t = table.scale
    stop = t[-1]
    start = stop - RUNNING_WINDOW_S
    v_i = table["v(bb_ip)"] - table["v(bb_in)"]
    probe = phasor(t, v_i, PROBE_HZ, start, stop)
    landed = phasor(t, v_i, LANDING_HZ, start, stop)
    source = phasor(t, table["v(source)"], RF_HZ, start, stop)
    if not abs(source) > 0 or not abs(probe) > 0:
        raise MeasurementError("the running record holds no RF tone at the source or no probe tone at the I output")
    return Running(abs(probe) / PROBE_V, abs(landed) / abs(source))


def read_sweep(path):
    table = read_wrdata(path)
    return table.scale, table["v_out"]


def same_grid(frequency, other, path):
    if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=GRID_TOLERANCE, atol=0):
        raise MeasurementError(f"{path} is not on the frequency grid of the baseband noise")


def interpolate(frequency, values, at):
    """Log-log interpolation of a density or gain on the dec grid.

    A density that reaches zero somewhere (a group without noise) is interpolated
    linearly against log f instead, because its logarithm does not exist.
    """
    if np.all(values > 0):
        return np.exp(np.interp(np.log(at), np.log(frequency), np.log(values)))
    return np.interp(np.log(at), np.log(frequency), values)


def band_integral(frequency, values, band):
    low, high = band
    if low < frequency[0] * (1 - GRID_TOLERANCE) or high > frequency[-1] * (1 + GRID_TOLERANCE):
        raise MeasurementError(f"the band {low:g} to {high:g} Hz is not inside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    points = np.geomspace(low, high, BAND_POINTS)
    return float(np.trapezoid(interpolate(frequency, values, points), points))


def read_spectra(folder, name="bb_noise_spectra.txt"):
    """Frequencies, output noise and each device's output noise at baseband, checked to add up."""
    spectra_path = folder / name
    frequency, output, devices = noise_table.read_noise_spectra(spectra_path)
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{spectra_path}: the frequencies do not rise")
    if not np.all(output > 0):
        raise MeasurementError(f"{spectra_path}: the output noise is not positive everywhere")

    # every device noise must be accounted for, as at RF
    total = sum(values**2 for values in devices.values())
    worst = float(np.max(np.abs(total / output**2 - 1)))
    if worst > SUM_TOLERANCE:
        raise MeasurementError(f"the device contributions do not add up to the baseband output noise (off by {worst:.3g})")
    return frequency, output, devices


def gain_sweep(folder, name, frequency):
    """Magnitude of an .ac sweep on the baseband noise's grid, which must be nonzero everywhere."""
    path = folder / name
    sweep_frequency, values = read_sweep(path)
    same_grid(frequency, sweep_frequency, path)
    values = np.abs(values)
    if not np.all(values > 0):
        raise MeasurementError(f"{path} is zero somewhere")
    return values


def referred_source(frequency, transimpedance, conversion_gain, landing_hz):
    """Source noise density at the I output, both sidebands, with the running gain at landing_hz and the held-on shape."""
    if not frequency[0] <= landing_hz <= frequency[-1]:
        raise MeasurementError(f"the baseband sweep does not reach {landing_hz:g} Hz")
    landing = interpolate(frequency, transimpedance, np.array([landing_hz]))[0]
    return 2 * source_density() * (conversion_gain * transimpedance / landing) ** 2


def group_powers(devices, prefixes, frequency, where, of=""):
    """Output noise power of each group of devices, by the first path prefix that a device's name starts with.

    Every group must hold a device; what no prefix takes goes into "excluded".
    """
    members = {group: [] for group, _ in prefixes}
    members["excluded"] = []
    for name in devices:
        group = next((group for group, prefix in prefixes if name.startswith(prefix)), "excluded")
        members[group].append(name)
    for group, _ in prefixes:
        if not members[group]:
            raise MeasurementError(f"{where} has no device of the {group} group{of}")
    return {group: sum(devices[name] ** 2 for name in names) if names else np.zeros_like(frequency)
            for group, names in members.items()}


def baseband_noise(folder, running):
    """Noise power densities at the I output (V^2/Hz), the estimate beside its held-on parts."""
    frequency, output, devices = read_spectra(folder)
    transimpedance = gain_sweep(folder, "bb_transimpedance.txt", frequency)
    noise_gain_held = gain_sweep(folder, "bb_noise_gain_held.txt", frequency)

    # I TIA and bias mirror, the rest held on
    powers = group_powers(devices, (("ota", OTA_PATH), ("feedback", TIA_PATH), ("bias", BIAS_PATH)), frequency,
                          folder / "bb_noise_spectra.txt", " of the I channel")

    noise_gain = np.maximum(running.noise_gain, noise_gain_held)
    ota_scaled = powers["ota"] * (noise_gain / noise_gain_held) ** 2
    estimate = ota_scaled + powers["feedback"] + powers["bias"]
    held = powers["ota"] + powers["feedback"] + powers["bias"]

    # both sidebands of the source noise land on I
    source = referred_source(frequency, transimpedance, running.conversion_gain, LANDING_HZ)

    return Baseband(frequency, estimate, held, source, ota_scaled, powers["ota"], powers["feedback"], powers["bias"],
                    powers["excluded"], output**2, noise_gain_held)


def write_density(folder, baseband):
    columns = [baseband.frequency, baseband.estimate, baseband.source, baseband.ota_held, baseband.feedback + baseband.bias]
    data = np.column_stack([columns[0]] + [np.sqrt(values) for values in columns[1:]])
    header = " ".join(("frequency",) + DENSITY_COLUMNS)
    np.savetxt(folder / DENSITY_TABLE, data, fmt="%.10e", header=header, comments="")


def report_parts(f_rf, fold, f_bb, f_bb_inner, f_bb_held):
    """The estimate F_rf + F_fold + F_bb in dB, and each part."""
    f_fold = sum(fold.values())
    report("nf_db", 10 * math.log10(f_rf + f_fold + f_bb))
    report("nf_rf_db", 10 * math.log10(f_rf))
    report("nf_rf_bb_db", 10 * math.log10(f_rf + f_bb))
    report("f_rf", f_rf)
    report("f_fold", f_fold)
    for harmonic, part in fold.items():
        report(f"f_fold_{harmonic}", part)
    report("f_bb", f_bb)
    report("f_bb_inner", f_bb_inner)
    report("f_bb_held", f_bb_held)


def rf_noise(folder):
    rf = rf_part(folder)
    fold = fold_parts(folder, rf.source_output)
    running = running_gains(folder)
    baseband = baseband_noise(folder, running)
    write_density(folder, baseband)

    def in_band(values, band=BAND_HZ):
        return band_integral(baseband.frequency, values, band)

    source = in_band(baseband.source)
    estimate = in_band(baseband.estimate)
    f_bb = estimate / source
    if not f_bb > 0:
        raise MeasurementError("the baseband noise in band is not positive")

    report_parts(rf.factor, fold, f_bb, in_band(baseband.estimate, INNER_BAND_HZ) / in_band(baseband.source, INNER_BAND_HZ),
                 in_band(baseband.held) / source)
    report("noise_gain_running", running.noise_gain)
    report("noise_gain_held", in_band(baseband.noise_gain_held) / (BAND_HZ[1] - BAND_HZ[0]))

    # per volt of EMF behind the 50 ohm source, so about 6 dB below the gain per volt at the matched rf_in
    report("conversion_gain_running_db", 20 * math.log10(running.conversion_gain))

    report("bb_ota_pct", 100 * in_band(baseband.ota_scaled) / estimate)
    report("bb_feedback_pct", 100 * in_band(baseband.feedback) / estimate)
    report("bb_bias_pct", 100 * in_band(baseband.bias) / estimate)

    # LNTA, mixer, source and Q TIA at baseband held on: not baseband noise, so only their share is shown
    report("bb_excluded_pct", 100 * in_band(baseband.excluded) / in_band(baseband.output))

    report_groups(rf)
