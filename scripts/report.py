#!/usr/bin/env python3
"""Report of a cell beside its kit netlists, all extracted alike and measured by one bench.

    python3 scripts/report.py CELL [--out reports/CELL.md] [--json F] [--rundir D]
                                   [--netlist OURS.pex.spice] [--kit-views DIR]

Like for like: our cell's parasitic netlist (`tclsh setro.tcl views CELL`,
build/views/CELL/) and each kit netlist of the spec (kit_netlists, or the one
kit_peer) built as a .subckt of kit cells, each kit cell extracted from the
kit GDS by the same Magic script (`tclsh setro.tcl views -kit KITCELL`,
build/views/kit/KITCELL/). Nets named like our pins are the netlist's ports,
VDD and VSS its supplies, any other net is internal.

At each corner (typ mos_tt 1.20 V 27 C, slow mos_ss 1.08 V 125 C) the arcs, the
TEL cycles and the leakage are each one ngspice deck holding ours and every kit
netlist, 18.6 ps (20-80 %) input ramps, 1 fF on every output:
- each arc of our typical Liberty (side inputs at its `when`): delay (50 %)
  of both output edges (a state-holding cell: the edges the Liberty has, from
  the state a pulse on the other inputs sets first), output slew (20-80 %),
  and for single-rail cells the supply energy per input edge over its phase;
- TEL gates: one copy per datum running two TEL cycles (precharge, evaluation
  with the complement rails 200 ps after the datum rails, post-evaluation);
  in the second: supply energy and the output rail gap (t_eval kept or lost);
- TEL encoders (spec `tel clocks`) and decoders (input pairs, a state): one
  copy per datum (rail order) after each datum, the clock and its 200 ps
  delayed copy (the rails) making the cycles: the second cycle's supply
  energy, an encoder's output rail gap, a decoder's output checked; an
  encoder's rail delay match from its arcs (per datum, |clock to the first
  rail - delayed clock to the second rail|);
- timing checks (spec `constraints`): our Liberty's first point, read;
- leakage of every input state (one copy per netlist, an operating point per
  state; a state-holding cell: every state it holds, reached by a DC sweep).
Area: our LEF SIZE; a kit netlist's, the sum of its kit cells' LEF SIZEs. For a
kit netlist of one kit cell the kit Liberty's first table point (18.6 ps, 1 fF)
is a reference column.
"""
import argparse
import hashlib
import itertools
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
import cellspec  # noqa: E402
import runline  # noqa: E402

CORNERS = {"typ": ("mos_tt", 1.20, 27), "slow": ("mos_ss", 1.08, 125)}
SLEW, LOAD = 18.6e-12, 1e-15
T0, TSTEP = 0.5e-9, 2e-12
PHASE = 5e-9          # single-rail cells: each input edge's phase (its energy window)
PHASE_TEL = 2e-9      # TEL cells: arcs only time delays
TEL_GAP = 200e-12     # input rail gap: complement rails after the datum rails
TEL_CYCLE = 2e-9      # precharge 0.3 ns, evaluation and post-evaluation 1.0 ns, precharge
TEL_EVAL, TEL_PRE = 0.3e-9, 1.3e-9   # within a cycle: datum rails rise, all rails fall
TEL_CYCLES = 2        # the first brings every node to where a previous cycle leaves it
LEAK_SWEEP = 120      # state-holding cells: DC sweep steps from the setting inputs to the state's
                      # (small: a step the DC solver fails from the last point restarts it, off the branch)
