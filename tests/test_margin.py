"""TEL chain and margin check (checks/margin.py) on the committed cells: the
chain of chain/tel_chain.v on this session's parasitic netlists of every cell it
uses (views_of), at every corner and temperature, must pass, and
reports/tel_chain.md must be that run's report within the tolerances below.
Each condition is a test of its own (one ngspice run at a time, the pytest-xdist
workers share them out); the whole check is margin.py judging and reporting
their --json results together (--from-json), which refuses a condition missing,
one twice, a garbled file or one of other netlists.
Just past the limit on each side: the decoder's rail pair crossed in its
netlist (Q unlike the model) fails; a resolution given just above the worst
rail gap fails the margin, one just below passes, one equal to it fails
(margin 0). The planted fault (a delay cell with one stage removed) is a row
of tests/cases/ (test_cell_cases.py, gate margin)."""
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, RUN, shared_units, unit_tag

sys.path.insert(0, str(ROOT / "checks"))
import margin  # noqa: E402
import runline  # noqa: E402

CHAIN = ROOT / "chain" / "tel_chain.v"
REPORT = ROOT / "reports" / "tel_chain.md"
CLI = [sys.executable, str(ROOT / "checks" / "margin.py")]
# Tolerances of the committed report against a fresh run: times max(0.5 ps, 0.5 %)
# (ngspice on another machine may round differently in the last digits); the
# resolution one bisection step; the margin both; counts and supplies exact.
TIME_TOL = (0.5, 0.005)
RES_TOL = margin.RES_TOP / 2 ** margin.RES_STEPS
# The check's conditions, each a test (and a pytest-xdist group) of its own.
CONDITIONS = [(c, t) for c in margin.CORNERS for t in margin.TEMPS]


def chain_roles():
    return margin.roles(margin.parse_chain(CHAIN))


def run(args, env=None):
    p = subprocess.run(CLI + [str(a) for a in args], capture_output=True, text=True, env=env)
    p.out = p.stdout + p.stderr
    print(p.stdout[-4000:])
    return p


def netlist_args(pex_of):
    """--netlist CELL=PEX for every cell of the chain, from this session's views."""
    out = []
    for cell in chain_roles()["cells"]:
        out += ["--netlist", f"{cell}={pex_of(cell)}"]
    return out


@pytest.fixture(scope="session")
def netlists(pex_of):
    return netlist_args(pex_of)


@pytest.fixture(scope="session")
def condition(pex_of):
    """condition(corner, temp): {"rc", "out", "json"} of margin.py on that condition alone
    (--jobs 1), a unit the workers share (conftest shared_units)."""
    def make(d, corner, temp):
        shutil.rmtree(d, ignore_errors=True)
        d.mkdir(parents=True)
        p = run([*netlist_args(pex_of), "--corner", corner, "--temp", temp, "--jobs", 1,
                 "--rundir", d / "run", "--json", d / "margin.json"])
        return {"rc": p.returncode, "out": p.out, "json": str(d / "margin.json")}
    return shared_units("margin", make)


def all_conditions(condition):
    return dict(zip(CONDITIONS, condition.all(CONDITIONS)))


@pytest.mark.parametrize("corner,temp", CONDITIONS, ids=[unit_tag(c, t) for c, t in CONDITIONS])
def test_condition(condition, corner, temp):
    """One condition of the check passes on its own: margin > 0, Q right and rails settled in
    every cycle (the verdict over all of them: test_margin_passes)."""
    r = condition(corner, temp)
    assert r["rc"] == 0 and "margin: PASS (" in r["out"], r["out"]
    (c,) = json.loads(open(r["json"]).read())["conditions"]
    assert (c["corner"], c["temp"]) == (corner, temp)
    assert c["margin"] > 0 and c["right"] == c["settled"] == c["cycles"], c
    print(f"{corner} {temp} C: margin {c['margin']:.1f} ps ({c['seconds']:.0f} s)")


