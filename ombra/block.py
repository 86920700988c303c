import re
import sys
from pathlib import Path

import klayout.db as db

from . import source
from . import template as t

RING_WIDTH = 0.80
RING_GAP = 0.50
RING_BURIED = 0.60


class BlockError(RuntimeError):
    pass


def row_cells(root="."):
    """Cells of the library that carry logic, which the block must instance."""
    return [name for name in source.names(root) if source.load(name, root).kind == "gate"]


def instances(netlist):
    """Master of every instance in a flat structural Verilog netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise BlockError(f"{path} does not exist")
    text = re.sub(r"//.*", "", path.read_text())
    if "module" not in text:
        raise BlockError(f"{path} holds no module")
    body = text[text.index(";") + 1:]
    return re.findall(r"^\s*([A-Za-z_][\w$]*)\s+(?:#\(.*?\)\s*)?\\?[\w$\[\].]+\s*\(", body, re.M)


def netlist_problems(netlist, root="."):
    path = Path(netlist)
    masters = [m for m in instances(path) if m not in ("module", "input", "output", "wire",
                                                         "assign", "endmodule")]
    known = set(source.names(root))
    found = []
    unknown = sorted(set(masters) - known)
    if unknown:
        found.append(f"masters outside the library: {', '.join(unknown)}")
    missing = [name for name in row_cells(root) if name not in masters]
    if missing:
        found.append(f"row cells with no instance: {', '.join(missing)}")
    if re.search(r"1'b[01]|1'h[01]", path.read_text()):
        found.append("the netlist ties a net to a constant")
    return found


def placed_masters(def_path):
    """Master of every component of a DEF, by instance name."""
    path = Path(def_path)
    if not path.is_file():
        raise BlockError(f"{path} does not exist")
    text = path.read_text()
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if section is None:
        raise BlockError(f"{path} has no COMPONENTS section")
    found = dict(re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), re.M))
    if len(found) != int(section.group(1)):
        raise BlockError(f"{path}: {len(found)} components read, the section counts "
                         f"{section.group(1)}")
    return found


def master_problems(def_path, root="."):
    known = set(source.names(root))
    outside = sorted({m for m in placed_masters(def_path).values() if m not in known})
    return [f"masters outside the library: {', '.join(outside)}"] if outside else []


def draw_ring(gds, top=None):
    """NWell over nBuLay around every row of the block, in its top cell and outside every cell,
    so that the p-well bands are isolated (nmosi.b, c and d)."""
    path = Path(gds)
    if not path.is_file():
        raise BlockError(f"{path} does not exist")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(top) if top else layout.top_cell()
    boundary = layout.layer(*t.BOUNDARY)
    outline = db.Box()
    for instance in cell.each_inst():
        outline += instance.cell.bbox_per_layer(boundary).transformed(instance.cplx_trans)
    if outline.empty():
        raise BlockError(f"{path}: no placed cell has an outline on {t.BOUNDARY[0]}/{t.BOUNDARY[1]}")
    rows = outline.to_dtype(layout.dbu)
    lowest = t.NMOS_BOTTOM - RING_GAP
    inner = db.DBox(rows.left - t.NWELL_OVERHANG, rows.bottom + lowest,
                    rows.right + t.NWELL_OVERHANG, rows.top - lowest)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    cell.shapes(layout.layer(*t.NWELL)).insert(ring)
    buried = db.Region(outer.enlarged(RING_BURIED, RING_BURIED).to_itype(layout.dbu)) - \
        db.Region(inner.enlarged(-0.5, -0.5).to_itype(layout.dbu))
    cell.shapes(layout.layer(*t.NBULAY)).insert(buried)
    layout.write(str(path))
    return outer


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    commands = {"netlist": netlist_problems, "masters": master_problems}
    if len(args) != 2 or args[0] not in ("netlist", "masters", "ring"):
        print("usage: python3 -m ombra.block netlist FILE.v | masters FILE.def | ring FILE.gds",
              file=sys.stderr)
        return 2
    try:
        if args[0] == "ring":
            outer = draw_ring(args[1])
            print(f"well ring drawn, outer edge {outer}")
            return 0
        problems = commands[args[0]](args[1])
    except (BlockError, source.SourceError) as error:
        print(f"ombra.block: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"ombra.block: {problem}", file=sys.stderr)
    if not problems:
        masters = instances(args[1]) if args[0] == "netlist" else placed_masters(args[1]).values()
        counts = {}
        for master in masters:
            counts[master] = counts.get(master, 0) + 1
        print(f"block {args[0]}: " + ", ".join(f"{n} {m}" for m, n in sorted(counts.items())))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
