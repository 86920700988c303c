import contextlib
import io
import json
import shutil

import pytest

from conftest import ROOT, project_copy
from ombra.cell import source
from ombra.char import characteriser as char
from ombra.char import liberty, wiring
from ombra.char.grid import TYPICAL, corners
from ombra.char.kit_schematic import KitSchematicError
from ombra.char.liberty import parse_liberty

CASES = ROOT / "tests" / "cases"
ENERGY_POINT, FAST_POINT = wiring.ENERGY_POINTS
TYPICAL_CORNER = char.Corner(TYPICAL, "tt", 1.2, 25)


# synthetic results

def _edges(energy, capacitance=4.0, delay=0.1):
    return {edge: {"energy": energy / 2, "capacitance": capacitance, "delay": delay,
                   "transition": delay / 2} for edge in wiring.EDGES}


def _found(cell, runs):
    """Results of every point from {(pin, state): (ours, kit)}, each an _edges() mapping."""
    found = {}
    for (pin, state), (ours, kit) in runs.items():
        for point in wiring.POINTS:
            found[wiring.Bench(cell.name, pin, state, *point, bool(cell.kit))] = {
                "ours": ours, "kit": kit}
    return found


def _arcs(inputs):
    return {pin: char.Arc(pin, "negative_unate", ()) for pin in inputs}


def _cell(arrangement="split", kit="kit_x1", inputs=("A", "B")):
    return wiring.Cell("TEST_X1", list(inputs), _arcs(inputs), arrangement, None, None, kit)


@pytest.mark.parametrize("arrangement, limit", [("compact", 1.15), ("split", 1.30),
                                                ("short", 1.30)])
@pytest.mark.parametrize("offset, expected", [(1e-4, "miss"), (-1e-4, "meets")],
                         ids=["past", "within"])
def test_energy_target_at_its_limit(arrangement, limit, offset, expected):
    cell = _cell(arrangement, inputs=("A",))
    found = _found(cell, {("A", ()): (_edges(limit + offset), _edges(1.0))})
    data = wiring.summary(cell, found)
    for point in wiring.ENERGY_POINTS:
        entry = data["energy"][wiring.label(point)]
        assert entry["limit"] == limit
        assert entry["verdict"] == expected, entry


@pytest.mark.parametrize("offset, expected", [(1e-4, "miss"), (-1e-4, "meets")],
                         ids=["past", "within"])
def test_capacitance_target_at_its_limit(offset, expected):
    cell = _cell(inputs=("A",))
    ours = _edges(1.0, capacitance=4.0 * (1.05 + offset))
    found = _found(cell, {("A", ()): (ours, _edges(1.0, capacitance=4.0))})
    data = wiring.summary(cell, found)
    assert data["capacitance"]["limit"] == 1.05
    assert data["capacitance"]["verdict"] == expected
    assert data["capacitance"]["pins"]["A"]["verdict"] == expected


@pytest.mark.parametrize("order", [0, 1])
def test_largest_picks_in_either_order(order):
    # B with A=1 has the larger ratio but the smaller energy; B with A=0 the larger capacitance
    # and the slower arc
    runs = [(("A", (("B", 1),)), (_edges(5.0, 4.1, 0.20), _edges(4.0, 4.0))),
            (("B", (("A", 0),)), (_edges(6.0, 4.4, 0.30), _edges(5.0, 4.0))),
            (("B", (("A", 1),)), (_edges(5.5, 4.2, 0.25), _edges(4.0, 4.0)))]
    if order:
        runs.reverse()
    data = wiring.summary(_cell(), _found(_cell(), dict(runs)))
    energy = data["energy"][wiring.label(ENERGY_POINT)]
    assert (energy["pin"], energy["state"], energy["ratio"]) == ("B", "A=1", 5.5 / 4.0)
    assert energy["pins"]["A"]["ratio"] == 5.0 / 4.0
    assert data["capacitance"]["pins"]["B"]["ours"] == 4.4
    assert data["capacitance"]["pin"] == "B"
    slowest = data["timing"][wiring.label(wiring.TIMING_POINTS[0])]["rise"]
    assert (slowest["pin"], slowest["state"], slowest["delay"]) == ("B", "A=0", 0.30)


