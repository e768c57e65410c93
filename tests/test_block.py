"""The test block (block/) through OpenROAD-flow-scripts, once a session.

The block holds the TEL path of chain/tel_chain.v (the chain's instances;
CK the block clock, A and B from falling-edge kit flops, Q to a rising-edge
kit flop) and every other cell under cells/ (conftest.CELLS) between kit
flops, written by block/gen_block.py (its manifest names the cells,
instances, ports and the TEL path's roles). Asserts that the flow reaches the final GDS with
every instance of every cell present and powered, and its three gates:
  (a) OpenSTA reads our Liberty without a word about it and reports a met
      setup and hold path through each output pin of each cell at each corner;
  (b) the kit's DRC (run_drc.py --no_density) finds no marker of any kind;
  (c) the kit's LVS (deep) matches write_cdl's netlist with the CDLs appended.
A pin a spec constrains to hold still while its related pin is high is
launched on the clock's falling edge, its related pin on the rising edge or
by the clock itself (the encoders' CK).
Damaged cases: the STA gate with the clock period just past and just inside
the worst slack, with a damaged copy of our Liberty (per cell), and with the
flop of a constrained pin moved onto the rising edge (per such cell); the LVS
gate with one instance's VDD cut in the schematic (per cell).
"""
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from signoff import record  # noqa: E402
from conftest import CELLS, ROOT
import cellspec  # noqa: E402

# (cell, pin, related pin): a pin its spec holds still while the related pin is high
HELD = list(dict.fromkeys((c, pin, rel) for c in CELLS for pin, rel, _ in cellspec.constraints(c)))
# (cell, pin, related pin, check type): each such check, timed by the STA gate
CHECKS = [(c, pin, rel, t) for c in CELLS for pin, rel, t in cellspec.constraints(c)]


def out(p):
    return p.stdout[-6000:] + p.stderr[-3000:]


def python_exe():
    return os.environ.get("PYTHON_EXE") or shutil.which("python3") or sys.executable


def design(block_run):
    return block_run["manifest"]["design"]


def test_block_has_every_cell(block_run):
    """Every cell under cells/ is in the block: a cell left out (views or
    Liberty missing) fails here, with the reason."""
    m = block_run["manifest"]
    missing = {c: m.get("skipped", {}).get(c, ["not in the manifest"]) for c in CELLS if c not in m["cells"]}
    assert not missing, "cells not in the block: " + "; ".join(f"{c}: no {', '.join(r)}" for c, r in missing.items())
    assert sorted(m["cells"]) == CELLS, m["cells"]
    print(f"block: all {len(CELLS)} cells in {design(block_run)}: "
          + ", ".join(f"{c} ({d['kind']}, {len(d['instances'])})" for c, d in m["cells"].items()))


def test_block_flow(block_run):
    p = block_run["flow"]
    assert p.returncode == 0, out(p)
    res = block_run["results"]
    assert (res / "6_final.gds").stat().st_size > 0
    # Every instance of every cell is there (none removed, resized or buffered), the block small.
    netlist = (res / "6_final.v").read_text()
    masters = Counter(m[1] for m in re.finditer(r"^\s*((?:sg13g2|setro)_\w+)\s+\S+\s*\(", netlist, re.M))
    insts = {m[2]: m[1] for m in re.finditer(r"^\s*(\w+)\s+(\S+)\s*\(", netlist, re.M)}
    log = (block_run["work"] / "logs" / "ihp-sg13g2" / design(block_run) / "base" / "2_4_floorplan_pdn.log").read_text()
    for cell in CELLS:
        want = block_run["manifest"]["cells"].get(cell, {}).get("instances", [])
        assert want, f"{cell} not in the block"
        assert masters[cell] == len(want), masters
        assert all(insts.get(i) == cell for i in want), f"{cell}: {want} not all in 6_final.v"
        # The POST_PDN hook connected VDD/VSS of the dont_touch instances.
        assert f"setro: VDD/VSS connected on {len(want)} {cell} cells" in log, cell
    assert sum(masters.values()) < 150, masters
    times = ", ".join(f"{k} {v:.0f} s" for k, v in block_run["seconds"].items())
    print(f"block: {sum(masters.values())} cells ("
          + ", ".join(f"{masters[c]} {c}" for c in CELLS) + f"); {times}")


