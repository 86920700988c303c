import pytest

from ombra import block
from conftest import ROOT

CELLS = ["INV_X1", "NAND2_X1", "AOI21_X1", "OAI211_X1"]


def _netlist(tmp_path, masters, extra=""):
    lines = ["module top (a, y);", "  input a;", "  output y;"]
    for index, master in enumerate(masters):
        lines.append(f"  {master} _{index}_ (.A(a), .Y(y));")
    lines += [extra, "endmodule"]
    path = tmp_path / "top.v"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_netlist_with_every_row_cell_passes(tmp_path):
    assert block.netlist_problems(_netlist(tmp_path, CELLS), ROOT) == []


def test_kit_master_in_the_netlist_fails(tmp_path):
    problems = block.netlist_problems(_netlist(tmp_path, CELLS + ["sg13g2_buf_1"]), ROOT)
    assert problems == ["masters outside the library: sg13g2_buf_1"]


def test_missing_row_cell_fails(tmp_path):
    problems = block.netlist_problems(_netlist(tmp_path, CELLS[:-1]), ROOT)
    assert problems == ["row cells with no instance: OAI211_X1"]


def test_constant_fails(tmp_path):
    problems = block.netlist_problems(_netlist(tmp_path, CELLS, "  assign y = 1'b0;"), ROOT)
    assert problems == ["the netlist ties a net to a constant"]


def _def(tmp_path, components, count=None):
    rows = "\n".join(f"    - {name} {master} + PLACED ( 0 0 ) N ;" for name, master in components)
    text = f"COMPONENTS {len(components) if count is None else count} ;\n{rows}\nEND COMPONENTS\n"
    path = tmp_path / "top.def"
    path.write_text("VERSION 5.8 ;\n" + text)
    return path


def test_placed_masters_inside_the_library_pass(tmp_path):
    path = _def(tmp_path, [("TAP_1", "BIASTAP"), ("_1_", "INV_X1"), ("FILLER_1", "FILL_X4")])
    assert block.master_problems(path, ROOT) == []


def test_placed_kit_master_fails(tmp_path):
    path = _def(tmp_path, [("_1_", "INV_X1"), ("_2_", "sg13g2_tiehi")])
    assert block.master_problems(path, ROOT) == ["masters outside the library: sg13g2_tiehi"]


@pytest.mark.parametrize("text, words", [
    (None, "does not exist"),
    ("VERSION 5.8 ;\n", "no COMPONENTS section"),
])
def test_missing_or_garbled_def_fails(tmp_path, text, words):
    path = tmp_path / "top.def"
    if text is not None:
        path.write_text(text)
    with pytest.raises(block.BlockError, match=words):
        block.placed_masters(path)


def test_component_count_mismatch_fails(tmp_path):
    with pytest.raises(block.BlockError, match="1 components read"):
        block.placed_masters(_def(tmp_path, [("_1_", "INV_X1")], count=2))


def test_ring_needs_placed_cells(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("EMPTY")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(block.BlockError, match="no placed cell"):
        block.draw_ring(tmp_path / "empty.gds")
