# folded_mixer floorplan
import re

import klayout.db as db

from germix import design as design_file
from germix import netlist
from germix.layout import cells, rows, rules, tiler
from germix.layout.geometry import LayoutError, Port, box, centred, draw, pad_size, text, via_array

# Supplies get a trunk on each side of the axis.  Every other net gets one
# trunk, the two nets of a pair at mirrored positions.  The signal pairs come
# first, next to the rows they join, so that they need no crossover and stay
# short.
SIGNAL = [("XP", "XN"), ("G1", "G2"), ("IFP", "IFN")]
SUPPLIES = ["VSS", "VDD"]
SINGLE = [("IBIAS", "CMFB"), ("CM", "REF"), ("TAIL", "DA"), ("PREF", "PB"), ("NG", "PG"), ("NS", "SU")]
HEAVY = {"VSS", "VDD", "XP", "XN", "LOP", "LON", "VDDL", "G1", "G2", "CMFB"}
TRACK_ORDER = ["G1", "G2", "XP", "VSS", "XN", "VDD", "VDDL", "VDDR", "IFP", "IFN", "LOP", "LON",
               "IBIAS", "PREF", "PB", "NG", "PG", "NS", "SU", "REF", "TAIL", "CM", "DA", "CMFB"]

# The LO nets and the IF loads' supply are fed on the axis, with no trunks.
# VDDL (both loads) and VDDR (the loop's reference drop) are the layout's own
# names for VDD, joined at the VDD pin, so that the load tops see mirror-image
# wiring from one node and the folding sources' current stays off it.
AXIS = {"LOP", "LON", "VDDL", "VDDR"}
SPACED = {"G1", "G2", "XP", "XN", "IFP", "IFN"}
APART = {frozenset(("XP", "XN")), frozenset(("G1", "G2"))}
STRETCHED = {"XP", "XN", "G1", "G2"}

# The switches take their sources on the inner strip, the smaller diffusion,
# so that XP and XN carry one strip per unit instead of two
INNER_SOURCE = {"m5", "m6", "m7", "m8"}


def trunk_sides():
    """Side of the axis each net's trunks are on: left, right or both."""
    sides = {net: "both" for net in SUPPLIES}
    for first, second in SIGNAL + SINGLE:
        sides[first], sides[second] = "left", "right"
    return sides


def widths(kind, wide=None):
    """Wire widths by net: nets carrying the branch currents get the wide rule."""
    return {net: wide or rules.nm(f"{kind}.width.wide") for net in HEAVY}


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


def _mos_nets(nodes, fingers, inner_source=False):
    drain, gate, source = nodes[0], nodes[1], nodes[2]
    if inner_source:
        drain, source = source, drain
    nets = {"g": gate}
    for index in range(fingers + 1):
        nets[f"sd{index}"] = source if index % 2 == 0 else drain
    return nets


