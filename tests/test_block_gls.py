"""The block's gate-level simulation gate (checks/block_gls.py) on the routed block.

The flow runs once a session (block_run); the gate runs once on its results
(every corner of block/spec.tcl) and must pass: the routed netlist with
OpenSTA's SDF gives the RTL's q in every cycle, the RTL the chain's expected
Q for every datum, every pair of data is applied and every instance is
annotated. Damaged copies must fail, each with its own miss:
  (a) the routed netlist with the two rails of the first input pair of the
      first TEL gate (rail pairs in and out, from the specs) swapped: q
      differs from the RTL's;
  (b) the SDF with the delay cell's IOPATH delays set to 0 (t_eval gone: the
      rails of a pair rise together): q differs from the RTL's;
  (c) the SDF with one of our instances renamed: the annotation check fails;
  (d) a chain with its decoder's rail pair crossed (every expected Q
      inverted): the RTL's q misses the expected Q of every datum.
A damaged copy shows something only where the undamaged block passes, so
each damaged case first requires that.
"""
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, RUN
import cellspec  # noqa: E402
import margin  # noqa: E402
from block_spec import load_spec  # noqa: E402

GATE = ROOT / "checks" / "block_gls.py"
CORNERS = sorted(load_spec(ROOT / "block" / "spec.tcl")["corners"])


def gate(*args, env=None):
    return subprocess.run([sys.executable, str(GATE), *map(str, args)], capture_output=True, text=True, env=env)


def out(p):
    return p.stdout[-6000:] + p.stderr[-3000:]


@pytest.fixture(scope="module")
def gls(block_run):
    """The gate on the routed block: (CompletedProcess, its output folder)."""
    d = RUN / "block_gls"
    shutil.rmtree(d, ignore_errors=True)
    d.parent.mkdir(parents=True, exist_ok=True)
    return gate("--work", block_run["work"], "--out", d), d


def undamaged_passes(gls):
    p, _ = gls
    assert p.returncode == 0, ("the undamaged block fails the gate (test_block_gls_passes says why), "
                               "so a damaged copy shows nothing:\n" + out(p))


def copy_work(block_run, dst):
    """The flow results and gen/ files the gate reads, copied under dst (a WORK_HOME)."""
    design = block_run["manifest"]["design"]
    res = dst / "results" / "ihp-sg13g2" / design / "base"
    res.mkdir(parents=True)
    for f in ("6_final.v", "6_final.sdc", "6_final.spef"):
        shutil.copy(block_run["results"] / f, res / f)
    (dst / "gen").mkdir()
    for f in ("manifest.json", f"{design}.v"):
        shutil.copy(block_run["work"] / "gen" / f, dst / "gen" / f)
    return res


def corner_lines(p):
    """{corner: the gate's verdict line of that corner}."""
    return {m[1]: m[0] for m in re.finditer(r"^block_gls: (\w+): \d+ cycles, .*$", p.stdout, re.M)}


def q_differs(p, corner):
    return re.search(rf"^block_gls: FAIL: {corner}: cycle \d+( \(datum \w+\))?: routed q=\S+, RTL q=\S+$",
                     p.stdout, re.M)


def tel_insts(block_run):
    """[(instance, cell)] of the TEL path, in the chain's order."""
    return list(block_run["manifest"]["tel"]["instances"].items())


def sdf_escape(name):
    return re.sub(r"([^\w])", r"\\\1", name)


def sdf_cell_span(text, inst):
    """(start, end) of the CELL entry of inst in an SDF text."""
    i = text.index(f"(INSTANCE {sdf_escape(inst)})")
    a = [m.start() for m in re.finditer(r"\(CELL\s", text[:i])][-1]
    depth = 0
    for k in range(a, len(text)):
        depth += {"(": 1, ")": -1}.get(text[k], 0)
        if depth == 0:
            return a, k + 1
    raise AssertionError(f"unbalanced SDF around {inst}")


