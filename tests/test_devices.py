# Operating points read from ngspice
import math

import numpy as np
import pytest

from germix import devices, equations, netlist, spice
from germix.design import load

CORNERS = spice.corners()

# Agreement of gm with a finite difference, and of gamma with .noise
GM_LIMIT = 0.02
GAMMA_LIMIT = 0.05
STEP_V = 1e-3
NOISE_FREQUENCY = 1e9


@pytest.fixture(scope="module")
def sized():
    return load()


@pytest.fixture(scope="module")
def on_point(sized, tmp_path_factory):
    return devices.solve(CORNERS["tt"], sized, tmp_path_factory.mktemp("op"))[0]


def unit_deck(corner, device, drain, gate, source, body, body_text):
    return f"""* one unit at the operating point of the whole netlist
{spice.header(corner)}
.option reltol=1e-7 abstol=1e-15
XUNIT d g s b {device['model']} w={netlist.um(device['finger_w_um'] * device['fingers'])} l={netlist.um(device['l_um'])} ng={device['fingers']}
VD d 0 {drain:.9g}
VG g 0 DC {gate:.9g} AC 1
VS s 0 {source:.9g}
VB b 0 {body:.9g}
{body_text}
.end
"""


def terminal_voltages(point, role, corner):
    nodes = point["nodes"]
    vdd = corner["vdd"]
    if role == "m1":
        return nodes["xdut.xp"], nodes["xdut.g1"], 0.0, 0.0
    if role == "m3":
        return nodes["xdut.xp"], nodes["xdut.cmfb"], vdd, vdd
    raise ValueError(role)


@pytest.mark.parametrize("role", ["m1", "m3"])
def test_gm_against_finite_difference(tmp_path, sized, on_point, role):
    corner = CORNERS["tt"]
    device = sized["devices"][role]
    drain, gate, source, body = terminal_voltages(on_point, role, corner)
    control = f""".control
dc vg {gate - STEP_V:.9g} {gate + STEP_V:.9g} {STEP_V:.9g}
wrdata finite.txt i(vd)
.endc"""
    spice.run(unit_deck(corner, device, drain, gate, source, body, control), tmp_path, name="finite")
    data = np.loadtxt(tmp_path / "finite.txt", ndmin=2)
    assert data.shape[0] == 3, f"finite difference sweep wrote {data.shape[0]} points"
    finite = abs(data[2, 1] - data[0, 1]) / (2 * STEP_V) * device["units"]
    read = on_point["devices"][role]["gm"]
    print(f"{role.upper()}: gm read {read * 1e3:.4f} mS, finite difference {finite * 1e3:.4f} mS")
    assert read == pytest.approx(finite, rel=GM_LIMIT)


def test_gamma_against_noise_analysis(tmp_path, sized, on_point):
    corner = CORNERS["tt"]
    device = sized["devices"]["m1"]
    drain, gate, source, body = terminal_voltages(on_point, "m1", corner)

    # Take the drain noise current as a voltage across a noiseless 1 ohm transresistance
    control = f"""VSENSE dd 0 0
HSENSE out 0 VSENSE 1
.control
op
print @n.xunit.nsg13_lv_nmos[gm] @n.xunit.nsg13_lv_nmos[sid] @n.xunit.nsg13_lv_nmos[sfl]
noise v(out) vg lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}
setplot noise1
print onoise_spectrum
.endc"""
    deck = unit_deck(corner, device, drain, gate, source, body, control).replace("VD d 0", "VD d dd")
    figures, _ = spice.run(deck, tmp_path, name="noise")
    gm = figures["@n.xunit.nsg13_lv_nmos[gm]"]
    sid = figures["@n.xunit.nsg13_lv_nmos[sid]"]
    sfl = figures["@n.xunit.nsg13_lv_nmos[sfl]"]
    density = figures["onoise_spectrum"] ** 2

    # Remove the flicker part, which sfl gives at 1 Hz and falls as 1/f
    kelvin = corner["temp"] + 273.15
    by_hand = (density - sfl / NOISE_FREQUENCY) / (4 * 1.380649e-23 * kelvin * gm)
    gamma = equations.thermal_gamma(sid, gm, corner["temp"])
    print(f"M1 unit: gamma from sid {gamma:.4f}, from .noise at {NOISE_FREQUENCY:g} Hz {by_hand:.4f}")
    assert gamma == pytest.approx(by_hand, rel=GAMMA_LIMIT)


