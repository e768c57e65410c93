"""The unmet list: every figure a spec's goal names is either met or a row of
unmet.tsv with its measured value; CI prints the list."""
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "checks"))
import libcompare  # noqa: E402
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


# --- goals against the kit: like for like, from the committed report ------------

sys.path.insert(0, str(ROOT / "scripts"))
import report  # noqa: E402

KIT_GOAL = "delay_per_area_vs_kit"


def kit_goal_rows():
    return [r for r in unmet.figures() if r[1] == KIT_GOAL]


def liberty_ratio(kit_root, cell, peer, pins):
    """The same figure from our Liberty over the kit Liberty: not like for like."""
    lib = libcompare.read(unmet.TYP_LIB)
    kit = libcompare.read(kit_root / report.KIT_LIBS["typ"])
    r, f = libcompare.first_point(lib, cell, "A", "Y")
    kr, kf = libcompare.first_point(kit, peer, pins["A"], pins["Y"])
    area = float(unmet.cell_group(lib, cell).attr("area")[0])
    karea = float(unmet.cell_group(kit, peer).attr("area")[0])
    return ((r + f) / 2 / area) / ((kr + kf) / 2 / karea)


def test_kit_goal_uses_like_for_like(kit):
    rows = kit_goal_rows()
    assert rows, f"no spec names {KIT_GOAL}"
    for cell, name, goal, v, ok, where in rows:
        md = (ROOT / "reports" / f"{cell}.md").read_text()
        assert v == report.parse_dpa(md)["typ"] and where.startswith(f"reports/{cell}.md"), (cell, v, where)
        lib = liberty_ratio(kit, cell, *spec_peer(cell))
        assert abs(lib - v) > 0.05 * v, (cell, v, lib)
        print(f"{cell}.{name}: {v:.3f} from reports/{cell}.md (both cells extracted); "
              f"Liberty over kit Liberty would say {lib:.3f}")


def kit_goal_min(cell):
    goals, _, _ = unmet.tcl_dict((ROOT / "cells" / cell / "spec.tcl").read_text())
    return goals[KIT_GOAL]["min"]


def reports_with_dpa(rundir, value):
    """Copies of the committed reports with each kit goal cell's typ delay per
    area written as value(cell): the list is then judged against that report,
    whatever the committed cell measures today."""
    out = rundir / "reports"
    out.mkdir(exist_ok=True)
    for cell, *_ in kit_goal_rows():
        text = (ROOT / "reports" / f"{cell}.md").read_text()
        dpa = report.parse_dpa(text)["typ"]
        row = next(l for l in text.splitlines() if l.startswith(f"| {report.DPA} | typ |"))
        (out / f"{cell}.md").write_text(text.replace(row, row.replace(f"{dpa:.3f}", f"{value(cell):.3f}")))
    return out


def list_with_kit_rows(rundir, value):
    """unmet.tsv with its kit goal rows replaced by one per cell at value(cell)
    (no row where value gives None)."""
    lines = [l for l in (ROOT / "unmet.tsv").read_text().splitlines()
             if not l.split("\t")[0].endswith("." + KIT_GOAL)]
    for cell, name, goal, _, _, where in kit_goal_rows():
        v = value(cell)
        if v is not None:
            lines.append(f"{cell}.{name}\t{goal}\t{v:.4g}\t{where}")
    bad = rundir / "unmet.tsv"
    bad.write_text("\n".join(lines) + "\n")
    return bad


def run_unmet(*args):
    return subprocess.run([sys.executable, str(ROOT / "checks" / "unmet.py"), *map(str, args)],
                          capture_output=True, text=True)


def spec_peer(cell):
    """(kit peer, pin map) of a cell's spec."""
    return unmet.tcl_dict((ROOT / "cells" / cell / "spec.tcl").read_text())[1:]


def unmet_dpa(cell):
    """A like-for-like ratio 10 % short of the goal: the report the tolerance cases are judged against."""
    return round(kit_goal_min(cell) * 0.9, 3)


@pytest.mark.parametrize("value,why", [
    (lambda cell, kit: unmet_dpa(cell) * 1.015, "kit goal row 1.5 % over its measured value"),
    (lambda cell, kit: unmet_dpa(cell) * 0.985, "kit goal row 1.5 % under its measured value"),
    (lambda cell, kit: None, "kit goal row missing"),
    (lambda cell, kit: liberty_ratio(kit, cell, *spec_peer(cell)), "kit goal row at the Liberty-based ratio"),
])
def test_damaged_list_fails(kit, rundir, value, why):
    reports = reports_with_dpa(rundir, unmet_dpa)
    p = run_unmet("--list", list_with_kit_rows(rundir, lambda c: value(c, kit)), "--reports", reports)
    assert p.returncode == 1 and KIT_GOAL in p.stdout and "Traceback" not in p.stderr, p.stdout + p.stderr
    print(f"unmet.tsv with {why} (report at {', '.join(f'{unmet_dpa(r[0]):.3f}' for r in kit_goal_rows())}): caught")


def test_list_within_tolerance_passes(rundir):
    reports = reports_with_dpa(rundir, unmet_dpa)
    p = run_unmet("--list", list_with_kit_rows(rundir, lambda c: unmet_dpa(c) * 1.005), "--reports", reports)
    assert p.returncode == 0, p.stdout + p.stderr


def test_kit_goal_row_against_committed_report(rundir):
    """The committed report with the list turned the other way: a row while the
    goal is met, or no row while it is not."""
    rows = {r[0]: r for r in kit_goal_rows()}
    turned = lambda cell: rows[cell][3] if rows[cell][4] else None  # noqa: E731
    p = run_unmet("--list", list_with_kit_rows(rundir, turned))
    assert p.returncode == 1 and KIT_GOAL in p.stdout, p.stdout + p.stderr
    print("unmet.tsv turned against the committed report (" +
          ", ".join(f"{c} {r[3]:.3f} {'met' if r[4] else 'unmet'}" for c, r in rows.items()) + "): caught")


def test_damaged_report_fails_the_list(rundir):
    """A report that says the other thing than the committed one: the kit goal
    just missed (0.01 under the goal) where it is met, or met (0.01 over) where
    it is not; the committed list fails against it."""
    state = {r[0]: r[4] for r in kit_goal_rows()}
    flip = lambda cell: kit_goal_min(cell) + (-0.01 if state[cell] else 0.01)  # noqa: E731
    p = run_unmet("--reports", reports_with_dpa(rundir, flip))
    words = "missing from the list" if all(state.values()) else "listed as unmet"
    assert p.returncode == 1 and words in p.stdout, p.stdout + p.stderr
    (rundir / "gone").mkdir()
    p = run_unmet("--reports", rundir / "gone")
    assert p.returncode == 1 and "make reports" in p.stdout + p.stderr and "Traceback" not in p.stderr
    print(f"report with the kit goal {'missed' if all(state.values()) else 'met'} by 0.01: caught by the list; "
          "no report: clear error")
