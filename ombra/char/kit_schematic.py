import concurrent.futures
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from ..kit import kit_folder
from ..place import network
from . import characteriser
from .characteriser import (CHUNK, Job, Point, arcs_of, measured, run, settle, slowest,
                            slowest_at)
from .grid import GRID_CORNERS


class KitSchematicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Request:
    cell: str
    kit: str
    inputs: list
    tree: object
    points: tuple


def netlist_file():
    return kit_folder() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def subcircuit(cell, path=None):
    """The text of one subcircuit of the kit's schematic netlist, up to its .ends."""
    path = Path(path or netlist_file())
    if not path.is_file():
        raise KitSchematicError(f"the kit's schematic netlist {path} does not exist")
    text = path.read_text()
    start = re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I)
    if start is None:
        raise KitSchematicError(f"{path} holds no subcircuit {cell}")
    end = re.compile(r"^\.ends\b.*$", re.M | re.I).search(text, start.end())
    if end is None:
        raise KitSchematicError(f"{path}: subcircuit {cell} is not closed")
    return text[start.start():end.end()] + "\n"


def kit_pins(inputs, ports, renames):
    """Our input pin to the kit's, by name where the kit has it, else through renames."""
    found = {}
    for pin in inputs:
        name = pin if pin in ports else renames.get(pin)
        if name not in ports:
            raise KitSchematicError(f"the kit's cell has no pin {pin} (ports {' '.join(ports)})")
        found[pin] = name
    wanted = {"Y", "VDD", "VSS", *found.values()}
    if set(ports) != wanted:
        raise KitSchematicError(f"the kit's cell has ports {' '.join(ports)}, expected "
                                f"{' '.join(sorted(wanted))}")
    return found


def _renamed(tree, pins):
    if isinstance(tree, network.Literal):
        return network.Literal(pins[tree.name.upper()].lower())
    return type(tree)(tuple(_renamed(child, pins) for child in tree.children))


def slowest_figures(by_state, point):
    """Figures of the side state that ombra char tables at a point: the slowest there among the
    states that are slowest at one or more grid corners. From {state: {point: figures}}."""
    if len(by_state) > 1:
        chosen = slowest({state: [by_state[state][corner]["delay"] for corner in GRID_CORNERS]
                          for state in by_state})
    else:
        chosen = list(by_state)
    worst = slowest_at({state: by_state[state] for state in chosen}, point)
    return worst, by_state[worst][point]


def _jobs(request, corner, netlist, ports, pins):
    inputs = [pins[pin] for pin in request.inputs]
    arcs = arcs_of(inputs, _renamed(request.tree, pins))
    by_pin = {arc.pin: arc for arc in arcs}
    points = []
    for arc in arcs:
        wanted = list(request.points)
        if len(arc.states) > 1:
            wanted = list(dict.fromkeys(list(GRID_CORNERS) + wanted))
        points += [Point(arc.pin, edge, state, s, l) for edge in ("rise", "fall")
                   for state in arc.states for s, l in wanted]
    jobs = [Job(request.kit, corner, netlist, ports, inputs, by_pin, points[i:i + CHUNK])
            for i in range(0, len(points), CHUNK)]
    return jobs + [Job(request.kit, corner, netlist, ports, inputs, by_pin, leakage=True)]


def _figures(request, pins, jobs, outcome):
    ours = {kit: pin for pin, kit in pins.items()}
    tables, leakage = {}, None
    for job, rows in zip(jobs, outcome):
        if job.leakage:
            leakage = [row[0] * 1e12 for row in rows]
            continue
        for point, figures in zip(job.points, measured(job, rows)):
            tables.setdefault((point.pin, point.edge), {}).setdefault(
                point.state, {})[point.slew, point.load] = figures
    timing = {}
    for (pin, edge), by_state in tables.items():
        for point in request.points:
            state, figures = slowest_figures(by_state, point)
            timing[ours[pin], edge, point] = {**figures, "state": state}
    if leakage is None or not all(power > 0 for power in leakage):
        raise KitSchematicError(f"{request.kit}: the leakage bench read {leakage} pW")
    return {"timing": timing, "leakage": leakage}


def characterise(requests, corner_list, folder, renames, workers=None, ngspice="ngspice",
                 netlist=None):
    """ombra char's bench on the kit's schematic of each requested cell, at its points and at
    every corner; returns {(corner, cell): {"timing", "leakage"}} and the core-seconds used."""
    folder = Path(folder)
    if (folder / "runs").exists():
        shutil.rmtree(folder / "runs")
    (folder / "netlists").mkdir(parents=True, exist_ok=True)

    # kit subcircuits, one a file
    prepared = []
    for request in requests:
        path = folder / "netlists" / f"{request.kit}.spice"
        path.write_text(subcircuit(request.kit, netlist))
        ports = characteriser._netlist_ports(path, request.kit)
        prepared.append((request, path.resolve(), ports, kit_pins(request.inputs, ports, renames)))

    # the kit's devices take their bodies from VDD and VSS inside the cell, so char's header
    # serves as it is: vvnw and vvpw drive nodes that nothing else touches and read zero
    planned = []
    for corner in corner_list:
        for request, path, ports, pins in prepared:
            jobs = _jobs(request, corner, path, ports, pins)
            planned += [(corner, request, pins, job) for job in jobs]
    usage = {"runs": 0, "seconds": 0.0}

    def launch(jobs):
        outcome = [None] * len(jobs)
        with concurrent.futures.ThreadPoolExecutor(workers or len(os.sched_getaffinity(0))) as pool:
            futures = {}
            for index, job in enumerate(jobs):
                usage["runs"] += 1
                futures[pool.submit(run, job, folder / "runs" / f"{usage['runs']:05d}", ngspice)] = index
            for future in concurrent.futures.as_completed(futures):
                rows, used = future.result()
                outcome[futures[future]] = rows
                usage["seconds"] += used
        return outcome

    outcome = settle([job for _, _, _, job in planned], launch)

    results = {}
    for corner in corner_list:
        for request, _, _, pins in prepared:
            mine = [(job, rows) for (owner, asked, _, job), rows in zip(planned, outcome)
                    if owner is corner and asked is request]
            results[corner.name, request.cell] = _figures(
                request, pins, [job for job, _ in mine], [rows for _, rows in mine])
    return results, usage
