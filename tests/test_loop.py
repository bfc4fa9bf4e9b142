# Loop-gain measurement
import numpy as np
import pytest

from germix import loop

FREQUENCY = np.logspace(3, 10, 141)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def margin_of(gain, first, second):
    """Phase margin of a two-pole loop, from its unity crossing found by bisection."""
    low, high = first, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        value = abs(gain / ((1 + 1j * middle / first) * (1 + 1j * middle / second)))
        low, high = (middle, high) if value > 1 else (low, middle)
    phase = -np.degrees(np.arctan(low / first) + np.arctan(low / second))
    return 180 + phase


def test_two_pole_margin():
    print("two-pole loop, gain 100, poles at 100 kHz and 20 MHz")
    margin, crossing, gain = loop.phase_margin(FREQUENCY, two_pole(100, 1e5, 2e7))
    assert gain == pytest.approx(100, rel=0.01)
    assert margin == pytest.approx(margin_of(100, 1e5, 2e7), abs=0.5)


@pytest.mark.parametrize("second", [1.6e7, 1.8e7])
def test_margin_near_limit(second):
    expected = margin_of(1000, 1e4, second)
    print(f"second pole {second:.3g} Hz, expected margin {expected:.2f} degrees")
    margin, _, _ = loop.phase_margin(FREQUENCY, two_pole(1000, 1e4, second))
    assert margin == pytest.approx(expected, abs=0.5)
    assert (margin >= 60) == (expected >= 60)


def test_worst_of_two_crossings():
    ratio = two_pole(100, 1e5, 2e7) + 0.02j * FREQUENCY / 1e7 * np.exp(1j * np.radians(120))
    print("loop gain that rises above 1 again at high frequency")
    margin, crossing, _ = loop.phase_margin(FREQUENCY, ratio)
    first, _, _ = loop.phase_margin(FREQUENCY, two_pole(100, 1e5, 2e7))
    assert margin < first
    assert crossing > 1e8


@pytest.mark.parametrize("first, later", [(-130.0, -100.0), (-100.0, -130.0)])
def test_worst_crossing_in_both_orders(first, later):
    frequency = np.logspace(3, 10, 701)
    magnitude = np.interp(np.log10(frequency), [3, 6, 7, 8, 8.5, 8.8, 9, 10], [10, 1, 0.5, 0.5, 1, 2, 1, 0.1])
    phase = np.where(frequency < 1e7, first, later)
    ratio = magnitude * np.exp(1j * np.radians(phase))
    ratio[0] = abs(ratio[0])
    print(f"phase {first} degrees at the first crossing and {later} degrees at the later ones")
    margin, crossing, _ = loop.phase_margin(frequency, ratio)
    assert margin == pytest.approx(50.0, abs=0.01)
    assert (crossing < 1e7) == (first < later)


def test_double_injection_recovers_loop():
    # Driver E = -A v(load) behind 1 kohm, load of 10 kohm to ground
    print("double injection on a loop with finite driver and load impedances")
    forward = two_pole(50, 1e5, 3e7)
    driver, load = 1e3, 1e4
    expected = forward * load / (driver + load)

    # Voltage injection, v(load) - v(driver) = 1
    v_load = 1.0 / (1.0 + forward + driver / load)
    v_driver = v_load - 1.0

    # Current injection of 1 A into the joined node; i(VINJ) is minus the load current
    node = 1.0 / (1.0 / load + (1.0 + forward) / driver)
    ratio = loop.return_ratio(v_driver, v_load, None, None, -node / load)
    assert np.allclose(ratio, expected, rtol=1e-9)


@pytest.mark.parametrize("frequency, ratio, message", [
    (FREQUENCY, 0.5 * np.ones_like(FREQUENCY), "not above 1"),
    (FREQUENCY, 100 * np.ones_like(FREQUENCY), "stays above 1"),
    (FREQUENCY, -two_pole(100, 1e5, 2e7), "not negative feedback"),
    (FREQUENCY[::-1], two_pole(100, 1e5, 2e7), "must rise"),
    (FREQUENCY[:2], two_pole(100, 1e5, 2e7)[:2], "three points"),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 10), "not finite"),
])
def test_bad_loop_data(frequency, ratio, message):
    print(f"expecting: {message}")
    with pytest.raises(loop.LoopError, match=message):
        loop.phase_margin(frequency, ratio)


def test_missing_and_garbled_ac_file(tmp_path):
    print("reading a missing AC file")
    with pytest.raises(loop.LoopError):
        loop.read_ac(tmp_path / "none.txt", 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 0.1 0.2 x\n")
    print("reading a garbled AC file")
    with pytest.raises(loop.LoopError):
        loop.read_ac(garbled, 3)


def test_break_needs_folding_sources():
    print("breaking a netlist without folding sources")
    with pytest.raises(loop.LoopError, match="no folding source"):
        loop.break_loop(".subckt x a b\nR1 a b 1k\n.ends x\n")


def run_bench(tmp_path, **variables):
    import os
    import subprocess
    import sys
    from pathlib import Path

    script = Path(__file__).resolve().parent.parent / "benches" / "cmloop.py"
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(variables)
    return subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True)


def test_bench_without_environment(tmp_path):
    print("running the loop bench with no SIGNOFF_ variables")
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert "phase_margin_deg" not in result.stdout


def test_bench_on_netlist_without_amplifier(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt folded_mixer VDD VSS RFP RFN LOP LON IFP IFN IBIAS\n"
                       "R1 IFP IFN 1k\n.ends folded_mixer\n")
    print("running the loop bench on a netlist with no amplifier device")
    result = run_bench(tmp_path, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt")
    assert result.returncode != 0
    assert "no amplifier device" in result.stderr


def test_two_cuts_agree(tmp_path):
    from germix import spice

    corner = spice.corners()["tt"]
    gates = loop.measure_loop(corner, tmp_path / "gates", cut="gates")
    amplifier = loop.measure_loop(corner, tmp_path / "amplifier", cut="amplifier")
    print(f"tt: phase margin {gates[0]:.2f} degrees cut at the gates, {amplifier[0]:.2f} cut at MB")
    assert amplifier[0] == pytest.approx(gates[0], abs=1.0)
    assert amplifier[2] == pytest.approx(gates[2], rel=0.02)


def test_start_error_picks_worst():
    nodes = {"ifp": (0.70, 0.70), "ifn": (0.70, 0.707)}
    print("worst settled error over two nodes, in both orders")
    assert loop.start_error(nodes) == pytest.approx(1.0)
    assert loop.start_error(dict(reversed(list(nodes.items())))) == pytest.approx(1.0)
    with pytest.raises(loop.LoopError):
        loop.start_error({})


def test_singular_matrix_needs_recovery(tmp_path, monkeypatch):
    import subprocess
    from germix import spice

    def fake(log):
        def run(*args, **kwargs):
            return subprocess.CompletedProcess(args, 0, stdout=log, stderr="")
        return run

    recovered = "Warning: singular matrix:  check node x#NOI\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nv(a) = 1.0\n"
    stuck = "Warning: singular matrix:  check node x#NOI\n\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    print("singular matrix followed by completed gmin stepping")
    monkeypatch.setattr(subprocess, "run", fake(recovered))
    figures, _ = spice.run("* deck\n.end\n", tmp_path / "recovered")
    assert figures == {"v(a)": 1.0}
    print("singular matrix with no completed stepping")
    monkeypatch.setattr(subprocess, "run", fake(stuck))
    with pytest.raises(spice.SimulationError, match="singular matrix"):
        spice.run("* deck\n.end\n", tmp_path / "stuck")
