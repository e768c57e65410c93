#!/usr/bin/env python3
"""Routed TEL chain: the TEL path of the test block (block/) at transistor level
on the flow's extracted wires, beside the pre-route bench of checks/margin.py.

    block_spice.py [--work run/block] [--spec block/spec.tcl] [--verilog F] [--spef F]
                   [--corner typ|slow ...] [--routed-only] [--resolution-ps PS]
                   [--netlist CELL=PATH ...] [--jobs N] [--report FILE] [--json FILE]
                   [--png FILE] [--rundir DIR]

The block holds the chain of chain/tel_chain.v under the chain's own instance
names (the manifest <work>/gen/manifest.json names the chain, its instances
and roles). Conditions: the block's spec corners (block/spec.tcl), each at the
temperature and supply of our Liberty of that corner (nom_temperature,
nom_voltage), which must be a corner and temperature of margin.py.

At each condition two decks, both margin.py's chain_deck (17 de Bruijn
cycles, Q right per cycle, rails settled, the rail gap at the decoder, t_eval,
the decoder's resolution by margin.py's own function), judged by margin.py's
rules:
  pre-route  margin.py's deck as it stands (the wire estimate), run fresh;
  routed     every wire the flow's: from <results>/6_final.v each chain
             instance pin's net, from 6_final.spef (OpenRCX) that net's RC
             network (*RES, ground *CAP), the pin on its own node (inst:pin).
             A coupling cap between two nets of the deck stays a coupling cap;
             one to any other net goes to ground at our node (that net is not
             simulated). Load pins on a deck net of an instance not in the deck
             (the capture flop's D) get their pin capacitance from the Liberty
             of the corner (the kit's for kit cells, ours for ours).
             Sources: each data input an ideal source at its net's driver node
             (the launch flop's Q); the clock an ideal source at the driver of
             the nearest net that feeds every TEL clock pin: when the clock tree
             splits the chain's CK over several nets (one leaf buffer each), the
             non-inverting buffers back to where they meet are simulated on the
             kit's spice netlist, their nets with their RC. Probes: t_eval at
             the delay instance's pins, the rail gap at the decoder's pins, Q at
             the decoder's output pin. The resolution's Q load: the Q net's
             whole SPEF capacitance plus those pin caps.
Gate: every run's Q right in every cycle, rails settled, margin > 0.

MF as routed: for each TEL output pair of each chain instance (cellspec tel()),
the capacitance each rail drives: the SPEF total of its net (wire, coupling
included) and wire + the input pin caps of its loads (Liberty of the corner);
MF = larger / smaller per pair.

Exit: 0 pass, 1 a run fails the gate, 2 bad input (missing or inconsistent
flow results, an unknown corner), a deck ngspice cannot run, or nokit.
"""
import argparse
import concurrent.futures
import json
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_report  # noqa: E402
import cellspec  # noqa: E402
import libcompare  # noqa: E402
import margin  # noqa: E402
from block_spec import load_spec, tools_on_path  # noqa: E402
from common import ROOT, GateError, fresh_run_dir, kit_root, read_netlist  # noqa: E402

TOOL = "block_spice"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib"
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CLOCK_WALK = 8         # buffers followed back from a clock pin at most (count-limited)
R_MIN = 1e-3           # ohm: a zero resistor of the SPEF becomes this (ngspice refuses 0)


class BadInput(GateError):
    pass


# --- the flow's parasitics (SPEF) ------------------------------------------------------
UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6,
         "OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}


def spef_name(s):
    """A SPEF name without its escapes (launch\\[0\\] -> launch[0])."""
    return re.sub(r"\\(.)", r"\1", s)


