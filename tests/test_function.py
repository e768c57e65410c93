"""Post-extraction function gate (tests/bench/function.py): the parasitic
netlist in ngspice at typ and slow and the committed Verilog model in iverilog
must sample the same Y sequence. Broken netlists and models are made here."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent / "bench"
sys.path.insert(0, str(BENCH))
import function  # noqa: E402
from indep import BenchError  # noqa: E402

CELL = "setro_dly2_1"
SUPPLIES = ("VDD", "VSS")


@pytest.fixture(scope="session")
def model(root):
    m = root / "cells" / CELL / f"{CELL}.v"
    assert m.is_file(), f"no committed Verilog model {m.relative_to(root)}"
    return m


def run_gate(netlist, model, rundir):
    ok, lines = function.gate(netlist, model, CELL, ["typ", "slow"], rundir)
    print("\n".join(lines))
    return ok, lines


def test_function_gate_passes(pex, model, rundir):
    ok, _ = run_gate(pex, model, rundir)
    assert ok, "extracted netlist and Verilog model disagree"


# --- broken netlists: one internal net split in a copy of the pex --------------
def mos_lines(text):
    """(line index, fields) of the MOS X lines; continuation lines are joined first."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    out = []
    for i, l in enumerate(lines):
        p = l.split()
        if p and p[0][0] in "Xx" and any(f in ("sg13_lv_nmos", "sg13_lv_pmos") for f in p):
            out.append((i, p))
    return lines, out


def cut_gate_after_input(text):
    """The net the input stage drives (drain of the devices gated by A) is cut
    off from the gates it feeds: those gates float."""
    lines, mos = mos_lines(text)
    n1 = {n for _, p in mos if p[2] == "A" for n in (p[1], p[3]) if n not in SUPPLIES}
    assert len(n1) == 1, f"input stage drives {n1}"
    n1 = n1.pop()
    hit = 0
    for i, p in mos:
        if p[2] == n1:
            p[2] = n1 + "_cut"
            lines[i] = " ".join(p)
            hit += 1
    assert hit >= 2
    return "\n".join(lines) + "\n", f"gates on {n1} floating ({hit} devices)"


def cut_output_pullup(text):
    """The PMOS terminals on Y are moved to a new net: Y cannot rise."""
    lines, mos = mos_lines(text)
    hit = 0
    for i, p in mos:
        if "sg13_lv_pmos" in p:
            for k in (1, 3):
                if p[k] == "Y":
                    p[k] = "Y_cut"
                    hit += 1
            lines[i] = " ".join(p)
    assert hit >= 1
    return "\n".join(lines) + "\n", f"output pull-up cut from Y ({hit} terminals)"


@pytest.mark.parametrize("cut", [cut_gate_after_input, cut_output_pullup],
                         ids=["inner_gate_floating", "output_stuck_low"])
def test_cut_netlist_fails(pex, model, rundir, cut):
    text, what = cut(pex.read_text())
    bad = rundir / f"{CELL}.pex.spice"
    bad.write_text(text)
    try:
        ok, lines = run_gate(bad, model, rundir / "gate")
    except BenchError as e:          # a netlist ngspice cannot solve fails too
        print(f"caught cut netlist ({what}): ngspice refused: {e}")
        return
    assert not ok, f"cut netlist ({what}) passed the function gate"
    print(f"caught cut netlist ({what}): " + next(l for l in lines if "DIFFERENT" in l))


def test_inverting_model_fails(pex, model, rundir):
    """The committed model renamed and wrapped with an inverter on Y."""
    src = model.read_text()
    core, n = re.subn(rf"\bmodule\s+{CELL}\b", f"module {CELL}_core", src)
    assert n == 1
    bad = rundir / f"{CELL}.v"
    bad.write_text(core + f"\nmodule {CELL} (input A, output Y);\n  wire n;\n"
                   f"  {CELL}_core u (.A(A), .Y(n));\n  assign Y = ~n;\nendmodule\n")
    ok, lines = run_gate(pex, bad, rundir / "gate")
    assert not ok, "inverting model passed the function gate"
    print("caught inverting model: " + next(l for l in lines if "DIFFERENT" in l))


def test_cli_exit_codes(root, pex, model, rundir):
    cli = [sys.executable, str(BENCH / "function.py")]
    p = subprocess.run(cli + ["--netlist", pex, "--model", model, "--corner", "typ",
                              "--rundir", rundir / "ok"], capture_output=True, text=True, cwd=root)
    assert p.returncode == 0 and "PASS" in p.stdout, p.stdout + p.stderr
    p = subprocess.run(cli + ["--netlist", pex, "--model", rundir / "none.v", "--rundir", rundir / "x"],
                       capture_output=True, text=True, cwd=root)
    assert p.returncode == 2 and "no Verilog model" in p.stderr, p.stdout + p.stderr
    print("bad input refused:", p.stderr.strip())
    env = dict(os.environ, PDK_ROOT=str(rundir / "nokit"))
    p = subprocess.run(cli + ["--netlist", pex, "--model", model, "--rundir", rundir / "y"],
                       capture_output=True, text=True, cwd=root, env=env)
    assert p.returncode == 2 and "nokit" in p.stderr, p.stdout + p.stderr
    print("caught missing kit:", p.stderr.strip())