def test_block_gds_pins(block_run):
    """Top-level pins as the kit deck wants them: shape on datatype 2, name on 25."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(block_run["results"] / "6_final.gds"))
    top = ly.cell(design(block_run))
    texts, pins = {}, set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in top.shapes(li).each():
            if s.is_text():
                texts[s.text.string] = info
            elif info.datatype == 2:
                pins.add(info.layer)
    ports = set(block_run["manifest"]["ports"]) | {"VDD", "VSS"}
    assert len(ports) > 4
    assert ports <= set(texts), sorted(ports - set(texts))
    assert all(texts[n].datatype == 25 and texts[n].layer in pins for n in ports), texts
    print(f"block GDS: {len(ports)} pin names on datatype 25 over pin shapes on datatype 2")


# ------------------------------------------------------------------ (a) STA

def test_block_sta(block_run):
    p = block_run["sta"]
    assert p.returncode == 0 and "block_sta: PASS" in p.stdout, out(p)
    assert "our Liberty read without a word" in p.stdout
    import cellspec
    for cell in CELLS:
        d = block_run["manifest"]["cells"][cell]
        # a chain: the path runs through every cell of its bit; a gate: its one instance;
        # the TEL path: one or more of its instances of the cell
        depth = {"chain": str(len(d["instances"]) // len(d["launch"])), "gate": "1"}.get(d["kind"], r"\d+")
        for pin in cellspec.outputs(cell):
            for corner in ("typ", "slow"):
                for delay in ("max", "min"):
                    assert re.search(rf"block_sta: {corner} {delay} {cell}/{pin}: path through {depth} {cell} "
                                     rf"instance.*slack \S+ ns \(MET\)", p.stdout), (cell, pin, p.stdout)
                rpt = (block_run["work"] / "checks" / "sta" / f"sta_{corner}_{cell}_{pin}.rpt").read_text()
                assert re.search(rf"/{pin} \({cell}\)", rpt)
        record(cell, "block_sta", f"met through {len(d['instances'])} instance(s), typ and slow")
    for cell, pin, rel in HELD:
        assert re.search(rf"block_sta: launch {cell}/{pin}: .* on the clock's falling edge", p.stdout), (cell, pin)
        assert re.search(rf"block_sta: launch {cell}/{rel}: .* on the clock('s rising edge| itself)", p.stdout), \
            (cell, rel)
    for cell, pin, rel, ttype in CHECKS:
        for corner in ("typ", "slow"):
            assert re.search(rf"block_sta: {corner} {cell}/{pin} {ttype} against {rel} .* slack \S+ ns \(MET\)",
                             p.stdout), (corner, cell, pin, ttype)
    print(p.stdout.strip())


def sta_gate(work, *args):
    return subprocess.run([sys.executable, str(ROOT / "checks" / "block_sta.py"),
                           "--work", str(work), *map(str, args)], capture_output=True, text=True)


def copy_results(block_run, dst):
    sub = Path("results") / "ihp-sg13g2" / design(block_run) / "base"
    (dst / sub).mkdir(parents=True)
    for f in ("6_final.v", "6_final.sdc", "6_final.spef"):
        shutil.copy(block_run["results"] / f, dst / sub / f)
    (dst / "gen").mkdir()
    shutil.copy(block_run["work"] / "gen" / "manifest.json", dst / "gen")
    return dst / sub


def test_block_sta_period_edges(block_run, rundir):
    """The worst setup slack moves with the period (one for one on a full-cycle
    path, by half on the TEL path's half-cycle one): measured with the period
    0.1 ns shorter, then the period just past the worst slack must fail, just
    inside must pass."""
    worst = min(float(s) for s in re.findall(r" max \S+: .* slack (-?[0-9.]+) ns", block_run["sta"].stdout))

    def at(period, tag):
        d = rundir / tag
        res = copy_results(block_run, d)
        sdc = (res / "6_final.sdc").read_text()
        (res / "6_final.sdc").write_text(re.sub(r"-period \S+", f"-period {period:.4f}", sdc))
        return sta_gate(d, "--out", d / "sta")
    period = float(re.search(r"-period (\S+)", (block_run["results"] / "6_final.sdc").read_text())[1])
    probe = at(period - 0.1, "probe")
    w2 = min(float(s) for s in re.findall(r" max \S+: .* slack (-?[0-9.]+) ns", probe.stdout))
    rate = (worst - w2) / 0.1
    assert 0.4 < rate < 1.1, f"worst slack moved {rate:.2f} ns per ns of period"
    for margin, want in ((-0.02, 1), (0.02, 0)):
        new = period - (worst - margin) / rate
        p = at(new, f"m{margin}")
        assert p.returncode == want, f"period {new:.4f}:\n" + out(p)
        print(f"sta: period {period} -> {new:.4f} ns (worst slack {worst} ns, {rate:.2f} ns per ns of period, "
              f"{margin:+} ns): " + ("caught, not met" if want else "passes"))


@pytest.mark.parametrize("kind,cmd,unit", [("max slew", "max_transition", "ns"),
                                           ("max capacitance", "max_capacitance", "pF")])
def test_block_sta_limit_edges(block_run, rundir, kind, cmd, unit):
    """The SDC limit just under the worst pin's value must fail, just over must pass."""
    worst = float(re.search(rf"block_sta: {kind}: worst \S+ ([0-9.]+) {unit}", block_run["sta"].stdout)[1])
    for margin, want in ((-0.002, 1), (0.002, 0)):
        d = rundir / f"m{margin}"
        res = copy_results(block_run, d)
        sdc = (res / "6_final.sdc").read_text()
        bad, n = re.subn(rf"^set_{cmd} \S+", f"set_{cmd} {worst + margin:.4f}", sdc, flags=re.M)
        assert n == 1, f"no set_{cmd} in 6_final.sdc"
        (res / "6_final.sdc").write_text(bad)
        p = sta_gate(d, "--out", d / "sta")
        assert p.returncode == want, f"{cmd} {worst + margin:.4f}:\n" + out(p)
        print(f"sta: {cmd} {worst + margin:.4f} {unit} (worst {worst} {margin:+}): "
              + ("caught" if want else "passes"))


@pytest.mark.parametrize("cell", CELLS)
def test_block_sta_damaged_liberty(block_run, rundir, cell):
    """A copy of our Liberty where the cell has an arc from a pin it does not have."""
    libs = rundir / "lib"
    libs.mkdir()
    for f in (ROOT / "lib").glob("setro_*.lib"):
        text = f.read_text()
        group = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.M)
        assert group, f"no {cell} group in {f.name}"
        i = group.end()
        bad, n = re.subn(r'related_pin\s*:\s*"\w+"', 'related_pin : "NOPIN"', text[i:], count=1)
        assert n == 1
        (libs / f.name).write_text(text[:i] + bad)
    p = sta_gate(block_run["work"], "--lib-dir", libs, "--out", rundir / "sta")
    assert p.returncode == 1, out(p)
    print(f"sta: our Liberty with a {cell} arc from NOPIN (no such pin): caught: "
          + next(ln for ln in p.stdout.splitlines() if "FAIL" in ln))


