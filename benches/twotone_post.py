# Two-tone intercept
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from germix import benches, spectrum  # noqa: E402
from germix.spectrum import amplitude_dbm as dbm  # noqa: E402
from germix.post import BenchError, read_window, resample_points, tone_run  # noqa: E402

# IM3 rise in dB per dB of input, and the window that keeps the intercept
SLOPE = 3.0
SLOPE_WINDOW = 0.25

# Least RF tone, of the expected, and the allowed error of the 6 dB level step
RF_PRESENT_FRACTION = 0.01
STEP_TOLERANCE_DB = 0.5


def frequencies(f_rf, f_lo):
    """Return the two RF tones, their IF images and the IF of both IM3 products."""
    f_rf2 = f_rf + benches.TONE_SPACING
    tones = {"rf1": f_rf, "rf2": f_rf2, "if1": abs(f_rf - f_lo), "if2": abs(f_rf2 - f_lo),
             "im_low": abs(2 * f_rf - f_rf2 - f_lo), "im_high": abs(2 * f_rf2 - f_rf - f_lo)}
    if len({tones["if1"], tones["if2"], tones["im_low"], tones["im_high"]}) < 4 or 0 in tones.values():
        raise BenchError(f"f_rf {f_rf:.9g} Hz and f_lo {f_lo:.9g} Hz put an IM3 product on a tone or on DC")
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
                  for name in ("if1", "if2", "im_low", "im_high")})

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


def slope(low, high, product):
    """Return the product's rise in dB per dB of input between the two levels."""
    if low[product] == 0 or high[product] == 0:
        return None
    rise_in = 10 * math.log10(high["rf1"] * high["rf2"] / (low["rf1"] * low["rf2"]))
    return 20 * math.log10(high[product] / low[product]) / rise_in


def measure(run_dir, f_rf, f_lo):
    tones = frequencies(f_rf, f_lo)
    low_start, high_start, length = read_window(run_dir / benches.TWOTONE_WINDOW_FILE, ("lower start", "upper start", "length"))
    if high_start < low_start + length:
        raise BenchError(f"the upper window at {high_start:.6g} s overlaps the lower one")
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
    held = True
    reasons = []
    for product in ("im_low", "im_high"):
        rise = slope(low, high, product)
        figures[f"slope_{product}"] = rise
        if rise is None or abs(rise - SLOPE) > SLOPE_WINDOW:
            held = False
            shown = "none" if rise is None else f"{rise:.3f}"
            reasons.append(f"{product} rises at {shown} dB per dB")
    for label, level in (("low", low), ("high", high)):
        for product, value in intercepts(level).items():
            figures[f"iip3_{product}_{label}_dbm"] = value
            if value is None:
                held = False
    if held:
        figures["iip3_dbm"] = min(figures[f"iip3_{product}_{label}_dbm"]
                                  for product in ("im_low", "im_high") for label in ("low", "high"))
    figures["withheld"] = [] if held else reasons or ["an IM3 product is exactly zero"]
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
              f"IM3 {level['im_low'] * 1e6:.5g} and {level['im_high'] * 1e6:.5g} uV")
    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"input_low_dbm = {figures['input_low_dbm']:.4f}")
    print(f"step_db = {figures['step_db']:.4f}")
    for name, value in figures.items():
        if (name.startswith("slope_") or name.startswith("iip3_im")) and value is not None:
            print(f"{name} = {value:.4f}")
    if figures["withheld"]:
        print(f"# iip3_dbm withheld: {'; '.join(figures['withheld'])}, outside "
              f"{SLOPE:g} +/- {SLOPE_WINDOW:g}")
        return 0
    print(f"iip3_dbm = {figures['iip3_dbm']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
