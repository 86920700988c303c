import argparse
import os
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from ..cell import build, source
from . import characteriser
from .grid import LOADS, SLEWS, VERILOG_POINT, CharError, corners, library_name

KIT_PINS = {"B": "B1"}


class DatasheetError(RuntimeError):
    pass


def kit_library(corner):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return (root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
            / f"sg13g2_stdcell_{corner}.lib")


def cell_text(text, name, path):
    """The text of one cell group of a Liberty file, braces matched."""
    match = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text, re.M)
    if match is None:
        raise DatasheetError(f"{path} has no cell {name}")
    depth, index = 0, match.end() - 1
    while True:
        if index >= len(text):
            raise DatasheetError(f"{path}: cell {name} is not closed")
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            break
        index += 1
    return text[match.start():index + 1]


def _cell_group(text, name, path):
    """One cell group of a Liberty text, parsed on its own to keep large libraries quick."""
    body = cell_text(text, name, path)
    return parse_liberty(f"library (part) {{\n{body}\n}}\n").get_groups("cell")[0]


def _index(group, name):
    return [float(v) for v in str(group[name][0]).strip('"').split(",")]


def _at(table, slew, load):
    slews, loads = _index(table, "index_1"), _index(table, "index_2")
    if slew not in slews or load not in loads:
        raise DatasheetError(f"{slew} ns, {load} pF is not a point of the table")
    rows = table.get_array("values")
    return float(rows[slews.index(slew)][loads.index(load)])


def arc_figures(cell, pin, slew, load):
    """Slowest delay and its transition over the timing groups of one pin, in ns."""
    found = {}
    for output in cell.get_groups("pin"):
        for timing in output.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') != pin:
                continue
            for edge, delay, slope in (("rise", "cell_rise", "rise_transition"),
                                       ("fall", "cell_fall", "fall_transition")):
                value = (_at(timing.get_groups(delay)[0], slew, load),
                         _at(timing.get_groups(slope)[0], slew, load))
                if edge not in found or value[0] > found[edge][0]:
                    found[edge] = value
    if set(found) != {"rise", "fall"}:
        raise DatasheetError(f"no rise and fall arc from {pin}")
    return found


def _leakage(cell):
    return float(cell["cell_leakage_power"])


def _ps(value):
    return f"{value * 1000:.1f}"


def cell_section(root, name, corners, slew, load):
    src = source.load(name, root)
    lines = [name, "-" * len(name), ""]
    area = characteriser._area(root, name)
    if src.kind == "tap":
        lines += [f"Well tap, {area:.2f} um². Ports VDD, VSS, VNW and VPW; the tap ties the NWell "
                  "to VNW and the isolated p-well to VPW. It has no signal pin and no timing.", ""]
        return lines
    if src.kind == "fill":
        lines += [f"Fill, {src.sites} site{'s' if src.sites > 1 else ''}, {area:.2f} um². It "
                  "carries the rails, NWell and nBuLay and nothing else, so that a gap between "
                  "cells keeps the wells and the buried layer whole.", ""]
        return lines
    kit = src.kit_cell
    ratio = f"{area / build.kit_area(kit):.2f} of {kit}" if kit else "none (the kit has no such cell)"
    inputs = ", ".join(src.net.inputs)
    lines += [f"Function Y = {characteriser._function(src.net.pull_down)}. Inputs {inputs}; output Y; "
              f"supplies VDD and VSS; body bias VNW and VPW. Area {area:.2f} um², ratio to the "
              f"kit's cell {ratio}.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - arc", "     - Y rise delay, ps", "     - Y fall delay, ps",
              "     - Y rise transition, ps", "     - Y fall transition, ps"]
    leakage = []
    for corner in corners:
        ours_text = (Path(root) / "lib" / f"{library_name(corner)}.lib")
        if not ours_text.is_file():
            raise DatasheetError(f"{ours_text} is missing; run 'ombra char' and 'make views'")
        ours = _cell_group(ours_text.read_text(), name, ours_text)
        theirs = None
        if kit:
            kit_path = kit_library(corner)
            if not kit_path.is_file():
                raise DatasheetError(f"the kit's Liberty {kit_path} does not exist")
            theirs = _cell_group(kit_path.read_text(), kit, kit_path)
        for pin in src.net.inputs:
            figures = arc_figures(ours, pin, slew, load)
            kit_figures = arc_figures(theirs, KIT_PINS.get(pin, pin) if theirs is not None and
                                      pin not in _pins(theirs) else pin, slew, load) if theirs else None
            cells = []
            for column in (0, 1):
                for edge in ("rise", "fall"):
                    value = _ps(figures[edge][column])
                    if kit_figures:
                        value += f" (kit {_ps(kit_figures[edge][column])})"
                    cells.append(value)
            lines += [f"   * - {corner}", f"     - {pin} to Y"] + [f"     - {c}" for c in cells]
        kit_leak = f", kit {_leakage(theirs):.1f} pW" if theirs is not None else ""
        leakage.append(f"{corner} {_leakage(ours):.1f} pW{kit_leak}")
    lines += ["", "Leakage, the mean over the input states: " + "; ".join(leakage) + ".", ""]
    return lines


def _pins(cell):
    return {str(pin.args[0]).strip('"') for pin in cell.get_groups("pin")}


def text(root="."):
    slew = SLEWS[VERILOG_POINT[0]]
    load = LOADS[VERILOG_POINT[1]]
    names_of_corners = [corner.name for corner in corners(root)]
    names = sorted(path.stem for path in (Path(root) / "cells").glob("*.yaml"))
    lines = [".. generated by python3 -m ombra.char.datasheet from lib/*.lib, build/lef and the "
             "kit's Liberty; do not edit", "",
             "Datasheet", "=========", "",
             "Every cell is 7.56 um high on the ombra_dh site and body-biased: VNW is the NWell "
             "under the PMOS and VPW the isolated p-well under the NMOS. The figures below were "
             "read from lib/ombra_tile_*.lib, which ``ombra char`` wrote at the commit that "
             "carries this page, and from the kit's sg13g2_stdcell Liberty of the same corner. "
             "Both are taken at one point of the kit's own tables, an input transition of "
             f"{slew} ns and a load of {load * 1000:g} fF, the point at which the Verilog views "
             "take their specify delays. A delay is that of the slowest side-input state; "
             "where the kit gives an arc for each side state, its slowest is shown. Areas are "
             "read from the cells' LEF and the kit's LEF.", ""]
    for name in names:
        lines += cell_section(root, name, names_of_corners, slew, load)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ombra.char.datasheet")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    try:
        written = text(args.root)
    except (DatasheetError, CharError, build.KitError, source.SourceError) as error:
        print(f"ombra.char.datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.root, args.out).write_text(written)
    return 0


if __name__ == "__main__":
    sys.exit(main())
