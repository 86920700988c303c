import concurrent.futures
import dataclasses
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..cell import source
from ..kit import kit_folder
from ..place import network
from .grid import GRID_CORNERS, LOADS, SLEWS, CharError, Corner, corners

CAPACITANCE_POINT = (1, 1)

# step rule, doc/characterisation.rst
RAMP_PIECES = 40
STEPS_AN_EDGE = 50
EDGES_AFTER = 5
MARGIN = 0.5
RUNS = 3
LEAD = 0.05e-9
PROBE_STEPS = 200
AFTER_RAMP = 12
CLOSE = 3
CHUNK = 40
CHUNK_LEAST = 6
MEASUREMENTS = 12
LEAKAGE_MEASUREMENTS = 2
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


def kit_models():
    return kit_folder() / "libs.tech" / "ngspice"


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


@dataclass(frozen=True)
class Setting:
    step: float
    stop: float


@dataclass(frozen=True)
class Nodes:
    input: str
    input_source: str
    output: str
    vdd: str
    vnw: str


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
    settings: list = None
    supply: dict = None
    fixed_step: float = None
    window_scale: float = 1.0
    runs: list = None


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


def _breakpoints(name):
    """A ramp from {name_0} to {name_1} as RAMP_PIECES straight pieces, so that ngspice takes a
    time point at every fortieth of the ramp whatever the largest step, and after the ramp's end
    breakpoints at doubling spaces from that fortieth on."""
    pairs = [f"0 {{{name}_0}}", f"{{tedge}} {{{name}_0}}"]
    for k in range(1, RAMP_PIECES + 1):
        pairs.append(f"{{tedge+ramp*{k}/{RAMP_PIECES}}} "
                     f"{{{name}_0+({name}_1-{name}_0)*{k}/{RAMP_PIECES}}}")

    # without these the step leaps from the ramp's to the largest within a few points, and the
    # stack nodes' settling after a fast ramp goes unresolved (0.1 fJ of OAI211_X1's energy)
    for k in range(1, AFTER_RAMP + 1):
        pairs.append(f"{{tedge+ramp+ramp*{2 ** k - 1}/{RAMP_PIECES}}} {{{name}_1}}")
    return " ".join(pairs)


def header(job):
    models = kit_models() / "models"
    lines = [f"* ombra char {job.cell} at {job.corner.name}"]
    lines += [f".lib {models / name} {section}" for name, section in model_libraries(job.corner)]
    levels = " ".join(f"{pin.lower()}_0=0 {pin.lower()}_1=0" for pin in job.inputs)
    lines += [f".temp {job.corner.temp:g}",
              f".param vdd={job.corner.vdd:g} ramp=1e-10 tedge={LEAD:g} cload=1e-15 {levels}",
              f".include \"{job.netlist}\"",
              f"xdut {' '.join(port.lower() for port in job.ports)} {job.cell}",
              "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vvnw vnw 0 {vdd}", "vvpw vpw 0 0"]
    for pin in job.inputs:
        name = pin.lower()
        lines.append(f"v{name} {name} 0 pwl({_breakpoints(name)})")
    lines += ["cload y 0 {cload}", ".option method=trap reltol=1e-4 abstol=1e-13"]
    return lines


# the step rule

def ramp_time(slew):
    """The input ramp from rail to rail in s, from its 20% to 80% transition in ns."""
    return slew / 0.6 * 1e-9


def output_edge(transition):
    """The output edge from rail to rail in s, from its 20% to 80% transition in ns."""
    return transition / 0.6 * 1e-9


def booked_until(ramp, crossing, edge):
    """End of the interval that energy is booked over: the later of the ramp's end and the
    output's 50% crossing plus EDGES_AFTER edges, all in s."""
    return max(LEAD + ramp, crossing + EDGES_AFTER * edge)


def rule(ramp, crossing, edge, least_edge=None, scale=1.0):
    """The setting of one transient from its output's crossing and edge in s, measured or
    estimated; the step comes from least_edge where an estimate gives one that errs short."""
    step = (least_edge or edge) / STEPS_AN_EDGE * scale
    return Setting(step, booked_until(ramp, crossing, edge) + MARGIN * edge)


