import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from ..cell import devices, layers
from ..cell import template as t

NBULAY_ENCLOSURE = 1.24   # nmosi.b
NWELL_SPACE = 0.39        # nmosi.c
RING_WIDTH = 0.62         # nmosi.d
WELL_TEXTS = (t.SUBSTRATE_TEXT, t.NWELL_PIN)


class WellError(RuntimeError):
    pass


def _read(gds, top):
    path = Path(gds)
    if not path.is_file():
        raise WellError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WellError(f"{path}: not a readable GDS ({error})") from None
    cells = [layout.cell(top)] if top else list(layout.top_cells())
    if len(cells) != 1 or cells[0] is None:
        raise WellError(f"{path}: name the top cell; found {[c.name for c in layout.top_cells()]}")
    return layout, cells[0]


def _where(region, dbu, count=3):
    boxes = [p.bbox() for p in region.each()][:count]
    return ", ".join(f"({b.center().x * dbu:.2f}, {b.center().y * dbu:.2f})" for b in boxes)


def geometry(layout, cell):
    """Problems of the isolated p-well found on the drawn layers, in words."""
    dbu = layout.dbu

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    activ, poly, psd = region(t.ACTIV), region(t.GATPOLY), region(t.PSD)
    nwell, nbulay = region(t.NWELL), region(t.NBULAY)
    problems = []

    # N+ Activ of the transistors
    n_activ = (activ - psd).interacting(poly)
    if n_activ.is_empty():
        problems.append("no NMOS Activ found")
    outside = n_activ - nbulay
    if not outside.is_empty():
        problems.append(f"N+ Activ of a transistor outside nBuLay at {_where(outside, dbu)}")
    in_nwell = n_activ & nwell
    if not in_nwell.is_empty():
        problems.append(f"N+ Activ of a transistor in NWell at {_where(in_nwell, dbu)}")

    # closed ring around every isolated p-well Activ
    ring = (nwell & nbulay).merged()
    isolated = (activ & nbulay) - nwell
    holes = _holes(ring)
    open_activ = isolated - isolated.inside(holes)
    if not open_activ.is_empty():
        problems.append("isolated p-well Activ with no closed NWell-over-nBuLay ring around it at "
                        f"{_where(open_activ, dbu)}")

    # a ring that also encloses bare substrate lets the p-well reach it past the nBuLay edge
    bare = holes.interacting(isolated) - nbulay
    if not bare.is_empty():
        problems.append("the ring around isolated p-well Activ also encloses substrate without "
                        f"nBuLay at {_where(bare, dbu)}")

    # nmosi.b, nmosi.c, nmosi.d
    scale = round(1 / dbu)
    enclosure = nbulay.enclosing_check(isolated, round(NBULAY_ENCLOSURE * scale))
    if enclosure.count():
        problems.append(f"nmosi.b: nBuLay encloses isolated p-well Activ by less than "
                        f"{NBULAY_ENCLOSURE} um at {_where(enclosure.edges(), dbu)}")
    space = isolated.separation_check(nwell, round(NWELL_SPACE * scale))
    if space.count():
        problems.append(f"nmosi.c: NWell lies closer than {NWELL_SPACE} um to isolated p-well "
                        f"Activ at {_where(space.edges(), dbu)}")
    rings = ring.interacting(holes) if not holes.is_empty() else db.Region()
    width = rings.width_check(round(RING_WIDTH * scale))
    if width.count():
        problems.append(f"nmosi.d: the NWell-over-nBuLay ring is narrower than {RING_WIDTH} um at "
                        f"{_where(width.edges(), dbu)}")
    return problems


def _holes(region):
    found = db.Region()
    for polygon in region.each():
        for index in range(polygon.holes()):
            found.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return found.merged()


def _erase_texts(shapes):
    for shape in list(shapes.each()):
        if shape.is_text():
            shapes.erase(shape)


def _one_label_per_name(layout, cell):
    """Keep the top cell's labels on metal only, one to a name, so that a net takes its name
    from the drawn path to its pin and never from a label on a piece elsewhere."""
    seen = set()
    metals = {t.METAL1_TEXT, t.METAL2_TEXT, t.METAL3_TEXT}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = (info.layer, info.datatype)
        on_metal = layer in metals or (info.datatype == layers.TEXT and layer not in WELL_TEXTS)
        for shape in list(cell.shapes(index).each()):
            if not shape.is_text():
                continue
            name = shape.text.string
            if on_metal and name not in seen:
                seen.add(name)
            else:
                cell.shapes(index).erase(shape)
    return seen


def extracted_bodies(layout, cell, magic="magic"):
    """Body node of every NMOS in Magic's flat extraction, in which only the top cell's
    labels on metal name nets, one label to a name."""
    if not devices.available(magic):
        raise WellError(f"Magic ('{magic}') is not on PATH")
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell("WELLS")
    top.copy_tree(cell)
    for index in flat.layer_indexes():
        for child in flat.each_cell():
            if child.cell_index() != top.cell_index():
                _erase_texts(child.shapes(index))
    labels = _one_label_per_name(flat, top)
    top.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        flat.write(str(folder / "wells.gds"))
        (folder / "extract.tcl").write_text(
            "gds read wells.gds\nload WELLS\nselect top cell\nextract all\n"
            "ext2spice lvs\next2spice -o wells.spice\nquit -noprompt\n")
        done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(devices.magic_rc()),
                               "extract.tcl"], cwd=folder, capture_output=True, text=True)
        netlist = folder / "wells.spice"
        if done.returncode != 0 or not netlist.is_file():
            raise WellError(f"Magic did not extract the layout: {done.stdout[-300:]}")
        text = netlist.read_text()
    bodies = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "XM" and words[5] == "sg13_lv_nmos":
            bodies.append(words[4])
    return bodies, labels


def check(gds, top=None, magic="magic"):
    """Every problem of the isolated p-well of a GDS; an empty list means it holds."""
    layout, cell = _read(gds, top)
    problems = geometry(layout, cell)
    bodies, labels = extracted_bodies(layout, cell, magic)
    if not bodies:
        problems.append("Magic extracted no NMOS")
    if "VPW" not in labels:
        problems.append("the top cell has no VPW label on metal, so no body can reach the VPW pin")
    elsewhere = sorted({body for body in bodies if body != "VPW"})
    if elsewhere:
        count = sum(1 for body in bodies if body != "VPW")
        more = " and more" if len(elsewhere) > 4 else ""
        problems.append(f"{count} NMOS bodies have no drawn path to the top-level VPW pin: on "
                        f"{', '.join(elsewhere[:4])}{more}")
    return problems, len(bodies)
