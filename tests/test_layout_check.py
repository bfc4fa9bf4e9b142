# Layout self-check on built and damaged layouts
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from germix.layout import check, rules

ROOT = Path(__file__).resolve().parent.parent


def _environment():
    env = dict(os.environ)
    if not env.get("KLAYOUT_PATH"):
        pdk_root = env.get("PDK_ROOT")
        if not pdk_root:
            pytest.fail("germix: neither KLAYOUT_PATH nor PDK_ROOT is set; the kit's PCells cannot load")
        env["KLAYOUT_PATH"] = str(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout")
    return env


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    output = tmp_path_factory.mktemp("layout") / "folded_mixer.gds"
    print(f"layout check: building {output.name} from the current sizing")
    result = subprocess.run([sys.executable, "-m", "germix.layout", "--output", str(output)],
                            cwd=ROOT, env=_environment(), capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, "the layout compiler failed on the current sizing"
    return output


def _edit(source, target, change):
    """Copy a GDS, apply a change to the copy and write it back."""
    shutil.copy(source, target)
    layout = db.Layout()
    layout.read(str(target))
    change(layout, layout.cell("folded_mixer"))
    layout.write(str(target))
    return target


def _run_cli(path):
    return subprocess.run([sys.executable, "-m", "germix.layout.check", str(path)],
                          cwd=ROOT, env=_environment(), capture_output=True, text=True)


def test_built_layout_passes(built):
    print("layout check: the compiler's own output passes")
    assert check.check(built) == []
    assert _run_cli(built).returncode == 0


def _delete_ring(layout, top):
    for instance in list(top.each_inst()):
        if instance.cell.name == "guard_ring":
            instance.delete()


def test_missing_guard_ring_fails(built, tmp_path):
    print("layout check: the guard ring deleted")
    damaged = _edit(built, tmp_path / "no_ring.gds", _delete_ring)
    problems = check.check(damaged)
    print("\n".join(problems))
    assert any("guard ring" in problem for problem in problems)
    assert _run_cli(damaged).returncode != 0


def _cut_ring(side, layers):
    """An edit that cuts a gap through the guard ring's left or right side on the given layers."""
    def cut(layout, top):
        ring = layout.cell("guard_ring")
        bounds = ring.bbox()
        gap = rules.nm("tap.width") * 4
        middle = bounds.center().y
        x = bounds.left if side == "left" else bounds.right
        window = db.Region(db.Box(x - gap, middle - gap // 2, x + gap, middle + gap // 2))
        for name in layers:
            index = rules.layer(layout, name)
            remaining = db.Region(ring.shapes(index)) - window
            ring.shapes(index).clear()
            ring.shapes(index).insert(remaining)
    return cut


def test_gap_in_guard_ring_fails(built, tmp_path):
    print("layout check: a gap cut through the guard ring's left side")
    damaged = _edit(built, tmp_path / "open_ring.gds", _cut_ring("left", ("Activ", "pSD", "Metal1", "Cont")))
    problems = check.check(damaged)
    print("\n".join(problems))
    assert any("guard ring open" in problem for problem in problems)
    assert _run_cli(damaged).returncode != 0


def test_gap_in_guard_ring_metal_fails(built, tmp_path):
    print("layout check: a gap cut through the guard ring's Metal1 only")
    damaged = _edit(built, tmp_path / "open_ring_metal.gds", _cut_ring("right", ("Metal1", "Cont")))
    problems = check.check(damaged)
    print("\n".join(problems))
    assert any("Metal1 open" in problem for problem in problems)


def _drop_end_dummy(end):
    """An edit that removes the pair row's dummy at the left or right end."""
    def drop(layout, top):
        row = layout.cell("tiled_pair")
        dummies = [instance for instance in row.each_inst() if instance.cell.name.startswith("dummy_")]
        if end == "left":
            min(dummies, key=lambda instance: instance.bbox().left).delete()
        else:
            max(dummies, key=lambda instance: instance.bbox().right).delete()
    return drop


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_end_dummy_fails(built, tmp_path, end):
    print(f"layout check: the pair row's {end} dummy removed")
    damaged = _edit(built, tmp_path / f"no_{end}_dummy.gds", _drop_end_dummy(end))
    problems = check.check(damaged)
    print("\n".join(problems))
    dummies = [problem for problem in problems if "dummy" in problem]
    assert len(dummies) == 1
    assert dummies[0].startswith(f"row tiled_pair: no dummy at the {end} end (found unit_")
    assert _run_cli(damaged).returncode != 0


def _label(layout, top, port, name="Metal2.text"):
    index = rules.layer(layout, name)
    (shape,) = [shape for shape in top.shapes(index).each() if shape.is_text() and shape.text_string == port]
    return shape


def _drop_label(layout, top):
    _label(layout, top, "IFN").delete()


def test_missing_port_label_fails(built, tmp_path):
    print("layout check: the IFN port label removed")
    damaged = _edit(built, tmp_path / "no_label.gds", _drop_label)
    problems = check.check(damaged)
    print("\n".join(problems))
    assert problems == ["port IFN has no metal label in folded_mixer"]


def _track_edge(layout, top, port):
    """Return the label's point and the right edge of its Metal2 track on the label's line, in dbu."""
    point = _label(layout, top, port).text.position()
    metal = db.Region(top.begin_shapes_rec(rules.layer(layout, "Metal2"))).merged()
    line = db.Region(db.Box(point.x - 100000, point.y, point.x + 100000, point.y + 1))
    pieces = (metal & line).merged().each()
    (track,) = [piece.bbox() for piece in pieces if piece.bbox().left <= point.x <= piece.bbox().right]
    return point, track.right


def _move_label(port, x, y):
    """An edit that moves a port's Metal2 label to the point x, y in dbu."""
    def move(layout, top):
        shape = _label(layout, top, port)
        text = shape.text
        text.trans = db.Trans(text.trans.rot, text.trans.is_mirror(), db.Vector(x, y))
        shape.text = text
    return move


@pytest.mark.parametrize("place, refused", [("outside the block", True), ("on the track's edge", False),
                                            ("1 nm past the track's edge", True)])
def test_label_off_metal_fails(built, tmp_path, place, refused):
    block = db.Layout()
    block.read(str(built))
    top = block.cell("folded_mixer")
    point, edge = _track_edge(block, top, "IFN")
    assert block.dbu == pytest.approx(0.001)
    x = {"outside the block": top.bbox().right + round(50 / block.dbu), "on the track's edge": edge,
         "1 nm past the track's edge": edge + 1}[place]
    print(f"layout check: the IFN label moved from x = {point.x} to {x} nm, {place} (track ends at {edge} nm)")
    damaged = _edit(built, tmp_path / "moved_label.gds", _move_label("IFN", x, point.y))
    problems = check.check(damaged)
    print("\n".join(problems))
    if refused:
        assert problems == [f"label IFN on Metal2.text at {db.Point(x, point.y).to_dtype(block.dbu)} um "
                            f"lies on no Metal2 shape"]
        assert _run_cli(damaged).returncode != 0
    else:
        assert problems == []


def test_missing_gds_fails(tmp_path):
    print("layout check: a layout file that does not exist")
    problems = check.check(tmp_path / "absent.gds")
    assert problems and "no such layout file" in problems[0]
    assert _run_cli(tmp_path / "absent.gds").returncode != 0


def test_garbled_gds_fails(tmp_path):
    print("layout check: a layout file holding no GDS")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file" * 8)
    problems = check.check(garbled)
    print("\n".join(problems))
    assert problems
    assert _run_cli(garbled).returncode != 0


def test_wrong_top_cell_fails(built, tmp_path):
    print("layout check: a layout whose top cell has another name")
    renamed = _edit(built, tmp_path / "renamed.gds", lambda layout, top: setattr(top, "name", "other"))
    problems = check.check(renamed)
    assert problems and "no top cell" in problems[0]


def _labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("folded_mixer")
    found = {}
    for name in ("Metal3.text", "Metal3"):
        for shape in top.shapes(rules.layer(layout, name)).each():
            if shape.is_text():
                found[shape.text_string] = (shape.text_pos.x, shape.text_pos.y)
    return layout, top, found


def test_supply_and_lo_are_fed_on_the_axis(built):
    print("layout: the VDD, LOP and LON pins sit on the axis, and the load supply track is a mirror image")
    layout, top, labels = _labels(built)
    for net in ("VDD", "LOP", "LON"):
        assert net in labels and labels[net][0] == 0, f"{net} is not labelled on the axis"

    # Find the load supply track under the VDD label
    x, y = labels["VDD"]
    metal = db.Region(top.begin_shapes_rec(rules.layer(layout, "Metal3"))).merged()
    track = [polygon.bbox() for polygon in metal.each() if polygon.bbox().contains(db.Point(x, y))]
    assert len(track) == 1
    print(f"layout: load supply track from {track[0].left} to {track[0].right} nm")
    assert track[0].left == -track[0].right
