#!/usr/bin/env python3
"""The unmet list: every goal of every cell's spec, measured, and every cell and
item of the statement of work (the cells of cells/plan.tcl, the items of
project.tcl) not built yet, checked against unmet.tsv (figure or item, goal,
measured, where).

    python3 checks/unmet.py            print the list; exit 1 if unmet.tsv is wrong
    python3 checks/unmet.py --write    rewrite unmet.tsv from the measurements
    [--list F] another list; [--reports DIR] another folder of reports;
    [--signoff F] another sign-off record; [--cells DIR] another folder of cells
    (what is built is looked for there; the figures are of the repo's cells)

Only the figures a cell's goals name are measured:
- from the committed report (reports/CELL.md, ours and the kit netlists both
  Magic-extracted, one bench; tests/test_report.py proves it current):
  delay_per_area_vs_kit, teval_loss_typ_ps, rail_delay_match_typ_ps (ours,
  typ) and arc_delay_vs_kit (typ, against the spec's first kit netlist: the
  same netlist in kit cells);
- from the TEL chain's margin report (reports/tel_chain.md, checks/margin.py):
  resolution_CORNER_TEMPC_ps, the decoder's resolution at that corner and
  temperature (the report's decoder must be the cell);
- from the leak report (reports/leak_CELL.md, `tclsh setro.tcl leak CELL -mf 1,2,3,4`
  at typ 27 C; tests/test_leak.py proves it current): leak_ned_pct and
  leak_nsd_pct, the cell's largest NED and NSD over MF 1 to 4;
- from the typical Liberty: cell_rise_typ_ps, cell_fall_typ_ps,
  rise_fall_skew_pct (single-arc cells) and area_um2 (the cell's LEF SIZE
  while the Liberty lacks the cell, which the row then says).
The project's own goals (project.tcl, rows "project.NAME"), from reports/ci_time.md
(scripts/stages.py --times: a full `make test` that passed, a clean clone with 2
pytest workers, NUM_CORES=2 and 2 cores available; a record of another run is an
error):
- make_ci_minutes: the wall time of `make test` (every CI stage);
- ci_shared_stage1_core_s, ci_block_stage_core_s: core-seconds of stage 1's
  shared tests and of the routed-block stage (checks/cicost.py);
- every cell's CI cost, row "CELL.ci_core_s", against project.tcl's ci_budget of
  its kind (cellspec.ci_kind); a cell the record lacks measures "not measured", a
  cell of no kind with a budget "no budget for its kind".

What is built is decided from reports/signoff.md, the record of a `make test`
run that CI compares with a fresh run (scripts/signoff.py):
- a cell of the plan (cells/plan.tcl) is built when it has a folder under
  cells/ (CELL.mag and spec.tcl) and a row of the sign-off's cell table with no gate "missing";
  otherwise its row measures "absent" (no folder), "not signed off: no row" or
  "not signed off: GATE, ..." (the gates missing);
- an item of project.tcl is built when the sign-off's item table holds its row
  (recorded by the test project.tcl names as its gate); otherwise "absent".
Every listed miss of tests/misses.tsv is a row "miss:TEST" (goal "passes",
measured "fails: listed miss"): a test that fails because its gate has a hole,
kept in until the gate is mended (tests/conftest.py runs it as a strict xfail, so
CI fails once it passes and the row must go). A row naming a test file or
function that does not exist, or without its gate and hole, is an error.

Every figure of tests/GATES.md's figures table that no independent simulation
checks (its check "none: REASON") is a row "check:FIGURE" (goal "an independent
check", measured "none"); a matrix that does not read is an error.

A sign-off record that cannot be read (no run line, a table missing or
damaged, an item project.tcl does not name, a row from another gate) is an
error, never "nothing built".

A row for a figure that is met or an item that is built, a missing row for a
figure not met or an item not built, a listed value other than the measured one
(a figure's by more than 1 % of the measured value, an item's state in other
words), a listed goal other than the spec's (or the item's), or a row naming
no goal of a spec and no cell or item of the statement of work are each a
failure.
"""
import argparse
import importlib.util
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cellspec  # noqa: E402
import cicost  # noqa: E402
import gatesmd  # noqa: E402
import libcompare  # noqa: E402
import report  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TYP_LIB = ROOT / "lib" / "setro_typ_1p20V_27C.lib"
REPORTS = ROOT / "reports"
HEADER = "figure or item\tgoal\tmeasured\twhere"
LIB_WHERE = f"{TYP_LIB.relative_to(ROOT)} (typ 1.20 V 27 C, slew 18.6 ps, load 1 fF)"
FROM_LIB = ("cell_rise_typ_ps", "cell_fall_typ_ps", "rise_fall_skew_pct")
FROM_REPORT = ("delay_per_area_vs_kit", "teval_loss_typ_ps", "arc_delay_vs_kit", "rail_delay_match_typ_ps")
CHAIN = "tel_chain.md"
CHAIN_RUN = f"python3 checks/margin.py --report reports/{CHAIN}"
FROM_CHAIN = re.compile(r"resolution_([a-z]+)_(-?\d+)C_ps")
FROM_LEAK = {"leak_ned_pct": "NED", "leak_nsd_pct": "NSD"}
LEAK_RUN = "-mf 1,2,3,4 -corner typ -temp 27"
PROJECT = ROOT / "project.tcl"
CI_TIME = "ci_time.md"
SIGNOFF = ROOT / "reports" / "signoff.md"
CELLS_DIR = ROOT / "cells"
BUILT = "built and signed off"
SIGNOFF_RUN = "make test, then make signoff"
MISSES = ROOT / "tests" / "misses.tsv"
MISSES_HEADER = "test\tgate\thole"
MISS_GOT = "fails: listed miss"

