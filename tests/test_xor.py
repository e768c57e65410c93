"""checks/xor_kit.py: a kit cell under another name fails, in any orientation or place;
a copy with one shape moved by one grid step (0.005 um) is not equal; each of our cells passes.

The damaged copies are built at test time in the test's run folder from the kit GDS.
"""
import os
import re
import subprocess

import pytest

from conftest import CELLS, ROOT
from signoff import record

PY = os.environ.get("PYTHON_EXE") or "python3"
KIT_CELL = "sg13g2_dlygate4sd2_1"
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
# The name the kit copies are given (a cell that is not in the kit).
COPY = "dmg_kit_copy"

# Copies KIT_CELL into OUT as COPY, then damages it: an orientation (R0 MX MY R180),
# a move of the whole cell, one shape of a layer moved, or an extra shape.
BUILD = r"""
import sys, klayout.db as db
kit_gds, kit_cell, out, name, orient, dx, dy, layer, sdx, sdy, text_layer, extra = sys.argv[1:]
src = db.Layout(); src.read(kit_gds)
ly = db.Layout(); ly.dbu = src.dbu
c = ly.create_cell(name)
c.copy_tree(src.cell(kit_cell))
if layer != "-":  # move one shape: the one under the A label on Metal1, else the largest
    li = ly.layer(*map(int, layer.split("/")))
    tl = ly.layer(*map(int, text_layer.split("/")))
    a = [s.text.position() for s in c.shapes(tl).each() if s.is_text() and s.text.string == "A"]
    cand = [s for s in c.shapes(li).each() if a and s.polygon.inside(a[0])]
    s = cand[0] if cand else max(c.shapes(li).each(), key=lambda s: s.polygon.area())
    before = db.Region(c.shapes(li)).merged()
    c.shapes(li).replace(s, s.polygon.moved(int(sdx), int(sdy)))
    assert not (before ^ db.Region(c.shapes(li))).is_empty(), "the move changed nothing"
if extra != "-":  # a shape on a layer the gate does not compare
    c.shapes(ly.layer(*map(int, extra.split("/")))).insert(db.Box(100, 1000, 400, 1300))
c.transform(db.Trans(db.Vector(int(dx), int(dy))) * getattr(db.Trans, orient))
ly.write(out)
"""


def template(key):
    m = re.search(rf"^set template\({key}\) (\S+)", (ROOT / "template.tcl").read_text(), re.M)
    return m.group(1)


def kit_cell_count(kit):
    lef = (kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    return len(re.findall(r"^MACRO ", lef, re.M))


def xor_kit(gds, top, env=None):
    return subprocess.run([PY, str(ROOT / "checks" / "xor_kit.py"), str(gds), top],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def build(kit, rundir, orient="R0", dx=0, dy=0, layer="-", sdx=0, sdy=0, extra="-"):
    gds = rundir / f"{COPY}.gds"
    subprocess.run([PY, "-c", BUILD, str(kit.parent / KIT_GDS), KIT_CELL, str(gds), COPY,
                    orient, str(dx), str(dy), layer, str(sdx), str(sdy),
                    template("layer_Metal1_text"), extra], check=True)
    return gds


# Exact copies: as drawn, mirrored (X, Y, both), moved off the origin, and with an
# extra shape on a layer outside the compare. Each must be named and fail.
COPIES = {
    "as_is": dict(),
    "mirror_x": dict(orient="M0"),
    "mirror_y": dict(orient="M90"),
    "rot180": dict(orient="R180"),
    "moved_mirror_x": dict(orient="M0", dx=5000, dy=-7000),
    "extra_metal2": dict(extra="10/0"),
}


@pytest.mark.parametrize("case", COPIES)
def test_kit_copy_fails(kit, rundir, case):
    gds = build(kit, rundir, **COPIES[case])
    p = xor_kit(gds, COPY)
    assert p.returncode == 1, p.stdout + p.stderr
    assert f"equals kit cell {KIT_CELL}" in p.stdout
    print(f"{KIT_CELL} copied as {COPY} ({case}): caught by xor_kit")


# Just past equal: one shape moved by one grid step, on each compared layer, each side.
NEAR = {
    "metal1_x+": ("layer_Metal1", 5, 0),
    "metal1_x-": ("layer_Metal1", -5, 0),
    "metal1_y+": ("layer_Metal1", 0, 5),
    "activ_x+": ("layer_Activ", 5, 0),
    "gatpoly_y-": ("layer_GatPoly", 0, -5),
}


@pytest.mark.parametrize("case", NEAR)
def test_near_copy_not_equal(kit, rundir, case):
    key, sdx, sdy = NEAR[case]
    gds = build(kit, rundir, layer=template(key), sdx=sdx, sdy=sdy)
    p = xor_kit(gds, COPY)
    assert p.returncode == 0 and "none equal" in p.stdout, p.stdout + p.stderr
    print(f"{KIT_CELL} with one {case} shape moved by 0.005 um: not equal (check is exact)")


@pytest.mark.parametrize("cell", CELLS)
def test_our_cell_passes(kit, views_of, cell):
    p = xor_kit(views_of(cell) / f"{cell}.gds", cell)
    assert p.returncode == 0, p.stdout + p.stderr
    assert f"against {kit_cell_count(kit)} kit cells" in p.stdout and "none equal" in p.stdout
    print(p.stdout.strip())
    record(cell, "xor", "no kit cell equal")


def test_bad_input(kit, rundir):
    gds = build(kit, rundir)
    for args, msg in (((rundir / "none.gds", COPY), "no such GDS"),
                      ((gds, "no_such_cell"), "no cell 'no_such_cell'")):
        p = xor_kit(*args)
        assert p.returncode not in (0, 1) and msg in p.stderr, p.stdout + p.stderr
    env = dict(os.environ, PDK_ROOT=str(rundir / "nope"))
    p = xor_kit(gds, COPY, env=env)
    assert p.returncode != 0 and "nokit" in p.stderr and "Traceback" not in p.stderr
    print("missing GDS, unknown top cell, no kit: each refused with a clear error")
