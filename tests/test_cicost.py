"""CI's cost per cell and stage (checks/cicost.py): the tally of the per-test records
(a cell's tests, a test of several cells in equal parts, a gate's mechanics and the
block stage shared), the table in reports/ci_time.md and its reader, and records or
tables that do not read."""
import json

import pytest

import cellspec
import cicost
from conftest import ROOT

KINDS = {"c_tel": "tel", "c_one": "single_input", "c_seq": "sequential", "c_none": None}
BUDGET = {"single_input": 150, "tel": 360, "sequential": 480}
SHARED = {"stage 1 shared tests": 600, "stage 2 routed block": 600}


def rec(test, module, cells, seconds, cpu=None):
    return {"test": test, "module": module, "cells": cells, "seconds": seconds,
            "cpu": seconds * 0.9 if cpu is None else cpu}


def write(folder, n, records, name="gw0-1.jsonl"):
    d = folder / str(n)
    d.mkdir(parents=True, exist_ok=True)
    with open(d / name, "a") as f:
        for r in records:
            f.write((r if isinstance(r, str) else json.dumps(r)) + "\n")


def test_tally_charges_each_test_once(rundir):
    write(rundir, 1, [rec("t::a[c_tel]", "test_drc", ["c_tel"], 10.0),
                      rec("t::b[c_tel]", "test_char", ["c_tel"], 100.0),
                      rec("t::pair", "test_lvs", ["c_tel", "c_one"], 8.0),
                      rec("t::mech[c_tel]", "test_views", [], 5.0),
                      rec("t::shared", "test_unmet", [], 7.0)])
    write(rundir, 1, [rec("t::c[c_one]", "test_drc", ["c_one"], 3.0)], name="gw1-2.jsonl")
    write(rundir, 2, [rec("t::blk[c_tel]", "test_block", ["c_tel"], 50.0), rec("t::flow", "test_block", [], 40.0)])
    # a test running two jobs at once: its CPU seconds, above its wall time, count
    write(rundir, 3, [rec("t::d[c_seq]", "test_indep", ["c_seq"], 12.0, cpu=20.0)])
    t = cicost.tally(cicost.read_run(rundir, [1, 2, 3]))
    assert t["cells"] == {"c_tel": {"drc": 10.0, "char": 100.0, "lvs": 4.0},
                          "c_one": {"lvs": 4.0, "drc": 3.0}, "c_seq": {"indep": 20.0}}, t
    # the mechanics shown on the first cell and the block stage (its cell tests too) are shared
    assert t["shared"] == {1: 12.0, 2: 90.0, 3: 0.0}, t
    md = cicost.render(t, KINDS, BUDGET, SHARED)
    back = cicost.parse(md)
    assert back["cells"] == {"c_tel": ("TEL gate or encoder", 114.0), "c_one": ("single-input cell", 7.0),
                             "c_seq": ("latch or flip-flop", 20.0)}, back
    assert back["shared"] == {"stage 1 shared tests": 12.0, "stage 2 routed block": 90.0,
                              "stage 3 shared tests": 0.0}, back
    # the columns: the costliest gate group first
    head = next(ln for ln in md.splitlines() if ln.startswith("| cell |"))
    assert head == "| cell | kind | budget | core-s | char | indep | drc | lvs |", head
    print(md)


@pytest.mark.parametrize("line,why", [
    ("not json", "not JSON"),
    (json.dumps({"test": "t::a", "module": "test_drc", "cells": [], "seconds": "1", "cpu": 1}), "seconds a string"),
    (json.dumps({"test": "t::a", "module": "test_drc", "cells": [], "seconds": -1, "cpu": 1}), "seconds below 0"),
    (json.dumps({"test": "t::a", "module": "test_drc", "cells": [], "seconds": 1}), "no cpu"),
    (json.dumps({"test": "t::a", "module": "test_drc", "seconds": 1}), "no cells"),
    (json.dumps(["t::a", 1]), "not an object")])
def test_garbled_record_fails(rundir, line, why):
    write(rundir, 1, [rec("t::ok", "test_drc", [], 1.0), line])
    with pytest.raises(cicost.CostError, match="not a cost record"):
        cicost.read_run(rundir, [1])
    print(f"a record {why}: refused")


def test_stage_without_records_fails(rundir):
    write(rundir, 1, [rec("t::ok", "test_drc", [], 1.0)])
    with pytest.raises(cicost.CostError, match="stage 3 left no cost record"):
        cicost.read_run(rundir, [1, 3])
    (rundir / "3").mkdir()
    with pytest.raises(cicost.CostError, match="stage 3 left no cost record"):
        cicost.read_run(rundir, [1, 3])


TABLE = cicost.render({"cells": {"c_tel": {"drc": 1.0}}, "shared": {1: 2.0, 2: 3.0}}, KINDS, BUDGET, SHARED)


@pytest.mark.parametrize("damage,msg", [
    (lambda t: t.replace(cicost.HEAD, "## Seconds"), "no '## Core-seconds' section"),
    (lambda t: t[:t.index("| part |")], "wants two tables"),
    (lambda t: t.replace("| cell | kind |", "| cell | sort |"), "does not start with"),
    (lambda t: t.replace("| 1.0 | 1.0 |", "| 1.0 |"), "cells, its header"),
    (lambda t: t.replace("| 2.0 | 600 |", "| two | 600 |"), "not a number"),
    (lambda t: t.replace("| stage 2 routed block |", "| stage 1 shared tests |"), "two rows"),
    (lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("| c_tel")), "no row")],
    ids=["no section", "one table", "header", "short row", "not a number", "row twice", "no cell row"])
