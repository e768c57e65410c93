"""The unmet list: every figure a spec's goal names is either met or a row of
unmet.tsv with its measured value; only the named figures are measured; goals
against the kit, the t_eval and rail delay match goals come from the committed
report (like for like), a decoder's resolution from the TEL chain's margin
report; damaged lists and reports fail. Every cell and item of the statement of
work (project.tcl) not built is a row too, built read from reports/signoff.md: a
cell's folder removed, a planned cell's folder without every gate signed off, an
item's sign-off row removed each put a row on the list; a list that says
otherwise fails, and a sign-off that does not read is an error. CI prints the list."""
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CELLS, ROOT
from gatelib import repo_copy

sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "scripts"))
import cellspec  # noqa: E402
import libcompare  # noqa: E402
import report  # noqa: E402
import unmet  # noqa: E402


def test_unmet_list_matches_measurements():
    p = subprocess.run([sys.executable, str(ROOT / "checks" / "unmet.py")], capture_output=True, text=True)
    print(p.stdout, p.stderr)
    assert p.returncode == 0


# unmet.check judges rows as given: any cell name serves
ROW = ("acell", "cell_rise_typ_ps", ">= 150 <= 250", 200.0, True, "lib")


@pytest.mark.parametrize("rows,listed,why", [
    ([ROW], {"acell.cell_rise_typ_ps": ["acell.cell_rise_typ_ps", ">= 150 <= 250", "200", "lib"]},
     "a met figure listed as unmet"),
    ([ROW[:3] + (260.0, False, "lib")], {}, "an unmet figure missing from the list"),
    ([ROW[:3] + (260.0, False, "lib")],
     {"acell.cell_rise_typ_ps": ["acell.cell_rise_typ_ps", ">= 150 <= 250", "262.7", "lib"]},
     "an unmet figure listed 1.04 % off its measured value"),
    ([], {"acell.nothing": ["acell.nothing", "<= 1", "2", "lib"]}, "a row no spec names"),
])
def test_wrong_lists_fail(rows, listed, why):
    assert unmet.check(listed, rows), why
    print(f"unmet list with {why}: caught")


def test_right_lists_pass():
    assert not unmet.check({}, [ROW])
    bad = ROW[:3] + (260.0, False, "lib")
    assert not unmet.check({"acell.cell_rise_typ_ps": ["k", ">= 150 <= 250", "260.9", "lib"]}, [bad])


# --- only the figures a cell's goals name ----------------------------------------

EMPTY = libcompare.parse("library (none) { }")


@pytest.mark.parametrize("cell", CELLS)
def test_only_named_figures_measured(cell):
    """No goal, no measurement (a TEL cell has no A -> Y arc to read); the report
    and chain goals need no Liberty at all."""
    assert unmet.measure(cell, [], EMPTY, unmet.REPORTS) == {}
    named = [g for g in cellspec.goals(cell) if g in unmet.FROM_REPORT or unmet.FROM_CHAIN.fullmatch(g)]
    got = unmet.measure(cell, named, EMPTY, unmet.REPORTS)
    assert sorted(got) == sorted(named)
    for g, (_, w) in got.items():
        assert w.startswith(f"reports/{cell}.md" if g in unmet.FROM_REPORT else f"reports/{unmet.CHAIN}"), (g, w)


@pytest.mark.parametrize("cell", CELLS)
def test_area_from_lef_without_liberty(cell):
    """A Liberty without the cell: area from the cell's LEF, and the row says so."""
    v, where = unmet.measure(cell, ["area_um2"], EMPTY, unmet.REPORTS)["area_um2"]
    assert v == report.lef_area((ROOT / "cells" / cell / f"{cell}.lef").read_text(), cell)
    assert where.startswith(f"cells/{cell}/{cell}.lef") and "has no" in where
    lib = libcompare.read(unmet.TYP_LIB)
    if unmet.cell_group(lib, cell) is not None:
        lv, lw = unmet.measure(cell, ["area_um2"], lib, unmet.REPORTS)["area_um2"]
        assert lw.startswith("lib/") and abs(lv - v) < 1e-6, (lv, v)


# --- goals read from the committed report -----------------------------------------

def report_goals():
    """(cell, goal) for every goal a spec names that the report gives."""
    return [(c, g) for c in CELLS for g in cellspec.goals(c) if g in unmet.FROM_REPORT]


def chain_goals():
    """(cell, goal) for every goal a spec names that the TEL chain's margin report gives."""
    return [(c, g) for c in CELLS for g in cellspec.goals(c) if unmet.FROM_CHAIN.fullmatch(g)]


def leak_goals():
    """(cell, goal) for every goal a spec names that its leak report gives."""
    return [(c, g) for c in CELLS for g in cellspec.goals(c) if g in unmet.FROM_LEAK]


def leak_with(text, goal, value):
    """A leak report with the ours row's NED (or NSD) at every MF written as value."""
    what = unmet.FROM_LEAK[goal]
    out, head = [], None
    for line in text.splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")] if line.startswith("|") else []
        if c[:1] == ["netlist"]:
            head = c
        elif head and c[:1] == ["ours"] and len(c) == len(head):
            c = [f"{value:.3f}" if h.startswith(what + " % MF ") else v for h, v in zip(head, c)]
            line = "| " + " | ".join(c) + " |"
        out.append(line)
    assert out != text.splitlines(), f"no {what} row for ours"
    return "\n".join(out) + "\n"


def row_of(cell, goal):
    """(row name, column) of a goal's typ entry in the report."""
    if goal == "delay_per_area_vs_kit":
        return report.DPA, "ours / kit"
    if goal == "teval_loss_typ_ps":
        return report.TEVAL_LOSS, "ours"
    if goal == "rail_delay_match_typ_ps":
        return report.RAIL_MATCH, "ours"
    kits = list(cellspec.kit_netlists(cell))
    return report.ARC_RATIO, f"ours / {'kit' if kits == ['kit'] else kits[0]}"


def with_value(text, name, corner, column, value):
    """The report text with one table entry written as value."""
    out, head = [], None
    for line in text.splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")] if line.startswith("|") else []
        if c[:3] == ["figure", "corner", "ours"]:
            head = c
        elif head and len(c) == len(head) and re.sub(r" \((ps|fJ|pW|um2)\)$", "", c[0]) == name and c[1] == corner:
            c[head.index(column)] = f"{value:.3f}"
            line = "| " + " | ".join(c) + " |"
        out.append(line)
    assert out != text.splitlines(), f"no entry {name} {corner} {column}"
    return "\n".join(out) + "\n"


def chain_entry(goal):
    """(corner, temp) of a chain goal's entry."""
    return unmet.FROM_CHAIN.fullmatch(goal).groups()


def chain_with(text, goal, value):
    """The chain's margin report with the resolution at the goal's corner and temperature
    written as value (value a string: as is)."""
    corner, temp = chain_entry(goal)
    out, head, done = [], None, False
    for line in text.splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")] if line.startswith("|") else []
        if c[:2] == ["corner", "temp C"] and not done:
            head = c
        elif head and len(c) == len(head) and c[:2] == [corner, temp]:
            # the first table's entry only (the chain report's other tables share its first columns)
            c[head.index("resolution ps")] = value if isinstance(value, str) else f"{value:.2f}"
            line = "| " + " | ".join(c) + " |"
            head, done = None, True
        out.append(line)
    assert out != text.splitlines(), f"no resolution at {corner} {temp} C in reports/{unmet.CHAIN}"
    return "\n".join(out) + "\n"


