"""`tclsh setro.tcl leak` on every TEL gate (a spec with TEL input and output
pairs, no clocks) and its references (the spec's kit netlists), at typ 27 C,
MF 1 to 4, on this session's views:
- every E, NED and NSD it printed is recomputed here from its raw file by our
  own numpy code (trapezoids on the raw's time points, each cycle's window ends
  interpolated); a copy of the raw file with one datum's current doubled must
  fail that comparison;
- E of each datum repeated (the "d>d" rows) at MF 1 and 4 against the
  independent bench (tests/bench/leak_indep.py: its own deck, 1 ps steps, its
  own integral) within 0.5 %, and NED over those rows within max(0.1 % abs, 3 %);
- a reference named alone (CELL:NETLIST) gives what it gave beside the cell;
- reports/leak_CELL.md is that run's report (figures within the tolerances below);
- bad input (MF <= 0 or not a number, unknown cell, corner, temperature or
  netlist, a cell without TEL pairs) fails with a clear message and leaves an
  existing raw file and report as they were; no kit is "nokit".
"""
import functools
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CELLS, ROOT, RUN, setro
from signoff import record_item

sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "tests" / "bench"))
import cellspec  # noqa: E402
import leak_indep  # noqa: E402
import margin  # noqa: E402
import runline  # noqa: E402


def is_gate(c):
    t = cellspec.tel(c) or {}
    return bool(t.get("inputs")) and bool(t.get("outputs")) and not t.get("clocks")


GATES = [c for c in CELLS if is_gate(c)]
OTHERS = [c for c in CELLS if not is_gate(c)]
MFS = "1,2,3,4"
# Printed to 4 decimals (fJ) and 3 (%): the recomputation must agree to the rounding.
E_TOL, PCT_TOL = 2e-4, 2e-3
# The committed report against a fresh run (another machine's ngspice may round
# differently in the last digits): E 0.02 fJ, NED and NSD 0.02 % (abs).
REPORT_E_TOL, REPORT_PCT_TOL = 0.02, 0.02
# The independent bench (1 ps steps) against leak (10 ps): measured within 0.15 % on E
# and 0.05 % (abs) on NED.
INDEP_E_REL, INDEP_NED = 0.005, (0.1, 0.03)


# --- reading what leak printed and wrote ---------------------------------------

def parse_printed(out):
    """{'period': s, 'seq': [labels], 'copies': {copy: {netlist, mf, emin, emax, emean, ned, nsd}},
    'e': {copy: {transition: fJ}}, 'teval': ps}."""
    r = {"copies": {}, "e": {}}
    m = re.search(r"^bench: t_eval ([0-9.]+) ps .*; period ([0-9.]+) ns;", out, re.M)
    assert m, f"leak printed no bench line:\n{out}"
    r["teval"], r["period"] = float(m.group(1)), float(m.group(2)) * 1e-9
    m = re.search(r"^data \(.*\): ([01 ]+)$", out, re.M)
    r["seq"] = m.group(1).split()
    lines = out.splitlines()
    i = next(n for n, l in enumerate(lines) if l.split()[:2] == ["netlist", "MF"])
    for l in lines[i + 1:]:
        w = l.split()
        if not w:
            break
        c = f"{w[0]}_mf{w[1].replace('.', 'p')}"
        r["copies"][c] = {"netlist": w[0], "mf": float(w[1]), "emin": float(w[2]), "emax": float(w[3]),
                          "emean": float(w[4]), "ned": float(w[5]), "nsd": float(w[6])}
    j = next(n for n, l in enumerate(lines) if l.startswith("E per cycle"))
    mfs, net = [], None
    for l in lines[j + 1:]:
        w = l.split()
        if len(w) >= 2 and w[1] == "MF":
            net, mfs = w[0], w[2:]
        elif len(w) == len(mfs) + 1 and ">" in w[0]:
            for mf, v in zip(mfs, w[1:]):
                r["e"].setdefault(f"{net}_mf{mf.replace('.', 'p')}", {})[w[0]] = float(v)
        elif not w:
            break
    return r


