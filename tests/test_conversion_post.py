# Conversion bench tests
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
POST = ROOT / "benches" / "conversion_post.py"

F_RF = 2.45e9
F_LO = 2.448e9
F_IF = 2e6
F_IMAGE = 2.446e9
START = 0.3e-6
LENGTH = 0.5e-6
RF_AMPLITUDE = 3.16228e-3
IF_AMPLITUDE = 17.5e-3
IDD = 2.5e-3


def uneven_time(max_step, seed):
    """Return time points over the window and a guard before it, with uneven steps."""
    rng = np.random.default_rng(seed)
    begin, stop = START - 4 * max_step, START + LENGTH
    count = int((stop - begin) / max_step * 1.6) + 16
    time = begin + np.concatenate(([0.0], np.cumsum(max_step * rng.uniform(0.5, 1.0, count))))
    return np.append(time[time < stop], stop)


def write_run(folder, rf_amplitude=RF_AMPLITUDE, if_amplitude=IF_AMPLITUDE, f_rf=F_RF,
              extra_rf=None, uniform=False, window=(START, LENGTH), seed=3, if_dc=0.0):
    """Write a mixer-like record and window file as the conversion deck leaves them."""
    max_step = 1 / (64 * F_LO)
    if uniform:
        time = START - 4 * max_step + max_step * np.arange(int(LENGTH / max_step) + 6)
    else:
        time = uneven_time(max_step, seed)
    phase = 2 * math.pi * time

    # Build the pins: RF with LO feedthrough, IF with LO ripple, supply with 2 LO ripple
    rf = rf_amplitude * np.sin(f_rf * phase) + 1e-3 * np.sin(F_LO * phase + 0.3)
    if extra_rf:
        rf += extra_rf[0] * np.sin(extra_rf[1] * phase)
    rf_common = 1e-3 * np.sin(2 * F_LO * phase)
    if_ = if_dc + if_amplitude * np.cos(F_IF * phase + 0.8) + 2e-3 * np.sin(2 * F_LO * phase)
    if_common = 0.52 + 20e-3 * np.cos(2 * F_LO * phase)
    supply = -IDD - 0.4e-3 * np.sin(2 * F_LO * phase) - 0.05e-3 * np.cos(F_IF * phase)

    columns = np.column_stack([time, if_common + if_ / 2, if_common - if_ / 2,
                               rf_common + rf / 2, rf_common - rf / 2, supply])
    header = "".join(f" {name:<17}" for name in benches.COLUMNS)
    np.savetxt(folder / benches.WAVES, columns, fmt="% .10e", header=header, comments="")
    (folder / benches.WINDOW_FILE).write_text(f"{window[0]:g} {window[1]:g}\n")
    return folder


def post(folder, **overrides):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2",
               SIGNOFF_TEMP="27", SIGNOFF_F_RF=f"{F_RF:g}", SIGNOFF_F_LO=f"{F_LO:g}",
               SIGNOFF_LO_AMP="0.3", SIGNOFF_R_SOURCE="50", SIGNOFF_C_LOAD="1e-12")
    for name, value in overrides.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True,
                            text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


def expect_failure(folder, message, **overrides):
    result, figures = post(folder, **overrides)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


# Gain and supply current

