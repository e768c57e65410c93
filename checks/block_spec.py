#!/usr/bin/env python3
"""Block spec gate: does the routed block carry the constraints of block/spec.tcl?

    python3 checks/block_spec.py [--spec block/spec.tcl] [--work run/block] [--out DIR]

What the flow used is read from three places, each compared with the spec:
  - the SDC the flow wrote (results/6_final.sdc): clock name, port, period,
    input and output delays, derates, max transition and capacitance;
  - openroad on 6_final.odb with 6_final.sdc and 6_final.spef (block/query.tcl):
    the clock as defined, the transition and capacitance limits the checker
    holds pins to, and the derates as applied, measured for each of our cell
    types as the ratio of one arc's delay (first instance, first input to
    first output rising) on the worst late/early path with the SDC's derates
    to that after unset_timing_derate, at each corner;
  - the flow's logs: Liberty read per corner and RC file per corner in every
    stage, and the OpenRCX rules and model index of the final extraction.
Numbers must agree within 0.1 % (relative), names exactly. Our cells in the
block are those of the block's manifest (<work>/gen/manifest.json, written by
block/gen_block.py).
Exit 0 on a match, 1 on any mismatch, 2 on bad input or no kit ("nokit").
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, GateError, die, kit_root  # noqa: E402

TOOL = "block_spec"
REL_TOL = 1e-3
PLATFORM = "ihp-sg13g2"
VARIANT = "base"  # the flow's FLOW_VARIANT (block/config.mk sets none)
KIT_LIB = "libs.ref/sg13g2_stdcell/lib"

# Tcl: print every leaf of the spec dict as "key/key/... value".
DUMP_TCL = r"""
proc leaves {prefix d} {
    if {[llength $d] <= 1} { puts "$prefix\t$d"; return }
    if {[llength $d] % 2} { error "spec value at '$prefix' is neither a word nor a dict: $d" }
    dict for {k v} $d { leaves [string trimleft "$prefix/$k" /] $v }
}
if {[catch {leaves "" [source [lindex $argv 0]]} msg]} { puts stderr $msg; exit 1 }
"""


def tools_on_path(*tools):
    """GateError naming the first tool that is not on PATH (before anything is read or run)."""
    for tool in tools:
        if shutil.which(tool) is None:
            raise GateError(f"{tool} is not on PATH")


def load_spec(path):
    """The spec as a nested dict of strings."""
    p = Path(path)
    if not p.is_file():
        raise GateError(f"spec {path} not found")
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as f:
        f.write(DUMP_TCL)
        dumper = f.name
    try:
        r = subprocess.run(["tclsh", dumper, str(p)], capture_output=True, text=True)
    finally:
        os.unlink(dumper)
    if r.returncode != 0:
        raise GateError(f"spec {path} does not read as a Tcl dict: {r.stderr.strip()}")
    spec = {}
    for line in r.stdout.splitlines():
        key, _, val = line.partition("\t")
        node = spec
        *head, last = key.split("/")
        for k in head:
            node = node.setdefault(k, {})
        node[last] = val
    for key in ("design", "threads", "clock", "input_delay", "output_delay", "derate",
                "max_transition", "max_capacitance", "corners"):
        if key not in spec:
            raise GateError(f"spec {path} has no '{key}'")
    return spec


def num(x, what):
    try:
        return float(x)
    except (TypeError, ValueError):
        raise GateError(f"{what}: '{x}' is not a number")


# ---------------------------------------------------------------- the flow


# SDC commands write_sdc puts in 6_final.sdc that the gate reads; any other line is
# one it has not read, and a constraint it has not compared (a mismatch).
SDC_READ = ("current_design", "create_clock", "set_propagated_clock", "set_input_delay", "set_output_delay",
            "set_timing_derate", "set_max_transition", "set_max_capacitance")
SDC_EXCEPTIONS = ("set_sense", "set_false_path", "set_multicycle_path", "set_max_delay", "set_min_delay",
                  "set_disable_timing", "set_clock_sense", "set_case_analysis")


def parse_sdc(path):
    """What the flow's write_sdc put in 6_final.sdc. A line the gate does not read
    (another command, or one of its commands in another form) goes to "unparsed"."""
    text = Path(path).read_text()
    f = {"clocks": [], "input_delay": {}, "output_delay": {}, "derate": {}, "unparsed": [],
         "max_transition": None, "max_capacitance": None, "exceptions": {}}
    # write_sdc splits long commands over lines
    flat = re.sub(r"\\\n\s*", " ", text)
    for line in flat.splitlines():
        ln = line.strip()
        if not ln or ln.startswith("#"):
            continue
        cmd = ln.split()[0]
        m = None
        if cmd == "current_design":
            m = re.fullmatch(r"current_design (\S+)", ln)
        elif cmd == "set_propagated_clock":
            m = re.fullmatch(r"set_propagated_clock \[get_clocks \{\S+\}\]", ln)
        elif cmd == "create_clock":
            m = re.fullmatch(r"create_clock -name (\S+) -period (\d+\.?\d*) \[get_ports \{(.+?)\}\]", ln)
            if m:
                f["clocks"].append({"name": m[1], "period": float(m[2]), "sources": m[3].split()})
        elif cmd in ("set_input_delay", "set_output_delay"):
            m = re.fullmatch(rf"{cmd} (-?\d+\.?\d*) -clock \[get_clocks \{{\S+\}}\]( -add_delay)? "
                             r"\[get_ports \{(.+?)\}\]", ln)
            if m and m[3] in f[cmd[4:]]:
                m = None                          # a second delay on one port: not one value
            elif m:
                f[cmd[4:]][m[3]] = float(m[1])
        elif cmd == "set_timing_derate":
            m = re.fullmatch(r"set_timing_derate -(early|late) (\d+\.?\d*)", ln)
            if m:
                f["derate"][m[1]] = float(m[2])
            else:
                f.setdefault("derate_other", []).append(ln)
                continue
        elif cmd in ("set_max_transition", "set_max_capacitance"):
            m = re.fullmatch(rf"{cmd} (\d+\.?\d*) \[current_design\]", ln)
            if m:
                f[cmd[4:]] = float(m[1])
        elif cmd in SDC_EXCEPTIONS:
            # timing exceptions: the pins each names
            key = cmd + (" -stop_propagation" if "-stop_propagation" in ln else "")
            f["exceptions"].setdefault(key, []).extend(re.findall(r"\[get_pins \{([^}]*)\}\]", ln) or [ln])
            continue
        if not m:
            f["unparsed"].append(ln)
    return f


def parse_logs(log_dir):
    """Liberty and RC per corner in each stage log that loads the design."""
    stages = {}
    for log in sorted(Path(log_dir).glob("*.log")):
        text = log.read_text(errors="replace")
        libs = {}
        for m in re.finditer(r"^read_liberty -corner (\S+) (\S+)$", text, re.M):
            libs.setdefault(m[1], []).append(m[2])
        if not libs:
            continue
        rc = {}
        for m in re.finditer(r"^setro: rc corner (\S+) file (\S+)$", text, re.M):
            rc.setdefault(m[1], []).append(m[2])
        # OpenROAD's thread count (ORD-0030), every time it says it
        threads = [int(m[1]) for m in re.finditer(r"\[INFO ORD-0030\] Using (\d+) thread", text)]
        stages[log.stem] = {"liberty": libs, "rc": rc, "threads": threads}
    rcx = {}
    rep = Path(log_dir) / "6_report.log"
    if rep.is_file():
        text = rep.read_text(errors="replace")
        m = re.search(r"Defined process_corner \S+ with ext_model_index (\d+)", text)
        rcx["model"] = m[1] if m else None
        m = re.search(r"Reading extraction model file (\S+)", text)
        rcx["rules"] = m[1] if m else None
    return stages, rcx


def first_number(line):
    m = re.match(r"\s*(-?\d+\.\d+)", line)
    return float(m[1]) if m else None


def probe_delay(rpt, pin):
    """(incr, edge) of the probe pin in a 'report_checks -format full_clock_expanded' file."""
    text = Path(rpt).read_text()
    corner = re.search(r"^Corner: (\S+)", text, re.M)
    for line in text.splitlines():
        m = re.match(r"\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\(", line)
        if m and m[4] == pin:
            return float(m[1]), m[3], corner[1] if corner else None
    return None, None, corner[1] if corner else None


def manifest(work):
    """The block's manifest: design, our cells and their instances."""
    f = Path(work) / "gen" / "manifest.json"
    if not f.is_file():
        raise GateError(f"block manifest {f} missing: run the block flow first (make -C block)")
    try:
        m = json.loads(f.read_text())
        if not m["cells"]:
            raise GateError(f"block manifest {f} names no cell")
        return m
    except (ValueError, KeyError) as e:
        raise GateError(f"block manifest {f} unreadable: {e}")


