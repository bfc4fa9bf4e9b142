# Noise sources against .noise on linear and static cases
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from germix import design as design_file
from germix import devices, netlist, noise, spectrum, spice

F_LO = float(spice.corners()["tt"]["params"]["f_lo"])
BENCH_STEP = 1.0 / (noise.STEPS_PER_LO * F_LO)

# Linear network of the white cases, its pole near 40 GHz
NETWORK_OHM = 500.0
NETWORK_FARAD = 8e-15
ROOM_KELVIN = 300.15

# Simulator steps in each hold of a held source
HELD_STEPS = 4

# Steps per period of a case's highest tone below f_lo
STEPS_PER_TONE = 8

# Flicker case device, one unit of the pair at about its operating point
FLICKER_DEVICE = "sg13_lv_nmos w=4u l=0.2u ng=2"
FLICKER_BIAS = {"vgs": 0.55, "vds": 0.45}

# Static case, the LO frozen
STATIC_BAND = (1e6, 41e6)
STATIC_SETTLE_S = 1e-6


class CheckError(RuntimeError):
    pass


def band(center_hz, bins):
    """Bins of a band from half to one and a half times center_hz, and its record length."""
    record = bins / center_hz
    first = round(0.5 * center_hz * record)
    return list(range(first, first + bins)), record


def case_step(center_hz):
    """The bench's step for cases at the LO and above, else STEPS_PER_TONE per period of the top tone."""
    if center_hz >= F_LO:
        return BENCH_STEP
    return 1.0 / (STEPS_PER_TONE * 1.5 * center_hz)


def uniform_record(time, values, start, record_s, step):
    """Samples of a record on the simulator's own steps, which must be uniform over the record."""
    time = np.asarray(time)
    first = int(np.searchsorted(time, start - 1e-3 * step))
    points = int(round(record_s / step))
    if first + points > time.size:
        raise CheckError(f"record of {points} steps from {start:.6g} s runs past the simulation end")
    steps = np.diff(time[first:first + points + 1])
    if steps.size < points or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise CheckError(f"simulator steps over the record are not uniform at {step:.6g} s "
                         f"(from {np.min(steps):.6g} to {np.max(steps):.6g} s)")
    return np.asarray(values)[first:first + points]


def _run(deck, folder, name, timeout=1800):
    try:
        return spice.run(deck, folder, name=name, timeout=timeout)
    except spice.SimulationError as error:
        raise CheckError(str(error)) from None


def _columns(folder, name, names):
    try:
        return spectrum.read_wrdata(Path(folder) / name, names)
    except spectrum.SpectrumError as error:
        raise CheckError(str(error)) from None


def _noise_reference(folder, name, body, output, bins, record_s):
    """The .noise output density at each bin of a deck body."""
    return _noise_vectors(folder, name, body, output, "vnoise_in", bins, record_s, [])["onoise_spectrum"] ** 2


def _transient_density(folder, name, body, probe, bins, record_s, step, settle_s, resample=None,
                       measure="", timeout=1800):
    """The transient's one-sided density at each bin.

    Without resample, the record is taken on the simulator's own uniform steps. A held source
    is broadband, so its record is resampled onto a grid of resample seconds instead, to keep
    what lies between the steps.
    """
    stop = settle_s + record_s + 4 * step
    deck = f"""* {name}
{body}
.tran {step:.9e} {stop:.9e} 0 {step:.9e}
.control
set wr_singlescale
set wr_vecnames
run
{measure}
wrdata {name}.txt {probe}
.endc
.end
"""
    _run(deck, folder, name, timeout)
    columns = _columns(folder, f"{name}.txt", ["time", probe])
    if resample is None:
        samples = uniform_record(columns["time"], columns[probe], settle_s, record_s, step)
    else:
        points = round(record_s / resample)
        if abs(record_s / resample - points) > 1e-6:
            raise CheckError(f"{name}: the record is not a whole number of {resample:.6g} s steps")
        try:
            samples = spectrum.resample(columns["time"], columns[probe], settle_s, record_s, points)
        except spectrum.SpectrumError as error:
            raise CheckError(f"{name}: {error}") from None
    density = noise.densities(samples, record_s)
    if bins[-1] >= density.size:
        raise CheckError(f"{name}: bin {bins[-1]} is above the record's Nyquist bin")
    return density[bins]


# White cases through a linear network

