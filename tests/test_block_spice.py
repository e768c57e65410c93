"""The routed TEL path (checks/block_spice.py) on the block flow's results
(block_run): at the block's spec corners the pre-route and the routed deck pass
the gate (Q right in every cycle, rails settled, margin > 0), and
reports/block.md is that run's report (simulated times within the tolerances of
test_margin, everything the flow gives exactly). Just past the limit: the
decoder's two input rails swapped in copies of 6_final.v and the SPEF (Q wrong)
fails; a resolution given just above the worst routed rail gap fails, just below
passes; a SPEF copy with the wire cap of the decoder's first input rail raised
to RAIL_TOTAL (the gap closes) fails. Bad input exits 2: no SPEF, a net of
the path missing from the SPEF, 6_final.v and the SPEF disagreeing about a pin,
an unknown corner, no kit. Cells, instances and pins come from the manifest
and the specs."""
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, RUN, once_per_run

sys.path.insert(0, str(ROOT / "checks"))
import block_report  # noqa: E402
import block_spice  # noqa: E402
from common import read_netlist  # noqa: E402
import cellspec  # noqa: E402
import margin  # noqa: E402
import runline  # noqa: E402

CLI = [sys.executable, str(ROOT / "checks" / "block_spice.py")]
REPORT = ROOT / "reports" / "block.md"
PICTURE = ROOT / "reports" / "block.png"
# As test_margin: simulated times max(0.5 ps, 0.5 %), the resolution one bisection step.
TIME_TOL = (0.5, 0.005)
RES_TOL = margin.RES_TOP / 2 ** margin.RES_STEPS
# Columns in ps that are set, not simulated: compared exactly (as every other column).
EXACT_PS = ("cycle ps", "half-period ps")
# The decoder's first input rail's net raised to this total (its SPEF ground caps scaled) closes
# the gap at the worst routed condition: typ 27 C, ud4's Y rail, first flow: 20.3 fF (x10) left a
# 45.6 ps gap, 40.7 fF (x20) gave -28.4 ps and Q wrong. A total, not a factor: it holds when the
# router gives the rail another wire.
RAIL_TOTAL = 50e-15


def run(args, env=None):
    p = subprocess.run(CLI + [str(a) for a in args], capture_output=True, text=True, env=env)
    p.out = p.stdout + p.stderr
    print(p.stdout[-4000:])
    return p


@pytest.fixture(scope="session")
def work(block_run):
    assert block_run["flow"].returncode == 0, "the block flow failed (see test_block)"
    return block_run["work"]


@pytest.fixture(scope="session")
def full(work):
    """The whole check once a test run: (process, JSON, report text, picture path), beside
    the flow's results; the pytest-xdist workers of one run share it (conftest.once_per_run)."""
    d = work / "checks" / "spice_full"

    def make():
        shutil.rmtree(d, ignore_errors=True)
        d.mkdir(parents=True)
        p = run(["--work", work, "--rundir", d / "run", "--report", d / "block.md", "--json", d / "b.json"])
        return [p.args, p.returncode, p.stdout, p.stderr]
    p = subprocess.CompletedProcess(*once_per_run(work / "spice_full.lock", d / "process.json", make))
    p.out = p.stdout + p.stderr
    assert p.returncode in (0, 1), p.out
    return p, json.loads((d / "b.json").read_text()), (d / "block.md").read_text(), d / "block.png"


def path_of(work):
    """The TEL path as the manifest and the specs give it: decoder instance, its cell, its rail pins."""
    man = json.loads((work / "gen" / "manifest.json").read_text())
    roles = man["tel"]["roles"]
    dec = roles["decoder"]
    cell = man["tel"]["instances"][dec]
    return man, dec, cell, cellspec.tel(cell)["inputs"][0]


def results_of(work, man):
    return work / "results" / "ihp-sg13g2" / man["design"] / "base"


def worst(full):
    """The routed run with the smallest rail gap, as CLI options."""
    r = min((r for r in full[1]["runs"] if r["mode"] == "routed"), key=lambda r: r["min_gap"])
    spec = next(c["spec"] for c in full[1]["conditions"] if (c["corner"], c["temp"]) == (r["corner"], r["temp"]))
    return ["--routed-only", "--corner", spec], r


