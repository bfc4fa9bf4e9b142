# Schematic netlister
import re

import pytest
import yaml

from germix import design as design_file
from germix import bias_study, netlist

COMMON = {
    # role: (model, drain, gate, source, bulk)
    "M1": ("sg13_lv_nmos", "XP", "G1", "VSS", "VSS"),
    "M2": ("sg13_lv_nmos", "XN", "G2", "VSS", "VSS"),
    "M3": ("sg13_lv_pmos", "XP", "CMFB", "VDD", "VDD"),
    "M4": ("sg13_lv_pmos", "XN", "CMFB", "VDD", "VDD"),
    "M5": ("sg13_lv_nmos", "IFP", "LOP", "XP", "VSS"),
    "M6": ("sg13_lv_nmos", "IFN", "LON", "XP", "VSS"),
    "M7": ("sg13_lv_nmos", "IFN", "LOP", "XN", "VSS"),
    "M8": ("sg13_lv_nmos", "IFP", "LON", "XN", "VSS"),
    "MT": ("sg13_lv_nmos", "TAIL", "IBIAS", "VSS", "VSS"),
    "MA": ("sg13_lv_nmos", "DA", "CM", "TAIL", "VSS"),
    "MB": ("sg13_lv_nmos", "CMFB", "REF", "TAIL", "VSS"),
    "MPA": ("sg13_lv_pmos", "DA", "DA", "VDD", "VDD"),
    "MPB": ("sg13_lv_pmos", "CMFB", "CMFB", "VDD", "VDD"),
}
CELL = {
    "MN1": ("sg13_lv_nmos", "NG", "NG", "VSS", "VSS"),
    "MN2": ("sg13_lv_nmos", "PG", "NG", "NS", "VSS"),
    "MP1": ("sg13_lv_pmos", "NG", "PG", "VDD", "VDD"),
    "MP2": ("sg13_lv_pmos", "PG", "PG", "VDD", "VDD"),
    "MSP": ("sg13_lv_pmos", "SU", "VSS", "VDD", "VDD"),
    "MSD": ("sg13_lv_nmos", "SU", "NG", "VSS", "VSS"),
    "MSU": ("sg13_lv_nmos", "PG", "SU", "NG", "VSS"),
    "MP3": ("sg13_lv_pmos", "PREF", "PG", "VDD", "VDD"),
    "MIB": ("sg13_lv_nmos", "IBIAS", "IBIAS", "VSS", "VSS"),
}
FEED = {
    "MBN": ("sg13_lv_nmos", "PB", "IBIAS", "VSS", "VSS"),
    "MBP": ("sg13_lv_pmos", "PB", "PB", "VDD", "VDD"),
}


def expected(bias):
    """Every MOS role of a scheme with its model and nets."""
    roles = dict(COMMON)
    reference = "IBIAS" if bias["pair_reference"] == "mirror" else "PREF"
    roles["MREF"] = ("sg13_lv_nmos", reference, reference, "VSS", "VSS")
    if bias["pair_reference"] != "mirror":
        roles.update(CELL)
    if bias["pair_reference"] == "blend" or bias["cm_reference"] == "ground":
        roles.update(FEED)
    if bias["pair_reference"] == "blend":
        roles["MBO"] = ("sg13_lv_pmos", "PREF", "PB", "VDD", "VDD")
    if bias["cm_reference"] == "vdd":
        roles["MR"] = ("sg13_lv_nmos", "REF", "IBIAS", "VSS", "VSS")
    else:
        roles["MCP"] = ("sg13_lv_pmos", "REF", "PB", "VDD", "VDD")
        if bias["pair_reference"] != "mirror":
            roles["MCG"] = ("sg13_lv_pmos", "REF", "PG", "VDD", "VDD")
    return roles


@pytest.fixture(scope="module")
def sized():
    return design_file.load()


@pytest.fixture(scope="module")
def instances(sized):
    text = netlist.render(sized)
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            found[fields[0]] = fields
    return text, found


def test_ports_in_order(instances):
    text, _ = instances
    print("reading the subcircuit line")
    header = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert header == [".subckt folded_mixer " + " ".join(design_file.PORTS)]


def test_mos_roles(sized, instances):
    _, found = instances
    roles = expected(sized["bias"])
    print(f"pair reference {sized['bias']['pair_reference']}, IF common-mode reference "
          f"{sized['bias']['cm_reference']}: {len(roles)} MOS roles")
    assert {name[1:].split("_")[0] for name, fields in found.items()
            if fields[5].startswith("sg13_lv_")} == set(roles)
    for role, (model, *nets) in roles.items():
        units = [fields for name, fields in found.items() if re.fullmatch(rf"X{role}_\d+", name)]
        print(f"checking {role}: {len(units)} units")
        assert len(units) == sized["devices"][role.lower()]["units"]
        for fields in units:
            assert fields[1:5] == nets
            assert fields[5] == model


