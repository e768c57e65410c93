"""Sign-off record: each gate test that passes on a committed cell records its key
figure here, and each test that proves an item of the statement of work
(project.tcl items) records the item's; scripts/signoff.py turns the records of
a run into reports/signoff.md (a row per cell, a column per gate; a row per
item), which CI compares with the committed one.

    from signoff import record, record_item, record_case
    record(cell, "drc", "0 markers")
    record_item("make_corners", "12 files ...")      # at the end of the proving test
    record_case(row, figure)                         # a planted fault's case caught

Every record carries the run line (checks/runline.py) of the run it came from:
the command (SETRO_RUN_COMMAND, which scripts/stages.py sets to its own command
line for every stage, else `python3 -m pytest`) and the commit.
"""
import functools
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = Path(os.environ.get("SETRO_TEST_RUN") or ROOT / "run" / "tests").resolve()
RECORDS = RUN / "signoff"
ITEMS = RECORDS / "items"
PROJECT = ROOT / "project.tcl"
if str(ROOT / "checks") not in sys.path:
    sys.path.insert(0, str(ROOT / "checks"))


@functools.lru_cache(maxsize=None)
def run_line():
    """This run's line, once per process (git asked once)."""
    import runline
    cmd = os.environ.get("SETRO_RUN_COMMAND") or "python3 -m pytest"
    return runline.line(cmd, root=ROOT)


def current_test():
    """tests/FILE::TEST[PARAMS] of the running pytest test, "" outside one (the node
    id's file part depends on pytest's rootdir: the tests are all in tests/)."""
    node = re.sub(r" \((setup|call|teardown)\)$", "", os.environ.get("PYTEST_CURRENT_TEST", ""))
    f, sep, rest = node.partition("::")
    return f"tests/{Path(f).name}::{rest}" if sep else ""


def _write(folder, name, data):
    folder.mkdir(parents=True, exist_ok=True)
    f = folder / f"{name}.json"
    tmp = f.with_suffix(".tmp")
    tmp.write_text(json.dumps(dict(data, run=run_line())))
    os.replace(tmp, f)


def record(cell, gate, figure):
    """The key figure (short text) of one gate on one committed cell."""
    _write(RECORDS, f"{cell}.{gate}", {"cell": cell, "gate": gate, "figure": str(figure)})


def record_item(item, figure, part=""):
    """The key figure of an item of project.tcl's statement of work, proven by the
    running test; part: one of several records of the item (e.g. per cell), shown
    as "part: figure"."""
    _write(ITEMS, item + (f"--{part}" if part else ""),
           {"item": item, "part": str(part), "gate": current_test(), "figure": str(figure)})


def record_case(row, figure):
    """A row of tests/cases/CELL/cases.tsv that was judged as its manifest says: if it
    is the damaged copy of a planted fault (its cell's faults.tsv names its file and
    gate) and it was caught (expect fail), the fault's item is recorded."""
    if row["expect"] != "fail":
        return
    import cellspec
    for name, case in cellspec.fault_cases().items():
        if case == (row["cell"], row["file"], row["gate"]):
            record_item(name, f"{row['cell']}/{row['file']}: {row['gate']} caught: {figure}")
