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


def build(kit, rundir, orient="R0", dx=0, dy=0, layer="-", sdx=0, sdy=0, extra="-", cell=KIT_CELL):
    gds = rundir / f"{COPY}.gds"
    subprocess.run([PY, "-c", BUILD, str(kit.parent / KIT_GDS), cell, str(gds), COPY,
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
    # exit 2 (cannot judge), never 1, the exit of an equal kit cell
    assert p.returncode == 2 and "nokit" in p.stderr and "Traceback" not in p.stderr
    print("missing GDS, unknown top cell, no kit: each refused with a clear error")


def kit_names(kit):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(kit.parent / KIT_GDS))
    return sorted(c.name for c in ly.top_cells())


@pytest.mark.parametrize("end", ["first", "last"])
def test_kit_copy_fails_ends(kit, rundir, end):
    """A copy of the first or the last kit cell in the order the gate takes them (by
    name), mirrored in X: that one kit cell equal, every other not: it fails naming it
    (a compare that stops early or leaves an end out is caught)."""
    names = kit_names(kit)
    cell = names[0] if end == "first" else names[-1]
    p = xor_kit(build(kit, rundir, orient="M0", cell=cell), COPY)
    assert p.returncode == 1, f"copy of the {end} kit cell {cell} not caught: {p.stdout}{p.stderr}"
    hits = re.findall(r"equals kit cell (\S+) \((\w+)\)", p.stdout)
    assert {h[0] for h in hits} == {cell} and f"against {len(names)} kit cells" in p.stdout, p.stdout
    print(f"copy of {cell} ({end} of {len(names)}): caught, {hits}")


def drawing(rundir, layers, boundary=True, dbu=0.001):
    """A cell COPY with a prBoundary (0,0)-(1.44,3.78) and a box on each of layers."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = dbu
    c = ly.create_cell(COPY)
    s = round(0.001 / dbu)
    if boundary:
        c.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, 1440 * s, 3780 * s))
    for ld in layers:
        c.shapes(ly.layer(*map(int, ld.split("/")))).insert(db.Box(300 * s, 600 * s, 900 * s, 1200 * s))
    out = rundir / f"{COPY}.gds"
    ly.write(str(out))
    return out


@pytest.mark.parametrize("case", ["no_compared_shape", "no_boundary", "other_dbu", "no_klayout_module",
                                  "template_without_layers", "usage"])
def test_bad_input_more(kit, rundir, case):
    """Nothing on the compared layers (only Metal2), no prBoundary, another database
    unit, a Python without klayout, a template.tcl without the layers, wrong arguments:
    an error (exit 2) that says so, never 'none equal'."""
    import shutil
    root, py = ROOT, [PY]
    if case == "template_without_layers":
        root = rundir / "repo"
        (root / "checks").mkdir(parents=True)
        shutil.copy(ROOT / "checks" / "xor_kit.py", root / "checks")
        t = (ROOT / "template.tcl").read_text()
        (root / "template.tcl").write_text(re.sub(r"^set template\(layer_GatPoly\).*\n", "", t, flags=re.M))
    gds = {"no_compared_shape": lambda: drawing(rundir, ["10/0"]),
           "no_boundary": lambda: drawing(rundir, ["1/0", "5/0", "8/0"], boundary=False),
           "other_dbu": lambda: drawing(rundir, ["1/0", "5/0", "8/0"], dbu=0.0005)}.get(
               case, lambda: build(kit, rundir))()
    args = [str(gds)] if case == "usage" else [str(gds), COPY]
    p = subprocess.run(py + (["-S"] if case == "no_klayout_module" else []) +
                       [str(root / "checks" / "xor_kit.py"), *args], capture_output=True, text=True)
    msg = {"no_compared_shape": "has no shapes on Activ, GatPoly, Metal1", "no_boundary": "has no prBoundary",
           "other_dbu": "database unit", "no_klayout_module": "no klayout.db module",
           "template_without_layers": "template.tcl lacks layer_", "usage": "usage"}[case]
    assert p.returncode == 2 and msg in p.stderr and "none equal" not in p.stdout, p.stdout + p.stderr
    print(f"{case}: {p.stderr.strip()}")
