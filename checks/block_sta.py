#!/usr/bin/env python3
"""Block STA gate: OpenSTA reads our Liberty cleanly and times through each of our cells.

    python3 checks/block_sta.py [--work run/block] [--out DIR] [--lib-dir lib]

Runs standalone sta on the routed block (block/sta.tcl): the kit's and our
Liberty per spec corner, 6_final.v, the flow's 6_final.sdc and 6_final.spef,
one scene per corner. Pass (exit 0) only if
  - sta ran to its end and said no "Error" anywhere,
  - nothing was said while our Liberty was read, and no warning anywhere
    names our Liberty files or one of our cells, here or in the flow's logs
    (yosys and openroad read the same Liberty),
  - every cell of the block's manifest (<work>/gen/manifest.json) has its
    instances in the netlist, and for each output pin of its spec, at each
    corner, the worst setup (max) and hold (min) paths through that pin were
    reported at that corner, pass through an instance of the cell (instance
    and cell name on the path) and are met,
  - no pin violates the max transition or capacitance limit,
  - each pin a spec constrains to hold still while its related pin is high
    (`constraints {{PIN RELATED TYPE} ...}`) is launched on the clock's
    falling edge and its related pin on the rising edge or is the clock
    itself (as OpenSTA's arrival windows of each instance's pins show, at
    each corner), and each such check is met at each corner. OpenSTA does
    not time a non-sequential check between two data pins, and against a
    clock pin it places the falling reference edge at time 0 (the TEL
    path's SDC makes these pins false paths: block/gen_block.py tel_sdc), so
    it is timed here from the arrival windows of both pins (derated,
    min:max, rise and fall, from time 0): PIN changes within [a_min, a_max]
    after the falling edge, RELATED's edge E (rise for *_rising, fall for
    *_falling) comes within [e_min, e_max]; a setup check needs
    a_max + S <= period + e_min (the next E), a hold check
    a_min >= e_max + H (the last E), with S and H the largest entry of the
    check's tables in our Liberty of that corner.
Exit 1 on any miss, 2 on bad input or no kit ("nokit").
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, GateError, Timer, die, kit_root  # noqa: E402
import cellspec  # noqa: E402
import libcompare  # noqa: E402  (Liberty reader)
from block_spec import PLATFORM, VARIANT, load_spec, manifest, parse_sdc, tools_on_path  # noqa: E402

TOOL = "block_sta"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib"


def liberty_quiet(log, our_libs, cells):
    """Problems with what sta said about our Liberty."""
    problems = []
    lines = log.splitlines()
    for lib in our_libs:
        try:
            i = lines.index(f"setro-sta: read_liberty begin {lib}")
            j = lines.index(f"setro-sta: read_liberty end {lib}")
        except ValueError:
            problems.append(f"{Path(lib).name} was not read")
            continue
        said = [ln for ln in lines[i + 1:j] if ln.strip()]
        problems += [f"reading {Path(lib).name}: {ln}" for ln in said]
    names = [Path(lib).name for lib in our_libs] + list(cells)
    for ln in lines:
        if re.search(r"\b(warning|error)\b", ln, re.I) and any(n in ln for n in names) \
                and not any(ln in p for p in problems):
            problems.append(f"sta: {ln}")
    return problems


def flow_quiet(log_dir, our_libs, cells):
    """Warnings and errors of the flow's logs that name our Liberty or a cell of ours."""
    # a cell name as a word, not inside a path
    names = re.compile("|".join([re.escape(Path(lib).name) for lib in our_libs]
                                + [rf"(?<![/\w]){re.escape(c)}(?![/\w])" for c in cells]))
    seen = []
    for log in sorted(Path(log_dir).glob("*.log")):
        for ln in log.read_text(errors="replace").splitlines():
            if re.search(r"\b(warning|error)\b", ln, re.I) and names.search(ln) and ln not in seen:
                seen.append(ln)
                yield f"flow {log.stem}: {ln.strip()}"


def path_blocks(report):
    """The path reports of a report_checks file, split at Startpoint."""
    return [b for b in re.split(r"(?m)^(?=Startpoint:)", report) if b.startswith("Startpoint:")]


