#!/usr/bin/env python3
"""Block gate-level simulation gate: the routed block with its delays against the RTL and the chain.

    python3 checks/block_gls.py [--work run/block] [--out DIR] [--lib-dir lib]
                                [--netlist FILE] [--rtl FILE] [--sdf CORNER=FILE ...]
                                [--chain FILE] [--model CELL=FILE ...]

(--netlist, --rtl, --sdf, --chain and --model put another file in place of
the flow's, OpenSTA's, the manifest's chain or cells/CELL/CELL.v: for damaged
copies and for trying a model.)

For each corner of block/spec.tcl, standalone OpenSTA (sta) reads the kit's
and our Liberty of that corner, the flow's 6_final.v, 6_final.sdc and
6_final.spef and writes the routed block's SDF (write_sdf -divider .
-include_typ -digits 4 -no_timestamp -no_version). iverilog (-gspecify
-ginterconnect; the kit's models with their UDPs, our cells' CELL.v) then
runs one generated testbench twice: on 6_final.v with $sdf_annotate of that
SDF, once per corner, and on the block's RTL (<work>/gen/DESIGN.v, the same
models, no SDF: our models' own specify delays), once.

Vectors (counts, not seconds): the clock period, input and output delay of
block/spec.tcl; the clock starts low (precharge), each cycle is a low then a
high half. RESET_CYCLES cycles of reset, then a de Bruijn sequence over
every value of the TEL path's data bits (margin.de_bruijn: every ordered
pair of consecutive values once, so every datum follows every other), one a
cycle, each put on d input_delay after a rising edge (half a period from
the falling edge its flops sample on); q is sampled output_delay before
every rising edge. A datum put on d in cycle c is launched at the falling
edge that ends c and evaluated in the high half of c+1; Q is captured at the
end of that evaluation (the falling edge that ends c+1: the sample of cycle
c+2) or, held by the decoder, at the rising edge of c+2 (the sample of c+3):
LATENCY by the manifest's capture edge; the manifest must say the TEL data
are launched on the falling edge, as block/gen_block.py builds it.

Pass (exit 0) only if, at every corner:
  - sta wrote the SDF, said no error and no warning naming our Liberty or
    one of our cells;
  - the SDF has one CELL for every instance of 6_final.v (same names, same
    cell types; kit and ours), and each instance's CELL an IOPATH for every
    delay path of its Verilog model's specify block (a path left out would
    keep the model's default delay);
  - iverilog reads the SDF (run with -sdf-warn) with no error and no warning
    that names, or stands in the CELL of, an instance or cell we have (the
    others are printed counted by kind), and compiles the models with no
    message in a module the netlist uses but the timing-check notice below;
  - the routed netlist's q equals the RTL's q in every sampled cycle;
  - the RTL's q is 0 or 1 and equals the chain's expected Q for the datum
    launched (margin.expected: the chain of the manifest, chain/tel_chain.v,
    run in iverilog on the cells' models; --chain another copy);
  - every ordered pair of data values appeared (de Bruijn), both of its
    data with the RTL's q in the routed netlist.
Exit 1 on a miss, 2 on bad input (no flow results, no manifest, a spec
without corners, a given SDF that does not parse, no sta/iverilog),
"nokit" without $PDK_ROOT/ihp-sg13g2.

What iverilog does with OpenSTA's SDF, and what the gate does about it (the
SDF iverilog reads is OUT/CORNER/sim.sdf, written from OpenSTA's
OUT/CORNER/sta_CORNER.sdf):
  - COND: iverilog's $sdf_annotate does not take COND ("COND not supported"
    under -sdf-warn) and drops the whole entry, so the model's default delay
    stays (seen: a rail 65 ps after its input, the model's value, not the
    SDF's 106 ps). OpenSTA writes COND from a Liberty arc's `when`; our
    Liberty gives each pin pair one arc with one `when` (its sensitizing
    state), so the COND is taken off and the IOPATH kept: the same delay,
    applied whatever the other pins are. An instance with two COND entries
    for one pin pair (state-dependent delays) cannot be given to iverilog
    honestly and fails the gate.
  - TIMINGCHECK: iverilog performs no timing check (it says so compiling the
    kit's flops: their delayed signals become copies of the originals), so
    the TIMINGCHECK entries are left out (counted). The flops' setup, hold,
    recovery and removal and our encoders' non-sequential checks are timed
    by the block STA gate (checks/block_sta.py), not here.
  - min:typ:max: iverilog takes the typ value of each triple (vvp has no
    min/max selection for SDF); -include_typ makes OpenSTA write typ, the
    middle of its min and max at that corner. The widest min..max spread of
    a delay is printed. The header's VOLTAGE and TEMPERATURE come with no typ
    even so ("a::a"; iverilog reports an error for them): given typ a.
  - INTERCONNECT: annotated (-ginterconnect), as iverilog's -sdf-info shows.
  - Precision: a delay is rounded to its module's time precision, 1 ps for
    our models, 10 ps for the kit's.
"""
import argparse
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, GateError, Timer, die, kit_root, read_netlist  # noqa: E402
import margin  # noqa: E402  (the chain, its roles and expected Q)
from block_spec import PLATFORM, VARIANT, load_spec, manifest, tools_on_path  # noqa: E402
from block_sta import liberty_quiet  # noqa: E402

