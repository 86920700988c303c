import re
import sys
from pathlib import Path

import klayout.db as db

from ..cell import source
from ..cell import template as t
from . import taps

RING_WIDTH = 0.80
RING_GAP = 0.50
RING_BURIED = 0.60

# the kit's row grid in nm, and the platform's CORE_MARGIN snapped up to it
SITE_NM = 480
KIT_ROW_NM = 3780
CORE_ORIGIN_NM = (17760, 18900)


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


def cell_sizes(lefs):
    """Width and height in nm of every macro of some LEF files."""
    sizes = {}
    for lef in lefs:
        path = Path(lef)
        if not path.is_file():
            raise BlockError(f"{path} does not exist")
        for name, body in re.findall(r"^\s*MACRO\s+(\S+)[ \t]*$(.*?)^\s*END\s+\1[ \t]*$", path.read_text(),
                                     re.M | re.S):
            size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
            if size is None:
                raise BlockError(f"{path}: {name} has no SIZE")
            sizes[name] = tuple(round(float(value) * 1000) for value in size.groups())
    return sizes


def cell_area(netlist, lefs):
    """Area in nm2 of the instances of a netlist, from their LEF sizes."""
    sizes = cell_sizes(lefs)
    masters = [m for m in instances(netlist) if m not in ("module", "input", "output", "wire",
                                                           "assign", "endmodule")]
    if not masters:
        raise BlockError(f"{netlist} instances no cell")
    unknown = sorted(set(masters) - set(sizes))
    if unknown:
        raise BlockError(f"no LEF size for {', '.join(unknown)}")
    return sum(sizes[m][0] * sizes[m][1] for m in masters)


def tap_area(row_sites, rows):
    """Area in nm2 of the BIASTAP columns that block/tapcell.tcl places in rows of that length."""
    return rows * len(taps.columns(row_sites)) * taps.TAP_SITES * SITE_NM * round(t.HEIGHT * 1000)


def floorplan(area, utilisation, row_nm, tapped):
    """Core of whole rows and sites, no wider than tall, in which the cells and, where tapped,
    the tap columns fill at most the utilisation (in percent), as close to it as a site allows."""
    if not 0 < utilisation <= 100:
        raise BlockError(f"a utilisation of {utilisation}% cannot be met")
    rows = 0
    while True:
        rows += 1
        height = rows * row_nm
        for sites in range(taps.TAP_SITES, height // SITE_NM + 1):
            used = area + (tap_area(sites, rows) if tapped else 0)
            if 100 * used <= utilisation * sites * SITE_NM * height:
                return sites, rows, used


def floorplan_settings(netlist, lefs, utilisation, tapped):
    """DIE_AREA and CORE_AREA for the flow, in um, with the figures behind them."""
    area = cell_area(netlist, lefs)
    row_nm = round(t.HEIGHT * 1000) if tapped else KIT_ROW_NM
    sites, rows, used = floorplan(area, utilisation, row_nm, tapped)
    x0, y0 = CORE_ORIGIN_NM
    x1, y1 = x0 + sites * SITE_NM, y0 + rows * row_nm
    core = (x1 - x0) * (y1 - y0)
    um = lambda *values: " ".join(f"{value / 1000:.3f}" for value in values)
    return (f"# cells {area / 1e6:.3f} um2, taps {(used - area) / 1e6:.3f} um2, core {core / 1e6:.3f} "
            f"um2 ({rows} rows of {sites} sites): {100 * used / core:.1f}% for {utilisation}%\n"
            f"export DIE_AREA = {um(0, 0, x1 + x0, y1 + y0)}\n"
            f"export CORE_AREA = {um(x0, y0, x1, y1)}\n")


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
    if args[:1] == ["floorplan"]:
        return _floorplan_main(args[1:])
    commands = {"netlist": netlist_problems, "masters": master_problems}
    if len(args) != 2 or args[0] not in ("netlist", "masters", "ring"):
        print("usage: python3 -m ombra.block.flow netlist FILE.v | masters FILE.def | ring FILE.gds | "
              "floorplan FILE.v PERCENT [--taps] LEF ...", file=sys.stderr)
        return 2
    try:
        if args[0] == "ring":
            outer = draw_ring(args[1])
            print(f"well ring drawn, outer edge {outer}")
            return 0
        problems = commands[args[0]](args[1])
    except (BlockError, source.SourceError) as error:
        print(f"ombra.block.flow: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"ombra.block.flow: {problem}", file=sys.stderr)
    if not problems:
        masters = instances(args[1]) if args[0] == "netlist" else placed_masters(args[1]).values()
        counts = {}
        for master in masters:
            counts[master] = counts.get(master, 0) + 1
        print(f"block {args[0]}: " + ", ".join(f"{n} {m}" for m, n in sorted(counts.items())))
    return 1 if problems else 0


def _floorplan_main(args):
    tapped = "--taps" in args
    args = [arg for arg in args if arg != "--taps"]
    try:
        if len(args) < 3:
            raise BlockError("give the netlist, the utilisation in percent and the LEF files")
        print(floorplan_settings(args[0], args[2:], float(args[1]), tapped), end="")
    except (BlockError, ValueError, taps.TapError) as error:
        print(f"ombra.block.flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
