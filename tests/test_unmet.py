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


ROW = ("setro_dly2_1", "cell_rise_typ_ps", ">= 150 <= 250", 200.0, True, "lib")


@pytest.mark.parametrize("rows,listed,why", [
    ([ROW], {"setro_dly2_1.cell_rise_typ_ps": ["setro_dly2_1.cell_rise_typ_ps", ">= 150 <= 250", "200", "lib"]},
     "a met figure listed as unmet"),
    ([ROW[:3] + (260.0, False, "lib")], {}, "an unmet figure missing from the list"),
    ([ROW[:3] + (260.0, False, "lib")],
     {"setro_dly2_1.cell_rise_typ_ps": ["setro_dly2_1.cell_rise_typ_ps", ">= 150 <= 250", "262.7", "lib"]},
     "an unmet figure listed 1.04 % off its measured value"),
    ([], {"setro_dly2_1.nothing": ["setro_dly2_1.nothing", "<= 1", "2", "lib"]}, "a row no spec names"),
])
def test_wrong_lists_fail(rows, listed, why):
    assert unmet.check(listed, rows), why
    print(f"unmet list with {why}: caught")


def test_right_lists_pass():
    assert not unmet.check({}, [ROW])
    bad = ROW[:3] + (260.0, False, "lib")
    assert not unmet.check({"setro_dly2_1.cell_rise_typ_ps": ["k", "g", "260.9", "lib"]}, [bad])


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
        goals, peer, pins = unmet.tcl_dict((ROOT / "cells" / cell / "spec.tcl").read_text())
        lib = liberty_ratio(kit, cell, peer, pins)
        assert abs(lib - v) > 0.05 * v, (cell, v, lib)
        print(f"{cell}.{name}: {v:.3f} from reports/{cell}.md (both cells extracted); "
              f"Liberty over kit Liberty would say {lib:.3f}")


def damaged_list(rundir, edit):
    text = (ROOT / "unmet.tsv").read_text()
    rows = [l for l in text.splitlines() if l.split("\t")[0].endswith("." + KIT_GOAL)]
    assert len(rows) == 1, "unmet.tsv has no kit goal row"
    bad = rundir / "unmet.tsv"
    bad.write_text(text.replace(rows[0] + "\n", edit(rows[0].split("\t"))))
    return bad


def run_unmet(*args):
    return subprocess.run([sys.executable, str(ROOT / "checks" / "unmet.py"), *map(str, args)],
                          capture_output=True, text=True)


def scaled(factor):
    def edit(cols):
        cols[2] = f"{float(cols[2]) * factor:.4g}"
        return "\t".join(cols) + "\n"
    return edit


@pytest.mark.parametrize("edit,why", [
    (scaled(1.015), "kit goal row 1.5 % over its measured value"),
    (scaled(0.985), "kit goal row 1.5 % under its measured value"),
    (lambda cols: "", "kit goal row missing"),
    (lambda cols: "\t".join(cols[:2] + ["1.27"] + cols[3:]) + "\n", "kit goal row at the Liberty-based 1.27"),
])
def test_damaged_list_fails(rundir, edit, why):
    p = run_unmet("--list", damaged_list(rundir, edit))
    assert p.returncode == 1 and KIT_GOAL in p.stdout and "Traceback" not in p.stderr, p.stdout + p.stderr
    print(f"unmet.tsv with {why}: caught")


def test_list_within_tolerance_passes(rundir):
    p = run_unmet("--list", damaged_list(rundir, scaled(1.005)))
    assert p.returncode == 0, p.stdout + p.stderr


def test_damaged_report_fails_the_list(rundir):
    """A report claiming the goal met (the Liberty-based ratio) fails the committed list."""
    for cell, *_ in kit_goal_rows():
        text = (ROOT / "reports" / f"{cell}.md").read_text()
        dpa = report.parse_dpa(text)["typ"]
        row = next(l for l in text.splitlines() if l.startswith(f"| {report.DPA} | typ |"))
        (rundir / f"{cell}.md").write_text(text.replace(row, row.replace(f"{dpa:.3f}", "1.270")))
    p = run_unmet("--reports", rundir)
    assert p.returncode == 1 and "met" in p.stdout and "listed as unmet" in p.stdout, p.stdout + p.stderr
    (rundir / "gone").mkdir()
    p = run_unmet("--reports", rundir / "gone")
    assert p.returncode == 1 and "make reports" in p.stdout + p.stderr and "Traceback" not in p.stderr
    print("report with the kit goal met (1.27): caught by the list; no report: clear error")
