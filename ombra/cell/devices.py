import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kit import kit_folder
from . import template as t


class ToolError(RuntimeError):
    pass


MAGIC_SCRIPT = """\
foreach {{name kind width}} {{{devices}}} {{
    load $name -silent
    box 0 0 0 0
    set defaults [sg13g2::sg13_${{kind}}_defaults]
    set options [dict create w $width l {length} nf 1 m 1 \\
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0]
    sg13g2::sg13_${{kind}}_draw [dict merge $defaults $options]
    gds write $name.gds
}}
quit -noprompt
"""


def magic_rc():
    return kit_folder() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def device_name(kind, width):
    return f"{kind}_w{width:.3f}".replace(".", "p")


@dataclass
class Device:
    """One generated transistor, gate centred on x = 0 and Activ on y = 0."""
    kind: str
    width: float
    activ: db.DBox
    poly: db.DBox
    contacts: list
    metal1: list
    shapes: dict

    @property
    def contact_pitch(self):
        return round(self.contacts[1][0].center().x - self.contacts[0][0].center().x, 3)

    @property
    def contact_to_gate(self):
        return round(-self.contacts[0][0].center().x, 3)

    @property
    def contact_to_edge(self):
        return round(self.contacts[0][0].center().x - self.activ.left, 3)

    @property
    def length(self):
        return round(self.poly.width(), 3)


def available(magic="magic"):
    return shutil.which(magic) is not None


def generate(devices, folder, length=0.13, magic="magic"):
    """Run Magic once in folder for [(kind, width)]; return {(kind, width): Device}."""
    if not available(magic):
        raise ToolError(f"Magic ('{magic}') is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wanted = sorted(set(devices))
    entries = " ".join(f"{device_name(k, w)} {k} {w:.3f}" for k, w in wanted)
    script = folder / "devices.tcl"
    script.write_text(MAGIC_SCRIPT.format(devices=entries, length=f"{length:.3f}"))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magic_rc()), script.name]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=120)
    (folder / "magic.log").write_text(run.stdout + run.stderr)
    result = {}
    for kind, width in wanted:
        gds = folder / f"{device_name(kind, width)}.gds"
        if run.returncode != 0 or not gds.exists():
            raise ToolError(f"Magic did not write {gds.name}; see {folder / 'magic.log'}")
        result[(kind, width)] = read(gds, kind, width)
    return result


def read(path, kind, width):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        boxes = [s.dbox for s in cell.shapes(index).each() if s.is_box() or s.is_polygon()]
        if boxes:
            shapes[(info.layer, info.datatype)] = boxes
    missing = [name for name, layer in (("Activ", t.ACTIV), ("GatPoly", t.GATPOLY),
                                        ("Cont", t.CONT), ("Metal1", t.METAL1))
               if layer not in shapes]
    if missing:
        raise ToolError(f"{path.name} has no {', '.join(missing)}")
    activ = shapes[t.ACTIV][0]
    poly = shapes[t.GATPOLY][0]
    sides = []
    for layer in (t.CONT, t.METAL1):
        left = [b for b in shapes[layer] if b.center().x < 0]
        right = [b for b in shapes[layer] if b.center().x > 0]
        if not left or not right:
            raise ToolError(f"{path.name}: expected contacts on both sides of the gate")
        sides.append((left, right))
    return Device(kind, width, activ, poly, sides[0], sides[1], shapes)
