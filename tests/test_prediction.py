# Predicted gain and IIP3 against ngspice, and the comparison with signoff's figures
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from benches import conversion_post, twotone_post
from germix import benches, devices, equations, netlist, predict, spice
from germix.design import DESIGN, load

CORNERS = spice.corners()
GAIN_CORNERS = ("tt", "ss_hot", "ff_cold")

# Gain agreement with the conversion bench, and IIP3 agreement with the sweep, in dB
GAIN_LIMIT_DB = 2.0
IIP3_LIMIT_DB = 1.0

# Supply current agreement of the phase mean with the conversion bench
CURRENT_LIMIT = 0.05

# Whole-path sweep of the differential gate voltage, in volts, and the fit's degree
PATH_SPAN_V = 0.015
PATH_STEP_V = 0.00025

# Output intercept agreement of the twotone bench with the phase-averaged sweep, in dB, and its phases
OUTPUT_INTERCEPT_LIMIT_DB = 2.0
SWEEP_PHASES = 16

# Twotone run on the schematic, which takes several minutes on a shared core
TWOTONE_TIMEOUT_S = 2400


@pytest.fixture(scope="module")
def design():
    return load(DESIGN)


def conversion_deck(design, corner, render=benches.render_conversion):
    """A bench with the corner's models and the schematic in place of the .lib and .include lines."""
    rendered = render(design).splitlines()
    bench = [line for line in rendered if not line.lower().startswith((".lib", ".include"))]
    assert len(bench) < len(rendered), "the bench has no .lib or .include"
    title, rest = bench[0], bench[1:]
    return "\n".join([title, spice.header(corner), netlist.render(design), *rest]) + "\n"


def simulate_gain(design, name, folder):
    corner = CORNERS[name]
    run_dir = folder / name
    spice.run(conversion_deck(design, corner), run_dir, name="conversion", corner=name)
    return conversion_post.measure(run_dir, float(corner["params"]["f_rf"]), float(corner["params"]["f_lo"]))


@pytest.fixture(scope="module")
def bench_runs(design, tmp_path_factory):
    """Conversion benches at each corner and the twotone bench at tt on the schematic, two ngspice runs at a time."""
    folder = tmp_path_factory.mktemp("benches")
    pool = ThreadPoolExecutor(max_workers=2)
    runs = {"twotone": pool.submit(run_twotone, design, CORNERS["tt"], folder / "twotone")}
    runs.update({name: pool.submit(simulate_gain, design, name, folder / "conversion") for name in GAIN_CORNERS})
    yield runs
    pool.shutdown(wait=True)


@pytest.fixture(scope="module")
def gains(design, bench_runs, tmp_path_factory):
    """Predicted and simulated gain on the schematic at each corner."""
    folder = tmp_path_factory.mktemp("gain")
    predicted = predict.predict({name: CORNERS[name] for name in GAIN_CORNERS}, design, folder / "predict",
                                workers=1)
    return {name: (predicted[name], bench_runs[name].result()) for name in GAIN_CORNERS}


@pytest.mark.parametrize("corner", GAIN_CORNERS)
def test_gain_against_conversion_bench(gains, corner):
    result, figures = gains[corner]
    simulated = figures["gain_db"]
    gap = result["gain_db"] - simulated
    print(f"{corner}: predicted {result['gain_db']:.2f} dB, conversion bench on the schematic {simulated:.2f} dB, "
          f"gap {gap:+.2f} dB")
    assert abs(gap) <= GAIN_LIMIT_DB, (f"predicted gain misses the conversion bench by {gap:+.2f} dB at {corner}")


@pytest.mark.parametrize("corner", GAIN_CORNERS)
def test_supply_current_against_conversion_bench(gains, corner):
    result, figures = gains[corner]
    error = result["idd_ma"] / figures["idd_ma"] - 1
    print(f"{corner}: phase mean of the frozen-LO supply current {result['idd_ma']:.3f} mA, conversion bench "
          f"{figures['idd_ma']:.3f} mA, {error:+.1%}")
    assert abs(error) <= CURRENT_LIMIT


def gate_sweep(text):
    """Feed the pair's gates through a differential source in series with RB1 and RB2."""
    lines = text.splitlines()
    moved = 0
    for index, line in enumerate(lines):
        fields = line.split()
        for resistor, gate in (("XRB1_", "G1"), ("XRB2_", "G2")):
            if fields and fields[0].upper().startswith(resistor) and fields[2] == gate:
                fields[2] = f"{gate}_BIAS"
                lines[index] = " ".join(fields)
                moved += 1
    assert moved == 2, f"found {moved} gate resistors, not RB1 and RB2"
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines[end:end] = ["VDIFF DIFF VSS 0", "EGP G1 G1_BIAS DIFF VSS 0.5", "EGN G2 G2_BIAS DIFF VSS -0.5"]
    return "\n".join(lines) + "\n"


