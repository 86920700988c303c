import bisect
import subprocess

import pytest

from conftest import integral
from ombra.char import characteriser as char
from ombra.char.grid import LOADS, SLEWS, TYPICAL, corners

POINT = (1, 1)
TOLERANCE_FJ = 0.15

# one input pulse, in ns: A rises at RISE_AT and falls at FALL_AT
RISE_AT, FALL_AT, STOP = 0.5, 3.5, 6.5
STEP_PS = 0.1
WINDOWS = {"fall": (RISE_AT - 0.1, FALL_AT - 0.1), "rise": (FALL_AT - 0.1, STOP - 0.1)}
SETTLED = {"fall": ((0.1, RISE_AT - 0.1), (FALL_AT - 0.4, FALL_AT - 0.1)),
           "rise": ((FALL_AT - 0.4, FALL_AT - 0.1), (STOP - 0.4, STOP - 0.1))}


@pytest.fixture(scope="module")
def extracted(extractable):
    root = extractable
    cells = char.load_cells(root, ["INV_X1"])
    char.extract(root, cells, root / "build" / "energy")
    corner = next(corner for corner in corners(root) if corner.name == TYPICAL)
    return root, cells[0], corner


# the hand calculation's own bench

def pulse_deck(cell, corner, slew, load):
    ramp = slew / 0.6
    vdd = corner.vdd
    models = char.kit_models() / "models"
    nodes = {"A": "a", "Y": "y", "VDD": "supply", "VSS": "ground", "VNW": "nwell", "VPW": "pwell"}
    return "\n".join([
        f"* {cell.name} pulse for the energy hand calculation",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".include \"{cell.netlist}\"",
        f"xcell {' '.join(nodes[port] for port in cell.ports)} {cell.name}",
        f"vsupply supply 0 {vdd:g}",
        f"vnwell nwell 0 {vdd:g}",
        "vground ground 0 0",
        "vpwell pwell 0 0",
        f"vin a 0 pwl(0 0 {RISE_AT}n 0 {RISE_AT + ramp:.6f}n {vdd:g} {FALL_AT}n {vdd:g} "
        f"{FALL_AT + ramp:.6f}n 0)",
        f"cload y 0 {load * 1e3:g}f",
        ".options method=trap reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-18",
        ".control",
        f"tran {STEP_PS}p {STOP}n 0 {STEP_PS}p",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "wrdata wave.txt v(a) v(y) i(vsupply) i(vnwell)",
        ".endc", ".end", ""])


