import bisect
import concurrent.futures
import shutil
import subprocess
import time

import pytest

from conftest import ROOT, integral, project_copy
from ombra.cell import build, source
from ombra.char import characteriser as char
from ombra.char import kit_schematic
from ombra.char.datasheet import KIT_PINS
from ombra.char.grid import LOADS, SLEWS, TYPICAL, corners

# the booking convention of ombra/char/characteriser.py, restated so that the hand calculation
# does not lean on the characteriser's own constants
RAMP_START = 0.05e-9
EDGES_AFTER = 5
TOLERANCE_FJ = 0.05

# the hand calculation's run against the characteriser's: at most this share of the step, and at
# least this many times the window; the slow-ramp cases need the ramp's end, not a long tail
LONGER = 10
WINDOWS = {"stacked": 10, "buffer": 2, "inverter": 2}

EDGES = ("rise", "fall")

# a stacked cell whose supply current has not settled when the booked interval ends. Of
# OAI211_X1's arcs and side states at this point, C with A1, A2 and B high leaves the most charge
# above the DC current after the booked end (0.42 fJ to 80 ns on the output rise)
STACKED = "OAI211_X1"
SLOW = "slow_1p08V_125C"
STACKED_POINT = (6, 0)
STACKED_PIN = "C"
STACKED_STATE = (("A1", 1), ("A2", 1), ("B", 1))
STACKED_STEP = 1e-12
STACKED_WINDOW = 80e-9
TAIL_AT = 64e-9

# a slow ramp into a fast output, where the output's crossing plus EDGES_AFTER edges comes
# before the ramp's end
BUFFER = "sg13g2_buf_2"
SLOW_RAMP_POINT = (6, 0)
BUFFER_STEP = 0.25e-12
BUFFER_WINDOW = 10e-9
INVERTER = "sg13g2_inv_2"
INVERTER_STEP = 0.6e-12
INVERTER_WINDOW = 10e-9

NODES = {"VDD": "supply", "VSS": "ground", "VNW": "nwell", "VPW": "pwell"}


# the hand calculation's own bench

def _node(port):
    return NODES.get(port, port.lower())


def _header(subcircuit, netlist, ports, corner, title):
    models = char.kit_models() / "models"
    vdd = corner.vdd
    return [f"* {subcircuit} {title}",
            f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
            f".temp {corner.temp:g}",
            f".include \"{netlist}\"",
            f"xcell {' '.join(_node(port) for port in ports)} {subcircuit}",
            f"vsupply supply 0 {vdd:g}",
            f"vnwell nwell 0 {vdd:g}",
            "vground ground 0 0",
            "vpwell pwell 0 0",
            ".options method=trap reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-18"]


def supply_deck(subcircuit, netlist, ports, corner, levels, pin):
    """Two operating points: the side inputs at their levels and pin low, then pin high."""
    vdd = corner.vdd
    lines = _header(subcircuit, netlist, ports, corner, "supply current of both input states")
    lines += [f"v{name.lower()} {name.lower()} 0 {value * vdd:g}"
              for name, value in {**levels, pin: 0}.items()]
    lines += [".control", "op", "let supply = -(i(vsupply) + i(vnwell))", "echo \"low $&supply\"",
              f"alter v{pin.lower()} {vdd:g}", "op", "let supply = -(i(vsupply) + i(vnwell))",
              "echo \"high $&supply\"", ".endc", ".end", ""]
    return "\n".join(lines)


def ramp_deck(subcircuit, netlist, ports, corner, levels, pin, rising, slew, load, step, stop):
    """One rail-to-rail ramp on pin from RAMP_START, of slew / 0.6, the side inputs held."""
    vdd = corner.vdd
    ramp = slew / 0.6 * 1e-9
    first, last = (0, vdd) if rising else (vdd, 0)
    lines = _header(subcircuit, netlist, ports, corner, "ramp for the booking hand calculation")
    lines += [f"v{name.lower()} {name.lower()} 0 {value * vdd:g}" for name, value in levels.items()]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 {first:g} {RAMP_START:.6e} {first:g} "
              f"{RAMP_START + ramp:.6e} {last:g})",
              f"cload {_node(output(ports))} 0 {load * 1e-12:.6e}",
              ".control",
              f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"wrdata wave.txt v({pin.lower()}) v({_node(output(ports))}) i(vsupply) i(vnwell)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def output(ports):
    found = [port for port in ports if port in ("Y", "X")]
    if len(found) != 1:
        pytest.fail(f"ports {ports} name no single output")
    return found[0]


