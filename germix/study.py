# Wiring studies on extracted netlists
import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
WIRING_RESISTOR = re.compile(r"rw\d+", re.I)
WIRING_CAPACITOR = re.compile(r"cw\d+", re.I)
MOS_MODEL = re.compile(r"[np]mos$", re.I)

# Terminal counts of the kit's subcircuit devices, bulk included
DEVICE_NODES = {"rppd": 3, "rhigh": 3, "rsil": 3, "cap_cmim": 2}

# Fewest fields of a primitive element line, name included
ELEMENT_FIELDS = {"r": 4, "c": 4, "l": 4, "d": 4, "v": 3, "i": 3, "m": 6}
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}


class StudyError(ValueError):
    pass


@dataclass
class Element:
    line: int
    name: str
    nodes: list
    positions: list
    model: str = ""
    value: float = math.nan


@dataclass
class Capacitance:
    net: str
    total: float
    split: dict
    within: list


@dataclass
class Gate:
    device: str
    gate: str
    drain: str
    source: str
    resistance: float


def net(node):
    """Return the net a node belongs to, in upper case."""
    return node.split("__", 1)[0].upper()


class Netlist:
    def __init__(self, text, name="netlist"):
        self.name = name
        self.lines = text.splitlines(keepends=True)
        self.elements = []
        self.wiring = []
        self.wiring_caps = []
        self.devices = []
        self.nodes = set()
        for number, line in enumerate(self.lines, start=1):
            element = self.parse_line(number, line)
            if element is None:
                continue
            self.elements.append(element)
            self.nodes.update(element.nodes)

        self.check_subcircuit()

        # Group the nodes by net
        self.nets = defaultdict(set)
        for node in self.nodes:
            self.nets[net(node)].add(node)

    def fail(self, number, message):
        text = self.lines[number - 1].strip()
        raise StudyError(f"{self.name}:{number}: {message}: {text!r}")

    def controls(self, keyword):
        """Return the line numbers of the control lines that start with keyword."""
        return [number for number, line in enumerate(self.lines, start=1)
                if (line.split() or [""])[0].lower() == keyword]

    def check_subcircuit(self):
        """Refuse text that is not exactly one .subckt closed by its .ends.

        A netlist cut short at a line boundary parses line by line without a fault, and its sums
        then read low, so a missing .ends is taken as a cut.
        """
        starts = self.controls(".subckt")
        ends = self.controls(".ends")
        if len(starts) != 1:
            raise StudyError(f"{self.name}: {len(starts)} .subckt lines, expected exactly one")
        start = starts[0]
        title = self.lines[start - 1].split()[1]
        if not ends:
            raise StudyError(f"{self.name}: .subckt {title} on line {start} has no .ends, "
                             f"so the netlist may be cut short")
        if len(ends) != 1:
            self.fail(ends[1], f"{len(ends)} .ends lines, expected exactly one")
        end = ends[0]
        if end < start:
            self.fail(end, f".ends before the .subckt on line {start}")
        closing = self.lines[end - 1].split()
        if len(closing) > 1 and closing[1].lower() != title.lower():
            self.fail(end, f".ends closes {closing[1]}, not {title}")
        outside = [element for element in self.elements if not start <= element.line <= end]
        if outside:
            self.fail(outside[0].line, f"{outside[0].name} lies outside .subckt {title}")

    def parse_line(self, number, line):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            return None
        if fields[0].startswith("+"):
            self.fail(number, "continuation lines are not supported")

        # Read the subcircuit ports as nodes
        if fields[0].startswith("."):
            if fields[0].lower() != ".subckt":
                return None
            if len(fields) < 2:
                self.fail(number, "subcircuit without a name")
            ports = [index for index in range(2, len(fields)) if "=" not in fields[index]]
            return Element(number, fields[1], [fields[index] for index in ports], ports)

        name = fields[0]
        kind = name[0].lower()
        if kind == "x":
            return self.parse_device(number, fields)
        if kind not in ELEMENT_FIELDS:
            self.fail(number, f"unsupported element {name}")
        if len(fields) < ELEMENT_FIELDS[kind]:
            self.fail(number, f"{name} has {len(fields)} fields, expected at least {ELEMENT_FIELDS[kind]}")
        count = ELEMENT_NODES[kind]
        element = Element(number, name, fields[1:count + 1], list(range(1, count + 1)))

        # Accept only a plain positive number on wiring parasitics
        wiring = WIRING_RESISTOR.fullmatch(name) or WIRING_CAPACITOR.fullmatch(name)
        if wiring:
            if len(fields) != 4:
                self.fail(number, f"{name} has {len(fields)} fields, expected name, two nodes and a value")
            if not NUMBER.fullmatch(fields[3]) or not float(fields[3]) > 0:
                self.fail(number, f"{name} value {fields[3]!r} is not a positive number")
            element.value = float(fields[3])
            if not math.isfinite(element.value):
                self.fail(number, f"{name} value {fields[3]!r} is not finite")
            (self.wiring if kind == "r" else self.wiring_caps).append(element)
        return element

    def parse_device(self, number, fields):
        name = fields[0]
        positional = []
        for field in fields[1:]:
            if "=" in field:
                break
            positional.append(field)
        if len(positional) < 2:
            self.fail(number, f"{name} has no nodes and model")
        model = positional[-1]
        nodes = positional[:-1]

        # Check the terminal count of the devices the kit extracts to
        expected = 4 if MOS_MODEL.search(model) else DEVICE_NODES.get(model.lower())
        if expected is not None and len(nodes) != expected:
            self.fail(number, f"{name} {model} has {len(nodes)} nodes, expected {expected}")
        element = Element(number, name, nodes, list(range(1, len(nodes) + 1)), model=model)
        self.devices.append(element)
        return element

    def port(self, key):
        """Return the name a net is known by: its bare node, or else its shortest node name."""
        nodes = self.nets[key.upper()]
        bare = sorted(node for node in nodes if "__" not in node)
        return bare[0] if bare else min(nodes, key=lambda node: (len(node), node))

    def check_node(self, node, role="node"):
        if node not in self.nodes:
            raise StudyError(f"{role} {node} is not in {self.name}")

    def mos(self):
        return [device for device in self.devices if MOS_MODEL.search(device.model)]


