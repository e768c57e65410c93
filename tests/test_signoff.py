"""scripts/signoff.py: the sign-off table from a run's gate records, compared with
the committed reports/signoff.md. The comparison of this run's own records runs
after pytest (make test); here the comparison itself is shown to catch a moved
figure and a gate that left no record, on records made in the run folder."""
import importlib.util
import json

from conftest import CELLS, ROOT

# scripts/signoff.py by path: tests/signoff.py (the records) has the same name
_spec = importlib.util.spec_from_file_location("signoff_table", ROOT / "scripts" / "signoff.py")
signoff = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(signoff)


def write_records(folder, figure="ok"):
    folder.mkdir(parents=True, exist_ok=True)
    for c in CELLS:
        for g, _ in signoff.GATES:
            (folder / f"{c}.{g}.json").write_text(json.dumps({"cell": c, "gate": g, "figure": figure}))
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
    (recs / f"{c}.{g}.json").write_text(json.dumps({"cell": c, "gate": g, "figure": "1 marker"}))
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