def parse_spef(path):
    """{"nets": {net: {"total": F, "conn": {node: (dir, cell)}, "nodes": set, "ground": [(node, F)],
    "couple": [(node, other, F)], "res": [(a, b, ohm)]}}, "owner": {node: net}} with names unescaped
    and the name map applied; a node is inst:pin, net:k or a port."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise BadInput(f"cannot read SPEF {path}: {e.strerror}")
    if not text.startswith("*SPEF"):
        raise BadInput(f"{path} is not a SPEF file")
    div = re.search(r"^\*DELIMITER\s+(\S)", text, re.M)
    delim = div.group(1) if div else ":"
    unit = {}
    for k in ("C_UNIT", "R_UNIT"):
        m = re.search(rf"^\*{k}\s+([\d.eE+-]+)\s+(\w+)", text, re.M)
        if not m or m.group(2).upper() not in UNITS:
            raise BadInput(f"{path}: no usable *{k}")
        unit[k] = float(m.group(1)) * UNITS[m.group(2).upper()]
    names = {}
    mm = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)", text, re.M | re.S)
    if mm:
        for line in mm.group(1).splitlines():
            w = line.split()
            if len(w) == 2 and w[0].startswith("*"):
                names[w[0]] = spef_name(w[1])

    def node(tok):
        head, sep, tail = tok.partition(delim)
        head = names.get(head, spef_name(head)) if head.startswith("*") else spef_name(head)
        return head + (delim + spef_name(tail) if sep else "")
    nets = {}
    for dm in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$(.*?)^\*END\s*$", text, re.M | re.S):
        net = node(dm.group(1))
        d = {"total": float(dm.group(2)) * unit["C_UNIT"], "conn": {}, "nodes": set(), "ground": [],
             "couple": [], "res": []}
        sect = None
        for line in dm.group(3).splitlines():
            w = line.split()
            if not w:
                continue
            if w[0] in ("*CONN", "*CAP", "*RES", "*INDUC"):
                sect = w[0]
                continue
            try:
                if sect == "*CONN" and w[0] in ("*I", "*P"):
                    n = node(w[1])
                    cell = w[w.index("*D") + 1] if "*D" in w else None
                    # a net's driver: an instance output, or an input port of the design
                    d["conn"][n] = (w[2], cell, (w[0] == "*I") == (w[2] == "O"))
                    d["nodes"].add(n)
                elif sect == "*CAP" and len(w) == 3:
                    d["ground"].append((node(w[1]), float(w[2]) * unit["C_UNIT"]))
                    d["nodes"].add(node(w[1]))
                elif sect == "*CAP" and len(w) == 4:
                    d["couple"].append((node(w[1]), node(w[2]), float(w[3]) * unit["C_UNIT"]))
                elif sect == "*RES" and len(w) == 4:
                    a, b = node(w[1]), node(w[2])
                    d["res"].append((a, b, float(w[3]) * unit["R_UNIT"]))
                    d["nodes"] |= {a, b}
            except (ValueError, IndexError):
                raise BadInput(f"{path}: net {net}: cannot read '{line.strip()}'")
        # an internal node of this net (net:k) named only in a coupling line is still ours
        for a, b, _ in d["couple"]:
            for x in (a, b):
                if x.startswith(net + delim):
                    d["nodes"].add(x)
        nets[net] = d
    if not nets:
        raise BadInput(f"{path}: no *D_NET")
    started = len(re.findall(r"^\*D_NET\s", text, re.M))
    if started != len(nets):
        raise BadInput(f"{path}: {started - len(nets)} of {started} *D_NET sections unread (no *END: cut short?)")
    owner = {}
    for net, d in nets.items():
        for n in d["nodes"]:
            owner.setdefault(n, net)
    return {"nets": nets, "owner": owner, "delim": delim, "path": str(path)}


# --- Liberty -------------------------------------------------------------------------
_LIB_CACHE = {}


def liberty_cell(path, cell):
    """{pin: {"dir", "cap" F, "function"}} of one cell of a Liberty file, or None without it."""
    key = (str(path), cell)
    if key in _LIB_CACHE:
        return _LIB_CACHE[key]
    text = _LIB_CACHE.get(str(path))
    if text is None:
        text = _LIB_CACHE[str(path)] = Path(path).read_text()
    um = re.search(r"capacitive_load_unit\s*\(\s*([\d.eE+-]+)\s*,\s*(\w+)\s*\)", text)
    if not um or um.group(2).upper() not in UNITS:
        raise BadInput(f"{path}: no capacitive_load_unit")
    scale = float(um.group(1)) * UNITS[um.group(2).upper()]
    m = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
    if not m:
        _LIB_CACHE[key] = None
        return None
    depth, i = 1, m.end()
    while depth and i < len(text):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    try:
        g = libcompare.parse("library (x) { " + text[m.start():i] + " }").groups[0]
    except (ValueError, IndexError) as e:
        raise BadInput(f"{path}: cell {cell}: {e}")
    pins = {}
    for p in g.groups:
        if p.kind == "pin":
            cap = p.attr("capacitance")
            fn = p.attr("function")
            pins[p.args[0]] = {"dir": (p.attr("direction") or ["?"])[0],
                               "cap": float(cap[0]) * scale if cap else 0.0,
                               "function": fn[0] if fn else None}
    _LIB_CACHE[key] = pins
    return pins


def lib_attr(path, name):
    m = re.search(rf"^\s*{name}\s*:\s*([\d.eE+-]+)\s*;", Path(path).read_text(), re.M)
    return float(m.group(1)) if m else None


# --- inputs: spec, manifest, flow results ---------------------------------------------------
def spec_corners(spec_path, only):
    """([(spec corner, margin corner, temp C, kit Liberty, our Liberty)], clock period ps) of block/spec.tcl."""
    spec = load_spec(spec_path)
    try:
        period = round(float(spec["clock"]["period"]) * 1000)
    except (KeyError, TypeError, ValueError):
        raise BadInput(f"{spec_path}: no clock period")
    if period <= 0 or period % 4:
        raise BadInput(f"{spec_path}: clock period {period} ps: want a positive multiple of 4 ps")
    kit = kit_root()
    out = []
    for name, cs in spec["corners"].items():
        if only and name not in only:
            continue
        lib = cs.get("liberty", {})
        kit_lib = kit / KIT_LIB / lib.get("kit", "?")
        our_lib = ROOT / "lib" / lib.get("cell", "?")
        if not kit_lib.is_file():
            raise GateError(f"nokit: no kit Liberty $PDK_ROOT/ihp-sg13g2/{KIT_LIB}/{lib.get('kit')}")
        if not our_lib.is_file():
            raise BadInput(f"spec corner {name}: no Liberty lib/{lib.get('cell')} (run `make corners`)")
        temp, volt = lib_attr(our_lib, "nom_temperature"), lib_attr(our_lib, "nom_voltage")
        if name not in margin.CORNERS or temp is None or int(temp) not in margin.TEMPS \
                or volt is None or abs(volt - margin.CORNERS[name][1]) > 1e-6:
            raise BadInput(f"spec corner {name}: lib/{our_lib.name} ({temp} C, {volt} V) is not a condition "
                           "of margin.py")
        out.append((name, name, int(temp), kit_lib, our_lib))
    if only and sorted(only) != sorted(c[0] for c in out):
        raise BadInput(f"unknown corner in {only} (the spec has {', '.join(spec['corners'])})")
    if not out:
        raise BadInput(f"{spec_path}: no corners")
    return out, period


def load_manifest(work):
    f = Path(work) / "gen" / "manifest.json"
    try:
        m = json.loads(f.read_text())
    except OSError:
        raise BadInput(f"no manifest {f} (run the block flow: make -C block)")
    except ValueError as e:
        raise BadInput(f"manifest {f}: {e}")
    if "tel" not in m or "instances" not in m["tel"] or "design" not in m:
        raise BadInput(f"manifest {f} has no TEL path (tel.instances)")
    return m


# --- the routed deck ------------------------------------------------------------------------
class Routed:
    """The chain as routed: each pin's net and node, the sources, the clock buffers (corner-free);
    hook() gives one corner's deck (the Liberty pin caps differ by corner)."""

    def __init__(self, cfg, verilog, spef, kit, kit_lib):
        self.cfg, self.kit, self.kit_lib = cfg, kit, kit_lib     # kit_lib: to tell buffers (any corner)
        self.v = read_netlist(verilog)
        self.s = parse_spef(spef)
        self.vpath, self.spath = str(verilog), str(spef)
        chain, role = cfg["chain"], cfg["role"]
        self.chain_insts = {inst: cell for cell, inst, _ in chain["insts"]}
        # each chain pin: its net in 6_final.v, its node in that net's SPEF section
        self.pin_net = {}
        for cell, inst, pins in chain["insts"]:
            if inst not in self.v:
                raise BadInput(f"{verilog}: no instance {inst} of the chain")
            vcell, vp = self.v[inst]
            if vcell != cell:
                raise BadInput(f"{verilog}: instance {inst} is a {vcell}, the chain's a {cell}")
            for pin in pins:
                net = vp.get(pin)
                if net is None:
                    raise BadInput(f"{verilog}: {inst}/{pin} is not connected")
                self.node_of(net, inst, pin)
                self.pin_net[(inst, pin)] = net
        # data inputs: one net each, the ideal source at its driver's node
        self.sources, self.deck_nets = {}, set(self.pin_net.values())
        for p in role["data"]:
            nets = {self.pin_net[(i, pin)] for c, i, ps in chain["insts"] for pin, n in ps.items() if n == p}
            if len(nets) != 1:
                raise BadInput(f"chain input {p} is on {len(nets)} routed nets ({', '.join(sorted(nets))}), want one")
            net = nets.pop()
            self.sources[p] = self.driver(net)
        # the clock: back through buffers to the nearest net feeding every clock pin
        clk = role["clock"]
        leaves = sorted({self.pin_net[(i, pin)] for c, i, ps in chain["insts"] for pin, n in ps.items() if n == clk})
        paths = {n: self.clock_path(n) for n in leaves}
        common = clock_meet(paths, leaves)
        self.clock_nets = sorted({n for p in paths.values() for n in p[:p.index(common) + 1]})
        self.clock_root = common
        self.buffers = []
        for n in self.clock_nets:
            if n != common:
                inst, pin = self.driver_pin(n)
                cell, vp = self.v[inst]
                self.buffers.append((inst, cell, vp))
        self.deck_nets |= set(self.clock_nets)
        self.sources[clk] = self.driver(common)
        self.deck_insts = set(self.chain_insts) | {b[0] for b in self.buffers}
        for net in sorted(self.deck_nets):
            self.connected(net)
        self.names = {}

    # -- lookups
    def net(self, net):
        if net not in self.s["nets"]:
            raise BadInput(f"net {net} is not in the SPEF {self.spath}")
        return self.s["nets"][net]

    def node_of(self, net, inst, pin):
        n = f"{inst}{self.s['delim']}{pin}"
        if n not in self.net(net)["conn"]:
            raise BadInput(f"{inst}/{pin}: on net {net} in {self.vpath}, but not a pin of that net in the SPEF")
        return n

    def driver_pin(self, net):
        drv = [n for n, (_, _, drives) in self.net(net)["conn"].items() if drives]
        if len(drv) != 1:
            raise BadInput(f"net {net}: {len(drv)} drivers in the SPEF, want one")
        inst, _, pin = drv[0].partition(self.delim())
        return inst, pin

    def driver(self, net):
        inst, pin = self.driver_pin(net)
        return f"{inst}{self.delim()}{pin}" if pin else inst

    def delim(self):
        return self.s["delim"]

    def clock_path(self, net):
        """[net, its driver's input net, ...] through non-inverting one-input buffers."""
        path = [net]
        for _ in range(CLOCK_WALK):
            inst, pin = self.driver_pin(path[-1])
            if not pin or inst not in self.v or inst in self.chain_insts:
                break
            cell, vp = self.v[inst]
            lib = liberty_cell(self.kit_lib, cell)
            ins = [p for p, d in (lib or {}).items() if d["dir"] == "input"]
            outs = [p for p, d in (lib or {}).items() if d["dir"] == "output"]
            if len(ins) != 1 or outs != [pin] or (lib[pin]["function"] or "").strip('"() ') != ins[0]:
                break
            if vp.get(ins[0]) is None:
                raise BadInput(f"{self.vpath}: {inst}/{ins[0]} is not connected")
            path.append(vp[ins[0]])
        return path

    def connected(self, net):
        """Every pin of a deck net reachable from its driver through its resistors."""
        d = self.net(net)
        adj = {}
        for a, b, _ in d["res"]:
            adj.setdefault(a, set()).add(b)
            adj.setdefault(b, set()).add(a)
        start = self.driver(net)
        seen, todo = {start}, [start]
        while todo:
            for y in adj.get(todo.pop(), ()):
                if y not in seen:
                    seen.add(y)
                    todo.append(y)
        lost = sorted(n for n in d["conn"] if n not in seen)
        if lost:
            raise BadInput(f"SPEF net {net}: pins {', '.join(lost)} not connected to its driver by *RES")

    def sp(self, n):
        """The SPICE node of a SPEF node (unique without regard to case: ngspice folds it)."""
        if n not in self.names:
            base = "r_" + re.sub(r"[^A-Za-z0-9]", "_", n).lower()
            name, k = base, 1
            while name in self.names.values():
                k += 1
                name = f"{base}_{k}"
            self.names[n] = name
        return self.names[n]

    # -- the deck of one corner
    def hook(self, kit_lib, our_lib):
        """margin.chain_deck's "routed" dict and the Q load of the resolution runs (F)."""
        cfg, role = self.cfg, self.cfg["role"]
        el, stats = [], {"R": 0, "Cg": 0, "Cc_kept": 0, "Cc_ground": 0, "Cc_ground_F": 0.0, "pins": []}
        seen_cc = {}
        for net in sorted(self.deck_nets):
            d = self.net(net)
            el.append(f"* net {net}: SPEF total {d['total'] * 1e15:.4f} fF")
            for a, b, r in d["res"]:
                stats["R"] += 1
                el.append(f"R{stats['R']} {self.sp(a)} {self.sp(b)} {max(r, R_MIN):.6g}")
            for a, c in d["ground"]:
                if c > 0:
                    stats["Cg"] += 1
                    el.append(f"Cg{stats['Cg']} {self.sp(a)} 0 {c:.6e}")
            for a, b, c in d["couple"]:
                if c <= 0:
                    continue
                mine, other = (a, b) if a in d["nodes"] else (b, a)
                onet = self.s["owner"].get(other)
                if onet in self.deck_nets and onet != net:
                    key = tuple(sorted((mine, other)))
                    if key in seen_cc:
                        continue        # listed under both nets: one capacitor
                    seen_cc[key] = c
                    stats["Cc_kept"] += 1
                    el.append(f"Cc{stats['Cc_kept']} {self.sp(mine)} {self.sp(other)} {c:.6e}")
                else:
                    stats["Cc_ground"] += 1
                    stats["Cc_ground_F"] += c
                    el.append(f"Ccg{stats['Cc_ground']} {self.sp(mine)} 0 {c:.6e} $ to {onet or other}")
            # load pins of instances outside the deck: their Liberty pin capacitance
            for n, (_, cell, drives) in sorted(d["conn"].items()):
                inst, _, pin = n.partition(self.delim())
                if inst in self.deck_insts or not pin or n == self.driver(net):
                    continue
                if drives:
                    raise BadInput(f"net {net}: {n} drives it from outside the simulated path")
                cap = self.pin_cap(cell or self.v.get(inst, ("?",))[0], pin, kit_lib, our_lib)
                stats["pins"].append((net, n, cap))
                el.append(f"Cpin{len(stats['pins'])} {self.sp(n)} 0 {cap:.6e} $ {cell} {pin}")
        kit_spice = self.kit / KIT_SPICE
        includes = []
        if self.buffers:
            if not kit_spice.is_file():
                raise GateError(f"nokit: no $PDK_ROOT/ihp-sg13g2/{KIT_SPICE}")
            includes.append(f".include {kit_spice}")
            for inst, cell, vp in self.buffers:
                el.append(f"Xb_{re.sub(r'[^A-Za-z0-9]', '_', inst)} "
                          + " ".join(self.port_node(inst, cell, p, vp) for p in kit_ports(kit_spice, cell))
                          + f" {cell}")
        pins = {inst: {p: self.sp(self.node_of(self.pin_net[(inst, p)], inst, p))
                       for p in ps} for _, inst, ps in cfg["chain"]["insts"]}
        dec, dly = role["decoder"], role["dly"]
        dly_cell = self.chain_insts[dly]
        dly_in = cellspec.inputs(dly_cell)[0]
        dly_out = cellspec.outputs(dly_cell)[0]
        dpin, dnpin = cfg["decoder_pins"]
        probes = {role["clock"]: pins[dly][dly_in], role["ckd"]: pins[dly][dly_out],
                  role["d"]: pins[dec][dpin], role["dn"]: pins[dec][dnpin], role["out"]: pins[dec][cfg["decoder_out"]]}
        sources = {p: self.sp(n) for p, n in self.sources.items()}
        qnet = self.pin_net[(dec, cfg["decoder_out"])]
        q_cap = self.net(qnet)["total"] + sum(c for n, _, c in stats["pins"] if n == qnet)
        return {"pins": pins, "sources": sources, "probes": probes, "elements": el, "includes": includes}, \
            q_cap, stats

    def port_node(self, inst, cell, port, vp):
        if port in ("VDD", "VPWR"):
            return "vdd"
        if port in ("VSS", "VGND"):
            return "vss"
        if port not in vp:
            raise BadInput(f"{self.vpath}: {inst} ({cell}) has no net on {port}")
        return self.sp(self.node_of(vp[port], inst, port))

    def pin_cap(self, cell, pin, kit_lib, our_lib):
        lib = our_lib if cell in cellspec.cells() else kit_lib
        p = (liberty_cell(lib, cell) or {}).get(pin)
        if p is None:
            raise BadInput(f"no pin {cell}/{pin} in {Path(lib).name}")
        return p["cap"]

    def rail_table(self, libs):
        """MF as routed: [{inst, pair, nets, wire F, loaded {corner: F}}] for each TEL output pair."""
        rows = []
        for cell, inst, pins in self.cfg["chain"]["insts"]:
            for pair in (cellspec.tel(cell) or {}).get("outputs") or []:
                r = {"inst": inst, "cell": cell, "pair": list(pair), "nets": [], "wire": [], "loaded": {}}
                for p in pair:
                    net = self.pin_net[(inst, p)]
                    r["nets"].append(net)
                    r["wire"].append(self.net(net)["total"])
                for corner, (kit_lib, our_lib) in libs.items():
                    tot = []
                    for net, w in zip(r["nets"], r["wire"]):
                        loads = [(i, p) for i, (c, vp) in sorted(self.v.items()) for p, n in vp.items()
                                 if n == net and (i, p) != self.driver_pin(net)]
                        tot.append(w + sum(self.pin_cap(self.v[i][0], p, kit_lib, our_lib) for i, p in loads))
                    r["loaded"][corner] = tot
                r["mf_wire"] = mf_of(r["wire"])
                r["mf"] = {c: mf_of(v) for c, v in r["loaded"].items()}
                if None in r["mf"].values():
                    raise BadInput(f"{inst} {'/'.join(pair)}: a rail with no capacitance as routed")
                rows.append(r)
        return rows


