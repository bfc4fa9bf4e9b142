# Rendered bench decks
import math
import re
import tomllib

import pytest

from germix import benches
from germix import design as design_file

ROOT = design_file.ROOT
LIMITS = ROOT / "signoff" / "folded_mixer.limits.toml"

DECKS = {
    "conversion": (benches.render_conversion, "conversion bench"),
    "twotone": (benches.render_twotone, "two-tone bench"),
    "twotone_long": (lambda design: benches.render_twotone(design, plan="twotone_long"), "two-tone bench"),
    "offset": (benches.render_offset, "offset bench"),
}

# Corner parameters that each deck must read
PARAMETERS = {
    "conversion": ["f_rf", "f_lo", "lo_amp", "r_source", "c_load", "vdd"],
    "twotone": ["f_rf", "f_lo", "lo_amp", "r_source", "c_load", "vdd"],
    "twotone_long": ["f_rf", "f_lo", "lo_amp", "r_source", "c_load", "vdd"],
    "offset": ["lo_amp", "r_source", "vdd"],
}

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
               "g": 1e9, "t": 1e12}


def deck_numbers(text):
    """Return every numeric literal on the deck's non-comment lines, with SPICE scale applied."""
    numbers = []
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        for mantissa, suffix in re.findall(r"(?<![\w.])([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
                                           r"(meg|[fpnumkgt])?(?![\w.])", line, re.IGNORECASE):
            numbers.append(float(mantissa) * SPICE_SCALE.get(suffix.lower(), 1.0))
    return numbers


def corner_values():
    limits = tomllib.loads(LIMITS.read_text())
    values = set()
    for corner in limits["corner"]:
        values.add(float(corner["vdd"]))
        values.update(float(value) for value in corner["params"].values())
    values.add(float(limits["corner"][0]["params"]["r_source"]) / 2)
    return values


@pytest.mark.parametrize("name", DECKS)
def test_deck_follows_sizing_file(name):
    render, title = DECKS[name]
    design = design_file.load()
    deck = render(design)
    lines = deck.splitlines()
    print(f"rendering {name} with ibias {design['bias']['ibias_ua']} uA, lo_cm {design['bias']['lo_cm_v']} V")
    assert lines[0] == f"* folded_mixer {title}"
    assert "python3 -m germix benches" in lines[1] and "design/folded_mixer.yaml" in lines[1]
    assert f".param ibias={design['bias']['ibias_ua']:g}u" in lines
    assert f".param lo_cm={design['bias']['lo_cm_v']:g}" in lines

    print("comparing with the committed deck")
    assert (ROOT / "benches" / f"{name}.sp").read_text() == deck


def test_deck_follows_changed_bias(tmp_path):
    sizing = tmp_path / "sizing.yaml"
    text = design_file.DESIGN.read_text()
    text = re.sub(r"ibias_ua: .*", "ibias_ua: 91.5", text)
    sizing.write_text(re.sub(r"lo_cm_v: .*", "lo_cm_v: 0.775", text))
    print("rendering from a sizing file with 91.5 uA and 0.775 V")
    assert benches.main(["--design", str(sizing), "--output", str(tmp_path)]) == 0
    for name in DECKS:
        lines = (tmp_path / f"{name}.sp").read_text().splitlines()
        assert ".param ibias=91.5u" in lines
        assert ".param lo_cm=0.775" in lines


@pytest.mark.parametrize("name", DECKS)
def test_deck_takes_corner_parameters(name):
    deck = DECKS[name][0](design_file.load())
    for parameter in PARAMETERS[name]:
        print(f"{name}: looking for {{{parameter}}}")
        assert re.search(r"\{[^}]*\b" + parameter + r"\b[^}]*\}", deck)

    # Refuse any literal that repeats a corner value
    forbidden = corner_values()
    print(f"checking literals against {sorted(forbidden)}")
    for number in deck_numbers(deck):
        assert not any(math.isclose(number, value, rel_tol=1e-6) for value in forbidden), number