TEL_DATA = 0.1e-9     # encoders: a data input changes this far into a cycle (its clocks low)
OUR_LIBS = {"typ": "lib/setro_typ_1p20V_27C.lib", "slow": "lib/setro_slow_1p08V_125C.lib"}
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LIBS = {"typ": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
            "slow": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"}
PROV = re.compile(r"^\* setro views: layout (.+) sha256 ([0-9a-f]{64}) tech (\S+)\s*$", re.M)
DPA = "delay per area, ours / kit extracted"
ARC_RATIO = "arc delay, ours / kit netlist, max over its arcs and edges"
TEVAL_LOSS = "t_eval loss, max over data"
RAIL_MATCH = "rail delay match, max over data"


def die(msg):
    sys.exit(f"report: error: {msg}")


def kit():
    k = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    if not (k / "libs.tech" / "ngspice").is_dir() or not (k / KIT_GDS).is_file():
        sys.exit("report: nokit: no IHP SG13G2 kit under $PDK_ROOT")
    return k


def show(path):
    """A path for messages and the report: repo-relative or under $PDK_ROOT."""
    p = Path(path).resolve()
    for base, name in ((ROOT, ""), (Path(os.environ.get("PDK_ROOT", "/nonexistent")).resolve(), "$PDK_ROOT/")):
        try:
            return name + str(p.relative_to(base))
        except ValueError:
            pass
    return str(p)


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def provenance(netlist):
    m = PROV.search(Path(netlist).read_text()[:4096])
    return (m.group(1), m.group(2), m.group(3)) if m else None


# --- what the spec says ---------------------------------------------------------

class Cell:
    """Pins, function, state, TEL pairs and clocks, timing checks and kit netlists of a
    cell's spec. Kinds (from the spec): a TEL gate (input and output pairs), a TEL
    encoder (clocks and output pairs: the clock and its t_eval-delayed copy, the other
    inputs the data), a TEL decoder (input pairs only, a state-holding output), or a
    single-rail cell (no tel)."""

    def __init__(self, name):
        try:
            self.name = name
            self.ins, self.outs = cellspec.inputs(name), cellspec.outputs(name)
            self.fn = cellspec.functions(name)
            self.tel = cellspec.tel(name)
            self.kits = cellspec.kit_netlists(name)
            self.state = cellspec.state(name)
            self.constraints = [tuple(x) for x in cellspec.constraints(name)]
        except cellspec.SpecError as e:
            die(str(e))
        if not self.ins or not self.outs or set(self.fn) != set(self.outs):
            die(f"cells/{name}/spec.tcl: want inputs and outputs, each output with a function")
        if not self.kits:
            die(f"cells/{name}/spec.tcl names no kit_netlists (or kit_peer)")
        tel = self.tel or {}
        self.pairs = [tuple(p) for p in tel.get("inputs", [])]
        self.opairs = [tuple(p) for p in tel.get("outputs", [])]
        self.clocks = list(tel.get("clocks", []))
        if self.clocks:
            if len(self.clocks) != 2 or not set(self.clocks) <= set(self.ins) or self.pairs or not self.opairs:
                die(f"cells/{name}/spec.tcl: TEL clocks {self.clocks} want two of the inputs {self.ins}, "
                    f"output pairs and no input pairs")
            self.data_ins = [p for p in self.ins if p not in self.clocks]
        else:
            if self.tel and sorted(x for p in self.pairs for x in p) != sorted(self.ins):
                die(f"cells/{name}/spec.tcl: TEL input pairs {self.pairs} are not the inputs {self.ins}")
            self.data_ins = [p[0] for p in self.pairs]
        self.kind = ("encoder" if self.clocks else "gate" if self.opairs else "decoder") if self.tel else "single"
        for var, d in self.state.items():
            if set(d) != {"set", "reset"} or var in self.ins or var in self.outs:
                die(f"cells/{name}/spec.tcl: state {var} wants a set and a reset expression and a name no pin has")
        for pin, rel, typ in self.constraints:
            if pin not in self.ins or rel not in self.ins or not CHECK.fullmatch(typ):
                die(f"cells/{name}/spec.tcl: constraint {pin} {rel} {typ}: want two inputs and one of "
                    f"non_seq_setup_rising, non_seq_hold_falling")
        self.partner = {x: y for a, b in self.pairs for x, y in ((a, b), (b, a))}

    def f(self, out, state):
        return evaluate(self.fn[out], state)

    def settle(self, ins, prev):
        """The state after inputs ins from state prev ({VAR: 0|1|None}): set, reset or held."""
        return {v: 1 if evaluate(d["set"], ins) else 0 if evaluate(d["reset"], ins) else prev.get(v)
                for v, d in self.state.items()}

    def out_at(self, ins, st):
        """Every output at inputs ins and state st (None where the state is unknown)."""
        if None in st.values():
            return {o: None for o in self.outs}
        return {o: self.f(o, {**ins, **st}) for o in self.outs}

    def leak_states(self):
        """The states leakage is given for: every input state, and for a state-holding
        cell each state value it can hold there: [({pin: bit} over the inputs, and the
        outputs of a state-holding cell), {VAR: bit}]."""
        if not self.state:
            return [(s, {}) for s in states(self)]
        out = {}
        for s in states(self):
            for bits in itertools.product((0, 1), repeat=len(self.state)):
                st = dict(zip(self.state, bits))
                if self.settle(s, st) == st:
                    full = {**s, **self.out_at(s, st)}
                    out.setdefault(state_key(full), (full, st))
        return [v for _, v in sorted(out.items(), key=lambda kv: kv[0])]

    def levels(self, d):
        """The input levels a TEL datum puts on first in a cycle (before the later rails):
        the datum rails high (gates, decoders), or the data and the first clock (encoders)."""
        if self.clocks:
            return {**d, self.clocks[0]: 1, self.clocks[1]: 0}
        return {rail: (d[x] if rail == x else 1 - d[x]) for x, xn in self.pairs for rail in (x, xn)}


CHECK = re.compile(r"non_seq_(setup_rising|hold_falling)")


def state_key(s):
    return "".join(str(v) for v in s.values())


def evaluate(expr, state):
    """A Liberty boolean expression (& | ! ^ parentheses, pin names, 0 and 1) at a state."""
    py = re.sub(r"[A-Za-z_]\w*", lambda m: f"s[{m.group(0)!r}]", expr)
    py = py.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    try:
        return int(bool(eval(py, {"__builtins__": {}}, {"s": {k: bool(v) for k, v in state.items()}})))
    except (KeyError, SyntaxError) as e:
        die(f"function '{expr}' does not evaluate ({e})")


def when_side(when):
    """`when` "A&!B" -> {A: 1, B: 0}."""
    side = {}
    for t in filter(None, when.replace(" ", "").split("&")):
        side[t.lstrip("!")] = 0 if t.startswith("!") else 1
    return side


def our_group(c, lib_path):
    """Our Liberty's cell group (None if the file or the cell is missing)."""
    import libcompare
    if not Path(lib_path).is_file():
        return None
    lib = libcompare.read(lib_path)
    return next((g for g in lib.groups if g.kind == "cell" and g.args == [c.name]), None)


DELAY_TABLES = {"cell_rise": "rise", "cell_fall": "fall"}


def liberty_arcs(c, lib_path):
    """The delay arcs of our Liberty's cell group, each with the output edges it has
    tables for (None if the Liberty lacks the cell)."""
    group = our_group(c, lib_path)
    if group is None:
        return None
    arcs = []
    for o in c.outs:
        pin = next((p for p in group.groups if p.kind == "pin" and p.args == [o]), None)
        for t in (pin.groups if pin else []):
            edges = [DELAY_TABLES[x.kind] for x in t.groups if x.kind in DELAY_TABLES]
            if t.kind == "timing" and edges:
                w = t.attr("when")
                arcs.append({"in": t.attr("related_pin")[0], "out": o, "side": when_side(w[0] if w else ""),
                             "edges": [e for e in ("rise", "fall") if e in edges]})
    return arcs


def arcs_of(c):
    """(arcs, where they come from): the arcs and `when` of our typical Liberty,
    so that ours and the kit netlists are driven as char drove ours. A state-holding
    cell's arc also gets the state it starts from (`prev`) and the inputs that set it
    (`pulse`, made before the arc's input edge)."""
    lib = ROOT / OUR_LIBS["typ"]
    arcs = liberty_arcs(c, lib)
    if not arcs:
        die(f"{OUR_LIBS['typ']} has no arcs of {c.name}: run `make lib` first")
    src = f"the `when` of {OUR_LIBS['typ']}"
    for a in arcs:
        if set(a["side"]) | {a["in"]} != set(c.ins):
            die(f"arc {a['in']} -> {a['out']}: side inputs {a['side']} do not complete the inputs {c.ins}")
        if c.state:
            state_arc(c, a)
            continue
        f0, f1 = (c.f(a["out"], {**a["side"], a["in"]: b}) for b in (0, 1))
        if f0 == f1:
            die(f"arc {a['in']} -> {a['out']} at {a['side']}: {a['out']} does not depend on {a['in']}")
        a["positive"] = bool(f1)
    return arcs, src


def state_arc(c, a):
    """A state-holding cell's arc: the state from which the input's rise (then fall)
    switches the output, the output edges that sequence makes (the Liberty's must be
    among them), and the nearest input state that sets that state with the arc's
    input low: the other inputs pulse there first."""
    lo, hi = {**a["side"], a["in"]: 0}, {**a["side"], a["in"]: 1}
    for bits in itertools.product((0, 1), repeat=len(c.state)):
        prev = dict(zip(c.state, bits))
        s0 = c.settle(lo, prev)
        s1 = c.settle(hi, s0)
        s2 = c.settle(lo, s1)
        f0, f1, f2 = (c.out_at(x, st)[a["out"]] for x, st in ((lo, s0), (hi, s1), (lo, s2)))
        if None not in (f0, f1) and f0 != f1:
            break
    else:
        die(f"arc {a['in']} -> {a['out']} at {a['side']}: {a['out']} does not follow {a['in']} from any state")
    a["positive"] = bool(f1)
    made = {("rise" if f1 else "fall"): "rise"}
    if f2 is not None and f2 != f1:
        made["rise" if f2 else "fall"] = "fall"
    for e in a["edges"]:
        if e not in made:
            die(f"arc {a['in']} -> {a['out']} at {a['side']}: our Liberty has a {e} table, but no input edge "
                f"from {a['out']}={f0} makes {a['out']} {e}")
    a["in_edge"] = {e: made[e] for e in a["edges"]}
    a["prev"] = prev
    a["from"] = f0
    target = setter(c, lo, prev, keep=a["in"])
    if target is None:
        die(f"arc {a['in']} -> {a['out']}: no input state with {a['in']}=0 sets {prev}")
    a["pulse"] = {p: target[p] for p in c.ins if target[p] != lo[p]}


def setter(c, s, st, keep=None):
    """The input state nearest s (fewest inputs changed, input `keep` not among them)
    that puts the state st whatever the state was; None if there is none."""
    sets = [(sum(t[p] != s[p] for p in c.ins), list(t.values()), t) for t in states(c)
            if (keep is None or t[keep] == s[keep]) and c.settle(t, {v: 1 - x for v, x in st.items()}) == st]
    return min(sets)[2] if sets else None


def data(c):
    """TEL data: one bit per input pair (gates, decoders) or per data input (encoders),
    the first the MSB."""
    return [dict(zip(c.data_ins, bits)) for bits in itertools.product((0, 1), repeat=len(c.data_ins))]


def datum_name(d):
    return " ".join(f"{k}={v}" for k, v in d.items())


def datum_label(c, d):
    """A datum as the report names it: its bits, or for a decoder the rail order."""
    if c.kind == "decoder":
        return ", ".join(f"{x} before {xn}" if d[x] else f"{xn} before {x}" for x, xn in c.pairs)
    return datum_name(d)


def tel_runs(c):
    """(label, the data of the cycles in turn) of each TEL copy; figures from the last
    cycle. Gates: TEL_CYCLES cycles of each datum. Encoders and decoders, whose last
    datum is left in a state (the data input, the latch): each datum after each."""
    if c.kind == "gate":
        return [(datum_name(d), [d] * TEL_CYCLES) for d in data(c)]
    if c.kind in ("encoder", "decoder"):
        return [(f"{datum_label(c, d)}, after {datum_label(c, p)}", [p] * (TEL_CYCLES - 1) + [d])
                for d in data(c) for p in data(c)]
    return []


def states(c):
    return [dict(zip(c.ins, bits)) for bits in itertools.product((0, 1), repeat=len(c.ins))]


# --- netlists -------------------------------------------------------------------

def subckt_ports(netlist, name):
    for line in Path(netlist).read_text().splitlines():
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == name:
            return w[2:]
    die(f"no subckt {name} in {show(netlist)}")


def our_netlist(c, path=None):
    """Our parasitic netlist, checked to come from the committed .mag."""
    net = Path(path) if path else ROOT / "build" / "views" / c.name / f"{c.name}.pex.spice"
    mag = ROOT / "cells" / c.name / f"{c.name}.mag"
    if not net.is_file():
        die(f"no parasitic netlist {show(net)}: run `tclsh setro.tcl views {c.name}` first")
    p = provenance(net)
    if not mag.is_file() or not p or p[0] != f"cells/{c.name}/{c.name}.mag" or p[1] != sha256(mag) \
            or p[2] != "ihp-sg13g2":
        die(f"{show(net)} is not extracted from the committed cells/{c.name}/{c.name}.mag "
            f"({'no provenance line' if not p else 'layout ' + p[0]}): run `tclsh setro.tcl views {c.name}`")
    return net


def kit_netlist_files(c, k, kit_views=None):
    """KITCELL -> its extracted netlist, each checked to come from the kit's GDS."""
    base = Path(kit_views) if kit_views else ROOT / "build" / "views" / "kit"
    out = {}
    for kc in sorted({i[0] for n in c.kits.values() for i in n["insts"]}):
        f = base / kc / f"{kc}.pex.spice"
        if not f.is_file():
            die(f"no extracted kit cell {show(f)}: run `tclsh setro.tcl views -kit {kc}` first")
        p = provenance(f)
        if not p or p[1] != sha256(k / KIT_GDS) or p[2] != "ihp-sg13g2":
            die(f"{show(f)} is not extracted from the kit's {Path(KIT_GDS).name} at $PDK_ROOT "
                f"({'no provenance line' if not p else 'other sha256'}): run `tclsh setro.tcl views -kit {kc}`")
        out[kc] = f.resolve()
    return out


def kit_subckt(c, name, files):
    """A kit netlist as `.subckt kit_NAME <our pins> VDD VSS`; files: KITCELL -> netlist."""
    pins = c.ins + c.outs
    lines = [f"* kit netlist {name}: {c.kits[name]['title']}", f".subckt kit_{name} {' '.join(pins)} VDD VSS"]
    used = set()
    for n, (kc, pmap) in enumerate(c.kits[name]["insts"]):
        order = subckt_ports(files[kc], kc)
        nets = []
        for port in order:
            if port in pmap:
                nets.append(pmap[port])
            elif port in ("VDD", "VSS"):
                nets.append(port)
            else:
                die(f"kit netlist {name}: {kc} pin {port} is not connected in the spec")
        for port in pmap:
            if port not in order:
                die(f"kit netlist {name}: {kc} has no pin {port} (its ports: {' '.join(order)})")
        used.update(nets)
        lines.append(f"X{n} {' '.join(nets)} {kc}")
    missing = [p for p in pins if p not in used]
    if missing:
        die(f"kit netlist {name} leaves our pin(s) {' '.join(missing)} unconnected")
    lines.append(".ends")
    return "\n".join(lines)


# --- the bench ------------------------------------------------------------------

def duts(c, ours, kitfiles):
    """[(tag, subckt name, port order, text to add to the deck, files to include)];
    ours None: the kit netlists only."""
    out = [("ours", c.name, subckt_ports(ours, c.name), "", [ours])] if ours else []
    for name in c.kits:
        pins = c.ins + c.outs + ["VDD", "VSS"]
        out.append((name, f"kit_{name}", pins, kit_subckt(c, name, kitfiles), sorted(set(kitfiles.values()))))
    return out


# The bench of a corner is one deck per part, each holding ours and every kit netlist:
# the arcs and the TEL cycles (transients) and the leakage (operating points). Apart,
# no deck solves a copy that none of its figures reads: in one deck a TEL gate's 16
# leakage operating points solved every arc and TEL copy too (dynamic gmin stepping,
# about 200 iterations each), and the leakage copies rode through the transient.
# The AND2 TEL gate at typ: one deck 37 s (16 s of it the operating points), the three
# 8 s (arcs), 6 s (TEL) and 1 s (leakage). Against the one deck, on every cell and
# corner: delays within 0.003 ps, slews 0.0002 ps, rail gaps 0.004 ps, leakage
# 0.04 %, energies per TEL cycle 0.001 % and per edge 0.
PARTS = ("arcs", "tel", "leak")
TAIL = 10 * TSTEP     # a transient runs on past its last window and edge (see the final step in run)


def parts(c):
    return [p for p in PARTS if p != "tel" or c.tel]


def tstop(c, part):
    """The end of a part's transient (None: the leakage deck has none). Arcs: a
    single-rail cell's fall phase is its energy window, a whole phase; a TEL cell's
    arcs only time the last input edge's output, settled within half a phase."""
    if part == "tel":
        return TEL_CYCLES * TEL_CYCLE + TAIL
    if part == "arcs":
        ph = PHASE_TEL if c.tel else PHASE
        last = T0 + (2 if c.state else 1) * ph     # the last input edge of an arc copy
        return last + (ph if not c.tel and not c.state else ph / 2) + TAIL
    return None


def pwl(points):
    return f"pwl({' '.join(f'{t} {v}' for t, v in points)})"


def deck(k, corner, c, arcs, dut, part):
    """The deck of one part of the bench at a corner: every netlist's copies of it."""
    model, vdd, temp = CORNERS[corner]
    ramp = SLEW / 0.6
    ph = PHASE_TEL if c.tel else PHASE
    t1 = T0 + ph
    lines = [f"* report bench of {c.name}, {corner}, {part}",
             f".lib '{k}/libs.tech/ngspice/models/cornerMOSlv.lib' {model}",
             f".temp {temp}", ".option method=gear", f"Vhi hi 0 {vdd}"]
    for f in sorted({str(f) for d in dut for f in d[4]}):
        lines.append(f".include '{f}'")
    meas, ctl = [], []

    def copy(inst, name, order, nodes):
        # a copy with its own supply (10 mOhm: see the trap in the rules) and 1 fF per output
        node = {**nodes, "VDD": f"vdd_{inst}", "VSS": "0"}
        lines.extend([f"Vdd_{inst} vdds_{inst} 0 {vdd}", f"Rdd_{inst} vdds_{inst} vdd_{inst} 10m",
                      f"X{inst} {' '.join(node[p] for p in order)} {name}"])
        lines.extend(f"Cl_{inst}_{o} {node[o]} 0 {LOAD}" for o in c.outs)

    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for i, (tag, name, order, text, _) in enumerate(dut):
        if text:
            lines.append(text)
        for j, a in enumerate(arcs if part == "arcs" else []):
            inst = f"a{i}_{j}"
            if c.state:
                state_arc_copy(c, a, inst, name, order, lines, meas, copy, vdd, ramp, ph)
                continue
            nodes = {p: ("hi" if v else "0") for p, v in a["side"].items()}
            nodes[a["in"]] = f"in_{inst}"
            nodes.update({o: f"{o.lower()}_{inst}" for o in c.outs})
            lines.append(f"Vin_{inst} in_{inst} 0 pwl(0 0 {T0} 0 {T0 + ramp} {vdd} {t1} {vdd} {t1 + ramp} 0)")
            copy(inst, name, order, nodes)
            x, y = f"v(in_{inst})", f"v({nodes[a['out']]})"
            for ph_i, (frm, to, ein) in enumerate(((T0, t1, "rise"), (t1, T0 + 2 * ph, "fall"))):
                eout = ein if a["positive"] else {"rise": "fall", "fall": "rise"}[ein]
                meas += [f"meas tran d{ph_i}_{inst} trig {x} val={h} {ein}=1 targ {y} val={h} {eout}=1",
                         f"meas tran s{ph_i}_{inst} trig {y} val={lo if eout == 'rise' else hi} {eout}=1 "
                         f"targ {y} val={hi if eout == 'rise' else lo} {eout}=1"]
                # the energy per input edge: single-rail cells only (a TEL cell's is per TEL cycle)
                if not c.tel:
                    meas.append(f"meas tran q{ph_i}_{inst} integ i(vdd_{inst}) from={frm} to={to}")
        if part == "leak" and c.state:
            # leakage: a copy per state, from the inputs that set it to the state's inputs
            # by a DC sweep (lkup rises, lkdn falls), which follows the held branch
            for n, (s, st) in enumerate(c.leak_states()):
                inst = f"l{i}_{n}"
                t = setter(c, s, st)
                if t is None:
                    die(f"no input state sets {st} (the leakage state {state_key(s)})")
                nodes = {p: ("hi" if s[p] else "0") if t[p] == s[p] else ("lkup" if s[p] else "lkdn") for p in c.ins}
                copy(inst, name, order, {**nodes, **{o: f"{o.lower()}_{inst}" for o in c.outs}})
        elif part == "leak":
            # leakage: one copy, an operating point per input state
            inst = f"l{i}"
            copy(inst, name, order, {**{p: f"lk_{p.lower()}" for p in c.ins},
                                     **{o: f"{o.lower()}_{inst}" for o in c.outs}})
        # TEL: one copy per run of cycles
        for n, (_, seq) in enumerate(tel_runs(c) if part == "tel" else []):
            inst = f"t{i}_{n}"
            nodes = {o: f"{o.lower()}_{inst}" for o in c.outs}
            for rail, pts in tel_waves(c, seq, vdd, ramp).items():
                nodes[rail] = f"{rail.lower()}_{inst}"
                lines.append(f"V{rail}_{inst} {nodes[rail]} 0 {pwl(pts)}")
            copy(inst, name, order, nodes)
            if c.state:
                # all rails low the latch holds, and the operating point at time 0 can be its
                # balance point (in one deck every decoder copy sat at Q 0.56 V, ours, or
                # 0.61 V, the kit netlist, at typ), whose slow tail reaches the second cycle:
                # the kit netlist's energy per TEL cycle moved by up to 0.7 % when the copies
                # around it changed. The solve starts at the outputs the first datum sets (ours: no
                # change; the kit netlist: -0.32 to +0.75 %, typ and slow), checked at time 0.
                for o, v in start_levels(c, seq).items():
                    lines.append(f".nodeset v({nodes[o]})={vdd if v else 0}")
                    meas.append(f"meas tran z{o.lower()}_{inst} find v({nodes[o]}) at=0")
            last = (TEL_CYCLES - 1) * TEL_CYCLE
            for o in (c.outs if c.kind == "gate" else [o for p in c.opairs for o in p]):
                meas.append(f"meas tran r{o.lower()}_{inst} when v({nodes[o]})={h} rise={TEL_CYCLES}")
            meas.append(f"meas tran e_{inst} integ i(vdd_{inst}) from={last} to={last + TEL_CYCLE}")
            if c.state:
                meas += [f"meas tran v{o.lower()}_{inst} find v({nodes[o]}) at={last + TEL_PRE}" for o in c.outs]
    ctl += [".control", "set num_threads=1"]
    if part == "leak" and c.state:
        lines += ["Vlkup lkup 0 0", "Elkdn lkdn 0 hi lkup 1"]
        ctl += [f"dc vlkup 0 {vdd} {vdd / LEAK_SWEEP}", "let lkend = length(v(lkup)) - 1",
                "let lk = v(lkup)[lkend]", "echo LKEND $&lk"]
        for i in range(len(dut)):
            for n, (s, _) in enumerate(c.leak_states()):
                ctl += [f"let lk = i(vdd_l{i}_{n})[lkend]", f"echo LEAK {i} {state_key(s)} $&lk"]
                for o in c.outs:
                    ctl += [f"let lk = v({o.lower()}_l{i}_{n})[lkend]", f"echo LEVEL {i} {state_key(s)} {o} $&lk"]
    elif part == "leak":
        lines += [f"Vlk_{p.lower()} lk_{p.lower()} 0 0" for p in c.ins]
        for s in states(c):
            ctl += [f"alter vlk_{p.lower()} = {vdd if v else 0}" for p, v in s.items()]
            ctl.append("op")
            ctl += [f"echo LEAK {i} {''.join(str(v) for v in s.values())} $&i(vdd_l{i})" for i in range(len(dut))]
    else:
        ctl.append(f"tran {TSTEP} {tstop(c, part)} 0 {TSTEP}")
    ctl += meas + ["quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def state_arc_copy(c, a, inst, name, order, lines, meas, copy, vdd, ramp, ph):
    """A state-holding cell's arc: the pulse inputs go to the state-setting levels at T0
    and back at T0 + ph/2, the arc's input rises at T0 + ph and falls at T0 + 2 ph; each
    of the arc's output edges is timed from the input edge that makes it."""
    t1, t2 = T0 + ph, T0 + 2 * ph
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    nodes = {p: ("hi" if v else "0") for p, v in a["side"].items() if p not in a["pulse"]}
    for p, v in a["pulse"].items():
        nodes[p] = f"{p.lower()}_{inst}"
        w, x = (0, vdd) if v else (vdd, 0)
        pts = [(0, w), (T0, w), (T0 + ramp, x), (T0 + ph / 2, x), (T0 + ph / 2 + ramp, w)]
        lines.append(f"V{p}_{inst} {nodes[p]} 0 {pwl(pts)}")
    nodes[a["in"]] = f"in_{inst}"
    nodes.update({o: f"{o.lower()}_{inst}" for o in c.outs})
    lines.append(f"Vin_{inst} in_{inst} 0 {pwl([(0, 0), (t1, 0), (t1 + ramp, vdd), (t2, vdd), (t2 + ramp, 0)])}")
    copy(inst, name, order, nodes)
    x, y = f"v(in_{inst})", f"v({nodes[a['out']]})"
    for e, ein in a["in_edge"].items():
        td = t1 if ein == "rise" else t2
        meas += [f"meas tran d{e[0]}_{inst} trig {x} val={h} {ein}=1 td={td} targ {y} val={h} {e}=1 td={td}",
                 f"meas tran s{e[0]}_{inst} trig {y} val={lo if e == 'rise' else hi} {e}=1 td={td} "
                 f"targ {y} val={hi if e == 'rise' else lo} {e}=1 td={td}"]


def start_levels(c, seq):
    """A state-holding cell's outputs at time 0 of a TEL copy (all rails low): the state
    the first cycle's datum sets, held."""
    held = c.settle(c.levels(seq[0]), {v: None for v in c.state})
    return c.out_at({p: 0 for p in c.ins}, held)


def tel_waves(c, seq, vdd, ramp):
    """{input: PWL points} of a TEL copy running the cycles of the data in seq. Rails
    (gates, decoders): all low, the datum rails rise TEL_EVAL into the cycle and the
    others TEL_GAP later, all fall at TEL_PRE. Encoders: the clock at TEL_EVAL, its
    delayed copy TEL_GAP later, both fall at TEL_PRE; each data input at its datum,
    changed TEL_DATA into a cycle (the clocks low)."""
    waves = {}
    for cy, d in enumerate(seq):
        t = cy * TEL_CYCLE
        for rail, early in c.levels(d).items():
            if rail in c.data_ins and c.kind == "encoder":
                pts = waves.setdefault(rail, [(0, vdd if early else 0)])
                if pts[-1][1] != (vdd if early else 0):
                    pts += [(t + TEL_DATA, pts[-1][1]), (t + TEL_DATA + ramp, vdd if early else 0)]
                continue
            up = t + TEL_EVAL + (0 if early else TEL_GAP)
            dn = t + TEL_PRE
            waves.setdefault(rail, [(0, 0)]).extend([(up, 0), (up + ramp, vdd), (dn, vdd), (dn + ramp, 0)])
    return waves


def run(k, corner, c, arcs, dut, rundir, only=None):
    """The bench's decks at a corner (only: those parts of parts(c)), one ngspice run
    each in rundir/PART; returns {tag: figures of those parts} and {part: seconds}."""
    out, secs, log = "", {}, {}
    todo = [x for x in parts(c) if only is None or x in only]
    for n, part in enumerate(todo, 1):
        d = rundir / part
        d.mkdir(parents=True, exist_ok=True)
        (d / ".spiceinit").write_text(f"set num_threads=1\nosdi '{k}/libs.tech/ngspice/osdi/psp103.osdi'\n")
        (d / "bench.sp").write_text(deck(k, corner, c, arcs, dut, part))
        t = time.monotonic()
        try:
            p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=d, capture_output=True, text=True)
        except FileNotFoundError:
            die(f"ngspice not found on PATH (the bench at {corner}, {part})")
        secs[part] = time.monotonic() - t
        text = p.stdout + p.stderr
        log[part] = d / "ngspice.out"
        log[part].write_text(text)
        where = f"at {corner} ({part}); see {show(log[part])}"
        if p.returncode != 0:
            die(f"ngspice failed {where} (exit {p.returncode})")
        # ngspice can fail the step onto the final time point alone (a float remainder of the
        # 2 ps steps); the run is then whole, every window ends before it
        stop = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", text)
        end = tstop(c, part)
        if (stop and (end is None or float(stop.group(1)) < end - TSTEP)) or \
                ("tran simulation(s) aborted" in text and not stop):
            die(f"ngspice stopped {where} (timestep too small)")
        print(f"report: {c.name}: {corner} {part} deck ({n} of {len(todo)}) {secs[part]:.1f} s", flush=True)
        out += text
    vals = {m.group(1).lower(): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    leak = {(int(m.group(1)), m.group(2)): float(m.group(3))
            for m in re.finditer(r"^LEAK (\d+) ([01]+) (\S+)", out, re.M)}
    level = {(int(m.group(1)), m.group(2), m.group(3)): float(m.group(4))
             for m in re.finditer(r"^LEVEL (\d+) ([01]+) (\w+) (\S+)", out, re.M)}
    vdd = CORNERS[corner][1]
    end = re.search(r"^LKEND (\S+)", out, re.M)
    if "leak" in todo and c.state and (not end or abs(float(end.group(1)) - vdd) > 1e-6):
        die(f"the leakage sweep did not end at {vdd} V at {corner}; see {show(log['leak'])}")
    res = {}

    def need(key, what, part):
        if key not in vals:
            die(f"ngspice gave no {key} ({what}) at {corner}; see {show(log[part])}")
        return vals[key]

    def ps(key):
        return vals[key] * 1e12 if key in vals else None

    def settled(tag, v, bit, what, part):
        if v is None or abs(v - (vdd if bit else 0)) > 0.1 * vdd:
            die(f"{tag}: {what} is {v if v is None else f'{v:.3f} V'}, not {bit}, at {corner}; "
                f"see {show(log[part])}")

    for i, (tag, *_) in enumerate(dut):
        r = {"arcs": []} if "arcs" in todo else {}
        for j, a in enumerate(arcs if "arcs" in todo else []):
            inst = f"a{i}_{j}"
            if c.state:
                # a state-holding cell's arc: only the edges our Liberty has
                got = {f"{x}_{e}": ps(f"{x[0]}{e[0]}_{inst}") if e in a["edges"] else None
                       for x in ("delay", "slew") for e in ("rise", "fall")}
                if tag == "ours" and any(got[f"{x}_{e}"] is None for x in ("delay", "slew") for e in a["edges"]):
                    die(f"our {a['in']} -> {a['out']} gave no delay or slew at {corner}; "
                        f"see {show(log['arcs'])}")
                r["arcs"].append({f"{k}_ps": v for k, v in got.items()})
                continue
            d0, d1, s0, s1 = (ps(f"{x}_{inst}") for x in ("d0", "d1", "s0", "s1"))
            if tag == "ours" and None in (d0, d1, s0, s1):
                die(f"our {a['in']} -> {a['out']} gave no delay or slew at {corner}; see {show(log['arcs'])}")
            # output rise and fall: phase 1 is the input rise
            rise, fall = ((d0, d1), (s0, s1)) if a["positive"] else ((d1, d0), (s1, s0))
            r["arcs"].append({"delay_rise_ps": rise[0], "delay_fall_ps": rise[1],
                              "slew_rise_ps": fall[0], "slew_fall_ps": fall[1]})
            if not c.tel:
                r["arcs"][-1].update({f"energy_in_{e}_fJ": -need(f"q{n}_{inst}", "energy", "arcs") * vdd * 1e15
                                      for n, e in enumerate(("rise", "fall"))})
        for s, _ in (c.leak_states() if "leak" in todo else []):
            key = state_key(s)
            if (i, key) not in leak:
                die(f"ngspice gave no leakage of {tag} at {key} ({corner}); see {show(log['leak'])}")
            for o in (c.outs if c.state else []):
                settled(tag, level.get((i, key, o)), s[o], f"{o} in the leakage state {key}", "leak")
            r.setdefault("leak_pW", {})[key] = -leak[(i, key)] * vdd * 1e12
        if "leak_pW" in r:
            r["leak_mean_pW"] = sum(r["leak_pW"].values()) / len(r["leak_pW"])
        if "tel" in todo:
            r["tel"] = []
            for n, (label, seq) in enumerate(tel_runs(c)):
                inst = f"t{i}_{n}"
                # the datum as the levels of its first rails: which output rail is early
                st = c.levels(seq[-1])
                gaps = {}
                for y, yn in c.opairs:
                    ty, tyn = (need(f"r{o.lower()}_{inst}", f"{o} rise in the TEL cycle", "tel") for o in (y, yn))
                    early, late = (ty, tyn) if c.f(y, st) else (tyn, ty)
                    gaps[f"{y}/{yn}"] = (late - early) * 1e12
                if c.state:
                    # a decoder: the output holds the decoded datum at the end of evaluation
                    held = {v: None for v in c.state}
                    for d in seq:
                        held = c.settle(c.levels(d), held)
                    want = c.out_at(c.levels(seq[-1]), held)
                    for o in c.outs:
                        settled(tag, vals.get(f"v{o.lower()}_{inst}"), want[o],
                                f"{o} after the TEL cycle {label}", "tel")
                    for o, v in start_levels(c, seq).items():
                        settled(tag, vals.get(f"z{o.lower()}_{inst}"), v, f"{o} at time 0 ({label})", "tel")
                r["tel"].append({"datum": label, "gap_ps": gaps,
                                 "energy_fJ": -need(f"e_{inst}", "TEL cycle energy", "tel") * vdd * 1e15})
        res[tag] = r
    return res, secs


# --- kit figures that are read, not simulated -----------------------------------

def lef_area(text, cell):
    m = re.search(rf"MACRO {cell}\b.*?SIZE\s+(\S+)\s+BY\s+(\S+)", text, re.S)
    if not m:
        die(f"no MACRO {cell} with a SIZE in the LEF")
    return float(m.group(1)) * float(m.group(2))


def liberty_cell(path, cell):
    """The cell's group cut out of a kit Liberty file, parsed by checks/libcompare."""
    import libcompare
    text = Path(path).read_text()
    m = re.search(rf'^\s*cell\s*\(\s*"?{cell}"?\s*\)', text, re.M)
    if not m:
        die(f"no cell {cell} in {show(path)}")
    depth = 0
    for j in range(text.index("{", m.start()), len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            break
    lib = libcompare.parse("library (kit) {\n" + text[m.start():j + 1] + "\n}")
    return lib.groups[0], libcompare._numbers


def kit_liberty(k, c, name, arcs, corner):
    """For a kit netlist of one kit cell: the kit Liberty's first table point (18.6 ps,
    1 fF) of each arc, and its leakage per input state; energy is left out (its
    internal power is another quantity). None for a netlist of several kit cells."""
    insts = c.kits[name]["insts"]
    if len(insts) != 1:
        return None
    kc, pmap = insts[0]
    kpin = {net: port for port, net in pmap.items()}
    g, numbers = liberty_cell(k / KIT_LIBS[corner], kc)
    out = {"arcs": []}
    for a in arcs:
        ki, ko = kpin[a["in"]], kpin[a["out"]]
        tab = {}
        for p in g.groups:
            if p.kind == "pin" and p.args == [ko]:
                for t in p.groups:
                    if t.kind == "timing" and t.attr("related_pin") == [ki]:
                        for x in t.groups:
                            if x.kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                                i1, i2 = numbers(x.attr("index_1"))[0], numbers(x.attr("index_2"))[0]
                                if abs(i1 - SLEW * 1e9) > 1e-9 or abs(i2 - LOAD * 1e12) > 1e-9:
                                    die(f"{show(k / KIT_LIBS[corner])}: {kc} {x.kind} starts at {i1} ns, {i2} pF, "
                                        f"not {SLEW * 1e9} ns, {LOAD * 1e12} pF")
                                tab[x.kind] = numbers(x.attr("values"))[0] * 1e3
        try:
            out["arcs"].append({"delay_rise_ps": tab["cell_rise"], "delay_fall_ps": tab["cell_fall"],
                                "slew_rise_ps": tab["rise_transition"], "slew_fall_ps": tab["fall_transition"]})
        except KeyError as e:
            die(f"{show(k / KIT_LIBS[corner])}: {kc} has no {e} for {ki} -> {ko}")
    # leakage of a state: the kit's when whose input literals agree with it
    out["leak_pW"] = {}
    for s in states(c):
        want = {kpin[p]: v for p, v in s.items()}
        for lp in g.groups:
            if lp.kind == "leakage_power":
                side = when_side(lp.attr("when")[0])
                if all(side.get(p) == v for p, v in want.items()):
                    out["leak_pW"]["".join(str(v) for v in s.values())] = float(lp.attr("value")[0])
                    break
    if len(out["leak_pW"]) == len(states(c)):
        out["leak_mean_pW"] = sum(out["leak_pW"].values()) / len(out["leak_pW"])
    return out


def liberty_checks(c, corner):
    """Our Liberty's timing checks of the spec's constraints, each edge of the constrained
    pin at the first table point (18.6 ps on both pins): [{pin, related, type, rise_ps,
    fall_ps}]. Read, not measured: the bench has no like-for-like figure for them."""
    import libcompare
    path = OUR_LIBS[corner]
    g = our_group(c, ROOT / path)
    if g is None:
        die(f"{path} has no {c.name}: run `make lib` first")
    out = []
    for pin, rel, typ in c.constraints:
        p = next((x for x in g.groups if x.kind == "pin" and x.args == [pin]), None)
        t = next((x for x in (p.groups if p else []) if x.kind == "timing" and x.attr("related_pin") == [rel]
                  and x.attr("timing_type") == [typ]), None)
        if t is None:
            die(f"{path}: {c.name} pin {pin} has no {typ} check against {rel}: run `make lib` first")
        row = {"pin": pin, "related": rel, "type": typ}
        for e in ("rise", "fall"):
            tab = next((x for x in t.groups if x.kind == f"{e}_constraint"), None)
            if tab is None or not tab.attr("index_1") or not tab.attr("index_2") or not tab.attr("values"):
                die(f"{path}: {c.name} {pin} {typ} has no {e}_constraint table with its indices")
            i1, i2 = (libcompare._numbers(tab.attr(x))[0] for x in ("index_1", "index_2"))
            if abs(i1 - SLEW * 1e9) > 1e-9 or abs(i2 - SLEW * 1e9) > 1e-9:
                die(f"{path}: {c.name} {pin} {typ} {e}_constraint starts at {i1}, {i2} ns, not {SLEW * 1e9} ns")
            row[f"{e}_ps"] = libcompare._numbers(tab.attr("values"))[0] * 1e3
        out.append(row)
    return out


def rail_pairs(c, arcs):
    """A TEL encoder's rail delay match: per datum, the arc of the clock to the rail it
    raises (the delayed clock low) and the arc of the delayed clock to the other rail
    of its pair (the clock high): [{datum, first, second}] (arc indices)."""
    if c.kind != "encoder":
        return []
    ck, ckd = c.clocks
    out = []
    for d in data(c):
        def find(clock, other, level, out_ok):
            js = [j for j, a in enumerate(arcs) if a["in"] == clock and a["side"].get(other) == level
                  and all(a["side"].get(p) == v for p, v in d.items()) and out_ok(a["out"])]
            return js
        pair = {x: p for p in c.opairs for x in p}
        first = find(ck, ckd, 0, lambda o: o in pair)
        if len(first) != 1:
            die(f"{OUR_LIBS['typ']}: want one arc {ck} -> a rail at {datum_name(d)}, {ckd}=0; found {len(first)}")
        y = arcs[first[0]]["out"]
        second = find(ckd, ck, 1, lambda o: o in pair[y] and o != y)
        if len(second) != 1:
            die(f"{OUR_LIBS['typ']}: want one arc {ckd} -> the other rail of {y} at {datum_name(d)}, {ck}=1; "
                f"found {len(second)}")
        for j in first + second:
            if not arcs[j]["positive"] or "rise" not in arcs[j]["edges"]:
                die(f"arc {arcs[j]['in']} -> {arcs[j]['out']}: a TEL rail must rise with its clock")
        out.append({"datum": datum_name(d), "first": first[0], "second": second[0]})
    return out


def measure(cell, rundir, ours=None, kit_views=None, schematic=False):
    """Every figure of the report. schematic: `ours` is a netlist not from the layout
    (development only: no provenance check, and the report says so)."""
    k = kit()
    c = Cell(cell)
    arcs, arc_src = arcs_of(c)
    ours = (Path(ours) if schematic else our_netlist(c, ours)).resolve()
    kitfiles = kit_netlist_files(c, k, kit_views)
    dut = duts(c, ours, kitfiles)
    kit_lef = (k / KIT_LEF).read_text()
    lef = ROOT / "cells" / cell / f"{cell}.lef"
    if not lef.is_file() and not schematic:
        die(f"no cells/{cell}/{cell}.lef: run `tclsh setro.tcl views {cell}`")
    out = {"cell": cell, "ours_netlist": show(ours), "schematic": schematic,
           "kit_netlists": {n: {"title": d["title"], "insts": d["insts"],
                                "files": sorted({show(kitfiles[i[0]]) for i in d["insts"]})}
                            for n, d in c.kits.items()},
           "arcs": [{"in": a["in"], "out": a["out"], "side": a["side"], "positive": a["positive"],
                     "edges": a["edges"], **({k: a[k] for k in ("pulse", "from")} if c.state else {})} for a in arcs],
           "arc_source": arc_src, "tel": bool(c.tel), "inputs": c.ins, "seconds": {}, "deck_seconds": {},
           "kind": c.kind, "state_pins": c.ins + (c.outs if c.state else []), "state": bool(c.state),
           "clocks": c.clocks, "rail_match": rail_pairs(c, arcs),
           "area_um2": {"ours": lef_area(lef.read_text(), cell) if lef.is_file() else None,
                        **{n: sum(lef_area(kit_lef, i[0]) for i in d["insts"]) for n, d in c.kits.items()}}}
    for i, corner in enumerate(CORNERS, 1):
        print(f"report: {cell}: corner {corner} ({i} of {len(CORNERS)})", flush=True)
        out[corner], out["deck_seconds"][corner] = run(k, corner, c, arcs, dut, rundir / corner)
        out["seconds"][corner] = sum(out["deck_seconds"][corner].values())
        if c.constraints:
            out[corner]["ours"]["checks"] = liberty_checks(c, corner)
        print(f"report: {cell}: {corner} bench {out['seconds'][corner]:.1f} s", flush=True)
        lib = {n: kit_liberty(k, c, n, arcs, corner) for n in c.kits}
        lib = {n: v for n, v in lib.items() if v}
        if len(c.kits) == 1 and lib:
            out[corner]["kit_liberty"] = next(iter(lib.values()))
    return out


# --- the report -----------------------------------------------------------------

def columns(m):
    """(column header, key into a corner's results) of the simulated columns."""
    names = list(m["kit_netlists"])
    label = {n: ("kit extracted" if n == "kit" and len(names) == 1 else n) for n in names}
    return [(label[n], n) for n in names]


def arc_rows(m):
    """(label, unit, getter(results of one netlist) -> value, kit Liberty getter)."""
    rows = []
    for j, a in enumerate(m["arcs"]):
        i, o = a["in"], a["out"]
        e = ("rise", "fall") if a["positive"] else ("fall", "rise")
        for key, label in (("delay_rise_ps", f"delay, {i} {e[0]} to {o} rise"),
                           ("delay_fall_ps", f"delay, {i} {e[1]} to {o} fall"),
                           ("slew_rise_ps", f"output slew, {i} to {o}, {o} rise (20-80 %)"),
                           ("slew_fall_ps", f"output slew, {i} to {o}, {o} fall (20-80 %)")):
            if key.split("_")[1] in a.get("edges", ("rise", "fall")):
                rows.append((label, "ps", lambda r, j=j, key=key: r["arcs"][j][key]))
        if not m["tel"]:
            for key, edge in (("energy_in_rise_fJ", "rise"), ("energy_in_fall_fJ", "fall")):
                rows.append((f"supply energy, {i} to {o}, per {i} {edge}", "fJ",
                             lambda r, j=j, key=key: r["arcs"][j][key]))
    return rows


def state_label(m, key):
    return " ".join(f"{p}={b}" for p, b in zip(m.get("state_pins", m["inputs"]), key))


def render(m):
    cell = m["cell"]
    cols = columns(m)
    single = len(m["kit_netlists"]) == 1
    lib_col = "kit_liberty" in m["typ"]
    head = ["figure", "corner", "ours"] + [x for lab, _ in cols for x in (lab, f"ours / {lab.replace('kit extracted', 'kit')}")]
    head += ["kit Liberty"] if lib_col else []
    out = [f"# {cell} beside {' and '.join(d['title'] if single else n for n, d in m['kit_netlists'].items())}", "",
           runline.line(f"python3 scripts/report.py {cell}"), "",
           "Ours and the kit netlists are extracted alike and",
           "measured by one bench (ngspice, 18.6 ps input ramp, 1 fF on every output; at each corner",
           ("the arcs, the TEL cycles and the leakage" if m["tel"] else "the arcs and the leakage")
           + " each one deck holding every netlist):",
           "",
           f"- **ours**: `{m['ours_netlist']}`, Magic's parasitic netlist (cthresh 0,",
           f"  rthresh 0) of `cells/{cell}/{cell}.mag`, written by `tclsh setro.tcl views {cell}`."]
    if m.get("schematic"):
        out[-2:] = [f"- **ours**: `{m['ours_netlist']}`, the SCHEMATIC (no layout yet): not the cell's figures."]
    for (lab, n) in cols:
        d = m["kit_netlists"][n]
        kcs = sorted({i[0] for i in d["insts"]})
        one = single and len(d["insts"]) == 1
        out += [f"- **{lab}**: {d['title'] if not one else 'the kit cell ' + d['title']}: "
                + ", ".join(f"`{f}`" for f in d["files"]) + ",",
                f"  each kit cell read from `$PDK_ROOT/ihp-sg13g2/{KIT_GDS}` and extracted by the same Magic",
                "  script, written by " + ", ".join(f"`tclsh setro.tcl views -kit {x}`" for x in kcs) + "."]
        if not one:
            out.append("  Instances: " + "; ".join(
                f"{kc} ({', '.join(f'{p}={net}' for p, net in pm.items())})" for kc, pm in d["insts"]) + ".")
    if lib_col:
        lib_typ, lib_slow = (Path(KIT_LIBS[x]).name for x in ("typ", "slow"))
        out += ["- **kit Liberty** (reference only, not like for like): the first table point",
                f"  (18.6 ps, 1 fF) of the kit's `{lib_typ}` (25 C, against our 27 C) and",
                f"  `{lib_slow}`; its internal power is not the supply energy measured here,",
                "  so energy is left out."]
    out += ["", "Arcs (side inputs held, from " + m["arc_source"] + "): " + "; ".join(
        f"{a['in']} -> {a['out']}" + (f" at {', '.join(f'{p}={v}' for p, v in a['side'].items())}" if a["side"] else "")
        + arc_note(a) for a in m["arcs"]) + ".", "",
        "Area is the LEF SIZE (ours: the cell's LEF; a kit netlist: the sum of its kit cells' LEF SIZEs)."]
    if m.get("state"):
        out += ["A state-holding cell's arc has the output edges of our Liberty only; a pulse on the inputs named",
                f"({PHASE_TEL / 2 * 1e9:g} ns) first sets the state it starts from, the arc's input rises {PHASE_TEL * 1e9:g} ns after the pulse",
                f"began and falls {PHASE_TEL * 1e9:g} ns later. Leakage of each state the cell can hold (inputs and outputs), reached",
                "by a DC sweep from inputs that set the state to the state's own inputs."]
    if not m["tel"]:
        out += ["Supply energy per input edge: the copy's supply over that edge's phase",
                f"({PHASE * 1e9:g} ns, leakage and load included)."]
    if len(m["arcs"]) == 1:
        out += ["Delay per area is the mean of the rise and fall delays over the area, ours over the extracted kit cell."]
    if m.get("kind") == "encoder":
        ck, ckd = m["clocks"]
        out += [f"TEL cycle: {ck} and {ckd} low (precharge, every output low), {ck} rises {TEL_EVAL * 1e9:g} ns into the cycle",
                f"and {ckd} {TEL_GAP * 1e12:g} ps later (evaluation), both high (post-evaluation), both fall at {TEL_PRE * 1e9:g} ns;",
                f"the data inputs hold the datum, changed {TEL_DATA * 1e9:g} ns into a cycle; {TEL_CYCLE * 1e9:g} ns a cycle,",
                "a cycle of the previous datum then one of the datum, figures of the second.",
                "Supply energy per TEL cycle: the copy's supply over that cycle. Output rail gap: the late output",
                f"rail's 50 % rise after the early one's, against the {TEL_GAP * 1e12:g} ps {ck}-to-{ckd} gap; t_eval loss is",
                f"the largest |{TEL_GAP * 1e12:g} ps - gap| over the cycles.",
                f"Rail delay match: per datum, |{ck} rise to the first rail's rise - {ckd} rise to the second rail's",
                "rise|, from the arc rows (no ratio: a difference); the largest over the data is the goal's figure."]
    elif m.get("kind") == "decoder":
        out += [f"TEL cycle: all rails low (precharge), the first rail of a pair rises {TEL_EVAL * 1e9:g} ns into the cycle and",
                f"the other {TEL_GAP * 1e12:g} ps later (evaluation), all high (post-evaluation), all fall at",
                f"{TEL_PRE * 1e9:g} ns; {TEL_CYCLE * 1e9:g} ns a cycle, a cycle of the previous rail order then one of the order",
                "(the latch starting in the state the previous order sets), figures of the second, each output checked",
                "to hold the decoded value at the end of evaluation.",
                "Supply energy per TEL cycle: the copy's supply over that cycle."]
    elif m["tel"]:
        out += [f"TEL cycle: all rails low (precharge), the datum rails rise {TEL_EVAL * 1e9:g} ns into the cycle and",
                f"the complement rails {TEL_GAP * 1e12:g} ps later (evaluation), all high (post-evaluation), all fall at",
                f"{TEL_PRE * 1e9:g} ns; {TEL_CYCLE * 1e9:g} ns a cycle, {TEL_CYCLES} cycles of the same datum, figures of the last.",
                "Supply energy per TEL cycle: the copy's supply over that cycle. Output rail gap: the late output",
                f"rail's 50 % rise after the early one's, against the {TEL_GAP * 1e12:g} ps input gap; t_eval loss is",
                f"the largest |{TEL_GAP * 1e12:g} ps - gap| over the data."]
    if m["typ"]["ours"].get("checks"):
        out += ["Timing checks (setup, hold): our Liberty's first table point (18.6 ps on both pins), typ and slow,",
                "read, not measured by this bench: the kit netlists have no such figure."]
    out += ["Arc delay ratio: the largest of ours over the kit netlist's delay, over both output edges of every",
            "arc the kit netlist has (`-`: its output does not follow that input).", ""]
    out += [f"![layout]({cell}.png)", "", "| " + " | ".join(head) + " |",
            "| --- | --- | " + " | ".join("---:" for _ in head[2:]) + " |"]

    def row(label, corner, o, ks, lib=None, digits=2, ratio=True):
        cells = [label, corner, fmt(o, digits)]
        for kv in ks:
            cells += [fmt(kv, digits), fmt(o / kv if ratio and o is not None and kv else None, 3)]
        if lib_col:
            cells.append(fmt(lib))
        out.append("| " + " | ".join(cells) + " |")

    a = m["area_um2"]
    row("area (um2)", "-", a["ours"], [a[n] for _, n in cols], digits=4)
    for corner in CORNERS:
        r = m[corner]
        lib = r.get("kit_liberty")
        for label, unit, get in arc_rows(m):
            row(f"{label} ({unit})", corner, get(r["ours"]), [get(r[n]) if n in r else None for _, n in cols],
                get(lib) if lib and unit == "ps" else None)
        # a difference of delays: no ratio (of two small differences it says nothing)
        for rm in m.get("rail_match", []):
            row(f"{rail_label(m, rm)} (ps)", corner, rail_gap(m, rm, r["ours"]), [rail_gap(m, rm, r[n]) for _, n in cols],
                ratio=False)
        if m.get("rail_match"):
            row(f"{RAIL_MATCH} (ps)", corner, rail_match(m, r["ours"]), [rail_match(m, r[n]) for _, n in cols],
                ratio=False)
        for ch in r["ours"].get("checks", []):
            for e in ("rise", "fall"):
                row(f"{check_label(ch, e)} (ps)", corner, ch[f"{e}_ps"], [None for _ in cols])
        keys = list(r["ours"]["leak_pW"])
        if len(keys) <= 4:
            for key in keys:
                row(f"leakage, {state_label(m, key)} (pW)", corner, r["ours"]["leak_pW"][key],
                    [r[n]["leak_pW"][key] for _, n in cols], lib["leak_pW"].get(key) if lib else None)
        what = "states" if m.get("state") else "input states"
        row(f"leakage, mean over the {len(keys)} {what} (pW)", corner, r["ours"]["leak_mean_pW"],
            [r[n]["leak_mean_pW"] for _, n in cols], lib.get("leak_mean_pW") if lib else None)
        if m["tel"]:
            tel = r["ours"]["tel"]
            for t, d in enumerate(tel):
                row(f"supply energy per TEL cycle, {d['datum']} (fJ)", corner, d["energy_fJ"],
                    [r[n]["tel"][t]["energy_fJ"] for _, n in cols])
            what = "data" if m.get("kind", "gate") == "gate" else "cycles"
            row(f"supply energy per TEL cycle, mean over the {len(tel)} {what} (fJ)", corner, mean_e(r["ours"]),
                [mean_e(r[n]) for _, n in cols])
            for t, d in enumerate(tel):
                for pair in d["gap_ps"]:
                    row(f"output rail gap {pair}, {d['datum']} (ps)", corner, d["gap_ps"][pair],
                        [r[n]["tel"][t]["gap_ps"][pair] for _, n in cols])
            if any(d["gap_ps"] for d in tel):
                row(f"{TEVAL_LOSS} (ps)", corner, teval_loss(r["ours"]), [teval_loss(r[n]) for _, n in cols])
    for corner in CORNERS:
        r = m[corner]
        cells = [ARC_RATIO, corner, ""]
        for _, n in cols:
            cells += ["", fmt(arc_ratio(r["ours"], r[n]), 3)]
        out.append("| " + " | ".join(cells + ([""] if lib_col else [])) + " |")
    if len(m["arcs"]) == 1 and single:
        n = cols[0][1]
        for corner in CORNERS:
            dpa = delay_per_area(m[corner]["ours"]["arcs"][0], a["ours"], m[corner][n]["arcs"][0], a[n])
            out.append("| " + " | ".join([DPA, corner, "", "", f"{dpa:.3f}"] + ([""] if lib_col else [])) + " |")
    out += ["", "Typical corner: mos_tt, 1.20 V, 27 C. Slow corner: mos_ss, 1.08 V, 125 C.", ""]
    return "\n".join(out)


def arc_note(a):
    """A state-holding cell's arc: its edges and the state it starts from."""
    if "pulse" not in a:
        return ""
    e = " and ".join(f"{a['out']} {x}" for x in a["edges"])
    how = f", set by a {' '.join(a['pulse'])} pulse" if a["pulse"] else ""
    return f" ({e} only, from {a['out']}={a['from']}{how})"


def rail_label(m, rm):
    a1, a2 = m["arcs"][rm["first"]], m["arcs"][rm["second"]]
    return (f"rail delay match, {rm['datum']}: {a1['in']} rise to {a1['out']} rise vs "
            f"{a2['in']} rise to {a2['out']} rise")


def rail_gap(m, rm, r):
    d1, d2 = (r["arcs"][rm[k]]["delay_rise_ps"] for k in ("first", "second"))
    return None if d1 is None or d2 is None else abs(d1 - d2)


def rail_match(m, r):
    v = [rail_gap(m, rm, r) for rm in m["rail_match"]]
    return None if None in v else max(v)


def check_label(ch, e):
    kind, edge = CHECK.fullmatch(ch["type"]).group(1).split("_")
    rel_e = "rise" if edge == "rising" else "fall"
    return (f"{kind}, {ch['pin']} {e} {'before' if kind == 'setup' else 'after'} {ch['related']} {rel_e} "
            f"(our Liberty, first point)")


def fmt(v, digits=2):
    return "-" if v is None else f"{v:.{digits}f}"


def mean_e(r):
    return sum(d["energy_fJ"] for d in r["tel"]) / len(r["tel"])


def teval_loss(r):
    return max(abs(TEL_GAP * 1e12 - g) for d in r["tel"] for g in d["gap_ps"].values())


def arc_ratio(o, kv):
    """Largest ours / kit delay over arcs and output edges, over the arcs the kit
    netlist has (its output follows that input); None if it has none."""
    vals = [o["arcs"][j][k] / kv["arcs"][j][k] for j in range(len(o["arcs"]))
            for k in ("delay_rise_ps", "delay_fall_ps") if kv["arcs"][j][k] and o["arcs"][j][k] is not None]
    return max(vals) if vals else None


def delay_per_area(o, a, kv, ka):
    return ((o["delay_rise_ps"] + o["delay_fall_ps"]) / 2 / a) / ((kv["delay_rise_ps"] + kv["delay_fall_ps"]) / 2 / ka)


class ReportError(ValueError):
    """A report whose table does not read back: no table, a row of another width, a
    figure that is not a number."""


def parse(md):
    """The report's table back: {(figure without unit, corner): {column: value or None}}.
    A report without the table, a row cut short or of other cells than the header's,
    or a figure that is not a number is a ReportError (never a row left out)."""
    vals, head = {}, None
    for n, line in enumerate(md.splitlines(), 1):
        if not line.startswith("|"):
            continue
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if c[:3] == ["figure", "corner", "ours"]:
            head = c
            continue
        if head is None:
            continue
        if len(c) != len(head) or not line.rstrip().endswith("|"):
            raise ReportError(f"line {n}: {len(c)} cells, the header has {len(head)}: '{line[:80]}'")
        if set("".join(c)) <= set("-: "):
            continue
        name = re.sub(r" \((ps|fJ|pW|um2)\)$", "", c[0])
        try:
            vals[(name, c[1])] = {h: (None if x in ("", "-") else float(x)) for h, x in zip(head[2:], c[2:])}
        except ValueError:
            raise ReportError(f"line {n}: a figure is not a number: '{line[:80]}'")
    if head is None:
        raise ReportError("no table (no '| figure | corner | ours |' header)")
    return vals


def parse_dpa(md):
    """Delay per area, ours over the extracted kit cell, by corner."""
    return {corner: v["ours / kit"] for (name, corner), v in parse(md).items() if name == DPA}


def parse_ratio(md, column):
    """The arc delay ratio against one kit netlist (its column header), by corner."""
    return {corner: v[f"ours / {column}"] for (name, corner), v in parse(md).items() if name == ARC_RATIO}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--out")
    ap.add_argument("--rundir", default=None)
    ap.add_argument("--json")
    ap.add_argument("--netlist", help="our parasitic netlist (default build/views/CELL/CELL.pex.spice)")
    ap.add_argument("--kit-views", help="folder of extracted kit cells KITCELL/KITCELL.pex.spice "
                                        "(default build/views/kit)")
    a = ap.parse_args()
    if a.cell not in cellspec.cells():
        die(f"unknown cell '{a.cell}' (no cells/{a.cell}/ with {a.cell}.mag and spec.tcl)")
    rundir = Path(a.rundir) if a.rundir else ROOT / "run" / "report" / a.cell
    m = measure(a.cell, rundir, a.netlist, a.kit_views)
    text = render(m)
    out = Path(a.out) if a.out else ROOT / "reports" / f"{a.cell}.md"
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    if a.json:
        Path(a.json).write_text(json.dumps(m, indent=1))
    print(f"report: wrote {show(out)}")


if __name__ == "__main__":
    main()
