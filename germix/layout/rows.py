# Rows of unit cells and their tracks
from dataclasses import dataclass, field

import klayout.db as db

from germix.layout import cells, rules
from germix.layout.geometry import Port, box, draw, pad_size, via, via_array


@dataclass
class Item:
    block: object
    nets: dict                    # port name to net; a port left out is not wired
    mirror: bool = False
    pins: dict = field(default_factory=dict)    # port name to net, labelled in place, not wired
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
    flipped: bool = False         # stacked upside down, up tracks below the row
    pins: list = field(default_factory=list)    # (net, port) labelled where they are
    tied: list = field(default_factory=list)    # strip ports taken straight to the tap bar on Metal1


def place(items, gap, axis_gap=0):
    """Abut the items' outlines left to right with a gap, centred on x = 0.

    An even row opens its middle gap by axis_gap.
    """
    transforms = []
    cursor = 0
    for index, item in enumerate(items):
        if index and len(items) % 2 == 0 and index == len(items) // 2:
            cursor += axis_gap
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


def build(layout, name, items, gap, order, widths=None, jumpers=(), well=None, sides=None,
          spaced=(), axis_gap=0, over=False, axis=(), tied=(), apart=(), bridges=None,
          columns=()):
    """A row: items side by side, each wired port taken to a Metal3 track.

    Ports leaving up end on tracks above the row, ports leaving down on tracks
    below.  Jumpers join two ports on Metal1 (resistor segments in series).
    A well row gets an ntap ring tied to that net and an NWell over it.
    Sides names the trunk side of a net: left, right or both; a track of a
    net with both breaks in the middle where no port needs it.  A net in
    axis is fed on the block's axis instead of from trunks, so its track
    runs through x = 0.  Tracks of the nets in spaced keep a wider space to
    the levels beside them.  Axis_gap widens the middle gap of an even row.
    A row drawn without Metal3 may take its tracks over itself (over), the
    first level right over its outermost ports.  Strip ports of the nets in
    tied get no stub and no track; the block runs their strips on to the tap
    bar beside the row, or to the ntap ring of a well row.  Two nets named
    together in apart keep the wider pair space between their levels.  A net
    in bridges has its ports across the axis from its trunk: its track near
    the row covers its ports only, and a bridge on a level further out runs
    from its innermost port to the trunk on the side named.  Strip ports of
    the nets in columns drop to their stubs through a column of Via1 cuts.
    """
    cell = layout.create_cell(name)
    place(items, gap, axis_gap)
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
    tied_ports = []
    for item in items:
        for port_name, net in item.nets.items():
            if net is None:
                continue
            port = item.block.port(port_name).moved(item.trans)
            if net in tied and port.layer == "Metal1" and port.box is not None:
                tied_ports.append((port, net))
            else:
                wired.append((port, net))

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

        # Run the tied strips of the well's net on to the ring, each fed from above at its own place
        for port, net in tied_ports:
            if net == well:
                draw(cell, "Metal1", box(port.box.left, port.box.top, port.box.right, top.box.top))
                wired.append((Port("ring", port.x, top.y, "Metal1", "up"), well))
        tied_ports = [(port, net) for port, net in tied_ports if net != well]

    # Stack the tracks above and below the row
    bounds = cell.bbox()
    space = rules.nm("track.space")
    clearance = rules.nm("track.clearance")
    landing = pad_size("Via2")
    widths = widths or {}
    bridges = bridges or {}
    jogs = {}
    sides = sides or {}
    rank = {net: index for index, net in enumerate(order)}
    row = Row(cell, tied=tied_ports)
    levels = {}
    for item in items:
        for port_name, net in item.pins.items():
            row.pins.append((net, item.block.port(port_name).moved(item.trans)))

    # Span each track over its own ports only; the trunk side is added later
    def port_span(direction, net, side=None):
        ends = []
        for port, found in wired:
            if found != net or port.direction != direction:
                continue
            if side is not None and (port.x < 0) != (side == "left"):
                continue
            if port.layer == "Metal3" and port.box is not None:
                ends += [port.box.left, port.box.right]
            else:
                ends += [port.x - landing // 2, port.x - landing // 2 + landing]
        if not ends:
            return None
        if net in axis:
            ends += [-landing // 2, landing - landing // 2]
        return min(ends), max(ends)

    def add_track(net, y, width, span, side=None):
        if span is None:
            return
        left, right = span
        row.tracks.append(Track(net, y, left, right, width, side))
        draw(cell, "Metal3", box(left, y - width // 2, right, y - width // 2 + width))

    # Pack the tracks onto levels.  A track runs on to its trunk later, so it
    # claims everything from its ports outwards, and two tracks share a level
    # only where those claims leave a space between them
    unbounded = bounds.width() + 2 * abs(bounds.center().x) + 1

    def claims(net, span, side):
        if net in axis:
            return span
        reach = side or sides.get(net)
        left = -unbounded if reach in ("left", "both", None) else span[0]
        right = unbounded if reach in ("right", "both", None) else span[1]
        return left, right

    # Space a new level from the one before it by the widest rule of their nets
    def level_gap(net, previous):
        if any(frozenset((net, other)) in apart for other in previous[4]):
            return rules.nm("track.space.pair")
        if net in spaced or previous[3]:
            return rules.nm("track.space.signal")
        return space

    for direction in ("up", "down"):
        present = {net for port, net in wired if port.direction == direction}
        sign = 1 if direction == "up" else -1
        base = bounds.top if direction == "up" else bounds.bottom
        edge = clearance
        stacked = []
        ends = [port.y for port, net in wired if port.direction == direction]
        for net in sorted(present, key=lambda net: (rank.get(net, len(rank)), net)):
            width = widths.get(net, rules.nm("track.width"))

            # Centre the first level over the outermost ports of a row with no Metal3
            if over and not stacked:
                base = max(ends) if direction == "up" else min(ends)
                edge = -(width // 2)

            # Break a two-sided track in the middle where no port needs it
            left, right = port_span(direction, net, "left"), port_span(direction, net, "right")
            if sides.get(net) == "both" and left and right and left[1] + space < right[0]:
                pieces = [(left, "left"), (right, "right")]
            elif net in bridges:
                span = port_span(direction, net)
                strap = _jog(_innermost(wired, net, direction), landing)
                pieces = [((min(span[0], strap[0]), max(span[1], strap[1])), sides[net])]
            else:
                pieces = [(port_span(direction, net), None)]
            wanted = [claims(net, span, side) for span, side in pieces]

            # Take the first level of the same width with room, else open one
            for level_width, y, taken, level_spaced, nets in stacked:
                if (level_width == width and (level_spaced or net not in spaced)
                        and all(high + space <= low_taken or high_taken + space <= low
                                for low, high in wanted for low_taken, high_taken in taken)):
                    taken += wanted
                    nets.add(net)
                    break
            else:
                if stacked:
                    edge += level_gap(net, stacked[-1]) - space
                y = base + sign * (edge + width // 2)
                stacked.append((width, y, list(wanted), net in spaced, {net}))
                edge += width + space
            levels[(direction, net)] = y
            for span, side in pieces:
                add_track(net, y, width, span, side)

        # Bridge each net with its ports across the axis to its trunk, from its innermost port
        for net in sorted(present & set(bridges), key=lambda net: (rank.get(net, len(rank)), net)):
            width = widths.get(net, rules.nm("track.width"))
            inner = _innermost(wired, net, direction)
            edge += level_gap(net, stacked[-1]) - space
            y = base + sign * (edge + width // 2)
            stacked.append((width, y, [], net in spaced, {net}))
            edge += width + space
            jogs[(direction, net)] = (inner, y)
            add_track(net, y, width, _jog(inner, landing), bridges[net])

    # Drop a stub from each port to its track
    xs = []
    for port, net in wired:
        y = levels[(port.direction, net)]
        width = widths.get(net, rules.nm("track.width"))

        # Drop a pad port through a strap as wide as its pad, cut arrays at both ends
        if port.layer == "Metal3" and port.box is not None:
            strap = box(port.box.left, min(port.box.bottom, y - width // 2), port.box.right,
                        max(port.box.top, y - width // 2 + width))
            draw(cell, "Metal2", strap)
            via_array(cell, "Metal2", port.box)
            via_array(cell, "Metal2", box(strap.left, y - width // 2, strap.right, y - width // 2 + width))
            xs += [strap.left + landing // 2, strap.right - landing // 2]
            continue

        # Drop a stub, the track crossing filled with Via2
        left = port.x - landing // 2
        start = port.y
        if port.name == "g" and port.box is not None:
            via_array(cell, "Metal1", port.box)
        elif port.layer == "Metal1" and net in columns and port.box is not None:
            start = _strip_column(cell, port)
        elif port.layer == "Metal1":
            via(cell, "Metal1", port.x, port.y)
        else:
            via(cell, "Metal2", port.x, port.y)
        crossing = box(left, y - width // 2, left + landing, y - width // 2 + width)
        stub = box(left, min(start, crossing.bottom), left + landing, max(start, crossing.top))

        # Carry the innermost port of a bridged net on to its bridge on a wide
        # strap, because the whole row's current crosses there
        jog = jogs.get((port.direction, net))
        if jog is not None and jog[0] is port:
            strap = _jog(port, landing)
            level = box(strap[0], y - width // 2, strap[1], y - width // 2 + width)
            bridge = box(level.left, jog[1] - width // 2, level.right, jog[1] - width // 2 + width)
            crossing = level
            stub = box(level.left, min(stub.bottom, bridge.bottom), level.right, max(stub.top, bridge.top))
            via_array(cell, "Metal2", bridge)

        # Stretch a stub under a track right over its port back along the strip
        shortest = rules.snap(-(-rules.nm2("M2.d") // landing))
        if stub.height() < shortest:
            if port.direction == "up":
                stub = box(left, stub.top - shortest, left + landing, stub.top)
            else:
                stub = box(left, stub.bottom, left + landing, stub.bottom + shortest)
        draw(cell, "Metal2", stub)
        via_array(cell, "Metal2", crossing)
        xs.append(port.x)
    row.stub_left = min(xs) - landing
    row.stub_right = max(xs) + landing
    return row


def _innermost(wired, net, direction):
    """The port of a net nearest the block's axis."""
    return min((port for port, found in wired if found == net and port.direction == direction),
               key=lambda port: abs(port.x))


def _jog(port, landing):
    """Span of the strap from a port to its bridge: from the port's edge nearest
    the axis outwards, away from the other net's strap across the axis."""
    strap = rules.nm("jog.width")
    near = port.x - landing // 2 if port.x > 0 else port.x - landing // 2 + landing
    return (near, near + strap) if port.x > 0 else (near - strap, near)


def _strip_column(cell, port):
    """Via1 cuts along a strip from its port end inwards; returns the far end for the stub."""
    size = rules.nm("V1.a")
    length = rules.um("strip.cuts") * (size + rules.nm("V1.b")) - rules.nm("V1.b") + 2 * rules.nm("V1.c1")
    length = min(int(length), port.box.height())
    end = port.y + pad_size("Via1") // 2 if port.direction == "up" else port.y - pad_size("Via1") // 2
    far = end - length if port.direction == "up" else end + length
    column = box(port.box.left, min(end, far), port.box.right, max(end, far))
    via_array(cell, "Metal1", column)

    # Fill the notches between the cuts' landings on both metals
    landing = pad_size("Via1")
    strap = box(port.x - landing // 2, column.bottom, port.x - landing // 2 + landing, column.top)
    draw(cell, "Metal1", strap)
    draw(cell, "Metal2", strap)
    return far