def judge(setting, ramp, figures, scale=1.0, fixed=False, window=1.0):
    """None when a run's step and window suit its measured edge, else the setting to run it
    again with. A missing crossing means that the window ended too soon; a fixed step is judged
    by its window alone, and window stretches the setting's window as the run stretched it."""
    if not figures["complete"]:
        return Setting(setting.step, setting.stop * 4)
    edge = output_edge(figures["transition"])
    step_wrong = not fixed and setting.step > edge * scale / (STEPS_AN_EDGE - 1)
    window_wrong = setting.stop * window < booked_until(ramp, figures["crossing"], edge)
    if not (step_wrong or window_wrong):
        return None
    again = rule(ramp, figures["crossing"], edge, scale=scale)
    return Setting(setting.step if fixed else again.step, again.stop)


def probe(ramp, load, vdd, stop=None, scale=1.0):
    """A first run for a point with no close estimate, at PROBE_STEPS steps of a window long
    enough for the slowest output edge of an X1 cell, or of the given window where that is
    shorter; its measured edge sets the next run."""
    longest = LEAD + ramp + (1.5 + 60 * load * 1.2 / vdd) * 1e-9
    stop = longest if stop is None else min(stop, longest)
    return Setting(stop / PROBE_STEPS * scale, stop)


def estimate(point, known, own_capacitance, vdd, scale=1.0):
    """The setting of a point from the measured points of its chain: the same arc, edge and
    side state, at {(slew, load): figures}.

    The lighter neighbour's edge is scaled by the ratio of the loads, with the cell's own output
    capacitance added to both; where the faster neighbour and the point at the faster transition
    and the lighter load are known too, the table's shape from them is taken where it gives
    less. Both err long, which the window needs; the step comes from the longest neighbour edge,
    which errs short. Where that step is more than CLOSE times too short for the estimated
    edge, a probe is cheaper."""
    ramp = ramp_time(SLEWS[point.slew])
    middle = LEAD + ramp / 2
    lighter = max((l for s, l in known if s == point.slew and l < point.load), default=None)
    faster = max((s for s, l in known if l == point.load and s < point.slew), default=None)
    if lighter is None and faster is None:
        return probe(ramp, LOADS[point.load], vdd, scale=scale)

    def edge_of(key):
        return output_edge(known[key]["transition"])

    neighbours = [key for key in ((point.slew, lighter), (faster, point.load)) if None not in key]
    if lighter is not None:
        ratio = (LOADS[point.load] + own_capacitance) / (LOADS[lighter] + own_capacitance)
        edge = edge_of((point.slew, lighter)) * ratio
        if faster is not None and (faster, lighter) in known:
            shape = (edge_of((point.slew, lighter)) * edge_of((faster, point.load))
                     / edge_of((faster, lighter)))
            edge = min(edge, shape)
    else:
        # at one load the output edge grows no faster than the input ramp
        edge = edge_of((faster, point.load)) * SLEWS[point.slew] / SLEWS[faster]
    least = max(edge_of(key) for key in neighbours)
    edge = max(edge, least)
    delay = max(0.0, *(known[key]["delay"] * 1e-9 for key in neighbours)) + edge - least
    setting = rule(ramp, middle + delay, edge, least, scale)
    if edge > CLOSE * least:
        return probe(ramp, LOADS[point.load], vdd, setting.stop, scale)
    return setting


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


def _setting(job, index):
    setting = job.settings[index]
    if job.fixed_step:
        setting = Setting(job.fixed_step, setting.stop)
    return Setting(setting.step, setting.stop * job.window_scale)


