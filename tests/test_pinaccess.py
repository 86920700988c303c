import os
import re
import shutil
import subprocess

import pytest

from ombra.block import pinaccess
from ombra.kit import kit_folder
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
HEADER = "kind,instance,master,pin,net,layer,x0,y0,x1,y1\n"
PIN = "pin,u1,sg13g2_inv_1,A,a,Metal1,1.000,1.000,1.200,2.000\n"
# port a on Metal2, joined by a via and a Metal2 wire to a Metal1 stub that the cases draw
PORT = ("port,,,a,a,Metal2,3.000,1.400,3.200,1.600\n"
        "via,,,,a,Metal1,1.400,1.400,1.600,1.600\n"
        "via,,,,a,Via1,1.410,1.410,1.590,1.590\n"
        "via,,,,a,Metal2,1.400,1.400,1.600,1.600\n"
        "wire,,,,a,Metal2,1.400,1.400,3.200,1.600\n")
# Metal2 over the three stubs of net s, with a Via1 to each stub
JOIN = {
    "u1": ("via,,,,s,Metal1,1.050,2.000,1.250,2.200\n"
           "via,,,,s,Via1,1.060,2.010,1.240,2.190\n"
           "via,,,,s,Metal2,1.050,2.000,1.250,2.200\n"
           "wire,,,,s,Metal2,1.050,1.400,1.250,2.200\n"),
    "u2": ("via,,,,s,Metal1,3.050,1.400,3.250,1.600\n"
           "via,,,,s,Via1,3.060,1.410,3.240,1.590\n"
           "via,,,,s,Metal2,3.050,1.400,3.250,1.600\n"
           "wire,,,,s,Metal2,1.050,1.400,3.250,1.600\n"),
    "u3": ("via,,,,s,Metal1,5.050,1.400,5.250,1.600\n"
           "via,,,,s,Via1,5.060,1.410,5.240,1.590\n"
           "via,,,,s,Metal2,5.050,1.400,5.250,1.600\n"
           "wire,,,,s,Metal2,3.050,1.400,5.250,1.600\n"),
}


def _write(tmp_path, lines, reverse=False):
    rows = [line + "\n" for line in "".join(lines).splitlines() if line]
    path = tmp_path / "pins.csv"
    path.write_text(HEADER + "".join(reversed(rows) if reverse else rows))
    return path


def _table(tmp_path, rows):
    pins, ports, shapes, _ = pinaccess.read_table(_write(tmp_path, [PIN, PORT] + rows))
    return pins, ports, shapes


def _report(tmp_path, text):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text(text)
    return path


def _marker(layer, box):
    return ("Metal Spacing", layer, tuple(round(v * 1000) for v in box))


def _case(name):
    return (CASES / name).read_text().splitlines(keepends=True)[1:]


@pytest.mark.parametrize("reverse", [False, True])
def test_share_against_a_hand_count(tmp_path, reverse):
    # seven pin shapes on six pins: u2/B has only a Metal2 wire from its port over its Metal1
    # shape, and the short at (6.9, 2.8) lies on u2/Y's Metal2 arm; the spacing marker touches
    # no pin
    pins, ports, shapes, _ = pinaccess.read_table(_write(tmp_path, _case("pin_access_pins.csv"),
                                                      reverse))
    found = pinaccess.markers(CASES / "pin_access_drc.rpt")
    unreached, violated = pinaccess.access(pins, ports, shapes, found)
    assert unreached == [("u2", "B")]
    assert violated == [("u2", "Y")]
    assert pinaccess.share(pins, ports, shapes, found) == (4, 6)


def test_wired_but_open_net_reaches_no_pin():
    # net w has a wire, but only a Metal3 segment across both of its Metal1 pins
    pins, ports, shapes, _ = pinaccess.read_table(CASES / "pin_access_open.csv")
    unreached, violated = pinaccess.access(pins, ports, shapes, [])
    assert unreached == [("u1", "Y"), ("u2", "A")]
    assert pinaccess.share(pins, ports, shapes, []) == (1, 3)


