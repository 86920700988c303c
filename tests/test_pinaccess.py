import pytest

from ombra.block import pinaccess
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
HEADER = "kind,instance,pin,net,layer,x0,y0,x1,y1\n"
PIN = "pin,u1,A,a,Metal1,1.000,1.000,1.200,2.000\n"


def _table(tmp_path, rows):
    path = tmp_path / "pins.csv"
    path.write_text(HEADER + PIN + "".join(rows))
    return pinaccess.read_table(path)


def _report(tmp_path, text):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text(text)
    return path


def _marker(layer, box):
    return ("Metal Spacing", layer, tuple(round(v * 1000) for v in box))


def test_share_against_a_hand_count():
    # seven pin shapes on six pins: u2/B has only a Metal2 wire over its Metal1 shape, and
    # the short at (6.9, 2.8) lies on u2/Y's Metal2 arm; the spacing marker touches no pin
    pins, shapes = pinaccess.read_table(CASES / "pin_access_pins.csv")
    found = pinaccess.markers(CASES / "pin_access_drc.rpt")
    unreached, violated = pinaccess.access(pins, shapes, found)
    assert unreached == [("u2", "B")]
    assert violated == [("u2", "Y")]
    assert pinaccess.share(pins, shapes, found) == (4, 6)


def test_wired_but_open_net_reaches_no_pin():
    # net w has a wire, but only a Metal3 segment across both of its Metal1 pins
    pins, shapes = pinaccess.read_table(CASES / "pin_access_open.csv")
    unreached, violated = pinaccess.access(pins, shapes, [])
    assert unreached == [("u1", "Y"), ("u2", "A")]
    assert pinaccess.share(pins, shapes, []) == (1, 3)


def test_open_net_of_unjoined_stubs_reaches_no_pin():
    # each of the three pins of net s carries its own Metal1 stub, and nothing joins the stubs
    pins, shapes = pinaccess.read_table(CASES / "pin_access_stubs.csv")
    unreached, violated = pinaccess.access(pins, shapes, [])
    assert unreached == [("u1", "Y"), ("u2", "A"), ("u3", "A")]
    assert pinaccess.share(pins, shapes, []) == (0, 3)


def test_one_violation_on_one_pin():
    # the marker lies on u3/A, inside the bounding box of u2/Y's L but on none of its shapes
    pins, shapes = pinaccess.read_table(CASES / "pin_access_pins.csv")
    found = pinaccess.markers(CASES / "pin_access_one.rpt")
    assert found == [("Metal Spacing", "Metal1", (6650, 1200, 6750, 1300))]
    assert pinaccess.access(pins, shapes, found) == ([("u2", "B")], [("u3", "A")])
    assert pinaccess.share(pins, shapes, found) == (4, 6)


@pytest.mark.parametrize("text", [
    "Segmentation fault (core dumped)\n",
    "violation type: Short\n\tsrcs: net:a net:b\n",
    "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1, 2) to (3, 4) on Layer Metal2\n",
    "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1, 2) - (3, 4) on Layer Metal9\n",
    "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1, 2) - (3, 4) on Layer Metal2\nend\n",
    "\n",
])
def test_garbled_report_fails(tmp_path, text):
    with pytest.raises(pinaccess.PinAccessError, match="detailed router's format"):
        pinaccess.markers(_report(tmp_path, text))


def test_missing_report_fails(tmp_path, capsys):
    with pytest.raises(pinaccess.PinAccessError, match="does not exist"):
        pinaccess.markers(tmp_path / "5_route_drc.rpt")
    code = pinaccess.main(["table", "--block", "ombra", str(CASES / "pin_access_pins.csv"),
                           str(tmp_path / "5_route_drc.rpt"), str(tmp_path / "5_2_route.log")])
    assert code == 1
    assert "does not exist" in capsys.readouterr().err


def test_empty_report_is_clean(tmp_path):
    assert pinaccess.markers(_report(tmp_path, "")) == []


def test_wire_overlap_limits(tmp_path):
    cases = {
        "wire,,,a,Metal1,1.195,1.400,1.500,1.600\n": True,
        "wire,,,a,Metal1,1.200,1.400,1.500,1.600\n": False,
        "wire,,,a,Metal2,1.000,1.000,1.200,2.000\n": False,
        "wire,,,b,Metal1,1.000,1.000,1.200,2.000\n": False,
    }
    for row, reached in cases.items():
        pins, shapes = _table(tmp_path, [row])
        assert pinaccess.share(pins, shapes, []) == (int(reached), 1), row


def test_marker_limits(tmp_path):
    pins, shapes = _table(tmp_path, ["wire,,,a,Metal1,1.000,1.400,1.500,1.600\n"])
    cases = {
        ("Metal1", (1.205, 1.5, 1.3, 1.6)): 1,
        ("Metal1", (1.2, 1.5, 1.3, 1.6)): 0,
        ("Via1", (1.05, 1.45, 1.15, 1.55)): 0,
        ("Metal3", (1.0, 1.0, 1.2, 2.0)): 1,
        ("Via2", (1.0, 1.0, 1.2, 2.0)): 1,
    }
    for (layer, box), clean in cases.items():
        assert pinaccess.share(pins, shapes, [_marker(layer, box)]) == (clean, 1), layer


