import pytest

from ombra.cell import source
from ombra.char import kit_schematic
from ombra.char.grid import GRID_CORNERS, TYPICAL, corners
from conftest import ROOT

RENAMES = {"B": "B1"}


def _request(points=((1, 1),)):
    src = source.load("INV_X1", ROOT)
    return kit_schematic.Request("INV_X1", "sg13g2_inv_1", list(src.net.inputs), src.net.pull_down,
                                 tuple(points))


def _typical():
    return [corner for corner in corners(ROOT) if corner.name == TYPICAL]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(kit_schematic.KitSchematicError, match="does not exist"):
        kit_schematic.characterise([_request()], _typical(), tmp_path, RENAMES,
                                   netlist=tmp_path / "none.spice")


def test_netlist_without_the_subcircuit_fails(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    with pytest.raises(kit_schematic.KitSchematicError, match="holds no subcircuit sg13g2_inv_1"):
        kit_schematic.characterise([_request()], _typical(), tmp_path, RENAMES, netlist=path)


def test_unclosed_subcircuit_fails(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(kit_schematic.KitSchematicError, match="sg13g2_inv_1 is not closed"):
        kit_schematic.characterise([_request()], _typical(), tmp_path, RENAMES, netlist=path)


def test_kit_ports_must_be_the_cell_pins_and_supplies():
    assert kit_schematic.kit_pins(["A", "B"], ["Y", "A", "B1", "VDD", "VSS"], RENAMES) == {
        "A": "A", "B": "B1"}
    with pytest.raises(kit_schematic.KitSchematicError, match="has no pin C"):
        kit_schematic.kit_pins(["A", "C"], ["Y", "A", "B1", "VDD", "VSS"], RENAMES)
    with pytest.raises(kit_schematic.KitSchematicError, match="ports"):
        kit_schematic.kit_pins(["A"], ["Y", "A", "VDD", "VSS", "VNW"], RENAMES)


def _states(first, second):
    return {state: {point: {"delay": delay} for point, delay in figures.items()}
            for state, figures in (first, second)}


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_state_in_either_order(order):
    fast = ((("A", 0),), dict(zip(GRID_CORNERS + ((1, 1),), (1, 2, 3, 4, 5))))
    slow = ((("A", 1),), dict(zip(GRID_CORNERS + ((1, 1),), (2, 3, 4, 5, 6))))
    pair = (slow, fast) if order else (fast, slow)
    state, figures = kit_schematic.slowest_figures(_states(*pair), (1, 1))
    assert state == (("A", 1),) and figures["delay"] == 6


@pytest.mark.parametrize("order", [0, 1])
def test_state_slowest_only_off_the_grid_corners_is_not_taken(order):
    # char's rule: full tables only for the states slowest at a grid corner
    kept = ((("A", 0),), dict(zip(GRID_CORNERS + ((1, 0),), (2, 3, 4, 5, 1))))
    dropped = ((("A", 1),), dict(zip(GRID_CORNERS + ((1, 0),), (1, 2, 3, 4, 9))))
    pair = (dropped, kept) if order else (kept, dropped)
    state, figures = kit_schematic.slowest_figures(_states(*pair), (1, 0))
    assert state == (("A", 0),) and figures["delay"] == 1


def test_inverter_delay_beside_the_study(tmp_path):
    results, _ = kit_schematic.characterise([_request()], _typical(), tmp_path, RENAMES, workers=1)
    figures = results[TYPICAL, "INV_X1"]
    assert figures["timing"]["A", "rise", (1, 1)]["delay"] == pytest.approx(0.1157, rel=0.02)
    assert figures["timing"]["A", "fall", (1, 1)]["delay"] == pytest.approx(0.1033, rel=0.02)
    assert len(figures["leakage"]) == 2 and min(figures["leakage"]) > 0
