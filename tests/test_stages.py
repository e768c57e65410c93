"""CI in stages (scripts/stages.py, checks/cellspec.py stage, conftest's SETRO_STAGE):
every cell in one stage, the central ones those of the TEL chain; every test in one
stage; a damaged central cell stops CI at stage 1, the later stages not run; stages
1 and 2 without tests fail. Run with -s to see the runner's table."""
import csv
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import cellspec
import cicost
import conftest
from conftest import ROOT
from gatelib import case_file, repo_copy

_spec = importlib.util.spec_from_file_location("stages_runner", ROOT / "scripts" / "stages.py")
stages = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(stages)

SPEC = """return {
    pins {A {dir input} Q {dir output function IQ} VDD {dir inout use power} VSS {dir inout use ground}}
%s}
"""


def chain_types():
    """The chain's cells read apart from cellspec: the first word of each statement of
    chain/tel_chain.v (comments removed) that is a cell folder."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", cellspec.CHAIN.read_text(), flags=re.S)
    words = {s.split()[0] for s in text.split(";") if s.split()}
    return sorted(w for w in words if (ROOT / "cells" / w).is_dir())


def test_every_cell_in_one_stage():
    cells = cellspec.cells()
    central = cellspec.stage_cells("central")
    assert central and central == chain_types(), (central, chain_types())
    for c in cells:
        homes = [s for s in cellspec.STAGES if c in cellspec.stage_cells(s)]
        assert homes == [cellspec.stage(c)], (c, homes)
        if c not in central:
            held = bool(cellspec.state(c) or cellspec.constraints(c))
            assert cellspec.stage(c) == ("sequential" if held else "other"), c
    assert sorted(sum((cellspec.stage_cells(s) for s in cellspec.STAGES), [])) == cells
    print("stages: " + "; ".join(f"{s}: {', '.join(cellspec.stage_cells(s)) or 'none'}" for s in cellspec.STAGES))


@pytest.mark.parametrize("extra,want", [
    ("    state {IQ {set {A} reset {!A}}}\n", "sequential"),
    ("    constraints {{A VDD non_seq_setup_rising}}\n", "sequential"),
    ("", "other")], ids=["state", "constraints", "neither"])
def test_spec_classifies(rundir, extra, want):
    name = "stage_case_cell"   # a name of no cell: not in the chain
    assert name not in cellspec.cells()
    spec = rundir / "spec.tcl"
    spec.write_text(SPEC % extra)
    assert cellspec.stage(name, spec) == want


def test_unknown_stage_refused():
    with pytest.raises(cellspec.SpecError, match="no stage"):
        cellspec.stage_cells("block")


# conftest's selection on made-up cells: c central, s sequential, o other; k a kit cell.
KNOWN = {"c", "s", "o"}


SELECTION = [
    ("central", ["c"], "test_drc.py", {}, True),
    ("central", ["c"], "test_drc.py", {"cell": "c"}, True),
    ("central", ["c"], "test_drc.py", {"cell": "k"}, True),
    ("central", ["c"], "test_drc.py", {"cell": "s"}, False),
    ("central", ["c"], "test_cell_cases.py", {"row": {"cell": "o", "file": "x.mag"}}, False),
    ("central", ["c"], "test_block.py", {}, False),
    ("block", ["c", "s", "o"], "test_block_spec.py", {"cell": "s"}, True),
    ("block", ["c", "s", "o"], "test_drc.py", {}, False),
    ("sequential", ["s"], "test_drc.py", {"cell": "s"}, True),
    ("sequential", ["s"], "test_indep.py", {"case": ("s", "d")}, True),
    ("sequential", ["s"], "test_cell_cases.py", {"row": {"cell": "s"}}, True),
    ("sequential", ["s"], "test_drc.py", {}, False),
    ("sequential", ["s"], "test_drc.py", {"cell": "o"}, False),
    ("sequential", ["s"], "test_block.py", {"cell": "s"}, False),
    ("other", ["o"], "test_lvs.py", {"cell": "o"}, True),
    ("other", ["o"], "test_lvs.py", {"cell": "k"}, False)]


@pytest.mark.parametrize("stage,cells,module,params,keep", SELECTION,
                         ids=[f"{c[0]}-{n}-{'kept' if c[4] else 'left'}" for n, c in enumerate(SELECTION)])
def test_conftest_selection(stage, cells, module, params, keep):
    assert conftest.in_stage(stage, cells, module, params, KNOWN) is keep


def collect(stage):
    env = {k: v for k, v in os.environ.items() if not k.startswith(("PYTEST_", "SETRO_STAGE"))}
    if stage:
        env["SETRO_STAGE"] = stage
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", "tests"],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr
    return {ln for ln in p.stdout.splitlines() if "::" in ln}


def test_every_test_in_one_stage():
    """The stages with cells (and the block) split the whole collection, each test once;
    a stage without cells has no test (the runner does not call pytest for it)."""
    every = collect(None)
    seen = {}
    for _, name, title in stages.STAGES:
        if name != "block" and not cellspec.stage_cells(name):
            continue
        got = collect(name)
        assert got, f"stage {title}: no test"
        block = {t for t in got if re.match(r"tests/test_block[^/]*\.py::", t)}
        assert (block == got) if name == "block" else not block, f"stage {title}: block tests wrong"
        twice = {t: seen[t] for t in got if t in seen}
        assert not twice, f"stage {title}: tests already in another stage: {sorted(twice)[:5]}"
        seen.update(dict.fromkeys(got, name))
    assert set(seen) == every, f"in no stage: {sorted(every - set(seen))[:5]}"
    print(f"stages: {len(every)} tests, " + ", ".join(f"{s}: {list(seen.values()).count(s)}"
                                                      for _, s, _ in stages.STAGES))


# --- the runner on a copy of the repo ---

def runner(root, rundir, *args, jobs="1"):
    """scripts/stages.py on root with its own run folder (never this run's sign-off
    records) and none of this pytest's worker settings."""
    env = {k: v for k, v in os.environ.items() if not k.startswith(("PYTEST_", "SETRO_"))}
    env.update(TEST_JOBS=jobs, SETRO_TEST_RUN=str(rundir / "inner"))
    p = subprocess.run([sys.executable, str(ROOT / "scripts" / "stages.py"), "--root", str(root), *args],
                       env=env, capture_output=True, text=True)
    p.out = p.stdout + p.stderr
    return p


