"""checks/drc.py and checks/abut.py: clean kit layouts pass, damaged copies
made here (in the run folder) fail on the rule they break, each marker kind
is counted, a crashed deck or a missing report is a failure.

Rule values come from the kit's DRC deck (JSON and deck text), not from here.
Run with -s to see one line per damaged case.
"""
import math
import re

import klayout.db as kdb
import pytest

import abut as abut_gate
import drc as drc_gate
from conftest import CELLS
from gatelib import (deck_rule, fake_klayout, kinds, kit_cell_gds, kit_subckt, markers, maximal_rule,
                     offgrid_grid_nm, run_check, um)
from signoff import record

KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def drc(gds, rundir, *extra, env=None):
    p = run_check("drc", gds, "--run-dir", rundir / "drc", "--density-thr", 2, *extra, env=env)
    print(p.out)
    return p


def abut(gds, cell, out, top):
    p = run_check("abut", gds, cell, "--out", out, "--top", top)
    assert p.returncode == 0, p.out
    return out


def assert_clean(p, what):
    rules, total = markers(p.out)
    assert p.returncode == 0 and total == 0 and not rules, f"{what}: expected 0 markers\n{p.out}"
    assert "drc: PASS" in p.out


def test_kit_cell_clean(kit, rundir):
    gds = kit_cell_gds(kit, "sg13g2_inv_1", rundir / "sg13g2_inv_1.gds")
    assert_clean(drc(gds, rundir), "lone sg13g2_inv_1")


def test_kit_abutment_clean(kit, rundir):
    """Kit cells around a kit cell (a21oi_1, not symmetric) in place of ours."""
    gds = abut(kit / KIT_GDS, "sg13g2_a21oi_1", rundir / "abut_kit.gds", "abut_kit")
    assert_clean(drc(gds, rundir), "kit abutment array")


def limit_layout(kit, out, bad):
    """sg13g2_inv_1 with Metal1 test shapes above its VDD rail, each at a rule's
    limit (bad=False) or one grid step past it (bad=True); bad=RULE: that rule's
    shapes past it, every other at its limit. Returns the cases past their limit
    (with bad=False, every case, each at its limit)."""
    m1b, m1a = deck_rule(kit, "M1_b"), deck_rule(kit, "M1_a")
    v1a, v1c, v1c1 = deck_rule(kit, "V1_a"), deck_rule(kit, "V1_c"), deck_rule(kit, "V1_c1")
    m2c1 = maximal_rule(kit, "M2.c1")
    every = bad
    m1d = maximal_rule(kit, "M1.d")
    grid = offgrid_grid_nm(kit) / 1000.0
    ly = kdb.Layout()
    ly.read(str(kit_cell_gds(kit, "sg13g2_inv_1", out.with_suffix(".src.gds"))))
    top = ly.top_cell()
    m1 = top.shapes(ly.layer(8, 0))
    rail_top = top.bbox_per_layer(ly.layer(8, 0)).top
    x0 = um(ly, 0.1)
    cases = []

    def add(past, case):
        if past or every is False:
            cases.append(case)

    def box(x, y, w, h):
        m1.insert(kdb.Box(x, y, x + w, y + h))

    # M1.b: a 0.32 um box above the VDD rail, 0.17 (one 0.01 cut) and one
    # grid step below the min space; at exactly the min space when bad=False.
    bad = every is True or every == "M1.b"
    for i, cut in enumerate((0.01, grid)):
        gap = m1b - cut if bad else m1b
        box(x0 + um(ly, 0.8) * i, rail_top + um(ly, gap), um(ly, 0.32), um(ly, 0.32))
        add(bad, ("M1.b", "edge-pair", f"Metal1 box {gap:.3f} um from the VDD rail (min space {m1b:g})"))
    # M1.d: a square one grid step smaller than the smallest on-grid square
    # that has the min area.
    bad = every is True or every == "M1.d"
    side = math.ceil(round(math.sqrt(m1d) / grid, 6)) * grid
    side = side - grid if bad else side
    box(x0, rail_top + um(ly, 1.5), um(ly, side), um(ly, side))
    add(bad, ("M1.d", "polygon", f"Metal1 square {side:.3f} um, area {side * side:.4f} um2 (min {m1d:g})"))
    # M1.a: a line one grid step narrower than the min width.
    bad = every is True or every == "M1.a"
    w = m1a - grid if bad else m1a
    box(x0, rail_top + um(ly, 2.8), um(ly, w), um(ly, 1.0))
    add(bad, ("M1.a", "edge-pair", f"Metal1 line {w:.3f} um wide (min width {m1a:g})"))
    # Metal1 angle: two edges at 33.7 degrees (bad) or 45 degrees (good);
    # every corner obtuse, so only the angle rule can fire.
    bad = every is True or every == "metal1_drw_Angle45"
    pts = ([(0, 0), (600, 0), (900, 200), (900, 600), (600, 800), (0, 800)] if bad
           else [(0, 0), (600, 0), (800, 200), (800, 600), (600, 800), (0, 800)])
    y = rail_top + um(ly, 4.8)
    m1.insert(kdb.Polygon([kdb.Point(x0 + um(ly, p / 1000), y + um(ly, q / 1000)) for p, q in pts]))
    add(bad, ("metal1_drw_Angle45", "edge", "Metal1 polygon with two 33.7 degree edges" if bad
                  else "Metal1 polygon with 45 degree edges"))
    # Off grid: a box corner 1 dbu off the drawing grid.
    bad = every is True or every == "metal1_drw_Offgrid"
    box(x0, rail_top + um(ly, 6.6), um(ly, 0.32) + (1 if bad else 0), um(ly, 0.32))
    add(bad, ("metal1_drw_Offgrid", "edge-pair",
                  f"Metal1 box with two vertices {ly.dbu * 1000:g} nm off the {grid * 1000:g} nm grid" if bad
                  else f"Metal1 box on the {grid * 1000:g} nm grid"))
    # V1.c (enclosure): a Via1 whose Metal1 reaches past it by the min enclosure above and
    # below (one grid step less when bad) and by the endcap (V1.c1) and more along x; a
    # Metal2 over it by the Metal2 endcap (M2.c1) or more on every side.
    bad = every is True or every == "V1.c"
    enc = v1c - grid if bad else v1c
    vx, vy = x0 + um(ly, v1c1), rail_top + um(ly, 8.0 + enc)
    via = um(ly, v1a)
    top.shapes(ly.layer(19, 0)).insert(kdb.Box(vx, vy, vx + via, vy + via))
    box(x0, vy - um(ly, enc), um(ly, v1c1 + v1a + 0.3), via + 2 * um(ly, enc))
    top.shapes(ly.layer(10, 0)).insert(kdb.Box(vx - um(ly, m2c1), vy - um(ly, 0.2), vx + via + um(ly, m2c1),
                                               vy + via + um(ly, 0.2)))
    add(bad, ("V1.c", "edge-pair", f"Via1 {v1a:g} um in Metal1 reaching {enc:.3f} um past it above and "
                  f"below (min enclosure {v1c:g})"))
    # the maximal deck's V1.c1 also holds V1.c's 0.01 (its any-side term): a polygon on the via
    add(bad, ("V1.c1", "polygon", f"the same Via1 (V1.c1 of the maximal deck repeats the {v1c:g} enclosure)"))
    ly.write(str(out))
    return cases


