#!/usr/bin/env python3
"""Post-extraction function gate: the parasitic netlist in ngspice and the
Verilog model in iverilog must give the same outputs for the same stimulus.

    function.py [--cell CELL] --netlist PEX --model CELL.v [--spec SPEC]
                [--corner typ --corner slow] [--rundir DIR]

Without --cell, the cell is the one .subckt of the netlist that the model
defines as a module and cells/ holds.

The cell's spec (cells/CELL/spec.tcl) picks the mode.

Single-rail cell (no `tel` in the spec): a fixed pattern (single 1s, single
0s, runs of 2-4) is driven into A, one bit per period; Y is sampled 1 ps
before the end of each period.

TEL cell (`tel {inputs {{A AN} ...} outputs {{Y YN} ...}}`): one datum per
cycle of TEL_PERIOD, over a de Bruijn sequence of the 2^k data of the k input
pairs (every datum, and every ordered pair of consecutive data, once):
  precharge       all rails low
  evaluation      at TEL_EVAL the rail named by the datum's bit rises (true
                  rail for 1), its partner TEL_GAP later
  post-evaluation all rails high until TEL_FALL, when all fall together
Times are the rails' 50 % points (0-100 % ramps of TEL_EDGE in ngspice). Each
output rail is sampled at three points of every cycle: end of precharge (all
low), mid-evaluation (the early rails are up, the late ones not yet moving:
the first output rail of each pair high, its partner low) and end of
post-evaluation (all high). The decoded output datum of a pair is which rail
crossed 50 % first (true rail first: 1), by at least TEL_MIN_GAP, else '?'.
The Verilog model runs the same stimulus (the same 50 % times); its levels
are sampled at the same points and its rails decoded from its edge times.

SPICE samples are 1 above 80 % VDD and 0 below 20 %; a sample between is 'x'
(a floating or fighting node is not a logic level); 'x' and '?' never match.
Exit: 0 equal at every corner, 1 a mismatch, 2 bad input or nokit.
"""
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent.parent / "checks"))
import indep  # noqa: E402  (own bench helpers: kit, ngspice runner, waveform reader)
from indep import BenchError  # noqa: E402
import cellspec  # noqa: E402

PATTERN = "01011001110001111010"    # 20 bits: 1, 0, 11, 00, 111, 000, 1111, 0, 1, 0
PERIOD = 1e-9                       # >> cell delay at slow (~0.3 ns) plus settling
EDGE = 40e-12                       # 0-100 % input edge
LOAD = 5e-15
STEP = 2e-12                        # fixed max time step


def kit_corner(corner):
    """The kit and a corner's model section, supply and temperature."""
    k = indep.kit()
    if corner not in indep.CORNERS:
        raise BenchError(f"unknown corner '{corner}' (known: {', '.join(indep.CORNERS)})")
    return k, indep.CORNERS[corner]


def single_pins(cell, spec=None):
    """(input, output, power, ground) of a single-rail cell from its spec."""
    try:
        ins, outs = cellspec.inputs(cell, spec), cellspec.outputs(cell, spec)
        pw, gn = cellspec.supplies(cell, spec)
    except cellspec.SpecError as e:
        raise BenchError(f"cell '{cell}': {e}")
    if len(ins) != 1 or len(outs) != 1:
        raise BenchError(f"{cell}: the bit-pattern gate wants one input and one output, got {ins} and {outs}")
    return ins[0], outs[0], pw, gn


def spice_samples(netlist, cell, corner, rundir, pattern=PATTERN, pins=None):
    k, cc = kit_corner(corner)
    vdd = cc["vdd"]
    ports = indep.subckt_ports(netlist, cell)
    a, y, pw, gn = pins or single_pins(cell)
    names = {a: "a", y: "y", pw: "vdd", gn: "vss"}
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