# --- the gate passes, the report is this run's -------------------------------------------------
def test_block_spice_passes(full):
    p, m, _, _ = full
    assert p.returncode == 0 and "block_spice: PASS (" in p.stdout, p.out
    assert sorted(r["mode"] for r in m["runs"]) == sorted(["pre-route", "routed"] * len(m["conditions"]))
    for r in m["runs"]:
        assert r["ok"] and r["margin"] > 0 and r["right"] == r["settled"] == r["cycles"], r
    for r in m["mf"]:
        assert all(x > 0 for x in r["wire"]) and all(v >= 1 for v in r["mf"].values()), r
    print(f"block_spice in {m['seconds']:.0f} s: " + "; ".join(
        f"{r['mode']} {r['corner']} {r['temp']} C gap {r['min_gap']:.1f} margin {r['margin']:.1f} ps"
        for r in m["runs"]))


def tables(text):
    return {tuple(h): rows for h, rows in block_report.parse_tables(text)}


def num(x):
    try:
        return float(x)
    except ValueError:
        return None


def stale(old_text, new_text):
    """What a report (text) says unlike the fresh run's: simulated times (columns in ps) within
    the tolerances, every other table cell exactly (the flow has a fixed seed)."""
    old, new = tables(old_text), tables(new_text)
    miss = [f"table {h[:3]}...: not in the report" for h in new if h not in old]
    miss += [f"table {h[:3]}...: not in the run" for h in old if h not in new]
    for h in new:
        if h not in old:
            continue
        a, b = old[h], new[h]
        if len(a) != len(b):
            miss.append(f"table {h[:3]}...: {len(a)} rows in the report, {len(b)} in the run")
            continue
        for ra, rb in zip(a, b):
            for col, x, y in zip(h, ra, rb):
                fx, fy = num(x), num(y)
                if col.endswith(" ps") and col not in EXACT_PS and fx is not None and fy is not None:
                    tol = RES_TOL if col == "resolution ps" else max(TIME_TOL[0], TIME_TOL[1] * abs(fy))
                    tol += RES_TOL if col == "margin ps" else 0
                    if abs(fx - fy) > tol + 1e-9:
                        miss.append(f"{ra[:4]} {col}: report {x}, run {y}")
                elif x != y:
                    miss.append(f"{ra[:2]} {col}: report {x}, run {y}")
    return miss


def test_report_is_current(full):
    assert REPORT.is_file(), "no reports/block.md: run `python3 checks/block_spice.py --report reports/block.md`"
    assert [r[0] for r in runline.find(full[2])] == ["python3 checks/block_spice.py --report reports/block.md"]
    # the run lines masked: a fresh run on another commit still equals
    text = runline.masked(REPORT.read_text())
    miss = stale(text, runline.masked(full[2]))
    assert not miss, "\n".join(miss) + "\nrun `python3 checks/block_spice.py --report reports/block.md`"
    assert "verdict: **PASS**" in text
    assert not re.search(r"(^|[\s`(])/(opt|work|tmp|home|usr|root)/", text), "a machine path in the report"
    assert PICTURE.is_file() and 0 < PICTURE.stat().st_size < block_report.PNG_MAX
    assert full[3].is_file() and full[3].stat().st_size < block_report.PNG_MAX
    print(f"reports/block.md current: {sum(len(r) for r in tables(text).values())} table rows")


@pytest.mark.parametrize("kind", ["a margin past the tolerance", "an MF digit", "a cell count", "a row left out"])
def test_damaged_report_fails(full, kind):
    text = REPORT.read_text()
    lines = text.splitlines()
    if kind == "a margin past the tolerance":
        i = next(i for i, ln in enumerate(lines) if re.match(r"\| \w+ \| -?\d+ \| [\d.]+ \| routed \|", ln))
        c = lines[i].split("|")
        k = block_spice.HEAD.index("margin ps") + 1
        v = float(c[k])
        c[k] = f" {v + max(TIME_TOL[0], TIME_TOL[1] * abs(v)) + RES_TOL + 0.2:.1f} "
        lines[i] = "|".join(c)
    elif kind == "an MF digit":
        i = next(i for i, ln in enumerate(lines) if ln.startswith("| instance | pair |")) + 2
        lines[i] = re.sub(r"(\d)\.(\d{3}) \|$", lambda m: f"{m[1]}.{(int(m[2]) + 1) % 1000:03d} |", lines[i])
    elif kind == "a cell count":
        i = next(i for i, ln in enumerate(lines) if ln.startswith("| master | count |")) + 2
        c = lines[i].split("|")
        c[2] = f" {int(c[2]) + 1} "
        lines[i] = "|".join(c)
    else:
        i = next(i for i, ln in enumerate(lines) if re.match(r"\| \w+ \| -?\d+ \| [\d.]+ \| pre-route \|", ln))
        del lines[i]
    assert stale("\n".join(lines), full[2]), kind