def netlist_instances(text):
    """{instance: (master, {pin: net}, span of the pin list)} of a structural
    Verilog netlist (escaped names keep their backslash, not their space)."""
    out = {}
    for m in re.finditer(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", text, re.M | re.S):
        pins = {a: b.strip() for a, b in re.findall(r"\.(\w+)\(\s*(\\\S+ |[^()\s]+)\s*\)", m[3])}
        out[m[2]] = (m[1], pins, m.span(3))
    return out


@pytest.mark.parametrize("cell,pin,rel", HELD, ids=[f"{c}-{p}" for c, p, _ in HELD])
def test_block_sta_held_pin_on_rising_edge_fails(block_run, rundir, cell, pin, rel):
    """A copy of the routed netlist where the flop launching the constrained
    pin (of the cell's first instance) takes the rising clock of its related
    pin (the related pin's net when that is the clock, else the clock net of
    the flop launching it)."""
    res = copy_results(block_run, rundir)
    text = (res / "6_final.v").read_text()
    insts = netlist_instances(text)
    inst = block_run["manifest"]["cells"][cell]["instances"][0]
    flops = {name: pins for name, (_, pins, _) in insts.items() if "CLK" in pins and "Q" in pins}
    drives = {pins["Q"]: name for name, pins in flops.items()}
    held = drives[insts[inst][1][pin]]
    # the rising clock: the related pin's own net when it is the clock (an encoder's CK),
    # else the clock net of the flop that launches the related pin on the rising edge
    rel_net = insts[inst][1][rel]
    other = drives.get(rel_net, f"the clock at {inst}/{rel}")
    clk_held, clk_other = flops[held]["CLK"], flops[drives[rel_net]]["CLK"] if rel_net in drives else rel_net
    assert clk_held != clk_other, f"{held} and {other} on one clock net {clk_held}"
    a, b = insts[held][2]
    pins, n = re.subn(rf"\.CLK\(\s*{re.escape(clk_held)}\s*\)", f".CLK({clk_other})", text[a:b])
    assert n == 1
    (res / "6_final.v").write_text(text[:a] + pins + text[b:])
    p = sta_gate(rundir, "--out", rundir / "sta")
    assert p.returncode == 1, out(p)
    line = next(ln for ln in p.stdout.splitlines() if f"FAIL: {cell}/{pin}:" in ln)
    assert "not its falling edge" in line, line
    print(f"sta: {held} (launching {inst}/{pin}) on the clock net of {other} ({clk_other}): caught: {line}")


def set_check_values(text, cell, pin, rel, ttype, value):
    """Our Liberty text with every table entry of cell's TYPE check of pin
    against rel set to value (ns)."""
    def group_end(i):                               # index after the brace block opening at/after i
        j = text.index("{", i)
        depth = 0
        for k in range(j, len(text)):
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            if depth == 0:
                return k + 1
        raise AssertionError("unbalanced Liberty")
    c = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.M)
    assert c, f"no {cell} group"
    ce = group_end(c.end())
    pn = re.compile(rf'^\s*pin\s*\(\s*"?{re.escape(pin)}"?\s*\)', re.M).search(text, c.end(), ce)
    assert pn, f"no pin {pin} in {cell}"
    pe, hit, i = group_end(pn.end()), 0, pn.end()
    while True:
        t = re.compile(r"^\s*timing\s*\(\s*\)", re.M).search(text, i, pe)
        if not t:
            break
        te = group_end(t.end())
        body = text[t.end():te]
        if re.search(rf'related_pin\s*:\s*"?{re.escape(rel)}"?\s*;', body) and \
                re.search(rf"timing_type\s*:\s*{ttype}\s*;", body):
            new = re.sub(r"(values\s*\()(.*?)(\)\s*;)",
                         lambda m: m[1] + re.sub(r"-?\d+(\.\d+)?(e-?\d+)?", f"{value:.4f}", m[2]) + m[3],
                         body, flags=re.S)
            text = text[:t.end()] + new + text[te:]
            pe += len(new) - len(body)
            te = t.end() + len(new)
            hit += 1
        i = te
    assert hit, f"no {ttype} timing group of {cell}/{pin} against {rel}"
    return text


