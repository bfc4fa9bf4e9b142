# folded_mixer floorplan
import re

import klayout.db as db

from germix import design as design_file
from germix import netlist
from germix.layout import cells, rows, rules, tiler
from germix.layout.geometry import LayoutError, box, draw, pad_size, text, via, via_array

# Supplies and differential nets get a trunk on each side of the axis; the
# other nets share mirrored trunk positions, one net on each side.
SUPPLIES = ["VSS", "VDD"]
DIFFERENTIAL = [("IFP", "IFN"), ("XP", "XN"), ("LOP", "LON"), ("G1", "G2"), ("RFP", "RFN")]
SINGLE = [("IBIAS", "CMFB"), ("CM", "REF"), ("TAIL", "DA")]
HEAVY = {"VSS", "VDD", "XP", "XN", "IFP", "IFN"}
TRACK_ORDER = ["VSS", "VDD", "XP", "XN", "IFP", "IFN", "G1", "G2", "LOP", "LON",
               "IBIAS", "REF", "TAIL", "CM", "DA", "CMFB", "RFP", "RFN"]


def widths(kind):
    """Wire widths by net: nets carrying the branch currents get the wide rule."""
    return {net: rules.nm(f"{kind}.width.wide") for net in HEAVY}


def connections(design):
    """Nets of every schematic instance, read from the rendered netlist.

    Returns device name to a list of units, each the instance's node list.
    """
    found = {}
    for line in netlist.render(design).splitlines():
        match = re.match(r"X([A-Z0-9]+?)(?:_(\d+))?\s+(.*)$", line)
        if not match:
            continue
        name = match.group(1).lower()
        if name not in design["devices"]:
            raise LayoutError(f"netlist instance X{match.group(1)} has no device in the sizing")
        found.setdefault(name, []).append(match.group(3).split())
    return found


def _mos_nets(nodes, fingers):
    drain, gate, source = nodes[0], nodes[1], nodes[2]
    nets = {"g": gate}
    for index in range(fingers + 1):
        nets[f"sd{index}"] = source if index % 2 == 0 else drain
    return nets


def mos_row(work, design, wiring, name, order):
    """A tiled row of MOS units in the given order, a dummy at each end.

    Dummies are tied to the supply of their type; a PMOS row sits in its own
    NWell with an ntap ring.
    """
    pmos = design["devices"][order[0].device]["model"] == "sg13_lv_pmos"
    supply = "VDD" if pmos else "VSS"
    slots = tiler.with_dummies(order)
    items = []
    for index, slot in enumerate(slots):
        if slot.dummy:
            neighbour = slots[1] if index == 0 else slots[-2]
            device = design["devices"][neighbour.device]
            block = cells.mos_unit(work, device, dummy=True)
            nets = {port: supply for port in block.ports}
        else:
            device = design["devices"][slot.device]
            block = cells.mos_unit(work, device)
            nets = _mos_nets(wiring[slot.device][slot.unit - 1], device["fingers"])
        items.append(rows.Item(block, nets))
    return rows.build(work.layout, f"tiled_{name}", items, rules.nm("device.gap"), TRACK_ORDER,
                      DIFFERENTIAL, widths("track"), well=supply if pmos else None)


def _chain(work, design, wiring, device_name, items, jumpers, reverse=False):
    """Series segments of one resistor, joined head to head on Metal1."""
    device = design["devices"][device_name]
    units = wiring[device_name]
    plus, minus = units[0][0], units[-1][1]
    count = len(units)
    start = len(items)
    segments = []
    for index in range(count):
        nets = {}
        if index == 0:
            nets["bottom"] = plus
        if index == count - 1:
            nets["top" if count % 2 else "bottom"] = minus
        segments.append(rows.Item(cells.resistor_unit(work, device), nets))
    positions = list(range(count))
    if reverse:
        segments.reverse()
        positions.reverse()
    items.extend(segments)
    slot = {segment: start + place for place, segment in enumerate(positions)}
    for index in range(count - 1):
        head = "top" if index % 2 == 0 else "bottom"
        jumpers.append(((slot[index], head), (slot[index + 1], head)))


