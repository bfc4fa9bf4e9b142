# Operating point, common-mode loop and start-up of the schematic
import pytest

from germix import bias, devices, loop, netlist, predict, spice
from germix.design import load

CORNERS = spice.corners()

# IIP3 crossing of the second review: ff_cold at the lowest supply
CROSSINGS = {name: corner for name, corner in predict.sizing_corners().items() if name not in CORNERS}


@pytest.fixture(scope="module")
def sized():
    return load()


def test_frozen_lo_steers_switches(tmp_path):
    currents, _ = bias.operating_point(CORNERS["tt"], tmp_path, lo_phase_deg=90)
    for on, off in (("m5", "m6"), ("m7", "m8")):
        share = currents[on] / (currents[on] + currents[off])
        print(f"LO at 90 degrees: {on.upper()} carries {100 * share:.2f} % of its pair")
        assert share > 0.95


ALL_CORNERS = {**CORNERS, **CROSSINGS}

# Limits of the bias checks: the pair current against the scheme's hand value,
# each load's current against the value the scheme intends at the corner, and
# the constant-gm cell's gm R against its law
PAIR_LIMIT = 0.10
SWITCH_LIMIT = 0.25
CELL_LIMIT = 0.15


@pytest.fixture(scope="module")
def points(sized, tmp_path_factory):
    """Operating point of the schematic at every corner and crossing, LO at its common mode."""
    folder = tmp_path_factory.mktemp("points")
    found = {}
    for name, corner in ALL_CORNERS.items():
        (found[name],) = devices.solve(corner, sized, folder / name, phases=(0.0,))
    return found


@pytest.mark.parametrize("corner", sorted(ALL_CORNERS))
def test_switch_current(sized, points, corner):
    point = points[corner]
    hand = bias.switch_current(point, sized, ALL_CORNERS[corner]["vdd"])
    loads = bias.load_currents(point)
    error = bias.worst_error(loads, hand)
    print(f"{corner}: load currents {loads[0] * 1e6:.1f} and {loads[1] * 1e6:.1f} uA, intended "
          f"{hand * 1e6:.1f} uA, worse side {100 * error:+.1f} %")
    assert abs(error) <= SWITCH_LIMIT


# The loop holds the IF common mode at REF within this, LO at its common mode
REFERENCE_LIMIT_V = 0.020

# Listed miss: MB leaves saturation at ss_hot, so the loop's gain falls and the
# IF common mode settles below REF
REFERENCE_MISSES = {"ss_hot": "germix:miss:loop_range_ss_hot IF common mode 31 mV below REF"}


@pytest.mark.parametrize("corner", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=REFERENCE_MISSES[name]))
    if name in REFERENCE_MISSES else name
    for name in sorted(ALL_CORNERS)
])
def test_loop_holds_reference(points, corner):
    nodes = points[corner]["nodes"]
    common = (nodes["ifp"] + nodes["ifn"]) / 2
    print(f"{corner}: IF common mode {common:.4f} V, REF {nodes['xdut.ref']:.4f} V, "
          f"{1e3 * (common - nodes['xdut.ref']):+.1f} mV")
    assert abs(common - nodes["xdut.ref"]) <= REFERENCE_LIMIT_V


@pytest.mark.parametrize("corner", sorted(ALL_CORNERS))
def test_pair_current(sized, points, corner):
    point = points[corner]
    hand = bias.pair_current(point, sized)
    pair = [point["devices"][role]["ids"] for role in ("m1", "m2")]
    error = bias.worst_error(pair, hand)
    print(f"{corner}: M1 {pair[0] * 1e3:.4f} mA, M2 {pair[1] * 1e3:.4f} mA, hand {hand * 1e3:.4f} mA, "
          f"worse {100 * error:+.1f} %")
    assert abs(error) <= PAIR_LIMIT


@pytest.mark.parametrize("corner", sorted(ALL_CORNERS))
def test_constant_gm_cell(sized, points, corner):
    product = bias.constant_gm_product(points[corner], sized)
    print(f"{corner}: gm(MN1) RGM over 2 (1 - 1/sqrt(K)) = {product:.3f}")
    assert abs(product - 1) <= CELL_LIMIT


