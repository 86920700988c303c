import pytest

from ombra.block import flow as block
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


def _lef(tmp_path, sizes):
    text = "".join(f"MACRO {name}\n  CLASS CORE ;\n  SIZE {w} BY {h} ;\nEND {name}\n\n"
                   for name, (w, h) in sizes.items())
    path = tmp_path / "cells.lef"
    path.write_text("VERSION 5.8 ;\nPROPERTYDEFINITIONS\n  MACRO kind STRING ;\n"
                    "END PROPERTYDEFINITIONS\n\n" + text)
    return path


def test_cell_area_from_the_lef_sizes(tmp_path):
    lef = _lef(tmp_path, {"INV_X1": (1.44, 7.56), "NAND2_X1": (1.92, 7.56)})
    netlist = _netlist(tmp_path, ["INV_X1", "NAND2_X1", "NAND2_X1"])
    assert block.cell_area(netlist, [lef]) == 1440 * 7560 + 2 * 1920 * 7560


@pytest.mark.parametrize("sizes, words", [
    ({"INV_X1": (1.44, 7.56)}, "no LEF size for NAND2_X1"),
    (None, "does not exist"),
])
def test_cell_area_without_a_size_fails(tmp_path, sizes, words):
    lef = _lef(tmp_path, sizes) if sizes else tmp_path / "cells.lef"
    with pytest.raises(block.BlockError, match=words):
        block.cell_area(_netlist(tmp_path, ["INV_X1", "NAND2_X1"]), [lef])


@pytest.mark.parametrize("tapped, row_nm", [(True, 7560), (False, 3780)])
@pytest.mark.parametrize("utilisation", [10, 35, 84, 92])
def test_floorplan_is_the_least_core_at_the_utilisation(tapped, row_nm, utilisation):
    area = 2032128 * 1000
    sites, rows, used = block.floorplan(area, utilisation, row_nm, tapped)
    taps = block.tap_area(sites, rows) if tapped else 0
    assert used == area + taps
    assert 100 * used <= utilisation * sites * block.SITE_NM * rows * row_nm
    assert sites * block.SITE_NM <= rows * row_nm
    narrower = area + (block.tap_area(sites - 1, rows) if tapped else 0)
    assert 100 * narrower > utilisation * (sites - 1) * block.SITE_NM * rows * row_nm


def test_floorplan_counts_the_taps():
    # 11 rows of 172 sites hold three columns each, 33 taps of 1.44 um by 7.56 um
    assert block.tap_area(172, 11) == 33 * 1440 * 7560
    tapped = block.floorplan(2032128 * 1000, 35, 7560, True)
    bare = block.floorplan(2032128 * 1000, 35, 7560, False)
    assert tapped[0] * tapped[1] > bare[0] * bare[1]


@pytest.mark.parametrize("utilisation", [0, 100.5])
def test_floorplan_past_the_limits_fails(utilisation):
    with pytest.raises(block.BlockError, match="cannot be met"):
        block.floorplan(1000000, utilisation, 7560, True)


def test_floorplan_settings_start_on_the_row_grid(tmp_path):
    lef = _lef(tmp_path, {name: (2.4, 7.56) for name in CELLS})
    text = block.floorplan_settings(_netlist(tmp_path, CELLS * 10), [lef], 50, True)
    core = [float(v) for v in text.split("CORE_AREA = ")[1].split()]
    die = [float(v) for v in text.split("DIE_AREA = ")[1].split("\n")[0].split()]
    assert core[:2] == [17.76, 18.9]
    assert round((core[3] - core[1]) / 7.56, 6).is_integer()
    assert round((core[2] - core[0]) / 0.48, 6).is_integer()
    assert die == [0, 0, core[2] + 17.76, core[3] + 18.9]


def _sweep():
    import importlib.util
    spec = importlib.util.spec_from_file_location("sweep", ROOT / "block" / "sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _logs(tmp_path, texts):
    for name, text in texts.items():
        (tmp_path / name).write_text(text)
    return tmp_path


DONE = "Elapsed time: 0:00.42[h:]min:sec.\n"
STAGE_LOGS = {"2_1_floorplan.log": DONE, "3_3_place_gp.log": DONE, "4_1_cts.log": DONE,
              "5_1_grt.log": DONE, "5_2_route.log": DONE, "5_3_fillcell.log": DONE}


def test_sweep_reads_a_clean_run(tmp_path):
    assert _sweep().failed_stage(_logs(tmp_path, STAGE_LOGS)) is None


@pytest.mark.parametrize("name, text, found", [
    ("3_1_place_gp_skip_io.log",
     "[ERROR GPL-0301] Utilization 102.293 % exceeds 100%.\n"
     "Command exited with non-zero status 1\n" + DONE,
     ("place", "[ERROR GPL-0301] Utilization 102.293 % exceeds 100%.")),
    ("5_2_route.log", "[INFO DRT-0195] Start 0th optimization iteration.\n",
     ("detailed route", "5_2_route.log stopped")),
])
def test_sweep_names_the_failed_stage(tmp_path, name, text, found):
    assert _sweep().failed_stage(_logs(tmp_path, dict(STAGE_LOGS, **{name: text}))) == found


def test_sweep_names_a_stage_with_no_log(tmp_path):
    logs = {name: text for name, text in STAGE_LOGS.items() if not name.startswith("4_")}
    assert _sweep().failed_stage(_logs(tmp_path, logs)) == ("cts", "no log")


def test_sweep_utilisation_from_report_design_area(tmp_path):
    sweep = _sweep()
    assert sweep.design_utilisation(tmp_path) == "none"
    (tmp_path / "2_3_floorplan_tapcell.log").write_text(
        "Design area 2032 um^2 30% utilization.\nplaced 33 BIASTAP columns\n"
        "Design area 2391 um^2 35% utilization.\n")
    assert sweep.design_utilisation(tmp_path) == "35%"