# scripts/signoff.py by path, under its own name: tests/signoff.py (the records) is "signoff"
_spec = importlib.util.spec_from_file_location("signoff_table", ROOT / "scripts" / "signoff.py")
signoff_table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(signoff_table)


class Unmeasured(SystemExit):
    pass


def fail(cell, msg):
    raise Unmeasured(f"unmet: {cell}: {msg}")


def cell_group(lib, cell):
    for g in lib.groups:
        if g.kind == "cell" and g.args == [cell]:
            return g
    return None


def report_figure(cell, name, reports):
    """A kit-relative or TEL figure of the committed report, typ corner."""
    md = Path(reports) / f"{cell}.md"
    if not md.is_file():
        fail(cell, f"no {report.show(md)} for {name}: run `make reports`")
    text = md.read_text()
    if "the SCHEMATIC" in text:
        fail(cell, f"{report.show(md)} is a report of the schematic, not the layout: run `make reports`")
    try:
        vals = report.parse(text)
    except report.ReportError as e:
        fail(cell, f"{report.show(md)} does not read back: {e}: run `make reports`")
    kits = list(cellspec.kit_netlists(cell))
    if name == "delay_per_area_vs_kit":
        got, row = report.parse_dpa(text).get("typ"), report.DPA
    elif name == "teval_loss_typ_ps":
        got, row = (vals.get((report.TEVAL_LOSS, "typ")) or {}).get("ours"), report.TEVAL_LOSS
    elif name == "rail_delay_match_typ_ps":
        got, row = (vals.get((report.RAIL_MATCH, "typ")) or {}).get("ours"), report.RAIL_MATCH
    else:
        col = "kit" if kits == ["kit"] else kits[0]
        got, row = report.parse_ratio(text, col).get("typ"), f"{report.ARC_RATIO} (ours / {col})"
    if got is None:
        fail(cell, f"{report.show(md)} has no typ row '{row}': run `make reports`")
    where = (f"reports/{cell}.md (typ 1.20 V 27 C, slew 18.6 ps, load 1 fF; ours and the kit "
             f"netlists Magic-extracted, one bench)")
    if name == "arc_delay_vs_kit":
        where = where[:-1] + f"; against {kits[0]})"
    return got, where


# A markdown table row's cells: the sign-off's reader, for every report read here.
cells_of = signoff_table.cells_of


