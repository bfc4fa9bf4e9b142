# Unit cells around the kit's PCells
import klayout.db as db

from germix.layout import kit, rules
from germix.layout.geometry import (Block, LayoutError, Port, box, centred, contacts, cut_positions, draw,
                                   layer_boxes, via_array, via_stack)

MOS_PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTOR_PCELL = {"rppd": "rppd", "rhigh": "rhigh"}


class Workspace:
    """A layout under construction and the unit cells already drawn in it."""

    def __init__(self):
        self.layout = kit.new_layout()
        self.blocks = {}

    def unit(self, name, draw_unit, *args):
        if name not in self.blocks:
            self.blocks[name] = draw_unit(self.layout, self.layout.create_cell(name), *args)
        return self.blocks[name]


def _size_tag(value_um):
    return f"{value_um:g}".replace(".", "p")


def mos_unit(work, device, dummy=False):
    """One unit of a MOS device: the kit PCell plus a contacted gate bar.

    Ports: g on the gate bar, and sd0, sd1, ... on the strips from the left;
    even strips are sources, odd strips drains.
    """
    name = (f"{'dummy' if dummy else 'unit'}_{MOS_PCELL[device['model']]}"
            f"_w{_size_tag(device['finger_w_um'])}_l{_size_tag(device['l_um'])}_ng{device['fingers']}")
    return work.unit(name, _draw_mos, device)