def query(results, libs, cells, out):
    """Run block/query.tcl in openroad; returns its facts."""
    qdir = Path(out) / "query"
    shutil.rmtree(qdir, ignore_errors=True)
    qdir.mkdir(parents=True)
    env = dict(os.environ, SETRO_RESULTS=str(results), SETRO_CELLS=" ".join(cells), SETRO_QUERY_OUT=str(qdir),
               SETRO_LIBS=" ".join(f"{c} {{{' '.join(ls)}}}" for c, ls in libs.items()))
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "block" / "query.tcl")],
                       env=env, cwd=qdir, capture_output=True, text=True)
    (qdir / "query.log").write_text(r.stdout + r.stderr)
    facts = {"clocks": [], "derate": {}, "limits": {}, "probe": {}}
    lines = [ln[6:] for ln in r.stdout.splitlines() if ln.startswith("fact: ")]
    if r.returncode != 0 or "done" not in lines:
        raise GateError(f"openroad query on the final odb failed (see {qdir / 'query.log'})")
    for ln in lines:
        key, _, rest = ln.partition(" ")
        try:
            if key == "clock":
                name, period, *src = rest.split()
                facts["clocks"].append({"name": name, "period": float(period), "sources": src})
            elif key in ("inputs", "outputs"):
                facts[key] = rest.split()
            elif key == "probe":
                cell, pin, _ = rest.split()
                facts["probe"][cell] = pin
            elif key not in ("noinstance", "noarc", "done"):
                raise ValueError("not a fact block/query.tcl writes")
        except ValueError as e:
            # a line read wrong would compare a wrong value: refuse it
            raise GateError(f"openroad query: unparsed line 'fact: {ln}' ({e}; see {qdir / 'query.log'})")
    for f in ["limits.rpt"] + [f"path_{s}_{c}_{d}_{cell}.rpt" for s in ("derated", "raw") for c in libs
                               for d in ("max", "min") for cell in facts["probe"]]:
        if not (qdir / f).is_file():
            raise GateError(f"openroad query wrote no {f} (see {qdir / 'query.log'})")
    lim = (qdir / "limits.rpt").read_text()
    for key, label in (("max_transition", "max slew"), ("max_capacitance", "max capacitance")):
        m = re.search(rf"^{label}\s+(\d+\.\d+)", lim, re.M)
        facts["limits"][key] = float(m[1]) if m else None
    for cell in cells:
        pin = facts["probe"].get(cell)
        for corner in libs:
            for delay, side in (("max", "late"), ("min", "early")):
                ratio = None
                if pin:
                    d, e, c = probe_delay(qdir / f"path_derated_{corner}_{delay}_{cell}.rpt", pin)
                    r0, e0, c0 = probe_delay(qdir / f"path_raw_{corner}_{delay}_{cell}.rpt", pin)
                    if d is not None and r0 and e == e0 and c == c0 == corner:
                        ratio = d / r0
                facts["derate"].setdefault(cell, {}).setdefault(corner, {})[side] = ratio
    return facts


