# Conversion gain, supply current and running-LO offset
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from germix import benches, spectrum  # noqa: E402
from germix.post import BenchError, read_window, resample_points, tone_run  # noqa: E402

# Least RF tone, of the expected
RF_PRESENT_FRACTION = 0.01


def check_rf_tone(rf_spectrum, length, f_rf, f_lo, f_if, rf_amplitude):
    """Raise unless the tone at f_rf is present and is the largest of the RF-side bins.

    The bins searched run from the image, 2 * f_if below f_rf, to 2 * f_if above it. The LO bin
    is left out, since LO feedthrough at the pins is expected and is not an RF tone.
    """
    if rf_amplitude < RF_PRESENT_FRACTION * benches.RF_AMPLITUDE:
        raise BenchError(f"no RF tone at {f_rf:.9g} Hz: {rf_amplitude:.4g} V, below "
                         f"{RF_PRESENT_FRACTION:.0%} of the expected {benches.RF_AMPLITUDE:.4g} V")
    low = spectrum.bin_index(length, f_rf - 2 * f_if, 2 * len(rf_spectrum))
    high = spectrum.bin_index(length, f_rf + 2 * f_if, 2 * len(rf_spectrum))
    lo_bin = spectrum.bin_index(length, f_lo, 2 * len(rf_spectrum))
    rf_bin = spectrum.bin_index(length, f_rf, 2 * len(rf_spectrum))
    band = [index for index in range(low, high + 1) if index != lo_bin]
    largest = max(band, key=lambda index: abs(rf_spectrum[index]))
    if largest != rf_bin:
        raise BenchError(f"the largest RF-side tone is at {largest / length:.9g} Hz "
                         f"({abs(rf_spectrum[largest]):.4g} V), not at f_rf {f_rf:.9g} Hz "
                         f"({rf_amplitude:.4g} V)")


def measure(run_dir, f_rf, f_lo):
    f_if = abs(f_rf - f_lo)
    if f_if == 0:
        raise BenchError("f_rf equals f_lo, so there is no IF")
    start, length = read_window(run_dir / benches.WINDOW_FILE)
    spectrum.check_coherent(length, [f_rf, f_lo, f_if])
    record = spectrum.read_wrdata(run_dir / benches.WAVES, benches.COLUMNS, start, length)
    time = record["time"]

    # Resample the differential signals and the supply current
    points = resample_points(length, f_lo)
    rf_wave = spectrum.resample(time, record["v(rfp)"] - record["v(rfn)"], start, length, points)
    if_wave = spectrum.resample(time, record["v(ifp)"] - record["v(ifn)"], start, length, points)
    supply = spectrum.resample(time, record["i(vdd)"], start, length, points)

    # Find the RF tone before reading the gain
    rf_spectrum = spectrum.amplitudes(rf_wave)
    rf_amplitude = abs(rf_spectrum[spectrum.bin_index(length, f_rf, points)])
    check_rf_tone(rf_spectrum, length, f_rf, f_lo, f_if, rf_amplitude)

    if_amplitude = abs(spectrum.amplitude(if_wave, length, f_if))
    if if_amplitude == 0:
        raise BenchError(f"the IF at {f_if:.9g} Hz is exactly zero")

    # Take the supply current as drawn, so a reversed sign shows as negative. The window holds
    # whole IF periods, so the mean of the IF is its DC with the LO running.
    return {"gain_db": 20 * math.log10(if_amplitude / rf_amplitude),
            "idd_ma": -1e3 * float(supply.mean()),
            "offset_mv": 1e3 * float(if_wave.mean()),
            "rf_amplitude": rf_amplitude, "if_amplitude": if_amplitude, "points": points,
            "saved": time.size}


def main():
    try:
        run_dir, f_rf, f_lo, corner = tone_run()
        print(f"# conversion at {corner}: reading {benches.WAVES}", flush=True)
        figures = measure(run_dir, f_rf, f_lo)
    except (BenchError, spectrum.SpectrumError) as error:
        print(f"conversion_post: {error}", file=sys.stderr)
        return 1
    print(f"# RF {figures['rf_amplitude'] * 1e3:.5g} mV, IF {figures['if_amplitude'] * 1e3:.5g} mV, "
          f"{figures['saved']} saved points, {figures['points']} resampled")
    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"idd_ma = {figures['idd_ma']:.4f}")
    print(f"offset_mv = {figures['offset_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
