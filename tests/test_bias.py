# Operating point, common-mode loop and start-up of the schematic
import pytest

from germix import bias, loop, predict, spice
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


@pytest.mark.parametrize("corner", sorted(CORNERS) + sorted(CROSSINGS))
def test_switch_fraction(tmp_path, sized, corner):
    currents, _ = bias.operating_point({**CORNERS, **CROSSINGS}[corner], tmp_path)
    fraction = bias.switch_fraction(currents, sized["switch_fraction"])
    print(f"{corner}: I_sw / I_M1 = {fraction:.3f}, sized {sized['switch_fraction']:.3f}")
    assert abs(fraction / sized["switch_fraction"] - 1) <= 0.25


@pytest.mark.parametrize("plus, minus", [(0.19, 0.26), (0.26, 0.19)])
def test_switch_fraction_takes_side_farther_from_sized(plus, minus):
    currents = {"m1": 1e-3, "m2": 1e-3, "m5": plus * 0.5e-3, "m6": plus * 0.5e-3,
                "m7": minus * 0.5e-3, "m8": minus * 0.5e-3}
    print(f"plus side {plus}, minus side {minus}, sized 0.2")
    assert bias.switch_fraction(currents, 0.2) == pytest.approx(0.26)


@pytest.mark.parametrize("currents, message", [
    ({"m1": 1e-3, "m2": 1e-3, "m5": 1e-4, "m6": 1e-4, "m7": 1e-4}, "no current for m8"),
    ({"m1": 0.0, "m2": 1e-3, "m5": 1e-4, "m6": 1e-4, "m7": 1e-4, "m8": 1e-4}, "the pair is off"),
])
def test_switch_fraction_rejects_bad_currents(currents, message):
    print(f"switch fraction of {currents}")
    with pytest.raises(ValueError, match=message):
        bias.switch_fraction(currents, 0.2)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_loop_phase_margin(tmp_path, corner):
    margin, crossing, gain = loop.measure_loop(CORNERS[corner], tmp_path)
    print(f"{corner}: loop gain {gain:.1f}, phase margin {margin:.1f} degrees at {crossing / 1e6:.2f} MHz")
    assert margin >= 60


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_start_from_supply_ramp(tmp_path, corner):
    nodes = loop.start_up(CORNERS[corner], tmp_path)
    for node, (solved, settled) in nodes.items():
        print(f"{corner}: {node} operating point {solved:.4f} V, after the ramp {settled:.4f} V")
        assert settled == pytest.approx(solved, rel=0.01, abs=1e-3)


def test_failed_run_names_corner(tmp_path):
    broken = dict(CORNERS["tt"], name="nokit_corner", process="nokit")
    print("running an operating point on a process the kit does not have")
    with pytest.raises(spice.SimulationError, match="nokit_corner"):
        bias.operating_point(broken, tmp_path)


@pytest.mark.xfail(strict=True, reason="germix:miss:crossing_switch_fraction the ratio is 0.978, "
                   "just outside 2 percent")
def test_crossing_keeps_switch_fraction(tmp_path):
    nominal, _ = bias.operating_point(CORNERS["ff_cold"], tmp_path / "nominal")
    (crossing,) = CROSSINGS.values()
    low, _ = bias.operating_point(crossing, tmp_path / "low")
    ratios = [a / b for a, b in zip(bias.switch_fractions(low), bias.switch_fractions(nominal))]
    ratio = max(ratios, key=lambda value: abs(value - 1))
    print(f"ff_cold at {crossing['vdd']:g} V against {CORNERS['ff_cold']['vdd']:g} V: "
          f"switch fraction ratio {ratio:.3f}")
    assert abs(ratio - 1) < 0.02


SATURATED = ["mref", "m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8", "mr", "mt", "ma", "mb", "mpa", "mpb"]


# Listed misses of the saturation test, by corner
UNSATURATED = {
    "ss_hot": "germix:miss:headroom_saturation MA, MB and M1 below VDSAT at ss_hot",
    "tt": "germix:miss:headroom_saturation MB below VDSAT at tt",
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