def transient_lines(job, index, point):
    vdd = job.corner.vdd
    slew, load = SLEWS[point.slew], LOADS[point.load]
    ramp = ramp_time(slew)
    setting = _setting(job, index)
    lines = [f"alterparam ramp={ramp:.6e}", f"alterparam cload={load * 1e-12:.6e}"]
    for pin, (before, after) in _levels(job, point).items():
        lines.append(f"alterparam {pin.lower()}_0={before * vdd:g}")
        lines.append(f"alterparam {pin.lower()}_1={after * vdd:g}")
    before, after = _levels(job, point)[point.pin]
    sense_in = "rise" if after > before else "fall"
    name = point.pin.lower()
    nodes = Nodes(name, f"v{name}", "y", "vvdd", "vvnw")
    lines += ["reset", f"tran {setting.step:.3e} {setting.stop:.6e} 0 {setting.step:.3e}"]
    return lines + booking_lines(index, vdd, sense_in, point.edge, ramp, setting, nodes)


def booking_lines(index, vdd, sense_in, edge, ramp, setting, nodes):
    """The measurements of one output edge after its transient: the crossings, the booked end,
    and the charges from the ramp's start to the booked end, echoed as one row of
    MEASUREMENTS values."""
    low, high = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    ramp_end = LEAD + ramp
    output = nodes.output

    # a crossing that the window misses reads 0, which the step rule takes as a short window
    return ["let tin = 0", "let tout = 0", "let tfirst = 0", "let tlast = 0",
            f"meas tran tin when v({nodes.input})={vdd / 2:g} {sense_in}=1",
            f"meas tran tout when v({output})={vdd / 2:g} {edge}=1",
            f"meas tran tfirst when v({output})={low * vdd:g} {edge}=1",
            f"meas tran tlast when v({output})={high * vdd:g} {edge}=1",
            f"let tbook = tout + {EDGES_AFTER} * abs(tlast - tfirst) / 0.6",
            f"if tbook < {ramp_end:.6e}", f"let tbook = {ramp_end:.6e}", "end",
            f"if tbook > {setting.stop * 0.9999:.6e}", f"let tbook = {setting.stop * 0.9999:.6e}",
            "end",
            f"meas tran qdd integ i({nodes.vdd}) from={LEAD:g} to=$&tbook",
            f"meas tran qnw integ i({nodes.vnw}) from={LEAD:g} to=$&tbook",
            f"meas tran qin integ i({nodes.input_source}) from={LEAD:g} to=$&tbook",
            f"meas tran ystart find v({output}) at={LEAD:g}",
            f"meas tran yend find v({output}) at=$&tbook",
            f"echo \"ombra {index} $&tin $&tout $&tfirst $&tlast $&qdd $&qnw $&qin "
            f"$&ystart $&yend $&tbook {setting.step:.6e} {setting.stop:.6e}\""]


def leakage_lines(job):
    """Static power in every input state, from every source, so that gate leakage drawn
    through a high input counts as the kit's Liberty counts it, and the current that VDD and VNW
    deliver, which the energy booking takes off."""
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
                  "let supply = -(i(vvdd) + i(vvnw))",
                  f"echo \"ombra {index} $&leak $&supply\""]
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


def state_values(job, point, moment):
    """The input values before (0) or after (1) a point's edge, in the order of job.inputs."""
    return tuple(levels[moment] for levels in _levels(job, point).values())


