# Two-tone intercept
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from germix import benches, spectrum  # noqa: E402
from germix.spectrum import amplitude_dbm as dbm  # noqa: E402
from germix.post import BenchError, read_window, resample_points, tone_run  # noqa: E402

# IM3 and IM2 rise in dB per dB of input, and the window that keeps each intercept
SLOPE = 3.0
SLOPE_WINDOW = 0.25
IM2_SLOPE = 2.0
IM2_SLOPE_WINDOW = 0.25

# Read the f2 - f1 product only where it stands this many times above the IF floor, the median
# bin from 20 to 100 MHz. A balanced netlist leaves only interpolation noise on that bin, and
# noise within 1 dB of the product would move IIP2 by more than 1 dB.
IM2_ABOVE_FLOOR = 10.0
FLOOR_BAND = (20e6, 100e6)

# Least RF tone, of the expected, and the allowed error of the 6 dB level step
RF_PRESENT_FRACTION = 0.01
STEP_TOLERANCE_DB = 0.5

# Read products as multiples (m, n) of the two signed IFs, f1 - f_lo and f2 - f_lo
READ_PRODUCTS = {"if1": (1, 0), "if2": (0, 1), "im_low": (2, -1), "im_high": (-1, 2), "im2": (-1, 1)}


def product_name(m, n):
    """Name the product m (f1 - f_lo) + n (f2 - f_lo) by the RF or IF tones that mix into it."""
    rf_mix = m + n == 0 or (m + n == 1 and abs(m) + abs(n) == 3)
    names = ("f1", "f2") if rf_mix else ("IF1", "IF2")
    terms = sorted(((k, name) for k, name in zip((m, n), names) if k), key=lambda term: term[0] < 0)
    text = ""
    for k, name in terms:
        term = name if abs(k) == 1 else f"{abs(k)} {name}"
        if text:
            text += f" {'-' if k < 0 else '+'} {term}"
        else:
            text = f"-{term}" if k < 0 else term
    return text


def products():
    """Return every product of first to third order, one sign of each, with m + n >= 0."""
    found = []
    for m in range(-3, 4):
        for n in range(-3, 4):
            order = abs(m) + abs(n)
            if not 1 <= order <= 3 or m + n < 0 or (m + n == 0 and n < 0):
                continue
            found.append((m, n))
    return found


def frequencies(f_rf, f_lo, length, offsets):
    """Return the two RF tones and the IF of every read tone and product.

    Refuses a plan that puts a read product on DC, or any other product of second or third
    order, or another read product, on the bin of a read one.
    """
    f1, f2 = f_rf + offsets[0], f_rf + offsets[1]
    signed = (f1 - f_lo, f2 - f_lo)
    bin_width = 1 / length
    tones = {"rf1": f1, "rf2": f2}
    for name, (m, n) in READ_PRODUCTS.items():
        tones[name] = abs(m * signed[0] + n * signed[1])
        if tones[name] < bin_width / 2:
            raise BenchError(f"tones at {f1:.9g} and {f2:.9g} Hz with the LO at {f_lo:.9g} Hz put "
                             f"{product_name(m, n)} ({name}) on DC")

    # Check every other product against each read bin
    clashes = []
    for m, n in products():
        frequency = abs(m * signed[0] + n * signed[1])
        for name, coefficients in READ_PRODUCTS.items():
            if (m, n) != coefficients and abs(frequency - tones[name]) < bin_width / 2:
                clashes.append(f"{product_name(m, n)} on the {tones[name] / 1e6:.6g} MHz bin of "
                               f"{product_name(*coefficients)} ({name})")
    if clashes:
        raise BenchError(f"tones at {f1:.9g} and {f2:.9g} Hz with the LO at {f_lo:.9g} Hz put "
                         + ", ".join(clashes))
    return tones