@pytest.fixture(scope="session")
def full(condition, netlists):
    """The whole check (every corner and temperature) once per session: margin.py on every
    condition's --json result (--from-json): (process, JSON, report text)."""
    conds = all_conditions(condition)
    d = RUN / "margin_full"
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    files = [x for c in CONDITIONS for x in ("--from-json", conds[c]["json"])]
    p = run([*netlists, *files, "--rundir", d / "run", "--report", d / "tel_chain.md", "--json", d / "margin.json"])
    assert p.returncode in (0, 1), p.out
    return p, json.loads((d / "margin.json").read_text()), (d / "tel_chain.md").read_text()


# --- the report's main table -----------------------------------------------------------
COLS = ["corner", "temp C", "VDD V", "t_eval ps", "min rail gap at decoder ps", "resolution ps",
        "margin ps", "Q right", "rails settled"]


def parse(text):
    """{(corner, temp): {column: value}} of the first table of a report."""
    lines = text.splitlines()
    head = next(i for i, ln in enumerate(lines) if ln.startswith("| corner | temp C | VDD V"))
    cols = [c.strip() for c in lines[head].strip("|").split("|")]
    assert cols == COLS, cols
    rows = {}
    for ln in lines[head + 2:]:
        if not ln.startswith("|"):
            break
        v = [c.strip() for c in ln.strip("|").split("|")]
        row = dict(zip(cols, v))
        for c in cols[2:]:
            x = row[c]
            row[c] = x if " of " in x or x.startswith(">") or x == "-" else float(x)
        rows[(row["corner"], int(row["temp C"]))] = row
    return rows


def stale(old, new):
    """Entries of a report (parsed) off the fresh run's beyond the tolerances, and rows one has and the other not."""
    miss = [f"{k}: missing from the report" for k in new if k not in old]
    miss += [f"{k}: in the report, not in the run" for k in old if k not in new]
    for k in new:
        if k not in old:
            continue
        for c in COLS[2:]:
            a, b = old[k][c], new[k][c]
            if isinstance(a, float) and isinstance(b, float):
                if c == "resolution ps":
                    tol = RES_TOL
                elif c == "margin ps":
                    tol = max(TIME_TOL[0], TIME_TOL[1] * abs(b)) + RES_TOL
                elif c == "VDD V":
                    tol = 0.0
                else:
                    tol = max(TIME_TOL[0], TIME_TOL[1] * abs(b))
                if abs(a - b) > tol + 1e-9:
                    miss.append(f"{k} {c}: report {a}, run {b}")
            elif a != b:
                miss.append(f"{k} {c}: report {a}, run {b}")
    return miss


# --- the committed cells pass, and the report is this run's --------------------------------
def test_margin_passes(full):
    p, m, _ = full
    assert p.returncode == 0 and "margin: PASS (" in p.stdout, p.out
    conds = m["conditions"]
    assert len(conds) == len(margin.CORNERS) * len(margin.TEMPS)
    assert [(c["corner"], c["temp"]) for c in conds] == CONDITIONS
    for c in conds:
        assert c["margin"] > 0 and c["right"] == c["settled"] == c["cycles"], c
        assert c["resolution"] is not None and c["t_eval"] is not None
    w = min(conds, key=lambda c: c["margin"])
    print(f"whole check: {sum(c['seconds'] for c in conds):.0f} s of conditions; worst margin {w['margin']:.1f} ps "
          f"at {w['corner']} {w['temp']} C")


def test_report_is_current(full):
    assert REPORT.is_file(), "no reports/tel_chain.md: run `python3 checks/margin.py --report reports/tel_chain.md`"
    assert [r[0] for r in runline.find(full[2])] == ["python3 checks/margin.py --report reports/tel_chain.md"]
    # the run lines masked: a fresh run on another commit still equals
    text, fresh = runline.masked(REPORT.read_text()), runline.masked(full[2])
    miss = stale(parse(text), parse(fresh))
    assert not miss, "\n".join(miss) + "\nrun `python3 checks/margin.py --report reports/tel_chain.md`"
    assert "verdict: **PASS**" in text
    worst = [ln for ln in text.splitlines() if ln.startswith("worst case:")]
    assert worst and worst[0].split(":")[1] == [ln for ln in fresh.splitlines()
                                                 if ln.startswith("worst case:")][0].split(":")[1]
    print(f"reports/tel_chain.md: {len(parse(text))} rows current")