@pytest.mark.parametrize("measured, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_limit_edges(measured, passes):
    print(f"measured {measured} against a hand value of 1 and a 10 percent limit")
    assert (abs(bias.relative_error(measured, 1.0)) <= 0.10) == passes


@pytest.mark.parametrize("values", [(1.05, 0.7), (0.7, 1.05)])
def test_worst_error_in_both_orders(values):
    print(f"values {values} against a hand value of 1")
    assert bias.worst_error(values, 1.0) == pytest.approx(-0.3)


@pytest.mark.parametrize("values, hand, message", [
    ((), 1.0, "no values"),
    ((1.0,), 0.0, "not positive"),
    ((1.0,), float("nan"), "not positive"),
])
def test_worst_error_rejects_bad_input(values, hand, message):
    print(f"values {values} against {hand}")
    with pytest.raises(ValueError, match=message):
        bias.worst_error(values, hand)


@pytest.mark.parametrize("currents, message", [
    ({"m1": 1e-3, "m2": 1e-3, "m5": 1e-4, "m6": 1e-4, "m7": 1e-4}, "no current for m8"),
    ({"m1": 0.0, "m2": 1e-3, "m5": 1e-4, "m6": 1e-4, "m7": 1e-4, "m8": 1e-4}, "the pair is off"),
])
def test_switch_fractions_reject_bad_currents(currents, message):
    print(f"switch fractions of {currents}")
    with pytest.raises(ValueError, match=message):
        bias.switch_fractions(currents)


def test_load_currents_need_every_switch():
    point = {"devices": {"m5": {"ids": 1e-4}, "m6": {"ids": 1e-4}, "m7": {"ids": 1e-4}}}
    print("load currents without M8")
    with pytest.raises(ValueError, match="M8"):
        bias.load_currents(point)


def test_constant_gm_product_by_hand(sized):
    # K = 4 gives 2 (1 - 1/2) = 1, so gm R itself
    point = {"devices": {"mn1": {"gm": 2e-4, "ids": 2e-5}, "rgm": {"r": 4500.0}}}
    print("gm 0.2 mS on 4.5 kohm with K = 4")
    assert bias.constant_gm_product(point, sized) == pytest.approx(0.9)


def test_mirror_ratio_needs_equal_lengths(sized):
    design = {**sized, "devices": {**sized["devices"], "mbn": {**sized["devices"]["mbn"], "l_um": 0.5}}}
    point = {"devices": {"mbn": {"gds": 1e-6, "ids": 4.5e-5, "vds": 0.5}, "mib": {"vds": 0.4}}}
    print("MBN drawn 0.5 um long against MIB's 1 um")
    with pytest.raises(ValueError, match="differ in length"):
        bias._mirror(point, design, "mbn", "mib")


def test_hand_value_refuses_missing_device(sized):
    point = {"devices": {"m1": {"ids": 1e-3}}}
    print("hand value of the pair current from an operating point without MREF's feed")
    with pytest.raises(ValueError, match="has no"):
        bias.pair_current(point, sized)


def test_constant_gm_product_refuses_dead_cell(sized):
    point = {"devices": {"mn1": {"gm": 0.0, "ids": 0.0}, "rgm": {"r": 4500.0}}}
    print("constant-gm cell with MN1 off")
    with pytest.raises(ValueError, match="off"):
        bias.constant_gm_product(point, sized)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_loop_phase_margin(tmp_path, corner):
    margin, crossing, gain = loop.measure_loop(CORNERS[corner], tmp_path)
    print(f"{corner}: loop gain {gain:.1f}, phase margin {margin:.1f} degrees at {crossing / 1e6:.2f} MHz")
    assert margin >= 60


def assert_settled(nodes, label):
    """Every node within 1 percent (or 1 mV) of its operating point after the start."""
    for node, (solved, settled) in nodes.items():
        print(f"{label}: {node} operating point {solved:.4f} V, after {settled:.4f} V")
    for node, (solved, settled) in nodes.items():
        assert settled == pytest.approx(solved, rel=0.01, abs=1e-3), node


@pytest.mark.parametrize("ramp", [1e-6, 1e-4], ids=["1us", "100us"])
@pytest.mark.parametrize("corner", sorted(ALL_CORNERS))
def test_start_from_supply_ramp(tmp_path, corner, ramp):
    nodes = loop.start_up(ALL_CORNERS[corner], tmp_path, ramp=ramp)
    assert_settled(nodes, f"{corner}, {ramp * 1e6:g} us ramp")


# The cell is held in its zero-current state until 2 us, after the 1 us supply ramp
RELEASE = 2e-6


@pytest.mark.parametrize("corner", sorted(ALL_CORNERS))
def test_start_from_zero_current_state(tmp_path, sized, corner):
    text = loop.hold_zero_state(netlist.render(sized), RELEASE)
    nodes = loop.start_up(ALL_CORNERS[corner], tmp_path, text=text)
    assert_settled(nodes, f"{corner}, released from the zero-current state")


def test_zero_current_state_holds_without_start_up(tmp_path, sized):
    full = netlist.render(sized)
    text = "\n".join(line for line in full.splitlines() if not line.startswith("XMSU_"))
    assert len(text.splitlines()) < len(full.splitlines()), "the netlist has no start-up device MSU"
    print("tt: a copy without the start-up device MSU, released from the zero-current state")
    nodes = loop.start_up(CORNERS["tt"], tmp_path, text=loop.hold_zero_state(text, RELEASE))
    solved, settled = nodes["xdut.ng"]
    print(f"NG at {settled:.4f} V after the run, against {solved:.4f} V in the operating point")
    assert settled < 0.1 < solved


def test_hold_needs_constant_gm_cell():
    print("holding a netlist that has no constant-gm cell")
    with pytest.raises(loop.LoopError, match="no constant-gm cell"):
        loop.hold_zero_state(".subckt x a b\nR1 a b 1k\n.ends x\n", RELEASE)


def test_failed_run_names_corner(tmp_path):
    broken = dict(CORNERS["tt"], name="nokit_corner", process="nokit")
    print("running an operating point on a process the kit does not have")
    with pytest.raises(spice.SimulationError, match="nokit_corner"):
        bias.operating_point(broken, tmp_path)


@pytest.mark.xfail(strict=True, reason="germix:miss:crossing_switch_fraction the ratio is 0.883, because "
                   "the ground-referred REF lowers the load current at the low supply")
def test_crossing_keeps_switch_fraction(tmp_path):
    nominal, _ = bias.operating_point(CORNERS["ff_cold"], tmp_path / "nominal")
    (crossing,) = CROSSINGS.values()
    low, _ = bias.operating_point(crossing, tmp_path / "low")
    ratios = [a / b for a, b in zip(bias.switch_fractions(low), bias.switch_fractions(nominal))]
    ratio = max(ratios, key=lambda value: abs(value - 1))
    print(f"ff_cold at {crossing['vdd']:g} V against {CORNERS['ff_cold']['vdd']:g} V: "
          f"switch fraction ratio {ratio:.3f}")
    assert abs(ratio - 1) < 0.02


# The start-up devices are left out: MSU is off and MSD is a closed switch once the cell runs
START_UP = {"msu", "msd"}
SATURATED = [role for role, kind in load()["roles"].items() if kind == "mos" and role not in START_UP]


# Listed misses of the saturation test, by corner
UNSATURATED = {
    "ss_hot": "germix:miss:headroom_saturation M1, M2 and MB below VDSAT at ss_hot",
}


@pytest.mark.parametrize("corner", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=UNSATURATED[name]))
    if name in UNSATURATED else name
    for name in sorted(CORNERS)
])
def test_every_device_saturated(tmp_path, corner):
    values = bias.small_signal(CORNERS[corner], tmp_path, lo_phase_deg=0, roles=SATURATED)
    short = []
    for role, entry in values.items():
        print(f"{corner}: {role.upper()} VDS {abs(entry['vds']):.3f} V, VDSAT {abs(entry['vdss']):.3f} V")
        if abs(entry["vds"]) < abs(entry["vdss"]):
            short.append(role.upper())
    assert not short, f"below VDSAT at {corner}: {', '.join(short)}"
