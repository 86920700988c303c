import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from ombra.cell import tap_bench
from ombra.cell.tap_bench import FIGURES, TapBenchError

STEP_V = 0.3


def capacitors(to_vpw_ff, to_vnw_ff, between_ff):
    return "\n".join([
        "* BIASTAP as three capacitors, written by tests/test_tap_bench.py",
        ".subckt BIASTAP VDD VSS VNW VPW",
        f"c1 VPW VSS {to_vpw_ff}f",
        f"c2 VNW VDD {to_vnw_ff}f",
        f"c3 VPW VNW {between_ff}f",
        ".ends BIASTAP",
        ""])


def port_capacitance(netlist, port):
    """Sum of the capacitors on one port of an extracted netlist, in F."""
    total = 0.0
    found = 0
    for ends, value in re.findall(r"^C\S* (\S+ \S+) (\S+)$", netlist.read_text(), re.M):
        if port in ends.split():
            total += float(value)
            found += 1
    assert found, f"{netlist}: no capacitor on {port}"
    return total


@pytest.fixture(scope="module")
def ngspice():
    if not shutil.which("ngspice"):
        pytest.fail("the tap deck runs in ngspice, which is not on PATH")


@pytest.fixture(scope="module")
def extracted_tap(central, ngspice):
    """BIASTAP built in the central copy and extracted by signoff."""
    if not shutil.which("signoff"):
        pytest.fail("signoff, which extracts the tap, is not on PATH")
    root, _ = central
    if not (root / "signoff").exists():
        shutil.copytree(ROOT / "signoff", root / "signoff")
    shutil.copy(root / "build" / "cdl" / "BIASTAP.cdl", root / "cells")
    target = root / "build" / "tap_bench"
    done = subprocess.run(["signoff", "extract", "signoff/ombra.toml", "BIASTAP", "--to",
                           str(target / "extracted"), "--out", str(target / "extract")],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-400:] + done.stderr[-400:]
    return target / "extracted" / "BIASTAP.spice"


# the deck on capacitors of known value

@pytest.mark.parametrize("to_vpw_ff, to_vnw_ff", [(1.0, 0.5), (0.5, 1.0)])
def test_deck_reads_the_charge_of_each_port(ngspice, tmp_path, to_vpw_ff, to_vnw_ff):
    netlist = tmp_path / "BIASTAP.spice"
    netlist.write_text(capacitors(to_vpw_ff, to_vnw_ff, 0.2))
    figures = tap_bench.run(netlist, tmp_path / "run", root=ROOT)
    assert figures["vpw_charge_fc"] == pytest.approx(STEP_V * (to_vpw_ff + 0.2), rel=1e-3)
    assert figures["vnw_charge_fc"] == pytest.approx(STEP_V * (to_vnw_ff + 0.2), rel=1e-3)


def test_deck_steps_vnw_from_each_supply(ngspice, tmp_path):
    netlist = tmp_path / "BIASTAP.spice"
    netlist.write_text(capacitors(1.0, 0.5, 0.2))
    for vdd in (1.08, 1.2):
        figures = tap_bench.run(netlist, tmp_path / f"run_{vdd}", vdd, ROOT)
        assert figures["vnw_charge_fc"] == pytest.approx(STEP_V * 0.7, rel=1e-3)


# the deck on the extracted tap

def test_deck_on_the_extracted_tap(extracted_tap, tmp_path):
    figures = tap_bench.run(extracted_tap, tmp_path, root=ROOT)
    print(f"tap deck on {extracted_tap}: {figures}")
    for name, port in zip(FIGURES, ("VPW", "VNW")):
        expected = STEP_V * port_capacitance(extracted_tap, port) * 1e15
        assert figures[name] == pytest.approx(expected, rel=1e-3), name


# missing and garbled inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(TapBenchError, match="BIASTAP.spice does not exist"):
        tap_bench.run(tmp_path / "BIASTAP.spice", tmp_path / "run", root=ROOT)


@pytest.mark.parametrize("garble", [
    lambda text: text[:text.index("c3 ")],
    lambda text: text.replace("c1 VPW VSS 1.0f", "c1 VPW VSS one"),
], ids=["truncated", "word for a value"])
def test_garbled_netlist_fails(ngspice, tmp_path, garble):
    netlist = tmp_path / "BIASTAP.spice"
    netlist.write_text(garble(capacitors(1.0, 0.5, 0.2)))
    with pytest.raises(TapBenchError, match="ngspice failed on .*bench.sp; see its log"):
        tap_bench.run(netlist, tmp_path / "run", root=ROOT)


@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                   reason="miss: ngspice ignores a capacitor line with no value, with a warning alone, "
                   "and takes one with a second number without a word; the deck then prints 0.06 or "
                   "6e14 fC on VPW and exits 0")
@pytest.mark.parametrize("garble", [
    lambda text: text.replace("c1 VPW VSS 1.0f", "c1 VPW VSS"),
    lambda text: text.replace("c1 VPW VSS 1.0f", "c1 VPW VSS 1.0f 2"),
], ids=["no value", "second number"])
def test_capacitor_line_without_one_value_fails(ngspice, tmp_path, garble):
    netlist = tmp_path / "BIASTAP.spice"
    netlist.write_text(garble(capacitors(1.0, 0.5, 0.2)))
    with pytest.raises(TapBenchError):
        tap_bench.run(netlist, tmp_path / "run", root=ROOT)


@pytest.mark.parametrize("text, words", [
    ("", "printed no vpw_charge_fc"),
    ("vpw_charge_fc = 0.24\n", "printed no vnw_charge_fc"),
    ("vpw_charge_fc = 0.24\nvnw_charge_fc = nan\n", "unreadable figure 'vnw_charge_fc = nan'"),
    ("vpw_charge_fc = $&vpw_fc\nvnw_charge_fc = 0.13\n", "unreadable figure 'vpw_charge_fc = $&vpw_fc'"),
    ("vpw_charge_fc = 0.24 fC\nvnw_charge_fc = 0.13\n", "unreadable figure"),
    ("vpw_charge_fc = 0.24\nvnw_charge_fc = 0.13\nvpw_charge_fc = 0.24\n",
     "printed vpw_charge_fc 2 times"),
])
def test_missing_or_garbled_figure_fails(text, words):
    with pytest.raises(TapBenchError, match=re.escape(words)):
        tap_bench.figures(text)


def test_missing_deck_fails(tmp_path):
    netlist = tmp_path / "BIASTAP.spice"
    netlist.write_text(capacitors(1.0, 0.5, 0.2))
    missing = re.escape(f"{tmp_path / 'benches' / 'tap.sp'} does not exist")
    with pytest.raises(TapBenchError, match=missing):
        tap_bench.run(netlist, tmp_path / "run", root=tmp_path)


def test_missing_ngspice_fails(tmp_path):
    netlist = tmp_path / "BIASTAP.spice"
    netlist.write_text(capacitors(1.0, 0.5, 0.2))
    with pytest.raises(TapBenchError, match="'nongspice'.* not on PATH"):
        tap_bench.run(netlist, tmp_path / "run", root=ROOT, ngspice="nongspice")


# one thread in every run

def test_every_run_sets_one_thread(ngspice, tmp_path):
    netlist = tmp_path / "BIASTAP.spice"
    netlist.write_text(capacitors(1.0, 0.5, 0.2))
    tap_bench.run(netlist, tmp_path / "run", root=ROOT)
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    # the deck sets it too, for the runs that signoff makes of it
    control = (ROOT / tap_bench.DECK).read_text().partition(".control\n")[2]
    assert control.splitlines()[0] == "set num_threads=1"
