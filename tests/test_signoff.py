"""scripts/signoff.py: the sign-off tables from a run's records (a row per cell, a
column per gate; a row per item of the statement of work a test proved), under
the run line of that run, compared with the committed reports/signoff.md. The
comparison of this run's own records runs after pytest (make test); here the
comparison itself is shown to catch a moved figure, a gate that left no record,
an item gone, a record of another run, of another gate or of no known item, and
a damaged sign-off text, on records made in the run folder."""
import importlib.util
import json

import pytest

import signoff as records   # tests/signoff.py: the recorders
from conftest import CELLS, ROOT

# scripts/signoff.py by path: tests/signoff.py (the records) has the same name
_spec = importlib.util.spec_from_file_location("signoff_table", ROOT / "scripts" / "signoff.py")
signoff = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(signoff)


# Run lines of two runs of one command on two commits, and one of another command.
RUN_A = "Run: `make test` on commit 0123456789ab."
RUN_B = "Run: `make test` on commit ba9876543210 with uncommitted changes to tests/test_x.py."
RUN_OTHER = "Run: `python3 -m pytest tests/test_leak.py` on commit 0123456789ab."
# Items of project.tcl and the tests that prove them (its gate), as a run records them.
CORNERS = ("make_corners", "tests/test_corners.py::test_corner_files")
LEAK = ("leak_bench", "tests/test_leak.py::test_report_current")


def write_records(folder, figure="ok", run=RUN_A):
    folder.mkdir(parents=True, exist_ok=True)
    for c in CELLS:
        for g, _ in signoff.GATES:
            (folder / f"{c}.{g}.json").write_text(json.dumps({"cell": c, "gate": g, "figure": figure, "run": run}))
    return folder


def write_item(folder, item, gate, figure, part="", run=RUN_A):
    """An item record as tests/signoff.py record_item writes it (gate: the test node)."""
    (folder / "items").mkdir(parents=True, exist_ok=True)
    f = folder / "items" / (item + (f"--{part}" if part else "") + ".json")
    f.write_text(json.dumps({"item": item, "part": part, "gate": gate, "figure": figure, "run": run}))
    return f


def with_items(folder, run=RUN_A):
    """Cell records and two items: one recorded once, one per cell (parts)."""
    write_records(folder, run=run)
    write_item(folder, CORNERS[0], CORNERS[1], "12 files", run=run)
    for c in CELLS[:2]:
        write_item(folder, LEAK[0], f"{LEAK[1]}[{c}]", "NED 1.0 %", part=c, run=run)
    return folder


def run(*args):
    return signoff.main([str(a) for a in args])


def test_complete_and_equal_passes(rundir, capsys):
    recs = write_records(rundir / "recs")
    out = rundir / "signoff.md"
    assert run("--records", recs, "--out", out) == 0
    assert run("--check", "--records", recs, "--out", out) == 0
    assert "PASS" in capsys.readouterr().out
    text = out.read_text()
    for c in CELLS:
        assert f"| {c} |" in text


def test_moved_figure_fails(rundir, capsys):
    recs = write_records(rundir / "recs")
    out = rundir / "signoff.md"
    assert run("--records", recs, "--out", out) == 0
    c, g = CELLS[-1], signoff.GATES[0][0]
    (recs / f"{c}.{g}.json").write_text(json.dumps({"cell": c, "gate": g, "figure": "1 marker", "run": RUN_A}))
    assert run("--check", "--records", recs, "--out", out) == 1
    assert "differs from the committed" in capsys.readouterr().out
    print(f"signoff: {c} {g} figure moved: caught")


def test_missing_gate_fails(rundir, capsys):
    recs = write_records(rundir / "recs")
    out = rundir / "signoff.md"
    c, g = CELLS[0], signoff.GATES[-1][0]
    (recs / f"{c}.{g}.json").unlink()
    assert run("--records", recs, "--out", out) == 1
    assert run("--check", "--records", recs, "--out", out) == 1
    assert "missing" in capsys.readouterr().out
    print(f"signoff: no {g} record for {c}: caught")


def test_no_records_fails(rundir):
    assert run("--check", "--records", rundir / "none", "--out", rundir / "x.md") == 1


# --- the Liberty columns: delay arcs only, each edge they have; timing checks apart ---

