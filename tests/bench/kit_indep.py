"""Independent bench for the kit netlists' figures of reports/CELL.md (the columns
beside ours: a kit_peer's "kit extracted", each kit_netlists entry): arc delay and
output slew, a single-rail cell's supply energy per input edge, leakage. Nothing
from scripts/report.py: the kit netlists are built from the spec (the kit cells'
netlists under build/views/kit, as `views -kit` extracted them; the subcircuit by
tests/bench/leak_indep.py), the decks are made here and every figure is measured
here in Python from the waveforms ngspice writes.

Arcs: the timing groups of our typical Liberty (related pin, `when` side
inputs, the output edges it has tables for), as the report's bench takes them;
the output's sense from the spec's function (a state-holding cell: the Liberty's
timing_sense). A kit netlist whose output, by its kit cells' logic (functions of
the kit's Liberty), does not follow the arc's input there has no figure ("-").
Each arc is a copy with its own supply, 1 fF on every output, the input a
linear ramp of SLEW / 0.6 (20-80 % = SLEW):
  - single-rail cells: the input rises EDGE in and falls PHASE later (the
    report's energy phase); energy per input edge: VDD x the supply current
    integrated here (trapezoids on ngspice's points) over the edge's phase,
    leakage and load included;
  - TEL cells: the input rises EDGE in and falls HOLD later; a state arc's
    copy first pulses (PULSE) the inputs that set the state its edge starts
    from and its input moves HOLD after the pulse began. The hold is the
    report's: a sc_ddpl fall after an input settled at DC came out 4 ps slower
    than after 2 ns (a slow internal node of the kit's stacks).
Delay: 50 % input to 50 % output; slew: 20-80 % of the output; both interpolated
on the written waveform (trapezoidal method, STEP the largest step; the report's
bench: gear, `.meas`).

Leakage: an operating point per state; a combinational cell's every input
vector (one copy, the inputs altered between operating points); a
state-holding cell's every (inputs, held state) the spec allows, a copy each,
solved from nodesets on every net of the kit netlist at the levels the kit
cells' logic gives after the nearest setting inputs then the state's; the
solved outputs must be those levels.
"""
import itertools
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import cellspec  # noqa: E402
import leak_indep  # noqa: E402
import liberty  # noqa: E402

CORNERS = {"typ": ("mos_tt", 1.20, 27), "slow": ("mos_ss", 1.08, 125)}
SLEW, LOAD = 18.6e-12, 1e-15
EDGE = 0.1e-9                  # the (first) input edge
PHASE = 5e-9                   # single-rail cells: each input edge's phase, the energy window
HOLD = 2e-9                    # TEL cells: the input's first edge (a state arc's pulse) to the next
PULSE = 1e-9                   # a state arc's setting pulse
WINDOW = {"typ": 0.4e-9, "slow": 0.6e-9}   # TEL cells: the last edge's timing window
STEP = 3e-12                   # the step's cap (against 2 ps: delays within 0.05 ps, slews 0.1 ps)
OUR_TYP = ROOT / "lib" / "setro_typ_1p20V_27C.lib"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


class BenchError(Exception):
    pass


# --- arcs ----------------------------------------------------------------------
def arcs(cell, lib_path=OUR_TYP):
    """[{in, out, side, sense (+1/-1), edges [output edges]}]."""
    lib = liberty.read(lib_path)
    c = lib.group("cell", cell)
    if c is None:
        raise BenchError(f"{Path(lib_path).name}: no cell {cell}")
    ins, fn, st = cellspec.inputs(cell), cellspec.functions(cell), cellspec.state(cell)
    out = []
    for p in c.groups("pin"):
        for t in p.groups("timing"):
            if (t.attr("timing_type") or "combinational") != "combinational":
                continue
            a, o, w = t.attr("related_pin"), p.args[0], t.attr("when")
            side = {}
            for term in filter(None, (w or "").replace(" ", "").split("&")):
                side[term.lstrip("!")] = 0 if term.startswith("!") else 1
            if set(side) | {a} != set(ins):
                raise BenchError(f"{cell} {a}->{o}: when '{w}' does not fix the other inputs")
            edges = [e for e, k in (("rise", "cell_rise"), ("fall", "cell_fall")) if t.group(k) is not None]
            arc = {"in": a, "out": o, "side": side, "edges": edges}
            if st:
                sense = {"positive_unate": 1, "negative_unate": -1}.get(t.attr("timing_sense"))
                if sense is None or len(edges) != 1:
                    raise BenchError(f"{cell} {a}->{o}: a state arc wants one edge and a unate sense")
                arc["sense"] = sense
            else:
                f = [liberty.eval_when(fn[o], {**side, a: b}) for b in (0, 1)]
                if f[0] == f[1]:
                    raise BenchError(f"{cell} {a}->{o}: {o} does not follow {a} at {w}")
                arc["sense"] = 1 if f[1] else -1
            out.append(arc)
    if not out:
        raise BenchError(f"{Path(lib_path).name}: {cell} has no delay arc")
    return out


