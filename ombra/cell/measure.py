import tempfile
from pathlib import Path

import klayout.db as db

from ..place.network import Transistor
from ..place.sizes import MEASURED
from . import devices
from . import template as t
from .cellgen import Shapes, _device_shapes, write_gds
from .rows import Dimensions, arrange

CHAINS = {
    "L_T(1)": [("a", "x", "y")],
    "L_T(2)": [("a", "x", "m"), ("b", "m", "y")],
    "L_T(3)": [("a", "x", "m"), ("b", "m", "k"), ("c", "k", "y")],
    "L_DS": [("a", "x", "y"), ("b", "z", "w")],
}


def contact_centres(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    region = db.Region(cell.begin_shapes_rec(layout.layer(*t.CONT)))
    return sorted(round(b.center().x * layout.dbu, 3) for b in (p.bbox() for p in region.each()))


def chains(folder, magic="magic"):
    """Draw each test chain with the generator's row code and measure it on the written GDS."""
    folder = Path(folder)
    made = devices.generate([("lv_nmos", 0.37)], folder, magic=magic)
    device = made[("lv_nmos", 0.37)]
    dims = Dimensions.of(device)
    result = {}
    for label, chain in CHAINS.items():
        transistors = [Transistor("n", g, a, b) for g, a, b in chain]
        contacted = {"x", "y", "z", "w"}
        row = arrange("n", transistors, [g for g, _, _ in chain], contacted, dims)
        shapes = Shapes()
        _device_shapes(shapes, device, row, {"n": 0.37})
        name = "chain_" + label.replace("(", "").replace(")", "").replace("_", "").lower()
        path = folder / f"{name}.gds"
        write_gds(shapes, name, path)
        centres = contact_centres(path, name)
        if label == "L_DS":
            result[label] = round(centres[2] - centres[1], 3)
        else:
            result[label] = round(centres[-1] - centres[0], 3)
        result[label + " contacts"] = len(centres)
    return result


def template_figures(gds, name):
    """Edges of the template read from a drawn cell, in um."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    def boxes(layer):
        return sorted((p.bbox() for p in region(layer).each()), key=lambda b: (b.bottom, b.left))

    dbu = layout.dbu
    outline = region(t.BOUNDARY).bbox()
    figures = {"width": outline.width() * dbu, "height": outline.height() * dbu}
    rails = [b for b in boxes(t.METAL1_PIN)]
    figures["rails"] = [(b.bottom * dbu, b.top * dbu) for b in rails]
    activ = boxes(t.ACTIV)
    lower = [b for b in activ if b.top * dbu <= t.HALF]
    figures["nmos_activ"] = (min(b.bottom for b in lower) * dbu,
                             min(b.top for b in lower if b.bottom * dbu < 1) * dbu)
    figures["pmos_activ"] = (min(b.bottom for b in lower if b.bottom * dbu > 1) * dbu,
                             max(b.top for b in lower) * dbu)
    nwell = region(t.NWELL).bbox()
    figures["nwell"] = (nwell.left * dbu, nwell.bottom * dbu, nwell.right * dbu, nwell.top * dbu)
    psd = region(t.PSD).bbox()
    figures["psd"] = (psd.left * dbu, psd.bottom * dbu, psd.right * dbu, psd.top * dbu)
    nbulay = region(t.NBULAY).bbox()
    figures["nbulay"] = (nbulay.left * dbu, nbulay.bottom * dbu, nbulay.right * dbu,
                         nbulay.top * dbu)
    return {k: (tuple(round(x, 3) for x in v) if isinstance(v, tuple) else v)
            for k, v in figures.items()}


def report(root=".", magic="magic"):
    with tempfile.TemporaryDirectory() as folder:
        dims = chains(folder, magic=magic)
    lines = ["dimension  measured  rule arithmetic"]
    rule = {"L_T(1)": 0.51, "L_T(2)": 0.82, "L_T(3)": 1.13, "L_DS": 0.51}
    for label in ("L_T(1)", "L_T(2)", "L_T(3)", "L_DS"):
        lines.append(f"{label:<10} {dims[label]:.3f}     {rule[label]:.3f}")
    return dims, "\n".join(lines)


def write(figures, path=MEASURED):
    lines = ["# written by 'ombra measure --write' from chains of generated sg13_lv_nmos devices"]
    for label in ("L_T(1)", "L_T(2)", "L_T(3)", "L_DS"):
        lines.append(f"{label}: {figures[label]:.3f}".rstrip("0"))

    # the template's track pitch and Metal1 reach, so that the placer reads no template
    lines.append(f"pitch: {t.PITCH:.3f}".rstrip("0"))
    lines.append(f"reach: {t.METAL1_WIDTH + t.METAL1_SPACE:.3f}".rstrip("0"))
    Path(path).write_text("\n".join(lines) + "\n")
