#!/usr/bin/env python3
"""CI's cost in core-seconds, per cell and stage, from the per-test records that
tests/conftest.py writes in a staged run (scripts/stages.py sets SETRO_COST_DIR
to one folder per stage), and the table of it in reports/ci_time.md, which
checks/unmet.py reads for the budgets of project.tcl.

A record is one JSON line per test: {"test": node id, "module": file stem,
"cells": [cells it is charged to], "seconds": wall seconds from setup to
teardown, "cpu": CPU seconds of the test's process and every child it waited
for}. A test's core-seconds are the larger of the two: each pytest worker runs
one test at a time and holds its core while it runs (waiting for a run another
worker shares included), and a test that runs several jobs at once uses more
cores than that. A test parametrized by one cell is that cell's, by several cells
theirs in equal parts; a test of no cell, or of a gate's mechanics shown on the
first cell (conftest FIRST), is its stage's shared cost.

    python3 checks/cicost.py RUN_DIR     print the tables of a staged run's records
"""
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cellspec  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PROJECT = ROOT / "project.tcl"
HEAD = "## Core-seconds"
CELL_COLS = ["cell", "kind", "budget", "core-s"]
SHARED_COLS = ["part", "core-s", "budget"]
# The parts of the shared table and the project.tcl goal each is judged by.
SHARED_GOALS = {"stage 1 shared tests": "ci_shared_stage1_core_s", "stage 2 routed block": "ci_block_stage_core_s"}
BLOCK_STAGE = 2


class CostError(Exception):
    pass


def read_stage(folder):
    """The records of one stage's folder (every *.jsonl in it); a line that does
    not read is a CostError."""
    out = []
    for f in sorted(Path(folder).glob("*.jsonl")):
        for n, line in enumerate(f.read_text().splitlines(), 1):
            try:
                r = json.loads(line)
                ok = (isinstance(r, dict) and isinstance(r.get("test"), str) and isinstance(r.get("module"), str)
                      and isinstance(r.get("cells"), list)
                      and all(isinstance(r.get(k), (int, float)) and r[k] >= 0 for k in ("seconds", "cpu")))
            except ValueError:
                ok = False
            if not ok:
                raise CostError(f"{f} line {n}: not a cost record: {line[:120]!r}")
            out.append(r)
    return out


def read_run(folder, stages, counts=None):
    """{stage number: records} for the stages that ran, from FOLDER/<n>/; a stage
    that ran tests but left no record is a CostError, and so is one whose records are
    not as many as the tests its pytest ran (counts: {stage: tests run}, where known).
    """
    out = {}
    for n in stages:
        d = Path(folder) / str(n)
        recs = read_stage(d) if d.is_dir() else []
        if not recs:
            raise CostError(f"stage {n} left no cost record in {d}")
        ran = (counts or {}).get(n)
        if ran is not None and ran != len(recs):
            raise CostError(f"stage {n}: {len(recs)} cost record(s), pytest ran {ran} test(s) ({d})")
        out[n] = recs
    return out


def group(module):
    """A test module's gate group: its name without test_."""
    return module[5:] if module.startswith("test_") else module


def core_seconds(r):
    """A test's core-seconds: its core held for its wall time, or the CPU it used, the larger."""
    return max(r["seconds"], r["cpu"])


def tally(runs):
    """{"cells": {cell: {group: s}}, "shared": {stage: s}} from {stage: records}:
    the block stage is one shared figure (its cell tests included)."""
    cells, shared = {}, {}
    for stage, recs in runs.items():
        shared.setdefault(stage, 0.0)
        for r in recs:
            if stage == BLOCK_STAGE or not r["cells"]:
                shared[stage] += core_seconds(r)
                continue
            part = core_seconds(r) / len(r["cells"])
            for c in r["cells"]:
                g = cells.setdefault(c, {})
                g[group(r["module"])] = g.get(group(r["module"]), 0.0) + part
    return {"cells": cells, "shared": shared}


def budgets(project=PROJECT):
    """(kind budgets {kind: max}, shared goals {part: max}) of project.tcl."""
    b = {k: v["max"] for k, v in cellspec.ci_budget(project).items()}
    goals = cellspec.goals("project", str(project))
    return b, {part: goals[g]["max"] for part, g in SHARED_GOALS.items() if g in goals}


