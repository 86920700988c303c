import argparse
import csv
import re
import sys
from decimal import Decimal
from pathlib import Path

from ..char import datasheet
from ..char.grid import TYPICAL
from ..kit import KitRootError

KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_o21ai_1")
NUMBER = r"\s*(-?\d+(?:\.\d+)?)\s*"
COORDINATE = re.compile(r"-?\d+(?:\.\d+)?")
MASTER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
COLUMNS = ["kind", "instance", "master", "pin", "net", "layer", "x0", "y0", "x1", "y1"]
VIOLATION = re.compile(r"\s*violation type: (\S.*)")
SOURCES = re.compile(r"\s+srcs:.*")
MARKER = re.compile(rf"\s+bbox = \({NUMBER},{NUMBER}\) - \({NUMBER},{NUMBER}\) on Layer (\S+)")
LAYERS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
          "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")


class PinAccessError(RuntimeError):
    pass


def kit_subset(out, kit_lib=None, cells=KIT_CELLS):
    """The kit's typical Liberty cut down to the cells of the comparison, written at run time."""
    path = Path(kit_lib or datasheet.kit_library(TYPICAL))
    if not path.is_file():
        raise PinAccessError(f"the kit's Liberty {path} does not exist")
    text = path.read_text()
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    if first is None:
        raise PinAccessError(f"{path} holds no cell")
    body = [datasheet.cell_text(text, name, path) for name in cells]
    Path(out).write_text(text[:first.start()] + "\n".join(body) + "\n}\n")


def markers(report):
    """Violations of a detailed-route report: type, layer and box in nm. An empty report is
    the router's word for no violation; any line outside its three-line records is refused."""
    path = Path(report)
    if not path.is_file():
        raise PinAccessError(f"the router's report {path} does not exist")
    lines = path.read_text().split("\n")
    if lines[-1] == "":
        lines.pop()
    found = []
    for start in range(0, len(lines), 3):
        record = lines[start:start + 3]
        kind = VIOLATION.fullmatch(record[0])
        box = MARKER.fullmatch(record[2]) if len(record) == 3 else None
        if kind is None or box is None or not SOURCES.fullmatch(record[1]) or \
                box.group(5) not in LAYERS:
            raise PinAccessError(f"{path}, line {start + 1}: not in the detailed router's format: "
                                 f"{record[0][:60]!r}")
        found.append((kind.group(1), box.group(5), _nm(box.groups()[:4])))
    return found