@pytest.mark.parametrize("cell,pin,rel,ttype", CHECKS, ids=[f"{c}-{p}-{t}" for c, p, _, t in CHECKS])
def test_block_sta_held_check_edges(block_run, rundir, cell, pin, rel, ttype):
    """The non-sequential check timed by the STA gate: our Liberty with that
    check's tables raised to its slack + 2 ps at each corner must fail, to
    its slack - 2 ps must pass."""
    from block_spec import load_spec
    libs = {c: cs["liberty"]["cell"] for c, cs in load_spec(ROOT / "block" / "spec.tcl")["corners"].items()}
    got = {}
    for corner in libs:
        # one line per instance: the table value that leaves no slack on the worst of them
        m = re.findall(rf"block_sta: {corner} {cell}/{pin} {ttype} against {rel} .* (setup|hold) ([0-9.]+) ns "
                       rf".*slack (-?[0-9.]+) ns \(MET\)", block_run["sta"].stdout)
        assert m, f"no {corner} {ttype} line for {cell}/{pin}"
        got[corner] = min(float(b) + float(s) for _, b, s in m)
    for margin, want in ((0.002, 1), (-0.002, 0)):
        d = rundir / f"m{margin}"
        (d / "lib").mkdir(parents=True)
        for corner, name in libs.items():
            text = (ROOT / "lib" / name).read_text()
            (d / "lib" / name).write_text(set_check_values(text, cell, pin, rel, ttype, got[corner] + margin))
        p = sta_gate(block_run["work"], "--lib-dir", d / "lib", "--out", d / "sta")
        assert p.returncode == want, out(p)
        if want:
            line = next(ln for ln in p.stdout.splitlines() if "FAIL" in ln)
            assert ttype in line and "VIOLATED" in line, line
        print(f"sta: {cell}/{pin} {ttype} tables at slack {margin * 1000:+.0f} ps: "
              + (f"caught: {line}" if want else "passes"))


# ------------------------------------------------------------------ (b) DRC

def test_block_drc(block_run):
    p = block_run["drc"]
    assert p.returncode == 0, out(p)
    assert "drc: PASS" in p.stdout and "total markers: 0" in p.stdout, out(p)
    print(next(ln for ln in p.stdout.splitlines() if "drc: PASS" in ln))


# ------------------------------------------------------------------ (c) LVS

def unwrap(cdl):
    """The CDL with continuation lines ("+ ...") joined to their card."""
    return re.sub(r"\n\+\s*", " ", cdl)


def test_block_lvs(block_run):
    p = block_run["lvs"]
    assert p.returncode == 0, out(p)
    assert "lvs: PASS" in p.stdout, out(p)
    cdl = unwrap((block_run["work"] / "checks" / "lvs" / f"{design(block_run)}.cdl").read_text())
    assert "FILLER" in cdl  # write_cdl -include_fillers
    for cell in CELLS:
        assert re.search(rf"^X\S+ .* VDD VSS {cell}$", cdl, re.M), f"no {cell} instance in the block CDL"
    print(next(ln for ln in p.stdout.splitlines() if "lvs: PASS" in ln))


@pytest.mark.parametrize("cell", CELLS)
def test_block_lvs_cut_vdd_fails(block_run, rundir, cell):
    """The trap of dont_touch cells: one instance's VDD not on the VDD net."""
    src = block_run["work"] / "checks" / "lvs" / f"{design(block_run)}.cdl"
    text = unwrap(src.read_text())
    bad, n = re.subn(rf"^(X(\S+) .*?) VDD VSS {cell}$", rf"\1 VDD_open VSS {cell}", text, count=1, flags=re.M)
    assert n == 1, f"no {cell} line to damage"
    inst = re.search(rf"^X(\S+) .* VDD_open VSS {cell}$", bad, re.M)[1]
    f = rundir / f"{design(block_run)}.cdl"
    f.write_text(bad)
    p = subprocess.run([python_exe(), str(ROOT / "checks" / "lvs.py"), str(block_run["results"] / "6_final.gds"),
                        str(f), "--topcell", design(block_run), "--run-dir", str(rundir / "lvs")],
                       capture_output=True, text=True)
    assert p.returncode == 1, out(p)
    print(f"lvs: {inst} ({cell}) VDD cut in the schematic: caught")


@pytest.mark.parametrize("tool", ["tclsh", "sta"])
def test_block_sta_tool_missing(rundir, tool):
    """A tool the gate runs missing from PATH: exit 2 naming it, before anything is read."""
    from test_block_spec import path_without
    p = subprocess.run([sys.executable, str(ROOT / "checks" / "block_sta.py"), "--work", str(rundir / "no_flow"),
                        "--out", str(rundir / "sta")], capture_output=True, text=True,
                       env=path_without(rundir / "bin", tool, ["tclsh", "sta"]))
    assert p.returncode == 2 and f"block_sta: error: {tool} is not on PATH" in p.stderr, out(p)
    assert "Traceback" not in p.stderr and not (rundir / "sta").exists()
    print(p.stderr.strip())


# ------------------------------------------------------------------ the STA gate's own functions
# On reports OpenSTA wrote for this block (tests/fixtures/block/, saved from a run of
# `make -C block flow sta`) and made-up edits of them, and on the whole gate with a
# stand-in `sta` that hands it such reports: no flow, a second or so each.
sys.path.insert(0, str(ROOT / "checks"))
import block_sta  # noqa: E402
import libcompare  # noqa: E402
import blockfix  # noqa: E402
from blockfix import FIX  # noqa: E402