def white_case(kind, center_hz, folder, seed=1, hold_factor=1.0, bins=noise.MIN_BINS):
    """One source of 4 k T / R through R parallel C, against .noise of the noisy R."""
    hold = hold_factor * case_step(center_hz)
    step, resample = (hold / HELD_STEPS, hold / (2 * HELD_STEPS)) if kind == "held" else (hold, None)
    sample = resample or step
    while abs(bins / center_hz / sample - round(bins / center_hz / sample)) > 1e-6:
        bins += 1
    grid, record = band(center_hz, bins)
    density = 4 * noise.BOLTZMANN * ROOM_KELVIN / NETWORK_OHM
    unit = noise.unit_noise("case", "nz_case", kind, record, grid, 0.0, seed, hold)
    network = f"CNET a 0 {NETWORK_FARAD:.6e}\n.temp {ROOM_KELVIN - 273.15:.2f}\n"
    body = (f"RNET a 0 {NETWORK_OHM} noisy=0\n{network}" + "\n".join(unit) +
            f"\nBCASE 0 a I = {math.sqrt(density):.6e}*V(nz_case)\n.option seed={seed}")
    name = f"white_{kind}_{center_hz:.4g}".replace("+", "")
    measured = _transient_density(folder, name, body, "v(a)", grid, record, step, 10 * hold, resample)
    reference_body = f"RNET a 0 {NETWORK_OHM}\n{network}VNOISE_IN b 0 dc 0 ac 1\nRIN b 0 1k"
    reference = _noise_reference(folder, f"{name}_noise", reference_body, "v(a)", grid, record)
    return noise.compare(measured, reference)


# Flicker case of one device

def device_noise(folder, corner_name="tt"):
    """Operating point sid and sfl of the flicker case's device."""
    corner = spice.corners()[corner_name]
    deck = f"""* flicker case device
{spice.header(corner)}
XM1 d g 0 0 {FLICKER_DEVICE}
VG g 0 dc {FLICKER_BIAS['vgs']}
VD d 0 dc {FLICKER_BIAS['vds']}
.control
op
print @n.xm1.nsg13_lv_nmos[sid] @n.xm1.nsg13_lv_nmos[sfl]
.endc
.end
"""
    figures, _ = _run(deck, folder, "device_op")
    try:
        return figures["@n.xm1.nsg13_lv_nmos[sid]"], figures["@n.xm1.nsg13_lv_nmos[sfl]"]
    except KeyError as error:
        raise CheckError(f"flicker case device printed no {error}") from None


def flicker_case(center_hz, folder, seed=1, bins=noise.MIN_BINS, corner_name="tt"):
    """Thermal and flicker tones of one device against its .noise drain current density."""
    corner = spice.corners()[corner_name]
    sid, sfl = device_noise(folder, corner_name)
    step = case_step(center_hz)
    grid, record = band(center_hz, bins)
    thermal = noise.unit_noise("thermal", "nz_thermal", "tones", record, grid, 0.0, seed)
    flicker = noise.unit_noise("flicker", "nz_flicker", "tones", record, grid, 1.0, seed)
    body = ("RSENSE a 0 1 noisy=0\n" + "\n".join(thermal + flicker) +
            f"\nBTH 0 a I = {math.sqrt(sid):.6e}*V(nz_thermal)"
            f"\nBFL 0 a I = {math.sqrt(sfl * noise.FLICKER_REFERENCE_HZ):.6e}*V(nz_flicker)")
    name = f"flicker_{center_hz:.4g}".replace("+", "")
    measured = _transient_density(folder, name, body, "v(a)", grid, record, step, 10 * step)

    # Sense the drain current through a zero source into a unit transresistance
    reference_body = f"""{spice.header(corner)}
XM1 d g 0 0 {FLICKER_DEVICE}
VNOISE_IN g 0 dc {FLICKER_BIAS['vgs']} ac 1
VD dd 0 dc {FLICKER_BIAS['vds']}
VSENSE dd d 0
HSENSE a 0 VSENSE 1"""
    reference = _noise_reference(folder, f"{name}_noise", reference_body, "v(a)", grid, record)
    result = noise.compare(measured, reference)
    result.update({"sid": sid, "sfl": sfl})
    return result


# Static case of the whole block, LO frozen

SOURCE_HALVES = ("rsp", "rsn")
INSTANCE = "XDUT VDD 0 RFP RFN LOP LON IFP IFN IBIAS"