def clock_meet(paths, leaves):
    """The nearest net on every leaf's clock path (clock_path), or BadInput."""
    common = next((n for n in paths[leaves[0]] if all(n in p for p in paths.values())), None)
    if common is None:
        raise BadInput(f"the clock nets {', '.join(leaves)} meet at no net within {CLOCK_WALK} buffers")
    return common


def kit_ports(spice, cell):
    text = re.sub(r"\n\+", " ", Path(spice).read_text(errors="replace"))
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)", text, re.M | re.I)
    if not m:
        raise BadInput(f"no .subckt {cell} in the kit's spice netlist")
    return [x for x in m.group(1).split() if "=" not in x]


# --- running -----------------------------------------------------------------------------
def run_task(args):
    mode, cfg, corner, temp = args
    r = margin.run_condition((cfg, corner, temp))
    r["mode"] = mode
    return r


def parser():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", default=str(ROOT / "run" / "block"), help="the flow's WORK_HOME (default run/block)")
    ap.add_argument("--spec", default=str(ROOT / "block" / "spec.tcl"))
    ap.add_argument("--verilog", default=None, help="this netlist for <results>/6_final.v")
    ap.add_argument("--spef", default=None, help="this SPEF for <results>/6_final.spef")
    ap.add_argument("--corner", action="append", help="spec corners to run (default all)")
    ap.add_argument("--routed-only", action="store_true", help="run the routed deck only, not the pre-route one")
    ap.add_argument("--resolution-ps", type=float, default=None,
                    help="take this decoder resolution instead of measuring it (both decks)")
    ap.add_argument("--netlist", action="append", help="CELL=PATH: this netlist for CELL (as margin.py)")
    ap.add_argument("--jobs", type=int, default=None, help="runs at once (default NUM_CORES, at most 2)")
    ap.add_argument("--report", default=None, help="write the markdown report here")
    ap.add_argument("--png", default=None, help="with --report: the layout picture here (default beside it)")
    ap.add_argument("--json", default=None, help="write the figures as JSON here")
    ap.add_argument("--rundir", default=None)
    return ap


