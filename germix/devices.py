# Device operating points of the whole netlist
import math
import re
from pathlib import Path

import numpy as np

from germix import design as design_file
from germix import netlist, spice

# PSP values read for every MOS unit; the first group is summed over units
SUMMED = ("ids", "gm", "gmb", "gds", "sid", "sfl", "cgg", "cgs", "cgd", "cdd", "css", "cjd", "cjs",
          "cgsol", "cgdol")
PER_UNIT = ("vth", "vdss", "vds", "vgs")
MOS_FIELDS = SUMMED + PER_UNIT

# Kit device inside each resistor segment and each MIM capacitor
RESISTOR_PROBE = "@n.xdut.x{role}_{segment}.nr1[r_ac]"
CAPACITOR_PROBE = "@c.xdut.x{role}.c1[capacitance]"

# Roles that the LO turns off, and the start-up device that the running cell
# turns off, whose gm may read zero
SWITCHES = ("m5", "m6", "m7", "m8", "msu")

NODES = ("ifp", "ifn", "xdut.xp", "xdut.xn", "xdut.cmfb", "xdut.cm", "xdut.ref", "xdut.g1", "ibias")

# Supply branch, which carries the reference current too
SUPPLY = "supply"
SUPPLY_PROBE = "i(vdd)"

PHASE_MARK = "germix_phase"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class OperatingPointError(RuntimeError):
    pass


def mos_roles(design):
    return [role for role, kind in design["roles"].items()
            if kind == "mos" and design["devices"][role]["model"] in design_file.MOS_MODELS]


def _probes(design):
    """Every probe of the deck, keyed by (role, unit or segment, field)."""
    probes = {}
    for role in mos_roles(design):
        device = design["devices"][role]
        for unit in range(1, device["units"] + 1):
            for field in MOS_FIELDS:
                probes[(role, unit, field)] = f"@n.xdut.x{role}_{unit}.n{device['model']}[{field}]"
    for role, kind in design["roles"].items():
        device = design["devices"][role]
        if kind != "two":
            continue
        if device["model"] == "cap_cmim":
            probes[(role, 1, "c")] = CAPACITOR_PROBE.format(role=role)
        else:
            for segment in range(1, device["segments"] + 1):
                probes[(role, segment, "r")] = RESISTOR_PROBE.format(role=role, segment=segment)
    for node in NODES:
        probes[("node", 0, node)] = f"v({node})"
    probes[("node", 0, SUPPLY)] = SUPPLY_PROBE
    return probes


def lo_voltages(corner, design, phase_deg):
    swing = float(corner["params"]["lo_amp"]) * math.sin(math.radians(phase_deg))
    cm = design["bias"]["lo_cm_v"]
    return cm + swing, cm - swing


def deck(corner, design, phases):
    """One deck that solves the operating point at each frozen LO phase in turn."""
    probes = list(_probes(design).values())
    blocks = []
    for index, phase in enumerate(phases):
        lop, lon = lo_voltages(corner, design, phase)
        blocks.append(f"alter vlop dc = {lop:.9g}\nalter vlon dc = {lon:.9g}\nop\n"
                      f"echo {PHASE_MARK} {index}\n"
                      + "\n".join(f"print {probe}" for probe in probes))
    first_p, first_n = lo_voltages(corner, design, phases[0])
    return f"""* {design['cell']} operating points, LO frozen at {len(phases)} phases
{spice.header(corner)}
{netlist.render(design)}
{netlist.fixture(design, f"{first_p:.9g}", f"{first_n:.9g}")}
.control
{chr(10).join(blocks)}
.endc
.end
"""


def parse(log, design, phases, corner_name):
    """Read the printed values of every phase from an ngspice log.

    Raises OperatingPointError naming the corner, phase and device when a
    value is missing, printed twice or not a finite number.
    """
    probes = _probes(design)
    by_text = {text.lower(): key for key, text in probes.items()}
    blocks = {}
    current = None
    for line in log.splitlines():
        mark = re.match(rf"^\s*{PHASE_MARK}\s+(\d+)\s*$", line)
        if mark:
            current = blocks.setdefault(int(mark.group(1)), {})
            continue
        if current is None or "=" not in line:
            continue
        name, _, value = line.partition("=")
        key = by_text.get(name.strip().lower())
        if key is None:
            continue
        if not re.fullmatch(NUMBER, value.strip()):
            raise OperatingPointError(f"{corner_name}: {name.strip()} reads {value.strip()!r}, "
                                      "which is not a number")
        number = float(value)
        if not math.isfinite(number):
            raise OperatingPointError(f"{corner_name}: {name.strip()} is {number}")
        if key in current:
            raise OperatingPointError(f"{corner_name}: {name.strip()} is printed twice in one phase")
        current[key] = number

    points = []
    for index, phase in enumerate(phases):
        values = blocks.get(index)
        if values is None:
            raise OperatingPointError(f"{corner_name}: no operating point at LO phase {phase:g} degrees")
        missing = [key for key in probes if key not in values]
        if missing:
            role, unit, field = missing[0]
            what = probes[missing[0]] if role == "node" else f"{field} of {role.upper()} unit {unit}"
            raise OperatingPointError(f"{corner_name}: operating point at LO phase {phase:g} degrees "
                                      f"has no {what} ({len(missing)} values missing)")
        points.append(_collect(values, design, corner_name, phase))
    return points