@pytest.mark.parametrize("slower", wiring.EDGES)
def test_edges_kept_apart_in_either_order(slower):
    other = next(edge for edge in wiring.EDGES if edge != slower)
    ours = {slower: {"energy": 2.0, "delay": 0.2, "transition": 0.09, "capacitance": 4.4},
            other: {"energy": 1.0, "delay": 0.1, "transition": 0.04, "capacitance": 4.0}}
    kit = {edge: {**figures, "capacitance": 4.0} for edge, figures in ours.items()}
    cell = _cell(inputs=("A",))
    data = wiring.summary(cell, _found(cell, {("A", ()): (ours, kit)}))

    # summary
    larger_input = "fall" if slower == "rise" else "rise"
    row = data["capacitance"]["pins"]["A"]
    assert row["input_edges"]["ours"] == {larger_input: 4.4, slower: 4.0}
    assert (row["ours"], row["kit"], data["capacitance"]["ratio"]) == (4.4, 4.0, 4.4 / 4.0)
    for point in wiring.TIMING_POINTS:
        timing = data["timing"][wiring.label(point)]
        for edge in wiring.EDGES:
            assert (timing[edge]["delay"], timing[edge]["transition"]) == (
                ours[edge]["delay"], ours[edge]["transition"])

    # table
    lines = wiring.table([{**data, "output_ground_ff": 1.0, "output_coupling_ff": {"A": 0.3}}])
    for point in wiring.TIMING_POINTS:
        for edge in wiring.EDGES:
            start = f"  {wiring.label(point):<21}  {edge:<4} A  "
            printed = [line for line in lines.splitlines() if line.startswith(start)]
            assert len(printed) == 1 and printed[0].split()[-2:] == [
                f"{ours[edge]['delay']:.4f}", f"{ours[edge]['transition']:.4f}"], printed


def test_cell_without_a_kit_cell_has_no_ratio():
    cell = wiring.Cell("TEST_X1", ["A"], _arcs(["A"]), "split", None, None, "",
                       "the kit has no TEST")
    data = wiring.summary(cell, _found(cell, {("A", ()): (_edges(5.0), None)}))
    entry = data["energy"][wiring.label(ENERGY_POINT)]
    assert entry["verdict"] is None and "ratio" not in entry and "kit" not in entry
    assert "no kit figure: the kit has no TEST" in wiring.table([{
        **data, "output_ground_ff": 1.0, "output_coupling_ff": {"A": 0.3}}])


def test_figures_by_hand():
    # the bench books energy as ombra char does, from the ramp's start to the booked end, less
    # the DC supply current of the input state before the input's crossing and of the one
    # after it; A falls for the rising output and rises for the falling one
    cell = _cell(inputs=("A",))
    bench = wiring.Bench(cell.name, "A", (), *ENERGY_POINT, False)
    job = wiring.copy_job(cell, TYPICAL_CORNER, bench, {(0,): 2e-6, (1,): 0.5e-6})
    crossing, booked = 0.5e-9, 1.5e-9
    levels = {"rise": (0.03, 1.17), "fall": (1.17, 0.03)}
    rows = [[crossing, 0.6e-9, 0.55e-9, 0.65e-9, -35e-15, -1e-15, -5e-15, *levels[edge],
             booked, wiring.STEP, 3e-9] for edge in wiring.EDGES]
    found = wiring.figures(job, rows)

    # hand figures
    lead = 0.45e-9
    leaked = {"rise": (0.5e-6 * lead + 2e-6 * 1.0e-9) * 1e15,
              "fall": (2e-6 * lead + 0.5e-6 * 1.0e-9) * 1e15}
    charged = {"rise": 23.4 * 1.14, "fall": 0.0}
    for edge in wiring.EDGES:
        ours = found[edge]
        assert ours["energy"] == pytest.approx(1.2 * (36.0 - leaked[edge] - charged[edge]),
                                               rel=1e-12)
        assert ours["capacitance"] == pytest.approx(5.0 / 1.2, rel=1e-12)
        assert ours["delay"] == pytest.approx(0.1, rel=1e-12)
        assert ours["transition"] == pytest.approx(0.1, rel=1e-12)


# missing and garbled inputs

LINE = " ".join(["1e-10"] * 11)