# --- netlists ------------------------------------------------------------------
def kit_netlists(cell):
    """{column name in the report: kit netlist name}: a kit_peer's one netlist is
    the report's "kit extracted"."""
    k = cellspec.kit_netlists(cell)
    if not k:
        raise BenchError(f"cells/{cell}/spec.tcl names no kit netlist")
    spec = cellspec.load(cell)
    return {("kit extracted" if "kit_peer" in spec and "kit_netlists" not in spec else n): n for n in k}


def netlist(cell, tag, views):
    sub, order, text, files, _ = leak_indep.netlist(cell, tag, Path(views).resolve())
    for f in files:
        if not Path(f).is_file():
            raise BenchError(f"no extracted netlist {f} (make views)")
    return sub, order, text, files


def head(k, corner, files, texts, title):
    model, vdd, temp = CORNERS[corner]
    lines = [f"* {title}", f".lib '{k}/libs.tech/ngspice/models/cornerMOSlv.lib' {model}", f".temp {temp}",
             f"Vhi hi 0 {vdd}"]
    lines += [f".include '{f}'" for f in sorted({str(f) for f in files})]
    lines += [t for t in texts if t]
    return lines, vdd


def run(deck, rundir, k):
    return leak_indep.run_deck(deck, rundir, k, error=BenchError)


def pwl(pts):
    return f"pwl({' '.join(f'{t:.6g} {v:.6g}' for t, v in pts)})"


