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
    assert not unmet.check({"acell.cell_rise_typ_ps": ["k", "g", "260.9", "lib"]}, [bad])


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
