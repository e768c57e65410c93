"""The unmet list: every figure a spec's goal names is either met or a row of
unmet.tsv with its measured value; only the named figures are measured; goals
against the kit, the t_eval and rail delay match goals come from the committed
report (like for like), a decoder's resolution from the TEL chain's margin
report; damaged lists and reports fail. CI prints the list."""
import re
import subprocess
import sys

import pytest

from conftest import CELLS, ROOT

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