# --- just past the limit ------------------------------------------------------------------------
def swapped_copies(work, rundir):
    """6_final.v and the SPEF with the decoder's two input rails on each other's net (consistently)."""
    man, dec, cell, (a, b) = path_of(work)
    res = results_of(work, man)
    v = (res / "6_final.v").read_text()
    m = re.search(rf"^\s*{cell}\s+{dec}\s*\((.*?)\);", v, re.M | re.S)
    body = re.sub(rf"\.({a}|{b})\(", lambda x: f".{b if x[1] == a else a}(", m.group(1))
    v = v[:m.start(1)] + body + v[m.end(1):]
    s = (res / "6_final.spef").read_text()
    ref = re.search(rf"^(\*\d+)\s+{re.escape(dec)}\s*$", s, re.M).group(1)
    s = re.sub(rf"(?<!\S){re.escape(ref)}:({a}|{b})(?!\S)", lambda x: f"{ref}:{b if x[1] == a else a}", s)
    (rundir / "6_final.v").write_text(v)
    (rundir / "6_final.spef").write_text(s)
    return rundir / "6_final.v", rundir / "6_final.spef"


def test_decoder_rails_swapped_fails(work, full, rundir):
    """The decoder's D and DN on each other's rail as routed: Q is the other value."""
    v, s = swapped_copies(work, rundir)
    opts, w = worst(full)
    p = run(["--work", work, "--verilog", v, "--spef", s, *opts, "--resolution-ps", 0, "--rundir", rundir / "run"])
    assert p.returncode == 1 and "block_spice: FAIL (" in p.stdout, p.out
    assert re.search(r"^block_spice: FAIL: routed .*: the model gives Q [01]; Q [01x] at the end of evaluation",
                     p.stdout, re.M), p.out


@pytest.mark.parametrize("delta,passes", [(0.05, False), (-0.05, True)], ids=["just_above", "just_below"])
def test_resolution_at_the_worst_routed_gap(work, full, rundir, delta, passes):
    opts, w = worst(full)
    res = w["min_gap"] + delta
    p = run(["--work", work, *opts, "--resolution-ps", repr(res), "--rundir", rundir / "run",
             "--json", rundir / "b.json"])
    r = json.loads((rundir / "b.json").read_text())["runs"][0]
    assert r["mode"] == "routed" and r["min_gap"] == w["min_gap"], "the routed deck did not repeat its own gap"
    if passes:
        assert p.returncode == 0 and "block_spice: PASS (" in p.stdout, p.out
    else:
        assert p.returncode == 1, p.out
        assert re.search(r"^block_spice: FAIL: routed .*: margin -?\d+\.\d+ ps", p.stdout, re.M), p.out
    print(f"resolution {res:.3f} ps against the routed gap {w['min_gap']:.3f} ps ({w['corner']} {w['temp']} C): "
          f"{'passes' if passes else 'fails'}")


def raise_rail(spef_text, net, total):
    """(the SPEF with one net's ground caps scaled so that its total is total (F), the factor).
    The SPEF's units are pF (*C_UNIT 1 PF, checked)."""
    assert re.search(r"^\*C_UNIT 1 PF", spef_text, re.M)
    ref = re.search(rf"^(\*\d+)\s+{re.escape(net)}\s*$", spef_text, re.M)
    key = ref.group(1) if ref else net
    m = re.search(rf"^\*D_NET\s+{re.escape(key)}\s+(\S+)\s*$(.*?)^\*END", spef_text, re.M | re.S)
    lines, sect, ground = m.group(2).split("\n"), None, 0.0
    for ln in lines:
        w = ln.split()
        if w and w[0].startswith("*") and not w[0][1:].isdigit():
            sect = w[0]
        elif sect == "*CAP" and len(w) == 3:
            ground += float(w[2])
    old = float(m.group(1))
    factor = (total * 1e12 - (old - ground)) / ground
    body, sect = [], None
    for ln in lines:
        w = ln.split()
        if w and w[0].startswith("*") and not w[0][1:].isdigit():
            sect = w[0]
        elif sect == "*CAP" and len(w) == 3:
            ln = f"{w[0]} {w[1]} {float(w[2]) * factor:.6g}"
        body.append(ln)
    head = f"*D_NET {key} {total * 1e12:.6g}"
    return spef_text[:m.start()] + head + "\n".join(body) + spef_text[m.end(2):], factor