def setup(a):
    kit = kit_root()
    tools_on_path("tclsh", "ngspice")
    for f in ("libs.tech/ngspice/models/cornerMOSlv.lib", "libs.tech/ngspice/osdi/psp103.osdi"):
        if not (kit / f).is_file():
            raise GateError(f"nokit: no $PDK_ROOT/ihp-sg13g2/{f}")
    work = Path(a.work).resolve()
    manifest = load_manifest(work)
    results = work / "results" / PLATFORM / manifest["design"] / VARIANT
    verilog = Path(a.verilog) if a.verilog else results / "6_final.v"
    spef = Path(a.spef) if a.spef else results / "6_final.spef"
    for f, what in ((verilog, "netlist"), (spef, "SPEF")):
        if not f.is_file():
            raise BadInput(f"no {what} {f} (run the block flow: make -C block)")
    conds, period = spec_corners(a.spec, a.corner)
    chain_path = (ROOT / manifest["tel"].get("chain", "chain/tel_chain.v")).resolve()
    if a.jobs is not None and a.jobs < 1:
        raise BadInput("--jobs must be at least 1")
    rundir = fresh_run_dir(a.rundir, "block_spice", "run")
    margv = ["--chain", str(chain_path), "--rundir", str(rundir / "pre"), "--corner", conds[0][1],
             "--temp", str(conds[0][2])]
    if a.resolution_ps is not None:
        margv += ["--resolution-ps", repr(a.resolution_ps)]
    for n in a.netlist or []:
        margv += ["--netlist", n]
    if a.jobs is not None:
        margv += ["--jobs", str(a.jobs)]
    cfg, _, jobs = margin.setup(margin.parser().parse_args(margv))
    want = {i: c for c, i, _ in cfg["chain"]["insts"]}
    if manifest["tel"]["instances"] != want:
        raise BadInput("the manifest's TEL instances are not the chain's "
                       f"({manifest['tel'].get('chain')}): rerun the block flow")
    routed = Routed(cfg, verilog, spef, kit, conds[0][3])
    return {"cfg": cfg, "conds": conds, "jobs": jobs, "routed": routed, "manifest": manifest, "work": work,
            "results": results, "verilog": verilog, "spef": spef, "rundir": rundir, "chain_path": chain_path,
            "period": period}


