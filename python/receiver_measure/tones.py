"""Tone phasors, available power and two-tone intercepts."""

import cmath
import math
from typing import NamedTuple

import numpy as np

from .waveform import MeasurementError

WHOLE_PERIOD_TOLERANCE = 1e-6


def _as_samples(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x)
    if t.ndim != 1 or x.shape != t.shape:
        raise MeasurementError(f"time and signal differ in shape ({t.shape} against {x.shape})")
    if len(t) < 2:
        raise MeasurementError("a waveform needs two or more samples")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(x)):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("the time points do not rise")
    return t, x


def phasor(t, x, frequency, start, stop):
    """Complex peak amplitude of the tone at frequency in x(t) over [start, stop].

    The product with exp(-j w t) is integrated by the trapezoidal rule on the
    simulator's own steps, with the window's ends interpolated, so uneven steps
    are fine. A cosine of amplitude A and phase p gives A exp(j p).
    """
    t, x = _as_samples(t, x)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"tone frequency {frequency!r} is not a positive number")
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise MeasurementError(f"window {start!r} to {stop!r} s is empty or not finite")

    span = stop - start
    slack = 1e-9 * span
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s is not inside the record {t[0]:.6g} to {t[-1]:.6g} s")
    start = max(start, t[0])
    stop = min(stop, t[-1])

    cycles = span * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > WHOLE_PERIOD_TOLERANCE * cycles:
        raise MeasurementError(f"window of {span:.6g} s holds {cycles:.7g} periods of {frequency:.6g} Hz, not a whole number")

    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 4 * whole:
        raise MeasurementError(f"only {np.count_nonzero(inside)} samples for {whole} periods of {frequency:.6g} Hz")
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, x.real)], x[inside].real, [np.interp(stop, t, x.real)])).astype(complex)
    if np.iscomplexobj(x):
        values += 1j * np.concatenate(([np.interp(start, t, x.imag)], x[inside].imag, [np.interp(stop, t, x.imag)]))

    # Time is counted from the window's start to keep the phase argument small.
    offsets = times - start
    kernel = values * np.exp(-2j * math.pi * frequency * offsets)
    integral = np.sum(0.5 * (kernel[1:] + kernel[:-1]) * np.diff(offsets))
    return complex(2.0 * cmath.exp(-2j * math.pi * frequency * start) * integral / span)


def upper_sideband(i_phasor, q_phasor):
    """Wanted-sideband sum V_I - j V_Q, which holds a tone above the LO and cancels its image.

    With lo_90 a quarter of the LO period after lo_0, a tone above the LO
    gives V_Q = j V_I, so this is 2 V_I.
    """
    return i_phasor - 1j * q_phasor


def dbm(watts):
    if not (math.isfinite(watts) and watts > 0):
        raise MeasurementError(f"power {watts!r} W is not positive")
    return 10.0 * math.log10(watts / 1e-3)


def available_power_dbm(source_peak_volts, resistance=50.0):
    """Available power of one tone of open-circuit peak amplitude V behind R, V^2/(8 R), in dBm."""
    if not (math.isfinite(resistance) and resistance > 0):
        raise MeasurementError(f"source resistance {resistance!r} is not positive")
    if not (math.isfinite(source_peak_volts) and source_peak_volts > 0):
        raise MeasurementError(f"source amplitude {source_peak_volts!r} V is not positive")
    return dbm(source_peak_volts**2 / (8.0 * resistance))


def source_peak_volts(power_dbm, resistance=50.0):
    """Open-circuit peak amplitude that makes power_dbm available behind R."""
    if not math.isfinite(power_dbm):
        raise MeasurementError(f"power {power_dbm!r} dBm is not finite")
    return math.sqrt(8.0 * resistance * 1e-3 * 10.0 ** (power_dbm / 10.0))


def intermod_frequencies(f1, f2):
    """Third-order products (2 f1 - f2, 2 f2 - f1)."""
    return 2 * f1 - f2, 2 * f2 - f1


class Intercepts(NamedTuple):
    low_dbm: float
    high_dbm: float
    worse_side: str

    @property
    def worse_dbm(self):
        return min(self.low_dbm, self.high_dbm)


def _magnitude_db(name, value):
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{name} magnitude {value!r} is not a positive number")
    return 20.0 * math.log10(value)


def intercepts(input_dbm, fundamental_low, fundamental_high, im3_low, im3_high):
    """Input-referred third-order intercept on each side, and which side is worse.

    Low is 2 f1 - f2 against the tone at f1, high is 2 f2 - f1 against f2.
    Magnitudes are linear (not dB), input_dbm is the power of one tone.
    """
    if not math.isfinite(input_dbm):
        raise MeasurementError(f"input power {input_dbm!r} dBm is not finite")
    low = input_dbm + (_magnitude_db("low fundamental", fundamental_low) - _magnitude_db("low IM3", im3_low)) / 2.0
    high = input_dbm + (_magnitude_db("high fundamental", fundamental_high) - _magnitude_db("high IM3", im3_high)) / 2.0
    return Intercepts(low, high, "low" if low <= high else "high")


def iip3_dbm(input_dbm, fundamental_low, fundamental_high, im3_low, im3_high):
    """The worse of the two input-referred intercepts, in dBm."""
    return intercepts(input_dbm, fundamental_low, fundamental_high, im3_low, im3_high).worse_dbm


def slope_db_per_db(levels_db, values_db):
    """Least-squares slope of values against levels, both in dB."""
    levels = np.asarray(levels_db, dtype=float)
    values = np.asarray(values_db, dtype=float)
    if len(levels) < 2 or levels.shape != values.shape:
        raise MeasurementError("a slope needs two or more levels with one value each")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise MeasurementError("a level or value of the slope is not finite")
    if np.ptp(levels) == 0:
        raise MeasurementError("the levels of the slope are all equal")
    return float(np.polyfit(levels, values, 1)[0])