# --- transient: arcs, slews, energy per edge --------------------------------------
def transient(cell, corner, tags, views, rundir, k):
    """{tag: {(in, out, output edge): {"delay": ps, "slew": ps} or None}, and for a
    single-rail cell (in, "energy", input edge): fJ}.

    A single-rail cell: a copy per arc, the input rising EDGE in and falling a
    PHASE later (the energy phases). A TEL cell: a copy per arc and output edge,
    its input from the level before the edge (the operating point; a state arc's
    held state by nodesets from the kit cells' logic) to the other at EDGE, timed
    over WINDOW."""
    al = arcs(cell)
    single = not cellspec.tel(cell)
    ramp = SLEW / 0.6
    nets = {t: netlist(cell, t, views) for t in tags}
    lines, vdd = head(k, corner, [f for n in nets.values() for f in n[3]], [n[2] for n in nets.values()],
                      f"kit_indep {cell} {corner}")
    outs = cellspec.outputs(cell)
    spec = cellspec.kit_netlists(cell)
    funcs = kit_functions(k, sorted({i[0] for t in tags for i in spec[t]["insts"]}))
    st = cellspec.state(cell)
    copies, save = [], []
    t_end = 0.0
    res = {tag: {} for tag in tags}
    for ti, (tag, (sub, order, _, _)) in enumerate(nets.items()):
        insts = spec[tag]["insts"]
        for ai, a in enumerate(al):
            if not st and not follows(insts, funcs, a):
                # by the kit cells' logic the output stays: no figure ("-"), nothing to simulate
                for e in a["edges"]:
                    res[tag][(a["in"], a["out"], e)] = None
                continue
            if single:
                runs = [(f"c{ti}_{ai}", 0, [(EDGE, "rise"), (EDGE + PHASE, "fall")], EDGE + 2 * PHASE, {})]
            elif st:
                # a state arc: a pulse of PULSE on the inputs that set the state the edge starts
                # from, the arc's input edge HOLD after the pulse began (the report's protocol)
                e = a["edges"][0]
                e_in = e if a["sense"] > 0 else {"rise": "fall", "fall": "rise"}[e]
                runs = [(f"c{ti}_{ai}", 0 if e_in == "rise" else 1, [(EDGE + HOLD, e_in)], EDGE + HOLD + WINDOW[corner],
                         setting_pulse(cell, a))]
            else:
                runs = [(f"c{ti}_{ai}", 0, [(EDGE, "rise"), (EDGE + HOLD, "fall")], EDGE + HOLD + WINDOW[corner], {})]
            for c, lev0, edges, end, pulse in runs:
                node = {p: ("hi" if v else "0") for p, v in a["side"].items()}
                for p, v in pulse.items():
                    node[p] = f"p{p.lower()}_{c}"
                    w0, w1 = (0, vdd) if v else (vdd, 0)
                    lines.append(f"V{p}_{c} {node[p]} 0 "
                                 f"{pwl([(0, w0), (EDGE, w0), (EDGE + ramp, w1), (EDGE + PULSE, w1), (EDGE + PULSE + ramp, w0)])}")
                node[a["in"]] = f"in_{c}"
                pts, lev = [(0, lev0 * vdd)], lev0
                for te, e_in in edges:
                    lev = 1 if e_in == "rise" else 0
                    pts += [(te, (1 - lev) * vdd), (te + ramp, lev * vdd)]
                lines.append(f"Vin_{c} in_{c} 0 {pwl(pts + [(end, lev * vdd)])}")
                node.update({o: f"o{o.lower()}_{c}" for o in outs})
                node.update({"VDD": f"s_{c}", "VSS": "0"})
                lines += [f"Vs_{c} v_{c} 0 {vdd}", f"Rs_{c} v_{c} s_{c} 10m",
                          f"X{c} {' '.join(node[p] for p in order)} {sub}"]
                lines += [f"Cl_{c}_{o} {node[o]} 0 {LOAD}" for o in outs]
                save += [f"v(in_{c})", f"v({node[a['out']]})", f"vs_{c}#branch"]
                bounds = [te for te, _ in edges] + [end]
                copies.append((tag, a, c, [(e_in, bounds[n], bounds[n + 1]) for n, (_, e_in) in enumerate(edges)],
                               node[a["out"]]))
                t_end = max(t_end, end)
    if not copies:
        raise BenchError(f"{cell} {corner}: no arc of {tags} to simulate")
    lines += [".control", "set num_threads=1", "set filetype=ascii", f"save {' '.join(save)}",
              f"tran {STEP:.3g} {t_end:.6g} 0 {STEP:.3g}", "write bench.raw", "quit", ".endc", ".end"]
    run(lines, rundir, k)
    w = leak_indep.raw(Path(rundir) / "bench.raw")
    t = w["time"]
    lo, mid, hi = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    for tag, a, c, phases, y in copies:
        x, v = w.get(f"v(in_{c})"), w.get(f"v({y})")
        if x is None or v is None:
            raise BenchError(f"{cell} {corner}: copy {c} not in the raw file")
        for e_in, frm, to in phases:
            e_out = e_in if a["sense"] > 0 else {"rise": "fall", "fall": "rise"}[e_in]
            if e_out not in a["edges"]:
                continue
            tin = cross(t, x, mid, frm, to, e_in == "rise")
            tout = cross(t, v, mid, frm, to, e_out == "rise")
            key = (a["in"], a["out"], e_out)
            if tin is None:
                raise BenchError(f"{cell} {corner} {c}: the input did not {e_in}")
            if tout is None:
                res[tag][key] = None
                continue
            up = e_out == "rise"
            s0 = cross(t, v, lo if up else hi, frm, to, up)
            s1 = cross(t, v, hi if up else lo, frm, to, up)
            if s0 is None or s1 is None:
                raise BenchError(f"{cell} {corner} {c}: {a['out']} crossed 50 % but not 20 and 80 %")
            res[tag][key] = {"delay": (tout - tin) * 1e12, "slew": (s1 - s0) * 1e12}
        if single:
            i = next((w[n] for n in (f"i(vs_{c})", f"vs_{c}#branch") if n in w), None)
            if i is None:
                raise BenchError(f"{cell} {corner}: no supply current of copy {c} in the raw file")
            for e_in, frm, to in phases:
                res[tag][(a["in"], "energy", e_in)] = -vdd * integrate(t, i, frm, to) * 1e15
    return res


def setting_pulse(cell, a):
    """{input: level} a state arc pulses (from its side level) to set the state its edge
    starts from (the output at the level the edge leaves, the arc's input before the
    edge): the fewest inputs, the arc's input not among them."""
    e = a["edges"][0]
    start = 0 if e == "rise" else 1
    in_before = start if a["sense"] > 0 else 1 - start
    fn = cellspec.functions(cell)[a["out"]]
    (var, d), = cellspec.state(cell).items()
    want = [v for v in (0, 1) if liberty.eval_when(fn, {**a["side"], a["in"]: in_before, var: v}) == start]
    if len(want) != 1:
        raise BenchError(f"{cell} {a['in']}->{a['out']}: {len(want)} states give {a['out']}={start}")
    base = {**a["side"], a["in"]: in_before}
    best = None
    others = [p for p in base if p != a["in"]]
    for bits in itertools.product((0, 1), repeat=len(others)):
        v = {**base, **dict(zip(others, bits))}
        if liberty.eval_when(d["set" if want[0] else "reset"], v):
            moved = {p: v[p] for p in others if v[p] != base[p]}
            if best is None or len(moved) < len(best):
                best = moved
    if best is None:
        raise BenchError(f"{cell} {a['in']}->{a['out']}: no pulse sets {var}={want[0]}")
    return best