def main(argv=None):
    a = parser().parse_args(argv)
    t_start = time.monotonic()
    try:
        st = setup(a)
        cfg, routed, conds = st["cfg"], st["routed"], st["conds"]
        tasks, hooks = [], {}
        for name, corner, temp, kit_lib, our_lib in conds:
            hook, q_cap, stats = routed.hook(kit_lib, our_lib)
            hook["period"] = st["period"]     # the block's clock: the routed path runs at it
            rcfg = dict(cfg, routed=hook, q_cap=q_cap, rundir=str(st["rundir"] / "routed"))
            hooks[name] = {"q_cap": q_cap, "stats": stats}
            tasks.append(("routed", rcfg, corner, temp))
            if not a.routed_only:
                tasks.append(("pre-route", cfg, corner, temp))
        mf = routed.rail_table({n: (k, o) for n, _, _, k, o in conds})
    except GateError as e:
        print(f"{TOOL}: error: {e}", file=sys.stderr)
        return 2
    # the slow condition first: it takes longest
    tasks.sort(key=lambda t: (t[2] != "slow", t[0] != "routed"))
    jobs = st["jobs"]
    print(f"{TOOL}: TEL path of {st['manifest']['design']} ({len(cfg['chain']['insts'])} instances), "
          f"{len(tasks)} runs ({', '.join(f'{c} {t} C' for _, c, t, _, _ in conds)}), {min(jobs, len(tasks))} at once",
          flush=True)
    results, errors = [], []
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(run_task, t) for t in tasks]
        for f in concurrent.futures.as_completed(futs):
            r = f.result()
            n = len(results) + len(errors) + 1
            where = f"run {n} of {len(tasks)} ({r['mode']} {r['corner']} {r['temp']} C)"
            if "error" in r:
                errors.append(r)
                print(f"{TOOL}: {where}: ERROR {r['error']}", flush=True)
                continue
            r["period"] = st["period"] if r["mode"] == "routed" else margin.PERIOD
            results.append(r)
            print(f"{TOOL}: {where}: t_eval {margin.fmt(r['t_eval'])} ps, min gap {margin.fmt(r['min_gap'], 2)} ps, "
                  f"resolution {margin.res_text(r)} ps, margin {margin.fmt(r['margin'], 2)} ps, Q right {r['right']} "
                  f"of {r['cycles']}, rails settled {r['settled']} of {r['cycles']} ({r['seconds']:.0f} s)", flush=True)
    if errors:
        e = errors[0]
        print(f"{TOOL}: error: {len(errors)} of {len(tasks)} runs could not be simulated; {e['mode']} {e['corner']} "
              f"{e['temp']} C: {e['error']}", file=sys.stderr)
        return 2
    order = {(c, t): i for i, (_, c, t, _, _) in enumerate(conds)}
    results.sort(key=lambda r: (order[(r["corner"], r["temp"])], r["mode"] != "pre-route"))
    fails, ok = judge_runs(results)
    for line in fails:
        print(f"{TOOL}: FAIL: {line}")
    for line in table(results):
        print(line)
    for line in mf_table(mf, [c[0] for c in conds]):
        print(line)
    big = largest_mf(mf)
    print(f"{TOOL}: largest MF as routed: {big['inst']} {'/'.join(big['pair'])} "
          + ", ".join(f"{c} {v:.3f}" for c, v in big["mf"].items()))
    verdict = "PASS" if ok else "FAIL"
    out = {"ok": ok, "verdict": verdict, "runs": results, "mf": mf, "hooks": hooks,
           "conditions": [{"spec": n, "corner": c, "temp": t, "kit_lib": k.name, "our_lib": o.name}
                          for n, c, t, k, o in conds],
           "seconds": time.monotonic() - t_start}
    try:
        if a.report:
            png = Path(a.png) if a.png else Path(a.report).with_suffix(".png")
            block_report.write(Path(a.report), png, out, st)
    except GateError as e:
        print(f"{TOOL}: error: {e}", file=sys.stderr)
        return 2
    if a.json:
        tmp = Path(a.json).with_suffix(".tmp")
        tmp.write_text(json.dumps(out, indent=1, default=str))
        tmp.replace(a.json)
    worst = worst_run(results)
    print(f"{TOOL}: {verdict} ({len(results)} runs, {sum(r['right'] for r in results)} of "
          f"{sum(r['cycles'] for r in results)} cycles with Q right, worst margin "
          + (f"{worst['margin']:.1f} ps ({worst['mode']} {worst['corner']} {worst['temp']} C)" if worst else "-")
          + f" in {time.monotonic() - t_start:.0f} s)")
    return 0 if ok else 1