def path_intercept(first, third):
    """Differential peak input at the third-order intercept of y = first x + third x^3."""
    if first == 0 or third == 0:
        raise ValueError("a third-order intercept needs non-zero first and third orders")
    return math.sqrt(4 * abs(first) / (3 * abs(third)))


def path_terms(design, corner, folder, phase_deg=90.0):
    """First and third order of a DC sweep of the whole path, gates to IF pins, LO frozen at one phase."""
    lop, lon = devices.lo_voltages(corner, design, phase_deg)
    deck = f"""* {design['cell']} whole-path sweep, LO frozen at {phase_deg:g} degrees
{spice.header(corner)}
{devices.SWEEP_OPTIONS}
{gate_sweep(netlist.render(design))}
{netlist.fixture(design, f"{lop:.9g}", f"{lon:.9g}")}
.control
dc v.xdut.vdiff {-PATH_SPAN_V:g} {PATH_SPAN_V:g} {PATH_STEP_V:g}
wrdata path_sweep.txt v(ifp)-v(ifn)
.endc
.end
"""
    spice.run(deck, folder, name="path_sweep", corner=corner["name"])
    data = np.loadtxt(folder / "path_sweep.txt", ndmin=2)
    return devices.taylor(data[:, 0], data[:, 1], 0.0)


def swept_iip3(design, corner, folder):
    """IIP3 from a DC sweep of the whole path, gates to IF pins, LO frozen at 90 degrees."""
    terms = path_terms(design, corner, folder)
    return equations.amplitude_dbm(path_intercept(terms[1], terms[3])), terms


def phase_averaged_intercept(firsts, thirds):
    """Gate-referred gain in dB and output intercept in dBm of a quasi-static mixer.

    A tone at f_rf reaches the IF through the first LO harmonic of each order, c1 = 2 mean(a e^-j theta),
    with half of c1 as its conversion gain. The output intercept is the input one times that gain.
    """
    theta = 2 * math.pi * np.arange(len(firsts)) / len(firsts)
    first = 2 * np.mean(np.asarray(firsts) * np.exp(-1j * theta))
    third = 2 * np.mean(np.asarray(thirds) * np.exp(-1j * theta))
    gain_db = 20 * math.log10(abs(first) / 2)
    return gain_db, equations.amplitude_dbm(path_intercept(abs(first), abs(third))) + gain_db


def test_iip3_against_whole_path_sweep(design, tmp_path):
    corner = CORNERS["tt"]
    result = predict.predict_corner(corner, design, tmp_path / "predict")
    swept, terms = swept_iip3(design, corner, tmp_path / "sweep")
    gap = result["iip3_dbm"] - swept
    print(f"tt: predicted IIP3 {result['iip3_dbm']:.2f} dBm, whole-path sweep {swept:.2f} dBm "
          f"(first {terms[1]:.4g}, third {terms[3]:.4g}), gap {gap:+.2f} dB")
    misses = []
    if abs(gap) > IIP3_LIMIT_DB:
        misses.append(f"predicted IIP3 misses the whole-path sweep by {gap:+.2f} dB at tt")
    if result["compressive"] != (terms[3] / terms[1] < 0):
        misses.append("predicted and swept third orders have opposite senses at tt")
    assert not misses, "; ".join(misses)


def run_twotone(design, corner, folder):
    deck = conversion_deck(design, corner, benches.render_twotone)
    spice.run(deck, folder, name="twotone", corner=corner["name"], timeout=TWOTONE_TIMEOUT_S)
    return twotone_post.measure(folder, float(corner["params"]["f_rf"]), float(corner["params"]["f_lo"]))


def test_twotone_against_phase_averaged_sweep(design, bench_runs, tmp_path):
    corner = CORNERS["tt"]
    print("tt: twotone bench on the schematic beside 16 frozen-LO sweeps of the whole path", flush=True)
    terms = [path_terms(design, corner, tmp_path / f"phase_{index}", 360.0 * index / SWEEP_PHASES)
             for index in range(SWEEP_PHASES)]
    figures = bench_runs["twotone"].result()
    gain_db, swept_oip3 = phase_averaged_intercept([term[1] for term in terms], [term[3] for term in terms])
    assert "iip3_dbm" in figures, f"the twotone bench withheld IIP3: {figures['withheld']}"
    bench_oip3 = figures["iip3_dbm"] + figures["gain_db"]
    gap = bench_oip3 - swept_oip3
    print(f"tt: twotone IIP3 {figures['iip3_dbm']:.2f} dBm at {figures['gain_db']:.2f} dB, output intercept "
          f"{bench_oip3:.2f} dBm; phase-averaged sweep {swept_oip3 - gain_db:.2f} dBm at the gates with "
          f"{gain_db:.2f} dB, output intercept {swept_oip3:.2f} dBm; gap {gap:+.2f} dB")
    assert abs(gap) <= OUTPUT_INTERCEPT_LIMIT_DB