def held_levels(cell, insts, funcs, v, q):
    """Every net's level of a kit netlist holding state q at inputs v: its logic settled
    from the nearest input vector that sets (resets) q, then at v; the outputs checked
    against the spec's function."""
    ins = cellspec.inputs(cell)
    (var, d), = cellspec.state(cell).items()
    expr = d["set" if q[var] else "reset"]
    setters = [dict(zip(ins, b)) for b in itertools.product((0, 1), repeat=len(ins))
               if liberty.eval_when(expr, dict(zip(ins, b)))]
    if not setters:
        raise BenchError(f"{cell}: nothing sets {q}")
    setv = min(setters, key=lambda s: sum(s[p] != v[p] for p in ins))
    lv = settle(insts, funcs, {**start_levels(insts), **setv})
    lv = settle(insts, funcs, {**lv, **v})
    fn = cellspec.functions(cell)
    for o in cellspec.outputs(cell):
        if lv[o] != liberty.eval_when(fn[o], {**v, **q}):
            raise BenchError(f"{cell}: the kit netlist's logic gives {o}={lv[o]} at {v} {q}")
    return lv


def nodesets(lv, node, c, ins, outs, vdd):
    """.nodeset of every net but the inputs and supplies (inside the copy X{c})."""
    return [f".nodeset v({node[n] if n in outs else f'x{c}.{n}'})={vdd if b else 0}"
            for n, b in sorted(lv.items()) if n not in ins and n not in ("VDD", "VSS")]


def follows(insts, funcs, a):
    """Whether the kit netlist's output a["out"] changes with a["in"] at the side inputs,
    by the kit cells' logic (every other net settled from 0)."""
    lv = [settle(insts, funcs, {**start_levels(insts), **a["side"], a["in"]: b}) for b in (0, 1)]
    return lv[0][a["out"]] != lv[1][a["out"]]


def cross(t, y, level, t0, t1, rising):
    """The first crossing of level in the given direction within [t0, t1], interpolated."""
    i = np.nonzero((t >= t0) & (t <= t1))[0]
    if len(i) < 2:
        return None
    a, b = y[i[:-1]], y[i[1:]]
    hit = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    if not len(hit):
        return None
    j = i[hit[0]]
    return t[j] + (level - y[j]) * (t[j + 1] - t[j]) / (y[j + 1] - y[j])


def integrate(t, y, t0, t1):
    """Trapezoids over the simulator's points in [t0, t1], the ends interpolated."""
    m = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[m], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return float(np.sum((ts[1:] - ts[:-1]) * (ys[1:] + ys[:-1]) / 2))


# --- leakage -----------------------------------------------------------------------
def kit_functions(k, names):
    """{kit cell: {output pin: Liberty function}} from the kit's typical Liberty."""
    lib = liberty.read(Path(k) / KIT_LIB)
    out = {}
    for n in names:
        c = lib.group("cell", n)
        if c is None:
            raise BenchError(f"the kit's Liberty has no cell {n}")
        out[n] = {p.args[0]: p.attr("function") for p in c.groups("pin") if p.attr("function")}
    return out


def start_levels(insts):
    """Every net of a kit netlist at 0, the supplies at their levels."""
    return {**{x: 0 for _, pm in insts for x in pm.values()}, "VDD": 1, "VSS": 0}


def settle(insts, funcs, levels, rounds=20):
    """Net levels after evaluating every kit cell until nothing changes (levels: the
    inputs and the nets' previous values)."""
    lv = dict(levels)
    for _ in range(rounds):
        moved = False
        for kc, pmap in insts:
            for o, f in funcs[kc].items():
                names, fn = liberty.boolean(f)
                v = fn({p: lv[pmap.get(p, p)] for p in names})
                n = pmap.get(o, o)
                if lv.get(n) != v:
                    lv[n], moved = v, True
        if not moved:
            return lv
    raise BenchError("the kit netlist's logic does not settle")


