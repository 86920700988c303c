import argparse
import concurrent.futures
import json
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
COPIES = ("ours", "kit")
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


def copies_of(bench):
    """Our copy, and the kit's where the bench runs it."""
    return COPIES if bench.kit else COPIES[:1]


def label(point):
    slew, load = point
    return f"{slew:g} ns, {load * 1e3:g} fF"


# the cell sources

def source_keys(root, name):
    """arrangement, kit and kit_note of a cell source."""
    cell_source = source.load(name, root)
    return cell_source.arrangement, cell_source.kit_cell, cell_source.kit_note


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

def _copy_lines(copy, bench, ports, pins, name):
    """One copy of a cell with its own supplies, input ammeter and load."""
    state = dict(bench.state)
    nodes = {"Y": f"{copy}_y", "VDD": f"{copy}_vdd", "VSS": "0", "VNW": f"{copy}_vnw", "VPW": "0",
             pins[bench.pin]: f"{copy}_in"}
    nodes.update({pins[pin]: "high" if value else "0" for pin, value in state.items()})
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise WiringError(f"{name}: no node for port {', '.join(missing)}")

    # the kit's cell takes its body from VDD; its VNW source drives a node that nothing else
    # touches and reads zero, so that one booking serves both copies
    return [f"v{copy}_in {copy}_in in 0",
            f"x{copy} {' '.join(nodes[port] for port in ports)} {name}",
            f"v{copy}_vdd {copy}_vdd 0 {{vdd}}",
            f"v{copy}_vnw {copy}_vnw 0 {{vdd}}",
            f"c{copy}_load {copy}_y 0 {{cload}}"]


def first_window(corner, bench):
    """The stop time in s of a bench's first run: the characteriser's probe window, long
    enough for the slowest output edge of an X1 cell."""
    return char.probe(char.ramp_time(bench.slew), bench.load, corner.vdd).stop


def deck(cell, corner, bench, stop):
    """Our extracted cell and the kit's cell on one input source, each with its own supplies
    and load, for both output edges, at STEP up to stop in s; each copy's charges are booked
    as ombra char books them."""
    models = char.kit_models() / "models"
    ramp = char.ramp_time(bench.slew)
    setting = char.Setting(STEP, stop)
    lines = [f"* ombra.char.wiring {cell.name} {bench.pin}, side state {state_text(bench.state)}, "
             f"at {label((bench.slew, bench.load))}"]
    lines += [f".lib {models / name} {section}" for name, section in char.model_libraries(corner)]
    lines += [f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g} ramp={ramp:.6e} tedge={char.LEAD:g} "
              f"cload={bench.load * 1e-12:.6e} in_0=0 in_1=0",
              f".include \"{cell.netlist}\""]
    if bench.kit:
        lines.append(f".include \"{cell.kit_netlist}\"")
    lines += ["vin in 0 pwl(0 {in_0} {tedge} {in_0} {tedge+ramp} {in_1})", "vhigh high 0 {vdd}"]
    lines += _copy_lines("ours", bench, cell.ports, {pin: pin for pin in cell.inputs}, cell.name)
    if bench.kit:
        lines += _copy_lines("kit", bench, cell.kit_ports, cell.kit_pins, cell.kit)
    lines += [".option method=trap reltol=1e-4 abstol=1e-13", ".control"]

    for run, edge in enumerate(EDGES):
        before, after = char.input_edge(cell.arcs[bench.pin], edge)
        sense = "rise" if after > before else "fall"
        lines += [f"alterparam in_0={before * corner.vdd:g}",
                  f"alterparam in_1={after * corner.vdd:g}", "reset",
                  f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}"]
        for number, copy in enumerate(copies_of(bench)):
            nodes = char.Nodes("in", f"v{copy}_in", f"{copy}_y", f"v{copy}_vdd", f"v{copy}_vnw")
            lines += char.booking_lines(number * len(EDGES) + run, corner.vdd, sense, edge, ramp,
                                        setting, nodes)
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(text, folder, ngspice="ngspice"):
    """One deck in its own folder on one thread; returns ngspice's output."""
    try:
        output, _ = bias.run_deck(text, folder, ngspice)
    except bias.BiasError as error:
        raise WiringError(str(error)) from None
    return output


# the figures

def grid_point(bench):
    """(slew, load) indices of a bench's point on the characteriser's grid, or None."""
    if bench.slew in SLEWS and bench.load in LOADS:
        return SLEWS.index(bench.slew), LOADS.index(bench.load)
    return None


