# Schematic netlister
import argparse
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="germix netlist")
    parser.add_argument("--design", default=str(design_file.DESIGN))
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        design = design_file.load(args.design)
    except design_file.DesignError as error:
        print(f"germix netlist: {error}", file=sys.stderr)
        return 2
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(design))
    print(f"germix netlist: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
