import argparse
import re
import shutil
import sys
import time
from pathlib import Path

from liberty.parser import parse_liberty

from ..cell import build, source
from ..kit import KitRootError, kit_folder
from . import bias, characteriser, kit_schematic
from .grid import LOADS, SLEWS, TYPICAL, VERILOG_POINT, CharError, corners, library_name

KIT_PINS = {"B": "B1"}
FANOUT = 4

# datasheet grid indices
SLEW = 1
LIGHT_LOAD = 0
EDGES = ("rise", "fall")


class DatasheetError(RuntimeError):
    pass


def kit_library(corner):
    return kit_folder() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"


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


def _name(group):
    return str(group.args[0]).strip('"')


def _index(group, name):
    return [float(v) for v in str(group[name][0]).strip('"').split(",")]


def _at(table, slew, load):
    slews, loads = _index(table, "index_1"), _index(table, "index_2")
    if slew not in slews or load not in loads:
        raise DatasheetError(f"{slew} ns, {load} pF is not a point of the table")
    rows = table.get_array("values")
    return float(rows[slews.index(slew)][loads.index(load)])


def _table(cell, group, kind, pin, name):
    tables = group.get_groups(name)
    if not tables:
        raise DatasheetError(f"{_name(cell)}: {kind} from {pin} has no {name}")
    return tables[0]


def _related(cell, kind, pin):
    return [group for output in cell.get_groups("pin") for group in output.get_groups(kind)
            if str(group["related_pin"]).strip('"') == pin]


def arc_figures(cell, pin, slew, load):
    """Slowest delay and its transition over the timing groups of one pin, in ns."""
    found = {}
    for timing in _related(cell, "timing", pin):
        for edge, delay, slope in (("rise", "cell_rise", "rise_transition"),
                                   ("fall", "cell_fall", "fall_transition")):
            value = (_at(_table(cell, timing, "timing", pin, delay), slew, load),
                     _at(_table(cell, timing, "timing", pin, slope), slew, load))
            if edge not in found or value[0] > found[edge][0]:
                found[edge] = value
    if set(found) != set(EDGES):
        raise DatasheetError(f"no rise and fall arc from {pin}")
    return found


def energy_figures(cell, pin, slew, load):
    """Rise and fall internal energy of one pin, in pJ, from the internal_power group with the
    greatest sum where the library gives one for each side state."""
    found = None
    for group in _related(cell, "internal_power", pin):
        value = tuple(_at(_table(cell, group, "internal_power", pin, f"{edge}_power"), slew, load)
                      for edge in EDGES)
        if found is None or sum(value) > sum(found):
            found = value
    if found is None:
        raise DatasheetError(f"{_name(cell)} has no internal_power from {pin}")
    return found


def _pin(cell, pin):
    for group in cell.get_groups("pin"):
        if _name(group) == pin:
            return group
    raise DatasheetError(f"{_name(cell)} has no pin {pin}")


def _number(group, attribute, where):
    value = group[attribute]
    if value is None:
        raise DatasheetError(f"{where} gives no {attribute}")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {attribute} '{value}' is not a number") from None


def pin_capacitance(cell, pin):
    """Rise and fall capacitance of an input pin, in pF."""
    group = _pin(cell, pin)
    return tuple(_number(group, f"{edge}_capacitance", f"pin {pin} of {_name(cell)}")
                 for edge in EDGES)


def largest_input(cell):
    """The input pin of greatest capacitance, and that capacitance in pF."""
    found = [(_number(group, "capacitance", f"pin {_name(group)} of {_name(cell)}"), _name(group))
             for group in cell.get_groups("pin")
             if str(group["direction"]).strip('"') == "input"]
    if not found:
        raise DatasheetError(f"{_name(cell)} has no input pin")
    capacitance, pin = max(found)
    return pin, capacitance


def fanout_load(capacitance):
    """Index of the grid load nearest FANOUT inputs of the given capacitance; a tie goes to the
    heavier load."""
    load = FANOUT * capacitance
    return min(range(len(LOADS)), key=lambda index: (round(abs(LOADS[index] - load), 9), -index))