def _static_fixture(design, corner, phase_deg, noisy_source):
    """The block's fixture with the LO frozen, its source halves at 290 K or noiseless."""
    lop, lon = devices.lo_voltages(corner, design, phase_deg)
    text = netlist.fixture(design, f"{lop:.9g}", f"{lon:.9g}")
    text = text.replace(f"VLOP LOP 0 {lop:.9g}", f"VLOP LOP 0 {lop:.9g} ac 1")
    half = corner["params"]["r_source"] / 2
    lines = []
    for line in text.splitlines():
        name = line.split()[0].lower() if line.strip() else ""
        if name in SOURCE_HALVES:
            pin = line.split()[1]
            offset = noise.T0_KELVIN - (corner["temp"] + 273.15)
            lines.append(f"{name.upper()} {pin} 0 {half:.9g} dtemp={offset:.2f}"
                         if noisy_source else f"* {name.upper()} at 290 K below")
        else:
            lines.append(line)
    return "\n".join(lines), half


def device_vectors(design):
    """The .noise vector of every noisy schematic instance, grouped by role."""
    groups = {}
    for role, ends in noise.terminals(design).items():
        device = design["devices"][role]
        if ends["kind"] == "mos":
            groups[role] = [f"onoise_n.xdut.x{role}_{unit}.n{device['model']}"
                            for unit in range(1, device["units"] + 1)]
        else:
            groups[role] = [f"onoise_n.xdut.x{role}_{segment}.nr1"
                            for segment in range(1, device["segments"] + 1)]
    for half in SOURCE_HALVES:
        groups[half] = [f"onoise_{half}"]
    return groups


def static_case(phase_deg, folder, seed=1, bins=noise.MIN_BINS, corner_name="tt", design=None,
                table=None):
    """Transient density of the block with the LO frozen against .noise, each bin owned by one device.

    A device's sources hold only its own bins, shared out by its .noise share at 2 MHz, so
    that a bin carries one device's noise and the run costs one set of tones. Each device's
    ratio of transient to .noise over its bins scales its .noise density at 2 MHz, and their
    sum is compared with the .noise output density there.
    """
    design = design or design_file.load()
    corner = spice.corners()[corner_name]
    table = table or noise.read_table(noise.TABLES / f"{corner_name}.txt", design)
    folder = Path(folder)
    low, high = STATIC_BAND
    record = bins / (high - low)
    grid = noise.band_bins(record, [(low, high - 0.5 / record)])
    if len(grid) != bins:
        raise CheckError(f"static band holds {len(grid)} bins, not {bins}")
    step = 1.0 / (STEPS_PER_TONE * high)
    groups = device_vectors(design)

    # Weigh each device's bins by its share of .noise at 2 MHz
    cell = netlist.render(design)
    reference_fixture, _ = _static_fixture(design, corner, phase_deg, noisy_source=True)
    reference_body = f"{spice.header(corner)}\n{cell}\n{reference_fixture}"
    vectors = [vector for group in groups.values() for vector in group]
    point = round(2e6 * record)
    shares = _noise_vectors(folder, f"static_{phase_deg:g}_shares", reference_body, "v(ifp,ifn)",
                            "vlop", [point, point + 1], record, vectors)
    weights = {owner: float(sum(shares[vector][0] ** 2 for vector in group))
               for owner, group in groups.items()}
    owners = noise.spread_bins(grid, weights)
    where = {m: owner for owner, owned in owners.items() for m in owned}

    # Write the sources onto the schematic's nets
    node_of = noise.node_mapper(f"{INSTANCE} {design['cell']}", cell)
    fixture, half = _static_fixture(design, corner, phase_deg, noisy_source=False)
    sources = noise.device_sources(table, design, node_of, "tones", record, owners, seed,
                                   frozen_deg=phase_deg)
    for name, pin in zip(SOURCE_HALVES, ("RFP", "RFN")):
        sources += noise.source_resistance(name, "0", pin, half, "tones", record, owners[name], seed)
    body = f"{spice.header(corner)}\n{cell}\n{fixture}\n{sources}.option klu"
    name = f"static_{phase_deg:g}"
    print(f"  transient of {record * 1e6:.3g} us at {step * 1e9:.3g} ns steps, "
          f"{len(groups)} devices sharing {bins} bins", flush=True)
    measured = _transient_density(folder, name, body, "vd", grid, record, step, STATIC_SETTLE_S,
                                  measure="let vd = v(ifp) - v(ifn)")

    # Solve .noise at every bin, with each device's own density
    columns = _noise_vectors(folder, f"{name}_noise", reference_body, "v(ifp,ifn)", "vlop", grid,
                             record, vectors)
    owned = np.array([sum(columns[vector][index] ** 2 for vector in groups[where[m]])
                      for index, m in enumerate(grid)])
    result = refer(measured, owned, grid, owners, columns, groups, record)
    result.update({"phase_deg": phase_deg, "bins": bins})
    return result


