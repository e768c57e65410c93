"""A new cell folder is picked up by every gate, with no other file touched.

The repo's files (git: tracked and not ignored) are copied into the run folder,
a cell folder cells/tst_newcell_x1/ is added there, made from an existing cell
with its name replaced everywhere (file names and text), with a copy of that
cell's case folder if it has one; pytest only collects the tests there.
Every gate's per-cell tests must hold an item for the new cell.
"""
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CELLS, ROOT
from gatelib import repo_copy

# The new cell of this case (a name of this test's own copy, no cell of the library).
NEW = "tst_newcell_x1"

# Per gate module, the tests that must run on every cell.
PER_CELL = {
    "test_drc.py": ["test_our_cell_clean", "test_our_cell_abutment_clean"],
    "test_lvs.py": ["test_our_cell_matches", "test_our_cell_in_block_matches"],
    "test_lefcheck.py": ["test_committed_lef_passes"],
    "test_views.py": ["test_views_writes_every_view", "test_committed_lef_equals_regenerated",
                      "test_lef_pins_on_their_shapes", "test_views_refuses_other_technology",
                      "test_views_are_repeatable", "test_views_provenance"],
    "test_xor.py": ["test_our_cell_passes"],
    "test_frame.py": ["test_frame_matches_template", "test_damaged_frame_fails"],
    "test_ports.py": ["test_cell_ports_in_order"],
}
# Gate modules that must have at least one test on the new cell (their own tests decide which).
GATE_MODULES = sorted(set(PER_CELL) | {"test_function.py", "test_indep.py", "test_char.py", "test_report.py"})


def renamed_copy(src, dst, old, new):
    """src folder into dst, `old` replaced by `new` in every file name and text."""
    dst.mkdir(parents=True)
    for f in sorted(src.iterdir()):
        if f.is_file():
            (dst / f.name.replace(old, new)).write_text(f.read_text().replace(old, new))


def cells_of(nodeid, cells):
    """The cells named by a test id's parameters (ids split at '-')."""
    m = re.search(r"\[(.*)\]$", nodeid)
    return {c for c in cells if m and c in m.group(1).split("-")} if m else set()


def test_new_cell_folder_is_picked_up(rundir):
    assert CELLS, "no cell under cells/ to make the new one from"
    assert NEW not in CELLS and NEW > max(CELLS), "the new cell must sort last (the first cell shows mechanics)"
    base = next((c for c in CELLS if (ROOT / "tests" / "cases" / c / "cases.tsv").is_file()), CELLS[0])
    repo = rundir / "repo"
    repo_copy(repo, others=True)
    renamed_copy(ROOT / "cells" / base, repo / "cells" / NEW, base, NEW)
    cases = ROOT / "tests" / "cases" / base
    if cases.is_dir():
        renamed_copy(cases, repo / "tests" / "cases" / NEW, base, NEW)
    env = dict(os.environ, SETRO_TEST_RUN=str(rundir / "run"))
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                        "--continue-on-collection-errors", "tests"], cwd=repo, capture_output=True, text=True, env=env)
    ids = [ln.strip() for ln in p.stdout.splitlines() if "::" in ln and not ln.startswith(("ERROR", "E "))]
    misses = [f"collection error: {m}" for m in re.findall(r"^ERROR (\S+)", p.stdout, re.M)]
    if p.returncode != 0 and not misses:
        misses.append(f"pytest --collect-only exit {p.returncode}: {(p.stdout + p.stderr)[-2000:]}")
    cells = CELLS + [NEW]
    by_func = {}
    for i in ids:
        mod, func = i.split("::")[0].split("/")[-1], i.split("::")[-1].split("[")[0]
        by_func.setdefault((mod, func), set()).update(cells_of(i, cells))
    for mod, funcs in PER_CELL.items():
        for func in funcs:
            got = by_func.get((mod, func))
            if got is None:
                misses.append(f"{mod}::{func}: not collected")
            elif got != set(cells):
                misses.append(f"{mod}::{func}: cells {sorted(got)}, not {sorted(cells)}")
    # a test that runs per cell (on more than one) and on the base runs on its copy too
    for (mod, func), got in sorted(by_func.items()):
        if len(got) > 1 and base in got and NEW not in got:
            misses.append(f"{mod}::{func}: runs on {', '.join(sorted(got))}, not on {NEW}")
    for mod in GATE_MODULES:
        if not any(NEW in got for (m, _), got in by_func.items() if m == mod):
            misses.append(f"{mod}: no test collects an item for {NEW}")
    if cases.is_dir():
        n = sum(1 for i in ids if i.split("::")[0].endswith("test_cell_cases.py") and f"[{NEW}-" in i)
        if n != sum(1 for i in ids if i.split("::")[0].endswith("test_cell_cases.py") and f"[{base}-" in i):
            misses.append(f"test_cell_cases.py: {n} cases of {NEW}, not as many as {base}")
    assert not misses, "a new cell folder is not picked up by every gate:\n" + "\n".join(misses)
    print(f"{NEW} (from {base}): {sum(1 for i in ids if NEW in i)} tests collected for it in {len(GATE_MODULES)} "
          f"gate modules, of {len(ids)} in all")