def mos_row(work, design, wiring, name, order, tracks=TRACK_ORDER, axis_gap=0, wide=None, tied=(),
            bridges=None, columns=()):
    """A tiled row of MOS units in the given order, a dummy at each end.

    Dummies are tied to the supply of their type; a PMOS row sits in its own
    NWell with an ntap ring.  Strips on the nets in tied run on to the tap bar.
    Bridges names the nets whose units sit across the axis from their trunk.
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
            nets = _mos_nets(wiring[slot.device][slot.unit - 1], device["fingers"],
                             slot.device in INNER_SOURCE)
        items.append(rows.Item(block, nets))
    sides = trunk_sides()
    for net, side in (bridges or {}).items():
        sides[net] = "right" if side == "left" else "left"
    return rows.build(work.layout, f"tiled_{name}", items, rules.nm("device.gap"), tracks,
                      widths("track", wide), well=supply if pmos else None, sides=sides,
                      spaced=SPACED, axis_gap=axis_gap, over=True, axis=AXIS, tied=tied, apart=APART,
                      bridges=bridges, columns=columns)


def _chain(work, design, wiring, device_name, items, jumpers, reverse=False, rename=None):
    """Series segments of one resistor, joined head to head on Metal1.

    Rename gives the layout's own name for a net at the chain's ends.
    """
    device = design["devices"][device_name]
    units = wiring[device_name]
    rename = rename or {}
    plus, minus = (rename.get(net, net) for net in (units[0][0], units[-1][1]))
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
    _chain(work, design, wiring, "rlp", items, jumpers, rename={"VDD": "VDDL"})
    _chain(work, design, wiring, "rref", items, jumpers, rename={"VDD": "VDDR"})
    _chain(work, design, wiring, "rln", items, jumpers, reverse=True, rename={"VDD": "VDDL"})
    dummy = cells.resistor_unit(work, design["devices"]["rln"], dummy=True)
    items.append(rows.Item(dummy, {"bottom": "VSS", "top": "VSS"}))
    return rows.build(work.layout, "tiled_load", items, rules.nm("resistor.gap"), TRACK_ORDER,
                      widths("track"), jumpers=jumpers, sides=trunk_sides(), spaced=SPACED, axis=AXIS)


def bias_bank(work, design, wiring):
    """Common-mode sense resistors either side of the common-mode capacitor."""
    items, jumpers = [], []
    _chain(work, design, wiring, "rs1", items, jumpers)
    items.append(_cap_item(work, design, wiring, "cs", mirror=False))
    _chain(work, design, wiring, "rs2", items, jumpers, reverse=True)
    return rows.build(work.layout, "bank_bias", items, rules.nm("resistor.gap"), TRACK_ORDER,
                      widths("track"), jumpers=jumpers, sides=trunk_sides(), spaced=SPACED)


def gate_bank(work, design, wiring):
    """The gate bias resistors, between the pair and the coupling capacitors."""
    items, jumpers = [], []
    _chain(work, design, wiring, "rb1", items, jumpers)
    _chain(work, design, wiring, "rb2", items, jumpers, reverse=True)
    return rows.build(work.layout, "bank_gate", items, rules.nm("cap.gap"), TRACK_ORDER,
                      widths("track"), jumpers=jumpers, sides=trunk_sides(), spaced=SPACED)


def _cap_item(work, design, wiring, name, mirror, pinned=False):
    plus, minus = wiring[name][0][:2]
    block = cells.cap_unit(work, design["devices"][name], mirror=mirror, pinned=pinned)
    if pinned:
        return rows.Item(block, {"plus": plus}, pins={"plate": minus})
    return rows.Item(block, {"plus": plus, "minus": minus})


def cap_bank(work, design, wiring):
    """The RF coupling capacitors, mirrored about the axis, the RF pins on their bottom plates."""
    items = [_cap_item(work, design, wiring, "cc1", mirror=False, pinned=True),
             _cap_item(work, design, wiring, "cc2", mirror=True, pinned=True)]
    return rows.build(work.layout, "bank_cap", items, rules.nm("cap.gap"), TRACK_ORDER,
                      widths("track"), sides=trunk_sides(), spaced=SPACED)


def resistor_row(work, design, wiring, name):
    """One resistor's segments in a row of their own, a dummy at each end."""
    items, jumpers = [], []
    dummy = cells.resistor_unit(work, design["devices"][name], dummy=True)
    items.append(rows.Item(dummy, {"bottom": "VSS", "top": "VSS"}))
    _chain(work, design, wiring, name, items, jumpers)
    items.append(rows.Item(dummy, {"bottom": "VSS", "top": "VSS"}))
    return rows.build(work.layout, f"tiled_{name}", items, rules.nm("resistor.gap"), TRACK_ORDER,
                      widths("track"), jumpers=jumpers, sides=trunk_sides(), spaced=SPACED, axis=AXIS)


def ratioed(first, second, units_second):
    """One unit of the first device amid the units of the second, for a K to 1 pair."""
    half = units_second // 2
    return ([tiler.Slot(second, unit + 1) for unit in range(half)] + [tiler.Slot(first, 1)]
            + [tiler.Slot(second, unit + 1) for unit in range(half, units_second)])


