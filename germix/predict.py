# Predicted gain, noise figure and IIP3 from the operating points
import argparse
import csv
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from germix import devices, equations, spice
from germix.design import DESIGN, DesignError, load

# Frozen LO phases over one period for the commutation
PHASES = 16
ON_PHASE_DEG = 90.0


class PredictionError(RuntimeError):
    pass


def sizing_corners():
    """The locked corners and the crossing of ff_cold at the lowest locked supply, where IIP3 is lowest."""
    corners = spice.corners()
    low = min(corner["vdd"] for corner in corners.values())
    name = "ff_cold_" + f"{low:.2f}".replace(".", "v")
    crossing = dict(corners["ff_cold"], name=name, vdd=low)
    return {**corners, crossing["name"]: crossing}


def phases(count=PHASES):
    if count < 4 or count % 4:
        raise PredictionError(f"the phase count must be a multiple of 4, got {count}")
    return [360.0 * index / count for index in range(count)]


def _drain_capacitance(device):
    return device["cdd"] + device["cjd"] + device["cgdol"]


def _source_capacitance(device):
    return device["css"] + device["cjs"] + device["cgsol"]


def gate_admittance(point, omega):
    """Admittance at the pair's gate with the RF pin held: coupling cap, gate capacitance and bias resistor."""
    devices_ = point["devices"]
    pair = devices_["m1"]
    capacitance = devices_["cc1"]["c"] + pair["cgg"] + pair["cgsol"] + pair["cgdol"]
    return 1j * omega * capacitance + 1 / devices_["rb1"]["r"]


def node_admittance(point, omega, side=("m1", "m3", "m5", "m6")):
    """Y_o = gds1 + gds3 + j omega C_X at one folding node, with the pair's gate feedback.

    The pair's drain couples to its gate through Cgd, and the gate is held
    only by the coupling cap, so gm1 turns part of the node voltage into
    current. That term counts in Y_o. The folding sources' gates are held,
    because the two nodes swing in antiphase about them.
    """
    pair, source, on, off = (point["devices"][role] for role in side)
    overlap = pair["cgd"] + pair["cgdol"]
    feedback = (pair["gm"] - 1j * omega * overlap) * 1j * omega * overlap / gate_admittance(point, omega)
    capacitance = (pair["cdd"] + pair["cjd"] + _drain_capacitance(source)
                   + _source_capacitance(on) + _source_capacitance(off))
    admittance = pair["gds"] + source["gds"] + 1j * omega * (capacitance + overlap) + feedback
    return admittance, capacitance + pair["cgdol"]


def load_impedance(point, corner, frequency):
    """Load of one IF pin: RL, the sense resistor to the common mode and c_load."""
    resistors = point["devices"]
    admittance = (1 / resistors["rlp"]["r"] + 1 / resistors["rs1"]["r"]
                  + 2j * math.pi * frequency * float(corner["params"]["c_load"]))
    return 1 / admittance


def _admittance(device, load):
    return equations.switch_admittance(device["gm"], device["gmb"], device["gds"], load)


def split(point, corner, frequency=None, side=("m1", "m3", "m5", "m6")):
    """RF current share that reaches the switch pair's drains, at one frozen phase."""
    frequency = float(corner["params"]["f_rf"]) if frequency is None else frequency
    omega = 2 * math.pi * frequency
    load = load_impedance(point, corner, frequency)
    node, _ = node_admittance(point, omega, side)
    on, off = (point["devices"][role] for role in side[2:])
    return complex(equations.steering(_admittance(on, load), _admittance(off, load), node))


def output_conductance(point):
    """IF conductance into one output pin from its two switches, IFP from M5 on XP and M8 on XN."""
    devices_ = point["devices"]
    total = 0.0
    for on, off, pair, source in (("m5", "m6", "m1", "m3"), ("m8", "m7", "m2", "m4")):
        a, b = devices_[on], devices_[off]
        node = devices_[pair]["gds"] + devices_[source]["gds"]
        total += equations.output_conductance(a["gm"] + a["gmb"] + a["gds"], a["gds"],
                                              b["gm"] + b["gmb"] + b["gds"], b["gds"], node)
    return float(total)