def reports_with(rundir, cell, goal, value):
    """Copies of every committed report (the cells' and the chain's), the one goal's
    entry (typ, or the chain's corner and temperature) written as value."""
    out = rundir / "reports"
    out.mkdir(exist_ok=True)
    for f in (ROOT / "reports").glob("*.md"):
        text = f.read_text()
        if f.name == f"{cell}.md" and goal in unmet.FROM_REPORT:
            name, col = row_of(cell, goal)
            text = with_value(text, name, "typ", col, value)
        elif f.name == unmet.CHAIN and unmet.FROM_CHAIN.fullmatch(goal):
            text = chain_with(text, goal, value)
        elif f.name == f"leak_{cell}.md" and goal in unmet.FROM_LEAK:
            text = leak_with(text, goal, value)
        (out / f.name).write_text(text)
    return out


def list_with(rundir, cell, goal, value):
    """unmet.tsv with the goal's row replaced by one at value (no row for None)."""
    key = f"{cell}.{goal}"
    lines = [l for l in (ROOT / "unmet.tsv").read_text().splitlines() if l.split("\t")[0] != key]
    if value is not None:
        lim = cellspec.goals(cell)[goal]
        g = " ".join(f"{'>=' if k == 'min' else '<='} {x:g}" for k, x in lim.items())
        lines.append(f"{key}\t{g}\t{value:.4g}\treport")
    f = rundir / "unmet.tsv"
    f.write_text("\n".join(lines) + "\n")
    return f


def missed(cell, goal):
    """A value 10 % on the wrong side of the goal: the report the list cases are judged against."""
    lim = cellspec.goals(cell)[goal]
    return round(lim["min"] * 0.9 if "min" in lim else lim["max"] * 1.1, 3)


def run_unmet(*args):
    return subprocess.run([sys.executable, str(ROOT / "checks" / "unmet.py"), *map(str, args)],
                          capture_output=True, text=True)


def chain_resolution(text, goal):
    """The resolution entry (text) of the chain report's table at the goal's condition."""
    corner, temp = chain_entry(goal)
    head = None
    for line in text.splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")] if line.startswith("|") else []
        if c[:2] == ["corner", "temp C"]:
            head = c
        elif head and c[:2] == [corner, temp]:
            return c[head.index("resolution ps")]
    return None


@pytest.mark.parametrize("cell,goal", chain_goals())
def test_goal_read_from_chain(cell, goal):
    rows = [r for r in unmet.figures() if r[0] == cell and r[1] == goal]
    assert len(rows) == 1
    v, where = rows[0][3], rows[0][5]
    entry = chain_resolution((ROOT / "reports" / unmet.CHAIN).read_text(), goal)
    assert entry is not None and v == float(entry.lstrip("> ")), (v, entry)
    assert where.startswith(f"reports/{unmet.CHAIN}"), where
    print(f"{cell}.{goal} = {v} from reports/{unmet.CHAIN} ({'met' if rows[0][4] else 'unmet'})")


@pytest.mark.parametrize("cell,goal", leak_goals())
def test_goal_read_from_leak(cell, goal, rundir):
    """The largest NED (NSD) of the cell over MF 1 to 4 in its leak report; a report of
    another run (not MF 1,2,3,4 at typ 27 C) or without the row is a clear error."""
    rows = [r for r in unmet.figures() if r[0] == cell and r[1] == goal]
    assert len(rows) == 1
    v, where = rows[0][3], rows[0][5]
    text = (ROOT / "reports" / f"leak_{cell}.md").read_text()
    what = unmet.FROM_LEAK[goal]
    line = next(l for l in text.splitlines() if l.startswith("| ours |"))
    head = next(l for l in text.splitlines() if l.startswith("| netlist |"))
    vals = [float(x) for h, x in zip(head.split("|"), line.split("|")) if h.strip().startswith(what + " % MF")]
    assert len(vals) == 4 and v == max(vals), (v, vals)
    assert where.startswith(f"reports/leak_{cell}.md"), where
    for bad, words in ((text.replace("-corner typ -temp 27`", "-corner slow -temp 125`"), "is not the run"),
                       (text.replace("| ours |", "| mine |"), "has no")):
        d = rundir / words.replace(" ", "_")
        d.mkdir()
        for f in (ROOT / "reports").glob("*.md"):
            (d / f.name).write_text(bad if f.name == f"leak_{cell}.md" else f.read_text())
        p = run_unmet("--reports", d)
        assert p.returncode == 1 and words in p.stdout + p.stderr and "Traceback" not in p.stderr, p.stdout + p.stderr
    print(f"{cell}.{goal} = {v} from reports/leak_{cell}.md ({'met' if rows[0][4] else 'unmet'})")


@pytest.mark.parametrize("cell,goal", report_goals())
def test_goal_read_from_report(cell, goal):
    rows = [r for r in unmet.figures() if r[0] == cell and r[1] == goal]
    assert len(rows) == 1
    v, where = rows[0][3], rows[0][5]
    name, col = row_of(cell, goal)
    assert v == report.parse((ROOT / "reports" / f"{cell}.md").read_text())[(name, "typ")][col]
    assert where.startswith(f"reports/{cell}.md"), where
    print(f"{cell}.{goal} = {v} from reports/{cell}.md ({'met' if rows[0][4] else 'unmet'})")


@pytest.mark.parametrize("cell,goal", report_goals() + chain_goals() + leak_goals())
@pytest.mark.parametrize("factor,why", [(1.015, "1.5 % over its measured value"), (0.985, "1.5 % under it"),
                                        (None, "missing")])
def test_damaged_list_fails(rundir, cell, goal, factor, why):
    v = missed(cell, goal)
    p = run_unmet("--list", list_with(rundir, cell, goal, None if factor is None else v * factor),
                  "--reports", reports_with(rundir, cell, goal, v))
    assert p.returncode == 1 and f"{cell}.{goal}" in p.stdout and "Traceback" not in p.stderr, p.stdout + p.stderr
    print(f"unmet.tsv with the {cell}.{goal} row {why} (report at {v}): caught")


@pytest.mark.parametrize("cell,goal", report_goals() + chain_goals() + leak_goals())
def test_list_within_tolerance_passes(rundir, cell, goal):
    v = missed(cell, goal)
    p = run_unmet("--list", list_with(rundir, cell, goal, v * 1.005), "--reports", reports_with(rundir, cell, goal, v))
    assert p.returncode == 0, p.stdout + p.stderr


@pytest.mark.parametrize("cell,goal", report_goals() + chain_goals() + leak_goals())
def test_damaged_report_fails_the_list(rundir, cell, goal):
    """A report that says the other thing than the committed one (the goal just met
    where it is missed, or just missed where met) fails the committed list."""
    row = next(r for r in unmet.figures() if r[0] == cell and r[1] == goal)
    lim = cellspec.goals(cell)[goal]
    bound, sign = (lim["min"], 1) if "min" in lim else (lim["max"], -1)
    flip = bound + (-0.01 if row[4] else 0.01) * sign
    p = run_unmet("--reports", reports_with(rundir, cell, goal, flip))
    words = "missing from the list" if row[4] else "listed as unmet"
    assert p.returncode == 1 and words in p.stdout and f"{cell}.{goal}" in p.stdout, p.stdout + p.stderr
    print(f"report with {cell}.{goal} at {flip} ({'missed' if row[4] else 'met'}): caught by the list")