def chain_figure(cell, name, reports):
    """The decoder's resolution at a corner and temperature from the TEL chain's
    margin report: its first table (corner, temp C, ..., resolution ps, ...), the
    decoder named by its chain line (gap at `INST`) and instance table."""
    corner, temp = FROM_CHAIN.fullmatch(name).groups()
    md = Path(reports) / CHAIN
    if not md.is_file():
        fail(cell, f"no {report.show(md)} for {name}: run `{CHAIN_RUN}`")
    text = md.read_text()
    if "not measured" in text:
        fail(cell, f"{report.show(md)} takes a resolution given on the command line, not measured: run `{CHAIN_RUN}`")
    dec = re.search(r"gap at `(\w+)`", text)
    insts, head = {}, None
    for line in text.splitlines():
        c = cells_of(line) if line.startswith("|") else []
        if c == ["instance", "cell", "netlist"]:
            head = c
        elif head and len(c) == 3 and not c[0].startswith("---"):
            insts[c[0]] = c[1]
        elif head and not c:
            head = None
    if not dec or insts.get(dec.group(1)) != cell:
        what = f"instance {dec.group(1)} ({insts.get(dec.group(1), 'not in its instance table')})" if dec else "not named"
        fail(cell, f"{report.show(md)}: its decoder is {what}, not {cell}: run `{CHAIN_RUN}`")
    head, got, note = None, None, ""
    for line in text.splitlines():
        c = cells_of(line) if line.startswith("|") else []
        if c[:2] == ["corner", "temp C"]:
            head = c
        elif head and len(c) == len(head) and c[0] == corner and c[1] == temp:
            v = c[head.index("resolution ps")] if "resolution ps" in head else ""
            try:
                got = float(v)
            except ValueError:
                # "> TOP": not resolved within the bracket: fails any goal below it
                m = re.fullmatch(r">\s*([0-9.]+)", v)
                got = float(m.group(1)) if m else None
                note = f"; not resolved within {v[1:].strip()} ps: at least that"
            break
        elif head and not c:
            break
    if got is None:
        fail(cell, f"{report.show(md)} has no resolution at {corner} {temp} C: run `{CHAIN_RUN}`")
    return got, (f"reports/{CHAIN} (the decoder's resolution at {corner} {temp} C over mismatch samples, "
                 f"checks/margin.py{note})")


def leak_figure(cell, name, reports):
    """The cell's largest NED or NSD (%) over MF 1..4 from its leak report's table
    (| netlist | NED % MF 1 | ... | NSD % MF 4 |, row `ours`)."""
    md = Path(reports) / f"leak_{cell}.md"
    run = f"tclsh setro.tcl leak {cell} {LEAK_RUN}"
    if not md.is_file():
        fail(cell, f"no {report.show(md)} for {name}: run `{run}`")
    text = md.read_text()
    if f"leak {cell} {LEAK_RUN}`" not in text:
        fail(cell, f"{report.show(md)} is not the run `{run}`: run it")
    what, head, vals = FROM_LEAK[name], None, None
    for line in text.splitlines():
        c = cells_of(line) if line.startswith("|") else []
        if c[:1] == ["netlist"] and any(x.startswith(what + " %") for x in c):
            head = c
        elif head and c[:1] == ["ours"] and len(c) == len(head):
            try:
                vals = [float(v) for h, v in zip(head, c) if h.startswith(what + " % MF ")]
            except ValueError:
                fail(cell, f"{report.show(md)}: the {what} row for ours holds a value that is not a number: "
                           f"{line.strip()}: run `{run}`")
            break
    mfs = [h.split()[-1] for h in head or [] if h.startswith(what + " % MF ")]
    if not vals or mfs != ["1", "2", "3", "4"]:
        fail(cell, f"{report.show(md)} has no {what} row for ours at MF 1 to 4: run `{run}`")
    return max(vals), f"reports/leak_{cell}.md (typ 1.20 V 27 C, the largest over MF 1 to 4; leak bench, t_eval from the delay cell)"


def skew_pct(rise, fall):
    """The rise/fall skew of an arc (%): the slower edge over the faster, less one."""
    return (max(rise, fall) / min(rise, fall) - 1) * 100


