# Coherent transient spectrum
import math
from pathlib import Path

import numpy as np

# Tone power as A^2 / (2 * 50 ohm) of the differential peak amplitude A
DBM_REFERENCE_OHM = 50.0


def amplitude_dbm(amplitude):
    """Return the power of a differential peak amplitude A as A^2 / (2 * 50 ohm), in dBm."""
    return 10 * math.log10(amplitude ** 2 / (2 * DBM_REFERENCE_OHM * 1e-3))


def amplitude_of(dbm):
    """Return the differential peak amplitude A of a tone of dbm, the inverse of amplitude_dbm."""
    return math.sqrt(2 * DBM_REFERENCE_OHM * 1e-3 * 10 ** (dbm / 10))


# Whole-period tolerance in cycles
CYCLE_TOLERANCE = 1e-6

# Allow a few 1e-16 s at the window edges, because wrdata rounds the time column and the last
# point can read short of the window end
EDGE_TOLERANCE = 1e-8


class SpectrumError(ValueError):
    pass


def check_coherent(length, frequencies):
    """Raise unless the window holds a whole number of periods of every tone."""
    if not length > 0:
        raise SpectrumError(f"window length must be positive, got {length!r}")
    for frequency in frequencies:
        cycles = frequency * length
        if not math.isfinite(cycles) or abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
            raise SpectrumError(f"a {length:.6g} s window holds {cycles:.9g} periods of "
                                f"{frequency:.9g} Hz, not a whole number")


def bin_index(length, frequency, points):
    """Return the rectangular-window bin of a tone, which must sit exactly on the grid."""
    cycles = frequency * length
    index = round(cycles)
    if not math.isfinite(cycles) or abs(cycles - index) > CYCLE_TOLERANCE:
        raise SpectrumError(f"{frequency:.9g} Hz is not on the {1 / length:.6g} Hz bin grid")
    if index < 0 or 2 * index >= points:
        raise SpectrumError(f"{frequency:.9g} Hz is outside 0 to {points / (2 * length):.6g} Hz "
                            f"for {points} points")
    return index


def resample(time, values, start, length, points):
    """Interpolate a record linearly onto points uniform steps over [start, start + length)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise SpectrumError("a record needs matching time and value columns of two rows or more")
    if np.any(np.diff(time) < 0):
        raise SpectrumError("record time goes backwards")
    check_coverage(time, start, length)
    step = length / points
    grid = start + step * np.arange(points)
    return np.interp(grid, time, values)


def check_coverage(time, start, length):
    """Raise unless the record spans the whole window, so that a cut run cannot pass."""
    edge = EDGE_TOLERANCE * length
    if time[0] > start + edge:
        raise SpectrumError(f"record starts at {time[0]:.9g} s, after the window start {start:.9g} s")
    if time[-1] < start + length - edge:
        raise SpectrumError(f"record ends at {time[-1]:.9g} s, before the window end "
                            f"{start + length:.9g} s")


def amplitudes(samples):
    """Return the complex peak amplitude of every bin from DC to below Nyquist."""
    samples = np.asarray(samples, dtype=float)
    points = samples.size
    spectrum = np.fft.rfft(samples) * (2.0 / points)
    spectrum[0] /= 2.0
    return spectrum[: (points + 1) // 2]


def amplitude(samples, length, frequency):
    """Return the complex peak amplitude of one tone in a uniformly sampled window."""
    samples = np.asarray(samples, dtype=float)
    return amplitudes(samples)[bin_index(length, frequency, samples.size)]


def read_wrdata(path, names, start=None, length=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy columns keyed by the header names, in lower case. With start and
    length given, the time column must cover that window.
    """
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"waveform file {path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise SpectrumError(f"waveform file {path} is empty")

    # Check the header against the expected vectors
    expected = [name.lower() for name in names]
    header = [name.lower() for name in lines[0]]
    if header != expected:
        raise SpectrumError(f"{path}: header {' '.join(lines[0])!r} is not {' '.join(names)!r}")

    # Parse every row, refusing anything that is not a finite number
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(expected):
            raise SpectrumError(f"{path}:{number}: {len(fields)} columns, expected {len(expected)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not numeric: {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise SpectrumError(f"{path}:{number}: not finite: {' '.join(fields)!r}")
        rows.append(row)
    if len(rows) < 2:
        raise SpectrumError(f"waveform file {path} holds {len(rows)} data rows")

    table = np.array(rows)
    columns = {name: table[:, index] for index, name in enumerate(expected)}
    time = columns[expected[0]]
    if np.any(np.diff(time) < 0):
        raise SpectrumError(f"{path}: time goes backwards")
    if start is not None and length is not None:
        try:
            check_coverage(time, start, length)
        except SpectrumError as error:
            raise SpectrumError(f"{path}: {error}") from None
    return columns
