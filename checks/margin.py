#!/usr/bin/env python3
"""TEL chain and margin check: a structural Verilog chain (chain/tel_chain.v)
run in iverilog on the cells' models for the expected Q, and the same chain in
ngspice on the cells' post-extraction netlists, at every corner and temperature.

    margin.py [--chain chain/tel_chain.v] [--netlist CELL=PATH ...] [--model CELL=PATH ...]
              [--corner typ|slow|fast ...] [--temp -40|27|125|150 ...] [--jobs N]
              [--samples N] [--resolution-ps PS] [--report FILE] [--json FILE] [--rundir DIR]
              [--from-json FILE ...]

The chain (the one source of truth): instances of cells under cells/ only,
connected by name. Roles come from the cells' specs, not from names:
  encoder   a cell with `tel clocks {CK CKD}`: the first clock pin on the
            chain's clock input (an ideal source), the second on the net of
            the delay cell, whose input is that clock (t_eval = its delay)
  decoder   a cell with `tel inputs {{D DN}}` and no TEL outputs: the chain's
            output; its rail pair is where the gap is measured
  data      the chain's other inputs, each held still while the clock is high

For each condition (corner x temperature):
 (a) the chain on the nominal model section: every datum of the data inputs
     and every ordered pair of consecutive data (a de Bruijn sequence, 17
     cycles for two inputs). A cycle is PERIOD long: precharge (clock low; the
     data change in its middle), then evaluation (clock high). PERIOD is one
     for all conditions, long enough for the slowest to settle (the report
     states how long each took). Per cycle:
       Q right   Q at the end of evaluation and at the end of the next
                 precharge is the iverilog Q (within 10 % of its rail), and Q
                 never crosses 50 % away from that value in between (a decoder
                 that first takes the wrong value has decoded wrongly);
       settled   the decoder's rails both low at the end of precharge, both
                 high at the end of evaluation;
       gap       t(late rail) - t(early rail) at 50 %, both rises within the
                 evaluation half-period, signed: positive when the rail that
                 the model decodes rises first.
 (b) the decoder's resolution on the kit's *_mismatch section (.option seed
     fixed, so every run draws the same samples): SAMPLES instances in one
     circuit, their rails from ideal ramps with the chain's decoder rail slew.
     A run at gap g: Q set to 0 (.ic), D first and DN g later, both high for
     the evaluation window (the evaluation half-period less the chain's
     latest first decoder rail), precharge, then DN first and D g later. g
     passes when every sample's Q is within 10 % of the right rail at the end
     of each window and at the end of the precharge after it. Gap 0 cannot
     pass (the two orders are then one stimulus from the same precharged
     first latch): RES_STEPS halvings of [0, RES_TOP] (count-limited; RES_TOP
     run only if no midpoint passed), the passing end reported.
 margin = min rail gap at the decoder - resolution. The check fails if any
 margin <= 0, any Q is not right or any cycle's rails do not settle.

Wire load: every net of the chain gets C = c_wire x HPWL, the half-perimeter
of its pins with the instances abutted in one row in the chain's order (cell
widths and pin label centres from cells/CELL/CELL.mag), c_wire = the larger
of Metal1 and Metal2 at minimum width from the kit's tech LEF (CPERSQDIST x
WIDTH + 2 x EDGECAPACITANCE). Q also drives Q_LOAD.

Routed hook (checks/block_spice.py): a cfg with "routed" set builds the same
deck with the flow's parasitics in place of the wire model: each instance pin
on its own node, each input's ideal source at its given node, the probes at
given nodes, the RC elements and extra subcircuits given, and its own cycle
length ("period", ps: the block's clock); default: none.

Conditions in parts: --json holds each condition's figures and the run's
inputs (a hash of the chain, of each netlist and model, the wire model, the
samples and a given resolution). --from-json FILE (repeatable) takes the
conditions from such files instead of simulating them (one run per condition,
say, on separate machines), then judges and reports as a whole run: every
condition asked for (--corner/--temp, default all) exactly once, each file of
this run's inputs with figures consistent with themselves, else bad input.

Exit: 0 pass, 1 a margin <= 0, a wrong Q or rails not settled, 2 bad input,
a netlist ngspice cannot run, or nokit.
"""
import argparse
import concurrent.futures
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
import cellspec  # noqa: E402
import runline  # noqa: E402
from common import GateError, fresh_run_dir, kit_root, read_json  # noqa: E402
from waves import crossing, read_wrdata, value_at  # noqa: E402

TOOL = "margin"
CORNERS = {"typ": ("mos_tt", 1.20), "slow": ("mos_ss", 1.08), "fast": ("mos_ff", 1.32)}
TEMPS = (-40, 27, 125, 150)
# Times in integer ps.
PERIOD = 4000          # one cycle: precharge half, then evaluation half (see the docstring)
EDGE = 30              # 0-100 % ramp of the clock and data inputs (18 ps 20-80 %)
STEP = 15e-12          # max time step of the chain run: the min gap comes out 1.0-2.3 ps larger
                       # than with 5 ps (fast -40, typ 27, slow 125 C), at a third of the time
RES_STEP = 10e-12      # max time step of the resolution runs: 2 ps moves the thresholds by <= 0.25 ps
Q_LOAD = 1e-15         # on Q besides its wire: one small input (the Liberty's first load)
SETTLED = 0.1          # a level is within this fraction of VDD of its rail
SAMPLES = 16           # mismatch samples of the decoder
SEED = 7               # .option seed of the mismatch runs
RES_TOP = 64.0         # ps: the resolution bracket [0, RES_TOP]
RES_STEPS = 7          # halvings: RES_TOP / 2^7 = 0.5 ps
RES_PRE = 300          # ps: precharge before each test and after it (the hold sample)


class BadInput(GateError):
    pass


