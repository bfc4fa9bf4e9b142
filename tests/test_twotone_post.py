# Two-tone post script tests
import importlib.util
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
POST = ROOT / "benches" / "twotone_post.py"

F_RF = 2.45e9
F_LO = 2.448e9
IF_GAIN = 10.0
LEVELS = [benches.amplitude_of(dbm) for dbm in benches.TWOTONE_DBM]
STEP_DB = benches.TWOTONE_DBM[1] - benches.TWOTONE_DBM[0]


class Plan:
    """Tones, products and windows of one of the bench's two-tone plans."""

    def __init__(self, name):
        plan = benches.TWOTONE_PLANS[name]
        self.name = name
        self.offsets = plan["offsets"]
        self.f1, self.f2 = (F_RF + offset for offset in self.offsets)
        self.start = benches.TWOTONE_SETTLE_US * 1e-6
        self.length = plan["window_us"] * 1e-6
        self.rise = self.start + self.length
        self.high_start = self.rise + benches.TWOTONE_RESETTLE_US * 1e-6
        self.if1, self.if2 = self.f1 - F_LO, self.f2 - F_LO
        self.im_low, self.im_high = 2 * self.if1 - self.if2, 2 * self.if2 - self.if1
        self.im2 = self.if2 - self.if1


SHORT = Plan("twotone")
LONG = Plan("twotone_long")
PLANS = [SHORT, LONG]


def time_points(begin, stop, seed, plan=SHORT):
    """Return uneven time points from begin to stop."""
    max_step = 1 / (24 * plan.f2)
    rng = np.random.default_rng(seed)
    count = int((stop - begin) / max_step * 1.4) + 16
    time = begin + np.concatenate(([0.0], np.cumsum(max_step * rng.uniform(0.6, 1.0, count))))
    return np.append(time[time < stop], stop)


def segment(time, amplitude, if_wave, plan=SHORT):
    """Return the pin columns of one level, from a function of time for the differential IF."""
    phase = 2 * math.pi * time
    rf = amplitude * (np.sin(plan.f1 * phase) + np.sin(plan.f2 * phase + 0.4)) + 2e-3 * np.sin(F_LO * phase)
    if_ = if_wave(time) + 1e-3 * np.sin(2 * F_LO * phase)
    if_common = 0.8 + 10e-3 * np.cos(2 * F_LO * phase)
    rf_common = 1e-3 * np.sin(2 * F_LO * phase)
    return np.column_stack([time, if_common + if_ / 2, if_common - if_ / 2,
                            rf_common + rf / 2, rf_common - rf / 2])


def write_record(path, low_wave, high_wave, levels=LEVELS, seed=5, plan=SHORT):
    """Write the record as the deck leaves it: the lower level, then the upper one after a step."""
    guard = 4 / (20 * F_LO)
    low = segment(time_points(plan.start - guard, plan.rise, seed, plan), levels[0], low_wave, plan)
    high = segment(time_points(plan.rise, plan.high_start + plan.length, seed + 1, plan)[1:], levels[1],
                   high_wave, plan)
    header = "".join(f" {name:<17}" for name in benches.TWOTONE_COLUMNS)
    np.savetxt(path, np.vstack([low, high]), fmt="% .10e", header=header, comments="")


def polynomial(amplitude, a1, a2, a3, a5=0.0, plan=SHORT):
    """A downconverted pair of tones through y = a1 x + a2 x^2 + a3 x^3 + a5 x^5."""
    def wave(time):
        x = amplitude * (np.cos(2 * math.pi * plan.if1 * time + 0.3)
                         + np.cos(2 * math.pi * plan.if2 * time + 1.1))
        return a1 * x + a2 * x ** 2 + a3 * x ** 3 + a5 * x ** 5
    return wave


def tones(amplitude, im_low, im_high, im2=0.0, plan=SHORT):
    """IF tones of gain IF_GAIN, and IM3 and f2 - f1 products of the given amplitudes."""
    def wave(time):
        phase = 2 * math.pi * time
        return (IF_GAIN * amplitude * (np.cos(plan.if1 * phase + 0.3) + np.cos(plan.if2 * phase + 1.1))
                + im_low * np.cos(plan.im_low * phase + 2.0) + im_high * np.cos(plan.im_high * phase - 0.7)
                + im2 * np.cos(plan.im2 * phase + 0.5))
    return wave


