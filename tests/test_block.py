"""The setro_dly_chain block (block/) through OpenROAD-flow-scripts, once a session.

Asserts that the flow reaches the final GDS with the delay chain whole and
powered, and its three gates:
  (a) OpenSTA reads our Liberty without a word about it and reports a met
      setup and hold path through the chain cell at each corner;
  (b) the kit's DRC (run_drc.py --no_density) finds no marker of any kind;
  (c) the kit's LVS (deep) matches write_cdl's netlist with the CDLs appended.
Damaged cases: the STA gate with the clock period just past and just inside
the worst slack, and with a damaged copy of our Liberty; the LVS gate with
one chain cell's VDD cut in the schematic.
"""
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from conftest import ROOT

DESIGN = "setro_dly_chain"
OUR_CELL = "setro_dly2_1"
CHAIN = 8  # two bits, four cells each (block/setro_dly_chain.v)


def results(block_run):
    return block_run["work"] / "results" / "ihp-sg13g2" / DESIGN / block_run["cell"]


def out(p):
    return p.stdout[-6000:] + p.stderr[-3000:]


def python_exe():
    return os.environ.get("PYTHON_EXE") or shutil.which("python3") or sys.executable


def test_block_flow(block_run):
    p = block_run["flow"]
    assert p.returncode == 0, out(p)
    res = results(block_run)
    assert (res / "6_final.gds").stat().st_size > 0
    cell = block_run["cell"]
    # The chain is whole (no cell removed, resized or buffered) and the block small.
    masters = Counter(m[1] for m in re.finditer(r"^\s*((?:sg13g2|setro)_\w+)\s+\S+\s*\(",
                                                (res / "6_final.v").read_text(), re.M))
    assert masters[cell] == CHAIN, masters
    assert sum(masters.values()) < 100, masters
    # The POST_PDN hook connected VDD/VSS of the dont_touch chain cells.
    log = (block_run["work"] / "logs" / "ihp-sg13g2" / DESIGN / cell / "2_4_floorplan_pdn.log").read_text()
    assert f"setro: VDD/VSS connected on {CHAIN} {cell} cells" in log
    times = ", ".join(f"{k} {v:.0f} s" for k, v in block_run["seconds"].items())
    print(f"block: {cell}: {sum(masters.values())} cells ({masters[cell]} {cell}); {times}")


