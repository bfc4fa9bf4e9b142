# Layout self-check
import argparse
import sys
from pathlib import Path

import klayout.db as db

from germix import design as design_file
from germix.layout import rules

ROW_PREFIX = "tiled_"
UNIT_PREFIXES = ("unit_", "dummy_")
LABEL_LAYERS = ("Metal1.text", "Metal2.text", "Metal3.text", "Metal5.text", "TopMetal1.text")


def _region(layout, cell, name):
    number, datatype = rules.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _closed_around(region, target):
    """True if one polygon of the region has a hole and an outer contour around the box."""
    for polygon in region.each():
        if polygon.holes() == 0:
            continue
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if (db.Region(target) - hull).is_empty():
            return True
    return False


def guard_ring_problems(layout, top):
    """The substrate tap and its Metal1 must each close around every device."""
    gates = _region(layout, top, "Activ") & _region(layout, top, "GatPoly")
    bodies = gates + _region(layout, top, "PolyRes") + _region(layout, top, "MIM")
    if bodies.is_empty():
        return ["no devices found in the layout"]
    devices = bodies.bbox()

    tap = (_region(layout, top, "Activ") & _region(layout, top, "pSD")) - _region(layout, top, "NWell")
    tap = tap - _region(layout, top, "GatPoly")
    problems = []
    if tap.is_empty():
        return ["guard ring missing: no substrate tap diffusion in the layout"]
    if not _closed_around(tap.merged(), devices):
        problems.append(f"guard ring open or missing: no substrate tap closes around the devices "
                        f"({devices.to_dtype(layout.dbu)})")
    strapped = (_region(layout, top, "Metal1") & tap).merged()
    if not problems and not _closed_around(strapped, devices):
        problems.append("guard ring Metal1 open: the tap's Metal1 does not close around the devices")
    return problems


def dummy_problems(layout, top):
    """Every tiled row must start and end with a dummy unit."""
    problems = []
    rows = [layout.cell(index) for index in top.called_cells()
            if layout.cell(index).name.startswith(ROW_PREFIX)]
    if not rows:
        return ["no tiled rows found (cells named tiled_*)"]
    for row in sorted(rows, key=lambda cell: cell.name):
        units = []
        for instance in row.each_inst():
            name = instance.cell.name
            if name.startswith(UNIT_PREFIXES):
                units.append((instance.bbox().left, instance.bbox().right, name))
        if len(units) < 3:
            problems.append(f"row {row.name}: {len(units)} units, a row needs at least one unit "
                            f"between two dummies")
            continue
        units.sort()
        for end, (_, _, name) in (("left", units[0]), ("right", units[-1])):
            if not name.startswith("dummy_"):
                problems.append(f"row {row.name}: no dummy at the {end} end (found {name})")
    return problems


def _on_shape(region, point):
    return any(polygon.bbox().contains(point) and polygon.inside(point) for polygon in region.each())


def label_problems(layout, top, ports):
    """Every port needs a text label in the top cell that lies on a shape of its metal."""
    found = set()
    problems = []
    for name in LABEL_LAYERS:
        index = layout.find_layer(*rules.LAYERS[name])
        if index is None:
            continue
        drawing = name.removesuffix(".text")
        metal = _region(layout, top, drawing)
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text.position()
            found.add(shape.text_string)
            if not _on_shape(metal, point):
                problems.append(f"label {shape.text_string} on {name} at {point.to_dtype(layout.dbu)} um "
                                f"lies on no {drawing} shape")
    return problems + [f"port {port} has no metal label in {top.name}" for port in ports if port not in found]


def check(path, cell_name="folded_mixer"):
    """Problems found in a GDS file; an empty list means it passed."""
    path = Path(path)
    if not path.is_file():
        return [f"{path}: no such layout file"]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"{path}: cannot read the layout: {error}"]
    top = layout.cell(cell_name)
    if top is None:
        return [f"{path}: no top cell named {cell_name}"]
    return (guard_ring_problems(layout, top) + dummy_problems(layout, top)
            + label_problems(layout, top, design_file.PORTS))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m germix.layout.check")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="folded_mixer")
    args = parser.parse_args(argv)
    problems = check(args.gds, args.cell)
    for problem in problems:
        print(f"germix layout check: {problem}", file=sys.stderr)
    if problems:
        print(f"germix layout check: FAILED ({len(problems)} problems)", file=sys.stderr)
        return 1
    print(f"germix layout check: {args.gds} passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