def test_report_names_its_sources():
    """The committed report is of the committed layouts (the hash of each netlist's layout is the
    committed .mag's), not of a schematic, and names no machine path."""
    import hashlib
    text = REPORT.read_text()
    for cell in chain_roles()["cells"]:
        h = hashlib.sha256((ROOT / "cells" / cell / f"{cell}.mag").read_bytes()).hexdigest()[:12]
        rows = [ln for ln in text.splitlines() if ln.startswith("| ") and f"| {cell} |" in ln]
        assert rows, f"no netlist row for {cell}"
        for r in rows:
            assert f"layout cells/{cell}/{cell}.mag sha256 {h}" in r, r
    assert "(schematic)" not in text and "`chain/tel_chain.v`" in text
    assert not re.search(r"(^|[\s`(])/(opt|work|tmp|home|usr|root)/", text), "a machine path in the report"


@pytest.mark.parametrize("kind", ["a margin 1 ps over", "the resolution two steps under", "a Q right count one less",
                                  "a row left out", "a gap just past the time tolerance"])
def test_damaged_report_fails(full, kind):
    bad = {k: dict(v) for k, v in parse(REPORT.read_text()).items()}
    k = sorted(bad)[0]
    if kind == "a margin 1 ps over":
        bad[k]["margin ps"] += 1.0 + RES_TOL
    elif kind == "the resolution two steps under":
        bad[k]["resolution ps"] -= 2 * RES_TOL
    elif kind == "a Q right count one less":
        n, _, m = bad[k]["Q right"].partition(" of ")
        bad[k]["Q right"] = f"{int(n) - 1} of {m}"
    elif kind == "a row left out":
        del bad[k]
    else:
        g = bad[k]["min rail gap at decoder ps"]
        bad[k]["min rail gap at decoder ps"] = g + max(TIME_TOL[0], TIME_TOL[1] * g) + 0.2
    assert stale(bad, parse(full[2])), kind


def test_report_within_tolerance_passes(full):
    ok = {k: dict(v) for k, v in parse(REPORT.read_text()).items()}
    k = sorted(ok)[0]
    ok[k]["t_eval ps"] += 0.4
    ok[k]["resolution ps"] += RES_TOL
    assert not stale(ok, parse(full[2]))


# --- just past the limit on each side ------------------------------------------------------
def swap_pair(text, cell, a, b):
    """The netlist with pins a and b on each other's net: the names swapped on every line inside
    the subckt but not on its .subckt line."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    inside, hit = False, 0
    for i, ln in enumerate(lines):
        p = ln.split()
        if len(p) > 2 and p[0].lower() == ".subckt" and p[1] == cell:
            inside = True
            continue
        if p and p[0].lower() == ".ends":
            inside = False
        if inside and p and p[0][0] != "*" and (a in p or b in p):
            lines[i] = " ".join(b if x == a else a if x == b else x for x in p)
            hit += 1
    assert hit >= 2, hit
    return "\n".join(lines) + "\n"


def quick(full):
    """The condition with the smallest rail gap of the whole run (the worst gap), as CLI options."""
    w = min(full[1]["conditions"], key=lambda c: c["min_gap"])
    return ["--corner", w["corner"], "--temp", w["temp"]], w


def test_decoder_rails_crossed_fails(full, netlists, pex_of, rundir):
    """The decoder's rail pair (D and DN) crossed in its netlist: the rail gap at its pins is the
    chain's, but Q is the other value: unlike the model, caught as a wrong Q."""
    role = chain_roles()
    cell = role["decoder_cell"]
    import cellspec
    a, b = cellspec.tel(cell)["inputs"][0]
    bad = rundir / f"{cell}.pex.spice"
    bad.write_text(swap_pair(pex_of(cell).read_text(), cell, a, b))
    opts, w = quick(full)
    p = run([*netlists, "--netlist", f"{cell}={bad}", *opts, "--resolution-ps", 0, "--rundir", rundir / "run"])
    assert p.returncode == 1 and "margin: FAIL (" in p.stdout, p.out
    assert re.search(r"^margin: FAIL: .*: the model gives Q [01]; .*Q [01] at the end of evaluation", p.stdout, re.M), p.out
    print(f"decoder with {a} and {b} crossed: caught at {w['corner']} {w['temp']} C")