def bias_cell_rows(work, design, wiring):
    """The constant-gm cell, its start-up and the PMOS feeds, bottom up, when the scheme has them."""
    devices = design["devices"]
    found = []
    if "rgm" in devices:
        found.append(resistor_row(work, design, wiring, "rgm"))
        nmos = (tiler.in_line([("msd", devices["msd"]["units"]), ("msu", devices["msu"]["units"])])
                + ratioed("mn1", "mn2", devices["mn2"]["units"]))
        found.append(mos_row(work, design, wiring, "cell_n", nmos))
    pmos = []
    if "mp1" in devices:
        pmos += [tiler.Slot("mp3", 1), tiler.Slot("mp1", 1), tiler.Slot("mp2", 1)]
        pmos += [tiler.Slot("mp3", unit + 1) for unit in range(1, devices["mp3"]["units"])]
    feeds = [(name, devices[name]["units"]) for name in ("mbp", "mbo", "mcp", "mcg", "msp") if name in devices]
    if feeds:
        pmos += tiler.in_line(feeds)
    if pmos:
        found.append(mos_row(work, design, wiring, "cell_p", pmos, tied={"VDD"}))
    return found


def build(design):
    """Draw the whole block; returns the workspace and the top cell."""
    work = cells.Workspace()
    layout = work.layout
    wiring = connections(design)
    devices = design["devices"]

    # Order the units of every row
    def units(name):
        return devices[name]["units"]

    tail = tiler.in_line([(name, units(name)) for name in ("mbn", "mr", "mib", "mref", "mt")
                          if name in devices])
    most = int(rules.um("row.units"))
    loop = tiler.folded("ma", "mb", units("ma"), units("mb"), most)
    pair = tiler.cross_coupled("m1", "m2", units("m1"), units("m2"), most)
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

    # The pair rows hold each device in one half, swapped from row to row.
    # The pair's sources run straight on to the tap bar, so that no ground
    # stub lies beside the drain stubs of XP and XN, and the second row
    # bridges its drains and gates across the axis to their trunks.
    crossed = {"XP": "left", "XN": "right", "G1": "left", "G2": "right"}
    pair_rows = [mos_row(work, design, wiring, "pair" if index == 0 else f"pair_{index + 1}", order,
                         tied={"VSS"}, bridges=crossed if index % 2 else None)
                 for index, order in enumerate(pair)]

    # The pair rows stand upside down, drains towards the switches and gates
    # towards the capacitors, and the bias bank turns its IF taps towards the
    # loads, so that the signal trunks each span a few rows
    for row in pair_rows:
        row.flipped = True
    bias = bias_bank(work, design, wiring)
    bias.flipped = True
    stack = [
        *bias_cell_rows(work, design, wiring),
        mos_row(work, design, wiring, "tail", tail),
        *stacked("loop", loop),
        mos_row(work, design, wiring, "loop_load", loop_load),
        bias,
        load_row(work, design, wiring),
        mos_row(work, design, wiring, "source", sources, wide=rules.nm("track.width.source"),
                tied={"VDD"}),
        mos_row(work, design, wiring, "switch", switches, axis_gap=rules.nm("axis.gap"),
                columns={"XP", "XN"}),
        *pair_rows,
        gate_bank(work, design, wiring),
        cap_bank(work, design, wiring),
    ]
    top = layout.create_cell(design["cell"])
    assemble(layout, top, stack)
    return work, top