def read_level(record, path, start, length, tones, expected):
    """Return the RF tone, IF tone and IM3 amplitudes of the window at start."""
    try:
        spectrum.check_coverage(record["time"], start, length)
    except spectrum.SpectrumError as error:
        raise BenchError(f"{path.name}: {error}") from None
    time = record["time"]
    points = resample_points(length, tones["rf2"])
    rf_wave = spectrum.resample(time, record["v(rfp)"] - record["v(rfn)"], start, length, points)
    if_wave = spectrum.resample(time, record["v(ifp)"] - record["v(ifn)"], start, length, points)
    rf_spectrum = spectrum.amplitudes(rf_wave)
    if_spectrum = spectrum.amplitudes(if_wave)
    level = {name: abs(rf_spectrum[spectrum.bin_index(length, tones[name], points)])
             for name in ("rf1", "rf2")}
    level.update({name: abs(if_spectrum[spectrum.bin_index(length, tones[name], points)])
                  for name in ("if1", "if2", "im_low", "im_high", "im2")})
    band = slice(*(spectrum.bin_index(length, edge, points) for edge in FLOOR_BAND))
    level["floor"] = float(np.median(np.abs(if_spectrum[band])))

    # Refuse a record without both tones, or with a dead IF
    for name in ("rf1", "rf2"):
        if level[name] < RF_PRESENT_FRACTION * expected:
            raise BenchError(f"{path.name}: no RF tone at {tones[name]:.9g} Hz: {level[name]:.4g} V, "
                             f"below {RF_PRESENT_FRACTION:.0%} of the expected {expected:.4g} V")
    for name in ("if1", "if2"):
        if level[name] == 0:
            raise BenchError(f"{path.name}: the IF at {tones[name]:.9g} Hz is exactly zero")
    return level


def intercepts(level):
    """Return the input intercept in dBm of the lower (2 f1 - f2) and upper (2 f2 - f1) product.

    Each is A_IP3^2 = F * A1 * A2 / IM3, with F the IF tone next to the product, which is the
    hand value 4 a1 / (3 a3) of a memoryless cubic. A product of exactly zero has no intercept.
    """
    result = {}
    for product, tone in (("im_low", "if1"), ("im_high", "if2")):
        if level[product] == 0:
            result[product] = None
            continue
        result[product] = dbm(math.sqrt(level[tone] * level["rf1"] * level["rf2"] / level[product]))
    return result


def second_order_intercept(level):
    """Return the input intercept in dBm of the f2 - f1 product, or None where it is absent.

    A_IP2 = F * A2 / IM2, with F the IF tone of f1 and A2 the other tone at the pins, which is
    the hand value a1 / a2 of y = a1 x + a2 x^2.
    """
    if level["im2"] == 0 or level["im2"] < IM2_ABOVE_FLOOR * level["floor"]:
        return None
    return dbm(level["if1"] * level["rf2"] / level["im2"])


def slope(low, high, product):
    """Return the product's rise in dB per dB of input between the two levels."""
    if low[product] == 0 or high[product] == 0:
        return None
    rise_in = 10 * math.log10(high["rf1"] * high["rf2"] / (low["rf1"] * low["rf2"]))
    return 20 * math.log10(high[product] / low[product]) / rise_in


def off_slope(rise, target, window):
    """Return why a rise is outside target +/- window, or None inside it."""
    if rise is None:
        return "is exactly zero at a level"
    if abs(rise - target) > window:
        return f"rises at {rise:.3f} dB per dB, outside {target:g} +/- {window:g}"
    return None


