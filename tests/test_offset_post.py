# Offset post script tests
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from germix import benches
from germix import design as design_file

ROOT = design_file.ROOT
POST = ROOT / "benches" / "offset_post.py"

OFFSET = 3.7e-3
PHASES = benches.OFFSET_PHASES


def ripple(phase):
    """A commutated mismatch swing with harmonics, in volts, over LO phase in radians."""
    return 18e-3 * np.tanh(6 * np.sin(phase)) + 2e-3 * np.cos(2 * phase + 0.5)


def write_sweep(folder, offset=OFFSET, phases=PHASES, window=None):
    steps = np.arange(phases + 1, dtype=float)
    difference = offset + ripple(2 * math.pi * steps / phases)
    write_record(folder, "v-sweep", steps, difference)
    window = window or f"0 {phases} {phases}"
    (folder / benches.OFFSET_WINDOW_FILE).write_text(window + "\n")
    return folder


def write_transient(folder, offset=OFFSET, start=489.6, periods=benches.OFFSET_PERIODS, seed=4):
    rng = np.random.default_rng(seed)
    cycles = start - 0.2 + np.concatenate(([0.0], np.cumsum(rng.uniform(0.025, 0.05, 2000))))
    cycles = np.append(cycles[cycles < start + periods], start + periods)
    write_record(folder, "cycles", cycles, offset + ripple(2 * math.pi * cycles))
    (folder / benches.OFFSET_WINDOW_FILE).write_text(f"{start:g} {periods} 1\n")
    return folder


def write_record(folder, abscissa, values, difference):
    common = 0.8 + 5e-3 * np.cos(values)
    table = np.column_stack([values, common + difference / 2, common - difference / 2])
    header = "".join(f" {name:<17}" for name in [abscissa] + benches.OFFSET_VECTORS)
    np.savetxt(folder / benches.OFFSET_RECORD, table, fmt="% .10e", header=header, comments="")


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_SEED="1")
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True,
                            text=True, timeout=120)
    print(result.stdout.strip(), result.stderr.strip())
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


def test_sweep_reads_the_offset(tmp_path):
    print(f"post-processing a {PHASES}-phase sweep with a {OFFSET * 1e3:g} mV offset under an 18 mV swing")
    result, figures = post(write_sweep(tmp_path))
    assert result.returncode == 0
    assert figures["vos_mv"] == pytest.approx(OFFSET * 1e3, rel=0.01)


def test_transient_reads_the_offset(tmp_path):
    print(f"post-processing a transient over {benches.OFFSET_PERIODS} LO periods on uneven steps")
    result, figures = post(write_transient(tmp_path))
    assert result.returncode == 0
    assert figures["vos_mv"] == pytest.approx(OFFSET * 1e3, rel=0.01)


@pytest.mark.parametrize("offset", [-2.5e-3, 6e-3])
def test_sign_follows_the_offset(tmp_path, offset):
    print(f"post-processing an offset of {offset * 1e3:g} mV")
    _, figures = post(write_sweep(tmp_path, offset=offset))
    assert figures["vos_mv"] == pytest.approx(offset * 1e3, rel=0.01)


def expect_failure(folder, message):
    result, figures = post(folder)
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


def test_missing_record_fails(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / benches.OFFSET_RECORD).unlink()
    print("post-processing without a record")
    expect_failure(tmp_path, "does not exist")


def test_missing_window_fails(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / benches.OFFSET_WINDOW_FILE).unlink()
    print("post-processing without a window file")
    expect_failure(tmp_path, "does not exist")


def test_partial_period_fails(tmp_path):
    print("post-processing a window of 31 phase steps over a 32-step period")
    expect_failure(write_sweep(tmp_path, window=f"0 31 {PHASES}"), "not a whole number")


def test_short_sweep_fails(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / benches.OFFSET_RECORD
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:20]) + "\n")
    print("post-processing a sweep cut after 19 phases")
    expect_failure(tmp_path, "before the window end")


def test_garbled_record_fails(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / benches.OFFSET_RECORD
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "?", 1)
    path.write_text("\n".join(lines) + "\n")
    print("post-processing a record with a garbled row")
    expect_failure(tmp_path, "not numeric")


def test_unknown_abscissa_fails(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / benches.OFFSET_RECORD
    path.write_text(path.read_text().replace("v-sweep", "time", 1))
    print("post-processing a record written against time")
    expect_failure(tmp_path, "neither")
