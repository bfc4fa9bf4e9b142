# Operating point of the schematic with the LO frozen

from germix import devices, netlist, spice
from germix.design import DESIGN, load

ROLES = ["m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8"]


def frozen_lo_op(corner, folder, design, lo_phase_deg, probes, name):
    """Solve the operating point with the LO frozen at one phase and return the printed figures."""
    lo_p, lo_n = devices.lo_voltages(corner, design, lo_phase_deg)
    prints = "\n".join(f"print {probe}" for probe in probes)
    deck = f"""* folded_mixer operating point, LO frozen at {lo_phase_deg} degrees
{spice.header(corner)}
{netlist.render(design)}
{netlist.fixture(design, lo_p, lo_n)}
.control
op
{prints}
.endc
.end
"""
    figures, _ = spice.run(deck, folder, name=name, corner=corner["name"])
    missing = [probe for probe in probes if probe not in figures]
    if missing:
        raise spice.SimulationError(f"{corner['name']}: operating point has no {missing[0]}")
    return figures


def operating_point(corner, folder, lo_phase_deg=0.0, design_path=DESIGN):
    """Drain currents of every role, summed over its units, with the LO frozen at one phase."""
    design = load(design_path)
    probes = []
    for role in ROLES:
        model = design["devices"][role]["model"]
        for unit in range(design["devices"][role]["units"]):
            probes.append((role, f"@n.xdut.x{role}_{unit + 1}.n{model}[ids]"))
    nodes = ["ifp", "ifn", "xdut.xp", "xdut.xn"]
    figures = frozen_lo_op(corner, folder, design, lo_phase_deg,
                           [probe for _, probe in probes] + [f"v({node})" for node in nodes],
                           name=f"op_{int(round(lo_phase_deg))}")
    currents = {role: 0.0 for role in ROLES}
    for role, probe in probes:
        currents[role] += abs(figures[probe])
    return currents, {node: figures[f"v({node})"] for node in nodes}


def switch_fractions(currents):
    """Switch current over pair current on the plus side (M5, M6 over M1) and the minus side (M7, M8 over M2)."""
    missing = [role for role in ("m1", "m2", "m5", "m6", "m7", "m8") if role not in currents]
    if missing:
        raise ValueError(f"no current for {', '.join(missing)}")
    if currents["m1"] <= 0 or currents["m2"] <= 0:
        raise ValueError(f"pair currents {currents['m1']:.3g} A and {currents['m2']:.3g} A: the pair is off")
    return ((currents["m5"] + currents["m6"]) / currents["m1"],
            (currents["m7"] + currents["m8"]) / currents["m2"])


def switch_fraction(currents, sized):
    """The side's switch fraction that lies farther from the sized value."""
    if sized <= 0:
        raise ValueError(f"sized switch fraction {sized} is not positive")
    return max(switch_fractions(currents), key=lambda value: abs(value / sized - 1))


SMALL_SIGNAL = ["ids", "gm", "gmb", "gds", "vds", "vdss", "cdd", "css", "cjd", "cjs", "cgdol", "cgsol", "cgg"]


def small_signal(corner, folder, lo_phase_deg=90.0, roles=("m1", "m3", "m5", "m6"), design_path=DESIGN):
    """Small-signal values of one unit of each role, and the unit count."""
    design = load(design_path)
    probes = {}
    for role in roles:
        model = design["devices"][role]["model"]
        for name in SMALL_SIGNAL:
            probes[(role, name)] = f"@n.xdut.x{role}_1.n{model}[{name}]"
    figures = frozen_lo_op(corner, folder, design, lo_phase_deg, list(probes.values()), name="small_signal")
    values = {}
    for (role, name), probe in probes.items():
        values.setdefault(role, {"units": design["devices"][role]["units"]})[name] = figures[probe]
    return values


def main(argv=None):
    import argparse
    import tempfile

    parser = argparse.ArgumentParser(prog="germix op")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lo-phase", type=float, default=90.0)
    parser.add_argument("--roles", default="m1,m3,m5,m6")
    args = parser.parse_args(argv)
    corner = spice.corners()[args.corner]
    with tempfile.TemporaryDirectory() as folder:
        values = small_signal(corner, folder, args.lo_phase, roles=args.roles.split(","))
    print(f"{args.corner}, LO frozen at {args.lo_phase:g} degrees, values of one unit")
    print("role units " + " ".join(f"{name:>10s}" for name in SMALL_SIGNAL))
    for role, entry in values.items():
        print(f"{role:4s} {entry['units']:5d} " + " ".join(f"{entry[name]:10.3e}" for name in SMALL_SIGNAL))
    return 0