def test_every_device_is_read(sized, on_point):
    for role in devices.mos_roles(sized):
        entry = on_point["devices"][role]
        print(f"{role.upper()}: {entry['units']} units, ids {entry['ids'] * 1e6:.2f} uA")
        assert entry["units"] == sized["devices"][role]["units"]
        assert set(devices.MOS_FIELDS) <= set(entry)
    assert on_point["devices"]["rlp"]["r"] > 0 and on_point["devices"]["cc1"]["c"] > 0


def small_log(design, phases, drop=None, garble=None):
    """An ngspice log as the operating-point deck prints it, with one value dropped or garbled."""
    lines = []
    for index, _ in enumerate(phases):
        lines.append(f"{devices.PHASE_MARK} {index}")
        for key, probe in devices._probes(design).items():
            if probe == drop:
                continue
            value = "1.0e-3"
            if probe == garble:
                value = "1.0e-3e"
            lines.append(f"{probe} = {value}")
    return "\n".join(lines)


def test_parse_reads_a_whole_log(sized):
    points = devices.parse(small_log(sized, [0.0, 90.0]), sized, [0.0, 90.0], "tt")
    print(f"parsed {len(points)} phases")
    assert points[1]["devices"]["m1"]["gm"] == pytest.approx(1e-3 * sized["devices"]["m1"]["units"])
    assert points[1]["devices"]["m1"]["vth"] == pytest.approx(1e-3)


def test_parse_rejects_garbled_value(sized):
    probe = "@n.xdut.xm5_2.nsg13_lv_nmos[gmb]"
    print(f"garbling {probe}")
    with pytest.raises(devices.OperatingPointError, match=r"tt: .*xm5_2.*gmb.*not a number"):
        devices.parse(small_log(sized, [90.0], garble=probe), sized, [90.0], "tt")


def test_parse_rejects_missing_device(sized):
    probe = "@n.xdut.xm3_4.nsg13_lv_pmos[gds]"
    print(f"dropping {probe}")
    with pytest.raises(devices.OperatingPointError, match="ss_hot: .* no gds of M3 unit 4"):
        devices.parse(small_log(sized, [90.0], drop=probe), sized, [90.0], "ss_hot")


def test_parse_rejects_missing_phase(sized):
    print("a log with one phase where two were asked for")
    with pytest.raises(devices.OperatingPointError, match="no operating point at LO phase 90"):
        devices.parse(small_log(sized, [0.0]), sized, [0.0, 90.0], "tt")


def test_parse_rejects_dead_pair(sized):
    log = small_log(sized, [90.0]).replace("@n.xdut.xm1_1.nsg13_lv_nmos[gm] = 1.0e-3",
                                           "@n.xdut.xm1_1.nsg13_lv_nmos[gm] = -1.0e-1")
    print("a log whose pair has negative gm")
    with pytest.raises(devices.OperatingPointError, match="M1 has gm"):
        devices.parse(log, sized, [90.0], "tt")


def test_failed_run_names_corner(tmp_path, sized):
    broken = dict(CORNERS["tt"], name="nokit_corner", process="nokit")
    print("solving the operating points on a process the kit does not have")
    with pytest.raises(devices.OperatingPointError, match="nokit_corner"):
        devices.solve(broken, sized, tmp_path)


def test_taylor_recovers_a_cubic():
    x = np.linspace(0.49, 0.51, 81)
    y = 2.0 + 3.0 * (x - 0.5) - 40.0 * (x - 0.5) ** 2 + 900.0 * (x - 0.5) ** 3
    terms = devices.taylor(x, y, 0.5)
    print(f"fitted terms {terms[:4]}")
    assert terms[:4] == pytest.approx([2.0, 3.0, -40.0, 900.0], rel=1e-6)


@pytest.mark.parametrize("x, message", [
    (np.linspace(0.5, 0.52, 81), "does not straddle"),
    (np.linspace(0.49, 0.51, 5), "needs more than"),
])
def test_taylor_rejects_bad_sweeps(x, message):
    print(f"fitting {x.size} points from {x[0]:g} to {x[-1]:g}")
    with pytest.raises(devices.OperatingPointError, match=message):
        devices.taylor(x, np.zeros_like(x), 0.5)


def test_lo_voltages_peak_at_ninety_degrees(sized):
    lop, lon = devices.lo_voltages(CORNERS["tt"], sized, 90.0)
    print(f"LO frozen at 90 degrees: LOP {lop:.3f} V, LON {lon:.3f} V")
    assert lop - lon == pytest.approx(2 * CORNERS["tt"]["params"]["lo_amp"])
    assert (lop + lon) / 2 == pytest.approx(sized["bias"]["lo_cm_v"])
    assert math.isclose(sum(devices.lo_voltages(CORNERS["tt"], sized, 0.0)), 2 * sized["bias"]["lo_cm_v"])
