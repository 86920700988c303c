import argparse
import concurrent.futures
import json
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..cell import source
from . import bias, characteriser as char
from .datasheet import KIT_PINS
from .grid import LOADS, SLEWS, TYPICAL, CharError, corners
from .kit_schematic import KitSchematicError, kit_pins, subcircuit

BENCH_CELLS = ("INV_X1", "NAND2_X1", "AOI21_X1", "OAI211_X1")
STEP = 0.25e-12
LIGHT_LOAD = 0.005

# (input transition in ns, load in pF)
ENERGY_POINTS = ((SLEWS[1], LOADS[1]), (SLEWS[0], LOADS[0]))
CAPACITANCE_POINT = (SLEWS[1], LOADS[1])
TIMING_POINTS = ((SLEWS[1], LIGHT_LOAD), (SLEWS[1], LOADS[1]))
POINTS = tuple(dict.fromkeys(ENERGY_POINTS + TIMING_POINTS))

ENERGY_LIMITS = {"compact": 1.15, "split": 1.30, "short": 1.30}
KIT_VIEWS = ("schematic", "layout")
CAPACITANCE_LIMIT = 1.05
EDGES = ("rise", "fall")
DUTS = ("ours", "kit")
MEASUREMENTS = 14
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


class WiringError(RuntimeError):
    pass


@dataclass
class Cell:
    name: str
    inputs: list
    arcs: dict
    arrangement: str
    netlist: Path
    ports: list
    kit: str = ""
    kit_note: str = ""
    kit_netlist: Path = None
    kit_ports: list = None
    kit_pins: dict = None


@dataclass(frozen=True)
class Bench:
    cell: str
    pin: str
    state: tuple
    slew: float
    load: float
    kit: bool


def label(point):
    slew, load = point
    return f"{slew:g} ns, {load * 1e3:g} fF"


# the cell sources

def source_keys(root, name):
    """arrangement, kit and kit_note of a cell source."""
    src = source.load(name, root)
    return src.arrangement, src.kit_cell, src.kit_note