def test_phase_averaged_intercept_by_hand():
    # a1 = 20 sin(theta) and a3 = -3000 sin(theta): c1 is 20 and 3000, the gain 10, A^2 = 80 / 9000
    theta = 2 * math.pi * np.arange(16) / 16
    gain_db, oip3 = phase_averaged_intercept(20 * np.sin(theta), -3000 * np.sin(theta))
    assert gain_db == pytest.approx(20.0, abs=1e-9)
    hand = 10 * math.log10(80 / 9000 / (2 * 50 * 1e-3)) + 20.0
    assert oip3 == pytest.approx(hand, abs=1e-9)

    # a third order that only the off phases carry reaches the IF through the same harmonic
    _, quiet = phase_averaged_intercept(20 * np.sin(theta), -3000 * np.sin(theta) * np.abs(np.cos(theta)))
    assert quiet > oip3


def test_path_intercept_by_hand():
    # y = 10 x - 3000 x^3: A^2 = 4 * 10 / (3 * 3000), A = 0.06667 V
    assert path_intercept(10.0, -3000.0) == pytest.approx(math.sqrt(40 / 9000), rel=1e-12)
    assert path_intercept(10.0, -3000.0) == pytest.approx(0.066667, rel=1e-4)
    with pytest.raises(ValueError):
        path_intercept(10.0, 0.0)


def test_gate_sweep_needs_both_resistors(design):
    text = netlist.render(design)
    assert "EGP G1 G1_BIAS" in gate_sweep(text)
    broken = "\n".join(line for line in text.splitlines() if not line.upper().startswith("XRB2_"))
    with pytest.raises(AssertionError, match="found 1 gate resistors"):
        gate_sweep(broken)


# The comparison with the figures of a signoff run
def values_csv(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_read_measured_takes_layout_gain(tmp_path):
    path = values_csv(tmp_path, ["gain,tt,17.9,dB,layout", "gain,tt,19.0,dB,schematic", "idd,tt,2.1,mA,layout",
                                 "gain,ss_hot,15.6,dB,layout"])
    assert predict.read_measured(path) == {"tt": 17.9, "ss_hot": 15.6}


@pytest.mark.parametrize("rows, message", [
    (["gain,tt,abc,dB,layout"], "reads 'abc'"),
    (["gain,tt,nan,dB,layout"], "is nan"),
    (["gain,tt,1,dB,layout", "gain,tt,2,dB,layout"], "twice"),
    (["idd,tt,2.1,mA,layout"], "no gain row"),
    (["gain,tt,17.9,dB,schematic"], "no gain row"),
])
def test_read_measured_garbled(tmp_path, rows, message):
    with pytest.raises(predict.PredictionError, match=message):
        predict.read_measured(values_csv(tmp_path, rows))


def test_read_measured_missing_file_or_columns(tmp_path):
    with pytest.raises(predict.PredictionError, match="does not exist"):
        predict.read_measured(tmp_path / "none.csv")
    path = tmp_path / "bad.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(predict.PredictionError, match="columns"):
        predict.read_measured(path)
    path.write_text("")
    with pytest.raises(predict.PredictionError, match="columns"):
        predict.read_measured(path)


def test_compare_just_past_the_limit():
    gaps, worst, misses = predict.compare({"tt": 20.01}, {"tt": 18.0}, 2.0)
    assert misses == {"tt": pytest.approx(2.01)}
    gaps, worst, misses = predict.compare({"tt": 19.99}, {"tt": 18.0}, 2.0)
    assert not misses
    _, _, misses = predict.compare({"tt": 15.99}, {"tt": 18.0}, 2.0)
    assert misses == {"tt": pytest.approx(-2.01)}


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_compare_worst_in_both_orders(order):
    predicted = {"tt": 19.0, "ss_hot": 15.0}
    measured = {"tt": 18.0, "ss_hot": 16.5}
    gaps, worst, _ = predict.compare({name: predicted[name] for name in order}, measured, 2.0)
    assert worst == "ss_hot" and gaps[worst] == pytest.approx(-1.5)


def test_compare_needs_every_corner():
    with pytest.raises(predict.PredictionError, match="no measured figure at ff_cold"):
        predict.compare({"tt": 19.0, "ff_cold": 21.0}, {"tt": 18.0}, 2.0)


def test_predict_fails_without_the_signoff_figures(tmp_path, capsys):
    assert predict.main(["--against", str(tmp_path / "values.csv")]) == 2
    assert "does not exist" in capsys.readouterr().err


def test_predict_fails_on_an_unknown_corner(capsys):
    assert predict.main(["--corners", "nokit"]) == 2
    assert "unknown corner nokit" in capsys.readouterr().err


def test_crossing_is_ff_cold_at_the_lowest_locked_supply():
    corners = predict.sizing_corners()
    crossings = {name: corner for name, corner in corners.items() if name not in CORNERS}
    assert len(crossings) == 1
    (crossing,) = crossings.values()
    assert crossing["vdd"] == min(corner["vdd"] for corner in CORNERS.values())
    assert {key: crossing[key] for key in ("process", "res", "temp")} == \
        {key: CORNERS["ff_cold"][key] for key in ("process", "res", "temp")}
