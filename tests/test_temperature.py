"""Temperature proof (checks/temperature.py): t_eval exceeds the largest rail skew at MF 4 at
typ and slow, -40 to 150 C, and reports/temperature.md is a fresh run's within 0.5 ps. Each
leak run of the proof (gate, corner, temperature) is a test of its own (the pytest-xdist
workers share them out); the whole proof is temperature.py on their JSON (--leak-json), which
refuses a run missing, one twice, a garbled file, or one not of a gate alone at MF 4.

Just past the limit: the margin gate fed a table with one margin exactly 0 or -0.1 ps fails,
+0.1 ps passes; a condition missing, a figure missing, or a damaged chain report (its skew
above t_eval) fails; a committed figure 0.6 ps off is stale, 0.4 ps off is not. t_eval is
checked against the committed Liberty (an independent source: char's own bench) within 5 %."""
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET

import pytest

from conftest import ROOT, RUN, shared_units, unit_tag
from gatelib import chain_delay_loads
from signoff import record_item

sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "tests" / "bench"))
import cellspec  # noqa: E402
import liberty  # noqa: E402
import margin  # noqa: E402
import runline  # noqa: E402
import temperature  # noqa: E402

CLI = [sys.executable, str(ROOT / "checks" / "temperature.py")]
REPORT = temperature.REPORT
LIB_TOL = 0.05      # leak's t_eval against the Liberty's cell_rise
# The two Liberty files the t_eval check reads (corner, temperature, file).
LIBS = [("typ", 27, "lib/setro_typ_1p20V_27C.lib"), ("slow", 125, "lib/setro_slow_1p08V_125C.lib")]


def run(args, env=None):
    p = subprocess.run(CLI + [str(a) for a in args], capture_output=True, text=True, env=env, cwd=ROOT)
    p.out = p.stdout + p.stderr
    print(p.stdout[-4000:])
    return p


# The proof's leak runs (gate, corner, temperature), each a test (and a pytest-xdist group) of its own.
RUNS = [(cell, c, t) for c, t in temperature.CONDITIONS for cell in temperature.tel_gates()]


@pytest.fixture(scope="session")
def leak_run(views_of):
    """leak_run(cell, corner, temp): {"json", "error"} of the proof's leak run of that gate and
    condition (temperature.run_leak, on this session's views of the gate and the chain's
    cells, not build/views, which another test may change for a moment), a unit the
    workers share (conftest shared_units)."""
    def make(d, cell, corner, temp):
        shutil.rmtree(d, ignore_errors=True)
        d.mkdir(parents=True)
        for c in {cell} | set(margin.roles(margin.parse_chain(ROOT / "chain" / "tel_chain.v"))["cells"]):
            views_of(c)
        r = temperature.run_leak(cell, corner, temp, d, RUN / "views")
        return {"json": str(temperature.leak_files(d, cell, corner, temp)["json"]), "error": r.get("error")}
    return shared_units("temperature", make)


@pytest.mark.parametrize("cell,corner,temp", RUNS, ids=[unit_tag(*r) for r in RUNS])
def test_leak_run(leak_run, cell, corner, temp):
    """One leak run of the proof gives its figures, the gate's own rail skew below t_eval (the
    proof over every run, with the chain's skew: test_margins_positive)."""
    r = leak_run(cell, corner, temp)
    assert r["error"] is None, r["error"]
    te, skew, where, gap = temperature.gate_figures(json.loads(open(r["json"]).read()))
    assert te > skew, f"{cell} {corner} {temp} C: t_eval {te:.1f} ps, rail skew {skew:.1f} ps"
    print(f"{cell} {corner} {temp} C: t_eval {te:.1f} ps, rail skew {skew:.1f} ps at {where}")


@pytest.fixture(scope="module")
def full(leak_run):
    """The whole proof once: (process, JSON, fresh report text), in this test's own run
    folder: temperature.py on every leak run's JSON (--leak-json)."""
    files = [x for r in leak_run.all(RUNS) for x in ("--leak-json", r["json"])]
    d = RUN / "temperature_full"
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    p = run(["--rundir", d / "run", *files, "--report", d / "temperature.md",
             "--json", d / "temperature.json", "--check", REPORT])
    assert (d / "temperature.json").is_file(), p.out
    return p, json.loads((d / "temperature.json").read_text()), (d / "temperature.md").read_text()