@pytest.mark.parametrize("cell,goal", report_goals()[:1])
def test_no_report_is_a_clear_error(rundir, cell, goal):
    (rundir / "gone").mkdir()
    p = run_unmet("--reports", rundir / "gone")
    assert p.returncode == 1 and "make reports" in p.stdout + p.stderr and "Traceback" not in p.stderr
    bad = rundir / "schematic"
    bad.mkdir()
    for c in CELLS:
        (bad / f"{c}.md").write_text((ROOT / "reports" / f"{c}.md").read_text().replace(
            "- **ours**:", "- **ours**: the SCHEMATIC"))
    p = run_unmet("--reports", bad)
    assert p.returncode == 1 and "schematic" in p.stdout + p.stderr and "Traceback" not in p.stderr


def liberty_ratio(kit_root, cell):
    """Delay per area from our Liberty over the kit Liberty: not like for like."""
    (kc, pmap), = next(iter(cellspec.kit_netlists(cell).values()))["insts"]
    kpin = {net: port for port, net in pmap.items()}
    (a,), (y,) = cellspec.inputs(cell), cellspec.outputs(cell)
    lib = libcompare.read(unmet.TYP_LIB)
    kit = libcompare.read(kit_root / report.KIT_LIBS["typ"])
    r, f = libcompare.first_point(lib, cell, a, y)
    kr, kf = libcompare.first_point(kit, kc, kpin[a], kpin[y])
    area = float(unmet.cell_group(lib, cell).attr("area")[0])
    karea = float(unmet.cell_group(kit, kc).attr("area")[0])
    return ((r + f) / 2 / area) / ((kr + kf) / 2 / karea)


@pytest.mark.parametrize("cell", [c for c, g in report_goals() if g == "delay_per_area_vs_kit"])
def test_kit_goal_not_from_liberties(rundir, kit, cell):
    """The Liberty-over-kit-Liberty figure is not the measured one; a list row at it fails."""
    v = next(r[3] for r in unmet.figures() if r[0] == cell and r[1] == "delay_per_area_vs_kit")
    lib = liberty_ratio(kit, cell)
    assert abs(lib - v) > 0.05 * v, (cell, v, lib)
    m = missed(cell, "delay_per_area_vs_kit")
    p = run_unmet("--list", list_with(rundir, cell, "delay_per_area_vs_kit", liberty_ratio(kit, cell)),
                  "--reports", reports_with(rundir, cell, "delay_per_area_vs_kit", m))
    assert p.returncode == 1, p.stdout
    print(f"{cell}: {v:.3f} from the report (both extracted); Liberty over kit Liberty would say {lib:.3f}: caught")


@pytest.mark.parametrize("cell,goal", chain_goals())
def test_chain_report_missing_or_not_measured_fails(rundir, cell, goal):
    """No chain report, one whose resolution was given on the command line, one whose
    decoder is another cell, one without the goal's condition: each a clear error."""
    src = reports_with(rundir, cell, goal, missed(cell, goal))
    cases = {"missing": None,
             "not measured": lambda t: t + "\nResolution given on the command line (5 ps), not measured.\n",
             "another decoder": lambda t: re.sub(r"gap at `(\w+)`", "gap at `nosuch`", t),
             "no such condition": lambda t: "\n".join(
                 l for l in t.splitlines() if not re.match(r"\|\s*{}\s*\|\s*{}\s*\|".format(*chain_entry(goal)), l))}
    for why, change in cases.items():
        d = rundir / why.replace(" ", "_")
        d.mkdir()
        for f in src.glob("*.md"):
            if f.name != unmet.CHAIN:
                (d / f.name).write_text(f.read_text())
            elif change:
                (d / f.name).write_text(change(f.read_text()))
        p = run_unmet("--reports", d)
        out = p.stdout + p.stderr
        assert p.returncode == 1 and "checks/margin.py" in out and "Traceback" not in out, (why, out)
        print(f"chain report {why}: {out.strip().splitlines()[-1]}")


@pytest.mark.parametrize("cell,goal", chain_goals())
def test_chain_unresolved_is_at_least_the_bracket(rundir, cell, goal):
    """A resolution not found within the bisection bracket ("> TOP") counts as the top
    of the bracket, and the row says so."""
    d = rundir / "reports"
    d.mkdir()
    for f in (ROOT / "reports").glob("*.md"):
        t = f.read_text()
        (d / f.name).write_text(chain_with(t, goal, "> 64") if f.name == unmet.CHAIN else t)
    v, where = unmet.measure(cell, [goal], EMPTY, d)[goal]
    assert v == 64.0 and "at least" in where, (v, where)


# ------------------------------------------------------------ the project's goals (project.tcl)

def ci_reports(rundir, seconds):
    """Copies of the committed reports, reports/ci_time.md's total set to seconds."""
    out = rundir / f"reports_{seconds}"
    out.mkdir()
    for f in (ROOT / "reports").glob("*.md"):
        text = f.read_text()
        if f.name == unmet.CI_TIME:
            text, n = re.subn(r"^total: [0-9.]+ s on", f"total: {seconds} s on", text, flags=re.M)
            assert n == 1
        (out / f.name).write_text(text)
    return out


def test_ci_time_goal_read():
    """make_ci_minutes is the committed total of reports/ci_time.md in minutes."""
    text = (ROOT / "reports" / unmet.CI_TIME).read_text()
    total = float(re.search(r"^total: ([0-9.]+) s on", text, re.M)[1])
    v, where = unmet.measure_project(["make_ci_minutes"], unmet.REPORTS)["make_ci_minutes"]
    assert v == pytest.approx(total / 60) and unmet.CI_TIME in where
    print(f"make_ci_minutes = {v:.1f} ({where})")


def test_ci_time_edges(rundir):
    """Just over the goal must be a row of the list, just under must not: each list
    that says otherwise fails."""
    goal = cellspec.goals("project", str(unmet.PROJECT))["make_ci_minutes"]["max"]
    key = "project.make_ci_minutes"
    base = [ln for ln in (ROOT / "unmet.tsv").read_text().splitlines() if ln.split("\t")[0] != key]
    for secs, unmet_row in ((goal * 60 + 6, True), (goal * 60 - 6, False)):
        rep = ci_reports(rundir, f"{secs:.0f}")
        for with_row in (True, False):
            f = rundir / f"list_{secs:.0f}_{with_row}.tsv"
            f.write_text("\n".join(base + ([f"{key}\t<= {goal:g}\t{secs / 60:.4g}\treport"] if with_row else []))
                         + "\n")
            p = run_unmet("--list", f, "--reports", rep)
            want = 0 if with_row == unmet_row else 1
            assert p.returncode == want, (secs, with_row, p.stdout + p.stderr)
        print(f"make ci {secs / 60:.1f} min against the goal {goal:g}: "
              + ("must be listed" if unmet_row else "must not be listed") + ": the wrong list fails")


def test_ci_time_missing_is_a_clear_error(rundir):
    rep = ci_reports(rundir, "100")
    (rep / unmet.CI_TIME).write_text("# CI time\n\nno total here\n")
    p = run_unmet("--reports", rep)
    assert p.returncode != 0 and "total" in (p.stdout + p.stderr), p.stdout + p.stderr
    (rep / unmet.CI_TIME).unlink()
    p = run_unmet("--reports", rep)
    assert p.returncode != 0 and unmet.CI_TIME in (p.stdout + p.stderr), p.stdout + p.stderr
    print("reports/ci_time.md without a total, or missing: a clear error")


