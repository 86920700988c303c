import argparse
import concurrent.futures
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from ..cell import source
from ..kit import KitRootError
from . import characteriser as char
from .grid import LOADS, SLEWS, TYPICAL, CharError, corners
from .liberty import LibertyError
from .liberty import lookup as liberty_lookup

SHIFT = 0.3
RAMP_LIMIT = ("The limit holds at every moment, supply ramps included: VNW rises with VDD or "
              f"before it and never falls more than {SHIFT:g} V below it, and VPW never rises "
              f"more than {SHIFT:g} V above VSS.")
GATE_LIMIT = 1.65
BENCH_CELLS = ("INV_X1", "NAND2_X1", "AOI21_X1", "OAI211_X1")
DECK = Path("benches") / "bias.sp"
SLEW, LOAD = 1, 1
START_NS = 0.1
STOP_NS = 1.5
STEP_PS = 2
DEVICE = "w=1u l=0.13u"
SWEEP_STEP = 0.05
LIBERTY_TOLERANCE = 0.02
FIGURES = ("fbb_speedup_pct", "rbb_slowdown_pct", "nmos_fbb_gain_pct", "pmos_fbb_gain_pct",
           "nmos_rbb_loss_pct", "pmos_rbb_loss_pct")
LINE = re.compile(r"^\s*((?:delay|current|leakage|vdd|vnw|vpw|gate)_\w+)\s*=\s*(\S+)", re.M)

# saturation current at |VGS| = |VDS| = 1.2 V, uA/um, least and greatest (Process Specification,
# sections 2.1 and 2.2, IDSN013 and IDSP013); it holds at the typical corner only
SATURATION = {"nmos": (380, 600), "pmos": (170, 270)}


class BiasError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    vpw: float
    vnw_offset: float

    def vnw(self, vdd):
        return vdd + self.vnw_offset


POINTS = (Point("zero", 0.0, 0.0), Point("forward", SHIFT, -SHIFT), Point("reverse", -SHIFT, SHIFT))


class Static(NamedTuple):
    """One input state at one point: net power and gate power in pW, port currents into the cell
    in pA."""
    power: float
    vdd: float
    vnw: float
    vpw: float
    gate: float


@dataclass(frozen=True)
class Run:
    cell: str
    pin: str
    edge: str
    state: tuple
    point: str

    @property
    def tag(self):
        bits = "".join(str(value) for _, value in self.state)
        return f"delay_{self.cell}_{self.pin}_{self.edge}_s{bits}_{self.point}".lower()


def runs(cells, points=POINTS):
    """Every arc, output edge and side state of each cell, at each point."""
    found = []
    for cell in cells:
        for arc in cell.arcs:
            for edge in ("rise", "fall"):
                for state in arc.states:
                    for point in points:
                        found.append(Run(cell.name, arc.pin, edge, state, point.name))
    return found


def sweep_points(vdd):
    """VPW from the deepest reverse bias that keeps VNW within the gate limit to SHIFT forward."""
    deepest = GATE_LIMIT - vdd
    count = math.floor(round(deepest / SWEEP_STEP, 6))
    values = [-count * SWEEP_STEP + index * SWEEP_STEP
              for index in range(count + round(SHIFT / SWEEP_STEP) + 1)]
    return tuple(Point(f"vpw_{'m' if v < 0 else 'p'}{abs(v) * 1000:03.0f}mv", round(v, 4),
                       -round(v, 4)) for v in values)


# the deck