def test_passives(sized, instances):
    _, found = instances
    passives = ["RB1", "RB2", "RLP", "RLN", "RS1", "RS2", "RREF"] + (["RGM"] if "rgm" in sized["devices"] else [])
    for role in passives:
        device = sized["devices"][role.lower()]
        segments = [fields for name, fields in found.items() if re.fullmatch(rf"X{role}_\d+", name)]
        print(f"checking {role}: {len(segments)} segments of {device['model']}")
        assert len(segments) == device["segments"]
        assert all(fields[4] == device["model"] for fields in segments)
    for role in ("CC1", "CC2", "CS"):
        print(f"checking {role}")
        assert found[f"X{role}"][3] == "cap_cmim"


def test_reference_drop_ends(sized, instances):
    _, found = instances
    segments = sorted((name for name in found if re.fullmatch(r"XRREF_\d+", name)),
                      key=lambda name: int(name.split("_")[1]))
    ends = (found[segments[0]][1], found[segments[-1]][2])
    print(f"RREF runs from {ends[0]} to {ends[1]}, IF common-mode reference {sized['bias']['cm_reference']}")
    assert ends == (("VDD", "REF") if sized["bias"]["cm_reference"] == "vdd" else ("REF", "VSS"))


def test_pair_ratio(sized, instances):
    _, found = instances
    print("checking the mirror ratio of the pair against the reference diode")

    def width(prefix):
        return sum(float(fields[6][2:-1]) for name, fields in found.items()
                   if re.fullmatch(rf"X{prefix}_\d+", name))

    assert width("M1") / width("MREF") == pytest.approx(sized["mirror_ratio"], rel=0.01)


def test_no_multiplier(instances):
    text, _ = instances
    print("looking for m= on the project's own subcircuits")
    assert not re.search(r"\bm\s*=", text)


def test_missing_sizing_file(tmp_path):
    print("loading a sizing file that does not exist")
    with pytest.raises(design_file.DesignError, match="does not exist"):
        design_file.load(tmp_path / "nothing.yaml")


def test_garbled_sizing_file(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("bias: [1, 2\n devices: {")
    print("loading a garbled sizing file")
    with pytest.raises(design_file.DesignError, match="not valid YAML"):
        design_file.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["devices"].pop("m5"), "missing devices m5"),
    (lambda data: data["devices"]["m1"].update(units="many"), "'units' must be a number"),
    (lambda data: data["devices"]["m1"].update(units=2.5), "whole number"),
    (lambda data: data["devices"]["rlp"].update(model="nokit_res"), "model must be one of"),
    (lambda data: data["bias"].update(lo_cm_v=-0.1), "'lo_cm_v' must be positive"),
    (lambda data: data.pop("bias"), "missing 'bias'"),
    (lambda data: data["bias"].update(pair_reference="nokit_cell"), "pair_reference must be one of"),
    (lambda data: data["bias"].update(cm_reference=None), "cm_reference must be one of"),
    (lambda data: data["devices"].update(mx={"model": "sg13_lv_nmos"}), "unknown devices mx"),
])
def test_bad_values(tmp_path, change, message):
    data = yaml.safe_load(design_file.DESIGN.read_text())
    change(data)
    path = tmp_path / "bad.yaml"
    path.write_text(yaml.safe_dump(data))
    print(f"expecting: {message}")
    with pytest.raises(design_file.DesignError, match=message):
        design_file.load(path)


def test_command_reports_bad_file(tmp_path, capsys):
    print("running the netlister on a missing file")
    assert netlist.main(["--design", str(tmp_path / "none.yaml"), "--output", str(tmp_path / "x.spice")]) == 2
    assert "does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("scheme", [f"{pair}/{cm}" for pair, cm in bias_study.SCHEMES])
def test_every_scheme_drives_its_gates(tmp_path, scheme):
    data = bias_study.variant(yaml.safe_load(bias_study.FIRST_SIZING.read_text()), *scheme.split("/"),
                              bias_study.TUNING.get(scheme))
    design = design_file.load(bias_study.write_variant(data, tmp_path / "variant.yaml"))
    driven = set(design_file.PORTS)
    gates = set()
    for line in netlist.render(design).splitlines():
        fields = line.split()
        if not line.startswith("X"):
            continue
        if fields[5].startswith("sg13_lv_"):
            driven.update((fields[1], fields[3]))
            gates.add(fields[2])
        else:
            driven.update(fields[1:3])
    floating = sorted(gates - driven)
    print(f"{scheme}: {len(gates)} gate nets, undriven {floating or 'none'}")
    assert not floating


def test_bias_study_refuses_unknown_scheme(tmp_path):
    print("bias study asked for a scheme without its IF common-mode reference")
    with pytest.raises(SystemExit, match="not pair/cm"):
        bias_study.main(["--schemes", "blend", "--op-only", "--output", str(tmp_path)])


def test_bias_study_refuses_garbled_changes(tmp_path):
    print("bias study given device changes that are not JSON")
    with pytest.raises(ValueError):
        bias_study.main(["--changes", "{mp3: 4", "--op-only", "--output", str(tmp_path)])


def test_bias_study_refuses_unknown_pair_reference(tmp_path):
    print("bias study asked for the made-up pair reference nokit")
    with pytest.raises(design_file.DesignError, match="pair_reference"):
        bias_study.main(["--schemes", "nokit/vdd", "--op-only", "--output", str(tmp_path)])