def ngspice(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(char.spiceinit())
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"ngspice failed on {folder / 'deck.sp'}: "
                    f"{done.stdout[-400:]}{done.stderr[-400:]}")
    return done.stdout


def supplies(text, folder):
    found = {}
    for line in ngspice(text, folder).splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("low", "high"):
            found[words[0]] = float(words[1])
    if set(found) != {"low", "high"}:
        pytest.fail(f"{folder / 'deck.sp'}: no supply current of both input states")
    return found


def wave(text, folder, stop):
    ngspice(text, folder)
    path = folder / "wave.txt"
    if not path.is_file():
        pytest.fail(f"ngspice wrote no {path}")
    lines = path.read_text().split("\n")
    if len(lines[0].split()) != 5 or lines[0].split()[0] != "time":
        pytest.fail(f"{path}: columns {lines[0].split()}")
    columns = list(zip(*[[float(word) for word in line.split()] for line in lines[1:] if line]))
    if not columns or columns[0][-1] < stop * (1 - 1e-9):
        pytest.fail(f"{path} ends before {stop * 1e9:g} ns")
    return dict(zip(("time", "in", "out", "vdd", "vnw"), columns))


# crossings on the written samples

def crossing(samples, key, level):
    times, values = samples["time"], samples[key]
    for k in range(len(times) - 1):
        if (values[k] - level) * (values[k + 1] - level) < 0:
            slope = (values[k + 1] - values[k]) / (times[k + 1] - times[k])
            return times[k] + (level - values[k]) / slope
    pytest.fail(f"v({key}) does not cross {level:g} V")


def value_at(samples, key, moment):
    times, values = samples["time"], samples[key]
    k = min(max(bisect.bisect_right(times, moment) - 1, 0), len(times) - 2)
    slope = (values[k + 1] - values[k]) / (times[k + 1] - times[k])
    return values[k] + slope * (moment - times[k])


def current_at(samples, moment):
    return -(value_at(samples, "vdd", moment) + value_at(samples, "vnw", moment))


def booking(samples, edge, vdd, load, slew, before, after, until=None):
    """One output edge's energy in fJ, booked from RAMP_START to the later of the ramp's end and
    the output's 50% crossing plus EDGES_AFTER rail-to-rail edges, or to until (s) where given,
    less the DC supply current of each side of the input's 50% crossing; with the ends in s."""
    ramp_end = RAMP_START + slew / 0.6 * 1e-9
    t_in = crossing(samples, "in", vdd / 2)
    t_out = crossing(samples, "out", vdd / 2)
    low, high = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    transition = abs(crossing(samples, "out", high * vdd) - crossing(samples, "out", low * vdd))
    after_edges = t_out + EDGES_AFTER * transition / 0.6
    stop = max(ramp_end, after_edges) if until is None else until
    delivered = -sum(integral(samples, key, RAMP_START, stop) for key in ("vdd", "vnw"))
    leaked = before * (t_in - RAMP_START) + after * (stop - t_in)
    swing = value_at(samples, "out", stop) - value_at(samples, "out", RAMP_START)
    charged = load * 1e-12 * swing if edge == "rise" else 0.0
    return {"energy": vdd * (delivered - leaked - charged) * 1e15, "booked": stop,
            "ramp_end": ramp_end, "after_edges": after_edges}