def _source_lines(points):
    lines = ["vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for point in points:
        offset = f" {'+' if point.vnw_offset > 0 else '-'} {abs(point.vnw_offset):g}" \
            if point.vnw_offset else ""
        lines += [f"vnw_{point.name} nw_{point.name} 0 {{vdd{offset}}}",
                  f"vpw_{point.name} pw_{point.name} 0 {point.vpw:g}"]
    ramp = SLEWS[SLEW] / 0.6
    lines += [f"vrising rising 0 pwl(0 0 {START_NS:g}n 0 {START_NS + ramp:.6g}n {{vdd}})",
              f"vfalling falling 0 pwl(0 {{vdd}} {START_NS:g}n {{vdd}} {START_NS + ramp:.6g}n 0)"]
    return lines


def _cell_lines(cells, ports, points):
    lines = []
    arcs = {(cell.name, arc.pin): arc for cell in cells for arc in cell.arcs}
    for run in runs(cells, points):
        before, after = char.input_edge(arcs[run.cell, run.pin], run.edge)
        state = dict(run.state)
        name = run.tag.removeprefix("delay_")
        nodes = {"Y": f"y_{name}", "VDD": "vdd", "VSS": "vss", "VNW": f"nw_{run.point}",
                 "VPW": f"pw_{run.point}", run.pin: "rising" if after > before else "falling"}
        nodes.update({pin: "vdd" if value else "vss" for pin, value in state.items()})
        lines += [f"x{name} {' '.join(nodes[port] for port in ports[run.cell])} {run.cell}",
                  f"c{name} y_{name} 0 {LOADS[LOAD] * 1000:g}f"]
    return lines


def _device_lines(points):
    lines = []
    for point in points:
        lines += [f"xnmos_{point.name} nd_{point.name} vdd 0 pw_{point.name} sg13_lv_nmos {DEVICE}",
                  f"vnmos_{point.name} nd_{point.name} 0 {{vdd}}",
                  f"xpmos_{point.name} pd_{point.name} 0 vdd nw_{point.name} sg13_lv_pmos {DEVICE}",
                  f"vpmos_{point.name} pd_{point.name} 0 0"]
    return lines


def _device_control(points):
    lines = ["op"]
    for point in points:
        lines += [f"let current_nmos_{point.name}_ua = -i(vnmos_{point.name}) * 1e6",
                  f"let current_pmos_{point.name}_ua = i(vpmos_{point.name}) * 1e6",
                  f"echo \"current_nmos_{point.name}_ua = $&current_nmos_{point.name}_ua\"",
                  f"echo \"current_pmos_{point.name}_ua = $&current_pmos_{point.name}_ua\""]
    return lines


def _control_lines(cells, points, devices):
    lines = [".control", "set num_threads=1"] + (_device_control(points) if devices else [])
    lines += [f"tran {STEP_PS}p {STOP_NS:g}n 0 {STEP_PS}p", "let half = v(vdd)[0] / 2"]
    arcs = {(cell.name, arc.pin): arc for cell in cells for arc in cell.arcs}
    for run in runs(cells, points):
        before, after = char.input_edge(arcs[run.cell, run.pin], run.edge)
        stimulus = "rising" if after > before else "falling"
        sense = "rise" if after > before else "fall"
        name = run.tag.removeprefix("delay_")
        lines.append(f"meas tran {run.tag} trig v({stimulus}) val=$&half {sense}=1 "
                     f"targ v(y_{name}) val=$&half {run.edge}=1")
    return lines + [".endc", ".end", ""]


def deck_body(cells, ports, points=POINTS, devices=True):
    """Netlist and control lines of the bench, fed from {vdd} as signoff feeds a deck."""
    return "\n".join(_source_lines(points) + _cell_lines(cells, ports, points)
                     + (_device_lines(points) if devices else [])
                     + _control_lines(cells, points, devices))


def signoff_ports(root="."):
    """Port order of each [[cell]] in signoff/ombra.toml, the order of signoff's netlists."""
    path = Path(root) / "signoff" / "ombra.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BiasError(f"{path}: {error}") from None
    return {cell["name"]: cell["ports"].split() for cell in data.get("cell", []) if "ports" in cell}


def deck_text(root="."):
    cells = char.load_cells(root, list(BENCH_CELLS), area=False)
    ports = signoff_ports(root)
    missing = [cell.name for cell in cells if cell.name not in ports]
    if missing:
        raise BiasError(f"signoff/ombra.toml gives no ports for {', '.join(missing)}")
    names = ", ".join(BENCH_CELLS[:-1]) + f" and {BENCH_CELLS[-1]}"
    title = (f"* bias bench: every arc of {names} and a lone sg13_lv_nmos and sg13_lv_pmos at "
             "zero, forward and reverse bias")
    note = ("* generated by python3 -m ombra.char.bias deck from cells/*.yaml and "
            "signoff/ombra.toml; do not edit")
    return f"{title}\n{note}\n{deck_body(cells, ports)}"


# the figures

def printed(text, where="the bench's output"):
    """Every 'name = value' line of the bench's own names; a garbled value is an error."""
    values = {}
    for name, value in LINE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise BiasError(f"{where}: unreadable value '{name} = {value}'") from None
        if not math.isfinite(number):
            raise BiasError(f"{where}: '{name} = {value}' is not a finite number")
        values[name] = number
    return values


def delays(values, cells, points=POINTS, where="the bench's output"):
    """{(cell, edge): {(pin, state): {point: delay in s}}} from the printed values."""
    table = {}
    for run in runs(cells, points):
        if run.tag not in values:
            raise BiasError(f"{where}: no {run.tag}")
        delay = values[run.tag]
        if not 0 < delay < STOP_NS * 1e-9:
            raise BiasError(f"{where}: {run.tag} = {delay:g} s lies outside the window")
        table.setdefault((run.cell, run.edge), {}).setdefault(
            (run.pin, run.state), {})[run.point] = delay
    return table


def currents(values, points=POINTS, where="the bench's output"):
    """{device: {point: drain current in uA}} of the lone transistors."""
    found = {}
    for device in ("nmos", "pmos"):
        for point in points:
            name = f"current_{device}_{point.name}_ua"
            if name not in values:
                raise BiasError(f"{where}: no {name}")
            if values[name] <= 0:
                raise BiasError(f"{where}: {name} = {values[name]:g} flows the wrong way")
            found.setdefault(device, {})[point.name] = values[name]
    return found


def slowest(by_arc):
    """The (pin, state) whose zero-bias delay is greatest, from {(pin, state): {point: delay}}."""
    if not by_arc:
        raise BiasError("no arc to choose the slowest from")
    return max(by_arc, key=lambda key: (by_arc[key]["zero"], key))


def least(values):
    """The (key, value) of least value, from {key: value}."""
    if not values:
        raise BiasError("nothing to take the least of")
    return min(values.items(), key=lambda item: (item[1], item[0]))


def shifts(table):
    """Speed-up at forward and slow-down at reverse bias of each cell and edge's slowest arc, in %."""
    found = {}
    for key, by_arc in table.items():
        figures = by_arc[slowest(by_arc)]
        zero = figures["zero"]
        found[key] = {"speedup": (zero - figures["forward"]) / zero * 100,
                      "slowdown": (figures["reverse"] - zero) / zero * 100}
    return found


def spec_figures(table, device_currents):
    by_key = shifts(table)
    figures = {"fbb_speedup_pct": least({k: v["speedup"] for k, v in by_key.items()})[1],
               "rbb_slowdown_pct": least({k: v["slowdown"] for k, v in by_key.items()})[1]}
    for device, by_point in device_currents.items():
        zero = by_point["zero"]
        figures[f"{device}_fbb_gain_pct"] = (by_point["forward"] - zero) / zero * 100
        figures[f"{device}_rbb_loss_pct"] = (zero - by_point["reverse"]) / zero * 100
    return {name: figures[name] for name in FIGURES}


def post(root=".", folder=None, out=sys.stdout):
    """The spec figures of one signoff run of benches/bias.sp, from its run.log."""
    if folder is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise BiasError("SIGNOFF_DIR is not set; signoff sets it for a bench's post script")
        folder = os.environ["SIGNOFF_DIR"]
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise BiasError(f"{log} is missing")
    values = printed(log.read_text(), str(log))
    cells = char.load_cells(root, list(BENCH_CELLS), area=False)
    table = delays(values, cells, where=str(log))
    for (cell, edge), by_arc in sorted(table.items()):
        for point, delay in by_arc[slowest(by_arc)].items():
            print(f"{cell.lower()}_{edge}_{point}_ps = {delay * 1e12:.3f}", file=out)
    for (cell, edge), figures in sorted(shifts(table).items()):
        print(f"{cell.lower()}_{edge}_fbb_speedup_pct = {figures['speedup']:.4f}", file=out)
        print(f"{cell.lower()}_{edge}_rbb_slowdown_pct = {figures['slowdown']:.4f}", file=out)
    for name, value in spec_figures(table, currents(values, where=str(log))).items():
        print(f"{name} = {value:.4f}", file=out)


def against_liberty(log, liberty, cell="INV_X1", tolerance=LIBERTY_TOLERANCE):
    """The bench's zero-bias delays of one cell against the Liberty at the bench's point."""
    log = Path(log)
    if not log.is_file():
        raise BiasError(f"{log} is missing")
    text = log.read_text()

    # every line read before any is compared, so that a garbled log fails as garbled
    bench = {}
    for edge in ("rise", "fall"):
        name = f"{cell.lower()}_{edge}_zero_ps"
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise BiasError(f"{log}: {len(found)} lines give {name}")
        try:
            bench[edge] = float(found[0])
        except ValueError:
            raise BiasError(f"{log}: unreadable value '{name} = {found[0]}'") from None
        if not (math.isfinite(bench[edge]) and bench[edge] > 0):
            raise BiasError(f"{log}: '{name} = {found[0]}' is not a delay")

    lines = []
    for edge in ("rise", "fall"):
        try:
            table = liberty_lookup(liberty, cell, "A", edge, SLEWS[SLEW], LOADS[LOAD]) * 1e3
        except LibertyError as error:
            raise BiasError(str(error)) from None
        off = (bench[edge] - table) / table
        lines.append(f"{cell} {edge}: bench {bench[edge]:.2f} ps, Liberty {table:.2f} ps, "
                     f"{off * 100:+.2f}%")
        if abs(off) > tolerance:
            raise BiasError(f"{lines[-1]}, past {tolerance * 100:g}%")
    return lines


# own runs on extracted netlists

def header(corner, netlists, params=""):
    models = char.kit_models() / "models"
    lines = [f".lib {models / name} {section}" for name, section in char.model_libraries(corner)]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g} {params}".rstrip()]
    lines += [f".include \"{path}\"" for path in netlists]
    return lines + [".option method=trap reltol=1e-4 abstol=1e-13"]


