# Operating point of the schematic with the LO frozen

from germix import devices, netlist, spice
from germix.design import DESIGN, load, width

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


# M1 carries this share of N times MREF's current, because it sits at a
# drain voltage of about 0.25 V against MREF's 0.55 V and L = 0.2 um gives a
# strong drain-induced barrier lowering (first sizing at tt, 1.165 mA against
# 16 times 90 uA)
MIRROR_FACTOR = 0.81


def _ratio(design, out, master):
    for role in (out, master):
        if role not in design["devices"]:
            raise ValueError(f"the scheme has no {role.upper()}")
    if design["devices"][out]["l_um"] != design["devices"][master]["l_um"]:
        raise ValueError(f"{out.upper()} and {master.upper()} differ in length, so their width ratio is no mirror ratio")
    return width(design["devices"][out]) / width(design["devices"][master])


def _mirror(point, design, out, master):
    """Current ratio of a mirror: the width ratio, corrected by the output's gds / I for its drain voltage."""
    output = _device(point, out, ("gds", "ids", "vds"))
    diode = _device(point, master, ("vds",))
    slope = output["gds"] / abs(output["ids"])
    return _ratio(design, out, master) * (1 + slope * (abs(output["vds"]) - abs(diode["vds"])))


def _device(point, role, fields):
    entry = point["devices"].get(role)
    if entry is None or any(field not in entry for field in fields):
        raise ValueError(f"the operating point has no {'/'.join(fields)} of {role.upper()}")
    return entry


def constant_gm_product(point, design):
    """MN1's gm times RGM over 2 (1 - 1/sqrt(K)), which the constant-gm cell holds at 1."""
    mn1 = _device(point, "mn1", ("gm", "ids"))
    rgm = _device(point, "rgm", ("r",))
    k = _ratio(design, "mn2", "mn1")
    if mn1["ids"] <= 0 or mn1["gm"] <= 0 or rgm["r"] <= 0 or k <= 1:
        raise ValueError(f"constant-gm cell off or misdrawn: MN1 at {mn1['ids']:.3g} A, gm {mn1['gm']:.3g} S, "
                         f"RGM {rgm['r']:.3g} ohm, K {k:.3g}")
    return mn1["gm"] * rgm["r"] / (2 * (1 - 1 / k ** 0.5))


def cell_current(point):
    """The constant-gm cell's current, MN1's at the operating point."""
    current = _device(point, "mn1", ("ids",))["ids"]
    if current <= 0:
        raise ValueError(f"constant-gm cell off: MN1 carries {current:.3g} A")
    return current


def ibias_master(design):
    """The diode on the IBIAS pin: MREF in the mirror scheme, MIB otherwise."""
    return "mref" if design["bias"]["pair_reference"] == "mirror" else "mib"


def reference_current(point, design):
    """Hand value of the current in the pair's master diode MREF."""
    ibias = design["bias"]["ibias_ua"] * 1e-6
    scheme = design["bias"]["pair_reference"]
    if scheme == "mirror":
        return ibias
    current = _mirror(point, design, "mp3", "mp2") * cell_current(point)
    if scheme == "blend":
        current += _mirror(point, design, "mbo", "mbp") * _mirror(point, design, "mbn", ibias_master(design)) * ibias
    return current


def pair_current(point, design):
    """Hand value of M1's current, N times MREF's times the mirror's factor for M1's lower drain voltage."""
    ratio = width(design["devices"]["m1"]) / width(design["devices"]["mref"])
    return ratio * MIRROR_FACTOR * reference_current(point, design)


def load_currents(point):
    """Current of each IF load, from the switches that feed it (M5 and M8 to IFP, M6 and M7 to IFN)."""
    missing = [role for role in ("m5", "m6", "m7", "m8") if "ids" not in point["devices"].get(role, {})]
    if missing:
        raise ValueError(f"the operating point has no current of {', '.join(role.upper() for role in missing)}")
    ids = {role: abs(point["devices"][role]["ids"]) for role in ("m5", "m6", "m7", "m8")}
    return ids["m5"] + ids["m8"], ids["m6"] + ids["m7"]


def relative_error(measured, hand):
    """Measured over hand value, less one."""
    if not hand > 0:
        raise ValueError(f"hand value {hand!r} is not positive")
    return measured / hand - 1


def worst_error(values, hand):
    """The relative error of the value that lies farther from the hand value."""
    if not values:
        raise ValueError("no values to compare")
    return max((relative_error(value, hand) for value in values), key=abs)


def switch_current(point, design, vdd):
    """Hand value of each load's current, which the loop sets from REF and the load resistance."""
    load = _device(point, "rlp", ("r",))["r"]
    rref = _device(point, "rref", ("r",))["r"]
    ibias = design["bias"]["ibias_ua"] * 1e-6
    if design["bias"]["cm_reference"] == "vdd":
        return _mirror(point, design, "mr", ibias_master(design)) * ibias * rref / load
    feed = _mirror(point, design, "mcp", "mbp") * _mirror(point, design, "mbn", ibias_master(design)) * ibias
    if "mcg" in design["devices"]:
        feed += _mirror(point, design, "mcg", "mp2") * cell_current(point)
    return (vdd - feed * rref) / load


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