def kit_layouts(root, kits, folder, config="signoff/ombra.toml"):
    """The kit's own layouts of the named cells, extracted by signoff as our cells are."""
    if shutil.which("signoff") is None:
        raise WiringError("signoff is not on PATH")
    target = Path(folder) / "kit_extracted"
    done = subprocess.run(["signoff", "extract", config, *kits, "--to", str(target.resolve()),
                           "--out", str((Path(folder) / "kit_extract").resolve())],
                          cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise WiringError(f"signoff extract of the kit's cells failed: "
                          f"{done.stdout[-400:]}{done.stderr[-400:]}")
    paths = {}
    for kit in kits:
        path = (target / f"{kit}.spice").resolve()
        if not path.is_file():
            raise WiringError(f"signoff extract wrote no {path}")
        paths[kit] = path
    return paths


def prepare(root, names, folder, kit_view="schematic"):
    """Extracted netlists of the cells and, where a source names one, the kit's subcircuit, or
    the kit's layout as signoff extracts it."""
    if kit_view not in KIT_VIEWS:
        raise WiringError(f"unknown kit view '{kit_view}': use {' or '.join(KIT_VIEWS)}")
    root, folder = Path(root), Path(folder)
    cells = char.load_cells(root, names, area=False)
    others = [cell.name for cell in cells if cell.kind != "gate"]
    if others:
        raise WiringError(f"{', '.join(others)}: not a logic cell")

    # the kit's subcircuits first, so that a missing one fails before the extraction
    (folder / "netlists").mkdir(parents=True, exist_ok=True)
    keys = {cell.name: source_keys(root, cell.name) for cell in cells}
    layouts = {}
    if kit_view == "layout":
        layouts = kit_layouts(root, sorted({kit for _, kit, _ in keys.values() if kit}), folder)
    prepared = []
    for cell in cells:
        arrangement, kit, note = keys[cell.name]
        entry = Cell(cell.name, cell.inputs, {arc.pin: arc for arc in cell.arcs}, arrangement,
                     None, None, kit, note)
        if kit:
            path = folder / "netlists" / f"{kit}.spice"
            path.write_text(layouts[kit].read_text() if kit in layouts else subcircuit(kit))
            entry.kit_netlist = path.resolve()
            entry.kit_ports = char._netlist_ports(path, kit)
            entry.kit_pins = kit_pins(cell.inputs, entry.kit_ports, KIT_PINS)
        prepared.append(entry)

    char.extract(root, cells, folder)
    for entry, cell in zip(prepared, cells):
        entry.netlist, entry.ports = cell.netlist, cell.ports
    return prepared


def benches(cells, points=POINTS):
    """Every input pin and sensitising side state of each cell at each point; the kit's schematic
    rides along wherever it has an energy or capacitance figure to give."""
    found = []
    for cell in cells:
        for pin in cell.inputs:
            for state in cell.arcs[pin].states:
                for point in points:
                    kit = bool(cell.kit) and (point in ENERGY_POINTS or point == CAPACITANCE_POINT)
                    found.append(Bench(cell.name, pin, state, *point, kit))
    return found


# extracted capacitance

def spice_number(text):
    match = NUMBER.match(text)
    if match is None:
        raise WiringError(f"unreadable value '{text}'")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def capacitors(path, cell):
    """(name, node, node, farads) of every capacitor in a cell's subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} does not exist")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        elif inside:
            lines.append(line.strip())
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise WiringError(f"{path}: unreadable capacitor '{line}'")
        try:
            value = spice_number(words[3])
        except WiringError as error:
            raise WiringError(f"{path}: {error} in '{line}'") from None
        found.append((words[0], words[1], words[2], value))
    return found


def output_capacitance(path, cell, inputs, output="Y"):
    """Capacitance of the output net to every node but the inputs, and to each input, in F."""
    ground, coupling = 0.0, {pin: 0.0 for pin in inputs}
    names = {pin.lower(): pin for pin in inputs}
    touched = False
    for _, first, second, value in capacitors(path, cell):
        ends = [first.lower(), second.lower()]
        if ends.count(output.lower()) != 1:
            continue
        touched = True
        other = ends[1] if ends[0] == output.lower() else ends[0]
        if other in names:
            coupling[names[other]] += value
        else:
            ground += value
    if not touched:
        raise WiringError(f"{path}: no capacitor on {output} in {cell}")
    return ground, coupling


# the deck

def _dut_lines(dut, cell, bench, ports, pins, subckt):
    """One copy of a cell with its own supply, input ammeter and load."""
    state = dict(bench.state)
    nodes = {"Y": f"{dut}_y", "VDD": f"{dut}_vdd", "VSS": "0", "VNW": f"{dut}_vnw", "VPW": "0",
             pins[bench.pin]: f"{dut}_in"}
    nodes.update({pins[pin]: "high" if value else "0" for pin, value in state.items()})
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise WiringError(f"{subckt}: no node for port {', '.join(missing)}")
    lines = [f"v{dut}_in {dut}_in in 0",
             f"x{dut} {' '.join(nodes[port] for port in ports)} {subckt}",
             f"v{dut}_vdd {dut}_vdd 0 {{vdd}}",
             f"c{dut}_load {dut}_y 0 {{cload}}"]
    if "VNW" in ports:
        lines.insert(3, f"v{dut}_vnw {dut}_vnw 0 {{vdd}}")
    return lines


def _measure_lines(dut, index, edge, vdd, start, settled, stop, well):
    low, high = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    lines = [f"meas tran {dut}_tout when v({dut}_y)={vdd / 2:g} {edge}=1",
             f"meas tran {dut}_tfirst when v({dut}_y)={low * vdd:g} {edge}=1",
             f"meas tran {dut}_tlast when v({dut}_y)={high * vdd:g} {edge}=1",
             f"meas tran {dut}_qdd integ i(v{dut}_vdd) from=0 to={stop:.6e}",
             f"meas tran {dut}_qin integ i(v{dut}_in) from=0 to={stop:.6e}",
             f"meas tran {dut}_ddbefore avg i(v{dut}_vdd) from=0 to={start * 0.9:.6e}",
             f"meas tran {dut}_ddafter avg i(v{dut}_vdd) from={settled:.6e} to={stop:.6e}",
             f"meas tran {dut}_ystart avg v({dut}_y) from=0 to={start * 0.9:.6e}",
             f"meas tran {dut}_yend avg v({dut}_y) from={settled:.6e} to={stop:.6e}"]
    if well:
        lines += [f"meas tran {dut}_qnw integ i(v{dut}_vnw) from=0 to={stop:.6e}",
                  f"meas tran {dut}_nwbefore avg i(v{dut}_vnw) from=0 to={start * 0.9:.6e}",
                  f"meas tran {dut}_nwafter avg i(v{dut}_vnw) from={settled:.6e} to={stop:.6e}"]
        qnw, nwbefore, nwafter = f"$&{dut}_qnw", f"$&{dut}_nwbefore", f"$&{dut}_nwafter"
    else:
        # the kit's cell has no well port; its body current is in its VDD source already
        qnw = nwbefore = nwafter = "0"
    values = (f"$&tin $&{dut}_tout $&{dut}_tfirst $&{dut}_tlast $&{dut}_qdd {qnw} $&{dut}_qin "
              f"$&{dut}_ddbefore {nwbefore} $&{dut}_ddafter {nwafter} $&{dut}_ystart "
              f"$&{dut}_yend {stop:.6e}")
    return lines + [f"echo \"ombra {index} {values}\""]


def window(corner, slew, load):
    """Edge start and stop time in s, with room for the slowest output edge of an X1 cell."""
    ramp = slew / 0.6 * 1e-9
    start = 0.05e-9
    stop = start + ramp + (1.5 + 60 * load * 1.2 / corner.vdd) * 1e-9
    return ramp, start, stop


def deck(cell, corner, bench):
    """Our extracted cell and the kit's schematic on one input source, each with its own
    supply and load, for both output edges."""
    models = char.kit_models() / "models"
    ramp, start, stop = window(corner, bench.slew, bench.load)
    settled = stop * 0.95
    lines = [f"* ombra.char.wiring {cell.name} {bench.pin}, side state {state_text(bench.state)}, "
             f"at {label((bench.slew, bench.load))}"]
    lines += [f".lib {models / name} {section}" for name, section in char.model_libraries(corner)]
    lines += [f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g} ramp={ramp:.6e} tedge={start:.6e} "
              f"tsettled={settled:.6e} cload={bench.load * 1e-12:.6e} in_0=0 in_1=0",
              f".include \"{cell.netlist}\""]
    if bench.kit:
        lines.append(f".include \"{cell.kit_netlist}\"")
    lines += ["vin in 0 pwl(0 {in_0} {tedge} {in_0} {tedge+ramp} {in_1})",
              "vhigh high 0 {vdd}", "vsettled settled 0 pwl(0 0 {tsettled} 0)"]
    lines += _dut_lines("ours", cell, bench, cell.ports, {pin: pin for pin in cell.inputs},
                        cell.name)
    if bench.kit:
        lines += _dut_lines("kit", cell, bench, cell.kit_ports, cell.kit_pins, cell.kit)
    lines += [".option method=trap reltol=1e-4 abstol=1e-13", ".control"]

    duts = DUTS if bench.kit else DUTS[:1]
    for run, edge in enumerate(EDGES):
        before, after = char.input_edge(cell.arcs[bench.pin], edge)
        sense = "rise" if after > before else "fall"
        lines += [f"alterparam in_0={before * corner.vdd:g}",
                  f"alterparam in_1={after * corner.vdd:g}", "reset",
                  f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
                  f"meas tran tin when v(in)={corner.vdd / 2:g} {sense}=1"]
        for number, dut in enumerate(duts):
            lines += _measure_lines(dut, number * len(EDGES) + run, edge, corner.vdd, start,
                                    settled, stop, dut == "ours")
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(text, folder, ngspice="ngspice"):
    """One deck in its own folder on one thread; returns ngspice's output."""
    try:
        output, _ = bias.run_deck(text, folder, ngspice)
    except bias.BiasError as error:
        raise WiringError(str(error)) from None
    return output


# the figures

def figures(row, edge, load, vdd, where):
    """Delay, transition (ns), internal energy (fJ) and input capacitance (fF) of one run, by
    the characteriser's conventions; load in pF."""
    if len(row) != MEASUREMENTS or not all(math.isfinite(value) for value in row):
        raise WiringError(f"{where}: a measurement is missing or not finite in {row}")
    (t_in, t_out, first, last, q_dd, q_nw, q_in, dd_before, nw_before, dd_after, nw_after,
     y_start, y_end, stop) = row
    if not (0 < t_in < stop and 0 < t_out <= stop and 0 < first <= last <= stop):
        raise WiringError(f"{where}: a crossing lies outside the window of {stop * 1e9:.2f} ns")
    delivered = -(q_dd + q_nw)
    leaked = -((dd_before + nw_before) * t_in + (dd_after + nw_after) * (stop - t_in))
    charged = load * 1e-12 * (y_end - y_start) if edge == "rise" else 0.0
    return {"delay": (t_out - t_in) * 1e9, "transition": (last - first) * 1e9,
            "energy": vdd * (delivered - leaked - charged) * 1e15,
            "capacitance": abs(q_in) / vdd * 1e15}


def read(text, bench, vdd, where):
    """{dut: {edge: figures}} from one deck's output."""
    duts = DUTS if bench.kit else DUTS[:1]
    try:
        rows = char.parse(text, len(duts) * len(EDGES), MEASUREMENTS, where)
    except CharError as error:
        raise WiringError(str(error)) from None
    found = {}
    for number, dut in enumerate(duts):
        for run, edge in enumerate(EDGES):
            found.setdefault(dut, {})[edge] = figures(
                rows[number * len(EDGES) + run], edge, bench.load, vdd,
                f"{where}: {dut} {bench.cell} {bench.pin} {edge}")
    return found


def measure(cells, corner, folder, wanted=None, jobs=1, ngspice="ngspice"):
    """{bench: {dut: {edge: figures}}}, one ngspice process a deck, jobs at a time."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    by_name = {cell.name: cell for cell in cells}
    wanted = list(wanted if wanted is not None else benches(cells))
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = {}
        for number, bench in enumerate(wanted, 1):
            run_folder = folder / f"{number:05d}"
            text = deck(by_name[bench.cell], corner, bench)
            futures[pool.submit(simulate, text, run_folder, ngspice)] = (bench, run_folder)
        for future in concurrent.futures.as_completed(futures):
            bench, run_folder = futures[future]
            found[bench] = read(future.result(), bench, corner.vdd,
                                str(run_folder / "ngspice.log"))
    return found


def largest(values):
    """The key of the greatest value, from {key: value}."""
    if not values:
        raise WiringError("nothing to take the largest of")
    return max(values, key=lambda key: (values[key], key))


def verdict(ratio, limit):
    return "meets" if ratio <= limit else "miss"


def energy_limit(arrangement):
    if arrangement not in ENERGY_LIMITS:
        raise WiringError(f"arrangement '{arrangement}' is none of {', '.join(ENERGY_LIMITS)}")
    return ENERGY_LIMITS[arrangement]


def cycle(by_edge):
    return sum(by_edge[edge]["energy"] for edge in EDGES)


def state_text(state):
    return " ".join(f"{pin}={value}" for pin, value in state) or "-"


def summary(cell, found):
    """The study's figures of one cell from its benches' results."""
    mine = {bench: result for bench, result in found.items() if bench.cell == cell.name}
    data = {"cell": cell.name, "arrangement": cell.arrangement, "kit": cell.kit or None,
            "kit_note": cell.kit_note}

    # energy a cycle
    limit = energy_limit(cell.arrangement)
    data["energy"] = {}
    for point in ENERGY_POINTS:
        runs = {(bench.pin, bench.state): result for bench, result in mine.items()
                if (bench.slew, bench.load) == point}
        if not runs:
            raise WiringError(f"{cell.name}: no run at {label(point)}")
        ours = {key: cycle(result["ours"]) for key, result in runs.items()}
        entry = {"pins": {}}
        if cell.kit:
            kit = {key: cycle(result["kit"]) for key, result in runs.items()}
            bad = [key for key, value in kit.items() if value <= 0]
            if bad:
                pin, state = bad[0]
                raise WiringError(f"{cell.kit} {pin} {state_text(state)} at {label(point)}: "
                                  f"energy a cycle {kit[bad[0]]:.4g} fJ gives no ratio")
            ratios = {key: ours[key] / kit[key] for key in runs}
            for pin in cell.inputs:
                key = largest({k: v for k, v in ratios.items() if k[0] == pin})
                entry["pins"][pin] = {"state": state_text(key[1]), "ours": ours[key],
                                      "kit": kit[key], "ratio": ratios[key]}
            key = largest(ratios)
            ratio = ratios[key]
            entry.update({"pin": key[0], "state": state_text(key[1]), "ours": ours[key],
                          "kit": kit[key], "ratio": ratio, "limit": limit,
                          "verdict": verdict(ratio, limit)})
        else:
            for pin in cell.inputs:
                key = largest({k: v for k, v in ours.items() if k[0] == pin})
                entry["pins"][pin] = {"state": state_text(key[1]), "ours": ours[key]}
            key = largest(ours)
            entry.update({"pin": key[0], "state": state_text(key[1]), "ours": ours[key],
                          "limit": limit, "verdict": None})
        data["energy"][label(point)] = entry

    # input capacitance, the larger input edge and the largest side state
    runs = {(bench.pin, bench.state): result for bench, result in mine.items()
            if (bench.slew, bench.load) == CAPACITANCE_POINT}
    data["capacitance"] = {"pins": {}}
    worst = {}
    for pin in cell.inputs:
        pin_runs = {key: result for key, result in runs.items() if key[0] == pin}
        if not pin_runs:
            raise WiringError(f"{cell.name}: no run of {pin} at {label(CAPACITANCE_POINT)}")
        row = {}
        for dut in DUTS if cell.kit else DUTS[:1]:
            row[dut] = max(result[dut][edge]["capacitance"] for result in pin_runs.values()
                           for edge in EDGES)
        if cell.kit:
            row["ratio"] = row["ours"] / row["kit"]
            row["verdict"] = verdict(row["ratio"], CAPACITANCE_LIMIT)
            worst[pin] = row["ratio"]
        data["capacitance"]["pins"][pin] = row
    if cell.kit:
        pin = largest(worst)
        data["capacitance"].update({"pin": pin, "ratio": worst[pin], "limit": CAPACITANCE_LIMIT,
                                    "verdict": verdict(worst[pin], CAPACITANCE_LIMIT)})

    # the slowest arc
    data["timing"] = {}
    for point in TIMING_POINTS:
        entry = {}
        for edge in EDGES:
            delays = {(bench.pin, bench.state): result["ours"][edge]
                      for bench, result in mine.items() if (bench.slew, bench.load) == point}
            if not delays:
                raise WiringError(f"{cell.name}: no run at {label(point)}")
            key = largest({k: v["delay"] for k, v in delays.items()})
            entry[edge] = {"pin": key[0], "state": state_text(key[1]),
                           "delay": delays[key]["delay"], "transition": delays[key]["transition"]}
        data["timing"][label(point)] = entry
    return data


# the table

def _figure(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


def table(results):
    lines = []
    for data in results:
        kit = data["kit"] or f"none ({data['kit_note'] or 'no kit cell named'})"
        coupling = ", ".join(f"{pin}-Y {value:.3f} fF"
                             for pin, value in data["output_coupling_ff"].items())
        view = "kit layout, extracted," if data.get("kit_view") == "layout" else "kit schematic"
        lines += [f"{data['cell']}: arrangement {data['arrangement']}, {view} {kit}",
                  f"  extracted Y to fixed nodes C_Y {data['output_ground_ff']:.3f} fF; {coupling}",
                  "  energy a cycle, fJ     pin  side state      ours      kit   ratio  target"]
        for point, entry in data["energy"].items():
            for pin, row in entry["pins"].items():
                lines.append(f"  {point:<21}  {pin:<3}  {row['state']:<13} {row['ours']:>7.3f}  "
                             f"{_figure(row.get('kit')):>7}  {_figure(row.get('ratio')):>6}")
            if entry["verdict"] is None:
                target = f"no kit figure: {data['kit_note'] or 'no kit cell'}"
            else:
                target = f"{entry['verdict']} {entry['ratio']:.3f} (limit {entry['limit']:.2f})"
            lines.append(f"  {point:<21}  largest at {entry['pin']}, side state {entry['state']}: "
                         f"{target}")
        lines.append("  input capacitance, fF  pin                  ours      kit   ratio  target")
        for pin, row in data["capacitance"]["pins"].items():
            target = (f"{row['verdict']} {row['ratio']:.3f} (limit {CAPACITANCE_LIMIT:.2f})"
                      if "verdict" in row else "no kit figure")
            lines.append(f"  {label(CAPACITANCE_POINT):<21}  {pin:<3}  {'':<13} "
                         f"{row['ours']:>7.3f}  {_figure(row.get('kit')):>7}  "
                         f"{_figure(row.get('ratio')):>6}  {target}")
        lines.append("  slowest arc, ns        edge pin  side state       delay  transition")
        for point, entry in data["timing"].items():
            for edge, row in entry.items():
                lines.append(f"  {point:<21}  {edge:<4} {row['pin']:<3}  {row['state']:<13} "
                             f"{row['delay']:>7.4f}  {row['transition']:>7.4f}")
        lines.append("")
    return "\n".join(lines)


def study(root=".", names=None, jobs=1, ngspice="ngspice", kit_view="schematic"):
    root = Path(root)
    names = list(names or BENCH_CELLS)
    typical = [corner for corner in corners(root) if corner.name == TYPICAL]
    if not typical:
        raise WiringError(f"{root / 'signoff' / 'ombra.limits.toml'} has no corner {TYPICAL}")
    folder = root / "build" / "wiring"
    cells = prepare(root, names, folder, kit_view)
    found = measure(cells, typical[0], folder / "runs", jobs=jobs, ngspice=ngspice)
    results = []
    for cell in cells:
        ground, coupling = output_capacitance(cell.netlist, cell.name, cell.inputs)
        coupling = {pin: value * 1e15 for pin, value in coupling.items()}
        results.append({**summary(cell, found), "kit_view": kit_view,
                        "output_ground_ff": ground * 1e15, "output_coupling_ff": coupling})
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ombra.char.wiring")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    parser.add_argument("--root", default=".")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--json", type=Path)
    parser.add_argument("--kit-view", choices=KIT_VIEWS, default="schematic",
                        help="the kit's schematic netlist, or its layout as signoff extracts it")
    args = parser.parse_args(argv)
    try:
        results = study(args.root, args.cells, args.jobs, kit_view=args.kit_view)
    except (WiringError, CharError, KitSchematicError, source.SourceError) as error:
        print(f"ombra.char.wiring: {error}", file=sys.stderr)
        return 1
    print(table(results), end="")
    if args.json:
        args.json.write_text(json.dumps(results, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