def drc_case(rundir):
    """(cell, its damaged .mag, the rule it breaks): the first central cell whose
    tests/cases/CELL/cases.tsv has a DRC case that must fail (a patch applied in rundir)."""
    for cell in cellspec.stage_cells("central"):
        f = ROOT / "tests" / "cases" / cell / "cases.tsv"
        if f.is_file():
            with f.open(newline="") as fh:
                for row in csv.DictReader((ln for ln in fh if not ln.startswith("#")), delimiter="\t"):
                    if row["gate"] == "drc" and row["expect"].startswith("fail"):
                        return cell, case_file(cell, row["file"], rundir / "case"), row["expect"].partition(":")[2]
    pytest.fail("no central cell has a failing DRC case in tests/cases/CELL/cases.tsv")


def rows(out):
    """The runner's table: {stage number or 'sign-off': (result, time text)}."""
    got = {}
    for n, _, title in stages.STAGES:
        m = re.search(rf"^{n} {title}\s+(passed|FAILED|not run)\s+(\d+(?:\.\d)? s|\d+ min \d+\.\d s)", out, re.M)
        assert m, f"no table row with a time for stage {n}\n{out[-3000:]}"
        got[n] = m.groups()
    return got


def quick(cells):
    """A pytest selection of the single-cell DRC gate on the given cells only."""
    return f"-k 'test_our_cell_clean and ({' or '.join(cells)})'"


def test_damaged_central_cell_stops_ci_at_stage_1(rundir):
    cell, mag, rule = drc_case(rundir)
    copy = repo_copy(rundir / "copy")
    shutil.copy2(mag, copy / "cells" / cell / f"{cell}.mag")
    p = runner(copy, rundir, "--pytest-args", quick([cell]))
    print("\n".join(p.out.splitlines()[-9:]))
    assert p.returncode != 0, p.out[-3000:]
    assert "== CI stage 1 of 4: central cells ==" in p.out and "CI stopped at stage 1" in p.out, p.out[-3000:]
    assert f"test_our_cell_clean[{cell}]" in p.out, p.out[-3000:]
    assert not rule or rule in p.out, f"DRC did not name {rule}\n{p.out[-3000:]}"
    t = rows(p.out)
    assert t[1][0] == "FAILED" and all(t[n][0] == "not run" for n in (2, 3, 4)), t
    assert "== CI stage 2 of" not in p.out
    assert re.search(r"^sign-off check\s+not run", p.out, re.M), p.out[-2000:]
    print(f"stages: {cell} with {mag.name}: CI stopped at stage 1, the rest not run")


