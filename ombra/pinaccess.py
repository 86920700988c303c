import argparse
import csv
import re
import sys
from pathlib import Path

from . import datasheet

KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_o21ai_1")
MARKER = re.compile(r"bbox\s*=\s*\(\s*([-\d.]+),\s*([-\d.]+)\s*\)\s*-\s*\(\s*([-\d.]+),\s*([-\d.]+)\s*\)")


class PinAccessError(RuntimeError):
    pass


def kit_subset(kit_lib, out, cells=KIT_CELLS):
    """The kit's Liberty cut down to the cells of the comparison, written at run time."""
    path = Path(kit_lib)
    if not path.is_file():
        raise PinAccessError(f"the kit's Liberty {path} does not exist")
    text = path.read_text()
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    if first is None:
        raise PinAccessError(f"{path} holds no cell")
    body = [datasheet.cell_text(text, name, path) for name in cells]
    Path(out).write_text(text[:first.start()] + "\n".join(body) + "\n}\n")


def markers(report):
    """Violation boxes of a detailed-route report, in um."""
    path = Path(report)
    if not path.is_file():
        raise PinAccessError(f"the router's report {path} does not exist")
    text = path.read_text()
    boxes = [tuple(float(v) for v in match.groups()) for match in MARKER.finditer(text)]
    if text.count("violation type") != len(boxes):
        raise PinAccessError(f"{path}: {text.count('violation type')} violations, "
                             f"{len(boxes)} boxes read")
    return boxes


def read_pins(table):
    """Rows of the pin table that block/pins.tcl writes: instance, pin, net, routed, box."""
    path = Path(table)
    if not path.is_file():
        raise PinAccessError(f"the pin table {path} does not exist")
    pins = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                box = tuple(float(row[key]) for key in ("x0", "y0", "x1", "y1"))
                pins.append((row["instance"], row["pin"], row["net"], row["routed"] == "1", box))
            except (KeyError, TypeError, ValueError):
                raise PinAccessError(f"{path}: unreadable row {row}") from None
    if not pins:
        raise PinAccessError(f"{path} lists no pin")
    return pins


def _touches(box, marker):
    return box[0] <= marker[2] and marker[0] <= box[2] and box[1] <= marker[3] and marker[1] <= box[3]


def share(pins, boxes):
    """Pins on a routed net with no violation marker on them, and all pins."""
    clean = sum(1 for _, _, _, routed, box in pins
                if routed and not any(_touches(box, marker) for marker in boxes))
    return clean, len(pins)


def free_tracks(root="."):
    """Free Metal1 tracks of every logic cell, counted on its built layout."""
    import klayout.db as db

    from . import build, source
    found = {}
    for name in source.names(root):
        if source.load(name, root).kind != "gate":
            continue
        path = Path(root) / "build" / "gds" / f"{name}.gds"
        if not path.is_file():
            raise PinAccessError(f"{path} does not exist; build the cell first")
        layout = db.Layout()
        layout.read(str(path))
        found[name] = build.free_tracks(layout, layout.cell(name))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ombra.pinaccess")
    commands = parser.add_subparsers(dest="command", required=True)
    subset = commands.add_parser("subset", help="cut the kit's Liberty down to the compared cells")
    subset.add_argument("kit_lib")
    subset.add_argument("out")
    table = commands.add_parser("table", help="print the pin-access table of both blocks")
    table.add_argument("--block", nargs=3, action="append", required=True,
                       metavar=("NAME", "PINS", "REPORT"))
    table.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        if args.command == "subset":
            kit_subset(args.kit_lib, args.out)
            return 0
        print("library   pins   clean   share")
        for name, pins, report in args.block:
            clean, total = share(read_pins(pins), markers(report))
            print(f"{name:<9} {total:<6} {clean:<7} {100 * clean / total:.1f}%")
        print("")
        print("ombra cell  free Metal1 tracks")
        for name, tracks in free_tracks(args.root).items():
            print(f"{name:<11} {len(tracks)} (k = {' '.join(str(k) for k in tracks)})")
    except (PinAccessError, datasheet.DatasheetError, ValueError) as error:
        print(f"ombra.pinaccess: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
