# Common-mode loop gain and start-up
import math
import re

import numpy as np

from germix import netlist, spice
from germix.design import DESIGN, load

PROBE_DRIVER = "CMFB"
PROBE_LOAD = "CMFB_IN"
FOLDING_SOURCES = ("XM3_", "XM4_")


class LoopError(RuntimeError):
    pass


def break_loop(text):
    """Open the loop between the amplifier output and the folding-source gates.

    The returned netlist is a measurement copy: a zero-volt source joins the
    two sides, so the operating point is unchanged, and a zero current source
    sits at the driver side for the current injection.
    """
    lines = text.splitlines()
    moved = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].upper().startswith(FOLDING_SOURCES) and len(fields) > 2:
            if fields[2] != PROBE_DRIVER:
                raise LoopError(f"folding source {fields[0]} gate is {fields[2]}, not {PROBE_DRIVER}")
            fields[2] = PROBE_LOAD
            lines[index] = " ".join(fields)
            moved += 1
    if moved == 0:
        raise LoopError("no folding source found to break the loop at")
    return _insert_probe(lines, PROBE_LOAD, PROBE_DRIVER)


def _insert_probe(lines, load_node, driver):
    """Put the injection sources between load_node and driver before the subcircuit's end."""
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise LoopError("netlist must hold exactly one subcircuit")
    lines[ends[0]:ends[0]] = [f"VINJ {load_node} {driver} 0 AC {{inj_v}}",
                              f"IINJ 0 {driver} 0 AC {{inj_i}}"]
    return "\n".join(lines) + "\n"


def _net(name, prefix):
    return re.fullmatch(rf"{prefix}(__.*)?", name, re.IGNORECASE) is not None


def break_at_amplifier(text):
    """Open the loop at the drains of the amplifier device MB, for any netlist.

    MB is found by its nets (gate on REF, one channel end on TAIL, the other
    on CMFB), so the same cut works on the schematic and on an extracted
    netlist whose devices are renumbered and whose nets are split into pieces.
    Every MB finger's CMFB end is moved onto one new driver node, and the
    injection sources join it to the piece of the first finger.
    """
    lines = text.splitlines()
    load_piece = None
    moved = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            continue
        if not any(field.lower() == "sg13_lv_nmos" for field in fields[5:6]):
            continue
        drain, gate, source = fields[1], fields[2], fields[3]
        if not _net(gate, "ref"):
            continue
        if _net(source, "tail") and _net(drain, "cmfb"):
            end = 1
        elif _net(drain, "tail") and _net(source, "cmfb"):
            end = 3
        else:
            continue
        load_piece = load_piece or fields[end]
        fields[end] = "CMFB_DRIVE"
        lines[index] = " ".join(fields)
        moved += 1
    if moved == 0:
        raise LoopError("no amplifier device with its gate on REF between TAIL and CMFB")
    return _insert_probe(lines, load_piece, "CMFB_DRIVE"), load_piece


def return_ratio(v_driver, v_load, i_probe, v_driver_i, i_probe_i):
    """Middlebrook's double injection.

    Voltage injection gives Tv = -v(driver)/v(load). Current injection of a
    unit current into the driver node gives the current into the load side
    i_y = -i(VINJ) and into the driver side i_x = 1 - i_y, so Ti = i_x/i_y.
    T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    tv = -np.asarray(v_driver) / np.asarray(v_load)
    current_load = -np.asarray(i_probe_i)
    current_driver = 1.0 - current_load
    ti = current_driver / current_load
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(frequency, ratio):
    """Worst phase margin in degrees over the unity crossings of the return ratio, its frequency and the low-frequency gain."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 3 or frequency.size != ratio.size:
        raise LoopError("loop gain needs matching frequency and ratio arrays of three points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(ratio)):
        raise LoopError("loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("loop gain frequencies must rise")
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1.0:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above 1")
    if ratio[0].real <= 0:
        raise LoopError("loop gain at the lowest frequency is not negative feedback")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    log_magnitude = np.log(magnitude)
    crossings = np.nonzero(np.sign(log_magnitude[:-1]) != np.sign(log_magnitude[1:]))[0]
    if crossings.size == 0:
        raise LoopError(f"loop gain stays above 1 up to {frequency[-1]:.3g} Hz")

    # Take the worst of every unity crossing, since a capacitive feedthrough
    # can lift the gain above 1 again at high frequency.
    margins = []
    for lower in crossings:
        upper = lower + 1
        share = log_magnitude[lower] / (log_magnitude[lower] - log_magnitude[upper])
        crossing_phase = phase[lower] + share * (phase[upper] - phase[lower])
        log_f = math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower]))
        margin = (180.0 + crossing_phase + 180.0) % 360.0 - 180.0
        margins.append((margin, math.exp(log_f)))
    margin, crossing = min(margins)
    return margin, crossing, float(magnitude[0])


