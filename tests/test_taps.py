import pytest

from ombra.block import taps

# 19 um is 39.58 sites: a tap of 3 sites at 0 reaches a row of 42 sites' end within 18.72 um
# and leaves 19.2 um of a 43-site row


@pytest.mark.parametrize("row, starts", [(3, [0]), (42, [0]), (43, [0, 40]), (200, [0, 72, 144, 197])])
def test_columns(row, starts):
    assert taps.columns(row) == starts
    assert taps.problems(row, starts) == []


@pytest.mark.parametrize("row", range(3, 400))
def test_every_row_length_holds_the_rules(row):
    assert taps.problems(row, taps.columns(row)) == []


def test_spacing_just_past_the_limit():
    assert taps.problems(150, [0, 72, 144]) == []
    assert "73 sites apart" in taps.problems(150, [0, 73, 144])[0]


def test_end_just_past_the_limit():
    assert taps.problems(42, [0]) == []
    assert "19.20 um before the row end" in taps.problems(43, [0])[0]


def test_first_tap_just_off_the_row_start():
    assert "starts at site 1" in taps.problems(42, [1])[0]


def test_overlap_and_overrun_fail():
    assert "overlap" in taps.problems(80, [0, 2, 77])[0]
    assert "past the row end" in taps.problems(80, [0, 78])[-1]
    assert taps.problems(80, []) == ["the row has no tap"]


@pytest.mark.parametrize("row", [2, 0, "40", True])
def test_row_too_short_or_garbled_fails(row):
    with pytest.raises(taps.TapError):
        taps.columns(row)