# ------------------------------------------------------------ CI's budgets (project.tcl ci_budget, shared goals)

import cicost  # noqa: E402

KIND_BUDGET = {k: v["max"] for k, v in cellspec.ci_budget(unmet.PROJECT).items()}
PROJECT_GOALS = cellspec.goals("project", str(unmet.PROJECT))


def ci_record(rundir, costs, shared=None, total="1500", cores=None, name="r"):
    """A reports folder whose ci_time.md is a record of a 2-core run with the given
    core-seconds per cell ({cell: s}) and shared parts ({part: s}; default: within
    their goals)."""
    shared = shared or {p: PROJECT_GOALS[g]["max"] - 1 for p, g in cicost.SHARED_GOALS.items()}
    t = {"cells": {c: {"drc": s} for c, s in costs.items()},
         "shared": {int(p.split()[1]): s for p, s in shared.items()}}
    md = cicost.render(t, {c: cellspec.ci_kind(c) for c in costs}, KIND_BUDGET,
                       {p: PROJECT_GOALS[g]["max"] for p, g in cicost.SHARED_GOALS.items()})
    d = rundir / name
    d.mkdir()
    (d / unmet.CI_TIME).write_text(f"# CI time\n\ntotal: {total} s on {cores or unmet.CI_CORES}\n\n{md}")
    return d


def under(cell):
    return KIND_BUDGET[cellspec.ci_kind(cell)] - 0.1


KINDED = [c for c in CELLS if cellspec.ci_kind(c) in KIND_BUDGET]


@pytest.mark.parametrize("cell", KINDED)
@pytest.mark.parametrize("delta,met", [(0.1, False), (0.0, True)], ids=["just over", "at budget"])
def test_ci_budget_one_cell(rundir, cell, delta, met):
    """One cell just over its kind's budget while every other cell is under it: that
    cell's row alone is unmet; at its budget exactly it is met."""
    b = KIND_BUDGET[cellspec.ci_kind(cell)]
    d = ci_record(rundir, {c: (b + delta if c == cell else under(c)) for c in KINDED})
    rows = {r[0]: r for r in unmet.ci_rows(d)}
    assert rows[cell][3] == pytest.approx(b + delta) and rows[cell][4] is met, rows[cell]
    assert all(r[4] for c, r in rows.items() if c != cell), rows
    listed = {} if met else {f"{cell}.ci_core_s": [f"{cell}.ci_core_s", f"<= {b:g}", f"{b + delta:.4g}", "x"]}
    assert not unmet.check(listed, list(rows.values()))
    assert unmet.check({} if not met else {f"{cell}.ci_core_s": ["k", "g", f"{b:.4g}", "x"]}, list(rows.values()))
    print(f"{cell} at {b + delta:g} core-s against {b:g}: {'met' if met else 'a row of the list'}, the others met")


def test_ci_budget_cell_not_in_record(rundir):
    d = ci_record(rundir, {c: under(c) for c in KINDED[1:]})
    rows = {r[0]: r for r in unmet.ci_rows(d)}
    assert rows[KINDED[0]][3] == "not measured" and not rows[KINDED[0]][4], rows[KINDED[0]]
    key = f"{KINDED[0]}.ci_core_s"
    assert not unmet.check({key: [key, rows[KINDED[0]][2], "not measured", "x"]}, list(rows.values()))
    assert unmet.check({key: [key, rows[KINDED[0]][2], "12", "x"]}, list(rows.values()))
    assert "not measured" in unmet.render(list(rows.values()))


def test_ci_budget_cell_of_no_kind(rundir, monkeypatch):
    d = ci_record(rundir, {c: under(c) for c in KINDED})
    real = cellspec.ci_kind
    monkeypatch.setattr(cellspec, "ci_kind", lambda c, path=None: None if c == KINDED[0] else real(c, path))
    rows = {r[0]: r for r in unmet.ci_rows(d)}
    assert rows[KINDED[0]][3] == "no budget for its kind" and not rows[KINDED[0]][4], rows[KINDED[0]]
    assert all(r[4] for c, r in rows.items() if c != KINDED[0])


@pytest.mark.parametrize("part", list(cicost.SHARED_GOALS))
@pytest.mark.parametrize("delta,met", [(0.1, False), (0.0, True)], ids=["just over", "at goal"])
def test_ci_shared_goals(rundir, part, delta, met):
    """The shared part just over its goal is not met while the other is; at its goal it is."""
    goal = {p: PROJECT_GOALS[g]["max"] for p, g in cicost.SHARED_GOALS.items()}
    shared = {p: (g + delta if p == part else g - 1) for p, g in goal.items()}
    d = ci_record(rundir, {c: under(c) for c in KINDED}, shared=shared)
    got = unmet.measure_project(list(cicost.SHARED_GOALS.values()), d)
    for p, g in cicost.SHARED_GOALS.items():
        v = got[g][0]
        assert v == pytest.approx(shared[p])
        assert (v <= goal[p]) is (met if p == part else True), (p, v)


@pytest.mark.parametrize("damage,msg", [
    (lambda t: t.replace(unmet.CI_CORES, "8 pytest workers with NUM_CORES=8, 8 cores available"), "the goals are for"),
    (lambda t: t.replace(unmet.CI_CORES, "2 pytest workers with NUM_CORES=2, 8 cores available"), "the goals are for"),
    (lambda t: t.replace(cicost.HEAD, "## Cost"), "no '## Core-seconds' section"),
    (lambda t: t.replace("| stage 1 shared tests |", "| stage one |"), "no row 'stage 1 shared tests'")],
    ids=["8 cores", "2 workers on 8 cores", "no cost section", "shared row missing"])
def test_ci_record_of_another_run_is_an_error(rundir, damage, msg):
    d = ci_record(rundir, {c: under(c) for c in KINDED})
    f = d / unmet.CI_TIME
    bad = damage(f.read_text())
    assert bad != f.read_text()
    f.write_text(bad)
    with pytest.raises(SystemExit, match=msg):
        unmet.measure_project(list(PROJECT_GOALS), d)
        unmet.ci_rows(d)


# ------------------------------------------------------------ the statement of work (cells/plan.tcl, project.tcl items)

SOW_CELLS, SOW_ITEMS = cellspec.statement_of_work(unmet.PROJECT)
BUILT = unmet.BUILT


def signoff_text():
    f = ROOT / "reports" / "signoff.md"
    assert f.is_file(), "no reports/signoff.md: make test, then make signoff"
    return f.read_text()


def test_statement_of_work_named():
    """The library's plan (cells/plan.tcl) names the 18 cells, every cell under cells/
    among them, and project.tcl every other item: the chip and its parts, the three
    planted faults, make corners, the leak bench, the temperature proof and the
    next-release options. Every damaged copy a cell's faults.tsv names is a planted
    fault of project.tcl, proved by the case test, and a failing row of the cell's
    manifest."""
    assert len(SOW_CELLS) == 18 and set(cellspec.cells()) <= set(SOW_CELLS), sorted(SOW_CELLS)
    sections = {}
    for name, it in SOW_ITEMS.items():
        sections.setdefault(it["section"], []).append(name)
    assert len(sections["The chip"]) == 11 and len(sections["Next release"]) == 3, sections
    faults = sections["Planted faults"]
    assert len(faults) == 3, faults
    assert {"make_corners", "leak_bench", "temperature_proof"} <= set(SOW_ITEMS)
    for f, (cell, file, gate) in cellspec.fault_cases().items():
        assert f in faults and SOW_ITEMS[f]["gate"] == "tests/test_cell_cases.py::test_case", (f, SOW_ITEMS.get(f))
        rows = [ln.split("\t") for ln in (ROOT / "tests" / "cases" / cell / "cases.tsv").read_text().splitlines()]
        assert any(r[:3] == [file, gate, "fail"] for r in rows), f"{f}: no fail row {file} {gate} for {cell}"
    print(f"{len(SOW_CELLS)} cells, {len(SOW_ITEMS)} items: " + "; ".join(f"{k}: {len(v)}" for k, v in sections.items()))