def simulate(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(char.spiceinit())
    (folder / "pulse.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True,
                          text=True)
    if done.returncode != 0 or not (folder / "wave.txt").is_file():
        pytest.fail(f"ngspice failed on {folder / 'pulse.sp'}: "
                    f"{done.stdout[-400:]}{done.stderr[-400:]}")
    lines = (folder / "wave.txt").read_text().split("\n")
    names = lines[0].split()
    if names != ["time", "v(a)", "v(y)", "i(vsupply)", "i(vnwell)"]:
        pytest.fail(f"{folder / 'wave.txt'}: columns {names}")
    columns = list(zip(*[[float(word) for word in line.split()] for line in lines[1:] if line]))
    if not columns or columns[0][-1] < STOP * 1e-9 * (1 - 1e-9):
        pytest.fail(f"{folder / 'wave.txt'} ends before {STOP} ns")
    return dict(zip(("time", "a", "y", "vdd", "vnw"), columns))


def mean(wave, key, span):
    start, stop = span[0] * 1e-9, span[1] * 1e-9
    return integral(wave, key, start, stop) / (stop - start)


def crossing(wave, key, level, span):
    times, values = wave["time"], wave[key]
    for k in range(bisect.bisect_left(times, span[0] * 1e-9), len(times) - 1):
        if times[k] > span[1] * 1e-9:
            break
        if (values[k] - level) * (values[k + 1] - level) < 0:
            slope = (values[k + 1] - values[k]) / (times[k + 1] - times[k])
            return times[k] + (level - values[k]) / slope
    pytest.fail(f"v({key}) does not cross {level} V between {span[0]} and {span[1]} ns")


def hand_energy(wave, edge, vdd, load, slew):
    """One edge's energy in fJ by the design's convention, from the sampled VDD and VNW currents:
    booked from the ramp's start to the later of its end and the output's 50% crossing plus
    EDGES_AFTER edges, less the settled current of each side of the input's crossing."""
    ramp = slew / 0.6 * 1e-9
    start = (RISE_AT if edge == "fall" else FALL_AT) * 1e-9
    span = WINDOWS[edge]
    t_in = crossing(wave, "a", vdd / 2, span)
    t_out = crossing(wave, "y", vdd / 2, span)
    low, high = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    output_edge = abs(crossing(wave, "y", high * vdd, span) - crossing(wave, "y", low * vdd, span)) / 0.6
    stop = max(start + ramp, t_out + char.EDGES_AFTER * output_edge)
    before, after = SETTLED[edge]
    delivered = -sum(integral(wave, key, start, stop) for key in ("vdd", "vnw"))
    leaked = -sum(mean(wave, key, before) * (t_in - start) + mean(wave, key, after) * (stop - t_in)
                  for key in ("vdd", "vnw"))
    swing = value_at(wave, "y", stop) - value_at(wave, "y", start)
    charged = load * swing if edge == "rise" else 0.0
    return vdd * (delivered - leaked - charged) * 1e15


def value_at(wave, key, moment):
    times, values = wave["time"], wave[key]
    k = min(max(bisect.bisect_right(times, moment) - 1, 0), len(times) - 2)
    slope = (values[k + 1] - values[k]) / (times[k + 1] - times[k])
    return values[k] + slope * (moment - times[k])


@pytest.fixture(scope="module")
def energies(extracted):
    root, cell, corner = extracted
    slew, load = SLEWS[POINT[0]], LOADS[POINT[1]]
    wave = simulate(pulse_deck(cell, corner, slew, load), root / "build" / "energy" / "pulse")
    hand = {edge: hand_energy(wave, edge, corner.vdd, load * 1e-12, slew) for edge in ("rise", "fall")}

    # ombra char's own path at the same point, both edges in one job as the kit schematic runs them
    worker = char.Characteriser([cell], [corner], root / "build" / "energy" / "char", workers=2)
    points = [char.Point("A", edge, (), *POINT) for edge in ("rise", "fall")]
    job = worker._job(cell, corner, points)
    rows, = worker.run_transients([job])
    ours = {point.edge: figures["energy"] * 1e3
            for point, figures in zip(job.points, char.measured(job, rows))}
    print(f"\nINV_X1 at {TYPICAL}, {slew} ns, {load * 1e3:g} fF: hand rise {hand['rise']:.4f} fJ, "
          f"fall {hand['fall']:.4f} fJ over {len(wave['time'])} points; ombra char rise "
          f"{ours['rise']:.4f} fJ, fall {ours['fall']:.4f} fJ")
    return hand, ours


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_energy_against_the_hand_calculation(energies, edge):
    hand, ours = energies
    difference = ours[edge] - hand[edge]
    assert abs(difference) <= TOLERANCE_FJ, (
        f"ombra char's {edge} energy differs from the hand calculation by {difference:.4f} fJ "
        f"(char {ours[edge]:.4f} fJ, hand {hand[edge]:.4f} fJ; at most {TOLERANCE_FJ} fJ)")


def test_energy_sum_against_the_hand_calculation(energies):
    hand, ours = energies
    difference = sum(ours.values()) - sum(hand.values())
    assert abs(difference) <= TOLERANCE_FJ, (
        f"ombra char's rise plus fall energy differs from the hand calculation by "
        f"{difference:.4f} fJ (at most {TOLERANCE_FJ} fJ)")