def test_clean_copy_passes_stage_1(rundir):
    """The same selection on the clean copy passes; stages 3 and 4 run their first
    cell's DRC gate, or pass having no cell."""
    cell, _, _ = drc_case(rundir)
    copy = repo_copy(rundir / "copy")
    firsts = [cell] + [c for s in cellspec.STAGES[1:] for c in cellspec.stage_cells(s)[:1]]
    p = runner(copy, rundir, "--stages", "1,3,4", "--no-signoff", "--pytest-args", quick(firsts))
    print("\n".join(p.out.splitlines()[-9:]))
    assert p.returncode == 0 and "CI stopped" not in p.out, p.out[-3000:]
    t = rows(p.out)
    assert t[1][0] == t[3][0] == t[4][0] == "passed" and t[2][0] == "not run", t
    for n, name, title in stages.STAGES[2:]:
        if not cellspec.stage_cells(name):
            assert f"stage {n} of 4 ({title}): has no cells: passes" in p.out, p.out[-3000:]
    # the cost per cell: each selected cell charged its DRC test, in a table of the run
    cost = p.out.split("== CI cost (core-seconds) ==", 1)
    assert len(cost) == 2, p.out[-3000:]
    tl = cicost.parse(cost[1].split("== CI stages ==")[0], "the run's cost table")
    assert set(tl["cells"]) == set(firsts), tl
    assert all(v[1] > 0 for v in tl["cells"].values()), tl
    # the records in the inner run's own folder (a staged run on this repo, as a test
    # starts one, must not clear the records of the run it is part of)
    assert list((rundir / "inner" / "ci_cost" / "1").glob("*.jsonl")), list((rundir / "inner").iterdir())
    ran = [1] + [n for n, name, _ in stages.STAGES[2:] if cellspec.stage_cells(name)]
    assert set(tl["shared"]) == {f"stage {n} shared tests" for n in ran}, tl
    # every record names the staged run's own command (the committed sign-off is compared
    # with a fresh `make test` through it)
    runs = {json.loads(f.read_text())["run"] for f in (rundir / "inner" / "signoff").rglob("*.json")}
    assert runs and all(r.startswith("Run: `python3 scripts/stages.py --root ")
                        and " --stages 1,3,4 --no-signoff --pytest-args " in r for r in runs), runs


def test_cost_records_garbled_fail(rundir):
    """A run whose tests leave cost records that do not read fails, though every test
    passed: the cost per cell is part of its record."""
    cell, _, _ = drc_case(rundir)
    copy = repo_copy(rundir / "copy")
    conf = copy / "tests" / "conftest.py"
    text = conf.read_text()
    assert text.count('"seconds": round(time.monotonic() - t0, 3),') == 1
    conf.write_text(text.replace('"seconds": round(time.monotonic() - t0, 3),', '"seconds": "garbled",'))
    p = runner(copy, rundir, "--stages", "1", "--no-signoff", "--pytest-args", quick([cell]))
    print("\n".join(p.out.splitlines()[-4:]))
    assert p.returncode != 0 and "CI failed: the cost per cell does not tally" in p.out, p.out[-3000:]
    assert "not a cost record" in p.out and rows(p.out)[1][0] == "passed", p.out[-3000:]


@pytest.mark.parametrize("stage", ["1", "2"])
def test_stage_without_tests_fails(rundir, stage):
    """Stage 1 or 2 that collects no test has failed (pytest exit 5 is no pass there)."""
    p = runner(ROOT, rundir, "--stages", stage, "--no-signoff", "--pytest-args", "-k no_test_is_named_this")
    assert p.returncode != 0 and f"CI stopped at stage {stage}" in p.out and "ran no test" in p.out, p.out[-3000:]
    assert rows(p.out)[int(stage)][0] == "FAILED"