def test_rail_cap_closes_the_gap(work, full, rundir):
    """One decoder rail's net raised to RAIL_TOTAL (MF far from 1): that rail is late by more than
    the gap, the check fails."""
    man, dec, cell, (a, b) = path_of(work)
    res = results_of(work, man)
    net = read_netlist(res / "6_final.v")[dec][1][a]
    bad = rundir / "6_final.spef"
    text, factor = raise_rail((res / "6_final.spef").read_text(), net, RAIL_TOTAL)
    bad.write_text(text)
    opts, w = worst(full)
    p = run(["--work", work, "--spef", bad, *opts, "--resolution-ps", repr(w["resolution"]),
             "--rundir", rundir / "run"])
    assert p.returncode == 1 and "block_spice: FAIL (" in p.stdout, p.out
    assert re.search(r"^block_spice: FAIL: routed .*(the model gives Q|margin -?\d)", p.stdout, re.M), p.out
    print(f"{net} raised to {RAIL_TOTAL * 1e15:g} fF (ground caps x {factor:.1f}): caught at "
          f"{w['corner']} {w['temp']} C")


# --- bad input: exit 2, one line -------------------------------------------------------------
@pytest.mark.parametrize("case", ["no SPEF", "a net missing from the SPEF", "netlist and SPEF disagree",
                                  "unknown corner", "nokit"])
def test_bad_input(work, rundir, case):
    man, dec, cell, (a, b) = path_of(work)
    res = results_of(work, man)
    args, env = ["--work", work, "--rundir", rundir / "run", "--resolution-ps", 0, "--routed-only"], None
    if case == "no SPEF":
        args += ["--spef", rundir / "none.spef"]
        want = "no SPEF"
    elif case == "a net missing from the SPEF":
        net = read_netlist(res / "6_final.v")[dec][1][b]
        s = (res / "6_final.spef").read_text()
        ref = re.search(rf"^(\*\d+)\s+{re.escape(net)}\s*$", s, re.M).group(1)
        s = re.sub(rf"^\*D_NET {re.escape(ref)} .*?^\*END\s*$", "", s, flags=re.M | re.S)
        (rundir / "6_final.spef").write_text(s)
        args += ["--spef", rundir / "6_final.spef"]
        want = "not in the SPEF"
    elif case == "netlist and SPEF disagree":
        v, _ = swapped_copies(work, rundir)
        args += ["--verilog", v]
        want = "not a pin of that net in the SPEF"
    elif case == "unknown corner":
        args += ["--corner", "fastest"]
        want = "unknown corner"
    else:
        env = dict(os.environ, PDK_ROOT=str(rundir / "nokit"))
        want = "nokit"
    p = run(args, env=env)
    assert p.returncode == 2 and want in p.stderr, p.out
    assert len(p.stderr.strip().splitlines()) == 1 and "Traceback" not in p.out, p.out
    print(f"{case}: {p.stderr.strip()}")


@pytest.mark.parametrize("tool", ["tclsh", "ngspice"])
def test_tool_missing(rundir, tool):
    """A tool the gate runs missing from PATH: exit 2 naming it, before any run."""
    from test_block_spec import path_without
    p = run(["--work", rundir / "no_flow", "--rundir", rundir / "run"],
            env=path_without(rundir / "bin", tool, ["tclsh", "ngspice"]))
    assert p.returncode == 2 and f"block_spice: error: {tool} is not on PATH" in p.stderr, p.out
    assert "Traceback" not in p.out and not (rundir / "run").exists()
    print(p.stderr.strip())


# --- the gate's own functions on made-up runs, rails and parasitics (no flow, no ngspice) ---------
from block_spec import load_spec  # noqa: E402
from common import GateError  # noqa: E402

SPEC_CORNERS = sorted(load_spec(ROOT / "block" / "spec.tcl")["corners"])
CYCLES = 17