def test_damaged_table_fails(damage, msg):
    bad = damage(TABLE)
    assert bad != TABLE
    with pytest.raises(cicost.CostError, match=msg):
        cicost.parse(bad)


def test_budgets_of_the_project():
    kb, sb = cicost.budgets(ROOT / "project.tcl")
    assert set(kb) == set(cellspec.CI_KINDS) and set(sb) == set(cicost.SHARED_GOALS), (kb, sb)
    print(f"budgets: {kb}; shared: {sb}")


@pytest.mark.parametrize("extra,want", [
    ("state {IQ {set A reset !A}}", "sequential"),
    ("tel {inputs {{A AN}} outputs {{Q QN}}}", "tel"),
    ("", "single_input")])
def test_kind_of_a_cell(rundir, extra, want):
    f = rundir / "spec.tcl"
    pins = "A {dir input} AN {dir input} Q {dir output} QN {dir output}" if "tel" in extra else \
        "A {dir input} Q {dir output}"
    f.write_text("return {\n pins {%s VDD {dir inout use power} VSS {dir inout use ground}}\n %s\n}\n" % (pins, extra))
    assert cellspec.ci_kind("x", str(f)) == want


def test_kind_of_a_multi_input_single_rail_cell_is_none(rundir):
    f = rundir / "spec.tcl"
    f.write_text("return {pins {A {dir input} S {dir input} Y {dir output} VDD {dir inout use power} "
                 "VSS {dir inout use ground}}}\n")
    assert cellspec.ci_kind("x", str(f)) is None


def test_budget_of_an_unknown_kind_refused(rundir):
    f = rundir / "project.tcl"
    f.write_text("return {items {} goals {} ci_budget {tel {max 1} gate {max 2}}}\n")
    with pytest.raises(cellspec.SpecError, match="ci_budget gate"):
        cellspec.ci_budget(f)
    f = rundir / "project2.tcl"
    f.write_text("return {items {} goals {} ci_budget {tel {min 1}}}\n")
    with pytest.raises(cellspec.SpecError, match="ci_budget tel"):
        cellspec.ci_budget(f)


@pytest.mark.parametrize("seconds,cpu", [(5.0, 3.0), (3.0, 5.0)], ids=["wall larger", "cpu larger"])
def test_core_seconds_the_larger_both_orders(rundir, seconds, cpu):
    """A test's core-seconds are the larger of its wall and CPU seconds, whichever it is
    (the smaller would be min for max), and so is its cell's tally."""
    assert cicost.core_seconds(rec("t::a", "test_drc", ["c_tel"], seconds, cpu)) == 5.0, \
        f"core-seconds of wall {seconds} and cpu {cpu} are 5"
    write(rundir, 1, [rec("t::a[c_tel]", "test_drc", ["c_tel"], seconds, cpu), rec("t::s", "test_x", [], cpu, seconds)])
    t = cicost.tally(cicost.read_run(rundir, [1]))
    assert t == {"cells": {"c_tel": {"drc": 5.0}}, "shared": {1: 5.0}}, t


@pytest.mark.parametrize("drc,lvs", [(9.0, 1.0), (1.0, 9.0)], ids=["drc costlier", "lvs costlier"])
def test_costliest_group_first_both_orders(drc, lvs):
    """The cell table's gate columns run from the costliest down, whichever it is."""
    t = {"cells": {"c_tel": {"drc": drc, "lvs": lvs}, "c_one": {"drc": 0.5, "lvs": 0.5}}, "shared": {1: 1.0}}
    head = next(ln for ln in cicost.render(t, KINDS, BUDGET, SHARED).splitlines() if ln.startswith("| cell |"))
    want = ["drc", "lvs"] if drc > lvs else ["lvs", "drc"]
    assert head.split(" | ")[4:] == [want[0], want[1] + " |"], f"costliest gate group first: {head}"
    back = cicost.parse(cicost.render(t, KINDS, BUDGET, SHARED))
    assert back["cells"]["c_tel"][1] == 10.0 and back["cells"]["c_one"][1] == 1.0, back


@pytest.mark.parametrize("damage", ["truncated", "empty file"])
def test_record_file_cut_short_fails(rundir, damage):
    """A record file cut mid-line (a worker killed) or empty: never a smaller cost."""
    line = json.dumps(rec("t::b", "test_drc", [], 2.0))
    write(rundir, 1, [rec("t::ok", "test_drc", [], 1.0), line[:len(line) // 2]] if damage == "truncated" else [])
    if damage == "empty file":
        (rundir / "1" / "gw0-1.jsonl").write_text("")
        with pytest.raises(cicost.CostError, match="stage 1 left no cost record"):
            cicost.read_run(rundir, [1])
        return
    with pytest.raises(cicost.CostError, match="not a cost record"):
        cicost.read_run(rundir, [1])


@pytest.mark.parametrize("ran,passes", [(2, True), (3, False), (1, False)],
                         ids=["as many", "a record lost", "a record extra"])
def test_records_counted_against_tests_run(rundir, ran, passes):
    """A stage's records against the number of tests its pytest ran: one fewer (a
    worker's records lost) or one more (left over) is a CostError, never a smaller or
    larger cost."""
    write(rundir, 1, [rec("t::a", "test_drc", [], 1.0), rec("t::b", "test_drc", [], 2.0)])
    if passes:
        assert len(cicost.read_run(rundir, [1], counts={1: ran})[1]) == 2
    else:
        with pytest.raises(cicost.CostError, match=f"stage 1: 2 cost record\\(s\\), pytest ran {ran} test"):
            cicost.read_run(rundir, [1], counts={1: ran})