# --- the chain: a structural Verilog netlist ------------------------------------
def parse_chain(path):
    """{"module", "ports": [(dir, name)], "insts": [(cell, inst, {pin: net})]}."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise BadInput(f"cannot read chain {path}: {e.strerror}")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"`\w+[^\n]*", " ", text)
    mods = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(mods) != 1:
        raise BadInput(f"chain {path}: want one module, found {len(mods)}")
    name, head, body = mods[0]
    ports = []
    for p in head.split(","):
        w = p.split()
        if len(w) != 2 or w[0] not in ("input", "output"):
            raise BadInput(f"chain {path}: port '{p.strip()}' is not 'input NAME' or 'output NAME'")
        ports.append((w[0], w[1]))
    insts = []
    for stmt in body.split(";"):
        s = " ".join(stmt.split())
        if not s or s.startswith("wire "):
            continue
        m = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", s)
        if not m:
            raise BadInput(f"chain {path}: not a wire or a cell instance: '{s[:60]}'")
        cell, inst, conns = m.groups()
        pins = {}
        for c in conns.split(","):
            cm = re.fullmatch(r"\s*\.(\w+)\s*\(\s*(\w+)\s*\)\s*", c)
            if not cm:
                raise BadInput(f"chain {path}: instance {inst}: connect by name, .PIN(net): '{c.strip()}'")
            if cm.group(1) in pins:
                raise BadInput(f"chain {path}: instance {inst}: pin {cm.group(1)} twice")
            pins[cm.group(1)] = cm.group(2)
        insts.append((cell, inst, pins))
    if not insts:
        raise BadInput(f"chain {path}: no cell instances")
    return {"module": name, "ports": ports, "insts": insts}


def roles(chain):
    """The chain's clock, data inputs, output, encoders, delay instance and decoder, from the specs."""
    known = set(cellspec.cells())
    spec = {}
    for cell, inst, pins in chain["insts"]:
        if cell not in known:
            raise BadInput(f"chain: instance {inst}: {cell} is not a cell under cells/")
        try:
            ps = cellspec.pins(cell)
            sig = [p for p, d in ps.items() if d.get("use", "signal") == "signal"]
            spec[cell] = {"tel": cellspec.tel(cell) or {}, "signal": sig, "out": cellspec.outputs(cell)}
        except cellspec.SpecError as e:
            raise BadInput(f"chain: {e}")
        missing = sorted(set(sig) - set(pins))
        extra = sorted(set(pins) - set(ps))
        if missing or extra:
            raise BadInput(f"chain: instance {inst} ({cell}): pins {missing} unconnected, {extra} unknown")
    ins = [n for d, n in chain["ports"] if d == "input"]
    outs = [n for d, n in chain["ports"] if d == "output"]
    enc = [(c, i, p) for c, i, p in chain["insts"] if len(spec[c]["tel"].get("clocks") or []) == 2]
    dec = [(c, i, p) for c, i, p in chain["insts"]
           if spec[c]["tel"].get("inputs") and not spec[c]["tel"].get("outputs")]
    if not enc:
        raise BadInput("chain: no encoder (a cell with `tel clocks {CK CKD}`)")
    if len(dec) != 1 or len(spec[dec[0][0]]["tel"]["inputs"]) != 1:
        raise BadInput(f"chain: want one decoder (a cell with one TEL input pair and no TEL outputs), "
                       f"found {[i for _, i, _ in dec]}")
    ck = {p[spec[c]["tel"]["clocks"][0]] for c, _, p in enc}
    ckd = {p[spec[c]["tel"]["clocks"][1]] for c, _, p in enc}
    if len(ck) != 1 or len(ckd) != 1 or ck.pop() not in ins:
        raise BadInput("chain: every encoder's clock must be one chain input, its delayed clock one net")
    clock = next(p[spec[c]["tel"]["clocks"][0]] for c, _, p in enc)
    ckd = ckd.pop()
    drivers = {}
    for c, i, p in chain["insts"]:
        for pin in spec[c]["out"]:
            if p[pin] in drivers:
                raise BadInput(f"chain: net {p[pin]} has two drivers")
            drivers[p[pin]] = (c, i, pin)
    if ckd not in drivers:
        raise BadInput(f"chain: the delayed clock {ckd} has no driver")
    dly = drivers[ckd]
    dly_ins = [p for p in cellspec.inputs(dly[0])]
    dly_pins = next(p for c, i, p in chain["insts"] if i == dly[1])
    if len(dly_ins) != 1 or dly_pins[dly_ins[0]] != clock:
        raise BadInput(f"chain: the delayed clock's driver {dly[1]} must have the clock as its one input")
    data = [n for n in ins if n != clock]
    if not 1 <= len(data) <= 3:
        raise BadInput(f"chain: want 1 to 3 data inputs besides the clock, found {len(data)}")
    names = [i for _, i, _ in chain["insts"]]
    if len(set(names)) != len(names):
        raise BadInput("chain: two instances of one name")
    dc, di, dp = dec[0]
    if len(outs) != 1 or drivers.get(outs[0], (None, None))[1] != di:
        raise BadInput(f"chain: want one output, driven by the decoder {di}")
    d, dn = (dp[x] for x in spec[dc]["tel"]["inputs"][0])
    for n in data:
        if not any(p.get(pin) == n for c, _, p in enc for pin in spec[c]["signal"]
                   if pin not in spec[c]["tel"]["clocks"]):
            raise BadInput(f"chain: input {n} is not an encoder's data input")
    for n in set(v for _, _, p in chain["insts"] for v in p.values()):
        if n not in drivers and n not in ins:
            raise BadInput(f"chain: net {n} has no driver")
    return {"clock": clock, "ckd": ckd, "data": data, "out": outs[0], "dly": dly[1],
            "decoder": di, "decoder_cell": dc, "d": d, "dn": dn,
            "cells": sorted({c for c, _, _ in chain["insts"]})}


def de_bruijn(n):
    """0..n-1 so that every ordered pair follows once: n*n + 1 data (prefer-largest greedy)."""
    seq, seen = [0], set()
    while len(seq) < n * n + 1:
        for b in range(n - 1, -1, -1):
            if (seq[-1], b) not in seen:
                seen.add((seq[-1], b))
                seq.append(b)
                break
        else:
            raise RuntimeError("de Bruijn walk stuck")
    return seq


