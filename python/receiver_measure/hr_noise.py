"""Noise of lnta_rx_hr's recombined I output over the channel, by element."""

import math
import re

from .noise_table import NOISE_PART, read_printed, report, single_point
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