def measure(cell, names, lib, reports):
    """name -> (measured value, where), for the goals a spec names."""
    out = {}
    group = cell_group(lib, cell)
    for name in names:
        if name in FROM_LIB:
            ins, outs = cellspec.inputs(cell), cellspec.outputs(cell)
            if len(ins) != 1 or len(outs) != 1:
                fail(cell, f"goal {name} is for a one-input one-output cell (this has {ins} -> {outs})")
            if group is None:
                fail(cell, f"goal {name}: {TYP_LIB.relative_to(ROOT)} has no {cell}: run `make lib`")
            r, f = libcompare.first_point(lib, cell, ins[0], outs[0])
            out[name] = ({"cell_rise_typ_ps": r * 1000, "cell_fall_typ_ps": f * 1000,
                          "rise_fall_skew_pct": skew_pct(r, f)}[name], LIB_WHERE)
        elif name == "area_um2":
            if group is not None:
                out[name] = (float(group.attr("area")[0]), LIB_WHERE)
            else:
                lef = ROOT / "cells" / cell / f"{cell}.lef"
                if not lef.is_file():
                    fail(cell, f"goal area_um2: neither {TYP_LIB.relative_to(ROOT)} nor cells/{cell}/{cell}.lef "
                               f"has the cell: run `tclsh setro.tcl views {cell}`")
                out[name] = (report.lef_area(lef.read_text(), cell),
                             f"cells/{cell}/{cell}.lef SIZE ({TYP_LIB.relative_to(ROOT)} has no {cell} yet)")
        elif name in FROM_REPORT:
            out[name] = report_figure(cell, name, reports)
        elif FROM_CHAIN.fullmatch(name):
            out[name] = chain_figure(cell, name, reports)
        elif name in FROM_LEAK:
            out[name] = leak_figure(cell, name, reports)
        else:
            fail(cell, f"no measurement for goal {name}")
    return out


CI_RECORD = "python3 scripts/stages.py --views --times reports/ci_time.md"
# The run the goals are stated for: 2 workers, NUM_CORES=2, 2 cores.
CI_CORES = "2 pytest workers with NUM_CORES=2, 2 cores available"


def ci_record(reports):
    """(total seconds, cores text, cost tables of checks/cicost.parse) of the CI time
    record; missing, unreadable or of a run on other cores is an error."""
    md = Path(reports) / CI_TIME
    if not md.is_file():
        fail("project", f"no {report.show(md)}: record a full `make test` on 2 cores ({CI_RECORD})")
    text = md.read_text()
    m = re.search(r"^total: ([0-9.]+) s on (.+)$", text, re.M)
    if not m:
        fail("project", f"{report.show(md)} has no 'total: N s on ...' line")
    if m[2] != CI_CORES:
        fail("project", f"{report.show(md)} is of a run on {m[2]}; the goals are for {CI_CORES} "
                        f"(e.g. taskset -c 0,1 env NUM_CORES=2 {CI_RECORD})")
    try:
        cost = cicost.parse(text, report.show(md))
    except cicost.CostError as e:
        fail("project", str(e))
    return float(m[1]), m[2], cost


def measure_project(names, reports):
    """name -> (measured value, where) of the project's goals (project.tcl)."""
    out = {}
    for name in names:
        if name == "make_ci_minutes":
            total, cores, _ = ci_record(reports)
            out[name] = (total / 60, f"{CI_TIME_WHERE} ({cores})")
        elif name in cicost.SHARED_GOALS.values():
            part = next(k for k, v in cicost.SHARED_GOALS.items() if v == name)
            shared = ci_record(reports)[2]["shared"]
            if part not in shared:
                fail("project", f"{CI_TIME_WHERE} has no row '{part}' for {name}")
            out[name] = (shared[part], f"{CI_TIME_WHERE} ({part}, core-seconds on 2 cores)")
        else:
            fail("project", f"no measurement for goal {name}")
    return out


CI_TIME_WHERE = f"reports/{CI_TIME}"