def leak_states(cell):
    """[(input vector, {state var: value} or {})] the report gives leakage for."""
    ins, st = cellspec.inputs(cell), cellspec.state(cell)
    vecs = [dict(zip(ins, b)) for b in itertools.product((0, 1), repeat=len(ins))]
    if not st:
        return [(v, {}) for v in vecs]
    (var, d), = st.items()
    out = []
    for v in vecs:
        s, r = liberty.eval_when(d["set"], v), liberty.eval_when(d["reset"], v)
        out += [(v, {var: q}) for q in (0, 1) if not (s and q == 0) and not (r and q == 1)]
    return out


def leakage(cell, corner, tags, views, rundir, k):
    """{tag: {state label: pW}}; label: the input bits in the spec's input order, a
    state-holding cell's with '/VAR=q'."""
    ins, outs = cellspec.inputs(cell), cellspec.outputs(cell)
    st = cellspec.state(cell)
    nets = {t: netlist(cell, t, views) for t in tags}
    lines, vdd = head(k, corner, [f for n in nets.values() for f in n[3]], [n[2] for n in nets.values()],
                      f"kit_indep leakage {cell} {corner}")
    states = leak_states(cell)
    ctl = [".control", "set num_threads=1"]
    plan = []
    if st:
        ctl.append("op")      # one operating point: every held state by its nodesets
    if not st:
        lines += [f"Vl_{p.lower()} l_{p.lower()} 0 0" for p in ins]
        for ti, (tag, (sub, order, _, _)) in enumerate(nets.items()):
            node = {**{p: f"l_{p.lower()}" for p in ins}, **{o: f"o{o.lower()}_{ti}" for o in outs},
                    "VDD": f"s_{ti}", "VSS": "0"}
            lines += [f"Vs_{ti} s_{ti} 0 {vdd}", f"X{ti} {' '.join(node[p] for p in order)} {sub}"]
        for n, (v, _) in enumerate(states):
            ctl += [f"alter vl_{p.lower()} = {vdd if v[p] else 0}" for p in ins] + ["op"]
            for ti, tag in enumerate(nets):
                ctl.append(f"echo LEAK {ti} {n} $&i(vs_{ti})")
                plan.append((ti, tag, n))
    else:
        spec = cellspec.kit_netlists(cell)
        funcs = kit_functions(k, sorted({i[0] for t in tags for i in spec[t]["insts"]}))
        fn = cellspec.functions(cell)
        for ti, (tag, (sub, order, _, _)) in enumerate(nets.items()):
            insts = spec[tag]["insts"]
            for n, (v, q) in enumerate(states):
                c = f"{ti}_{n}"
                lv = held_levels(cell, insts, funcs, v, q)
                node = {**{p: ("hi" if v[p] else "0") for p in ins}, **{o: f"o{o.lower()}_{c}" for o in outs},
                        "VDD": f"s_{c}", "VSS": "0"}
                lines += [f"Vs_{c} s_{c} 0 {vdd}", f"X{c} {' '.join(node[p] for p in order)} {sub}"]
                lines += nodesets(lv, node, c, ins, outs, vdd)
                for o in outs:
                    ctl.append(f"echo LEVEL {c} {o} {liberty.eval_when(fn[o], {**v, **q}):d} $&v({node[o]})")
                ctl.append(f"echo LEAK {ti} {n} $&i(vs_{c})")
                plan.append((ti, tag, n))
    lines += ctl + ["quit", ".endc", ".end"]
    out = run(lines, rundir, k)
    got = {(int(a), int(b)): float(x) for a, b, x in re.findall(r"^LEAK (\d+) (\d+) (\S+)", out, re.M)}
    levels = re.findall(r"^LEVEL (\S+) (\S+) (\d) (\S+)", out, re.M)
    if st and len(levels) != len(plan) * len(outs):
        raise BenchError(f"{cell} {corner}: {len(levels)} output levels read; see {Path(rundir) / 'bench.log'}")
    for c, o, want, x in levels:
        if abs(float(x) - (vdd if want == "1" else 0)) > 0.1 * vdd:
            raise BenchError(f"{cell} leakage copy {c}: {o} at {x} V, its state wants {want}")
    res = {tag: {} for tag in tags}
    for ti, tag, n in plan:
        if (ti, n) not in got:
            raise BenchError(f"{cell} {corner}: no leakage of {tag} state {n}; see {Path(rundir) / 'bench.log'}")
        v, q = states[n]
        label = "".join(str(v[p]) for p in ins) + "".join(f"/{x}={y}" for x, y in q.items())
        res[tag][label] = -got[(ti, n)] * vdd * 1e12
    return res