@pytest.mark.parametrize("args,env,msg", [
    (["--stages", "5"], {}, "stages: error: --stages 5"),
    (["--stages", "one"], {}, "stages: error: --stages one"),
    (["--root", "RUNDIR"], {}, "not a SETRO repo"),
    ([], {"TEST_JOBS": "0"}, "stages: error: TEST_JOBS=0"),
    ([], {"PDK_ROOT": "/nonexistent"}, "stages: nokit")], ids=["stage 5", "not a number", "root", "jobs", "nokit"])
def test_bad_input(rundir, args, env, msg):
    e = {k: v for k, v in os.environ.items() if not k.startswith(("PYTEST_", "SETRO_"))}
    e.update(SETRO_TEST_RUN=str(rundir / "inner"), **env)
    args = [str(rundir) if x == "RUNDIR" else x for x in args]   # an empty folder
    p = subprocess.run([sys.executable, str(ROOT / "scripts" / "stages.py"), *args], env=e,
                       capture_output=True, text=True)
    assert p.returncode != 0 and msg in p.stdout + p.stderr and "Traceback" not in p.stderr, p.stdout + p.stderr


# --- the runner's verdict, stage by stage, on a made-up pytest (cheap: no test runs) ---

# One made-up cell a stage; the runner reads the stages of a cellspec it loads by path.
FAKE_CELLS = {"central": ["c_central"], "sequential": ["c_seq"], "other": ["c_other"]}


class FakeSpecError(Exception):
    pass


def fake_cellspec(broken=None, empty=()):
    """A cellspec of one made-up cell a stage; broken: the stage whose spec does not read;
    empty: stages without cells."""
    import types

    def stage_cells(name):
        if name == broken:
            raise FakeSpecError(f"cells/c_{name}/spec.tcl: does not read")
        return [] if name in empty else FAKE_CELLS[name]
    return types.SimpleNamespace(cells=lambda: sum(FAKE_CELLS.values(), []), stage_cells=stage_cells,
                                 ci_kind=lambda c: "tel", SpecError=FakeSpecError)


@pytest.fixture
def fake_run(rundir, monkeypatch):
    """run(codes, *args): scripts/stages.py's main in this process, each stage's pytest
    made up (a process whose output and exit code are given by stage name: default 0,
    one test passed, one cost record left unless no_cost names the stage; claims: the
    number of tests its summary says it ran, None for no summary line, records: the
    records it leaves), the sign-off check made up (exit code
    codes["signoff"], default 0). Returns (exit code, output, the stage names pytest ran
    for, whether the sign-off ran)."""
    import types
    monkeypatch.setenv("SETRO_TEST_RUN", str(rundir / "inner"))
    monkeypatch.setenv("TEST_JOBS", "1")
    for k in ("SETRO_STAGE", "SETRO_COST_DIR", "SETRO_RUN_COMMAND"):
        monkeypatch.delenv(k, raising=False)

    def run(codes, *args, capsys, broken=None, no_cost=(), empty=(), claims=None, records=None):
        ran, signed = [], []
        real_load = stages.load
        monkeypatch.setattr(stages, "load", lambda path, name: fake_cellspec(broken, empty) if name == "cellspec"
                            else real_load(path, name))

        class Pytest:
            """A made-up pytest run of one stage: its output lines and exit code."""
            def __init__(self, args, cwd, env, **kw):
                st = env["SETRO_STAGE"]
                ran.append(st)
                if st not in no_cost:
                    d = Path(env["SETRO_COST_DIR"])
                    d.mkdir(parents=True, exist_ok=True)
                    cells = [] if st == "block" else FAKE_CELLS[st]
                    (d / "main-1.jsonl").write_text("".join(
                        json.dumps({"test": f"t::{st}{i}", "module": "test_drc", "cells": cells, "seconds": 1.0,
                                    "cpu": 0.5}) + "\n" for i in range((records or {}).get(st, 1))))
                self.rc = codes.get(st, 0)
                n = (claims or {}).get(st, 1)
                summary = {0: f"{n} passed, 2 deselected", 1: "1 failed", 5: "2 deselected"}.get(self.rc, "1 error")
                self.stdout = iter([f"made-up pytest of stage {st}\n"]
                                   + ([f"FAILED tests/test_x.py::test_{st} - AssertionError\n"] if self.rc == 1 else [])
                                   + ([] if n is None else [f"======== {summary} in 0.10s ========\n"]))

            def wait(self):
                return self.rc

        def sub_run(cmd, **kw):
            assert "signoff.py" in " ".join(map(str, cmd)), cmd
            signed.append(True)
            return types.SimpleNamespace(returncode=codes.get("signoff", 0))
        monkeypatch.setattr(stages, "subprocess", types.SimpleNamespace(run=sub_run, Popen=Pytest,
                                                                        PIPE=None, STDOUT=None))
        rc = stages.main(list(args))
        return rc, capsys.readouterr().out, ran, bool(signed)
    return run


