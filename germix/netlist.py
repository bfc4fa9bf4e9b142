# Schematic netlister
import sys
from pathlib import Path

import jinja2

from germix import design as design_file

TEMPLATES = Path(__file__).resolve().parent / "templates"
OUTPUT = design_file.ROOT / "build" / "netlist" / "folded_mixer.spice"


def um(value):
    """Format a length in micrometres for SPICE, rounded to the 5 nm grid."""
    grid = round(value * 200) / 200
    return f"{grid:.3f}".rstrip("0").rstrip(".") + "u"


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    env.globals["um"] = um
    return env


def render(design, template="folded_mixer.spice.j2"):
    return environment().get_template(template).render(ports=design_file.PORTS, **design)


def fixture(design, lo_p, lo_n, vdd="{vdd}"):
    """The cell with supply, reference current, DC LO, RF source resistance and IF loads, for the project's own decks."""
    return f"""XDUT VDD 0 RFP RFN LOP LON IFP IFN IBIAS {design['cell']}
VDD VDD 0 {vdd}
IREF VDD IBIAS {design['bias']['ibias_ua']}u
VLOP LOP 0 {lo_p}
VLON LON 0 {lo_n}
RSP RFP 0 {{r_source/2}}
RSN RFN 0 {{r_source/2}}
CLP IFP 0 {{c_load}}
CLN IFN 0 {{c_load}}
"""


def main(argv=None):
    args, design = design_file.command_arguments("netlist", OUTPUT, argv)
    if design is None:
        return 2
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(design))
    print(f"germix netlist: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
