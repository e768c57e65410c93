"""checks/lefcheck.py (gate 4, views agree): each cell's committed LEF against
the GDS regenerated from its committed layout. Damaged copies made here (from
the first cell's regenerated LEF and GDS), each just past a limit, must fail
with a line naming the miss; bad input must give one error line and exit 2,
never a traceback."""
import os
import re
import subprocess
import sys
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from conftest import CELLS, ROOT
from signoff import record

sys.path.insert(0, str(ROOT / "checks"))
from lefcheck import AREA_TOL  # noqa: E402

PY = os.environ.get("PYTHON_EXE", "python3")
RECT = re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;")


@pytest.fixture(scope="module")
def one(views_of):
    """The cell the damaged copies are made from: the first under cells/, its
    views regenerated (cell, lef, gds, and the LEF's text)."""
    if not CELLS:
        pytest.fail("no cell under cells/ (a folder with CELL.mag and spec.tcl)")
    cell = CELLS[0]
    v = views_of(cell)
    return SimpleNamespace(cell=cell, lef=v / f"{cell}.lef", gds=v / f"{cell}.gds", text=(v / f"{cell}.lef").read_text())


def lefcheck(lef, gds, cell, *extra):
    return subprocess.run([PY, str(ROOT / "checks" / "lefcheck.py"), str(lef), str(gds), cell, *map(str, extra)],
                          capture_output=True, text=True)