# --- the committed cells pass, and the report is this run's -----------------------------------
def test_margins_positive(full):
    p, m, _ = full
    assert m["ok"] and not m["misses"], p.out
    cells = temperature.tel_gates()
    assert m["cells"] == cells
    assert [(r["corner"], r["temp"]) for r in m["rows"]] == temperature.CONDITIONS
    for r in m["rows"]:
        assert r["margin"] > 0 and r["margin"] == r["t_eval"] - max(r["gate_skew"], r["chain_skew"]), r
        assert sorted(r["gates"]) == cells and all(g["skew"] is not None for g in r["gates"].values()), r
    w = min(m["rows"], key=lambda r: r["margin"])
    print(f"proof in {m['seconds']:.0f} s; worst margin {w['margin']:.1f} ps at {w['corner']} {w['temp']} C "
          f"(t_eval {w['t_eval']:.1f} ps, largest skew {w['skew']:.1f} ps)")
    record_item("temperature_proof", f"worst margin {w['margin']:.0f} ps ({w['corner']} {w['temp']} C)")


def test_report_is_current(full):
    p, _, fresh = full
    assert REPORT.is_file(), "no reports/temperature.md: run `python3 checks/temperature.py --report reports/temperature.md`"
    assert [r[0] for r in runline.find(fresh)] == ["python3 checks/temperature.py --report reports/temperature.md"]
    # the run lines masked: a fresh run on another commit still equals
    text, fresh = runline.masked(REPORT.read_text()), runline.masked(fresh)
    miss = temperature.stale(temperature.parse_report(text), temperature.parse_report(fresh))
    assert not miss, "\n".join(miss) + "\nrun `python3 checks/temperature.py --report reports/temperature.md`"
    assert "verdict: **PASS**" in text
    assert re.search(r"^temperature: PASS \(.*temperature\.md current", p.stdout, re.M), p.out
    assert not re.search(r"(^|[\s`(])/(opt|work|tmp|home|usr|root)/", text), "a machine path in the report"
    svg = ET.parse(REPORT.with_suffix(".svg")).getroot()
    lines = [e for e in svg.iter() if e.tag.endswith("polyline")]
    assert len(lines) == 3 * len(temperature.CORNERS), "want t_eval, largest and gates' skew per corner"
    assert f"]({REPORT.with_suffix('.svg').name})" in text
    print(f"reports/temperature.md: {len(temperature.parse_report(text)['main'])} conditions current")


# --- t_eval against the committed Liberty --------------------------------------------------------


def liberty_delays(path):
    """(cell_rise, cell_fall) in ps of the delay cell at the first slew index and the load of
    its chain pins (their Liberty capacitance), and that slew in ps."""
    lib = liberty.read(ROOT / path)
    tmpl = liberty.templates(lib)
    tu = liberty.unit(lib.attr("time_unit"), "s")
    cu = liberty.cap_unit(lib)
    dly, loads, _ = chain_delay_loads()
    load = 0.0
    for c, p in loads:
        load += float(lib.group("cell", c).group("pin", p).attr("capacitance"))   # library units
    cell = lib.group("cell", dly)
    (a,), (y,) = cellspec.inputs(dly), cellspec.outputs(dly)
    t = next(t for t in cell.group("pin", y).groups("timing") if t.attr("related_pin") == a)
    out = []
    for kind in ("cell_rise", "cell_fall"):
        tb = liberty.Table(t.group(kind), tmpl)
        slew = tb.index[tb.axis("input_net_transition")][0]
        out.append(tb.lookup(input_net_transition=slew, total_output_net_capacitance=load) * tu * 1e12)
    return out[0], out[1], slew * tu * 1e12, load * cu * 1e15, dly


def agree(measured, reference, tol=LIB_TOL):
    return abs(measured - reference) <= tol * abs(reference)


