#!/usr/bin/env python3
"""The gate matrix (tests/GATES.md) read back: its gates table (a row per gate,
each column naming the tests that show it, or "none: REASON") and its figures
table (every figure the project reports, with the independent check of it, or
"none: REASON", which is then a row of the unmet list).

    python3 checks/gatesmd.py        check the matrix; exit 1 on a hole, 2 on bad input

A test is named `test_FILE.py::test_NAME` (a file of tests/ and a function in it), a
gate's own bug `gate_bugs/NAME.patch` (tests/gate_bugs/). Every gate of GATES has a
row, every column of it a test or a reason; every patch of tests/gate_bugs/ is one
gate's; a named test or patch that does not exist is a hole.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GATES_MD = ROOT / "tests" / "GATES.md"
# Every gate of the project, in CI's order of concern: each a row of the gates table.
GATES = ("DRC alone", "DRC in rows", "LVS", "ports", "frame", "XOR", "views", "LEF", "function",
         "char regeneration", "independent bench", "corners", "report", "leak", "margin", "temperature",
         "block spec", "block STA", "block gate-level", "block SPICE", "unmet list", "sign-off", "stages")
GATE_COLS = ("gate", "code", "limits", "past each limit", "one item", "min and max", "broken input",
             "gate bug")
FIGURE_COLS = ("figure", "where reported", "made by", "independent check", "bound")
TEST_REF = re.compile(r"`(test_\w+\.py)::(test_\w+)(\[[^\]`]*\])?`")
BUG_REF = re.compile(r"`gate_bugs/([\w.-]+\.patch)`")
NONE = re.compile(r"(^|<br>|;\s*)none: \S")


class MatrixError(Exception):
    pass


def split_row(line):
    cells = [c.strip() for c in line.strip().strip("|").split(" | ")]
    return cells


def table(text, heading, cols):
    """The rows (dicts by cols) of the table under '## heading'."""
    m = re.search(rf"^## {re.escape(heading)}\s*$", text, re.M)
    if not m:
        raise MatrixError(f"no section '## {heading}'")
    lines = text[m.end():].split("\n## ")[0].splitlines()
    rows, head = [], None
    for ln in lines:
        if not ln.startswith("|"):
            if head and rows:
                break
            continue
        cells = split_row(ln)
        if head is None:
            head = [c.lower() for c in cells]
            if tuple(head) != cols:
                raise MatrixError(f"'{heading}': columns {head}, want {list(cols)}")
            continue
        if set(ln.replace("|", "").strip()) <= set("-: "):
            continue
        if len(cells) != len(cols):
            raise MatrixError(f"'{heading}': row '{ln[:80]}' has {len(cells)} columns, want {len(cols)}")
        rows.append(dict(zip(cols, cells)))
    if head is None:
        raise MatrixError(f"'{heading}': no table")
    return rows


def read(path=GATES_MD):
    f = Path(path)
    if not f.is_file():
        raise MatrixError(f"no {f.name}")
    text = f.read_text()
    return table(text, "Gates", GATE_COLS), table(text, "Figures", FIGURE_COLS)


def test_exists(tests_dir, file, name):
    f = Path(tests_dir) / file
    return f.is_file() and re.search(rf"^def {name}\(", f.read_text(), re.M) is not None


def holes(path=GATES_MD):
    """Every hole of the matrix, as text (empty when whole)."""
    tests_dir = Path(path).parent
    gates, figures = read(path)
    out = []
    names = [r["gate"] for r in gates]
    for g in GATES:
        if names.count(g) != 1:
            out.append(f"gate '{g}': {names.count(g)} rows, want 1")
    for n in names:
        if n not in GATES:
            out.append(f"row '{n}' is no gate of checks/gatesmd.py GATES")
    bugs = []
    for r in gates:
        for col in GATE_COLS[2:]:
            cell = r[col]
            refs = TEST_REF.findall(cell)
            if col == "gate bug":
                found = BUG_REF.findall(cell)
                if len(found) != 1:
                    out.append(f"{r['gate']}: gate bug column names {len(found)} patches, want 1")
                bugs += found
                for b in found:
                    if not (tests_dir / "gate_bugs" / b).is_file():
                        out.append(f"{r['gate']}: gate_bugs/{b} does not exist")
                continue
            if col == "limits":
                if not cell or cell == "-":
                    out.append(f"{r['gate']}: no limits")
                continue
            if not refs and not NONE.search(cell):
                out.append(f"{r['gate']}: column '{col}' names no test and gives no 'none: REASON'")
            for file, name, _ in refs:
                if not test_exists(tests_dir, file, name):
                    out.append(f"{r['gate']}: column '{col}' names {file}::{name}, which does not exist")
    have = sorted(p.name for p in (tests_dir / "gate_bugs").glob("*.patch"))
    for b in have:
        if bugs.count(b) != 1:
            out.append(f"gate_bugs/{b}: named by {bugs.count(b)} rows, want 1")
    if not figures:
        out.append("figures table has no row")
    for r in figures:
        refs = TEST_REF.findall(r["independent check"])
        if not refs and not NONE.search(r["independent check"]):
            out.append(f"figure '{r['figure']}': no independent check named and no 'none: REASON'")
        for file, name, _ in refs:
            if not test_exists(tests_dir, file, name):
                out.append(f"figure '{r['figure']}': names {file}::{name}, which does not exist")
        if refs and (not r["bound"] or r["bound"] == "-"):
            out.append(f"figure '{r['figure']}': checked but no bound given")
    return out


def unchecked(path=GATES_MD):
    """[(figure, where reported, reason)] of the figures no independent simulation checks."""
    _, figures = read(path)
    return [(r["figure"], r["where reported"], r["independent check"]) for r in figures
            if not TEST_REF.search(r["independent check"])]


def main():
    try:
        h = holes()
    except MatrixError as e:
        print(f"gatesmd: error: {GATES_MD.relative_to(ROOT)}: {e}")
        sys.exit(2)
    for x in h:
        print(f"gatesmd: FAIL: {x}")
    if not h:
        gates, figures = read()
        print(f"gatesmd: PASS: {len(gates)} gates, {len(figures)} figures "
              f"({len(unchecked())} without an independent check, on the unmet list)")
    sys.exit(1 if h else 0)


if __name__ == "__main__":
    main()