def test_block_gds_pins(block_run):
    """Top-level pins as the kit deck wants them: shape on datatype 2, name on 25."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(results(block_run) / "6_final.gds"))
    top = ly.cell(DESIGN)
    texts, pins = {}, set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in top.shapes(li).each():
            if s.is_text():
                texts[s.text.string] = info
            elif info.datatype == 2:
                pins.add(info.layer)
    ports = {"clk", "rst_n", "d[0]", "d[1]", "q[0]", "q[1]", "VDD", "VSS"}
    assert ports <= set(texts), texts
    assert all(texts[n].datatype == 25 and texts[n].layer in pins for n in ports), texts
    print(f"block GDS: {len(ports)} pin names on datatype 25 over pin shapes on datatype 2")


# ------------------------------------------------------------------ (a) STA

def test_block_sta(block_run):
    p = block_run["sta"]
    assert p.returncode == 0 and "block_sta: PASS" in p.stdout, out(p)
    cell = block_run["cell"]
    for corner in ("typ", "slow"):
        for delay in ("max", "min"):
            assert re.search(rf"block_sta: {corner} {delay}: path through 4 {cell} instance", p.stdout), p.stdout
        rpt = (block_run["work"] / "checks" / cell / "sta" / f"sta_{corner}.rpt").read_text()
        assert re.search(rf"dly\d_\d/\S+ \({cell}\)", rpt)
    if cell == OUR_CELL:
        assert "our Liberty read without a word" in p.stdout
    print(p.stdout.strip())


def sta_gate(block_run, work, *args):
    return subprocess.run([sys.executable, str(ROOT / "checks" / "block_sta.py"), "--cell", block_run["cell"],
                           "--work", str(work), *map(str, args)], capture_output=True, text=True)


def copy_results(block_run, dst):
    sub = Path("results") / "ihp-sg13g2" / DESIGN / block_run["cell"]
    (dst / sub).mkdir(parents=True)
    for f in ("6_final.v", "6_final.sdc", "6_final.spef"):
        shutil.copy(block_run["work"] / sub / f, dst / sub / f)
    return dst / sub


def test_block_sta_period_edges(block_run, rundir):
    """Setup slack moves with the period one for one: the period just past the
    worst slack must fail, just inside must pass."""
    worst = min(float(s) for s in re.findall(r"max: .* slack (-?[0-9.]+) ns", block_run["sta"].stdout))
    for margin, want in ((-0.02, 1), (0.02, 0)):
        d = rundir / f"m{margin}"
        res = copy_results(block_run, d)
        sdc = (res / "6_final.sdc").read_text()
        period = float(re.search(r"-period (\S+)", sdc)[1])
        new = period - worst + margin
        (res / "6_final.sdc").write_text(re.sub(r"-period \S+", f"-period {new:.4f}", sdc))
        p = sta_gate(block_run, d, "--out", d / "sta")
        assert p.returncode == want, f"period {new:.4f}:\n" + out(p)
        print(f"sta: period {period} -> {new:.4f} ns (worst slack {worst} {margin:+} ns): "
              + ("caught, not met" if want else "passes"))


def test_block_sta_damaged_liberty(block_run, rundir):
    """A copy of our Liberty whose cell has an arc from a pin it does not have."""
    assert block_run["cell"] == OUR_CELL, "the block gates run with our cell, not the stand-in"
    libs = rundir / "lib"
    libs.mkdir()
    for f in (ROOT / "lib").glob("setro_*.lib"):
        text = f.read_text()
        bad, n = re.subn(r'related_pin\s*:\s*"A"', 'related_pin : "B"', text, count=1)
        assert n == 1
        (libs / f.name).write_text(bad)
    p = subprocess.run([sys.executable, str(ROOT / "checks" / "block_sta.py"), "--cell", OUR_CELL,
                        "--work", str(block_run["work"]), "--lib-dir", str(libs), "--out", str(rundir / "sta")],
                       capture_output=True, text=True)
    assert p.returncode == 1, out(p)
    print("sta: our Liberty with related_pin B (no such pin): caught: "
          + next(ln for ln in p.stdout.splitlines() if "FAIL" in ln))


# ------------------------------------------------------------------ (b) DRC

def test_block_drc(block_run):
    p = block_run["drc"]
    assert p.returncode == 0, out(p)
    assert "drc: PASS" in p.stdout and "total markers: 0" in p.stdout, out(p)
    print(next(ln for ln in p.stdout.splitlines() if "drc: PASS" in ln))


# ------------------------------------------------------------------ (c) LVS

def test_block_lvs(block_run):
    p = block_run["lvs"]
    assert p.returncode == 0, out(p)
    assert "lvs: PASS" in p.stdout, out(p)
    cdl = (block_run["work"] / "checks" / block_run["cell"] / "lvs" / f"{DESIGN}.cdl").read_text()
    assert "FILLER" in cdl  # write_cdl -include_fillers
    print(next(ln for ln in p.stdout.splitlines() if "lvs: PASS" in ln))


def test_block_lvs_cut_vdd_fails(block_run, rundir):
    """The trap of dont_touch cells: one chain cell's VDD not on the VDD net."""
    cell = block_run["cell"]
    src = block_run["work"] / "checks" / cell / "lvs" / f"{DESIGN}.cdl"
    text = src.read_text()
    bad, n = re.subn(rf"^(Xdly0_2 .*?) VDD VSS {cell}$", rf"\1 VDD_open VSS {cell}", text, count=1, flags=re.M)
    assert n == 1, "no dly0_2 line to damage"
    f = rundir / f"{DESIGN}.cdl"
    f.write_text(bad)
    p = subprocess.run([python_exe(), str(ROOT / "checks" / "lvs.py"), str(results(block_run) / "6_final.gds"),
                        str(f), "--topcell", DESIGN, "--run-dir", str(rundir / "lvs")],
                       capture_output=True, text=True)
    assert p.returncode == 1, out(p)
    print("lvs: dly0_2 VDD cut in the schematic: caught")