def test_open_net_of_unjoined_stubs_reaches_no_pin():
    # each of the three pins of net s carries its own Metal1 stub, and nothing joins the stubs
    pins, ports, shapes, _ = pinaccess.read_table(CASES / "pin_access_stubs.csv")
    unreached, violated = pinaccess.access(pins, ports, shapes, [])
    assert unreached == [("u1", "Y"), ("u2", "A"), ("u3", "A")]
    assert pinaccess.share(pins, ports, shapes, []) == (0, 3)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("joins, cut, clean", [
    (("u1", "u2", "u3"), True, 3),
    (("u1", "u2"), True, 0),
    (("u2", "u3"), True, 0),
    (("u1", "u2", "u3"), False, 0),
])
def test_stubs_joined_on_metal2(tmp_path, reverse, joins, cut, clean):
    # the net is reached only when all three stubs are joined; without u3's cut its
    # Metal1 and Metal2 boxes lie on each other and do not join
    rows = _case("pin_access_stubs.csv") + [JOIN[name] for name in joins]
    if not cut:
        rows = [row.replace("via,,,,s,Via1,5.060,1.410,5.240,1.590\n", "") for row in rows]
    pins, ports, shapes, _ = pinaccess.read_table(_write(tmp_path, rows, reverse))
    assert pinaccess.share(pins, ports, shapes, []) == (clean, 3)


def test_one_violation_on_one_pin():
    # the marker lies on u3/A, inside the bounding box of u2/Y's L but on none of its shapes
    pins, ports, shapes, _ = pinaccess.read_table(CASES / "pin_access_pins.csv")
    found = pinaccess.markers(CASES / "pin_access_one.rpt")
    assert found == [("Metal Spacing", "Metal1", (6650, 1200, 6750, 1300))]
    assert pinaccess.access(pins, ports, shapes, found) == ([("u2", "B")], [("u3", "A")])
    assert pinaccess.share(pins, ports, shapes, found) == (4, 6)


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
        "wire,,,,a,Metal1,1.000,1.400,1.500,1.600\n": True,
        "wire,,,,a,Metal1,1.195,1.400,1.500,1.600\n": True,
        "wire,,,,a,Metal1,1.200,1.400,1.500,1.600\n": False,
        "wire,,,,a,Metal1,1.000,1.400,1.400,1.600\n": False,
        "wire,,,,a,Metal2,1.000,1.400,1.500,1.600\n": False,
        "wire,,,,b,Metal1,1.000,1.400,1.500,1.600\n": False,
    }
    for row, reached in cases.items():
        pins, ports, shapes = _table(tmp_path, [row])
        assert pinaccess.share(pins, ports, shapes, []) == (int(reached), 1), row


def test_port_joins_on_its_edge(tmp_path):
    # the detailed router ends a wire at a port's inner edge, with no extension; the Metal2
    # wire of the cases ends at port a's left edge, x = 3.000
    wire = "wire,,,,a,Metal2,1.400,1.400,3.200,1.600\n"
    cases = {
        "wire,,,,a,Metal2,1.400,1.400,3.000,1.600\n": True,
        "wire,,,,a,Metal2,1.400,1.400,2.995,1.600\n": False,
        "wire,,,,a,Metal1,1.400,1.400,3.000,1.600\n": False,
    }
    for row, reached in cases.items():
        path = _write(tmp_path, [PIN, PORT.replace(wire, row),
                                 "wire,,,,a,Metal1,1.000,1.400,1.500,1.600\n"])
        pins, ports, shapes, _ = pinaccess.read_table(path)
        assert pinaccess.share(pins, ports, shapes, []) == (int(reached), 1), row


@pytest.mark.parametrize("first, second, joined", [
    (("Metal3", (0, 0, 720, 200)), ("Metal3", (720, 0, 6000, 200)), True),
    (("Metal3", (0, 0, 720, 200)), ("Metal3", (725, 0, 6000, 200)), False),
    (("Metal3", (0, 0, 720, 200)), ("Metal3", (720, 200, 6000, 400)), False),
    (("Metal3", (0, 0, 720, 200)), ("Metal2", (720, 0, 6000, 200)), False),
    (("Metal3", (0, 0, 720, 200)), ("Via2", (720, 0, 900, 200)), False),
    (("Metal3", (0, 0, 720, 200)), ("Via2", (715, 0, 900, 200)), True),
])
def test_edge_join_limits_in_both_orders(first, second, joined):
    # a shared edge joins only shapes on one layer, and only where a port takes part
    assert pinaccess.joined(first, second, edge=True) is joined
    assert pinaccess.joined(second, first, edge=True) is joined
    overlap = joined and first[0] != second[0]
    assert pinaccess.joined(first, second) is overlap
    assert pinaccess.joined(second, first) is overlap


