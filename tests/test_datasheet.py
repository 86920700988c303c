import pytest
from liberty.parser import parse_liberty

from ombra.char import datasheet

INDEX = '''index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234");'''


def _timing(delay):
    tables = ""
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        tables += (f'{name} (t) {{ {INDEX} values ("1.0, 2.0", "3.0, {delay}"); }}\n')
    return f'timing () {{ related_pin : "A"; {tables} }}'


def _cell(first, second):
    text = (f"library (x) {{ cell (G) {{ pin (Y) {{ direction : output; "
            f"{_timing(first)} {_timing(second)} }} }} }}")
    return parse_liberty(text).get_groups("cell")[0]


@pytest.mark.parametrize("first, second", [(0.5, 0.7), (0.7, 0.5)])
def test_slowest_timing_group_in_either_order(first, second):
    found = datasheet.arc_figures(_cell(first, second), "A", 0.0966, 0.0234)
    assert found["rise"] == (0.7, 0.7) and found["fall"] == (0.7, 0.7)


def test_index_order_is_slew_then_load():
    found = datasheet.arc_figures(_cell(0.5, 0.5), "A", 0.0186, 0.0234)
    assert found["rise"][0] == 2.0


def test_point_off_the_grid_fails():
    with pytest.raises(datasheet.DatasheetError, match="not a point"):
        datasheet.arc_figures(_cell(0.5, 0.7), "A", 0.05, 0.0234)


def test_unknown_pin_fails():
    with pytest.raises(datasheet.DatasheetError, match="no rise and fall arc"):
        datasheet.arc_figures(_cell(0.5, 0.7), "B", 0.0966, 0.0234)


def test_missing_cell_and_unclosed_group_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="has no cell"):
        datasheet._cell_group("library (x) { }", "G", tmp_path / "x.lib")
    with pytest.raises(datasheet.DatasheetError, match="not closed"):
        datasheet._cell_group("library (x) {\n  cell (G) {\n    area : 1;\n", "G", tmp_path / "x.lib")


def test_missing_library_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "signoff").mkdir()
    assert datasheet.main(["--root", str(tmp_path)]) == 1
