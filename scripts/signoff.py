#!/usr/bin/env python3
"""reports/signoff.md: a row per cell, a column per gate, each with its key figure,
and a row per item of the statement of work (project.tcl items) a test proved,
from the records the tests of one run left (tests/signoff.py), under the run
line (checks/runline.py) of that run: its command and commit.

    python3 scripts/signoff.py [--records DIR] [--out F]     write the tables
    python3 scripts/signoff.py --check [--records DIR]       write this run's tables beside the
                                                             records, compare with reports/signoff.md

A gate that left no record for a cell did not pass on it (or did not run): its
cell shows "missing", and --check fails; a record of a gate that is no column, or
of a cell not under cells/, fails too. An item is in its table only when a
test recorded it: the test project.tcl names as its gate, else the records fail.
--check also fails on any cell, item or figure that differs from the committed
tables (the commit of the run line aside: a fresh run is on another commit): a
figure that moved is either a change to commit (`make signoff`) or a fault.
Records of more than one run, a record without its run line, or a damaged
record fail too. parse() reads the tables back (checks/unmet.py decides from
them what is built); anything it cannot read is an error.
"""
import argparse
import difflib
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
import cellspec  # noqa: E402
import libcompare  # noqa: E402
import runline  # noqa: E402

RUN = Path(os.environ.get("SETRO_TEST_RUN") or ROOT / "run" / "tests").resolve()
OUT = ROOT / "reports" / "signoff.md"
# Column order and heading of each gate (the names the tests record under).
GATES = [
    ("drc", "DRC alone"),
    ("abut", "DRC in rows with kit cells"),
    ("lvs", "LVS"),
    ("frame", "frame"),
    ("xor", "XOR with kit cells"),
    ("views", "views"),
    ("lef", "LEF"),
    ("function", "function"),
    ("liberty_typ", "Liberty vs char, typ"),
    ("liberty_slow", "Liberty vs char, slow"),
    ("indep_typ", "independent bench, typ"),
    ("indep_slow", "independent bench, slow"),
    ("block_sta", "routed block, STA"),
]
TYP_LIB = ROOT / "lib" / "setro_typ_1p20V_27C.lib"
PROJECT = ROOT / "project.tcl"
CELL_HEAD = "| cell | " + " | ".join(h for _, h in GATES) + " | area | delay |"
ITEMS_TITLE = "## Items of the statement of work"
ITEM_HEAD = "| item | gate | figure |"


def load_record(f, keys):
    """One record's fields; a record not of JSON, without a field, with a figure
    that would break its table row, or without a run line is a SystemExit."""
    try:
        r = json.loads(f.read_text())
        vals = {k: r[k] for k in keys}
    except (ValueError, KeyError, TypeError):
        raise SystemExit(f"signoff: error: damaged record {f} (want the fields {', '.join(keys)})")
    if any(not isinstance(v, str) or "|" in v or "\n" in v for v in vals.values()):
        raise SystemExit(f"signoff: error: record {f}: a field that is not one line of text without '|'")
    if len(runline.find(vals["run"])) != 1:
        raise SystemExit(f"signoff: error: record {f}: its run is not a run line: {vals['run']!r}")
    return vals


def read_records(folder):
    """({(cell, gate): figure}, {item: [(part, gate, figure)]}, {run line}) of a run's records."""
    recs, items, runs = {}, {}, set()
    for f in sorted(Path(folder).glob("*.json")):
        r = load_record(f, ("cell", "gate", "figure", "run"))
        recs[(r["cell"], r["gate"])] = r["figure"]
        runs.add(r["run"])
    for f in sorted((Path(folder) / "items").glob("*.json")):
        r = load_record(f, ("item", "part", "gate", "figure", "run"))
        items.setdefault(r["item"], []).append((r["part"], r["gate"], r["figure"]))
        runs.add(r["run"])
    return recs, items, runs


def placeless(recs, cells):
    """Problems: records of a gate that is no column, or of a cell not under cells/ (the
    table has no place for them; dropped, a renamed gate's figure would go unseen)."""
    cols = {g for g, _ in GATES}
    gates = sorted({g for _, g in recs} - cols)
    strays = sorted({c for c, _ in recs} - set(cells))
    return ([f"records of gate(s) {', '.join(gates)}: no column of the sign-off ({', '.join(sorted(cols))})"]
            if gates else []) + \
        ([f"records of cell(s) {', '.join(strays)}: not under cells/"] if strays else [])


def test_of(node):
    """A recorded test node without its parameters (tests/FILE::TEST)."""
    return re.sub(r"\[.*\]$", "", node)


