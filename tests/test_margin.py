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


# --- the verdict on made-up figures, without a simulator ------------------------------------
# Stub netlists (the cells' ports, no devices): the run's inputs for --from-json and a cfg for
# condition() with chain_deck and res_deck replaced by made-up figures. Every made-up condition
# passes with margin 100 - 10 = 90 ps unless a test changes one item.
GAP0, RES0, TEVAL0 = 100.0, 10.0, 250.0


@pytest.fixture(scope="module")
def stub():
    """(the CLI options naming stub netlists of the chain's cells, cfg of margin.setup on them)."""
    d = RUN / "margin_stub"
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    args = []
    for cell in chain_roles()["cells"]:
        f = d / f"{cell}.spice"
        f.write_text(f"* stub: ports only\n.subckt {cell} {' '.join(margin.cellspec.pins(cell))}\n.ends\n")
        args += ["--netlist", f"{cell}={f}"]
    cfg, _, _ = margin.setup(margin.parser().parse_args(args + ["--rundir", str(d / "setup")]))
    return args, cfg


def made_rows(cfg, gaps=None):
    """One made-up row per cycle of the run's stimulus: Q right, rails settled, gap GAP0 + 3 ps x cycle."""
    exp, k = cfg["expected"], len(cfg["role"]["data"])
    rows = []
    for i, d in enumerate(cfg["data"]):
        rows.append({"cycle": i, "datum": format(d, f"0{k}b"), "want": exp["eval"][i], "q_eval": exp["eval"][i],
                     "q_hold": exp["hold"][i], "pre": "00", "post": "11",
                     "gap": GAP0 + 3 * i if gaps is None else gaps[i], "q_ok": True, "settled": True, "away": None, "t_eval": TEVAL0})
    return rows


def made_condition(cfg, corner, temp, change=None):
    """A condition as --json writes it; change(r) edits it before its counts and margin are made its own."""
    r = {"corner": corner, "temp": temp, "vdd": margin.CORNERS[corner][1], "t_eval": TEVAL0, "resolution": RES0,
         "arrival_max": 40.0, "slew": 20.0, "window": 1900, "settle_eval": 300.0, "settle_pre": 200.0,
         "res_runs": margin.RES_STEPS, "rows": made_rows(cfg), "seconds": 1.0}
    if change:
        change(r)
    rows = r["rows"]
    gaps = [x["gap"] for x in rows]
    r["min_gap"] = None if None in gaps else min(gaps)
    r["margin"] = None if r["min_gap"] is None or r["resolution"] is None else r["min_gap"] - r["resolution"]
    r["right"], r["settled"] = sum(x["q_ok"] for x in rows), sum(x["settled"] for x in rows)
    r["cycles"] = len(rows)
    return r


def judge_made_up(stub, rundir, changes, capsys):
    """margin.py on 12 made-up conditions (--from-json), changes {(corner, temp): change}: (exit, stdout)."""
    args, cfg = stub
    conds = [made_condition(cfg, c, t, changes.get((c, t))) for c, t in CONDITIONS]
    f = rundir / "made_up.json"
    f.write_text(json.dumps({"ok": True, "inputs": cfg["inputs"], "conditions": conds}))
    capsys.readouterr()
    rc = margin.main(args + ["--from-json", str(f), "--rundir", str(rundir / "run")])
    out = capsys.readouterr()
    print(out.out[-3000:], out.err)
    return rc, out.out + out.err


def shift_res(delta):
    """The resolution set so the margin is min gap - resolution = -delta."""
    def f(r):
        r["resolution"] = min(x["gap"] for x in r["rows"]) + delta
    return f


@pytest.mark.parametrize("delta,passes", [(0.1, False), (0.0, False), (-0.1, True)],
                         ids=["short_0.1ps", "at_0", "over_0.1ps"])
def test_made_up_margin_limit(stub, rundir, capsys, delta, passes):
    """Only slow 150 C near the limit, the other 11 conditions 90 ps clear: margin -0.1 ps and 0 fail
    (naming slow 150 C alone), +0.1 ps passes."""
    rc, out = judge_made_up(stub, rundir, {("slow", 150): shift_res(delta)}, capsys)
    if passes:
        assert rc == 0 and "margin: PASS (" in out and "FAIL" not in out, out
    else:
        fails = re.findall(r"^margin: FAIL: (\w+ -?\d+ C): margin", out, re.M)
        assert rc == 1 and fails == ["slow 150 C"] and "margin: FAIL (" in out, out


