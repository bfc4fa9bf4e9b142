# Wiring study tests
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from germix import study

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LADDER = CASES / "study_ladder.spice"
MIXER = CASES / "study_mixer.spice"

# Hand sums of the ladder: 10 ohm, then 20 || 30 = 12 ohm
LADDER_OHM = {"LOP__label0xn0": 10.0, "LOP__label0xt1": 22.0}


def case(name):
    path = CASES / name
    assert path.is_file(), f"case {path} is missing"
    return study.read(path)


def run_ngspice(deck, folder):
    """Run a deck in batch mode and return the node voltages it prints."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "ladder.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "ladder.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice failed:\n{log}"
    assert not re.search(r"\berror\b", log, re.I), f"ngspice reported an error:\n{log}"
    pattern = re.compile(r"^v\((\S+)\)\s*=\s*([-+]?\d\.\d+e[-+]\d+)\s*$")
    return {match.group(1): float(match.group(2))
            for match in map(pattern.match, log.splitlines()) if match}


# Resistance by hand

def test_ladder_by_hand():
    netlist = case("study_ladder.spice")
    print("solving LOP - 10 ohm - a - (20 || 30 ohm) - b")
    values = study.resistance(netlist, "LOP", list(LADDER_OHM) + ["LOP"])
    for node, expected in LADDER_OHM.items():
        print(f"{node} {values[node]:.12g} ohm, by hand {expected:g} ohm")
        assert values[node] == pytest.approx(expected, rel=1e-9)
    assert values["LOP"] == 0.0


def test_ladder_against_ngspice(tmp_path):
    netlist = case("study_ladder.spice")
    wiring = [line for line in LADDER.read_text().splitlines() if line.startswith("Rw")]
    assert wiring, "no wiring resistors in the ladder case"

    # Ground the pin and drive 1 A into each node in turn
    for node in LADDER_OHM:
        deck = "\n".join(["* ladder resistance check", *wiring, "Vpin LOP 0 0", f"Iin 0 {node} 1",
                          ".control", "set num_threads=1", "set numdgt=12", "op", f"print v({node})",
                          ".endc", ".end"]) + "\n"
        folder = tmp_path / node
        folder.mkdir()
        voltages = run_ngspice(deck, folder)
        assert node.lower() in voltages, f"ngspice printed no voltage of {node}"
        by_spice = voltages[node.lower()]
        by_study = study.resistance(netlist, "LOP", [node])[node]
        print(f"{node} study {by_study:.12g} ohm, ngspice {by_spice:.12g} ohm")
        assert by_study == pytest.approx(by_spice, rel=1e-6)


# Switch gate summary

@pytest.mark.parametrize("pin, order, least, greatest", [
    ("LOP", "greater gate first", ("X1", 12.0), ("X0", 54.0)),
    ("LON", "smaller gate first", ("X2", 9.0), ("X3", 43.0)),
])
def test_gate_extremes(pin, order, least, greatest):
    netlist = case("study_mixer.spice")
    gates = study.gate_resistances(netlist, pin)
    print(f"{pin}, {order}: " + ", ".join(f"{gate.device} {gate.resistance:g} ohm" for gate in gates))
    low, high = study.extremes(gates)
    assert (low.device, high.device) == (least[0], greatest[0])
    assert low.resistance == pytest.approx(least[1], rel=1e-9)
    assert high.resistance == pytest.approx(greatest[1], rel=1e-9)


def test_gate_nets():
    netlist = case("study_mixer.spice")
    print("reading drain and source nets of the LOP switches")
    gates = {gate.device: gate for gate in study.gate_resistances(netlist, "LOP")}
    assert sorted(gates) == ["X0", "X1"]
    assert (gates["X0"].drain, gates["X0"].source) == ("xp__a_0_0t1", "IFP")
    assert (gates["X1"].drain, gates["X1"].source) == ("IFN", "xn__a_0_1t1")


def test_lo_command(capsys):
    print("running lo on the mixer case")
    assert study.main(["lo", str(MIXER)]) == 0
    output = capsys.readouterr().out
    assert "LOP least 12.000 ohm at X1 (LOP__label2xt0), greatest 54.000 ohm at X0" in output
    assert "LON least 9.000 ohm at X2 (LON__label3xt0), greatest 43.000 ohm at X3" in output
    rows = [line.split() for line in output.splitlines() if re.match(r"LO[PN] +X\d", line)]
    assert len(rows) == 4


def test_module_runs():
    print("running python3 -m germix.study tops on the mixer case")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([sys.executable, "-m", "germix.study", "tops", str(MIXER)], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "IFP VDD__label0xt0" in result.stdout.splitlines()


# Errors

def test_missing_pin_fails():
    netlist = case("study_ladder.spice")
    print("asking for pin IFP, which the ladder lacks")
    with pytest.raises(study.StudyError, match="pin IFP is not in"):
        study.resistance(netlist, "IFP", ["LOP__label0xt1"])
    with pytest.raises(study.StudyError, match="pin IFP is not in"):
        study.gate_resistances(netlist, "IFP")


@pytest.mark.parametrize("node, message", [
    ("LON__label1xt0", "on net LON, not on net LOP"),
    ("LOP__label0xt9", "not connected to pin LOP"),
    ("LOP__label0xt7", "node LOP__label0xt7 is not in"),
])
def test_bad_node_fails(node, message):
    netlist = case("study_ladder.spice")
    print(f"asking for {node} from LOP")
    with pytest.raises(study.StudyError, match=message):
        study.resistance(netlist, "LOP", ["LOP__label0xt1", node])


def test_unreached_gate_fails():
    netlist = case("study_ladder.spice")
    print("summing the LOP gates, one of them unwired")
    with pytest.raises(study.StudyError, match="LOP__label0xt9 is not connected"):
        study.gate_resistances(netlist, "LOP")


@pytest.mark.parametrize("name, message", [
    ("study_garbled.spice", r":5: Rw1 value '2O.5' is not a positive number: 'Rw1 LOP__label0xn0 LOP__label0xt1 2O.5'"),
    ("study_truncated.spice", r":5: Rw1 has 2 fields.*'Rw1 LOP__label0xn0'"),
    ("study_truncated_mos.spice", r":3: X0 sg13_lv_nmos has 2 nodes, expected 4"),
])
def test_bad_line_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(study.StudyError, match=message):
        case(name)


def test_missing_netlist_fails(tmp_path, capsys):
    print("running lo on a netlist that is not there")
    with pytest.raises(study.StudyError, match="does not exist"):
        study.read(tmp_path / "folded_mixer.spice")
    assert study.main(["lo", str(tmp_path / "folded_mixer.spice")]) != 0
    assert "does not exist" in capsys.readouterr().err


# Collapse

def node_fields(netlist, line):
    """Return the node fields of a line, or none for a comment or a control line."""
    parsed = study.parse(line, "line")
    return parsed.elements[0].nodes if parsed.elements else []


@pytest.mark.parametrize("drop", [False, True])
def test_collapse_vdd(drop):
    netlist = case("study_mixer.spice")
    print(f"collapsing VDD, wiring capacitors {'dropped' if drop else 'kept'}")
    text = study.collapse(netlist, ["VDD"], drop_wiring_cap=drop)
    lines = text.splitlines(keepends=True)
    assert "germix.study" in lines[0]
    header = 2
    collapsed = study.parse(text, "collapsed")

    # Check the VDD wiring is gone and its terminals read VDD
    assert not [resistor.name for resistor in collapsed.wiring
                if "VDD" in {study.net(node) for node in resistor.nodes}]
    assert collapsed.nets["VDD"] == {"VDD"}
    devices = {device.name: device.nodes for device in collapsed.devices}
    assert devices["X7"][2:] == ["VDD", "VDD"]
    assert devices["X4"] == ["IFP__label4xt1", "VDD", "VSS"]

    # Walk the original lines against the copy
    removed = {"Rw6", "Rw7", "Rw8", "Rw9", "Rw10", "Rw11"}
    if drop:
        removed |= {"Cw0", "Cw1", "Cw3"}
    kept = [line for line in netlist.lines if not line.split() or line.split()[0] not in removed]
    assert len(lines) - header == len(kept)
    for before, after in zip(kept, lines[header:]):
        nodes = node_fields(netlist, before)
        if not any(study.net(node) == "VDD" for node in nodes):
            assert after == before
        else:
            expected = ["VDD" if field in nodes and study.net(field) == "VDD" else field
                        for field in before.split()]
            assert after.split() == expected

    # Check the wiring capacitors
    capacitors = {capacitor.name: capacitor.nodes for capacitor in collapsed.wiring_caps}
    if drop:
        assert sorted(capacitors) == ["Cw2", "Cw4"]
    else:
        assert capacitors["Cw0"] == ["VDD", "VSS"]
        assert capacitors["Cw1"] == ["LOP__label2xn0", "VDD"]


def test_collapse_net_without_port():
    netlist = case("study_mixer.spice")
    print("collapsing xn, which has no bare node, and LOP")
    collapsed = study.parse(study.collapse(netlist, ["XN", "lop"]), "collapsed")
    assert collapsed.nets["XN"] == {"xn__a_0_1t1"}
    assert collapsed.nets["LOP"] == {"LOP"}
    assert len(collapsed.wiring) == len(netlist.wiring) - 5
    assert study.resistance(collapsed, "LON", ["LON__label3xt1"])["LON__label3xt1"] == pytest.approx(43.0)


def test_collapse_unknown_net_fails():
    netlist = case("study_mixer.spice")
    print("collapsing nonet")
    with pytest.raises(study.StudyError, match="net nonet is not in"):
        study.collapse(netlist, ["VDD", "nonet"])


def test_collapse_command(tmp_path):
    output = tmp_path / "collapsed.spice"
    print(f"writing {output}")
    assert study.main(["collapse", str(MIXER), str(output), "VDD", "--drop-cap"]) == 0
    collapsed = study.read(output)
    assert "Generated by germix.study" in collapsed.lines[0]
    assert study.load_tops(collapsed) == {"IFP": "VDD", "IFN": "VDD"}
    assert not [capacitor for capacitor in collapsed.wiring_caps if "VDD" in capacitor.nodes]
    assert study.main(["collapse", str(MIXER), str(tmp_path / "other.spice"), "nonet"]) != 0
    assert not (tmp_path / "other.spice").exists()


# Load tops

def test_load_tops():
    netlist = case("study_mixer.spice")
    tops = study.load_tops(netlist)
    print(f"load tops {tops}")
    assert tops == {"IFP": "VDD__label0xt0", "IFN": "VDD__label0xt1"}


def test_load_tops_missing_ifn_fails(capsys):
    print("looking for the IF loads of study_no_ifn_load")
    with pytest.raises(study.StudyError, match="0 rppd loads between IFN and VDD"):
        study.load_tops(case("study_no_ifn_load.spice"))
    assert study.main(["tops", str(CASES / "study_no_ifn_load.spice")]) != 0
    assert "IFN" in capsys.readouterr().err


def test_load_tops_two_ifp_loads_fail():
    print("looking for the IF loads of study_two_ifp_loads")
    with pytest.raises(study.StudyError, match="2 rppd loads between IFP and VDD"):
        study.load_tops(case("study_two_ifp_loads.spice"))
