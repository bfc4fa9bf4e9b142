# Differential IF offset
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from germix import benches, spectrum  # noqa: E402
from germix.post import BenchError, read_window, run_folder  # noqa: E402

# Phase step of a frozen-LO sweep, or LO periods of a transient
ABSCISSAE = ("v-sweep", "cycles")

# Resampling points per period
POINTS_PER_PERIOD = 256


def read_record(path):
    """Read the deck's record, whose first column is the phase step or the LO period count."""
    if not path.is_file():
        raise BenchError(f"record {path} does not exist")
    header = path.read_text().split("\n", 1)[0].split()
    if not header or header[0].lower() not in ABSCISSAE:
        raise BenchError(f"{path}: first column {header[:1]} is neither {' nor '.join(ABSCISSAE)}")
    return header[0].lower(), spectrum.read_wrdata(path, [header[0]] + benches.OFFSET_VECTORS)


def mean_offset(abscissa, difference, start, length, period):
    """Return the mean of difference over whole periods of the window."""
    periods = length / period
    if abs(periods - round(periods)) > spectrum.CYCLE_TOLERANCE or round(periods) < 1:
        raise BenchError(f"the window of {length:.6g} holds {periods:.9g} periods of {period:.6g}, "
                         f"not a whole number")
    points = POINTS_PER_PERIOD * round(periods)
    return float(np.mean(spectrum.resample(abscissa, difference, start, length, points)))


def measure(run_dir):
    start, length, period = read_window(run_dir / benches.OFFSET_WINDOW_FILE, ("start", "length", "period"))
    name, record = read_record(run_dir / benches.OFFSET_RECORD)
    difference = record["v(ifp)"] - record["v(ifn)"]
    offset = mean_offset(record[name], difference, start, length, period)
    return {"vos_mv": 1e3 * offset, "method": "frozen-LO sweep" if name == "v-sweep" else "transient",
            "points": record[name].size, "ripple_mv": 1e3 * float(np.ptp(difference))}


def main():
    try:
        run_dir = run_folder()
        corner = os.environ.get("SIGNOFF_CORNER", "standalone")
        seed = os.environ.get("SIGNOFF_SEED", "none")
        print(f"# offset at {corner}, seed {seed}: reading {benches.OFFSET_RECORD}", flush=True)
        figures = measure(run_dir)
    except (BenchError, spectrum.SpectrumError) as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(figures["vos_mv"]):
        print("offset_post: the mean is not finite", file=sys.stderr)
        return 1
    print(f"# {figures['method']}, {figures['points']} points, "
          f"peak-to-peak {figures['ripple_mv']:.4g} mV over the window")
    print(f"vos_mv = {figures['vos_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
