"""Harmonic rejection of the eight-phase receiver over one 1 us baseband window."""

import math
from typing import NamedTuple

import numpy as np

from .noise_table import report
from .tones import phasor
from .waveform import MeasurementError, read_wrdata

WINDOW_S = 1e-6
WANTED_HZ = 1e6
THIRD_HZ = 2e6
FIFTH_HZ = 3e6
BASEBAND_HZ = (WANTED_HZ, THIRD_HZ, FIFTH_HZ)

# recombination weights of paths 0, 45, 90 and 135, as hr_comb scales them
ROOT2 = math.sqrt(2.0)
WEIGHTS_I = (ROOT2, 1.0, 0.0, -1.0)
WEIGHTS_Q = (0.0, 1.0, ROOT2, 1.0)
COMBINER_SCALE = 1.0 / (2.0 + ROOT2)

# The image sideband's transfer stands in for the wanted sideband's. Both pass
# the I and Q chains alike, and the image rejection shows how well they match.
MIN_IMAGE_REJECTION_DB = 30.0

# baseband bins where no tone lands, for the floor under the residues
EMPTY_HZ = (4e6, 5e6)

# a commutation run whose three mixer input currents differ more than this is mis-driven
LEVEL_SPREAD = 0.2


def rf_frequencies(lo_hz, baseband=BASEBAND_HZ):
    """RF frequencies of the wanted, 3 LO and 5 LO tones, landing at the three baseband frequencies.

    We put the 3 LO tone below 3 LO and the 5 LO tone above 5 LO. With lo_m
    delayed by m/360 of the period, those sides land with Q leading I by 90
    degrees, as the wanted tone does, so the wanted-sideband sum V_I - j V_Q
    keeps their residue. 3 LO + 2 MHz and 5 LO - 3 MHz would land with Q
    lagging, like the image, and cancel in that sum.
    """
    if not (math.isfinite(lo_hz) and lo_hz > 0):
        raise MeasurementError(f"LO frequency {lo_hz!r} is not a positive number")
    wanted, third, fifth = baseband
    return lo_hz + wanted, 3.0 * lo_hz - third, 5.0 * lo_hz + fifth


class OutputTones(NamedTuple):
    amplitudes: tuple
    gains: tuple
    hr3_db: float
    hr5_db: float


class Rejection(NamedTuple):
    i: OutputTones
    q: OutputTones
    hr3_db: float
    hr5_db: float
    hr3_output: str
    hr5_output: str


def _three(name, values):
    try:
        values = tuple(complex(value) for value in values)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be three numbers, one a tone") from None
    if len(values) != 3:
        raise MeasurementError(f"{name} must be three numbers, one a tone, not {len(values)}")
    for value in values:
        if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value == 0:
            raise MeasurementError(f"{name} holds {value!r}, which is zero or not finite")
    return values


def output_tones(t, v, start, transfer, levels, baseband=BASEBAND_HZ):
    """Tones of one output over the 1 us window from start.

    transfer holds the baseband transfer where the wanted, 3 LO and 5 LO tones
    land, 1, 2 and 3 MHz unless baseband says otherwise (magnitudes are
    used) and levels the source amplitudes of the wanted, 3 LO and 5 LO
    tones, both in any units that are the same for the three tones.
    """
    transfer = _three("transfer", transfer)
    levels = _three("levels", levels)
    for level in levels:
        if level.imag != 0 or level.real <= 0:
            raise MeasurementError(f"source level {level!r} is not a positive number")

    amplitudes = tuple(abs(phasor(t, v, frequency, start, start + WINDOW_S)) for frequency in baseband)
    gains = tuple(amplitude / (abs(h) * level.real) for amplitude, h, level in zip(amplitudes, transfer, levels))
    if gains[0] == 0:
        raise MeasurementError(f"the wanted tone is missing at {baseband[0] / 1e6:g} MHz")
    for name, gain in (("3 LO", gains[1]), ("5 LO", gains[2])):
        if gain == 0:
            raise MeasurementError(f"the {name} tone left nothing at all, so the record can't be right")
    return OutputTones(amplitudes, gains, 20.0 * math.log10(gains[0] / gains[1]), 20.0 * math.log10(gains[0] / gains[2]))


def harmonic_rejection(t, v_i, v_q, start, transfer_i, transfer_q, levels):
    """HR3 and HR5 of the I and Q outputs, each figure the worse of the two."""
    i = output_tones(t, v_i, start, transfer_i, levels)
    q = output_tones(t, v_q, start, transfer_q, levels)
    hr3_output = "I" if i.hr3_db <= q.hr3_db else "Q"
    hr5_output = "I" if i.hr5_db <= q.hr5_db else "Q"
    return Rejection(i, q, min(i.hr3_db, q.hr3_db), min(i.hr5_db, q.hr5_db), hr3_output, hr5_output)


def calibration_frequencies(lo_hz, baseband=BASEBAND_HZ):
    """RF frequencies of the tones that give the receiver's transfer where the 3 LO and 5 LO tones land.

    LO - 2 MHz and LO - 3 MHz land at 2 and 3 MHz in the image sideband, so they
    share those bins with the 3 LO and 5 LO residues but not their sideband.
    """
    if not (math.isfinite(lo_hz) and lo_hz > 0):
        raise MeasurementError(f"LO frequency {lo_hz!r} is not a positive number")
    return lo_hz - baseband[1], lo_hz - baseband[2]


class SidebandRejection(NamedTuple):
    reading: OutputTones
    transfer: tuple
    floor: float
    leaks: tuple
    hr3_db: float
    hr5_db: float