def hand_energies(subcircuit, netlist, ports, corner, levels, pin, positive, point, step, stop,
                  folder):
    """Both output edges booked from a long run each, with the DC supply current of both input
    states from their operating points; {edge: figures}."""
    slew, load = SLEWS[point[0]], LOADS[point[1]]
    dc = supplies(supply_deck(subcircuit, netlist, ports, corner, levels, pin), folder / "supply")

    def one(edge):
        rising = (edge == "rise") == positive
        samples = wave(ramp_deck(subcircuit, netlist, ports, corner, levels, pin, rising, slew,
                                 load, step, stop), folder / edge, stop)
        before, after = (dc["low"], dc["high"]) if rising else (dc["high"], dc["low"])
        figures = booking(samples, edge, corner.vdd, load, slew, before, after)
        figures["short"] = booking(samples, edge, corner.vdd, load, slew, before, after,
                                   figures["after_edges"])["energy"]
        figures["to_the_end"] = booking(samples, edge, corner.vdd, load, slew, before, after,
                                        stop)["energy"]
        figures.update(samples=samples, supply_after=after, step=step, window=stop,
                       points=len(samples["time"]))
        return figures

    with concurrent.futures.ThreadPoolExecutor(len(EDGES)) as pool:
        return dict(zip(EDGES, pool.map(one, EDGES)))


def characterised(cell, corner, points, folder):
    """ombra char's figures at a few points, by its own path; {edge: figures}."""
    worker = char.Characteriser([cell], [corner], folder, workers=2)
    job = worker._job(cell, corner, points)
    rows, = worker.run_transients([job])
    return {point.edge: figures for point, figures in zip(job.points, char.measured(job, rows))}


def corner_named(name):
    found = [corner for corner in corners(ROOT) if corner.name == name]
    if not found:
        pytest.fail(f"signoff/ombra.limits.toml has no corner {name}")
    return found[0]


def kit_ports(path, subcircuit):
    words = path.read_text().split("\n", 1)[0].split()
    if words[:2] != [".subckt", subcircuit]:
        pytest.fail(f"{path} does not begin with the subcircuit {subcircuit}")
    return words[2:]


def summary(title, ours, hand, seconds):
    lines = [f"\n{title}; {seconds}"]
    for edge in EDGES:
        mine, theirs = ours[edge]["energy"] * 1e3, hand[edge]["energy"]
        lines.append(f"  {edge}: ombra char {mine:.4f} fJ, hand {theirs:.4f} fJ, difference "
                     f"{mine - theirs:+.4f} fJ; hand booked to {hand[edge]['booked'] * 1e9:.4f} ns "
                     f"over {hand[edge]['points']} points of {hand[edge]['step'] * 1e12:g} ps "
                     f"to {hand[edge]['window'] * 1e9:g} ns")
    print("\n".join(lines))


def compare(ours, hand, label):
    mine = ours["energy"] * 1e3
    difference = mine - hand["energy"]
    assert abs(difference) <= TOLERANCE_FJ, (
        f"{label}: ombra char's energy differs from the long run's by {difference:+.4f} fJ "
        f"(char {mine:.4f} fJ, hand {hand['energy']:.4f} fJ; at most {TOLERANCE_FJ} fJ)")


# OAI211_X1 at the slow corner

@pytest.fixture(scope="module")
def stacked(tmp_path_factory):
    """OAI211_X1 in its own copy, built and extracted as the extractable fixture has INV_X1."""
    start = time.monotonic()
    root = project_copy(tmp_path_factory.mktemp("stacked"), [STACKED])
    build.build_cell(STACKED, root)
    shutil.copytree(ROOT / "signoff", root / "signoff")
    (root / "lef").mkdir()
    shutil.copy(root / "build" / "cdl" / f"{STACKED}.cdl", root / "cells")
    shutil.copy(root / "build" / "lef" / f"{STACKED}.lef", root / "lef")
    cells = char.load_cells(root, [STACKED])
    char.extract(root, cells, root / "build" / "booking")
    return root, cells[0], time.monotonic() - start