def test_net_of_one_terminal_is_open(tmp_path):
    # u1/A alone on net a, with a Metal1 wire over it, and then with a port that no shape reaches
    path = _write(tmp_path, [PIN, "wire,,,,a,Metal1,1.000,1.400,1.500,1.600\n"])
    pins, ports, shapes, _ = pinaccess.read_table(path)
    assert pinaccess.share(pins, ports, shapes, []) == (0, 1)
    path = _write(tmp_path, [PIN, "port,,,a,a,Metal1,3.000,1.400,3.200,1.600\n",
                             "wire,,,,a,Metal1,1.000,1.400,1.500,1.600\n"])
    pins, ports, shapes, _ = pinaccess.read_table(path)
    assert pinaccess.share(pins, ports, shapes, []) == (0, 1)


@pytest.mark.parametrize("first, second, joined", [
    (("Metal1", (0, 0, 100, 100)), ("Metal1", (95, 0, 200, 100)), True),
    (("Metal1", (0, 0, 100, 100)), ("Metal1", (100, 0, 200, 100)), False),
    (("Metal1", (0, 0, 100, 100)), ("Metal1", (100, 100, 200, 200)), False),
    (("Metal1", (0, 0, 100, 100)), ("Via1", (95, 95, 150, 150)), True),
    (("Metal1", (0, 0, 100, 100)), ("Via1", (100, 0, 150, 50)), False),
    (("Via1", (0, 0, 100, 100)), ("Metal2", (0, 0, 100, 100)), True),
    (("Metal1", (0, 0, 100, 100)), ("Metal2", (0, 0, 100, 100)), False),
    (("Via1", (0, 0, 100, 100)), ("Metal3", (0, 0, 100, 100)), False),
    (("Via1", (0, 0, 100, 100)), ("Via2", (0, 0, 100, 100)), False),
    (("Metal2", (0, 0, 100, 100)), ("Via2", (0, 0, 100, 100)), True),
    (("Metal5", (0, 0, 100, 100)), ("TopVia1", (0, 0, 100, 100)), True),
    (("TopVia1", (0, 0, 100, 100)), ("TopMetal1", (0, 0, 100, 100)), True),
])
def test_join_limits_in_both_orders(first, second, joined):
    assert pinaccess.joined(first, second) is joined
    assert pinaccess.joined(second, first) is joined


# the least table that reads: one pin of u1 and a wire on its net
ONE = "pin,u1,sg13g2_inv_1,A,a,Metal1,1,1,2,3\n"
WIRE = "wire,,,,a,Metal1,1,1,2,3\n"


@pytest.mark.parametrize("text, words", [
    (None, "does not exist"),
    (HEADER + "pin,u1,sg13g2_inv_1,A,a,Metal1,x,1,2,3\n", "unreadable row"),
    (HEADER + ONE.replace("Metal1", "Metal7") + WIRE, "unknown layer"),
    (HEADER + ONE.replace("pin", "track", 1), "unreadable row"),
    (HEADER + "pin,u1,sg13g2_inv_1,A,a,Metal1,2,1,1,3\n" + WIRE, "unreadable row"),
    (HEADER + ONE + ONE.replace(",a,", ",b,") + WIRE, "two nets"),
    (HEADER + ONE.replace("u1", "") + WIRE, "unreadable row"),
    (HEADER + ONE + "port,u1,,a,a,Metal1,1,1,2,3\n" + WIRE, "unreadable row"),
    (HEADER + ONE + "port,,,,a,Metal1,1,1,2,3\n" + WIRE, "unreadable row"),
    (HEADER + ONE + "wire,u1,,A,a,Metal1,1,1,2,3\n", "unreadable row"),
    (HEADER + ONE + "port,,,a,a,Metal2,1,1,2,3\nport,,,a,b,Metal2,1,1,2,3\n" + WIRE,
     "port a is on two nets"),
    (HEADER + WIRE, "lists no pin"),
    (HEADER + ONE, "lists no wire"),
    (HEADER + ONE.replace("sg13g2_inv_1", "") + WIRE, "unreadable row"),
    (HEADER + ONE.replace("sg13g2_inv_1", "1.000") + WIRE, "unreadable row"),
    (HEADER + ONE.replace("sg13g2_inv_1", "sg13g2 inv_1") + WIRE, "unreadable row"),
    (HEADER + ONE + "port,,sg13g2_inv_1,a,a,Metal1,1,1,2,3\n" + WIRE, "unreadable row"),
    (HEADER + ONE + "wire,,sg13g2_inv_1,,a,Metal1,1,1,2,3\n", "unreadable row"),
    (HEADER + ONE + ONE.replace("inv_1,A", "nand2_1,Y") + WIRE, "u1 is of two masters"),
    (HEADER + ONE.replace("inv_1,A", "nand2_1,Y") + ONE + WIRE, "u1 is of two masters"),
    (HEADER.replace("master,", "") + "pin,u1,A,a,Metal1,1,1,2,3\nwire,,,a,Metal1,1,1,2,3\n",
     "header"),
    (HEADER.replace("instance,master", "master,instance") + ONE + WIRE, "header"),
    (HEADER + ONE.replace("\n", ",sg13g2_inv_1\n") + WIRE, "unreadable row"),
], ids=["missing", "letter for a coordinate", "unknown layer", "unknown kind", "empty box",
        "pin on two nets", "pin without instance", "port with instance", "port without name",
        "wire with instance", "port on two nets", "no pin", "no wire", "pin without master",
        "number for a master", "master with a space", "port with master", "wire with master",
        "two masters", "two masters reversed", "header without master", "header reordered",
        "master after the box"])