# the raw file's reader is the independent bench's (its own code, not leak's)
read_raw = leak_indep.raw


def current(raw, copy):
    for n in (f"i(vdd_{copy})", f"vdd_{copy}#branch"):
        if n in raw:
            return raw[n]
    raise AssertionError(f"raw file has no supply current of {copy}")


def window_integral(t, y, a, b):
    """Trapezoids over the points inside [a, b], the ends interpolated."""
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)


def recompute(raw, printed, vdd):
    """{copy: {'e': {transition: fJ}, emin, emax, emean, ned, nsd}} from the raw file."""
    t, seq, T = raw["time"], printed["seq"], printed["period"]
    out = {}
    for c in printed["copies"]:
        i = current(raw, c)
        e = {f"{seq[k - 1]}>{seq[k]}": -vdd * window_integral(t, i, k * T, (k + 1) * T) * 1e15
             for k in range(1, len(seq))}
        v = np.array(list(e.values()))
        out[c] = {"e": e, "emin": v.min(), "emax": v.max(), "emean": v.mean(),
                  "ned": 100 * (v.max() - v.min()) / v.max(), "nsd": 100 * v.std() / v.mean()}
    return out


def misses(printed, mine):
    bad = []
    for c, p in printed["copies"].items():
        m = mine[c]
        for k, tol in (("emin", E_TOL), ("emax", E_TOL), ("emean", E_TOL), ("ned", PCT_TOL), ("nsd", PCT_TOL)):
            if abs(p[k] - m[k]) > tol:
                bad.append(f"{c} {k}: printed {p[k]}, recomputed {m[k]:.6f}")
        for tr, v in printed["e"][c].items():
            if abs(v - m["e"][tr]) > E_TOL:
                bad.append(f"{c} E {tr}: printed {v}, recomputed {m['e'][tr]:.6f}")
    return bad


# --- runs ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def views(views_of, kit_views_of):
    """views(cell): the views folder, holding (regenerated this session) the gate, the
    chain's cells (t_eval) and the kit cells of the gate's references."""
    def get(cell):
        for c in {cell} | set(margin.roles(margin.parse_chain(ROOT / "chain" / "tel_chain.v"))["cells"]):
            views_of(c)
        for k in cellspec.kit_cells(cell):
            kit_views_of(k)
        return RUN / "views"
    return get


@pytest.fixture(scope="module")
def runs(views):
    """runs(cell): leak CELL -mf 1,2,3,4 (typ 27 C, with its references), run by the first
    test of that cell that needs it (so its time is the cell's), once per module."""
    @functools.cache
    def get(c):
        d = RUN / "leak" / c
        shutil.rmtree(d, ignore_errors=True)
        d.mkdir(parents=True)
        p = setro("leak", c, "-mf", MFS, "-views", views(c), "-raw", d / "leak.raw",
                  "-report", d / f"leak_{c}.md", "-json", d / "leak.json")
        print(p.stdout)
        return {"dir": d, "out": p.stdout, "printed": parse_printed(p.stdout)}
    return get


VDD = {"typ": 1.20}


@pytest.mark.parametrize("cell", GATES)
def test_recompute(runs, cell):
    """Every printed E, NED and NSD equals our own recomputation from the raw file."""
    r = runs(cell)
    pr = r["printed"]
    assert {v["netlist"] for v in pr["copies"].values()} == {"ours", *cellspec.kit_netlists(cell)}, \
        "leak CELL must measure the cell and each of its spec's kit netlists"
    assert sorted({v["mf"] for v in pr["copies"].values()}) == [1, 2, 3, 4]
    n = len(pr["seq"]) - 1
    pairs = {f"{a}>{b}" for a in set(pr["seq"]) for b in set(pr["seq"])}
    assert n == len(pairs) and set(next(iter(pr["e"].values()))) == pairs, \
        "the cycles after the first must hold every pair of consecutive data once"
    bad = misses(pr, recompute(read_raw(r["dir"] / "leak.raw"), pr, VDD["typ"]))
    assert not bad, "leak's figures are not its raw file's:\n" + "\n".join(bad)