def sideband_rejection(t, v_i, v_q, start, levels, calibration_levels, baseband=BASEBAND_HZ, empty=EMPTY_HZ):
    """HR3 and HR5 in the wanted sideband V_I - j V_Q, each tone against the running receiver's own transfer.

    levels are the RF amplitudes of the wanted, 3 LO and 5 LO tones, and
    calibration_levels those of the tones at LO - 2 and LO - 3 MHz. The
    transfer at 1 MHz is the wanted tone's own, and at 2 and 3 MHz that of the
    calibration tones in the image sideband V_I + j V_Q. With I and Q matched
    both sidebands see the same baseband, which the image rejection shows.
    baseband and empty move the landing bins (1, 2 and 3 MHz) and the floor's
    bins (4 and 5 MHz) for a bench that lays its tones out otherwise.

    A residue may hide under the floor (the larger sideband at 4 and 5 MHz,
    where no tone lands) and under the calibration tone's leak into the wanted
    sideband, taken at the wanted tone's image ratio. hr3_db and hr5_db count
    both against the residue, so they read low rather than high.
    """
    levels = _three("levels", levels)
    try:
        calibration_levels = tuple(float(level) for level in calibration_levels)
    except (TypeError, ValueError):
        raise MeasurementError("calibration levels must be two numbers") from None
    if len(calibration_levels) != 2 or not all(math.isfinite(level) and level > 0 for level in calibration_levels):
        raise MeasurementError(f"calibration levels {calibration_levels!r} are not two positive numbers")

    wanted = np.asarray(v_i) - 1j * np.asarray(v_q)
    image = np.asarray(v_i) + 1j * np.asarray(v_q)
    stop = start + WINDOW_S

    def amplitude(signal, frequency):
        return abs(phasor(t, signal, frequency, start, stop))

    wanted_1 = amplitude(wanted, baseband[0])
    image_1 = amplitude(image, baseband[0])
    if image_1 * 10.0 ** (MIN_IMAGE_REJECTION_DB / 20.0) > wanted_1:
        raise MeasurementError(
            f"the wanted tone is only {20.0 * math.log10(wanted_1 / max(image_1, 1e-300)):.1f} dB above its image sideband, "
            f"so the two sidebands can't stand for each other (at least {MIN_IMAGE_REJECTION_DB:.0f} dB)"
        )
    floor = max(amplitude(signal, frequency) for signal in (wanted, image) for frequency in empty)

    transfer = [wanted_1 / levels[0].real]
    leaks = []
    for frequency, level in zip(baseband[1:], calibration_levels):
        calibration = amplitude(image, frequency)
        transfer.append(calibration / level)
        leaks.append(calibration * image_1 / wanted_1)
    reading = output_tones(t, wanted, start, transfer, levels, baseband)

    bounds = []
    for residue, leak, gain_index in zip(reading.amplitudes[1:], leaks, (1, 2)):
        gain = (residue + floor + leak) / (transfer[gain_index] * levels[gain_index].real)
        bounds.append(20.0 * math.log10(reading.gains[0] / gain))
    return SidebandRejection(reading, tuple(transfer), floor, tuple(leaks), bounds[0], bounds[1])


def recombine(paths):
    """I and Q from the differential outputs of paths 0, 45, 90 and 135."""
    if len(paths) != 4:
        raise MeasurementError(f"recombination takes four paths, not {len(paths)}")
    paths = [np.asarray(path) for path in paths]
    v_i = COMBINER_SCALE * sum(weight * path for weight, path in zip(WEIGHTS_I, paths))
    v_q = COMBINER_SCALE * sum(weight * path for weight, path in zip(WEIGHTS_Q, paths))
    return v_i, v_q


# hr_commutation bench

LO_HZ = 960e6
PATHS = (0, 45, 90, 135)


def hr_commutation(folder):
    table = read_wrdata(folder / "commutation.txt")
    t = table.scale
    start = t[-1] - WINDOW_S
    if start < 0:
        raise MeasurementError(f"the record ends at {t[-1]:.4g} s, shorter than one {WINDOW_S:.0e} s window")
    stop = t[-1]

    # mixed-mode currents into the mixer and out of each path
    i_d = (table["i(vmix_p)"] - table["i(vmix_n)"]) / 2.0
    paths = [(table[f"i(vp{k}_p)"] - table[f"i(vp{k}_n)"]) / 2.0 for k in PATHS]

    levels = tuple(abs(phasor(t, i_d, frequency, start, stop)) for frequency in rf_frequencies(LO_HZ))
    if max(levels) > (1.0 + LEVEL_SPREAD) * min(levels):
        described = ", ".join(f"{level * 1e6:.2f} uA" for level in levels)
        raise MeasurementError(f"the three tones enter the mixer unequal ({described}), so one is not driven")
    for name, level in zip(("wanted", "3lo", "5lo"), levels):
        report(f"mixer_{name}_ua", level * 1e6)

    for k, path in zip(PATHS, paths):
        report(f"path_gain_{k}", abs(phasor(t, path, WANTED_HZ, start, stop)) / levels[0])

    # the loads are resistors, so the baseband transfer is flat
    v_i, v_q = recombine(paths)
    rejection = harmonic_rejection(t, v_i, v_q, start, (1, 1, 1), (1, 1, 1), levels)
    for output, tones in (("i", rejection.i), ("q", rejection.q)):
        report(f"hr3_{output}_db", tones.hr3_db)
        report(f"hr5_{output}_db", tones.hr5_db)
    report("hr3_db", rejection.hr3_db)
    report("hr5_db", rejection.hr5_db)
