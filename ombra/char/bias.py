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

from ..cell import source
from . import characteriser as char
from .grid import LOADS, SLEWS, TYPICAL, CharError, corners

SHIFT = 0.3
GATE_LIMIT = 1.65
BENCH_CELLS = ("INV_X1", "NAND2_X1", "AOI21_X1", "OAI211_X1")
DECK = Path("benches") / "bias.sp"
SLEW, LOAD = 1, 1
START_NS = 0.1
STOP_NS = 1.5
STEP_PS = 2
DEVICE = "w=1u l=0.13u"
SWEEP_STEP = 0.05
FIGURES = ("fbb_speedup_pct", "rbb_slowdown_pct", "nmos_fbb_gain_pct", "pmos_fbb_gain_pct",
           "nmos_rbb_loss_pct", "pmos_rbb_loss_pct")
LINE = re.compile(r"^\s*((?:delay|current|leakage|vnw|vpw)_\w+)\s*=\s*(\S+)", re.M)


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


def _control_lines(cells, points, devices):
    lines = [".control"]
    if devices:
        lines.append("op")
        for point in points:
            lines += [f"let current_nmos_{point.name}_ua = -i(vnmos_{point.name}) * 1e6",
                      f"let current_pmos_{point.name}_ua = i(vpmos_{point.name}) * 1e6",
                      f"echo \"current_nmos_{point.name}_ua = $&current_nmos_{point.name}_ua\"",
                      f"echo \"current_pmos_{point.name}_ua = $&current_pmos_{point.name}_ua\""]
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
    cells = char.load_cells(root, list(BENCH_CELLS))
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
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    if not log.is_file():
        raise BiasError(f"{log} is missing")
    values = printed(log.read_text(), str(log))
    cells = char.load_cells(root, list(BENCH_CELLS))
    table = delays(values, cells, where=str(log))
    for (cell, edge), figures in sorted(shifts(table).items()):
        print(f"{cell.lower()}_{edge}_fbb_speedup_pct = {figures['speedup']:.4f}", file=out)
        print(f"{cell.lower()}_{edge}_rbb_slowdown_pct = {figures['slowdown']:.4f}", file=out)
    for name, value in spec_figures(table, currents(values, where=str(log))).items():
        print(f"{name} = {value:.4f}", file=out)


# own runs on extracted netlists

def header(corner, netlists, params=""):
    models = char.kit_models() / "models"
    lines = [f".lib {models / name} {section}" for name, section in char.model_libraries(corner)]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g} {params}".rstrip()]
    lines += [f".include \"{path}\"" for path in netlists]
    return lines + [".option method=trap reltol=1e-4 abstol=1e-13"]


