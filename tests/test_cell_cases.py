"""Each cell's own damaged copies, tests/cases/CELL/*.patch (a patch of the cell's
own .mag or .cdl, its first line saying it is a deliberate test bug and what it
damages; gatelib.case_file applies it to a copy) or, in older case folders, whole
damaged copies *.mag and *.cdl, each run through the gate its manifest names and
judged as the manifest says.

tests/cases/CELL/cases.tsv, tab-separated, a header line then one row a case:
    file    gate    expect    why
file: a .patch (or a .mag or .cdl) in that folder: a damaged layout (its views
are made and judged against the cell's own schematic) or a damaged schematic (for
the lvs gate alone: judged against the committed cell's views); gate: drc, lvs,
function or margin; expect: `fail` or `pass`, and for a failing case optionally
what must fail, after a colon: for drc a rule that must have markers
(`fail:M1.b`), for lvs a text an `lvs: FAIL:` line must hold (`fail:layout pin a
paired with schematic pin A`). Every .patch, .mag and .cdl of the folder is a
row, except tech_* (test_views: another technology refused). A .cdl differs from
the cell's .cdl in one line, as test_schematic_copies checks: the .SUBCKT line
with two ports exchanged, or one device's W or L by one drawing grid step (the
kit's KLayout deck compares MOS W and L exactly, so one step is just past its
tolerance), or one value written another way (at the limit: must pass).
The good cell passes the same gates in test_drc, test_lvs and the function gate.
"""
import csv
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, RUN, setro
from gatelib import case_ext, case_file, case_patch_target, markers
from signoff import record_case

PY = os.environ.get("PYTHON_EXE", "python3")
CASES = ROOT / "tests" / "cases"
COLUMNS = ["file", "gate", "expect", "why"]
GATES = ("drc", "lvs", "function", "margin")
GRID_UM = 0.005  # the drawing grid: the smallest change a layout can make to a W or L


def folders():
    return sorted(d for d in CASES.iterdir() if d.is_dir()) if CASES.is_dir() else []


def manifest(folder):
    """The rows of folder/cases.tsv as dicts; a malformed manifest is an AssertionError naming the line."""
    f = folder / "cases.tsv"
    assert f.is_file(), f"{folder.name}: no cases.tsv"
    with f.open(newline="") as fh:
        lines = list(csv.reader(fh, delimiter="\t"))
    lines = [ln for ln in lines if ln and not ln[0].startswith("#")]
    assert lines and lines[0] == COLUMNS, f"{f}: header must be {' '.join(COLUMNS)} (tab-separated)"
    rows = []
    for n, ln in enumerate(lines[1:], 2):
        assert len(ln) == len(COLUMNS) and all(x.strip() for x in ln), f"{f} row {n}: want 4 filled columns: {ln}"
        row = dict(zip(COLUMNS, (x.strip() for x in ln)))
        assert row["gate"] in GATES, f"{f} row {n}: gate {row['gate']} is not one of {', '.join(GATES)}"
        expect, _, detail = row["expect"].partition(":")
        assert expect in ("fail", "pass") and not (expect == "pass" and detail), \
            f"{f} row {n}: expect {row['expect']} is not fail, fail:DETAIL or pass"
        assert row["gate"] not in ("function", "margin") or not detail, \
            f"{f} row {n}: the {row['gate']} gate takes no detail"
        assert (folder / row["file"]).is_file(), f"{f} row {n}: no file {row['file']}"
        assert row["file"].endswith((".patch", ".mag", ".cdl")), \
            f"{f} row {n}: {row['file']} is neither a .patch, a .mag nor a .cdl"
        ext = case_ext(folder.name, row["file"], folder.parent)
        assert ext == "mag" or row["gate"] == "lvs", \
            f"{f} row {n}: a damaged schematic ({row['file']}) is for the lvs gate alone"
        rows.append(dict(row, cell=folder.name, expect=expect, detail=detail, ext=ext))
    return rows


def all_rows():
    rows = []
    for d in folders():
        try:
            rows += manifest(d)
        except AssertionError:
            pass   # reported by test_manifests
    return rows


ROWS = all_rows()


def test_manifests():
    """Every case folder belongs to a cell, has a well-formed manifest, and lists every .mag it holds."""
    for d in folders():
        assert (ROOT / "cells" / d.name / "spec.tcl").is_file(), f"tests/cases/{d.name}: no cell folder cells/{d.name}"
        rows = manifest(d)
        listed = {r["file"] for r in rows}
        unlisted = [m.name for m in sorted([*d.glob("*.patch"), *d.glob("*.mag"), *d.glob("*.cdl")])
                    if m.name not in listed and not m.name.startswith("tech_")]
        assert not unlisted, f"tests/cases/{d.name}: {', '.join(unlisted)} not in cases.tsv"
        for m in sorted(d.glob("*.patch")):
            # its first line says what it damages, it damages the cell's own file and applies
            assert case_patch_target(m.read_text(), f"{d.name}/{m.name}")[0] == d.name, m
            case_file(d.name, m.name, RUN / "cases" / d.name / "files")
        print(f"{d.name}: {len(rows)} cases")