def run_deck(text, folder, ngspice="ngspice"):
    """One deck in its own folder, one thread; returns ngspice's output and core-seconds."""
    program = shutil.which(ngspice)
    if program is None:
        raise BiasError(f"ngspice ('{ngspice}') is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(char.spiceinit())
    (folder / "bench.sp").write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen([str(Path(program).resolve()), "-b", "bench.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    output = (folder / "ngspice.log").read_text()
    if os.waitstatus_to_exitcode(status) != 0:
        raise BiasError(f"ngspice failed on {folder / 'bench.sp'}; see its log")
    return output, usage.ru_utime + usage.ru_stime


def leakage_deck(cell, corner, points):
    """Static power of every input state at each point, with the VDD, VNW and VPW port currents
    and the power that the high inputs deliver through their gates."""
    levels = " ".join(f"{pin.lower()}_level=0" for pin in cell.inputs)
    lines = [f"* {cell.name} leakage at each bias point", *header(corner, [cell.netlist], levels),
             "vvss vss 0 0"]
    for point in points:
        inputs = {pin: f"{pin.lower()}_{point.name}" for pin in cell.inputs}
        nodes = {"Y": f"y_{point.name}", "VDD": f"vdd_{point.name}", "VSS": "vss",
                 "VNW": f"nw_{point.name}", "VPW": f"pw_{point.name}", **inputs}
        lines += [f"vdd_{point.name} vdd_{point.name} 0 {{vdd}}",
                  f"vnw_{point.name} nw_{point.name} 0 {point.vnw(corner.vdd):g}",
                  f"vpw_{point.name} pw_{point.name} 0 {point.vpw:g}"]
        lines += [f"v{node} {node} 0 {{{pin.lower()}_level}}" for pin, node in inputs.items()]
        lines.append(f"x{point.name} {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
    lines.append(".control")
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        bits = "".join(str(value) for value in values)
        for pin, value in zip(cell.inputs, values):
            lines.append(f"alterparam {pin.lower()}_level={value * corner.vdd:g}")
        lines += ["reset", "op"]
        for point in points:
            # every source of the point delivers power, a high input's gate current too
            gate = [f"i(v{pin.lower()}_{point.name}) * {corner.vdd:g}"
                    for pin, value in zip(cell.inputs, values) if value] or ["0"]
            terms = [f"i(vdd_{point.name}) * {corner.vdd:g}",
                     f"i(vnw_{point.name}) * {point.vnw(corner.vdd):g}",
                     f"i(vpw_{point.name}) * {point.vpw:g}", *gate]
            names = _static_names(point, bits)
            lines += [f"let {names[0]} = -({' + '.join(terms)}) * 1e12",
                      f"let {names[1]} = -i(vdd_{point.name}) * 1e12",
                      f"let {names[2]} = -i(vnw_{point.name}) * 1e12",
                      f"let {names[3]} = -i(vpw_{point.name}) * 1e12",
                      f"let {names[4]} = -({' + '.join(gate)}) * 1e12"]
            lines += [f"echo \"{name} = $&{name}\"" for name in names]
    return "\n".join(lines + [".endc", ".end", ""])


def _static_names(point, bits):
    return (f"leakage_{point.name}_s{bits}_pw", f"vdd_{point.name}_s{bits}_pa",
            f"vnw_{point.name}_s{bits}_pa", f"vpw_{point.name}_s{bits}_pa",
            f"gate_{point.name}_s{bits}_pw")


def leakage(values, cell, points, where):
    """{point: {state bits: Static}} from the printed values."""
    found = {}
    for point in points:
        for values_in in itertools.product((0, 1), repeat=len(cell.inputs)):
            bits = "".join(str(value) for value in values_in)
            names = _static_names(point, bits)
            for name in names:
                if name not in values:
                    raise BiasError(f"{where}: no {name}")
            found.setdefault(point.name, {})[bits] = Static(*(values[name] for name in names))
    return found


def transient_deck(cell, corner, point):
    title = f"* {cell.name} delay at {point.name}"
    return "\n".join([title, *header(corner, [cell.netlist]),
                      deck_body([cell], {cell.name: cell.ports}, [point], devices=False)])


def device_deck(corner, points):
    title = "* a lone sg13_lv_nmos and sg13_lv_pmos at each bias point"
    lines = [title, *header(corner, []), *_source_lines(points), *_device_lines(points),
             ".control", *_device_control(points), ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Measured:
    cell: str
    corner: str
    delays: dict
    leakage: dict


def _merge(target, part):
    for key, value in part.items():
        if isinstance(value, dict) and isinstance(target.get(key), dict):
            _merge(target[key], value)
        else:
            target[key] = value
    return target


def measure(cells, corner_list, folder, points=POINTS, workers=None, ngspice="ngspice",
            devices=False):
    """Delay of every arc and leakage of every state of each cell, at each point and corner, one
    deck a cell, point and kind; with devices, the lone transistors' currents of each corner too."""
    jobs = []
    for corner in corner_list:
        for cell in cells:
            for point in points:
                jobs.append((cell.name, corner, point, "delay", transient_deck(cell, corner, point)))
                jobs.append((cell.name, corner, point, "leakage",
                             leakage_deck(cell, corner, [point])))
        if devices:
            jobs.append(("devices", corner, None, "currents", device_deck(corner, points)))
    workers = workers or len(os.sched_getaffinity(0))
    outputs, seconds = {}, 0.0
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {}
        for number, (name, corner, point, kind, text) in enumerate(jobs):
            run_folder = Path(folder) / f"{number:05d}"
            futures[pool.submit(run_deck, text, run_folder, ngspice)] = (name, corner, point, kind)
        for future in concurrent.futures.as_completed(futures):
            name, corner, point, kind = futures[future]
            output, used = future.result()
            outputs[name, corner.name, point.name if point else None, kind] = output
            seconds += used

    found, device_currents = [], {}
    for corner in corner_list:
        for cell in cells:
            timed, static = {}, {}
            for point in points:
                where = f"{cell.name} at {corner.name}, {point.name}"
                _merge(timed, delays(printed(outputs[cell.name, corner.name, point.name, "delay"],
                                             where), [cell], [point], where))
                _merge(static, leakage(printed(outputs[cell.name, corner.name, point.name,
                                                       "leakage"], where), cell, [point], where))
            found.append(Measured(cell.name, corner.name, timed, static))
        if devices:
            where = f"the lone devices at {corner.name}"
            device_currents[corner.name] = currents(
                printed(outputs["devices", corner.name, None, "currents"], where), points, where)
    if devices:
        return found, device_currents, seconds
    return found, seconds


def prepared(root, names, folder):
    """The named logic cells, extracted by signoff."""
    cells = [cell for cell in char.load_cells(root, names, area=False) if cell.kind == "gate"]
    if not cells:
        raise BiasError(f"no logic cell among {', '.join(names)}")
    try:
        char.extract(root, cells, folder)
    except CharError as error:
        raise BiasError(str(error)) from None
    return cells


# reports

def worst_delay(by_arc, point):
    """Slowest delay of an edge at one point, over its arcs and side states, in s."""
    return max(figures[point] for figures in by_arc.values())


def mean_leakage(by_state):
    return mean_static(by_state).power


def mean_static(by_state):
    """The mean over input states of each static figure."""
    if not by_state:
        raise BiasError("no input state to take the mean of")
    return Static(*(sum(values) / len(by_state) for values in zip(*by_state.values())))


def least_bias(leakage_by_vpw):
    """(VPW, leakage, place) of least leakage over a sweep, from {VPW: leakage}. The place says
    whether the least lies inside the sweep or at its deepest or its forward end, where it is only
    the least of the points run and not a minimum."""
    if len(leakage_by_vpw) < 3:
        raise BiasError(f"a sweep of {len(leakage_by_vpw)} points has no inside to find a least in")
    vpw, value = least(leakage_by_vpw)
    ordered = sorted(leakage_by_vpw)
    place = "deepest end" if vpw == ordered[0] else "forward end" if vpw == ordered[-1] \
        else "inside"
    return vpw, value, place


def device_check(device_currents):
    """The lone devices' zero-bias drain currents against the Process Specification's range, which
    holds at the typical corner."""
    lines = []
    for device, (low, high) in SATURATION.items():
        if device not in device_currents or "zero" not in device_currents[device]:
            raise BiasError(f"no zero-bias current of the lone sg13_lv_{device}")
        current = device_currents[device]["zero"]
        lines.append(f"sg13_lv_{device}: {current:.1f} uA/um, specified {low} to {high}")
        if not low <= current <= high:
            raise BiasError(f"{lines[-1]}: outside the Process Specification's range")
    return lines


def cell_report(found, supplies, points=POINTS):
    """The table that `ombra cell NAME --bias` prints for one cell, from {corner: VDD}."""
    lines = []
    for measured in found:
        lines += [f"bias        {measured.cell} at {measured.corner}, "
                  f"{SLEWS[SLEW]} ns input, {LOADS[LOAD] * 1000:g} fF",
                  "  point     VPW V  VNW V  rise ps         fall ps         leakage pW"]
        zero = {edge: worst_delay(measured.delays[measured.cell, edge], "zero")
                for edge in ("rise", "fall")}
        zero_leak = mean_leakage(measured.leakage["zero"])
        vdd = supplies[measured.corner]
        for point in points:
            cells = []
            for edge in ("rise", "fall"):
                value = worst_delay(measured.delays[measured.cell, edge], point.name)
                change = (value - zero[edge]) / zero[edge] * 100
                cells.append(f"{value * 1e12:7.2f} {change:+6.1f}%")
            leak = mean_leakage(measured.leakage[point.name])
            lines.append(f"  {point.name:<8} {point.vpw:+6.2f} {point.vnw(vdd):6.2f}  "
                         f"{cells[0]}  {cells[1]}  {leak:9.2f} x{leak / zero_leak:.2f}")
    return "\n".join(lines)


def cell_bias(root, name, folder=None, workers=None):
    folder = Path(folder or Path(root) / "build" / "bias" / name)
    if folder.exists():
        shutil.rmtree(folder)
    cells = prepared(root, [name], folder)
    corner_list = corners(root)
    found, seconds = measure(cells, corner_list, folder / "runs", workers=workers)
    supplies = {corner.name: corner.vdd for corner in corner_list}
    return cell_report(found, supplies) + f"\nbias bench  {seconds:.1f} core-seconds of ngspice"


# the study

def _table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines + [""]


def point_rows():
    """The bias points as the study and the datasheet give them."""
    return [["zero", "0", "VDD"], ["forward", f"+{SHIFT:g} V", f"VDD − {SHIFT:g} V"],
            ["reverse", f"−{SHIFT:g} V", f"VDD + {SHIFT:g} V"]]


def _change(value, zero):
    return f"{value * 1e12:.1f} ({(value - zero) / zero * 100:+.1f}%)"


def _arc_rows(found, gates):
    rows = []
    for measured in found:
        for arc in gates[measured.cell].arcs:
            for edge in ("rise", "fall"):
                by_arc = {key: value for key, value in measured.delays[measured.cell, edge].items()
                          if key[0] == arc.pin}
                zero = worst_delay(by_arc, "zero")
                rows.append([measured.cell, arc.pin, edge, f"{zero * 1e12:.1f}",
                             _change(worst_delay(by_arc, "forward"), zero),
                             _change(worst_delay(by_arc, "reverse"), zero)])
    return rows


def _leakage_rows(found, gates):
    rows = []
    for measured in found:
        inputs = gates[measured.cell].inputs
        for bits in measured.leakage["zero"]:
            state = " ".join(f"{pin}={bit}" for pin, bit in zip(inputs, bits))
            row = [measured.cell, state]
            for point in POINTS:
                static = measured.leakage[point.name][bits]
                row += [f"{static.power:.1f}", f"{static.vnw:.1f}", f"{static.vpw:.1f}"]
            rows.append(row)
    return rows


def _sweep_rows(found, points, vdd):
    rows = []
    for point in points:
        row = [f"{point.vpw:+.2f}", f"{point.vnw(vdd):.2f}"]
        for measured in found:
            slowest_delay = max(worst_delay(measured.delays[measured.cell, edge], point.name)
                                for edge in ("rise", "fall"))
            row += [f"{slowest_delay * 1e12:.1f}",
                    f"{mean_leakage(measured.leakage[point.name]):.1f}"]
        rows.append(row)
    return rows


def _deepest(corner_list):
    return ", ".join(f"{GATE_LIMIT - corner.vdd:.2f} V at {corner.vdd:g} V"
                     for corner in corner_list)


def least_of_sweep(measured, points):
    """(VPW, mean leakage, place, the point) of least mean leakage of one cell over a sweep."""
    by_vpw = {point.vpw: mean_leakage(measured.leakage[point.name]) for point in points}
    vpw, value, place = least_bias(by_vpw)
    return vpw, value, place, next(point for point in points if point.vpw == vpw)


def _static_rows(here):
    rows = []
    for measured in here:
        zero = mean_static(measured.leakage["zero"])
        for point in POINTS:
            static = mean_static(measured.leakage[point.name])
            rows.append([measured.cell, point.name,
                         f"{static.power:.1f} ({_times(static.power, zero.power)})",
                         f"{picoamps(static.vdd)} ({_times(static.vdd, zero.vdd)})",
                         picoamps(static.vnw), picoamps(static.vpw), f"{static.gate:.1f}"])
    return rows


def picoamps(value):
    """A current in pA as the study's tables give it: three figures at most, and no minus zero."""
    if abs(value) >= 10:
        text = f"{value:.0f}"
    elif abs(value) >= 1:
        text = f"{value:.1f}"
    else:
        text = f"{value:.2g}"
    return "0" if float(text) == 0 else text


def _span(values):
    return f"{picoamps(min(values))} to {picoamps(max(values))}"


def _times(value, zero):
    """A figure against its zero-bias value, or the word that it flows the other way."""
    return f"x{value / zero:.2f}" if value * zero > 0 else "flows the other way"


def _generator_rows(here, swept, deepest):
    rows = []
    for measured in here:
        sweep = next(item for item in swept if item.cell == measured.cell)
        row = [measured.cell]
        for port in ("vnw", "vpw"):
            for by_state in (measured.leakage["forward"], measured.leakage["reverse"],
                             sweep.leakage[deepest.name]):
                row.append(_span([getattr(static, port) for static in by_state.values()]))
        rows.append(row)
    return rows


def _least_rows(swept, points):
    rows = []
    for measured in swept:
        vpw, value, place, point = least_of_sweep(measured, points)
        zero = mean_leakage(measured.leakage[next(p.name for p in points if p.vpw == 0)])
        gate = mean_static(measured.leakage[point.name]).gate
        rows.append([measured.cell, f"{vpw:+.2f}", place, f"{value:.1f}",
                     f"{value / zero:.2f}", f"{gate / value * 100:.0f}%"])
    return rows


def _listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def _between(values, form):
    low, high = form.format(min(values)), form.format(max(values))
    return low if low == high else f"{low} to {high}"


def guidance(corner, swept, points, found):
    """What the runs at one corner say about choosing a bias, as sentences for the pages."""
    zero_point = next(point for point in points if point.vpw == 0)
    deepest = points[0]
    grouped = {}
    for measured in swept:
        vpw, _, place, _ = least_of_sweep(measured, points)
        ratio = (mean_leakage(measured.leakage[deepest.name])
                 / mean_leakage(measured.leakage[zero_point.name]))
        grouped.setdefault(place, []).append((measured.cell, vpw, ratio))
    sentences = []
    for place in ("inside", "deepest end", "forward end"):
        if place not in grouped:
            continue
        cells, volts, ratios = zip(*grouped[place])
        start = f"At {corner.name} the mean leakage of {_listed(list(cells))} is least "
        if place == "inside":
            sentences.append(
                f"{start}inside the sweep, at VPW {_between(volts, '{:+.2f}')} V, and rises at "
                f"deeper reverse bias, to {_between(ratios, '{:.2f}')} times zero bias at "
                f"{deepest.vpw:+.2f} V.")
        else:
            sentences.append(
                f"{start}at the sweep's {place}, {_between(volts, '{:+.2f}')} V, "
                f"{_between(ratios, '{:.2f}')} times zero bias; that is the end of the range run "
                "and not a minimum.")
    here = [measured for measured in found if measured.corner == corner.name]
    if not here:
        raise BiasError(f"no cell was measured at {corner.name}")
    vdd_rise = [mean_static(m.leakage["forward"]).vdd / mean_static(m.leakage["zero"]).vdd
                for m in here]
    power_rise = [mean_leakage(m.leakage["forward"]) / mean_leakage(m.leakage["zero"])
                  for m in here]
    vnw = [static.vnw for m in here for static in m.leakage["forward"].values()]
    flow = (f"VNW takes up to {picoamps(-min(vnw))} pA a cell out of the cells" if min(vnw) < 0
            else f"VNW delivers up to {picoamps(max(vnw))} pA a cell")
    sentences.append(
        f"At {corner.name} forward bias raises the VDD current {_between(vdd_rise, '{:.1f}')} "
        f"times and the net static power {_between(power_rise, '{:.1f}')} times, and {flow}.")
    return sentences


def study_text(corner_list, gates, found, device_currents, sweeps, usage):
    names = ", ".join(gates)
    lines = [".. generated by python3 -m ombra.char.bias study from the cells as signoff extracts "
             "them and the kit's models; do not edit", "", "Body bias", "=========", "",
             "Every cell is body-biased. VNW is the NWell over nBuLay under the PMOS and VPW the "
             "isolated p-well under the NMOS; both are ports of every cell, tied in each row by "
             "BIASTAP to the block's VNW and VPW pins, so that the designer sets the bias. Zero "
             "bias, at which the Liberty files are characterised, puts VNW at VDD and VPW at 0.", "",
             "Bias points", "-----------", ""]
    lines += _table("The library's bias points", ["point", "VPW", "VNW"], point_rows())
    lines += [f"Forward bias stops at {SHIFT:g} V. {RAMP_LIMIT} The extracted netlists hold no "
              "element between VPW and VNW: the kit's isolated NMOS is the plain sg13_lv_nmos "
              "with its body on "
              "VPW, so only the N+ to p-well junctions inside the transistor model are simulated. "
              "The p-well to nBuLay junction is absent; the kit's isolbox model of it is made for "
              "reverse bias and leaves out the bipolar effect. Past about 0.5 V forward the vertical "
              "NPN of an N+ source, the p-well and nBuLay conducts, and no kit model gives its "
              f"collector current. At {SHIFT:g} V the junctions stay well below conduction and "
              "VNW − VPW stays positive, so the nBuLay to p-well junction is reverse biased.", "",
              f"Reverse bias may go deeper, but never past {GATE_LIMIT:g} V − VDD "
              f"({_deepest(corner_list)}): VNW then faces a PMOS gate at 0 V within the thin-oxide "
              f"limit of VGS ≤ {GATE_LIMIT:g} V, and the drains of the isolated NMOS keep their "
              "margin to the 2.0 V breakdown (Process Specification, sections 2.2 and 2.3). "
              "Within that range a deeper reverse bias does not always leak less; the study below "
              "gives, for each corner, where each cell's leakage is least.", "",
              "Bench", "-----", "",
              "benches/bias.sp is the bench that signoff runs at both corners against the locked "
              "rows fbb_speedup, rbb_slowdown, nmos_fbb_gain, pmos_fbb_gain, nmos_rbb_loss and "
              "pmos_rbb_loss. It is written by ``python3 -m ombra.char.bias deck`` and drives every "
              f"arc, output edge and side state of {', '.join(BENCH_CELLS)} at "
              f"{SLEWS[SLEW]} ns input transition (a straight ramp of {SLEWS[SLEW] / 0.6:.3g} ns "
              f"from rail to rail) into {LOADS[LOAD] * 1000:g} fF, at each point, with a step of "
              f"{STEP_PS} ps. Its post script takes each cell and output edge's slowest arc and "
              "side state at zero bias, and prints the least speed-up at forward bias and the "
              "least slow-down at reverse bias over those cells and edges. A lone sg13_lv_nmos "
              "and sg13_lv_pmos, 1 um by 0.13 um with the magnitudes of VGS and VDS at VDD, give "
              "the drain current shifts. The bench's zero-bias INV_X1 delays, as signoff's run printed them, must "
              f"lie within {LIBERTY_TOLERANCE * 100:g}% of the typical Liberty at the same point "
              "(``python3 -m ombra.char.bias liberty`` at the end of ``make signoff``), and the "
              "[[fault]] "
              "bias_points_swapped, which drives the forward-bias instances at the reverse point "
              "and the other way round, must fail the row fbb_speedup. ``ombra cell NAME --bias`` "
              "runs the same bench on one freshly extracted cell.", "",
              "Study", "-----", "",
              f"The tables below cover every logic cell ({names}) at both corners, at the bench's "
              "input transition and load. A delay is that of the slowest side state at each "
              "point, as in the Liberty files. Leakage is the net power that every source of the "
              "cell delivers in one input state, VPW and VNW included; a port current is positive "
              "into the cell, so that a negative VNW or VPW current is one that the bias generator "
              "sinks. The gate power is the part that the high inputs deliver through their gate "
              "oxide; no body bias reaches it, and its share of the least leakage is given as the "
              "gate share. The sweep moves VPW in steps of "
              f"{SWEEP_STEP * 1000:g} mV from the deepest reverse bias allowed above to "
              f"+{SHIFT:g} V, with VNW moving the other way; each cell's figure is its slowest "
              "edge and its mean leakage over the input states. The least of the sweep is a "
              "minimum only where it lies inside the sweep; at either end it is the least of the "
              "points run. The same command writes build/bias/sweep.png, which is not committed.",
              "",
              "The extracted netlists hold no NWell-to-substrate and no p-well-to-nBuLay junction, "
              "so neither junction's leakage is in these figures, nor in the bias generator's "
              "load below; both scale with the block's well area, not with its cells.", ""]
    for corner in corner_list:
        here = [measured for measured in found if measured.corner == corner.name]
        title = f"{corner.name}"
        lines += [title, "~" * len(title), ""]
        by_point = device_currents[corner.name]
        device_rows = []
        for device in ("nmos", "pmos"):
            zero = by_point[device]["zero"]
            device_rows.append([f"sg13_lv_{device}", f"{zero:.1f}",
                                f"{by_point[device]['forward']:.1f} "
                                f"({(by_point[device]['forward'] - zero) / zero * 100:+.1f}%)",
                                f"{by_point[device]['reverse']:.1f} "
                                f"({(by_point[device]['reverse'] - zero) / zero * 100:+.1f}%)"])
        lines += _table(f"Drain current of a lone device at {corner.name}, uA",
                        ["device", "zero", "forward", "reverse"], device_rows)
        if corner.name == TYPICAL:
            lines += ["At zero bias both lie within the saturation current that the Process "
                      "Specification gives at this corner (sections 2.1 and 2.2): "
                      f"{'; '.join(device_check(by_point))}.", ""]
        benched = [measured for measured in here if measured.cell in BENCH_CELLS]
        table = _merge({}, {key: value for measured in benched
                            for key, value in measured.delays.items()})
        figures = spec_figures(table, by_point)
        lines += _table(f"The bench's figures at {corner.name}, from the study's own runs",
                        ["figure", "value, %"], [[name, f"{value:.2f}"]
                                                 for name, value in figures.items()])
        lines += _table(f"Delay at {corner.name}, ps, with the change against zero bias",
                        ["cell", "pin", "output edge", "zero", "forward", "reverse"],
                        _arc_rows(here, gates))
        lines += _table(f"Leakage at {corner.name}: power in pW, VNW and VPW port currents in pA",
                        ["cell", "inputs", "zero, pW", "VNW", "VPW", "forward, pW", "VNW", "VPW",
                         "reverse, pW", "VNW", "VPW"], _leakage_rows(here, gates))
        lines += _table(f"Mean static figures at {corner.name}, with the change against zero bias",
                        ["cell", "point", "net power, pW", "VDD, pA", "VNW, pA", "VPW, pA",
                         "gate, pW"], _static_rows(here))
        swept = sweeps[corner.name]
        points = sweep_points(corner.vdd)
        lines += _table(f"Bias generator load at {corner.name}: port current of one cell over its "
                        "input states, pA, positive into the cell",
                        ["cell", "VNW forward", "VNW reverse", f"VNW at {points[0].vpw:+.2f} V",
                         "VPW forward", "VPW reverse", f"VPW at {points[0].vpw:+.2f} V"],
                        _generator_rows(here, swept, points[0]))
        header = ["VPW, V", "VNW, V"]
        for measured in swept:
            header += [f"{measured.cell}, ps", f"{measured.cell}, pW"]
        lines += _table(f"Sweep at {corner.name}: slowest delay and mean leakage", header,
                        _sweep_rows(swept, points, corner.vdd))
        lines += _table(f"Least mean leakage over the sweep at {corner.name}",
                        ["cell", "VPW, V", "found", "leakage, pW", "against zero bias",
                         "gate share"], _least_rows(swept, points))
        lines += [" ".join(guidance(corner, swept, points, found)), ""]
    lines += ["Run", "---", "",
              f"``python3 -m ombra.char.bias study`` ran {usage['decks']} ngspice decks, one "
              f"thread each, in {usage['seconds']:.0f} core-seconds and {usage['wall']:.0f} s on "
              f"{usage['workers']} workers, on the code of commit {usage['commit']}.", ""]
    return "\n".join(lines)


def plot(path, corner_list, sweeps):
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        raise BiasError("the sweep plot needs matplotlib: make install-study") from None
    figure, axes = pyplot.subplots(2, len(corner_list), figsize=(6 * len(corner_list), 8),
                                   squeeze=False)
    for column, corner in enumerate(corner_list):
        points = sweep_points(corner.vdd)
        volts = [point.vpw for point in points]
        for measured in sweeps[corner.name]:
            for edge in ("rise", "fall"):
                axes[0][column].plot(volts, [worst_delay(measured.delays[measured.cell, edge],
                                                         point.name) * 1e12 for point in points],
                                     label=f"{measured.cell} {edge}")
            axes[1][column].semilogy(volts, [mean_leakage(measured.leakage[point.name])
                                             for point in points], label=measured.cell)
        axes[0][column].set_title(corner.name)
        axes[0][column].set_ylabel("delay, ps")
        axes[1][column].set_ylabel("mean leakage, pW")
        for row in (0, 1):
            axes[row][column].set_xlabel("VPW, V (VNW = VDD − VPW)")
            axes[row][column].grid(True)
            axes[row][column].legend(fontsize=7)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def _commit(root):
    """The commit that the study runs on; a tree with changes to the package is refused, since the
    page could then name no commit that made it."""
    try:
        done = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--", "ombra",
                               "cells", "signoff"], capture_output=True, text=True, check=True)
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=7", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BiasError(f"the study names the commit it ran on, and git failed: {error}") from None
    if done.stdout.strip():
        raise BiasError("the study names the commit it ran on; commit or stash the changes to "
                        f"ombra/, cells/ and signoff/ first:\n{done.stdout.rstrip()}")
    return head


def study(root=".", workers=None, out="doc/bias.rst", picture="build/bias/sweep.png"):
    root = Path(root)
    commit = _commit(root)
    folder = root / "build" / "bias" / "study"
    if folder.exists():
        shutil.rmtree(folder)
    names = [name for name in source.names(root) if source.load(name, root).kind == "gate"]
    cells = prepared(root, names, folder)
    gates = {cell.name: cell for cell in cells}
    corner_list = corners(root)
    workers = workers or len(os.sched_getaffinity(0))
    start = time.monotonic()
    found, device_currents, seconds = measure(cells, corner_list, folder / "points", POINTS,
                                              workers, devices=True)
    decks = len(corner_list) * (2 * len(cells) * len(POINTS) + 1)
    sweeps = {}
    for corner in corner_list:
        points = sweep_points(corner.vdd)
        sweeps[corner.name], used = measure(cells, [corner], folder / "sweep" / corner.name,
                                            points, workers)
        seconds += used
        decks += 2 * len(cells) * len(points)
    usage = {"decks": decks, "seconds": seconds, "wall": time.monotonic() - start,
             "workers": workers, "commit": commit}
    text = study_text(corner_list, gates, found, device_currents, sweeps, usage)
    plot(root / picture, corner_list, sweeps)
    (root / out).write_text(text)
    return usage


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ombra.char.bias")
    parser.add_argument("--root", default=".")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("deck", help="write benches/bias.sp")
    commands.add_parser("post", help="the spec figures of a signoff run, from $SIGNOFF_DIR")
    studied = commands.add_parser("study", help="every logic cell at each bias point and over "
                                  "the sweep, into doc/bias.rst and build/bias/sweep.png")
    studied.add_argument("--jobs", type=int, help="ngspice workers; all cores by default")
    compared = commands.add_parser("liberty", help="INV_X1's zero-bias delays from a signoff run "
                                   "of the bench against the typical Liberty")
    compared.add_argument("--log", default=f"build/signoff/ombra/spec/bias/{TYPICAL}/post.log")
    compared.add_argument("--lib", default=f"lib/ombra_tile_{TYPICAL}.lib")
    args = parser.parse_args(argv)
    try:
        if args.command == "deck":
            path = Path(args.root) / DECK
            path.write_text(deck_text(args.root))
            print(f"wrote {path}")
        elif args.command == "post":
            post(args.root)
        elif args.command == "liberty":
            for line in against_liberty(Path(args.root) / args.log, Path(args.root) / args.lib):
                print(line)
        elif args.command == "study":
            usage = study(args.root, args.jobs)
            print(f"wrote doc/bias.rst and build/bias/sweep.png: {usage['decks']} decks, "
                  f"{usage['seconds']:.1f} core-seconds, {usage['wall']:.1f} s on "
                  f"{usage['workers']} workers")
    except (BiasError, CharError, KitRootError, source.SourceError) as error:
        print(f"ombra.char.bias: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