def parse(text, name="netlist"):
    return Netlist(text, name)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"netlist {path} does not exist")
    return Netlist(path.read_text(), str(path))


# Wiring resistance

def reached(netlist, pin):
    """Return the nodes joined to pin through wiring resistors, pin included."""
    neighbours = defaultdict(set)
    for resistor in netlist.wiring:
        first, second = resistor.nodes
        neighbours[first].add(second)
        neighbours[second].add(first)
    found = {pin}
    pending = [pin]
    while pending:
        for other in neighbours[pending.pop()]:
            if other not in found:
                found.add(other)
                pending.append(other)
    return found


def resistance(netlist, pin, nodes):
    """Return the wiring resistance in ohm from pin to every node, as a dict keyed by node."""
    netlist.check_node(pin, "pin")
    for node in nodes:
        netlist.check_node(node)
        if net(node) != net(pin):
            raise StudyError(f"node {node} is on net {net(node)}, not on net {net(pin)} of pin {pin}")
    joined = reached(netlist, pin)
    for node in nodes:
        if node not in joined:
            raise StudyError(f"node {node} is not connected to pin {pin} through wiring resistors")

    # Stamp the conductance matrix with the pin grounded
    others = sorted(joined - {pin})
    index = {node: position for position, node in enumerate(others)}
    matrix = np.zeros((len(others), len(others)))
    for resistor in netlist.wiring:
        first, second = resistor.nodes
        if first not in joined or first == second:
            continue
        conductance = 1.0 / resistor.value
        for node, other in ((first, second), (second, first)):
            if node in index:
                matrix[index[node], index[node]] += conductance
                if other in index:
                    matrix[index[node], index[other]] -= conductance

    # Inject 1 A at each node and read its voltage
    targets = sorted({node for node in nodes if node != pin})
    result = {pin: 0.0}
    if targets:
        currents = np.zeros((len(others), len(targets)))
        for column, node in enumerate(targets):
            currents[index[node], column] = 1.0
        try:
            voltages = np.linalg.solve(matrix, currents)
        except np.linalg.LinAlgError as error:
            raise StudyError(f"wiring of net {net(pin)} cannot be solved: {error}") from None
        for column, node in enumerate(targets):
            result[node] = float(voltages[index[node], column])
    return {node: result[node] for node in nodes}


