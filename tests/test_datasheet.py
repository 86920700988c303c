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


@pytest.mark.parametrize("capacitance, load", [
    (0.00775, 0.0234),    # 4 x C = 31.0 fF: 7.6 fF above 23.4 fF, 8.0 fF below 39 fF
    (0.00785, 0.039),     # 4 x C = 31.4 fF: 8.0 fF above 23.4 fF, 7.6 fF below 39 fF
    (0.0078, 0.039),      # 4 x C = 31.2 fF, half-way: the heavier load
    (0.0001, 0.001),      # 4 x C = 0.4 fF, below the grid
])
def test_fanout_load_is_the_nearest_grid_load(capacitance, load):
    assert datasheet.LOADS[datasheet.fanout_load(capacitance)] == load


def _pins(*pins):
    body = ""
    for name, capacitance in pins:
        body += (f"pin ({name}) {{ direction : input; capacitance : {capacitance}; "
                 f"rise_capacitance : {capacitance}; fall_capacitance : {capacitance}; }}\n")
    return parse_liberty(f"library (x) {{ cell (G) {{ {body} pin (Y) {{ direction : output; }} }} }}"
                         ).get_groups("cell")[0]


@pytest.mark.parametrize("order", [0, 1])
def test_largest_input_in_either_order(order):
    pins = [("A", 0.0041), ("B", 0.0048)]
    if order:
        pins.reverse()
    assert datasheet.largest_input(_pins(*pins)) == ("B", 0.0048)


def test_pin_without_capacitance_fails():
    cell = parse_liberty("library (x) { cell (G) { pin (A) { direction : input; capacitance : 0.004; "
                         "fall_capacitance : 0.004; } } }").get_groups("cell")[0]
    with pytest.raises(datasheet.DatasheetError, match="pin A of G gives no rise_capacitance"):
        datasheet.pin_capacitance(cell, "A")
    with pytest.raises(datasheet.DatasheetError, match="G has no pin B"):
        datasheet.pin_capacitance(cell, "B")


def _power(rise, fall, when=""):
    tables = ""
    for name, value in (("rise_power", rise), ("fall_power", fall)):
        tables += f'{name} (p) {{ {INDEX} values ("1.0, 2.0", "3.0, {value}"); }}\n'
    condition = f'when : "{when}";' if when else ""
    return f'internal_power () {{ related_pin : "A"; {condition} {tables} }}'


@pytest.mark.parametrize("order", [0, 1])
def test_energy_of_the_greatest_sum_in_either_order(order):
    groups = [_power(0.004, 0.002, "B"), _power(0.003, 0.004, "!B")]
    if order:
        groups.reverse()
    cell = parse_liberty(f"library (x) {{ cell (G) {{ pin (Y) {{ direction : output; "
                         f"{''.join(groups)} }} }} }}").get_groups("cell")[0]
    assert datasheet.energy_figures(cell, "A", 0.0966, 0.0234) == (0.003, 0.004)


def test_missing_internal_power_fails():
    with pytest.raises(datasheet.DatasheetError, match="G has no internal_power from A"):
        datasheet.energy_figures(_cell(0.5, 0.7), "A", 0.0966, 0.0234)
    cell = parse_liberty('library (x) { cell (G) { pin (Y) { direction : output; internal_power () { '
                         f'related_pin : "A"; rise_power (p) {{ {INDEX} values ("1, 2", "3, 4"); }} '
                         '} } } }').get_groups("cell")[0]
    with pytest.raises(datasheet.DatasheetError, match="G: internal_power from A has no fall_power"):
        datasheet.energy_figures(cell, "A", 0.0966, 0.0234)


def test_kit_pin_by_name_or_by_the_map():
    assert datasheet.kit_pin("A", {"A", "B1", "Y"}) == "A"
    assert datasheet.kit_pin("B", {"A", "B1", "Y"}) == "B1"
    with pytest.raises(datasheet.DatasheetError, match="no pin C"):
        datasheet.kit_pin("C", {"A", "B1", "Y"})


@pytest.mark.parametrize("low, high, phrase", [
    (1.017, 1.140, "1.7 to 14.0% slower"),
    (0.976, 1.065, "from 2.4% faster to 6.5% slower"),
    (0.900, 0.950, "5.0 to 10.0% faster"),
])
def test_ratio_range_in_words(low, high, phrase):
    assert datasheet._percent(low, high, "slower", "faster") == phrase