@pytest.mark.parametrize("corner,temp,lib", LIBS, ids=[f"{c}_{t}" for c, t, _ in LIBS])
def test_teval_against_liberty(full, corner, temp, lib):
    rise, fall, slew, load, dly = liberty_delays(lib)
    assert abs(slew - 18.6) < 0.05, f"{lib}: first slew index {slew} ps, leak drives 18.6 ps"
    te = next(r["t_eval"] for r in full[1]["rows"] if (r["corner"], r["temp"]) == (corner, temp))
    assert agree(te, rise), f"{corner} {temp} C: leak t_eval {te:.1f} ps, {lib} cell_rise {rise:.1f} ps"
    note = ""
    if abs(fall - rise) > 2 * LIB_TOL * rise:
        assert not agree(te, fall), f"leak t_eval {te:.1f} ps agrees with the fall delay {fall:.1f} ps too"
    else:
        note = (f"; cell_fall {fall:.1f} ps is within {abs(fall - rise) / rise * 100:.2f} % of cell_rise: "
                "a swapped rise/fall would not be caught here")
    print(f"{corner} {temp} C: leak t_eval {te:.1f} ps, {lib} {dly} cell_rise {rise:.1f} ps at {slew:.1f} ps and "
          f"{load:.2f} fF ({(te - rise) / rise * 100:+.1f} %){note}")


@pytest.mark.parametrize("factor,ok", [(1.049, True), (0.951, True), (1.051, False), (0.949, False), (2.0, False)])
def test_liberty_agreement_limit(factor, ok):
    assert agree(100.0 * factor, 100.0) is ok


# --- the margin gate, just past its limit ------------------------------------------------------
def table(**change):
    """A passing table: every condition, t_eval 300 ps, gates 30 ps, chain 100 ps; change
    {"typ 27": {field: value}} or {"typ 27": None} (row left out)."""
    cells = temperature.tel_gates()
    rows = []
    for c, t in temperature.CONDITIONS:
        r = {"corner": c, "temp": t, "t_eval": 300.0, "gate_skew": 30.0, "chain_skew": 100.0,
             "gate_where": f"{cells[0]}, 10", "gates": {x: {"skew": 30.0} for x in cells}}
        d = change.get(f"{c}_{t}".replace("-", "m"), {})
        if d is None:
            continue
        r.update(d)
        rows.append(r)
    return rows, cells


@pytest.mark.parametrize("change,passes", [
    ({}, True),
    ({"slow_125": {"chain_skew": 300.0}}, False),                 # margin exactly 0
    ({"slow_125": {"chain_skew": 300.1}}, False),                 # margin -0.1 ps
    ({"slow_125": {"chain_skew": 299.9}}, True),                  # margin +0.1 ps
    ({"typ_m40": {"gate_skew": 300.0}}, False),                   # the gates' skew is in the max too
    ({"typ_m40": {"gate_skew": 300.1}}, False),
    ({"typ_m40": {"gate_skew": 299.9}}, True),
    ({"typ_150": None}, False),                                   # a condition missing
    ({"slow_m40": {"chain_skew": None}}, False),                  # the chain report lacks it
    ({"typ_27": {"t_eval": None}}, False),
], ids=["as_is", "margin_0", "margin_m0.1", "margin_p0.1", "gate_margin_0", "gate_margin_m0.1",
        "gate_margin_p0.1", "condition_missing", "chain_missing", "teval_missing"])
def test_margin_gate(change, passes):
    rows, cells = table(**change)
    miss = temperature.gate(rows, cells=cells)
    assert (not miss) is passes, miss
    print(f"{change}: {'passes' if passes else miss[0]}")


def test_margin_gate_needs_every_gate():
    rows, cells = table()
    del rows[0]["gates"][cells[-1]]
    assert any(f"no rail skew of {cells[-1]}" in m for m in temperature.gate(rows, cells=cells))