TOOL = "block_gls"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib"
KIT_V = "libs.ref/sg13g2_stdcell/verilog"
RESET_CYCLES = 2   # rst_n low for these cycles
LATENCY = {"fall": 2, "rise": 3}   # cycles from a datum's cycle to the sample of its Q, by capture edge
SDF_OPTS = "-divider . -include_typ -digits 4 -no_timestamp -no_version"
TB = "setro_gls_tb"
# What iverilog says about its own limits, not about our block.
TIMING_CHECK_NOTE = re.compile(r"warning: Timing checks are not supported")


# ------------------------------------------------------------------ SDF

def sdf_tokens(text):
    """'(' ')' and atoms (quoted strings, backslash escapes kept)."""
    return re.findall(r'\(|\)|"[^"]*"|(?:\\.|[^\s()"])+', text)


def sdf_parse(text):
    """Nested lists of the SDF's S-expression (atoms as strings)."""
    stack = [[]]
    for t in sdf_tokens(text):
        if t == "(":
            stack.append([])
        elif t == ")":
            if len(stack) < 2:
                raise GateError("SDF: unbalanced ')'")
            node = stack.pop()
            stack[-1].append(node)
        else:
            stack[-1].append(t)
    if len(stack) != 1 or len(stack[0]) != 1 or not isinstance(stack[0][0], list) \
            or not stack[0][0] or stack[0][0][0] != "DELAYFILE":
        raise GateError("SDF: not one (DELAYFILE ...) with balanced parentheses")
    return stack[0][0]


def kw(node):
    return node[0] if isinstance(node, list) and node and isinstance(node[0], str) else None


def sdf_name(s):
    """An SDF identifier as the netlist spells it: escapes off (launch\\[0\\] -> launch[0])."""
    return re.sub(r"\\(.)", r"\1", s)


def pin_of(port):
    """The pin of an IOPATH port spec (an atom or (posedge PIN))."""
    return port[-1] if isinstance(port, list) else port


def sdf_cells(top):
    """[(celltype, instance or '', CELL node)] of a parsed SDF."""
    out = []
    for c in top[1:]:
        if kw(c) != "CELL":
            continue
        ct = next((x[1].strip('"') for x in c[1:] if kw(x) == "CELLTYPE" and len(x) > 1), "")
        inst = next((sdf_name(x[1]) if len(x) > 1 else "" for x in c[1:] if kw(x) == "INSTANCE"), None)
        out.append((ct, inst, c))
    return out


def iopaths(cell):
    """[(in, out)] of a CELL node's IOPATHs, inside COND or not."""
    found = []

    def walk(n):
        for x in n[1:]:
            if kw(x) == "IOPATH" and len(x) >= 3:
                found.append((sdf_name(pin_of(x[1])), sdf_name(pin_of(x[2]))))
            elif isinstance(x, list):
                walk(x)
    walk(cell)
    return found


def triples(node):
    """Every min:typ:max value atom under node (a value list is (V) or (V V V))."""
    for x in node if isinstance(node, list) else []:
        if isinstance(x, list):
            yield from triples(x)
        elif re.fullmatch(r"-?[\d.]*:-?[\d.]*:-?[\d.]*", x):
            yield x


def for_iverilog(top):
    """The SDF iverilog is given (the docstring says why): COND taken off an
    IOPATH that is its pin pair's only one in its instance, TIMINGCHECK left
    out, the header's VOLTAGE and TEMPERATURE given their typ. Returns the new
    tree, counts by change, and problems (several CONDs on one pin pair)."""
    counts, problems = Counter(), []
    new = ["DELAYFILE"]
    for x in top[1:]:
        if kw(x) in ("VOLTAGE", "TEMPERATURE") and len(x) == 2:
            m = re.fullmatch(r"(-?[\d.]+)::(-?[\d.]+)", x[1])
            if m and m[1] == m[2]:
                x = [x[0], f"{m[1]}:{m[1]}:{m[1]}"]
                counts["header value given its typ"] += 1
        if kw(x) != "CELL":
            new.append(x)
            continue
        inst = next((sdf_name(y[1]) if len(y) > 1 else "" for y in x[1:] if kw(y) == "INSTANCE"), "?")
        pairs = Counter()
        cell = ["CELL"]
        for y in x[1:]:
            if kw(y) == "TIMINGCHECK":
                counts["TIMINGCHECK left out"] += 1
                continue
            if kw(y) == "DELAY":
                delay = ["DELAY"]
                for z in y[1:]:
                    if kw(z) in ("ABSOLUTE", "INCREMENT"):
                        body = [z[0]]
                        for e in z[1:]:
                            if kw(e) == "COND" and kw(e[-1]) == "IOPATH":
                                p = (sdf_name(pin_of(e[-1][1])), sdf_name(pin_of(e[-1][2])))
                                pairs[p] += 1
                                if pairs[p] == 2:
                                    problems.append(f"SDF: {inst}: {pairs[p]} COND delays of {p[0]} -> {p[1]}; "
                                                    "iverilog takes no COND, so no one IOPATH stands for them")
                                e = e[-1]
                                counts["COND taken off an IOPATH"] += 1
                            body.append(e)
                        z = body
                    delay.append(z)
                y = delay
            cell.append(y)
        new.append(cell)
    return new, counts, problems