# --- the verdict and the worst figures ---------------------------------------------------------
def judge_runs(results):
    """(FAIL lines, ok) of the runs: every run's Q right in every cycle, the decoder rails
    settled in every cycle and margin > 0 (each read here, not only margin.py's own word);
    no run at all is no pass."""
    lines = []
    for r in results:
        tag = f"{r['mode']} {r['corner']} {r['temp']} C"
        for row in r["rows"]:
            if not row["q_ok"]:
                lines.append(f"{tag} cycle {row['cycle']} datum {row['datum']}: the model gives Q "
                             f"{row['want']}; Q {row['q_eval']} at the end of evaluation, {row['q_hold']} at the end "
                             "of the next precharge" + (f", crossed 50 % away {row['away']:.0f} ps after the clock rose"
                                                        if row["away"] is not None else ""))
            if not row["settled"]:
                lines.append(f"{tag} cycle {row['cycle']} datum {row['datum']}: decoder rails {row['pre']} "
                             f"at the end of precharge, {row['post']} at the end of evaluation (want 00, 11)")
        if r["margin"] is None or r["margin"] <= 0:
            lines.append(f"{tag}: margin {margin.fmt(r['margin'], 2)} ps (min gap "
                         f"{margin.fmt(r['min_gap'], 2)} ps, resolution {margin.res_text(r)} ps)")
        if not r["rows"] or len(r["rows"]) != r["cycles"]:
            lines.append(f"{tag}: {len(r['rows'])} cycles judged of {r['cycles']}")
        elif not r["ok"] and not any(x.startswith(tag) for x in lines):
            lines.append(f"{tag}: margin.py's verdict is FAIL")
    return lines, bool(results) and not lines