@pytest.mark.parametrize("corner,temp", CONDITIONS, ids=[unit_tag(c, t) for c, t in CONDITIONS])
def test_made_up_one_condition_short(stub, rundir, capsys, corner, temp):
    """Each condition alone 0.1 ps short fails the whole check, naming that condition (no condition
    left out of the verdict)."""
    rc, out = judge_made_up(stub, rundir, {(corner, temp): shift_res(0.1)}, capsys)
    fails = re.findall(r"^margin: FAIL: (\w+ -?\d+ C): margin", out, re.M)
    assert rc == 1 and fails == [f"{corner} {temp} C"], out


def one_cycle(**kv):
    """Change one cycle (the 5th) of the condition."""
    def f(r):
        r["rows"][4].update(kv)
    return f


TERMS = {
    "q_wrong_at_eval": (lambda cfg: one_cycle(q_eval="1" if cfg["expected"]["eval"][4] == "0" else "0", q_ok=False),
                        r"cycle 4 datum \d+: the model gives Q"),
    "q_wrong_after_precharge": (lambda cfg: one_cycle(q_hold="x", q_ok=False), r"cycle 4 datum \d+: the model gives Q"),
    "q_crossed_away": (lambda cfg: one_cycle(away=120.0, q_ok=False), r"Q crossed 50 % away from it 120 ps"),
    "rails_not_low_in_precharge": (lambda cfg: one_cycle(pre="01", settled=False), r"decoder rails 01 at the end of precharge"),
    "rails_not_high_in_evaluation": (lambda cfg: one_cycle(post="1x", settled=False), r"decoder rails 00 at the end of precharge, 1x"),
    "rail_order_wrong": (lambda cfg: one_cycle(gap=-0.1), r"margin -10\.10 ps"),
    "no_late_rail": (lambda cfg: one_cycle(gap=None, settled=False), r"margin - ps"),
    "decoder_unresolved": (lambda cfg: (lambda r: r.update(resolution=None)), r"margin - ps .*resolution > 64"),
    "no_t_eval": (lambda cfg: (lambda r: r.update(t_eval=None)), r"does not rise while the clock is high"),
    "no_t_eval_one_cycle": (lambda cfg: one_cycle(t_eval=None), r"cycle 4 datum \d+: the delayed clock .*no t_eval in this cycle"),
}


@pytest.mark.parametrize("term", list(TERMS))
def test_made_up_one_term(stub, rundir, capsys, term):
    """Each term of the verdict failing at slow 150 C alone (one cycle of it, or its resolution or
    t_eval), every other condition and cycle passing: the check fails and says why there."""
    make, why = TERMS[term]
    rc, out = judge_made_up(stub, rundir, {("slow", 150): make(stub[1])}, capsys)
    assert rc == 1 and "margin: FAIL (" in out, out
    lines = [ln for ln in out.splitlines() if ln.startswith("margin: FAIL: ")]
    assert lines and all(ln.startswith("margin: FAIL: slow 150 C") for ln in lines), lines
    assert any(re.search(why, ln) for ln in lines), lines


def test_made_up_flags_not_the_levels(stub, rundir, capsys):
    """A condition file whose cycle says Q right while its levels say Q wrong (or rails settled while
    they were not) is bad input (exit 2), not a pass."""
    for change in (one_cycle(q_eval="x"), one_cycle(pre="10")):
        rc, out = judge_made_up(stub, rundir, {("typ", 27): change}, capsys)
        assert rc == 2 and "typ 27 C: cycle 4: its Q right or rails settled is not its own levels'" in out, out
        shutil.rmtree(rundir / "run")


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_made_up_min_gap(stub, rundir, capsys, order):
    """The min rail gap is the smallest of unequal gaps wherever it lies (first or last cycle): a
    file giving the largest as its min is refused, the smallest judged."""
    args, cfg = stub
    n = len(cfg["data"])
    gaps = [GAP0 + 7 * i for i in range(n)]
    gaps = gaps if order == "rising" else gaps[::-1]
    r = made_condition(cfg, "typ", 27, lambda r: r.update(rows=made_rows(cfg, gaps)))
    key, got = margin.well_formed(json.loads(json.dumps(r)), "made-up", cfg["expected"])
    assert got["min_gap"] == GAP0 and got["margin"] == GAP0 - RES0 and got["ok"], got["min_gap"]
    r["min_gap"], r["margin"] = max(gaps), max(gaps) - RES0
    with pytest.raises(margin.BadInput, match="min gap or margin are not its rows' own"):
        margin.well_formed(r, "made-up", cfg["expected"])


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_margin(order):
    """The worst condition is the one of the smallest margin, in either order; one without a margin
    is passed over."""
    rs = [{"corner": "typ", "temp": 27, "min_gap": 100.0, "resolution": 2.0, "margin": 98.0},
          {"corner": "slow", "temp": 150, "min_gap": 50.0, "resolution": 8.0, "margin": 42.0},
          {"corner": "fast", "temp": -40, "min_gap": None, "resolution": 2.0, "margin": None}]
    rs = [rs[1], rs[0], rs[2]] if order == "worst_first" else rs[::-1]
    w = margin.worst(rs)
    assert (w["corner"], w["temp"]) == ("slow", 150), f"worst margin {w['margin']} ps, want 42.0 ps"
    assert margin.worst_line(rs).startswith("worst case: slow 150 C:") and "margin 42.0 ps" in margin.worst_line(rs)


