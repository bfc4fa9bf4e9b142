# ngspice runs at the locked corners
import os
import re
import subprocess
import tomllib
from pathlib import Path

from germix.design import ROOT

LIMITS = ROOT / "signoff" / "folded_mixer.limits.toml"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^\s*([@A-Za-z_][\w.\[\]()@:,-]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not root.is_dir():
        raise SimulationError(f"IHP SG13G2 kit not found under {root.parent} (set PDK_ROOT)")
    return root


def corners(path=LIMITS):
    """Read the corners of the locked specification."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    result = {}
    for entry in data.get("corner", []):
        result[entry["name"]] = {
            "name": entry["name"],
            "process": entry["process"],
            "res": entry.get("res", "typ"),
            "cap": entry.get("cap", "typ"),
            "vdd": float(entry["vdd"]),
            "temp": float(entry["temp"]),
            "params": dict(entry.get("params", {})),
        }
    if not result:
        raise SimulationError(f"no corners in {path}")
    return result


def header(corner, mismatch=False):
    """Model lines, temperature and corner parameters for a deck."""
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}{suffix}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", timeout=600, corner=None):
    """Run one deck in its own folder and return the printed figures and the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    init = [f"osdi '{osdi / name_}'" for name_ in OSDI] + ["set num_threads=1"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{corner or name}: ngspice run {folder / name} timed out") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|no convergence|timestep too small", line, re.I)]

    # Accept a singular matrix only where gmin or source stepping then solved
    # it. PSP's noise node of a shorted dummy trips it on some extractions.
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if re.search(r"singular matrix", line, re.I) and not any(
                re.search(r"stepping completed", later, re.I) for later in lines[index + 1:index + 6]):
            bad.append(line)
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {result.returncode}"
        raise SimulationError(f"{corner or name}: ngspice run {folder / name} failed: {detail}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log