def load_row(work, design, wiring):
    """The IF loads with the reference resistor between them, a dummy at each end."""
    items, jumpers = [], []
    dummy = cells.resistor_unit(work, design["devices"]["rlp"], dummy=True)
    items.append(rows.Item(dummy, {"bottom": "VSS", "top": "VSS"}))
    _chain(work, design, wiring, "rlp", items, jumpers)
    _chain(work, design, wiring, "rref", items, jumpers)
    _chain(work, design, wiring, "rln", items, jumpers, reverse=True)
    dummy = cells.resistor_unit(work, design["devices"]["rln"], dummy=True)
    items.append(rows.Item(dummy, {"bottom": "VSS", "top": "VSS"}))
    return rows.build(work.layout, "tiled_load", items, rules.nm("resistor.gap"), TRACK_ORDER,
                      DIFFERENTIAL, widths("track"), jumpers=jumpers)


def bias_bank(work, design, wiring):
    """Gate bias and common-mode sense resistors either side of the common-mode capacitor."""
    items, jumpers = [], []
    _chain(work, design, wiring, "rb1", items, jumpers)
    _chain(work, design, wiring, "rs1", items, jumpers)
    items.append(_cap_item(work, design, wiring, "cs", mirror=False))
    _chain(work, design, wiring, "rs2", items, jumpers, reverse=True)
    _chain(work, design, wiring, "rb2", items, jumpers, reverse=True)
    return rows.build(work.layout, "bank_bias", items, rules.nm("resistor.gap"), TRACK_ORDER,
                      DIFFERENTIAL, widths("track"), jumpers=jumpers)


def _cap_item(work, design, wiring, name, mirror):
    plus, minus = wiring[name][0][:2]
    block = cells.cap_unit(work, design["devices"][name], mirror=mirror)
    return rows.Item(block, {"plus": plus, "minus": minus})


def cap_bank(work, design, wiring):
    """The RF coupling capacitors, mirrored about the axis."""
    items = [_cap_item(work, design, wiring, "cc1", mirror=False),
             _cap_item(work, design, wiring, "cc2", mirror=True)]
    return rows.build(work.layout, "bank_cap", items, rules.nm("cap.gap"), TRACK_ORDER, DIFFERENTIAL,
                      widths("track"))


def build(design):
    """Draw the whole block; returns the workspace and the top cell."""
    work = cells.Workspace()
    layout = work.layout
    wiring = connections(design)
    devices = design["devices"]

    # Order the units of every row
    def units(name):
        return devices[name]["units"]

    tail = tiler.in_line([("mr", units("mr")), ("mref", units("mref")), ("mt", units("mt"))])
    most = int(rules.um("row.units"))
    loop = tiler.folded("ma", "mb", units("ma"), units("mb"), most)
    pair = tiler.folded("m1", "m2", units("m1"), units("m2"), most)
    switches = (tiler.common_centroid("m5", "m6", units("m5"), units("m6"))
                + tiler.mirrored(tiler.common_centroid("m8", "m7", units("m8"), units("m7")),
                                 {"m8": "m8", "m7": "m7"}))
    sources = tiler.in_line([("m3", units("m3"))]) + tiler.mirrored(
        tiler.in_line([("m4", units("m4"))]), {"m4": "m4"})
    loop_load = tiler.in_line([("mpa", units("mpa")), ("mpb", units("mpb"))])

    # Build the rows from the bottom up
    def stacked(name, orders):
        return [mos_row(work, design, wiring, name if index == 0 else f"{name}_{index + 1}", order)
                for index, order in enumerate(orders)]

    stack = [
        mos_row(work, design, wiring, "tail", tail),
        *stacked("loop", loop),
        *stacked("pair", pair),
        mos_row(work, design, wiring, "switch", switches),
        mos_row(work, design, wiring, "source", sources),
        mos_row(work, design, wiring, "loop_load", loop_load),
        load_row(work, design, wiring),
        bias_bank(work, design, wiring),
        cap_bank(work, design, wiring),
    ]
    top = layout.create_cell(design["cell"])
    assemble(layout, top, stack)
    return work, top