def made_run(mode, corner, margin_ps=20.0):
    rows = [{"cycle": i, "datum": i % 4, "want": "1", "q_eval": "1", "q_hold": "1", "away": None,
             "pre": "00", "post": "11", "q_ok": True, "settled": True} for i in range(CYCLES)]
    return {"mode": mode, "corner": corner, "temp": 27, "min_gap": margin_ps + 3.0, "resolution": 3.0,
            "margin": margin_ps, "rows": rows, "cycles": CYCLES, "right": CYCLES, "settled": CYCLES,
            "ok": margin_ps is not None and margin_ps > 0}


def made_runs(**margins):
    return [made_run(m, c, margins.get(f"{m.replace('-', '_')}_{c}", 20.0))
            for c in SPEC_CORNERS for m in ("pre-route", "routed")]


def test_judge_runs_pass():
    lines, ok = block_spice.judge_runs(made_runs())
    assert ok and not lines, lines
    assert block_spice.judge_runs([]) == ([], False)


# margin > 0 (the gate's rule, block_spice.py's docstring): just below 0, at 0, just above
@pytest.mark.parametrize("value,passes", [(-0.01, False), (0.0, False), (0.01, True)], ids=["below", "at", "above"])
@pytest.mark.parametrize("which", [f"{m}_{c}" for c in SPEC_CORNERS for m in ("pre_route", "routed")])
def test_judge_runs_one_margin(which, value, passes):
    """One run's margin just below 0 or at 0 (fails, that run alone named), just above
    (passes), every other run 20 ps."""
    lines, ok = block_spice.judge_runs(made_runs(**{which: value}))
    assert ok == passes, lines
    if not passes:
        mode, corner = which.rsplit("_", 1)
        assert len(lines) == 1 and lines[0].startswith(f"{mode.replace('_', '-')} {corner} 27 C: margin"), lines


@pytest.mark.parametrize("case", ["q_wrong_first_cycle", "q_wrong_last_cycle", "not_settled", "margin_none",
                                  "margin_said_ok", "no_rows", "margin_py_says_fail"])
def test_judge_runs_one_item(case):
    """A single cycle of a single run (the last spec corner's routed run) off, or its margin
    missing, or margin.py's word and the margin disagreeing: the gate fails."""
    runs = made_runs()
    r = next(x for x in runs if x["mode"] == "routed" and x["corner"] == SPEC_CORNERS[-1])
    if case.startswith("q_wrong"):
        r["rows"][0 if "first" in case else -1].update(q_ok=False, q_eval="0")
    elif case == "not_settled":
        r["rows"][5].update(settled=False, post="10")
    elif case == "margin_none":
        r["margin"] = None
    elif case == "margin_said_ok":
        r["margin"] = -0.5          # margin.py's "ok" left True
    elif case == "no_rows":
        r["rows"] = []
    else:
        r["ok"] = False
    lines, ok = block_spice.judge_runs(runs)
    assert not ok and lines and all(x.startswith(f"routed {SPEC_CORNERS[-1]} 27 C") for x in lines), lines


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_run_and_largest_mf(order):
    """The worst margin is the smallest, the largest MF the largest, whichever comes first."""
    runs = made_runs(routed_slow=4.5, pre_route_typ=7.5)
    mf = [{"inst": "ud4", "pair": ["Y", "YN"], "mf": {c: 1.30 for c in SPEC_CORNERS}, "mf_wire": 1.2},
          {"inst": "un1", "pair": ["Y", "YN"], "mf": {c: 1.05 for c in SPEC_CORNERS}, "mf_wire": 1.01}]
    if order == "worst_last":
        runs, mf = runs[::-1], mf[::-1]
    w = block_spice.worst_run(runs)
    assert (w["mode"], w["corner"], w["margin"]) == ("routed", "slow", 4.5), \
        f"worst margin not the smallest: {w['mode']} {w['corner']} {w['margin']} ps"
    assert block_spice.largest_mf(mf)["inst"] == "ud4"
    text = block_report.summary(runs, mf, SPEC_CORNERS)
    assert all(f"{c} 1.300" in text for c in SPEC_CORNERS), text


@pytest.mark.parametrize("caps", [(2e-15, 3e-15), (3e-15, 2e-15)], ids=["larger_second", "larger_first"])
def test_mf_of_either_order(caps):
    assert block_spice.mf_of(list(caps)) == pytest.approx(1.5)
    assert block_spice.mf_of([0.0, 1e-15]) is None


SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "t"
*DIVIDER /
*DELIMITER :
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 n1
*2 n2

*D_NET *1 0.002
*CONN
*I u1:Y O *D cell_a
*I u2:A I *D cell_b
*CAP
1 *1:1 0.001
2 u2:A 0.001
*RES
1 u1:Y *1:1 10.0
2 *1:1 u2:A 12.5
*END