def sdf_write(top):
    """SDF text of a tree, and {line: instance} of each line inside a CELL
    (instance '' for the design's own CELL, the INTERCONNECTs)."""
    lines, where = [], {}
    inline = {"SDFVERSION", "DESIGN", "VENDOR", "PROGRAM", "DIVIDER", "VOLTAGE", "PROCESS", "TEMPERATURE",
              "TIMESCALE", "CELLTYPE", "INSTANCE", "IOPATH", "INTERCONNECT", "PORT", "DEVICE", "SETUP",
              "HOLD", "SETUPHOLD", "RECOVERY", "REMOVAL", "RECREM", "WIDTH", "PERIOD", "SKEW", "NOCHANGE"}

    def flat(n):
        return "(" + " ".join(flat(x) if isinstance(x, list) else x for x in n) + ")"

    def emit(n, depth, inst):
        if kw(n) == "CELL":
            inst = next((sdf_name(y[1]) if len(y) > 1 else "" for y in n[1:] if kw(y) == "INSTANCE"), "?")
        pad = " " * depth
        if kw(n) in inline or kw(n) is None or all(not isinstance(x, list) or kw(x) is None for x in n[1:]):
            lines.append(pad + flat(n))
            if inst is not None:
                where[len(lines)] = inst
            return
        head = [x for x in n if not isinstance(x, list)]
        lines.append(pad + "(" + " ".join(head))
        if inst is not None:
            where[len(lines)] = inst
        for x in n[1:]:
            if isinstance(x, list):
                emit(x, depth + 1, inst)
        lines.append(pad + ")")
        if inst is not None:
            where[len(lines)] = inst
    emit(top, 0, None)
    return "\n".join(lines) + "\n", where


# ------------------------------------------------------------------ Verilog

def modules(text):
    """{module: (first line, last line, body)} of a Verilog file."""
    out = {}
    for m in re.finditer(r"^\s*(?:module|primitive)\s+(\w+)(.*?)^\s*(?:endmodule|endprimitive)\b", text,
                         re.M | re.S):
        a = text.count("\n", 0, m.start()) + 1
        out[m[1]] = (a, text.count("\n", 0, m.end()) + 1, m[2])
    return out


def specify_paths(body):
    """{(in, out)} of the module paths in a module body's specify blocks."""
    paths = set()
    for blk in re.findall(r"\bspecify\b(.*?)\bendspecify\b", body, re.S):
        for m in re.finditer(r"\(\s*(?:(?:posedge|negedge)\s+)?(\w+)\s*[*=]>\s*\(?\s*(\w+)", blk):
            paths.add((m[1], m[2]))
    return paths


# ------------------------------------------------------------------ testbench

