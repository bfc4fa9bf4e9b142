# Rows of unit cells and their tracks
from dataclasses import dataclass, field

import klayout.db as db

from germix.layout import cells, rules
from germix.layout.geometry import LayoutError, Port, box, draw, pad_size, via


@dataclass
class Item:
    block: object
    nets: dict                    # port name to net; a port left out is not wired
    mirror: bool = False
    trans: db.Trans = None


@dataclass
class Track:
    net: str
    y: int
    left: int
    right: int
    width: int
    side: str = None              # trunk side a half track reaches; None for both


@dataclass
class Row:
    cell: db.Cell
    tracks: list = field(default_factory=list)
    stub_left: int = 0            # x range that holds the row's Metal2
    stub_right: int = 0


def place(items, gap):
    """Abut the items' outlines left to right with a gap, centred on x = 0."""
    transforms = []
    cursor = 0
    for item in items:
        outline = item.block.outline
        if item.mirror:
            mirrored = db.Trans(db.Trans.M90, db.Vector(0, 0)) * outline
            trans = db.Trans(db.Trans.M90, db.Vector(cursor - mirrored.left, 0))
            width = mirrored.width()
        else:
            trans = db.Trans(db.Vector(cursor - outline.left, 0))
            width = outline.width()
        transforms.append(trans)
        cursor += width + gap
    span = cursor - gap
    shift = db.Trans(db.Vector(-rules.snap_down(span // 2), 0))
    for item, trans in zip(items, transforms):
        item.trans = shift * trans


def build(layout, name, items, gap, order, pairs=(), widths=None, jumpers=(), well=None):
    """A row: items side by side, each wired port taken to a Metal3 track.

    Ports leaving up end on tracks above the row, ports leaving down on tracks
    below.  Jumpers join two ports on Metal1 (resistor segments in series).
    A well row gets an ntap ring tied to that net and an NWell over it.  The
    two nets of a differential pair share two track levels, each net on the
    left half of one and the right half of the other, so that the pair's
    tracks are mirror images.
    """
    cell = layout.create_cell(name)
    place(items, gap)
    for item in items:
        cell.insert(db.CellInstArray(item.block.cell.cell_index(), item.trans))

    # Join series segments
    for (first, first_port), (second, second_port) in jumpers:
        a = items[first].block.port(first_port).moved(items[first].trans).box
        b = items[second].block.port(second_port).moved(items[second].trans).box
        draw(cell, "Metal1", box(min(a.left, b.left), max(a.bottom, b.bottom),
                                 max(a.right, b.right), min(a.top, b.top)))

    # Collect the wired ports
    wired = []
    for item in items:
        for port_name, net in item.nets.items():
            if net is not None:
                wired.append((item.block.port(port_name).moved(item.trans), net))

    # Ring the devices with an ntap inside an NWell
    if well is not None:
        devices = cell.bbox()
        clearance = rules.nm("tap.clearance")
        ring = cells.tap_ring(layout, f"ntap_ring_{name.removeprefix('tiled_')}",
                              devices.enlarged(clearance, clearance), "ntap")
        cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
        margin = rules.nm("nwell.margin")
        draw(cell, "NWell", ring.outline.enlarged(margin, margin))
        top = ring.port("ring")
        width = rules.nm("tap.width")
        for x in (ring.outline.left + width // 2, ring.outline.right - width // 2):
            wired.append((Port("ring", x, top.y, "Metal1", "up"), well))

    # Stack the tracks above and below the row
    bounds = cell.bbox()
    space = rules.nm("track.space")
    clearance = rules.nm("track.clearance")
    split = rules.snap(rules.nm("M3.b") // 2 + 1)
    landing = pad_size("Via2")
    widths = widths or {}
    partner = {}
    for first, second in pairs:
        partner[first], partner[second] = (second, "left"), (first, "right")
    rank = {net: index for index, net in enumerate(order)}
    row = Row(cell)
    levels = {}

    def add_track(net, y, width, left, right, side=None):
        row.tracks.append(Track(net, y, left, right, width, side))
        draw(cell, "Metal3", box(left, y - width // 2, right, y - width // 2 + width))

    for direction in ("up", "down"):
        present = {net for port, net in wired if port.direction == direction}
        sign = 1 if direction == "up" else -1
        base = bounds.top if direction == "up" else bounds.bottom
        edge = clearance
        for net in sorted(present, key=lambda net: (rank.get(net, len(rank)), net)):
            if (direction, net, "left") in levels:
                continue
            width = widths.get(net, rules.nm("track.width"))

            # Share two levels between a differential pair, crossed at the axis
            if net in partner and partner[net][0] in present:
                other, home = partner[net]
                width = max(width, widths.get(other, width))
                left_net, right_net = (net, other) if home == "left" else (other, net)
                first_y = base + sign * (edge + width // 2)
                second_y = base + sign * (edge + width + space + width // 2)
                for half_net, side, y in ((left_net, "left", first_y), (right_net, "right", first_y),
                                          (right_net, "left", second_y), (left_net, "right", second_y)):
                    levels[(direction, half_net, side)] = y
                    left, right = (bounds.left, -split) if side == "left" else (split, bounds.right)
                    add_track(half_net, y, width, left, right, side)
                edge += 2 * (width + space)
                continue

            y = base + sign * (edge + width // 2)
            levels[(direction, net, "left")] = levels[(direction, net, "right")] = y
            add_track(net, y, width, bounds.left, bounds.right)
            edge += width + space

    # Drop a stub from each port to its track
    xs = []
    for port, net in wired:
        halves = levels[(port.direction, net, "left")], levels[(port.direction, net, "right")]
        if halves[0] != halves[1] and abs(port.x) < split + landing // 2:
            raise LayoutError(f"row {name}: port of {net} at the axis cannot reach a split track")
        y = halves[0] if port.x < 0 else halves[1]
        if port.layer == "Metal1":
            via(cell, "Metal1", port.x, port.y)
        else:
            via(cell, "Metal2", port.x, port.y)
        draw(cell, "Metal2", box(port.x - landing // 2, port.y, port.x - landing // 2 + landing, y))
        via(cell, "Metal2", port.x, y)
        xs.append(port.x)
    row.stub_left = min(xs) - landing
    row.stub_right = max(xs) + landing
    return row
