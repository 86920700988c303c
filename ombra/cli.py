import argparse
import shutil
import sys
from pathlib import Path

from . import build, cellgen, devices, source


def _cell(args):
    folder = Path(args.root) / "build" / "cells" / args.name
    existed = folder.exists()
    try:
        result = build.build_cell(args.name, args.root, magic=args.magic)
    except (source.SourceError, cellgen.ChannelError, devices.ToolError) as error:
        if not existed:
            shutil.rmtree(folder, ignore_errors=True)
        print(f"ombra cell: {error}", file=sys.stderr)
        return 2 if isinstance(error, source.SourceError) else 1
    print(result.report())
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ombra")
    commands = parser.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell", help="draw one cell from cells/NAME.yaml")
    cell.add_argument("name")
    cell.add_argument("--root", default=".")
    cell.add_argument("--magic", default="magic")
    cell.set_defaults(run=_cell)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
