#!/usr/bin/env python3
"""Write the test block's Verilog and flow settings from the cells under cells/.

    python3 block/gen_block.py --out DIR [--spec block/spec.tcl] [--chain chain/tel_chain.v]

The TEL path first: the instances of the TEL chain (chain/tel_chain.v, the
one source of the chain the margin check simulates), with their instance
and net names, in the block's top. The chain's clock is the block clock
(the delay cell makes CKD from it), each data input is launched by a kit
flop on the falling edge (it holds still while CK is high: the encoders'
setup and hold), and the chain's output is captured by a kit flop on the
falling edge, at the end of the evaluation that decoded it (in precharge the
decoder's rails fall in an order the router's skew sets, and a level latch
may take it). The cells of the chain are
the block's TEL cells; every other cell (checks/cellspec.py) whose views are
there goes into the block on its own:
  - a cell with one signal input and one signal output: a chain of DEPTH
    cells in series on each of BITS bits (launch flop -> chain -> capture flop);
  - any other cell (a TEL gate, rail pairs in and out; a TEL encoder,
    single-rail data and its clocks in; a TEL decoder, rail pairs in and a
    held state out): one instance, each signal input launched by its own kit
    flop and each output captured by its own kit flop.
A pin the spec constrains (`constraints {{PIN RELATED TYPE} ...}`: PIN holds
still while RELATED is high) is launched by a flop on the falling clock edge;
every other input, RELATED included, by a flop on the rising edge, and every
output is captured on the rising edge. So a TEL encoder's data input changes
half a period away from its clocks' edges. (OpenSTA does not time the
non-sequential checks between two data pins: the constrained pin comes out
unconstrained; with a clock on RELATED it takes the check's reference edge at
time 0 whichever edge it is. So the clocks of an encoder come from flops of
their own, not from the block clock.)
The chain's cells must all have their views, else the TEL path is left out
and its cells named. A cell is left out (and named on stdout) while its LEF (cells/CELL/CELL.lef),
GDS (build/views/CELL/CELL.gds), CDL or its group in our Liberty of every
spec corner is missing; the block tests require every cell, so a cell left
out fails them.

DIR gets setro_block.v (the top module), cells.mk (for block/Makefile and
config.mk) and manifest.json (cells, instances, ports; read by the gates).
A file is rewritten only when its text changes, so make re-runs the flow
only on a real change. Exit 2 with one line on bad input or when no cell
can be used.
"""
import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
import cellspec  # noqa: E402
import margin  # noqa: E402  (the chain's reader and its roles)
from block_spec import load_spec  # noqa: E402
from common import GateError  # noqa: E402

TOOL = "gen_block"
BITS, DEPTH = 2, 4  # chain cells: two bits, four cells in series each


