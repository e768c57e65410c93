"""Gate 4 (views agree) for the LEF, and the views step's handling of bad input."""
import hashlib
import os
import re
import subprocess

import pytest

from conftest import CELL, ROOT, setro

PY = os.environ.get("PYTHON_EXE", "python3")
LEF = ROOT / "cells" / CELL / f"{CELL}.lef"


def lefcheck(lef, gds):
    return subprocess.run([PY, str(ROOT / "checks" / "lefcheck.py"), str(lef), str(gds), CELL],
                          capture_output=True, text=True)


def digest(p):
    return hashlib.sha256(p.read_bytes()).hexdigest()


def test_views_writes_every_view(views):
    for name in (f"{CELL}.gds", f"{CELL}.lef", f"{CELL}.spice", f"{CELL}.pex.spice", f"{CELL}_stub.v"):
        assert (views / name).stat().st_size > 0, name
    pex = (views / f"{CELL}.pex.spice").read_text()
    assert re.search(rf"^\.subckt {CELL} A Y VDD VSS$", pex, re.M)
    # cthresh 0: the parasitic netlist carries capacitors, all in the fF range of a small cell
    caps = [float(m) for m in re.findall(r"^C\d+ \S+ \S+ ([\d.]+)f$", pex, re.M)]
    assert caps and max(caps) < 5.0, caps
    stub = (views / f"{CELL}_stub.v").read_text()
    assert f"module {CELL}" in stub and "input A" in stub and "output Y" in stub


def test_committed_lef_equals_regenerated(views):
    assert (views / f"{CELL}.lef").read_text() == LEF.read_text(), \
        "cells/setro_dly2_1/setro_dly2_1.lef is stale: run `tclsh setro.tcl views setro_dly2_1`"


def test_lef_pins_on_their_shapes(views):
    p = lefcheck(LEF, views / f"{CELL}.gds")
    print(p.stdout, p.stderr)
    assert p.returncode == 0


@pytest.mark.parametrize("dx,why", [(0.40, "pin A moved 0.40 um off its shape"),
                                    (0.01, "pin A moved 0.01 um, just past its shape")])
def test_lef_pin_moved_is_caught(views, rundir, dx, why):
    text = LEF.read_text()
    old = "RECT 0.580 1.300 0.880 1.800 ;"
    assert old in text
    new = "RECT %.3f 1.300 %.3f 1.800 ;" % (0.58 + dx, 0.88 + dx)
    bad = rundir / f"{CELL}.lef"
    bad.write_text(text.replace(old, new))
    p = lefcheck(bad, views / f"{CELL}.gds")
    assert p.returncode == 1 and "pin A" in p.stdout, p.stdout + p.stderr
    assert bad.read_text() != (views / f"{CELL}.lef").read_text()   # and the compare gate sees it
    print(f"damaged LEF ({why}): caught by lefcheck and by the compare with the regenerated LEF")


@pytest.mark.parametrize("edit,why", [
    (("SIZE 3.840 BY 3.780", "SIZE 3.360 BY 3.780"), "SIZE off the boundary"),
    (("CLASS CORE ;", "CLASS BLOCK ;"), "CLASS BLOCK"),
    (("    DIRECTION OUTPUT ;", "    DIRECTION INPUT ;"), "Y made an input"),
    (("SITE CoreSite ;", ""), "no SITE"),
])
def test_lef_header_damage_is_caught(views, rundir, edit, why):
    text = LEF.read_text()
    assert edit[0] in text
    bad = rundir / f"{CELL}.lef"
    bad.write_text(text.replace(edit[0], edit[1], 1))
    p = lefcheck(bad, views / f"{CELL}.gds")
    assert p.returncode == 1, p.stdout + p.stderr
    print(f"damaged LEF ({why}): caught by lefcheck")


def test_views_bad_input_loses_nothing(rundir):
    before = digest(LEF)
    cases = [
        (["views", "no_such_cell"], "unknown cell"),
        (["views", CELL, "-frobnicate", "1"], "unknown option"),
        (["views", CELL, "-mag", rundir / "missing.mag", "-outdir", rundir / "out"], "no layout"),
        (["views"], "usage"),
    ]
    for args, msg in cases:
        p = setro(*args, check=False)
        assert p.returncode != 0 and msg in p.stderr, (args, p.stderr)
    assert not (rundir / "out").exists()
    assert digest(LEF) == before


def test_views_nokit(rundir):
    before = digest(LEF)
    env = dict(os.environ, PDK_ROOT=str(rundir / "nokit"))
    p = setro("views", CELL, "-outdir", rundir / "out", check=False, env=env)
    assert p.returncode != 0 and "nokit" in p.stderr
    assert not (rundir / "out").exists() and digest(LEF) == before


def test_liberty_delay_halved_fails_view_check(rundir):
    """A Liberty with one cell_rise value halved is caught by the compare with
    the regenerated Liberty (the independent bench catches it too: test_indep)."""
    lib = ROOT / "lib" / "setro_typ_1p20V_27C.lib"
    text = lib.read_text()
    i = text.index("values", text.index("cell_rise"))
    m = re.compile(r'[-0-9.eE+]+').search(text, text.index('"', i))
    bad = rundir / lib.name
    bad.write_text(text[:m.start()] + "%.6g" % (float(m.group(0)) / 2) + text[m.end():])
    p = subprocess.run(["python3", str(ROOT / "checks" / "libcompare.py"), str(lib), str(bad)],
                       capture_output=True, text=True)
    assert p.returncode == 1 and "cell_rise" in p.stdout, p.stdout + p.stderr
    print("damaged Liberty (one cell_rise halved): caught by the view check")