def chain_text(change):
    """The committed chain report with the min rail gap of one condition changed (or its row removed)."""
    head = margin.table([])[0]
    cols = [c.strip() for c in head.strip("|").split("|")]
    gi = cols.index("min rail gap at decoder ps")
    out, done = [], False
    lines = (ROOT / "reports" / "tel_chain.md").read_text().splitlines()
    for i, ln in enumerate(lines):
        v = [x.strip() for x in ln.strip().strip("|").split("|")]
        if not done and ln.startswith("| slow | 125 |") and i > lines.index(head):
            done = True
            if change is None:
                continue
            v[gi] = change(v)
            ln = "| " + " | ".join(v) + " |"
        out.append(ln)
    assert done
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("kind", ["as committed", "skew above t_eval", "row removed"])
def test_damaged_chain_report(full, kind):
    """The fresh run's t_eval and gate skews against the committed chain report, and against
    copies with slow 125 C's min gap negative (chain skew above t_eval) or its row removed."""
    rows = full[1]["rows"]
    teval = {(r["corner"], r["temp"]): r["t_eval"] for r in rows}
    gates = {(r["corner"], r["temp"]): r["gates"] for r in rows}
    if kind == "as committed":
        text = (ROOT / "reports" / "tel_chain.md").read_text()
    elif kind == "skew above t_eval":
        text = chain_text(lambda v: "-5.0")
    else:
        text = chain_text(None)
    chain = temperature.parse_chain_report(text)
    miss = temperature.gate(temperature.build_table(teval, gates, chain), cells=full[1]["cells"])
    if kind == "as committed":
        assert not miss, miss
    else:
        assert any(m.startswith("slow 125 C:") for m in miss), miss
        print(f"{kind}: {miss[0]}")


# --- the committed report's currency, just past its tolerance -------------------------------
@pytest.mark.parametrize("delta,current", [(0.4, True), (-0.4, True), (0.6, False), (-0.6, False)])
def test_stale_limit(delta, current):
    rep = temperature.parse_report(REPORT.read_text())
    bad = {part: {k: dict(v) for k, v in rows.items()} for part, rows in rep.items()}
    k = sorted(bad["main"])[0]
    bad["main"][k]["margin ps"] += delta
    assert (not temperature.stale(bad, rep)) is current


def test_stale_row_missing():
    rep = temperature.parse_report(REPORT.read_text())
    bad = {part: dict(rows) for part, rows in rep.items()}
    del bad["gates"][sorted(bad["gates"])[-1]]
    assert temperature.stale(bad, rep)


# --- the command line without a simulator: leak faked ---------------------------------------------
def fake_leak(teval, fail=None):
    def f(cell, corner, temp, rundir, views=None):
        if fail == (cell, corner, temp):
            return {"error": "setro: error: leak failed (fake)"}
        rows = {"00>10": {"e": 1.0, "early": 50.0, "late": 70.0, "gap": teval}}
        return {"name": cell, "corner": corner, "vdd": margin.CORNERS[corner][1], "temp": temp,
                "teval_ps": teval, "teval_source": "fake", "seq": [0, 2],
                "copies": {"ours_mf4": {"netlist": "ours", "mf": 4, "protocol": "tel", "skew_ps": 20.0,
                                        "gap_ps": teval, "rows": rows}}}
    return f


@pytest.mark.parametrize("case", ["passes", "margin fails", "leak fails"])
def test_main_verdicts(monkeypatch, rundir, case):
    """1000 ps t_eval passes; 100 ps is below the chain's skew (fails, report says FAIL); a
    failed leak run fails with no report written."""
    cells = temperature.tel_gates()
    te = 100.0 if case == "margin fails" else 1000.0
    monkeypatch.setattr(temperature, "run_leak",
                        fake_leak(te, (cells[-1], "slow", 150) if case == "leak fails" else None))
    rep = rundir / "t.md"
    rc = temperature.main(["--rundir", str(rundir / "run"), "--jobs", "1", "--report", str(rep)])
    if case == "passes":
        assert rc == 0 and "verdict: **PASS**" in rep.read_text()
    elif case == "margin fails":
        assert rc == 1 and "verdict: **FAIL**" in rep.read_text()
    else:
        assert rc == 1 and not rep.exists() and not rep.with_suffix(".svg").exists()