def schedule(spec, m, chain, role):
    """Cycle times (ps), the data vectors and their d bits, sample cycles.
    See the docstring for the timing."""
    period = round(float(spec["clock"]["period"]) * 1000)
    t_in = round(float(spec["input_delay"]) * 1000)
    t_out = round(float(spec["output_delay"]) * 1000)
    if period <= 0 or period % 2:
        raise GateError(f"spec clock period {spec['clock']['period']} ns: want a positive whole even ps count")
    if not 0 < t_in < period // 2 or not 0 < t_out < period // 2:
        raise GateError(f"spec input_delay {spec['input_delay']} / output_delay {spec['output_delay']} ns: "
                        "each must lie inside the clock's high half (0, period/2)")
    tel = m.get("tel")
    if not tel:
        raise GateError("the block's manifest has no TEL path (a chain cell without views?)")
    ports = m["ports"]
    d_bits = sorted(int(p[2:-1]) for p in ports if re.fullmatch(r"d\[\d+\]", p))
    q_bits = sorted(int(p[2:-1]) for p in ports if re.fullmatch(r"q\[\d+\]", p))
    others = [p for p in ports if not re.fullmatch(r"[dq]\[\d+\]", p) and p != spec["clock"]["port"]]
    if d_bits != list(range(len(d_bits))) or q_bits != list(range(len(q_bits))) or len(others) != 1 \
            or not others[0].endswith("_n") or spec["clock"]["port"] not in ports:
        raise GateError(f"manifest ports {ports}: want the clock {spec['clock']['port']}, one active-low "
                        "reset (*_n), d[0..] and q[0..]")
    data = role["data"]
    launch = tel.get("launch", {})
    if sorted(launch) != sorted(data) or tel.get("roles", {}).get("data") != data:
        raise GateError(f"manifest TEL launch {launch} does not match the chain's data inputs {data}")
    bit = {x: int(re.fullmatch(r"d\[(\d+)\]", launch[x])[1]) for x in data}
    fall = set()
    for c in m["cells"].values():
        if c.get("kind") == "tel":
            fall |= set(c.get("launch_fall", []))
    if not set(bit.values()) <= fall:
        raise GateError("manifest: the TEL data are not launched on the falling edge (LATENCY assumes it)")
    out = tel.get("capture", {}).get(role["out"], "")
    if not re.fullmatch(r"q\[\d+\]", out):
        raise GateError(f"manifest: the chain's output {role['out']} is captured on no q bit")
    edge = tel.get("capture_edge", "rise")
    if edge not in LATENCY:
        raise GateError(f"manifest: TEL capture edge '{edge}' is not rise or fall")
    latency = LATENCY[edge]
    k = len(data)
    seq = margin.de_bruijn(2 ** k)
    n = len(seq)
    cycles = RESET_CYCLES + n + latency + 1
    rise = [c * period + period // 2 for c in range(cycles)]
    return {"period": period, "t_in": t_in, "t_out": t_out, "cycles": cycles, "rise": rise,
            "seq": seq, "k": k, "bit": bit, "data": data, "nd": len(d_bits), "nq": len(q_bits),
            "reset": others[0], "clock": spec["clock"]["port"], "q_out": int(out[2:-1]),
            # the sample (cycle) holding the Q of vector j
            "sample_of": [RESET_CYCLES + j + latency for j in range(n)]}


def testbench(design, s):
    """One testbench for the routed netlist (SETRO_SDF defined: sim.sdf
    annotated) and the RTL: `timescale 1ps/1ps, q printed before every
    rising edge as "S cycle q"."""
    ev = []
    for c in range(s["cycles"]):
        ev.append((s["rise"][c] - s["period"] // 2, f"{s['clock']} = 1'b0;"))
        ev.append((s["rise"][c], f"{s['clock']} = 1'b1;"))
        ev.append((s["rise"][c] - s["t_out"], f'$display("S {c} %b", q);'))
    ev.append((s["rise"][RESET_CYCLES - 1] + s["t_in"], f"{s['reset']} = 1'b1;"))
    for j, v in enumerate(s["seq"]):
        t = s["rise"][RESET_CYCLES + j] + s["t_in"]
        for i, x in enumerate(s["data"]):
            ev.append((t, f"d[{s['bit'][x]}] = 1'b{(v >> (s['k'] - 1 - i)) & 1};"))
    end = s["cycles"] * s["period"]
    ev.sort(key=lambda e: e[0])
    body, now = [], 0
    for t, a in ev:
        if t > now:
            body.append(f"    #{t - now};")
            now = t
        body.append(f"    {a}")
    return "\n".join([
        f"// {TB}: written by checks/block_gls.py; the same bench for the routed netlist and the RTL.",
        "`timescale 1ps/1ps",
        f"module {TB};",
        f"  reg {s['clock']} = 1'b0;",
        f"  reg {s['reset']} = 1'b0;",
        f"  reg [{s['nd'] - 1}:0] d = {s['nd']}'b0;",
        f"  wire [{s['nq'] - 1}:0] q;",
        f"  {design} dut (.{s['clock']}({s['clock']}), .{s['reset']}({s['reset']}), .d(d), .q(q));",
        "  initial begin",
        "`ifdef SETRO_SDF",
        '    $sdf_annotate("sim.sdf", dut);',
        "`endif",
        *body,
        f"    #{end - now};",
        '    $display("E done");',
        "    $finish;",
        "  end",
        "endmodule", ""])


def compile_sim(files, exe, defines, used, kit_files):
    """iverilog; returns (problems, notes counted by kind). A message in a
    module the netlist uses fails, but iverilog's timing-check notice; one in
    another module of the kit's files is counted."""
    cmd = ["iverilog", "-gspecify", "-ginterconnect", "-s", TB, "-o", str(exe)] + defines + [str(f) for f in files]
    p = subprocess.run(cmd, capture_output=True, text=True)
    problems, notes = [], Counter()
    spans = {}
    for f in kit_files:
        spans[str(f)] = [(a, b, name) for name, (a, b, _) in modules(Path(f).read_text(errors="replace")).items()]
    for ln in (p.stdout + p.stderr).splitlines():
        m = re.match(r"(.+?):(\d+): (.*)$", ln)
        if not m:
            if ln.strip():
                problems.append(f"iverilog: {ln.strip()}")
            continue
        where = next((name for a, b, name in spans.get(m[1], []) if a <= int(m[2]) <= b), None)
        kind = re.sub(r"\s+", " ", m[3]).strip()
        if m[1] not in spans or where in used:
            if TIMING_CHECK_NOTE.match(kind) and where in used:
                notes[f"{kind} ({where})"] += 1
            else:
                problems.append(f"iverilog: {Path(m[1]).name}:{m[2]}: {kind}" + (f" (in {where})" if where else ""))
        else:
            notes[kind.split(".")[0] + " (kit models the block does not use)"] += 1
    if p.returncode != 0 and not problems:
        problems.append(f"iverilog exit {p.returncode}")
    return problems, notes


def run_sim(exe, cwd, cycles, extra=()):
    """vvp; returns (samples {cycle: q string}, its other output lines and a miss)."""
    p = subprocess.run(["vvp", "-n", str(exe), *extra], capture_output=True, text=True, cwd=cwd)
    got, other, done = {}, [], False
    for ln in (p.stdout + p.stderr).splitlines():
        w = ln.split()
        if len(w) == 3 and w[0] == "S" and w[1].isdigit():
            got[int(w[1])] = w[2].lower()
        elif ln.strip() == "E done":
            done = True
        elif ln.strip() and not re.search(r"\$finish called at", ln):
            other.append(ln.strip())
    if not done or sorted(got) != list(range(cycles)) or p.returncode != 0:
        other.append(f"vvp stopped early (exit {p.returncode}): {len(got)} of {cycles} samples")
    return got, other


# ------------------------------------------------------------------ one corner

STA_TCL = """\
foreach lib {%(libs)s} {
    puts "setro-sta: read_liberty begin $lib"
    read_liberty $lib
    puts "setro-sta: read_liberty end $lib"
}
read_verilog {%(netlist)s}
link_design %(design)s
read_sdc {%(sdc)s}
read_spef {%(spef)s}
write_sdf %(opts)s {%(sdf)s}
puts "setro-sta: done"
"""


def write_sdf(corner, libs, netlist, results, design, d, our_lib, cells):
    """OpenSTA's SDF of the routed block at one corner (d/sta_CORNER.sdf); problems."""
    sdf = d / f"sta_{corner}.sdf"
    tcl = d / f"sdf_{corner}.tcl"
    tcl.write_text(STA_TCL % {"libs": " ".join(str(x) for x in libs), "netlist": netlist,
                              "design": design, "sdc": results / "6_final.sdc",
                              "spef": results / "6_final.spef", "opts": SDF_OPTS, "sdf": sdf})
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True, cwd=d)
    log = r.stdout + r.stderr
    (d / f"sta_{corner}.log").write_text(log)
    problems = []
    if r.returncode != 0 or "setro-sta: done" not in log or not sdf.is_file():
        problems.append(f"sta did not write the SDF (exit {r.returncode}, see sta_{corner}.log)")
    problems += [f"sta: {ln}" for ln in log.splitlines() if re.search(r"\berror\b", ln, re.I)]
    problems += liberty_quiet(log, [str(our_lib)], cells)
    said = Counter(re.sub(r"\d+", "N", ln.strip()) for ln in log.splitlines() if re.search(r"\bwarning\b", ln, re.I))
    for k, n in sorted(said.items()):
        if not any(k in p for p in problems):
            print(f"{TOOL}: {corner}: sta: {n} x {k}")
    return sdf, problems


def judge_annotation(top, insts, paths_of):
    """Problems of the SDF's cover of the netlist, and how many instances it annotates."""
    problems = []
    cells = [(ct, i, c) for ct, i, c in sdf_cells(top) if i]
    seen = Counter(i for _, i, _ in cells)
    for i, n in seen.items():
        if n > 1:
            problems.append(f"SDF: instance {i} has {n} CELL entries")
    for ct, i, c in cells:
        if i not in insts:
            problems.append(f"SDF: instance {i} ({ct}) is not in the netlist")
        elif insts[i] != ct:
            problems.append(f"SDF: instance {i} is {ct}, the netlist has {insts[i]}")
    missing = sorted(set(insts) - set(seen))
    for i in missing:
        problems.append(f"SDF: no CELL for instance {i} ({insts[i]}): it keeps its model's default delays")
    for ct, i, c in cells:
        if i in insts and insts[i] == ct:
            lack = sorted(paths_of.get(ct, set()) - set(iopaths(c)))
            if lack:
                problems.append(f"SDF: {i} ({ct}) has no IOPATH for " + ", ".join(f"{a} -> {b}" for a, b in lack)
                                + ": those keep the model's default delay")
    good = [i for ct, i, c in cells if i in insts and insts[i] == ct]
    return problems, len(set(good))


def judge_sdf_messages(lines, where, insts, names):
    """Problems of what vvp said reading the SDF, and the rest counted by kind."""
    problems, rest = [], Counter()
    for ln in lines:
        m = re.match(r"SDF (ERROR|WARNING): (?:[^:]*\.sdf):(\d+): (.*)$", ln)
        if m:
            inst = where.get(int(m[2]))
            named = [n for n in names if re.search(rf"(?<![\w$\[\]\\]){re.escape(n)}(?![\w$\[\]])", m[3])]
            if m[1] == "ERROR" or inst or named:
                problems.append(f"iverilog SDF {m[1].lower()} line {m[2]}"
                                + (f" (in the CELL of {inst} ({insts.get(inst, '?')}))" if inst else "")
                                + f": {m[3]}")
            else:
                rest[f"SDF {m[1].lower()}: {re.sub(r'[0-9.]+', 'N', m[3])}"] += 1
        elif ln.startswith("SDF WARNING:") and "only uses the first" in ln:
            rest[ln] += 1
        else:
            problems.append(f"vvp: {ln}")
    return problems, rest


def spread_ps(top):
    """The widest max - min of a delay triple of the SDF (ps)."""
    w = 0.0
    for c in top[1:]:
        for t in (t for x in c[1:] if kw(c) == "CELL" and kw(x) == "DELAY" for t in triples(x)):
            a, _, b = t.split(":")
            if a and b:
                w = max(w, (float(b) - float(a)) * 1000)
    return w


# ------------------------------------------------------------------ verdict

def judge_rtl(s, rtl_q, truth):
    """Misses of the RTL's q bit against the chain's expected Q, datum by datum
    (rtl_q: {cycle: q as %b prints it, the MSB first})."""
    qo = s["nq"] - 1 - s["q_out"]
    wrong = []
    for j, v in enumerate(s["seq"]):
        c = s["sample_of"][j]
        want = truth[v]
        have = rtl_q.get(c, "?")[qo:qo + 1] or "?"
        if have != want:
            wrong.append(f"datum {v:0{s['k']}b} (vector {j}, cycle {c}): RTL q[{s['q_out']}]={have}, "
                         f"the chain's expected Q={want}")
    return wrong


def judge_samples(s, sim_q, rtl_q, compiled=True):
    """(problems, cycles where q differs, ordered data pairs seen) of the routed
    netlist's samples against the RTL's at one corner: q must equal the RTL's
    in every cycle, and every ordered pair of data come out with it."""
    problems = []
    n_pairs = (2 ** s["k"]) ** 2
    diff = [c for c in range(s["cycles"]) if sim_q.get(c) != rtl_q.get(c)]
    datum = {c: f" (datum {s['seq'][j]:0{s['k']}b})" for j, c in enumerate(s["sample_of"])}
    if sim_q and rtl_q:
        for c in diff[:8]:
            problems.append(f"cycle {c}{datum.get(c, '')}: routed q={sim_q.get(c, '?')}, RTL q={rtl_q.get(c, '?')}")
        if len(diff) > 8:
            problems.append(f"... q differs in {len(diff)} of {s['cycles']} cycles")
    elif compiled:
        problems.append("no q samples of the routed netlist")
    # pairs of consecutive data whose Q both came out of the routed netlist as the RTL's
    ok = {j for j, c in enumerate(s["sample_of"]) if c in sim_q and c not in diff}
    seen = {(s["seq"][j - 1], s["seq"][j]) for j in ok if j and j - 1 in ok}
    if len(seen) != n_pairs:
        problems.append(f"{len(seen)} of {n_pairs} ordered pairs of data came out with the RTL's q")
    return problems, diff, seen


# ------------------------------------------------------------------ main

def pairs_covered(seq):
    return {(a, b) for a, b in zip(seq, seq[1:])}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--spec", default=str(ROOT / "block" / "spec.tcl"))
    ap.add_argument("--work", default=str(ROOT / "run" / "block"), help="the flow's WORK_HOME")
    ap.add_argument("--out", help="output folder (default <work>/checks/gls), cleared")
    ap.add_argument("--lib-dir", default=str(ROOT / "lib"), help="folder of our Liberty (default lib/)")
    ap.add_argument("--netlist", help="this routed netlist instead of the flow's 6_final.v")
    ap.add_argument("--rtl", help="this RTL instead of <work>/gen/DESIGN.v")
    ap.add_argument("--sdf", action="append", default=[],
                    help="CORNER=FILE: simulate this SDF at CORNER instead of the one sta writes")
    ap.add_argument("--chain", help="the chain for the expected Q (default the manifest's)")
    ap.add_argument("--model", action="append", default=[],
                    help="CELL=FILE: this Verilog model for CELL (RTL, netlist and expected Q alike)")
    a = ap.parse_args(argv)
    try:
        kit = kit_root()
        for f in ("sg13g2_stdcell.v", "sg13g2_udp.v"):
            if not (kit / KIT_V / f).is_file():
                raise GateError(f"nokit: kit file missing: $PDK_ROOT/ihp-sg13g2/{KIT_V}/{f}")
        tools_on_path("tclsh", "sta", "iverilog", "vvp")
        spec = load_spec(a.spec)
        corners = sorted(spec["corners"]) if isinstance(spec["corners"], dict) else []
        if not corners:
            raise GateError(f"spec {a.spec} names no corner")
        work = Path(a.work).resolve()
        m = manifest(work)
        design = spec["design"]
        if m.get("design") != design:
            raise GateError(f"manifest design {m.get('design')} is not the spec's {design}")
        results = work / "results" / PLATFORM / design / VARIANT
        netlist = Path(a.netlist).resolve() if a.netlist else results / "6_final.v"
        rtl = Path(a.rtl).resolve() if a.rtl else work / "gen" / f"{design}.v"
        for f in (netlist, rtl, results / "6_final.sdc", results / "6_final.spef"):
            if not f.is_file():
                raise GateError(f"{f} missing: run the block flow first")
        given = {}
        for x in a.sdf:
            c, _, f = x.partition("=")
            if c not in corners or not f or not Path(f).is_file():
                raise GateError(f"--sdf {x}: want CORNER=FILE with a corner of the spec ({', '.join(corners)}) "
                                "and an existing file")
            given[c] = Path(f).resolve()
            sdf_parse(given[c].read_text(errors="replace"))   # bad input before anything is cleared
        libs = {}
        for c in corners:
            cs = spec["corners"][c].get("liberty", {})
            kl, ol = kit / KIT_LIB / cs.get("kit", "?"), Path(a.lib_dir).resolve() / cs.get("cell", "?")
            for lib in (kl, ol):
                if not lib.is_file():
                    raise GateError(("nokit: " if lib == kl else "") + f"Liberty {lib} of corner {c} missing")
            libs[c] = (kl, ol)
        cells = list(m["cells"])
        given_models = margin.pairs(a.model, "model")
        if set(given_models) - set(cells):
            raise GateError(f"--model: {', '.join(sorted(set(given_models) - set(cells)))} not a cell of the block")
        models = {}
        for c in cells:
            f = Path(given_models[c]).resolve() if c in given_models else ROOT / "cells" / c / f"{c}.v"
            if not f.is_file():
                raise GateError(f"no Verilog model {f}")
            models[c] = f
        chain_path = Path(a.chain).resolve() if a.chain else ROOT / (m.get("tel") or {}).get("chain", "?")
        chain = margin.parse_chain(chain_path)
        role = margin.roles(chain)
        tel = m.get("tel") or {}
        if chain["module"] != tel.get("module") or \
                {i: c for c, i, _ in chain["insts"]} != tel.get("instances"):
            raise GateError(f"chain {chain_path}: its instances are not the block's TEL path (manifest)")
        s = schedule(spec, m, chain, role)
    except GateError as e:
        die(TOOL, str(e))

    out = (Path(a.out) if a.out else work / "checks" / "gls").resolve()
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    t_all = Timer()
    problems = []

    # The chain's expected Q per datum (iverilog on the cells' models).
    print(f"{TOOL}: expected Q: {chain_path.name} in iverilog on the cells' models")
    try:
        data, got = margin.expected(chain_path, chain, role, {c: str(f) for c, f in models.items()},
                                    out / "expected")
        truth = margin.check_function(data, got, len(role["data"]))
    except GateError as e:
        die(TOOL, f"the chain's expected Q: {e}")
    print(f"{TOOL}: expected Q of {chain['module']} ({' '.join(role['data'])} -> {role['out']}): "
          + ", ".join(f"{d:0{s['k']}b}->{v}" for d, v in sorted(truth.items())))

    kit_files = [kit / KIT_V / "sg13g2_udp.v", kit / KIT_V / "sg13g2_stdcell.v"]
    kit_mods = modules(kit_files[1].read_text(errors="replace"))
    try:
        insts = {i: c for i, (c, _) in read_netlist(netlist).items()}
    except GateError as e:
        die(TOOL, str(e))
    used = set(insts.values())
    unknown = sorted(used - set(kit_mods) - set(models))
    if unknown:
        die(TOOL, f"{netlist.name}: cells with no model: {', '.join(unknown)}")
    paths_of = {c: specify_paths(kit_mods[c][2]) for c in used if c in kit_mods}
    for c, f in models.items():
        mm = modules(f.read_text())
        if c not in mm:
            die(TOOL, f"{f}: no module {c}")
        paths_of[c] = specify_paths(mm[c][2])
    # used: the kit's cells and UDPs the netlist needs, for the compile messages
    udps = set(modules(kit_files[0].read_text(errors="replace")))
    used_mods = used | udps

    (out / f"{TB}.v").write_text(testbench(design, s))
    files = [out / f"{TB}.v", *kit_files, *models.values()]

    # The RTL, once: no SDF, our models' own delays.
    print(f"{TOOL}: RTL {rtl.name}: {s['cycles']} cycles of {s['period']} ps")
    rtl_dir = out / "rtl"
    rtl_dir.mkdir()
    cp, notes = compile_sim(files + [rtl], rtl_dir / "rtl.vvp", [], used_mods, kit_files)
    compiled = [("RTL", notes)]
    problems += [f"RTL: {p}" for p in cp]
    rtl_q, other = run_sim(rtl_dir / "rtl.vvp", rtl_dir, s["cycles"]) if not cp else ({}, [])
    problems += [f"RTL: vvp: {x}" for x in other]
    wrong = judge_rtl(s, rtl_q, truth)
    problems += [f"RTL: {w}" for w in wrong]
    cover = pairs_covered(s["seq"])
    n_pairs = (2 ** s["k"]) ** 2
    if len(cover) != n_pairs:
        problems.append(f"vectors: {len(cover)} of {n_pairs} ordered pairs of data")
    print(f"{TOOL}: RTL: {len(s['seq'])} data, {len(s['seq']) - len(wrong)} with the chain's expected Q, "
          f"{len(cover)}/{n_pairs} pairs: {'FAIL' if problems else 'PASS'}")

    # The routed netlist, compiled once, annotated per corner.
    gate_dir = out / "gate"
    gate_dir.mkdir()
    cp, gnotes = compile_sim(files + [netlist], gate_dir / "gate.vvp", ["-DSETRO_SDF"], used_mods, kit_files)
    compiled.append(("netlist", gnotes))
    problems += [f"netlist: {p}" for p in cp]
    names = sorted(set(insts) | used)
    for n_c, corner in enumerate(corners, 1):
        t = Timer()
        print(f"{TOOL}: corner {corner} ({n_c} of {len(corners)}): "
              + (f"SDF given {given[corner]}" if corner in given else
                 f"sta write_sdf with {libs[corner][0].name}, {libs[corner][1].name}"))
        d = out / corner
        d.mkdir()
        cprob = []
        if corner in given:
            sdf = d / f"given_{corner}.sdf"
            shutil.copy(given[corner], sdf)
        else:
            sdf, sp = write_sdf(corner, libs[corner], netlist, results, design, d, libs[corner][1], cells)
            cprob += sp
        annotated, sim_q, counts = 0, {}, Counter()
        if sdf.is_file():
            try:
                top = sdf_parse(sdf.read_text(errors="replace"))
            except GateError as e:
                top = None
                cprob.append(str(e))
            if top is not None:
                ap_, annotated = judge_annotation(top, insts, paths_of)
                cprob += ap_
                sim, counts, tp = for_iverilog(top)
                cprob += tp
                text, where = sdf_write(sim)
                (d / "sim.sdf").write_text(text)
                print(f"{TOOL}: {corner}: SDF for iverilog: " + ", ".join(f"{n} {k}" for k, n in sorted(counts.items()))
                      + f"; widest min..max spread {spread_ps(top):.1f} ps (iverilog takes typ)")
                if not cp:
                    sim_q, other = run_sim(gate_dir / "gate.vvp", d, s["cycles"], ["-sdf-warn"])
                    sp, rest = judge_sdf_messages(other, where, insts, names)
                    cprob += sp
                    for k, n in sorted(rest.items()):
                        print(f"{TOOL}: {corner}: {n} x {k}")
        sp, diff, seen = judge_samples(s, sim_q, rtl_q, compiled=not cp)
        cprob += sp
        verdict = "PASS" if not cprob else "FAIL"
        print(f"{TOOL}: {corner}: {s['cycles']} cycles, {len(s['seq'])} data, {len(seen)}/{n_pairs} pairs, "
              f"SDF annotated {annotated}/{len(insts)} instances "
              f"({sum(1 for i in insts if insts[i] in models)} ours, "
              f"{sum(1 for i in insts if insts[i] not in models)} kit), "
              + (f"q equals the RTL's in {s['cycles']}/{s['cycles']} cycles" if sim_q and not diff else
                 f"q differs from the RTL's in {len(diff)}/{s['cycles']} cycles") + f": {verdict} ({t})")
        problems += [f"{corner}: {p}" for p in cprob]
    for what, notes in compiled:
        for k, n in sorted(notes.items()):
            print(f"{TOOL}: iverilog on the {what}: {n} x {k}")
    for p in problems:
        print(f"{TOOL}: FAIL: {p}")
    print(f"{TOOL}: {len(corners)} corner(s) in {t_all}; files in {out}")
    if problems:
        return 1
    print(f"{TOOL}: PASS: {', '.join(corners)}: the routed {design} with its SDF gives the RTL's q in every "
          f"cycle, the RTL the chain's expected Q for every datum, {n_pairs}/{n_pairs} data pairs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