def test_limits_just_past_fail(kit, rundir):
    gds = rundir / "inv_1_past.gds"
    cases = limit_layout(kit, gds, bad=True)
    p = drc(gds, rundir)
    rules, total = markers(p.out)
    assert p.returncode == 1 and "drc: FAIL" in p.out, p.out
    assert set(rules) == {r for r, _, _ in cases}, f"unexpected rules {rules}"
    assert rules["M1.b"] >= 2, "each of the two spacing boxes must give an M1.b marker"
    found = kinds(p.out)
    for rule, kind, what in cases:
        assert rules.get(rule, 0) >= 1 and found.get(kind, 0) >= 1, f"{what}: not caught\n{p.out}"
        print(f"damaged: {what} -> DRC caught it: {rule} {rules[rule]} marker(s), kind {kind}")
    assert total == sum(rules.values()) == sum(found.values())
    assert {"edge-pair", "edge", "polygon"} <= set(found), f"not every marker kind counted: {found}"


def test_limits_at_limit_pass(kit, rundir):
    gds = rundir / "inv_1_at_limit.gds"
    cases = limit_layout(kit, gds, bad=False)
    p = drc(gds, rundir)
    assert_clean(p, "shapes exactly at the limits")
    for rule, _, what in cases:
        print(f"at limit: {what} -> 0 markers ({rule})")


def test_one_rule_past_rest_at_limit(kit, rundir):
    """Every limit case at its limit but one, M1.d (the min area: a polygon marker, from
    the second deck part, sg13g2_maximal), one grid step past: the gate fails on that
    one marker alone."""
    gds = rundir / "inv_1_one_past.gds"
    cases = limit_layout(kit, gds, bad="M1.d")
    p = drc(gds, rundir)
    rules, total = markers(p.out)
    assert [c[0] for c in cases] == ["M1.d"], cases
    assert p.returncode == 1 and "drc: FAIL" in p.out and "drc: PASS" not in p.out, p.out
    assert rules == {"M1.d": 1} and total == 1 and kinds(p.out) == {"polygon": 1}, p.out
    print(f"only {cases[0][2]} past its limit, the rest at theirs: 1 marker, M1.d")


def test_abutment_catches_overlap(kit, rundir):
    """A cell whose prBoundary is one site narrower than its drawing is clean
    alone (no neighbour), but its abutment array must fail."""
    src = kit_cell_gds(kit, "sg13g2_inv_1", rundir / "src.gds", rename="dmg_inv_1_narrow")
    ly = kdb.Layout()
    ly.read(str(src))
    c = ly.top_cell()
    li = ly.layer(189, 4)
    b = c.bbox_per_layer(li)
    c.shapes(li).clear()
    c.shapes(li).insert(kdb.Box(b.left, b.bottom, b.right - um(ly, 0.48), b.top))
    ly.write(str(rundir / "narrow.gds"))
    gds = abut(rundir / "narrow.gds", "dmg_inv_1_narrow", rundir / "abut_narrow.gds", "abut_narrow")
    p = drc(gds, rundir)
    rules, total = markers(p.out)
    assert p.returncode == 1 and total > 0, p.out
    print(f"damaged: inv_1 with prBoundary one site (0.48 um) too narrow, abutted -> DRC caught it: "
          f"{total} markers in {', '.join(sorted(rules))}")