@pytest.mark.parametrize("case", ["every run once", "a run missing", "a run twice", "a garbled file",
                                  "not a TEL gate", "not a condition", "with a reference", "no skew"])
def test_leak_json(rundir, case):
    """--leak-json takes every gate at every condition exactly once, each the gate alone at MF 4
    with its figures, or fails with one line (exit 2) and writes no report (leak faked)."""
    files = []
    for cell, c, t in RUNS:
        f = rundir / f"{unit_tag(cell, c, t)}.json"
        f.write_text(json.dumps(fake_leak(1000.0)(cell, c, t, None)))
        files.append(f)
    first = json.loads(files[0].read_text())
    if case == "a run missing":
        files, want = files[1:], f"no leak run of {RUNS[0][0]} {RUNS[0][1]} {RUNS[0][2]} C"
    elif case == "a run twice":
        (rundir / "copy.json").write_text(files[0].read_text())
        files, want = files + [rundir / "copy.json"], "twice"
    elif case == "a garbled file":
        files[0].write_text(files[0].read_text()[:100])
        want = "not JSON"
    elif case == "not a TEL gate":
        first["name"] = "no_such_cell"
        want = "is not a TEL gate"
    elif case == "not a condition":
        first["corner"] = "fast"
        want = "not a condition of the proof"
    elif case == "with a reference":
        first["copies"]["kit_mf4"] = dict(first["copies"]["ours_mf4"], netlist="kit")
        want = "not of the gate alone"
    elif case == "no skew":
        del first["copies"]["ours_mf4"]["skew_ps"]
        want = "do not read"
    else:
        want = None
    if case in ("not a TEL gate", "not a condition", "with a reference", "no skew"):
        files[0].write_text(json.dumps(first))
    rep = rundir / "t.md"
    p = run(["--rundir", rundir / "run", *[x for f in files for x in ("--leak-json", f)], "--report", rep])
    if want is None:
        assert p.returncode == 0 and "verdict: **PASS**" in rep.read_text(), p.out
        return
    assert p.returncode == 2 and want in p.stderr, p.out
    assert len(p.stderr.strip().splitlines()) == 1 and "Traceback" not in p.out, p.out
    assert not rep.exists() and not rep.with_suffix(".svg").exists()
    print(f"{case}: {p.stderr.strip()}")


@pytest.mark.parametrize("case", ["nokit", "jobs 0", "report not .md", "no chain report", "run folder not empty"])
def test_bad_input(rundir, case):
    args, env = ["--rundir", rundir / "run"], None
    if case == "nokit":
        env, want = dict(os.environ, PDK_ROOT=str(rundir / "nokit")), "nokit"
    elif case == "jobs 0":
        args, want = args + ["--jobs", 0], "--jobs"
    elif case == "report not .md":
        args, want = args + ["--report", rundir / "t.txt"], "must end in .md"
    elif case == "no chain report":
        args, want = args + ["--chain-report", rundir / "none.md"], "cannot read the chain report"
    else:
        (rundir / "run").mkdir()
        (rundir / "run" / "x").write_text("x")
        want = "not empty"
    p = run(args, env=env)
    assert p.returncode == 2 and want in p.stderr, p.out
    assert len(p.stderr.strip().splitlines()) == 1 and "Traceback" not in p.out, p.out
    print(f"{case}: {p.stderr.strip()}")


# --- one condition, one term, min and max: the gate's functions on made-up figures ----------------
COND_IDS = [f"{c}_{t}".replace("-", "m") for c, t in temperature.CONDITIONS]


@pytest.mark.parametrize("cond", COND_IDS)
@pytest.mark.parametrize("delta,passes", [(0.1, False), (-0.1, True)], ids=["short_0.1ps", "over_0.1ps"])
def test_one_condition_near_the_limit(cond, delta, passes):
    """Each condition alone 0.1 ps short (its largest skew t_eval + 0.1 ps) fails, naming it and no
    other; 0.1 ps clear passes; the other conditions 200 ps clear (none left out)."""
    rows, cells = table(**{cond: {"chain_skew": 300.0 + delta}})
    miss = temperature.gate(rows, cells=cells)
    c, t = temperature.CONDITIONS[COND_IDS.index(cond)]
    if passes:
        assert not miss, miss
    else:
        assert len(miss) == 1 and miss[0].startswith(f"{c} {t} C: margin -0.10 ps"), \
            f"{c} {t} C alone 0.1 ps short, the gate's misses: {miss}"


