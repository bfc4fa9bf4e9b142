# Command line
import sys

from germix import benches, bias, bias_study, netlist, noise, noise_check, predict


COMMANDS = {"netlist": netlist.main, "benches": benches.main, "op": bias.main, "predict": predict.main,
            "bias-study": bias_study.main,
            "noise-table": noise.main_table, "noise-deck": noise.main_rate_deck,
            "noise-check": noise_check.main}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: python3 -m germix {{{','.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