def read_table(table):
    """Pin shapes by instance and pin, port shapes by port, wire and via shapes by net, and the
    master of each instance, from the table that block/pins.tcl writes."""
    path = Path(table)
    if not path.is_file():
        raise PinAccessError(f"the pin table {path} does not exist")
    pins, ports, shapes, masters = {}, {}, {}, {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise PinAccessError(f"{path}: header {reader.fieldnames} is not that of "
                                 f"block/pins.tcl, {','.join(COLUMNS)}")
        for row in reader:
            try:
                kind, instance, master, pin, net, layer = (row[key] for key in COLUMNS[:6])
                corners = [row[key] for key in COLUMNS[6:]]
                if None in row or not all(COORDINATE.fullmatch(value) for value in corners):
                    raise ValueError(corners)
                box = _nm(corners)
                bare = not instance and not master
                named = {"pin": bool(instance and MASTER.fullmatch(master) and pin),
                         "port": bool(pin and bare), "wire": bare and not pin,
                         "via": bare and not pin}
                if not named.get(kind) or not net or box[0] >= box[2] or box[1] >= box[3]:
                    raise ValueError(kind)
            except (KeyError, TypeError, ValueError):
                raise PinAccessError(f"{path}: unreadable row {row}") from None
            if layer not in LAYERS:
                raise PinAccessError(f"{path}: unknown layer {layer!r} in row {row}")
            if kind == "pin" and masters.setdefault(instance, master) != master:
                raise PinAccessError(f"{path}: instance {instance} is of two masters, "
                                     f"{masters[instance]} and {master}")
            if kind in ("wire", "via"):
                shapes.setdefault(net, []).append((layer, box))
                continue
            key, terminals = ((instance, pin), pins) if kind == "pin" else (pin, ports)
            owner, own = terminals.setdefault(key, (net, []))
            if owner != net:
                name = "/".join(key) if kind == "pin" else key
                raise PinAccessError(f"{path}: {kind} {name} is on two nets, {owner} and {net}")
            own.append((layer, box))
    if not pins:
        raise PinAccessError(f"{path} lists no pin")
    if not shapes:
        raise PinAccessError(f"{path} lists no wire or via")
    return pins, ports, shapes, masters


def _nm(values):
    return tuple(int((Decimal(value) * 1000).to_integral_value()) for value in values)


def _overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and \
        second[1] < first[3]


def _touches(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and \
        second[1] <= first[3]


def joined(first, second, edge=False):
    """Whether two shapes of one net conduct into each other: they overlap with a positive area,
    on one layer or on a cut layer and a metal directly below or above it; with edge, shapes on
    one layer that share an edge of positive length join too."""
    (layer, box), (other, shape) = first, second
    if edge and layer == other:
        width = min(box[2], shape[2]) - max(box[0], shape[0])
        height = min(box[3], shape[3]) - max(box[1], shape[1])
        return width >= 0 and height >= 0 and width + height > 0
    return abs(LAYERS.index(layer) - LAYERS.index(other)) <= 1 and _overlaps(box, shape)


def connected(pins, ports, wiring):
    """Whether the wiring joins all pins and ports of a net, each given by its shapes, into
    one piece; the shapes of one pin or port count as joined, and a lone pin or port is open."""
    # the detailed router ends a wire at a port's inner edge with no extension, so a port
    # also joins on a shared edge; pins and wires join only where they overlap
    pieces = [list(own) for own in pins + ports] + [[shape] for shape in wiring]
    terminals = len(pins) + len(ports)
    parent = list(range(len(pieces)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(pieces)):
        for second in range(first + 1, len(pieces)):
            edge = len(pins) <= first < terminals or len(pins) <= second < terminals
            if root(first) != root(second) and \
                    any(joined(a, b, edge) for a in pieces[first] for b in pieces[second]):
                parent[root(second)] = root(first)
    return terminals > 1 and len({root(index) for index in range(terminals)}) == 1


def on_pin(own, marker):
    """Whether a violation box touches a pin shape on the pin's layer or a cut next to it."""
    _, layer, box = marker
    return any(_touches(shape, box) and abs(LAYERS.index(layer) - LAYERS.index(metal)) <= 1
               for metal, shape in own)


def access(pins, ports, shapes, found):
    """Pins that their net's wiring does not join to every other pin and port of the net, and
    joined pins with a violation on them."""
    terminals = {}
    for index, group in enumerate((pins, ports)):
        for net, own in group.values():
            terminals.setdefault(net, ([], []))[index].append(own)
    open_nets = {net for net, (own, port) in terminals.items()
                 if not connected(own, port, shapes.get(net, ()))}
    unreached = sorted(key for key, (net, _) in pins.items() if net in open_nets)
    violated = sorted(key for key, (net, own) in pins.items()
                      if net not in open_nets and any(on_pin(own, marker) for marker in found))
    return unreached, violated


def share(pins, ports, shapes, found):
    """Pins reached with no violation on them, and all pins."""
    unreached, violated = access(pins, ports, shapes, found)
    return len(pins) - len(unreached) - len(violated), len(pins)


def by_master(pins, masters, unreached, violated):
    """Pins, unreached, violated and clean pins of each master, in order of name."""
    unreached, violated, counts = set(unreached), set(violated), {}
    for instance, pin in pins:
        figures = counts.setdefault(masters[instance],
                                    dict.fromkeys(("pins", "unreached", "violated", "clean"), 0))
        figures["pins"] += 1
        if (instance, pin) in unreached:
            figures["unreached"] += 1
        elif (instance, pin) in violated:
            figures["violated"] += 1
        else:
            figures["clean"] += 1
    return dict(sorted(counts.items()))


def read_route_log(log):
    """First-pass and final violations, vias and wire length on each layer from the detailed
    router's log; the figures after its last pass are those of the routed block."""
    path = Path(log)
    if not path.is_file():
        raise PinAccessError(f"the router's log {path} does not exist")
    text = path.read_text()
    done = text.rfind("[INFO DRT-0198] Complete detail routing.")
    if done < 0:
        raise PinAccessError(f"{path}: the detailed router did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$", text, re.M)
    if not counts or not all(count.isdigit() for count in counts):
        raise PinAccessError(f"{path}: no violation count after a pass, or an unreadable one")
    tail = text[done:]
    vias = re.search(r"^Total number of vias = (\d+)\.$", tail, re.M)
    if vias is None:
        raise PinAccessError(f"{path}: no via count after the last pass")
    total = re.search(r"^Total wire length = (\d+) um\.$", tail, re.M)
    layers = {name: int(length) for name, length in
              re.findall(r"^Total wire length on LAYER (\S+) = (\d+) um\.$", tail, re.M)}
    # each layer's length is rounded to the um on its own
    if total is None or not layers or abs(sum(layers.values()) - int(total.group(1))) > len(layers):
        raise PinAccessError(f"{path}: the wire length on the layers does not add up to the "
                             f"total after the last pass")
    return {"first pass": int(counts[0]), "final": int(counts[-1]), "vias": int(vias.group(1)),
            "wire": int(total.group(1)), "layers": layers}


def free_tracks(root="."):
    """Free Metal1 tracks of every logic cell, counted on its built layout."""
    import klayout.db as db

    from ..cell import build, source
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


def measure(pins, report, log):
    """Pin access of one routed block, in all and by master, and the router's figures."""
    table, ports, shapes, masters = read_table(pins)
    found = markers(report)
    route = read_route_log(log)
    if len(found) != route["final"]:
        raise PinAccessError(f"{report}: violation count {len(found)} in the report, "
                             f"{route['final']} in the router's log {log}")
    unreached, violated = access(table, ports, shapes, found)
    return dict(route, pins=len(table), unreached=unreached, violated=violated,
                clean=len(table) - len(unreached) - len(violated),
                masters=by_master(table, masters, unreached, violated))


def print_table(results, tracks):
    layers = [name for name in LAYERS
              if any(result["layers"].get(name, 0) for result in results.values())]
    print("library   pins   unreached   violated   clean   share    first-pass   vias   wire um   "
          + "   ".join(f"{name} um" for name in layers))
    for name, result in results.items():
        lengths = "   ".join(f"{result['layers'].get(layer, 0):<{len(layer) + 3}}" for layer in layers)
        print(f"{name:<9} {result['pins']:<6} {len(result['unreached']):<11} "
              f"{len(result['violated']):<10} {result['clean']:<7} "
              f"{100 * result['clean'] / result['pins']:<8.1f} {result['first pass']:<12} "
              f"{result['vias']:<6} {result['wire']:<9} {lengths}")
    for name, result in results.items():
        for label in ("unreached", "violated"):
            if result[label]:
                print(f"{name} {label}: " + " ".join("/".join(key) for key in result[label]))
    print("")

    width = max(len("master"), *(len(master) for result in results.values()
                                 for master in result["masters"]))
    print(f"block     {'master':<{width}}   pins   unreached   violated   clean   share")
    for name, result in results.items():
        for master, figures in result["masters"].items():
            print(f"{name:<9} {master:<{width}}   {figures['pins']:<6} {figures['unreached']:<11} "
                  f"{figures['violated']:<10} {figures['clean']:<7} "
                  f"{100 * figures['clean'] / figures['pins']:.1f}")
    print("")
    print("ombra cell  free Metal1 tracks")
    for name, found in tracks.items():
        print(f"{name:<11} {len(found)} (k = {' '.join(str(k) for k in found)})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ombra.block.pinaccess")
    commands = parser.add_subparsers(dest="command", required=True)
    subset = commands.add_parser("subset", help="cut the kit's typical Liberty down to the "
                                 "compared cells")
    subset.add_argument("out")
    table = commands.add_parser("table", help="print the pin-access table of both blocks")
    table.add_argument("--block", nargs=4, action="append", required=True,
                       metavar=("NAME", "PINS", "REPORT", "LOG"))
    table.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        if args.command == "subset":
            kit_subset(args.out)
            return 0
        results = {name: measure(pins, report, log) for name, pins, report, log in args.block}
        print_table(results, free_tracks(args.root))
    except (PinAccessError, datasheet.DatasheetError, KitRootError, ValueError) as error:
        print(f"ombra.block.pinaccess: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