def conversion(points, corner):
    """Folded conversion gain from the operating points at evenly spaced LO phases.

    The RF current of the pair is steered at each phase, and the IF takes
    half the first harmonic of gm1 times the steering. Its ratio to the
    square-wave value at the on phase is the sine-LO commutation loss.
    """
    f_rf = float(corner["params"]["f_rf"])
    f_if = abs(f_rf - float(corner["params"]["f_lo"]))
    omega = 2 * math.pi * f_rf
    angles = np.radians([point["phase_deg"] for point in points])
    count = len(points)
    expected = np.radians(phases(count))
    if not np.allclose(angles, expected):
        raise PredictionError(f"{corner['name']}: the operating points are not {count} evenly spaced LO phases")

    products, dividers, conductances = [], [], []
    for point in points:
        products.append(point["devices"]["m1"]["gm"] * split(point, corner))
        dividers.append(abs(1j * omega * point["devices"]["cc1"]["c"] / gate_admittance(point, omega)))
        conductances.append(output_conductance(point))
    products = np.asarray(products)
    harmonic = 2 / count * np.sum(products * np.exp(-1j * angles))

    on = points[count // 4]
    resistors = on["devices"]
    if_admittance = (1 / resistors["rlp"]["r"] + 1 / resistors["rs1"]["r"] + float(np.mean(conductances))
                     + 2j * math.pi * f_if * float(corner["params"]["c_load"]))
    load = abs(1 / if_admittance)
    divider = float(np.mean(dividers))
    square = 4 / math.pi * abs(products[count // 4])
    loss = abs(harmonic) / square
    gm = on["devices"]["m1"]["gm"]
    on_split = abs(products[count // 4]) / gm
    gain = float(equations.gilbert_gain(gm, load)) * on_split * loss * divider
    return {"gain_db": 20 * math.log10(gain), "gm1": gm, "split": on_split, "loss_db": 20 * math.log10(loss),
            "divider": divider, "r_if": load, "r_out": 1 / float(np.mean(conductances)),
            "rl": resistors["rlp"]["r"]}


def noise_figure(on, corner, gain):
    """DSB noise figure from equation (5) at the on phase."""
    temperature = float(corner["temp"])
    devices_ = on["devices"]
    gamma_n = equations.thermal_gamma(devices_["m1"]["sid"], devices_["m1"]["gm"], temperature)
    gamma_p = equations.thermal_gamma(devices_["m3"]["sid"], devices_["m3"]["gm"], temperature)
    node, _ = node_admittance(on, 2 * math.pi * float(corner["params"]["f_rf"]))
    factor = equations.folded_nf_ssb(devices_["m1"]["gm"], gain["r_if"], float(corner["params"]["r_source"]),
                                     gamma_n, gamma_p, devices_["m3"]["gm"], devices_["m5"]["gm"],
                                     devices_["m5"]["gmb"], gain["split"], 1 / abs(node))
    return {"nf_dsb_db": 10 * math.log10(equations.dsb_from_ssb(float(factor))),
            "gamma_n": gamma_n, "gamma_p": gamma_p}


def intercept(on, sweeps):
    """IIP3 at the on phase, from equation (3) and the folding node's third order."""
    devices_ = on["devices"]
    node = devices_["m1"]["gds"] + devices_["m3"]["gds"]
    overdrive = devices_["m1"]["vgs"] - devices_["m1"]["vth"]
    result = equations.folded_iip3(sweeps["pair"], sweeps["switch"], node, overdrive)
    g1, _, g3 = sweeps["pair"]
    return {"iip3_dbm": equations.amplitude_dbm(result["amplitude"]),
            "fold_iip3_dbm": equations.amplitude_dbm(result["fold_amplitude"]),
            "pair_iip3_dbm": equations.amplitude_dbm(result["pair_amplitude"]),
            "pair_iv_iip3_dbm": equations.amplitude_dbm(equations.differential_intercept(g1, g3)),
            "compressive": result["compressive"], "overdrive": overdrive}


def supply_current(points):
    """Mean supply current over the frozen phases in mA, reference current included."""
    return -1e3 * sum(point["nodes"][devices.SUPPLY] for point in points) / len(points)


def predict_corner(corner, design, folder, count=PHASES):
    """Every predicted figure at one corner, with the operating-point values that fed it."""
    folder = Path(folder)
    points = devices.solve(corner, design, folder / "operating_points", phases(count))
    on = points[count // 4]
    if on["phase_deg"] != ON_PHASE_DEG:
        raise PredictionError(f"{corner['name']}: no operating point at {ON_PHASE_DEG:g} degrees")
    sweeps = devices.device_sweeps(corner, design, on, folder / "sweeps")
    gain = conversion(points, corner)
    result = {"corner": corner["name"], "point": on, "sweeps": sweeps, **gain,
              "idd_ma": supply_current(points)}
    result.update(noise_figure(on, corner, gain))
    result.update(intercept(on, sweeps))
    _, result["c_x"] = node_admittance(on, 0.0)
    return result


def predict(corners, design, folder, workers=2, count=PHASES):
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {name: pool.submit(predict_corner, corner, design, folder / name, count)
                   for name, corner in corners.items()}
        return {name: future.result() for name, future in futures.items()}


ROWS = [
    ("gain_db", "gain", "dB", "{:.2f}"),
    ("nf_dsb_db", "NF DSB, equation (5) at 90 deg", "dB", "{:.2f}"),
    ("idd_ma", "supply current, phase mean", "mA", "{:.3f}"),
    ("iip3_dbm", "IIP3, LO frozen at 90 deg", "dBm", "{:.2f}"),
    ("fold_iip3_dbm", "  folding node alone", "dBm", "{:.2f}"),
    ("pair_iip3_dbm", "  pair, equation (3)", "dBm", "{:.2f}"),
    ("pair_iv_iip3_dbm", "  pair, own I-V", "dBm", "{:.2f}"),
    ("gm1", "gm1", "mS", "{:.3f}", 1e3),
    ("split", "split at 90 degrees", "", "{:.3f}"),
    ("loss_db", "sine-LO loss", "dB", "{:.2f}"),
    ("divider", "coupling divider", "", "{:.3f}"),
    ("rl", "RL", "kohm", "{:.3f}", 1e-3),
    ("r_out", "switch output resistance", "kohm", "{:.2f}", 1e-3),
    ("r_if", "IF load", "kohm", "{:.3f}", 1e-3),
    ("c_x", "C_X", "fF", "{:.1f}", 1e15),
    ("gamma_n", "gamma of M1", "", "{:.3f}"),
    ("gamma_p", "gamma of M3", "", "{:.3f}"),
    ("overdrive", "VGS - VTH of M1", "V", "{:.3f}"),
]
DEVICE_ROWS = [("m1", "gds"), ("m3", "gds"), ("m5", "gm"), ("m5", "gmb"), ("m5", "gds"), ("m5", "vds"),
               ("m5", "vdss"), ("m1", "vds"), ("m1", "vdss")]


def table(results):
    names = list(results)
    width = max(12, *(len(name) + 2 for name in names))
    lines = [f"{'':32s}{'':6s}" + "".join(f"{name:>{width}s}" for name in names)]
    for key, label, unit, form, *scale in ROWS:
        factor = scale[0] if scale else 1.0
        lines.append(f"{label:32s}{unit:6s}" + "".join(
            f"{form.format(results[name][key] * factor):>{width}s}" for name in names))
    for role, field in DEVICE_ROWS:
        unit = "V" if field.startswith("v") else "mS"
        factor = 1.0 if unit == "V" else 1e3
        lines.append(f"{role.upper() + ' ' + field:32s}{unit:6s}" + "".join(
            f"{results[name]['point']['devices'][role][field] * factor:>{width}.4f}" for name in names))
    return "\n".join(lines)


def read_measured(path, row="gain"):
    """One specification row's figure at each corner, on the extracted layout, from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path} does not exist; run signoff first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "netlist"} <= set(rows[0]):
        raise PredictionError(f"{path} has no row, where, value and netlist columns")
    found = {}
    for entry in rows:
        if entry["row"] != row or entry["netlist"] != "layout":
            continue
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise PredictionError(f"{path}: {row} at {entry['where']} reads {entry['value']!r}") from None
        if not math.isfinite(value):
            raise PredictionError(f"{path}: {row} at {entry['where']} is {value}")
        if entry["where"] in found:
            raise PredictionError(f"{path}: {row} appears twice at {entry['where']}")
        found[entry["where"]] = value
    if not found:
        raise PredictionError(f"{path} holds no {row} row on the layout")
    return found


def compare(predicted, measured, limit_db):
    """Corners where the prediction misses the measurement, each with both figures, and the worst gap."""
    missing = sorted(set(predicted) - set(measured))
    if missing:
        raise PredictionError(f"no measured figure at {', '.join(missing)}")
    gaps = {name: predicted[name] - measured[name] for name in predicted}
    worst = max(gaps, key=lambda name: abs(gaps[name]))
    misses = {name: gap for name, gap in gaps.items() if abs(gap) > limit_db}
    return gaps, worst, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="germix predict")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--corners", default="", help="comma-separated; the locked corners and the crossing by default")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--phases", type=int, default=PHASES)
    parser.add_argument("--against", help="signoff spec/values.csv whose gain row the prediction must meet")
    parser.add_argument("--limit-db", type=float, default=2.0)
    args = parser.parse_args(argv)
    try:
        design = load(args.design)
        available = sizing_corners()
        wanted = [name for name in args.corners.split(",") if name] or list(available)
        unknown = [name for name in wanted if name not in available]
        if unknown:
            raise PredictionError(f"unknown corner {unknown[0]}; the corners are {', '.join(available)}")
        measured = read_measured(args.against) if args.against else None
        if measured is not None:
            wanted = [name for name in wanted if name in spice.corners()]
        print(f"germix predict: {design['source']} at {', '.join(wanted)}, {args.phases} LO phases", flush=True)
        with tempfile.TemporaryDirectory(prefix="germix_predict_") as folder:
            results = predict({name: available[name] for name in wanted}, design, folder,
                              workers=args.workers, count=args.phases)
    except (DesignError, PredictionError, devices.OperatingPointError, spice.SimulationError) as error:
        print(f"germix predict: {error}", file=sys.stderr)
        return 2
    print(table(results))
    if measured is None:
        return 0

    try:
        gaps, worst, misses = compare({name: result["gain_db"] for name, result in results.items()},
                                      measured, args.limit_db)
    except PredictionError as error:
        print(f"germix predict: {error}", file=sys.stderr)
        return 2
    print(f"\npredicted gain against {args.against}")
    for name, gap in gaps.items():
        print(f"{name:10s} predicted {results[name]['gain_db']:7.2f} dB  measured {measured[name]:7.2f} dB  "
              f"gap {gap:+.2f} dB")
    print(f"worst gap {gaps[worst]:+.2f} dB at {worst}, limit {args.limit_db:g} dB")
    if misses:
        print("germix predict: gain prediction misses at " + ", ".join(misses), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