def refer(measured, owned, grid, owners, columns, groups, record_s, at_hz=2e6, limit_db=noise.LIMIT_DB):
    """Refer each owner's transient-to-.noise ratio to at_hz and compare the sum with the .noise total.

    The spread is taken from the scatter of each owner's ratios over its bins.
    """
    at = int(np.argmin(np.abs(np.asarray(grid) / record_s - at_hz)))
    total = columns["onoise_spectrum"][at] ** 2
    if not (math.isfinite(total) and total > 0):
        raise CheckError(f".noise output density at {grid[at] / record_s:g} Hz is {total!r}")
    estimate = 0.0
    variance = 0.0
    devices = {}
    position = {m: index for index, m in enumerate(grid)}
    for owner, owned_bins in owners.items():
        indices = [position[m] for m in owned_bins]
        if len(indices) < 2:
            raise CheckError(f"{owner} holds {len(indices)} bins, at least 2 are needed")
        ratios = measured[indices] / owned[indices]
        if not np.all(np.isfinite(ratios)):
            raise CheckError(f"{owner}: a transient or .noise density is not finite")
        density = sum(columns[vector][at] ** 2 for vector in groups[owner])
        ratio = float(np.mean(ratios))
        estimate += ratio * density
        variance += (density * float(np.std(ratios, ddof=1)) / math.sqrt(len(indices))) ** 2
        devices[owner] = {"share": density / total, "ratio": ratio}
    if not estimate > 0:
        raise CheckError("the transient density is zero")
    difference = 10 * math.log10(estimate / total)
    spread = noise.SPREAD_DB * math.sqrt(variance) / estimate
    if noise.SIGMAS * spread > limit_db:
        raise CheckError(f"{noise.SIGMAS:g} sigma of the estimate ({noise.SIGMAS * spread:.3f} dB) "
                         f"exceeds the {limit_db} dB limit")
    return {"at_hz": grid[at] / record_s, "noise_density": math.sqrt(total),
            "transient_density": math.sqrt(estimate), "difference_db": difference,
            "spread_db": spread, "passed": abs(difference) <= limit_db, "devices": devices}


def _noise_vectors(folder, name, body, output, source, bins, record_s, vectors, timeout=600):
    """Named .noise output vectors at each bin, with the total."""
    first, last = bins[0] / record_s, bins[-1] / record_s
    names = ["onoise_spectrum"] + vectors
    deck = f"""* {name} reference
{body}
.control
set wr_singlescale
set wr_vecnames
noise {output} {source} lin {len(bins)} {first:.12e} {last:.12e} 1
setplot noise1
wrdata {name}.txt {" ".join(names)}
.endc
.end
"""
    _run(deck, folder, name, timeout)
    columns = _columns(folder, f"{name}.txt", ["frequency"] + names)
    if columns["frequency"].size != len(bins) or np.max(
            np.abs(columns["frequency"] * record_s - np.asarray(bins))) > 1e-3:
        raise CheckError(f"{name}: .noise frequencies are not the record's bins")
    return columns


# Share of the output from further LO harmonics