_views = {}


def damaged(cell, name):
    """The damaged file of a case (a patch applied to a copy of the cell's file)."""
    return case_file(cell, name, RUN / "cases" / cell / "files")


def case_views(cell, mag):
    """The views of one damaged copy, made once per session (a .mag may serve several rows)."""
    key = (cell, mag.name)
    if key not in _views:
        out = RUN / "cases" / cell / mag.stem
        if out.exists():
            import shutil
            shutil.rmtree(out)
        setro("views", cell, "-mag", mag, "-outdir", out)
        _views[key] = out
    return _views[key]


def run(args):
    p = subprocess.run(args, capture_output=True, text=True)
    p.out = p.stdout + p.stderr
    print(p.stdout[-3000:])
    return p


def judge_drc(row, views, rundir):
    cell = row["cell"]
    p = run([PY, str(ROOT / "checks" / "drc.py"), str(views / f"{cell}.gds"), "--topcell", cell,
             "--run-dir", str(rundir / "drc"), "--density-thr", "2"])
    if row["expect"] == "pass":
        assert p.returncode == 0 and "drc: PASS" in p.out, p.out
        return "0 markers"
    rules, total = markers(p.out)
    assert p.returncode == 1 and "drc: FAIL" in p.out and total, p.out
    if row["detail"]:
        assert rules.get(row["detail"], 0) > 0, f"rule {row['detail']} has no marker: {rules}\n{p.out}"
    return f"{total} markers ({', '.join(f'{r} {n}' for r, n in sorted(rules.items()))})"


def judge_lvs(row, views, rundir):
    cell = row["cell"]
    cdl = damaged(cell, row["file"]) if row["ext"] == "cdl" else ROOT / "cells" / cell / f"{cell}.cdl"
    p = run([PY, str(ROOT / "checks" / "lvs.py"), str(views / f"{cell}.gds"),
             str(cdl), "--topcell", cell, "--run-dir", str(rundir / "lvs")])
    if row["expect"] == "pass":
        assert p.returncode == 0 and "lvs: PASS" in p.out, p.out
        return "match"
    assert p.returncode == 1 and "lvs: FAIL" in p.out and "lvs: PASS" not in p.out, p.out
    # caught by the compare itself, not by KLayout refusing its input
    fails = re.findall(r"^lvs: FAIL: (.*)$", p.out, re.M)
    assert any(re.match(r"(log: \"Netlists don't match\"|circuit )", f) for f in fails), p.out
    if row["detail"]:
        assert any(row["detail"] in f for f in fails), f"no lvs: FAIL: line with '{row['detail']}'\n{p.out}"
    return fails[0]


def judge_function(row, views, rundir):
    cell = row["cell"]
    p = run([sys.executable, str(ROOT / "tests" / "bench" / "function.py"),
             "--netlist", str(views / f"{cell}.pex.spice"), "--model", str(ROOT / "cells" / cell / f"{cell}.v"),
             "--cell", cell, "--rundir", str(rundir / "function")])
    assert p.returncode == (0 if row["expect"] == "pass" else 1), p.out
    return "follows the model" if row["expect"] == "pass" else "unlike the model"


# The margin gate on a quick subset: the whole check runs in tests/test_margin.py.
MARGIN_QUICK = ["--corner", "typ", "--temp", "27"]


def judge_margin(row, views, rundir):
    """The TEL chain (chain/tel_chain.v, checks/margin.py) with the copy's parasitic netlist in
    place of the cell's, the other cells on build/views: a failing copy must fail the check itself
    (exit 1) on a margin <= 0 or a Q unlike the chain's model, not be refused as bad input."""
    cell = row["cell"]
    p = run([sys.executable, str(ROOT / "checks" / "margin.py"), "--netlist", f"{cell}={views / f'{cell}.pex.spice'}",
             *MARGIN_QUICK, "--rundir", str(rundir / "margin")])
    if row["expect"] == "pass":
        assert p.returncode == 0 and "margin: PASS" in p.out, p.out
        return "margin positive, Q right"
    fails = re.findall(r"^margin: FAIL: (.*)$", p.out, re.M)
    caught = [f for f in fails if re.search(r": margin -?\d+\.\d+ ps|: the model gives Q ", f)]
    assert p.returncode == 1 and "margin: FAIL (" in p.out and caught, p.out
    return "; ".join(dict.fromkeys(re.sub(r" cycle \d+ datum \d+", "", f) for f in caught[:1] + caught[-1:]))