def _collect(values, design, corner_name, phase):
    point = {"phase_deg": phase, "devices": {}, "nodes": {}}
    for (role, unit, field), number in values.items():
        if role == "node":
            point["nodes"][field] = number
            continue
        entry = point["devices"].setdefault(role, {"units": 0})
        if field in ("r", "c") or field in SUMMED:
            entry[field] = entry.get(field, 0.0) + number
            entry["units"] = max(entry["units"], unit)
        else:
            entry.setdefault(f"_{field}", []).append(number)
    for role, entry in point["devices"].items():
        for field in PER_UNIT:
            spread = entry.pop(f"_{field}", None)
            if spread is None:
                continue
            entry[field] = sum(spread) / len(spread)
    for role in mos_roles(design):
        entry = point["devices"][role]
        if role not in SWITCHES and not entry["gm"] > 0:
            raise OperatingPointError(f"{corner_name}: {role.upper()} has gm {entry['gm']:.3g} S at LO phase "
                                      f"{phase:g} degrees")
    return point


def solve(corner, design, folder, phases=(90.0,)):
    """Operating points of every device at one corner, one per frozen LO phase."""
    folder = Path(folder)
    try:
        _, log = spice.run(deck(corner, design, list(phases)), folder, name="operating_points",
                           corner=corner["name"])
    except spice.SimulationError as error:
        raise OperatingPointError(str(error)) from None
    return parse(log, design, list(phases), corner["name"])


# Taylor terms of single devices at the frozen-LO point
SWEEP_SPAN_V = 0.015
SWEEP_STEP_V = 0.00025
FIT_DEGREE = 7
SWEEP_OPTIONS = ".option reltol=1e-7 abstol=1e-15 vntol=1e-9"


def taylor(x, y, x0, degree=FIT_DEGREE):
    """Polynomial terms of y against x - x0, least-squares fitted, from the constant up."""
    x = np.asarray(x, dtype=float)
    if x.size <= degree + 1 or x.size != len(y):
        raise OperatingPointError(f"a degree-{degree} fit needs more than {degree + 1} matching points, "
                                  f"got {x.size} and {len(y)}")
    offsets = x - x0
    if offsets.min() >= 0 or offsets.max() <= 0:
        raise OperatingPointError(f"the sweep does not straddle its point {x0:.6g}")
    matrix = np.vander(offsets, degree + 1, increasing=True)
    terms, *_ = np.linalg.lstsq(matrix, np.asarray(y, dtype=float), rcond=None)
    if not np.all(np.isfinite(terms)):
        raise OperatingPointError("the Taylor fit is not finite")
    return terms


def _unit(device):
    return (f"w={netlist.um(device['finger_w_um'] * device['fingers'])} l={netlist.um(device['l_um'])} "
            f"ng={device['fingers']}")


def device_sweeps(corner, design, point, folder, switch="m5", pair="m1", side="xp", drain="ifp", gate="g1"):
    """Taylor terms of the pair against its gate and of the on switch against its source.

    One unit of each is swept at the point's voltages. The switch's drain
    sits on the load resistance times its unit count, from a source that
    puts the drain where the point has it, so its curve is the loaded one.
    Terms are scaled to the whole device, and the switch's are taken
    against the fall of its source, so the first one is its loaded admittance.
    """
    switch_device = design["devices"][switch]
    pair_device = design["devices"][pair]
    nodes = point["nodes"]
    lop, _ = lo_voltages(corner, design, point["phase_deg"])
    unit_current = point["devices"][switch]["ids"] / switch_device["units"]
    unit_load = point["devices"]["rlp"]["r"] * switch_device["units"]
    source = nodes[f"xdut.{side}"]
    top = nodes[drain] + unit_load * unit_current
    bias = nodes[f"xdut.{gate}"]
    span, step = SWEEP_SPAN_V, SWEEP_STEP_V
    deck = f"""* {design['cell']} device sweeps at LO phase {point['phase_deg']:g} degrees
{spice.header(corner)}
{SWEEP_OPTIONS}
XSW sw_d sw_g sw_s 0 {switch_device['model']} {_unit(switch_device)}
RSWL sw_top sw_d {unit_load:.9g}
VTOP sw_top 0 {top:.9g}
VSWG sw_g 0 {lop:.9g}
VSWS sw_s 0 {source:.9g}
XPAIR pair_d pair_g 0 0 {pair_device['model']} {_unit(pair_device)}
VPD pair_d 0 {source:.9g}
VPG pair_g 0 {bias:.9g}
.control
dc vsws {source - span:.9g} {source + span:.9g} {step:g}
wrdata switch_sweep.txt i(vtop)
dc vpg {bias - span:.9g} {bias + span:.9g} {step:g}
wrdata pair_sweep.txt i(vpd)
.endc
.end
"""
    folder = Path(folder)
    try:
        spice.run(deck, folder, name="device_sweeps", corner=corner["name"])
        switch_data = np.loadtxt(folder / "switch_sweep.txt", ndmin=2)
        pair_data = np.loadtxt(folder / "pair_sweep.txt", ndmin=2)
    except spice.SimulationError as error:
        raise OperatingPointError(str(error)) from None
    except (OSError, ValueError) as error:
        raise OperatingPointError(f"{corner['name']}: cannot read a device sweep: {error}") from None

    # Source of VTOP delivers the switch current, so i(vtop) is its negative.
    # A falling source is u = -(v - v0), which flips the odd terms.
    switch_terms = taylor(switch_data[:, 0], -switch_data[:, 1], source) * switch_device["units"]
    switch_terms = switch_terms * np.array([(-1.0) ** k for k in range(switch_terms.size)])
    pair_terms = taylor(pair_data[:, 0], -pair_data[:, 1], bias) * pair_device["units"]
    return {"pair": tuple(pair_terms[1:4]), "switch": tuple(switch_terms[1:4])}
