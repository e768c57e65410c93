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

TEL encoder (`tel {outputs {{Y YN}} clocks {CK CKD}}`, single-rail data
inputs: the signal inputs that are not clocks): one datum of the data inputs
per cycle, over the same de Bruijn sequence. The data inputs change at
TEL_DATA while every clock is low (precharge); CK rises at TEL_EVAL, CKD
TEL_GAP later; CK falls at TEL_FALL, CKD TEL_GAP later. Sampled and decoded
as a TEL cell's outputs (mid-evaluation lies between CK's and CKD's rise).

TEL decoder (`tel {inputs {{D DN}}}` with `state`, single-rail outputs): the
TEL cycles of a TEL cell with the late rail TEL_DEC_GAP after the early one;
each output sampled at the end of precharge (still the previous datum),
mid-evaluation (just before the late rail moves: the early rail alone must
have decided it) and the end of post-evaluation; the decoded datum is the
outputs at the end of post-evaluation. After those cycles (every rail falling
at TEL_FALL), the precharge orders: for each skew of TEL_DEC_SKEWS and each
datum, a cycle whose datum rails fall first ("own": the rail that rose first)
and one whose partners fall first ("other"), the late rails that skew after
TEL_FALL; a last cycle with every rail falling together, so the next cycle's
end-of-precharge sample shows what each order left. The model holds state, so
it starts undefined: samples are compared from the first where the model's outputs are defined,
which must come in the first cycle (cycle 0 sets the state; every ordered
pair of data follows).

For both TEL ends the number of output changes (50 % crossings) in each
cycle must also equal the model's (a glitch back to the old level between
two samples is a mismatch), in every cycle whose samples are all compared.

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
    w = run_spice(deck, rundir, out, tstop, ["v(y)"])
    bits = []
    for i in range(len(pattern)):
        v = indep.value_at(w["time"], w["v(y)"], (i + 1) * PERIOD - 1e-12)
        bits.append("1" if v > 0.8 * vdd else "0" if v < 0.2 * vdd else "x")
    return "".join(bits)