def kit_pin(pin, names):
    """The kit's name of one of our pins: its own where the kit has it, else through KIT_PINS."""
    if pin in names:
        return pin
    if KIT_PINS.get(pin) in names:
        return KIT_PINS[pin]
    raise DatasheetError(f"the kit's cell has no pin {pin}")


def _leakage(cell):
    return _number(cell, "cell_leakage_power", _name(cell))


def _pins(cell):
    return {_name(pin) for pin in cell.get_groups("pin")}


def _fixed(value, scale, digits):
    return f"{value * scale:.{digits}f}"


def _beside(ours, kit, scale, digits):
    text = _fixed(ours, scale, digits)
    return text if kit is None else f"{text} (kit {_fixed(kit, scale, digits)})"


def _table_lines(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def _percent(low, high, more, less):
    """A range of ratios as a phrase in per cent, either side of one."""
    if low >= 1:
        return f"{(low - 1) * 100:.1f} to {(high - 1) * 100:.1f}% {more}"
    if high <= 1:
        return f"{(1 - high) * 100:.1f} to {(1 - low) * 100:.1f}% {less}"
    return f"from {(1 - low) * 100:.1f}% {less} to {(high - 1) * 100:.1f}% {more}"


# reading

class Libraries:
    def __init__(self, root):
        self.root = Path(root)
        self.texts = {}

    def _text(self, path):
        if path not in self.texts:
            if not path.is_file():
                raise DatasheetError(f"{path} is missing; run 'ombra char' and 'make views'")
            self.texts[path] = path.read_text()
        return self.texts[path]

    def ours(self, corner, name):
        path = self.root / "lib" / f"{library_name(corner)}.lib"
        return _cell_group(self._text(path), name, path)

    def kit(self, corner, name):
        path = kit_library(corner)
        if not path.is_file():
            raise DatasheetError(f"the kit's Liberty {path} does not exist")
        return _cell_group(self._text(path), name, path)


def _fanouts(libraries, gates):
    found = {}
    for name in gates:
        pin, capacitance = largest_input(libraries.ours(TYPICAL, name))
        found[name] = (pin, capacitance, fanout_load(capacitance))
    return found


def _points(load):
    return ((SLEW, load), (SLEW, LIGHT_LOAD))


def _ratios(libraries, gates, fanouts, schematic):
    """Kit Liberty over kit schematic: delays at both points, and mean leakage."""
    delay, leakage = {}, {}
    for (corner, name), figures in schematic.items():
        kit = libraries.kit(corner, gates[name].kit_cell)
        for pin in gates[name].net.inputs:
            for point in _points(fanouts[name][2]):
                slew, load = SLEWS[point[0]], LOADS[point[1]]
                liberty = arc_figures(kit, kit_pin(pin, _pins(kit)), slew, load)
                for edge in EDGES:
                    ratio = liberty[edge][0] / figures["timing"][pin, edge, point]["delay"]
                    delay.setdefault((corner, point[1] == LIGHT_LOAD), []).append(ratio)
        mean = sum(figures["leakage"]) / len(figures["leakage"])
        leakage.setdefault(corner, []).append(_leakage(kit) / mean)
    return delay, leakage


# writing

ARRANGEMENTS = {"compact": "compact, the network once in the lower half at the kit's _1 widths",
                "split": "split, two legs of half width in the two halves",
                "short": "split with short joins"}


def _gate_section(libraries, name, src, fanout, corner_names, biased):
    kit_name = src.kit_cell
    area = characteriser._area(libraries.root, name)
    ratio = (f"{area / build.kit_area(kit_name):.2f} of {kit_name}" if kit_name
             else "none (the kit has no such cell)")
    lines = [f"Function Y = {characteriser._function(src.net.pull_down)}. Inputs "
             f"{', '.join(src.net.inputs)}; output Y; supplies VDD and VSS; body bias VNW and VPW. "
             f"Area {area:.2f} um², ratio to the kit's cell {ratio}. Arrangement "
             f"{ARRANGEMENTS[src.arrangement]} (doc/template.rst).", ""]
    timing, capacitance, energy, leakage = [], [], [], []
    for corner in corner_names:
        ours = libraries.ours(corner, name)
        kit = libraries.kit(corner, kit_name) if kit_name else None
        names = _pins(kit) if kit is not None else set()
        for point in _points(fanout[2]):
            slew, load = SLEWS[point[0]], LOADS[point[1]]
            for pin in src.net.inputs:
                mine = arc_figures(ours, pin, slew, load)
                theirs = arc_figures(kit, kit_pin(pin, names), slew, load) if kit else None
                row = [corner, f"{load * 1000:g}", f"{pin} to Y"]
                for column in (0, 1):
                    row += [_beside(mine[edge][column], theirs[edge][column] if theirs else None,
                                    1000, 1) for edge in EDGES]
                timing.append(row)
                mine = energy_figures(ours, pin, slew, load)
                theirs = energy_figures(kit, kit_pin(pin, names), slew, load) if kit else None
                row = [corner, f"{load * 1000:g}", f"{pin} to Y"]
                for index in (0, 1):
                    row.append(_beside(mine[index], theirs[index] if theirs else None, 1000, 2))
                row.append(_beside(sum(mine), sum(theirs) if theirs else None, 1000, 2))
                energy.append(row)
        for pin in src.net.inputs:
            mine = pin_capacitance(ours, pin)
            theirs = pin_capacitance(kit, kit_pin(pin, names)) if kit else (None, None)
            capacitance.append([corner, pin] + [_beside(m, t, 1000, 2)
                                                for m, t in zip(mine, theirs)])
        leakage.append([corner, _beside(_leakage(ours), _leakage(kit) if kit else None, 1, 1)])
    lines += _table_lines(f"Delay and transition, ps, at an input transition of "
                          f"{SLEWS[SLEW]} ns",
                          ["corner", "load, fF", "arc", "Y rise delay", "Y fall delay",
                           "Y rise transition", "Y fall transition"], timing)
    lines += _table_lines("Input capacitance, fF", ["corner", "pin", "rise", "fall"], capacitance)
    lines += _table_lines(f"Internal energy, fJ, at an input transition of {SLEWS[SLEW]} ns",
                          ["corner", "load, fF", "arc", "Y rise", "Y fall", "sum"], energy)
    lines += _table_lines("Leakage, pW, the mean over the input states", ["corner", "leakage"],
                          leakage)
    lines += _bias_lines(biased, {corner.name: corner.vdd for corner in corners(libraries.root)})
    return lines


def _bias_lines(biased, supplies):
    rows = []
    for measured in biased:
        vdd = supplies[measured.corner]
        zero = {edge: bias.worst_delay(measured.delays[measured.cell, edge], "zero")
                for edge in EDGES}
        zero_leakage = bias.mean_leakage(measured.leakage["zero"])
        for point in bias.POINTS:
            row = [measured.corner, point.name, f"{point.vpw:g}", f"{point.vnw(vdd):g}"]
            for edge in EDGES:
                value = bias.worst_delay(measured.delays[measured.cell, edge], point.name)
                change = (value - zero[edge]) / zero[edge] * 100
                row.append(f"{value * 1e12:.1f}" + (f" ({change:+.1f}%)" if point.name != "zero"
                                                    else ""))
            value = bias.mean_leakage(measured.leakage[point.name])
            row.append(f"{value:.1f}" + (f" (× {value / zero_leakage:.2f})"
                                         if point.name != "zero" else ""))
            rows.append(row)
    return _table_lines(f"Body bias: slowest arc at {SLEWS[bias.SLEW]} ns and "
                        f"{LOADS[bias.LOAD] * 1000:g} fF, ps, and mean leakage, pW",
                        ["corner", "point", "VPW, V", "VNW, V", "Y rise delay", "Y fall delay",
                         "leakage"], rows)


def cell_section(libraries, name, src, fanouts, corner_names, biased):
    lines = [name, "-" * len(name), ""]
    area = characteriser._area(libraries.root, name)
    if src.kind == "tap":
        return lines + [f"Well tap, {area:.2f} um². Ports VDD, VSS, VNW and VPW; the tap ties the "
                        "NWell to VNW and the isolated p-well to VPW. It has no signal pin and no "
                        "timing.", ""]
    if src.kind == "fill":
        return lines + [f"Fill, {src.sites} site{'s' if src.sites > 1 else ''}, {area:.2f} um². "
                        "It carries the rails, NWell and nBuLay and nothing else, so that a gap "
                        "between cells keeps the wells and the buried layer whole.", ""]
    return lines + _gate_section(libraries, name, src, fanouts[name], corner_names,
                                 [measured for measured in biased if measured.cell == name])


def _introduction(fanouts, delay, leakage):
    loads = {LOADS[load] for _, _, load in fanouts.values()}
    fanout_text = (f"it is {loads.pop() * 1000:g} fF for every cell" if len(loads) == 1
                   else "the table gives it for each cell")
    verilog = ", the point at which the Verilog views take their specify delays" if all(
        (SLEW, load) == VERILOG_POINT for _, _, load in fanouts.values()) else ""
    delays = [ratio for ratios in delay.values() for ratio in ratios]
    leaks = [ratio for ratios in leakage.values() for ratio in ratios]
    lines = [".. generated by python3 -m ombra.char.datasheet from lib/*.lib, build/lef, the kit's "
             "Liberty and LEF and a run of the kit's schematic netlists; do not edit", "",
             "Datasheet", "=========", "",
             "Every cell is 7.56 um high on the ombra_dh site and body-biased: VNW is the NWell "
             "under the PMOS and VPW the isolated p-well under the NMOS. The figures were read "
             "from lib/ombra_tile_*.lib, which ``ombra char`` wrote at the commit that carries "
             "this page, and, in brackets beside ours, from the kit's sg13g2_stdcell Liberty of "
             "the same corner. Areas are read from the cells' LEF and the kit's LEF.", "",
             f"Each cell is given at two points of the kit's grid, both at an input transition "
             f"of {SLEWS[SLEW]} ns. The first is the grid load nearest a fan-out of {FANOUT}, "
             f"{FANOUT} × C with C the cell's largest input capacitance in the typical Liberty; "
             f"{fanout_text}{verilog}. The second is the grid's lightest load, "
             f"{LOADS[LIGHT_LOAD] * 1000:g} fF, where the cell drives little more than its own "
             "output capacitance; it is taken at the same input transition so that the two points "
             "differ in load alone. A delay is that of the slowest side-input state; where the kit "
             "gives an arc or an internal_power group for each side state, the slowest arc and the "
             "group of greatest energy are shown.", ""]
    lines += _table_lines(f"Fan-out of {FANOUT}, from the typical Liberty",
                          ["cell", "largest input", "C, fF", f"{FANOUT} × C, fF",
                           "nearest grid load, fF"],
                          [[name, pin, _fixed(capacitance, 1000, 2),
                            _fixed(FANOUT * capacitance, 1000, 2), f"{LOADS[load] * 1000:g}"]
                           for name, (pin, capacitance, load) in fanouts.items()])
    if delays:
        lines += ["The kit's figures are its Liberty, which under the same models reads "
                  f"{_percent(min(delays), max(delays), 'slower', 'faster')} in delay at both "
                  "points and both corners, and "
                  f"{_percent(min(leaks), max(leaks), 'leakier', 'less leaky')} in mean leakage, "
                  "than its own schematic netlists run on ombra char's bench "
                  "(ombra/char/kit_schematic.py); the ranges were computed by ``python3 -m "
                  "ombra.char.datasheet`` at the commit that carries this page.", ""]
    lines += ["Every cell's VNW and VPW are the designer's to set, through BIASTAP. The Liberty "
              "files are characterised at zero bias; each cell's section gives its slowest arc and "
              "its mean leakage at the three points below as well, and doc/bias.rst holds the "
              "whole study.", ""]
    lines += _table_lines("Bias points", ["point", "VPW", "VNW"], bias.point_rows())
    lines += [f"The largest forward bias is {bias.SHIFT:g} V. {bias.RAMP_LIMIT} Beyond about "
              "0.5 V the vertical NPN "
              "formed by an N+ source, the p-well and nBuLay conducts, and the kit has no model "
              "for its collector current: its isolbox model of the p-well to nBuLay junction is "
              "made for reverse bias, and the extracted netlists hold no element between VPW and "
              f"VNW. Reverse bias may go to {bias.GATE_LIMIT:g} V − VDD, which keeps VNW within "
              "the thin-oxide gate limit and the isolated NMOS drains clear of their breakdown.",
              "",
              "Deeper reverse bias does not always leak less. In the study of doc/bias.rst the "
              "cells' mean leakage falls all the way to that limit at typ_1p20V_25C, but at "
              "slow_1p08V_125C it is least at a shallow reverse bias of its own for each cell and "
              "rises past it, as the current drawn through VNW grows. The gate current of high "
              "inputs is beyond any bias. Forward bias at the slow corner raises the VDD current "
              "far more than the net power, since VNW then carries current out of the cells. "
              "doc/bias.rst gives, for each corner and cell, the bias of least leakage, the VDD, "
              "VNW and VPW currents and the currents that a bias generator must source and sink; "
              "the NWell-to-substrate and p-well-to-nBuLay junctions are not in those figures.",
              ""]
    lines += ["Internal energy is booked differently. Ours is, for each edge, what the supplies "
              "deliver during it less leakage, and for the rising output edge also less the "
              "charge put on the load: E_rise = VDD·(Q_VDD − C_L·ΔV_out) and E_fall = "
              "VDD·Q_VDD. The kit splits its internal energy about evenly between the edges, "
              "so only the sum compares.", ""]
    return lines


def text(root=".", workers=None, log=sys.stdout):
    root = Path(root)
    corner_list = corners(root)
    corner_names = [corner.name for corner in corner_list]
    if TYPICAL not in corner_names:
        raise DatasheetError(f"no corner {TYPICAL} to take the input capacitance from")
    sources = {name: source.load(name, root) for name in source.names(root)}
    gates = {name: src for name, src in sources.items() if src.kind == "gate"}
    libraries = Libraries(root)
    fanouts = _fanouts(libraries, gates)

    # logic cells at bias points
    start = time.monotonic()
    folder = root / "build" / "datasheet" / "bias"
    if folder.exists():
        shutil.rmtree(folder)
    cells = bias.prepared(root, list(gates), folder)
    biased, seconds = bias.measure(cells, corner_list, folder / "runs", bias.POINTS, workers)
    print(f"bias points: {seconds:.1f} core-s, {time.monotonic() - start:.1f} s wall", file=log)

    sections = []
    for name, src in sources.items():
        sections += cell_section(libraries, name, src, fanouts, corner_names, biased)

    # kit schematic on char's bench
    compared = {name: src for name, src in gates.items() if src.kit_cell}
    requests = [kit_schematic.Request(name, src.kit_cell, list(src.net.inputs), src.net.pull_down,
                                      _points(fanouts[name][2])) for name, src in compared.items()]
    start = time.monotonic()
    folder = root / "build" / "datasheet"
    schematic, usage = kit_schematic.characterise(requests, corner_list, folder, KIT_PINS, workers)
    delay, leakage = _ratios(libraries, compared, fanouts, schematic)
    print(f"kit schematic: {usage['runs']} ngspice runs, {usage['seconds']:.1f} core-s, "
          f"{time.monotonic() - start:.1f} s wall", file=log)
    for (corner, light), ratios in sorted(delay.items()):
        point = f"{LOADS[LIGHT_LOAD] * 1000:g} fF" if light else "fan-out"
        print(f"kit Liberty / schematic delay, {corner} at {point}: {min(ratios):.3f} to "
              f"{max(ratios):.3f} ({len(ratios)} arc edges)", file=log)
    for corner, ratios in sorted(leakage.items()):
        print(f"kit Liberty / schematic mean leakage, {corner}: {min(ratios):.3f} to "
              f"{max(ratios):.3f} ({len(ratios)} cells)", file=log)

    lines = _introduction(fanouts, delay, leakage) + sections
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ombra.char.datasheet")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        written = text(args.root, args.jobs)
    except (DatasheetError, CharError, build.KitError, KitRootError, source.SourceError,
            kit_schematic.KitSchematicError, bias.BiasError) as error:
        print(f"ombra.char.datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.root, args.out).write_text(written)
    return 0


if __name__ == "__main__":
    sys.exit(main())
