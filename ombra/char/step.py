import argparse
import json
import sys
from pathlib import Path

from . import characteriser as char
from .grid import GRID_CORNERS, CharError, corners

CELLS = ("INV_X1", "OAI211_X1")
POINTS = GRID_CORNERS + ((6, 1), (5, 0))

# halving the step may move a delay or transition by this much, and an energy by the floor
RELATIVE = 0.005
ABSOLUTE_NS = 0.0005
ENERGY_FLOOR_PJ = 0.00005


def limit(figure, value):
    if figure == "energy":
        return ENERGY_FLOOR_PJ
    return max(RELATIVE * abs(value), ABSOLUTE_NS)


def compare(coarse, fine):
    """Rows of (point, figure, coarse, fine, limit), from {point: figures} at a step and its half."""
    if not coarse or set(coarse) != set(fine):
        missing = sorted(set(coarse) ^ set(fine)) or ["every point"]
        raise CharError(f"the two steps were not run at the same points: {missing[0]} differs")
    rows = []
    for point in sorted(coarse):
        for figure in ("delay", "transition", "energy"):
            try:
                before, after = float(coarse[point][figure]), float(fine[point][figure])
            except (KeyError, TypeError, ValueError):
                raise CharError(f"{point}: no {figure} at one of the two steps") from None
            rows.append((point, figure, before, after, limit(figure, after)))
    return rows


def worst(rows):
    """The row whose change uses the greatest share of its limit."""
    if not rows:
        raise CharError("nothing was compared")
    return max(rows, key=lambda row: (abs(row[2] - row[3]) / row[4], row[0], row[1]))


def breaches(rows):
    return [row for row in rows if abs(row[2] - row[3]) > row[4]]


def _stored(root, corner, cell):
    path = Path(root) / "build" / "char" / corner / f"{cell}.json"
    if not path.is_file():
        raise CharError(f"{path} is missing; characterise {cell} first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharError(f"{path}: not valid JSON ({error})") from None


def _plan(cell, stored):
    """The study points of every arc and edge, for each state that its full tables were run in."""
    points = []
    arcs = {arc["pin"]: arc for arc in stored.get("arcs", [])}
    for arc in cell.arcs:
        if arc.pin not in arcs:
            raise CharError(f"{cell.name}: the stored results have no arc from {arc.pin}")
        for edge in ("rise", "fall"):
            states = arcs[arc.pin][edge]["states"]
            for state in states:
                key = tuple(sorted((pin, int(value)) for pin, value in state.items()))
                if key not in arc.states:
                    raise CharError(f"{cell.name} {arc.pin}: stored state {state} is not a side state")
                points += [char.Point(arc.pin, edge, key, s, l) for s, l in POINTS]
    return points


def _table_values(stored, pin, edge, point):
    arc = next(arc for arc in stored["arcs"] if arc["pin"] == pin)
    s, l = point
    return {figure: arc[edge][figure][s][l] for figure in ("delay", "transition", "energy")}


def _slowest(job, rows):
    """{(pin, edge, point): figures} of the slowest state at each point."""
    by_arc = {}
    for point, figures in zip(job.points, char.measured(job, rows)):
        by_arc.setdefault((point.pin, point.edge), {}).setdefault(point.state, {})[
            point.slew, point.load] = figures
    found = {}
    for (pin, edge), by_state in by_arc.items():
        for point in POINTS:
            found[pin, edge, point] = by_state[char.slowest_at(by_state, point)][point]
    return found


def run_points(worker, cells, corner, stored, scale, largest=None):
    planned = []
    for cell in cells:
        points = _plan(cell, stored[cell.name])
        for start in range(0, len(points), len(POINTS)):
            job = worker._job(cell, corner, points[start:start + len(POINTS)])
            job.step_scale = scale
            job.largest_step = largest
            planned.append((cell, job))
    outcome = worker._run_all([job for _, job in planned])

    # the chunks of each cell as one job again, so that every state meets at each point
    found = {}
    for cell in cells:
        whole, rows = worker._job(cell, corner), []
        for (owner, job), values in zip(planned, outcome):
            if owner is cell:
                whole.points += job.points
                rows += values
        whole.step_scale, whole.largest_step = scale, largest
        found.update({(cell.name, *key): figures for key, figures in _slowest(whole, rows).items()})
    return found


def check(root=".", corner_names=None, workers=None, steps=None):
    """Rows of the comparison at each corner: the built tables against a rerun at half the step,
    or, given largest steps in s, the study points at each against half of it."""
    root = Path(root)
    chosen = [c for c in corners(root) if not corner_names or c.name in corner_names]
    if corner_names and len(chosen) != len(set(corner_names)):
        raise CharError(f"unknown corner among {', '.join(corner_names)}")
    cells = char.load_cells(root, CELLS)
    folder = root / "build" / "step"
    char.extract(root, cells, folder)
    worker = char.Characteriser(cells, chosen, folder, workers)
    found = {}
    for corner in chosen:
        stored = {cell.name: _stored(root, corner.name, cell.name) for cell in cells}
        for largest in steps or [None]:
            if largest is None:
                coarse = {(cell.name, arc.pin, edge, point):
                          _table_values(stored[cell.name], arc.pin, edge, point)
                          for cell in cells for arc in cell.arcs for edge in ("rise", "fall")
                          for point in POINTS}
                fine = run_points(worker, cells, corner, stored, 0.5)
            else:
                coarse = run_points(worker, cells, corner, stored, 1.0, largest)
                fine = run_points(worker, cells, corner, stored, 0.5, largest)
            found[corner.name, largest] = compare(coarse, fine)
    return found, worker


def _describe(row):
    (cell, pin, edge, point), figure, before, after, bound = row
    unit = "fJ" if figure == "energy" else "ps"
    return (f"{figure} of {cell} {pin} {edge} at {point}: {before * 1000:.4f} {unit}, "
            f"{after * 1000:.4f} {unit} at half the step, change {(before - after) * 1000:+.4f} "
            f"{unit} against {bound * 1000:.4f} {unit}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ombra.char.step")
    parser.add_argument("--root", default=".")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--study", help="largest steps in ps, as 20,10,5, each run at the study "
                        "points against its half in place of the built tables")
    args = parser.parse_args(argv)
    try:
        steps = [float(word) * 1e-12 for word in args.study.split(",")] if args.study else None
        found, worker = check(args.root, args.corner, args.jobs, steps)
    except (CharError, ValueError) as error:
        print(f"ombra.char.step: {error}", file=sys.stderr)
        return 1

    failed = 0
    for (corner, largest), rows in found.items():
        step = (largest or char.LARGEST_STEP[corner]) * 1e12
        label = ("the built tables" if largest is None else "the study points") + f" at a largest step of {step:g} ps"
        bad = breaches(rows)
        failed += len(bad)
        print(f"{corner}: {label} against half the step, {len(rows)} figures, {len(bad)} past "
              f"their limit; largest share of a limit {max(abs(r[2] - r[3]) / r[4] for r in rows):.2f}")
        for figure in ("delay", "transition", "energy"):
            print(f"  largest {_describe(worst([r for r in rows if r[1] == figure]))}")
        for row in bad:
            print(f"  past the limit: {_describe(row)}")
    transients = sum(worker.transients.values())
    print(f"{transients} transients, {sum(worker.seconds.values()):.1f} core-seconds of ngspice")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