def made_up_chain(rows, t_eval=TEVAL0):
    """chain_deck's stand-in: made-up rows (with the fields condition() reads)."""
    def chain_deck(cfg, corner, temp, rundir):
        return {"rows": [dict(r, ok=r["q_ok"] and r["settled"], t_eval=t_eval, arrival=40.0) for r in rows],
                "slew": 20.0, "settle_eval": 300.0, "settle_pre": 200.0}
    return chain_deck


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_condition_judges_its_rows(stub, monkeypatch, rundir, order):
    """condition() (the simulated path) on made-up rows: the min gap is the smallest of unequal gaps in
    either order; a resolution 0.1 ps below it passes, 0.1 ps above fails; a cycle not settled or
    no t_eval fails."""
    args, cfg = stub
    n = len(cfg["data"])
    gaps = [GAP0 + 7 * i for i in range(n)]
    rows = made_rows(cfg, gaps if order == "rising" else gaps[::-1])
    cfg = dict(cfg, rundir=str(rundir))
    monkeypatch.setattr(margin, "chain_deck", made_up_chain(rows))
    for res, ok in ((GAP0 - 0.1, True), (GAP0 + 0.1, False), (GAP0, False)):
        r = margin.condition(dict(cfg, resolution_ps=res), "slow", 150)
        assert r["min_gap"] == GAP0 and r["ok"] is ok, (res, r["min_gap"], r["margin"], r["ok"])
    bad = [dict(x) for x in rows]
    bad[3].update(settled=False, pre="01")
    monkeypatch.setattr(margin, "chain_deck", made_up_chain(bad))
    assert not margin.condition(dict(cfg, resolution_ps=RES0), "slow", 150)["ok"]
    monkeypatch.setattr(margin, "chain_deck", made_up_chain(rows, t_eval=None))
    r = margin.condition(dict(cfg, resolution_ps=RES0), "slow", 150)
    assert r["t_eval"] is None and not r["ok"], "a condition whose delayed clock never rose passed"


@pytest.mark.parametrize("threshold", [0.3, 10.3, 33.0, 63.9])
def test_resolution_bisection(stub, monkeypatch, rundir, threshold):
    """The decoder's resolution search on a made-up decoder that decodes right from a gap of
    `threshold` ps: it reports the passing end (at or above the threshold, within one step of
    RES_TOP / 2^RES_STEPS), in RES_STEPS runs (one more when no midpoint passed)."""
    calls = []

    def res_deck(cfg, corner, temp, rundir, gap, window, slew, n):
        calls.append(gap)
        return gap >= threshold, [] if gap >= threshold else [f"gap {gap}"]
    monkeypatch.setattr(margin, "res_deck", res_deck)
    res, runs = margin.resolution(stub[1], "typ", 27, rundir, 1900, 20.0)
    step = margin.RES_TOP / 2 ** margin.RES_STEPS
    assert res is not None and threshold <= res < threshold + step, f"resolution {res} ps for a threshold {threshold} ps"
    assert runs == len(calls) == margin.RES_STEPS + (0 if any(g >= threshold for g in calls[:margin.RES_STEPS]) else 1)


@pytest.mark.parametrize("threshold", [64.0, 80.0])
def test_resolution_unresolved(stub, monkeypatch, rundir, threshold):
    """A decoder that no midpoint resolves: RES_TOP itself is run once more, and when that fails too
    the resolution is None (the verdict then fails), after RES_STEPS + 1 runs, no more."""
    calls = []

    def res_deck(cfg, corner, temp, rundir, gap, window, slew, n):
        calls.append(gap)
        return gap >= threshold, []
    monkeypatch.setattr(margin, "res_deck", res_deck)
    res, runs = margin.resolution(stub[1], "typ", 27, rundir, 1900, 20.0)
    assert runs == len(calls) == margin.RES_STEPS + 1 and calls[-1] == margin.RES_TOP
    assert res == (margin.RES_TOP if threshold <= margin.RES_TOP else None), res