def test_twotone_levels_are_six_db_apart():
    deck = benches.render_twotone(design_file.load())
    low = float(re.search(r"^\.param rf_amp_low=(\S+)$", deck, re.MULTILINE).group(1))
    high = float(re.search(r"^\.param rf_amp_high=(\S+)$", deck, re.MULTILINE).group(1))
    print(f"levels {low * 1e3:.4f} and {high * 1e3:.4f} mV differential peak")
    assert 20 * math.log10(high / low) == pytest.approx(6.0, abs=1e-4)
    assert low == pytest.approx(benches.amplitude_of(benches.TWOTONE_DBM[0]), rel=1e-5)


@pytest.mark.parametrize("plan, settle_us, accepted", [
    ("twotone", 0.5, True), ("twotone", 0.25, True), ("twotone", 0.2501, False), ("twotone", 0.3, False),
    ("twotone_long", 0.5, True), ("twotone_long", 0.25, False)])
def test_twotone_step_on_a_zero_crossing(plan, settle_us, accepted):
    print(f"{plan}: settling for {settle_us} us")
    design = design_file.load()
    if not accepted:
        with pytest.raises(ValueError, match="off the tones' common zero crossings"):
            benches.render_twotone(design, settle_us=settle_us, plan=plan)
        return
    deck = benches.render_twotone(design, settle_us=settle_us, plan=plan)
    window = float(re.search(r"^\.param t_window=(\S+)u$", deck, re.MULTILINE).group(1)) * 1e-6
    offsets = [float(value) for value in re.findall(r"^\.param f_tone\d=\{f_rf\+(\S+)\}$", deck, re.MULTILINE)]
    rise = settle_us * 1e-6 + window
    f_rf = float(tomllib.loads(LIMITS.read_text())["corner"][0]["params"]["f_rf"])
    for offset in offsets:
        phase = (f_rf + offset) * rise * 2
        print(f"  {f_rf + offset:.9g} Hz at the step {rise * 1e6:g} us: {phase / 2:.6f} periods")
        assert phase == pytest.approx(round(phase), abs=1e-6)


def test_unknown_twotone_plan_fails():
    with pytest.raises(ValueError, match="two-tone plan must be one of"):
        benches.render_twotone(design_file.load(), plan="nokit")


def test_offset_deck_loads_typical_sections():
    # signoff refuses a deck that loads the mismatch sections for a row without samples
    # (offset_nominal), and turns those sections on itself for the samples of offset_3sigma.
    deck = benches.render_offset(design_file.load())
    print("looking for the kit's typical sections, and no mismatch section, in the offset deck")
    for library in ("mos_tt", "res_typ", "cap_typ"):
        assert re.search(rf"^\.lib \S+ {library}$", deck, re.MULTILINE)
    assert "_mismatch" not in deck


def test_unknown_offset_method_fails():
    with pytest.raises(ValueError, match="sweep or transient"):
        benches.render_offset(design_file.load(), method="nokit")


@pytest.mark.parametrize("name, text, message", [
    ("missing", None, "does not exist"),
    ("garbled", "bias: [ibias_ua: 84\n  lo_cm_v", "not valid YAML"),
    ("without bias", "cell: folded_mixer\nmirror_ratio: 16\n", "missing 'bias'"),
    ("bad current", "bias: {ibias_ua: eighty, lo_cm_v: 0.85}\n", "'ibias_ua' must be a number"),
])
def test_bad_sizing_file_fails(tmp_path, capsys, name, text, message):
    sizing = tmp_path / "sizing.yaml"
    if text is not None:
        sizing.write_text(text)
    print(f"rendering from a {name} sizing file")
    with pytest.raises(design_file.DesignError, match=message):
        design_file.load(sizing)
    assert benches.main(["--design", str(sizing), "--output", str(tmp_path / "out")]) == 2
    assert message in capsys.readouterr().err
    for deck in DECKS:
        assert not (tmp_path / "out" / f"{deck}.sp").exists()
