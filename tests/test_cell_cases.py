"""Each cell's own damaged copies, tests/cases/CELL/*.mag, each run through the
gate its manifest names and judged as the manifest says.

tests/cases/CELL/cases.tsv, tab-separated, a header line then one row a case:
    file    gate    expect    why
file: a .mag in that folder; gate: drc, lvs, function or margin; expect: `fail` or
`pass`, and for a failing case optionally what must fail, after a colon: for
drc a rule that must have markers (`fail:M1.b`), for lvs a text an `lvs: FAIL:`
line must hold (`fail:layout pin a paired with schematic pin A`). Every .mag of
the folder is a row, except tech_*.mag (test_views: another technology refused).
The good cell passes the same gates in test_drc, test_lvs and the function gate.
"""
import csv
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, RUN, setro
from gatelib import markers

PY = os.environ.get("PYTHON_EXE", "python3")
CASES = ROOT / "tests" / "cases"
COLUMNS = ["file", "gate", "expect", "why"]
GATES = ("drc", "lvs", "function", "margin")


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
        rows.append(dict(row, cell=folder.name, expect=expect, detail=detail))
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
        unlisted = [m.name for m in sorted(d.glob("*.mag")) if m.name not in listed and not m.name.startswith("tech_")]
        assert not unlisted, f"tests/cases/{d.name}: {', '.join(unlisted)} not in cases.tsv"
        print(f"{d.name}: {len(rows)} cases")


_views = {}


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
    p = run([PY, str(ROOT / "checks" / "lvs.py"), str(views / f"{cell}.gds"),
             str(ROOT / "cells" / cell / f"{cell}.cdl"), "--topcell", cell, "--run-dir", str(rundir / "lvs")])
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
def test_case(row, rundir):
    views = case_views(row["cell"], CASES / row["cell"] / row["file"])
    got = {"drc": judge_drc, "lvs": judge_lvs, "function": judge_function,
           "margin": judge_margin}[row["gate"]](row, views, rundir)
    verdict = "caught" if row["expect"] == "fail" else "passes"
    print(f"{row['cell']}/{row['file']} ({row['why']}): {row['gate']} {verdict}: {got}")
