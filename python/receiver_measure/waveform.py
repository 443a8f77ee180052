"""Reading ngspice wrdata tables, and phasors and period averages of sampled waveforms."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A bench wrote no data, or data that cannot be measured."""


class Table:
    """Columns of one wrdata file, by vector name; complex vectors keep their imaginary part."""

    def __init__(self, scale, columns):
        self.scale = scale
        self.columns = columns

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise MeasurementError(f"vector {name!r} is missing (have {sorted(self.columns)})") from None


def read_wrdata(path):
    """Read a table written with wr_vecnames and wr_singlescale set.

    A name that stands twice in a row is a complex vector (real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds no data rows")

    header = lines[0].split()
    names = []
    complex_flags = []
    position = 1
    while position < len(header):
        name = header[position]
        if position + 1 < len(header) and header[position + 1] == name:
            names.append(name)
            complex_flags.append(True)
            position += 2
        else:
            names.append(name)
            complex_flags.append(False)
            position += 1

    # numpy's parser first, which is several times faster on a long
    # transient; a table that it refuses is read again line by line to name the fault
    try:
        data = np.loadtxt(lines[1:], dtype=float, comments=None, ndmin=2)
        if data.shape[1] != len(header):
            raise ValueError
    except ValueError:
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}") from None
            try:
                [float(field) for field in fields]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        raise MeasurementError(f"{path} can't be read as a table") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")

    columns = {}
    position = 1
    for name, is_complex in zip(names, complex_flags):
        if is_complex:
            columns[name] = data[:, position] + 1j * data[:, position + 1]
            position += 2
        else:
            columns[name] = data[:, position]
            position += 1
    return Table(data[:, 0], columns)


def window(t, start, stop):
    """Indices of the samples in [start, stop], which must be covered by the record."""
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15 or stop <= start:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is not inside the record {t[0]:.4g} to {t[-1]:.4g} s")
    inside = np.nonzero((t >= start - 1e-15) & (t <= stop + 1e-15))[0]
    if len(inside) < 8:
        raise MeasurementError(f"only {len(inside)} samples between {start:.4g} and {stop:.4g} s")
    return inside


def phasor(t, x, frequency, start, stop):
    """Complex peak amplitude of x at one frequency over [start, stop].

    The window should hold whole periods of every tone present. Integration is
    trapezoidal on the simulator's own time points, so uneven steps are fine.
    A cosine of amplitude A and phase p gives A*exp(j*p).
    """
    inside = window(t, start, stop)
    ts = t[inside]
    xs = x[inside]
    kernel = xs * np.exp(-2j * math.pi * frequency * ts)
    return 2.0 * np.trapezoid(kernel, ts) / (ts[-1] - ts[0])


def period_averages(t, x, period, start, stop):
    """Mean of x over each whole period from start; returns (end times, means)."""
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasurementError(f"no whole period of {period:.4g} s between {start:.4g} and {stop:.4g} s")
    window(t, start, start + count * period)

    # integral at the period edges, from the running trapezoidal integral
    running = np.concatenate(([0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))))
    edges = start + period * np.arange(count + 1)
    integral = np.interp(edges, t, running)
    return edges[1:], np.diff(integral) / period