@pytest.mark.parametrize("damage", ["header", "columns", "twice"])
def test_fault_cases_that_do_not_read_fail(rundir, damage):
    """A faults.tsv that does not read is an error, never no fault."""
    d = rundir / "cases" / "acell"
    d.mkdir(parents=True)
    good = "item\tfile\tgate\nfault.x\tx.mag\tfunction\n"
    (d / "faults.tsv").write_text({"header": good.replace("item\t", "fault\t"),
                                   "columns": good.replace("\tfunction", ""),
                                   "twice": good + "fault.x\ty.mag\tfunction\n"}[damage])
    with pytest.raises(cellspec.SpecError):
        cellspec.fault_cases(rundir / "cases")
    (d / "faults.tsv").write_text(good)
    assert cellspec.fault_cases(rundir / "cases") == {"fault.x": ("acell", "x.mag", "function")}


def test_built_is_read_from_signoff():
    """A cell is built with its folder and a sign-off row without "missing"; an item
    with its row in the item table; everything else measures as not built."""
    so = unmet.signoff_table.parse(signoff_text())
    rows = unmet.sow_rows()
    assert [r[0] for r in rows] == list(SOW_CELLS) + list(SOW_ITEMS)
    for name, goal, got, built, where in rows:
        assert goal == BUILT and where.startswith("reports/signoff.md (")
        if name in SOW_CELLS:
            row = so["cells"].get(name)
            want = (ROOT / "cells" / name).is_dir() and row is not None and "missing" not in row.values()
        else:
            want = name in so["items"]
        assert built == want and (got == BUILT) == built, (name, got)
    print(f"built: {', '.join(r[0] for r in rows if r[3])}")


