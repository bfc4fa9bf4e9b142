# Noise tables, sources and their checks against .noise
import math
import re

import numpy as np
import pytest

from germix import design as design_file
from germix import devices, noise, noise_check, spice

CORNERS = ("tt", "ss_hot", "ff_cold")


@pytest.fixture(scope="module")
def design():
    return design_file.load()


@pytest.fixture(scope="module")
def table(design):
    return noise.read_table(noise.TABLES / "tt.txt", design)


def table_text():
    return (noise.TABLES / "tt.txt").read_text()


# Terminals and tables

def test_terminals_use_schematic_nets(design):
    ends = noise.terminals(design)
    print({role: (entry["plus"], entry["minus"]) for role, entry in ends.items()})
    assert (ends["m1"]["plus"], ends["m1"]["minus"]) == ("XP", "VSS")
    assert (ends["m5"]["plus"], ends["m5"]["minus"]) == ("IFP", "XP")
    assert (ends["rb1"]["plus"], ends["rb1"]["minus"]) == ("PREF", "G1")
    assert (ends["rref"]["plus"], ends["rref"]["minus"]) == ("REF", "VSS")
    assert "cc1" not in ends and "cs" not in ends


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_tables_are_current(design, corner, tmp_path):
    committed = noise.read_table(noise.TABLES / f"{corner}.txt", design)
    fresh = noise.build_table(spice.corners()[corner], design, tmp_path, len(committed["phases"]))
    worst = 0.0
    for key, row in fresh["rows"].items():
        scale = max(row["values"])
        for new, old in zip(row["values"], committed["rows"][key]["values"]):
            worst = max(worst, abs(new - old) / (1e-3 * abs(new) + 1e-6 * scale))
    print(f"{corner}: {len(fresh['rows'])} rows, worst difference {worst:.3f} of the tolerance")
    assert worst <= 1.0, f"design/noise/{corner}.txt is stale: run python3 -m germix noise-table"


def test_table_round_trip(design, table):
    again = noise.parse_table(noise.format_table(table, design, "test"), design)
    print(f"{len(again['rows'])} rows over {len(again['phases'])} phases read back")
    assert again["rows"].keys() == table["rows"].keys()
    for key, row in table["rows"].items():
        assert np.allclose(again["rows"][key]["values"], row["values"], rtol=1e-6)


def test_table_without_a_device_fails(design):
    text = "\n".join(line for line in table_text().splitlines() if not line.startswith("m5 sid"))
    with pytest.raises(noise.NoiseError, match="no sid row for M5"):
        noise.parse_table(text, design)


def test_table_with_a_negative_density_fails(design):
    text = re.sub(r"^(m3 sid XP VDD) (\S+)", r"\1 -\2", table_text(), flags=re.M)
    with pytest.raises(noise.NoiseError, match="m3 sid has a negative density"):
        noise.parse_table(text, design)


@pytest.mark.parametrize("garble", ["number", "short"])
def test_table_with_a_garbled_line_fails(design, garble):
    lines = table_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("rb1 thermal"))
    fields = lines[index].split()
    lines[index] = " ".join(fields[:5] + ["6.4e-25x"] + fields[6:]) if garble == "number" else " ".join(fields[:-1])
    with pytest.raises(noise.NoiseError, match=f"line {index + 1}"):
        noise.parse_table("\n".join(lines), design)


def test_table_with_fifteen_phases_fails(design, table):
    short = dict(table, phases=noise.phases(15),
                 rows={key: dict(row, values=row["values"][:15]) for key, row in table["rows"].items()})
    with pytest.raises(noise.NoiseError, match="at least 16"):
        noise.check_table(short, design, "short table")


def test_garbled_operating_point_line_fails(design, tmp_path, monkeypatch):
    probes = list(devices._probes(design).values())
    blocks = []
    for index in range(noise.MIN_PHASES):
        blocks.append(f"{devices.PHASE_MARK} {index}")
        blocks += [f"{probe} = 1.000000e-03" for probe in probes]
    garbled = probes.index("@n.xdut.xm1_1.nsg13_lv_nmos[sid]")
    blocks[1 + garbled] = "@n.xdut.xm1_1.nsg13_lv_nmos[sid] = 1.0e-2x"
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ({}, "\n".join(blocks)))
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.build_table(spice.corners()["tt"], design, tmp_path)


# Envelope and tone plan

