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
        (recs / f"acell.{g}.json").write_text(json.dumps({"cell": "acell", "gate": g, "figure": "ok"}))
    out = rundir / "signoff.md"
    assert run("--records", recs, "--out", out) == 0
    assert "| acell | A | CK | non_seq_setup_rising | 500.0 ps | 20.0 ps |" in out.read_text()
    assert run("--check", "--records", recs, "--out", out) == 0
    f.write_text(lib_text(setup_rise=0.5001))
    assert run("--check", "--records", recs, "--out", out) == 1
    assert "differs from the committed" in capsys.readouterr().out
    print("sign-off: a setup time moved by 0.1 ps: caught")
