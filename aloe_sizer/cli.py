"""The aloe-sizer command"""

import argparse
import sys

from . import apply, sizes

NOT_BUILT = {
    "derive": "splits the target into sections and derives the capacitor ratios",
    "size": "runs the Optuna study over batch ngspice and writes the sizes file",
    "verify": "compares the predicted figures with signoff's report.json",
}


def _apply(arguments):
    for path in arguments.sizes:
        print(f"aloe-sizer apply: reading {path}")
        read = sizes.read(path)
        for written in apply.apply(read, arguments.schematics, arguments.output):
            print(f"aloe-sizer apply: wrote {written}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aloe-sizer", description="Switched-capacitor filter sizing on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    applying = commands.add_parser("apply", help="write sizes into the schematics and the layout parameters")
    applying.add_argument("sizes", nargs="+", help="sizes files, such as sizes/scf_opamp.toml")
    applying.add_argument("--schematics", default="xschem", help="folder of the drawn schematics (default xschem)")
    applying.add_argument("--output", default="build", help="build folder (default build)")
    for name, words in NOT_BUILT.items():
        commands.add_parser(name, help=f"{words} (not built yet)")
    arguments = parser.parse_args(argv)

    if arguments.command in NOT_BUILT:
        print(f"aloe-sizer {arguments.command}: this step is not built yet; it is an open item in signoff/pending", file=sys.stderr)
        return 2
    try:
        return _apply(arguments)
    except (sizes.SizesError, apply.ApplyError, OSError) as error:
        print(f"aloe-sizer {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