def harmonic_share(harmonics, folder, corner_name="tt", netlist_path=None, record_s=0.5e-6,
                   half_width_hz=40e6, settle_s=0.2e-6, seed=1, base=(0, 1, 2, 3)):
    """Mean IF output density over the band of sources at the given LO harmonics, against the base bands."""
    design = design_file.load()
    corner = spice.corners()[corner_name]
    table = noise.read_table(noise.TABLES / f"{corner_name}.txt", design)
    netlist_path = netlist_path or netlist.OUTPUT
    step = 1.0 / (noise.STEPS_PER_LO * float(corner["params"]["f_lo"]))
    means = {}
    for label, bands in (("base", base), ("further", tuple(harmonics))):
        name = f"harmonics_{label}"
        deck = noise.render_rate_deck(design, corner, table, netlist_path, "tones", settle_s + record_s,
                                      record_s, half_width_hz, seed, bands, rf_on=False,
                                      waves=f"{name}.txt", save_from_s=settle_s - 4 * step)
        print(f"  {label}: LO harmonics {', '.join(str(band) for band in bands)}", flush=True)
        _run(deck, folder, name)
        columns = _columns(folder, f"{name}.txt", ["time", "vd"])
        try:
            samples = spectrum.resample(columns["time"], columns["vd"], settle_s, record_s,
                                        round(record_s / step))
        except spectrum.SpectrumError as error:
            raise CheckError(f"{name}: {error}") from None
        density = noise.densities(samples, record_s)
        bins = noise.band_bins(record_s, [(1e6, half_width_hz)])
        means[label] = float(np.mean(density[bins]))
    return {"base": means["base"], "further": means["further"], "share": means["further"] / means["base"]}


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="germix noise-check")
    parser.add_argument("case", choices=("white", "flicker", "static", "harmonics"))
    parser.add_argument("--netlist", default=None, help="netlist for the harmonics case")
    parser.add_argument("--kind", choices=noise.KINDS, default="tones")
    parser.add_argument("--at", type=float, action="append", help="centre frequency in Hz")
    parser.add_argument("--hold-factor", type=float, default=1.0)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--work", default=str(design_file.ROOT / "build" / "noise_check"))
    args = parser.parse_args(argv)
    status = 0
    try:
        if args.case == "harmonics":
            for harmonic in [int(value) for value in (args.at or [4, 5, 6, 7])]:
                print(f"germix noise-check: sources at LO harmonic {harmonic} against 0 to 3", flush=True)
                result = harmonic_share([harmonic], Path(args.work) / f"harmonic_{harmonic}",
                                        netlist_path=args.netlist, seed=args.seed)
                print(f"  {100 * result['share']:.2f} % of the IF density of harmonics 0 to 3 "
                      f"({math.sqrt(result['further']) * 1e9:.2f} against "
                      f"{math.sqrt(result['base']) * 1e9:.2f} nV/rtHz)", flush=True)
            return 0
        if args.case == "static":
            for phase in args.at or [0.0, 90.0]:
                print(f"germix noise-check: static, LO frozen at {phase:g} degrees", flush=True)
                result = static_case(phase, Path(args.work) / f"static_{phase:g}", args.seed)
                verdict = "holds" if result["passed"] else "fails"
                print(f"  {result['noise_density'] * 1e9:.1f} nV/rtHz from .noise and "
                      f"{result['transient_density'] * 1e9:.1f} nV/rtHz from the transient at "
                      f"{result['at_hz'] / 1e6:g} MHz, {result['difference_db']:+.3f} dB with a spread of "
                      f"{result['spread_db']:.3f} dB over {result['bins']} bins, {verdict}", flush=True)
                for owner, entry in sorted(result["devices"].items(), key=lambda item: -item[1]["share"]):
                    if entry["share"] >= 0.01:
                        print(f"    {owner.upper()}: {100 * entry['share']:.1f} % of .noise, "
                              f"transient over .noise {entry['ratio']:.3f}", flush=True)
                status |= not result["passed"]
            return status
        for center in args.at or ([2e6, F_LO, 3 * F_LO] if args.case == "white" else [1e6, 1e7, 1e8]):
            folder = Path(args.work) / f"{args.case}_{args.kind}_{center:.4g}"
            print(f"germix noise-check: {args.case} {args.kind} at {center:.6g} Hz", flush=True)
            if args.case == "white":
                result = white_case(args.kind, center, folder, args.seed, args.hold_factor)
            else:
                result = flicker_case(center, folder, args.seed)
            verdict = "holds" if result["passed"] else "fails"
            print(f"  {result['difference_db']:+.3f} dB against .noise over {result['bins']} bins, "
                  f"spread {result['spread_db']:.3f} dB, {verdict} the {noise.LIMIT_DB} dB limit", flush=True)
            status |= not result["passed"]
    except (CheckError, noise.NoiseError, spice.SimulationError) as error:
        print(f"germix noise-check: {error}", file=sys.stderr)
        return 1
    return status
