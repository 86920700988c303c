import concurrent.futures
import dataclasses
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..cell import source
from ..place import network
from .grid import GRID_CORNERS, LOADS, SLEWS, CharError, Corner, corners

CAPACITANCE_POINT = (1, 1)

# each point's largest time step is a fortieth of the shorter of its input ramp and output
# edge, from the step study in doc/characterisation.rst; a run whose step is longer than its
# measured output edge over 39 is run again
STEPS_AN_EDGE = 40
RUNS = 3
CHUNK = 25
MEASUREMENTS = 14
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


def kit_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


# arcs and side states

@dataclass(frozen=True)
class Arc:
    pin: str
    sense: str
    states: tuple


def _value(tree, assignment):
    return not network.evaluate(tree, {k.lower(): bool(v) for k, v in assignment.items()})


def arcs_of(inputs, tree):
    """Each input's arc to the output, with every side state that lets it switch Y."""
    found = []
    for pin in inputs:
        side = [name for name in inputs if name != pin]
        states, senses = [], set()
        for values in itertools.product((0, 1), repeat=len(side)):
            state = dict(zip(side, values))
            low = _value(tree, {**state, pin: 0})
            high = _value(tree, {**state, pin: 1})
            if low != high:
                states.append(tuple(sorted(state.items())))
                senses.add("positive_unate" if high else "negative_unate")
        if not states:
            raise CharError(f"input {pin} never switches the output")
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        found.append(Arc(pin, sense, tuple(states)))
    return found


def input_edge(arc, edge):
    """Input levels before and after the edge that gives the output edge 'rise' or 'fall'."""
    if arc.sense == "non_unate":
        raise CharError(f"{arc.pin}: non-unate arcs are not characterised")
    rising_in = (edge == "rise") == (arc.sense == "positive_unate")
    return (0, 1) if rising_in else (1, 0)


def slowest(candidates):
    """States that are the slowest at one or more of their points, from {state: [delays]}."""
    if not candidates:
        raise CharError("no side state to choose from")
    lengths = {len(delays) for delays in candidates.values()}
    if len(lengths) != 1:
        raise CharError("side states were run at different points")
    chosen = []
    for index in range(lengths.pop()):
        worst = max(candidates, key=lambda state: (candidates[state][index], state))
        if worst not in chosen:
            chosen.append(worst)
    return chosen


def slowest_at(by_state, point):
    """The side state with the greatest delay at one table point, from {state: {point: figures}}."""
    if not by_state:
        raise CharError("no side state to choose from")
    return max(by_state, key=lambda state: (by_state[state][point]["delay"], state))


def largest_capacitance(by_state):
    """The greatest input capacitance over the side states, from {state: capacitance}."""
    if not by_state:
        raise CharError("no side state to take a capacitance from")
    return max(by_state.values())


# benches

@dataclass
class Point:
    pin: str
    edge: str
    state: tuple
    slew: int
    load: int


@dataclass
class Job:
    cell: str
    corner: Corner
    netlist: Path
    ports: list
    inputs: list
    arcs: dict
    points: list = field(default_factory=list)
    leakage: bool = False
    step_scale: float = 1.0
    steps: list = None


def _netlist_ports(path, cell):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if match is None:
        raise CharError(f"{path} holds no subcircuit {cell}")
    return match.group(1).split()