@pytest.mark.parametrize("row", ROWS, ids=[f"{r['cell']}-{r['file']}-{r['gate']}" for r in ROWS])
def test_case(row, rundir, views_of):
    # a damaged schematic is judged against the committed cell's own views
    views = (views_of(row["cell"]) if row["ext"] == "cdl"
             else case_views(row["cell"], damaged(row["cell"], row["file"])))
    got = {"drc": judge_drc, "lvs": judge_lvs, "function": judge_function,
           "margin": judge_margin}[row["gate"]](row, views, rundir)
    verdict = "caught" if row["expect"] == "fail" else "passes"
    print(f"{row['cell']}/{row['file']} ({row['why']}): {row['gate']} {verdict}: {got}")
    record_case(row, got)


# --- the damaged schematics are what their rows say ----------------------------

SCH_ROWS = [r for r in ROWS if r["ext"] == "cdl"]


def um(v):
    """A SPICE length (0.42u, 420n, 4.2e-7) in um."""
    m = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([unp]?)", v, re.I)
    assert m, f"not a length: {v}"
    return float(m.group(1)) * {"u": 1.0, "n": 1e-3, "p": 1e-6, "": 1e6}[m.group(2).lower()]


def one_change(good, bad):
    """What one damaged schematic changes against the cell's: ("ports", a, b), ("w"|"l",
    device, delta um) or ("same", device, param); AssertionError for anything else."""
    g, b = good.splitlines(), bad.splitlines()
    assert len(g) == len(b), f"{len(b)} lines against the cell's {len(g)}"
    diff = [(x, y) for x, y in zip(g, b) if x != y]
    assert len(diff) == 1, f"{len(diff)} lines differ from the cell's schematic (one must)"
    x, y = diff[0]
    wx, wy = x.split(), y.split()
    if wx[0].upper() == ".SUBCKT":
        assert wy[:2] == wx[:2] and sorted(wy[2:]) == sorted(wx[2:]), f"not the same ports: {y}"
        moved = [i for i, (p, q) in enumerate(zip(wx[2:], wy[2:])) if p != q]
        assert len(moved) == 2 and wx[2 + moved[0]] == wy[2 + moved[1]], f"not two ports exchanged: {y}"
        return ("ports", wx[2 + moved[0]], wx[2 + moved[1]])
    assert wx[0].startswith("M") and wx[0] == wy[0] and len(wx) == len(wy), f"not one device line: {y}"
    changed = [(p, q) for p, q in zip(wx, wy) if p != q]
    assert len(changed) == 1, f"{len(changed)} words changed on {wx[0]}"
    (kx, vx), (ky, vy) = (w.split("=", 1) for w in changed[0])
    assert kx.lower() == ky.lower() and kx.lower() in ("w", "l"), f"not W or L: {changed[0]}"
    d = round(um(vy) - um(vx), 6)
    if d == 0:
        return ("same", wx[0], kx.lower())
    assert abs(d) == GRID_UM, f"{wx[0]} {kx} moved by {d} um, not one grid step ({GRID_UM} um)"
    return (kx.lower(), wx[0], d)


@pytest.mark.parametrize("row", SCH_ROWS, ids=[f"{r['cell']}-{r['file']}" for r in SCH_ROWS])
def test_schematic_copies(row):
    """A damaged schematic changes one thing against the cell's, and its row expects what
    that change must give: two ports exchanged or a W or L one grid step off fail, the same
    value written another way passes."""
    good = (ROOT / "cells" / row["cell"] / f"{row['cell']}.cdl").read_text()
    kind = one_change(good, damaged(row["cell"], row["file"]).read_text())
    assert row["expect"] == ("pass" if kind[0] == "same" else "fail"), (row, kind)
    print(f"{row['cell']}/{row['file']}: {kind}")


@pytest.mark.parametrize("bad,why", [
    ("ports3", "three ports moved"), ("two_lines", "two lines changed"), ("w2", "W two grid steps off"),
    ("ng", "another parameter changed"), ("nothing", "no line changed"),
])
def test_schematic_copy_checker_refuses(bad, why):
    """The checker of the damaged schematics refuses a copy that is not one change."""
    good = "\n".join([".SUBCKT c A B C VDD VSS", "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1",
                      "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1", ".ENDS"])
    copy = {"ports3": good.replace("c A B C", "c B C A"),
            "two_lines": good.replace("w=0.42u", "w=0.425u").replace("w=0.30u", "w=0.305u"),
            "w2": good.replace("w=0.42u", "w=0.43u"), "ng": good.replace("ng=1\nMN0", "ng=2\nMN0"),
            "nothing": good}[bad]
    with pytest.raises(AssertionError):
        one_change(good, copy)
    assert one_change(good, good.replace("c A B C", "c B A C")) == ("ports", "A", "B")
    assert one_change(good, good.replace("w=0.42u", "w=0.415u")) == ("w", "MP0", -GRID_UM)
    assert one_change(good, good.replace("w=0.42u", "w=420n")) == ("same", "MP0", "w")
    print(f"checker refuses a copy with {why}")