def schedule(data_ports, period=PERIOD):
    """Cycle data, drive events (t_ps, port, 0|1) at 50 %, clock edges, sample times."""
    k = len(data_ports)
    data = de_bruijn(2 ** k)
    ev, cyc = [], []
    for i, d in enumerate(data):
        s = i * period
        for j, p in enumerate(data_ports):
            ev.append((s + period // 4, p, (d >> (k - 1 - j)) & 1))
        rise, fall = s + period // 2, s + period
        cyc.append({"datum": format(d, f"0{k}b"), "rise": rise, "fall": fall,
                    "pre_end": rise - EDGE // 2 - 1, "eval_end": fall - EDGE // 2 - 1,
                    "hold_end": fall + period // 2 - EDGE // 2 - 1})
    return data, ev, cyc, len(data) * period + period // 2


# --- iverilog: the expected Q ---------------------------------------------------
def model_files(cells, models):
    out = []
    for c in cells:
        f = Path(models.get(c) or ROOT / "cells" / c / f"{c}.v")
        if not f.is_file():
            raise BadInput(f"no Verilog model {f}")
        out.append(f)
    return out


def expected(chain_path, chain, role, models, rundir):
    """The iverilog Q of every cycle: {"eval": [..], "hold": [..]} ('0', '1' or 'x')."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BadInput("iverilog/vvp not found")
    data, ev, cyc, tend = schedule(role["data"])
    clk, out = role["clock"], role["out"]
    acts = [(t, f"    {p} = 1'b{v};") for t, p, v in ev]
    for c in cyc:
        acts += [(c["rise"], f"    {clk} = 1'b1;"), (c["fall"], f"    {clk} = 1'b0;")]
    for i, c in enumerate(cyc):
        acts += [(c["eval_end"], f'    $display("S {i} eval %b", {out});'),
                 (c["hold_end"], f'    $display("S {i} hold %b", {out});')]
    acts.sort(key=lambda a: a[0])
    body, now = [], 0
    for t, a in acts:
        if t > now:
            body.append(f"    #{t - now};")
            now = t
        body.append(a)
    tb = "\n".join([
        "`timescale 1ps/1ps", "module margin_tb;",
        "  reg " + ", ".join(f"{p} = 1'b0" for p in [clk] + role["data"]) + ";",
        f"  wire {out};",
        f"  {chain['module']} dut (" + ", ".join(f".{p}({p})" for p in [clk] + role["data"] + [out]) + ");",
        "  initial begin", *body, f"    #{tend - now} $finish;", "  end", "endmodule", ""])
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "margin_tb.v").write_text(tb)
    exe = rundir / "margin_tb.vvp"
    files = [str(rundir / "margin_tb.v"), str(chain_path)] + [str(f) for f in model_files(role["cells"], models)]
    p = subprocess.run(["iverilog", "-gspecify", "-s", "margin_tb", "-o", str(exe)] + files,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise BadInput(f"iverilog failed on the chain: {(p.stdout + p.stderr).strip().splitlines()[0]}")
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=rundir)
    got = {"eval": ["?"] * len(cyc), "hold": ["?"] * len(cyc)}
    for line in p.stdout.splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "S":
            got[w[2]][int(w[1])] = w[3].lower()
    if p.returncode != 0 or "?" in got["eval"] + got["hold"]:
        raise BadInput("vvp gave no Q samples for the chain")
    return data, got


def check_function(data, got, k):
    """The chain's Q must be a function of the data that takes both values and depends on every input."""
    q = {}
    for d, v in zip(data, got["eval"]):
        if v not in "01":
            raise BadInput(f"the chain's model gives Q={v} for datum {d:0{k}b}")
        if q.setdefault(d, v) != v:
            raise BadInput(f"the chain's model gives two Q for datum {d:0{k}b}")
    if len(set(q.values())) != 2:
        raise BadInput("the chain's model Q takes one value only")
    for j in range(k):
        bit = 1 << (k - 1 - j)
        if all(q[d] == q[d ^ bit] for d in q):
            raise BadInput(f"the chain's model Q does not depend on data input {j + 1}")
    return q


# --- netlists and the wire model ------------------------------------------------
def netlist_of(cell, given, rundir):
    """(path to include, description): the parasitic netlist of views, or a given file;
    a CDL has its M lines rewritten as X instances (the kit's devices are subcircuits)."""
    f = Path(given) if given else ROOT / "build" / "views" / cell / f"{cell}.pex.spice"
    if not f.is_file():
        hint = "" if given else f" (run `tclsh setro.tcl views {cell}`)"
        raise BadInput(f"no netlist {f}{hint}")
    text = f.read_text(errors="replace")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b", text, re.I | re.M):
        raise BadInput(f"netlist {f} has no .subckt {cell}")
    m = re.search(r"^\* setro views: layout (\S+) sha256 ([0-9a-f]{64})", text, re.M)
    desc = f"{f.name}" + (f" (layout {m.group(1)} sha256 {m.group(2)[:12]})" if m else "")
    if not given:
        mag = ROOT / "cells" / cell / f"{cell}.mag"
        want = hashlib.sha256(mag.read_bytes()).hexdigest() if mag.is_file() else None
        if not m or m.group(2) != want:
            raise BadInput(f"build/views/{cell}/{cell}.pex.spice is not from the committed cells/{cell}/{cell}.mag "
                           f"(run `tclsh setro.tcl views {cell}`)")
    if f.suffix.lower() == ".cdl":
        text = re.sub(r"\n\+", " ", text)
        text = "\n".join(("X" + ln.lstrip()) if re.match(r"\s*[Mm]", ln) else ln for ln in text.splitlines())
        out = rundir / f"{cell}.cdl.spice"
        out.write_text(f"* {f.name} with M lines as X instances\n" + text + "\n")
        return out.resolve(), desc + " (schematic)"
    return f.resolve(), desc


def subckt_ports(path, cell):
    text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
    for line in text.splitlines():
        p = line.split()
        if len(p) > 1 and p[0].lower() == ".subckt" and p[1] == cell:
            return [x for x in p[2:] if "=" not in x]
    raise BadInput(f"{path}: no .subckt {cell}")


def mag_geometry(cell):
    """(width um, {pin: (x, y) um}) from cells/CELL/CELL.mag: FIXED_BBOX and port labels."""
    f = ROOT / "cells" / cell / f"{cell}.mag"
    if not f.is_file():
        raise BadInput(f"no layout {f.relative_to(ROOT)} (the wire model places it)")
    cif = kit_root() / "libs.tech" / "magic" / "ihp-sg13g2-cifout.tech"
    m = re.search(r"^\s*scalefactor\s+(\d+)", cif.read_text() if cif.is_file() else "", re.M)
    if not m:
        raise GateError("nokit: no cifoutput scalefactor in $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-cifout.tech")
    t = f.read_text()
    ms = re.search(r"^magscale\s+(\d+)\s+(\d+)", t, re.M)
    u = int(m.group(1)) / 1000.0 * (int(ms.group(1)) / int(ms.group(2)) if ms else 1)
    bb = re.search(r"^string\s+FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", t, re.M)
    if not bb:
        raise BadInput(f"{f.relative_to(ROOT)} has no FIXED_BBOX")
    x1, _, x2, _ = (int(v) for v in bb.groups())
    pins = {}
    for lm in re.finditer(r"^[fr]label\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+.*\s(\S+)\s*$", t, re.M):
        a, b, c, d = (int(v) for v in lm.groups()[:4])
        pins.setdefault(lm.group(5), ((a + c) / 2 * u - x1 * u, (b + d) / 2 * u))
    return (x2 - x1) * u, pins


def wire_c_per_um():
    """pF/um -> F/um: the larger of Metal1 and Metal2 at minimum width, from the kit's tech LEF."""
    lef = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    if not lef.is_file():
        raise GateError("nokit: no $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    t = lef.read_text()
    out = {}
    for layer in ("Metal1", "Metal2"):
        m = re.search(rf"^LAYER {layer}\s*$(.*?)^END {layer}", t, re.M | re.S)
        g = lambda k: float(re.search(rf"^\s*{k}\s+(?:CPERSQDIST\s+)?([\d.Ee+-]+)\s*;", m.group(1), re.M).group(1))  # noqa: E731
        try:
            out[layer] = (g("CAPACITANCE") * g("WIDTH") + 2 * g("EDGECAPACITANCE")) * 1e-12
        except (AttributeError, TypeError):
            raise GateError(f"nokit: no {layer} WIDTH/CAPACITANCE/EDGECAPACITANCE in the tech LEF")
    return out


def wire_model(chain):
    """{net: (HPWL um, C F)} for every net, instances abutted in one row in the chain's order."""
    c_um = max(wire_c_per_um().values())
    x0, at = 0.0, {}
    for cell, inst, pins in chain["insts"]:
        w, geo = mag_geometry(cell)
        for pin, net in pins.items():
            if pin not in geo:
                raise BadInput(f"{cell}.mag has no label for pin {pin}")
            at.setdefault(net, []).append((x0 + geo[pin][0], geo[pin][1]))
        x0 += w
    out = {}
    for net, pts in at.items():
        xs, ys = [p[0] for p in pts], [p[1] for p in pts]
        L = (max(xs) - min(xs)) + (max(ys) - min(ys))
        out[net] = (L, L * c_um)
    return out, c_um, x0


# --- ngspice --------------------------------------------------------------------
def prepare(rundir, kit):
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {kit / 'libs.tech/ngspice/osdi/psp103.osdi'}\n")


def ngspice(deck, rundir):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found on PATH")
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, capture_output=True, text=True)
    log = p.stdout + p.stderr
    deck.with_suffix(".out").write_text(log)
    if p.returncode != 0 or re.search(r"^\s*Error|fatal|singular matrix|timestep too small", log, re.I | re.M):
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise RuntimeError(f"ngspice failed on {deck}: {tail}")


def read_wave(path, tend, cols):
    """The wrdata file of a run that reached tend (s) with every column of cols; a missing,
    partial (ngspice stopped early) or short-of-a-column file is an error, never a wave."""
    try:
        w = read_wrdata(path)
    except (OSError, ValueError) as e:
        raise RuntimeError(f"ngspice's {Path(path).name} does not read: {e}")
    t = w.get("time") or []
    if not t or t[-1] < tend * (1 - 1e-6):
        raise RuntimeError(f"ngspice's {Path(path).name} ends at {(t[-1] if t else 0) * 1e9:.3f} ns, before the "
                           f"run's end at {tend * 1e9:.3f} ns (a partial wave)")
    missing = [c for c in cols if c not in w]
    if missing:
        raise RuntimeError(f"ngspice's {Path(path).name} has no {', '.join(missing)}")
    return w


def level(v, vdd):
    return "1" if v > (1 - SETTLED) * vdd else "0" if v < SETTLED * vdd else "x"


def pwl(events, vdd, v0=0):
    """PWL points of 0-100 % ramps of EDGE centred on each (t_ps, 0|1)."""
    pts, h, cur = [f"0 {vdd * v0}"], EDGE / 2, v0
    for t, v in events:
        if v == cur:
            continue
        pts += [f"{(t - h) * 1e-12:.7e} {vdd * cur}", f"{(t + h) * 1e-12:.7e} {vdd * v}"]
        cur = v
    return " ".join(pts)


def models_line(kit, section):
    return f".lib {kit / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {section}"


def chain_deck(cfg, corner, temp, rundir):
    """The chain at one condition; returns the measurement dict."""
    kit = Path(cfg["kit"])
    section, vdd = CORNERS[corner]
    chain, role, wires = cfg["chain"], cfg["role"], cfg["wires"]
    nets = sorted(wires)
    node = dict(cfg["nodes"], VDD="vdd", VSS="vss")
    # routed (checks/block_spice.py): pins, sources and probes on the parasitic network's nodes
    routed = cfg.get("routed")
    src_at = routed["sources"] if routed else node
    period = routed.get("period", PERIOD) if routed else PERIOD
    data, ev, cyc, tend = schedule(role["data"], period)
    src = [f"V_{role['clock']} {src_at[role['clock']]} 0 PWL("
           + pwl([(t, v) for c in cyc for t, v in ((c["rise"], 1), (c["fall"], 0))], vdd) + ")"]
    for p in role["data"]:
        src.append(f"V_{p} {src_at[p]} 0 PWL(" + pwl([(t, v) for t, q, v in ev if q == p], vdd) + ")")
    xs = []
    for cell, inst, pins in chain["insts"]:
        pw, gn = cfg["supplies"][cell]
        conn = dict(pins, **{pw: "VDD", gn: "VSS"})
        at = routed["pins"][inst] if routed else {}
        xs.append(f"X{inst} {' '.join(at.get(p) or node[conn[p]] for p in cfg['ports'][cell])} {cell}")
    if routed:
        caps = list(routed["elements"])
    else:
        caps = [f"Cw_{n} {node[n]} 0 {wires[n][1]:.4e}" for n in nets if wires[n][1] > 0]
        caps.append(f"Cq {node[role['out']]} 0 {Q_LOAD:.4e}")
    probes = [role["clock"], role["ckd"], role["d"], role["dn"], role["out"]]
    node = dict(node, **routed["probes"]) if routed else node
    out = "chain.dat"
    deck = rundir / "chain.sp"
    deck.write_text("\n".join([
        f"* margin check: the chain at {corner} {temp} C ({section}, {vdd} V)",
        models_line(kit, section),
        *[f".include {cfg['netlists'][c][0]}" for c in role["cells"]],
        *(routed["includes"] if routed else []),
        f".temp {temp}",
        ".options method=gear",
        f"Vdd vdd_s 0 {vdd}", "Rdd vdd_s vdd 10m", "Vss vss 0 0",
        *src, *xs, *caps,
        ".control",
        f"tran {STEP} {tend * 1e-12:.6e} 0 {STEP}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {out} " + " ".join(f"v({node[p]})" for p in probes),
        ".endc", ".end", ""]))
    ngspice(deck, rundir)
    w = read_wave(rundir / out, tend * 1e-12, [f"v({node[p]})" for p in probes])
    t = w["time"]
    wv = {p: w[f"v({node[p]})"] for p in probes}
    ref = cfg["expected"]
    rows = []
    half = vdd / 2
    for i, c in enumerate(cyc):
        r0, f0 = c["rise"] * 1e-12, c["fall"] * 1e-12
        tck = crossing(t, wv[role["clock"]], half, r0 - EDGE * 1e-12, f0)
        tckd = crossing(t, wv[role["ckd"]], half, r0 - EDGE * 1e-12, f0)
        td = crossing(t, wv[role["d"]], half, r0, f0)
        tdn = crossing(t, wv[role["dn"]], half, r0, f0)
        want = ref["eval"][i]
        early, late = (td, tdn) if want == "1" else (tdn, td)
        gap = None if td is None or tdn is None else (late - early) * 1e12
        first = None if td is None and tdn is None else min(x for x in (td, tdn) if x is not None)
        pre = level(value_at(t, wv[role["d"]], c["pre_end"] * 1e-12), vdd) + \
            level(value_at(t, wv[role["dn"]], c["pre_end"] * 1e-12), vdd)
        post = level(value_at(t, wv[role["d"]], c["eval_end"] * 1e-12), vdd) + \
            level(value_at(t, wv[role["dn"]], c["eval_end"] * 1e-12), vdd)
        qe = level(value_at(t, wv[role["out"]], c["eval_end"] * 1e-12), vdd)
        qh = level(value_at(t, wv[role["out"]], c["hold_end"] * 1e-12), vdd)
        # a decoder that first takes the wrong value and then turns has decoded wrongly, even if
        # Q ends right: no 50 % crossing of Q away from the model's value in evaluation and hold
        away = crossing(t, wv[role["out"]], half, r0 - EDGE / 2 * 1e-12, c["hold_end"] * 1e-12, rising=want == "0")
        q_ok = qe == want and qh == ref["hold"][i] and away is None
        settled = pre == "00" and post == "11" and gap is not None
        rows.append({"cycle": i, "datum": c["datum"], "want": want, "q_eval": qe, "q_hold": qh,
                     "pre": pre, "post": post, "gap": gap, "q_ok": q_ok, "settled": settled,
                     "away": None if away is None else (away - r0) * 1e12,
                     "ok": q_ok and settled,
                     "t_eval": None if tck is None or tckd is None else (tckd - tck) * 1e12,
                     "arrival": None if first is None or tck is None else (first - tck) * 1e12})
    # the decoder's rail slew (20-80 %, mean over every rise of both rails) and how long the
    # rails take to settle: the late rail to 90 % after the clock rises, both to 10 % after it falls
    slews, up, down = [], [], []
    for i, c in enumerate(cyc):
        r0, f0, e0 = c["rise"] * 1e-12, c["fall"] * 1e-12, (c["fall"] + period // 2) * 1e-12
        for p in (role["d"], role["dn"]):
            a = crossing(t, wv[p], 0.2 * vdd, r0, f0)
            b = crossing(t, wv[p], 0.8 * vdd, r0, f0)
            if a is not None and b is not None and b > a:
                slews.append((b - a) * 1e12)
            u = crossing(t, wv[p], (1 - SETTLED) * vdd, r0, f0)
            d = crossing(t, wv[p], SETTLED * vdd, f0, e0, rising=False)
            up.append(None if u is None else (u - r0) * 1e12)
            down.append(None if d is None else (d - f0) * 1e12)
    late = lambda xs: None if not xs or None in xs else max(xs)  # noqa: E731
    return {"rows": rows, "slew": sum(slews) / len(slews) if slews else None,
            "settle_eval": late(up), "settle_pre": late(down)}


# --- the decoder's resolution -------------------------------------------------------
def res_deck(cfg, corner, temp, rundir, gap, window, slew, n):
    """One resolution run at gap (ps): (True when every sample decodes right in both orders, misses)."""
    kit = Path(cfg["kit"])
    section, vdd = CORNERS[corner]
    cell = cfg["role"]["decoder_cell"]
    pw, gn = cfg["supplies"][cell]
    dpin, dnpin = cfg["decoder_pins"]
    qpin = cfg["decoder_out"]
    ramp = max(int(round(slew / 0.6)), 1) if slew else EDGE
    # Q starts at 0 (.ic); D first by gap must set it, then DN first by gap must reset it.
    plan = [("d", "1"), ("dn", "0")]
    ev = {"d": [], "dn": []}
    checks = []
    t1 = RES_PRE
    for first, want in plan:
        other = "dn" if first == "d" else "d"
        ev[first].append((t1, 1))
        ev[other].append((t1 + gap, 1))
        tf = t1 + window
        ev["d"].append((tf + ramp, 0))
        ev["dn"].append((tf + ramp, 0))
        nxt = tf + ramp + RES_PRE
        checks.append((want, tf, nxt - ramp - 1))
        t1 = nxt

    def src(e):
        pts, cur, h = ["0 0"], 0, ramp / 2
        for t, v in e:
            pts += [f"{(t - h) * 1e-12:.7e} {vdd * cur}", f"{(t + h) * 1e-12:.7e} {vdd * v}"]
            cur = v
        return " ".join(pts)
    tend = t1
    ports = cfg["ports"][cell]
    conn = {dpin: "d", dnpin: "dn", pw: "vdd", gn: "vss"}
    xs, caps = [], []
    for k in range(n):
        conn[qpin] = f"q{k}"
        xs.append(f"Xs{k} {' '.join(conn[p] for p in ports)} {cell}")
        caps.append(f"Cq{k} q{k} 0 {cfg['q_cap']:.4e}")
    out = "res.dat"
    deck = rundir / "res.sp"
    deck.write_text("\n".join([
        f"* margin check: decoder resolution at {corner} {temp} C, gap {gap} ps, {n} mismatch samples",
        models_line(kit, section + "_mismatch"),
        f".option seed={SEED}",
        f".include {cfg['netlists'][cell][0]}",
        f".temp {temp}",
        ".options method=gear",
        f"Vdd vdd_s 0 {vdd}", "Rdd vdd_s vdd 10m", "Vss vss 0 0",
        f"Vd d 0 PWL({src(ev['d'])})", f"Vdn dn 0 PWL({src(ev['dn'])})",
        *xs, *caps,
        ".ic " + " ".join(f"v(q{k})=0" for k in range(n)),
        ".control",
        f"tran {RES_STEP} {tend * 1e-12:.6e} 0 {RES_STEP}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {out} " + " ".join(f"v(q{k})" for k in range(n)),
        ".endc", ".end", ""]))
    ngspice(deck, rundir)
    w = read_wave(rundir / out, tend * 1e-12, [f"v(q{k})" for k in range(n)])
    t = w["time"]
    bad = []
    for k in range(n):
        q = w[f"v(q{k})"]
        for want, te, th in checks:
            got = level(value_at(t, q, te * 1e-12), vdd) + level(value_at(t, q, th * 1e-12), vdd)
            if got != want * 2:
                bad.append(f"sample {k}: {'D' if want == '1' else 'DN'} first by {gap:g} ps gives Q {got} "
                           f"(end of evaluation, end of precharge), want {want}")
    return not bad, bad


def resolution(cfg, corner, temp, rundir, window, slew):
    """(resolution ps or None when RES_TOP fails, runs): RES_STEPS halvings of [0, RES_TOP]
    (count-limited); RES_TOP itself is run only when no midpoint passed."""
    n = cfg["samples"]
    lo, hi, runs, hi_seen = 0.0, RES_TOP, 0, False
    for _ in range(RES_STEPS):
        mid = (lo + hi) / 2
        ok, _ = res_deck(cfg, corner, temp, rundir, mid, window, slew, n)
        runs += 1
        if ok:
            hi, hi_seen = mid, True
        else:
            lo = mid
    if not hi_seen:
        ok, _ = res_deck(cfg, corner, temp, rundir, RES_TOP, window, slew, n)
        runs += 1
        if not ok:
            return None, runs
    return hi, runs


def condition(cfg, corner, temp):
    t0 = time.monotonic()
    rundir = Path(cfg["rundir"]) / f"{corner}_{temp}C"
    shutil.rmtree(rundir, ignore_errors=True)
    prepare(rundir, Path(cfg["kit"]))
    m = chain_deck(cfg, corner, temp, rundir)
    rows = m["rows"]
    gaps = [r["gap"] for r in rows]
    arrivals = [r["arrival"] for r in rows if r["arrival"] is not None]
    teval = [r["t_eval"] for r in rows if r["t_eval"] is not None]
    period = (cfg.get("routed") or {}).get("period", PERIOD)
    window = period // 2 - EDGE // 2 - 1 - int(max(arrivals) if arrivals else 0)
    res, runs = (cfg["resolution_ps"], 0) if cfg["resolution_ps"] is not None else \
        resolution(cfg, corner, temp, rundir, window, m["slew"])
    min_gap = None if None in gaps else min(gaps)
    margin = None if min_gap is None or res is None else min_gap - res
    right = sum(r["q_ok"] for r in rows)
    settled = sum(r["settled"] for r in rows)
    out = {"corner": corner, "temp": temp, "vdd": CORNERS[corner][1],
           "t_eval": sum(teval) / len(teval) if teval else None,
           "min_gap": min_gap, "resolution": res, "margin": margin, "right": right, "settled": settled,
           "cycles": len(rows),
           "arrival_max": max(arrivals) if arrivals else None, "slew": m["slew"], "window": window,
           "settle_eval": m["settle_eval"], "settle_pre": m["settle_pre"],
           "res_runs": runs, "rows": rows, "seconds": time.monotonic() - t0}
    out["ok"] = verdict(out)
    return out


def verdict(r):
    """A condition passes when its margin is above 0, its t_eval was measured in every cycle
    (the delayed clock rose while the clock was high: the report's t_eval is their mean, so
    one cycle without it must fail here) and every cycle has Q right and rails settled."""
    return (r["margin"] is not None and r["margin"] > 0 and r["t_eval"] is not None and bool(r["rows"])
            and all(row["q_ok"] and row["settled"] and row["t_eval"] is not None for row in r["rows"]))


# --- report ----------------------------------------------------------------------------
def fmt(x, nd=1):
    return "-" if x is None else f"{x:.{nd}f}"


def res_text(r):
    if r["resolution"] is None:
        return f"> {RES_TOP:g}"
    return f"{r['resolution']:.2f}"


def table(results):
    head = ["corner", "temp C", "VDD V", "t_eval ps", "min rail gap at decoder ps", "resolution ps",
            "margin ps", "Q right", "rails settled"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in results:
        lines.append(f"| {r['corner']} | {r['temp']} | {r['vdd']:.2f} | {fmt(r['t_eval'])} | {fmt(r['min_gap'])} | "
                     f"{res_text(r)} | {fmt(r['margin'])} | {r['right']} of {r['cycles']} | "
                     f"{r['settled']} of {r['cycles']} |")
    return lines


def worst(results):
    have = [r for r in results if r["margin"] is not None]
    return min(have, key=lambda r: r["margin"]) if have else None


def worst_line(results):
    w = worst(results)
    if w is None:
        return "worst case: no margin measured (a rail gap or the resolution is missing)"
    return (f"worst case: {w['corner']} {w['temp']} C: min rail gap {w['min_gap']:.1f} ps - resolution "
            f"{w['resolution']:.2f} ps = margin {w['margin']:.1f} ps")


def report_md(results, cfg, verdict):
    role, chain, wires = cfg["role"], cfg["chain"], cfg["wires"]
    slowest = max((r for r in results if r["settle_pre"] is not None and r["settle_eval"] is not None),
                  key=lambda r: max(r["settle_pre"], r["settle_eval"]), default=None)
    L = ["# TEL chain margin", "",
         runline.line("python3 checks/margin.py --report reports/tel_chain.md"), "",
         f"The whole run: {len(results)} conditions, from `{cfg['chain_rel']}` on the cells' parasitic "
         f"netlists; verdict: **{verdict}**.", "",
         "margin = min rail gap at the decoder's inputs (over every cycle, signed: positive when the rail "
         "that the Verilog model decodes rises first) - the decoder's resolution at that corner and "
         "temperature. t_eval: the delay cell's rising delay (clock to delayed clock at 50 %, mean over the "
         "cycles). Q right: cycles whose Q at the end of evaluation and at the end of the next precharge "
         f"is the iverilog Q of the chain (within {SETTLED * 100:g} % of its rail) and that never crosses "
         "50 % away from that value in between. Rails settled: cycles "
         "whose decoder rails are both low at the end of precharge and both high at the end of evaluation.",
         ""]
    L += table(results)
    L += ["", worst_line(results) + ".", "",
          "Resolution per condition: the smallest rail gap at which every mismatch sample of the decoder "
          "decodes right in both orders with Q settled before the end of the evaluation half-period "
          "(see Bench settings).", "", "## Chain", "",
          f"Module `{chain['module']}`: clock `{role['clock']}`, data `{' '.join(role['data'])}`, "
          f"output `{role['out']}`; t_eval from `{role['dly']}`, the gap at `{role['decoder']}` "
          f"(`{role['d']}`/`{role['dn']}`). Expected Q per datum ({' '.join(role['data'])}), from iverilog on "
          "the cells' models with their specify delays: "
          + ", ".join(f"{d} -> {q}" for d, q in sorted(cfg["truth"].items())) + ".",
          "", "| instance | cell | netlist |", "|---|---|---|"]
    for cell, inst, _ in chain["insts"]:
        L.append(f"| {inst} | {cell} | {cfg['netlists'][cell][1]} |")
    L += ["", "Default netlists: `build/views/CELL/CELL.pex.spice` from `tclsh setro.tcl views CELL`.",
          "", "## Bench settings", "",
          "- Conditions: " + ", ".join(f"{c} (`{CORNERS[c][0]}`, {CORNERS[c][1]:.2f} V)" for c in CORNERS)
          + f" at {', '.join(str(t) for t in TEMPS)} C; the chain on the nominal section, the resolution "
          "on its `_mismatch` section of the kit's `cornerMOSlv.lib`; one ngspice thread per run.",
          f"- Chain: cycles of {PERIOD} ps, precharge (clock low) {PERIOD // 2} ps with the data changing "
          f"in its middle, then evaluation (clock high) {PERIOD // 2} ps; a de Bruijn sequence of "
          f"{cfg['ncycles']} cycles (every datum and every ordered pair of consecutive data), then "
          f"{PERIOD // 2} ps of precharge; ideal clock and data ramps of {EDGE} ps 0-100 %; max time step "
          f"{STEP * 1e12:g} ps (the min gap comes out 1.0-2.3 ps larger than with 5 ps at fast -40, typ 27 "
          f"and slow 125 C). Q sampled {EDGE // 2 + 1} ps before each clock ramp starts.",
          "- Period: the slowest condition"
          + (f" ({slowest['corner']} {slowest['temp']} C) has the late decoder rail at 90 % "
             f"{slowest['settle_eval']:.0f} ps after the clock rises and both rails at 10 % "
             f"{slowest['settle_pre']:.0f} ps after it falls" if slowest else " did not settle")
          + f", inside the {PERIOD // 2} ps half-periods (every condition below).",
          f"- Wire load: c_wire = {cfg['c_um'] * 1e15:.4f} fF/um, the larger of Metal1 "
          f"({cfg['c_layers']['Metal1'] * 1e15:.4f} fF/um) and Metal2 ({cfg['c_layers']['Metal2'] * 1e15:.4f} "
          "fF/um) at minimum width from the kit's tech LEF (`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/"
          "lef/sg13g2_tech.lef`: CPERSQDIST x WIDTH + 2 x EDGECAPACITANCE); each net's length is the "
          "half-perimeter of its pins with the instances abutted in one row in the chain's order "
          f"({cfg['row_um']:.2f} um long; widths from FIXED_BBOX, pins at their label centres in "
          f"`cells/CELL/CELL.mag`). Q also drives {Q_LOAD * 1e15:g} fF (one small input).",
          "", "| net | HPWL um | C_wire fF |", "|---|---|---|"]
    for n in sorted(wires):
        L.append(f"| {n} | {wires[n][0]:.2f} | {wires[n][1] * 1e15:.3f} |")
    L += ["", f"- Resolution: {cfg['samples']} instances of the decoder in one circuit on the mismatch "
          f"section with `.option seed={SEED}` (the same samples in every run), Q of each loaded like the "
          "chain's Q; their rails from ideal ramps with the chain's mean decoder rail slew "
          "(20-80 %; ramp 0-100 % = slew / 0.6). Per run: Q set to 0 (`.ic`), "
          f"{RES_PRE} ps precharge, D first and DN g later, both high for the evaluation window, "
          f"{RES_PRE} ps precharge, then DN first and D g later, {RES_PRE} ps precharge. A sample decodes "
          f"right when its Q is within {SETTLED * 100:g} % of the right rail at the end of the window and "
          "at the end of the next precharge. Evaluation window = the half-period less the chain's latest "
          f"first decoder rail after the clock edge, less {EDGE // 2 + 1} ps. "
          f"Gap 0 cannot pass (the two orders are then one stimulus from the same precharged first latch): "
          f"{RES_STEPS} halvings of [0, {RES_TOP:g}] ps (g = {RES_TOP:g} run only if no midpoint passes), "
          f"the passing end reported (to {RES_TOP / 2 ** RES_STEPS:g} ps); max time step "
          f"{RES_STEP * 1e12:g} ps (2 ps moves the pass/fail threshold by at most 0.25 ps at typ 27 and "
          "slow 125 C). The resolution is the worst of these samples, not a statistical bound: more "
          "samples give a larger value.",
          "", "| corner | temp C | late rail at 90 % ps | rails at 10 % ps | latest first rail ps | "
          "rail slew 20-80 ps | evaluation window ps | resolution runs |", "|---|---|---|---|---|---|---|---|"]
    for r in results:
        L.append(f"| {r['corner']} | {r['temp']} | {fmt(r['settle_eval'], 0)} | {fmt(r['settle_pre'], 0)} | "
                 f"{fmt(r['arrival_max'])} | {fmt(r['slew'])} | {r['window']} | {r['res_runs']} |")
    if cfg["resolution_ps"] is not None:
        L += ["", f"Resolution given on the command line ({cfg['resolution_ps']:g} ps), not measured."]
    return "\n".join(L) + "\n"


# --- main --------------------------------------------------------------------------------
def pairs(items, what):
    out = {}
    for s in items or []:
        cell, eq, path = s.partition("=")
        if not eq or not cell or not path:
            raise BadInput(f"--{what} wants CELL=PATH, got '{s}'")
        out[cell] = path
    return out


def run_condition(args):
    cfg, corner, temp = args
    try:
        return condition(cfg, corner, temp)
    except (RuntimeError, OSError, ValueError, KeyError) as e:
        return {"corner": corner, "temp": temp, "error": f"{type(e).__name__}: {e}"}


def setup(a):
    """Everything a run needs from the command line, or GateError (exit 2)."""
    kit = kit_root()
    if not (kit / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file() or \
            not (kit / "libs.tech/ngspice/osdi/psp103.osdi").is_file():
        raise GateError(f"nokit: no ngspice models and osdi under {kit}")
    corners = a.corner or list(CORNERS)
    for c in corners:
        if c not in CORNERS:
            raise BadInput(f"unknown corner '{c}' (known: {', '.join(CORNERS)})")
    temps = []
    for t in a.temp or [str(x) for x in TEMPS]:
        try:
            temps.append(int(t))
        except ValueError:
            temps.append(None)
        if temps[-1] not in TEMPS:
            raise BadInput(f"unknown temperature '{t}' (known: {', '.join(map(str, TEMPS))})")
    if a.samples < 1:
        raise BadInput("--samples must be at least 1")
    if a.resolution_ps is not None and a.resolution_ps < 0:
        raise BadInput("--resolution-ps must be >= 0")
    try:
        jobs = a.jobs if a.jobs is not None else int(os.environ.get("NUM_CORES") or 2)
    except ValueError:
        raise BadInput(f"NUM_CORES={os.environ.get('NUM_CORES')} is not a number")
    jobs = max(1, min(jobs, 2))     # never more than two ngspice runs at once
    chain_path = Path(a.chain).resolve()
    chain = parse_chain(chain_path)
    role = roles(chain)
    nets, models = pairs(a.netlist, "netlist"), pairs(a.model, "model")
    for c in list(nets) + list(models):
        if c not in role["cells"]:
            raise BadInput(f"cell {c} is not in the chain (cells: {', '.join(role['cells'])})")
    rundir = fresh_run_dir(a.rundir, "margin", "chain")
    netlists = {c: netlist_of(c, nets.get(c), rundir) for c in role["cells"]}
    ports = {c: subckt_ports(netlists[c][0], c) for c in role["cells"]}
    supplies = {}
    for c in role["cells"]:
        try:
            supplies[c] = cellspec.supplies(c)
        except cellspec.SpecError as e:
            raise BadInput(str(e))
    for cell, inst, pins in chain["insts"]:
        want = sorted(set(pins) | set(supplies[cell]))
        if sorted(ports[cell]) != want:
            raise BadInput(f"netlist of {cell}: .subckt ports {' '.join(ports[cell])}, the chain and spec give "
                           f"{' '.join(want)}")
    nodes = {n: f"n_{n.lower()}" for n in {v for _, _, p in chain["insts"] for v in p.values()}}
    if len(set(nodes.values())) != len(nodes):
        raise BadInput("chain: two nets differ in case only (ngspice folds case)")
    data, got = expected(chain_path, chain, role, models, rundir / "verilog")
    truth = check_function(data, got, len(role["data"]))
    wires, c_um, row_um = wire_model(chain)
    dcell = role["decoder_cell"]
    dpair = cellspec.tel(dcell)["inputs"][0]
    dout = cellspec.outputs(dcell)
    if len(dout) != 1:
        raise BadInput(f"decoder {dcell}: want one output, spec gives {dout}")
    cfg = {"kit": str(kit), "chain": chain, "role": role, "wires": wires, "netlists": netlists,
           "ports": ports, "supplies": supplies, "expected": got, "samples": a.samples,
           "resolution_ps": a.resolution_ps, "rundir": str(rundir), "decoder_pins": dpair,
           "decoder_out": dout[0], "q_cap": wires[role["out"]][1] + Q_LOAD,
           "chain_path": str(chain_path), "data": data, "truth_raw": truth, "c_um": c_um, "row_um": row_um,
           "nodes": nodes}
    cfg["inputs"] = inputs_of(cfg, models)
    return cfg, [(c, t) for c in corners for t in temps], jobs


def inputs_of(cfg, models):
    """What a condition's figures depend on besides the corner and temperature, as hashes:
    results of two runs may be combined only when these are equal."""
    def sha(path):
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    role = cfg["role"]
    out = {"chain": sha(cfg["chain_path"]),
           "netlists": {c: sha(cfg["netlists"][c][0]) for c in role["cells"]},
           "models": {c: sha(f) for c, f in zip(role["cells"], model_files(role["cells"], models))},
           "wires": {n: list(v) for n, v in sorted(cfg["wires"].items())},
           "samples": cfg["samples"], "resolution_ps": cfg["resolution_ps"]}
    return json.loads(json.dumps(out))     # as it reads back from a file


# a condition's figures as --json writes them: (key, type or types)
FIGURES = [("corner", str), ("temp", int), ("vdd", (int, float)), ("t_eval", (int, float, type(None))),
           ("min_gap", (int, float, type(None))), ("resolution", (int, float, type(None))),
           ("margin", (int, float, type(None))), ("right", int), ("settled", int), ("cycles", int),
           ("arrival_max", (int, float, type(None))), ("slew", (int, float, type(None))), ("window", int),
           ("settle_eval", (int, float, type(None))), ("settle_pre", (int, float, type(None))),
           ("res_runs", int), ("rows", list), ("seconds", (int, float))]
ROW_FIGURES = [("cycle", int), ("datum", str), ("want", str), ("q_eval", str), ("q_hold", str), ("pre", str),
               ("post", str), ("gap", (int, float, type(None))), ("q_ok", bool), ("settled", bool),
               ("away", (int, float, type(None))), ("t_eval", (int, float, type(None)))]


def well_formed(r, name, expected):
    """A condition read from a --json file: every figure there with its type, a row per cycle
    of this run's stimulus with its model Q (expected), the counts and the margin its rows'
    own; its verdict recomputed from them (not read). BadInput otherwise."""
    def bad(why):
        return BadInput(f"{name}: not a condition as --json writes it: {why}")
    if not isinstance(r, dict):
        raise bad("not an object")
    for k, ty in FIGURES:
        if k not in r:
            raise bad(f"no {k}")
        if not isinstance(r[k], ty) or isinstance(r[k], bool) and ty is not bool:
            raise bad(f"{k} {r[k]!r}")
    where = f"{r['corner']} {r['temp']} C"
    for row in r["rows"]:
        if not isinstance(row, dict):
            raise bad(f"{where}: a row not an object")
        for k, ty in ROW_FIGURES:
            if k not in row or not isinstance(row[k], ty) or isinstance(row[k], bool) and ty is not bool:
                raise bad(f"{where}: a row's {k} {row.get(k)!r}")
    rows = r["rows"]
    if [row["cycle"] for row in rows] != list(range(len(expected["eval"]))) \
            or [row["want"] for row in rows] != expected["eval"]:
        raise bad(f"{where}: its rows are not this run's cycles and model Q")
    gaps = [row["gap"] for row in rows]
    min_gap = None if not rows or None in gaps else min(gaps)
    margin = None if min_gap is None or r["resolution"] is None else min_gap - r["resolution"]
    if not rows or r["cycles"] != len(rows) or r["right"] != sum(row["q_ok"] for row in rows) \
            or r["settled"] != sum(row["settled"] for row in rows) or r["min_gap"] != min_gap \
            or r["margin"] != margin:
        raise bad(f"{where}: its counts, min gap or margin are not its rows' own")
    # each cycle's Q right and rails settled as chain_deck decides them from its levels
    for row in rows:
        q_ok = row["q_eval"] == row["want"] and row["q_hold"] == expected["hold"][row["cycle"]] \
            and row["away"] is None
        settled = row["pre"] == "00" and row["post"] == "11" and row["gap"] is not None
        if row["q_ok"] != q_ok or row["settled"] != settled:
            raise bad(f"{where}: cycle {row['cycle']}: its Q right or rails settled is not its own levels'")
        row["ok"] = q_ok and settled
    r["ok"] = verdict(r)
    return (r["corner"], r["temp"]), r


def from_json(files, inputs, conds, expected):
    """{(corner, temp): condition} from --json files of this run's inputs: each condition of
    conds exactly once, no other. BadInput otherwise."""
    got, where = {}, {}
    for f in files:
        d = read_json(f, "--from-json", BadInput)
        if not isinstance(d, dict) or not isinstance(d.get("conditions"), list) or not isinstance(d.get("inputs"), dict):
            raise BadInput(f"--from-json {f}: not a --json result (no conditions and inputs)")
        if d["inputs"] != inputs:
            diff = sorted(k for k in set(inputs) | set(d["inputs"]) if inputs.get(k) != d["inputs"].get(k))
            raise BadInput(f"--from-json {f}: of other inputs than this run's ({', '.join(diff)} differ)")
        for r in d["conditions"]:
            key, r = well_formed(r, f"--from-json {f}", expected)
            if key in where:
                raise BadInput(f"--from-json: {key[0]} {key[1]} C twice ({where[key]} and {f})")
            if key not in conds:
                raise BadInput(f"--from-json {f}: {key[0]} {key[1]} C is not a condition of this run")
            got[key], where[key] = r, f
    missing = [f"{c} {t} C" for c, t in conds if (c, t) not in got]
    if missing:
        raise BadInput(f"--from-json: no result for {', '.join(missing)}")
    return got


def parser():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--chain", default=str(ROOT / "chain" / "tel_chain.v"))
    ap.add_argument("--netlist", action="append", help="CELL=PATH: this netlist for CELL (.cdl: schematic)")
    ap.add_argument("--model", action="append", help="CELL=PATH: this Verilog model for CELL")
    ap.add_argument("--corner", action="append", help="typ, slow, fast (default all)")
    ap.add_argument("--temp", action="append", help="-40, 27, 125, 150 (default all)")
    ap.add_argument("--jobs", type=int, default=None, help="conditions run at once (default NUM_CORES, at most 2)")
    ap.add_argument("--samples", type=int, default=SAMPLES, help=f"mismatch samples (default {SAMPLES})")
    ap.add_argument("--resolution-ps", type=float, default=None,
                    help="take this decoder resolution instead of measuring it")
    ap.add_argument("--report", default=None, help="write the markdown report here")
    ap.add_argument("--json", default=None, help="write the figures as JSON here")
    ap.add_argument("--rundir", default=None)
    ap.add_argument("--from-json", action="append", metavar="FILE",
                    help="take the conditions from these --json results of this run's inputs, not simulating")
    return ap


def main(argv=None):
    a = parser().parse_args(argv)
    t_start = time.monotonic()
    try:
        cfg, conds, jobs = setup(a)
    except GateError as e:
        print(f"{TOOL}: error: {e}", file=sys.stderr)
        return 2
    chain, role, data, truth = cfg["chain"], cfg["role"], cfg["data"], cfg["truth_raw"]
    chain_path, c_um, row_um = Path(cfg["chain_path"]), cfg["c_um"], cfg["row_um"]
    results, errors = {}, []

    def done(r, how):
        print(f"{TOOL}: condition {len(results) + len(errors)} of {len(conds)} ({r['corner']} {r['temp']} C){how}: t_eval "
              f"{fmt(r['t_eval'])} ps, min gap {fmt(r['min_gap'], 2)} ps, resolution {res_text(r)} ps, margin "
              f"{fmt(r['margin'], 2)} ps, Q right {r['right']} of {r['cycles']}, rails settled {r['settled']} of "
              f"{r['cycles']} ({r['seconds']:.0f} s)", flush=True)
    if a.from_json:
        try:
            got = from_json(a.from_json, cfg["inputs"], conds, cfg["expected"])
        except GateError as e:
            print(f"{TOOL}: error: {e}", file=sys.stderr)
            return 2
    source = (f" from {len(a.from_json)} --json file{'s' if len(a.from_json) != 1 else ''}" if a.from_json
              else f", {min(jobs, len(conds))} at once")
    print(f"{TOOL}: chain {chain['module']} ({len(chain['insts'])} instances), {len(data)} cycles of "
          f"{PERIOD} ps, {len(conds)} condition{'s' if len(conds) != 1 else ''}{source}", flush=True)
    if a.from_json:
        for k in conds:
            results[k] = got[k]
            done(got[k], " from --json")
    else:
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as ex:
            futs = {ex.submit(run_condition, (cfg, c, t)): (c, t) for c, t in conds}
            for f in concurrent.futures.as_completed(futs):
                r = f.result()
                if "error" in r:
                    errors.append(r)
                    print(f"{TOOL}: condition {len(results) + len(errors)} of {len(conds)} ({r['corner']} "
                          f"{r['temp']} C): ERROR {r['error']}", flush=True)
                    continue
                results[(r["corner"], r["temp"])] = r
                done(r, "")
    if errors:
        e = errors[0]
        print(f"{TOOL}: error: {len(errors)} of {len(conds)} conditions could not be simulated; "
              f"{e['corner']} {e['temp']} C: {e['error']}", file=sys.stderr)
        return 2
    ordered = [results[k] for k in conds]
    for r in ordered:
        for row in r["rows"]:
            where = f"{r['corner']} {r['temp']} C cycle {row['cycle']} datum {row['datum']}"
            if not row["q_ok"]:
                what = []
                if row["away"] is not None:
                    what.append(f"Q crossed 50 % away from it {row['away']:.0f} ps after the clock rose")
                if row["q_eval"] != row["want"]:
                    what.append(f"Q {row['q_eval']} at the end of evaluation")
                if row["q_hold"] != cfg["expected"]["hold"][row["cycle"]]:
                    what.append(f"Q {row['q_hold']} at the end of the next precharge")
                print(f"{TOOL}: FAIL: {where}: the model gives Q {row['want']}; " + ", ".join(what))
            if not row["settled"]:
                print(f"{TOOL}: FAIL: {where}: decoder rails {row['pre']} at the end of precharge, {row['post']} "
                      f"at the end of evaluation (want 00, 11), gap {fmt(row['gap'])} ps")
            if row["t_eval"] is None:
                print(f"{TOOL}: FAIL: {where}: the delayed clock {role['ckd']} does not rise while the clock "
                      "is high (no t_eval in this cycle)")
        if r["t_eval"] is None:
            print(f"{TOOL}: FAIL: {r['corner']} {r['temp']} C: the delayed clock {role['ckd']} does not rise "
                  "while the clock is high")
        if r["margin"] is None or r["margin"] <= 0:
            print(f"{TOOL}: FAIL: {r['corner']} {r['temp']} C: margin {fmt(r['margin'], 2)} ps "
                  f"(min gap {fmt(r['min_gap'])} ps, resolution {res_text(r)} ps)")
    ok = all(r["ok"] for r in ordered)
    for line in table(ordered):
        print(line)
    print(worst_line(ordered))
    arr = [(r["arrival_max"], f"{r['corner']} {r['temp']} C") for r in ordered if r["arrival_max"] is not None]
    slowest = max(arr) if arr else (None, "-")
    c_layers = wire_c_per_um()
    cfg.update({"chain_rel": os.path.relpath(chain_path, ROOT) if chain_path.is_relative_to(ROOT) else chain_path.name,
                "truth": {format(d, f"0{len(role['data'])}b"): q for d, q in truth.items()},
                "ncycles": len(data), "slowest": slowest[1], "slowest_arrival": slowest[0],
                "c_um": c_um, "c_layers": c_layers, "row_um": row_um})
    verdict = "PASS" if ok else "FAIL"
    if a.report:
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        tmp = Path(a.report).with_name(Path(a.report).name + f".tmp{os.getpid()}")
        tmp.write_text(report_md(ordered, cfg, verdict))
        os.replace(tmp, a.report)
    if a.json:
        tmp = Path(a.json).with_name(Path(a.json).name + f".tmp{os.getpid()}")
        tmp.write_text(json.dumps({"ok": ok, "inputs": cfg["inputs"], "conditions": ordered,
                                   "seconds": time.monotonic() - t_start}, indent=1))
        os.replace(tmp, a.json)
    print(f"{TOOL}: {verdict} ({len(ordered)} condition{'s' if len(ordered) != 1 else ''}, "
          f"{sum(r['right'] for r in ordered)} of {sum(r['cycles'] for r in ordered)} cycles with Q right, "
          f"worst margin {fmt(worst(ordered)['margin']) if worst(ordered) else '-'} ps "
          f"in {time.monotonic() - t_start:.0f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