def test_block_gls_passes(block_run, gls):
    p, d = gls
    assert p.returncode == 0 and "block_gls: PASS" in p.stdout, out(p)
    lines = corner_lines(p)
    assert sorted(lines) == CORNERS, lines
    n_ours = sum(len(c["instances"]) for c in block_run["manifest"]["cells"].values())
    for corner, line in lines.items():
        m = re.search(r"(\d+) cycles, (\d+) data, (\d+)/(\d+) pairs, SDF annotated (\d+)/(\d+) instances "
                      r"\((\d+) ours, (\d+) kit\), q equals the RTL's in (\d+)/(\d+) cycles: PASS", line)
        assert m, line
        cycles, data, pairs, n_pairs, ann, n_inst, ours, kit, same, n_cyc = map(int, m.groups())
        assert pairs == n_pairs and n_pairs >= 4 and data == n_pairs + 1, line
        assert ann == n_inst == ours + kit and ours == n_ours and kit > 0, line
        assert same == n_cyc == cycles, line
        assert (d / corner / f"sta_{corner}.sdf").is_file() and (d / corner / "sim.sdf").is_file()
    assert re.search(r"^block_gls: RTL: (\d+) data, \1 with the chain's expected Q, (\d+)/\2 pairs: PASS$",
                     p.stdout, re.M), out(p)
    print("\n".join(ln for ln in p.stdout.splitlines() if re.match(r"block_gls: (\w+: \d+ cycles|RTL:|PASS)", ln)))


def test_block_gls_swapped_rails_fail(block_run, gls, rundir):
    """(a) the routed netlist with the rails of one TEL input pair swapped."""
    undamaged_passes(gls)
    inst, cell = next((i, c) for i, c in tel_insts(block_run)
                      if (cellspec.tel(c) or {}).get("inputs") and (cellspec.tel(c) or {}).get("outputs"))
    rail, rail_n = cellspec.tel(cell)["inputs"][0]
    res = copy_work(block_run, rundir / "work")
    text = (res / "6_final.v").read_text()
    m = re.search(rf"^\s*{cell}\s+{re.escape(inst)}\s*\((.*?)\);", text, re.M | re.S)
    assert m, f"no {inst} ({cell}) in 6_final.v"
    pins = dict(re.findall(r"\.(\w+)\(\s*(\\\S+ |[^()\s]+)\s*\)", m[1]))
    body = re.sub(rf"\.({rail}|{rail_n})\(\s*(\\\S+ |[^()\s]+)\s*\)",
                  lambda x: f".{x[1]}({pins[rail_n if x[1] == rail else rail]})", m[1])
    assert body != m[1]
    (res / "6_final.v").write_text(text[:m.start(1)] + body + text[m.end(1):])
    p = gate("--work", rundir / "work", "--out", rundir / "gls")
    assert p.returncode == 1, out(p)
    for corner in CORNERS:
        assert q_differs(p, corner), (corner, out(p))
    print(f"gls: {inst} ({cell}) with {rail}/{rail_n} swapped: caught at {', '.join(CORNERS)}: "
          + q_differs(p, CORNERS[0])[0])


def test_block_gls_no_t_eval_fails(block_run, gls, rundir):
    """(b) the SDF with the delay cell's IOPATH delays 0: both rails of every pair rise together."""
    undamaged_passes(gls)
    _, d = gls
    dly = block_run["manifest"]["tel"]["roles"]["dly"]
    args = []
    for corner in CORNERS:
        text = (d / corner / f"sta_{corner}.sdf").read_text()
        a, b = sdf_cell_span(text, dly)
        cell, n = re.subn(r"(\(IOPATH\s.*?)(?=\n)",
                          lambda x: re.sub(r"\((-?[\d.]*:){2}-?[\d.]*\)", "(0:0:0)", x[1]), text[a:b])
        assert n and "(0:0:0)" in cell and not re.search(r"\(IOPATH.*\d\.\d", cell), cell
        f = rundir / f"dly0_{corner}.sdf"
        f.write_text(text[:a] + cell + text[b:])
        args += ["--sdf", f"{corner}={f}"]
    p = gate("--work", block_run["work"], "--out", rundir / "gls", *args)
    assert p.returncode == 1, out(p)
    for corner in CORNERS:
        assert q_differs(p, corner), (corner, out(p))
        assert not re.search(rf"FAIL: {corner}: (SDF|iverilog)", p.stdout), out(p)
    print(f"gls: {dly} ({block_run['manifest']['tel']['instances'][dly]}) IOPATH 0 in the SDF: caught: "
          + q_differs(p, CORNERS[0])[0])


