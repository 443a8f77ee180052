"""Recombination weights of lnta_rx_hr's baseband, and the harmonic rejection they give."""

import math

import numpy as np

from .noise_table import report
from .waveform import MeasurementError, read_wrdata

PATHS = (0, 45, 90, 135)
CHANNELS = ("i", "q")
FREQUENCIES_HZ = (100e3, 1e6)
PHASES = 8
HARMONICS = (3, 5)

# I = sqrt2 v0 + v45 - v135 and Q = sqrt2 v90 + v45 + v135, over 2 + sqrt2
NOMINAL = np.array([[math.sqrt(2), 1.0, 0.0, -1.0], [0.0, 1.0, math.sqrt(2), 1.0]]) / (2.0 + math.sqrt(2))
UNIT_WEIGHT = 1.0 / (2.0 + math.sqrt(2))


def read_weights(folder):
    """Gains of every path into I and Q, as {frequency: 2 x 4 complex array}."""
    weights = {frequency: np.zeros((2, len(PATHS)), dtype=complex) for frequency in FREQUENCIES_HZ}
    for column, path in enumerate(PATHS):
        table = read_wrdata(folder / f"weights_{path}.txt")
        frequencies = table.scale
        for frequency in FREQUENCIES_HZ:
            rows = np.nonzero(np.isclose(frequencies, frequency, rtol=1e-6))[0]
            if len(rows) != 1:
                raise MeasurementError(f"weights_{path}.txt holds {len(rows)} points at {frequency:g} Hz, it should hold one")
            for row, channel in enumerate(CHANNELS):
                weights[frequency][row, column] = table[f"v_{channel}"][rows[0]]
    return weights


def gain_errors(weights):
    """Error of each path's gain into each output, in percent, against the nominal shares.

    The reference is the mean of measured over nominal across the nonzero
    shares, so a gain common to every path drops out. A share that should be
    zero is held against a unit weight.
    """
    weights = np.asarray(weights, dtype=complex)
    nonzero = NOMINAL != 0
    ratios = weights[nonzero] / NOMINAL[nonzero]
    reference = np.mean(ratios)
    if abs(reference) == 0 or not np.isfinite(reference):
        raise MeasurementError("the paths pass no signal into the outputs")
    scaled = weights / reference
    errors = np.empty(NOMINAL.shape)
    errors[nonzero] = np.abs(scaled[nonzero] / NOMINAL[nonzero] - 1.0)
    errors[~nonzero] = np.abs(scaled[~nonzero]) / UNIT_WEIGHT
    return errors * 100.0


def commutation(harmonic):
    """Fourier coefficient of each path's commutation at one LO harmonic.

    Path k conducts with a plus sign during phase k and a minus sign during
    phase k + 4, each an eighth of the period wide.
    """
    coefficients = []
    for k in range(len(PATHS)):
        total = 0j
        for slot, sign in ((k, 1.0), (k + PHASES // 2, -1.0)):
            start, stop = slot / PHASES, (slot + 1) / PHASES
            total += sign * (np.exp(-2j * math.pi * harmonic * stop) - np.exp(-2j * math.pi * harmonic * start)) / (-2j * math.pi * harmonic)
        coefficients.append(total)
    return np.array(coefficients)


def outputs(weights, harmonic, upper):
    """I and Q phasors for a tone just above (upper) or below one LO harmonic."""
    coefficients = commutation(harmonic)
    drive = np.conj(coefficients) if upper else coefficients
    return np.asarray(weights, dtype=complex) @ drive


def harmonic_rejection_db(weights, harmonic):
    """Wanted conversion against a harmonic's conversion in the worse channel, in dB.

    The wanted figure is |V_I - j V_Q| / 2 for a tone above the LO, the
    receiver's conversion gain. The harmonic is taken on either side of n LO,
    in I and in Q, and the largest counts.
    """
    v_i, v_q = outputs(weights, 1, True)
    wanted = abs(v_i - 1j * v_q) / 2.0
    if wanted == 0:
        raise MeasurementError("the weights pass no wanted signal")
    unwanted = max(abs(value) for upper in (True, False) for value in outputs(weights, harmonic, upper))
    return 20.0 * math.log10(wanted / max(unwanted, wanted * 1e-15))


def hr_weights(folder):
    weights = read_weights(folder)
    errors = {}
    rejections = {harmonic: [] for harmonic in HARMONICS}
    for frequency in FREQUENCIES_HZ:
        label = f"{frequency / 1e3:g}khz" if frequency < 1e6 else f"{frequency / 1e6:g}mhz"
        errors[frequency] = gain_errors(weights[frequency])
        for row, channel in enumerate(CHANNELS):
            for column, path in enumerate(PATHS):
                report(f"error_{label}_{channel}_{path}_pct", errors[frequency][row, column])
        report(f"gain_error_{label}_pct", float(np.max(errors[frequency])))
        for harmonic in HARMONICS:
            rejection = harmonic_rejection_db(weights[frequency], harmonic)
            rejections[harmonic].append(rejection)
            report(f"hr{harmonic}_{label}_db", rejection)
    report("gain_error_pct", max(float(np.max(value)) for value in errors.values()))
    for harmonic in HARMONICS:
        report(f"hr{harmonic}_db", min(rejections[harmonic]))
