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