def test_block_gls_renamed_instance_fails(block_run, gls, rundir):
    """(c) the SDF with one of our instances renamed: it annotates nothing of the netlist."""
    undamaged_passes(gls)
    _, d = gls
    cell = sorted(block_run["manifest"]["cells"])[0]
    inst = block_run["manifest"]["cells"][cell]["instances"][0]
    args = []
    for corner in CORNERS:
        text = (d / corner / f"sta_{corner}.sdf").read_text()
        old = f"(INSTANCE {sdf_escape(inst)})"
        assert text.count(old) == 1, f"{inst} not once in sta_{corner}.sdf"
        f = rundir / f"renamed_{corner}.sdf"
        f.write_text(text.replace(old, f"(INSTANCE {sdf_escape(inst)}_renamed)"))
        args += ["--sdf", f"{corner}={f}"]
    p = gate("--work", block_run["work"], "--out", rundir / "gls", *args)
    assert p.returncode == 1, out(p)
    for corner in CORNERS:
        assert re.search(rf"FAIL: {corner}: SDF: no CELL for instance {re.escape(inst)} \({cell}\)", p.stdout), out(p)
        ann = re.search(r"SDF annotated (\d+)/(\d+) instances", corner_lines(p)[corner])
        assert ann and int(ann[1]) < int(ann[2]), out(p)
    print(f"gls: {inst} ({cell}) renamed in the SDF: caught: "
          + next(ln for ln in p.stdout.splitlines() if "no CELL for instance" in ln))


def test_block_gls_inverted_expectation_fails(block_run, gls, rundir):
    """(d) the chain with its decoder's rail pair crossed: every expected Q inverted."""
    undamaged_passes(gls)
    path = ROOT / block_run["manifest"]["tel"]["chain"]
    role = margin.roles(margin.parse_chain(path))
    dec, dcell = role["decoder"], block_run["manifest"]["tel"]["instances"][role["decoder"]]
    rail, rail_n = cellspec.tel(dcell)["inputs"][0]
    text = path.read_text()
    m = re.search(rf"\b{dcell}\s+{dec}\s*\((.*?)\);", text, re.S)
    assert m, f"no {dec} in {path}"
    body = re.sub(rf"\.({rail}|{rail_n})\((\w+)\)",
                  lambda x: f".{x[1]}({role['dn'] if x[1] == rail else role['d']})", m[1])
    assert body != m[1]
    bad = rundir / path.name
    bad.write_text(text[:m.start(1)] + body + text[m.end(1):])
    p = gate("--work", block_run["work"], "--out", rundir / "gls", "--chain", bad)
    assert p.returncode == 1, out(p)
    n = int(re.search(r"^block_gls: RTL: (\d+) data, 0 with the chain's expected Q", p.stdout, re.M)[1])
    missed = re.findall(r"^block_gls: FAIL: RTL: datum \S+ .*the chain's expected Q=\S$", p.stdout, re.M)
    assert n > 0 and len(missed) == n, out(p)
    print(f"gls: {dec} ({dcell}) with {rail}/{rail_n} crossed in the chain: all {n} data caught: {missed[0]}")


def test_block_gls_nokit(tmp_path):
    """No kit: "nokit", exit 2, before any run."""
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = gate("--out", tmp_path / "gls", env=env)
    assert p.returncode == 2 and "nokit" in p.stderr, out(p)
    env["PDK_ROOT"] = str(tmp_path)
    p = gate("--out", tmp_path / "gls", env=env)
    assert p.returncode == 2 and "nokit" in p.stderr, out(p)
    assert not (tmp_path / "gls").exists()


@pytest.mark.parametrize("tool", ["tclsh", "sta", "iverilog", "vvp"])
def test_block_gls_tool_missing(rundir, tool):
    """A tool the gate runs missing from PATH: exit 2 naming it, before anything is read."""
    from test_block_spec import path_without
    p = gate("--work", rundir / "no_flow", "--out", rundir / "gls",
             env=path_without(rundir / "bin", tool, ["tclsh", "sta", "iverilog", "vvp"]))
    assert p.returncode == 2 and f"block_gls: error: {tool} is not on PATH" in p.stderr, out(p)
    assert "Traceback" not in p.stderr and not (rundir / "gls").exists()
    print(p.stderr.strip())