def lib_text(setup_rise=0.5):
    """A Liberty of one cell (any name serves): a setup check larger than any delay, an
    arc with a rise table only, one with a fall table only."""
    def tab(kind, v):
        return f'{kind} (T) {{ index_1 ("0.0186, 0.1"); index_2 ("0.001, 0.01"); values ("{v}, 1", "1, 1"); }}'
    return f"""library (l) {{
  cell ("acell") {{
    area : 10.5;
    pin (A) {{ direction : input;
      timing () {{ related_pin : "CK"; timing_type : non_seq_setup_rising;
        {tab("rise_constraint", setup_rise)} {tab("fall_constraint", 0.02)} }} }}
    pin (Q) {{ direction : output;
      timing () {{ related_pin : "D"; {tab("cell_rise", 0.1)} {tab("rise_transition", 0.03)} }}
      timing () {{ related_pin : "DN"; {tab("cell_fall", 0.12)} {tab("fall_transition", 0.03)} }} }}
  }}
}}
"""


def test_liberty_figures_delay_arcs_only(rundir):
    f = rundir / "l.lib"
    f.write_text(lib_text())
    lib = signoff.libcompare.read(f)
    assert signoff.liberty_figures(lib, "acell") == ("10.5000 um2", "120.0 ps (DN->Q fall)")
    assert signoff.liberty_checks(lib, "acell") == [("A", "CK", "non_seq_setup_rising", 0.5, 0.02)]
    print("sign-off: a setup check is not an arc; arcs with one edge: the slowest edge taken")


def test_moved_timing_check_fails(rundir, capsys, monkeypatch):
    """The timing-check table is part of the compared table: a check that moved fails."""
    f = rundir / "l.lib"
    f.write_text(lib_text())
    monkeypatch.setattr(signoff, "TYP_LIB", f)
    monkeypatch.setattr(signoff.cellspec, "cells", lambda: ["acell"])
    recs = rundir / "recs"
    recs.mkdir()
    for g, _ in signoff.GATES:
        (recs / f"acell.{g}.json").write_text(json.dumps({"cell": "acell", "gate": g, "figure": "ok", "run": RUN_A}))
    out = rundir / "signoff.md"
    assert run("--records", recs, "--out", out) == 0
    assert "| acell | A | CK | non_seq_setup_rising | 500.0 ps | 20.0 ps |" in out.read_text()
    assert run("--check", "--records", recs, "--out", out) == 0
    f.write_text(lib_text(setup_rise=0.5001))
    assert run("--check", "--records", recs, "--out", out) == 1
    assert "differs from the committed" in capsys.readouterr().out
    print("sign-off: a setup time moved by 0.1 ps: caught")


# --- the item table and the run line ---------------------------------------------

def test_item_table_and_run_line(rundir):
    """Each recorded item a row (its gate without parameters; parts joined, per cell);
    the run line the records'; parse() reads back what was written."""
    recs = with_items(rundir / "recs")
    out = rundir / "signoff.md"
    assert run("--records", recs, "--out", out) == 0
    so = signoff.parse(out.read_text())
    assert so["run"][:2] == ("make test", "0123456789ab")
    assert so["items"] == {CORNERS[0]: (CORNERS[1], "12 files"),
                           LEAK[0]: (LEAK[1], "; ".join(f"{c}: NED 1.0 %" for c in CELLS[:2]))}
    assert sorted(so["cells"]) == sorted(signoff.cellspec.cells())
    assert all(v == "ok" for g, v in so["cells"][CELLS[0]].items() if g not in ("area", "delay"))
    print(f"sign-off: {len(so['items'])} items, run line {RUN_A}")


def test_fresh_run_on_another_commit_equals(rundir, capsys):
    """--check reads the run lines apart from the commit: the same records of a run on
    another commit (with uncommitted changes) pass; of another command fail."""
    out = rundir / "signoff.md"
    assert run("--records", with_items(rundir / "a"), "--out", out) == 0
    assert run("--check", "--records", with_items(rundir / "b", run=RUN_B), "--out", out) == 0
    assert run("--check", "--records", with_items(rundir / "c", run=RUN_OTHER), "--out", out) == 1
    assert "differs from the committed" in capsys.readouterr().out
    print("sign-off: another commit equals; another command differs: caught")


@pytest.mark.parametrize("case", ["item gone", "item figure moved", "item part gone"])
def test_item_changes_fail_check(rundir, capsys, case):
    recs = with_items(rundir / "recs")
    out = rundir / "signoff.md"
    assert run("--records", recs, "--out", out) == 0
    if case == "item gone":
        (recs / "items" / f"{CORNERS[0]}.json").unlink()
    elif case == "item figure moved":
        write_item(recs, CORNERS[0], CORNERS[1], "11 files")
    else:
        (recs / "items" / f"{LEAK[0]}--{CELLS[0]}.json").unlink()
    assert run("--check", "--records", recs, "--out", out) == 1
    assert "differs from the committed" in capsys.readouterr().out
    print(f"sign-off: {case}: caught")