def test_gain_matches_hand_value(tmp_path):
    print("post-processing a 17.5 mV IF over a -40 dBm RF")
    result, figures = post(write_run(tmp_path))
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    hand = 20 * math.log10(IF_AMPLITUDE / RF_AMPLITUDE)
    assert figures["gain_db"] == pytest.approx(hand, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(IDD * 1e3, abs=1e-4)


def test_double_if_reads_six_db_more(tmp_path):
    single, double = tmp_path / "single", tmp_path / "double"
    single.mkdir()
    double.mkdir()
    print("post-processing the IF at one and two times 17.5 mV")
    _, low = post(write_run(single))
    _, high = post(write_run(double, if_amplitude=2 * IF_AMPLITUDE))
    print(f"  {low['gain_db']:.4f} dB and {high['gain_db']:.4f} dB")
    assert high["gain_db"] - low["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_uneven_and_even_steps_agree(tmp_path):
    even, uneven = tmp_path / "even", tmp_path / "uneven"
    even.mkdir()
    uneven.mkdir()
    print("post-processing the same tones on even and uneven time steps")
    _, by_even = post(write_run(even, uniform=True))
    _, by_uneven = post(write_run(uneven))
    print(f"  {by_even['gain_db']:.4f} dB and {by_uneven['gain_db']:.4f} dB")
    assert by_uneven["gain_db"] == pytest.approx(by_even["gain_db"], abs=0.01)


# Running-LO offset

@pytest.mark.parametrize("offset", [3.7e-3, -3.7e-3])
def test_offset_matches_the_dc(tmp_path, offset):
    print(f"post-processing a {offset * 1e3:+g} mV DC under one whole IF period of 17.5 mV")
    result, figures = post(write_run(tmp_path, if_dc=offset))
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, rel=0.01)


def test_offset_of_a_balanced_record_is_near_zero(tmp_path):
    print("post-processing a record without DC")
    _, figures = post(write_run(tmp_path))
    assert abs(figures["offset_mv"]) < 0.01 * 3.7


def test_record_that_starts_after_the_window_fails(tmp_path):
    print("post-processing a window that starts 0.1 us before the record")
    expect_failure(write_run(tmp_path, if_dc=3.7e-3, window=(START - 0.1e-6, LENGTH)),
                   "after the window start")


# RF tone checks

def test_image_tone_is_not_rf(tmp_path):
    print("post-processing a record whose RF sits on the 2.446 GHz image")
    expect_failure(write_run(tmp_path, f_rf=F_IMAGE), "no RF tone")


@pytest.mark.parametrize("fraction, accepted", [(0.009, False), (0.011, True)])
def test_weak_rf_tone(tmp_path, fraction, accepted):
    print(f"post-processing an RF tone at {fraction:.1%} of the bench's amplitude, 1% the least")
    folder = write_run(tmp_path, rf_amplitude=fraction * benches.RF_AMPLITUDE)
    if accepted:
        result, figures = post(folder)
        print(result.stdout.strip())
        assert result.returncode == 0, result.stderr
        hand = 20 * math.log10(IF_AMPLITUDE / (fraction * benches.RF_AMPLITUDE))
        assert figures["gain_db"] == pytest.approx(hand, abs=0.05)
    else:
        expect_failure(folder, "below 1% of the expected")


def test_image_above_weak_rf_fails(tmp_path):
    print("post-processing a 5 % RF tone under a full image tone")
    folder = write_run(tmp_path, rf_amplitude=0.05 * RF_AMPLITUDE,
                       extra_rf=(RF_AMPLITUDE, F_IMAGE))
    expect_failure(folder, "largest RF-side tone")


# Broken runs

def test_missing_waveform_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / benches.WAVES).unlink()
    print("post-processing without a waveform file")
    expect_failure(tmp_path, "does not exist")


def test_missing_window_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / benches.WINDOW_FILE).unlink()
    print("post-processing without a window file")
    expect_failure(tmp_path, "does not exist")


def test_truncated_waveform_fails(tmp_path):
    path = write_run(tmp_path) / benches.WAVES
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: int(len(lines) * 0.6)]) + "\n")
    print("post-processing a waveform cut at 60 %")
    expect_failure(tmp_path, "before the window end")


def test_garbled_waveform_fails(tmp_path):
    path = write_run(tmp_path) / benches.WAVES
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    print("post-processing a waveform with a garbled row")
    expect_failure(tmp_path, "not numeric")


def test_partial_period_window_fails(tmp_path):
    print("post-processing a 0.4999 us window")
    expect_failure(write_run(tmp_path, window=(START, 0.4999e-6)), "not a whole number")


@pytest.mark.parametrize("name", ["SIGNOFF_F_RF", "SIGNOFF_F_LO", "SIGNOFF_DIR"])
def test_missing_setting_fails(tmp_path, name):
    print(f"post-processing without {name}")
    expect_failure(write_run(tmp_path), f"{name} is not set", **{name: None})