ORDER = ["central", "block", "sequential", "other"]


def test_every_stage_passing_runs_all_then_signoff(fake_run, capsys):
    rc, out, ran, signed = fake_run({}, capsys=capsys)
    assert rc == 0 and ran == ORDER and signed, (rc, ran, signed, out[-2000:])
    t = rows(out)
    assert all(t[n][0] == "passed" for n in (1, 2, 3, 4)), t
    assert re.search(r"^sign-off check\s+passed", out, re.M) and "CI passed: every stage run passed" in out, out


@pytest.mark.parametrize("failing", [1, 2, 3, 4])
def test_one_stage_failing_stops_the_rest(fake_run, capsys, failing):
    """One stage failing while every other would pass: the stages after it and the
    sign-off check are not run, CI fails there; those before it ran and passed."""
    rc, out, ran, signed = fake_run({ORDER[failing - 1]: 1}, capsys=capsys)
    assert ran == ORDER[:failing], f"stage {failing} failed: no later stage runs: ran {ran}"
    assert rc == 1 and not signed, (rc, signed)
    t = rows(out)
    assert t[failing][0] == "FAILED" and all(t[n][0] == "passed" for n in range(1, failing)), t
    assert all(t[n][0] == "not run" for n in range(failing + 1, 5)), t
    assert re.search(r"^sign-off check\s+not run", out, re.M), out[-2000:]
    assert f"CI stopped at stage {failing} " in out and "1 test(s) failed" in out, out[-2000:]


@pytest.mark.parametrize("code,why", [(5, "pytest ran no test"), (2, "pytest exit 2"), (3, "pytest exit 3"),
                                      (4, "pytest exit 4")], ids=["no test", "interrupted", "crash", "usage"])
@pytest.mark.parametrize("stage", [1, 3])
def test_stage_exit_other_than_0_fails(fake_run, capsys, code, why, stage):
    """pytest's exit 0 alone passes a stage: no test run (5), interrupted (2), an
    internal error (3) or a usage error (4) each stop CI there with the reason."""
    rc, out, ran, signed = fake_run({ORDER[stage - 1]: code}, capsys=capsys)
    assert rc == 1 and ran == ORDER[:stage] and not signed, (rc, ran)
    assert f"CI stopped at stage {stage} " in out and why in out, out[-2000:]


def test_signoff_failing_fails_ci(fake_run, capsys):
    rc, out, ran, signed = fake_run({"signoff": 1}, capsys=capsys)
    assert rc == 1 and ran == ORDER and signed
    assert re.search(r"^sign-off check\s+FAILED", out, re.M) and "CI stopped at the sign-off check" in out, out


@pytest.mark.parametrize("broken", ["central", "sequential"])
def test_spec_not_reading_stops_ci(fake_run, capsys, broken):
    """A stage whose cells' spec does not read fails (never passes as "no cells"); the
    later stages are not run."""
    rc, out, ran, signed = fake_run({}, capsys=capsys, broken=broken)
    n = ORDER.index(broken) + 1
    assert rc == 1 and ran == [s for s in ORDER[:n] if s != broken] and not signed, (rc, ran)
    assert rows(out)[n][0] == "FAILED" and "a spec does not read" in out and "does not read" in out, out[-2000:]