def judge(rpt, corner, cell, pin):
    """Problems of one report (worst max and min path through cell/pin at corner)."""
    what = f"{corner} {cell}/{pin}"
    if not rpt.is_file():
        return [f"{what}: no report {rpt.name}"]
    problems = []
    blocks = path_blocks(rpt.read_text())
    for delay in ("max", "min"):
        b = [x for x in blocks if re.search(rf"^Path Type: {delay}\s*$", x, re.M)]
        if len(b) != 1:
            problems.append(f"{what}: {len(b)} {delay} paths (want 1)")
            continue
        b = b[0]
        m = re.search(r"^Corner: (\S+)", b, re.M)
        if not m or m[1] != corner:
            problems.append(f"{what}: {delay} path reported at corner {m[1] if m else '?'}")
        hops = re.findall(rf"^\s.*\s(\S+)/{re.escape(pin)} \({re.escape(cell)}\)\s*$", b, re.M)
        if not hops:
            problems.append(f"{what}: {delay} path passes no {cell}/{pin}")
        # OpenSTA's word and its number both: a report that says MET of a negative slack,
        # or has no slack line (cut short), is not met
        sl = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", b, re.M)
        if len(sl) != 1:
            problems.append(f"{what}: {delay} path not met ({len(sl)} slack lines, want 1)")
        elif sl[0][1] != "MET" or float(sl[0][0]) < 0:
            problems.append(f"{what}: {delay} path not met (slack {sl[0][0]} ns, {sl[0][1]})")
        else:
            slack = sl[0][0]
            insts = sorted(set(re.findall(rf"^\s.*\s(\S+)/\S+ \({re.escape(cell)}\)\s*$", b, re.M)))
            print(f"{TOOL}: {corner} {delay} {cell}/{pin}: path through {len(insts)} {cell} instance(s) "
                  f"({', '.join(insts)}), slack {slack} ns (MET)")
    return problems


def windows(rpt):
    """{pin: {clock edge '^'|'v': {'r': (min, max) | None, 'f': ...}}} from a
    report_arrival file (ns, from time 0; '---' for a transition that edge
    does not make); {} without the file."""
    return windows_text(rpt.read_text()) if rpt.is_file() else {}


def windows_text(text):
    """windows() of a report_arrival file's text."""
    out, pin = {}, None
    for ln in text.splitlines():
        if ln.startswith("pin "):
            pin = ln.split()[1]
            out[pin] = {}
            continue
        m = re.match(r"\s*\(\S+ ([v^])\) r (\S+):(\S+) f (\S+):(\S+)\s*$", ln)
        if m and pin:
            v = [None if x.startswith("-") and not re.match(r"-\d", x) else float(x) for x in m.groups()[1:]]
            if m[1] in out[pin]:
                out[pin][m[1]] = None                  # one edge twice: more than one launch
            else:
                out[pin][m[1]] = {"r": None if None in v[:2] else (v[0], v[1]),
                                  "f": None if None in v[2:] else (v[2], v[3])}
    return out


def launch(w):
    """How a pin's arrival windows (windows) say it is driven: "fall" or
    "rise" (data launched by one clock edge, rising and falling both), "clock"
    (the clock itself: it rises at the rising edge and falls at the falling
    edge), else None."""
    if not w or None in w.values():
        return None
    if len(w) == 1:
        (e, rf), = w.items()
        return ("fall" if e == "v" else "rise") if rf["r"] and rf["f"] else None
    if w["^"]["r"] and not w["^"]["f"] and w["v"]["f"] and not w["v"]["r"]:
        return "clock"
    return None


def judge_launch(out, corner, cell, pin, want):
    """Problems of the launch of cell/pin (every instance) at corner: want
    "fall" (a flop on the falling edge) or "rise or clock" (a flop on the
    rising edge, or the clock itself)."""
    w = windows(out / f"sta_arrival_{corner}_{cell}_{pin}.rpt")
    if not w:
        return [f"{cell}/{pin}: no arrival report at {corner}"]
    problems = []
    word = {"rise": "rising edge", "fall": "falling edge", "clock": "clock net", None: "no single clock edge"}
    for inst, pw in sorted(w.items()):
        got = launch(pw)
        if got not in want.split(" or "):
            problems.append(f"{cell}/{pin}: {inst} launched on the clock's {word[got]}, "
                            f"not its {' or '.join(word[x] for x in want.split(' or '))}")
        else:
            how = "the clock itself (rises with its rising edge)" if got == "clock" else \
                f"the clock's {word[got]}"
            print(f"{TOOL}: launch {cell}/{pin}: {inst} on {how} at {corner}")
    return problems