def worst_run(results):
    """The run with the smallest margin (None without any margin)."""
    w = [r for r in results if r["margin"] is not None]
    return min(w, key=lambda r: r["margin"]) if w else None


def mf_of(caps):
    """MF of a rail pair: the larger capacitance over the smaller (None when one is not > 0)."""
    return max(caps) / min(caps) if min(caps) > 0 else None


def largest_mf(mf):
    """The rail pair of the largest MF as routed (wire + pins) at any corner."""
    return max(mf, key=lambda r: max(r["mf"].values()))


# --- tables (the report's and the console's) --------------------------------------------------------
HEAD = ["corner", "temp C", "VDD V", "deck", "cycle ps", "t_eval ps", "min rail gap at decoder ps", "resolution ps",
        "margin ps", "Q right", "rails settled"]


def table(results):
    lines = ["| " + " | ".join(HEAD) + " |", "|" + "---|" * len(HEAD)]
    for r in results:
        lines.append(f"| {r['corner']} | {r['temp']} | {r['vdd']:.2f} | {r['mode']} | {r['period']} | "
                     f"{margin.fmt(r['t_eval'])} | "
                     f"{margin.fmt(r['min_gap'])} | {margin.res_text(r)} | {margin.fmt(r['margin'])} | "
                     f"{r['right']} of {r['cycles']} | {r['settled']} of {r['cycles']} |")
    return lines


def mf_table(mf, corners):
    head = ["instance", "pair", "rail nets", "wire fF", "MF wire"] + \
        [x for c in corners for x in (f"wire + pins {c} fF", f"MF {c}")]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in mf:
        cells = [r["inst"], "/".join(r["pair"]), " / ".join(r["nets"]),
                 " / ".join(f"{w * 1e15:.3f}" for w in r["wire"]),
                 "-" if r["mf_wire"] is None else f"{r['mf_wire']:.3f}"]
        for c in corners:
            cells += [" / ".join(f"{x * 1e15:.3f}" for x in r["loaded"][c]), f"{r['mf'][c]:.3f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


if __name__ == "__main__":
    sys.exit(main())
