# Common-mode loop bench
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from germix import loop, spice  # noqa: E402
from germix.design import DesignError, load  # noqa: E402


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise loop.LoopError(f"{name} is not set")
    return value


def main():
    try:
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        folder = Path(environment("SIGNOFF_DIR"))
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        for path in (header, netlist):
            if not path.is_file():
                raise loop.LoopError(f"{path} does not exist")
        design = load()
        text = netlist.read_text()
        head = f".include {header}"

        # Break the loop at the amplifier and measure it
        print(f"cmloop {corner}: loop gain on {netlist.name}", flush=True)
        probe, load_piece = loop.break_at_amplifier(text)
        margin, crossing, gain = loop.loop_gain(head, probe, design, folder / "loop", "CMFB_DRIVE",
                                                load_piece, corner)

        # Start from a supply ramp and compare the IF pins with the operating point
        print(f"cmloop {corner}: supply ramp", flush=True)
        nodes = loop.ramp_start(head, f".include {netlist}", design, folder / "start", corner,
                                ["ifp", "ifn"])
        error = loop.start_error(nodes)
    except (loop.LoopError, spice.SimulationError, DesignError, OSError) as failure:
        print(f"cmloop failed: {failure}", file=sys.stderr)
        return 1

    print(f"loop_gain = {gain:.4g}")
    print(f"crossing_mhz = {crossing / 1e6:.4g}")
    print(f"phase_margin_deg = {margin:.4g}")
    print(f"start_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