def gate_resistances(netlist, pin):
    """Return a Gate for every MOS whose gate is on the net of pin, in netlist order."""
    netlist.check_node(pin, "pin")
    devices = [device for device in netlist.mos() if net(device.nodes[1]) == net(pin)]
    values = resistance(netlist, pin, [device.nodes[1] for device in devices])
    return [Gate(device.name, device.nodes[1], netlist.port(net(device.nodes[0])),
                 netlist.port(net(device.nodes[2])), values[device.nodes[1]]) for device in devices]


def extremes(gates):
    """Return the gates with the least and the greatest resistance."""
    if not gates:
        raise StudyError("no gates to compare")
    least = min(gates, key=lambda gate: gate.resistance)
    greatest = max(gates, key=lambda gate: gate.resistance)
    return least, greatest


def load_tops(netlist):
    """Return the VDD terminal of the rppd load of IFP and of IFN, keyed by IF net."""
    tops = {}
    for side in ("IFP", "IFN"):
        found = []
        for device in netlist.devices:
            if device.model.lower() != "rppd":
                continue
            first, second = device.nodes[:2]
            if net(first) == side and net(second) == "VDD":
                found.append(second)
            elif net(second) == side and net(first) == "VDD":
                found.append(first)
        if len(found) != 1:
            raise StudyError(f"{netlist.name}: {len(found)} rppd loads between {side} and VDD, expected one")
        tops[side] = found[0]
    return tops


# Wiring capacitance

def wiring_capacitance(netlist, name):
    """Return the wiring capacitance of a net in farad, split by the net at the other end, largest first."""
    key = name.upper()
    if key not in netlist.nets:
        raise StudyError(f"net {name} is not in {netlist.name}")

    # Sum the capacitors by the net at the other end
    parts = defaultdict(list)
    within = []
    for capacitor in netlist.wiring_caps:
        sides = [net(node) for node in capacitor.nodes]
        if key not in sides:
            continue
        if sides[0] == sides[1]:
            within.append(capacitor)
            continue
        other = sides[1] if sides[0] == key else sides[0]
        parts[other].append(capacitor.value)

    # Refuse a net with nothing to sum, because 0 fF would read as a clean net
    if not parts:
        detail = f", only {len(within)} within itself" if within else ""
        raise StudyError(f"net {key} has no wiring capacitor to another net in {netlist.name}{detail}")

    split = {other: math.fsum(values) for other, values in parts.items()}
    order = sorted(split, key=lambda other: (-split[other], other))
    return Capacitance(key, math.fsum(split.values()), {other: split[other] for other in order}, within)


# Collapse

def rewrite(line, positions, rename):
    """Replace the node fields of a line that are in rename, keeping its spacing."""
    parts = re.split(r"(\s+)", line)
    words = [index for index, part in enumerate(parts) if part and not part.isspace()]
    for position in positions:
        part = words[position]
        parts[part] = rename.get(parts[part], parts[part])
    return "".join(parts)


def collapse(netlist, nets, drop_wiring_cap=False):
    """Return the netlist text with the wiring of nets shorted onto one node per net."""
    keys = []
    for name in nets:
        if name.upper() not in netlist.nets:
            raise StudyError(f"net {name} is not in {netlist.name}")
        keys.append(name.upper())
    rename = {node: netlist.port(key) for key in keys for node in netlist.nets[key]}

    # Mark the copy as generated
    summary = ", ".join(netlist.port(key) for key in keys)
    text = [f"* Generated by germix.study collapse from {netlist.name}\n",
            f"* Wiring resistors of {summary} removed"
            + (", their wiring capacitors dropped\n" if drop_wiring_cap else "\n")]

    elements = {element.line: element for element in netlist.elements}
    wiring = {element.line for element in netlist.wiring}
    capacitors = {element.line for element in netlist.wiring_caps}
    for number, line in enumerate(netlist.lines, start=1):
        element = elements.get(number)
        if element is None:
            text.append(line)
            continue
        sides = {net(node) for node in element.nodes}
        if number in wiring and len(sides) == 1 and sides <= set(keys):
            continue
        if drop_wiring_cap and number in capacitors and sides & set(keys):
            continue
        if any(node in rename for node in element.nodes):
            line = rewrite(line, element.positions, rename)
        text.append(line)
    return "".join(text)