def two_gates(cells, a, b):
    """Per-cell figures of the TEL gates: the first two get skews a and b, the rest 30 ps."""
    g = {x: {"skew": 30.0, "where": "10", "gap": 200.0, "vdd": 1.2} for x in cells}
    g[cells[0]]["skew"], g[cells[1]]["skew"] = a, b
    return g


@pytest.mark.parametrize("term", ["t_eval", "gate skew", "one cell's skew", "chain skew", "two rows",
                                  "not a condition", "t_eval zero"])
def test_one_term_one_condition(term):
    """Each term of the verdict failing at slow 150 C alone fails there: t_eval missing, the gates'
    skew missing, one TEL gate's skew missing, the chain's skew missing, the condition twice, a row of
    no condition of the proof, t_eval 0."""
    rows, cells = table()
    r = next(x for x in rows if (x["corner"], x["temp"]) == ("slow", 150))
    if term == "t_eval":
        r["t_eval"], want = None, "slow 150 C: no t_eval"
    elif term == "t_eval zero":
        r["t_eval"], want = 0.0, "slow 150 C: no t_eval"
    elif term == "gate skew":
        r["gate_skew"], want = None, "slow 150 C: no rail skew of the TEL gates"
    elif term == "one cell's skew":
        r["gates"][cells[-1]]["skew"], want = None, f"slow 150 C: no rail skew of {cells[-1]}"
    elif term == "chain skew":
        r["chain_skew"], want = None, "slow 150 C: the chain report has no t_eval"
    elif term == "two rows":
        rows.append(dict(r))
        want = "slow 150 C: two rows"
    else:
        rows.append(dict(r, corner="fast"))
        want = "fast 150 C: not a condition of the proof"
    miss = temperature.gate(rows, cells=cells)
    assert miss and all(m.startswith(("slow 150 C", "fast 150 C")) for m in miss), miss
    assert any(m.startswith(want) for m in miss), miss


@pytest.mark.parametrize("order", ["gate_larger", "chain_larger"])
def test_largest_skew(order):
    """The largest skew is the larger of the gates' and the chain's, either way round: 299.9 ps against
    30 ps leaves a margin of 0.1 ps of a 300 ps t_eval (passes); 300.1 ps fails."""
    for big, ok in ((299.9, True), (300.1, False)):
        g, c = (big, 30.0) if order == "gate_larger" else (30.0, big)
        j = temperature.judge({"t_eval": 300.0, "gate_skew": g, "chain_skew": c})
        assert j["skew"] == big and (j["margin"] > 0) is ok, f"largest skew {j['skew']} ps, want {big} ps"


@pytest.mark.parametrize("order", ["first_larger", "second_larger"])
def test_worst_gate_and_t_eval(order):
    """build_table takes the TEL gate of the largest rail skew (and names it), collect the smallest
    t_eval of the gates' runs, each in either order of unequal figures."""
    cells = temperature.tel_gates()
    assert len(cells) >= 2, "want two TEL gates for unequal figures"
    a, b = (50.0, 40.0) if order == "first_larger" else (40.0, 50.0)
    gates = {k: two_gates(cells, a, b) for k in temperature.CONDITIONS}
    chain = {k: {"t_eval": 300.0, "min_gap": 250.0} for k in temperature.CONDITIONS}
    rows = temperature.build_table({k: 300.0 for k in temperature.CONDITIONS}, gates, chain)
    big = cells[0] if a > b else cells[1]
    for r in rows:
        assert r["gate_skew"] == 50.0 and r["gate_where"].startswith(big), (r["gate_skew"], r["gate_where"])
        assert r["skew"] == 50.0 and r["margin"] == 250.0, r
    leaks = {}
    for i, cell in enumerate(cells[:2]):
        te = (260.0, 255.0)[i if order == "first_larger" else 1 - i]
        leaks[(cell, "typ", 27)] = fake_leak(te)(cell, "typ", 27, None)
    teval, _ = temperature.collect(leaks)
    assert teval[("typ", 27)] == 255.0, f"t_eval {teval[('typ', 27)]} ps of the runs 255 and 260 ps"