def test_crashed_deck_is_fail(kit, rundir):
    """The maximal deck's KLayout dies (exit 139) after the main deck wrote a
    clean report: a partial report must not pass."""
    gds = kit_cell_gds(kit, "sg13g2_inv_1", rundir / "sg13g2_inv_1.gds")
    env = fake_klayout(rundir / "bin", 'case "$*" in *sg13g2_maximal.drc*) exit 139;; esac\nexec "$REAL" "$@"')
    p = drc(gds, rundir, env=env)
    assert p.returncode == 1 and "deck part 'sg13g2_maximal'" in p.out, p.out
    print("damaged: KLayout of the sg13g2_maximal deck crashed -> drc.py caught it (FAIL)")


def test_no_report_is_fail(kit, rundir):
    """KLayout returns 0 and writes nothing: no .lyrdb must be a failure."""
    gds = kit_cell_gds(kit, "sg13g2_inv_1", rundir / "sg13g2_inv_1.gds")
    p = drc(gds, rundir, env=fake_klayout(rundir / "bin", "exit 0"))
    assert p.returncode == 1 and "no .lyrdb report" in p.out, p.out
    print("damaged: KLayout wrote no report (exit 0) -> drc.py caught it (FAIL)")


def test_bad_input(kit, rundir):
    import os
    gds = kit_cell_gds(kit, "sg13g2_inv_1", rundir / "sg13g2_inv_1.gds")
    env = dict(os.environ, PDK_ROOT=str(rundir / "nokit"))
    p = run_check("drc", gds, "--run-dir", rundir / "a", env=env)
    assert p.returncode != 0 and "nokit" in p.out, p.out
    p = run_check("drc", rundir / "missing.gds", "--run-dir", rundir / "b")
    assert p.returncode == 2 and "not found" in p.out, p.out
    p = run_check("drc", gds, "--topcell", "nosuchcell", "--run-dir", rundir / "c")
    assert p.returncode == 2 and "nosuchcell" in p.out, p.out
    keep = rundir / "d" / "keep.txt"
    keep.parent.mkdir()
    keep.write_text("x")
    p = run_check("drc", gds, "--run-dir", keep.parent)
    assert p.returncode == 2 and "not empty" in p.out and keep.read_text() == "x", p.out
    p = run_check("abut", rundir / "missing.gds", "x", "--out", rundir / "o.gds", "--top", "t")
    assert p.returncode == 2 and not (rundir / "o.gds").exists(), p.out
    p = run_check("abut", kit / KIT_GDS, "sg13g2_inv_1", "--out", rundir / "o.gds", "--top", "sg13g2_inv_1")
    assert p.returncode == 2 and "taken" in p.out and not (rundir / "o.gds").exists(), p.out


def test_abutment_array_geometry(kit, rundir):
    """abut.py places every cell on the site grid, edge to edge, rows sharing VDD."""
    gds = abut(kit / KIT_GDS, "sg13g2_a21oi_1", rundir / "abut_kit.gds", "abut_kit")
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell("abut_kit")
    li = ly.layer(189, 4)
    site, row_h = um(ly, 0.48), um(ly, 3.78)
    rows = {}
    for inst in top.each_inst():
        b = inst.cell.bbox_per_layer(li).transformed(inst.trans)
        assert b.left % site == 0 and b.height() == row_h, (inst.cell.name, b)
        rows.setdefault(b.bottom, []).append((b.left, b.right, inst.cell.name, str(inst.trans)))
    assert sorted(rows) == [0, row_h]
    for y, cells in rows.items():
        cells.sort()
        assert all(a[1] == b[0] for a, b in zip(cells, cells[1:])), f"gap or overlap in row {y}: {cells}"
        ours = [t for _, _, n, t in cells if n == "sg13g2_a21oi_1"]
        assert len(ours) == 4 and len(set(ours)) >= 2, ours  # placed also mirrored in X


@pytest.mark.parametrize("cell", CELLS)
def test_our_cell_clean(views_of, rundir, cell):
    assert_clean(drc(views_of(cell) / f"{cell}.gds", rundir), f"lone {cell}")
    record(cell, "drc", "0 markers")


@pytest.mark.parametrize("cell", CELLS)
def test_our_cell_abutment_clean(views_of, rundir, cell):
    """Two rows (the second flipped in Y), the cell as drawn and mirrored in X,
    beside itself and kit cells on both sides."""
    gds = abut(views_of(cell) / f"{cell}.gds", cell, rundir / f"abut_{cell}.gds", f"abut_{cell}")
    ly = kdb.Layout()
    ly.read(str(gds))
    insts = list(ly.cell(f"abut_{cell}").each_inst())
    ours = [i for i in insts if i.cell.name == cell]
    assert len({str(i.trans).split()[0] for i in ours}) == 4, f"not every orientation placed: {ours}"
    assert_clean(drc(gds, rundir), f"{cell} abutment array")
    record(cell, "abut", f"0 markers, {len(insts)} instances")