def run_spice(deck, rundir, out, tstop, vectors):
    """ngspice on the deck; its waveform (wrdata file out) read back. A waveform
    that stops before tstop (s: a run ended by its step count, a truncated or
    empty file) or lacks a vector is an error, never a sample."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found on PATH")
    indep.run_ngspice(deck, rundir)
    try:
        w = indep.read_wrdata(Path(rundir) / out)
    except (OSError, ValueError) as e:
        raise BenchError(f"ngspice waveform {out} unreadable: {e}")
    t = w.get("time") or []
    miss = [v for v in vectors if len(w.get(v) or []) != len(t) or not t]
    if not t or miss:
        raise BenchError(f"ngspice waveform {out}: {'no samples' if not t else 'no vector ' + ', '.join(miss)}")
    if t[-1] < tstop * (1 - 1e-6):       # 1e-6: the file's digits; a step is 2 ps of 10s of ns
        raise BenchError(f"ngspice waveform {out} ends at {t[-1] * 1e9:.4g} ns, before the stimulus "
                         f"ends ({tstop * 1e9:.4g} ns): the run stopped short")
    return w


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


def tel_stimulus(ins, gap=TEL_GAP):
    """(data, events): the datum of each cycle (first input pair is the MSB)
    and the rail events (t_ps at 50 %, rail, 0|1) in time order; the late
    rails rise gap ps after the early ones."""
    k = len(ins)
    data = de_bruijn(2 ** k)
    ev = []
    for i, d in enumerate(data):
        t0 = i * TEL_PERIOD
        for j, (tr, fa) in enumerate(ins):
            bit = (d >> (k - 1 - j)) & 1
            early, late = (tr, fa) if bit else (fa, tr)
            ev += [(t0 + TEL_EVAL, early, 1), (t0 + TEL_EVAL + gap, late, 1)]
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

    def changes(self, t0ps, t1ps):
        """50 % crossings, either way, in [t0, t1)."""
        t, v, h = self.t, self.v, 0.5 * self.vdd
        n = 0
        for k in range(len(t) - 1):
            if t[k] >= t0ps * 1e-12 and t[k + 1] < t1ps * 1e-12 and (v[k] < h) != (v[k + 1] < h):
                n += 1
        return n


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

    def changes(self, t0ps, t1ps):
        """Changes between 0 and 1 (either way) in [t0, t1); 'x' and 'z' in
        between do not count as a change."""
        n, prev = 0, self.level(t0ps - 1)
        for t, x in self.ev:
            if t0ps <= t < t1ps and x in "01":
                n += prev in "01" and x != prev
                prev = x
        return n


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


def spice_traces(netlist, cell, corner, rundir, ins, init, events, outs, supplies, tstop,
                 template="function_tel_tran.sp", series=None):
    """ngspice on the netlist (deck template: a file beside this one): the input
    pins start at init (0|1) and follow the events (t_ps at 50 %, pin, 0|1) with
    ramps of TEL_EDGE, each source through a resistor of series (SPICE value)
    if given; returns an Analog trace of every output pin."""
    k, cc = kit_corner(corner)
    vdd = cc["vdd"]
    pw, gn = supplies
    nodes = {p: p.lower() for p in ins + outs}
    nodes.update({pw: "vdd", gn: "vss"})
    if len(set(nodes.values())) != len(nodes):
        raise BenchError(f"{cell}: pin names clash in ngspice (case): {sorted(nodes)}")
    ports = indep.subckt_ports(netlist, cell)
    if sorted(ports) != sorted(nodes):
        raise BenchError(f"subckt {cell} ports {ports}, want {sorted(nodes)} (spec)")
    rundir = indep.prepare_rundir(rundir, k)
    pwl = {r: [f"0 {vdd if init[r] else 0}"] for r in ins}
    h = TEL_EDGE / 2
    for t, r, v in events:
        pwl[r] += [f"{(t - h) * 1e-12:.6e} {vdd * (1 - v)}", f"{(t + h) * 1e-12:.6e} {vdd * v}"]
    if series:
        sources = "\n".join(f"V{r} {nodes[r]}_s 0 PWL({' '.join(pwl[r])})\nR{r} {nodes[r]}_s {nodes[r]} {series}"
                            for r in ins)
    else:
        sources = "\n".join(f"V{r} {nodes[r]} 0 PWL({' '.join(pwl[r])})" for r in ins)
    loads = "\n".join(f"C{r} {nodes[r]} 0 {TEL_LOAD}" for r in outs)
    deck = rundir / f"function_{corner}.sp"
    out = f"function_{corner}.dat"
    deck.write_text((HERE / template).read_text().format(
        cell=cell, corner=corner, models=k / "libs.tech/ngspice/models/cornerMOSlv.lib",
        section=cc["section"], netlist=Path(netlist).resolve(), temp=cc["temp"], vdd=vdd,
        sources=sources, loads=loads, ports=" ".join(nodes[p] for p in ports),
        step=TEL_STEP, tstop=tstop * 1e-12, out=out,
        vectors=" ".join(f"v({nodes[r]})" for r in ins + outs)))
    w = run_spice(deck, rundir, out, tstop * 1e-12, [f"v({nodes[r]})" for r in outs])
    return {r: Analog(w["time"], w[f"v({nodes[r]})"], vdd) for r in outs}


def verilog_traces(model, cell, rundir, ins, init, events, outs, tstop):
    """The model in iverilog on the same events (at their 50 % times); returns
    a Digital trace of every output pin."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog/vvp not found")
    if not Path(model).is_file():
        raise BenchError(f"no Verilog model {model}")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    top = "setro_function_tel_tb"
    body, now = [], 0
    for t, r, v in events:
        body.append(f"    #{t - now} {r} = 1'b{v};" if t > now else f"    {r} = 1'b{v};")
        now = t
    body.append(f"    #{tstop - now} $finish;")
    tb = "\n".join([
        "// function gate, TEL: the input events of the ngspice bench at their 50 % times;",
        "// every value change of an output is printed with its time.",
        "`timescale 1ps/1ps",
        f"module {top};",
        "  reg " + ", ".join(f"{r} = 1'b{init[r]}" for r in ins) + ";",
        f"  wire {', '.join(outs)};",
        f"  {cell} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});",
        *[f"  always @({r}) $display(\"EV {r} %0t %b\", $time, {r});" for r in outs],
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
    ev = {r: [] for r in outs}
    for line in p.stdout.splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "EV" and w[1] in ev:
            ev[w[1]].append((int(w[2]), w[3].lower()))
    if p.returncode != 0 or not all(ev.values()):
        raise BenchError(f"vvp gave no output events for {[r for r in ev if not ev[r]]}:\n"
                         f"{p.stdout[-2000:]}{p.stderr}")
    return {r: Digital(e) for r, e in ev.items()}


def tel_spice(netlist, cell, corner, rundir, pins):
    ins, outs, pw, gn = pins
    rails = [r for pr in ins for r in pr]
    data, events = tel_stimulus(ins)
    traces = spice_traces(netlist, cell, corner, rundir, rails, {r: 0 for r in rails}, events,
                          [r for pr in outs for r in pr], (pw, gn), len(data) * TEL_PERIOD)
    return tel_decode(traces, outs, data, len(ins))


def tel_verilog(model, cell, rundir, pins):
    ins, outs, _, _ = pins
    rails = [r for pr in ins for r in pr]
    data, events = tel_stimulus(ins)
    traces = verilog_traces(model, cell, rundir, rails, {r: 0 for r in rails}, events,
                            [r for pr in outs for r in pr], len(data) * TEL_PERIOD)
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


# --- TEL ends: the encoder (single rail in, TEL pairs out) and the decoder -----------
TEL_DATA = 200         # encoder: the data inputs change here, every clock low (the
                       # previous cycle's late clock fell at TEL_FALL + TEL_GAP, 400 ps before;
                       # CK rises 300 ps after: the data hold still while CK is high)
TEL_DEC_GAP = 500      # decoder: the late rail this much after the early one. The output
                       # must follow the early rail alone, so the mid-evaluation sample comes
                       # before the late rail moves; a latch's state takes three NAND2 stages
                       # to turn (early rail, stage-1 node, the hold node, Q): the 4-NAND2 kit
                       # netlist with TEL_LOAD on Q falls through 50 % 265 ps after the early
                       # rail and 20 % after 317 ps at slow 125 C, past TEL_GAP's 279 ps sample
# Decoder precharge orders: the late rail falls this much after the first (ps, 50 % points).
# 85: the largest skew of the decoder's falling rails in the routed TEL path at typ 27 C
#     (checks/block_spice.py's routed deck: D falls first, 69-85 ps; 103-154 ps at slow
#     125 C); the netlist holds at typ 27 C and slow 125 C (it turns from 181 and 282 ps
#     with TEL_EDGE ramps), and so must the model.
# 450: past the turn-over of every corner and temperature (at most 303 ps with TEL_EDGE
#     ramps, 411 ps with 270 ps ramps at slow -40 C): netlist and model must both turn;
#     the partner's ramp ends 30 ps before its cycle does.
TEL_DEC_SKEWS = (85, 450)


TEL_END_RIN = "10m"    # each input source through 10 mOhm: with edges off the 2 ps step grid
                       # (a gap of odd ps) an ideal source stopped the transient at a later
                       # breakpoint ("timestep too small ... vdn#branch", decoder, 51 ps gap)


def end_gap(m):
    """The late rail's (or clock's) delay of a TEL end's stimulus."""
    return TEL_DEC_GAP if m == "decoder" else TEL_GAP


def end_samples(m):
    """Sample points of a TEL end: as TEL_SAMPLES, mid-evaluation just before
    the late rail's (clock's) ramp of the mode's own gap."""
    return dict(TEL_SAMPLES, mid=TEL_EVAL + end_gap(m) - TEL_EDGE // 2 - 1)


def mode(cell, spec=None):
    """The gate's mode from the spec: "single", "tel" (rail pairs in and out),
    "encoder" (`tel outputs` and `clocks`, single-rail data in) or "decoder"
    (`tel inputs` and `state`, single-rail outputs)."""
    try:
        t = cellspec.tel(cell, spec)
        if t is None:
            return "single"
        st = cellspec.state(cell, spec)
    except cellspec.SpecError as e:
        raise BenchError(f"cell '{cell}': {e}")
    ins, outs, clk = t.get("inputs") or [], t.get("outputs") or [], t.get("clocks") or []
    if clk and outs and not ins:
        return "encoder"
    if ins and not outs and not clk and st:
        return "decoder"
    if ins and outs and not clk:
        return "tel"
    raise BenchError(f"{cell}: spec tel {t} (state {st or 'none'}) is none of: inputs and outputs "
                     "(a TEL gate), outputs and clocks (an encoder), inputs with a state (a decoder)")


def end_pins(cell, spec=None):
    """The pins of a TEL end from its spec: {"mode", "data" (single-rail data
    inputs, MSB first), "clocks" [CK, CKD], "ins" (input pairs), "pairs"
    (output pairs), "outs" (every output pin, pair order), "supplies"}."""
    m = mode(cell, spec)
    try:
        t = cellspec.tel(cell, spec)
        sig_in, sig_out = cellspec.inputs(cell, spec), cellspec.outputs(cell, spec)
        sup = cellspec.supplies(cell, spec)
    except cellspec.SpecError as e:
        raise BenchError(f"cell '{cell}': {e}")
    if m == "encoder":
        clk, pairs = t["clocks"], t["outputs"]
        data = [p for p in sig_in if p not in clk]
        outs = [r for pr in pairs for r in pr]
        if len(clk) != 2 or not set(clk) <= set(sig_in) or any(len(pr) != 2 for pr in pairs):
            raise BenchError(f"{cell}: spec tel clocks {clk} want two signal inputs, outputs rail pairs")
        if not data or sorted(outs) != sorted(sig_out):
            raise BenchError(f"{cell}: encoder wants data inputs besides {clk} and its outputs in pairs, "
                             f"got inputs {sig_in} outputs {sig_out}")
        return {"mode": m, "data": data, "clocks": clk, "ins": [], "pairs": pairs, "outs": outs,
                "supplies": sup}
    if m == "decoder":
        ins = t["inputs"]
        if any(len(pr) != 2 for pr in ins) or sorted(r for pr in ins for r in pr) != sorted(sig_in) \
                or not sig_out:
            raise BenchError(f"{cell}: decoder wants every input in a rail pair and a signal output, "
                             f"got pairs {ins} inputs {sig_in} outputs {sig_out}")
        return {"mode": m, "data": [], "clocks": [], "ins": ins, "pairs": [], "outs": sig_out,
                "supplies": sup}
    raise BenchError(f"{cell}: not a TEL end (mode {m})")


def dec_cycles(k, skews=TEL_DEC_SKEWS):
    """The decoder's cycles [(datum, first, skew)] for k rail pairs: the de
    Bruijn data with every rail falling at TEL_FALL (first None), then for each
    skew every datum twice, its own rails falling first ("own": those that rose
    first) and then the partners ("other"), the late ones skew ps after
    TEL_FALL; then one cycle of datum 0 falling together, whose end-of-precharge
    sample shows what the last order left."""
    for s in skews:
        if not 0 < s <= TEL_PERIOD - TEL_FALL - TEL_EDGE // 2:
            raise BenchError(f"precharge skew {s} ps: want 0 < skew <= "
                             f"{TEL_PERIOD - TEL_FALL - TEL_EDGE // 2} (the partner down within its cycle)")
    cyc = [(d, None, 0) for d in de_bruijn(2 ** k)]
    for s in skews:
        cyc += [(d, first, s) for d in range(2 ** k) for first in ("own", "other")]
    return cyc + [(0, None, 0)] if skews else cyc


def dec_stimulus(ins, gap, cycles):
    """(data, events) of the decoder's cycles (dec_cycles): the datum's rails at
    TEL_EVAL, their partners gap later; every rail falls at TEL_FALL, or the
    first ones of the cycle's order there and the others its skew later."""
    k, ev = len(ins), []
    for i, (d, first, s) in enumerate(cycles):
        t0 = i * TEL_PERIOD
        for j, (tr, fa) in enumerate(ins):
            early, late = (tr, fa) if (d >> (k - 1 - j)) & 1 else (fa, tr)
            ev += [(t0 + TEL_EVAL, early, 1), (t0 + TEL_EVAL + gap, late, 1)]
            if first is None:
                ev += [(t0 + TEL_FALL, r, 0) for r in (tr, fa)]
            else:
                a, b = (early, late) if first == "own" else (late, early)
                ev += [(t0 + TEL_FALL, a, 0), (t0 + TEL_FALL + s, b, 0)]
    ev.sort(key=lambda e: e[0])
    return [c[0] for c in cycles], ev


def precharge_labels(pins, skews=TEL_DEC_SKEWS):
    """Per cycle of a TEL end, how its input rails fall: "together", or which
    rail of the (first) pair falls first and the skew; None but for a decoder."""
    if pins["mode"] != "decoder":
        return None
    tr, fa = pins["ins"][0]
    k = len(pins["ins"])
    out = []
    for d, first, s in dec_cycles(k, skews):
        own = tr if (d >> (k - 1)) & 1 else fa
        out.append("together" if first is None else
                   f"{own if first == 'own' else (fa if own == tr else tr)} first +{s}")
    return out


def end_stimulus(pins, gap=None, skews=TEL_DEC_SKEWS):
    """(data, ins, init, events) of a TEL end: the datum of each cycle, the
    input pins, their levels at time 0 and their events (t_ps at 50 %, pin,
    0|1) in time order. gap: the late rails' (clock's) delay, default the mode's;
    skews: the decoder's precharge orders (dec_cycles)."""
    gap = end_gap(pins["mode"]) if gap is None else gap
    if pins["mode"] == "decoder":
        data, ev = dec_stimulus(pins["ins"], gap, dec_cycles(len(pins["ins"]), skews))
        ins = [r for pr in pins["ins"] for r in pr]
        return data, ins, {r: 0 for r in ins}, ev
    dp, (ck, ckd) = pins["data"], pins["clocks"]
    k = len(dp)
    data = de_bruijn(2 ** k)
    bits = [{p: (d >> (k - 1 - j)) & 1 for j, p in enumerate(dp)} for d in data]
    init = dict(bits[0], **{ck: 0, ckd: 0})
    ev = []
    for i, d in enumerate(data):
        t0 = i * TEL_PERIOD
        if i:
            ev += [(t0 + TEL_DATA, p, v) for p, v in bits[i].items() if v != bits[i - 1][p]]
        ev += [(t0 + TEL_EVAL, ck, 1), (t0 + TEL_EVAL + gap, ckd, 1),
               (t0 + TEL_FALL, ck, 0), (t0 + TEL_FALL + gap, ckd, 0)]
    ev.sort(key=lambda e: e[0])
    return data, dp + [ck, ckd], init, ev


def end_rows(traces, pins, data, labels=None):
    """Per cycle: datum, sampled levels (every output, pin order), decoded
    output datum, output gaps (ps, true minus false rail; encoder), the
    output changes in the cycle and how its input rails fall (labels)."""
    k = len(pins["data"]) or len(pins["ins"])
    outs, rows = pins["outs"], []
    samples = end_samples(pins["mode"])
    for i, d in enumerate(data):
        t0 = i * TEL_PERIOD
        levels = {s: "".join(traces[r].level(t0 + dt) for r in outs) for s, dt in samples.items()}
        if pins["mode"] == "encoder":
            out, gaps = "", []
            for tr, fa in pins["pairs"]:
                a, b = (traces[r].rise(t0 + TEL_WINDOW[0], t0 + TEL_WINDOW[1]) for r in (tr, fa))
                g = None if a is None or b is None else b - a
                gaps.append(g)
                out += "?" if g is None or abs(g) < TEL_MIN_GAP else "1" if g > 0 else "0"
        else:
            out, gaps = levels["post"], []
        rows.append({"cycle": i, "datum": format(d, f"0{k}b"), "levels": levels, "out": out, "gaps": gaps,
                     "changes": " ".join(str(traces[r].changes(t0, t0 + TEL_PERIOD)) for r in outs),
                     "precharge": labels[i] if labels else ""})
    return rows


def end_spice(netlist, cell, corner, rundir, pins, gap=None, skews=TEL_DEC_SKEWS):
    data, ins, init, ev = end_stimulus(pins, gap, skews)
    traces = spice_traces(netlist, cell, corner, rundir, ins, init, ev, pins["outs"], pins["supplies"],
                          len(data) * TEL_PERIOD, "function_end_tran.sp", TEL_END_RIN)
    return end_rows(traces, pins, data, precharge_labels(pins, skews))


def end_verilog(model, cell, rundir, pins, gap=None, skews=TEL_DEC_SKEWS):
    data, ins, init, ev = end_stimulus(pins, gap, skews)
    traces = verilog_traces(model, cell, rundir, ins, init, ev, pins["outs"], len(data) * TEL_PERIOD)
    return end_rows(traces, pins, data, precharge_labels(pins, skews))


def compared_samples(ref):
    """The (cycle, sample) points to compare: from the first sample where every
    output of the model is defined on. None if that is later than the first
    cycle (cycle 0 sets a state; from cycle 1 every ordered pair of data follows)."""
    samples = list(TEL_SAMPLES)
    pts = [(r["cycle"], s) for r in ref for s in samples]
    first = next((i for i, (c, s) in enumerate(pts) if "x" not in ref[c]["levels"][s]), None)
    if first is None or pts[first][0] > 1:
        return None
    return set(pts[first:])


def end_compare(ref, got, pins, compared, corner):
    """A TEL end's ngspice rows against the model's: (cycles unlike, lines)."""
    samples, enc = list(TEL_SAMPLES), pins["mode"] == "encoder"
    lines = [f"{corner}: levels {'/'.join(pins['outs'])} at pre mid post"
             + (f"; gap = t({pins['pairs'][0][1]}) - t({pins['pairs'][0][0]}) at 50 % (ps)" if enc else "")
             + "; output changes in the cycle (ngspice/Verilog); expected = Verilog",
             f"  {'cycle':>5} {'datum':>5} {'expected':>8} {'decoded':>7} {'gap_ps':>8} "
             f"{'levels (ngspice)':>18} {'levels (Verilog)':>18} {'changes':>9}"
             + ("  rails fall (its end shows at the next cycle's pre)" if ref and ref[0]["precharge"] else "")]
    bad = 0
    for g, r in zip(got, ref):
        c = g["cycle"]
        here = [s for s in samples if (c, s) in compared]
        whole = len(here) == len(samples)
        same = all(_same(g["levels"][s], r["levels"][s]) for s in here)
        if enc or "post" in here:
            same &= _same(g["out"], r["out"])
        if whole:
            same &= g["changes"] == r["changes"]
        bad += not same
        gaps = " ".join("-" if x is None else f"{x:.1f}" for x in g["gaps"]) or "-"
        lv = " ".join(g["levels"][s] for s in samples)
        lr = " ".join(r["levels"][s] if s in here else "(" + r["levels"][s] + ")" for s in samples)
        ch = f"{g['changes']}/{r['changes']}" if whole else "-"
        verdict = ("equal" if same else "DIFFERENT") + ("" if whole else " (from the model's first defined sample)")
        lines.append(f"  {c:>5} {g['datum']:>5} {r['out']:>8} {g['out']:>7} {gaps:>8} "
                     f"{lv:>18} {lr:>18} {ch:>9}  {verdict}" + (f"  [{r['precharge']}]" if r["precharge"] else ""))
    mins = [abs(x) for g in got for x in g["gaps"] if x is not None]
    lines.append(f"{corner:<8} {'equal' if not bad else f'DIFFERENT in {bad} of {len(got)} cycles'}"
                 + (f"; output gap min {min(mins):.1f} ps max {max(mins):.1f} ps" if mins else ""))
    return bad, lines


def gate_end(netlist, model, cell, corners, rundir, pins, gap=None, skews=TEL_DEC_SKEWS):
    """A TEL encoder or decoder: returns (ok, lines). skews: the decoder's
    precharge orders (dec_cycles)."""
    gap = end_gap(pins["mode"]) if gap is None else gap
    ref = end_verilog(model, cell, Path(rundir) / "verilog", pins, gap, skews)
    enc = pins["mode"] == "encoder"
    if enc:
        ck, ckd = pins["clocks"]
        how = (f"data {pins['data']} set at {TEL_DATA} ps (clocks low); {ck} rises at {TEL_EVAL} ps, "
               f"{ckd} +{gap} ps; {ck} falls at {TEL_FALL} ps, {ckd} +{gap} ps")
    else:
        how = (f"rail pairs {pins['ins']}: the datum's rail at {TEL_EVAL} ps, its partner +{gap} ps; "
               f"all fall at {TEL_FALL} ps"
               + (f", then each datum with its own rails falling first and with the partners first, "
                  f"the late ones +{' or +'.join(map(str, skews))} ps after" if skews else ""))
    lines = [f"TEL {pins['mode']} stimulus: {len(ref)} cycles of {TEL_PERIOD} ps, data "
             f"{' '.join(r['datum'] for r in ref)}",
             f"  {how}; ramps {TEL_EDGE} ps; samples "
             + ", ".join(f"{s} {t} ps" for s, t in end_samples(pins["mode"]).items())
             + (f"; output datum: first rail by >= {TEL_MIN_GAP} ps" if enc
                else "; output datum: the outputs at the end of post-evaluation")]
    compared = compared_samples(ref)
    if compared is None:
        lines.append(f"model outputs {'/'.join(pins['outs'])} not defined within the first cycle "
                     f"(levels {' '.join(r['levels'][s] for r in ref for s in TEL_SAMPLES)}): DIFFERENT")
        return False, lines
    c0, s0 = min(compared, key=lambda x: (x[0], list(TEL_SAMPLES).index(x[1])))
    lines.append(f"  compared from cycle {c0} sample {s0} on (the model's outputs defined)")
    ok = True
    for n, corner in enumerate(corners, 1):
        print(f"function: {cell} {corner}: ngspice ({n} of {len(corners)})", flush=True)
        got = end_spice(netlist, cell, corner, Path(rundir) / corner, pins, gap, skews)
        bad, more = end_compare(ref, got, pins, compared, corner)
        lines += more
        ok &= not bad
    return ok, lines


def n_cycles(cell, spec=None):
    """Cycles (TEL modes) or bit periods (single-rail) of the gate's stimulus."""
    m = mode(cell, spec)
    if m == "single":
        return len(PATTERN)
    if m == "tel":
        return len(de_bruijn(2 ** len(tel_pins(cell, spec)[0])))
    p = end_pins(cell, spec)
    if m == "decoder":
        return len(dec_cycles(len(p["ins"])))
    return len(de_bruijn(2 ** len(p["data"])))


def gate(netlist, model, cell, corners, rundir, spec=None, gap=None, skews=TEL_DEC_SKEWS):
    """The mode from the cell's spec: a single-rail bit pattern, TEL pairs, or
    a TEL end (encoder, decoder). gap: the late rail's (or clock's) delay in
    a TEL end's stimulus (default the mode's; the sample points stay); skews:
    a decoder's precharge orders (dec_cycles). Returns (ok, lines)."""
    m = mode(cell, spec)
    if m == "single":
        return gate_single(netlist, model, cell, corners, rundir, spec=spec)
    if m == "tel":
        return gate_tel(netlist, model, cell, corners, rundir, tel_pins(cell, spec))
    return gate_end(netlist, model, cell, corners, rundir, end_pins(cell, spec), gap, skews)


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
        m, n = mode(a.cell, a.spec), n_cycles(a.cell, a.spec)
        what = {"single": f"{single_pins(a.cell, a.spec)[1] if m == 'single' else ''} sampled at the end "
                          f"of each of {n} bit periods",
                "tel": f"TEL rail levels and output data of {n} cycles",
                "encoder": f"TEL encoder: output rail levels and data of {n} cycles",
                "decoder": f"TEL decoder: output levels of {n} cycles, the precharge orders among them"}[m]
        ok, lines = gate(a.netlist, a.model, a.cell, corners, rundir, a.spec)
    except BenchError as e:
        print(f"function: error: {e}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    print(f"function: {a.cell}: {'PASS' if ok else 'FAIL'} ({what}, {' '.join(corners)} vs Verilog)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