def measure(run_dir, f_rf, f_lo):
    fields = ("lower start", "upper start", "length", "first tone offset", "second tone offset")
    low_start, high_start, length, *offsets = read_window(run_dir / benches.TWOTONE_WINDOW_FILE, fields)
    if high_start < low_start + length:
        raise BenchError(f"the upper window at {high_start:.6g} s overlaps the lower one")
    tones = frequencies(f_rf, f_lo, length, offsets)
    spectrum.check_coherent(length, list(tones.values()) + [f_lo])
    path = run_dir / benches.TWOTONE_WAVES
    record = spectrum.read_wrdata(path, benches.TWOTONE_COLUMNS)
    levels = [read_level(record, path, start, length, tones, spectrum.amplitude_of(level_dbm))
              for start, level_dbm in zip((low_start, high_start), benches.TWOTONE_DBM)]
    low, high = levels

    # Check the level step before trusting any slope
    step = dbm(math.sqrt(high["rf1"] * high["rf2"])) - dbm(math.sqrt(low["rf1"] * low["rf2"]))
    planned = benches.TWOTONE_DBM[1] - benches.TWOTONE_DBM[0]
    if abs(step - planned) > STEP_TOLERANCE_DB:
        raise BenchError(f"the upper level is {step:.3f} dB above the lower, not {planned:g} dB")

    figures = {"gain_db": 20 * math.log10(math.sqrt(low["if1"] * low["if2"] / (low["rf1"] * low["rf2"]))),
               "input_low_dbm": dbm(math.sqrt(low["rf1"] * low["rf2"])), "step_db": step}

    # Third order: both products at both levels, the worst intercept where both slopes hold
    reasons = []
    for product in ("im_low", "im_high"):
        rise = slope(low, high, product)
        figures[f"slope_{product}"] = rise
        reason = off_slope(rise, SLOPE, SLOPE_WINDOW)
        if reason:
            reasons.append(f"{product} {reason}")
    for label, level in (("low", low), ("high", high)):
        for product, value in intercepts(level).items():
            figures[f"iip3_{product}_{label}_dbm"] = value
            if value is None:
                reasons.append(f"{product} is exactly zero at the {label} level")
    if not reasons:
        figures["iip3_dbm"] = min(figures[f"iip3_{product}_{label}_dbm"]
                                  for product in ("im_low", "im_high") for label in ("low", "high"))
    figures["withheld"] = reasons

    # Second order: f2 - f1 at both levels, the worse intercept where its slope holds
    reasons = []
    for label, level in (("low", low), ("high", high)):
        figures[f"iip2_{label}_dbm"] = second_order_intercept(level)
        if figures[f"iip2_{label}_dbm"] is None:
            reasons.append(f"im2 at the {label} level is {level['im2'] * 1e6:.4g} uV, not {IM2_ABOVE_FLOOR:g} "
                           f"times the {level['floor'] * 1e6:.4g} uV floor")
    figures["slope_im2"] = slope(low, high, "im2")
    reason = off_slope(figures["slope_im2"], IM2_SLOPE, IM2_SLOPE_WINDOW)
    if reason:
        reasons.append(f"im2 {reason}")
    if not reasons:
        figures["iip2_dbm"] = min(figures["iip2_low_dbm"], figures["iip2_high_dbm"])
    figures["iip2_withheld"] = reasons
    figures["levels"] = levels
    return figures


def main():
    try:
        run_dir, f_rf, f_lo, corner = tone_run()
        print(f"# twotone at {corner}: reading {benches.TWOTONE_WAVES}", flush=True)
        figures = measure(run_dir, f_rf, f_lo)
    except (BenchError, spectrum.SpectrumError) as error:
        print(f"twotone_post: {error}", file=sys.stderr)
        return 1

    # Report every tone, then the figures
    for label, level in zip(("low", "high"), figures["levels"]):
        print(f"# {label}: RF {level['rf1'] * 1e3:.5g} and {level['rf2'] * 1e3:.5g} mV, "
              f"IF {level['if1'] * 1e3:.5g} and {level['if2'] * 1e3:.5g} mV, "
              f"IM3 {level['im_low'] * 1e6:.5g} and {level['im_high'] * 1e6:.5g} uV, "
              f"IM2 {level['im2'] * 1e6:.5g} uV over a floor of {level['floor'] * 1e6:.3g} uV")
    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"input_low_dbm = {figures['input_low_dbm']:.4f}")
    print(f"step_db = {figures['step_db']:.4f}")
    for name, value in figures.items():
        if name.startswith(("slope_", "iip3_im", "iip2_low", "iip2_high")) and value is not None:
            print(f"{name} = {value:.4f}")
    for name, withheld in (("iip2_dbm", "iip2_withheld"), ("iip3_dbm", "withheld")):
        if figures[withheld]:
            print(f"# {name} withheld: {'; '.join(figures[withheld])}")
        else:
            print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