def test_envelope_passes_through_the_table(table):
    for key in (("m5", "sid"), ("m1", "sfl"), ("rlp", "thermal")):
        values = table["rows"][key]["values"]
        terms = noise.envelope(values)
        got = [noise.envelope_value(terms, phase) for phase in table["phases"]]
        print(f"{key}: {len(terms)} terms, first phase {got[0]:.4e} against {math.sqrt(values[0]):.4e}")
        assert np.allclose(got, np.sqrt(values), rtol=1e-9, atol=1e-12 * max(np.sqrt(values)))


def test_envelope_between_table_phases(design, table, tmp_path):
    midway = [360.0 * (index + 0.5) / len(table["phases"]) for index in range(len(table["phases"]))]
    points = devices.solve(spice.corners()["tt"], design, tmp_path, midway)
    for key in (("m5", "sid"), ("m5", "sfl"), ("m1", "sid"), ("m3", "sfl")):
        terms = noise.envelope(table["rows"][key]["values"])
        series = np.array([noise.envelope_value(terms, phase) ** 2 for phase in midway])
        solved = np.array([point["devices"][key[0]][key[1]] for point in points])
        mean = np.mean(table["rows"][key]["values"])
        worst = np.max(np.abs(series - solved)) / mean
        print(f"{key}: worst midway error {100 * worst:.1f} % of the mean density, "
              f"period means {np.mean(series):.4e} and {np.mean(solved):.4e}")
        assert worst < 0.2
        assert np.mean(series) == pytest.approx(np.mean(solved), rel=0.01)


def test_envelope_expression_follows_the_lo_phase(table):
    f_lo = noise_check.F_LO
    terms = noise.envelope(table["rows"][("m5", "sid")]["values"])
    expression = noise.envelope_expression(terms, f_lo)
    for time in (0.0, 0.13 / f_lo, 0.31 / f_lo, 0.77 / f_lo):
        value = eval(expression, {"cos": math.cos, "sin": math.sin, "time": time})
        hand = noise.envelope_value(terms, 360.0 * f_lo * time)
        print(f"t = {time * f_lo:.2f} LO periods: expression {value:.5e}, series {hand:.5e}")
        assert value == pytest.approx(hand, rel=1e-3, abs=1e-4 * terms[0][1])


def test_tone_off_the_grid_fails():
    record = 1e-6
    noise.check_tones([1e6, 2448e6, 1e6 + 0.5], record)
    with pytest.raises(noise.NoiseError, match="off the"):
        noise.check_tones([1.5e6], record)
    with pytest.raises(noise.NoiseError, match="off the"):
        noise.check_tones([1e6 + 2.0], record)


def test_folding_bands_hold_each_lo_harmonic():
    bins = noise.band_bins(1e-6, noise.folding_bands(noise_check.F_LO, 40e6))
    print(f"{len(bins)} tones, from {bins[0]} to {bins[-1]} MHz")
    assert len(bins) == 40 + 3 * 81
    assert {40, 2408, 2488, 4856, 4936, 7304, 7384} <= set(bins) and 41 not in bins


@pytest.mark.parametrize("order", ["heavy first", "light first"])
def test_spread_bins_follows_weights(order):
    weights = {"heavy": 3.0, "light": 1.0, "none": 0.0}
    if order == "light first":
        weights = dict(reversed(list(weights.items())))
    given = noise.spread_bins(list(range(1, 101)), weights)
    counts = {name: len(owned) for name, owned in given.items()}
    print(f"{order}: {counts}")
    assert counts == {"heavy": 69, "light": 27, "none": 4} or counts == {"heavy": 70, "light": 26, "none": 4}
    assert sorted(m for owned in given.values() for m in owned) == list(range(1, 101))
    assert max(np.diff(given["heavy"])) <= 3 and given["none"][-1] > 50


def test_spread_bins_refuses_bad_weights():
    with pytest.raises(noise.NoiseError, match="non-negative"):
        noise.spread_bins(list(range(20)), {"a": 1.0, "b": -1.0})
    with pytest.raises(noise.NoiseError, match="cannot give"):
        noise.spread_bins(list(range(7)), {"a": 1.0, "b": 1.0})


# Comparison with .noise

@pytest.mark.parametrize("offset_db, passed", [(0.59, True), (0.61, False), (-0.59, True), (-0.61, False),
                                               (3.01, False)])
def test_compare_limit(offset_db, passed):
    reference = np.linspace(1.0, 2.0, noise.MIN_BINS)
    result = noise.compare(reference * 10 ** (offset_db / 10), reference)
    print(f"{offset_db:+.2f} dB: read {result['difference_db']:+.3f} dB, passed {result['passed']}")
    assert result["passed"] is passed
    assert result["difference_db"] == pytest.approx(offset_db, abs=1e-9)