@pytest.mark.parametrize("order", ["first_larger", "last_larger"])
def test_gate_figures_datum_of_largest(order):
    """The datum of a gate's largest skew is the one with the largest |late - early| of its
    transitions, wherever it lies among the rows."""
    lk = fake_leak(300.0)("c", "typ", 27, None)
    rows = {"00>01": {"early": 50.0, "late": 62.0}, "01>10": {"early": 50.0, "late": 51.0},
            "10>11": {"early": 50.0, "late": 55.0}, "11>01": {"early": 50.0, "late": 50.5}}
    if order == "last_larger":
        rows = dict(reversed(list(rows.items())))
    lk["copies"]["ours_mf4"]["rows"] = rows
    te, skew, where, gap = temperature.gate_figures(lk)
    assert where == "01", f"datum {where}, want 01 (|62 - 50| = 12 ps)"


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_condition(order):
    rows = [{"corner": "typ", "temp": 27, "margin": 120.0}, {"corner": "slow", "temp": 150, "margin": 3.5},
            {"corner": "typ", "temp": 150, "margin": None}]
    rows = rows[::-1] if order == "worst_last" else [rows[1], rows[0], rows[2]]
    w = temperature.worst(rows)
    assert (w["corner"], w["temp"]) == ("slow", 150), f"worst margin {w['margin']} ps, want 3.5 ps"


# --- broken input: the chain report, the committed report, tclsh -----------------------------------
@pytest.mark.parametrize("case", ["truncated row", "no table", "garbled figure", "empty"])
def test_chain_report_broken(case):
    """A chain report cut in a row, without margin.py's table, with a figure that is no number, or
    empty: bad input naming what does not read, never a table of fewer conditions."""
    text = (ROOT / "reports" / "tel_chain.md").read_text()
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("| slow | 125 |"))
    if case == "truncated row":
        text, want = "\n".join(lines[:i] + [lines[i][:14]]) + "\n", "cannot read the row"
    elif case == "no table":
        text, want = "\n".join(ln for ln in lines if not ln.startswith("|")) + "\n", "no table with margin.py's header"
    elif case == "garbled figure":
        v = lines[i].split("|")
        v[4] = " 4l9.1 "
        text, want = "\n".join(lines[:i] + ["|".join(v)] + lines[i + 1:]) + "\n", "cannot read the row"
    else:
        text, want = "", "no table"
    with pytest.raises(temperature.BadInput, match=want):
        temperature.parse_chain_report(text)


@pytest.mark.parametrize("case", ["truncated", "no gate table"])
def test_committed_report_broken(monkeypatch, rundir, capsys, case):
    """--check against a committed report cut short or without its per-gate table: not current
    (exit 1, saying it cannot read it), never a pass."""
    monkeypatch.setattr(temperature, "run_leak", fake_leak(1000.0))
    text = REPORT.read_text()
    bad = rundir / "committed.md"
    if case == "truncated":
        bad.write_text(text[:text.index("| typ | 125 |")])
    else:
        bad.write_text(text[:text.index("## Per gate")])
    rc = temperature.main(["--rundir", str(rundir / "run"), "--jobs", "1", "--check", str(bad)])
    out = capsys.readouterr().out
    assert rc == 1 and "not current: cannot read" in out and "NOT current" in out, out


def test_tclsh_missing(monkeypatch, rundir):
    """A leak run with no tclsh on PATH is that run's error (the proof then fails), not a crash."""
    cell = temperature.tel_gates()[0]
    empty = rundir / "empty_path"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    r = temperature.run_leak(cell, "typ", 27, rundir)
    assert "error" in r and "cannot run tclsh" in r["error"], r
