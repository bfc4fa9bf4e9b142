# Shapes, vias and ports
import math
from dataclasses import dataclass, replace

import klayout.db as db

from germix.layout import rules


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    """A connection point of a cell, in that cell's coordinates (nm)."""
    name: str
    x: int
    y: int
    layer: str
    direction: str = "up"     # side of the row its wire leaves on: up or down
    box: db.Box = None

    def moved(self, trans):
        point = trans * db.Point(self.x, self.y)
        box = trans * self.box if self.box is not None else None
        return replace(self, x=point.x, y=point.y, box=box)


@dataclass
class Block:
    """A cell, its named ports and the box it abuts its neighbours with."""
    cell: db.Cell
    ports: dict
    outline: db.Box = None

    def __post_init__(self):
        if self.outline is None:
            self.outline = self.cell.bbox()

    def port(self, name):
        try:
            return self.ports[name]
        except KeyError:
            raise KeyError(f"cell {self.cell.name} has no port {name!r}") from None


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def centred(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


def draw(cell, name, shape):
    cell.shapes(rules.layer(cell.layout(), name)).insert(shape)


def _cut_rule(cut, letter):
    return rules.nm(f"V{cut[-1]}.{letter}")


def pad_size(cut):
    """Square metal landing that meets the end-cap enclosure on every side."""
    return _cut_rule(cut, "a") + 2 * _cut_rule(cut, "c1")


def via(cell, lower, x, y):
    """One cut from a metal to the metal above, with landings on both."""
    cut, upper = rules.via_layers(lower)
    size = _cut_rule(cut, "a")
    landing = pad_size(cut)
    draw(cell, cut, centred(x, y, size, size))
    draw(cell, lower, centred(x, y, landing, landing))
    draw(cell, upper, centred(x, y, landing, landing))


def via_array(cell, lower, crossing):
    """Cuts filling the crossing of two wires, one metal and the next."""
    cut, _ = rules.via_layers(lower)
    size = _cut_rule(cut, "a")
    space = _cut_rule(cut, "b")
    enclosure = _cut_rule(cut, "c1")
    xs = cut_positions(crossing.left, crossing.right, size, space, enclosure) or [crossing.center().x]
    ys = cut_positions(crossing.bottom, crossing.top, size, space, enclosure) or [crossing.center().y]

    # Open the rows of a large array to the wider array space
    if len(xs) > 3 and len(ys) > 3:
        ys = cut_positions(crossing.bottom, crossing.top, size, _cut_rule(cut, "b1"), enclosure)
    for x in xs:
        for y in ys:
            via(cell, lower, x, y)


def area_side(metal):
    """Side of the smallest square landing that meets a metal's minimum area."""
    rule = {"Metal1": "M1.d", "Metal2": "M2.d", "Metal3": "M3.d", "Metal4": "M4.d", "Metal5": "M5.d"}[metal]
    return rules.snap(math.ceil(math.sqrt(rules.nm2(rule))))


def via_stack(cell, lower, upper, x, y):
    """Cuts from one metal up to another at one point, each landing at full area."""
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for index in range(order.index(lower), order.index(upper)):
        via(cell, order[index], x, y)
    for metal in order[order.index(lower):order.index(upper) + 1]:
        side = area_side(metal)
        draw(cell, metal, centred(x, y, side, side))


def cut_positions(start, stop, size, space, enclosure):
    """Centres of a row of cuts that fit between start and stop."""
    usable = stop - start - 2 * enclosure
    if usable < size:
        return []
    count = (usable - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    first = start + rules.snap_down((stop - start - span) // 2) + size // 2
    return [first + index * (size + space) for index in range(count)]


def contacts(cell, area, enclosure):
    """Fill a box with Cont at minimum pitch, kept inside by an enclosure."""
    size = rules.nm("Cnt.a")
    space = rules.nm("Cnt.b")
    xs = cut_positions(area.left, area.right, size, space, enclosure)
    ys = cut_positions(area.bottom, area.top, size, space, enclosure)
    for x in xs:
        for y in ys:
            draw(cell, "Cont", centred(x, y, size, size))
    return len(xs) * len(ys)


def text(cell, name, label, x, y):
    shape = db.Text(label, db.Trans(db.Vector(x, y)))
    shape.size = rules.nm("label.size")
    draw(cell, name, shape)


def layer_boxes(cell, name):
    """Merged boxes of one layer in a cell and all its children."""
    region = db.Region(cell.begin_shapes_rec(rules.layer(cell.layout(), name)))
    return sorted((polygon.bbox() for polygon in region.merged().each()),
                  key=lambda found: (found.left, found.bottom))
