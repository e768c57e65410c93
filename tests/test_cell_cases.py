"""Damaged copies of the hand-drawn cell (tests/cases/setro_dly2_1/*.mag), each
caught by the gate that must catch it; the good cell passes the same gates."""
import os
import re
import subprocess
import sys

import pytest

from conftest import CELL, ROOT, setro

PY = os.environ.get("PYTHON_EXE", "python3")
CASES = ROOT / "tests" / "cases" / CELL
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"


def views_of(mag, out):
    setro("views", CELL, "-mag", mag, "-outdir", out)
    return out / f"{CELL}.gds"


def drc(gds, run):
    return subprocess.run([PY, str(ROOT / "checks" / "drc.py"), str(gds), "--topcell", CELL,
                           "--run-dir", str(run), "--density-thr", "2"], capture_output=True, text=True)


def lvs(gds, run):
    return subprocess.run([PY, str(ROOT / "checks" / "lvs.py"), str(gds), str(CDL), "--topcell", CELL,
                           "--run-dir", str(run)], capture_output=True, text=True)


def test_m1_space_just_below_rule_fails_drc(rundir):
    gds = views_of(CASES / "m1space_017.mag", rundir / "views")
    p = drc(gds, rundir / "drc")
    print(p.stdout)
    assert p.returncode == 1 and "M1.b" in p.stdout
    print("damaged copy (Metal1 box 0.17 um from the A pin, rule 0.18): caught by DRC (M1.b)")


def test_m1_space_at_rule_passes_drc(rundir):
    gds = views_of(CASES / "m1space_018.mag", rundir / "views")
    p = drc(gds, rundir / "drc")
    print(p.stdout)
    assert p.returncode == 0, p.stdout + p.stderr


@pytest.mark.parametrize("case,why", [
    ("nocont_n1", "the only poly contact of n1 (gate of stage 1) removed"),
    ("cut_n3", "inner node n3 cut between its NMOS drain and the stage-3 gate"),
])
def test_damaged_copy_fails_lvs(rundir, case, why):
    gds = views_of(CASES / f"{case}.mag", rundir / "views")
    p = lvs(gds, rundir / "lvs")
    print(p.stdout)
    assert p.returncode == 1 and "FAIL" in p.stdout
    # caught by the compare itself, not by KLayout refusing its input
    assert re.search(r"^lvs: FAIL: (log: \"Netlists don't match\"|circuit )", p.stdout, re.M), p.stdout
    print(f"damaged copy ({why}): caught by LVS")


def test_cut_inner_node_fails_function(rundir):
    """The same cut n3, extracted: the parasitic netlist no longer follows the model."""
    setro("views", CELL, "-mag", CASES / "cut_n3.mag", "-outdir", rundir / "views")
    p = subprocess.run([sys.executable, str(ROOT / "tests" / "bench" / "function.py"),
                        "--netlist", str(rundir / "views" / f"{CELL}.pex.spice"),
                        "--model", str(ROOT / "cells" / CELL / f"{CELL}.v")], capture_output=True, text=True)
    print(p.stdout[-2000:])
    assert p.returncode == 1, p.stdout + p.stderr
    print("damaged copy (inner node n3 cut): caught by the function gate")