def collect(results, logs, cells, out, tel=None):
    for f in ("6_final.sdc", "6_final.odb", "6_final.spef"):
        if not (results / f).is_file():
            raise GateError(f"flow result {results / f} missing: run the block flow first")
    stages, rcx = parse_logs(logs)
    if "6_report" not in stages:
        raise GateError(f"no final report log with read_liberty in {logs}")
    facts = {"cells": cells, "sdc": parse_sdc(results / "6_final.sdc"), "stages": stages, "rcx": rcx,
             "tel": tel}
    facts["query"] = query(results, stages["6_report"]["liberty"], cells, out)
    return facts


# ---------------------------------------------------------------- compare


class Compare:
    def __init__(self):
        self.rows = []

    def num(self, what, spec, flow):
        ok = flow is not None and abs(flow - spec) <= REL_TOL * abs(spec)
        self.rows.append((ok, what, f"{spec:g}", "missing" if flow is None else f"{flow:.6g}"))

    def same(self, what, spec, flow):
        self.rows.append((spec == flow, what, str(spec), str(flow)))


def compare(spec, facts):
    c = Compare()
    sdc, q = facts["sdc"], facts["query"]
    corners = spec["corners"]
    clk = spec["clock"]
    period = num(clk.get("period"), "spec clock period")
    for src, clocks in (("sdc", sdc["clocks"]), ("odb", q["clocks"])):
        c.same(f"{src} clocks", [clk.get("name")], [k["name"] for k in clocks])
        for k in clocks[:1]:
            c.same(f"{src} clock port", [clk.get("port")], k["sources"])
            c.num(f"{src} clock period", period, k["period"])

    # Every input but the clock carries the input delay, every output the output delay.
    inputs = [p for p in q.get("inputs", []) if p != clk.get("port")]
    for kind, ports in (("input", inputs), ("output", q.get("outputs", []))):
        want = num(spec[f"{kind}_delay"], f"spec {kind}_delay")
        got = sdc[f"{kind}_delay"]
        c.same(f"sdc {kind}_delay ports", sorted(ports), sorted(got))
        for p in sorted(got):
            c.num(f"sdc {kind}_delay {p}", want, got[p])

    for side in ("early", "late"):
        want = num(spec["derate"].get(side), f"spec derate {side}")
        c.num(f"sdc derate {side}", want, sdc["derate"].get(side))
        for cell in facts["cells"]:
            for corner in sorted(corners):
                c.num(f"odb derate {side} measured at {corner} on {cell}", want,
                      q["derate"].get(cell, {}).get(corner, {}).get(side))
    c.same("sdc other set_timing_derate lines", [], sdc.get("derate_other", []))
    c.same("sdc lines not read", [], sdc.get("unparsed", ["(no list)"]))

    for key in ("max_transition", "max_capacitance"):
        want = num(spec[key], f"spec {key}")
        c.num(f"sdc {key}", want, sdc[key])
        c.num(f"odb {key} limit in force", want, q["limits"][key])

    # Exceptions: exactly the TEL path's (block/gen_block.py tel_sdc, from the chain and
    # the specs): the clock stopped at the outputs of the cells it enters, the pins a
    # spec holds still while the clock is high false paths for OpenSTA; nothing else.
    tel = facts.get("tel") or {}
    want = {"set_sense -stop_propagation": sorted(tel.get("clock_stops", [])),
            "set_false_path": sorted(tel.get("held", []))}
    got = {k: sorted(v) for k, v in sdc.get("exceptions", {}).items()}
    for k in sorted(set(want) | set(got)):
        c.same(f"sdc {k} pins", want.get(k, []), got.get(k, []))

    # Corners: Liberty and RC per corner, in every stage that loads the design.
    kit_lib = kit_root() / KIT_LIB
    for stage, s in sorted(facts["stages"].items()):
        c.same(f"{stage} corners", sorted(corners), sorted(s["liberty"]))
        for corner, cs in sorted(corners.items()):
            lib = cs.get("liberty", {})
            want = [str(kit_lib / lib.get("kit", "?")), str(ROOT / "lib" / lib.get("cell", "?"))]
            got = [str(Path(p).resolve()) for p in s["liberty"].get(corner, [])]
            c.same(f"{stage} {corner} liberty", [str(Path(w).resolve()) for w in want], got)
            c.same(f"{stage} {corner} rc", [cs.get("rc")], s["rc"].get(corner, []))
    # Threads: placement and routing on the spec's count in every stage that loads
    # the design (a stage that does not say is a miss).
    want = num(spec["threads"], "spec threads")
    for stage, s in sorted(facts["stages"].items()):
        c.same(f"{stage} threads", [int(want)], sorted(set(s.get("threads", []))) or ["not said"])
    for corner, cs in sorted(corners.items()):
        rcx = cs.get("rcx", {})
        c.same(f"6_report {corner} rcx model", rcx.get("model"), facts["rcx"].get("model"))
        rules = facts["rcx"].get("rules")
        c.same(f"6_report {corner} rcx rules", rcx.get("rules"), Path(rules).name if rules else None)
    return c.rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--spec", default=str(ROOT / "block" / "spec.tcl"))
    ap.add_argument("--work", default=str(ROOT / "run" / "block"), help="the flow's WORK_HOME")
    ap.add_argument("--out", help="folder for the query (default <work>/checks/spec)")
    a = ap.parse_args(argv)
    try:
        kit_root()
        tools_on_path("tclsh", "openroad")
        spec = load_spec(a.spec)
        work = Path(a.work).resolve()
        man = manifest(work)
        cells = list(man["cells"])
        results = work / "results" / PLATFORM / spec["design"] / VARIANT
        logs = work / "logs" / PLATFORM / spec["design"] / VARIANT
        out = (Path(a.out) if a.out else work / "checks" / "spec").resolve()   # openroad runs in out/query
        facts = collect(results, logs, cells, out, man.get("tel"))
        (out / "facts.json").write_text(json.dumps(facts, indent=1))
        rows = compare(spec, facts)
    except GateError as e:
        die(TOOL, str(e))
    bad = [r for r in rows if not r[0]]
    for ok, what, want, got in rows:
        if not ok:
            print(f"{TOOL}: MISMATCH {what}: spec {want}, flow {got}")
    print(f"{TOOL}: {len(rows) - len(bad)} of {len(rows)} items match {Path(a.spec).name} "
          f"(cells {' '.join(facts['cells'])}, tolerance {REL_TOL:.1%})")
    if bad:
        print(f"{TOOL}: FAIL: {len(bad)} mismatch(es)")
        return 1
    print(f"{TOOL}: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