def copy_job(cell, corner, bench, supply):
    """One copy's runs of a bench as a characteriser job, for its measured(); the kit's copy
    goes by our pin names, which its DC supply currents follow in order."""
    slew, load = grid_point(bench)
    points = [char.Point(bench.pin, edge, bench.state, slew, load) for edge in EDGES]
    return char.Job(cell.name, corner, cell.netlist, cell.ports, cell.inputs, cell.arcs, points,
                    supply=supply)


def figures(job, rows):
    """{edge: figures} of one copy from its rows: delay and transition in ns, and where the
    point is on the characteriser's grid, the internal energy in fJ and the input capacitance
    in fF as its measured() books them, from the ramp's start to the booked end less the DC
    supply current of each input state."""
    if job is not None:
        found = {}
        for edge, values in zip(EDGES, char.measured(job, rows)):
            if values["complete"]:
                values = {**values, "energy": values["energy"] * 1e3,
                          "capacitance": values["capacitance"] * 1e3}
            found[edge] = values
        return found

    # light load, timing alone
    found = {}
    for edge, row in zip(EDGES, rows):
        t_in, t_out, first, last, *_, stop = row
        complete = 0 < t_in < stop and 0 < t_out <= stop and 0 < first <= last <= stop
        found[edge] = {"complete": complete, "delay": (t_out - t_in) * 1e9,
                       "transition": (last - first) * 1e9, "crossing": t_out,
                       "energy": None, "capacitance": None}
    return found


def read(text, bench, jobs, stop, where):
    """{copy: {edge: figures}} from one deck's output, and the stop time to run it again with
    where a copy's booked end lies past the window or a crossing outside it, else None; jobs
    gives each copy's characteriser job, or None off the grid."""
    present = copies_of(bench)
    try:
        rows = char.parse(text, len(present) * len(EDGES), char.MEASUREMENTS, where)
    except CharError as error:
        raise WiringError(str(error)) from None
    setting = char.Setting(STEP, stop)
    ramp = char.ramp_time(bench.slew)
    found, again = {}, None
    for number, copy in enumerate(present):
        mine = rows[number * len(EDGES):(number + 1) * len(EDGES)]
        try:
            found[copy] = figures(jobs[copy], mine)
        except CharError as error:
            raise WiringError(f"{where}: {copy} {bench.cell} {bench.pin}: {error}") from None
        for values in found[copy].values():
            better = char.judge(setting, ramp, values, fixed=True)
            if better is not None:
                again = max(again or 0.0, better.stop)
    return found, again


def supplies(cells, corner, wanted, folder, jobs=1, ngspice="ngspice"):
    """Each copy's DC supply current in every input state, from the characteriser's leakage
    runs: {(cell, copy): {state: A}}, the states in the order of our inputs."""
    by_name = {cell.name: cell for cell in cells}
    holders = {}
    for bench in wanted:
        cell = by_name[bench.cell]
        holders.setdefault((cell.name, "ours"), char.Job(
            cell.name, corner, cell.netlist, cell.ports, cell.inputs, cell.arcs))
        if bench.kit:
            holders.setdefault((cell.name, "kit"), char.Job(
                cell.kit, corner, cell.kit_netlist, cell.kit_ports,
                [cell.kit_pins[pin] for pin in cell.inputs], {}))

    def launch(given):
        with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
            return list(pool.map(lambda pair: char.run(pair[1], folder / f"{pair[0]:02d}",
                                                       ngspice)[0], enumerate(given)))

    try:
        char.supplies(list(holders.values()), launch)
    except CharError as error:
        raise WiringError(str(error)) from None
    return {key: job.supply for key, job in holders.items()}