def model_libraries(corner):
    """The kit's model files and sections of one corner, as signoff loads them."""
    process = corner.process
    return [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
            ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
            ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", f"dio_{process}")]


def header(job):
    models = kit_models() / "models"
    lines = [f"* ombra char {job.cell} at {job.corner.name}"]
    lines += [f".lib {models / name} {section}" for name, section in model_libraries(job.corner)]
    levels = " ".join(f"{pin.lower()}_0=0 {pin.lower()}_1=0" for pin in job.inputs)
    lines += [f".temp {job.corner.temp:g}",
              f".param vdd={job.corner.vdd:g} ramp=1e-10 tedge=1e-10 tsettled=1e-9 cload=1e-15 "
              f"{levels}",
              f".include \"{job.netlist}\"",
              f"xdut {' '.join(port.lower() for port in job.ports)} {job.cell}",
              "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vvnw vnw 0 {vdd}", "vvpw vpw 0 0"]
    for pin in job.inputs:
        name = pin.lower()
        lines.append(f"v{name} {name} 0 pwl(0 {{{name}_0}} {{tedge}} {{{name}_0}} "
                     f"{{tedge+ramp}} {{{name}_1}})")
    # the marker's corner is a breakpoint, so that the settled window after the edge always
    # holds time points, however long the step
    lines += ["cload y 0 {cload}", "vsettled settled 0 pwl(0 0 {tsettled} 0)",
              ".option method=trap reltol=1e-4 abstol=1e-13"]
    return lines


def window(corner, slew, load):
    """Edge start and stop time in s; the stop leaves room for the slowest output edge."""
    ramp = slew / 0.6 * 1e-9
    start = 0.05e-9
    stop = start + ramp + (1.5 + 60 * load * 1.2 / corner.vdd) * 1e-9
    return ramp, start, stop


def first_step(job, point):
    """The point's input ramp over STEPS_AN_EDGE, in s."""
    ramp, _, _ = window(job.corner, SLEWS[point.slew], LOADS[point.load])
    return ramp / STEPS_AN_EDGE * job.step_scale


def output_edge(transition):
    """The output edge from rail to rail in s, from its 20% to 80% transition in ns."""
    return transition / 0.6 * 1e-9


def too_long(step, transition, scale=1.0):
    """True when a run's step is longer than its own output edge over one step fewer, scaled."""
    return step > output_edge(transition) * scale / (STEPS_AN_EDGE - 1)


def _levels(job, point):
    arc = job.arcs[point.pin]
    before, after = input_edge(arc, point.edge)
    levels = {}
    for pin in job.inputs:
        if pin == point.pin:
            levels[pin] = (before, after)
        else:
            value = dict(point.state)[pin]
            levels[pin] = (value, value)
    return levels


def transient_lines(job, index, point):
    vdd = job.corner.vdd
    slew, load = SLEWS[point.slew], LOADS[point.load]
    ramp, start, stop = window(job.corner, slew, load)
    step = job.steps[index] if job.steps else first_step(job, point)
    settled = stop * 0.95
    lines = [f"alterparam ramp={ramp:.6e}", f"alterparam tedge={start:.6e}",
             f"alterparam tsettled={settled:.6e}", f"alterparam cload={load * 1e-12:.6e}"]
    for pin, (before, after) in _levels(job, point).items():
        lines.append(f"alterparam {pin.lower()}_0={before * vdd:g}")
        lines.append(f"alterparam {pin.lower()}_1={after * vdd:g}")
    before, after = _levels(job, point)[point.pin]
    sense_in = "rise" if after > before else "fall"
    edge = point.edge
    name = point.pin.lower()
    low, high = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    lines += ["reset", f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
              f"meas tran tin when v({name})={vdd / 2:g} {sense_in}=1",
              f"meas tran tout when v(y)={vdd / 2:g} {edge}=1",
              f"meas tran tfirst when v(y)={low * vdd:g} {edge}=1",
              f"meas tran tlast when v(y)={high * vdd:g} {edge}=1",
              f"meas tran qdd integ i(vvdd) from=0 to={stop:.6e}",
              f"meas tran qnw integ i(vvnw) from=0 to={stop:.6e}",
              f"meas tran qin integ i(v{name}) from=0 to={stop:.6e}",
              f"meas tran ddbefore avg i(vvdd) from=0 to={start * 0.9:.6e}",
              f"meas tran nwbefore avg i(vvnw) from=0 to={start * 0.9:.6e}",
              f"meas tran ddafter avg i(vvdd) from={settled:.6e} to={stop:.6e}",
              f"meas tran nwafter avg i(vvnw) from={settled:.6e} to={stop:.6e}",
              f"meas tran ystart avg v(y) from=0 to={start * 0.9:.6e}",
              f"meas tran yend avg v(y) from={settled:.6e} to={stop:.6e}",
              f"echo \"ombra {index} $&tin $&tout $&tfirst $&tlast $&qdd $&qnw $&qin "
              f"$&ddbefore $&nwbefore $&ddafter $&nwafter $&ystart $&yend {stop:.6e}\""]
    return lines


def leakage_lines(job):
    """Static power in every input state, from every source, so that gate leakage drawn
    through a high input counts as the kit's Liberty counts it."""
    lines = []
    for index, values in enumerate(itertools.product((0, 1), repeat=len(job.inputs))):
        terms = [f"i(vvdd) * {job.corner.vdd:g}", f"i(vvnw) * {job.corner.vdd:g}"]
        for pin, value in zip(job.inputs, values):
            level = value * job.corner.vdd
            lines += [f"alterparam {pin.lower()}_0={level:g}", f"alterparam {pin.lower()}_1={level:g}"]
            if value:
                terms.append(f"i(v{pin.lower()}) * {level:g}")
        lines += ["reset", "op",
                  f"let leak = -({' + '.join(terms)})",
                  f"echo \"ombra {index} $&leak\""]
    return lines


def deck(job):
    lines = header(job) + [".control"]
    if job.leakage:
        lines += leakage_lines(job)
    else:
        for index, point in enumerate(job.points):
            lines += transient_lines(job, index, point)
    return "\n".join(lines + [".endc", ".end", ""])


def spiceinit():
    osdi = kit_models() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {osdi / name}" for name in OSDI]) + "\n"


def parse(text, expected, width, source="ngspice output"):
    """Values of the 'ombra' lines, one per run, each with 'width' numbers."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("ombra "):
            continue
        words = line.split()[1:]
        try:
            index = int(words[0])
            values = [float(word) for word in words[1:]]
        except (ValueError, IndexError):
            raise CharError(f"{source}: unreadable line '{line}'") from None
        if len(values) != width or not all(math.isfinite(v) for v in values):
            raise CharError(f"{source}: run {index} has a missing measurement: '{line}'")
        rows[index] = values
    missing = [i for i in range(expected) if i not in rows]
    if missing:
        raise CharError(f"{source}: no result for run {missing[0]} of {expected}")
    return [rows[i] for i in range(expected)]


def measured(job, values):
    """Delay, transition (ns), internal energy (pJ) and input capacitance (pF) of each run."""
    vdd = job.corner.vdd
    if len(values) != len(job.points):
        raise CharError(f"{job.cell}: {len(values)} results for {len(job.points)} runs")
    results = []
    for point, row in zip(job.points, values):
        if len(row) != MEASUREMENTS or not all(math.isfinite(value) for value in row):
            raise CharError(f"{job.cell} {point.pin} {point.edge}: a measurement is missing "
                            f"or not finite in {row}")
        (t_in, t_out, first, last, q_dd, q_nw, q_in, dd_before, nw_before, dd_after, nw_after,
         y_start, y_end, stop) = row
        if not (0 < t_in < stop and 0 < t_out <= stop and 0 < first <= last <= stop):
            raise CharError(f"{job.cell} {point.pin} {point.edge}: a crossing lies outside "
                            f"the window of {stop * 1e9:.2f} ns")

        # E_rise = VDD*(Q_VDD - C_L*dV_out), E_fall = VDD*Q_VDD, Q_VDD the charge that VDD and VNW
        # deliver less leakage, switched from the settled level before to the one after at t_in
        load = LOADS[point.load] * 1e-12
        delivered = -(q_dd + q_nw)
        leaked = -((dd_before + nw_before) * t_in + (dd_after + nw_after) * (stop - t_in))
        charged = load * (y_end - y_start) if point.edge == "rise" else 0.0
        results.append({"delay": (t_out - t_in) * 1e9, "transition": (last - first) * 1e9,
                        "energy": vdd * (delivered - leaked - charged) * 1e12,
                        "capacitance": abs(q_in) / vdd * 1e12})
    return results


def run(job, folder, ngspice="ngspice"):
    """Run one job's deck in its own folder; returns its parsed rows and core-seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / "bench.sp"
    path.write_text(deck(job))
    if shutil.which(ngspice) is None:
        raise CharError(f"ngspice ('{ngspice}') is not on PATH")
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen([ngspice, "-b", path.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "ngspice.log").read_text()
    if process.returncode != 0:
        raise CharError(f"ngspice failed on {path} (exit {process.returncode}); see its log")
    count = 2 ** len(job.inputs) if job.leakage else len(job.points)
    rows = parse(text, count, 1 if job.leakage else MEASUREMENTS, str(folder / "ngspice.log"))
    return rows, usage.ru_utime + usage.ru_stime


def _significant(value):
    return float(f"{value:.7g}")


def settle(jobs, launch):
    """Rows of each job, every transient run at STEPS_AN_EDGE steps of its input ramp and again
    at as many of its output edge while its step is longer than that edge over one step fewer;
    leakage jobs run once.

    launch runs a list of jobs and returns their rows. The steps used end in each job's steps.
    """
    for job in jobs:
        if not job.leakage:
            job.steps = job.steps or [first_step(job, point) for point in job.points]
    outcome = [list(rows) for rows in launch(jobs)]
    runs = 1
    while True:
        again = []
        for number, (job, rows) in enumerate(zip(jobs, outcome)):
            if job.leakage:
                continue
            for index, figures in enumerate(measured(job, rows)):
                if too_long(job.steps[index], figures["transition"], job.step_scale):
                    step = output_edge(figures["transition"]) * job.step_scale / STEPS_AN_EDGE
                    again.append((number, index, step))
        if not again:
            return outcome
        if runs == RUNS:
            number, index, _ = again[0]
            point = jobs[number].points[index]
            raise CharError(f"{jobs[number].cell} {point.pin} {point.edge} at "
                            f"({point.slew}, {point.load}): the step is still longer than the "
                            f"output edge over {STEPS_AN_EDGE - 1} after {RUNS} runs")

        reruns = []
        for number, group in itertools.groupby(again, key=lambda item: item[0]):
            group = list(group)
            for start in range(0, len(group), CHUNK):
                part = group[start:start + CHUNK]
                job = dataclasses.replace(jobs[number],
                                          points=[jobs[number].points[i] for _, i, _ in part],
                                          steps=[step for _, _, step in part])
                reruns.append((number, [i for _, i, _ in part], job))
        for (number, indexes, job), rows in zip(reruns, launch([job for *_, job in reruns])):
            for index, row, step in zip(indexes, rows, job.steps):
                outcome[number][index] = row
                jobs[number].steps[index] = step
        runs += 1


# one library

@dataclass
class Cell:
    name: str
    kind: str
    inputs: list
    function: str
    tree: object
    area: float
    netlist: Path = None
    ports: list = None
    arcs: list = None


class Characteriser:
    def __init__(self, cells, corner_list, folder, workers=None, ngspice="ngspice"):
        self.cells = cells
        self.corners = corner_list
        self.folder = Path(folder)
        self.workers = workers or len(os.sched_getaffinity(0))
        self.ngspice = ngspice
        self.seconds = {}
        self.transients = {}
        self.points = {}
        self.capacitance = {}
        self.count = 0

    def _run_all(self, jobs):
        results = [None] * len(jobs)
        with concurrent.futures.ThreadPoolExecutor(self.workers) as pool:
            futures = {}
            for index, job in enumerate(jobs):
                self.count += 1
                folder = self.folder / "runs" / f"{self.count:05d}"
                futures[pool.submit(run, job, folder, self.ngspice)] = index
            for future in concurrent.futures.as_completed(futures):
                index = futures[future]
                rows, seconds = future.result()
                job = jobs[index]
                self.seconds[job.cell] = self.seconds.get(job.cell, 0.0) + seconds
                if not job.leakage:
                    self.transients[job.cell] = self.transients.get(job.cell, 0) + len(job.points)
                results[index] = rows
        return results

    def run_transients(self, jobs):
        for job in jobs:
            if not job.leakage:
                self.points[job.cell] = self.points.get(job.cell, 0) + len(job.points)
        return settle(jobs, self._run_all)

    def _job(self, cell, corner, points=(), leakage=False):
        return Job(cell.name, corner, cell.netlist, cell.ports, cell.inputs,
                   {arc.pin: arc for arc in cell.arcs}, list(points), leakage)

    def _chunks(self, cell, corner, points):
        return [self._job(cell, corner, points[i:i + CHUNK]) for i in range(0, len(points), CHUNK)]

    def characterise(self):
        results = {}
        for corner in self.corners:
            gates = [cell for cell in self.cells if cell.kind == "gate"]

            # side states at the grid corners
            trial = []
            for cell in gates:
                for arc in cell.arcs:
                    if len(arc.states) < 2:
                        continue
                    for edge in ("rise", "fall"):
                        points = [Point(arc.pin, edge, state, s, l) for state in arc.states
                                  for s, l in GRID_CORNERS + (CAPACITANCE_POINT,)]
                        trial.append((cell, arc, edge, self._job(cell, corner, points)))
            chosen = {}
            for (cell, arc, edge, job), rows in zip(trial, self.run_transients([t[3] for t in trial])):
                delays = {}
                for point, values in zip(job.points, measured(job, rows)):
                    if (point.slew, point.load) == CAPACITANCE_POINT:
                        self.capacitance.setdefault((corner.name, cell.name, arc.pin, edge), {})[
                            point.state] = values["capacitance"]
                    if (point.slew, point.load) in GRID_CORNERS:
                        delays.setdefault(point.state, []).append(values["delay"])
                chosen[cell.name, arc.pin, edge] = slowest(delays)

            # full tables of the slowest states, and leakage
            planned = []
            for cell in gates:
                for arc in cell.arcs:
                    for edge in ("rise", "fall"):
                        states = chosen.get((cell.name, arc.pin, edge), list(arc.states))
                        points = [Point(arc.pin, edge, state, s, l) for state in states
                                  for s in range(len(SLEWS)) for l in range(len(LOADS))]
                        for job in self._chunks(cell, corner, points):
                            planned.append((cell, job))
                planned.append((cell, self._job(cell, corner, leakage=True)))
            outcome = self.run_transients([job for _, job in planned])

            for cell in self.cells:
                rows = [(job, rows) for (owner, job), rows in zip(planned, outcome)
                        if owner is cell]
                results[corner.name, cell.name] = self._result(cell, corner, rows)
        return results

    def _result(self, cell, corner, rows):
        data = {"cell": cell.name, "corner": corner.name, "process": corner.process,
                "vdd": corner.vdd, "temp": corner.temp, "area": cell.area, "kind": cell.kind,
                "inputs": cell.inputs, "output": "Y" if cell.kind == "gate" else None,
                "function": cell.function, "slews": list(SLEWS), "loads": list(LOADS),
                "generator": "ombra char"}
        if cell.kind != "gate":
            return data
        tables = {}
        leakage = []
        for job, values in rows:
            if job.leakage:
                for index, states in enumerate(itertools.product((0, 1), repeat=len(cell.inputs))):
                    leakage.append({"when": dict(zip(cell.inputs, states)),
                                    "power": _significant(values[index][0] * 1e12)})
                continue
            for point, figures in zip(job.points, measured(job, values)):
                tables.setdefault((point.pin, point.edge), {}).setdefault(
                    point.state, {})[point.slew, point.load] = figures
        arcs, capacitance = [], {}
        for arc in cell.arcs:
            entry = {"pin": arc.pin, "sense": arc.sense}
            for edge in ("rise", "fall"):
                by_state = tables[arc.pin, edge]
                grid = {"states": [dict(state) for state in by_state], "delay": [],
                        "transition": [], "energy": []}
                for s in range(len(SLEWS)):
                    rows_out = {"delay": [], "transition": [], "energy": []}
                    for l in range(len(LOADS)):
                        worst = slowest_at(by_state, (s, l))
                        for key in rows_out:
                            rows_out[key].append(_significant(by_state[worst][s, l][key]))
                    for key in rows_out:
                        grid[key].append(rows_out[key])
                entry[edge] = grid

                # every side state run at the capacitance point, in the trial or in full tables
                figures = dict(self.capacitance.get((corner.name, cell.name, arc.pin, edge), {}))
                figures.update({state: by_state[state][CAPACITANCE_POINT]["capacitance"]
                                for state in by_state})
                input_edge_name = "rise" if input_edge(arc, edge)[1] else "fall"
                capacitance.setdefault(arc.pin, {})[input_edge_name] = _significant(
                    largest_capacitance(figures))
            arcs.append(entry)
        data.update({"arcs": arcs, "capacitance": capacitance, "leakage": leakage})
        return data


# the command

def _area(root, name):
    path = Path(root) / "build" / "lef" / f"{name}.lef"
    if not path.is_file():
        raise CharError(f"{path} is missing; build the cell with 'ombra cell {name}' first")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if size is None:
        raise CharError(f"{path} gives no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 4)


def _function(tree):
    def text(node, top=False):
        if isinstance(node, network.Literal):
            return node.name.upper()
        joiner = "&" if isinstance(node, network.Series) else "|"
        inner = joiner.join(text(child) for child in node.children)
        return inner if top else f"({inner})"
    return f"!({text(tree, True)})"


def load_cells(root, names, area=True):
    """Cells from their sources; the area, read from the built LEF, only where asked for."""
    cells = []
    for name in names:
        src = source.load(name, root)
        size = _area(root, name) if area else None
        if src.kind in ("tap", "fill"):
            cells.append(Cell(name, src.kind, [], "", None, size))
            continue
        tree = src.net.pull_down
        cell = Cell(name, "gate", list(src.net.inputs), _function(tree), tree, size)
        cell.arcs = arcs_of(cell.inputs, tree)
        cells.append(cell)
    return cells


def extract(root, cells, folder, config="signoff/ombra.toml"):
    """Netlists as signoff extracts them, so that the tables fit what signoff simulates."""
    gates = [cell for cell in cells if cell.kind == "gate"]
    if not gates:
        return
    if shutil.which("signoff") is None:
        raise CharError("signoff is not on PATH")
    target = Path(folder) / "extracted"
    done = subprocess.run(["signoff", "extract", config, *[c.name for c in gates], "--to",
                           str(target.resolve()), "--out", str((Path(folder) / "extract").resolve())],
                          cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise CharError(f"signoff extract failed: {done.stdout[-400:]}{done.stderr[-400:]}")
    for cell in gates:
        cell.netlist = (target / f"{cell.name}.spice").resolve()
        if not cell.netlist.is_file():
            raise CharError(f"signoff extract wrote no {cell.netlist}")
        cell.ports = _netlist_ports(cell.netlist, cell.name)
        wanted = {"Y", "VDD", "VSS", "VNW", "VPW", *cell.inputs}
        if set(cell.ports) != wanted:
            raise CharError(f"{cell.netlist}: ports {cell.ports}, expected {sorted(wanted)}")


def characterise(root=".", names=None, workers=None, corner_names=None, ngspice="ngspice"):
    root = Path(root)
    names = names or sorted(path.stem for path in (root / "cells").glob("*.yaml"))
    folder = root / "build" / "char"
    if (folder / "runs").exists():
        shutil.rmtree(folder / "runs")
    cells = load_cells(root, names)
    chosen = corners(root)
    if corner_names:
        unknown = set(corner_names) - {c.name for c in chosen}
        if unknown:
            raise CharError(f"unknown corner {', '.join(sorted(unknown))}")
        chosen = [c for c in chosen if c.name in corner_names]
    extract(root, cells, folder)
    start = time.monotonic()
    worker = Characteriser(cells, chosen, folder, workers, ngspice)
    results = worker.characterise()
    for (corner, cell), data in results.items():
        path = folder / corner / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return results, worker, time.monotonic() - start
