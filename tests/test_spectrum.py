# Coherent spectrum tests
import math

import numpy as np
import pytest

from germix import spectrum

F_RF = 2.45e9
F_LO = 2.448e9
F_IF = 2e6
START = 0.3e-6
LENGTH = 0.5e-6
POINTS = 2 ** 17
COLUMNS = ["time", "v(a)", "v(b)"]


def uneven_time(start, stop, max_step, seed=1):
    """Return time points with steps between half and all of max_step, as ngspice takes them."""
    rng = np.random.default_rng(seed)
    count = int((stop - start) / max_step * 1.6) + 16
    steps = max_step * rng.uniform(0.5, 1.0, count)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def tone(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + phase)


def write_wrdata(path, columns, names=COLUMNS):
    """Write columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<17}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f" {value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# Whole periods

def test_whole_periods_accepted():
    print("checking RF, LO and IF over 0.5 us")
    spectrum.check_coherent(LENGTH, [F_RF, F_LO, F_IF])


@pytest.mark.parametrize("length, frequency", [(0.4999e-6, F_RF), (LENGTH, 2.4501e9),
                                               (LENGTH, 1.5e6)])
def test_partial_period_fails(length, frequency):
    print(f"checking {frequency:.6g} Hz over {length:.6g} s")
    with pytest.raises(spectrum.SpectrumError, match="not a whole number"):
        spectrum.check_coherent(length, [F_IF, frequency])


# Bin amplitude

def test_amplitude_of_uniform_tone():
    grid = START + LENGTH / POINTS * np.arange(POINTS)
    samples = 0.2 + tone(grid, 3e-3, F_RF, 0.4) + tone(grid, 0.3, F_LO) + tone(grid, 5e-3, F_IF, 1.1)
    print("reading RF, IF and DC bins of an exact record")
    assert abs(spectrum.amplitude(samples, LENGTH, F_RF)) == pytest.approx(3e-3, rel=1e-9)
    assert abs(spectrum.amplitude(samples, LENGTH, F_IF)) == pytest.approx(5e-3, rel=1e-9)
    assert spectrum.amplitude(samples, LENGTH, 0.0).real == pytest.approx(0.2, rel=1e-9)


def test_amplitude_off_grid_fails():
    samples = np.zeros(POINTS)
    print("asking for 2.4501 GHz, between bins")
    with pytest.raises(spectrum.SpectrumError, match="not on the"):
        spectrum.amplitude(samples, LENGTH, 2.4501e9)
    print("asking for a bin above Nyquist")
    with pytest.raises(spectrum.SpectrumError, match="outside"):
        spectrum.amplitude(np.zeros(1024), LENGTH, F_RF)


# Resampling of uneven steps

def test_uneven_steps_resampled():
    time = uneven_time(START - 20e-12, START + LENGTH, 1 / (64 * F_LO))
    values = tone(time, 3e-3, F_RF, 0.7) + tone(time, 0.3, F_LO) + tone(time, 5e-3, F_IF, 0.2)
    print(f"resampling {time.size} uneven points onto {POINTS}")
    samples = spectrum.resample(time, values, START, LENGTH, POINTS)

    # Interpolation error of the strong LO spreads over all bins and leaves 5e-5 on the IF
    assert abs(spectrum.amplitude(samples, LENGTH, F_IF)) == pytest.approx(5e-3, rel=1e-4)

    # Linear interpolation loses about (pi f h)^2 / 3 of a tone at step h, 0.05 % here
    assert abs(spectrum.amplitude(samples, LENGTH, F_RF)) == pytest.approx(3e-3, rel=1e-3)


def test_resample_short_record_fails():
    time = uneven_time(START, START + 0.9 * LENGTH, 1 / (64 * F_LO))
    print("resampling a record that stops at 90 % of the window")
    with pytest.raises(spectrum.SpectrumError, match="before the window end"):
        spectrum.resample(time, np.zeros_like(time), START, LENGTH, POINTS)
    print("resampling a record that starts late")
    with pytest.raises(spectrum.SpectrumError, match="after the window start"):
        spectrum.resample(time + 1e-9, np.zeros_like(time), START, LENGTH, POINTS)


# Second method

def test_fft_matches_least_squares_fit():
    time = uneven_time(START - 20e-12, START + LENGTH, 1 / (64 * F_LO), seed=7)
    values = (0.5 + tone(time, 0.3, 2 * F_LO, 0.3) + tone(time, 3e-3, F_RF, 0.9)
              + tone(time, 17.5e-3, F_IF, 2.0))
    samples = spectrum.resample(time, values, START, LENGTH, POINTS)
    by_fft = abs(spectrum.amplitude(samples, LENGTH, F_IF))

    # Fit DC and a sine and cosine of every tone to the raw uneven points in the window
    inside = (time >= START) & (time < START + LENGTH)
    t = time[inside]
    basis = [np.ones_like(t)]
    for frequency in (F_IF, F_RF, 2 * F_LO):
        basis += [np.cos(2 * math.pi * frequency * t), np.sin(2 * math.pi * frequency * t)]
    weights, *_ = np.linalg.lstsq(np.column_stack(basis), values[inside], rcond=None)
    by_fit = math.hypot(weights[1], weights[2])
    print(f"IF by FFT {by_fft * 1e3:.6f} mV, by least squares {by_fit * 1e3:.6f} mV")
    assert by_fft == pytest.approx(by_fit, rel=1e-3)


# Waveform file reader

def test_read_wrdata(tmp_path):
    time = uneven_time(START - 20e-12, START + LENGTH, 1 / (16 * F_LO))
    path = tmp_path / "waves.txt"
    write_wrdata(path, [time, np.sin(time), np.cos(time)])
    print(f"reading {time.size} rows")
    record = spectrum.read_wrdata(path, ["time", "V(A)", "v(b)"], START, LENGTH)
    assert sorted(record) == ["time", "v(a)", "v(b)"]
    assert np.allclose(record["time"], time, rtol=1e-9)


def test_read_missing_file_fails(tmp_path):
    print("reading a file that is not there")
    with pytest.raises(spectrum.SpectrumError, match="does not exist"):
        spectrum.read_wrdata(tmp_path / "waves.txt", COLUMNS)


@pytest.mark.parametrize("name, edit, message", [
    ("empty", lambda lines: [], "is empty"),
    ("header only", lambda lines: lines[:1], "0 data rows"),
    ("wrong header", lambda lines: [" time v(b) v(a)"] + lines[1:], "header"),
    ("text line", lambda lines: lines[:5] + ["Error: timestep too small"] + lines[5:], "columns"),
    ("word in a row", lambda lines: lines[:5] + [" 1e-7 abc 0.1"] + lines[5:], "not numeric"),
    ("nan value", lambda lines: lines[:5] + [" 1e-7 nan 0.1"] + lines[5:], "not finite"),
    ("short row", lambda lines: lines[:5] + [" 1e-7 0.1"] + lines[5:], "columns"),
    ("cut short", lambda lines: lines[: len(lines) // 2], "before the window end"),
    ("time reversed", lambda lines: lines[:1] + lines[1:][::-1], "backwards"),
])
def test_read_bad_file_fails(tmp_path, name, edit, message):
    time = uneven_time(START - 20e-12, START + LENGTH, 1 / (16 * F_LO))
    path = tmp_path / "waves.txt"
    write_wrdata(path, [time, np.sin(time), np.cos(time)])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    print(f"reading a file with {name}")
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.read_wrdata(path, COLUMNS, START, LENGTH)