def run_over_earlier(rundir, recs):
    """scripts/signoff.py on recs writing over an earlier signoff.md: (its exit or SystemExit
    text, the output path), so a test can say the earlier text is still there."""
    out = rundir / "signoff.md"
    out.write_text("earlier\n")
    try:
        rc = run("--records", recs, "--out", out)
    except SystemExit as e:
        rc = str(e)
    return rc, out


@pytest.mark.parametrize("case", ["unknown item", "another gate", "no test", "two runs", "no run line",
                                  "run not a run line", "figure with a bar", "not json"])
def test_bad_records_fail(rundir, capsys, case):
    """Records that cannot make a true table: each fails, none written over the output."""
    recs = with_items(rundir / "recs")
    if case == "unknown item":
        write_item(recs, "chip.nosuch", CORNERS[1], "x")
    elif case == "another gate":
        write_item(recs, CORNERS[0], "tests/test_leak.py::test_recompute", "12 files")
    elif case == "no test":
        write_item(recs, CORNERS[0], "", "12 files")
    elif case == "two runs":
        write_item(recs, CORNERS[0], CORNERS[1], "12 files", run=RUN_B)
    elif case == "no run line":
        f = recs / f"{CELLS[0]}.drc.json"
        f.write_text(json.dumps({k: v for k, v in json.loads(f.read_text()).items() if k != "run"}))
    elif case == "run not a run line":
        write_item(recs, CORNERS[0], CORNERS[1], "12 files", run="make test")
    elif case == "figure with a bar":
        write_item(recs, CORNERS[0], CORNERS[1], "12 | 13 files")
    else:
        (recs / "items" / f"{CORNERS[0]}.json").write_text("{not json")
    rc, out = run_over_earlier(rundir, recs)
    assert rc not in (0, None) and out.read_text() == "earlier\n", rc
    print(f"sign-off: {case}: {rc if isinstance(rc, str) else capsys.readouterr().out.strip().splitlines()[-1]}")


def damaged(text, case):
    """The sign-off text damaged one way (each must fail parse())."""
    lines = text.splitlines()
    if case == "run line missing":
        return "\n".join(l for l in lines if not l.startswith("Run: "))
    if case == "two run lines":
        return text.replace("\n\nWritten by", f"\n{RUN_B}\n\nWritten by", 1)
    if case == "item table removed":
        return "\n".join(lines[:lines.index(signoff.ITEMS_TITLE)])
    if case == "item section title changed":
        return text.replace(signoff.ITEMS_TITLE, "## Items")
    if case == "item header garbled":
        return text.replace(signoff.ITEM_HEAD, "| item | figure |")
    if case == "item row garbled":
        return text.replace(f"| {CORNERS[0]} | {CORNERS[1]} |", f"| {CORNERS[0]} {CORNERS[1]} |")
    if case == "item row twice":
        row = next(l for l in lines if l.startswith(f"| {CORNERS[0]} |"))
        return text.replace(row, row + "\n" + row)
    if case == "cell table removed":
        return text.replace(signoff.CELL_HEAD, "| cell | DRC |")
    if case == "cell row garbled":
        return text.replace(f"| {CELLS[0]} | ok | ok |", f"| {CELLS[0]} | ok |")
    raise AssertionError(case)


DAMAGES = ["run line missing", "two run lines", "item table removed", "item section title changed",
           "item header garbled", "item row garbled", "item row twice", "cell table removed", "cell row garbled"]


@pytest.mark.parametrize("case", DAMAGES)
def test_damaged_text_does_not_parse(rundir, case):
    recs = with_items(rundir / "recs")
    out = rundir / "signoff.md"
    assert run("--records", recs, "--out", out) == 0
    text = out.read_text()
    bad = damaged(text, case)
    assert bad != text, case
    with pytest.raises(ValueError) as e:
        signoff.parse(bad)
    print(f"sign-off text with {case}: {e.value}")


# --- the recorders (tests/signoff.py) ------------------------------------------------

@pytest.fixture
def recorder(rundir, monkeypatch):
    """tests/signoff.py writing into this test's run folder."""
    monkeypatch.setattr(records, "RECORDS", rundir / "recs")
    monkeypatch.setattr(records, "ITEMS", rundir / "recs" / "items")
    return rundir / "recs"