# The saved path report; the cell, instance and pin it is judged on are read from it
# (blockfix.sta_subject(): the first of our cells on the path out of the clock tree).
STA_RPT = blockfix.read("sta_path_typ.rpt")
SLACK = re.compile(r"^(\s*)(-?\d+\.\d+)(\s+slack \()(MET|VIOLATED)(\))$", re.M)


def set_slack(text, delay, value, word):
    """A report text with the slack line of its `delay` (max or min) path set."""
    blocks = re.split(r"(?m)^(?=Startpoint:)", text)
    for i, b in enumerate(blocks):
        if re.search(rf"^Path Type: {delay}\s*$", b, re.M):
            blocks[i], n = SLACK.subn(lambda m: f"{m[1]}{value}{m[3]}{word}{m[5]}", b)
            assert n == 1, b
    return "".join(blocks)


def judged(rundir, text, corner="typ", cell=None, pin=None):
    _, p, c = blockfix.sta_subject()
    cell, pin = cell or c, pin or p
    f = rundir / f"sta_{corner}_{cell}_{pin}.rpt"
    f.write_text(text)
    return block_sta.judge(f, corner, cell, pin)


def test_sta_judge_saved_report_passes(rundir, capsys):
    inst, pin, cell = blockfix.sta_subject()
    assert judged(rundir, STA_RPT) == []
    # a cell and pin the max path passes and the min path does not (it leaves that cell by another pin)
    _, opin, other = blockfix.sta_max_only()
    assert judged(rundir, STA_RPT, cell=other, pin=opin) == [f"typ {other}/{opin}: min path passes no {other}/{opin}"]
    said = capsys.readouterr().out
    assert f"typ max {cell}/{pin}: path through 1 {cell} instance(s) ({inst}), slack 1.307 ns (MET)" in said


# (id, delay, slack, word, passes): each path's slack just below 0 and at 0; a report
# that says MET of a negative slack
SLACK_EDGES = [(f"{d}_{k}", d, v, w, ok) for d in ("max", "min")
               for k, v, w, ok in (("below_0", "-0.001", "VIOLATED", False), ("at_0", "0.000", "MET", True),
                                   ("minus_0", "-0.000", "VIOLATED", False),
                                   ("negative_said_met", "-0.001", "MET", False))]


@pytest.mark.parametrize("case", SLACK_EDGES, ids=[c[0] for c in SLACK_EDGES])
def test_sta_judge_slack_edges(rundir, case):
    """Setup (max) and hold (min) slack of the saved report set just below 0 (fails), at 0
    (passes), -0.000 VIOLATED (fails) and -0.001 said MET (fails: the number is read)."""
    name, delay, value, word, passes = case
    problems = judged(rundir, set_slack(STA_RPT, delay, value, word))
    if passes:
        assert problems == [], problems
    else:
        _, pin, cell = blockfix.sta_subject()
        assert problems == [f"typ {cell}/{pin}: {delay} path not met (slack {value} ns, {word})"], problems


def not_through(t):
    """The saved report with the judged pin's cell made a cell that is not one of ours."""
    inst, pin, cell = blockfix.sta_subject()
    return t.replace(f"{inst}/{pin} ({cell})", f"{inst}/{pin} ({blockfix.not_a_cell(cell)})")