@pytest.mark.parametrize("delta,passes", [(0.05, False), (0.0, False), (-0.05, True)],
                         ids=["just_above", "equal", "just_below"])
def test_resolution_at_the_worst_gap(full, netlists, rundir, delta, passes):
    """--resolution-ps just above the worst rail gap fails the margin, equal to it fails
    (margin 0 is no margin), just below passes."""
    opts, w = quick(full)
    res = w["min_gap"] + delta
    p = run([*netlists, *opts, "--resolution-ps", repr(res), "--rundir", rundir / "run", "--json", rundir / "m.json"])
    m = json.loads((rundir / "m.json").read_text())["conditions"][0]
    assert m["min_gap"] == w["min_gap"], "the chain did not repeat its own gap"
    if passes:
        assert p.returncode == 0 and "margin: PASS (" in p.stdout, p.out
    else:
        assert p.returncode == 1 and re.search(r"^margin: FAIL: .*: margin -?\d+\.\d+ ps", p.stdout, re.M), p.out
    print(f"resolution {res:.3f} ps against the worst gap {w['min_gap']:.3f} ps ({w['corner']} {w['temp']} C): "
          f"{'passes' if passes else 'fails'}")


# --- bad input: exit 2, one line ------------------------------------------------------------
def bad_chain(rundir, change):
    f = rundir / "chain.v"
    f.write_text(change(CHAIN.read_text()))
    return f


@pytest.mark.parametrize("case", ["unknown corner", "unknown temperature", "missing netlist", "cell not in the chain",
                                  "not a cell", "Q not depending on an input", "nokit"])
def test_bad_input(rundir, case):
    role = chain_roles()
    enc = [c for c in role["cells"] if len((margin.cellspec.tel(c) or {}).get("clocks") or []) == 2][0]
    args, env, want = ["--rundir", rundir / "run", "--resolution-ps", 0], None, None
    if case == "unknown corner":
        args += ["--corner", "fastest"]
        want = "unknown corner"
    elif case == "unknown temperature":
        args += ["--temp", "85"]
        want = "unknown temperature"
    elif case == "missing netlist":
        args += ["--netlist", f"{enc}={rundir / 'none.pex.spice'}"]
        want = "no netlist"
    elif case == "cell not in the chain":
        args += ["--netlist", f"no_such_cell={rundir / 'x.spice'}"]
        want = "not in the chain"
    elif case == "not a cell":
        args += ["--chain", bad_chain(rundir, lambda t: t.replace(f"{role['decoder_cell']} ", "no_such_cell ", 1))]
        want = "not a cell under cells/"
    elif case == "Q not depending on an input":
        # every load of the second encoder's rails moved to the first encoder's: the second data
        # input still drives its encoder, but Q depends on the first input only
        encs = [(i, p) for c, i, p in margin.parse_chain(CHAIN)["insts"] if c == enc]
        outs = margin.cellspec.tel(enc)["outputs"][0]
        move = {encs[1][1][o]: encs[0][1][o] for o in outs}

        def rewire(t):
            lines = []
            for ln in t.splitlines():
                if f" {encs[1][0]} (" not in ln:
                    for a, b in move.items():
                        ln = ln.replace(f"({a})", f"({b})")
                lines.append(ln)
            return "\n".join(lines) + "\n"
        args += ["--chain", bad_chain(rundir, rewire)]
        want = "does not depend"
    else:
        env = dict(os.environ, PDK_ROOT=str(rundir / "nokit"))
        want = "nokit"
    p = run(args, env=env)
    assert p.returncode == 2 and want in p.stderr, p.out
    assert len(p.stderr.strip().splitlines()) == 1 and "Traceback" not in p.out, p.out
    print(f"{case}: {p.stderr.strip()}")


@pytest.mark.parametrize("case", ["a condition missing", "a condition twice", "a garbled file",
                                  "a margin not its rows'", "a cycle left out", "another netlist",
                                  "a condition not asked for"])