def measured(job, values):
    """Delay, transition (ns), internal energy (pJ) and input capacitance (pF) of each run, with
    the output's crossing (s) and whether every crossing fell inside the window."""
    vdd = job.corner.vdd
    if len(values) != len(job.points):
        raise CharError(f"{job.cell}: {len(values)} results for {len(job.points)} runs")
    results = []
    for point, row in zip(job.points, values):
        if len(row) != MEASUREMENTS or not all(math.isfinite(value) for value in row):
            raise CharError(f"{job.cell} {point.pin} {point.edge}: a measurement is missing "
                            f"or not finite in {row}")
        (t_in, t_out, first, last, q_dd, q_nw, q_in, y_start, y_end, booked, step, stop) = row
        complete = 0 < t_in < stop and 0 < t_out <= stop and 0 < first <= last <= stop
        if not complete:
            results.append({"complete": False, "step": step, "stop": stop})
            continue
        if job.supply is None:
            raise CharError(f"{job.cell}: no DC supply current to book the energy against")
        try:
            before = job.supply[state_values(job, point, 0)]
            after = job.supply[state_values(job, point, 1)]
        except KeyError as error:
            raise CharError(f"{job.cell}: no DC supply current for the input state "
                            f"{error.args[0]}") from None

        # E_rise = VDD*(Q_VDD - C_L*dV_out), E_fall = VDD*Q_VDD, Q_VDD the charge that VDD and VNW
        # deliver from the ramp's start to the booked end, less each state's DC current on its
        # side of the input's 50% crossing
        load = LOADS[point.load] * 1e-12
        delivered = -(q_dd + q_nw)
        leaked = before * (t_in - LEAD) + after * (booked - t_in)
        charged = load * (y_end - y_start) if point.edge == "rise" else 0.0
        results.append({"complete": True, "delay": (t_out - t_in) * 1e9,
                        "transition": (last - first) * 1e9,
                        "energy": vdd * (delivered - leaked - charged) * 1e12,
                        "capacitance": abs(q_in) / vdd * 1e12, "crossing": t_out,
                        "booked": booked, "step": step, "stop": stop})
    return results


