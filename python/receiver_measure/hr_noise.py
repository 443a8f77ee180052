"""Noise of lnta_rx_hr's recombined I output over the channel, by element."""

import math
import re

import numpy as np

from .noise_table import NOISE_PART, read_noise_spectra, read_printed, report, single_point
from .waveform import MeasurementError, read_wrdata

BAND_HZ = (1e3, 90e3)
TOTAL = "onoise_total"
DEVICE_TOTAL = re.compile(r"^onoise_total(?:\.[a-z]\.|_[a-z]\.)(\S+)$")
GROUPS = (
    ("r_f", r"^xtia_\d+\.xrf[pn]\."),
    ("ota", r"^xtia_\d+\.xota\."),
    ("recombiner", r"^xcomb\."),
    ("bias", r"^xbias\."),
)
OTA_PATH = "xtia_0.xota."
SPOT_HZ = (10e3, 100e3)


def device_totals(values):
    """Integrated output noise of each whole device, in V rms, by device path."""
    devices = {}
    for name, value in values.items():
        match = DEVICE_TOTAL.match(name)
        if match and not NOISE_PART.search(name):
            devices[match.group(1)] = value
    if not devices:
        raise MeasurementError("the noise totals hold no device")
    return devices


def group_shares(devices, total):
    """Each group's share of the output noise power; every noisy device must fall in a group."""
    shares = {group: 0.0 for group, _ in GROUPS}
    for path, value in devices.items():
        for group, pattern in GROUPS:
            if re.search(pattern, path):
                shares[group] += value**2 / total**2
                break
        else:
            if value**2 > 1e-6 * total**2:
                raise MeasurementError(f"noise source {path} fits no group")
    if abs(sum(shares.values()) - 1) > 1e-3:
        raise MeasurementError(f"the groups hold {sum(shares.values()):.4f} of the output noise power, not all of it")
    return shares


def ota_input_noise(folder):
    """Path 0's OTA input noise (V/rtHz) on the sweep's grid, from its devices' output noise and its probe gain."""
    frequency, _, devices = read_noise_spectra(folder / "ota_spectra.txt")
    gain = read_wrdata(folder / "ota_gain.txt")
    if len(gain.scale) != len(frequency) or np.any(np.abs(gain.scale / frequency - 1) > 1e-9):
        raise MeasurementError("ota_gain.txt and ota_spectra.txt use different frequencies")
    ota = [values for name, values in devices.items() if name.startswith(OTA_PATH)]
    if not ota:
        raise MeasurementError(f"ota_spectra.txt has no device under {OTA_PATH}")
    magnitude = np.abs(gain["v_i"])
    if not np.all(magnitude > 0):
        raise MeasurementError("the OTA's input probe passes no signal into the I output somewhere")
    return frequency, np.sqrt(sum(values**2 for values in ota)) / magnitude


def spot(frequency, values, at):
    index = np.flatnonzero(np.abs(frequency / at - 1) < 1e-6)
    if len(index) != 1:
        raise MeasurementError(f"the OTA noise sweep has no point at {at:g} Hz")
    return float(values[index[0]])


def band_average(frequency, values, band=BAND_HZ):
    """Root of the mean noise power density over the band."""
    inside = (frequency >= band[0] * (1 - 1e-6)) & (frequency <= band[1] * (1 + 1e-6))
    if frequency[0] > band[0] * (1 + 1e-6) or frequency[-1] < band[1] * (1 - 1e-6) or np.count_nonzero(inside) < 2:
        raise MeasurementError(f"the OTA noise sweep does not span {band[0]:g} to {band[1]:g} Hz")
    power = np.trapezoid(values[inside] ** 2, frequency[inside])
    return math.sqrt(power / (frequency[inside][-1] - frequency[inside][0]))


def hr_noise(folder):
    values = read_printed(folder / "noise_totals.txt")
    if TOTAL not in values or values[TOTAL] <= 0:
        raise MeasurementError("noise_totals.txt has no positive onoise_total")
    total = values[TOTAL]
    shares = group_shares(device_totals(values), total)
    transimpedance = abs(single_point(read_wrdata(folder / "noise_gain.txt"), "v_i"))
    if transimpedance == 0:
        raise MeasurementError("path 0 passes no signal into the I output")

    density = total / math.sqrt(BAND_HZ[1] - BAND_HZ[0])
    report("output_noise_uv", total * 1e6)
    report("output_density_nv_rthz", density * 1e9)
    report("transimpedance_ohm", transimpedance)
    report("input_noise_pa_rthz", density / transimpedance * 1e12)
    for group, _ in GROUPS:
        report(f"{group}_noise_pct", shares[group] * 100)
    if shares["r_f"] == 0:
        raise MeasurementError("R_F makes no noise, so the recombiner has nothing to be held against")
    report("recombiner_over_r_f", shares["recombiner"] / shares["r_f"])

    frequency, input_noise = ota_input_noise(folder)
    for at in SPOT_HZ:
        report(f"ota_en_{at / 1e3:g}khz_nv_rthz", spot(frequency, input_noise, at) * 1e9)
    report("ota_en_band_nv_rthz", band_average(frequency, input_noise) * 1e9)
