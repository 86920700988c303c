import re
import shutil
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from ..kit import kit_folder
from ..place import network, placer
from ..place.sizes import Sizes
from . import cellgen, devices, fill, source, tap, views
from . import template as t


class KitError(RuntimeError):
    pass


def kit_lef():
    return kit_folder() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def kit_area(name, path=None):
    """Area of a kit cell from the SIZE line of its LEF macro, in um2."""
    path = Path(path or kit_lef())
    if not path.is_file():
        raise KitError(f"the kit's cell LEF {path} does not exist")
    macro = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$",
                      path.read_text(), re.S | re.M)
    if macro is None:
        raise KitError(f"the kit has no cell {name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.M)
    if size is None:
        raise KitError(f"the kit's LEF gives no SIZE for {name}")
    return float(size.group(1)) * float(size.group(2))


@dataclass
class Result:
    name: str
    sites: int
    width: float
    area: float
    kit_cell: str
    kit_note: str
    free_tracks: list
    kit_area: float = None
    placement: object = None
    arrangement: str = None
    fit: dict = None

    @property
    def kit_ratio(self):
        return self.area / self.kit_area if self.kit_area else None

    def report(self):
        lines = [f"cell        {self.name}",
                 f"width       {self.sites} sites, {self.width:.2f} um",
                 f"area        {self.area:.2f} um2"]
        if self.kit_ratio is not None:
            lines.append(f"kit ratio   {self.kit_ratio:.2f} of {self.kit_cell} "
                         f"({self.kit_area:.2f} um2)")
        else:
            lines.append(f"kit ratio   none: {self.kit_note or 'the kit has no such cell'}")
        if self.placement is not None:
            placed = self.placement
            lines.append(f"placement   {placed.mode}, m = {placed.m}, row width "
                         f"{placed.width / 1000:.3f} um")
            lines.append(f"P row       {placed.diffusion('p')}")
            lines.append(f"N row       {placed.diffusion('n')}")
        if self.arrangement is not None:
            lines.append(f"arrangement {self.arrangement}")
        if self.fit is not None:
            verdict = "fits" if self.fit["needed"] <= self.fit["tracks"] else "does not fit"
            lines.append(f"compact     {verdict}: m {self.fit['m']} + contact rows "
                         f"{self.fit['contact rows']} = {self.fit['needed']} of "
                         f"{self.fit['tracks']} channel tracks")
        tracks = " ".join(str(k) for k in self.free_tracks) or "none"
        lines.append(f"free Metal1 tracks  {len(self.free_tracks)} (k = {tracks})")
        return "\n".join(lines)


def free_tracks(layout, cell):
    """Tracks k on which a minimum Metal1 wire fits across the whole cell, M1.b from every shape."""
    dbu = layout.dbu
    metal1 = db.Region(cell.begin_shapes_rec(layout.layer(*t.METAL1))).merged()
    outline = cell.bbox_per_layer(layout.layer(*t.BOUNDARY))
    width = 0 if outline.empty() else outline.width()
    if width <= 0:
        raise ValueError(f"{cell.name} has no outline on {t.BOUNDARY[0]}/{t.BOUNDARY[1]}")
    half = int(round(t.METAL1_WIDTH / 2 / dbu))
    space = int(round(t.METAL1_SPACE / dbu))
    free = []
    for k in t.TRACKS:
        y = int(round(t.track_y(k) / dbu))
        wire = db.Region(db.Box(0, y - half, width, y + half))
        near = metal1.interacting(wire.sized(space - 1))
        if near.is_empty():
            free.append(k)
    return free


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def place_cell(src, mode=None):
    """Placement of a gate source: its own mode or WH, its pinned order if it has one."""
    netlist = network.netlist_of(src.function)
    order = [gate.lower() for gate in src.order] if src.order else None
    return placer.place(netlist, Sizes.measured(), mode or src.mode or "WH", order=order)


def build_cell(name, root=".", magic="magic", mode=None, arrangement=None):
    """Build one cell; a refused cell leaves no file and no run folder behind."""
    root = Path(root)
    folders = [root / "build", root / "build" / "cells", root / "build" / "cells" / name]
    new = [f for f in folders if not f.exists()]
    try:
        return _build_cell(name, root, magic, mode, arrangement)
    except Exception:
        for folder in reversed(new):
            shutil.rmtree(folder, ignore_errors=True)
        raise


def _build_cell(name, root, magic, mode, arrangement):
    src = source.load(name, root)
    if arrangement is not None and src.kind == "gate":
        src = replace(src, arrangement=arrangement)
    area = kit_area(src.kit_cell) if src.kit_cell else None
    folder = root / "build" / "cells" / name
    gds = root / "build" / "gds" / f"{name}.gds"
    placement = None
    fit = None
    if src.kind in ("tap", "fill"):
        drawer = tap if src.kind == "tap" else fill
        shapes = drawer.draw(src)
        width = drawer.width(src)
        outputs, inputs = [], []
    else:
        wanted = [("lv_nmos", src.widths["n"]), ("lv_pmos", src.widths["p"])]
        placement = place_cell(src, mode)
        fit = cellgen.compact_fit(src, placement)
        if src.arrangement == "compact":
            cellgen.check_compact(src, placement)
        if not devices.available(magic):
            raise devices.ToolError(f"Magic ('{magic}') is not on PATH")
        made = devices.generate(wanted, folder, magic=magic)
        plan = cellgen.plan(src, made, placement)
        shapes = cellgen.draw(plan)
        width = plan.width / 1000
        inputs, outputs = src.net.inputs, [src.net.output]

    layout = cellgen.layout_of(shapes, name)
    cell = layout.cell(name)
    yaml_path = f"cells/{name}.yaml"
    macro_class = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}.get(src.kind, "CORE")
    empty = src.kind in ("tap", "fill")
    built = root / "build"
    texts = {
        built / "lef" / f"{name}.lef": views.lef(layout, cell, name, inputs, outputs, yaml_path,
                                                 macro_class),
        built / "lef" / f"{t.SITE}.lef": views.site_lef(),
        built / "cdl" / f"{name}.cdl": views.empty_cdl(src) if empty else views.cdl(src),
        built / "verilog" / f"{name}.v": views.empty_verilog(src) if empty else views.verilog(src),
    }
    tracks = free_tracks(layout, cell)

    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    for path, text in texts.items():
        _write(path, text)
    sites = int(round(width / t.SITE_WIDTH))
    arrangement = src.arrangement if src.kind == "gate" else None
    return Result(name, sites, width, width * t.HEIGHT, src.kit_cell, src.kit_note, tracks, area,
                  placement, arrangement, fit)