def assemble(layout, top, stack):
    """Stack the rows over a crossover band, add taps, trunks, ring and labels."""
    tap_width = rules.nm("tap.width")
    row_gap = 2 * rules.nm("tap.clearance") + tap_width
    track_widths = widths("track")
    present = {track.net for row in stack for track in row.tracks}

    # Reserve a band of crossover lines, one for each differential net
    lines = {}
    cursor = 0
    for net in [net for pair in DIFFERENTIAL if set(pair) & present for net in pair]:
        width = track_widths.get(net, rules.nm("track.width"))
        lines[net] = (cursor + width // 2, width)
        cursor += width + rules.nm("track.space")
    cursor += rules.nm("row.space")

    # Stack the rows, a tap bar in each gap
    placed = []
    bars = []
    for index, row in enumerate(stack):
        bounds = row.cell.bbox()
        trans = db.Trans(db.Vector(0, cursor - bounds.bottom))
        top.insert(db.CellInstArray(row.cell.cell_index(), trans))
        placed.append((row, trans))
        cursor += bounds.height()
        if index < len(stack) - 1:
            bars.append(cursor + row_gap // 2)
            cursor += row_gap

    # Keep the channels clear of every row's Metal2; the capacitors sit above
    # the highest trunk, so only their stubs count
    half = 0
    for row, trans in placed:
        half = max(half, -row.stub_left, row.stub_right)
        if not row.cell.name.startswith("bank_cap"):
            bounds = row.cell.bbox()
            half = max(half, -bounds.left, bounds.right)
    channel = half + rules.nm("channel.clearance")

    # Assign trunk positions, inner to outer, mirrored about the axis
    left = [net for net in SUPPLIES if net in present]
    right = list(left)
    for first, second in DIFFERENTIAL:
        if first in present or second in present:
            left += [first, second]
            right += [second, first]
    for first, second in SINGLE:
        if first in present or second in present:
            left.append(first)
            right.append(second)
    trunk_widths = widths("trunk")
    trunks = {}
    outer = channel
    for side, nets in ((-1, left), (1, right)):
        edge = channel
        for net in nets:
            trunk_width = trunk_widths.get(net, rules.nm("trunk.width"))
            trunks.setdefault(net, []).append(side * (edge + trunk_width // 2))
            edge += trunk_width + rules.nm("trunk.space")
        outer = max(outer, edge)

    # Ring the core
    core = top.bbox()
    core = box(min(core.left, -outer), min(core.bottom, 0), max(core.right, outer), core.top)
    margin = rules.nm("ring.margin")
    inner = core.enlarged(margin, margin)
    inner = box(-max(-inner.left, inner.right), inner.bottom, max(-inner.left, inner.right), inner.top)
    ring = cells.tap_ring(layout, "guard_ring", inner, "ptap")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    bar = cells.tap_bar(layout, "tap_bar", inner.width())
    for y in bars:
        top.insert(db.CellInstArray(bar.cell.cell_index(), db.Trans(db.Vector(0, y))))

    # Extend every track to the trunks on its side and drop the vias
    landing = pad_size("Via2")
    spans = {}

    def reach(net, y, width, left_end, right_end, side=None):
        if net not in trunks:
            raise LayoutError(f"net {net} has a track but no trunk")
        trunk_width = trunk_widths.get(net, rules.nm("trunk.width"))
        for x in trunks[net]:
            if side is not None and (x < 0) != (side == "left"):
                continue
            left_end = min(left_end, x - trunk_width // 2)
            right_end = max(right_end, x - trunk_width // 2 + trunk_width)
            via_array(top, "Metal2", box(x - trunk_width // 2, y - width // 2,
                                         x - trunk_width // 2 + trunk_width, y - width // 2 + width))
            spans.setdefault((net, x), []).append(y)
        draw(top, "Metal3", box(left_end, y - width // 2, right_end, y - width // 2 + width))

    for row, trans in placed:
        for track in row.tracks:
            reach(track.net, track.y + trans.disp.y, track.width, track.left, track.right, track.side)

    # Join each differential net's two trunks across the band
    for net, (y, width) in lines.items():
        reach(net, y, width, 0, 0)

    # Tie the ground trunks to the ring and every tap bar
    ring_rows = [inner.bottom - tap_width // 2, inner.top + tap_width // 2] + bars
    for x in trunks.get("VSS", []):
        for y in ring_rows:
            via(top, "Metal1", x, y)
            spans.setdefault(("VSS", x), []).append(y)

    # Draw the trunks, none shorter than the Metal2 minimum area allows
    for (net, x), ys in spans.items():
        trunk_width = trunk_widths.get(net, rules.nm("trunk.width"))
        shortest = rules.snap(-(-rules.nm2("M2.d") // trunk_width))
        reach_out = max(landing, max(track_widths.values())) // 2
        bottom = min(ys) - reach_out
        end = max(max(ys) + reach_out, bottom + shortest)
        draw(top, "Metal2", box(x - trunk_width // 2, bottom, x - trunk_width // 2 + trunk_width, end))

    # Label the ports on their trunks
    for net in design_file.PORTS:
        if net not in trunks:
            raise LayoutError(f"port {net} has no wire in the layout")
        x = trunks[net][0]
        ys = spans[(net, x)]
        text(top, "Metal2.text", net, x, (min(ys) + max(ys)) // 2)
