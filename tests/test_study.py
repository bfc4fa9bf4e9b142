# Wiring study tests
import math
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
CAPS = CASES / "study_caps.spice"

# Hand sums of the ladder: 10 ohm, then 20 || 30 = 12 ohm
LADDER_OHM = {"LOP__label0xn0": 10.0, "LOP__label0xt1": 22.0}

# Hand sums of study_caps in fF, largest first
CAPS_FF = {
    "XP": {"VSS": 1.5 + 1.5, "VDD": 2.0, "IFP": 1.2, "IFN": 0.8, "XN": 0.6, "G1": 0.25},
    "XN": {"VSS": 2.5, "VDD": 1.6, "IFN": 1.1, "IFP": 0.7, "XP": 0.6, "G2": 0.3},
    "G1": {"VSS": 0.9, "VDD": 0.4, "XP": 0.25},
    "G2": {"VSS": 1.0, "XN": 0.3, "VDD": 0.2},
}
CAPS_TOTAL_FF = {"XP": 7.85, "XN": 6.8, "G1": 1.55, "G2": 1.5}


def case(name):
    path = CASES / name
    assert path.is_file(), f"case {path} is missing"
    return study.read(path)


def ngspice_log(deck, folder, name):
    """Run a deck in batch mode on one thread and return its log."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / name).write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice failed:\n{log}"
    assert not re.search(r"\berror\b", log, re.I), f"ngspice reported an error:\n{log}"
    return log


def run_ngspice(deck, folder):
    """Run a deck in batch mode and return the node voltages it prints."""
    log = ngspice_log(deck, folder, "ladder.sp")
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


# Subcircuit structure

def cut_caps_case(folder, keep):
    """Write the first lines of study_caps to a copy, as a netlist cut at a line boundary."""
    path = folder / "study_caps_cut.spice"
    path.write_text("".join(CAPS.read_text().splitlines(keepends=True)[:keep]))
    return path


@pytest.mark.parametrize("command", ["caps", "lo"])
def test_cut_netlist_fails(tmp_path, capsys, command):
    path = cut_caps_case(tmp_path, 47)
    print(f"running {command} on study_caps cut after line 47, without its last capacitors and .ends")
    with pytest.raises(study.StudyError, match=r"\.subckt study_caps on line 2 has no \.ends"):
        study.read(path)
    capsys.readouterr()
    assert study.main([command, str(path)]) == 2
    output = capsys.readouterr()
    print(output.err.strip())
    assert "has no .ends" in output.err
    assert output.out.splitlines() == [f"germix.study: reading {path}"]


def test_cut_netlist_fails_in_a_subprocess(tmp_path):
    path = cut_caps_case(tmp_path, 47)
    print("running python3 -m germix.study caps on study_caps cut after line 47")
    result = run_caps(path, "G1")
    print(result.stderr.strip())
    assert result.returncode == 2
    assert "has no .ends" in result.stderr
    assert not figures(result.stdout)


STRUCTURE = [
    ("no subcircuit", lambda lines: lines[2:-1], r"0 \.subckt lines, expected exactly one"),
    ("two subcircuits", lambda lines: lines + [".subckt other A\n", ".ends other\n"],
     r"2 \.subckt lines, expected exactly one"),
    ("two .ends", lambda lines: lines + [".ends study_caps\n"], r":53: 2 \.ends lines, expected exactly one"),
    (".ends first", lambda lines: [lines[0], lines[-1]] + lines[1:-1], r":2: \.ends before the \.subckt on line 3"),
    (".ends of another name", lambda lines: lines[:-1] + [".ends other\n"], r":52: \.ends closes other, not study_caps"),
    ("a capacitor after .ends", lambda lines: lines + ["Cw99 g1 VSS 1e-15\n"], r":53: Cw99 lies outside \.subckt study_caps"),
    ("a capacitor before .subckt", lambda lines: lines[:1] + ["Cw99 g1 VSS 1e-15\n"] + lines[1:],
     r":2: Cw99 lies outside \.subckt study_caps"),
]


@pytest.mark.parametrize("label, change, message", STRUCTURE, ids=[case[0] for case in STRUCTURE])
def test_subcircuit_structure_fails(tmp_path, label, change, message):
    path = tmp_path / "study_caps_changed.spice"
    path.write_text("".join(change(CAPS.read_text().splitlines(keepends=True))))
    print(f"reading study_caps with {label}")
    with pytest.raises(study.StudyError, match=message) as refused:
        study.read(path)
    print(f"  {refused.value}")


def test_comment_after_ends_is_read():
    text = CAPS.read_text() + "* trailing comment\n\n"
    print("reading study_caps with a comment and a blank line after .ends")
    assert study.wiring_capacitance(study.parse(text, "study_caps"), "G1").total * 1e15 == pytest.approx(1.55)


# Collapse

def node_fields(netlist, number):
    """Return the node fields of a netlist line by number, or none for a comment or a control line."""
    found = [element.nodes for element in netlist.elements if element.line == number]
    return found[0] if found else []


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
    kept = [(number, line) for number, line in enumerate(netlist.lines, start=1)
            if not line.split() or line.split()[0] not in removed]
    assert len(lines) - header == len(kept)
    for (number, before), after in zip(kept, lines[header:]):
        nodes = node_fields(netlist, number)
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


# Wiring capacitance

def run_caps(*args):
    """Run the caps command in a subprocess and return its result."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "germix.study", "caps", *map(str, args)], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=120)