*D_NET *2 0.003
*CONN
*I u2:Y O *D cell_b
*I u3:A I *D cell_a
*CAP
1 u3:A 0.003
*RES
1 u2:Y u3:A 5.0
*END
"""


def test_spef_reads(rundir):
    f = rundir / "t.spef"
    f.write_text(SPEF)
    s = block_spice.parse_spef(f)
    assert sorted(s["nets"]) == ["n1", "n2"] and s["nets"]["n1"]["total"] == pytest.approx(2e-15)
    assert s["nets"]["n1"]["res"][1] == ("n1:1", "u2:A", 12.5)


@pytest.mark.parametrize("case", ["not_spef", "no_c_unit", "garbled_res", "no_d_net", "cut_short", "empty"])
def test_spef_broken(rundir, case):
    """A SPEF that is not one, without its units, with a line the reader cannot read, no net,
    or cut short inside its last net: bad input (exit 2 in the gate), never a deck."""
    text = {"not_spef": SPEF.replace("*SPEF", "*DEF", 1), "no_c_unit": SPEF.replace("*C_UNIT 1 PF\n", ""),
            "garbled_res": SPEF.replace("2 *1:1 u2:A 12.5", "2 *1:1 u2:A 12,5"),
            "no_d_net": SPEF[:SPEF.index("*D_NET")], "cut_short": SPEF[:SPEF.rindex("*END")],
            "empty": ""}[case]
    f = rundir / "t.spef"
    f.write_text(text)
    with pytest.raises(block_spice.BadInput) as e:
        block_spice.parse_spef(f)
    print(f"{case}: {e.value}")


@pytest.mark.parametrize("period,passes", [("5.0", True), ("5.002", False), ("5.004", True), ("0", False)],
                         ids=["spec", "not_4ps", "next_4ps", "zero"])
def test_spec_period_edges(rundir, period, passes):
    """The routed deck's clock: the spec's period a positive multiple of 4 ps."""
    f = rundir / "spec.tcl"
    f.write_text(re.sub(r"(\n\s*period\s+)\S+", rf"\g<1>{period}", (ROOT / "block" / "spec.tcl").read_text()))
    if passes:
        conds, p = block_spice.spec_corners(f, None)
        assert p == round(float(period) * 1000) and sorted(c[0] for c in conds) == SPEC_CORNERS
    else:
        with pytest.raises(block_spice.BadInput) as e:
            block_spice.spec_corners(f, None)
        assert "clock period" in str(e.value)


class Walk(block_spice.Routed):
    """Only what clock_path reads: a chain of kit buffers b0 (driving n0) <- b1 <- ... ."""
    def __init__(self, n):
        self.s = {"delim": ":", "nets": {}, "owner": {}}
        self.v, self.chain_insts, self.vpath, self.spath = {}, {}, "made-up.v", "made-up.spef"
        self.kit_lib = block_spice.kit_root() / block_spice.KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib"
        for k in range(n):
            self.v[f"b{k}"] = ("sg13g2_buf_1", {"A": f"n{k + 1}", "X": f"n{k}"})
            self.s["nets"][f"n{k}"] = {"conn": {f"b{k}:X": ("O", "sg13g2_buf_1", True)}}
        self.s["nets"][f"n{n}"] = {"conn": {"clk": ("I", None, True)}}


@pytest.mark.parametrize("n,ends", [(block_spice.CLOCK_WALK, "at the port"),
                                    (block_spice.CLOCK_WALK + 1, "by its count")])
def test_clock_walk_count(n, ends):
    """The walk back through clock buffers stops at the port, or after CLOCK_WALK buffers
    (a count, not a time); two leaves that meet only beyond it are bad input."""
    w = Walk(n)
    path = w.clock_path("n0")
    assert len(path) == min(n, block_spice.CLOCK_WALK) + 1, path
    other = ["m0"] + path[1:] if ends == "at the port" else ["m0", "m1"]
    if ends == "at the port":
        assert block_spice.clock_meet({"n0": path, "m0": other}, ["n0", "m0"]) == "n1"
    else:
        with pytest.raises(block_spice.BadInput) as e:
            block_spice.clock_meet({"n0": path, "m0": other}, ["n0", "m0"])
        assert f"within {block_spice.CLOCK_WALK} buffers" in str(e.value)
