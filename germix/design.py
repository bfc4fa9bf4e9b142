# Sizing file reader
import argparse
import sys
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "folded_mixer.yaml"

PORTS = ["VDD", "VSS", "RFP", "RFN", "LOP", "LON", "IFP", "IFN", "IBIAS"]

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
TWO_TERMINAL_MODELS = {"rppd", "rhigh", "cap_cmim"}

# Roles the netlist template wires in every scheme, with their kind
ROLES = {
    "mref": "mos", "m1": "mos", "m2": "mos", "rb1": "two", "rb2": "two",
    "cc1": "two", "cc2": "two", "m3": "mos", "m4": "mos",
    "m5": "mos", "m6": "mos", "m7": "mos", "m8": "mos",
    "rlp": "two", "rln": "two", "rs1": "two", "rs2": "two", "cs": "two",
    "rref": "two", "mt": "mos", "ma": "mos", "mb": "mos",
    "mpa": "mos", "mpb": "mos",
}

# Pair reference schemes: the pair's master diode MREF on the IBIAS pin
# (mirror), or on its own node PREF fed by a constant-gm cell (constant_gm) or
# by that cell and a fixed share of IBIAS (blend). IF common-mode references:
# a drop below VDD (vdd), or a drop above VSS (ground) fed from IBIAS and,
# where the scheme has the constant-gm cell, partly from the cell (MCG).
PAIR_REFERENCES = ("mirror", "constant_gm", "blend")
CM_REFERENCES = ("vdd", "ground")

# Roles that a scheme adds
CONSTANT_GM_ROLES = {
    "mib": "mos", "mn1": "mos", "mn2": "mos", "rgm": "two", "mp1": "mos", "mp2": "mos",
    "mp3": "mos", "msu": "mos", "msd": "mos", "msp": "mos",
}
FIXED_FEED_ROLES = {"mbn": "mos", "mbp": "mos"}
BLEND_ROLES = {"mbo": "mos"}
VDD_ROLES = {"mr": "mos"}
GROUND_ROLES = {"mcp": "mos"}
GROUND_CELL_ROLES = {"mcg": "mos"}


def scheme_roles(pair_reference, cm_reference):
    """Roles of a bias scheme, with their kind."""
    if pair_reference not in PAIR_REFERENCES:
        raise DesignError(f"bias: pair_reference must be one of {', '.join(PAIR_REFERENCES)}, "
                          f"got {pair_reference!r}")
    if cm_reference not in CM_REFERENCES:
        raise DesignError(f"bias: cm_reference must be one of {', '.join(CM_REFERENCES)}, "
                          f"got {cm_reference!r}")
    roles = dict(ROLES)
    if pair_reference != "mirror":
        roles.update(CONSTANT_GM_ROLES)
    if pair_reference == "blend" or cm_reference == "ground":
        roles.update(FIXED_FEED_ROLES)
    if pair_reference == "blend":
        roles.update(BLEND_ROLES)
    roles.update(GROUND_ROLES if cm_reference == "ground" else VDD_ROLES)
    if cm_reference == "ground" and pair_reference != "mirror":
        roles.update(GROUND_CELL_ROLES)
    return roles


class DesignError(ValueError):
    pass


def width(device):
    """Drawn width of a MOS device over all its units and fingers, in um."""
    return device["units"] * device["fingers"] * device["finger_w_um"]


def _number(entry, key, where, positive=True, integer=False):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: '{key}' must be a number, got {value!r}")
    if integer and int(value) != value:
        raise DesignError(f"{where}: '{key}' must be a whole number, got {value!r}")
    if positive and value <= 0:
        raise DesignError(f"{where}: '{key}' must be positive, got {value!r}")
    return int(value) if integer else float(value)


def _device(name, entry, kind):
    where = f"device {name}"
    if not isinstance(entry, dict):
        raise DesignError(f"{where}: expected a mapping, got {entry!r}")
    model = entry.get("model")
    if kind == "mos":
        if model not in MOS_MODELS:
            raise DesignError(f"{where}: model must be one of {sorted(MOS_MODELS)}, got {model!r}")
        device = {"model": model,
                  "fingers": _number(entry, "fingers", where, integer=True),
                  "l_um": _number(entry, "l_um", where)}
        if name != "mref":
            device["units"] = _number(entry, "units", where, integer=True)
            device["finger_w_um"] = _number(entry, "finger_w_um", where)
        return device
    if model not in TWO_TERMINAL_MODELS:
        raise DesignError(f"{where}: model must be one of {sorted(TWO_TERMINAL_MODELS)}, got {model!r}")
    device = {"model": model, "w_um": _number(entry, "w_um", where),
              "l_um": _number(entry, "l_um", where)}
    if model != "cap_cmim":
        device["segments"] = _number({"segments": entry.get("segments", 1)}, "segments", where,
                                     integer=True)
    return device


def load(path=DESIGN):
    """Read and check a sizing file, and fill in the derived reference device."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"sizing file {path} does not exist")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DesignError(f"sizing file {path} is not valid YAML: {error}") from None
    if not isinstance(data, dict):
        raise DesignError(f"sizing file {path} must hold a mapping")

    bias = data.get("bias")
    if not isinstance(bias, dict):
        raise DesignError(f"{path}: missing 'bias' section")
    pair_reference = bias.get("pair_reference", "mirror")
    cm_reference = bias.get("cm_reference", "vdd")
    roles = scheme_roles(pair_reference, cm_reference)
    design = {
        "cell": data.get("cell", "folded_mixer"),
        "bias": {"ibias_ua": _number(bias, "ibias_ua", "bias"),
                 "lo_cm_v": _number(bias, "lo_cm_v", "bias"),
                 "pair_reference": pair_reference, "cm_reference": cm_reference},
        "roles": roles,
        "mirror_ratio": _number(data, "mirror_ratio", "sizing"),
        "switch_fraction": _number(data, "switch_fraction", "sizing"),
        "source": path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.name,
    }

    entries = data.get("devices")
    if not isinstance(entries, dict):
        raise DesignError(f"{path}: missing 'devices' section")
    missing = sorted(set(roles) - set(entries))
    if missing:
        raise DesignError(f"{path}: missing devices {', '.join(missing)}")
    unknown = sorted(set(entries) - set(roles))
    if unknown:
        raise DesignError(f"{path}: unknown devices {', '.join(unknown)} "
                          f"(pair_reference {pair_reference}, cm_reference {cm_reference})")
    devices = {name: _device(name, entries[name], kind) for name, kind in roles.items()}

    # Size the reference diode from the pair and the mirror ratio
    pair = devices["m1"]
    ref = devices["mref"]
    ref["units"] = 1
    ref["finger_w_um"] = width(pair) / (design["mirror_ratio"] * ref["fingers"])
    if ref["l_um"] != pair["l_um"]:
        raise DesignError("device mref: l_um must equal the pair's l_um for the mirror to track")
    design["devices"] = devices
    return design


def command_arguments(name, output, argv, prog=None):
    """Parse --design and --output of a germix command and read the sizing.

    Returns the arguments and the design, or the arguments and None after the
    error has been printed under the command's name.
    """
    parser = argparse.ArgumentParser(prog=prog or f"germix {name}")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--output", default=str(output))
    args = parser.parse_args(argv)
    try:
        return args, load(args.design)
    except DesignError as error:
        print(f"germix {name}: {error}", file=sys.stderr)
        return args, None