def loop_gain(head, probe, design, folder, driver, load, label):
    """Run the two injections on a broken-loop netlist and return the loop figures."""
    cm = design["bias"]["lo_cm_v"]
    results = {}
    for mode, (inj_v, inj_i) in {"voltage": (1, 0), "current": (0, 1)}.items():
        deck = f"""* folded_mixer common-mode loop gain, {mode} injection
{head}
.param inj_v={inj_v} inj_i={inj_i}
{probe}
{netlist.fixture(design, cm, cm)}
.option klu
.control
ac dec 20 1e3 10e9
wrdata loop_{mode}.txt v(xdut.{driver.lower()}) v(xdut.{load.lower()}) i(v.xdut.vinj)
.endc
.end
"""
        spice.run(deck, folder, name=f"loop_{mode}", corner=label)
        results[mode] = read_ac(f"{folder}/loop_{mode}.txt", columns=3)
    frequency, (v_driver, v_load, i_probe) = results["voltage"]
    _, (v_driver_i, _, i_probe_i) = results["current"]
    ratio = return_ratio(v_driver, v_load, i_probe, v_driver_i, i_probe_i)
    return phase_margin(frequency, ratio)


def measure_loop(corner, folder, design_path=DESIGN, cut="gates"):
    """Return (phase margin, crossing frequency, low-frequency gain) of the schematic at one corner."""
    design = load(design_path)
    text = netlist.render(design)
    if cut == "gates":
        probe, driver, load_node = break_loop(text), PROBE_DRIVER, PROBE_LOAD
    elif cut == "amplifier":
        probe, load_node = break_at_amplifier(text)
        driver = "CMFB_DRIVE"
    else:
        raise LoopError(f"unknown loop cut {cut!r}")
    return loop_gain(spice.header(corner), probe, design, folder, driver, load_node, corner["name"])


def read_ac(path, columns):
    """Read complex columns that wrdata wrote from an AC analysis."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != 3 * columns:
        raise LoopError(f"{path} holds {data.shape} values, expected {3 * columns} columns")
    frequency = data[:, 0]
    values = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]
    return frequency, values


def ramp_start(head, text, design, folder, label, nodes, ramp=1e-6, stop=None):
    """Ramp VDD from 0 V and return each node's operating point and settled voltage.

    The run lasts five ramps after the ramp's end, at 500 steps a ramp.
    """
    cm = design["bias"]["lo_cm_v"]
    stop = stop or 6 * ramp
    step = ramp / 500
    prints = " ".join(f"v({node})" for node in nodes)
    deck = f"""* folded_mixer start-up from a supply ramp
{head}
{text}
{netlist.fixture(design, cm, cm, vdd="DC {vdd} PWL(0 0 " + repr(ramp) + " {vdd})")}
.control
op
print {prints}
tran {step:.4g} {stop:.4g}
print v(vdd)[0]
print {" ".join(f"v({node})[length(v({node}))-1]" for node in nodes)}
.endc
.end
"""
    _, log = spice.run(deck, folder, name="start_up", corner=label)
    start = re.search(r"^v\(vdd\)\[0\]\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not start or abs(float(start.group(1))) > 1e-3:
        raise LoopError("start-up run did not begin from VDD = 0 V")
    return _two_prints(log, nodes)


def hold_zero_state(text, release):
    """A measurement copy whose constant-gm cell is held in its zero-current state until release.

    Switches inside the cell join PG to VDD and NG to VSS while a control
    source stands at 1 V. Its DC value is 0 V, so the operating point is the
    cell's own.
    """
    lines = text.splitlines()
    if not any(line.split()[:1] and line.split()[0].upper().startswith("XMN1_") for line in lines):
        raise LoopError("the netlist has no constant-gm cell to hold")
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise LoopError("netlist must hold exactly one subcircuit")
    lines[ends[0]:ends[0]] = [
        f"VHOLD HOLD VSS DC 0 PWL(0 1 {release:.6g} 1 {release * 1.001:.6g} 0)",
        "SHOLDP PG VDD HOLD VSS germix_hold",
        "SHOLDN NG VSS HOLD VSS germix_hold",
        ".model germix_hold sw vt=0.5 vh=0.1 ron=10 roff=1e14",
    ]
    return "\n".join(lines) + "\n"


# Nodes whose settled value the start-up test compares, by scheme
START_NODES = ["ifp", "ifn", "xdut.xp", "xdut.xn", "xdut.cmfb", "xdut.cm", "xdut.g1", "ibias"]
CELL_NODES = ["xdut.pref", "xdut.ng", "xdut.pg", "xdut.ns"]


def start_nodes(design):
    nodes = list(START_NODES)
    if design["bias"]["pair_reference"] != "mirror":
        nodes += CELL_NODES
    return nodes


def start_up(corner, folder, design_path=DESIGN, ramp=1e-6, text=None):
    """Start the schematic, or a copy of it, from a supply ramp and compare the settled nodes with the operating point."""
    design = load(design_path)
    return ramp_start(spice.header(corner), text or netlist.render(design), design, folder, corner["name"],
                      start_nodes(design), ramp=ramp)


def start_error(nodes):
    """Largest settled error against the operating point, in percent."""
    if not nodes:
        raise LoopError("start-up check has no nodes")
    return max(abs(settled - solved) / max(abs(solved), 1e-3) * 100 for solved, settled in nodes.values())


def _two_prints(log, nodes):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*v\(([\w.]+)\)(\[.*\])?\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(3)))
    result = {}
    for node in nodes:
        found = values.get(node, [])
        if len(found) != 2:
            raise LoopError(f"start-up run printed {len(found)} values for v({node}), expected 2")
        result[node] = tuple(found)
    return result