# (id, damage of the saved report, what the gate must say)
BROKEN_RPT = [
    ("empty", lambda t: "", "0 max paths"),
    ("truncated", lambda t: t[:len(t) * 3 // 4], "min path not met (0 slack lines"),
    ("no_min_path", lambda t: t[:t.index("Startpoint:", 10)], "0 min paths"),
    ("max_path_twice", lambda t: t + t[:t.index("Startpoint:", 10)], "2 max paths"),
    ("no_path_found", lambda t: "No paths found.\n", "0 max paths"),
    ("other_corner", lambda t: t.replace("Corner: typ", "Corner: slow", 1), "max path reported at corner slow"),
    ("not_through_the_cell", not_through, "path passes no {cell}/{pin}"),
    ("slack_unreadable", lambda t: t.replace("1.307   slack (MET)", "1.3O7   slack (MET)"),
     "max path not met (0 slack lines"),
]


@pytest.mark.parametrize("case", BROKEN_RPT, ids=[c[0] for c in BROKEN_RPT])
def test_sta_judge_broken_report(rundir, case):
    name, damage, said = case
    bad = damage(STA_RPT)
    assert bad != STA_RPT
    problems = judged(rundir, bad)
    _, pin, cell = blockfix.sta_subject()
    said = said.format(cell=cell, pin=pin)
    assert any(said in p for p in problems), problems


def test_sta_judge_no_report(rundir):
    _, pin, cell = blockfix.sta_subject()
    assert block_sta.judge(rundir / "none.rpt", "typ", cell, pin) == [f"typ {cell}/{pin}: no report none.rpt"]


LIMITS = blockfix.read("sta_limits.rpt")


def limits_with(kind, limit, value, slack, word):
    """The saved limit report with one section's limit, value and slack set."""
    sec = re.search(rf"^{kind}\n(.*?)(?=^max [a-z]+\n|\Z)", LIMITS, re.M | re.S)
    body = re.sub(rf"^({kind}\s+)\S+", rf"\g<1>{limit}", sec[1], flags=re.M)
    body = re.sub(rf"^({kind.split()[1]}\s+)\S+", rf"\g<1>{value}", body, flags=re.M)
    body = re.sub(r"^(Slack\s+)\S+ \(\w+\)", rf"\g<1>{slack} ({word})", body, flags=re.M)
    return LIMITS[:sec.start(1)] + body + LIMITS[sec.end(1):]


# (id, kind, limit, value, slack, word, passes): just past each limit, at it, and a report
# that says MET of a value over its limit
LIMIT_EDGES = [(f"{k.split()[1]}_{tag}", k, lim, v, s, w, ok)
               for k, lim in (("max slew", "1.0000"), ("max capacitance", "0.1800"))
               for tag, v, s, w, ok in (("past", "+0.0001", "-0.0001", "VIOLATED", False),
                                        ("at", "+0", "0.0000", "MET", True),
                                        ("past_said_met", "+0.0001", "0.0000", "MET", False))]


@pytest.mark.parametrize("case", LIMIT_EDGES, ids=[c[0] for c in LIMIT_EDGES])
def test_sta_limits_edges(rundir, case):
    """The worst pin's slew and capacitance just over the spec's max_transition and
    max_capacitance (1.0 ns, 0.18 pF in block/spec.tcl) fail, at them pass; the other
    section stays as saved (met), so the one off is the only item off."""
    name, kind, limit, dv, slack, word, passes = case
    value = f"{float(limit) + float(dv):.4f}"
    f = rundir / "sta_limits.rpt"
    f.write_text(limits_with(kind, limit, value, slack, word))
    problems = block_sta.judge_limits(f)
    if passes:
        assert problems == [], problems
    else:
        assert len(problems) == 1 and problems[0].startswith(f"{kind}: ") and "over the limit" in problems[0], problems


@pytest.mark.parametrize("order", ["violator_first", "violator_last"])
def test_sta_limits_two_pins_either_order(rundir, order):
    """A section with two pins, one over its limit: fails whichever comes first."""
    sec = re.search(r"^max slew\n(.*?)(?=^max [a-z]+\n|\Z)", LIMITS, re.M | re.S)
    over = sec[1].replace("0.3417", "1.0100").replace("0.6583 (MET)", "-0.0100 (VIOLATED)")
    both = over + sec[1] if order == "violator_first" else sec[1].rstrip("\n") + "\n\n" + over
    f = rundir / "sta_limits.rpt"
    f.write_text(LIMITS[:sec.start(1)] + both + LIMITS[sec.end(1):])
    problems = block_sta.judge_limits(f)
    assert len(problems) == 1 and problems[0].startswith("max slew: "), problems


@pytest.mark.parametrize("case", ["no_file", "no_capacitance_section", "garbled_slack", "empty"])
def test_sta_limits_broken(rundir, case):
    f = rundir / "sta_limits.rpt"
    if case != "no_file":
        f.write_text({"no_capacitance_section": LIMITS[:LIMITS.index("max capacitance")],
                      "garbled_slack": LIMITS.replace("0.6583 (MET)", "O.6583 (MET)"), "empty": ""}[case])
    problems = block_sta.judge_limits(f)
    assert problems and all("MET" not in p for p in problems), problems
    print(f"{case}: {problems}")


# --- the encoders' non-sequential checks, timed from the arrival windows: the cell, its
# held and related pin and the instances read from the saved reports (blockfix.arrival())
ARR_A = blockfix.read("sta_arrival_typ_A.rpt")
ARR_CK = blockfix.read("sta_arrival_typ_CK.rpt")
PERIOD = 5.0


def check_lib(ttype, values):
    """A made-up Liberty of the encoder cell with one check of its held pin against the related pin."""
    cell, pin, rel, _ = blockfix.arrival()
    rows = ", ".join(f'"{r}"' for r in values)
    return libcompare.parse(f'library (x) {{ cell ({cell}) {{ pin ({pin}) {{ timing () {{ related_pin : "{rel}"; '
                            f'timing_type : {ttype}; rise_constraint (t) {{ values ({rows}); }} }} }} }} }}')


def zero_slack_bound(ttype, a_text=ARR_A):
    """The check value that leaves the worst instance no slack (as the gate computes it)."""
    a, e = block_sta.windows_text(a_text), block_sta.windows_text(ARR_CK)
    out = []
    for (ip, aw), (rp, rw) in zip(sorted(a.items()), sorted(e.items())):
        aw = aw["v"]
        if "setup" in ttype:
            out.append(PERIOD + rw["^"]["r"][0] - max(aw["r"][1], aw["f"][1]))
        else:
            out.append(min(aw["r"][0], aw["f"][0]) - rw["v"]["f"][1])
    return min(out)


def held(rundir, ttype, values, a_text=ARR_A, ck_text=ARR_CK):
    cell, pin, rel, _ = blockfix.arrival()
    (rundir / f"sta_arrival_typ_{cell}_{pin}.rpt").write_text(a_text)
    (rundir / f"sta_arrival_typ_{cell}_{rel}.rpt").write_text(ck_text)
    return block_sta.judge_held(rundir, "typ", check_lib(ttype, values), cell, pin, rel, ttype, PERIOD)


CHECK_TYPES = ["non_seq_setup_rising", "non_seq_hold_falling"]


@pytest.mark.parametrize("step", [("past", 0.001, False), ("at", 0.0, True), ("inside", -0.001, True)],
                         ids=["past", "at", "inside"])
@pytest.mark.parametrize("ttype", CHECK_TYPES)
def test_sta_held_check_edges(rundir, ttype, step):
    """The saved arrival windows with the check's largest table entry set to leave the
    worst of the two encoders 1 ps short (fails, naming that instance alone), no slack
    (passes) and 1 ps to spare (passes)."""
    tag, d, passes = step
    b = zero_slack_bound(ttype) + d
    problems = held(rundir, ttype, ["0.0100, 0.0200", f"{b!r}, 0.0300"])
    if passes:
        assert problems == [], problems
    else:
        assert len(problems) == 1 and "VIOLATED" in problems[0], problems
        print(problems[0])


@pytest.mark.parametrize("order", ["largest_last", "largest_first"])
@pytest.mark.parametrize("ttype", CHECK_TYPES)
def test_sta_held_check_takes_the_largest_entry(rundir, ttype, order):
    """The check is timed with the largest entry of its tables (unequal entries, the
    largest first or last): 1 ps past with the largest, met with any other."""
    b = zero_slack_bound(ttype)
    vals = ["0.0010, 0.0020", f"0.0030, {b + 0.001!r}"]
    if order == "largest_first":
        vals = [f"{b + 0.001!r}, 0.0030", "0.0020, 0.0010"]
    cell, pin, rel, _ = blockfix.arrival()
    assert block_sta.check_bound(check_lib(ttype, vals), cell, pin, rel, ttype) == b + 0.001
    assert len(held(rundir, ttype, vals)) == 1


@pytest.mark.parametrize("later", ["rise", "fall"])
@pytest.mark.parametrize("ttype", CHECK_TYPES)
def test_sta_held_window_ends_either_edge(rundir, ttype, later):
    """A's window is its earliest to its latest change over rise and fall: with the
    latest (setup) or earliest (hold) change made on one edge or the other, 1 ps past
    still fails and the bound at no slack still passes."""
    def widen(m):
        r0, r1, f0, f1 = (float(x) for x in m.groups())
        r0, f0 = (r0 - 0.05, f0) if later == "rise" else (r0, f0 - 0.05)
        r1, f1 = (r1 + 0.05, f1) if later == "rise" else (r1, f1 + 0.05)
        return f"(clk v) r {r0:.4f}:{r1:.4f} f {f0:.4f}:{f1:.4f}"
    a = re.sub(r"\(clk v\) r (\S+):(\S+) f (\S+):(\S+)", widen, ARR_A)
    b = zero_slack_bound(ttype, a)
    assert len(held(rundir, ttype, [f"{b + 0.001!r}"], a_text=a)) == 1
    assert held(rundir, ttype, [f"{b!r}"], a_text=a) == []


@pytest.mark.parametrize("case", ["no_file", "empty", "garbled", "two_launches", "held_pin_on_rising_edge",
                                  "no_timing_group"])
def test_sta_held_broken(rundir, case):
    a, ck, vals, tt = ARR_A, ARR_CK, ["0.0100"], "non_seq_setup_rising"
    cell, pin, rel, insts = blockfix.arrival()
    if case == "empty":
        a = ""
    elif case == "garbled":
        a = ARR_A.replace("(clk v) r", "(clk v) rise")
    elif case == "two_launches":
        second = f"\npin {insts[1]}/{pin}"
        a = ARR_A.replace(second, "\n(clk v) r 2.0:2.1 f 2.0:2.1" + second)
    elif case == "held_pin_on_rising_edge":
        a = ARR_A.replace("(clk v)", "(clk ^)")
    if case == "no_file":
        problems = block_sta.judge_held(rundir, "typ", check_lib(tt, vals), cell, pin, rel, tt, PERIOD)
    elif case == "no_timing_group":
        problems = held(rundir, "non_seq_hold_falling", vals)
        problems = block_sta.judge_held(rundir, "typ", check_lib("non_seq_hold_falling", vals), cell, pin, rel,
                                        tt, PERIOD)
    else:
        problems = held(rundir, tt, vals, a_text=a, ck_text=ck)
    assert problems and not any("(MET)" in p for p in problems), problems
    print(f"{case}: {problems[0]}")


# --- the whole STA gate with a stand-in sta (no flow): the corners, the log, the verdict
FAKE_STA = '''#!/usr/bin/env python3
# Stand-in for OpenSTA in a test: hands checks/block_sta.py the reports of FAKE_STA_SRC and
# says what block/sta.tcl says (FAKE_STA_SAY: extra lines; FAKE_STA_DONE=0: no end).
import os, shutil
from pathlib import Path
out = Path(os.environ["SETRO_STA_OUT"])
for f in sorted(Path(os.environ["FAKE_STA_SRC"]).iterdir()):
    shutil.copy(f, out / f.name)
for lib in sorted(Path(os.environ["SETRO_CELL_LIB"]).glob("*.lib")):
    print(f"setro-sta: read_liberty begin {lib}")
    print(f"setro-sta: read_liberty end {lib}")
for cell in os.environ["SETRO_CELLS"].split():
    print(f"setro-sta: 1 {cell} cells")
print(os.environ.get("FAKE_STA_SAY", ""))
if os.environ.get("FAKE_STA_DONE", "1") == "1":
    print("setro-sta: done")
'''
STA_CORNERS = sorted(__import__("block_spec").load_spec(ROOT / "block" / "spec.tcl")["corners"])


def fake_sta_work(rundir, reports):
    """A WORK_HOME holding the saved path report's cell alone (manifest, stub results) and
    the reports the stand-in sta hands over ({file name: text}); returns (work, environment)."""
    import json
    inst, _, cell = blockfix.sta_subject()
    work = rundir / "work"
    res = work / "results" / "ihp-sg13g2" / "setro_block" / "base"
    res.mkdir(parents=True)
    for f in ("6_final.v", "6_final.spef"):
        (res / f).write_text("")
    shutil.copy(FIX / "6_final.sdc", res / "6_final.sdc")
    (work / "gen").mkdir()
    (work / "gen" / "manifest.json").write_text(json.dumps(
        {"design": "setro_block", "cells": {cell: {"kind": "chain", "instances": [inst]}}}))
    src = rundir / "reports"
    src.mkdir()
    for name, text in reports.items():
        (src / name).write_text(text)
    (rundir / "bin").mkdir()
    (rundir / "bin" / "sta").write_text(FAKE_STA)
    (rundir / "bin" / "sta").chmod(0o755)
    env = dict(os.environ, PATH=f"{rundir / 'bin'}{os.pathsep}{os.environ['PATH']}", FAKE_STA_SRC=str(src))
    return work, env


def subject_rpt(corner):
    """The gate's report name of the saved path report's cell and pin at corner."""
    _, pin, cell = blockfix.sta_subject()
    # the gate asks for a report per output pin and times the spec's held pins: the one saved
    # report stands for the cell only when that is its sole output and it holds no pin
    assert blockfix.outputs(cell) == (pin,) and not cellspec.constraints(cell), \
        f"{cell}: outputs {blockfix.outputs(cell)}, held pins {cellspec.constraints(cell)}: " \
        f"the saved report is of {pin} alone"
    return f"sta_{corner}_{cell}_{pin}.rpt"


def good_reports():
    r = {subject_rpt(c): STA_RPT.replace("Corner: typ", f"Corner: {c}") for c in STA_CORNERS}
    r["sta_limits.rpt"] = LIMITS
    return r


def fake_sta(rundir, reports, **env):
    work, e = fake_sta_work(rundir, reports)
    e.update(env)
    p = subprocess.run([sys.executable, str(ROOT / "checks" / "block_sta.py"), "--work", str(work),
                        "--out", str(rundir / "sta")], capture_output=True, text=True, env=e)
    return p, [ln for ln in p.stdout.splitlines() if ln.startswith("block_sta: FAIL: ")]


def test_sta_gate_saved_reports_pass(rundir):
    p, fails = fake_sta(rundir, good_reports())
    assert p.returncode == 0 and "block_sta: PASS" in p.stdout and not fails, out(p)
    _, pin, cell = blockfix.sta_subject()
    for c in STA_CORNERS:
        for d in ("max", "min"):
            assert f"block_sta: {c} {d} {cell}/{pin}: path through 1" in p.stdout, out(p)


ONE_PATH = [(c, d) for c in STA_CORNERS for d in ("max", "min")]


@pytest.mark.parametrize("corner,delay", ONE_PATH, ids=[f"{c}_{d}" for c, d in ONE_PATH])
def test_sta_gate_one_corner_misses(rundir, corner, delay):
    """Only one corner's setup (max) or hold (min) path 1 ps short, every other path met:
    the gate fails, on that path alone."""
    r = good_reports()
    f = subject_rpt(corner)
    r[f] = set_slack(r[f], delay, "-0.001", "VIOLATED")
    p, fails = fake_sta(rundir, r)
    _, pin, cell = blockfix.sta_subject()
    assert p.returncode == 1 and fails == [f"block_sta: FAIL: {corner} {cell}/{pin}: {delay} path not met "
                                           f"(slack -0.001 ns, VIOLATED)"], \
        f"only the {corner} {delay} path short: not caught as that path alone:\n" + out(p)


@pytest.mark.parametrize("case", ["no_end", "error_said", "one_corner_report_missing", "limits_missing",
                                  "warning_on_our_cell"])
def test_sta_gate_broken_run(rundir, case):
    """sta ending before its end, saying an error or a warning on a cell of ours, a
    corner's report or the limit report not written: the gate fails, never passes."""
    r, env = good_reports(), {}
    if case == "no_end":
        env["FAKE_STA_DONE"] = "0"
    elif case == "error_said":
        env["FAKE_STA_SAY"] = "Error: 6_final.spef line 12, unknown pin."
    elif case == "warning_on_our_cell":
        _, _, cell = blockfix.sta_subject()
        env["FAKE_STA_SAY"] = f"Warning: {cell} pin {cellspec.inputs(cell)[0]} has no timing arc."
    elif case == "one_corner_report_missing":
        del r[subject_rpt(STA_CORNERS[-1])]
    else:
        del r["sta_limits.rpt"]
    p, fails = fake_sta(rundir, r, **env)
    assert p.returncode == 1 and fails and "block_sta: PASS" not in p.stdout, out(p)
    print(f"{case}: {fails[0]}")
