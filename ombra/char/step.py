import argparse
import json
import sys
from pathlib import Path

from ..kit import KitRootError
from . import characteriser as char
from .grid import GRID_CORNERS, SLEWS, CharError, corners

# light-load points
LIGHT_LOADS = tuple((slew, load) for load in (0, 1) for slew in range(len(SLEWS)))
CHECKED = ("INV_X1",)
STUDIED = ("INV_X1", "OAI211_X1")
STUDY_POINTS = LIGHT_LOADS + tuple(point for point in GRID_CORNERS if point not in LIGHT_LOADS)

# the fixed-step reference takes the fastest light-load edge after a middle ramp, and the point
# of the energy hand calculation in tests/test_energy.py
REFERENCE_CELL = "INV_X1"
REFERENCE_POINTS = ((1, 0), (1, 1))
REFERENCE_STEP = 0.25e-12

# long-ramp and slow-edge corners
LONG_POINTS = ((6, 6), (0, 6), (6, 0))
LONG_STEP = 0.1
LONG_WINDOW = 10

# step-halving limits
RELATIVE = 0.005
ABSOLUTE_NS = 0.0005
ENERGY_FLOOR_PJ = 0.00005


def limit(figure, value):
    if figure == "energy":
        return ENERGY_FLOOR_PJ
    return max(RELATIVE * abs(value), ABSOLUTE_NS)


def compare(coarse, fine):
    """Rows of (point, figure, coarse, fine, limit), from {point: figures} at a step and at its
    half."""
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


def _plan(cell, stored, points):
    """The points of every arc and edge, for each state that its full tables were run in."""
    planned = []
    arcs = {arc["pin"]: arc for arc in stored.get("arcs", [])}
    for arc in cell.arcs:
        if arc.pin not in arcs:
            raise CharError(f"{cell.name}: the stored results have no arc from {arc.pin}")
        for edge in ("rise", "fall"):
            states = arcs[arc.pin][edge]["states"]
            for state in states:
                key = tuple(sorted((pin, int(value)) for pin, value in state.items()))
                if key not in arc.states:
                    raise CharError(f"{cell.name} {arc.pin}: stored state {state} is not a "
                                    "side state")
                planned += [char.Point(arc.pin, edge, key, slew, load) for slew, load in points]
    return planned


def _table_values(stored, pin, edge, point):
    arc = next(arc for arc in stored["arcs"] if arc["pin"] == pin)
    slew, load = point
    return {figure: arc[edge][figure][slew][load] for figure in ("delay", "transition", "energy")}


def _slowest(job, rows, points):
    """{(pin, edge, point): figures} of the slowest state at each point."""
    by_arc = {}
    for point, figures in zip(job.points, char.measured(job, rows)):
        by_arc.setdefault((point.pin, point.edge), {}).setdefault(point.state, {})[
            point.slew, point.load] = figures
    found = {}
    for (pin, edge), by_state in by_arc.items():
        for point in points:
            found[pin, edge, point] = by_state[char.slowest_at(by_state, point)][point]
    return found


def run_points(worker, cells, corner, stored, points, scale=1.0, fixed=None, window=1.0):
    """Figures of the slowest state at each point, run to the step rule at a scale of its
    steps, or at one fixed step in s, with the window stretched by a factor."""
    planned = []
    for cell in cells:
        every = _plan(cell, stored[cell.name], points)
        for start in range(0, len(every), len(points)):
            job = worker._job(cell, corner, every[start:start + len(points)])
            job.step_scale, job.fixed_step, job.window_scale = scale, fixed, window
            planned.append((cell, job))
    outcome = worker.run_transients([job for _, job in planned])

    # chunks rejoined by cell
    found = {}
    for cell in cells:
        whole, rows = worker._job(cell, corner), []
        for (owner, job), values in zip(planned, outcome):
            if owner is cell:
                whole.points += job.points
                whole.supply = job.supply
                rows += values
        found.update({(cell.name, *key): figures
                      for key, figures in _slowest(whole, rows, points).items()})
    return found


def _tables(cells, stored, points):
    return {(cell.name, arc.pin, edge, point):
            _table_values(stored[cell.name], arc.pin, edge, point)
            for cell in cells for arc in cell.arcs for edge in ("rise", "fall") for point in points}