def test_compare_refuses_few_bins_and_bad_values():
    reference = np.ones(noise.MIN_BINS)
    with pytest.raises(noise.NoiseError, match="at least 2000"):
        noise.compare(reference[:-1], reference[:-1])
    with pytest.raises(noise.NoiseError, match="finite"):
        noise.compare(np.where(np.arange(noise.MIN_BINS) == 7, np.nan, 1.0), reference)
    with pytest.raises(noise.NoiseError, match="differ in length"):
        noise.compare(reference, reference[:-1])
    with pytest.raises(noise.NoiseError, match="below 4 sigma"):
        noise.compare(reference, reference, limit_db=0.3)


def test_uniform_record_refuses_uneven_or_short_records():
    step = 1e-9
    time = np.arange(0, 1001) * step
    values = np.sin(time * 1e7)
    assert noise_check.uniform_record(time, values, 10 * step, 500 * step, step).size == 500
    uneven = time.copy()
    uneven[300] += 0.01 * step
    with pytest.raises(noise_check.CheckError, match="not uniform"):
        noise_check.uniform_record(uneven, values, 10 * step, 500 * step, step)
    with pytest.raises(noise_check.CheckError, match="runs past"):
        noise_check.uniform_record(time, values, 600 * step, 500 * step, step)


def _referred(scale_a, scale_b):
    record = 1e-6
    grid = list(range(1, 2001))
    owners = noise.spread_bins(grid, {"a": 3.0, "b": 1.0})
    where = {m: owner for owner, owned in owners.items() for m in owned}
    density = {"a": 3e-18, "b": 1e-18}
    owned = np.array([density[where[m]] for m in grid])
    measured = owned * np.array([scale_a if where[m] == "a" else scale_b for m in grid])
    columns = {"onoise_spectrum": np.full(len(grid), 2e-9), "va": np.full(len(grid), math.sqrt(3e-18)),
               "vb": np.full(len(grid), 1e-9)}
    return noise_check.refer(measured, owned, grid, owners, columns, {"a": ["va"], "b": ["vb"]}, record)


def test_refer_sums_each_device_at_two_megahertz():
    result = _referred(1.1, 0.9)
    hand = 10 * math.log10((3e-18 * 1.1 + 1e-18 * 0.9) / 4e-18)
    print(f"estimate {result['difference_db']:+.4f} dB against a hand value of {hand:+.4f} dB")
    assert result["difference_db"] == pytest.approx(hand, abs=1e-9)
    assert result["passed"] and result["devices"]["a"]["share"] == pytest.approx(0.75)
    assert not _referred(1.2, 1.2)["passed"]


def test_refer_refuses_a_bad_density():
    with pytest.raises(noise_check.CheckError, match="not finite"):
        _referred(float("nan"), 1.0)


# Seeds

def _synthesise(lines, record, points=8192):
    time = np.arange(points) * record / points
    wave = np.zeros(points)
    for line in lines:
        match = re.search(r"SIN\(0 (\S+) (\S+) 0 0 (\S+)\)", line)
        if match:
            amplitude, frequency, angle = (float(value) for value in match.groups())
            wave += amplitude * np.sin(2 * np.pi * frequency * time + math.radians(angle))
    return wave


def test_tones_repeat_under_a_seed_and_differ_between_seeds():
    record = 1e-6
    bins = list(range(1, 2001))
    first = noise.unit_noise("m1_sid", "nz", "tones", record, bins, seed=7)
    again = noise.unit_noise("m1_sid", "nz", "tones", record, bins, seed=7)
    other = noise.unit_noise("m1_sid", "nz", "tones", record, bins, seed=8)
    assert first == again
    correlation = np.corrcoef(_synthesise(first, record), _synthesise(other, record))[0, 1]
    print(f"seeds 7 and 8: correlation {correlation:+.4f} over 2000 tones")
    assert abs(correlation) < 4 / math.sqrt(len(bins))


def _record(folder, seed, kind="held"):
    hold = 1e-9
    lines = noise.unit_noise("case", "nz_case", kind, 4000 * hold, list(range(1, 501)), seed=seed,
                             hold_s=hold)
    deck = f"* {kind} source repeat\n" + "\n".join(lines) + f"""
.option seed={seed}
.tran {hold / 4:.6e} {4000 * hold:.6e} 0 {hold / 4:.6e}
.control
set wr_singlescale
run
wrdata held.txt v(nz_case)
.endc
.end
"""
    spice.run(deck, folder, name="held")
    return (folder / "held.txt").read_text()