# --- a simulator that is missing, stops early or writes a partial wave ------------------------
def fake_ngspice(folder, body):
    """An `ngspice` first on PATH that runs BODY (sh)."""
    folder.mkdir(parents=True, exist_ok=True)
    f = folder / "ngspice"
    f.write_text(f"#!/bin/sh\n{body}\n")
    f.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


@pytest.mark.parametrize("case", ["ngspice missing", "timestep too small", "partial wave", "empty wave",
                                  "a probe missing"])
def test_simulator_broken(stub, monkeypatch, rundir, case):
    """A condition whose ngspice is not on PATH, says 'Timestep too small' (exit 0), or writes a wave
    that stops before the run's end, holds no line or lacks a probe: an error naming it (exit 2 of
    the check), never figures."""
    args, cfg = stub
    cfg = dict(cfg, rundir=str(rundir / "run"), resolution_ps=RES0)
    role = cfg["role"]
    probes = " ".join(f"v(n_{role[p].lower()})" for p in ("clock", "ckd", "d", "dn", "out"))
    if case == "ngspice missing":
        empty = rundir / "empty_path"
        empty.mkdir()
        monkeypatch.setenv("PATH", str(empty))
        want = "ngspice not found on PATH"
    elif case == "timestep too small":
        monkeypatch.setenv("PATH", fake_ngspice(rundir / "bin", "echo 'doAnalyses: TRAN:  Timestep too small'"))
        want = "ngspice failed on"
    elif case == "partial wave":
        body = f"printf 'time {probes}\\n0 0 0 0 0 0\\n1e-9 0 0 0 0 0\\n2e-9 0 0 0' > chain.dat"
        monkeypatch.setenv("PATH", fake_ngspice(rundir / "bin", body))
        want = "ends at 1.000 ns, before the run's end"
    elif case == "empty wave":
        monkeypatch.setenv("PATH", fake_ngspice(rundir / "bin", ": > chain.dat"))
        want = "ends at 0.000 ns"
    else:
        _, _, _, tend = margin.schedule(role["data"])
        cols = probes.rsplit(" ", 1)[0]
        body = f"printf 'time {cols}\\n0 0 0 0 0\\n{tend * 1e-12:.6e} 0 0 0 0\\n' > chain.dat"
        monkeypatch.setenv("PATH", fake_ngspice(rundir / "bin", body))
        want = f"has no v(n_{role['out'].lower()})"
    r = margin.run_condition((cfg, "typ", 27))
    assert "error" in r and want in r["error"], r
    print(f"{case}: {r['error']}")


# --- the decoder's resolution goal (its spec) on the unmet list -------------------------------------
@pytest.mark.parametrize("res,met", [("20.01", False), ("20.00", True), ("> 64", False)],
                         ids=["just_past", "at", "unresolved"])
def test_resolution_goal(rundir, res, met):
    """The decoder's goal resolution_CORNER_TEMPC_ps (spec max) read from the report's row of that
    condition alone: every other row 30 ps (past the goal) and that one just past, at, or not resolved
    within the bracket; the goal met only at it."""
    import unmet
    dec = chain_roles()["decoder_cell"]
    goals = {k: v for k, v in margin.cellspec.goals(dec).items() if unmet.FROM_CHAIN.fullmatch(k)}
    assert goals, f"{dec} has no resolution goal"
    name, lim = next(iter(goals.items()))
    corner, temp = unmet.FROM_CHAIN.fullmatch(name).groups()
    assert lim["max"] == 20, lim
    reps = rundir / "reports"
    shutil.copytree(ROOT / "reports", reps)
    lines = (reps / "tel_chain.md").read_text().splitlines()
    head = next(i for i, ln in enumerate(lines) if ln.startswith("| corner | temp C |"))
    col = COLS.index("resolution ps")
    for i in range(head + 2, len(lines)):
        if not lines[i].startswith("|"):
            break
        v = [x.strip() for x in lines[i].strip().strip("|").split("|")]
        v[col] = res if (v[0], v[1]) == (corner, temp) else "30.00"
        lines[i] = "| " + " | ".join(v) + " |"
    (reps / "tel_chain.md").write_text("\n".join(lines) + "\n")
    got = {f: (v, ok) for c, f, _, v, ok, _ in unmet.figures(reps) if c == dec and f == name}
    v, ok = got[name]
    assert ok is met and v == float(res.strip("> ")), f"{name}: report {res} ps at {corner} {temp} C: measured {v}, met {ok}"