@pytest.mark.parametrize("text, words", [
    ("", "no result for run 0"),
    (f"ombra 0 {LINE} 3e-9\n", "no result for run 1"),
    (f"ombra 0 {LINE} 3e-9\nombra 1 {LINE} nan\n", "missing measurement"),
    (f"ombra 0 {LINE} 3e-9\nombra 1 {LINE}\n", "missing measurement"),
    (f"ombra 0 {LINE} 3e-9\nombra one {LINE} 3e-9\n", "unreadable line"),
], ids=["empty", "missing", "nan", "short", "garbled"])
def test_missing_or_garbled_ngspice_line_fails(text, words):
    bench = wiring.Bench("INV_X1", "A", (), *ENERGY_POINT, False)
    with pytest.raises(wiring.WiringError, match=words):
        wiring.read(text, bench, {"ours": None}, 3e-9, "ngspice.log")


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="'nongspice'.* not on PATH"):
        wiring.simulate("* empty\n.end\n", tmp_path, "nongspice")


def _root(tmp_path, case):
    (tmp_path / "cells").mkdir(parents=True)
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    shutil.copy(CASES / case, tmp_path / "cells" / "INV_X1.yaml")
    return tmp_path


def test_missing_kit_subcircuit_fails(tmp_path, capsys):
    root = _root(tmp_path, "INV_X1_nokit.yaml")
    assert wiring.main(["INV_X1", "--root", str(root)]) == 1
    assert "holds no subcircuit nokit" in capsys.readouterr().err
    with pytest.raises(KitSchematicError, match="holds no subcircuit nokit"):
        wiring.prepare(root, ["INV_X1"], tmp_path / "build")


def test_arrangement_from_the_source(tmp_path):
    assert wiring.source_keys(ROOT, "INV_X1")[0] == "compact"
    assert wiring.source_keys(ROOT, "AOI21_X1")[0] == "split"
    assert wiring.source_keys(_root(tmp_path / "compact", "INV_X1_compact.yaml"),
                              "INV_X1") == ("compact", "sg13g2_inv_1", "")
    with pytest.raises(source.SourceError, match="arrangement must be split, short, compact"):
        wiring.source_keys(_root(tmp_path / "folded", "INV_X1_folded.yaml"), "INV_X1")


def test_unknown_kit_view_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="unknown kit view 'folded'"):
        wiring.prepare(ROOT, ["INV_X1"], tmp_path, "folded")


def test_kit_layout_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(wiring.WiringError, match="signoff is not on PATH"):
        wiring.kit_layouts(ROOT, ["sg13g2_inv_1"], tmp_path)


def test_kit_layout_of_a_cell_the_kit_lacks_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="signoff extract of the kit's cells failed"):
        wiring.kit_layouts(ROOT, ["nokit_inv_1"], tmp_path)


def test_kit_layout_is_extracted_with_its_own_ports(tmp_path):
    found = wiring.kit_layouts(ROOT, ["sg13g2_inv_1"], tmp_path)
    text = found["sg13g2_inv_1"].read_text()
    assert sorted(char._netlist_ports(found["sg13g2_inv_1"], "sg13g2_inv_1")) == \
        ["A", "VDD", "VSS", "Y"]
    assert "pre_layout=0" in text


def test_capacitors_read_and_garbled():
    path = CASES / "wiring_capacitors.spice"
    ground, coupling = wiring.output_capacitance(path, "SCALED_X1", ["A"])
    assert ground == pytest.approx(1.5e-15) and coupling == {"A": pytest.approx(0.25e-15)}
    with pytest.raises(wiring.WiringError, match="unreadable value '0.2x'"):
        wiring.output_capacitance(path, "GARBLED_X1", ["A"])
    with pytest.raises(wiring.WiringError, match="no capacitor on Y in BARE_X1"):
        wiring.output_capacitance(path, "BARE_X1", ["A"])


# one run on the extracted INV_X1

@pytest.fixture(scope="module")
def inverter(extractable):
    root = extractable
    path = root / "build" / "wiring.json"
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = wiring.main(["INV_X1", "--root", str(root), "--jobs", "1", "--json", str(path)])
    print(printed.getvalue())
    assert status == 0
    return root, json.loads(path.read_text())[0]