@pytest.mark.parametrize("kind", noise.KINDS)
def test_source_repeats_under_a_seed_and_differs_between_seeds(tmp_path, kind):
    first = _record(tmp_path / "first", 5, kind)
    again = _record(tmp_path / "again", 5, kind)
    other = _record(tmp_path / "other", 6, kind)
    assert first == again, f"the {kind} source changed between two runs under one seed"
    values = [np.loadtxt(text.splitlines())[:, 1] for text in (first, other)]
    length = min(len(values[0]), len(values[1]))
    correlation = np.corrcoef(values[0][:length], values[1][:length])[0, 1]
    print(f"{kind}, seeds 5 and 6: correlation {correlation:+.4f} over a record of 4000 ns")
    assert abs(correlation) < 4 / math.sqrt(500)


def test_held_source_needs_a_hold():
    with pytest.raises(noise.NoiseError, match="positive hold"):
        noise.unit_noise("case", "nz", "held")
    with pytest.raises(noise.NoiseError, match="unknown source kind"):
        noise.unit_noise("case", "nz", "nokind", 1e-6, [1])


# Netlist writer

def test_nodes_reach_ports_and_inner_nets(design):
    schematic = noise.node_mapper("XDUT vdd 0 rfp rfn lop lon ifp ifn ibias folded_mixer",
                                  noise.netlist.render(design))
    assert (schematic("VSS"), schematic("IFP"), schematic("XP")) == ("0", "ifp", "xdut.xp")
    extracted = noise.node_mapper("XDUT vdd 0 rfp rfn lop lon ifp ifn ibias folded_mixer",
                                  "X0 VSS__label3xt42 g1__a_1 xp VSS sg13_lv_nmos w=2u l=0.2u\n")
    assert extracted("XP") == "xdut.xp"
    with pytest.raises(noise.NoiseError, match="net G1 is not a node"):
        extracted("G1")


@pytest.mark.parametrize("kind", noise.KINDS)
def test_rate_deck_holds_a_source_per_row(design, table, kind, tmp_path):
    corner = spice.corners()["tt"]
    netlist_path = tmp_path / "folded_mixer.spice"
    netlist_path.write_text(noise.netlist.render(design))
    deck = noise.render_rate_deck(design, corner, table, netlist_path, kind, 1e-7, 1e-6, 40e6)
    sources = re.findall(r"^Bnoise_(\w+) ", deck, flags=re.M)
    thermal = [key for key in table["rows"] if key[1] != "sfl"]
    print(f"{kind}: {len(sources)} sources, {len(re.findall('^Inz_', deck, flags=re.M))} tones")
    assert {f"{role}_{quantity}" for role, quantity in thermal} <= set(sources)
    if kind == "held":
        hold = 1 / (20 * corner["params"]["f_lo"])
        assert re.search(rf"trrandom\(2 {hold:.6e} 0 ", deck)


# Sources against .noise, linear cases

@pytest.mark.parametrize("kind", noise.KINDS)
@pytest.mark.parametrize("center", [2e6, noise_check.F_LO, 3 * noise_check.F_LO])
def test_white_source_matches_noise(kind, center, tmp_path):
    result = noise_check.white_case(kind, center, tmp_path)
    print(f"{kind} at {center:.4g} Hz: {result['difference_db']:+.3f} dB over {result['bins']} bins, "
          f"spread {result['spread_db']:.3f} dB")
    assert result["passed"]


def test_held_source_of_twice_the_step_fails_at_three_times_f_lo(tmp_path):
    result = noise_check.white_case("held", 3 * noise_check.F_LO, tmp_path, hold_factor=2.0)
    print(f"hold of two bench steps at 3 f_lo: {result['difference_db']:+.3f} dB")
    assert not result["passed"]


@pytest.mark.parametrize("center", [1e6, 1e7, 1e8])
def test_flicker_tones_match_noise(center, tmp_path):
    result = noise_check.flicker_case(center, tmp_path)
    print(f"flicker at {center:.0e} Hz: sid {result['sid']:.3e}, sfl {result['sfl']:.3e}, "
          f"{result['difference_db']:+.3f} dB over {result['bins']} bins")
    assert result["passed"]


# Static case of the whole block

@pytest.mark.parametrize("phase", [0.0, 90.0])
def test_static_case_matches_noise(phase, tmp_path):
    result = noise_check.static_case(phase, tmp_path)
    print(f"LO frozen at {phase:g} degrees: .noise {result['noise_density'] * 1e9:.1f} nV/rtHz, "
          f"transient {result['transient_density'] * 1e9:.1f} nV/rtHz, {result['difference_db']:+.3f} dB, "
          f"spread {result['spread_db']:.3f} dB")
    assert result["passed"]