def test_stage_without_cost_record_fails(fake_run, capsys):
    """Every stage passing, but one left no cost record: CI fails (its cost does not tally)."""
    rc, out, ran, signed = fake_run({}, capsys=capsys, no_cost=("sequential",))
    assert rc == 1 and ran == ORDER, (rc, ran)
    assert "CI failed: the cost per cell does not tally" in out and "stage 3 left no cost record" in out, out[-2000:]


@pytest.mark.parametrize("case", ["all passed", "stage 4 failed", "sign-off failed", "pytest args"])
def test_times_written_only_after_a_full_pass(fake_run, capsys, rundir, case):
    """--times writes the CI time record only after every stage and the sign-off passed
    on the whole selection; one item failing (the last stage, the sign-off) or a
    selection (--pytest-args) leaves none."""
    f = rundir / "ci_time.md"
    codes = {"stage 4 failed": {"other": 1}, "sign-off failed": {"signoff": 1}}.get(case, {})
    extra = ["--pytest-args", "-k drc"] if case == "pytest args" else []
    rc, out, ran, signed = fake_run(codes, "--times", str(f), *extra, capsys=capsys)
    if case == "all passed":
        assert rc == 0 and f.is_file(), out[-2000:]
        text = f.read_text()
        assert "total: " in text and "on 1 pytest process with NUM_CORES=" in text and cicost.HEAD in text, text
        assert cicost.parse(text)["cells"].keys() == {"c_central", "c_seq", "c_other"}
    else:
        assert not f.exists(), f"{case}: no CI time record: {out[-1500:]}"


@pytest.mark.parametrize("empty,passes", [("central", False), ("sequential", True), ("other", True)])
def test_stage_without_cells(fake_run, capsys, empty, passes):
    """A cell stage without cells: stages 3 and 4 pass without pytest, the rest run; CI
    without central cells fails at stage 1 and runs nothing."""
    rc, out, ran, signed = fake_run({}, capsys=capsys, empty=(empty,))
    n = ORDER.index(empty) + 1
    assert rows(out)[n][0] == ("passed" if passes else "FAILED"), out[-2000:]
    if passes:
        assert rc == 0 and ran == [s for s in ORDER if s != empty] and signed, (rc, ran)
        assert f"stage {n} of 4 ({stages.STAGES[n - 1][2]}): has no cells: passes" in out
    else:
        assert rc == 1 and ran == [] and not signed and "CI stopped at stage 1" in out, (rc, ran)


@pytest.mark.parametrize("claims,records", [(2, 1), (1, 2)], ids=["a record lost", "a record extra"])
def test_stage_records_other_than_its_tests_fail(fake_run, capsys, claims, records):
    """Every stage passing, but one stage's pytest ran another number of tests than it
    left cost records (a worker's records lost, or another run's left over): CI fails,
    its cost does not tally."""
    rc, out, ran, signed = fake_run({}, capsys=capsys, claims={"sequential": claims}, records={"sequential": records})
    assert rc == 1 and ran == ORDER, (rc, ran, out[-1500:])
    assert "CI failed: the cost per cell does not tally" in out and \
        f"stage 3: {records} cost record(s), pytest ran {claims} test(s)" in out, out[-2000:]


def test_tests_run_of_a_summary():
    """The count of tests run from pytest's summary line: every outcome of a test that
    ran, never the deselected ones or the warnings."""
    for line, n in [("==== 3 passed, 1 xfailed, 9 deselected, 2 warnings in 2.10s (0:00:02) ====", 4),
                    ("= 1 failed, 2 passed, 1 error in 0.5s =", 4), ("==== no tests ran in 0.01s ====", 0),
                    ("==== 2 errors in 0.3s ====", 2)]:
        m = stages.SUMMARY.match(line)
        assert m and stages.tests_run(m[1]) == n, (line, m and m[1])
    assert not stages.SUMMARY.match("tests/test_x.py::test_a PASSED [ 50%]")


def test_stage_without_summary_line_fails(fake_run, capsys):
    """A stage's pytest that exits 0 but prints no summary line (cut short) has not shown
    what it ran: the stage fails, the later ones are not run."""
    rc, out, ran, signed = fake_run({}, capsys=capsys, claims={"block": None})
    assert rc == 1 and ran == ORDER[:2] and not signed, (rc, ran)
    assert "CI stopped at stage 2 " in out and "pytest printed no summary line" in out, out[-2000:]