def write_run(folder, low_wave, high_wave, window=None, levels=LEVELS, plan=SHORT):
    if window is None:
        window = (plan.start, plan.high_start, plan.length, *plan.offsets)
    write_record(folder / benches.TWOTONE_WAVES, low_wave, high_wave, levels, plan=plan)
    (folder / benches.TWOTONE_WINDOW_FILE).write_text(" ".join(f"{value:g}" for value in window) + "\n")
    return folder


def products(im_low, slope_low, im_high=None, slope_high=None, im2=0.0, slope_im2=2.0, plan=SHORT):
    """Return the low and high level waves for products rising at the given slopes."""
    im_high = im_low if im_high is None else im_high
    slope_high = slope_low if slope_high is None else slope_high
    low = tones(LEVELS[0], im_low, im_high, im2, plan)
    high = tones(LEVELS[1], im_low * 10 ** (slope_low * STEP_DB / 20),
                 im_high * 10 ** (slope_high * STEP_DB / 20), im2 * 10 ** (slope_im2 * STEP_DB / 20), plan)
    return low, high


def post(folder, **overrides):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_F_RF=f"{F_RF:g}",
               SIGNOFF_F_LO=f"{F_LO:g}")
    for name, value in overrides.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True,
                            text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    print(result.stdout.strip())
    return result, {name: float(value) for name, value in figures.items()}


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * benches.DBM_REFERENCE_OHM * 1e-3))


def intercept(im3, level):
    """Hand intercept of equal tones of amplitude level, IF gain IF_GAIN and an IM3 product im3."""
    return dbm(level) + 10 * math.log10(IF_GAIN * level / im3)


def second_order_intercept(im2, level):
    """Hand IIP2 of equal tones of amplitude level, IF gain IF_GAIN and an f2 - f1 product im2."""
    return dbm(IF_GAIN * level * level / im2)