# ------------------------------------------------------------------ the gate's own functions
# On the block's plan (block/gen_block.py, a second, no flow) and made-up samples, SDF and
# simulator output: each a second or less.
sys.path.insert(0, str(ROOT / "checks"))
import block_gls  # noqa: E402
from common import GateError  # noqa: E402
SPEC_D = load_spec(ROOT / "block" / "spec.tcl")


@pytest.fixture(scope="module")
def plan(tmp_path_factory):
    """(manifest, chain, roles) of the block as block/gen_block.py plans it."""
    import json
    d = tmp_path_factory.mktemp("gen")
    p = subprocess.run([sys.executable, str(ROOT / "block" / "gen_block.py"), "--out", str(d)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    m = json.loads((d / "manifest.json").read_text())
    chain = margin.parse_chain(ROOT / m["tel"]["chain"])
    return m, chain, margin.roles(chain)


def sched(plan, **over):
    spec = dict(SPEC_D, clock=dict(SPEC_D["clock"]))
    for k, v in over.items():
        if k == "period":
            spec["clock"]["period"] = v
        else:
            spec[k] = v
    return block_gls.schedule(spec, *plan)


# (id, spec values, passes): the clock period a whole even count of ps; input and output
# delay inside the clock's high half (0, period/2), each side just past and just inside
SCHED = [("period_spec", {}, True), ("period_odd_ps", {"period": "5.001"}, False),
         ("period_even_ps", {"period": "5.002"}, True), ("period_zero", {"period": "0"}, False),
         ("input_delay_0", {"input_delay": "0"}, False), ("input_delay_1ps", {"input_delay": "0.001"}, True),
         ("input_delay_half", {"input_delay": "2.5"}, False), ("input_delay_half_less_1ps", {"input_delay": "2.499"}, True),
         ("output_delay_0", {"output_delay": "0"}, False), ("output_delay_1ps", {"output_delay": "0.001"}, True),
         ("output_delay_half", {"output_delay": "2.5"}, False),
         ("output_delay_half_less_1ps", {"output_delay": "2.499"}, True)]


@pytest.mark.parametrize("case", SCHED, ids=[c[0] for c in SCHED])
def test_schedule_limits(plan, case):
    name, over, passes = case
    if passes:
        s = sched(plan, **over)
        assert s["cycles"] == block_gls.RESET_CYCLES + len(s["seq"]) + block_gls.LATENCY["fall"] + 1
    else:
        with pytest.raises(GateError) as e:
            sched(plan, **over)
        assert "spec" in str(e.value), e.value
        print(f"{name}: {e.value}")


def samples(s, truth):
    """The q samples {cycle: '%b'} of a block that gives the expected Q of each datum."""
    q = {c: "0" for c in range(s["cycles"])}
    for j, v in enumerate(s["seq"]):
        q[s["sample_of"][j]] = truth[v]
    return q


TRUTH = {0: "0", 1: "1", 2: "1", 3: "0"}    # made up, unequal: every datum its own Q


def test_samples_equal_pass(plan):
    s = sched(plan)
    q = samples(s, TRUTH)
    problems, diff, seen = block_gls.judge_samples(s, dict(q), dict(q))
    assert not problems and not diff and len(seen) == (2 ** s["k"]) ** 2, problems
    assert not block_gls.judge_rtl(s, q, TRUTH)


@pytest.mark.parametrize("which", ["first", "last"])
@pytest.mark.parametrize("flip", ["0_to_1", "1_to_0", "x"])
def test_samples_one_cycle_wrong(plan, flip, which):
    """A single sample of the routed netlist off (0 for 1, 1 for 0, x) while every other
    cycle equals the RTL's: the gate fails and names that cycle; the first and the last
    datum's sample each."""
    s = sched(plan)
    rtl = samples(s, TRUTH)
    was = "0" if flip == "0_to_1" else "1"      # the RTL's value of the sample moved
    js = [j for j, v in enumerate(s["seq"]) if TRUTH[v] == was]
    c = s["sample_of"][js[0] if which == "first" else js[-1]]
    sim = dict(rtl)
    sim[c] = {"0_to_1": "1", "1_to_0": "0", "x": "x"}[flip]
    problems, diff, seen = block_gls.judge_samples(s, sim, rtl)
    assert diff == [c] and any(p.startswith(f"cycle {c} ") for p in problems), \
        f"one cycle's sample off ({flip}, cycle {c}) not caught: {problems}"
    assert len(seen) < (2 ** s["k"]) ** 2
    print(f"one cycle off ({flip}): {problems[0]}")


def test_samples_run_ended_early(plan):
    """The routed run stopped before its count of cycles: the samples it did not print
    differ, and the pairs they carry are missing."""
    s = sched(plan)
    rtl = samples(s, TRUTH)
    sim = {c: q for c, q in rtl.items() if c < s["cycles"] - 2}
    problems, diff, seen = block_gls.judge_samples(s, sim, rtl)
    assert diff == [s["cycles"] - 2, s["cycles"] - 1] and problems, problems
    problems, _, _ = block_gls.judge_samples(s, {}, rtl)
    assert "no q samples of the routed netlist" in problems, problems


@pytest.mark.parametrize("which", ["first", "last"])
def test_rtl_one_datum_wrong(plan, which):
    """The RTL's q off the chain's expected Q for a single datum: one miss, naming it."""
    s = sched(plan)
    q = samples(s, TRUTH)
    j = 0 if which == "first" else len(s["seq"]) - 1
    c = s["sample_of"][j]
    q[c] = "1" if q[c] == "0" else "0"
    wrong = block_gls.judge_rtl(s, q, TRUTH)
    assert len(wrong) == 1 and f"(vector {j}, cycle {c})" in wrong[0], wrong


@pytest.mark.parametrize("order", ["q_out_lsb", "q_out_msb"])
def test_rtl_q_bit_order(plan, order):
    """%b prints q's MSB first: with two q bits of unequal values, the gate reads the
    bit the chain's Q is captured on, whichever end of the word it is."""
    s = dict(sched(plan), nq=2, q_out=0 if order == "q_out_lsb" else 1)
    good = samples(s, TRUTH)
    inv = {"0": "1", "1": "0"}
    # the other bit always the opposite value: read from the wrong end, every datum misses
    word = {c: (inv[b] + b if s["q_out"] == 0 else b + inv[b]) for c, b in good.items()}
    assert not block_gls.judge_rtl(s, word, TRUTH)
    swapped = {c: w[::-1] for c, w in word.items()}
    assert len(block_gls.judge_rtl(s, swapped, TRUTH)) == len(s["seq"])


SDF = """(DELAYFILE (SDFVERSION "3.0") (DESIGN "t") (DIVIDER .) (TIMESCALE 1ns)
 (CELL (CELLTYPE "t") (INSTANCE) (DELAY (ABSOLUTE (INTERCONNECT u1.Y u2.A (0.001::0.002)))))
 (CELL (CELLTYPE "cell_a") (INSTANCE u1) (DELAY (ABSOLUTE (IOPATH A Y (0.100:0.105:0.110) (0.090:0.092:0.095)))))
 (CELL (CELLTYPE "cell_b") (INSTANCE u2) (DELAY (ABSOLUTE (IOPATH A Y (0.200:0.206:0.212) (0.1:0.1:0.1))
  (IOPATH B Y (0.2:0.2:0.2) (0.1:0.1:0.1)))))
)
"""
INSTS = {"u1": "cell_a", "u2": "cell_b"}
PATHS = {"cell_a": {("A", "Y")}, "cell_b": {("A", "Y"), ("B", "Y")}}


def test_annotation_complete_passes():
    problems, n = block_gls.judge_annotation(block_gls.sdf_parse(SDF), INSTS, PATHS)
    assert not problems and n == 2, problems


# (id, damage of the SDF text, what the gate must say)
ANNOT = [("one_iopath_gone", lambda t: t.replace("\n  (IOPATH B Y (0.2:0.2:0.2) (0.1:0.1:0.1))", ""),
          "u2 (cell_b) has no IOPATH for B -> Y"),
         ("one_cell_gone", lambda t: t.replace(
             ' (CELL (CELLTYPE "cell_a") (INSTANCE u1) (DELAY (ABSOLUTE (IOPATH A Y (0.100:0.105:0.110) '
             '(0.090:0.092:0.095)))))\n', ""), "no CELL for instance u1 (cell_a)"),
         ("one_cell_other_type", lambda t: t.replace('"cell_a"', '"cell_c"'), "instance u1 is cell_c"),
         ("one_cell_twice", lambda t: t.replace("\n)\n", "\n" + t.splitlines()[2] + "\n)\n"),
          "instance u1 has 2 CELL entries"),
         ("one_instance_unknown", lambda t: t.replace("(INSTANCE u2)", "(INSTANCE u9)"), "instance u9 (cell_b) is not")]


@pytest.mark.parametrize("case", ANNOT, ids=[c[0] for c in ANNOT])
def test_annotation_one_item(case):
    """One instance of two left without its delays (an IOPATH, its CELL, the wrong type,
    twice, a name not in the netlist), the other complete: the gate names it."""
    name, damage, said = case
    bad = damage(SDF)
    assert bad != SDF
    problems, n = block_gls.judge_annotation(block_gls.sdf_parse(bad), INSTS, PATHS)
    assert any(said in p for p in problems), problems
    print(f"{name}: {problems}")


@pytest.mark.parametrize("order", ["wide_first", "wide_last"])
def test_spread_is_the_widest(order):
    """The widest min..max spread of a delay (printed): 12 ps of u2 against 10 ps of u1,
    whichever CELL comes first."""
    text = SDF
    if order == "wide_last":
        lines = text.splitlines()
        lines[2], lines[3:5] = "\n".join(lines[3:5]), [lines[2]]
        text = "\n".join(lines)
    assert block_gls.spread_ps(block_gls.sdf_parse(text)) == pytest.approx(12.0)


def test_cond_twice_on_one_pair_fails():
    """iverilog takes no COND: one COND on a pin pair is taken off, two on one pair fail."""
    one = SDF.replace("(IOPATH A Y (0.200", "(COND B (IOPATH A Y (0.200").replace(
        "(0.1:0.1:0.1))\n  (IOPATH B", "(0.1:0.1:0.1)))\n  (IOPATH B")
    new, counts, problems = block_gls.for_iverilog(block_gls.sdf_parse(one))
    assert not problems and counts["COND taken off an IOPATH"] == 1, (counts, problems)
    two = one.replace("(IOPATH B Y (0.2:0.2:0.2) (0.1:0.1:0.1))",
                      "(COND !B (IOPATH A Y (0.3:0.3:0.3) (0.1:0.1:0.1)))")
    _, _, problems = block_gls.for_iverilog(block_gls.sdf_parse(two))
    assert problems and "2 COND delays of A -> Y" in problems[0], problems


@pytest.mark.parametrize("case", ["truncated", "empty", "extra_close", "not_delayfile"])
def test_sdf_broken(case):
    text = {"truncated": SDF[:len(SDF) // 2], "empty": "", "extra_close": SDF + ")",
            "not_delayfile": SDF.replace("(DELAYFILE", "(DELAYS")}[case]
    with pytest.raises(GateError) as e:
        block_gls.sdf_parse(text)
    assert str(e.value).startswith("SDF:"), e.value


TB = """`timescale 1ps/1ps
module setro_gls_tb;
  initial begin
    $display("S 0 1");
    #10 $display("S 1 0");
%s  end
endmodule
"""


@pytest.mark.parametrize("case", ["complete", "ended_early", "no_end", "garbled_line"])
def test_run_sim_count(rundir, case):
    """vvp's samples: each of the count of cycles and "E done", else a miss; a line the
    gate does not read is handed back (the gate fails on it)."""
    body = {"complete": '    #10 $display("S 2 1");\n    $display("E done");\n',
            "ended_early": '    $display("E done");\n',
            "no_end": '    #10 $display("S 2 1");\n',
            "garbled_line": '    #10 $display("S 2 1");\n    $display("S two 1");\n    $display("E done");\n'}[case]
    (rundir / "tb.v").write_text(TB % body)
    p = subprocess.run(["iverilog", "-o", str(rundir / "tb.vvp"), str(rundir / "tb.v")], capture_output=True,
                       text=True)
    assert p.returncode == 0, p.stderr
    got, other = block_gls.run_sim(rundir / "tb.vvp", rundir, 3)
    if case == "complete":
        assert got == {0: "1", 1: "0", 2: "1"} and not other, other
    elif case == "garbled_line":
        assert other == ["S two 1"], other
        problems, _ = block_gls.judge_sdf_messages(other, {}, {}, [])
        assert problems == ["vvp: S two 1"], problems
    else:
        assert any(x.startswith("vvp stopped early") for x in other), other
    print(f"{case}: {other}")