def test_record_item_names_its_test(recorder, monkeypatch):
    """record_item writes the running test as the gate and this run's line; a record
    from a test other than the item's gate fails the table."""
    monkeypatch.setenv("PYTEST_CURRENT_TEST", "test_corners.py::test_corner_files (call)")
    records.record_item(CORNERS[0], "12 files")
    r = json.loads((recorder / "items" / f"{CORNERS[0]}.json").read_text())
    assert r["gate"] == CORNERS[1] and r["figure"] == "12 files" and r["run"] == records.run_line()
    assert len(signoff.runline.find(r["run"])) == 1
    monkeypatch.setenv("PYTEST_CURRENT_TEST", "tests/test_leak.py::test_recompute[x] (call)")
    records.record_item(CORNERS[0], "12 files")
    assert signoff.item_rows(signoff.read_records(recorder)[1], {CORNERS[0]: {"gate": CORNERS[1]}})[1]
    print(f"record_item: gate {r['gate']}, {r['run']}")


def test_record_case_records_the_planted_fault(recorder, monkeypatch):
    """A case row of a planted fault (its cell's faults.tsv), caught, records the fault's item;
    the same row expected to pass, or any other row, records nothing."""
    monkeypatch.setenv("PYTEST_CURRENT_TEST", "tests/test_cell_cases.py::test_case[x] (call)")
    _, items = signoff.cellspec.statement_of_work(signoff.PROJECT)
    name, (cell, file, gate) = next(iter(signoff.cellspec.fault_cases().items()))
    it = items[name]
    records.record_case({"cell": cell, "file": file, "gate": gate, "expect": "pass"}, "passes")
    records.record_case({"cell": cell, "file": "other.mag", "gate": gate, "expect": "fail"}, "caught")
    assert not (recorder / "items").exists()
    records.record_case({"cell": cell, "file": file, "gate": gate, "expect": "fail"}, "unlike the model")
    r = json.loads((recorder / "items" / f"{name}.json").read_text())
    assert r["item"] == name and f"{cell}/{file}" in r["figure"] and signoff.gate_named(r["gate"], it["gate"])
    print(f"record_case: {name}: {r['figure']}")


# --- the gate matrix's cases of the sign-off ----------------------------------------

# The corners the per-corner gates record (test_char, test_indep: typ and slow, as CI
# judges them), for their record names (liberty_{corner}, indep_{corner}).
RECORD_CORNERS = ("typ", "slow")


def recorded_gates():
    """The gate names the tests record under (each call record(cell, GATE, ...) of tests/test_*.py),
    read from their sources apart from scripts/signoff.py's columns."""
    import re
    out = []
    for f in sorted(ROOT.glob("tests/test_*.py")):
        for m in re.finditer(r"\brecord\(cell, f?\"([\w{}]+)\"", f.read_text()):
            name = m.group(1)
            out += [name.replace("{corner}", c) for c in RECORD_CORNERS] if "{corner}" in name else [name]
    assert out, "no test records a gate"
    return out


def test_every_recorded_gate_is_a_column():
    """Every gate a test records under is a column of the sign-off (a record under no
    column would never be read), and every column is a gate some test records."""
    got = recorded_gates()
    cols = [g for g, _ in signoff.GATES]
    assert len(set(got)) == len(got), f"a gate recorded by two tests: {got}"
    assert sorted(got) == sorted(cols), f"every gate the tests record is a column of the sign-off: {got} / {cols}"


def write_recorded(folder, gates, run=RUN_A):
    folder.mkdir(parents=True, exist_ok=True)
    for c in CELLS:
        for g in gates:
            (folder / f"{c}.{g}.json").write_text(json.dumps({"cell": c, "gate": g, "figure": f"{g} ok", "run": run}))
    return folder


@pytest.mark.parametrize("gate", recorded_gates())
def test_one_gate_missing_fails(rundir, capsys, gate):
    """Every record of a run but one cell's one gate: that cell's column alone shows
    "missing", the table is written but the run fails, and --check fails on it."""
    cell = CELLS[-1]
    recs = write_recorded(rundir / "recs", recorded_gates())
    out = rundir / "signoff.md"
    assert run("--records", recs, "--out", out) == 0, capsys.readouterr().out
    assert run("--check", "--records", recs, "--out", out) == 0
    (recs / f"{cell}.{gate}.json").unlink()
    assert run("--records", recs, "--out", rundir / "fresh.md") == 1, capsys.readouterr().out
    so = signoff.parse((rundir / "fresh.md").read_text())
    gaps = [(c, g) for c, row in so["cells"].items() for g, v in row.items() if v == "missing"]
    assert gaps == [(cell, gate)], f"{cell} without a {gate} record shows missing in its column alone: {gaps}"
    assert run("--check", "--records", recs, "--out", out) == 1
    assert "1 gate result(s) missing" in capsys.readouterr().out
    print(f"sign-off: {cell} without its {gate} record: missing, caught")