@pytest.mark.parametrize("cell", GATES)
def test_doubled_current_fails(runs, cell, rundir):
    """A raw file with one datum's supply current doubled (our copy, MF 1, one cycle)
    must fail the recomputation."""
    r = runs(cell)
    pr = r["printed"]
    raw = read_raw(r["dir"] / "leak.raw")
    k = 3
    t, T = raw["time"], pr["period"]
    i = current(raw, "ours_mf1")
    sel = (t >= k * T) & (t <= (k + 1) * T)
    i[sel] *= 2
    bad = misses(pr, recompute(raw, pr, VDD["typ"]))
    print("\n".join(bad))
    assert any(f"E {pr['seq'][k - 1]}>{pr['seq'][k]}" in b for b in bad), \
        "doubling one cycle's current went unnoticed"


@pytest.mark.parametrize("cell", GATES)
def test_independent_bench(runs, cell, views, kit, rundir):
    """Each datum repeated, every netlist, MF 1 and 4: E within 0.5 % of the independent
    bench, NED over the data within max(0.1 % abs, 3 %)."""
    pr = runs(cell)["printed"]
    bad = []
    for net in ["ours", *cellspec.kit_netlists(cell)]:
        ind = leak_indep.energies(cell, net, "typ", 27, pr["teval"] * 1e-12, [1, 4], views(cell), rundir / net, kit)
        for mf, es in ind.items():
            mine = pr["e"][f"{net}_mf{mf}"]
            got = {d: mine[f"{d}>{d}"] for d in es}
            for d, v in es.items():
                if abs(got[d] - v) > INDEP_E_REL * v:
                    bad.append(f"{net} MF {mf} datum {d}: leak {got[d]:.3f} fJ, bench {v:.3f} fJ")
            ned_l = 100 * (max(got.values()) - min(got.values())) / max(got.values())
            ned_b = 100 * (max(es.values()) - min(es.values())) / max(es.values())
            print(f"{cell} {net} MF {mf}: NED over data leak {ned_l:.3f} %, bench {ned_b:.3f} %")
            if abs(ned_l - ned_b) > max(INDEP_NED[0], INDEP_NED[1] * ned_b):
                bad.append(f"{net} MF {mf}: NED over the repeated data leak {ned_l:.3f} %, bench {ned_b:.3f} %")
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("cell", GATES)
def test_reference_alone(runs, cell, views, rundir):
    """CELL:NETLIST measures one reference as it was measured beside the cell."""
    pr = runs(cell)["printed"]
    for net in cellspec.kit_netlists(cell):
        # t_eval as the full run measured it (printed to 0.1 ps): the reference's own figures only
        p = setro("leak", f"{cell}:{net}", "-mf", "2", "-teval", pr["teval"], "-views", views(cell),
                  "-raw", rundir / f"{net}.raw")
        alone = parse_printed(p.stdout)
        assert set(alone["copies"]) == {f"{net}_mf2"}, p.stdout
        a, b = alone["copies"][f"{net}_mf2"], pr["copies"][f"{net}_mf2"]
        for k in ("emin", "emax", "emean"):
            assert abs(a[k] - b[k]) < 0.01, f"{net} {k}: alone {a[k]}, beside the cell {b[k]}"
        assert not (ROOT / "reports" / f"leak_{cell}:{net}.md").exists(), "a reference alone writes no report"


