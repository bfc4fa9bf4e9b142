# Bench deck renderer
import math
import sys
from pathlib import Path

from germix import design as design_file
from germix import netlist

BENCHES = design_file.ROOT / "benches"

# RF level as A^2 / (2 * 50 ohm) of the differential peak A
RF_DBM = -40.0
DBM_REFERENCE_OHM = 50.0
RF_AMPLITUDE = math.sqrt(2 * DBM_REFERENCE_OHM * 1e-3 * 10 ** (RF_DBM / 10))

# Transient timing
SETTLE_US = 0.2
WINDOW_US = 0.5
STEPS_PER_LO = 40
GUARD_STEPS = 4

# Conversion deck outputs
WAVES = "conversion_waves.txt"
WINDOW_FILE = "conversion_window.txt"
VECTORS = ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "i(VDD)"]
COLUMNS = ["time"] + VECTORS


def render_conversion(design, settle_us=SETTLE_US):
    template = netlist.environment().get_template("conversion.sp.j2")
    return template.render(
        cell=design["cell"], source=design["source"], bias=design["bias"],
        rf_dbm=RF_DBM, rf_amplitude=RF_AMPLITUDE, settle_us=settle_us,
        window_us=WINDOW_US, steps_per_lo=STEPS_PER_LO, guard_steps=GUARD_STEPS,
        waves=WAVES, window_file=WINDOW_FILE, vectors=VECTORS)


def write_benches(design, directory=BENCHES):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / "conversion.sp"
    deck.write_text(render_conversion(design))
    return [deck]


def main(argv=None):
    args, design = design_file.command_arguments("benches", BENCHES, argv)
    if design is None:
        return 2
    for deck in write_benches(design, args.output):
        print(f"germix benches: wrote {deck}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