def load_post():
    """Import the post script as a module, for its plan and intercept functions."""
    spec = importlib.util.spec_from_file_location("twotone_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Tone plan

@pytest.mark.parametrize("plan, expected", [(SHORT, [6e6, 8e6, 4e6, 10e6, 2e6]),
                                            (LONG, [3e6, 4e6, 2e6, 5e6, 1e6])], ids=["short", "long"])
def test_plan_of_the_bench_is_accepted(plan, expected):
    tones = load_post().frequencies(F_RF, F_LO, plan.length, plan.offsets)
    print(f"{plan.name}: IF tones at {tones['if1']:g} and {tones['if2']:g} Hz, IM3 at {tones['im_low']:g} "
          f"and {tones['im_high']:g} Hz, f2 - f1 at {tones['im2']:g} Hz")
    assert (tones["rf1"], tones["rf2"]) == (plan.f1, plan.f2)
    assert [tones[name] for name in ("if1", "if2", "im_low", "im_high", "im2")] == expected


@pytest.mark.parametrize("plan, offsets, messages", [
    (SHORT, (2e6, 4e6), ["f2 - f1 on the 2 MHz bin of 2 f1 - f2 (im_low)"]),
    (LONG, (0.0, 1e6), ["f2 - f1 on the 1 MHz bin of 2 f1 - f2 (im_low)",
                        "2 IF1 on the 4 MHz bin of 2 f2 - f1 (im_high)"]),
], ids=["beat on the lower IM3 bin", "first plan"])
def test_second_order_product_on_a_read_bin_is_refused(plan, offsets, messages):
    print(f"tones at f_rf + {offsets[0] / 1e6:g} MHz and f_rf + {offsets[1] / 1e6:g} MHz on the "
          f"{1e-6 / plan.length:g} MHz grid")
    with pytest.raises(load_post().BenchError) as refused:
        load_post().frequencies(F_RF, F_LO, plan.length, offsets=offsets)
    print(f"  {refused.value}")
    for message in messages:
        assert message in str(refused.value)


@pytest.mark.parametrize("plan, offsets", [(SHORT, (0.0, 2e6)), (LONG, (-1e6, 0.0))], ids=["short", "long"])
def test_im3_product_on_dc_is_refused(plan, offsets):
    print(f"tones at f_rf + {offsets[0] / 1e6:g} MHz and f_rf + {offsets[1] / 1e6:g} MHz, which put "
          f"2 f1 - f2 on DC")
    with pytest.raises(load_post().BenchError, match=r"2 f1 - f2 \(im_low\) on DC"):
        load_post().frequencies(F_RF, F_LO, plan.length, offsets=offsets)


def test_third_order_product_on_an_im3_bin_is_refused():
    print("IF tones at 2 and 10 MHz, which put 3 IF1 and no other product on the lower IM3 bin")
    with pytest.raises(load_post().BenchError) as refused:
        load_post().frequencies(F_RF, F_LO, LONG.length, offsets=(0.0, 8e6))
    print(f"  {refused.value}")
    assert str(refused.value).endswith("put 3 IF1 on the 6 MHz bin of 2 f1 - f2 (im_low)")


@pytest.mark.parametrize("apart, refused", [(0.4e6, True), (0.6e6, False)])
def test_products_within_half_a_bin_are_refused(apart, refused):
    print(f"f2 - f1 and 2 f1 - f2 {apart / 1e6:g} MHz apart on a 1 MHz grid")
    offsets = (0.0, 1e6 + apart / 2)
    if refused:
        with pytest.raises(load_post().BenchError, match="f2 - f1 on the"):
            load_post().frequencies(F_RF, F_LO, LONG.length, offsets=offsets)
    else:
        tones = load_post().frequencies(F_RF, F_LO, LONG.length, offsets=offsets)
        assert tones["im2"] - tones["im_low"] == pytest.approx(apart)


def test_plan_on_a_short_window_is_refused():
    print("the long plan on a 0.2 us window, whose 5 MHz DC bin holds the lower IM3 product")
    with pytest.raises(load_post().BenchError, match=r"2 f1 - f2 \(im_low\) on DC"):
        load_post().frequencies(F_RF, F_LO, 0.2e-6, LONG.offsets)


# Intercept

@pytest.mark.parametrize("plan", PLANS, ids=["short", "long"])
def test_cubic_matches_hand_intercept(tmp_path, plan):
    a1, iip3_dbm = 10.0, 0.0
    a3 = -4 * a1 / (3 * benches.amplitude_of(iip3_dbm) ** 2)
    print(f"{plan.name}: post-processing y = {a1:g} x {a3:+.4g} x^3, whose intercept is {iip3_dbm:g} dBm")
    result, figures = post(write_run(tmp_path, polynomial(LEVELS[0], a1, 0, a3, plan=plan),
                                     polynomial(LEVELS[1], a1, 0, a3, plan=plan), plan=plan))
    assert result.returncode == 0, result.stderr
    assert figures["iip3_dbm"] == pytest.approx(iip3_dbm, abs=0.1)
    assert figures["slope_im_low"] == pytest.approx(3.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(a1), abs=0.05)
    assert "iip2_dbm" not in figures


def quintic_intercept(amplitude, a1, a3, a5):
    """Hand intercept of two tones of amplitude A through a1 x + a3 x^3 + a5 x^5.

    The IF tone is a1 A + 9/4 a3 A^3 + 25/4 a5 A^5 and the IM3 product 3/4 a3 A^3 + 25/8 a5 A^5,
    and the bench's A_IP3^2 is the IF tone times A^2 over the product.
    """
    tone = a1 * amplitude + 9 / 4 * a3 * amplitude ** 3 + 25 / 4 * a5 * amplitude ** 5
    product = 3 / 4 * a3 * amplitude ** 3 + 25 / 8 * a5 * amplitude ** 5
    return dbm(math.sqrt(abs(tone * amplitude ** 2 / product)))


@pytest.mark.parametrize("sense, worse", [(1.0, "low"), (-1.0, "high")])
def test_cubic_with_fifth_order_matches_hand_intercept_of_the_worse_level(tmp_path, sense, worse):
    a1 = 10.0
    a3 = -4 * a1 / (3 * benches.amplitude_of(0.0) ** 2)
    a5 = sense * 0.04 * abs(a3) / LEVELS[1] ** 2
    hands = [quintic_intercept(level, a1, a3, a5) for level in LEVELS]
    print(f"short plan: y = {a1:g} x {a3:+.4g} x^3 {a5:+.4g} x^5, hand intercepts {hands[0]:.4f} dBm at "
          f"the lower level and {hands[1]:.4f} dBm at the upper, so the {worse} level is worse")
    assert (hands[1] < hands[0]) == (worse == "high")
    result, figures = post(write_run(tmp_path, polynomial(LEVELS[0], a1, 0, a3, a5),
                                     polynomial(LEVELS[1], a1, 0, a3, a5)))
    assert result.returncode == 0, result.stderr
    for index, label in enumerate(("low", "high")):
        for product in ("im_low", "im_high"):
            assert figures[f"iip3_{product}_{label}_dbm"] == pytest.approx(hands[index], abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(min(hands), abs=0.05)


def test_quadratic_and_cubic_match_both_hand_intercepts(tmp_path):
    a1, iip2_dbm, iip3_dbm = 10.0, 20.0, 0.0
    a2 = a1 / benches.amplitude_of(iip2_dbm)
    a3 = -4 * a1 / (3 * benches.amplitude_of(iip3_dbm) ** 2)
    print(f"post-processing y = {a1:g} x {a2:+.4g} x^2 {a3:+.4g} x^3, whose intercepts are "
          f"{iip2_dbm:g} and {iip3_dbm:g} dBm")
    result, figures = post(write_run(tmp_path, polynomial(LEVELS[0], a1, a2, a3),
                                     polynomial(LEVELS[1], a1, a2, a3)))
    assert result.returncode == 0, result.stderr
    assert figures["iip2_dbm"] == pytest.approx(iip2_dbm, abs=0.1)
    assert figures["slope_im2"] == pytest.approx(2.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(iip3_dbm, abs=0.1)
    assert figures["slope_im_low"] == pytest.approx(3.0, abs=0.01)
    assert figures["slope_im_high"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("slope, printed", [(2.74, False), (2.76, True), (3.24, True), (3.26, False)])
def test_slope_window(tmp_path, slope, printed):
    print(f"post-processing IM3 products that rise at {slope} dB per dB")
    result, figures = post(write_run(tmp_path, *products(20e-6, slope)))
    assert result.returncode == 0, result.stderr
    assert figures["slope_im_low"] == pytest.approx(slope, abs=0.002)
    assert ("iip3_dbm" in figures) == printed


def test_second_order_product_is_withheld(tmp_path):
    print("post-processing a product on the IM3 bins that rises at 2 dB per dB")
    result, figures = post(write_run(tmp_path, *products(20e-6, 2.0)))
    assert result.returncode == 0, result.stderr
    assert "iip3_dbm" not in figures
    assert "withheld" in result.stdout


def test_zero_product_is_withheld(tmp_path):
    print("post-processing a run with no IM3 at all")
    result, figures = post(write_run(tmp_path, tones(LEVELS[0], 0, 0), tones(LEVELS[1], 0, 0)))
    assert result.returncode == 0, result.stderr
    assert "iip3_dbm" not in figures


@pytest.mark.parametrize("slope, worse", [(3.2, "high"), (2.8, "low")])
def test_worse_level_is_printed(tmp_path, slope, worse):
    print(f"post-processing products rising at {slope}, so the {worse} level reads the lower intercept")
    result, figures = post(write_run(tmp_path, *products(20e-6, slope)))
    assert result.returncode == 0, result.stderr
    better = "low" if worse == "high" else "high"
    for product in ("im_low", "im_high"):
        assert figures[f"iip3_{product}_{worse}_dbm"] < figures[f"iip3_{product}_{better}_dbm"] - 0.1
    assert figures["iip3_dbm"] == min(figures[f"iip3_{product}_{worse}_dbm"] for product in ("im_low", "im_high"))
    index = 0 if worse == "low" else 1
    hand = intercept(20e-6 * 10 ** (slope * STEP_DB / 20 * index), LEVELS[index])
    print(f"  {figures['iip3_dbm']:.4f} dBm against {hand:.4f} dBm by the hand formula")
    assert figures["iip3_dbm"] == pytest.approx(hand, abs=0.05)


def test_unequal_products_give_the_worse_intercept_in_both_orders(tmp_path):
    results = []
    for label, (low, high) in (("lower", (40e-6, 20e-6)), ("upper", (20e-6, 40e-6))):
        folder = tmp_path / label
        folder.mkdir()
        print(f"post-processing the {label} product twice the other")
        _, figures = post(write_run(folder, *products(low, 3.0, high)))
        results.append(figures["iip3_dbm"])
    hand = intercept(40e-6, LEVELS[0])
    print(f"  {results[0]:.4f} and {results[1]:.4f} dBm against {hand:.4f} dBm")
    assert results[0] == pytest.approx(results[1], abs=0.01)
    assert results[0] == pytest.approx(hand, abs=0.05)


# Level step and RF tones

def expect_accepted(folder, step):
    result, figures = post(folder)
    assert result.returncode == 0, result.stderr
    assert figures["step_db"] == pytest.approx(step, abs=0.01)
    assert "iip3_dbm" in figures


@pytest.mark.parametrize("step, accepted", [(6.6, False), (6.4, True), (5.6, True), (5.4, False)])
def test_level_step(tmp_path, step, accepted):
    print(f"post-processing an upper level {step} dB above the lower, {STEP_DB:g} +/- 0.5 dB planned")
    levels = [LEVELS[0], LEVELS[0] * 10 ** (step / 20)]
    folder = write_run(tmp_path, *products(20e-6, 3.0), levels=levels)
    if accepted:
        expect_accepted(folder, step)
        return
    result = expect_failure(folder, f"dB above the lower, not {STEP_DB:g} dB")
    refused = re.search(r"the upper level is (\S+) dB above", result.stderr)
    assert float(refused.group(1)) == pytest.approx(step, abs=0.01)


@pytest.mark.parametrize("fraction, accepted", [(0.009, False), (0.011, True)])
def test_weak_rf_tones(tmp_path, fraction, accepted):
    print(f"post-processing both RF tones at {fraction:.1%} of the planned amplitude, 1% the least")
    folder = write_run(tmp_path, *products(20e-6, 3.0), levels=[fraction * level for level in LEVELS])
    if accepted:
        expect_accepted(folder, STEP_DB)
    else:
        expect_failure(folder, "below 1% of the expected")


# Second-order intercept

@pytest.mark.parametrize("slope, printed", [(1.74, False), (1.76, True), (2.24, True), (2.26, False)])
def test_im2_slope_window(tmp_path, slope, printed):
    print(f"post-processing an f2 - f1 product that rises at {slope} dB per dB")
    result, figures = post(write_run(tmp_path, *products(20e-6, 3.0, im2=30e-6, slope_im2=slope)))
    assert result.returncode == 0, result.stderr
    assert figures["slope_im2"] == pytest.approx(slope, abs=0.002)
    assert ("iip2_dbm" in figures) == printed
    assert "iip3_dbm" in figures


@pytest.mark.parametrize("slope, worse", [(2.2, "high"), (1.8, "low")])
def test_worse_iip2_level_is_printed(tmp_path, slope, worse):
    print(f"post-processing an f2 - f1 product rising at {slope}, so the {worse} level reads lower")
    result, figures = post(write_run(tmp_path, *products(20e-6, 3.0, im2=30e-6, slope_im2=slope)))
    better = "low" if worse == "high" else "high"
    assert figures[f"iip2_{worse}_dbm"] < figures[f"iip2_{better}_dbm"] - 0.1
    assert figures["iip2_dbm"] == pytest.approx(figures[f"iip2_{worse}_dbm"], abs=1e-3)
    index = 0 if worse == "low" else 1
    im2 = 30e-6 * (10 ** (slope * STEP_DB / 20)) ** index
    assert figures["iip2_dbm"] == pytest.approx(second_order_intercept(im2, LEVELS[index]), abs=0.05)


def test_missing_im2_is_withheld(tmp_path):
    print("post-processing a run with no f2 - f1 product")
    result, figures = post(write_run(tmp_path, *products(20e-6, 3.0)))
    assert result.returncode == 0, result.stderr
    assert "iip2_dbm" not in figures
    assert "iip2_dbm withheld: im2 at the low level" in result.stdout
    assert "iip3_dbm" in figures


@pytest.mark.parametrize("times_floor, printed", [(0.0, False), (9.9, False), (10.1, True)])
def test_im2_against_the_floor(times_floor, printed):
    level = {"if1": 0.05, "rf2": 5e-3, "im2": times_floor * 1e-7, "floor": 1e-7}
    value = load_post().second_order_intercept(level)
    print(f"an f2 - f1 product {times_floor} times the floor reads {value}")
    assert (value is not None) == printed
    if printed:
        assert value == pytest.approx(dbm(0.05 * 5e-3 / (times_floor * 1e-7)), abs=1e-9)


# Broken runs

def expect_failure(folder, message):
    result, figures = post(folder)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr
    return result


def test_missing_waveform_fails(tmp_path):
    write_run(tmp_path, *products(20e-6, 3.0))
    (tmp_path / benches.TWOTONE_WAVES).unlink()
    print("post-processing without a waveform file")
    expect_failure(tmp_path, "does not exist")


def test_truncated_waveform_fails(tmp_path):
    write_run(tmp_path, *products(20e-6, 3.0))
    path = tmp_path / benches.TWOTONE_WAVES
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: int(len(lines) * 0.8)]) + "\n")
    print("post-processing a record cut at 80 %, inside the upper window")
    expect_failure(tmp_path, "before the window end")


def test_record_a_step_short_of_the_upper_window_fails(tmp_path):
    write_run(tmp_path, *products(20e-6, 3.0))
    path = tmp_path / benches.TWOTONE_WAVES
    lines = path.read_text().splitlines()
    end = float(lines[-2].split()[0])
    print(f"post-processing a record that ends at {end * 1e6:.6f} us, one step short of "
          f"{(SHORT.high_start + SHORT.length) * 1e6:g} us")
    path.write_text("\n".join(lines[:-1]) + "\n")
    expect_failure(tmp_path, "before the window end")


def test_short_record_read_with_the_long_plan_fails(tmp_path):
    print("post-processing a record of the short plan against the long plan's tones and windows")
    window = (LONG.start, LONG.high_start, LONG.length, *LONG.offsets)
    write_run(tmp_path, *products(20e-6, 3.0), window=window)
    expect_failure(tmp_path, "no RF tone at")


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path, *products(20e-6, 3.0))
    path = tmp_path / benches.TWOTONE_WAVES
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    print("post-processing a record with a garbled row")
    expect_failure(tmp_path, "not numeric")