@pytest.fixture(scope="module")
def stacked_energies(stacked):
    root, cell, built = stacked
    corner = corner_named(SLOW)
    arc = next(arc for arc in cell.arcs if arc.pin == STACKED_PIN)
    if STACKED_STATE not in arc.states:
        pytest.fail(f"{STACKED_STATE} is not a side state of {STACKED} {STACKED_PIN}")
    start = time.monotonic()
    points = [char.Point(STACKED_PIN, edge, STACKED_STATE, *STACKED_POINT) for edge in EDGES]
    ours = characterised(cell, corner, points, root / "build" / "booking" / "char")
    middle = time.monotonic()
    hand = hand_energies(cell.name, cell.netlist, cell.ports, corner, dict(STACKED_STATE),
                         STACKED_PIN, arc.sense == "positive_unate", STACKED_POINT, STACKED_STEP,
                         STACKED_WINDOW, root / "build" / "booking" / "hand")
    slew, load = SLEWS[STACKED_POINT[0]], LOADS[STACKED_POINT[1]]
    summary(f"{STACKED} {STACKED_PIN} with {dict(STACKED_STATE)} at {SLOW}, {slew} ns, "
            f"{load * 1e3:g} fF", ours, hand,
            f"built and extracted in {built:.1f} s, ombra char {middle - start:.1f} s, "
            f"hand runs {time.monotonic() - middle:.1f} s")
    for edge in EDGES:
        figures = hand[edge]
        after_ramp = figures["ramp_end"] + 0.5e-9
        print(f"  {edge}: supply {current_at(figures['samples'], after_ramp) * 1e9:.3f} nA 0.5 ns "
              f"after the ramp, {current_at(figures['samples'], TAIL_AT) * 1e9:.3f} nA at "
              f"{TAIL_AT * 1e9:g} ns, {figures['supply_after'] * 1e9:.4f} nA at DC; booked to "
              f"the run's end instead {figures['to_the_end']:.4f} fJ "
              f"({figures['to_the_end'] - figures['energy']:+.4f} fJ)")
    return ours, hand


@pytest.mark.parametrize("edge", EDGES)
def test_stacked_energy_against_a_long_run(stacked_energies, edge):
    ours, hand = stacked_energies
    compare(ours[edge], hand[edge], f"{STACKED} {STACKED_PIN} {edge}")


# the kit's buf_2 and inv_2 at the slowest ramp and 1 fF

@pytest.fixture(scope="module")
def buffer_energies(tmp_path_factory):
    folder = tmp_path_factory.mktemp("buffer")
    corner = corner_named(TYPICAL)
    kit = folder / f"{BUFFER}.spice"
    kit.write_text(kit_schematic.subcircuit(BUFFER))

    # the bench names the output Y, and kit_schematic takes only inverting networks, so the
    # kit's buffer is wrapped with its X as Y and its one arc is given directly
    wrapped = folder / f"{BUFFER}_y.spice"
    wrapped.write_text(kit.read_text() + f".subckt {BUFFER}_y Y A VDD VSS\n"
                       f"xbuffer Y A VDD VSS {BUFFER}\n.ends\n")
    cell = char.Cell(f"{BUFFER}_y", "gate", ["A"], "A", None, None, wrapped.resolve(),
                     ["Y", "A", "VDD", "VSS"], [char.Arc("A", "positive_unate", ((),))])
    start = time.monotonic()
    points = [char.Point("A", edge, (), *SLOW_RAMP_POINT) for edge in EDGES]
    ours = characterised(cell, corner, points, folder / "char")
    middle = time.monotonic()
    hand = hand_energies(BUFFER, kit.resolve(), kit_ports(kit, BUFFER), corner, {}, "A", True,
                         SLOW_RAMP_POINT, BUFFER_STEP, BUFFER_WINDOW, folder / "hand")
    slew, load = SLEWS[SLOW_RAMP_POINT[0]], LOADS[SLOW_RAMP_POINT[1]]
    summary(f"{BUFFER} (wrapped, ombra char's bench) at {TYPICAL}, {slew} ns, {load * 1e3:g} fF",
            ours, hand, f"ombra char {middle - start:.1f} s, hand runs "
            f"{time.monotonic() - middle:.1f} s")
    short_window(hand)
    return ours, hand