# drc.py requires shapes on Activ, GatPoly and Metal1 (hierarchy included)
# before it runs the deck: an empty cell, or a layout of another process (whose
# layer numbers the deck does not know), would otherwise pass with 0 markers.
# The other side of the limit: kit cells with all three pass (test_kit_cell_clean),
# and so does an abutment array whose top cell draws nothing itself but holds
# the layers in its instances (test_kit_abutment_clean).
NEED = {"Activ": "1/0", "GatPoly": "5/0", "Metal1": "8/0"}
# The top cell of the bad layouts made here (a name of no cell).
DMG = "dmg_cell_1"
# nokit layers: another kit's drawing layers (nwell, diff, poly, li1, met1) and
# its prBoundary, none of them an IHP layer
FOREIGN = [(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (235, 4)]


def empty_gds(out, cell=DMG):
    ly = kdb.Layout()
    ly.dbu = 0.001
    if cell:
        ly.create_cell(cell)
    ly.write(str(out))
    return out


def foreign_gds(out, cell=DMG):
    """A cell the size of a row cell with shapes only on nokit layers."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(cell)
    for i, (ln, dt) in enumerate(FOREIGN):
        c.shapes(ly.layer(ln, dt)).insert(kdb.Box(100 * i, 0, 3840, 3780))
    ly.write(str(out))
    return out


def no_gatpoly_gds(kit, out):
    """sg13g2_inv_1 with every GatPoly shape removed (all cells of its tree)."""
    ly = kdb.Layout()
    ly.read(str(kit_cell_gds(kit, "sg13g2_inv_1", out.with_suffix(".src.gds"))))
    for c in ly.each_cell():
        c.shapes(ly.layer(5, 0)).clear()
    ly.write(str(out))
    return out, "sg13g2_inv_1"


def missing(out):
    return {m.group(1) for m in re.finditer(r"^drc: FAIL: \S+ has no shape on (\w+) \d+/\d+", out, re.M)}


@pytest.mark.parametrize("case", ["empty", "foreign", "no_gatpoly"])
def test_needs_ihp_layers(kit, rundir, case):
    if case == "empty":
        gds, cell, want = empty_gds(rundir / "empty.gds"), DMG, set(NEED)
    elif case == "foreign":
        gds, cell, want = foreign_gds(rundir / "foreign.gds"), DMG, set(NEED)
    else:
        (gds, cell), want = no_gatpoly_gds(kit, rundir / "inv_1_no_gatpoly.gds"), {"GatPoly"}
    p = drc(gds, rundir, "--topcell", cell)
    assert p.returncode == 1 and "drc: PASS" not in p.out and "Traceback" not in p.out, p.out
    assert missing(p.out) == want, f"expected misses on {want}\n{p.out}"
    assert re.search(rf"^drc: FAIL {cell}: nothing on .*the deck was not run$", p.out, re.M), p.out
    print(f"damaged: {case} -> drc.py caught it: no shape on {', '.join(sorted(want))}")


# Every gate on input it cannot judge: one clear line and exit 1 (check
# failed) or 2 (bad input), never a traceback.
GATES = ("drc", "lvs", "framecheck", "xor_kit", "abut")
INPUTS = ("empty_cell", "no_cell_at_all", "no_such_cell", "foreign_layers", "not_gds", "truncated_gds")


def bad_input(kit, rundir, kind):
    f = rundir / f"{kind}.gds"
    if kind == "empty_cell":
        return empty_gds(f)
    if kind == "no_cell_at_all":
        return empty_gds(f, cell=None)
    if kind == "no_such_cell":
        return kit_cell_gds(kit, "sg13g2_inv_1", f)
    if kind == "foreign_layers":
        return foreign_gds(f)
    if kind == "not_gds":
        f.write_text("this is a text file, not a layout\n")
        return f
    whole = kit_cell_gds(kit, "sg13g2_inv_1", rundir / "whole.gds").read_bytes()
    f.write_bytes(whole[:len(whole) // 2])
    return f


@pytest.mark.parametrize("kind", INPUTS)
@pytest.mark.parametrize("gate", GATES)
def test_gate_on_bad_layout(root, kit, rundir, gate, kind):
    gds = bad_input(kit, rundir, kind)
    out = rundir / "abut_out.gds"
    cdl = rundir / f"{DMG}.cdl"   # a schematic of that name: the gate gets as far as the layout
    cdl.write_text(kit_subckt(kit, "sg13g2_inv_1").replace("sg13g2_inv_1", DMG))
    args = {"drc": [gds, "--topcell", DMG, "--run-dir", rundir / "drc", "--density-thr", 2],
            "lvs": [gds, cdl, "--topcell", DMG, "--run-dir", rundir / "lvs"],
            "framecheck": [gds, DMG],
            "xor_kit": [gds, DMG],
            "abut": [gds, DMG, "--out", out, "--top", "abut_top"]}[gate]
    p = run_check(gate, *args)
    lines = [ln for ln in p.out.splitlines() if ln.strip()]
    assert "Traceback" not in p.out, p.out
    assert p.returncode in (1, 2) and lines and re.match(rf"{gate}: (error|FAIL)\b", lines[-1]), p.out
    assert not any(re.match(rf"{gate}: (PASS|pass)\b", ln) for ln in lines), p.out
    assert gate != "abut" or not out.exists(), "abut wrote an array of a bad input"
    print(f"{gate} on {kind}: exit {p.returncode}: {lines[-1]}")


# --- drc.py's verdict on a finished run folder (evaluate), on made-up reports ------
# The deck's output as KLayout writes it: a log per deck part ending in its
# "completed" line, run_drc.out, and report databases (.lyrdb) of items, each item a
# category (the rule) and one value whose first word is the marker's kind. Seconds,
# no deck run: every term of the verdict is tried alone.

STEM, TOP = "dmg", "dmg_cell_1"
PARTS = ["main", "sg13g2_maximal"]
# The rules of the made-up reports: markers of one of them, the others clean.
RULES = ["M1.a", "M1.b", "M1.d", "V1.c", "metal1_drw_Angle45"]
VALUE = {"edge-pair": "edge-pair: (0.1,6.8;0.1,7.8)|(0.255,7.8;0.255,6.8)",
         "edge": "edge: (1,9;0.7,8.8)",
         "polygon": "polygon: (0.1,5.9;0.1,6.19;0.39,6.19;0.39,5.9)",
         "box": "box: (0.1,5.9;0.39,6.19)",
         "text": "text: ('A',r0 0.48,1.68)",
         "unparsed": "(0.1,5.9) no kind word"}


def lyrdb(items, rules=RULES, with_items=True):
    """A report database as KLayout writes it: items [(rule, value text)]."""
    cats = "".join(f"  <category>\n   <name>{r}</name>\n   <description>{r}</description>\n"
                   f"   <categories>\n   </categories>\n  </category>\n" for r in rules)
    body = "".join(f"  <item>\n   <tags />\n   <category>'{r}'</category>\n   <cell>{TOP}</cell>\n"
                   f"   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <comment />\n"
                   f"   <image />\n   <values>\n    <value>{v}</value>\n   </values>\n  </item>\n"
                   for r, v in items)
    return ("<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <description>DRC</description>\n"
            f" <top-cell>{TOP}</top-cell>\n <categories>\n{cats} </categories>\n <cells>\n  <cell>\n"
            f"   <name>{TOP}</name>\n  </cell>\n </cells>\n"
            + (f" <items>\n{body} </items>\n" if with_items else "") + "</report-database>\n")


def run_folder(d, reports, parts=PARTS, done=None, out="INFO | Completed\n"):
    """A finished run folder: reports {file name: text}; done: the parts whose log
    has its 'completed' line (default every part)."""
    d.mkdir(parents=True, exist_ok=True)
    for part in parts:
        ok = done is None or part in done
        (d / f"{STEM}_{TOP}_{part}.log").write_text(
            "2026-12-20 07:14:20 +0000: Memory Usage (408992K) : Executing rule M1.a\n"
            + (f"2026-12-20 07:14:28 +0000: Memory Usage (408992K) : KLayout DRC run for tables "
               f"'{part}' completed in 10.55 seconds\n" if ok else ""))
    (d / "run_drc.out").write_text(out)
    for name, text in reports.items():
        (d / name).write_text(text)
    return d


def judge(d, parts=PARTS):
    return drc_gate.evaluate(d, f"{STEM}.gds", TOP, parts)


def test_report_clean_passes(rundir):
    """The inside of the verdict: every part completed, reports with items empty: pass."""
    d = run_folder(rundir / "r", {f"{STEM}_{TOP}_full.lyrdb": lyrdb([]), "second.lyrdb": lyrdb([])})
    ok, counts, problems = judge(d)
    assert ok and not counts and not problems, (counts, problems)


@pytest.mark.parametrize("kind", sorted(VALUE))
def test_report_one_marker_fails(rundir, kind):
    """One marker of one rule, of one kind, in the second of two reports, every other
    rule clean: the verdict fails and counts exactly that marker."""
    reports = {f"{STEM}_{TOP}_full.lyrdb": lyrdb([]), "second.lyrdb": lyrdb([("V1.c", VALUE[kind])])}
    ok, counts, problems = judge(run_folder(rundir / "r", reports))
    want = "other" if kind == "unparsed" else kind
    assert not ok, f"one {kind} marker of V1.c passed"
    assert {r: dict(c) for r, c in counts.items()} == {"V1.c": {want: 1}} and not problems, (counts, problems)
    print(f"one {kind} marker of V1.c, the rest clean: FAIL, counted as {want}")


@pytest.mark.parametrize("part", PARTS + ["mp_last_table"])
def test_report_one_part_incomplete(kit, rundir, part):
    """One deck part's log lacks its 'completed' line (it died midway), every other part
    completed, the reports clean: the verdict fails naming that part. mp_last_table: the
    deck split over processes (--mp), its last table died."""
    parts = drc_gate.deck_parts(kit / drc_gate.DECK_DIR, 3) if part == "mp_last_table" else PARTS
    dead = parts[-2] if part == "mp_last_table" else part   # the last table before sg13g2_maximal
    d = run_folder(rundir / "r", {"full.lyrdb": lyrdb([])}, parts=parts, done=set(parts) - {dead})
    ok, counts, problems = judge(d, parts)
    assert len(parts) > 2 or part != "mp_last_table", parts
    assert not ok and problems == [f"deck part '{dead}' did not complete (no 'completed in' line in "
                                   f"{STEM}_{TOP}_{dead}.log)"], problems
    print(f"{dead} of {len(parts)} parts incomplete: {problems[0]}")


@pytest.mark.parametrize("order", ["few_first", "many_first"])
def test_marker_counts_by_rule(rundir, capsys, order):
    """Unequal marker counts (M1.a 1, M1.b 3), their items in both orders: the table
    gives each rule its own count and the total their sum."""
    items = [("M1.a", VALUE["edge-pair"])] + [("M1.b", VALUE["edge-pair"])] * 2 + [("M1.b", VALUE["edge"])]
    items = items if order == "few_first" else items[::-1]
    ok, counts, problems = judge(run_folder(rundir / "r", {"full.lyrdb": lyrdb(items)}))
    capsys.readouterr()
    total = drc_gate.print_table(counts)
    out = capsys.readouterr().out
    print(out)
    rules, printed = markers(out)
    assert not ok and rules == {"M1.a": 1, "M1.b": 3} and total == printed == 4, out
    assert kinds(out) == {"edge": 1, "edge-pair": 3}, out


def cut(text):
    return text[:len(text) // 2]


BROKEN = {
    # (the run folder's reports, its run_drc.out, its deck parts completed), the failure it must give
    "truncated_report": (lambda: {"full.lyrdb": cut(lyrdb([]))}, None, None, "unreadable"),
    "report_without_items": (lambda: {"full.lyrdb": lyrdb([], with_items=False)}, None, None,
                             "has no <items> section"),
    "not_a_report": (lambda: {"full.lyrdb": "<?xml version='1.0'?>\n<layout/>\n"}, None, None,
                     "not a KLayout report database"),
    "empty_report": (lambda: {"full.lyrdb": ""}, None, None, "unreadable"),
    "no_report": (lambda: {}, None, None, "no .lyrdb report was written"),
    "traceback_in_output": (lambda: {"full.lyrdb": lyrdb([])}, "Traceback (most recent call last):\n", None,
                            "run_drc.py output has 'Traceback'"),
    "error_in_output": (lambda: {"full.lyrdb": lyrdb([])},
                        "20-Dec-2026 07:17:28 | ERROR   | No topcell found in layout.\n", None,
                        "run_drc.py: No topcell found in layout."),
    "no_part_completed": (lambda: {"full.lyrdb": lyrdb([])}, None, set(), "did not complete"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_report_broken(rundir, case):
    """A report cut short, without its items, of another kind, empty or missing; the
    deck's output with a traceback or an error of its own; no part completed: each a
    failure naming what is wrong, never a pass with 0 markers."""
    reports, out, done, msg = BROKEN[case]
    d = run_folder(rundir / "r", reports(), done=done, **({"out": out} if out else {}))
    ok, counts, problems = judge(d)
    assert not ok and any(msg in p for p in problems), problems
    print(f"{case}: {problems}")


def test_klayout_not_on_path(kit, rundir):
    """No klayout on PATH (run_drc.py then starts no deck): the gate fails, saying so."""
    import os
    from gatelib import python_exe
    gds = rundir / "inv.gds"
    kit_cell_gds(kit, "sg13g2_inv_1", gds)
    (rundir / "bin").mkdir()
    env = dict(os.environ, PATH=str(rundir / "bin"), PYTHON_EXE=python_exe())
    p = drc(gds, rundir, env=env)
    assert p.returncode == 1 and "drc: PASS" not in p.out, p.out
    assert "KLayout is not found" in p.out and "deck part 'main' left no log" in p.out, p.out


# --- DRC in rows: abut.py's array and the frame it takes from template.tcl --------

SITE_W, ROW_H = 0.48, 3.78   # only to make the made-up cells; the gate reads template.tcl


def frame_cell(w_dbu, h_dbu, boundary=True):
    """A layout with one cell dmg_cell_1: a prBoundary w x h (dbu) from (0,0) and a Metal1 box."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(DMG)
    if boundary:
        c.shapes(ly.layer(189, 4)).insert(kdb.Box(0, 0, w_dbu, h_dbu))
    c.shapes(ly.layer(8, 0)).insert(kdb.Box(200, 1000, 400, 2000))
    return ly, c


# the row frame abut.py takes cells on: height the row's, width a whole number of sites,
# each side of each limit by one database unit
BOUNDARY = {
    "height_at": (960, 3780, None),
    "height_below": (960, 3779, "not the row height"),
    "height_above": (960, 3781, "not the row height"),
    "width_at_two_sites": (960, 3780, None),
    "width_below": (959, 3780, "not a multiple of the site width"),
    "width_above": (961, 3780, "not a multiple of the site width"),
    "no_boundary": (960, 3780, "has no prBoundary"),
}


@pytest.mark.parametrize("case", BOUNDARY)
def test_abut_boundary_limits(case):
    w, h, msg = BOUNDARY[case]
    ly, c = frame_cell(w, h, boundary=case != "no_boundary")
    if msg is None:
        box = abut_gate.boundary(ly, c, SITE_W, ROW_H)
        assert (box.width(), box.height()) == (w, h), box
        return
    with pytest.raises(abut_gate.GateError, match=msg):
        abut_gate.boundary(ly, c, SITE_W, ROW_H)
    print(f"{case}: {w} x {h} dbu refused")


@pytest.mark.parametrize("case", ["same", "site_wider", "site_narrower", "row_higher", "row_lower", "no_entry"])
def test_abut_site_against_kit_lef(kit, rundir, monkeypatch, case):
    """template.tcl's site and row against the kit LEF's SITE CoreSite: equal passes, one
    drawing grid step (0.005 um) off either way, or no entry, is an error (the array
    would be built on a grid of its own)."""
    t = (abut_gate.ROOT / "template.tcl").read_text()
    key, d = {"same": ("site_width", 0), "site_wider": ("site_width", 0.005),
              "site_narrower": ("site_width", -0.005), "row_higher": ("row_height", 0.005),
              "row_lower": ("row_height", -0.005), "no_entry": ("row_height", None)}[case]
    m = re.search(rf"^set template\({key}\) ([\d.]+)", t, re.M)
    line = "" if d is None else f"set template({key}) {float(m.group(1)) + d:g}"
    (rundir / "template.tcl").write_text(t.replace(m.group(0), line))
    monkeypatch.setattr(abut_gate, "ROOT", rundir)
    if case == "same":
        assert abut_gate.kit_site() == (SITE_W, ROW_H)
        return
    with pytest.raises(abut_gate.GateError, match="differs from the kit LEF" if d else "has no template"):
        abut_gate.kit_site()


def rows_of(gds, top):
    """[[(cell, orientation)] left to right] of row 0 and row 1 of an abut.py array."""
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.layer(189, 4)
    rows = {}
    for inst in ly.cell(top).each_inst():
        b = inst.cell.bbox_per_layer(li).transformed(inst.trans)
        t = inst.trans
        orient = {(False, 0): "N", (True, 2): "FN", (True, 0): "FS", (False, 2): "S"}[(t.is_mirror(), t.angle)]
        rows.setdefault(b.bottom, []).append((b.left, b.right, inst.cell.name, orient))
    out = []
    for y in sorted(rows):
        r = sorted(rows[y])
        assert all(a[1] == b[0] for a, b in zip(r, r[1:])), f"gap or overlap in row {y}: {r}"
        out.append([(n, o) for _, _, n, o in r])
    return out


# kit neighbours of unequal width (inv_1 1.44, nand2_1 1.44, dlygate4sd2_1 3.84, a21oi_1 2.4),
# given in both orders
NEIGHBOURS = ["sg13g2_inv_1", "sg13g2_a21oi_1", "sg13g2_dlygate4sd2_1"]


@pytest.mark.parametrize("order", ["narrow_first", "wide_first"])
def test_abutment_neighbours_placed(kit, rundir, order):
    """Each kit neighbour named is placed on both sides of our cell in both rows, our cell
    in every orientation (N, FN in row 0; FS, S in row 1) meeting a kit cell on each
    side, no gap or overlap, whatever the order and widths of the neighbours."""
    ks = NEIGHBOURS if order == "narrow_first" else NEIGHBOURS[::-1]
    out = rundir / "abut.gds"
    p = run_check("abut", kit / KIT_GDS, "sg13g2_nand2_1", "--out", out, "--top", "abut_top",
                  "--kit-cells", ",".join(ks))
    assert p.returncode == 0, p.out
    r0, r1 = rows_of(out, "abut_top")
    ours = "sg13g2_nand2_1"
    for row, flip in ((r0, False), (r1, True)):
        names = [n for n, _ in row]
        i = names.index(ours)
        left, mid, right = names[:i], row[i:i + 4], names[i + 4:]
        # as abut.py's doc draws them: row 1 turned by one, so other pairs meet
        want_l, want_r = ([ks[-1]] + ks[:-1], ks[1:] + ks[:1]) if flip else (ks, ks)
        assert (left, right) == (want_l, want_r), f"kit neighbours: {row}, want {want_l} | {want_r}"
        assert [n for n, _ in mid] == [ours] * 4, row
        want = ["FS", "FS", "S", "FS"] if flip else ["N", "N", "FN", "N"]
        assert [o for _, o in mid] == want, f"our cell's orientations {mid}, want {want}"
        assert all(o == ("FS" if flip else "N") for n, o in row if n != ours), row
    print(f"{order}: row 0 {r0}\nrow 1 {r1}")


def edge_metal_cell(kit, rundir, gap):
    """sg13g2_fill_2 as dmg_cell_1 with a Metal1 box (0.16 x 0.6, min width and more than
    the min area) gap um inside its right edge, away from every other shape."""
    src = kit_cell_gds(kit, "sg13g2_fill_2", rundir / "fill_2.gds", rename=DMG)
    ly = kdb.Layout()
    ly.read(str(src))
    c = ly.cell(DMG)
    w = c.bbox_per_layer(ly.layer(189, 4)).width()
    x1 = w - um(ly, gap)
    c.shapes(ly.layer(8, 0)).insert(kdb.Box(x1 - um(ly, 0.16), um(ly, 1.3), x1, um(ly, 1.9)))
    out = rundir / f"{DMG}.gds"
    ly.write(str(out))
    return out


@pytest.mark.parametrize("side", ["past", "at"])
def test_rows_right_edge_metal(kit, rundir, side):
    """A Metal1 box inside the cell's right edge by half the Metal1 spacing (M1.b, the
    kit deck's) less one grid step (past: 0.085 um) or exactly half (at: 0.09 um).
    In the rows it meets its mirror image only where the cell's right edge meets the
    mirrored copy's (one of the eight junctions of each row): past gives M1.b there
    alone, 0.17 um, in each row; at, 0.18 um, the array is clean."""
    m1b, grid = deck_rule(kit, "M1_b"), offgrid_grid_nm(kit) / 1000.0
    gap = m1b / 2 - (grid if side == "past" else 0)
    cell = edge_metal_cell(kit, rundir, gap)
    gds = run_check("abut", cell, DMG, "--out", rundir / "rows.gds", "--top", "rows_top",
                    "--kit-cells", "sg13g2_inv_1,sg13g2_nand2_1")
    assert gds.returncode == 0, gds.out
    p = drc(rundir / "rows.gds", rundir, "--topcell", "rows_top")
    if side == "at":
        assert_clean(p, f"box {gap:.3f} um inside the right edge, abutted")
        return
    rules, total = markers(p.out)
    assert p.returncode == 1 and "drc: PASS" not in p.out, p.out
    assert set(rules) == {"M1.b"}, f"want M1.b alone\n{p.out}"
    # where: the deck (deep mode) gives each place once in the top cell and may repeat it
    # in our cell's mirrored variant; the top cell's markers lie on the right-to-right
    # junction of each row and nowhere else
    rows = rows_of(rundir / "rows.gds", "rows_top")
    i = [n for n, _ in rows[0]].index(DMG)
    ws = {DMG: um_w(kit, rundir), **{k: um_w(kit, rundir, k) for k in ("sg13g2_inv_1", "sg13g2_nand2_1")}}
    x_rr = sum(ws[n] for n, _ in rows[0][:i + 2])
    at = sorted({(round(x, 3), round(y, 2)) for rule, cell, x, y in lyrdb_items(rundir / "drc") if cell == "rows_top"})
    others = {cell for _, cell, _, _ in lyrdb_items(rundir / "drc") if cell != "rows_top"}
    assert [x for x, _ in at] == [round(x_rr, 3)] * 2 and len({y for _, y in at}) == 2, (at, x_rr)
    assert all(c.split(":")[0] == DMG for c in others), others
    print(f"box {gap:.3f} um inside the right edge: M1.b at x {x_rr:g} in each row (the right-to-right "
          f"junction), {total} markers with the repeats in {sorted(others)}")


def um_w(kit, rundir, cell=DMG):
    """A cell's prBoundary width in um: our made-up cell (rundir) or a kit cell."""
    ly = kdb.Layout()
    ly.read(str(rundir / f"{DMG}.gds") if cell == DMG else str(kit / KIT_GDS))
    return ly.cell(cell).bbox_per_layer(ly.layer(189, 4)).width() * ly.dbu


def lyrdb_items(run_dir):
    """[(rule, cell, x, y)] of every marker in the reports of a run folder, (x, y) the
    middle of the numbers of its value."""
    import xml.etree.ElementTree as ET
    out = []
    for rep in sorted(run_dir.glob("*.lyrdb")):
        for item in ET.parse(rep).getroot().find("items"):
            nums = [float(v) for v in re.findall(r"-?\d+(?:\.\d+)?", item.find("values")[0].text.split(":", 1)[1])]
            xs, ys = nums[0::2], nums[1::2]
            out.append((item.findtext("category").strip("'"), item.findtext("cell"),
                        (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2))
    return out


@pytest.mark.parametrize("case", ["neighbour_not_in_kit", "no_neighbour", "other_dbu", "cell_not_in_layout"])
def test_abut_bad_input(kit, rundir, case):
    """A kit neighbour the kit does not have, none at all, our layout in another database
    unit, our cell not in the layout: an error (exit 2) naming it, and no array written."""
    src = kit_cell_gds(kit, "sg13g2_inv_1", rundir / "ours.gds", rename=DMG)
    if case == "other_dbu":
        ly = kdb.Layout()
        ly.read(str(src))
        ly.dbu = 0.0005
        ly.write(str(src))
    ks = {"neighbour_not_in_kit": "sg13g2_inv_1,sg13g2_nosuch_1", "no_neighbour": ","}.get(case, "sg13g2_inv_1")
    cell = "dmg_other_1" if case == "cell_not_in_layout" else DMG
    out = rundir / "rows.gds"
    p = run_check("abut", src, cell, "--out", out, "--top", "rows_top", "--kit-cells", ks)
    msg = {"neighbour_not_in_kit": "kit cell sg13g2_nosuch_1 not in the kit GDS", "no_neighbour": "--kit-cells is empty",
           "other_dbu": "has dbu", "cell_not_in_layout": "cell dmg_other_1 not in"}[case]
    assert p.returncode == 2 and "abut: error: " in p.out and msg in p.out and not out.exists(), p.out
    print(f"{case}: {p.out.strip()}")