def render(t, kinds, kind_budget, shared_budget):
    """The markdown of a tally: the cell table (a column per gate group, the
    costliest first) and the shared table. kinds: {cell: kind or None}."""
    cols = sorted({g for v in t["cells"].values() for g in v},
                  key=lambda g: (-sum(v.get(g, 0.0) for v in t["cells"].values()), g))
    lines = [HEAD, "",
             "Per cell, the core-seconds of its tests in the cell stages (each test, setup to teardown: its "
             "wall time on its worker, a worker being a core, or the CPU time of it and its children if "
             "larger), by gate group (test module); budgets: "
             "project.tcl `ci_budget` by kind of cell. A test of no cell, or of a gate's mechanics shown on "
             "the first cell, is its stage's shared cost; the routed-block stage is one figure.", "",
             "| " + " | ".join(CELL_COLS + cols) + " |", "|" + " --- |" * (len(CELL_COLS) + len(cols))]
    for c in sorted(t["cells"]):
        k = kinds.get(c)
        v = t["cells"][c]
        lines.append("| " + " | ".join([c, cellspec.CI_KINDS.get(k, "no kind"),
                                        f"{kind_budget[k]:g}" if k in kind_budget else "none",
                                        f"{sum(v.values()):.1f}"] + [f"{v.get(g, 0.0):.1f}" for g in cols]) + " |")
    lines += ["", "| " + " | ".join(SHARED_COLS) + " |", "|" + " --- |" * len(SHARED_COLS)]
    for stage in sorted(t["shared"]):
        part = f"stage {stage} routed block" if stage == BLOCK_STAGE else f"stage {stage} shared tests"
        b = shared_budget.get(part)
        lines.append(f"| {part} | {t['shared'][stage]:.1f} | {'none' if b is None else f'{b:g}'} |")
    return "\n".join(lines) + "\n"


def _row(line):
    return [c.strip() for c in line.strip().strip("|").split("|")]


def parse(text, where="reports/ci_time.md"):
    """{"cells": {cell: (kind label, core-s)}, "shared": {part: core-s}} of the core-
    seconds section of a CI time record; a section, table or row that does not read
    is a CostError (never an empty table)."""
    if HEAD not in text:
        raise CostError(f"{where} has no '{HEAD}' section: record a full `make test` "
                        "(python3 scripts/stages.py --views --times reports/ci_time.md)")
    body = text.split(HEAD, 1)[1]
    tables, cur = [], None
    for line in body.splitlines():
        if line.startswith("## "):
            break
        if line.startswith("|"):
            if cur is None:
                cur = []
                tables.append(cur)
            cur.append(_row(line))
        else:
            cur = None
    if len(tables) != 2:
        raise CostError(f"{where}: '{HEAD}' wants two tables (cells, shared), has {len(tables)}")
    cells_t, shared_t = tables
    out = {"cells": {}, "shared": {}}
    for rows, head, key in ((cells_t, CELL_COLS, "cells"), (shared_t, SHARED_COLS, "shared")):
        if len(rows) < 2 or rows[0][:len(head)] != head or not all(re.fullmatch(r"-+", x) for x in rows[1]):
            raise CostError(f"{where}: a '{HEAD}' table does not start with | {' | '.join(head)} |")
        for r in rows[2:]:
            if len(r) != len(rows[0]):
                raise CostError(f"{where}: row {' | '.join(r)}: {len(r)} cells, its header {len(rows[0])}")
            try:
                v = float(r[3] if key == "cells" else r[1])
            except ValueError:
                raise CostError(f"{where}: row {' | '.join(r)}: core-s is not a number")
            if r[0] in out[key]:
                raise CostError(f"{where}: {r[0]} has two rows")
            out[key][r[0]] = (r[1], v) if key == "cells" else v
    if not out["cells"]:
        raise CostError(f"{where}: the cell table has no row")
    return out


def main(argv):
    if len(argv) != 1:
        sys.exit(__doc__.split("\n\n")[1].strip())
    d = Path(argv[0])
    try:
        runs = read_run(d, sorted(int(p.name) for p in d.iterdir() if p.is_dir() and p.name.isdigit()))
        kb, sb = budgets()
        t = tally(runs)
        print(render(t, {c: cellspec.ci_kind(c) for c in t["cells"]}, kb, sb))
    except (CostError, cellspec.SpecError, OSError) as e:
        sys.exit(f"cicost: error: {e}")


if __name__ == "__main__":
    main(sys.argv[1:])