def test_inverter_run(inverter):
    _, data = inverter
    assert data["kit"] == "sg13g2_inv_1" and data["arrangement"] == "compact"
    for point in wiring.ENERGY_POINTS:
        entry = data["energy"][wiring.label(point)]
        assert entry["ours"] > 0 and entry["kit"] > 0
        assert entry["ratio"] == pytest.approx(entry["ours"] / entry["kit"])
        assert entry["verdict"] == ("meets" if entry["ratio"] <= 1.15 else "miss")
    assert data["capacitance"]["pins"]["A"]["ours"] > 0
    light, heavy = (data["timing"][wiring.label(point)] for point in wiring.TIMING_POINTS)
    for edge in wiring.EDGES:
        assert 0 < light[edge]["delay"] < heavy[edge]["delay"]
        assert 0 < light[edge]["transition"] < heavy[edge]["transition"]


def test_output_capacitance_against_the_hand_calculation(inverter, tmp_path):
    root, data = inverter
    netlist = root / "build" / "wiring" / "extracted" / "INV_X1.spice"
    found = wiring.capacitors(netlist, "INV_X1")
    on_y = [(name, {first, second}, value) for name, first, second, value in found
            if "Y" in {first, second}]
    grounded = sum(value for _, ends, value in on_y if "A" not in ends)
    coupled = sum(value for _, ends, value in on_y if "A" in ends)

    # netlist without Y's capacitors
    removed = {name for name, _, _ in on_y}
    copy = tmp_path / "INV_X1.spice"
    copy.write_text("".join(line for line in netlist.read_text().splitlines(keepends=True)
                            if not line.split() or line.split()[0] not in removed))

    cell = wiring.Cell("INV_X1", ["A"], {arc.pin: arc for arc in char.load_cells(
        root, ["INV_X1"], area=False)[0].arcs}, "split", copy, char._netlist_ports(copy, "INV_X1"))
    corner = next(corner for corner in corners(root) if corner.name == TYPICAL)
    bench = wiring.Bench("INV_X1", "A", (), *ENERGY_POINT, False)
    bare = wiring.cycle(wiring.measure([cell], corner, tmp_path / "runs", [bench])[bench]["ours"])
    full = data["energy"][wiring.label(ENERGY_POINT)]["ours"]

    # every capacitor from Y to a fixed node costs VDD^2 * C_Y a cycle, since VDD charges it through
    # a full swing on one edge, the rising one if it goes to ground and the falling one if it goes
    # to VDD or VNW. The A-Y capacitor swings by 2 * VDD an edge and costs 2 * C_AY * VDD^2 when the
    # input is much faster than the output, but C_AY * VDD^2 when it is much slower, because half
    # of each swing then passes through the transistor that still holds Y, to that transistor's
    # rail; at 0.0966 ns into 23.4 fF the input ramp and the output edge are of a length, so the
    # middle of that range is taken, with its half-width as the tolerance.
    vdd = corner.vdd
    expected = vdd ** 2 * (grounded + 1.5 * coupled) * 1e15
    tolerance = vdd ** 2 * 0.5 * coupled * 1e15
    print(f"\nINV_X1 C_Y {grounded * 1e15:.4f} fF (bench {data['output_ground_ff']:.4f} fF), "
          f"C_AY {coupled * 1e15:.4f} fF; energy a cycle at {wiring.label(ENERGY_POINT)}: "
          f"full {full:.4f} fJ, without Y's capacitors {bare:.4f} fJ, difference "
          f"{full - bare:.4f} fJ, hand {expected:.4f} +- {tolerance:.4f} fJ")
    assert data["output_ground_ff"] == pytest.approx(grounded * 1e15)
    assert data["output_coupling_ff"]["A"] == pytest.approx(coupled * 1e15)
    assert abs(full - bare - expected) <= tolerance, (
        f"removing Y's capacitors took {full - bare:.4f} fJ a cycle; the hand calculation gives "
        f"{expected:.4f} +- {tolerance:.4f} fJ")


