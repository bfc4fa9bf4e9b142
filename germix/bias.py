# Operating point of the schematic with the LO frozen
import math

from germix import netlist, spice
from germix.design import DESIGN, load

ROLES = ["m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8"]


def operating_point(corner, folder, lo_phase_deg=0.0, design_path=DESIGN):
    """Drain currents of every role, summed over its units, with the LO frozen at one phase."""
    design = load(design_path)
    cm = design["bias"]["lo_cm_v"]
    swing = float(corner["params"]["lo_amp"]) * math.sin(math.radians(lo_phase_deg))
    probes = []
    for role in ROLES:
        model = design["devices"][role]["model"]
        for unit in range(design["devices"][role]["units"]):
            probes.append((role, f"@n.xdut.x{role}_{unit + 1}.n{model}[ids]"))
    prints = "\n".join(f"print {probe}" for _, probe in probes)
    deck = f"""* folded_mixer operating point, LO frozen at {lo_phase_deg} degrees
{spice.header(corner)}
{netlist.render(design)}
XDUT VDD 0 RFP RFN LOP LON IFP IFN IBIAS folded_mixer
VDD VDD 0 {{vdd}}
IREF VDD IBIAS {design['bias']['ibias_ua']}u
VLOP LOP 0 {cm + swing}
VLON LON 0 {cm - swing}
RSP RFP 0 {{r_source/2}}
RSN RFN 0 {{r_source/2}}
.control
op
{prints}
print v(ifp) v(ifn) v(xdut.xp) v(xdut.xn)
.endc
.end
"""
    figures, _ = spice.run(deck, folder, name=f"op_{int(round(lo_phase_deg))}",
                                corner=corner["name"])
    currents = {role: 0.0 for role in ROLES}
    for role, probe in probes:
        if probe not in figures:
            raise spice.SimulationError(f"{corner['name']}: operating point has no {probe}")
        currents[role] += abs(figures[probe])
    voltages = {name: figures[f"v({name})"] for name in ("ifp", "ifn", "xdut.xp", "xdut.xn")
                if f"v({name})" in figures}
    if len(voltages) != 4:
        raise spice.SimulationError(f"{corner['name']}: operating point printed no node voltages")
    return currents, voltages


def switch_fraction(currents):
    """Switch current over pair current, taken on the worse side."""
    plus = (currents["m5"] + currents["m6"]) / currents["m1"]
    minus = (currents["m7"] + currents["m8"]) / currents["m2"]
    return max(plus, minus, key=lambda value: abs(value - 0.5 * (plus + minus)))