def gate_named(node, gate):
    """Whether a recorded test is the gate project.tcl names (a file, or FILE::TEST)."""
    return test_of(node) == gate or test_of(node).startswith(gate + "::")


def item_rows(items, known):
    """([(item, gate, figure)] in project.tcl's order, [problem]): a record of an item
    project.tcl does not name, or from another test than the item's gate, is a problem."""
    rows, bad = [], []
    bad += [f"records of item {i}: project.tcl names no such item" for i in sorted(set(items) - set(known))]
    for name, it in known.items():
        recs = sorted(items.get(name, []))
        if not recs:
            continue
        wrong = [g or "no test" for _, g, _ in recs if not gate_named(g, it["gate"])]
        if wrong:
            bad.append(f"item {name} recorded by {', '.join(sorted(set(wrong)))}, not by its gate {it['gate']}")
            continue
        gate = ", ".join(dict.fromkeys(test_of(g) for _, g, _ in recs))
        fig = recs[0][2] if [p for p, _, _ in recs] == [""] else "; ".join(f"{p}: {f}" for p, _, f in recs)
        rows.append((name, gate, fig))
    return rows, bad


def first_value(table):
    return libcompare._numbers(table.attr("values"))[0]


def liberty_figures(lib, cell):
    """Area and the slowest arc's delay (first table point, 18.6 ps, 1 fF) of
    the committed typical Liberty: the figures the gates above sign off. Delay
    arcs are the timing groups with delay tables, each edge it has (a state-holding
    cell's arc may have one); timing checks (setup, hold) are not arcs."""
    for g in lib.groups:
        if g.kind == "cell" and g.args == [cell]:
            area = float(g.attr("area")[0])
            worst = None
            for p in g.groups:
                for t in (t for t in p.groups if p.kind == "pin" and t.kind == "timing"):
                    for tab in t.groups:
                        edge = {"cell_rise": "rise", "cell_fall": "fall"}.get(tab.kind)
                        d = first_value(tab) if edge else None
                        if edge and (worst is None or d > worst[0]):
                            worst = (d, f"{t.attr('related_pin')[0]}->{p.args[0]} {edge}")
            delay = f"{worst[0] * 1000:.1f} ps ({worst[1]})" if worst else "no arc"
            return f"{area:.4f} um2", delay
    return "missing", "missing"


def liberty_checks(lib, cell):
    """The timing checks (setup, hold) of a cell in the committed typical Liberty:
    [(pin, related pin, timing type, rise first point, fall first point)]."""
    out = []
    for g in lib.groups:
        if g.kind == "cell" and g.args == [cell]:
            for p in g.groups:
                for t in (t for t in p.groups if p.kind == "pin" and t.kind == "timing"):
                    tabs = {x.kind: first_value(x) for x in t.groups if x.kind in ("rise_constraint", "fall_constraint")}
                    if tabs:
                        out.append((p.args[0], t.attr("related_pin")[0], t.attr("timing_type")[0],
                                    tabs.get("rise_constraint"), tabs.get("fall_constraint")))
    return out


def ps(v):
    return "missing" if v is None else f"{v * 1000:.1f} ps"


def table(recs, cells, items, run):
    """The sign-off text: the run line, the cell table (cells: every cell under cells/),
    the timing checks, the item table (items: item_rows, those a test recorded)."""
    lines = ["# Sign-off", "", run, "",
             "Written by `python3 scripts/signoff.py` from the records of the tests of that run",
             "(each passing gate records its key figure); CI compares a fresh run with this file.",
             "Area and delay (the slowest arc at typ, 18.6 ps, 1 fF) are read from the committed",
             f"`{os.path.relpath(TYP_LIB, ROOT)}`.",
             "", CELL_HEAD,
             "| --- | " + " | ".join("---" for _ in GATES) + " | --- | --- |"]
    lib = libcompare.read(TYP_LIB)
    for c in cells:
        area, delay = liberty_figures(lib, c)
        lines.append(f"| {c} | " + " | ".join(recs.get((c, g), "missing") for g, _ in GATES)
                     + f" | {area} | {delay} |")
    checks = [(c, x) for c in cells for x in liberty_checks(lib, c)]
    if checks:
        lines += ["", "Timing checks of the same Liberty (first table point, 18.6 ps on both pins; the constrained",
                  "pin's rise and fall):", "", "| cell | pin | related pin | check | rise | fall |",
                  "| --- | --- | --- | --- | --- | --- |"]
        lines += [f"| {c} | {pin} | {rel} | {typ} | {ps(r)} | {ps(f)} |" for c, (pin, rel, typ, r, f) in checks]
    lines += ["", ITEMS_TITLE, "",
              "Each item of project.tcl's statement of work (not a cell) that a test of this run proved:",
              "the test (the gate project.tcl names) and the key figure it recorded.", "",
              ITEM_HEAD, "| --- | --- | --- |"]
    lines += [f"| {i} | {g} | {f} |" for i, g, f in items]
    return "\n".join(lines) + "\n"


