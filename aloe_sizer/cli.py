"""The aloe-sizer command"""

import argparse
import sys
from pathlib import Path

from . import apply, derive, evaluate, extracted, kit, models, pelgrom, place, release, runner, sizes

NOT_BUILT = {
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


def _derive(arguments):
    target = derive.read_target(arguments.target)
    print(f"aloe-sizer derive: reading {arguments.target or 'the embedded target ' + target.name}")
    try:
        derived = derive.derive(target)
    except derive.Refused as error:
        print(f"aloe-sizer derive: refused: {error}", file=sys.stderr)
        return 1
    print(derive.table(derived))

    # ratios file and plot
    ratios = Path(arguments.ratios or f"sizes/{target.name}_ratios.toml")
    ratios.parent.mkdir(parents=True, exist_ok=True)
    ratios.write_text(derive.ratios_text(derived))
    print(f"aloe-sizer derive: wrote {ratios}")
    picture = Path(arguments.plot or f"build/derive/{target.name}_response.png")
    derive.plot(derived, picture)
    print(f"aloe-sizer derive: wrote {picture}")
    return 0


def _check(arguments):
    if arguments.check == "coupling" and arguments.preset:
        results = [extracted.check_preset(arguments.netlists)]
    elif arguments.check == "coupling":
        results = [extracted.check_coupling(path) for path in arguments.netlists]
    else:
        results = [extracted.check_ratios(arguments.ratios, arguments.netlists)]
    for lines, _ in results:
        print("\n".join(lines))
    failed = sum(not passed for _, passed in results)
    print(f"aloe-sizer check {arguments.check}: " + (f"{failed} failed" if failed else "passed"))
    return 1 if failed else 0


def _positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive whole number")
    return value


def _evaluate(arguments):
    print(f"aloe-sizer evaluate: reading {arguments.sizes} and the switch sizes beside it")
    corners = [name for entry in arguments.corners for name in entry.split(",") if name] if arguments.corners else []
    try:
        report = evaluate.evaluate(arguments.sizes, arguments.ratios, corners, arguments.jobs, arguments.folder,
                                   netlists=arguments.netlists)
    except (evaluate.EvaluationError, runner.RunError, models.ModelError, sizes.SizesError, place.PlaceError,
            pelgrom.PelgromError, kit.KitError, OSError) as error:
        print(f"aloe-sizer evaluate: failed: {error}", file=sys.stderr)
        if arguments.json:
            evaluate.write_json({"sizes": arguments.sizes, "feasible": False, "failed": str(error)}, arguments.json)
        return 1
    print(evaluate.table(report))
    written = evaluate.write_json(report, arguments.json or Path(report["folder"], "evaluation.json"))
    print(f"aloe-sizer evaluate: wrote {written}")
    return 0


def _noise(arguments):
    print(f"aloe-sizer noise: reading {' and '.join(arguments.netlists)}")
    print("\n".join(release.report(arguments.netlists)))
    return 0


def _pelgrom(arguments):
    output = Path(arguments.output or pelgrom.TABLE)
    print(f"aloe-sizer pelgrom: {pelgrom.SAMPLES} devices of each geometry at {pelgrom.CORNER}, runs in {pelgrom.RUNS}")
    table = pelgrom.generate()
    print("\n".join(pelgrom.summary(table)))
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(pelgrom.table_text(table))
    print(f"aloe-sizer pelgrom: wrote {output}")
    return 0


def _place(arguments):
    print(f"aloe-sizer place: reading {arguments.ratios or place.DEFAULT_RATIOS}")
    for written in place.place_all(arguments.ratios, arguments.output):
        print(f"aloe-sizer place: wrote {written}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aloe-sizer", description="Switched-capacitor filter sizing on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    applying = commands.add_parser("apply", help="write sizes into the schematics and the layout parameters")
    applying.add_argument("sizes", nargs="+", help="sizes files, such as sizes/scf_opamp.toml")
    applying.add_argument("--schematics", default="xschem", help="folder of the drawn schematics (default xschem)")
    applying.add_argument("--output", default="build", help="build folder (default build)")
    deriving = commands.add_parser("derive", help="split the target into sections and derive the capacitor ratios")
    deriving.add_argument("target", nargs="?", help="target file (default: the embedded bump target)")
    deriving.add_argument("--ratios", help="ratios file to write (default sizes/NAME_ratios.toml)")
    deriving.add_argument("--plot", help="plot to write (default build/derive/NAME_response.png)")
    checking = commands.add_parser("check", help="check extracted capacitor arrays and sections")
    checking.add_argument("check", choices=["coupling", "ratios"], help="coupling: driven-side to x-side wiring; "
                          "ratios: capacitor ratios against the unit counts")
    checking.add_argument("netlists", nargs="+", help="extracted array netlists, section 1 first")
    checking.add_argument("--ratios", default="sizes/scf_bump_ratios.toml", help="ratios file (default %(default)s)")
    checking.add_argument("--preset", action="store_true", help="with coupling and the two extracted sections: "
                          "predict the preset's error at out from the couplings to its summing node")
    evaluating = commands.add_parser("evaluate", help="simulate the two sections at every corner and judge the sizing constraints")
    evaluating.add_argument("sizes", help="op-amp sizes file, such as sizes/scf_opamp.toml; the switch sizes are read beside it")
    evaluating.add_argument("--ratios", help=f"ratios file (default {place.DEFAULT_RATIOS})")
    evaluating.add_argument("--corners", action="append", help="corners to run, comma-separated (default: every corner)")
    evaluating.add_argument("--jobs", type=_positive, help="ngspice runs at once (default: the number of cores)")
    evaluating.add_argument("--folder", help="run folder (default: a new folder under build/evaluate)")
    evaluating.add_argument("--netlists", default=str(evaluate.NETLISTS),
                            help="folder of the section netlists that xschem wrote (default %(default)s)")
    evaluating.add_argument("--json", help="figures file to write (default: evaluation.json in the run folder)")
    noise = commands.add_parser("noise", help="thermal noise that the preset leaves on the sections' outputs at the release")
    noise.add_argument("netlists", nargs=2, help="extracted section netlists, section 1 first")
    placing = commands.add_parser("place", help="write the common-centroid placement map of each section's capacitor array")
    placing.add_argument("ratios", nargs="?", help=f"ratios file (default {place.DEFAULT_RATIOS})")
    placing.add_argument("--output", default="sizes", help="folder of the sizes files to write (default sizes)")
    fitting = commands.add_parser("pelgrom", help="fit the Pelgrom table of the kit's 3.3 V devices to its mismatch models")
    fitting.add_argument("--output", help=f"table to write (default {pelgrom.TABLE.relative_to(pelgrom.TABLE.parent.parent)})")
    for name, words in NOT_BUILT.items():
        commands.add_parser(name, help=f"{words} (not built yet)")
    arguments = parser.parse_args(argv)

    if arguments.command in NOT_BUILT:
        print(f"aloe-sizer {arguments.command}: this step is not built yet; it is an open item in signoff/pending", file=sys.stderr)
        return 2
    try:
        if arguments.command == "derive":
            return _derive(arguments)
        if arguments.command == "check":
            return _check(arguments)
        if arguments.command == "place":
            return _place(arguments)
        if arguments.command == "noise":
            return _noise(arguments)
        if arguments.command == "evaluate":
            return _evaluate(arguments)
        if arguments.command == "pelgrom":
            return _pelgrom(arguments)
        return _apply(arguments)
    except (sizes.SizesError, apply.ApplyError, derive.TargetError, extracted.ExtractionError, kit.KitError,
            place.PlaceError, pelgrom.PelgromError, models.ModelError, runner.RunError, OSError) as error:
        print(f"aloe-sizer {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