# Command line

def report(message):
    print(f"germix.study: {message}", flush=True)


def load(path):
    report(f"reading {path}")
    netlist = read(path)
    report(f"{len(netlist.lines)} lines, {len(netlist.devices)} devices, {len(netlist.wiring)} wiring "
           f"resistors, {len(netlist.wiring_caps)} wiring capacitors")
    return netlist


def lo_table(netlist, pins=("LOP", "LON")):
    """Return the lines of the LO gate table and its per-pin summary."""
    rows = {}
    for pin in pins:
        gates = gate_resistances(netlist, pin)
        if not gates:
            raise StudyError(f"no MOS gate on net {net(pin)} in {netlist.name}")
        rows[pin] = gates
    width = max(len(gate.gate) for gates in rows.values() for gate in gates)
    lines = [f"{'pin':4s} {'device':8s} {'gate':{width}s} {'drain':>10s} {'source':>10s} {'ohm':>10s}"]
    for pin, gates in rows.items():
        for gate in gates:
            lines.append(f"{pin:4s} {gate.device:8s} {gate.gate:{width}s} {gate.drain:>10s} "
                         f"{gate.source:>10s} {gate.resistance:10.3f}")
    for pin, gates in rows.items():
        least, greatest = extremes(gates)
        lines.append(f"{pin} least {least.resistance:.3f} ohm at {least.device} ({least.gate}), "
                     f"greatest {greatest.resistance:.3f} ohm at {greatest.device} ({greatest.gate}), "
                     f"{len(gates)} gates")
    return lines


def femtofarad(value):
    """Return a capacitance in fF with two decimals, or two significant digits when that would read 0.00."""
    value *= 1e15
    return f"{value:.2f}" if value >= 0.005 else f"{value:.2g}"


def caps_line(capacitance):
    split = ", ".join(f"{other} {femtofarad(value)}" for other, value in capacitance.split.items())
    line = f"{capacitance.net} {femtofarad(capacitance.total)} fF wiring: {split}"
    if capacitance.within:
        count = len(capacitance.within)
        value = math.fsum(capacitor.value for capacitor in capacitance.within)
        line += (f" ({count} capacitor{'s' if count > 1 else ''} within {capacitance.net}, "
                 f"{femtofarad(value)} fF, left out)")
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m germix.study")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("lo", help="wiring resistance from LOP and LON to the switch gates")
    command.add_argument("netlist")
    command = commands.add_parser("tops", help="VDD nodes at the top of the IF loads")
    command.add_argument("netlist")
    command = commands.add_parser("collapse", help="write a copy with the wiring of nets removed")
    command.add_argument("netlist")
    command.add_argument("output")
    command.add_argument("nets", nargs="+")
    command.add_argument("--drop-cap", action="store_true", help="drop the wiring capacitors of those nets")
    command = commands.add_parser("caps", help="wiring capacitance of nets, split by the net at the other end")
    command.add_argument("netlist")
    command.add_argument("nets", nargs="*", default=["XP", "XN", "G1", "G2"])
    args = parser.parse_args(argv)

    try:
        netlist = load(args.netlist)
        if args.command == "lo":
            for line in lo_table(netlist):
                print(line)
        elif args.command == "tops":
            for side, node in load_tops(netlist).items():
                print(f"{side} {node}")
        elif args.command == "caps":
            lines = [caps_line(wiring_capacitance(netlist, name)) for name in args.nets]
            for line in lines:
                print(line)
        else:
            text = collapse(netlist, args.nets, args.drop_cap)
            output = Path(args.output)
            output.parent.mkdir(parents=True, exist_ok=True)
            output.write_text(text)
            report(f"wrote {output}, {len(text.splitlines())} lines")
    except (StudyError, OSError) as error:
        print(f"germix.study: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
