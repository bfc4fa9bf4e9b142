# Layout compiler entry point
import sys
from pathlib import Path

from germix import design as design_file
from germix.layout import check, geometry, kit, mixer, tiler

OUTPUT = design_file.ROOT / "build" / "gds" / "folded_mixer.gds"


def main(argv=None):
    # Read the sizing
    args, design = design_file.command_arguments("layout", OUTPUT, argv, prog="python3 -m germix.layout")
    if design is None:
        return 2
    print(f"germix layout: sizing from {args.design}")

    # Draw and write the block
    try:
        work, top = mixer.build(design)
    except (kit.KitError, tiler.TilerError, geometry.LayoutError) as error:
        print(f"germix layout: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    work.layout.write(str(output))
    bounds = top.dbbox()
    print(f"germix layout: wrote {output} ({bounds.width():.2f} x {bounds.height():.2f} um, "
          f"{bounds.area():.0f} um2)")

    # Check what was written
    problems = check.check(output, design["cell"])
    for problem in problems:
        print(f"germix layout check: {problem}", file=sys.stderr)
    if problems:
        print("germix layout check: FAILED", file=sys.stderr)
        return 1
    print("germix layout check: passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