def test_from_json_bad_input(condition, netlists, pex_of, rundir, case):
    """--from-json takes every condition asked for exactly once, from files of this run's inputs
    whose figures are their own, or fails with one line (exit 2) and writes no report."""
    conds = all_conditions(condition)
    files = [conds[c]["json"] for c in CONDITIONS]
    args = list(netlists)
    if case == "a condition missing":
        files, want = files[:-1], f"no result for {CONDITIONS[-1][0]} {CONDITIONS[-1][1]} C"
    elif case == "a condition twice":
        copy = rundir / "copy.json"
        copy.write_text(open(files[0]).read())
        files, want = files + [copy], f"{CONDITIONS[0][0]} {CONDITIONS[0][1]} C twice"
    elif case == "a garbled file":
        text = open(files[0]).read()
        (rundir / "cut.json").write_text(text[:len(text) // 2])
        files, want = [rundir / "cut.json"] + files[1:], "not JSON"
    elif case == "a margin not its rows'":
        m = json.loads(open(files[0]).read())
        m["conditions"][0]["margin"] += 1.0
        (rundir / "edited.json").write_text(json.dumps(m))
        files, want = [rundir / "edited.json"] + files[1:], "not its rows' own"
    elif case == "a cycle left out":
        # the counts and the margin made the shortened rows' own: only the stimulus tells
        m = json.loads(open(files[0]).read())
        c = m["conditions"][0]
        gone = c["rows"].pop()
        c["cycles"], c["right"], c["settled"] = c["cycles"] - 1, c["right"] - gone["q_ok"], c["settled"] - gone["settled"]
        c["min_gap"] = min(r["gap"] for r in c["rows"])
        c["margin"] = c["min_gap"] - c["resolution"]
        (rundir / "short.json").write_text(json.dumps(m))
        files, want = [rundir / "short.json"] + files[1:], "not this run's cycles"
    elif case == "another netlist":
        cell = chain_roles()["decoder_cell"]
        other = rundir / f"{cell}.pex.spice"
        other.write_text(pex_of(cell).read_text() + "* one line more\n")
        args, want = args + ["--netlist", f"{cell}={other}"], "netlists differ"
    else:
        args, want = args + ["--corner", CONDITIONS[0][0], "--temp", CONDITIONS[0][1]], "not a condition of this run"
    rep = rundir / "tel_chain.md"
    p = run([*args, *[x for f in files for x in ("--from-json", f)], "--rundir", rundir / "run", "--report", rep,
             "--json", rundir / "m.json"])
    assert p.returncode == 2 and want in p.stderr, p.out
    assert len(p.stderr.strip().splitlines()) == 1 and "Traceback" not in p.out, p.out
    assert not rep.exists() and not (rundir / "m.json").exists()
    print(f"{case}: {p.stderr.strip()}")


# --- the stimulus and the wire model, without a simulator ------------------------------------
def test_stimulus_covers_every_pair():
    data, ev, cyc, tend = margin.schedule(chain_roles()["data"])
    n = 2 ** len(chain_roles()["data"])
    assert len(data) == n * n + 1 and set(zip(data, data[1:])) == {(a, b) for a in range(n) for b in range(n)}
    for c, d in zip(cyc, data):
        # data change in the middle of precharge, never while the clock is high
        assert all(not (c["rise"] - margin.EDGE <= t <= c["fall"] + margin.EDGE) for t, _, _ in ev)
        assert c["pre_end"] < c["rise"] < c["eval_end"] < c["fall"] < c["hold_end"] < tend


def test_wire_model_loads_every_inner_net():
    chain = margin.parse_chain(CHAIN)
    role = margin.roles(chain)
    wires, c_um, row = margin.wire_model(chain)
    inner = {n for _, _, p in chain["insts"] for n in p.values()} - set(role["data"]) - {role["out"]}
    assert all(wires[n][0] > 0 and wires[n][1] > 0 for n in inner), {n: wires[n] for n in inner}
    assert 0.05e-15 < c_um < 0.5e-15 and row > 0