def measure(cells, corner, folder, wanted=None, jobs=1, ngspice="ngspice"):
    """{bench: {copy: {edge: figures}}}, one ngspice process a deck, jobs at a time; a deck whose
    booked end falls past its window runs again with the window that the characteriser's
    judge() gives, at most its RUNS times."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    by_name = {cell.name: cell for cell in cells}
    wanted = list(wanted if wanted is not None else benches(cells))
    currents = supplies(cells, corner, wanted, folder / "leakage", jobs, ngspice)

    # booking jobs at grid points
    booking = {}
    for bench in wanted:
        cell = by_name[bench.cell]
        on_grid = grid_point(bench) is not None
        booking[bench] = {copy: copy_job(cell, corner, bench, currents[cell.name, copy])
                         if on_grid else None for copy in copies_of(bench)}

    stops = {bench: first_window(corner, bench) for bench in wanted}
    found, pending, count = {}, wanted, 0
    for _ in range(char.RUNS):
        again = []
        with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
            futures = {}
            for bench in pending:
                count += 1
                run_folder = folder / f"{count:05d}"
                text = deck(by_name[bench.cell], corner, bench, stops[bench])
                futures[pool.submit(simulate, text, run_folder, ngspice)] = (bench, run_folder)
            for future in concurrent.futures.as_completed(futures):
                bench, run_folder = futures[future]
                found[bench], stop = read(future.result(), bench, booking[bench], stops[bench],
                                          str(run_folder / "ngspice.log"))
                if stop is not None:
                    stops[bench] = stop
                    again.append(bench)
        pending = again
        if not pending:
            break
    if pending:
        bench = pending[0]
        raise WiringError(f"{bench.cell} {bench.pin} {state_text(bench.state)} at "
                          f"{label((bench.slew, bench.load))}: the window still ends before the "
                          f"booked end or a crossing after {char.RUNS} runs")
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


def pin_capacitance(cell, pin, runs):
    """{copy: {input edge: fF}} of one input, each the largest over its side states as ombra char
    takes it, from {(pin, state): {copy: {output edge: figures}}} at the capacitance point."""
    found = {}
    for (owner, state), result in runs.items():
        if owner != pin:
            continue
        for copy, by_edge in result.items():
            if by_edge is None:
                continue
            for edge, values in by_edge.items():
                input_edge = "rise" if char.input_edge(cell.arcs[pin], edge)[1] else "fall"
                found.setdefault(copy, {}).setdefault(input_edge, {})[state] = values["capacitance"]
    if not found:
        raise WiringError(f"{cell.name}: no run of {pin} at {label(CAPACITANCE_POINT)}")
    return {copy: {edge: char.largest_capacitance(by_state[edge]) for edge in EDGES}
            for copy, by_state in found.items()}


def slowest_arcs(runs):
    """{output edge: pin, side state, delay and transition} of the slowest arc of our cell on
    each edge, from {(pin, state): {copy: {output edge: figures}}} at one point."""
    if not runs:
        raise WiringError("no run to take the slowest arc from")
    found = {}
    for edge in EDGES:
        delays = {key: result["ours"][edge] for key, result in runs.items()}
        key = largest({key: values["delay"] for key, values in delays.items()})
        found[edge] = {"pin": key[0], "state": state_text(key[1]), "delay": delays[key]["delay"],
                       "transition": delays[key]["transition"]}
    return found


def summary(cell, found):
    """The study's figures of one cell from its benches' results."""
    mine = {bench: result for bench, result in found.items() if bench.cell == cell.name}
    data = {"cell": cell.name, "arrangement": cell.arrangement, "kit": cell.kit or None,
            "kit_note": cell.kit_note}

    def runs_at(point):
        runs = {(bench.pin, bench.state): result for bench, result in mine.items()
                if (bench.slew, bench.load) == point}
        if not runs:
            raise WiringError(f"{cell.name}: no run at {label(point)}")
        return runs

    # energy a cycle
    limit = energy_limit(cell.arrangement)
    data["energy"] = {}
    for point in ENERGY_POINTS:
        runs = runs_at(point)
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
                key = largest({key: value for key, value in ratios.items() if key[0] == pin})
                entry["pins"][pin] = {"state": state_text(key[1]), "ours": ours[key],
                                      "kit": kit[key], "ratio": ratios[key]}
            key = largest(ratios)
            ratio = ratios[key]
            entry.update({"pin": key[0], "state": state_text(key[1]), "ours": ours[key],
                          "kit": kit[key], "ratio": ratio, "limit": limit,
                          "verdict": verdict(ratio, limit)})
        else:
            for pin in cell.inputs:
                key = largest({key: value for key, value in ours.items() if key[0] == pin})
                entry["pins"][pin] = {"state": state_text(key[1]), "ours": ours[key]}
            key = largest(ours)
            entry.update({"pin": key[0], "state": state_text(key[1]), "ours": ours[key],
                          "limit": limit, "verdict": None})
        data["energy"][label(point)] = entry

    # input capacitance, larger input edge
    runs = runs_at(CAPACITANCE_POINT)
    data["capacitance"] = {"pins": {}}
    worst = {}
    for pin in cell.inputs:
        by_edge = pin_capacitance(cell, pin, runs)
        row = {copy: max(values.values()) for copy, values in by_edge.items()}
        row["input_edges"] = by_edge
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
    data["timing"] = {label(point): slowest_arcs(runs_at(point)) for point in TIMING_POINTS}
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
    arguments = parser.parse_args(argv)
    try:
        results = study(arguments.root, arguments.cells, arguments.jobs,
                        kit_view=arguments.kit_view)
    except (WiringError, CharError, KitSchematicError, source.SourceError) as error:
        print(f"ombra.char.wiring: {error}", file=sys.stderr)
        return 1
    print(table(results), end="")
    if arguments.json:
        arguments.json.write_text(json.dumps(results, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