def test_missing_or_garbled_pin_table_fails(tmp_path, text, words):
    path = tmp_path / "pins.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(pinaccess.PinAccessError, match=words):
        pinaccess.read_table(path)


def test_coordinates_read_to_the_nm(tmp_path):
    pins, ports, shapes = _table(tmp_path, ["wire,,,,a,Metal1,-0.500,1.400,1.500,1.600\n"])
    assert pins == {("u1", "A"): ("a", [("Metal1", (1000, 1000, 1200, 2000))])}
    assert ports == {"a": ("a", [("Metal2", (3000, 1400, 3200, 1600))])}
    assert shapes["a"][-1] == ("Metal1", (-500, 1400, 1500, 1600))


@pytest.mark.parametrize("value", ["inf", "-inf", "nan", "1e3"])
def test_coordinate_out_of_the_table_format_fails(tmp_path, capsys, value):
    path = tmp_path / "pins.csv"
    path.write_text(HEADER + f"pin,u1,sg13g2_inv_1,A,a,Metal1,1.000,1.000,{value},2.000\n"
                    + "wire,,,,a,Metal1,0.500,1.400,1.100,1.600\n")
    with pytest.raises(pinaccess.PinAccessError, match="unreadable row"):
        pinaccess.read_table(path)
    code = pinaccess.main(["table", "--block", "ombra", str(path),
                           str(CASES / "pin_access_one.rpt"), str(tmp_path / "5_2_route.log")])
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


# an inverter u4 on net y of pin_access_pins.csv, its pin joined on Metal2 to the via at u3/A
U4 = ("pin,u4,sg13g2_inv_1,A,y,Metal1,8.000,1.000,8.200,2.000\n"
      "via,,,,y,Metal1,8.000,1.700,8.200,1.900\n"
      "via,,,,y,Via1,8.010,1.710,8.190,1.890\n"
      "via,,,,y,Metal2,7.990,1.690,8.210,1.910\n"
      "wire,,,,y,Metal2,6.600,1.700,8.200,1.900\n")


def _measure(tmp_path, reverse=False):
    log = tmp_path / "5_2_route.log"
    log.write_text(ROUTE_LOG)
    return pinaccess.measure(_write(tmp_path, _case("pin_access_pins.csv") + [U4], reverse),
                             CASES / "pin_access_drc.rpt", log)


@pytest.mark.parametrize("reverse", [False, True])
def test_per_master_counts_against_a_hand_count(tmp_path, reverse):
    # sg13g2_inv_1 is u1 and u4: pins u1/A, u1/Y and u4/A, 3; none unreached or violated;
    # clean 3 - 0 - 0 = 3. sg13g2_nand2_1 is u2 and u3: pins u2/A, u2/B, u2/Y and u3/A, 4;
    # u2/B unreached and the short on u2/Y; clean 4 - 1 - 1 = 2. block: 7 pins, 3 + 2 = 5 clean
    result = _measure(tmp_path, reverse)
    assert (result["pins"], result["clean"]) == (7, 5)
    assert result["masters"] == {
        "sg13g2_inv_1": {"pins": 3, "unreached": 0, "violated": 0, "clean": 3},
        "sg13g2_nand2_1": {"pins": 4, "unreached": 1, "violated": 1, "clean": 2},
    }