def ci_rows(reports, project=PROJECT):
    """Rows (cell, "ci_core_s", goal, measured, met, where) of every cell's CI cost
    against its kind's budget (project.tcl ci_budget); measured is a number, or
    "not measured" (the record lacks the cell) or "no budget for its kind"."""
    budget = cellspec.ci_budget(project)
    cost = ci_record(reports)[2]["cells"]
    rows = []
    for c in cellspec.cells():
        k = cellspec.ci_kind(c)
        label = cellspec.CI_KINDS.get(k, "no kind")
        if k not in budget:
            why = "a single-rail cell with several inputs" if k is None else f"kind {k}"
            rows.append((c, "ci_core_s", "a budget for its kind (project.tcl ci_budget)", "no budget for its kind",
                         False, f"project.tcl ci_budget ({why}; kinds: {', '.join(cellspec.CI_KINDS)})"))
            continue
        goal = f"<= {budget[k]['max']:g}"
        where = f"{CI_TIME_WHERE} ({label}, project.tcl ci_budget {k}; core-seconds on 2 cores)"
        if c not in cost:
            rows.append((c, "ci_core_s", goal, "not measured", False, f"{CI_TIME_WHERE} (no row; {label})"))
            continue
        v = cost[c][1]
        rows.append((c, "ci_core_s", goal, v, met(v, budget[k]), where))
    return rows


def met(v, lim):
    """Whether a measured value meets a goal ({"min": x} and/or {"max": y}): the
    limits themselves are met."""
    return v >= lim.get("min", float("-inf")) and v <= lim.get("max", float("inf"))


TOLERANCE = 0.01   # a listed figure may differ from the measured one by 1 % of it


def same_value(listed, measured):
    """Whether a listed value is the measured one within TOLERANCE (1 % of the measured
    value, the limit itself included)."""
    return abs(listed - measured) <= TOLERANCE * abs(measured)


def figures(reports=REPORTS):
    """Rows (cell, figure, goal text, measured, met, where) over all cells, then
    the project's own goals (cell "project")."""
    try:
        lib = libcompare.read(TYP_LIB) if TYP_LIB.is_file() else libcompare.parse("library (none) { }")
    except (OSError, ValueError, IndexError) as e:
        fail("project", f"the typical Liberty {TYP_LIB} does not read ({type(e).__name__}: {e}): run `make lib`")
    rows = []
    specs = [(c, cellspec.goals(c)) for c in cellspec.cells()]
    if PROJECT.is_file():
        specs.append(("project", cellspec.goals("project", str(PROJECT))))
    for cell, goals in specs:
        got = measure_project(list(goals), reports) if cell == "project" else measure(cell, list(goals), lib, reports)
        for name, lim in goals.items():
            v, where = got[name]
            ok = met(v, lim)
            goal = " ".join(f"{'>=' if k == 'min' else '<='} {x:g}" for k, x in lim.items())
            rows.append((cell, name, goal, v, ok, where))
    if PROJECT.is_file():
        rows += ci_rows(reports)
    return rows


def read_signoff(path):
    """The sign-off record (scripts/signoff.py parse) of path; unreadable is an error."""
    f = Path(path)
    if not f.is_file():
        fail("project", f"no {report.show(f)}: the record of what is built ({SIGNOFF_RUN})")
    try:
        return signoff_table.parse(f.read_text())
    except ValueError as e:
        fail("project", f"{report.show(f)} does not read: {e} ({SIGNOFF_RUN})")


def sow_rows(signoff=SIGNOFF, cells_dir=CELLS_DIR, project=PROJECT):
    """Rows (name, goal, measured, built, where) for every cell and item of the
    statement of work (the plan's cells, project.tcl's items), in their order,
    decided from the sign-off record.
    A row of its item table that project.tcl does not name, or that another test
    than the item's gate proved, is an error."""
    so = read_signoff(signoff)
    cells, items = cellspec.statement_of_work(project)
    src = report.show(Path(signoff))
    stray = sorted(set(so["items"]) - set(items))
    if stray:
        fail("project", f"{src}: item table names {', '.join(stray)}: project.tcl names no such item")
    rows = []
    for name, c in cells.items():
        d = Path(cells_dir) / name
        folder = (d / f"{name}.mag").is_file() and (d / "spec.tcl").is_file()
        row = so["cells"].get(name)
        missing = [g for g, v in (row or {}).items() if v == "missing"]
        sow = f"statement of work, {c['section']}: {c['what']}"
        if not folder:
            got, where = "absent", f"{src} ({'a row, but cells/ has no folder' if row else 'no row'}; {sow})"
        elif row is None:
            got, where = "not signed off: no row", f"{src} (no row; {sow})"
        elif missing:
            got, where = f"not signed off: {', '.join(missing)}", f"{src} (its row; {sow})"
        else:
            got, where = BUILT, f"{src} (its row; {sow})"
        rows.append((name, BUILT, got, got == BUILT, where))
    for name, it in items.items():
        row = so["items"].get(name)
        if row and not signoff_table.gate_named(row[0], it["gate"]):
            fail("project", f"{src}: item {name} proved by {row[0]}, project.tcl names {it['gate']}")
        sow = f"statement of work, {it['section']}: {it['what']}; proved by {it['gate']}"
        rows.append((name, BUILT, BUILT if row else "absent", bool(row),
                     f"{src} ({'its row' if row else 'no row'}; {sow})"))
    return rows


