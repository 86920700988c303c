import argparse
import sys
from pathlib import Path

from . import build, cellgen, devices, measure, source, ties


def _cell(args):
    try:
        result = build.build_cell(args.name, args.root, magic=args.magic)
    except (source.SourceError, cellgen.ChannelError, devices.ToolError, build.KitError) as error:
        print(f"ombra cell: {error}", file=sys.stderr)
        return 2 if isinstance(error, source.SourceError) else 1
    print(result.report())
    return 0


def _measure(args):
    try:
        _, text = measure.report(args.root, magic=args.magic)
    except devices.ToolError as error:
        print(f"ombra measure: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


def _ties(args):
    gds = Path(args.root) / "build" / "gds" / f"{args.name}.gds"
    try:
        found = ties.check(gds, args.name)
    except ties.TieError as error:
        print(f"ombra ties: {error}", file=sys.stderr)
        return 1
    for kind, x, y, labels in found:
        print(f"{kind} tie at ({x:.3f}, {y:.3f}) reaches {', '.join(labels)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ombra")
    commands = parser.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell", help="draw one cell from cells/NAME.yaml")
    cell.add_argument("name")
    cell.add_argument("--root", default=".")
    cell.add_argument("--magic", default="magic")
    cell.set_defaults(run=_cell)
    chains = commands.add_parser("measure", help="measure L_T(1), L_T(2), L_T(3) and L_DS")
    chains.add_argument("--root", default=".")
    chains.add_argument("--magic", default="magic")
    chains.set_defaults(run=_measure)
    trace = commands.add_parser("ties", help="follow each tie of a built tap to its Metal3 pin")
    trace.add_argument("name")
    trace.add_argument("--root", default=".")
    trace.set_defaults(run=_ties)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