def test_per_master_table_follows_the_block_table(tmp_path, capsys):
    # shares 3 / 3 = 100.0% and 2 / 4 = 50.0%, masters in order of name in each block
    result = _measure(tmp_path)
    pinaccess.print_table({"ombra": result, "kit": result}, {})
    lines = [line.split() for line in capsys.readouterr().out.splitlines()]
    block = lines.index(["library", "pins", "unreached", "violated", "clean", "share",
                         "first-pass", "vias", "wire", "um", "Metal1", "um", "Metal2", "um",
                         "Metal3", "um", "Metal4", "um"])
    masters = lines.index(["block", "master", "pins", "unreached", "violated", "clean", "share"])
    assert masters > block
    assert lines[masters + 1:masters + 5] == [
        ["ombra", "sg13g2_inv_1", "3", "0", "0", "3", "100.0"],
        ["ombra", "sg13g2_nand2_1", "4", "1", "1", "2", "50.0"],
        ["kit", "sg13g2_inv_1", "3", "0", "0", "3", "100.0"],
        ["kit", "sg13g2_nand2_1", "4", "1", "1", "2", "50.0"],
    ]

def test_pins_tcl_on_a_tiny_routed_block(tmp_path):
    # net a runs from its port to u1/A, and net y from u2/Y to its port; each pin of n1 has
    # its own Via1 stub and nothing joins them
    if not shutil.which("openroad"):
        pytest.fail("block/pins.tcl runs in openroad, which is not on PATH")
    lef = kit_folder() / "libs.ref" / "sg13g2_stdcell" / "lef"
    script = tmp_path / "odb.tcl"
    script.write_text(f"read_lef {lef / 'sg13g2_tech.lef'}\n"
                      f"read_lef {lef / 'sg13g2_stdcell.lef'}\n"
                      f"read_def {CASES / 'pin_access_tiny.def'}\n"
                      f"write_db {tmp_path / 'tiny.odb'}\n")
    for command, env in ((script, {}), (ROOT / "block" / "pins.tcl",
                                        {"ODB": str(tmp_path / "tiny.odb"),
                                         "PINS": str(tmp_path / "pins.csv")})):
        subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(command)],
                       check=True, capture_output=True, env=dict(os.environ, **env))
    rows = (tmp_path / "pins.csv").read_text().splitlines()
    assert rows[0] + "\n" == HEADER
    assert {row.split(",")[2] for row in rows[1:] if row.startswith("pin,")} == {"sg13g2_inv_1"}
    assert {row.split(",")[2] for row in rows[1:] if not row.startswith("pin,")} == {""}
    pins, ports, shapes, masters = pinaccess.read_table(tmp_path / "pins.csv")
    assert masters == {"u1": "sg13g2_inv_1", "u2": "sg13g2_inv_1", "u3": "sg13g2_inv_1"}
    assert sorted(pins) == [("u1", "A"), ("u1", "Y"), ("u2", "A"), ("u2", "Y"), ("u3", "A")]
    assert ports == {"a": ("a", [("Metal2", (0, 1585, 200, 1785))]),
                     "y": ("y", [("Metal2", (9800, 2400, 10000, 2600))])}
    assert sorted(layer for layer, _ in shapes["n1"]) == ["Metal1"] * 3 + ["Metal2"] * 3 + \
        ["Via1"] * 3
    unreached, violated = pinaccess.access(pins, ports, shapes, [])
    assert unreached == [("u1", "Y"), ("u2", "A"), ("u3", "A")]
    assert pinaccess.share(pins, ports, shapes, []) == (2, 5)


def test_kit_subset_holds_the_compared_cells(tmp_path):
    pinaccess.kit_subset(tmp_path / "kit_cells.lib")
    text = (tmp_path / "kit_cells.lib").read_text()
    assert re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", text, re.M) == list(pinaccess.KIT_CELLS)