def test_removed_cell_folder_goes_on_the_list(rundir):
    """In a copy of the repo, a built cell's folder removed: its row ("absent") is
    missing from the list, which fails; --write adds it and the list passes."""
    cell = next(r[0] for r in unmet.sow_rows() if r[3] and r[0] in SOW_CELLS)
    repo = repo_copy(rundir / "repo")
    shutil.rmtree(repo / "cells" / cell)
    run = [sys.executable, str(repo / "checks" / "unmet.py")]
    p = subprocess.run(run, capture_output=True, text=True)
    assert p.returncode == 1 and f"{cell} is not built (absent) and missing from the list" in p.stdout, \
        p.stdout + p.stderr
    p = subprocess.run(run + ["--write"], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    row = unmet.read_list(repo / "unmet.tsv")[cell]
    assert row[1:3] == [BUILT, "absent"] and "cells/ has no folder" in row[3], row
    print(f"{cell} folder removed: listed as {row}")


def cells_with(rundir, new):
    """A cells folder: the repo's cells (linked) and a folder for the planned cell new."""
    d = rundir / "cells"
    d.mkdir()
    for c in cellspec.cells():
        (d / c).symlink_to(ROOT / "cells" / c)
    (d / new).mkdir()
    (d / new / f"{new}.mag").write_text("magic\n")
    (d / new / "spec.tcl").write_text("return {}\n")
    return d


def signoff_with(rundir, cell=None, missing=(), drop_item=None):
    """A copy of reports/signoff.md with a cell row for cell (the first row's figures,
    the gates in missing written "missing"), or an item's row left out."""
    lines = signoff_text().splitlines()
    head = lines.index(unmet.signoff_table.CELL_HEAD)
    gates = [g for g, _ in unmet.signoff_table.GATES] + ["area", "delay"]
    if cell:
        c = [x.strip() for x in lines[head + 2].strip().strip("|").split("|")]
        c = [cell] + ["missing" if g in missing else v for g, v in zip(gates, c[1:])]
        lines.insert(head + 2, "| " + " | ".join(c) + " |")
    if drop_item:
        n = len(lines)
        lines = [ln for ln in lines if not ln.startswith(f"| {drop_item} |")]
        assert len(lines) == n - 1, drop_item
    f = rundir / f"signoff_{cell or drop_item}.md"
    f.write_text("\n".join(lines) + "\n")
    return f


def planned():
    """The first planned cell not under cells/."""
    return next(c for c in SOW_CELLS if not (ROOT / "cells" / c).is_dir())


@pytest.mark.parametrize("case,measured", [("no row", "not signed off: no row"),
                                           ("lvs and function missing", "not signed off: lvs, function"),
                                           ("every gate passing", BUILT)])
def test_planned_cell_appears(rundir, case, measured):
    """A planned cell with a folder: without a sign-off row, or with a gate missing, it
    stays on the list with what is missing (the committed list's "absent" fails); with
    every gate passing it is built, and the committed list, listing it, fails."""
    new = planned()
    cells = cells_with(rundir, new)
    so = {"no row": lambda: ROOT / "reports" / "signoff.md",
          "lvs and function missing": lambda: signoff_with(rundir, new, ("lvs", "function")),
          "every gate passing": lambda: signoff_with(rundir, new)}[case]()
    got = next(r for r in unmet.sow_rows(so, cells) if r[0] == new)
    assert got[2] == measured and got[3] == (measured == BUILT), got
    p = run_unmet("--cells", cells, "--signoff", so)
    want = f"{new} is built" if measured == BUILT else f"{new}: listed as 'absent', measured '{measured}'"
    assert p.returncode == 1 and want in p.stdout, p.stdout + p.stderr
    lst = rundir / "unmet.tsv"
    lst.write_text((ROOT / "unmet.tsv").read_text())
    p = run_unmet("--cells", cells, "--signoff", so, "--list", lst, "--write")
    assert p.returncode == 0, p.stdout + p.stderr
    assert (new in unmet.read_list(lst)) == (measured != BUILT)
    print(f"{new} with a folder, sign-off {case}: {measured}")


def test_item_row_removed_goes_on_the_list(rundir):
    """Each built item with its sign-off row removed is not built: missing from the
    committed list (fails); --write lists it as absent."""
    built = [r[0] for r in unmet.sow_rows() if r[3] and r[0] in SOW_ITEMS]
    assert built, "no item of the statement of work is built (reports/signoff.md has no item row)"
    for item in built:
        so = signoff_with(rundir, drop_item=item)
        p = run_unmet("--signoff", so)
        assert p.returncode == 1 and f"{item} is not built (absent) and missing from the list" in p.stdout, p.stdout
        lst = rundir / f"unmet_{item}.tsv"
        lst.write_text((ROOT / "unmet.tsv").read_text())
        p = run_unmet("--signoff", so, "--list", lst, "--write")
        assert p.returncode == 0 and unmet.read_list(lst)[item][1:3] == [BUILT, "absent"], p.stdout
        print(f"{item}: its sign-off row removed: listed")


# unmet.check judges item rows as given: any name serves
ITEM = ("anitem", BUILT, BUILT, True, "reports/signoff.md (its row)")
NOT_BUILT = ("anitem", BUILT, "absent", False, "reports/signoff.md (no row)")


@pytest.mark.parametrize("items,listed,why", [
    ([ITEM], {"anitem": ["anitem", BUILT, "absent", "x"]}, "a built item listed"),
    ([NOT_BUILT], {}, "an item not built missing from the list"),
    ([NOT_BUILT], {"anitem": ["anitem", BUILT, "not signed off: lvs", "x"]}, "an item listed as other than it is"),
    ([], {"tst_nosuch_x1": ["tst_nosuch_x1", BUILT, "absent", "x"]}, "a row naming nothing the project knows"),
])
def test_wrong_item_lists_fail(items, listed, why):
    assert unmet.check(listed, [], items), why
    print(f"unmet list with {why}: caught")


def test_right_item_lists_pass():
    assert not unmet.check({}, [], [ITEM])
    assert not unmet.check({"anitem": ["anitem", BUILT, "absent", "x"]}, [], [NOT_BUILT])


@pytest.mark.parametrize("case", ["missing", "empty", "run line missing", "item table removed", "item row garbled",
                                  "cell table garbled", "an item project.tcl does not name",
                                  "an item proved by another gate"])
def test_damaged_signoff_is_an_error(rundir, case):
    """A sign-off record that cannot be read, or names what the project does not
    know, is an error naming reports/signoff.md: never "nothing built" or a pass."""
    text = signoff_text()
    lines = text.splitlines()
    item_row = next(ln for ln in lines[lines.index(unmet.signoff_table.ITEM_HEAD) + 2:] if ln.startswith("| "))
    name, gate = [x.strip() for x in item_row.strip("|").split("|")][:2]
    f = rundir / "signoff.md"
    if case == "missing":
        f = rundir / "none.md"
    elif case == "empty":
        f.write_text("")
    elif case == "run line missing":
        f.write_text("\n".join(ln for ln in lines if not ln.startswith("Run: ")) + "\n")
    elif case == "item table removed":
        f.write_text("\n".join(lines[:lines.index(unmet.signoff_table.ITEMS_TITLE)]) + "\n")
    elif case == "item row garbled":
        f.write_text(text.replace(item_row, item_row.replace(" | ", " ", 1)))
    elif case == "cell table garbled":
        f.write_text(text.replace(unmet.signoff_table.CELL_HEAD, unmet.signoff_table.CELL_HEAD.replace(" | LVS", "")))
    elif case == "an item project.tcl does not name":
        f.write_text(text.replace(item_row, item_row + "\n" + item_row.replace(f"| {name} |", "| chip.nosuch |")))
    else:
        f.write_text(text.replace(item_row, item_row.replace(f"| {gate} |", "| tests/test_other.py::test_x |")))
    p = run_unmet("--signoff", f)
    out = p.stdout + p.stderr
    assert p.returncode == 1 and f.name in out and "Traceback" not in out, out
    print(f"sign-off {case}: {out.strip().splitlines()[-1]}")


# ------------------------------------------------------------ the gate matrix's cases of the list itself

# A goal of each kind (a spec's {min x} and/or {max y}), the list's judge of one value.
GOALS = {"min": {"min": 150.0}, "max": {"max": 250.0},
         "both-min": {"min": 150.0, "max": 250.0}, "both-max": {"min": 150.0, "max": 250.0}}
AT = {"min": 150.0, "max": 250.0, "both-min": 150.0, "both-max": 250.0}
# just past each limit, on its own side: 0.001 below a min, 0.001 above a max
PAST = {"min": 149.999, "max": 250.001, "both-min": 149.999, "both-max": 250.001}


@pytest.mark.parametrize("side", list(GOALS))
def test_goal_at_limit_met(side):
    """A value at its goal's limit meets the goal (min and max goals, alone and both)."""
    assert unmet.met(AT[side], GOALS[side]) is True, f"a value at its goal's limit is met: {side} {AT[side]}"


@pytest.mark.parametrize("side", list(GOALS))
def test_goal_just_past_unmet(side):
    """0.001 past the limit, on either side, is not met."""
    assert unmet.met(PAST[side], GOALS[side]) is False, f"a value just past its goal is unmet: {side} {PAST[side]}"


def goal_rows(past=None):
    """Rows (as figures() gives them) of four goals of made-up cells at their limits, the
    one named by past just past it instead (the others met)."""
    rows = []
    for side, lim in GOALS.items():
        v = PAST[side] if side == past else AT[side]
        goal = " ".join(f"{'>=' if k == 'min' else '<='} {x:g}" for k, x in lim.items())
        rows.append((f"c_{side.replace(' ', '_')}", "cell_rise_typ_ps", goal, v, unmet.met(v, lim), "lib"))
    return rows


@pytest.mark.parametrize("side", list(GOALS))
def test_one_goal_past_among_met(side):
    """Every goal at its limit but one just past it: that one alone is a row the list must
    hold; the list holding it (at its value) passes, the empty list fails on it alone."""
    rows = goal_rows(past=side)
    key = f"c_{side.replace(' ', '_')}.cell_rise_typ_ps"
    assert [f"{r[0]}.{r[1]}" for r in rows if not r[4]] == [key], rows
    miss = unmet.check({}, rows)
    assert len(miss) == 1 and miss[0].startswith(f"{key} is not met"), miss
    goal = next(r[2] for r in rows if f"{r[0]}.{r[1]}" == key)
    assert not unmet.check({key: [key, goal, f"{PAST[side]:.4g}", "lib"]}, rows)
    assert not unmet.check({}, goal_rows()), "every goal at its limit: nothing to list"


# A list's value against the measured one: 1 % of the measured value either way.
@pytest.mark.parametrize("listed", [202.0, 198.0], ids=["1 % over", "1 % under"])
def test_list_at_tolerance_passes(listed):
    assert unmet.same_value(listed, 200.0), f"listed {listed} against 200 is within 1 %"
    row = ("acell", "cell_rise_typ_ps", "<= 150", 200.0, False, "lib")
    assert not unmet.check({"acell.cell_rise_typ_ps": ["k", "<= 150", f"{listed:g}", "lib"]}, [row])


@pytest.mark.parametrize("listed", [202.01, 197.99], ids=["past 1 % over", "past 1 % under"])
def test_list_past_tolerance_fails(listed):
    assert not unmet.same_value(listed, 200.0), f"listed {listed} against 200 is past 1 %"
    row = ("acell", "cell_rise_typ_ps", "<= 150", 200.0, False, "lib")
    miss = unmet.check({"acell.cell_rise_typ_ps": ["k", "<= 150", f"{listed:g}", "lib"]}, [row])
    assert miss and "listed as" in miss[0], miss


@pytest.mark.parametrize("listed,measured,same", [(99.0, 100.0, True), (100.0, 99.0, False)],
                         ids=["99 against 100", "100 against 99"])
def test_tolerance_is_of_the_measured_value(listed, measured, same):
    """The 1 % is of the measured value, not the listed one: 99 listed against 100
    measured is 1 % of it (passes), 100 against 99 is 1.01 % (fails); of the listed value
    it would be the other way round."""
    assert unmet.same_value(listed, measured) is same, f"listed {listed}, measured {measured}: 1 % of {measured}"


@pytest.mark.parametrize("rise,fall", [(100.0, 120.0), (120.0, 100.0)], ids=["rise faster", "fall faster"])
def test_rise_fall_skew_both_orders(rise, fall):
    """The skew is the slower edge over the faster, less one: 20 % either way round (the
    faster over the slower would be -16.7 %)."""
    assert unmet.skew_pct(rise, fall) == pytest.approx(20.0), f"skew of {rise}/{fall} is 20 %"


def leak_report(rundir, cell, ned, nsd, name="leak"):
    """A reports folder holding a made-up leak report of cell with the ours row's NED and
    NSD at MF 1 to 4 as given."""
    d = rundir / name
    d.mkdir()
    head = "| netlist | " + " | ".join(f"{w} % MF {m}" for w in ("NED", "NSD") for m in (1, 2, 3, 4)) + " |"
    (d / f"leak_{cell}.md").write_text(
        f"# leak\n\nRun: `tclsh setro.tcl leak {cell} {unmet.LEAK_RUN}` on commit 0123456789ab.\n\n"
        f"{head}\n|" + " --- |" * 9 + "\n| ours | " + " | ".join(f"{v:.3f}" for v in ned + nsd) + " |\n"
        "| wddl | 9.0 | 9.0 | 9.0 | 9.0 | 9.0 | 9.0 | 9.0 | 9.0 |\n")
    return d


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_leak_largest_over_mf_both_orders(rundir, order):
    """NED and NSD are the largest over MF 1 to 4, whether it is at MF 1 or MF 4 (another
    netlist's row larger still is not the cell's)."""
    ned, nsd = [1.0, 2.0, 3.0, 4.0], [0.1, 0.2, 0.3, 0.4]
    if order == "falling":
        ned, nsd = ned[::-1], nsd[::-1]
    d = leak_report(rundir, "acell", ned, nsd)
    assert unmet.leak_figure("acell", "leak_ned_pct", d)[0] == 4.0, f"largest NED over MF ({order}) is 4"
    assert unmet.leak_figure("acell", "leak_nsd_pct", d)[0] == 0.4, f"largest NSD over MF ({order}) is 0.4"


@pytest.mark.parametrize("damage", ["no MF 4", "a value not a number", "no ours row", "empty"])
def test_leak_report_broken_is_an_error(rundir, damage):
    d = leak_report(rundir, "acell", [1.0, 2.0, 3.0, 4.0], [0.1, 0.2, 0.3, 0.4])
    f = d / "leak_acell.md"
    t = f.read_text()
    f.write_text({"no MF 4": t.replace("NED % MF 4", "NED % MF 5"),
                  "a value not a number": t.replace("| 3.000 |", "| n/a |"),
                  "no ours row": t.replace("| ours |", "| mine |"), "empty": ""}[damage])
    with pytest.raises(SystemExit, match="leak_acell.md"):
        unmet.leak_figure("acell", "leak_ned_pct", d)


# --- the listed misses (tests/misses.tsv) and the figures without an independent check

def misses_file(rundir, rows, header=unmet.MISSES_HEADER):
    """A misses.tsv in a tests/ folder of a made-up repo (the tests named are looked for
    beside it): rows as given, tab-joined."""
    t = rundir / "repo" / "tests"
    t.mkdir(parents=True, exist_ok=True)
    (t / "test_demo.py").write_text("def test_one():\n    assert False\n\n\ndef test_two():\n    assert False\n")
    f = t / "misses.tsv"
    f.write_text("\n".join([header] + ["\t".join(r) for r in rows]) + "\n")
    return f


ONE = ("tests/test_demo.py::test_one", "unmet list", "a made-up hole")
TWO = ("tests/test_demo.py::test_two[x]", "sign-off", "another made-up hole")


def test_misses_read():
    """The committed misses.tsv reads; a header alone is no miss."""
    assert isinstance(unmet.read_misses(), dict)


def test_misses_rows(rundir):
    f = misses_file(rundir, [ONE, TWO])
    assert unmet.read_misses(f) == {ONE[0]: ONE[1:], TWO[0]: TWO[1:]}
    rows = unmet.miss_rows(f)
    assert [r[:4] for r in rows] == [(f"miss:{ONE[0]}", "passes", unmet.MISS_GOT, False),
                                     (f"miss:{TWO[0]}", "passes", unmet.MISS_GOT, False)], rows
    assert "gate unmet list: a made-up hole" in rows[0][4], rows[0]
    assert unmet.read_misses(misses_file(rundir / "h", [])) == {}


MISSES_BROKEN = [
    ("missing", None, None, "no "),
    ("bad header", [ONE], "test\tgate", "header"),
    ("empty", None, "", "header"),
    ("no gate", [(ONE[0], "", ONE[2])], None, "want test, gate and hole"),
    ("no hole", [(ONE[0], ONE[1], " ")], None, "want test, gate and hole"),
    ("two columns", [ONE[:2]], None, "want test, gate and hole"),
    ("not a test id", [("test_demo.py test_one",) + ONE[1:]], None, "is not tests/test_FILE.py::test_NAME"),
    ("no such file", [("tests/test_nosuch.py::test_one",) + ONE[1:]], None, "has no test test_one"),
    ("no such test", [("tests/test_demo.py::test_three",) + ONE[1:]], None, "has no test test_three"),
    ("twice", [ONE, TWO, ONE], None, "listed twice")]


@pytest.mark.parametrize("case,rows,header,words", MISSES_BROKEN, ids=[c[0] for c in MISSES_BROKEN])
def test_misses_broken_is_an_error(rundir, case, rows, header, words):
    """A misses.tsv that does not read, or names a test that does not exist, is an error
    naming the file (and its line), never no miss."""
    f = misses_file(rundir, rows or [], unmet.MISSES_HEADER if header is None else header)
    if case == "missing":
        f.unlink()
    elif case == "empty":
        f.write_text("")
    with pytest.raises(SystemExit) as e:
        unmet.read_misses(f)
    assert "misses.tsv" in str(e.value) and words in str(e.value), str(e.value)
    print(f"misses.tsv {case}: {e.value}")


def miss_listed(rows, drop=None, value=None):
    """The list of the misses' rows, one left out (drop) or listed at another value."""
    out = {}
    for name, goal, got, _, where in rows:
        if name == drop:
            continue
        out[name] = [name, goal, value if value and name == f"miss:{ONE[0]}" else got, where]
    return out


@pytest.mark.parametrize("which", [ONE[0], TWO[0]])
def test_listed_miss_missing_from_list_fails(rundir, which):
    """Two misses, one of them missing from the list (the other listed right): the list
    fails on it alone; both listed, it passes."""
    rows = unmet.miss_rows(misses_file(rundir, [ONE, TWO]))
    miss = unmet.check(miss_listed(rows, drop=f"miss:{which}"), [], rows)
    assert len(miss) == 1 and f"miss:{which}" in miss[0] and "missing from the list" in miss[0], miss
    assert not unmet.check(miss_listed(rows), [], rows)


def test_listed_miss_with_another_value_fails(rundir):
    rows = unmet.miss_rows(misses_file(rundir, [ONE, TWO]))
    miss = unmet.check(miss_listed(rows, value="passes"), [], rows)
    assert len(miss) == 1 and f"miss:{ONE[0]}: listed as 'passes'" in miss[0], miss


def test_list_row_of_no_miss_fails(rundir):
    """A miss: row whose test is no longer a listed miss (its gate mended) fails the list."""
    rows = unmet.miss_rows(misses_file(rundir, [TWO]))
    listed = miss_listed(unmet.miss_rows(misses_file(rundir / "b", [ONE, TWO])))
    miss = unmet.check(listed, [], rows)
    assert len(miss) == 1 and f"miss:{ONE[0]}: listed but names no goal" in miss[0], miss


def gates_md(rundir, figures, section="## Figures"):
    """A copy of tests/GATES.md (a tests/ folder of its own) with the figures table's rows
    as given (in place of its own)."""
    text = (ROOT / "tests" / "GATES.md").read_text()
    head = "| figure | where reported | made by | independent check | bound |\n|---|---|---|---|---|\n"
    assert head in text
    before, after = text.split(head, 1)
    after = "\n".join(ln for ln in after.split("\n") if not ln.startswith("| "))
    text = before + head + "".join(f"| {' | '.join(r)} |\n" for r in figures) + after
    d = rundir / "gm" / "tests"
    d.mkdir(parents=True)
    (d / "test_demo.py").write_text("def test_bench():\n    pass\n")
    f = d / "GATES.md"
    f.write_text(text.replace("## Figures", section))
    return f


FIG_NONE = ("demo figure", "reports/x.md", "scripts/x.py", "none: no bench of its own yet", "-")
FIG_CHECKED = ("checked figure", "reports/y.md", "scripts/y.py", "`test_demo.py::test_bench`", "within 5 %")


def test_unchecked_figure_is_a_row(rundir):
    """A figure whose check is "none: REASON" is a row check:FIGURE; one checked is none."""
    rows = unmet.check_rows(gates_md(rundir, [FIG_CHECKED, FIG_NONE]))
    assert [r[:4] for r in rows] == [("check:demo figure", unmet.CHECK_GOAL, "none", False)], rows
    assert "reports/x.md" in rows[0][4] and "no bench of its own yet" in rows[0][4], rows
    miss = unmet.check({}, [], rows)
    assert len(miss) == 1 and "check:demo figure" in miss[0] and "missing from the list" in miss[0], miss
    assert not unmet.check({r[0]: [r[0], r[1], r[2], r[4]] for r in rows}, [], rows)


@pytest.mark.parametrize("case", ["missing", "no figures section", "row of four columns"])
def test_gates_md_broken_is_an_error(rundir, case):
    f = gates_md(rundir, [FIG_NONE] if case != "row of four columns" else [FIG_NONE[:4]],
                 section="## Figure list" if case == "no figures section" else "## Figures")
    if case == "missing":
        f.unlink()
    with pytest.raises(SystemExit, match="GATES.md"):
        unmet.check_rows(f)


def test_misses_and_checks_through_the_command(rundir):
    """checks/unmet.py with a misses.tsv naming a test of the repo and a GATES.md with an
    unchecked figure: the committed list lacks both rows and fails on each; --write adds
    them and the list passes."""
    t = rundir / "t"
    t.mkdir()
    m = t / "misses.tsv"
    m.write_text(f"{unmet.MISSES_HEADER}\ntests/test_unmet.py::test_misses_read\tunmet list\ta made-up hole\n")
    # beside the repo's tests: read_misses looks for the test in the misses file's ../tests
    mt = rundir / "tests"
    mt.mkdir()
    shutil.copy2(ROOT / "tests" / "test_unmet.py", mt / "test_unmet.py")
    shutil.move(m, mt / "misses.tsv")
    g = gates_md(rundir, [FIG_NONE])
    lst = rundir / "unmet.tsv"
    lst.write_text((ROOT / "unmet.tsv").read_text())
    p = run_unmet("--misses", mt / "misses.tsv", "--gates", g, "--list", lst)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "miss:tests/test_unmet.py::test_misses_read is not built (fails: listed miss) and missing" in p.stdout
    assert "check:demo figure is not built (none) and missing from the list" in p.stdout, p.stdout
    p = run_unmet("--misses", mt / "misses.tsv", "--gates", g, "--list", lst, "--write")
    assert p.returncode == 0, p.stdout + p.stderr
    assert "1 listed miss(es) of a gate, 1 figure(s) without an independent check" in p.stdout, p.stdout
    listed = unmet.read_list(lst)
    assert listed["miss:tests/test_unmet.py::test_misses_read"][2] == unmet.MISS_GOT
    assert listed["check:demo figure"][1:3] == [unmet.CHECK_GOAL, "none"]


# --- the list file itself (unmet.tsv)

def test_list_row_twice_is_an_error(rundir):
    """A row of unmet.tsv twice (at two values) is an error, not the last one taken."""
    rows = (ROOT / "unmet.tsv").read_text().splitlines()
    # the first row of a figure (a number measured), whichever it is
    row = next((r for r in rows[1:] if re.fullmatch(r"-?[\d.]+", r.split("\t")[2])), None)
    assert row, "unmet.tsv lists no figure to repeat"
    key, value = row.split("\t")[0], row.split("\t")[2]
    f = rundir / "unmet.tsv"
    f.write_text("\n".join(rows[:1] + [row.replace(f"\t{value}\t", "\t99999\t")] + rows[1:]) + "\n")
    p = run_unmet("--list", f)
    assert p.returncode == 1 and key in p.stdout + p.stderr and "twice" in p.stdout + p.stderr, \
        f"a row twice in unmet.tsv is an error: {p.stdout[-2000:]} {p.stderr}"


def test_list_missing_is_a_clear_error(rundir):
    p = run_unmet("--list", rundir / "none.tsv")
    out = p.stdout + p.stderr
    assert p.returncode == 1 and "none.tsv" in out and "Traceback" not in out, f"no unmet.tsv: a clear error: {out}"


@pytest.mark.parametrize("damage", ["three columns", "truncated"])
def test_list_garbled_row_is_an_error(rundir, damage):
    rows = (ROOT / "unmet.tsv").read_text().splitlines()
    f = rundir / "unmet.tsv"
    if damage == "three columns":
        rows[1] = "\t".join(rows[1].split("\t")[:3])
    else:
        rows[-1] = rows[-1][:len(rows[-1].split("\t")[0]) + 5]
    f.write_text("\n".join(rows) + "\n")
    p = run_unmet("--list", f)
    out = p.stdout + p.stderr
    assert p.returncode == 1 and "bad row" in out and "Traceback" not in out, out


def test_list_goal_other_than_the_spec_fails():
    """A row listing the figure at its measured value but under another goal than the
    spec's (a goal changed, the list not rewritten) fails the list."""
    row = ("acell", "cell_rise_typ_ps", "<= 150", 200.0, False, "lib")
    assert not unmet.check({"acell.cell_rise_typ_ps": ["k", "<= 150", "200", "lib"]}, [row])
    miss = unmet.check({"acell.cell_rise_typ_ps": ["k", "<= 180", "200", "lib"]}, [row])
    assert miss, "a listed goal other than the spec's is caught"
    item = ("anitem", BUILT, "absent", False, "x")
    assert unmet.check({"anitem": ["anitem", "passes", "absent", "x"]}, [], [item]), \
        "an item listed with a goal other than its own is caught"


def test_liberty_cut_short_is_a_clear_error(rundir, monkeypatch):
    """A typical Liberty cut short (the list's cell_rise, skew and area goals read it) is
    a clear error naming it, not a traceback."""
    text = unmet.TYP_LIB.read_text()
    lib = rundir / "typ.lib"
    lib.write_text(text[:len(text) // 2])
    monkeypatch.setattr(unmet, "TYP_LIB", lib)
    try:
        unmet.figures()
        got = "no error"
    except SystemExit as e:
        got = str(e)
    except Exception as e:   # noqa: BLE001 - a traceback is the hole this test shows
        got = f"crashed: {type(e).__name__}: {e}"
    assert "typ.lib" in got and not got.startswith("crashed"), f"a Liberty cut short: a clear error naming it: {got}"