def verilog_samples(model, cell, rundir, pattern=PATTERN, pins=None):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog/vvp not found")
    if not Path(model).is_file():
        raise BenchError(f"no Verilog model {model}")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    exe = (rundir / "function_tb.vvp").resolve()
    top = "setro_function_tb"
    a, y, _, _ = pins or single_pins(cell)
    cmd = ["iverilog", "-gspecify", f"-DCELL={cell}", f"-DIN_PIN={a}", f"-DOUT_PIN={y}", "-s", top,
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


def gate_single(netlist, model, cell, corners, rundir, pattern=PATTERN, spec=None):
    """Single-rail cell: returns (ok, lines)."""
    lines = []
    pins = single_pins(cell, spec)
    ref = verilog_samples(model, cell, Path(rundir) / "verilog", pattern, pins)
    lines.append(f"pattern  {pattern}")
    lines.append(f"verilog  {ref}")
    ok = True
    for n, corner in enumerate(corners, 1):
        print(f"function: {cell} {corner}: ngspice ({n} of {len(corners)})", flush=True)
        got = spice_samples(netlist, cell, corner, Path(rundir) / corner, pattern, pins)
        same = got == ref
        diff = "".join(" " if a == b else "^" for a, b in zip(got, ref))
        lines.append(f"{corner:<8} {got}  {'equal' if same else 'DIFFERENT'}")
        if not same:
            lines.append(f"{'':<8} {diff}")
        ok &= same
    return ok, lines


# --- TEL cells ------------------------------------------------------------------
# Times in integer ps (the Verilog bench runs at 1 ps), relative to the cycle start.
TEL_PERIOD = 2000      # one datum; the slow 125 C outputs settle within ~0.3 ns of an edge
TEL_EVAL = 500         # early rails cross 50 %: end of precharge, start of evaluation
TEL_GAP = 300          # late rails cross 50 % this much after the early ones: longer than
                       # the first output rail's delay to 80 % (schematic, slow 125 C:
                       # 185 ps; parasitics add some) plus half a ramp, so that the
                       # mid-evaluation sample sees it settled before the late rails move
TEL_FALL = 1500        # all rails cross 50 % falling: end of post-evaluation
TEL_EDGE = 40          # 0-100 % rail ramp in ngspice, centred on the 50 % time
TEL_MIN_GAP = 50       # output rails closer than this decode as undecided '?'
TEL_LOAD = 5e-15       # on every output rail
TEL_STEP = 2e-12       # fixed max time step
# Sample points: each just before a rail ramp starts, so no output can yet
# answer that ramp: the previous phase must have settled.
TEL_SAMPLES = {
    "pre": TEL_EVAL - TEL_EDGE // 2 - 1,             # end of precharge: all outputs low
    "mid": TEL_EVAL + TEL_GAP - TEL_EDGE // 2 - 1,   # first output rail of each pair high only
    "post": TEL_FALL - TEL_EDGE // 2 - 1,            # end of post-evaluation: all high
}
TEL_WINDOW = (TEL_EVAL - TEL_EDGE // 2, TEL_FALL - TEL_EDGE // 2)   # where output rises count


def de_bruijn(n):
    """The data 0..n-1 so that every ordered pair (a, b) follows once: a de
    Bruijn cycle B(n, 2) opened into a sequence (n*n + 1 data)."""
    if n == 1:
        return [0, 0]
    a, seq = [0] * 3, []

    def db(t, p):      # the standard recursive construction (Lyndon words)
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
            return
        a[t] = a[t - p]
        db(t + 1, p)
        for j in range(a[t - p] + 1, n):
            a[t] = j
            db(t + 1, t)
    db(1, 1)
    return seq + seq[:1]


def tel_pins(cell, spec=None):
    """(input pairs, output pairs, power, ground) from the cell's spec; None
    for a single-rail cell."""
    try:
        t = cellspec.tel(cell, spec)
        if t is None:
            return None
        pw, gn = cellspec.supplies(cell, spec)
    except cellspec.SpecError as e:
        raise BenchError(f"cell '{cell}': {e}")
    ins, outs = t.get("inputs") or [], t.get("outputs") or []
    if not ins or not outs or any(len(p) != 2 for p in ins + outs):
        raise BenchError(f"{cell}: spec tel wants rail pairs in inputs and outputs, got {t}")
    return ins, outs, pw, gn


def tel_stimulus(ins):
    """(data, events): the datum of each cycle (first input pair is the MSB)
    and the rail events (t_ps at 50 %, rail, 0|1) in time order."""
    k = len(ins)
    data = de_bruijn(2 ** k)
    ev = []
    for i, d in enumerate(data):
        t0 = i * TEL_PERIOD
        for j, (tr, fa) in enumerate(ins):
            bit = (d >> (k - 1 - j)) & 1
            early, late = (tr, fa) if bit else (fa, tr)
            ev += [(t0 + TEL_EVAL, early, 1), (t0 + TEL_EVAL + TEL_GAP, late, 1)]
        ev += [(t0 + TEL_FALL, r, 0) for pr in ins for r in pr]
    ev.sort(key=lambda e: e[0])
    return data, ev


class Analog:
    """An ngspice waveform: levels by the 20/80 % bands, edges at 50 %."""
    def __init__(self, t, v, vdd):
        self.t, self.v, self.vdd = t, v, vdd

    def level(self, tps):
        x = indep.value_at(self.t, self.v, tps * 1e-12)
        return "1" if x > 0.8 * self.vdd else "0" if x < 0.2 * self.vdd else "x"

    def rise(self, t0ps, t1ps):
        """First 50 % rising crossing in [t0, t1) in ps, or None."""
        t, v, h = self.t, self.v, 0.5 * self.vdd
        a, b = t0ps * 1e-12, t1ps * 1e-12
        for k in range(len(t) - 1):
            if t[k + 1] < a:
                continue
            if t[k] >= b:
                break
            if v[k] < h <= v[k + 1]:
                tc = t[k] + (t[k + 1] - t[k]) * (h - v[k]) / (v[k + 1] - v[k])
                if a <= tc < b:
                    return tc * 1e12
        return None


class Digital:
    """A Verilog output: its value changes (t_ps, '0'|'1'|'x'|'z') from vvp."""
    def __init__(self, events):
        self.ev = sorted(events)

    def level(self, tps):
        val = "x"
        for t, x in self.ev:
            if t > tps:
                break
            val = x
        return val if val in "01" else "x"

    def rise(self, t0ps, t1ps):
        prev = "x"
        for t, x in self.ev:
            if t >= t1ps:
                break
            if t >= t0ps and x == "1" and prev != "1":
                return float(t)
            prev = x
        return None


def tel_decode(traces, outs, data, k):
    """Per cycle: input datum, sampled levels (every output rail, pair order),
    decoded output datum and the output gaps (ps, true minus false rail)."""
    rows = []
    for i, d in enumerate(data):
        t0 = i * TEL_PERIOD
        levels = {s: "".join(traces[r].level(t0 + dt) for pr in outs for r in pr)
                  for s, dt in TEL_SAMPLES.items()}
        out, gaps = "", []
        for tr, fa in outs:
            a, b = (traces[r].rise(t0 + TEL_WINDOW[0], t0 + TEL_WINDOW[1]) for r in (tr, fa))
            g = None if a is None or b is None else b - a
            gaps.append(g)
            out += "?" if g is None or abs(g) < TEL_MIN_GAP else "1" if g > 0 else "0"
        rows.append({"cycle": i, "datum": format(d, f"0{k}b"), "levels": levels,
                     "out": out, "gaps": gaps})
    return rows


def tel_spice(netlist, cell, corner, rundir, pins):
    k, cc = kit_corner(corner)
    vdd = cc["vdd"]
    ins, outs, pw, gn = pins
    rails = [r for pr in ins for r in pr]
    orails = [r for pr in outs for r in pr]
    nodes = {p: p.lower() for p in rails + orails}
    nodes.update({pw: "vdd", gn: "vss"})
    if len(set(nodes.values())) != len(nodes):
        raise BenchError(f"{cell}: pin names clash in ngspice (case): {sorted(nodes)}")
    ports = indep.subckt_ports(netlist, cell)
    if sorted(ports) != sorted(nodes):
        raise BenchError(f"subckt {cell} ports {ports}, want {sorted(nodes)} (spec)")
    rundir = indep.prepare_rundir(rundir, k)
    data, events = tel_stimulus(ins)
    pwl = {r: ["0 0"] for r in rails}
    h = TEL_EDGE / 2
    for t, r, v in events:
        pwl[r] += [f"{(t - h) * 1e-12:.6e} {vdd * (1 - v)}", f"{(t + h) * 1e-12:.6e} {vdd * v}"]
    sources = "\n".join(f"V{r} {nodes[r]} 0 PWL({' '.join(pwl[r])})" for r in rails)
    loads = "\n".join(f"C{r} {nodes[r]} 0 {TEL_LOAD}" for r in orails)
    tstop = len(data) * TEL_PERIOD * 1e-12
    deck = rundir / f"function_{corner}.sp"
    out = f"function_{corner}.dat"
    deck.write_text((HERE / "function_tel_tran.sp").read_text().format(
        cell=cell, corner=corner, models=k / "libs.tech/ngspice/models/cornerMOSlv.lib",
        section=cc["section"], netlist=Path(netlist).resolve(), temp=cc["temp"], vdd=vdd,
        sources=sources, loads=loads, ports=" ".join(nodes[p] for p in ports),
        step=TEL_STEP, tstop=tstop, out=out,
        vectors=" ".join(f"v({nodes[r]})" for r in rails + orails)))
    indep.run_ngspice(deck, rundir)
    w = indep.read_wrdata(rundir / out)
    traces = {r: Analog(w["time"], w[f"v({nodes[r]})"], vdd) for r in orails}
    return tel_decode(traces, outs, data, len(ins))


def tel_verilog(model, cell, rundir, pins):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog/vvp not found")
    if not Path(model).is_file():
        raise BenchError(f"no Verilog model {model}")
    ins, outs, _, _ = pins
    rails = [r for pr in ins for r in pr]
    orails = [r for pr in outs for r in pr]
    data, events = tel_stimulus(ins)
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    top = "setro_function_tel_tb"
    body, now = [], 0
    for t, r, v in events:
        body.append(f"    #{t - now} {r} = 1'b{v};" if t > now else f"    {r} = 1'b{v};")
        now = t
    body.append(f"    #{len(data) * TEL_PERIOD - now} $finish;")
    tb = "\n".join([
        "// function gate, TEL: the rail events of the ngspice bench at their 50 % times;",
        "// every value change of an output rail is printed with its time.",
        "`timescale 1ps/1ps",
        f"module {top};",
        "  reg " + ", ".join(f"{r} = 1'b0" for r in rails) + ";",
        f"  wire {', '.join(orails)};",
        f"  {cell} dut ({', '.join(f'.{p}({p})' for p in rails + orails)});",
        *[f"  always @({r}) $display(\"EV {r} %0t %b\", $time, {r});" for r in orails],
        "  initial begin",
        *body,
        "  end",
        "endmodule", ""])
    (rundir / "function_tel_tb.v").write_text(tb)
    exe = (rundir / "function_tel_tb.vvp").resolve()
    p = subprocess.run(["iverilog", "-gspecify", "-s", top, "-o", str(exe),
                        str(rundir / "function_tel_tb.v"), str(model)], capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"iverilog failed on {model}:\n{p.stdout}{p.stderr}")
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=rundir)
    ev = {r: [] for r in orails}
    for line in p.stdout.splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "EV" and w[1] in ev:
            ev[w[1]].append((int(w[2]), w[3].lower()))
    if p.returncode != 0 or not all(ev.values()):
        raise BenchError(f"vvp gave no output events for {[r for r in ev if not ev[r]]}:\n"
                         f"{p.stdout[-2000:]}{p.stderr}")
    traces = {r: Digital(e) for r, e in ev.items()}
    return tel_decode(traces, outs, data, len(ins))


def _same(a, b):
    return a == b and "x" not in a and "?" not in a


def gate_tel(netlist, model, cell, corners, rundir, pins):
    """TEL cell: returns (ok, lines)."""
    ins, outs, _, _ = pins
    orails = [r for pr in outs for r in pr]
    ref = tel_verilog(model, cell, Path(rundir) / "verilog", pins)
    lines = [f"TEL stimulus: {len(ref)} cycles of {TEL_PERIOD} ps, inputs {ins}, data "
             f"{' '.join(r['datum'] for r in ref)}",
             f"  rails cross 50 % at eval {TEL_EVAL} ps (early) and +{TEL_GAP} ps (late), "
             f"fall {TEL_FALL} ps; ramps {TEL_EDGE} ps; samples "
             + ", ".join(f"{s} {t} ps" for s, t in TEL_SAMPLES.items())
             + f"; output datum: first rail by >= {TEL_MIN_GAP} ps"]
    ok = True
    for n, corner in enumerate(corners, 1):
        print(f"function: {cell} {corner}: ngspice ({n} of {len(corners)})", flush=True)
        got = tel_spice(netlist, cell, corner, Path(rundir) / corner, pins)
        lines.append(f"{corner}: levels {'/'.join(orails)} at pre mid post; gap = t({outs[0][1]}) - "
                     f"t({outs[0][0]}) at 50 % (ps); expected = Verilog")
        lines.append(f"  {'cycle':>5} {'datum':>5} {'expected':>8} {'decoded':>7} {'gap_ps':>8} "
                     f"{'levels (ngspice)':>18} {'levels (Verilog)':>18}")
        bad = 0
        for g, r in zip(got, ref):
            same = _same(g["out"], r["out"]) and all(_same(g["levels"][s], r["levels"][s])
                                                     for s in TEL_SAMPLES)
            bad += not same
            gaps = " ".join("-" if x is None else f"{x:.1f}" for x in g["gaps"])
            lv = " ".join(g["levels"][s] for s in TEL_SAMPLES)
            lr = " ".join(r["levels"][s] for s in TEL_SAMPLES)
            lines.append(f"  {g['cycle']:>5} {g['datum']:>5} {r['out']:>8} {g['out']:>7} {gaps:>8} "
                         f"{lv:>18} {lr:>18}  {'equal' if same else 'DIFFERENT'}")
        mins = [abs(x) for g in got for x in g["gaps"] if x is not None]
        lines.append(f"{corner:<8} {'equal' if not bad else f'DIFFERENT in {bad} of {len(got)} cycles'}"
                     + (f"; output gap min {min(mins):.1f} ps max {max(mins):.1f} ps" if mins else ""))
        ok &= not bad
    return ok, lines


def gate(netlist, model, cell, corners, rundir, spec=None):
    """The mode from the cell's spec: TEL pairs or a single-rail bit pattern.
    Returns (ok, lines)."""
    pins = tel_pins(cell, spec)
    if pins is None:
        return gate_single(netlist, model, cell, corners, rundir, spec=spec)
    return gate_tel(netlist, model, cell, corners, rundir, pins)


def derive_cell(netlist, model):
    """The cell both files describe: a .subckt of the netlist that is also a
    module of the model and has a spec under cells/."""
    import re
    try:
        sub = set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.I | re.M))
        mod = set(re.findall(r"^\s*module\s+(\w+)", Path(model).read_text(), re.M))
    except OSError as e:
        raise BenchError(f"cannot read {e.filename}: {e.strerror}")
    both = sorted(c for c in sub & mod if (cellspec.CELLS_DIR / c / "spec.tcl").is_file())
    if len(both) != 1:
        raise BenchError(f"cannot tell the cell from the netlist and model (candidates {both}): give --cell")
    return both[0]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", default=None, help="the cell; its spec picks single-rail or TEL "
                    "(default: the one .subckt of the netlist that the model defines and cells/ holds)")
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--model", required=True)
    ap.add_argument("--spec", default=None, help="spec.tcl (default cells/CELL/spec.tcl)")
    ap.add_argument("--corner", action="append", default=None)
    ap.add_argument("--rundir", default=None)
    a = ap.parse_args(argv)
    corners = a.corner or ["typ", "slow"]
    try:
        if not Path(a.model).is_file():
            raise BenchError(f"no Verilog model {a.model}")
        a.cell = a.cell or derive_cell(a.netlist, a.model)
        rundir = a.rundir or str(HERE.parent.parent / "run" / "function" / a.cell)
        for c in corners:
            if c not in indep.CORNERS:
                raise BenchError(f"unknown corner '{c}' (known: {', '.join(indep.CORNERS)})")
        tel = tel_pins(a.cell, a.spec)
        ok, lines = gate(a.netlist, a.model, a.cell, corners, rundir, a.spec)
    except BenchError as e:
        print(f"function: error: {e}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    what = (f"TEL rail levels and output data of {len(de_bruijn(2 ** len(tel[0])))} cycles" if tel
            else f"Y sampled at the end of each of {len(PATTERN)} bit periods")
    print(f"function: {a.cell}: {'PASS' if ok else 'FAIL'} ({what}, {' '.join(corners)} vs Verilog)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