def cells_of(line):
    return [x.strip() for x in line.strip().strip("|").split("|")]


def rows_of(lines, head, start=0):
    """The rows (lists of cells) of the one table with this header line at or after
    start, up to the first empty line; ValueError for no such table, two, a header
    without its --- line, or a row that is not one of the header's width."""
    at = [i for i, ln in enumerate(lines) if ln == head and i >= start]
    if len(at) != 1:
        raise ValueError(f"{len(at)} tables with the header {head}" if at else f"no table with the header {head}")
    n = len(cells_of(head))
    if at[0] + 1 >= len(lines) or cells_of(lines[at[0] + 1]) != ["---"] * n:
        raise ValueError(f"the table {head} has no --- line under its header")
    rows = []
    for ln in lines[at[0] + 2:]:
        if not ln.strip():
            break
        c = cells_of(ln)
        if not (ln.startswith("|") and ln.endswith("|")) or len(c) != n or not all(c):
            raise ValueError(f"not a row of {n} filled cells in the table {head}: {ln}")
        rows.append(c)
    return rows


def parse(text):
    """{"run": (command, commit, dirty), "cells": {cell: {gate: figure}},
    "items": {item: (gate, figure)}} of a sign-off text this script writes;
    ValueError for a text without one run line, either table, or with a row of it
    damaged or twice."""
    runs = runline.find(text)
    if len(runs) != 1:
        raise ValueError(f"{len(runs)} run lines, want one" if runs else "no run line (Run: `COMMAND` on commit C.)")
    lines = text.splitlines()
    out = {"run": runs[0], "cells": {}, "items": {}}
    for c in rows_of(lines, CELL_HEAD):
        if c[0] in out["cells"]:
            raise ValueError(f"cell {c[0]} twice in the cell table")
        out["cells"][c[0]] = dict(zip([g for g, _ in GATES] + ["area", "delay"], c[1:]))
    if ITEMS_TITLE not in lines:
        raise ValueError(f"no section '{ITEMS_TITLE}'")
    for i, g, f in rows_of(lines, ITEM_HEAD, lines.index(ITEMS_TITLE)):
        if i in out["items"]:
            raise ValueError(f"item {i} twice in the item table")
        out["items"][i] = (g, f)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--records", default=str(RUN / "signoff"))
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)
    if not Path(a.records).is_dir():
        print(f"signoff: FAIL: no records in {a.records}: run the tests first (make test)")
        return 1
    recs, items, runs = read_records(a.records)
    bad = [] if len(runs) == 1 else [
        f"records of {len(runs)} runs, want one: " + " / ".join(sorted(runs)) if runs else
        f"no records in {a.records}: run the tests first (make test)"]
    rows, bad_items = item_rows(items, cellspec.statement_of_work(PROJECT)[1])
    cells = cellspec.cells()
    bad += placeless(recs, cells)
    for m in bad + bad_items:
        print(f"signoff: FAIL: {m}")
    if bad or bad_items:
        return 1
    try:
        text = table(recs, cells, rows, next(iter(runs)))
    except (OSError, ValueError, IndexError) as e:
        print(f"signoff: FAIL: the typical Liberty {TYP_LIB} does not read ({type(e).__name__}: {e}): make lib")
        return 1
    # what checks/unmet.py reads must read back
    missing = sum(v == "missing" for r in parse(text)["cells"].values() for v in r.values())
    if not a.check:
        tmp = Path(a.out).with_suffix(".tmp")
        tmp.write_text(text)
        os.replace(tmp, a.out)
        print(f"signoff: wrote {a.out} ({missing} missing)")
        return 1 if missing else 0
    ref = Path(a.out)
    old = ref.read_text() if ref.is_file() else ""
    fresh = Path(a.records).parent / "signoff.md"      # this run's table, beside its records
    fresh.write_text(text)
    print(text, end="")
    if missing:
        print(f"signoff: FAIL: {missing} gate result(s) missing (a gate did not pass or did not run)")
    if not runline.same(old, text):
        diff = difflib.unified_diff(runline.masked(old).splitlines(), runline.masked(text).splitlines(),
                                    str(ref), "this run", lineterm="")
        print("\n".join(diff))
        print(f"signoff: FAIL: this run differs from the committed {ref.name}")
        return 1
    if missing:
        return 1
    print(f"signoff: PASS: this run equals the committed {ref.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