def pin_blocks(text):
    """name -> match of the PIN block; group(2) is its body."""
    return {m.group(1): m for m in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\n", text, re.M | re.S)}


def pin_of(text, direction):
    """The first pin of DIRECTION, in the LEF's order (no pin names hard-coded)."""
    for name, m in pin_blocks(text).items():
        if re.search(rf"DIRECTION {direction} ;", m.group(2)):
            return name
    raise AssertionError(f"no {direction} pin in the LEF")


def edit_pin(text, name, fn):
    """TEXT with pin NAME's block replaced by fn(block)."""
    m = pin_blocks(text)[name]
    new = fn(m.group(0))
    assert new != m.group(0), f"edit of pin {name} changed nothing"
    return text[:m.start()] + new + text[m.end():]


def first_rect(block):
    return tuple(float(v) for v in RECT.search(block).groups())


def with_rect(block, r):
    return RECT.sub("RECT %.3f %.3f %.3f %.3f ;" % r, block, count=1)


def damaged(rundir, text, name="damaged.lef"):
    bad = rundir / name
    bad.write_text(text)
    return bad


def assert_fails(p, *words):
    out = p.stdout + p.stderr
    assert "Traceback" not in out, out
    fails = [ln for ln in p.stdout.splitlines() if ln.startswith("lefcheck: FAIL:")]
    assert p.returncode == 1 and fails, f"not caught (exit {p.returncode}, no FAIL line):\n{out}"
    assert any(all(w in ln for w in words) for ln in fails), f"no FAIL line naming {words}:\n{out}"
    return fails


def assert_passes(p):
    assert p.returncode == 0 and "lefcheck: PASS" in p.stdout, p.stdout + p.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_passes(views_of, cell):
    p = lefcheck(ROOT / "cells" / cell / f"{cell}.lef", views_of(cell) / f"{cell}.gds", cell)
    print(p.stdout.strip())
    assert_passes(p)
    record(cell, "lef", "pins on shapes")


# --- frame: ORIGIN, FOREIGN --------------------------------------------------

@pytest.mark.parametrize("dx,dy", [(0.48, 0), (0.005, 0), (-0.005, 0), (0, 0.005), (0, -0.005)])
def test_origin_moved_fails(one, rundir, dx, dy):
    text = one.text
    new, n = re.subn(r"ORIGIN \S+ \S+ ;", "ORIGIN %.3f %.3f ;" % (dx, dy), text)
    assert n == 1
    fails = assert_fails(lefcheck(damaged(rundir, new), one.gds, one.cell), "ORIGIN")
    print(f"ORIGIN moved {dx} {dy}: {fails[0]}")


@pytest.mark.parametrize("foreign,why", [
    ("FOREIGN sg13g2_inv_1 ;", "a kit cell"),
    ("FOREIGN {cell} 0.480 0.000 ;", "offset one site"),
    ("FOREIGN {cell} 0.000 0.005 ;", "offset one grid step"),
    ("FOREIGN {cell} 0 0 FS ;", "flipped"),
    ("", "missing"),
])
def test_foreign_damaged_fails(one, rundir, foreign, why):
    text = one.text
    new, n = re.subn(r"FOREIGN [^;]*;", foreign.format(cell=one.cell), text)
    assert n == 1
    fails = assert_fails(lefcheck(damaged(rundir, new), one.gds, one.cell), "FOREIGN")
    print(f"FOREIGN {why}: {fails[0]}")


def _as_polygon(text, cell):
    def poly(b):
        x1, y1, x2, y2 = first_rect(b)
        pts = (x1, y1, x1, y2, x2, y2, x2, y1)
        return RECT.sub("POLYGON " + " ".join("%.3f" % v for v in pts) + " ;", b, count=1)
    return edit_pin(text, pin_of(text, "INPUT"), poly)


SAME = [("ORIGIN 0 0", lambda t, c: re.sub(r"ORIGIN [^;]*;", "ORIGIN 0 0 ;", t)),
        ("FOREIGN cell 0 0", lambda t, c: re.sub(r"FOREIGN [^;]*;", f"FOREIGN {c} 0 0 ;", t)),
        ("FOREIGN cell 0 0 N", lambda t, c: re.sub(r"FOREIGN [^;]*;", f"FOREIGN {c} 0.000 0.000 N ;", t)),
        ("input pin as a POLYGON", _as_polygon)]


@pytest.mark.parametrize("why,edit", SAME, ids=[s[0].replace(" ", "_") for s in SAME])
def test_same_cell_other_spelling_passes(one, rundir, why, edit):
    """The kit's own forms (ORIGIN 0 0, FOREIGN cell 0 0) and a POLYGON pin are the same LEF."""
    new = edit(one.text, one.cell)
    assert new != one.text
    assert_passes(lefcheck(damaged(rundir, new), one.gds, one.cell))


# --- OBS ---------------------------------------------------------------------

def test_obs_removed_fails(one, rundir):
    text = one.text
    new, n = re.subn(r"^\s*OBS\n.*?^\s*END\n", "", text, flags=re.M | re.S)
    assert n == 1
    fails = assert_fails(lefcheck(damaged(rundir, new), one.gds, one.cell), "OBS", "Metal1")
    print(f"OBS removed: {fails[0]}")


def test_each_obs_rect_removed_fails(one, rundir):
    text = one.text
    obs = re.search(r"^\s*OBS\n.*?^\s*END\n", text, re.M | re.S)
    rects = list(RECT.finditer(obs.group(0)))
    assert rects
    for k, r in enumerate(rects):
        a, b = obs.start() + r.start(), obs.start() + r.end()
        p = lefcheck(damaged(rundir, text[:a] + text[b:], f"obs{k}.lef"), one.gds, one.cell)
        fails = assert_fails(p, "OBS")
        print(f"OBS {r.group(0)} removed: {fails[0]}")


def obs_rects(text):
    obs = re.search(r"^\s*OBS\n.*?^\s*END\n", text, re.M | re.S)
    return obs, [tuple(float(v) for v in r.groups()) for r in RECT.finditer(obs.group(0))]


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_obs_grown_one_step_fails(one, rundir, side):
    """The outermost OBS rect grown one grid step outwards leaves the Metal1 (or hides a pin)."""
    text = one.text
    obs, rects = obs_rects(text)
    k, sign = {"left": (0, -1), "bottom": (1, -1), "right": (2, 1), "top": (3, 1)}[side]
    r = min(rects, key=lambda q: -sign * q[k])
    g = list(r)
    g[k] += sign * 0.005
    old = "RECT %.3f %.3f %.3f %.3f ;" % r
    assert obs.group(0).count(old) == 1
    new = text[:obs.start()] + obs.group(0).replace(old, "RECT %.3f %.3f %.3f %.3f ;" % tuple(g)) + text[obs.end():]
    fails = assert_fails(lefcheck(damaged(rundir, new), one.gds, one.cell), "OBS")
    print(f"OBS {old} grown 0.005 {side}: {fails[0]}")


@pytest.mark.parametrize("which", ["input pin", "whole cell"])
def test_obs_over_pin_fails(one, rundir, which):
    text = one.text
    obs, _ = obs_rects(text)
    if which == "input pin":
        r = first_rect(pin_blocks(text)[pin_of(text, "INPUT")].group(0))
    else:
        w, h = (float(v) for v in re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
        r = (0, 0, w, h)
    block = obs.group(0).replace("LAYER Metal1 ;\n", "LAYER Metal1 ;\n        RECT %.3f %.3f %.3f %.3f ;\n" % r, 1)
    new = text[:obs.start()] + block + text[obs.end():]
    fails = assert_fails(lefcheck(damaged(rundir, new), one.gds, one.cell), "OBS", "over a pin shape")
    print(f"OBS over the {which}: {fails[0]}")


# --- pin shapes: on the net's Metal1, covering the Metal1.pin shapes ----------

def test_input_pin_shrunk_fails(one, rundir):
    text = one.text
    a = pin_of(text, "INPUT")
    x1, y1, x2, y2 = first_rect(pin_blocks(text)[a].group(0))
    cx, cy = round((x1 + x2) / 2, 3), round((y1 + y2) / 2, 3)
    new = edit_pin(text, a, lambda b: with_rect(b, (cx, cy, cx + 0.01, cy + 0.01)))
    fails = assert_fails(lefcheck(damaged(rundir, new), one.gds, one.cell), f"pin {a}", "do not cover")
    print(f"pin {a} shrunk to 0.01 x 0.01 um: {fails[0]}")


# Moved 0.01 (off its shape), grown one grid step (0.005, off its Metal1) and
# shrunk one grid step (no longer covering its Metal1.pin shape), on each side.
MOVES = [("moved +x", (0.01, 0, 0.01, 0), "off the Metal1"), ("moved -x", (-0.01, 0, -0.01, 0), "off the Metal1"),
         ("moved +y", (0, 0.01, 0, 0.01), "off the Metal1"), ("moved -y", (0, -0.01, 0, -0.01), "off the Metal1"),
         ("grown left", (-0.005, 0, 0, 0), "off the Metal1"), ("grown right", (0, 0, 0.005, 0), "off the Metal1"),
         ("grown down", (0, -0.005, 0, 0), "off the Metal1"), ("grown up", (0, 0, 0, 0.005), "off the Metal1"),
         ("shrunk left", (0.005, 0, 0, 0), "do not cover"), ("shrunk right", (0, 0, -0.005, 0), "do not cover"),
         ("shrunk bottom", (0, 0.005, 0, 0), "do not cover"), ("shrunk top", (0, 0, 0, -0.005), "do not cover")]


@pytest.mark.parametrize("why,d,miss", MOVES, ids=[m[0].replace(" ", "_") for m in MOVES])
def test_input_pin_rect_just_off_fails(one, rundir, why, d, miss):
    text = one.text
    a = pin_of(text, "INPUT")
    r = first_rect(pin_blocks(text)[a].group(0))
    new = edit_pin(text, a, lambda b: with_rect(b, tuple(v + dv for v, dv in zip(r, d))))
    fails = assert_fails(lefcheck(damaged(rundir, new), one.gds, one.cell), f"pin {a}", miss)
    print(f"pin {a} {why}: {fails[0]}")


@pytest.mark.parametrize("use", ["POWER", "GROUND"])
def test_rail_pin_without_rail_fails(one, rundir, use):
    """A supply pin's LEF must cover its full-width Metal1.pin rail, not only the stubs."""
    text = one.text
    name = next(n for n, m in pin_blocks(text).items() if f"USE {use} ;" in m.group(2))
    width = float(re.search(r"SIZE (\S+) BY", text).group(1))
    rail = next(r.group(0) for r in RECT.finditer(pin_blocks(text)[name].group(0))
                if abs(float(r.group(3)) - float(r.group(1)) - width) < 1e-9)
    new = edit_pin(text, name, lambda b: re.sub(rf"^\s*{re.escape(rail)}\n", "", b, flags=re.M))
    fails = assert_fails(lefcheck(damaged(rundir, new), one.gds, one.cell), f"pin {name}", "do not cover")
    print(f"{use} pin {name} without its rail: {fails[0]}")


# --- antenna areas -----------------------------------------------------------

ANTENNA = [("ANTENNAGATEAREA", "INPUT"), ("ANTENNADIFFAREA", "OUTPUT")]
# LEF figure edits: x10, and one 1e-6 um2 step past / inside AREA_TOL on each side.
FAILING = [("x10", lambda v: v * 10), ("just over", lambda v: v + AREA_TOL + 1e-6),
           ("just under", lambda v: v - AREA_TOL - 1e-6), ("zero", lambda v: 0.0)]
PASSING = [("inside over", lambda v: v + AREA_TOL - 1e-6), ("inside under", lambda v: v - AREA_TOL + 1e-6)]


def antenna_edit(text, key, direction, fn):
    name = pin_of(text, direction)
    v = float(re.search(rf"{key} (\S+) ;", pin_blocks(text)[name].group(0)).group(1))
    return name, v, edit_pin(text, name, lambda b: re.sub(rf"{key} \S+ ;", "%s %.6f ;" % (key, fn(v)), b))


@pytest.mark.parametrize("key,direction", ANTENNA)
@pytest.mark.parametrize("why,fn", FAILING, ids=[f[0].replace(" ", "_") for f in FAILING])
def test_antenna_area_off_fails(one, rundir, key, direction, why, fn):
    name, v, new = antenna_edit(one.text, key, direction, fn)
    fails = assert_fails(lefcheck(damaged(rundir, new), one.gds, one.cell), f"pin {name}", key)
    print(f"{key} of {name} {v} {why} ({fn(v):.6f}): {fails[0]}")


@pytest.mark.parametrize("key,direction", ANTENNA)
@pytest.mark.parametrize("why,fn", PASSING, ids=[f[0].replace(" ", "_") for f in PASSING])
def test_antenna_area_within_tolerance_passes(one, rundir, key, direction, why, fn):
    name, v, new = antenna_edit(one.text, key, direction, fn)
    assert_passes(lefcheck(damaged(rundir, new), one.gds, one.cell))


@pytest.mark.parametrize("key,direction", ANTENNA)
def test_antenna_area_missing_fails(one, rundir, key, direction):
    text = one.text
    name = pin_of(text, direction)
    new = edit_pin(text, name, lambda b: re.sub(rf"^\s*{key} \S+ ;\n", "", b, flags=re.M))
    fails = assert_fails(lefcheck(damaged(rundir, new), one.gds, one.cell), f"pin {name}", f"no {key}")
    print(f"{key} of {name} removed: {fails[0]}")


@pytest.mark.parametrize("key,direction", [("ANTENNADIFFAREA", "INPUT"), ("ANTENNAGATEAREA", "OUTPUT")])
@pytest.mark.parametrize("extra", [1, -1])
def test_antenna_area_where_the_gds_has_none(one, rundir, key, direction, extra):
    """A figure the GDS does not have (no diffusion on the input, no gate on the output) must be 0;
    below 0 nothing passes."""
    text = one.text
    name = pin_of(text, direction)
    for v, ok in ((AREA_TOL - 1e-6, extra > 0), (AREA_TOL + 1e-6, False)):
        new = edit_pin(text, name, lambda b: b.replace("    PORT\n", "    %s %.6f ;\n    PORT\n" % (key, extra * v), 1))
        p = lefcheck(damaged(rundir, new), one.gds, one.cell)
        if ok:
            assert_passes(p)
        else:
            print(f"{key} {extra * v:.6f} on {name}: {assert_fails(p, f'pin {name}', key)[0]}")


# --- bad input: one error line, exit 2, never a traceback ---------------------

def gds_of(path, cell, shapes=(), texts=()):
    """A layout with CELL holding boxes {(layer, datatype): [(x1, y1, x2, y2) um]} and texts."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(cell)
    for (ln, dt), boxes in dict(shapes).items():
        for b in boxes:
            c.shapes(ly.layer(ln, dt)).insert(kdb.DBox(*b))
    for (ln, dt), s, x, y in texts:
        c.shapes(ly.layer(ln, dt)).insert(kdb.DText(s, x, y))
    ly.write(str(path))
    return path


def bad_inputs(rundir, one):
    """name -> (lef, gds, extra args, words of the error line), made in RUNDIR."""
    good_gds, text, lef, cell = one.gds, one.text, one.lef, one.cell
    w = float(re.search(r"SIZE (\S+) BY", text).group(1))
    # nokit layers (another kit's): met1 68/20, diff 65/20, poly 66/20, boundary 235/4.
    other = {(68, 20): [(0, -0.2, w, 0.2)], (65, 20): [(0.5, 0.5, 1, 1)], (66, 20): [(0.6, 0.3, 0.8, 1.2)],
             (235, 4): [(0, 0, w, 2.72)]}
    return {
        "empty GDS": (lef, gds_of(rundir / "empty.gds", cell), [], ["no shapes"]),
        "no such cell": (lef, gds_of(rundir / "other.gds", "other_cell", {(8, 0): [(0, 0, 1, 1)]}), [],
                         ["no cell", cell]),
        "another kit's layers": (lef, gds_of(rundir / "nokit.gds", cell, other, [((68, 5), "A", 0.7, 0.7)]), [],
                                 ["nothing on", "another kit"]),
        "Metal1 missing": (lef, gds_of(rundir / "nom1.gds", cell, {(1, 0): [(0.5, 0.5, 1, 1)]}), [],
                           ["nothing on Metal1"]),
        "not a layout": (lef, damaged(rundir, "not a stream file\n", "junk.gds"), [], ["cannot read layout"]),
        "LEF with no MACRO": (damaged(rundir, text[:text.index("MACRO")], "nomacro.lef"), good_gds, [],
                              ["no MACRO"]),
        "LEF of another cell": (damaged(rundir, text.replace(cell, "sg13g2_inv_1"), "othermacro.lef"), good_gds,
                                [], [f"MACRO {cell}"]),
        "empty LEF": (damaged(rundir, "", "empty.lef"), good_gds, [], ["no MACRO"]),
        "truncated LEF": (damaged(rundir, text[:len(text) // 2], "half.lef"), good_gds, [], ["truncated"]),
        "LEF cut before END": (damaged(rundir, text[:text.rindex(f"END {cell}")], "noend.lef"), good_gds, [],
                               ["truncated"]),
        "non-number in a RECT": (damaged(rundir, re.sub(r"RECT \S+", "RECT x0.5", text, count=1), "nan.lef"),
                                 good_gds, [], ["not a number"]),
        "binary LEF": (rundir / "binary.lef", good_gds, [], ["cannot read"]),
        "missing spec": (lef, good_gds, ["--spec", rundir / "no_spec.tcl"], ["spec"]),
        "missing LEF": (rundir / "absent.lef", good_gds, [], ["no file"]),
    }


def test_bad_input_one_line_no_traceback(one, rundir):
    (rundir / "binary.lef").write_bytes(b"\xff\xfe\x00MACRO\x80\x81")
    for why, (lef, gds, extra, words) in bad_inputs(rundir, one).items():
        p = lefcheck(lef, gds, one.cell, *extra)
        out = p.stdout + p.stderr
        lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
        assert "Traceback" not in out, f"{why}:\n{out}"
        assert p.returncode == 2 and not p.stdout.strip() and len(lines) == 1, f"{why}: exit {p.returncode}\n{out}"
        assert lines[0].startswith("lefcheck: error:") and all(wd in lines[0] for wd in words), f"{why}: {lines[0]}"
        print(f"{why}: {lines[0]}")


# --- more LEF damage: pin set, layers, grid -----------------------------------

def _drop_pin(text, direction):
    m = pin_blocks(text)[pin_of(text, direction)]
    return text[:m.start()] + text[m.end():]


LEF_EDITS = [
    ("output pin removed", lambda t: _drop_pin(t, "OUTPUT"), ["missing from the LEF"]),
    ("extra pin", lambda t: t.replace("  OBS\n", "  PIN EXTRA\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n  END EXTRA\n"
                                      "  OBS\n", 1), ["not in the spec", "EXTRA"]),
    ("input pin on Metal2", lambda t: edit_pin(t, pin_of(t, "INPUT"), lambda b: b.replace("Metal1", "Metal2")),
     ["on Metal2"]),
    ("input pin off the 1 nm grid", lambda t: edit_pin(t, pin_of(t, "INPUT"), lambda b: RECT.sub(
        lambda m: "RECT %.4f %s %s %s ;" % (float(m.group(1)) + 0.0004, *m.groups()[1:]), b, count=1)),
     ["off the 0.001 um grid"]),
    ("VIA in a port", lambda t: edit_pin(t, pin_of(t, "INPUT"), lambda b: b.replace(
        "LAYER Metal1 ;\n", "LAYER Metal1 ;\n        VIA 0.73 1.55 Via1_X ;\n", 1)), ["VIA"]),
    ("input USE CLOCK", lambda t: edit_pin(t, pin_of(t, "INPUT"), lambda b: b.replace("USE SIGNAL", "USE CLOCK")),
     ["USE CLOCK"]),
    ("ORIGIN twice", lambda t: t.replace("  SIZE", "  ORIGIN 0 0 ;\n  SIZE", 1), ["ORIGIN", "repeated"]),
    ("ORIGIN missing", lambda t: re.sub(r"\s*ORIGIN [^;]*;", "", t, count=1), ["ORIGIN", "missing"]),
    ("SIZE one grid step wide", lambda t: re.sub(r"SIZE (\S+) BY", lambda m: "SIZE %.3f BY" % (
        float(m.group(1)) + 0.005), t, count=1), ["SIZE"]),
]


@pytest.mark.parametrize("why,edit,words", LEF_EDITS, ids=[e[0].replace(" ", "_") for e in LEF_EDITS])
def test_lef_edit_fails(one, rundir, why, edit, words):
    new = edit(one.text)
    assert new != one.text
    fails = assert_fails(lefcheck(damaged(rundir, new), one.gds, one.cell), *words)
    print(f"{why}: {fails[0]}")


# --- GDS damage: the layout side of the pin and frame rules -------------------

def gds_edit(one, rundir, fn):
    """A copy of the regenerated GDS, changed by fn(layout, cell, layer(key), LEF text)."""
    from common import template
    t = template()
    ly = kdb.Layout()
    ly.read(str(one.gds))
    c = ly.cell(one.cell)
    fn(ly, c, lambda key: ly.layer(*(int(v) for v in t["layer_" + key].split("/"))), one.text)
    out = rundir / f"{one.cell}.gds"
    ly.write(str(out))
    return out


def label_of(ly, c, layer, name):
    return next(s for s in c.shapes(layer).each() if s.is_text() and s.text_string == name)


def pin_shape_under(c, layer, label):
    return next(s for s in c.shapes(layer).each() if not s.is_text() and s.polygon.inside(label.text_pos))


def _input(text):
    return pin_of(text, "INPUT")


def _output(text):
    return pin_of(text, "OUTPUT")


def _move_boundary(ly, c, L, text):
    for s in c.shapes(L("prBoundary")).each():
        s.transform(kdb.Trans(5, 0))   # one 5 nm grid step


def _drop_label(ly, c, L, text):
    c.shapes(L("Metal1_text")).erase(label_of(ly, c, L("Metal1_text"), _input(text)))


def _drop_pin_shape(ly, c, L, text):
    c.shapes(L("Metal1_pin")).erase(pin_shape_under(c, L("Metal1_pin"), label_of(ly, c, L("Metal1_text"), _input(text))))


def _stray_pin_shape(ly, c, L, text):
    # A Metal1.pin box on Metal1 of no pin: Metal1 minus the pin-net shapes' 8/2.
    m1 = kdb.Region(c.begin_shapes_rec(L("Metal1"))).merged()
    free = m1.not_interacting(kdb.Region(c.begin_shapes_rec(L("Metal1_pin"))))
    c.shapes(L("Metal1_pin")).insert(free[0].decompose_trapezoids()[0].bbox())


def _output_label_on_input(ly, c, L, text):
    a = label_of(ly, c, L("Metal1_text"), _input(text)).text_pos
    c.shapes(L("Metal1_text")).erase(label_of(ly, c, L("Metal1_text"), _output(text)))
    c.shapes(L("Metal1_text")).insert(kdb.Text(_output(text), kdb.Trans(a.x, a.y + 5)))


GDS_EDITS = [
    ("prBoundary moved one grid step", _move_boundary, ["prBoundary starts at"]),
    ("prBoundary removed", lambda ly, c, L, text: c.shapes(L("prBoundary")).clear(), ["no prBoundary"]),
    ("input label removed", _drop_label, ["no Metal1.text label"]),
    ("input Metal1.pin shape removed", _drop_pin_shape, ["no Metal1.pin shape"]),
    ("Metal1.pin shape on an internal net", _stray_pin_shape, ["Metal1.pin shape on no pin's net"]),
    ("output label on the input's Metal1", _output_label_on_input, ["one net"]),
]


@pytest.mark.parametrize("why,fn,words", GDS_EDITS, ids=[e[0].replace(" ", "_") for e in GDS_EDITS])
def test_gds_edit_fails(one, rundir, why, fn, words):
    fails = assert_fails(lefcheck(one.lef, gds_edit(one, rundir, fn), one.cell), *words)
    print(f"{why}: {fails[0]}")


# --- one pin of many; SIZE on each side; min and max of the frame ----------------

def test_each_pin_alone_one_step_off_fails(one, rundir):
    """Each pin of the LEF in turn, alone, its first RECT moved one grid step (0.005 um) to the
    right, every other pin in place: FAIL lines name that pin and no other."""
    text = one.text
    names = list(pin_blocks(text))
    assert len(names) > 2, names
    for name in names:
        r = first_rect(pin_blocks(text)[name].group(0))
        new = edit_pin(text, name, lambda b: with_rect(b, (r[0] + 0.005, r[1], r[2] + 0.005, r[3])))
        fails = assert_fails(lefcheck(damaged(rundir, new, f"one_{name}.lef"), one.gds, one.cell), f"pin {name}")
        others = [ln for ln in fails if re.match(r"lefcheck: FAIL: pins? ", ln)
                  and not ln.startswith(f"lefcheck: FAIL: pin {name}:")]
        assert not others, f"pin {name} moved alone, yet other lines fail: {others}"
        print(f"pin {name} alone one step right: {fails[0]}")


def size_edit(text, dw, dh, fmt="%.3f"):
    m = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    return text[:m.start()] + f"SIZE {fmt % (float(m.group(1)) + dw)} BY {fmt % (float(m.group(2)) + dh)} ;" + text[m.end():]


SIZES = [("wider", 0.005, 0), ("narrower", -0.005, 0), ("taller", 0, 0.005), ("shorter", 0, -0.005)]


@pytest.mark.parametrize("why,dw,dh", SIZES, ids=[s[0] for s in SIZES])
def test_size_one_step_off_fails(one, rundir, why, dw, dh):
    """SIZE one grid step off the prBoundary on each side of each of its two figures."""
    fails = assert_fails(lefcheck(damaged(rundir, size_edit(one.text, dw, dh)), one.gds, one.cell), "SIZE")
    print(f"SIZE one step {why}: {fails[0]}")


def test_size_at_the_boundary_passes(one, rundir):
    """SIZE written with more digits, the same figures: at the limit, passes."""
    new = size_edit(one.text, 0, 0, "%.5f")
    assert new != one.text
    assert_passes(lefcheck(damaged(rundir, new), one.gds, one.cell))


def test_size_figures_exchanged_fails(one, rundir):
    """SIZE H BY W for W BY H (unequal figures in the other order): fails."""
    m = re.search(r"SIZE (\S+) BY (\S+) ;", one.text)
    assert float(m.group(1)) != float(m.group(2))
    new = one.text.replace(m.group(0), f"SIZE {m.group(2)} BY {m.group(1)} ;")
    fails = assert_fails(lefcheck(damaged(rundir, new), one.gds, one.cell), "SIZE")
    print(f"SIZE figures exchanged: {fails[0]}")


@pytest.mark.parametrize("moved", [0, 0.005], ids=["in_place", "one_step_off"])
def test_rect_corners_in_either_order(one, rundir, moved):
    """A pin RECT written with its corners in the other order (upper right first) is the same
    rectangle: in place it passes, one grid step off it fails, as in the usual order."""
    text = one.text
    a = pin_of(text, "INPUT")
    x1, y1, x2, y2 = first_rect(pin_blocks(text)[a].group(0))
    new = edit_pin(text, a, lambda b: RECT.sub("RECT %.3f %.3f %.3f %.3f ;" % (x2 + moved, y2, x1 + moved, y1), b, count=1))
    p = lefcheck(damaged(rundir, new), one.gds, one.cell)
    if moved:
        print(f"pin {a} corners reversed, one step right: {assert_fails(p, f'pin {a}')[0]}")
    else:
        assert_passes(p)


def _second_boundary(ly, c, L, text):
    # a second prBoundary rectangle one site to the right: the boundary's extent grows
    b = c.bbox_per_layer(L("prBoundary"))
    c.shapes(L("prBoundary")).insert(kdb.Box(b.right + 480, b.bottom, b.right + 960, b.top))


def _boundary_grown(ly, c, L, text):
    # the prBoundary one grid step wider at its right: min stays 0, max moves
    b = c.bbox_per_layer(L("prBoundary"))
    c.shapes(L("prBoundary")).clear()
    c.shapes(L("prBoundary")).insert(kdb.Box(b.left, b.bottom, b.right + 5, b.top))


@pytest.mark.parametrize("why,fn,words", [("second prBoundary rectangle", _second_boundary, ["prBoundary is not one"]),
                                          ("prBoundary one step wider", _boundary_grown, ["SIZE"])],
                         ids=["second_boundary", "boundary_wider"])
def test_boundary_extent_fails(one, rundir, why, fn, words):
    """The GDS side of SIZE: the prBoundary's extent (least and greatest x) moved by a second
    rectangle or by one grid step: fails."""
    fails = assert_fails(lefcheck(one.lef, gds_edit(one, rundir, fn), one.cell), *words)
    print(f"{why}: {fails[0]}")


def test_no_klayout_module_fails(one, rundir):
    """The klayout Python module missing (the interpreter without its site packages): one error line."""
    p = subprocess.run([PY, "-S", str(ROOT / "checks" / "lefcheck.py"), str(one.lef), str(one.gds), one.cell],
                       capture_output=True, text=True)
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert p.returncode == 2 and len(lines) == 1 and "no klayout Python module" in lines[0], p.stdout + p.stderr
    assert "lefcheck: PASS" not in p.stdout


def test_truncated_gds_fails(one, rundir):
    """The GDS cut in the middle: one error line, exit 2."""
    data = one.gds.read_bytes()
    bad = rundir / "half.gds"
    bad.write_bytes(data[:len(data) // 2])
    p = lefcheck(one.lef, bad, one.cell)
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert p.returncode == 2 and len(lines) == 1 and "cannot read layout" in lines[0], p.stdout + p.stderr