@pytest.fixture(scope="module")
def inverter_energies(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter")
    corner = corner_named(TYPICAL)
    src = source.load("INV_X1", ROOT)
    request = kit_schematic.Request("INV_X1", INVERTER, list(src.net.inputs), src.net.pull_down,
                                    (SLOW_RAMP_POINT,))
    start = time.monotonic()
    results, _ = kit_schematic.characterise([request], [corner], folder / "char", KIT_PINS,
                                            workers=2)
    timing = results[TYPICAL, "INV_X1"]["timing"]
    ours = {edge: timing["A", edge, SLOW_RAMP_POINT] for edge in EDGES}
    middle = time.monotonic()
    kit = folder / f"{INVERTER}.spice"
    kit.write_text(kit_schematic.subcircuit(INVERTER))
    hand = hand_energies(INVERTER, kit.resolve(), kit_ports(kit, INVERTER), corner, {}, "A", False,
                         SLOW_RAMP_POINT, INVERTER_STEP, INVERTER_WINDOW, folder / "hand")
    slew, load = SLEWS[SLOW_RAMP_POINT[0]], LOADS[SLOW_RAMP_POINT[1]]
    summary(f"{INVERTER} through kit_schematic at {TYPICAL}, {slew} ns, {load * 1e3:g} fF", ours,
            hand, f"kit_schematic {middle - start:.1f} s, hand runs "
            f"{time.monotonic() - middle:.1f} s")
    short_window(hand)
    return ours, hand


def short_window(hand):
    for edge in EDGES:
        figures = hand[edge]
        print(f"  {edge}: the crossing plus {EDGES_AFTER} edges at "
              f"{figures['after_edges'] * 1e9:.4f} ns, the ramp's end at "
              f"{figures['ramp_end'] * 1e9:.4f} ns; booked to the former {figures['short']:.4f} fJ "
              f"({(figures['short'] - figures['energy']) / figures['energy'] * 100:+.2f}%)")


SLOW_RAMP_CASES = {"buffer": BUFFER, "inverter": INVERTER}


@pytest.mark.parametrize("case", SLOW_RAMP_CASES)
@pytest.mark.parametrize("edge", EDGES)
def test_slow_ramp_booked_past_the_ramp(request, case, edge):
    ours, hand = request.getfixturevalue(f"{case}_energies")
    ours, hand = ours[edge], hand[edge]
    label = f"{SLOW_RAMP_CASES[case]} {edge}"
    assert hand["after_edges"] < hand["ramp_end"], (
        f"{label}: the output's crossing plus {EDGES_AFTER} edges no longer comes before the "
        f"ramp's end, so this point does not exercise the ramp's end")
    print(f"\n{label}: ombra char booked to {ours['booked'] * 1e9:.4f} ns, the ramp ends at "
          f"{hand['ramp_end'] * 1e9:.4f} ns, the crossing plus {EDGES_AFTER} edges at "
          f"{hand['after_edges'] * 1e9:.4f} ns")

    # ngspice echoes the booked end to six significant figures
    assert ours["booked"] >= hand["ramp_end"] - 1e-14, (
        f"{label}: ombra char books the energy to {ours['booked'] * 1e9:.4f} ns, before the "
        f"ramp's end at {hand['ramp_end'] * 1e9:.4f} ns")


@pytest.mark.parametrize("case", SLOW_RAMP_CASES)
@pytest.mark.parametrize("edge", EDGES)
def test_slow_ramp_energy_against_a_long_run(request, case, edge):
    ours, hand = request.getfixturevalue(f"{case}_energies")
    compare(ours[edge], hand[edge], f"{SLOW_RAMP_CASES[case]} {edge}")


# the long runs against the characteriser's own

@pytest.mark.parametrize("case", ["stacked", "buffer", "inverter"])
@pytest.mark.parametrize("edge", EDGES)
def test_long_runs_outlast_the_characteriser(request, case, edge):
    ours, hand = request.getfixturevalue(f"{case}_energies")
    ours, hand = ours[edge], hand[edge]
    print(f"\n{case} {edge}: ombra char's step {ours['step'] * 1e12:.3f} ps and window "
          f"{ours['stop'] * 1e9:.3f} ns, the long run's {hand['step'] * 1e12:g} ps and "
          f"{hand['window'] * 1e9:g} ns")
    assert hand["window"] >= WINDOWS[case] * ours["stop"], (
        f"{case} {edge}: the long run's window of {hand['window'] * 1e9:g} ns is shorter than "
        f"{WINDOWS[case]} times ombra char's {ours['stop'] * 1e9:.3f} ns")
    assert hand["step"] <= ours["step"] / LONGER, (
        f"{case} {edge}: the long run's step of {hand['step'] * 1e12:g} ps is longer than a "
        f"{LONGER}th of ombra char's {ours['step'] * 1e12:.3f} ps")