def _draw_mos(layout, cell, device):
    fingers = device["fingers"]

    # Place the kit device, each finger on the finger grid
    grid = rules.um("finger.grid")
    total_width = round(device["finger_w_um"] / grid) * grid * fingers
    device_cell = kit.pcell(layout, MOS_PCELL[device["model"]], model=device["model"],
                            w=kit.um_text(total_width), l=kit.um_text(device["l_um"]), ng=str(fingers))
    cell.insert(db.CellInstArray(device_cell.cell_index(), db.Trans()))

    # Read strips, fingers and channel back from the drawn device
    activ = max(layer_boxes(device_cell, "Activ"), key=lambda found: found.area())
    strips = [found for found in layer_boxes(device_cell, "Metal1") if found.height() >= activ.height()]
    gates = layer_boxes(device_cell, "GatPoly")
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise kit.KitError(f"{cell.name}: expected {fingers + 1} strips and {fingers} gates from the kit, "
                           f"found {len(strips)} and {len(gates)}")

    # Join the gate fingers below the channel
    contact = rules.nm("Cnt.a")
    poly_height = contact + 2 * rules.nm("Cnt.d")
    bar_top = activ.bottom - max(rules.nm("Gat.c"), rules.nm("Cnt.e") - rules.nm("Cnt.d"))
    bar_bottom = bar_top - poly_height
    centre = (gates[0].left + gates[-1].right) // 2
    left = min(gates[0].left, centre - poly_height // 2)
    right = max(gates[-1].right, centre - poly_height // 2 + poly_height)
    poly_bar = box(left, bar_bottom, right, bar_top)
    draw(cell, "GatPoly", poly_bar)
    contacts(cell, poly_bar, rules.nm("Cnt.d"))

    # Cover the gate contacts with Metal1 wide enough for a Via1
    cuts = layer_boxes(cell, "Cont")
    cuts = [found for found in cuts if found.top <= bar_top]
    metal_left = min(found.left for found in cuts) - rules.nm("M1.c1")
    metal_right = max(found.right for found in cuts) + rules.nm("M1.c1")
    metal_height = rules.nm("V1.a") + 2 * rules.nm("V1.c")
    shortest = max(rules.nm("V1.a") + 2 * rules.nm("V1.c1"),
                   rules.snap(-(-rules.nm2("M1.d") // metal_height)))
    if metal_right - metal_left < shortest:
        metal_left, metal_right = centre - shortest // 2, centre - shortest // 2 + shortest
    gate_y = (bar_bottom + bar_top) // 2
    draw(cell, "Metal1", box(metal_left, gate_y - metal_height // 2, metal_right,
                             gate_y - metal_height // 2 + metal_height))

    # Drop a second Via1 below the bar, away from the channel, since each cut
    # adds 20 ohm in the extraction
    pitch = rules.nm("V1.a") + rules.nm("V1.b")
    landing = rules.nm("V1.a") + 2 * rules.nm("V1.c1")
    pad = box(centre - landing // 2, gate_y - pitch - landing // 2, centre - landing // 2 + landing,
              gate_y + landing // 2)
    draw(cell, "Metal1", pad)

    # Name the ports
    ports = {"g": Port("g", centre, gate_y, "Metal1", "down", pad)}
    for index, strip in enumerate(strips):
        ports[f"sd{index}"] = Port(f"sd{index}", strip.center().x, activ.top - landing // 2,
                                   "Metal1", "up", strip)
    bounds = cell.bbox()
    return Block(cell, ports, box(activ.left, bounds.bottom, activ.right, bounds.top))


def resistor_unit(work, device, dummy=False):
    """One segment of a poly resistor; ports bottom and top on the Metal1 heads."""
    name = (f"{'dummy' if dummy else 'unit'}_{RESISTOR_PCELL[device['model']]}"
            f"_w{_size_tag(device['w_um'])}_l{_size_tag(device['l_um'])}")
    return work.unit(name, _draw_resistor, device)


def _draw_resistor(layout, cell, device):
    model = device["model"]
    resistor = kit.pcell(layout, RESISTOR_PCELL[model], model=f"res_{model}",
                         w=kit.um_text(device["w_um"]), l=kit.um_text(device["l_um"]), b="0")
    cell.insert(db.CellInstArray(resistor.cell_index(), db.Trans()))
    heads = sorted(layer_boxes(resistor, "Metal1"), key=lambda found: found.bottom)
    if len(heads) != 2:
        raise kit.KitError(f"{cell.name}: expected two Metal1 heads from the kit, found {len(heads)}")
    bottom, top = heads
    ports = {"bottom": Port("bottom", bottom.center().x, bottom.center().y, "Metal1", "down", bottom),
             "top": Port("top", top.center().x, top.center().y, "Metal1", "up", top)}
    return Block(cell, ports, cell.bbox())


def cap_unit(work, device, mirror=False, pinned=False):
    """A MIM capacitor with its plates brought down to Metal3 pads below it.

    Ports plus (top plate) and minus (bottom plate) leave downwards.  The exits
    sit near the right-hand edge, or the left-hand one when mirrored, so that
    they face the block's axis.  A pinned capacitor keeps its bottom plate as
    the pin (port plate, on Metal5) and brings only the top plate out, below
    the middle of the plate, so that the bottom plate's capacitance to the
    substrate sits on the driven side.
    """
    name = (f"cap_w{_size_tag(device['w_um'])}_l{_size_tag(device['l_um'])}"
            f"{'_pinned' if pinned else ''}{'_left' if mirror else ''}")
    return work.unit(name, _draw_cap, device, mirror, pinned)


def _top_exit(cell, plate, top_plate, x):
    """A wide TopMetal1 strap from the top plate to a Metal3 pad below the bottom plate."""
    width = rules.nm("cap.exit.top")
    height = rules.nm("cap.exit")
    top = plate.bottom - rules.nm("M5.e")
    pad = box(x - width // 2, top - height, x - width // 2 + width, top)
    draw(cell, "TopMetal1", box(pad.left, pad.bottom, pad.right, top_plate.bottom + height))

    # Drop through a Metal5 island, TopVia1 inside the wider TopMetal1 enclosure
    size = rules.nm("TV1.a")
    enclosure = max(rules.nm("TV1.c"), rules.nm("TV1.d"))
    for cut_x in cut_positions(pad.left, pad.right, size, rules.nm("TV1.b"), enclosure):
        for cut_y in cut_positions(pad.bottom, pad.top, size, rules.nm("TV1.b"), enclosure):
            draw(cell, "TopVia1", centred(cut_x, cut_y, size, size))
    for metal in ("Metal5", "Metal4", "Metal3"):
        draw(cell, metal, pad)
    via_array(cell, "Metal4", pad)
    via_array(cell, "Metal3", pad)
    return pad


def _draw_cap(layout, cell, device, mirror, pinned):
    capacitor = kit.pcell(layout, "cmim", w=kit.um_text(device["w_um"]), l=kit.um_text(device["l_um"]))
    cell.insert(db.CellInstArray(capacitor.cell_index(), db.Trans()))
    mim = layer_boxes(capacitor, "MIM")[0]
    plate = layer_boxes(capacitor, "Metal5")[0]
    top_plate = layer_boxes(capacitor, "TopMetal1")[0]

    # Keep the bottom plate as the pin and bring the top plate out below its middle
    if pinned:
        pad = _top_exit(cell, plate, top_plate, plate.center().x)
        centre = plate.center()
        ports = {"plate": Port("plate", centre.x, centre.y, "Metal5", "up", plate),
                 "plus": Port("plus", pad.center().x, pad.center().y, "Metal3", "down", pad)}
        return Block(cell, ports, plate)

    # Space the two exits along the lower edge
    strap = rules.nm("TM1.a")
    island = rules.nm("TV1.a") + 2 * rules.nm("TV1.c")
    tab = rules.nm("V4.a") + 2 * rules.nm("V4.c1")
    side = -1 if mirror else 1
    edge = mim.left if mirror else mim.right
    plus_x = edge - side * (rules.nm("MIM.c") + strap // 2 + rules.nm("cap.tab"))
    minus_x = plus_x - side * (strap // 2 + rules.nm("M5.e") + rules.nm("cap.tab") + tab)
    if not plate.left + tab <= minus_x <= plate.right - tab:
        raise LayoutError(f"{cell.name}: the capacitor is too narrow for its two plate exits")

    # Bring the top plate out on TopMetal1 to a Metal5 island
    island_y = plate.bottom - rules.nm("M5.e") - rules.nm("cap.tab") // 2 - island // 2
    strap_bottom = island_y - rules.nm("TV1.a") // 2 - rules.nm("TV1.d")
    draw(cell, "TopMetal1", box(plus_x - strap // 2, strap_bottom, plus_x - strap // 2 + strap,
                                top_plate.bottom + strap))
    draw(cell, "TopVia1", centred(plus_x, island_y, rules.nm("TV1.a"), rules.nm("TV1.a")))
    draw(cell, "Metal5", centred(plus_x, island_y, island, island))
    via_stack(cell, "Metal3", "Metal5", plus_x, island_y)

    # Bring the bottom plate out on a Metal5 tab
    tab_bottom = island_y - island // 2
    draw(cell, "Metal5", box(minus_x - tab // 2, tab_bottom, minus_x - tab // 2 + tab, plate.bottom))
    minus_y = tab_bottom + tab // 2
    via_stack(cell, "Metal3", "Metal5", minus_x, minus_y)

    ports = {"plus": Port("plus", plus_x, island_y, "Metal3", "down"),
             "minus": Port("minus", minus_x, minus_y, "Metal3", "down")}
    return Block(cell, ports, plate)


def tap_ring(layout, name, inner, kind):
    """A closed tap ring around a box, ptap (substrate) or ntap (NWell).

    Activ, contacts and Metal1, with pSD over a ptap ring.  Port ring sits on
    the top side.
    """
    cell = layout.create_cell(name)
    width = rules.nm("tap.width")
    outer = inner.enlarged(width, width)
    ring = db.Region(outer) - db.Region(inner)
    cell.shapes(rules.layer(layout, "Activ")).insert(ring)
    cell.shapes(rules.layer(layout, "Metal1")).insert(ring)
    if kind == "ptap":
        grow = rules.nm("pSD.c1")
        implant = db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow))
        cell.shapes(rules.layer(layout, "pSD")).insert(implant)

    # Fill each side with contacts, corners with the horizontal sides
    enclosure = rules.nm("Cnt.c")
    for side in (box(outer.left, outer.bottom, outer.right, inner.bottom),
                 box(outer.left, inner.top, outer.right, outer.top),
                 box(outer.left, inner.bottom + width, inner.left, inner.top - width),
                 box(inner.right, inner.bottom + width, outer.right, inner.top - width)):
        contacts(cell, side, enclosure)
    top = box(outer.left, inner.top, outer.right, outer.top)
    return Block(cell, {"ring": Port("ring", top.center().x, top.center().y, "Metal1", "up", top)}, outer)


def tap_bar(layout, name, length):
    """A straight substrate tap: Activ under pSD, contacts and Metal1."""
    cell = layout.create_cell(name)
    width = rules.nm("tap.width")
    bar = box(-length // 2, -width // 2, -length // 2 + length, width - width // 2)
    draw(cell, "Activ", bar)
    draw(cell, "Metal1", bar)
    grow = rules.nm("pSD.c1")
    draw(cell, "pSD", bar.enlarged(grow, grow))
    contacts(cell, bar, rules.nm("Cnt.c"))
    return Block(cell, {"bar": Port("bar", 0, 0, "Metal1", "up", bar)}, bar)
