# Folded current split against a frozen-LO AC analysis
import copy
import math

import pytest

from germix import devices, netlist, predict, spice
from germix.design import ROOT, load

CORNERS = spice.corners()
CASE = ROOT / "tests" / "cases" / "gmbs_split.yaml"

# Split agreement, and the least move when gmbs is dropped, in dB
SPLIT_LIMIT_DB = 0.2
GMBS_MOVE_DB = 0.5


def sense_switches(text):
    """Move the sources of M5 and M6 onto sense nodes and inject a unit AC current into XP, and its negative into XN."""
    lines = text.splitlines()
    moved = 0
    for index, line in enumerate(lines):
        fields = line.split()
        for role in ("M5", "M6"):
            if fields and fields[0].upper().startswith(f"X{role}_"):
                assert fields[3] == "XP", f"{fields[0]} source is {fields[3]}, not XP"
                fields[3] = f"XP_{role}"
                lines[index] = " ".join(fields)
                moved += 1
    assert moved, "no switch of the XP side found"
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines[end:end] = ["VSENSE5 XP XP_M5 0", "VSENSE6 XP XP_M6 0", "IRFP VSS XP DC 0 AC 1",
                      "IRFN XN VSS DC 0 AC 1"]
    return "\n".join(lines) + "\n"


def held_pins(fixture):
    """Hold the RF pins at ground, where the split is defined, in place of the source resistance."""
    lines = [line for line in fixture.splitlines() if not line.split()[:1] in (["RSP"], ["RSN"])]
    assert len(lines) == len(fixture.splitlines()) - 2, "fixture has no RSP and RSN"
    return "\n".join(lines + ["VPINP RFP 0 0", "VPINN RFN 0 0"]) + "\n"


def ac_steering(corner, design, folder):
    """(M5 - M6) source current over a unit current injected into XP, LO frozen at 90 degrees."""
    lop, lon = devices.lo_voltages(corner, design, 90.0)
    f_rf = float(corner["params"]["f_rf"])
    deck = f"""* {design['cell']} current split, LO frozen at 90 degrees
{spice.header(corner)}
{sense_switches(netlist.render(design))}
{held_pins(netlist.fixture(design, f"{lop:.9g}", f"{lon:.9g}"))}
.control
ac lin 1 {f_rf:.9g} {f_rf:.9g}
let steer = i(v.xdut.vsense5) - i(v.xdut.vsense6)
print real(steer) imag(steer)
.endc
.end
"""
    figures, _ = spice.run(deck, folder, name="split_ac", corner=corner["name"])
    return complex(figures["real(steer)"], figures["imag(steer)"])


def without_gmbs(point):
    stripped = copy.deepcopy(point)
    for role in ("m5", "m6"):
        stripped["devices"][role]["gmb"] = 0.0
    return stripped


@pytest.fixture(scope="module")
def case():
    return load(CASE)


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_split_against_ac(tmp_path, case, corner):
    condition = CORNERS[corner]
    point = devices.solve(condition, case, tmp_path / "op")[0]
    predicted = abs(predict.split(point, condition))
    dropped = abs(predict.split(without_gmbs(point), condition))
    simulated = abs(ac_steering(condition, case, tmp_path / "ac"))
    error = 20 * math.log10(predicted / simulated)
    move = 20 * math.log10(predicted / dropped)
    print(f"{corner}: split predicted {predicted:.4f}, frozen-LO .ac {simulated:.4f} ({error:+.3f} dB); "
          f"without gmbs {dropped:.4f} ({move:+.3f} dB)")
    misses = []
    if abs(error) > SPLIT_LIMIT_DB:
        misses.append(f"split misses the frozen-LO .ac by {error:+.3f} dB at {corner}")
    if abs(move) < GMBS_MOVE_DB:
        misses.append(f"dropping gmbs moves the split by only {move:+.3f} dB at {corner}")
    assert not misses, "; ".join(misses)
