# Bench deck renderer
import sys
from pathlib import Path

from germix import design as design_file
from germix import netlist
from germix.spectrum import DBM_REFERENCE_OHM, amplitude_of  # noqa: F401 (tests read both here)

BENCHES = design_file.ROOT / "benches"

# RF level as A^2 / (2 * 50 ohm) of the differential peak A
RF_DBM = -40.0
RF_AMPLITUDE = amplitude_of(RF_DBM)

# Transient timing
SETTLE_US = 0.1
WINDOW_US = 0.5
STEPS_PER_LO = 20
GUARD_STEPS = 4

# Conversion deck outputs
WAVES = "conversion_waves.txt"
WINDOW_FILE = "conversion_window.txt"
VECTORS = ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "i(VDD)"]
COLUMNS = ["time"] + VECTORS

# Two-tone levels 6 dB apart and timing
TWOTONE_DBM = (-36.0, -30.0)
TWOTONE_SETTLE_US = 0.5
TWOTONE_RESETTLE_US = 0.1

# Two-tone plans: tone offsets from f_rf and window. CI runs the short form on the 2 MHz grid,
# and the 1 MHz plan stays as the long form outside CI.
TWOTONE_PLANS = {
    "twotone": {"offsets": (4e6, 6e6), "window_us": 0.5},
    "twotone_long": {"offsets": (1e6, 2e6), "window_us": 1.0},
}
TWOTONE_WAVES = "twotone_waves.txt"
TWOTONE_WINDOW_FILE = "twotone_window.txt"
TWOTONE_VECTORS = ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"]
TWOTONE_COLUMNS = ["time"] + TWOTONE_VECTORS

# Offset deck: LO phases of the quasi-static sweep, and the transient it is compared with
OFFSET_PHASES = 32
OFFSET_PERIODS = 16
OFFSET_SETTLE_US = 0.5
OFFSET_RECORD = "offset_record.txt"
OFFSET_WINDOW_FILE = "offset_window.txt"
OFFSET_VECTORS = ["v(ifp)", "v(ifn)"]


def render_conversion(design, settle_us=SETTLE_US, steps_per_lo=STEPS_PER_LO):
    template = netlist.environment().get_template("conversion.sp.j2")
    return template.render(
        cell=design["cell"], source=design["source"], bias=design["bias"],
        rf_dbm=RF_DBM, rf_amplitude=RF_AMPLITUDE, settle_us=settle_us,
        window_us=WINDOW_US, steps_per_lo=steps_per_lo, guard_steps=GUARD_STEPS,
        waves=WAVES, window_file=WINDOW_FILE, vectors=VECTORS)


def render_twotone(design, settle_us=TWOTONE_SETTLE_US, steps_per_lo=STEPS_PER_LO,
                   levels_dbm=TWOTONE_DBM, plan="twotone"):
    if plan not in TWOTONE_PLANS:
        raise ValueError(f"two-tone plan must be one of {', '.join(TWOTONE_PLANS)}, got {plan!r}")

    # Keep the level step on a common zero crossing of the tones
    window_us = TWOTONE_PLANS[plan]["window_us"]
    half_periods = 2 * settle_us / window_us
    if abs(half_periods - round(half_periods)) > 1e-9:
        raise ValueError(f"settling of {settle_us:g} us puts the level step off the tones' common "
                         f"zero crossings, every {window_us / 2:g} us")

    template = netlist.environment().get_template("twotone.sp.j2")
    levels = [{"dbm": dbm, "amplitude": amplitude_of(dbm)} for dbm in levels_dbm]
    return template.render(
        cell=design["cell"], source=design["source"], bias=design["bias"], levels=levels,
        tone_offsets=TWOTONE_PLANS[plan]["offsets"], settle_us=settle_us,
        resettle_us=TWOTONE_RESETTLE_US, window_us=window_us,
        steps_per_lo=steps_per_lo, guard_steps=GUARD_STEPS, waves=TWOTONE_WAVES,
        window_file=TWOTONE_WINDOW_FILE, vectors=TWOTONE_VECTORS)


def render_offset(design, method="sweep", phases=OFFSET_PHASES, settle_us=OFFSET_SETTLE_US,
                  steps_per_lo=STEPS_PER_LO, periods=OFFSET_PERIODS):
    if method not in ("sweep", "transient"):
        raise ValueError(f"offset method must be sweep or transient, got {method!r}")
    template = netlist.environment().get_template("offset.sp.j2")
    return template.render(
        cell=design["cell"], source=design["source"], bias=design["bias"], method=method,
        phases=phases, settle_us=settle_us, steps_per_lo=steps_per_lo, periods=periods,
        guard_steps=GUARD_STEPS, record=OFFSET_RECORD, window_file=OFFSET_WINDOW_FILE,
        vectors=OFFSET_VECTORS)


def write_benches(design, directory=BENCHES):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    decks = {"conversion.sp": render_conversion(design), "offset.sp": render_offset(design)}
    decks.update({f"{plan}.sp": render_twotone(design, plan=plan) for plan in TWOTONE_PLANS})
    for name, text in decks.items():
        (directory / name).write_text(text)
    return [directory / name for name in decks]


def main(argv=None):
    args, design = design_file.command_arguments("benches", BENCHES, argv)
    if design is None:
        return 2
    for deck in write_benches(design, args.output):
        print(f"germix benches: wrote {deck}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