def check_bound(lib, cell, pin, related, ttype):
    """The largest entry of cell's TYPE check of pin against related in our
    Liberty (ns), or None without such a timing group."""
    vals = []
    for g in lib.groups:
        if g.kind == "cell" and g.args == [cell]:
            for p in g.groups:
                if p.kind == "pin" and p.args == [pin]:
                    for t in p.groups:
                        if t.kind == "timing" and t.attr("related_pin") == [related] \
                                and t.attr("timing_type") == [ttype]:
                            for tab in t.groups:
                                if tab.kind in ("rise_constraint", "fall_constraint"):
                                    vals += [float(x) for row in (tab.attr("values") or [])
                                             for x in row.replace(",", " ").split()]
    return max(vals) if vals else None


def judge_held(out, corner, lib, cell, pin, rel, ttype, period):
    """Problems of one non-sequential check of cell/pin against rel at corner."""
    what = f"{corner} {cell}/{pin} {ttype} against {rel}"
    a = windows(out / f"sta_arrival_{corner}_{cell}_{pin}.rpt")
    e = windows(out / f"sta_arrival_{corner}_{cell}_{rel}.rpt")
    if not a or not e or len(a) != len(e):
        return [f"{what}: no arrival windows of both pins"]
    m = re.fullmatch(r"non_seq_(setup|hold)_(rising|falling)", ttype)
    if not m:
        return [f"{what}: not a non-sequential check this gate times"]
    bound = check_bound(lib, cell, pin, rel, ttype)
    if bound is None:
        return [f"{what}: our Liberty has no such timing group"]
    problems = []
    for (ip, aw), (rp, rw) in zip(sorted(a.items()), sorted(e.items())):
        la, lr = launch(aw), launch(rw)
        if la != "fall" or lr not in ("rise", "clock"):
            problems.append(f"{what}: {ip} launched by {la}, {rp} by {lr} (want fall, and rise or the clock)")
            continue
        aw = aw["v"]
        a_min, a_max = min(aw["r"][0], aw["f"][0]), max(aw["r"][1], aw["f"][1])
        edge = "rise" if m[2] == "rising" else "fall"
        # the related pin's edge E: a rising-edge flop makes both after the rising edge;
        # the clock rises at its rising edge and falls at its falling edge
        e_min, e_max = rw["v" if lr == "clock" and edge == "fall" else "^"][edge[0]]
        if m[1] == "setup":
            slack, how = period + e_min - a_max - bound, f"next {rel} {edge} {period + e_min:.4f} ns"
        else:
            slack, how = a_min - e_max - bound, f"last {rel} {edge} {e_max:.4f} ns"
        line = (f"{what} ({ip}): {pin} changes {a_min:.4f}..{a_max:.4f} ns, {how}, "
                f"{m[1]} {bound:.4f} ns (our Liberty's largest): slack {slack:.4f} ns")
        if slack < 0:
            problems.append(line + " (VIOLATED)")
        else:
            print(f"{TOOL}: {line} (MET)")
    return problems