def run(job, folder, ngspice="ngspice"):
    """Run one job's deck in its own folder; returns its parsed rows and core-seconds."""
    if shutil.which(ngspice) is None:
        raise CharError(f"ngspice ('{ngspice}') is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / "bench.sp"
    path.write_text(deck(job))
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen([ngspice, "-b", path.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "ngspice.log").read_text()
    if process.returncode != 0:
        raise CharError(f"ngspice failed on {path} (exit {process.returncode}); see its log")
    count = 2 ** len(job.inputs) if job.leakage else len(job.points)
    width = LEAKAGE_MEASUREMENTS if job.leakage else MEASUREMENTS
    rows = parse(text, count, width, str(folder / "ngspice.log"))
    return rows, usage.ru_utime + usage.ru_stime


def _significant(value):
    return float(f"{value:.7g}")


def own_capacitance(netlist):
    """The capacitance in pF of the extracted wiring on Y; the devices' own is left out, so that
    load ratios built on it err long. A job with no netlist, a stand-in's, has none."""
    total = 0.0
    if netlist is None:
        return total
    if not Path(netlist).is_file():
        raise CharError(f"{netlist} is missing; its own output capacitance cannot be read")
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][:1].upper() == "C" and "Y" in (words[1], words[2]):
            try:
                total += float(words[3])
            except ValueError:
                raise CharError(f"{netlist}: unreadable capacitor '{line}'") from None
    return total * 1e12


def _circuit(job):
    return (job.cell, job.corner.name, str(job.netlist))


def supplies(jobs, launch):
    """Each circuit's DC supply current in every input state, from a leakage run; the rows of
    the leakage jobs among jobs, by id."""
    given = [job for job in jobs if job.leakage]
    circuits = {_circuit(job): job for job in reversed(given)}
    extra = []
    for job in jobs:
        if not job.leakage and job.supply is None and _circuit(job) not in circuits:
            circuits[_circuit(job)] = dataclasses.replace(job, points=[], leakage=True)
            extra.append(circuits[_circuit(job)])
    launched = given + extra
    outcome = dict(zip(map(id, launched), launch(launched))) if launched else {}
    currents = {}
    for key, job in circuits.items():
        states = itertools.product((0, 1), repeat=len(job.inputs))
        currents[key] = {state: row[1] for state, row in zip(states, outcome[id(job)])}
    for job in jobs:
        if not job.leakage and job.supply is None:
            job.supply = currents[_circuit(job)]
    return {id(job): outcome[id(job)] for job in given}


def _chain(job, point):
    return (*_circuit(job), point.pin, point.edge, point.state)


def _ranks(entries):
    """Wave of each point: after its lighter and its faster neighbours in the same chain."""
    by_chain = {}
    for chain, key in entries:
        by_chain.setdefault(chain, set()).add(key)
    ranks = {}
    for chain, points in by_chain.items():
        for key in sorted(points, key=lambda key: (key[0] + key[1], key)):
            slew, load = key
            lighter = max((l for s, l in points if s == slew and l < load), default=None)
            faster = max((s for s, l in points if l == load and s < slew), default=None)
            before = [ranks[chain, near] for near in ((slew, lighter), (faster, load))
                      if (chain, near) in ranks]
            ranks[chain, key] = 1 + max(before) if before else 0
    return ranks


def settle(jobs, launch, capacitances=None, workers=1):
    """Rows of each job, every transient run to the step rule: the points of a chain from the
    fastest ramp and the lightest load on, each set from its measured neighbours and run again
    while its measured edge finds the step or the window wrong, at most RUNS times.

    launch runs a list of jobs and returns their rows, workers at a time. The settings used end
    in each job's settings; capacitances caches each netlist's own output capacitance in pF."""
    leaked = supplies(jobs, launch)
    outcome = [leaked.get(id(job)) if job.leakage else [None] * len(job.points) for job in jobs]
    capacitances = {} if capacitances is None else capacitances
    entries, where = [], {}
    for number, job in enumerate(jobs):
        if job.leakage:
            continue
        job.settings = [None] * len(job.points)
        job.runs = [0] * len(job.points)
        for index, point in enumerate(job.points):
            key = (_chain(job, point), (point.slew, point.load))
            entries.append(key)
            where.setdefault(key, []).append((number, index))
    ranks = _ranks(entries)
    known = {}

    for rank in sorted(set(ranks.values())):
        wave = [place for key, value in ranks.items() if value == rank for place in where[key]]
        for number, index in wave:
            job, point = jobs[number], jobs[number].points[index]
            if str(job.netlist) not in capacitances:
                capacitances[str(job.netlist)] = own_capacitance(job.netlist)
            job.settings[index] = estimate(point, known.get(_chain(job, point), {}),
                                           capacitances[str(job.netlist)], job.corner.vdd,
                                           job.step_scale)

        for runs in range(1, RUNS + 1):
            parts = _parts(jobs, wave, workers)
            again = []
            for (places, part), rows in zip(parts, launch([part for _, part in parts])):
                for position, ((number, index), row, figures) in enumerate(
                        zip(places, rows, measured(part, rows))):
                    outcome[number][index] = row
                    job, point = jobs[number], jobs[number].points[index]
                    job.runs[index] += 1
                    better = judge(part.settings[position], ramp_time(SLEWS[point.slew]),
                                   figures, job.step_scale, bool(job.fixed_step), job.window_scale)
                    if better is None:
                        known.setdefault(_chain(job, point), {})[point.slew, point.load] = figures
                        continue
                    job.settings[index] = better
                    again.append((number, index))
            wave = again
            if not wave:
                break
        if wave:
            number, index = wave[0]
            point = jobs[number].points[index]
            raise CharError(f"{jobs[number].cell} {point.pin} {point.edge} at ({point.slew}, "
                            f"{point.load}), {jobs[number].corner.name}: the step or the window "
                            f"still does not suit the measured output edge after {RUNS} runs")
    return outcome


def _parts(jobs, wave, workers=1):
    """The wave's points as jobs of one circuit and one way of running each, at most CHUNK
    points and, where the wave is small, about two jobs a worker; returns (places, job) pairs."""
    groups = {}
    for number, index in wave:
        job = jobs[number]
        key = (_circuit(job), job.step_scale, job.fixed_step, job.window_scale)
        groups.setdefault(key, []).append((number, index))
    size = max(CHUNK_LEAST, min(CHUNK, math.ceil(len(wave) / (2 * workers))))
    parts = []
    for places in groups.values():
        for start in range(0, len(places), size):
            chosen = places[start:start + size]
            first = jobs[chosen[0][0]]
            part = dataclasses.replace(
                first, points=[jobs[n].points[i] for n, i in chosen],
                settings=[jobs[n].settings[i] for n, i in chosen],
                arcs={**first.arcs, **{k: v for n, _ in chosen for k, v in jobs[n].arcs.items()}})
            parts.append((chosen, part))
    return parts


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
        self.repeated = {}
        self.capacitance = {}
        self.own_capacitances = {}
        self.count = 0
        self._lock = threading.Lock()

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
                with self._lock:
                    self.seconds[job.cell] = self.seconds.get(job.cell, 0.0) + seconds
                    if not job.leakage:
                        self.transients[job.cell] = self.transients.get(job.cell, 0) + len(job.points)
                results[index] = rows
        return results

    def run_transients(self, jobs):
        for job in jobs:
            if not job.leakage:
                self.points[job.cell] = self.points.get(job.cell, 0) + len(job.points)
        outcome = settle(jobs, self._run_all, self.own_capacitances, self.workers)
        for job in jobs:
            if not job.leakage:
                self.repeated[job.cell] = (self.repeated.get(job.cell, 0)
                                           + sum(1 for runs in job.runs if runs > 1))
        return outcome

    def _job(self, cell, corner, points=(), leakage=False):
        return Job(cell.name, corner, cell.netlist, cell.ports, cell.inputs,
                   {arc.pin: arc for arc in cell.arcs}, list(points), leakage)

    def _chunks(self, cell, corner, points):
        return [self._job(cell, corner, points[i:i + CHUNK]) for i in range(0, len(points), CHUNK)]

    def characterise(self):
        gates = [cell for cell in self.cells if cell.kind == "gate"]

        # leakage and DC supply currents
        leakage = [(cell, corner, self._job(cell, corner, leakage=True))
                   for corner in self.corners for cell in gates]
        supply, leaked = {}, self.run_transients([job for *_, job in leakage])
        for (cell, corner, job), rows in zip(leakage, leaked):
            states = itertools.product((0, 1), repeat=len(cell.inputs))
            supply[cell.name, corner.name] = {state: row[1] for state, row in zip(states, rows)}

        def job_of(cell, corner, points):
            job = self._job(cell, corner, points)
            job.supply = supply[cell.name, corner.name]
            return job

        # side states at grid corners
        trial = []
        for corner in self.corners:
            for cell in gates:
                for arc in cell.arcs:
                    if len(arc.states) < 2:
                        continue
                    for edge in ("rise", "fall"):
                        points = [Point(arc.pin, edge, state, s, l) for state in arc.states
                                  for s, l in GRID_CORNERS + (CAPACITANCE_POINT,)]
                        trial.append((cell, corner, arc, edge, job_of(cell, corner, points)))
        chosen = {}
        for (cell, corner, arc, edge, job), rows in zip(
                trial, self.run_transients([t[-1] for t in trial])):
            delays = {}
            for point, values in zip(job.points, measured(job, rows)):
                if (point.slew, point.load) == CAPACITANCE_POINT:
                    self.capacitance.setdefault((corner.name, cell.name, arc.pin, edge), {})[
                        point.state] = values["capacitance"]
                if (point.slew, point.load) in GRID_CORNERS:
                    delays.setdefault(point.state, []).append(values["delay"])
            chosen[corner.name, cell.name, arc.pin, edge] = slowest(delays)

        # slowest states' full tables
        planned = []
        for corner in self.corners:
            for cell in gates:
                for arc in cell.arcs:
                    for edge in ("rise", "fall"):
                        states = chosen.get((corner.name, cell.name, arc.pin, edge),
                                            list(arc.states))
                        points = [Point(arc.pin, edge, state, s, l) for state in states
                                  for s in range(len(SLEWS)) for l in range(len(LOADS))]
                        for start in range(0, len(points), CHUNK):
                            planned.append((cell, corner, job_of(cell, corner,
                                                                 points[start:start + CHUNK])))
        outcome = self.run_transients([job for *_, job in planned])

        results = {}
        for corner in self.corners:
            for cell in self.cells:
                rows = [(job, rows) for (owner, place, job), rows in zip(planned, outcome)
                        if owner is cell and place is corner]
                rows += [(job, rows) for (owner, place, job), rows in zip(leakage, leaked)
                         if owner is cell and place is corner]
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

                # every side state's capacitance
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