def views(cell, spec):
    """The files the block needs of a cell, and what is missing."""
    v = {"lef": ROOT / "cells" / cell / f"{cell}.lef",
         "gds": ROOT / "build" / "views" / cell / f"{cell}.gds",
         "cdl": ROOT / "cells" / cell / f"{cell}.cdl"}
    missing = [f"{k.upper()} {p.relative_to(ROOT)}" for k, p in v.items() if not p.is_file()]
    group = re.compile(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', re.M)
    for corner, cs in sorted(spec["corners"].items()):
        lib = ROOT / "lib" / cs["liberty"]["cell"]
        if not lib.is_file() or not group.search(lib.read_text(errors="replace")):
            missing.append(f"Liberty group in lib/{lib.name} ({corner})")
    return v, missing


def verilog(design, parts):
    """The top module: launch flops on d (rising edge; falling edge for the
    bits in a part's "fall"), our cells, capture flops on q."""
    n_in = sum(len(p["launch"]) for p in parts)
    n_out = sum(len(p["capture"]) for p in parts)
    fall = [i for p in parts for i in p["fall"]]
    rise = [i for i in range(n_in) if i not in fall]
    cfall = [i for p in parts for i in p.get("capture_fall", [])]
    crise = [i for i in range(n_out) if i not in cfall]

    def bits(idx, bus="d", width=n_in):
        """The bits idx of bus (width bits), MSB first, runs written as ranges."""
        if idx == list(range(width)):
            return bus
        runs = []
        for i in sorted(idx, reverse=True):
            if runs and runs[-1][1] == i + 1:
                runs[-1][1] = i
            else:
                runs.append([i, i])
        pieces = [f"{bus}[{a}:{b}]" if a != b else f"{bus}[{a}]" for a, b in runs]
        return pieces[0] if len(pieces) == 1 else "{" + ", ".join(pieces) + "}"

    def launched(idx):
        return bits(idx, "launch")

    def captured(idx):
        return bits(idx, "capture", n_out)

    def results(idx):
        return bits(idx, "result", n_out)
    lines = [
        f"// {design}: the test block, generated by block/gen_block.py from cells/*/spec.tcl.",
        "// Our cells are instantiated by hand (synthesis never picks them: DONT_USE_CELLS),",
        "// kept by (* keep *) and out of the resizers by set_dont_touch (block/dont_touch.tcl).",
        f"module {design} (",
        "    input  wire clk,",
        "    input  wire rst_n,",
        f"    input  wire [{n_in - 1}:0] d,",
        f"    output wire [{n_out - 1}:0] q",
        ");",
        f"    reg  [{n_in - 1}:0] launch;",
        f"    reg  [{n_out - 1}:0] capture;",
        f"    wire [{n_out - 1}:0] result;",
    ]
    if rise:
        lines += [
            "",
            "    always @(posedge clk or negedge rst_n)",
            f"        if (!rst_n) {launched(rise)} <= {len(rise)}'b0;",
            f"        else        {launched(rise)} <= {bits(rise)};",
        ]
    if fall:
        lines += [
            "",
            "    // pins that must hold still while their related pin is high: launched on the falling edge",
            "    always @(negedge clk or negedge rst_n)",
            f"        if (!rst_n) {launched(fall)} <= {len(fall)}'b0;",
            f"        else        {launched(fall)} <= {bits(fall)};",
        ]
    for p in parts:
        lines += ["", f"    // {p['cell']}: {p['what']}"]
        lines += [f"    wire {w};" for w in p["wires"]]
        for cell, inst, conns in p["insts"]:
            pins = ", ".join(f".{pin}({net})" for pin, net in conns)
            lines.append(f"    (* keep *) {cell} {inst} ({pins});")
        lines += [f"    assign result[{i}] = {net};" for net, i in p["results"]]
    for edge, idx, why in (("posedge", crise, ""),
                           ("negedge", cfall, "    // a TEL decoder's output: taken at the end of evaluation")):
        if idx:
            lines += ["", why] if why else [""]
            lines += [f"    always @({edge} clk or negedge rst_n)",
                      f"        if (!rst_n) {captured(idx)} <= {len(idx)}'b0;",
                      f"        else        {captured(idx)} <= {results(idx)};"]
    lines += [
        "",
        "    assign q = capture;",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def tel_part(chain, role):
    """The TEL path: the chain's instances, its clock on the block clock, each
    data input from a falling-edge flop (launch bits 0..), its output to a
    capture flop (bit 0)."""
    net = {role["clock"]: "clk", role["out"]: "tel_q"}
    net.update({d: f"launch[{i}]" for i, d in enumerate(role["data"])})
    # the chain's inner nets as tel_NET (the block's own names are clk, d, q, launch, u<i>_...)
    net.update({x: f"tel_{x}" for _, _, pins in chain["insts"] for x in pins.values() if x not in net})
    inner = sorted(v for v in net.values() if v.startswith("tel_") and v != "tel_q")
    n = len(role["data"])
    return {"cell": "tel", "kind": "tel", "cells": role["cells"],
            "what": (f"the TEL path of {chain['module']} (chain/tel_chain.v): {role['clock']} on clk, "
                     f"{' '.join(role['data'])} from falling-edge flops, {role['out']} to a falling-edge flop"),
            "wires": ["tel_q"] + inner,
            "insts": [(c, i, [(p, net[x]) for p, x in pins.items()]) for c, i, pins in chain["insts"]],
            "launch": list(range(n)), "fall": list(range(n)), "capture": [0], "capture_fall": [0],
            "results": [("tel_q", 0)],
            "ports": net}


def tel_sdc(design, chain, role):
    """The TEL path's timing exceptions (sourced by block/constraint.sdc).
    The clock enters the path at the delay cell and the encoders' CK pins and
    stops at their outputs: the rails and CKD are data launched by the clock
    (OpenSTA: "clock source"), so CTS builds no tree on them and every rail
    path to the capture flop is timed. A pin a spec holds still while its
    related pin (a clock pin here) is high gets a false path: OpenSTA places
    the falling reference edge of a non-sequential check at time 0, so its
    own slack is wrong; checks/block_sta.py times these checks from the
    arrival windows instead."""
    clk_insts = [(c, i, pins) for c, i, pins in chain["insts"] if role["clock"] in pins.values()]
    stop = [f"{i}/{o}" for c, i, pins in clk_insts for o in cellspec.outputs(c)]
    held = [f"{i}/{pin}" for c, i, pins in chain["insts"] for pin, rel, _ in cellspec.constraints(c)
            if pins.get(rel) == role["clock"]]
    held = list(dict.fromkeys(held))
    lines = [f"# {design}: the TEL path's exceptions, written by block/gen_block.py from chain/tel_chain.v",
             "# (why: block/gen_block.py tel_sdc).",
             f"set_sense -type clock -stop_propagation [get_pins {{{' '.join(stop)}}}]"]
    if held:
        lines.append(f"set_false_path -to [get_pins {{{' '.join(held)}}}]")
    return "\n".join(lines) + "\n", stop, held


def plan(cells, tel=None):
    """Instances and nets of every cell, flops numbered in cell order after
    the TEL path's (tel: its part, from tel_part)."""
    parts, n_in, n_out = ([tel], len(tel["launch"]), len(tel["capture"])) if tel else ([], 0, 0)
    for ci, cell in enumerate(cells):
        ins, outs = cellspec.inputs(cell), cellspec.outputs(cell)
        if not ins or not outs:
            raise GateError(f"cell {cell}: spec has no signal input or output")
        p = {"cell": cell, "wires": [], "insts": [], "launch": [], "fall": [], "capture": [], "results": []}
        held = {c[0] for c in cellspec.constraints(cell)}
        if held - set(ins):
            raise GateError(f"cell {cell}: spec constrains {sorted(held - set(ins))}, not signal inputs")
        if len(ins) == 1 and len(outs) == 1:
            p["what"] = f"{BITS} chains of {DEPTH} in series"
            p["kind"] = "chain"
            for b in range(BITS):
                net = f"launch[{n_in}]"
                p["launch"].append(n_in)
                n_in += 1
                for s in range(1, DEPTH + 1):
                    inst = f"u{ci}_b{b}_s{s}"
                    nxt = f"u{ci}_b{b}_n{s}"
                    p["wires"].append(nxt)
                    p["insts"].append((cell, inst, [(ins[0], net), (outs[0], nxt)]))
                    net = nxt
                p["results"].append((net, n_out))
                p["capture"].append(n_out)
                n_out += 1
        else:
            tel = cellspec.tel(cell) or {}
            pairs = {k: " ".join(f"({' '.join(pr)})" for pr in tel.get(k) or []) for k in ("inputs", "outputs")}
            said = [f"TEL pairs {' in, '.join(x for x in (pairs['inputs'], pairs['outputs']) if x)}"
                    + (" in" if not pairs["outputs"] else " out")] if tel else []
            said += [f"TEL clocks {' '.join(tel['clocks'])}"] if tel.get("clocks") else []
            said += [f"{' '.join(sorted(held))} launched on the falling edge"] if held else []
            p["what"] = "one gate, " + ", ".join(said + ["every input from a flop, every output to a flop"])
            p["kind"] = "gate"
            inst = f"u{ci}_g"
            conns = []
            for pin in ins:
                conns.append((pin, f"launch[{n_in}]"))
                p["launch"].append(n_in)
                if pin in held:
                    p["fall"].append(n_in)
                n_in += 1
            for pin in outs:
                net = f"u{ci}_{pin}"
                p["wires"].append(net)
                conns.append((pin, net))
                p["results"].append((net, n_out))
                p["capture"].append(n_out)
                n_out += 1
            p["insts"].append((cell, inst, conns))
        parts.append(p)
    return parts


def write_if_changed(path, text):
    if not path.is_file() or path.read_text() != text:
        tmp = path.with_suffix(path.suffix + ".tmp")
        tmp.write_text(text)
        tmp.replace(path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", required=True, help="folder for setro_block.v, cells.mk, manifest.json")
    ap.add_argument("--spec", default=str(ROOT / "block" / "spec.tcl"))
    ap.add_argument("--chain", default=str(ROOT / "chain" / "tel_chain.v"))
    a = ap.parse_args(argv)
    try:
        spec = load_spec(a.spec)
        design = spec["design"]
        chain = margin.parse_chain(a.chain)
        role = margin.roles(chain)
        used, skipped, files = [], {}, {}
        for cell in cellspec.cells():
            v, missing = views(cell, spec)
            if missing:
                skipped[cell] = missing
            else:
                used.append(cell)
                files[cell] = v
        tel = None
        if not set(role["cells"]) & set(skipped):
            tel = tel_part(chain, role)
        else:
            for c in role["cells"]:
                skipped.setdefault(c, []).append("TEL path (a cell of the chain has no views)")
                if c in used:
                    used.remove(c)
        if not used:
            raise GateError("no cell under cells/ has its LEF, GDS, CDL and Liberty groups: "
                            + "; ".join(f"{c}: {', '.join(m)}" for c, m in skipped.items()))
        parts = plan([c for c in used if not tel or c not in tel["cells"]], tel)
    except (GateError, cellspec.SpecError) as e:
        print(f"{TOOL}: error: {e}", file=sys.stderr)
        return 2

    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    write_if_changed(out / f"{design}.v", verilog(design, parts))

    libs = {c: str(ROOT / "lib" / cs["liberty"]["cell"]) for c, cs in sorted(spec["corners"].items())}
    mk = [f"# generated by block/gen_block.py: the cells of {design} and their views",
          f"SETRO_DESIGN  := {design}",
          f"SETRO_VERILOG := {out / (design + '.v')}",
          f"SETRO_CELLS   := {' '.join(used)}",
          f"SETRO_SKIPPED := {' '.join(skipped)}",
          f"SETRO_LEFS    := {' '.join(str(files[c]['lef']) for c in used)}",
          f"SETRO_GDS     := {' '.join(str(files[c]['gds']) for c in used)}",
          f"SETRO_CDLS    := {' '.join(str(files[c]['cdl']) for c in used)}",
          f"SETRO_CORNERS := {' '.join(libs)}"]
    mk += [f"SETRO_LIB_{c} := {lib}" for c, lib in libs.items()]
    if tel:
        sdc, stop, held = tel_sdc(design, chain, role)
        mk.append(f"SETRO_TEL_SDC := {out / 'tel.sdc'}")
        write_if_changed(out / "tel.sdc", sdc)
    else:
        mk.append("SETRO_TEL_SDC :=")
    write_if_changed(out / "cells.mk", "\n".join(mk) + "\n")

    cells_of = {}
    for p in parts:
        for c, i, _ in p["insts"]:
            d = cells_of.setdefault(c, {"kind": p["kind"], "instances": [], "launch": p["launch"],
                                        "launch_fall": p["fall"], "capture": p["capture"]})
            d["instances"].append(i)
    manifest = {
        "design": design,
        "cells": dict(sorted(cells_of.items())),
        # the TEL path: chain port -> block net, instance -> cell, the chain's roles
        "tel": ({"chain": str(Path(a.chain).resolve().relative_to(ROOT)) if Path(a.chain).resolve()
                 .is_relative_to(ROOT) else str(a.chain), "module": chain["module"],
                 "nets": tel["ports"], "instances": {i: c for c, i, _ in tel["insts"]},
                 "launch": {d: f"d[{k}]" for k, d in enumerate(role["data"])}, "capture": {role["out"]: "q[0]"},
                 "capture_edge": "fall" if tel.get("capture_fall") else "rise",
                 "roles": {k: role[k] for k in ("clock", "ckd", "data", "out", "dly", "decoder", "d", "dn")},
                 "clock_stops": stop, "held": held}
                if tel else None),
        "skipped": skipped,
        "ports": ["clk", "rst_n"] + [f"d[{i}]" for i in range(sum(len(p["launch"]) for p in parts))]
                 + [f"q[{i}]" for i in range(sum(len(p["capture"]) for p in parts))],
    }
    write_if_changed(out / "manifest.json", json.dumps(manifest, indent=1) + "\n")
    for cell, missing in skipped.items():
        print(f"block: {cell} left out of the block: no {', '.join(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