def judge_limits(rpt):
    """Problems of the limit report: the worst pin of max slew and of max
    capacitance must be reported and within the limit."""
    if not rpt.is_file():
        return ["no limits report"]
    text = rpt.read_text()
    problems = []
    for kind, unit in (("max slew", "ns"), ("max capacitance", "pF")):
        sec = re.search(rf"^{kind}\n(.*?)(?=^max [a-z]+\n|\Z)", text, re.M | re.S)
        if not sec:
            problems.append(f"{kind}: not reported")
            continue
        slacks = re.findall(r"^Slack\s+(-?\d+\.\d+) \((MET|VIOLATED)\)", sec[1], re.M)
        pin = re.search(r"^Pin (\S+)", sec[1], re.M)
        limit = re.search(rf"^{kind}\s+(\d+\.\d+)\s*$", sec[1], re.M)
        value = re.search(rf"^{kind.split()[1]}\s+(\d+\.\d+)\s*$", sec[1], re.M)
        if not slacks or not pin or not limit or not value:
            problems.append(f"{kind}: no worst pin in the report")
        elif any(v != "MET" or float(s) < 0 for s, v in slacks) or float(value[1]) > float(limit[1]):
            problems.append(f"{kind}: {pin[1]} {value[1]} {unit} over the limit {limit[1]} {unit}")
        else:
            print(f"{TOOL}: {kind}: worst {pin[1]} {value[1]} {unit} of {limit[1]} {unit} (MET)")
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--spec", default=str(ROOT / "block" / "spec.tcl"))
    ap.add_argument("--work", default=str(ROOT / "run" / "block"), help="the flow's WORK_HOME")
    ap.add_argument("--out", help="report folder (default <work>/checks/sta), cleared")
    ap.add_argument("--lib-dir", default=str(ROOT / "lib"), help="folder of our Liberty (default lib/)")
    a = ap.parse_args(argv)
    try:
        kit = kit_root()
        tools_on_path("tclsh", "sta")
        spec = load_spec(a.spec)
        work = Path(a.work).resolve()
        cells = list(manifest(work)["cells"])
        results = work / "results" / PLATFORM / spec["design"] / VARIANT
        for f in ("6_final.v", "6_final.sdc", "6_final.spef"):
            if not (results / f).is_file():
                raise GateError(f"flow result {results / f} missing: run the block flow first")
        our_libs = []
        for corner, cs in sorted(spec["corners"].items()):
            lib = Path(a.lib_dir).resolve() / cs.get("liberty", {}).get("cell", "?")
            if not lib.is_file():
                raise GateError(f"our Liberty {lib} for corner {corner} missing")
            our_libs.append(str(lib))
    except GateError as e:
        die(TOOL, str(e))

    out = (Path(a.out) if a.out else work / "checks" / "sta").resolve()
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    try:
        held = [(cell, pin, rel) for cell in cells for pin, rel, _ in cellspec.constraints(cell)]
    except (cellspec.SpecError, ValueError) as e:
        die(TOOL, f"constraints of a cell's spec: {e}")
    held = list(dict.fromkeys(held))
    env = dict(os.environ, SETRO_BLOCK_SPEC=str(Path(a.spec).resolve()), SETRO_RESULTS=str(results),
               SETRO_CELLS=" ".join(cells), SETRO_STA_OUT=str(out), SETRO_KIT_LIB=str(kit / KIT_LIB),
               SETRO_CELL_LIB=str(Path(a.lib_dir).resolve()), SETRO_HELD=" ".join(" ".join(h) for h in held))
    t = Timer()
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "block" / "sta.tcl")],
                       env=env, cwd=out, capture_output=True, text=True)
    log = r.stdout + r.stderr
    (out / "sta.log").write_text(log)
    print(f"{TOOL}: sta on {spec['design']} with {' '.join(cells)} done in {t} (exit {r.returncode}); "
          f"reports in {out}")

    problems = []
    if r.returncode != 0 or "setro-sta: done" not in log:
        problems.append(f"sta did not finish (exit {r.returncode}, see sta.log)")
    problems += [f"sta: {ln}" for ln in log.splitlines() if re.search(r"\berror\b", ln, re.I)]
    problems += liberty_quiet(log, our_libs, cells)
    problems += list(flow_quiet(work / "logs" / PLATFORM / spec["design"] / VARIANT, our_libs, cells))
    for cell in cells:
        m = re.search(rf"^setro-sta: (\d+) {re.escape(cell)} cells$", log, re.M)
        if not m or int(m[1]) == 0:
            problems.append(f"{cell}: no instance in the routed netlist")
            continue
        try:
            pins = cellspec.outputs(cell)
        except cellspec.SpecError as e:
            problems.append(f"{cell}: {e}")
            continue
        if not pins:
            problems.append(f"{cell}: its spec names no signal output")
        for pin in pins:
            for corner in sorted(spec["corners"]):
                problems += judge(out / f"sta_{corner}_{cell}_{pin}.rpt", corner, cell, pin)
    for cell, pin, rel in held:
        for corner in sorted(spec["corners"]):
            problems += judge_launch(out, corner, cell, pin, "fall")
            problems += judge_launch(out, corner, cell, rel, "rise or clock")
    if held:
        # the period the flow's SDC gives the clock, as sta used it
        clocks = parse_sdc(results / "6_final.sdc")["clocks"]
        period = clocks[0]["period"] if clocks else float(spec["clock"]["period"])
        for corner, lib in zip(sorted(spec["corners"]), our_libs):
            try:
                parsed = libcompare.read(lib)
            except (OSError, ValueError) as e:
                problems.append(f"our Liberty {Path(lib).name}: {e}")
                continue
            for cell in cells:
                for pin, rel, ttype in cellspec.constraints(cell):
                    problems += judge_held(out, corner, parsed, cell, pin, rel, ttype, period)
    problems += judge_limits(out / "sta_limits.rpt")
    for p in problems:
        print(f"{TOOL}: FAIL: {p}")
    if problems:
        return 1
    print(f"{TOOL}: PASS: {', '.join(sorted(spec['corners']))}: paths through {', '.join(cells)} met; "
          "our Liberty read without a word")
    return 0


if __name__ == "__main__":
    sys.exit(main())
