import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

DECK = ROOT / "benches" / "tap.sp"
FIGURES = ("vpw_charge_fc", "vnw_charge_fc")
STEP_V = 0.3


class BenchError(RuntimeError):
    pass


def figures_of(text):
    """The tap deck's figures, from what ngspice printed."""
    printed = dict(re.findall(r"^(\w+) = (.*)$", text, re.M))
    figures = {}
    for name in FIGURES:
        if name not in printed:
            raise BenchError(f"the deck printed no {name}")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            figures[name] = math.nan
        if not math.isfinite(figures[name]):
            raise BenchError(f"unreadable figure '{name} = {printed[name]}'")
    return figures


def run_deck(netlist, folder, vdd=1.2):
    """benches/tap.sp in ngspice on one netlist of BIASTAP, fed as signoff feeds it."""
    title, _, body = DECK.read_text().partition("\n")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tap.sp").write_text(f"{title}\n.param vdd={vdd}\n.include \"{netlist}\"\n{body}")
    done = subprocess.run(["ngspice", "-b", "tap.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on the tap deck: {(done.stdout + done.stderr)[-300:]}")
    return figures_of(done.stdout)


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
    if not found:
        raise BenchError(f"{netlist}: no capacitor on {port}")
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
    figures = run_deck(netlist, tmp_path / "run")
    assert figures["vpw_charge_fc"] == pytest.approx(STEP_V * (to_vpw_ff + 0.2), rel=1e-3)
    assert figures["vnw_charge_fc"] == pytest.approx(STEP_V * (to_vnw_ff + 0.2), rel=1e-3)


def test_deck_steps_vnw_from_each_supply(ngspice, tmp_path):
    netlist = tmp_path / "BIASTAP.spice"
    netlist.write_text(capacitors(1.0, 0.5, 0.2))
    for vdd in (1.08, 1.2):
        figures = run_deck(netlist, tmp_path / f"run_{vdd}", vdd)
        assert figures["vnw_charge_fc"] == pytest.approx(STEP_V * 0.7, rel=1e-3)


# the deck on the extracted tap

def test_deck_on_the_extracted_tap(extracted_tap, tmp_path):
    figures = run_deck(extracted_tap, tmp_path)
    print(f"tap deck on {extracted_tap}: {figures}")
    for name, port in zip(FIGURES, ("VPW", "VNW")):
        expected = STEP_V * port_capacitance(extracted_tap, port) * 1e15
        assert figures[name] == pytest.approx(expected, rel=1e-3), name


# missing and garbled inputs

def test_missing_netlist_fails(ngspice, tmp_path):
    with pytest.raises(BenchError, match="Could not find include file"):
        run_deck(tmp_path / "BIASTAP.spice", tmp_path / "run")


@pytest.mark.parametrize("garble", [
    lambda text: text[:text.index("c3 ")],
    lambda text: text.replace("c1 VPW VSS 1.0f", "c1 VPW VSS one"),
], ids=["truncated", "word for a value"])
def test_garbled_netlist_fails(ngspice, tmp_path, garble):
    netlist = tmp_path / "BIASTAP.spice"
    netlist.write_text(garble(capacitors(1.0, 0.5, 0.2)))
    with pytest.raises(BenchError, match="ngspice failed"):
        run_deck(netlist, tmp_path / "run")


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
    with pytest.raises(BenchError):
        run_deck(netlist, tmp_path / "run")


@pytest.mark.parametrize("text, words", [
    ("", "printed no vpw_charge_fc"),
    ("vpw_charge_fc = 0.24\n", "printed no vnw_charge_fc"),
    ("vpw_charge_fc = 0.24\nvnw_charge_fc = nan\n", "unreadable figure 'vnw_charge_fc = nan'"),
    ("vpw_charge_fc = $&vpw_fc\nvnw_charge_fc = 0.13\n", "unreadable figure 'vpw_charge_fc = $&vpw_fc'"),
    ("vpw_charge_fc = 0.24 fC\nvnw_charge_fc = 0.13\n", "unreadable figure"),
])
def test_missing_or_garbled_figure_fails(text, words):
    with pytest.raises(BenchError, match=re.escape(words)):
        figures_of(text)