def figures(output):
    """Return the figure lines of a caps output."""
    return [line for line in output.splitlines() if re.match(r"\S+ \S+ fF wiring: ", line)]


def capacitance_deck(text, key, frequency):
    """Return an AC deck that drives net key from one 1 V source through its wiring and grounds every other net."""
    lines = [line.split() for line in text.splitlines()]
    capacitors = [fields for fields in lines if fields and re.fullmatch(r"Cw\d+", fields[0])]
    resistors = [fields for fields in lines if fields and re.fullmatch(r"Rw\d+", fields[0])
                 and {study.net(node) for node in fields[1:3]} == {key}]
    nodes = {node for fields in capacitors for node in fields[1:3] if study.net(node) == key}
    assert nodes, f"no wiring capacitor on {key}"

    # Drive the bare node if there is one and follow the wiring resistors out from it
    drive = min(nodes | {node for fields in resistors for node in fields[1:3]})
    reached = {drive}
    grown = True
    while grown:
        grown = False
        for fields in resistors:
            if len(set(fields[1:3]) & reached) == 1:
                reached.update(fields[1:3])
                grown = True

    # Short the pieces the resistors miss onto the drive node and ground the other nets
    def node_of(node):
        if study.net(node) != key:
            return "0"
        return node if node in reached else drive

    deck = [f"* wiring capacitance of {key}", f"Vdrive {drive} 0 dc 0 ac 1"]
    deck += [f"{fields[0]} {fields[1]} {fields[2]} {fields[3]}" for fields in resistors
             if set(fields[1:3]) <= reached]
    for fields in capacitors:
        first, second = node_of(fields[1]), node_of(fields[2])
        if first == second == "0":
            continue
        deck.append(f"{fields[0]} {first} {second} {fields[3]}")
    deck += [".control", "set num_threads=1", "set numdgt=12", f"ac lin 1 {frequency:g} {frequency:g}",
             "print mag(i(vdrive))", ".endc", ".end"]
    return "\n".join(deck) + "\n"


@pytest.mark.parametrize("key", ["XP", "XN", "G1", "G2"])
def test_caps_by_hand(key):
    capacitance = study.wiring_capacitance(case("study_caps.spice"), key)
    print(f"{key} {capacitance.total * 1e15:.12g} fF, by hand {CAPS_TOTAL_FF[key]:g} fF")
    assert capacitance.net == key
    assert capacitance.total * 1e15 == pytest.approx(CAPS_TOTAL_FF[key], rel=1e-9)
    assert sum(CAPS_FF[key].values()) == pytest.approx(CAPS_TOTAL_FF[key], rel=1e-9)
    for other, expected in CAPS_FF[key].items():
        print(f"{key} to {other} {capacitance.split[other] * 1e15:.12g} fF, by hand {expected:g} fF")
        assert capacitance.split[other] * 1e15 == pytest.approx(expected, rel=1e-9)
    assert list(capacitance.split) == list(CAPS_FF[key])


def test_caps_leave_out_own_net():
    netlist = case("study_caps.spice")
    print("checking that Cw7 between two XP pieces is left out of XP")
    capacitance = study.wiring_capacitance(netlist, "xp")
    assert [capacitor.name for capacitor in capacitance.within] == ["Cw7"]
    assert "XP" not in capacitance.split
    line = study.caps_line(capacitance)
    print(line)
    assert line.endswith("(1 capacitor within XP, 0.40 fF, left out)")
    assert study.wiring_capacitance(netlist, "XN").within == []
    assert "left out" not in study.caps_line(study.wiring_capacitance(netlist, "XN"))