def test_window_that_never_reaches_the_booked_end_fails(inverter, tmp_path, monkeypatch):
    # 55 ps ends in the ramp and 220 ps before the output's crossing, about 0.25 ns, so that
    # judge() stretches each four times; 880 ps still ends before the booked end, about 1.1 ns
    root, _ = inverter
    netlist = root / "build" / "wiring" / "extracted" / "INV_X1.spice"
    arcs = {arc.pin: arc for arc in char.load_cells(root, ["INV_X1"], area=False)[0].arcs}
    cell = wiring.Cell("INV_X1", ["A"], arcs, "compact", netlist,
                       char._netlist_ports(netlist, "INV_X1"))
    corner = next(corner for corner in corners(root) if corner.name == TYPICAL)
    bench = wiring.Bench("INV_X1", "A", (), *ENERGY_POINT, False)
    monkeypatch.setattr(wiring, "first_window", lambda corner, bench: 55e-12)
    with pytest.raises(wiring.WiringError, match="still ends before the booked end"):
        wiring.measure([cell], corner, tmp_path / "runs", [bench])
    assert len(list((tmp_path / "runs").glob("0000?"))) == char.RUNS


# NAND2_X1 against the typical Liberty

LIBERTY = sorted((ROOT / "lib").glob("*typ*.lib"))

# the bench and ombra char run the same extracted netlist on the same models at the same grid
# point and book over the same interval, so only their time steps part them, by far less than this
EDGE_TOLERANCE = 0.005


@pytest.fixture(scope="module")
def nand(central, tmp_path_factory):
    # built NAND2_X1, own copy
    built, _ = central
    root = project_copy(tmp_path_factory.mktemp("nand"), ["NAND2_X1"])
    shutil.copytree(ROOT / "signoff", root / "signoff")
    (root / "lef").mkdir()
    (root / "build" / "gds").mkdir(parents=True)
    shutil.copy(built / "build" / "gds" / "NAND2_X1.gds", root / "build" / "gds")
    shutil.copy(built / "build" / "cdl" / "NAND2_X1.cdl", root / "cells")
    shutil.copy(built / "build" / "lef" / "NAND2_X1.lef", root / "lef")

    # pin B, our copy only
    cell = wiring.prepare(root, ["NAND2_X1"], root / "build" / "wiring")[0]
    corner = next(corner for corner in corners(root) if corner.name == TYPICAL)
    bench = wiring.Bench(cell.name, "B", cell.arcs["B"].states[0], *wiring.CAPACITANCE_POINT,
                         False)
    found = wiring.measure([cell], corner, root / "build" / "wiring" / "runs", [bench])
    return cell, {(bench.pin, bench.state): found[bench]}


def _library_figures(point):
    if len(LIBERTY) != 1:
        pytest.fail(f"expected one typical Liberty in lib/, found {LIBERTY}")
    library = parse_liberty(LIBERTY[0].read_text())
    cell = library.get_groups("cell", "NAND2_X1")[0]
    pin = cell.get_groups("pin", "B")[0]
    return {"delay": {edge: liberty.lookup(LIBERTY[0], "NAND2_X1", "B", edge, *point)
                      for edge in wiring.EDGES},
            "capacitance": {edge: float(pin[f"{edge}_capacitance"]) * 1e3
                            for edge in wiring.EDGES}}


def test_nand_edges_against_the_typical_liberty(nand):
    cell, runs = nand
    point = wiring.CAPACITANCE_POINT
    assert point in wiring.TIMING_POINTS and wiring.grid_point(
        wiring.Bench(cell.name, "B", (), *point, False)) is not None
    expected = _library_figures(point)
    found = {"delay": {edge: row["delay"] for edge, row in wiring.slowest_arcs(runs).items()},
             "capacitance": wiring.pin_capacitance(cell, "B", runs)["ours"]}
    print(f"\nNAND2_X1 B at {wiring.label(point)}: bench {found}, Liberty {expected}")

    # Liberty's edges well apart
    for kind, by_edge in expected.items():
        assert abs(by_edge["rise"] - by_edge["fall"]) > 2 * EDGE_TOLERANCE * max(
            by_edge.values()), f"{kind}: the Liberty's edges lie too close to tell a swap"

    # each edge against its own
    for kind, by_edge in expected.items():
        for edge in wiring.EDGES:
            assert found[kind][edge] == pytest.approx(by_edge[edge], rel=EDGE_TOLERANCE), (
                f"{kind} on the {edge} edge: bench {found[kind][edge]:.6g}, "
                f"Liberty {by_edge[edge]:.6g}")