def run_deck(text, folder, ngspice="ngspice"):
    """One deck in its own folder, one thread; returns ngspice's output and core-seconds."""
    if shutil.which(ngspice) is None:
        raise BiasError(f"ngspice ('{ngspice}') is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(char.spiceinit())
    (folder / "bench.sp").write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen([ngspice, "-b", "bench.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    output = (folder / "ngspice.log").read_text()
    if os.waitstatus_to_exitcode(status) != 0:
        raise BiasError(f"ngspice failed on {folder / 'bench.sp'}; see its log")
    return output, usage.ru_utime + usage.ru_stime


def leakage_deck(cell, corner, points):
    """Static power of every input state at each point, with the VNW and VPW port currents."""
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
            terms = [f"i(vdd_{point.name}) * {corner.vdd:g}",
                     f"i(vnw_{point.name}) * {point.vnw(corner.vdd):g}",
                     f"i(vpw_{point.name}) * {point.vpw:g}"]
            terms += [f"i(v{pin.lower()}_{point.name}) * {corner.vdd:g}"
                      for pin, value in zip(cell.inputs, values) if value]
            names = (f"leakage_{point.name}_s{bits}_nw", f"vnw_{point.name}_s{bits}_na",
                     f"vpw_{point.name}_s{bits}_na")
            lines += [f"let {names[0]} = -({' + '.join(terms)}) * 1e9",
                      f"let {names[1]} = -i(vnw_{point.name}) * 1e9",
                      f"let {names[2]} = -i(vpw_{point.name}) * 1e9"]
            lines += [f"echo \"{name} = $&{name}\"" for name in names]
    return "\n".join(lines + [".endc", ".end", ""])


def leakage(values, cell, points, where):
    """{point: {state bits: (power nW, VNW current nA, VPW current nA)}}."""
    found = {}
    for point in points:
        for values_in in itertools.product((0, 1), repeat=len(cell.inputs)):
            bits = "".join(str(value) for value in values_in)
            names = (f"leakage_{point.name}_s{bits}_nw", f"vnw_{point.name}_s{bits}_na",
                     f"vpw_{point.name}_s{bits}_na")
            for name in names:
                if name not in values:
                    raise BiasError(f"{where}: no {name}")
            found.setdefault(point.name, {})[bits] = tuple(values[name] for name in names)
    return found


def transient_deck(cell, corner, points):
    title = f"* {cell.name} delay at each bias point"
    return "\n".join([title, *header(corner, [cell.netlist]),
                      deck_body([cell], {cell.name: cell.ports}, points, devices=False)])


@dataclass
class Measured:
    cell: str
    corner: str
    delays: dict
    leakage: dict


def measure(cells, corner_list, folder, points=POINTS, workers=None, ngspice="ngspice"):
    """Delay of every arc and leakage of every state of each cell, at each point and corner."""
    jobs = []
    for corner in corner_list:
        for cell in cells:
            jobs.append((cell, corner, "delay", transient_deck(cell, corner, points)))
            jobs.append((cell, corner, "leakage", leakage_deck(cell, corner, points)))
    workers = workers or len(os.sched_getaffinity(0))
    outputs, seconds = {}, 0.0
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(run_deck, text, Path(folder) / f"{corner.name}" / f"{cell.name}_{kind}",
                               ngspice): (cell, corner, kind)
                   for cell, corner, kind, text in jobs}
        for future in concurrent.futures.as_completed(futures):
            cell, corner, kind = futures[future]
            output, used = future.result()
            outputs[cell.name, corner.name, kind] = output
            seconds += used
    found = []
    for corner in corner_list:
        for cell in cells:
            where = f"{cell.name} at {corner.name}"
            timed = printed(outputs[cell.name, corner.name, "delay"], where)
            static = printed(outputs[cell.name, corner.name, "leakage"], where)
            found.append(Measured(cell.name, corner.name, delays(timed, [cell], points, where),
                                  leakage(static, cell, points, where)))
    return found, seconds


def prepared(root, names, folder):
    """The named logic cells, extracted by signoff."""
    cells = [cell for cell in char.load_cells(root, names) if cell.kind == "gate"]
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
    return sum(power for power, _, _ in by_state.values()) / len(by_state)


def cell_report(found, points=POINTS):
    """The table that `ombra cell NAME --bias` prints for one cell."""
    lines = []
    for measured in found:
        lines += [f"bias        {measured.cell} at {measured.corner}, "
                  f"{SLEWS[SLEW]} ns input, {LOADS[LOAD] * 1000:g} fF",
                  "  point     VPW V  VNW V  rise ps         fall ps         leakage nW"]
        zero = {edge: worst_delay(measured.delays[measured.cell, edge], "zero")
                for edge in ("rise", "fall")}
        zero_leak = mean_leakage(measured.leakage["zero"])
        vdd = {corner.name: corner.vdd for corner in corners()}[measured.corner]
        for point in points:
            cells = []
            for edge in ("rise", "fall"):
                value = worst_delay(measured.delays[measured.cell, edge], point.name)
                change = (value - zero[edge]) / zero[edge] * 100
                cells.append(f"{value * 1e12:7.2f} {change:+6.1f}%")
            leak = mean_leakage(measured.leakage[point.name])
            lines.append(f"  {point.name:<8} {point.vpw:+6.2f} {point.vnw(vdd):6.2f}  "
                         f"{cells[0]}  {cells[1]}  {leak:8.3f} x{leak / zero_leak:.2f}")
    return "\n".join(lines)


def cell_bias(root, name, folder=None, workers=None):
    folder = Path(folder or Path(root) / "build" / "bias" / name)
    if folder.exists():
        shutil.rmtree(folder)
    cells = prepared(root, [name], folder)
    found, seconds = measure(cells, corners(root), folder / "runs", workers=workers)
    return cell_report(found) + f"\nbias bench  {seconds:.1f} core-seconds of ngspice"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ombra.char.bias")
    parser.add_argument("--root", default=".")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("deck", help="write benches/bias.sp")
    commands.add_parser("post", help="the spec figures of a signoff run, from $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        if args.command == "deck":
            path = Path(args.root) / DECK
            path.write_text(deck_text(args.root))
            print(f"wrote {path}")
        elif args.command == "post":
            post(args.root)
    except (BiasError, CharError, source.SourceError) as error:
        print(f"ombra.char.bias: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