def report_figures(text):
    """{(netlist, 'NED'|'NSD', mf): %} and {(column, transition): fJ} of a leak report."""
    pct, e, head = {}, {}, None
    for line in text.splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")] if line.startswith("|") else []
        if c[:1] in (["netlist"], ["transition"]):
            head = c
        elif head and c and not c[0].startswith("---") and len(c) == len(head):
            for h, v in zip(head[1:], c[1:]):
                if head[0] == "netlist" and re.fullmatch(r"N[ES]D % MF \S+", h):
                    pct[(c[0], h.split()[0], h.split()[-1])] = float(v)
                elif head[0] == "transition":
                    e[(h, c[0])] = float(v)
        elif not c:
            head = None
    return pct, e


@pytest.mark.parametrize("cell", GATES)
def test_report_current(runs, cell):
    """reports/leak_CELL.md (and its plot) is the report of this run."""
    md = ROOT / "reports" / f"leak_{cell}.md"
    assert md.is_file() and md.with_suffix(".svg").is_file(), f"no {md.name} / .svg: run `tclsh setro.tcl leak {cell} -mf {MFS}`"
    fresh = (runs(cell)["dir"] / f"leak_{cell}.md").read_text()
    assert [r[0] for r in runline.find(fresh)] == [f"tclsh setro.tcl leak {cell} -mf {MFS} -corner typ -temp 27"]
    # the run lines masked: a fresh run on another commit still equals
    old, new = report_figures(runline.masked(md.read_text())), report_figures(runline.masked(fresh))
    assert set(old[0]) == set(new[0]) and set(old[1]) == set(new[1]), f"{md.name} has other rows or columns than a fresh run"
    bad = [f"{k}: committed {old[0][k]}, fresh {v}" for k, v in new[0].items() if abs(old[0][k] - v) > REPORT_PCT_TOL]
    bad += [f"E {k}: committed {old[1][k]}, fresh {v}" for k, v in new[1].items() if abs(old[1][k] - v) > REPORT_E_TOL]
    assert not bad, f"reports/{md.name} is stale; run `tclsh setro.tcl leak {cell} -mf {MFS}`:\n" + "\n".join(bad)
    record_item("leak_bench", ", ".join(f"{w} {max(v for k, v in old[0].items() if k[:2] == ('ours', w))} %" for w in ("NED", "NSD")), cell)


# --- bad input -----------------------------------------------------------------

def bad_inputs():
    g = GATES[0] if GATES else "none"
    cases = [("mf_zero", [g, "-mf", "0"], "MF '0'"), ("mf_negative", [g, "-mf", "1,-2"], "MF '-2'"),
             ("mf_text", [g, "-mf", "one"], "MF 'one'"), ("mf_empty", [g, "-mf", ""], "-mf is required"),
             ("mf_missing", [g], "-mf is required"), ("mf_twice", [g, "-mf", "1,1"], "twice"),
             ("unknown_cell", ["no_such_cell", "-mf", "1"], "unknown cell"),
             ("unknown_corner", [g, "-mf", "1", "-corner", "medium"], "unknown corner"),
             ("unknown_temp", [g, "-mf", "1", "-temp", "85"], "unknown temperature"),
             ("temp_text", [g, "-mf", "1", "-temp", "hot"], "unknown temperature"),
             ("unknown_netlist", [f"{g}:no_such", "-mf", "1"], "no kit netlist"),
             ("empty_netlist", [f"{g}:", "-mf", "1"], "names no netlist"),
             ("mf_over_100", [g, "-mf", "1,100.01"], "MF '100.01'"),
             ("teval_negative", [g, "-mf", "1", "-teval", "-5"], "-teval"),
             ("teval_zero", [g, "-mf", "1", "-teval", "0"], "-teval"),
             ("teval_1000", [g, "-mf", "1", "-teval", "1000"], "-teval"),
             ("unknown_option", [g, "-mf", "1", "-fast", "1"], "unknown option")]
    cases += [(f"no_tel_pairs_{c}", [c, "-mf", "1"], "no TEL input and output pairs") for c in OTHERS]
    return cases