@pytest.mark.parametrize("key", ["XP", "XN", "G1", "G2"])
def test_caps_against_ngspice(key, tmp_path):
    frequency = 1e9
    deck = capacitance_deck(CAPS.read_text(), key, frequency)
    log = ngspice_log(deck, tmp_path, "caps.sp")
    found = re.findall(r"^mag\(i\(vdrive\)\)\s*=\s*([-+]?\d\.\d+e[-+]\d+)\s*$", log, re.M)
    assert len(found) == 1, f"ngspice printed no single source current:\n{log}"

    # Compare in fF, because the default absolute tolerance of approx is 1e-12 and would pass any two values in F
    by_spice = float(found[0]) / (2 * math.pi * frequency) * 1e15
    by_study = study.wiring_capacitance(case("study_caps.spice"), key).total * 1e15
    print(f"{key} study {by_study:.6g} fF, ngspice {by_spice:.6g} fF at {frequency:g} Hz")
    assert by_spice > 0
    assert by_study == pytest.approx(by_spice, rel=0.01, abs=0)


@pytest.mark.parametrize("key, larger, smaller", [("XP", "IFP", "IFN"), ("XN", "IFN", "IFP")])
def test_caps_order(key, larger, smaller):
    netlist = case("study_caps.spice")
    print(f"{key}: {larger} must come before {smaller}, against the file order and the name order")
    capacitance = study.wiring_capacitance(netlist, key)
    order = list(capacitance.split)
    assert order.index(larger) < order.index(smaller)
    assert capacitance.split[larger] > capacitance.split[smaller]
    values = list(capacitance.split.values())
    assert values == sorted(values, reverse=True)

    # Check the file lists the smaller of the two first
    capacitors = [capacitor for capacitor in netlist.wiring_caps
                  if {study.net(node) for node in capacitor.nodes} in ({key, larger}, {key, smaller})]
    assert len(capacitors) == 2
    assert {study.net(node) for node in capacitors[0].nodes} == {key, smaller}

    line = study.caps_line(capacitance)
    print(line)
    assert line.index(f" {larger} ") < line.index(f" {smaller} ")


@pytest.mark.parametrize("key, message", [
    ("NONET", "net NONET is not in"),
    ("LOP", "net LOP has no wiring capacitor to another net in"),
    ("CMFB", "net CMFB has no wiring capacitor to another net in .*, only 1 within itself"),
])
def test_caps_net_fails(key, message, capsys):
    print(f"asking for the wiring capacitance of {key}")
    with pytest.raises(study.StudyError, match=message):
        study.wiring_capacitance(case("study_caps.spice"), key)
    assert study.main(["caps", str(CAPS), "XP", key]) == 2
    output = capsys.readouterr()
    assert re.search(message, output.err)
    assert not figures(output.out), "a figure was printed before the failure"


@pytest.mark.parametrize("name, message", [
    ("study_caps_suffix.spice", r":7: Cw3 value '4\.9e-15f' is not a positive number"),
    ("study_caps_word.spice", r":5: Cw0 value 'abc' is not a positive number"),
])
def test_caps_garbled_value_fails(name, message, capsys):
    print(f"reading {name}")
    with pytest.raises(study.StudyError, match=message):
        case(name)
    assert study.main(["caps", str(CASES / name), "XP"]) == 2
    output = capsys.readouterr()
    assert re.search(message, output.err)
    assert not figures(output.out)


def test_caps_missing_netlist_fails(tmp_path):
    missing = tmp_path / "folded_mixer.spice"
    print(f"running caps on {missing}, which is not there")
    with pytest.raises(study.StudyError, match="does not exist"):
        study.read(missing)
    result = run_caps(missing)
    assert result.returncode == 2
    assert "does not exist" in result.stderr
    assert not figures(result.stdout)


def test_caps_command_default_nets():
    print("running python3 -m germix.study caps on the caps case with the default nets")
    result = run_caps(CAPS)
    assert result.returncode == 0, result.stderr
    lines = figures(result.stdout)
    print("\n".join(lines))
    assert len(result.stdout.splitlines()) == len(lines) + 2
    assert [line.split()[0] for line in lines] == ["XP", "XN", "G1", "G2"]
    for line in lines:
        key = line.split()[0]
        assert line.startswith(f"{key} {CAPS_TOTAL_FF[key]:.2f} fF wiring: ")
    assert lines[0].startswith("XP 7.85 fF wiring: VSS 3.00, VDD 2.00, IFP 1.20, IFN 0.80, XN 0.60, G1 0.25")
    assert "germix.study: reading" in result.stdout


def test_caps_command_failure_on_stderr():
    print("running python3 -m germix.study caps on XP and LOP")
    result = run_caps(CAPS, "XP", "LOP")
    assert result.returncode == 2
    assert "net LOP has no wiring capacitor" in result.stderr
    assert not figures(result.stdout)