@pytest.mark.parametrize("text, words", [
    (None, "does not exist"),
    (HEADER + "pin,u1,A,a,Metal1,x,1,2,3\n", "unreadable row"),
    (HEADER + "pin,u1,A,a,Metal7,1,1,2,3\nwire,,,a,Metal1,1,1,2,3\n", "unknown layer"),
    (HEADER + "track,u1,A,a,Metal1,1,1,2,3\n", "unreadable row"),
    (HEADER + "pin,u1,A,a,Metal1,2,1,1,3\nwire,,,a,Metal1,1,1,2,3\n", "unreadable row"),
    (HEADER + "pin,u1,A,a,Metal1,1,1,2,3\npin,u1,A,b,Metal1,1,1,2,3\nwire,,,a,Metal1,1,1,2,3\n",
     "two nets"),
    (HEADER + "wire,,,a,Metal1,1,1,2,3\n", "lists no pin"),
    (HEADER + "pin,u1,A,a,Metal1,1,1,2,3\n", "lists no wire"),
])
def test_missing_or_garbled_pin_table_fails(tmp_path, text, words):
    path = tmp_path / "pins.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(pinaccess.PinAccessError, match=words):
        pinaccess.read_table(path)


@pytest.mark.parametrize("value", ["inf", "-inf", "nan", "1e3"])
def test_coordinate_out_of_the_table_format_fails(tmp_path, capsys, value):
    path = tmp_path / "pins.csv"
    path.write_text(HEADER + f"pin,u1,A,a,Metal1,1.000,1.000,{value},2.000\n"
                    + "wire,,,a,Metal1,0.500,1.400,1.100,1.600\n")
    with pytest.raises(pinaccess.PinAccessError, match="unreadable row"):
        pinaccess.read_table(path)
    code = pinaccess.main(["table", "--block", "ombra", str(path), str(CASES / "pin_access_one.rpt"),
                           str(tmp_path / "5_2_route.log")])
    assert code == 1
    assert "unreadable row" in capsys.readouterr().err


# the lines of the detailed router's log that are read, with a run's figures and a last count of 2
ROUTE_LOG = """\
[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 7 violations.
[INFO DRT-0199]   Number of violations = 26.
Total wire length = 2495 um.
Total wire length on LAYER Metal1 = 460 um.
Total wire length on LAYER Metal2 = 931 um.
Total wire length on LAYER Metal3 = 745 um.
Total wire length on LAYER Metal4 = 357 um.
Total number of vias = 528.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
Total wire length = 2376 um.
Total wire length on LAYER Metal1 = 328 um.
Total wire length on LAYER Metal2 = 916 um.
Total wire length on LAYER Metal3 = 816 um.
Total wire length on LAYER Metal4 = 314 um.
Total number of vias = 494.
[INFO DRT-0198] Complete detail routing.
Total wire length = 2376 um.
Total wire length on LAYER Metal1 = 328 um.
Total wire length on LAYER Metal2 = 916 um.
Total wire length on LAYER Metal3 = 816 um.
Total wire length on LAYER Metal4 = 314 um.
Total number of vias = 494.
"""


def test_route_log_figures(tmp_path):
    path = tmp_path / "5_2_route.log"
    path.write_text(ROUTE_LOG)
    route = pinaccess.read_route_log(path)
    assert route == {"first pass": 26, "final": 2, "vias": 494, "wire": 2376,
                     "layers": {"Metal1": 328, "Metal2": 916, "Metal3": 816,
                                                "Metal4": 314}}


@pytest.mark.parametrize("text, words", [
    (None, "does not exist"),
    (ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""), "did not complete"),
    (ROUTE_LOG.replace("= 26.", "= many."), "no violation count"),
    (ROUTE_LOG.replace("Total number of vias = 494.\n", "", 2), "no via count"),
    (ROUTE_LOG.replace("Total wire length on LAYER Metal2 = 916 um.\n", "", 2),
     "wire length on the layers"),
])
def test_missing_or_garbled_route_log_fails(tmp_path, text, words):
    path = tmp_path / "5_2_route.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(pinaccess.PinAccessError, match=words):
        pinaccess.read_route_log(path)


def test_report_and_log_must_agree(tmp_path, capsys):
    (tmp_path / "5_2_route.log").write_text(ROUTE_LOG)
    code = pinaccess.main(["table", "--block", "ombra", str(CASES / "pin_access_pins.csv"),
                           str(CASES / "pin_access_one.rpt"), str(tmp_path / "5_2_route.log")])
    assert code == 1
    assert "1 in the report, 2 in the router's log" in capsys.readouterr().err
