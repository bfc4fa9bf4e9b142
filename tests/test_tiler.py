# Unit ordering of the tiled rows
import pytest

from germix.layout import tiler


def _row(units):
    return tiler.with_dummies(tiler.common_centroid("m1", "m2", units, units))


def _pattern(row):
    return "".join({"m1": "A", "m2": "B", tiler.DUMMY: "D"}[slot.device] for slot in row)


@pytest.mark.parametrize("units", [2, 4, 6])
def test_even_counts_are_common_centroid(units):
    row = _row(units)
    print(f"tiler: {units} units per device -> {_pattern(row)}")

    # Check one dummy at each end and none inside
    assert row[0].dummy and row[-1].dummy
    assert not any(slot.dummy for slot in row[1:-1])

    # Check every unit appears once
    for device in ("m1", "m2"):
        assert sorted(slot.unit for slot in row if slot.device == device) == list(range(1, units + 1))

    # Check the order reads the same from both ends and the centroids meet
    inner = _pattern(row)[1:-1]
    assert inner == inner[::-1]
    for fingers in (1, 2, 4):
        first = tiler.centroid(row, "m1", fingers)
        second = tiler.centroid(row, "m2", fingers)
        assert abs(first - second) < 1.0
        assert first == second


def test_abba_order():
    print("tiler: two units per device read D ABBA D")
    assert _pattern(_row(2)) == "DABBAD"
    assert _pattern(_row(4)) == "DABBAABBAD"


@pytest.mark.parametrize("units", [1, 3, 5, 7])
def test_odd_counts_stay_within_one_finger(units):
    row = _row(units)
    print(f"tiler: odd count {units} -> {_pattern(row)}")
    assert row[0].dummy and row[-1].dummy
    fingers = 1
    gap = abs(tiler.centroid(row, "m1", fingers) - tiler.centroid(row, "m2", fingers))
    assert gap <= 1.0
    assert gap == pytest.approx(1.0 / units)


def test_unequal_counts_raise():
    print("tiler: 4 against 6 units is refused")
    with pytest.raises(tiler.TilerError, match="equal unit counts"):
        tiler.common_centroid("m1", "m2", 4, 6)


@pytest.mark.parametrize("count", [0, -2, 2.5, None])
def test_bad_counts_raise(count):
    print(f"tiler: unit count {count!r} is refused")
    with pytest.raises(tiler.TilerError, match="positive whole number"):
        tiler.common_centroid("m1", "m2", count, count)


def test_mirrored_group_is_a_mirror_image():
    print("tiler: the right-hand switch pair mirrors the left-hand one")
    left = tiler.common_centroid("m5", "m6", 5, 5)
    right = tiler.mirrored(left, {"m5": "m8", "m6": "m7"})
    swap = {"m5": "m8", "m6": "m7"}
    assert [slot.device for slot in right] == [swap[slot.device] for slot in reversed(left)]


def test_empty_row_raises():
    print("tiler: a row with no units is refused")
    with pytest.raises(tiler.TilerError):
        tiler.with_dummies([])


def _centres(stacked, units):
    """Centroid of each device over stacked rows, in unit pitches and rows,
    after checking that every unit of each device appears once."""
    places = {"m1": [], "m2": []}
    for y, order in enumerate(stacked):
        for x, slot in enumerate(order):
            places[slot.device].append((x, y))
    for device in ("m1", "m2"):
        assert sorted(slot.unit for order in stacked for slot in order if slot.device == device) == \
            list(range(1, units + 1))
    return {device: (sum(x for x, _ in spots) / units, sum(y for _, y in spots) / units)
            for device, spots in places.items()}


@pytest.mark.parametrize("units, most", [(32, 16), (16, 8), (24, 6)])
def test_folded_rows_share_one_centroid(units, most):
    stacked = tiler.folded("m1", "m2", units, units, most)
    print(f"tiler: {units} units per device over {len(stacked)} rows of at most {most}")
    assert len(stacked) % 2 == 0
    for order in stacked:
        row = tiler.with_dummies(order)
        assert row[0].dummy and row[-1].dummy
    centres = _centres(stacked, units)
    assert centres["m1"] == centres["m2"]


def test_folding_keeps_short_rows_whole():
    print("tiler: 16 units with room for 16 stay in one row")
    assert len(tiler.folded("m1", "m2", 16, 16, 16)) == 1


@pytest.mark.parametrize("units, most", [(16, 8), (32, 8), (12, 3)])
def test_cross_coupled_rows_share_one_centroid(units, most):
    stacked = tiler.cross_coupled("m1", "m2", units, units, most)
    print(f"tiler: {units} units per device in halves over {len(stacked)} rows")
    assert len(stacked) % 2 == 0
    for y, order in enumerate(stacked):
        half = len(order) // 2

        # Check each half holds one device, and the halves swap from row to row
        left = {slot.device for slot in order[:half]}
        right = {slot.device for slot in order[half:]}
        assert left == ({"m1"} if y % 2 == 0 else {"m2"})
        assert right == ({"m2"} if y % 2 == 0 else {"m1"})
    centres = _centres(stacked, units)
    print(f"tiler: centroids {centres}")
    assert centres["m1"] == centres["m2"]


@pytest.mark.parametrize("units, most, rows", [(8, 8, 2), (24, 8, 4), (6, 8, 2)])
def test_cross_coupled_takes_an_even_row_count(units, most, rows):
    stacked = tiler.cross_coupled("m1", "m2", units, units, most)
    print(f"tiler: {units} units at most {most} per row -> {len(stacked)} rows")
    assert len(stacked) == rows
    assert all(len(order) == 2 * units // rows for order in stacked)


@pytest.mark.parametrize("units, most", [(10, 3), (7, 8)])
def test_cross_coupled_refuses_an_uneven_split(units, most):
    print(f"tiler: {units} units at most {most} per row must fail")
    with pytest.raises(tiler.TilerError, match="do not split evenly"):
        tiler.cross_coupled("m1", "m2", units, units, most)


def test_cross_coupled_refuses_unequal_devices():
    print("tiler: 16 and 8 units cannot share a centroid")
    with pytest.raises(tiler.TilerError, match="equal unit counts"):
        tiler.cross_coupled("m1", "m2", 16, 8, 8)