def check(root=".", corner_names=None, workers=None, study=False, shares=None):
    """Rows of each comparison at each corner: the built tables against a rerun at half the step,
    at INV_X1's light-load points; with study, at the study points of the studied cells, at the
    reference points against a fixed fine step, and at the long points against a tenth of the
    step and ten times the window; with shares, given as steps an edge, the study points run
    fresh at each share against twice as many steps."""
    root = Path(root)
    chosen = [c for c in corners(root) if not corner_names or c.name in corner_names]
    if corner_names and len(chosen) != len(set(corner_names)):
        raise CharError(f"unknown corner among {', '.join(corner_names)}")
    names, points = (STUDIED, STUDY_POINTS) if study or shares else (CHECKED, LIGHT_LOADS)
    cells = char.load_cells(root, names)
    folder = root / "build" / "step"
    char.extract(root, cells, folder)
    worker = char.Characteriser(cells, chosen, folder, workers)
    found = {}
    for corner in chosen:
        stored = {cell.name: _stored(root, corner.name, cell.name) for cell in cells}
        if shares:
            for share in shares:
                scale = char.STEPS_AN_EDGE / share
                label = f"{share:g} steps an edge against {2 * share:g}"
                found[corner.name, label, False] = compare(
                    run_points(worker, cells, corner, stored, points, scale),
                    run_points(worker, cells, corner, stored, points, scale / 2))
            continue

        found[corner.name, "the built tables against half the step", False] = compare(
            _tables(cells, stored, points), run_points(worker, cells, corner, stored, points, 0.5))
        if study:
            reference = [cell for cell in cells if cell.name == REFERENCE_CELL]
            fine = run_points(worker, reference, corner, stored, REFERENCE_POINTS,
                              fixed=REFERENCE_STEP)
            found[corner.name, f"the built tables against a fixed step of "
                  f"{REFERENCE_STEP * 1e12:g} ps", True] = compare(
                _tables(reference, stored, REFERENCE_POINTS), fine)
            long = run_points(worker, cells, corner, stored, LONG_POINTS, LONG_STEP,
                              window=LONG_WINDOW)
            found[corner.name, f"the built tables against {LONG_STEP:g} of the step and "
                  f"{LONG_WINDOW:g} times the window", True] = compare(
                _tables(cells, stored, LONG_POINTS), long)
    return found, worker


def _describe(row):
    (cell, pin, edge, point), figure, before, after, bound = row
    unit = "fJ" if figure == "energy" else "ps"
    return (f"{figure} of {cell} {pin} {edge} at {point}: {before * 1000:.4f} {unit} against "
            f"{after * 1000:.4f} {unit}, change {(before - after) * 1000:+.4f} {unit}, limit "
            f"{bound * 1000:.4f} {unit}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ombra.char.step")
    parser.add_argument("--root", default=".")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--study", action="store_true",
                        help=f"the study: {', '.join(STUDIED)} at every input transition of the "
                        "two lightest loads and at the grid corners, two points against a "
                        f"{REFERENCE_STEP * 1e12:g} ps step, and three grid corners against "
                        f"{LONG_STEP:g} of the step and {LONG_WINDOW:g} times the window")
    parser.add_argument("--shares", help="steps an edge to try, as 20,30,40, each run fresh at "
                        "the study points against twice as many")
    args = parser.parse_args(argv)
    try:
        shares = [float(word) for word in args.shares.split(",")] if args.shares else None
        if shares and not all(share >= 1 for share in shares):
            raise ValueError("a share is at least one step an edge")
        found, worker = check(args.root, args.corner, args.jobs, args.study, shares)
    except (CharError, KitRootError, ValueError) as error:
        print(f"ombra.char.step: {error}", file=sys.stderr)
        return 1

    failed = 0
    for (corner, against, every), rows in found.items():
        bad = breaches(rows)
        failed += len(bad)
        share = max(abs(row[2] - row[3]) / row[4] for row in rows)
        print(f"{corner}: {against}, {len(rows)} figures, {len(bad)} past their limit; largest "
              f"share of a limit {share:.2f}")
        for figure in ("delay", "transition", "energy"):
            print(f"  largest {_describe(worst([r for r in rows if r[1] == figure]))}")
        for row in bad:
            print(f"  past the limit: {_describe(row)}")
        if every:
            for row in rows:
                print(f"  {_describe(row)}")
    points, transients = sum(worker.points.values()), sum(worker.transients.values())
    print(f"{points} points to the step rule in {transients} transients, "
          f"{sum(worker.seconds.values()):.1f} core-seconds of ngspice, "
          f"{sum(worker.repeated.values())} points run more than once")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