@pytest.mark.parametrize("name,args,msg", bad_inputs(), ids=[c[0] for c in bad_inputs()])
def test_bad_input(name, args, msg, rundir):
    raw, rep = rundir / "keep.raw", rundir / "keep.md"
    raw.write_text("an earlier raw file\n")
    rep.write_text("an earlier report\n")
    p = setro("leak", *args, "-raw", raw, "-report", rep, check=False)
    assert p.returncode != 0, f"leak {' '.join(args)} passed:\n{p.stdout}"
    assert "setro: error:" in p.stderr and msg in p.stderr, p.stderr
    assert "Traceback" not in p.stderr and "while executing" not in p.stderr, p.stderr
    assert raw.read_text() == "an earlier raw file\n" and rep.read_text() == "an earlier report\n"
    assert not rep.with_suffix(".svg").exists()


@pytest.mark.parametrize("pdk", ["", "/nonexistent"])
def test_nokit(pdk, rundir):
    env = {**os.environ, "PDK_ROOT": pdk}
    p = subprocess.run(["tclsh", str(ROOT / "setro.tcl"), "leak", GATES[0], "-mf", "1",
                        "-raw", str(rundir / "x.raw"), "-report", "-"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert p.returncode != 0 and "nokit" in p.stderr, p.stderr
    assert not (rundir / "x.raw").exists()


def test_fresh_clone_names_views_command(rundir):
    """A clone without build/views: leak names the command that makes the views, like
    char, and prints no machine path (only the repo-relative build/views); a given
    -views that is no folder is named as given, repo-relative."""
    from gatelib import repo_copy
    repo = repo_copy(rundir / "repo")
    assert not (repo / "build").exists()
    cell = GATES[0]
    p = subprocess.run(["tclsh", str(repo / "setro.tcl"), "leak", cell, "-mf", MFS], cwd=repo,
                       capture_output=True, text=True)
    assert p.returncode != 0, p.stdout
    assert f"run `tclsh setro.tcl views {cell}` first" in p.stderr and "build/views is not a folder" in p.stderr, p.stderr
    assert str(rundir) not in p.stderr and "Traceback" not in p.stderr and "while executing" not in p.stderr, p.stderr
    p = subprocess.run(["tclsh", str(repo / "setro.tcl"), "leak", cell, "-mf", MFS, "-views", "run/none"], cwd=repo,
                       capture_output=True, text=True)
    assert p.returncode != 0 and "-views 'run/none' is not a folder" in p.stderr and str(rundir) not in p.stderr, p.stderr
    assert (repo / "reports" / f"leak_{cell}.md").read_text() == (ROOT / "reports" / f"leak_{cell}.md").read_text()
    print(p.stderr.strip())


# --- leak's own measurement (tcl/leak.tcl measure) on a made-up wave, no simulator ---------------
# One copy of the first TEL gate's bench: per cycle a constant supply current giving the cycle's E,
# and output rails crossing 50 % at chosen delays (the early rail de ps after the datum rails' edge,
# the late one dl ps after the partner rails' edge, t_eval later). The gate is found under cells/
# (every cell, not a stage's: the made-up wave needs a TEL gate whichever stage runs it).
MADE_CELL = next((c for c in cellspec.cells() if is_gate(c)), None)
MADE_TEVAL, MADE_VDD = 200.0, 1.2
TCL_HEAD = """source [file join {root} tcl common.tcl]
source [file join {root} tcl leak.tcl]
"""


def tcl(rundir, body, name="drive.tcl", env=None):
    f = rundir / name
    f.write_text(TCL_HEAD.format(root=ROOT) + body)
    p = subprocess.run(["tclsh", str(f)], cwd=rundir, capture_output=True, text=True, env=env)
    p.out = p.stdout + p.stderr
    return p


@functools.cache
def made_seq():
    p = subprocess.run(["tclsh", "/dev/stdin"], input=TCL_HEAD.format(root=ROOT) + "puts [setro::leak::sequence 4]",
                       capture_output=True, text=True)
    return [int(x) for x in p.stdout.split()]


def made_wave(cycles, end=None, wrong=None):
    """{vector: values} of a made-up raw: cycles[k-1] = (E fJ, de ps, dl ps) for cycle k >= 1 (cycle 0 as
    cycle 1); wrong = (k, ps): in cycle k the late rail crosses ps after the early one's crossing instead
    (negative: it rises first); end: the raw stops there (s)."""
    P, tclk, ramp, h = 4e-9, 0.5e-9, 18.6e-12 / 0.6, 5e-12
    seq = made_seq()
    cyc = [cycles[0]] + list(cycles)
    ti, ii, tt, yt, tf, yf = [], [], [], [], [], []
    for k, d in enumerate(seq):
        e, de, dl = cyc[k]
        a = k * P
        cur = -e * 1e-15 / (MADE_VDD * P)
        ti += [a, a + P - 1e-15]
        ii += [cur, cur]
        tin = a + tclk + ramp / 2
        te = tin + de * 1e-12
        tl = tin + (MADE_TEVAL + dl) * 1e-12
        if wrong and wrong[0] == k:
            tl = te + wrong[1] * 1e-12
        true_first = d == 3                      # Y = A & B: the true output rises first for 11
        up_t, up_f = (te, tl) if true_first else (tl, te)
        fall = a + tclk + P / 2 + 0.1e-9
        for ts, ys, up in ((tt, yt, up_t), (tf, yf, up_f)):
            ts += [a, up - h, up + h, fall, fall + 2 * h]
            ys += [0.0, 0.0, MADE_VDD, MADE_VDD, 0.0]
    tend = len(seq) * P
    grid = np.unique(np.concatenate([ti, tt, tf, [tend]]))
    if end is not None:
        grid = grid[grid <= end]
    return {"time": grid, "vdd_ours_mf1#branch": np.interp(grid, ti, ii), "v(ours_mf1_t)": np.interp(grid, tt, yt),
            "v(ours_mf1_f)": np.interp(grid, tf, yf)}


def tcl_measure(rundir, wave):
    """setro::leak::measure on the made-up wave: (process, {key: value} of copy ours_mf1)."""
    assert MADE_CELL, "no TEL gate under cells/ to make the wave of"
    w = " ".join(f"{{{k}}} {{{' '.join(f'{x:.12e}' for x in v)}}}" for k, v in wave.items())
    body = f"""set spec [setro::spec {MADE_CELL}]
set wave [dict create {w}]
set copies [dict create ours_mf1 [dict create netlist ours mf 1 protocol tel]]
set seq [setro::leak::sequence 4]
set res [setro::leak::measure $wave $copies $seq {{{{A AN}} {{B BN}}}} {{Y YN}} $spec {MADE_VDD} {MADE_TEVAL * 1e-12}]
foreach k {{emin emax emean ned nsd skew gap}} {{ puts "$k [dict get $res ours_mf1 $k]" }}
"""
    p = tcl(rundir, body)
    got = dict((ln.split()[0], float(ln.split()[1])) for ln in p.stdout.splitlines() if len(ln.split()) == 2)
    return p, got


def cycles_of(es, des=None, dls=None):
    n = len(made_seq()) - 1
    return [(es[k], (des or [10.0] * n)[k], (dls or [12.0] * n)[k]) for k in range(n)]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_measure_ned_nsd(rundir, order):
    """E per cycle, its max and min, NED = (max - min) / max and NSD = sigma / mean (sigma over N) from
    a made-up raw of unequal energies, in either order of the cycles: min and max in their places."""
    n = len(made_seq()) - 1
    es = [50.0 + 0.5 * k for k in range(n)]
    es = es if order == "rising" else es[::-1]
    p, got = tcl_measure(rundir, made_wave(cycles_of(es)))
    assert p.returncode == 0, p.out
    v = np.array(es)
    want = {"emin": v.min(), "emax": v.max(), "emean": v.mean(), "ned": 100 * (v.max() - v.min()) / v.max(),
            "nsd": 100 * v.std() / v.mean()}
    bad = [f"{k} {got[k]:.5f}, want {x:.5f}" for k, x in want.items() if abs(got[k] - x) > 1e-4 * max(1.0, abs(x))]
    assert not bad, "leak's E figures off the made-up energies: " + "; ".join(bad)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_measure_skew_gap(rundir, order):
    """The rail skew is the largest |late - early| over the cycles, the output rail gap the smallest
    late - early output, whichever cycle holds them."""
    n = len(made_seq()) - 1
    dls = [12.0 + 0.75 * k for k in range(n)]          # skew 2 .. 13.25 ps, gap t_eval + 2 .. + 13.25 ps
    dls = dls if order == "rising" else dls[::-1]
    p, got = tcl_measure(rundir, made_wave(cycles_of([50.0] * n, dls=dls)))
    assert p.returncode == 0, p.out
    assert abs(got["skew"] - (max(dls) - 10.0)) < 0.01 and abs(got["gap"] - (MADE_TEVAL + min(dls) - 10.0)) < 0.01, \
        f"rail skew {got['skew']:.2f} ps, gap {got['gap']:.2f} ps; want {max(dls) - 10:.2f} and {MADE_TEVAL + min(dls) - 10:.2f}"


@pytest.mark.parametrize("k", [1, 9, 16])
@pytest.mark.parametrize("ps,passes", [(-0.1, False), (0.1, True)], ids=["late_first_0.1ps", "late_after_0.1ps"])
def test_measure_rail_order(rundir, k, ps, passes):
    """One cycle of 16 whose late output rail rises 0.1 ps before the function's rail fails, naming
    that cycle; 0.1 ps after passes (every other cycle in order)."""
    n = len(made_seq()) - 1
    p, got = tcl_measure(rundir, made_wave(cycles_of([50.0] * n), wrong=(k, ps)))
    if passes:
        assert p.returncode == 0 and abs(got["gap"] - 0.1) < 0.01, p.out
    else:
        assert p.returncode == 1 and f"cycle {k} (datum" in p.stderr and "rail did not rise first" in p.stderr, p.out


@pytest.mark.parametrize("case", ["ends early", "a vector missing", "no late rail"])
def test_measure_broken_raw(rundir, case):
    """A raw file that stops before the last cycle's end, lacks a vector, or whose late rail never rises
    in one cycle: leak fails naming it, never figures."""
    n = len(made_seq()) - 1
    w = made_wave(cycles_of([50.0] * n), end=(len(made_seq()) - 0.5) * 4e-9 if case == "ends early" else None)
    if case == "a vector missing":
        del w["v(ours_mf1_f)"]
        want = "the raw file has no vector v(ours_mf1_f)"
    elif case == "no late rail":
        w = made_wave(cycles_of([50.0] * n), wrong=(5, 5000.0))
        want = "cycle 5 (datum"
    else:
        want = "ns, before the last cycle's end at 68.000 ns"
    p, got = tcl_measure(rundir, w)
    assert p.returncode == 1 and want in p.stderr and not got, p.out


@pytest.mark.parametrize("case", ["truncated", "not a raw file", "empty"])
def test_readraw_broken(rundir, case):
    """leak's raw reader on a raw cut short, a file that is no raw, an empty file: a clear error."""
    raw = rundir / "leak.raw"
    text = ("Title: made up\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(x)\tvoltage\nValues:\n 0\t0\n\t1\n 1\t1e-9\n\t1\n 2\t2e-9\n\t1\n")
    raw.write_text({"truncated": text[:-8], "not a raw file": "nothing here\n", "empty": ""}[case])
    p = tcl(rundir, f"setro::leak::readraw {{{raw}}}\nputs read\n")
    want = "not 3 points of 2 variables" if case == "truncated" else "is not an ascii raw file"
    assert p.returncode == 1 and want in p.stderr and "read" not in p.stdout, p.out
    # the recomputation's own reader (the independent bench's) likewise
    with pytest.raises(SystemExit, match=want):
        read_raw(raw)


@pytest.mark.parametrize("case", ["ngspice missing", "timestep too small", "aborted"])
def test_ngspice_broken(rundir, case):
    """leak's ngspice step with no ngspice on PATH, or one that says 'Timestep too small' or that the
    simulation was aborted (and exits 0): leak fails naming it."""
    bin_ = rundir / "bin"
    bin_.mkdir()
    tclsh = shutil.which("tclsh")
    if case != "ngspice missing":
        say = {"timestep too small": "doAnalyses: TRAN:  Timestep too small", "aborted": "simulation(s) aborted"}[case]
        (bin_ / "ngspice").write_text(f"#!/bin/sh\necho '{say}'\n")
        (bin_ / "ngspice").chmod(0o755)
    env = dict(os.environ, PATH=str(bin_))
    (rundir / "run").mkdir()
    body = f"setro::leak::ngspice {{{rundir / 'run'}}} made-up\nputs ran\n"
    f = rundir / "drive.tcl"
    f.write_text(TCL_HEAD.format(root=ROOT) + body)
    p = subprocess.run([tclsh, str(f)], cwd=rundir, capture_output=True, text=True, env=env)
    want = {"ngspice missing": "ngspice failed", "timestep too small": "reported an error (Timestep too small)",
            "aborted": "reported an error (simulation(s) aborted)"}[case]
    assert p.returncode == 1 and want in p.stderr and "ran" not in p.stdout, p.stdout + p.stderr


# --- the NED and NSD goals (the cell's spec) on the unmet list: one MF of four past -------------------
def goal_rows(rundir, cell, ned, nsd):
    """checks/unmet.py's figure rows of a copy of reports/ whose leak report gives `ours` these NED
    and NSD at MF 1 to 4: {figure: (measured, met)}."""
    import unmet
    reps = rundir / "reports"
    shutil.copytree(ROOT / "reports", reps)
    md = reps / f"leak_{cell}.md"
    lines = md.read_text().splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("| ours |"))
    lines[i] = "| ours | " + " | ".join(f"{x:.3f}" for x in list(ned) + list(nsd)) + " |"
    md.write_text("\n".join(lines) + "\n")
    return {f: (v, ok) for c, f, _, v, ok, _ in unmet.figures(reps) if c == cell and f.startswith("leak_")}


@pytest.mark.parametrize("mf", [1, 2, 3, 4])
@pytest.mark.parametrize("side", ["just_past", "at"])
def test_goal_one_mf(rundir, mf, side):
    """The cell's goals leak_ned_pct and leak_nsd_pct (spec max) judged on its largest NED and NSD over
    MF 1 to 4: one MF alone 0.001 % past the goal (the other three well inside) is not met, at the
    goal is met, whichever MF it is."""
    cell = GATES[0]
    goals = cellspec.goals(cell)
    gn, gs = goals["leak_ned_pct"]["max"], goals["leak_nsd_pct"]["max"]
    d = 0.001 if side == "just_past" else 0.0
    ned = [gn / 2 + 0.01 * k for k in range(4)]
    nsd = [gs / 2 + 0.01 * k for k in range(4)]
    ned[mf - 1], nsd[mf - 1] = gn + d, gs + d
    got = goal_rows(rundir, cell, ned, nsd)
    for f, g in (("leak_ned_pct", gn), ("leak_nsd_pct", gs)):
        v, ok = got[f]
        assert abs(v - (g + d)) < 1e-9 and ok is (side == "at"), \
            f"{f}: MF {mf} at {g + d:.3f} %, the others below: measured {v}, met {ok}"