def read_misses(path=MISSES):
    """{test id: (gate, hole)} of the listed misses (tests/misses.tsv); a row that does
    not read or names no test function of tests/ is an error."""
    f = Path(path)
    if not f.is_file():
        fail("project", f"no {report.show(f)}: the listed misses (its header alone when there are none)")
    lines = f.read_text().splitlines()
    if not lines or lines[0] != MISSES_HEADER:
        fail("project", f"{report.show(f)}: first line is not the header '{MISSES_HEADER}'")
    out = {}
    for n, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        cols = line.split("\t")
        if len(cols) != 3 or not all(c.strip() for c in cols):
            fail("project", f"{report.show(f)} line {n}: want test, gate and hole, tab-separated: '{line}'")
        test = cols[0]
        m = re.fullmatch(r"(tests/test_\w+\.py)::(test_\w+)(\[[^\]]*\])?", test)
        if not m:
            fail("project", f"{report.show(f)} line {n}: '{test}' is not tests/test_FILE.py::test_NAME[PARAMS]")
        src = f.parent.parent / m.group(1)
        if not src.is_file() or not re.search(rf"^def {m.group(2)}\(", src.read_text(), re.M):
            fail("project", f"{report.show(f)} line {n}: {m.group(1)} has no test {m.group(2)}")
        if test in out:
            fail("project", f"{report.show(f)} line {n}: {test} listed twice")
        out[test] = (cols[1], cols[2])
    return out


def miss_rows(path=MISSES):
    """Rows (name, goal, measured, built, where) of the listed misses: never met."""
    return [(f"miss:{t}", "passes", MISS_GOT, False, f"{report.show(Path(path))} (gate {g}: {h})")
            for t, (g, h) in read_misses(path).items()]


CHECK_GOAL = "an independent check"


def check_rows(path=gatesmd.GATES_MD):
    """Rows (name, goal, measured, built, where) of the figures no independent simulation
    checks (tests/GATES.md, figures table)."""
    try:
        rows = gatesmd.unchecked(path)
    except gatesmd.MatrixError as e:
        fail("project", f"{report.show(Path(path))}: {e}")
    return [(f"check:{fig}", CHECK_GOAL, "none", False, f"{report.show(Path(path))} (figures: {where}; {why})")
            for fig, where, why in rows]


def read_list(path):
    """{name: [name, goal, measured, where]} of a list; a list missing, a row that does
    not read or a row twice (which of its values would count?) is an error."""
    if not Path(path).is_file():
        raise SystemExit(f"unmet: no list {path} (python3 checks/unmet.py --write)")
    rows = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#") or line == HEADER:
            continue
        cols = line.split("\t")
        if len(cols) != 4:
            raise SystemExit(f"unmet: {path}: bad row '{line}' (want 4 tab-separated columns)")
        if cols[0] in rows:
            raise SystemExit(f"unmet: {path}: {cols[0]} twice ('{rows[cols[0]][2]}' and '{cols[2]}')")
        rows[cols[0]] = cols
    return rows


