#!/usr/bin/env python3
"""Post-extraction function gate: the parasitic netlist in ngspice and the
Verilog model in iverilog must give the same Y for the same bit pattern.

    function.py --netlist PEX --model CELL.v [--corner typ --corner slow] [--rundir DIR]

A fixed pattern (single 1s, single 0s, runs of 2-4) is driven into A, one bit
per period; Y is sampled 1 ps before the end of each period. SPICE samples
are 1 above VDD/2 and 0 below it, but a sample inside the 20-80 % band is 'x'
(a floating or fighting node is not a logic level), which never matches.
Exit: 0 equal at every corner, 1 a mismatch, 2 bad input or nokit.
"""
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import indep  # noqa: E402  (own bench helpers: kit, ngspice runner, waveform reader)
from indep import BenchError  # noqa: E402

PATTERN = "01011001110001111010"    # 20 bits: 1, 0, 11, 00, 111, 000, 1111, 0, 1, 0
PERIOD = 1e-9                       # >> cell delay at slow (~0.3 ns) plus settling
EDGE = 40e-12                       # 0-100 % input edge
LOAD = 5e-15
STEP = 2e-12                        # fixed max time step


def spice_samples(netlist, cell, corner, rundir, pattern=PATTERN):
    k = indep.kit()
    if corner not in indep.CORNERS:
        raise BenchError(f"unknown corner '{corner}' (known: {', '.join(indep.CORNERS)})")
    cc = indep.CORNERS[corner]
    vdd = cc["vdd"]
    ports = indep.subckt_ports(netlist, cell)
    names = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"}
    if sorted(ports) != sorted(names):
        raise BenchError(f"subckt {cell} ports {ports}, want {sorted(names)}")
    rundir = indep.prepare_rundir(rundir, k)
    pwl, level = [f"0 {vdd * int(pattern[0])}"], int(pattern[0])
    for i, b in enumerate(pattern[1:], 1):
        if int(b) != level:
            t0 = i * PERIOD
            pwl += [f"{t0:.6e} {vdd * level}", f"{t0 + EDGE:.6e} {vdd * int(b)}"]
            level = int(b)
    tstop = len(pattern) * PERIOD
    deck = rundir / f"function_{corner}.sp"
    out = f"function_{corner}.dat"
    deck.write_text((HERE / "function_tran.sp").read_text().format(
        cell=cell, corner=corner, models=k / "libs.tech/ngspice/models/cornerMOSlv.lib",
        section=cc["section"], netlist=Path(netlist).resolve(), temp=cc["temp"], vdd=vdd,
        pwl=" ".join(pwl), ports=" ".join(names[p] for p in ports), cload=LOAD,
        step=STEP, tstop=tstop, out=out))
    indep.run_ngspice(deck, rundir)
    w = indep.read_wrdata(rundir / out)
    bits = []
    for i in range(len(pattern)):
        v = indep.value_at(w["time"], w["v(y)"], (i + 1) * PERIOD - 1e-12)
        bits.append("1" if v > 0.8 * vdd else "0" if v < 0.2 * vdd else "x")
    return "".join(bits)


def verilog_samples(model, cell, rundir, pattern=PATTERN):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog/vvp not found")
    if not Path(model).is_file():
        raise BenchError(f"no Verilog model {model}")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    exe = (rundir / "function_tb.vvp").resolve()
    top = "setro_function_tb"
    cmd = ["iverilog", "-gspecify", f"-DCELL={cell}", "-s", top,
           f"-P{top}.NBITS={len(pattern)}", f"-P{top}.PATTERN={len(pattern)}'b{pattern}",
           f"-P{top}.PERIOD={round(PERIOD / 1e-12)}",
           "-o", str(exe), str(HERE / "function_tb.v"), str(model)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"iverilog failed on {model}:\n{p.stdout}{p.stderr}")
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=rundir)
    for line in p.stdout.splitlines():
        if line.startswith("SAMPLES "):
            return line.split()[1].lower()
    raise BenchError(f"vvp gave no samples:\n{p.stdout}{p.stderr}")


def gate(netlist, model, cell, corners, rundir, pattern=PATTERN):
    """Returns (ok, lines)."""
    lines = []
    ref = verilog_samples(model, cell, Path(rundir) / "verilog", pattern)
    lines.append(f"pattern  {pattern}")
    lines.append(f"verilog  {ref}")
    ok = True
    for n, corner in enumerate(corners, 1):
        print(f"function: {cell} {corner}: ngspice ({n} of {len(corners)})", flush=True)
        got = spice_samples(netlist, cell, corner, Path(rundir) / corner, pattern)
        same = got == ref
        diff = "".join(" " if a == b else "^" for a, b in zip(got, ref))
        lines.append(f"{corner:<8} {got}  {'equal' if same else 'DIFFERENT'}")
        if not same:
            lines.append(f"{'':<8} {diff}")
        ok &= same
    return ok, lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--model", required=True)
    ap.add_argument("--cell", default="setro_dly2_1")
    ap.add_argument("--corner", action="append", default=None)
    ap.add_argument("--rundir", default=None)
    a = ap.parse_args(argv)
    corners = a.corner or ["typ", "slow"]
    rundir = a.rundir or str(HERE.parent.parent / "run" / "function")
    try:
        ok, lines = gate(a.netlist, a.model, a.cell, corners, rundir)
    except BenchError as e:
        print(f"function: error: {e}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    print(f"function: {a.cell}: {'PASS' if ok else 'FAIL'} (Y sampled at the end of each of "
          f"{len(PATTERN)} bit periods, {' '.join(corners)} vs Verilog)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