def test_overlapping_windows_fail(tmp_path):
    print("post-processing a window file whose upper window starts inside the lower one")
    window = (SHORT.start, SHORT.start + 0.25e-6, SHORT.length, *SHORT.offsets)
    expect_failure(write_run(tmp_path, *products(20e-6, 3.0), window=window), "overlaps")


def test_missing_window_fails(tmp_path):
    write_run(tmp_path, *products(20e-6, 3.0))
    (tmp_path / benches.TWOTONE_WINDOW_FILE).unlink()
    print("post-processing without a window file")
    expect_failure(tmp_path, "does not exist")


@pytest.mark.parametrize("text, name", [
    ("5e-07 1.1e-06 5e-07", "without tone offsets"),
    ("5e-07 1.1e-06 5e-07 4e+06 6e+O6", "with a garbled offset"),
])
def test_window_file_without_the_plan_fails(tmp_path, text, name):
    print(f"post-processing a window file {name}: {text}")
    write_run(tmp_path, *products(20e-6, 3.0))
    (tmp_path / benches.TWOTONE_WINDOW_FILE).write_text(text + "\n")
    expect_failure(tmp_path, "must hold lower start, upper start, length, first tone offset, second tone offset")


def test_missing_tone_fails(tmp_path):
    print("post-processing a record whose second RF tone is missing at the lower level")
    write_run(tmp_path, *products(20e-6, 3.0))
    path = tmp_path / benches.TWOTONE_WAVES
    table = np.loadtxt(path, skiprows=1)
    lower = table[:, 0] < SHORT.rise
    single = LEVELS[0] * np.sin(2 * math.pi * SHORT.f1 * table[lower, 0])
    table[lower, 3], table[lower, 4] = single / 2, -single / 2
    header = "".join(f" {name:<17}" for name in benches.TWOTONE_COLUMNS)
    np.savetxt(path, table, fmt="% .10e", header=header, comments="")
    expect_failure(tmp_path, "no RF tone")