def assemble(layout, top, stack):
    """Stack the rows, add taps, trunks, ring, the axis feeds and labels."""
    tap_width = rules.nm("tap.width")
    row_gap = 2 * rules.nm("tap.clearance") + tap_width
    trunk_widths = widths("trunk")
    present = {track.net for row in stack for track in row.tracks}

    # Stack the rows, a tap bar in each gap
    placed = []
    bars = []
    cursor = 0
    for index, row in enumerate(stack):
        bounds = row.cell.bbox()
        if row.flipped:
            trans = db.Trans(db.Trans.M0, db.Vector(0, cursor + bounds.top))
        else:
            trans = db.Trans(db.Vector(0, cursor - bounds.bottom))
        top.insert(db.CellInstArray(row.cell.cell_index(), trans))
        placed.append((row, trans))
        cursor += bounds.height()
        if index < len(stack) - 1:
            bars.append(cursor + row_gap // 2)
            cursor += row_gap

    # Find the ring rows
    core = top.bbox()
    margin = rules.nm("ring.margin")
    ring_bottom = min(core.bottom, 0) - margin
    ring_top = core.top + margin
    ring_rows = [ring_bottom - tap_width // 2, ring_top + tap_width // 2] + bars

    # Collect the heights each trunk reaches
    sides = {}
    for net in SUPPLIES:
        if net in present:
            sides[net] = (-1, 1)
    for first, second in SIGNAL + SINGLE:
        for net in (first, second):
            if net in present:
                sides[net] = (-1,) if net == first else (1,)
    heights = {}
    axis = {}
    for row, trans in placed:
        for track in row.tracks:
            y = (trans * db.Point(0, track.y)).y
            if track.net in AXIS:
                axis.setdefault(track.net, []).append((y, track.width))
                continue
            if track.net not in sides:
                raise LayoutError(f"net {track.net} has a track but no trunk")
            for side in sides[track.net]:
                if track.side is None or (side < 0) == (track.side == "left"):
                    extent = _joint_height(track.net, track.width)
                    heights.setdefault((track.net, side), []).append((y, extent))

    # Bring the supply trunks to the star on the load supply's track
    star, load_width = _axis_track(axis, "VDDL")
    bar_width = trunk_widths["VDD"]
    for side in sides.get("VDD", ()):
        heights.setdefault(("VDD", side), []).append((star, bar_width))
    landing = pad_size("Via1")
    for side in sides.get("VSS", ()):
        heights.setdefault(("VSS", side), []).extend((y, landing) for y in ring_rows)

    # Find the trunk ends, none shorter than the Metal2 minimum area allows
    extents = {}
    for (net, side), found in heights.items():
        trunk_width = trunk_widths.get(net, rules.nm("trunk.width"))
        shortest = rules.snap(-(-rules.nm2("M2.d") // trunk_width))
        bottom = min(y - width // 2 for y, width in found)
        end = max(y - width // 2 + width for y, width in found)
        extents[(net, side)] = (bottom, max(end, bottom + shortest))

    # Keep each trunk clear of the rows beside it; the capacitors sit above the
    # Metal2, so only their stubs count
    outlines = []
    for row, trans in placed:
        bounds = row.cell.bbox().transformed(trans)
        half = max(-row.stub_left, row.stub_right)
        if not row.cell.name.startswith("bank_cap"):
            half = max(half, -bounds.left, bounds.right)
        outlines.append((bounds.bottom, bounds.top, half + rules.nm("channel.clearance")))

    # Assign trunk positions, inner to outer, mirrored about the axis
    order = [net for pair in SIGNAL for net in pair] + SUPPLIES + [net for pair in SINGLE for net in pair]
    space = rules.nm("trunk.space")
    wide = rules.nm("trunk.space.signal")
    trunks = {}
    outer = 0
    for side in (-1, 1):
        taken = []
        for net in order:
            if side not in sides.get(net, ()):
                continue
            bottom, end = extents[(net, side)]
            trunk_width = trunk_widths.get(net, rules.nm("trunk.width"))
            beside = [channel for low, high, channel in outlines if low < end + space and bottom - space < high]
            beside += [far + (wide if {net, other} & SPACED else space)
                       for low, high, far, other in taken if low < end + wide and bottom - wide < high]
            edge = max(beside)
            trunks.setdefault(net, []).append(side * (edge + trunk_width // 2))
            taken.append((bottom, end, edge + trunk_width, net))
            outer = max(outer, edge + trunk_width)

    # Ring the core
    inner = box(-max(outer, -core.left, core.right) - margin, ring_bottom,
                max(outer, -core.left, core.right) + margin, ring_top)
    ring = cells.tap_ring(layout, "guard_ring", inner, "ptap")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    bar = cells.tap_bar(layout, "tap_bar", inner.width())
    for y in bars:
        top.insert(db.CellInstArray(bar.cell.cell_index(), db.Trans(db.Vector(0, y))))

    # Extend every track to the trunks on its side and drop the vias
    def reach(net, y, width, left_end, right_end, side=None):
        trunk_width = trunk_widths.get(net, rules.nm("trunk.width"))
        for x in trunks[net]:
            if side is not None and (x < 0) != (side == "left"):
                continue
            left_end = min(left_end, x - trunk_width // 2)
            right_end = max(right_end, x - trunk_width // 2 + trunk_width)
            joint = centred(x, y, trunk_width, _joint_height(net, width))
            draw(top, "Metal3", joint)
            via_array(top, "Metal2", joint)
        draw(top, "Metal3", box(left_end, y - width // 2, right_end, y - width // 2 + width))

    for row, trans in placed:
        for track in row.tracks:
            if track.net not in AXIS:
                y = (trans * db.Point(0, track.y)).y
                reach(track.net, y, track.width, track.left, track.right, track.side)

    # Run the tied strips on to the nearest tap line on their port's side
    for row, trans in placed:
        for port, net in row.tied:
            moved = port.moved(trans)
            strip = moved.box
            direction = 1 if moved.y > strip.center().y else -1
            ahead = [y for y in ring_rows if (y - moved.y) * direction > 0]
            if not ahead:
                raise LayoutError(f"{row.cell.name}: no tap bar beyond the {net} strip at x = {moved.x}")
            target = min(ahead, key=lambda y: abs(y - moved.y))
            low, high = sorted((moved.y, target))
            draw(top, "Metal1", box(strip.left, low, strip.right, high))

    # Tie the ground trunks to the ring and every tap bar
    for x in trunks.get("VSS", []):
        for y in ring_rows:
            via_array(top, "Metal1", centred(x, y, trunk_widths["VSS"], tap_width))

    # Join the reference drop's supply to the loads' on the axis
    strap = pad_size("Via2")
    for y, width in axis.get("VDDR", []):
        low, high = sorted((y, star))
        draw(top, "Metal2", box(-strap // 2, low - width // 2, strap - strap // 2, high + width // 2))
        via_array(top, "Metal2", centred(0, y, strap, width))
        via_array(top, "Metal2", centred(0, star, strap, load_width))

    # Feed the folding sources' and the bias's trunks from the star on Metal4
    if "VDD" in trunks:
        reach_left, reach_right = min(trunks["VDD"]), max(trunks["VDD"])
        bar = centred(reach_left, star, bar_width, bar_width) + centred(reach_right, star, bar_width, bar_width)
        draw(top, "Metal4", bar)
        via_array(top, "Metal3", centred(0, star, bar_width, load_width))
        # Keep each crossing within the load supply's track, because other
        # nets' tracks on the levels beside it pass under the VDD trunks
        for x in trunks["VDD"]:
            crossing = centred(x, star, bar_width, load_width)
            draw(top, "Metal3", crossing)
            via_array(top, "Metal2", crossing)
            via_array(top, "Metal3", crossing)

    # Draw the trunks
    for net, xs in trunks.items():
        trunk_width = trunk_widths.get(net, rules.nm("trunk.width"))
        for x in xs:
            bottom, end = extents[(net, -1 if x < 0 else 1)]
            draw(top, "Metal2", box(x - trunk_width // 2, bottom, x - trunk_width // 2 + trunk_width, end))

    # Label the ports on their trunks, on the axis feeds, or in place where a row keeps them.
    # Put the ground pin where the pair's sources meet the trunk, since the
    # pair draws nearly all the current.
    pins = {"VDD": Port("VDD", 0, star, "Metal3")}
    for net in ("LOP", "LON"):
        if net in axis:
            pins[net] = Port(net, 0, _axis_track(axis, net)[0], "Metal3")
    for row, trans in placed:
        for net, port in row.pins:
            pins[net] = port.moved(trans)
        if row.cell.name == "tiled_pair":
            for track in row.tracks:
                if track.net == "VSS" and track.side != "right":
                    y = (trans * db.Point(0, track.y)).y
                    pins.setdefault("VSS", Port("VSS", trunks["VSS"][0], y, "Metal2"))
    for net in design_file.PORTS:
        if net in pins:
            text(top, f"{pins[net].layer}.text", net, pins[net].x, pins[net].y)
            continue
        if net not in trunks:
            raise LayoutError(f"port {net} has no wire in the layout")
        x = trunks[net][0]
        bottom, end = extents[(net, -1 if x < 0 else 1)]
        text(top, "Metal2.text", net, x, (bottom + end) // 2)


def _joint_height(net, width):
    """Height of a track's joint with its trunk; an RF net's joint stretches
    along the trunk, for more cuts than the track's width holds."""
    return max(width, rules.nm("joint.height")) if net in STRETCHED else width


def _axis_track(axis, net):
    """Height and width of the one track that feeds a net on the axis."""
    found = axis.get(net, [])
    if len(found) != 1:
        raise LayoutError(f"net {net} needs one track on the axis, found {len(found)}")
    return found[0]