def check(listed, rows, items=()):
    """Misses of the list against the measurements (rows, of figures()) and what is
    built (items, of sow_rows())."""
    miss = []
    for cell, name, goal, v, ok, _ in rows:
        key = f"{cell}.{name}"
        if ok and key in listed:
            miss.append(f"{key} is met ({v:.4g}, goal {goal}) but listed as unmet")
        if not ok:
            if key not in listed:
                miss.append(f"{key} is not met ({shown(v)}, goal {goal}) and missing from the list")
                continue
            if listed[key][1] != goal:
                miss.append(f"{key}: listed with the goal '{listed[key][1]}', the spec's is '{goal}'")
            if isinstance(v, str):
                if listed[key][2] != v:
                    miss.append(f"{key}: listed as '{listed[key][2]}', measured '{v}'")
                continue
            try:
                lv = float(listed[key][2].split()[0])
            except ValueError:
                miss.append(f"{key}: measured value '{listed[key][2]}' is not a number")
                continue
            if not same_value(lv, v):
                miss.append(f"{key}: listed as {lv:.4g}, measured {v:.4g}")
    for name, goal, got, built, _ in items:
        if built and name in listed:
            miss.append(f"{name} is built ({got}) but listed as not built")
        elif not built and name not in listed:
            miss.append(f"{name} is not built ({got}) and missing from the list")
        elif not built and listed[name][2] != got:
            miss.append(f"{name}: listed as '{listed[name][2]}', measured '{got}'")
        elif not built and listed[name][1] != goal:
            miss.append(f"{name}: listed with the goal '{listed[name][1]}', its own is '{goal}'")
    known = {f"{r[0]}.{r[1]}" for r in rows} | {r[0] for r in items}
    for key in listed:
        if key not in known:
            miss.append(f"{key}: listed but names no goal of a spec and no cell or item of the "
                        "statement of work (project.tcl)")
    return miss


def shown(v):
    """A measured value as the list writes it: a number to 4 digits, a state as it is."""
    return v if isinstance(v, str) else f"{v:.4g}"


def render(rows, items=()):
    lines = [HEADER]
    for cell, name, goal, v, ok, where in rows:
        if not ok:
            lines.append(f"{cell}.{name}\t{goal}\t{shown(v)}\t{where}")
    lines += [f"{name}\t{goal}\t{got}\t{where}" for name, goal, got, built, where in items if not built]
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--write", action="store_true")
    ap.add_argument("--list", default=str(ROOT / "unmet.tsv"))
    ap.add_argument("--reports", default=str(REPORTS))
    ap.add_argument("--signoff", default=str(SIGNOFF))
    ap.add_argument("--cells", default=str(CELLS_DIR))
    ap.add_argument("--misses", default=str(MISSES))
    ap.add_argument("--gates", default=str(gatesmd.GATES_MD))
    a = ap.parse_args()
    try:
        rows = figures(a.reports)
        items = sow_rows(a.signoff, a.cells) + miss_rows(a.misses) + check_rows(a.gates)
    except cellspec.SpecError as e:
        sys.exit(f"unmet: error: {e}")
    if a.write:
        Path(a.list).write_text(render(rows, items))
    listed = read_list(a.list)
    names = {r[0] for r in items}
    n_miss = sum(k in names and k.startswith("miss:") for k in listed)
    n_check = sum(k in names and k.startswith("check:") for k in listed)
    n_items = sum(k in names for k in listed) - n_miss - n_check
    print(f"Unmet list ({Path(a.list).name}): {len(listed) - n_items - n_miss - n_check} figure(s) not yet met, "
          f"{n_items} item(s) of the statement of work not yet built, {n_miss} listed miss(es) of a gate, "
          f"{n_check} figure(s) without an independent check")
    for cols in listed.values():
        print("  " + "  |  ".join(cols))
    print(f"Goals measured: {len(rows)}; met: {sum(r[4] for r in rows)}")
    for cell, name, goal, v, ok, _ in rows:
        print(f"  {'met  ' if ok else 'UNMET'} {cell}.{name} = {shown(v)} (goal {goal})")
    sow = [r for r in items if not r[0].startswith(("miss:", "check:"))]
    print(f"Cells and items of the statement of work (project.tcl): {len(sow)}; built: {sum(r[3] for r in sow)}")
    for name, _, got, built, _ in sow:
        print(f"  {'built    ' if built else 'NOT BUILT'} {name}" + ("" if built else f" ({got})"))
    for name, _, got, _, where in items[len(sow):]:
        print(f"  MISS      {name} ({where})")
    miss = check(listed, rows, items)
    for m in miss:
        print(f"unmet: FAIL: {m}")
    sys.exit(1 if miss else 0)


if __name__ == "__main__":
    main()
