import pytest

from ombra import pinaccess
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def test_share_against_a_hand_count():
    # six pins: u2/B is on a net the router left unrouted, u2/Y lies under the short at
    # (6.0, 2.6), and the spacing marker at (0.3, 5.1) touches no pin, so four are clean
    pins = pinaccess.read_pins(CASES / "pin_access_pins.csv")
    boxes = pinaccess.markers(CASES / "pin_access_drc.rpt")
    assert pinaccess.share(pins, boxes) == (4, 6)


def test_marker_just_off_a_pin_leaves_it_clean():
    pin = [("u1", "A", "a", True, (1.0, 1.0, 1.2, 2.0))]
    assert pinaccess.share(pin, [(1.205, 1.5, 1.3, 1.6)]) == (1, 1)
    assert pinaccess.share(pin, [(1.2, 1.5, 1.3, 1.6)]) == (0, 1)


def test_missing_router_report_fails(tmp_path):
    with pytest.raises(pinaccess.PinAccessError, match="does not exist"):
        pinaccess.markers(tmp_path / "5_route_drc.rpt")


def test_unread_marker_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("violation type: Short\n\tbbox = ( 1, 2 ) to ( 3, 4 )\n")
    with pytest.raises(pinaccess.PinAccessError, match="1 violations, 0 boxes"):
        pinaccess.markers(report)


def test_missing_or_garbled_pin_table_fails(tmp_path):
    with pytest.raises(pinaccess.PinAccessError, match="does not exist"):
        pinaccess.read_pins(tmp_path / "pins.csv")
    (tmp_path / "pins.csv").write_text("instance,pin,net,routed,x0,y0,x1,y1\nu1,A,a,1,x,1,2,3\n")
    with pytest.raises(pinaccess.PinAccessError, match="unreadable row"):
        pinaccess.read_pins(tmp_path / "pins.csv")
    (tmp_path / "pins.csv").write_text("instance,pin,net,routed,x0,y0,x1,y1\n")
    with pytest.raises(pinaccess.PinAccessError, match="lists no pin"):
        pinaccess.read_pins(tmp_path / "pins.csv")
