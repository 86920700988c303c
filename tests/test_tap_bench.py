import math
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
FIGURES = ("vpw_charge_fc", "vnw_charge_fc")
ROWS = ("tap_vpw_charge", "tap_vnw_charge")


class ReportError(ValueError):
    pass


def readings(text):
    """Figures at each corner and signoff's word on each row, from `signoff sim`'s report of the tap bench."""
    figures = {}
    for corner, line in re.findall(r"^tap (\S+): (.*)$", text, re.M):
        values = {}
        for pair in line.split(", "):
            name, _, value = pair.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                values[name] = math.nan
            if not math.isfinite(values[name]):
                raise ReportError(f"unreadable figure '{pair}' at {corner}")
        figures[corner] = values
    for corner in CORNERS:
        if corner not in figures:
            raise ReportError(f"no run of the tap bench at {corner}")
        missing = [name for name in FIGURES if name not in figures[corner]]
        if missing:
            raise ReportError(f"no {', '.join(missing)} at {corner}")

    rows = dict(re.findall(r"^row (\w+), ([\w ]+):", text, re.M))
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise ReportError(f"no verdict on {', '.join(missing)}")
    return figures, rows


@pytest.fixture(scope="module")
def tools():
    missing = [name for name in ("signoff", "magic", "ngspice") if not shutil.which(name)]
    if missing:
        pytest.fail(f"the tap bench runs in signoff, Magic and ngspice; not on PATH: {', '.join(missing)}")


def drc_of_the_tap(text):
    """signoff's drc items for BIASTAP, from the report of `signoff run --only drc -v`."""
    section = re.search(r"^(?:PASS|FAIL|ERROR)\s+drc .*?(?=^\S|\Z)", text, re.M | re.S)
    if not section:
        raise ReportError("no drc section in signoff's report")
    items = re.findall(r"^\s+(pass|fail|error) BIASTAP(\S*): (.*)$", section.group(0), re.M)
    if not items:
        raise ReportError("no drc item for BIASTAP in signoff's report")
    return items


def build_tap(folder, patch=None):
    """BIASTAP built in a copy of the project, with a test-bug patch if named."""
    for name in ("ombra", "signoff", "benches", "cells", "lef", "lib"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / f"{patch}.patch")],
                       cwd=folder, check=True)
    subprocess.run([sys.executable, "-m", "ombra", "cell", "BIASTAP"], cwd=folder, check=True,
                   capture_output=True)


def run_bench(folder, patch=None):
    build_tap(folder, patch)
    done = subprocess.run(["signoff", "sim", "signoff/ombra.toml", "tap"], cwd=folder,
                          capture_output=True, text=True)
    figures, rows = readings(done.stdout)
    print(f"tap bench{' with ' + patch if patch else ''}: {figures[CORNERS[0]]}; {rows}")
    return figures, rows


def test_bench_sees_both_wells_tied(tools, tmp_path):
    figures, rows = run_bench(tmp_path)
    assert rows == {"tap_vpw_charge": "met", "tap_vnw_charge": "met"}, figures


def test_bench_sees_an_untied_p_well(tools, tmp_path):
    figures, rows = run_bench(tmp_path, "tap_vpw_untied")
    assert rows == {"tap_vpw_charge": "missed", "tap_vnw_charge": "met"}, figures


def test_bench_sees_an_untied_nwell(tools, tmp_path):
    figures, rows = run_bench(tmp_path, "tap_vnw_untied")
    assert rows == {"tap_vpw_charge": "met", "tap_vnw_charge": "missed"}, figures


@pytest.mark.xfail(strict=True, reason="miss: with the lower Via2 open the upper P+ tie still ties the "
                   "p-well to VPW, so the bench reads the same charge; ombra ties catches this fault")
def test_bench_sees_the_open_vpw_via(tools, tmp_path):
    figures, rows = run_bench(tmp_path, "tap_open_vpw_via")
    assert rows["tap_vpw_charge"] == "missed", figures


def test_pwell_to_vss_patch_leaves_the_tap_drc_clean(tools, tmp_path):
    build_tap(tmp_path, "tap_pwell_to_vss")
    done = subprocess.run(["signoff", "run", "signoff/ombra.toml", "--only", "drc", "-v"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert drc_of_the_tap(done.stdout) == [("pass", "", "no violation")]


REPORT = """tap typ_1p20V_25C: vpw_charge_fc=0.24146, vnw_charge_fc=0.13477
tap slow_1p08V_125C: vpw_charge_fc=0.24146, vnw_charge_fc=0.13477
row tap_vpw_charge, met: 0.24146 fC (at least 0.15) at typ_1p20V_25C
row tap_vnw_charge, missed: 0.13477 fC (at least 0.2) at typ_1p20V_25C
"""


def test_report_is_read():
    figures, rows = readings(REPORT)
    assert figures["slow_1p08V_125C"]["vnw_charge_fc"] == pytest.approx(0.13477)
    assert rows == {"tap_vpw_charge": "met", "tap_vnw_charge": "missed"}


@pytest.mark.parametrize("text, words", [
    ("", "no run of the tap bench at typ_1p20V_25C"),
    ("Error: the bench failed\n", "no run of the tap bench"),
    (REPORT.replace("0.24146, vnw", "nan0.2, vnw", 1), "unreadable figure 'vpw_charge_fc=nan0.2'"),
    (REPORT.replace("vpw_charge_fc=0.24146, ", "vpw_charge_fc 0.24146, ", 1), "unreadable figure"),
    (REPORT.replace("0.24146, vnw", "nan, vnw", 1), "unreadable figure 'vpw_charge_fc=nan'"),
    (REPORT.partition("tap slow")[0], "no run of the tap bench at slow_1p08V_125C"),
    (REPORT.replace("vnw_charge_fc=0.13477\ntap slow", "vnw_current_pa=0\ntap slow"), "no vnw_charge_fc at typ"),
    (REPORT.replace("row tap_vnw_charge", "tap_vnw_charge"), "no verdict on tap_vnw_charge"),
])
def test_missing_or_garbled_report_fails(text, words):
    with pytest.raises(ReportError, match=re.escape(words)):
        readings(text)


DRC = """signoff 1.6c: ombra (cells, ihp-sg13g2); logs in build/signoff/ombra
FAIL  drc          1 of 2 items passed, 12 s
        pass INV_X1: no violation
        fail BIASTAP/M2.c1: KLayout: 6 of 'Min. Metal2 endcap enclosure of Via1' at (0.72, 0.465)
        note: antenna rules are not run
SIGNOFF FAIL ombra (not signed off): 0 passed; failed: drc
"""


def test_drc_report_is_read():
    assert drc_of_the_tap(DRC) == [("fail", "/M2.c1", "KLayout: 6 of 'Min. Metal2 endcap enclosure of Via1' at (0.72, 0.465)")]


@pytest.mark.parametrize("text, words", [
    ("", "no drc section"),
    (DRC.replace("FAIL  drc", "FAIL  lvs"), "no drc section"),
    (DRC.replace("fail BIASTAP/M2.c1", "fail NAND2_X1/M2.c1"), "no drc item for BIASTAP"),
    (DRC.replace("        fail BIASTAP", "FAIL  routed\n        fail BIASTAP"), "no drc item for BIASTAP"),
])
def test_missing_or_garbled_drc_report_fails(text, words):
    with pytest.raises(ReportError, match=words):
        drc_of_the_tap(text)