@pytest.mark.parametrize("case", ["gate of no column", "cell not under cells"])
def test_record_the_table_has_no_place_for_fails(rundir, capsys, case):
    """A record of a gate that is no column, or of a cell not under cells/, is not
    dropped: the run fails and names it (a renamed gate would otherwise leave a figure
    no table shows)."""
    recs = write_recorded(rundir / "recs", [g for g, _ in signoff.GATES])
    cell, gate = (CELLS[0], "drc_rows") if case == "gate of no column" else ("acell_nosuch", "drc")
    (recs / f"{cell}.{gate}.json").write_text(json.dumps({"cell": cell, "gate": gate, "figure": "0", "run": RUN_A}))
    rc, out = run_over_earlier(rundir, recs)
    text = rc if isinstance(rc, str) else capsys.readouterr().out
    assert rc not in (0, None) and (gate if case == "gate of no column" else cell) in text, \
        f"a record of a {case} fails the sign-off: {rc} {text[-500:]}"
    assert out.read_text() == "earlier\n"


def arcs_lib(first, second):
    """A Liberty of one cell with two arcs (A->Y and B->Y), each a rise and a fall table:
    first and second give each arc's (rise, fall) first point in ns."""
    def tab(kind, v):
        return f'{kind} (T) {{ index_1 ("0.0186, 0.1"); index_2 ("0.001, 0.01"); values ("{v}, 1", "1, 1"); }}'
    def arc(pin, rf):
        return f'timing () {{ related_pin : "{pin}"; {tab("cell_rise", rf[0])} {tab("cell_fall", rf[1])} }}'
    return f"""library (l) {{
  cell ("acell") {{
    area : 4.5;
    pin (A) {{ direction : input; }}
    pin (B) {{ direction : input; }}
    pin (Y) {{ direction : output; {arc("A", first)} {arc("B", second)} }}
  }}
}}
"""


@pytest.mark.parametrize("first,second,want", [
    ((0.10, 0.12), (0.09, 0.08), "120.0 ps (A->Y fall)"),
    ((0.12, 0.10), (0.08, 0.09), "120.0 ps (A->Y rise)"),
    ((0.09, 0.08), (0.10, 0.12), "120.0 ps (B->Y fall)"),
    ((0.08, 0.09), (0.12, 0.10), "120.0 ps (B->Y rise)")],
    ids=["first arc fall", "first arc rise", "second arc fall", "second arc rise"])
def test_slowest_arc_both_orders(rundir, first, second, want):
    """The delay column is the slowest arc and edge, wherever it stands (arcs and edges
    in both orders): the fastest (80 ps) would be min for max."""
    f = rundir / "l.lib"
    f.write_text(arcs_lib(first, second))
    got = signoff.liberty_figures(signoff.libcompare.read(f), "acell")
    assert got == ("4.5000 um2", want), f"the slowest arc of the sign-off: {got}, want {want}"


def test_empty_records_folder_fails(rundir, capsys):
    (rundir / "recs").mkdir()
    assert run("--check", "--records", rundir / "recs", "--out", rundir / "x.md") == 1
    assert "no records" in capsys.readouterr().out


def test_committed_signoff_missing_fails_check(rundir, capsys):
    """--check against no committed table fails (nothing to equal), never a pass."""
    recs = write_records(rundir / "recs")
    assert run("--check", "--records", recs, "--out", rundir / "none.md") == 1
    assert "differs from the committed" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["missing", "truncated"])
def test_liberty_broken_is_a_clear_error(rundir, capsys, monkeypatch, case):
    """No committed typical Liberty to read area and delay from, or one cut short: a clear
    failure naming it, not a traceback and not a table of "missing"."""
    lib = rundir / "typ.lib"
    if case == "truncated":
        text = signoff.TYP_LIB.read_text()
        lib.write_text(text[:len(text) // 2])
    monkeypatch.setattr(signoff, "TYP_LIB", lib)
    recs = write_records(rundir / "recs")
    out = rundir / "signoff.md"
    try:
        rc = run("--records", recs, "--out", out)
    except SystemExit as e:
        rc = str(e)
    except Exception as e:   # noqa: BLE001 - a traceback is the hole this test shows
        rc = f"crashed: {type(e).__name__}: {e}"
    text = rc if isinstance(rc, str) else capsys.readouterr().out
    assert rc not in (0, None) and not str(rc).startswith("crashed") and "typ.lib" in text, \
        f"a Liberty {case}: a clear failure naming it: {text}"
    assert not out.exists()
