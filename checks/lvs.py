#!/usr/bin/env python3
"""LVS sign-off gate: the kit's KLayout LVS (run_lvs.py), judged from its reports.

    $PYTHON_EXE checks/lvs.py LAYOUT.gds SCHEMATIC.cdl [--topcell CELL] [--run-dir DIR]

SCHEMATIC is CDL (M devices): a cell's own .cdl, or for a routed block the
block CDL with the kit's and our subckts appended. Runs run_lvs.py
--run_mode=deep into a fresh run folder every time. Its exit code is 0 on a
mismatch, so the verdict comes from the reports. Pass (exit 0) only if
  - the KLayout log says "Congratulations! Netlists match." and never
    "Netlists don't match", and the deck reached its end,
  - in the .lvsdb cross-reference, over every circuit in the hierarchy of the
    top cell on either side: every circuit, device, pin and net is paired and
    an exact Match (no "match with warning", e.g. a wrong W or L),
  - every pin is paired with the pin of its own name, spelled exactly as on
    the .SUBCKT line of the CDL (KLayout's reader upper-cases schematic names,
    so the spelling comes from the CDL text; the layout side keeps the label's
    case, so a label "a" for the port A is a miss),
  - layout and schematic have the same device count per circuit and the same
    non-zero device count for the whole top cell (flattened),
  - every .SUBCKT of the schematic that is a cell of the library (a folder
    cells/CELL/ with its spec) lists its ports in the cell's order, the pins
    of its spec.tcl as written (checks/ports.py): KLayout pairs pins by net,
    so two ports swapped on the .SUBCKT line would pass its compare, while a
    user who instantiates the cell by position gets them crossed.
A non-zero exit of run_lvs.py (KLayout crashed or refused the input) is a
failure too, even with reports that look clean.
Exit 1 on any miss (each reason printed), 2 on bad input, no kit ("nokit") or no
klayout on PATH.
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cellspec  # noqa: E402
import ports as port_order  # noqa: E402
from common import GateError, Timer, check_gds, die, fresh_run_dir, kit_file, pick_topcell, python_exe  # noqa: E402

TOOL = "lvs"
MATCH = "Congratulations! Netlists match."
NO_MATCH = "Netlists don't match"
DONE = "LVS Total Run time"
MAX_REASONS = 30


def check_cdl(path, topcell):
    p = Path(path)
    if not p.is_file():
        raise GateError(f"schematic {path} not found")
    text = p.read_text(errors="replace")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(topcell)}\s", text, re.I | re.M):
        raise GateError(f"schematic {path} has no .SUBCKT {topcell}")
    return p.resolve()


def unescape(name):
    """A SPICE name as KLayout reads it: a backslash keeps the next character."""
    return re.sub(r"\\(.)", r"\1", name)


def cdl_ports(path, seen=None):
    """{SUBCKT name upper-cased: [port lists as spelled]} of a CDL and the
    files it .INCLUDEs (relative to its folder). A list per name, so a circuit
    defined twice with another spelling can be told."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    out = {}
    if path in seen:
        return out
    seen.add(path)
    text = re.sub(r"\r?\n[ \t]*\+", " ", path.read_text(errors="replace"))
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key in (".include", ".inc") and len(words) > 1:
            inc = Path(words[1].strip("'\""))
            inc = inc if inc.is_absolute() else path.parent / inc
            if inc.is_file():
                for k, v in cdl_ports(inc, seen).items():
                    out.setdefault(k, []).extend(v)
        elif key == ".subckt" and len(words) > 1:
            out.setdefault(unescape(words[1]).upper(), []).append([unescape(w) for w in port_order.subckt_ports(words)])
    return out


def spelled(ports, circuit, pin):
    """The CDL spelling of schematic pin `pin` (upper-cased by the reader) of
    `circuit`, or (None, why)."""
    lists = ports.get(circuit.upper())
    if not lists:
        return None, f"no .SUBCKT {circuit} line in the CDL text to take the pin spelling from"
    if any(x != lists[0] for x in lists[1:]):
        return None, f".SUBCKT {circuit} is defined {len(lists)} times with different ports"
    names = {n for n in lists[0] if n.upper() == pin.upper()}
    if len(names) != 1:
        return None, (f"pin {pin} not on the .SUBCKT {circuit} line" if not names
                      else f"ports {' '.join(sorted(names))} of .SUBCKT {circuit} differ only in case")
    return names.pop(), None


def order_reasons(cdl):
    """A reason per .SUBCKT of the CDL (its includes too) that is a cell of the
    library and lists its ports off the cell's order."""
    ours = {c.upper(): c for c in cellspec.cells()}
    reasons = []
    for name, lists in sorted(cdl_ports(cdl).items()):
        cell = ours.get(name)
        if cell is None:
            continue
        want = port_order.spec_order(cell)
        for got in lists:
            if got != want:
                reasons.append(f"circuit {cell}: .SUBCKT port order {' '.join(got)} is not the cell's order "
                               f"{' '.join(want)} (cells/{cell}/spec.tcl pins)")
    return reasons


def by_name(netlist, name):
    """Circuit by name; the SPICE reader upper-cases schematic names."""
    for c in netlist.each_circuit():
        if c.name.upper() == name.upper():
            return c
    return None


# Circuits are keyed by name: schematic circuits have no layout cell index.
def reachable(top):
    """Names of the circuits of the hierarchy below (and including) top."""
    seen, todo = {}, [top]
    while todo:
        c = todo.pop()
        if c is None or c.name in seen:
            continue
        seen[c.name] = c
        todo.extend(sc.circuit_ref() for sc in c.each_subcircuit())
    return seen


def flat_devices(circ, memo):
    """Devices of a circuit counting those of every subcircuit instance."""
    key = circ.name
    if key not in memo:
        n = sum(1 for _ in circ.each_device())
        for sc in circ.each_subcircuit():
            if sc.circuit_ref() is not None:
                n += flat_devices(sc.circuit_ref(), memo)
        memo[key] = n
    return memo[key]


def dev_text(d):
    """Device name with its class, W and L (um), for a failure line."""
    if d is None:
        return "-"
    pars = [f"{p.name}={d.parameter(p.id()):.4g}" for p in d.device_class().parameter_definitions()
            if p.name.upper() in ("W", "L")]
    return f"{d.expanded_name()} ({d.device_class().name} {' '.join(pars)})"


def judge_lvsdb(lvsdb, topcell, cdl):
    """(reasons, layout devices, schematic devices); no reasons: a clean match.
    cdl: the schematic file, for the pin names as spelled there."""
    import klayout.db as kdb

    S = kdb.NetlistCrossReference
    status_name = {S.Match: "match", S.MatchWithWarning: "match with warning", S.Mismatch: "mismatch",
                   S.NoMatch: "no match", S.Skipped: "skipped", S.None_: "no status"}
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    # reference is a property in the Python binding, netlist/xref are methods
    lay, sch, xref = lvs.netlist(), lvs.reference, lvs.xref()
    reasons = []
    if lay is None or sch is None or xref is None:
        return ["the .lvsdb has no layout netlist, schematic or cross-reference"], None, None
    ltop, stop = by_name(lay, topcell), by_name(sch, topcell)
    if ltop is None:
        return [f"layout netlist has no circuit {topcell}"], None, None
    if stop is None:
        return [f"schematic has no circuit {topcell}"], None, None
    lset, sset = reachable(ltop), reachable(stop)
    ports = cdl_ports(cdl)

    def nm(x, f):
        return "-" if x is None else f(x)

    paired = (set(), set())
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if not ((a is not None and a.name in lset) or (b is not None and b.name in sset)):
            continue  # a library subckt the block does not use
        cname = a.name if a is not None else b.name
        for side, c in zip(paired, (a, b)):
            if c is not None:
                side.add(c.name)
        if a is None or b is None:
            reasons.append(f"circuit {cname} only in the {'schematic' if a is None else 'layout'}")
            continue
        if cp.status() != S.Match:
            reasons.append(f"circuit {cname}: {status_name.get(cp.status(), cp.status())}")
        for dp in xref.each_device_pair(cp):
            if dp.status() != S.Match or dp.first() is None or dp.second() is None:
                reasons.append(f"circuit {cname}: device layout {dev_text(dp.first())}"
                               f" / schematic {dev_text(dp.second())}: {status_name.get(dp.status(), dp.status())}")
        for pp in xref.each_pin_pair(cp):
            la, sb = nm(pp.first(), lambda p: p.name()), nm(pp.second(), lambda p: p.name())
            if pp.status() != S.Match or pp.first() is None or pp.second() is None:
                reasons.append(f"circuit {cname}: pin layout {la} / schematic {sb}: "
                               f"{status_name.get(pp.status(), pp.status())}")
            else:
                # sb is upper-cased by the reader; the CDL text has the spelling
                want, why = spelled(ports, b.name, sb)
                if want is None:
                    reasons.append(f"circuit {cname}: pin layout {la} / schematic {sb}: {why}")
                elif la != want:
                    how = "differ in case only" if la.upper() == want.upper() else "differ"
                    reasons.append(f"circuit {cname}: layout pin {la} paired with schematic pin {want}: "
                                   f"names {how} (must be equal, case included)")
        for np_ in xref.each_net_pair(cp):
            if np_.status() != S.Match or np_.first() is None or np_.second() is None:
                reasons.append(f"circuit {cname}: net layout {nm(np_.first(), lambda n: n.expanded_name())}"
                               f" / schematic {nm(np_.second(), lambda n: n.expanded_name())}: "
                               f"{status_name.get(np_.status(), np_.status())}")
        # The pairs cover every device, pin and net of both sides: a cross-reference that
        # leaves one out (cut short, or a section missing) has not judged it.
        for what, pairs, each in (("device", xref.each_device_pair, "each_device"),
                                  ("pin", xref.each_pin_pair, "each_pin"), ("net", xref.each_net_pair, "each_net")):
            listed = list(pairs(cp))
            for side, c, k in (("layout", a, 0), ("schematic", b, 1)):
                n = sum(1 for _ in getattr(c, each)())
                got = sum(1 for x in listed if (x.first(), x.second())[k] is not None)
                if got < n:
                    reasons.append(f"circuit {cname}: the cross-reference pairs {got} of the {n} {side} {what}s")
        la_n, sc_n = sum(1 for _ in a.each_device()), sum(1 for _ in b.each_device())
        if la_n != sc_n:
            reasons.append(f"circuit {cname}: {la_n} layout devices vs {sc_n} schematic devices")
    for side, names, got in (("layout", lset, paired[0]), ("schematic", sset, paired[1])):
        for name in sorted(set(names) - got):
            reasons.append(f"circuit {name} of the {side} is in no pair of the cross-reference")
    nl, ns = flat_devices(ltop, {}), flat_devices(stop, {})
    if nl != ns:
        reasons.append(f"{topcell}: {nl} layout devices vs {ns} schematic devices (flattened)")
    if nl == 0 or ns == 0:
        reasons.append(f"{topcell}: no devices (layout {nl}, schematic {ns})")
    return reasons, nl, ns


def judge_run(log, lvsdb, rc, topcell, cdl, out="run_lvs.out"):
    """(reasons, layout devices, schematic devices) of one run_lvs.py run from its exit code,
    its log and its .lvsdb; no reasons: a clean match. A report missing, empty, cut short or
    unreadable is a reason, never a pass."""
    reasons = []
    if rc != 0:  # exit 0 proves nothing (it is 0 on a mismatch), but non-zero is a crash or refusal
        reasons.append(f"run_lvs.py exit {rc}: KLayout failed or refused the input (see {out})")
    log, lvsdb = Path(log), Path(lvsdb)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if not text:
        reasons.append(f"no KLayout LVS log {log.name}")
    else:
        if NO_MATCH in text:
            reasons.append(f"log: \"{NO_MATCH}\"")
        elif MATCH not in text:
            reasons.append(f"log has no \"{MATCH}\"")
        if DONE not in text:
            reasons.append("the LVS deck did not reach its end (no run time line in the log)")
    nl = ns = None
    if not lvsdb.is_file():
        reasons.append(f"no cross-reference {lvsdb.name}")
    else:
        try:
            r, nl, ns = judge_lvsdb(lvsdb, topcell, cdl)
            reasons += r
        except Exception as e:
            reasons.append(f"cannot read {lvsdb.name}: {e}")
    return reasons, nl, ns


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("layout", help="GDS layout")
    ap.add_argument("netlist", help="CDL schematic (M devices), top subckt = top cell")
    ap.add_argument("--topcell", help="cell to compare (default: the only top cell)")
    ap.add_argument("--run-dir", help="fresh folder for the run (default run/lvs/<topcell>)")
    a = ap.parse_args(argv)
    try:
        run_lvs = kit_file("libs.tech/klayout/tech/lvs/run_lvs.py")
        # run_lvs.py asks `klayout -b -v` for its version first; without it there is no run
        if shutil.which("klayout") is None:
            raise GateError("klayout is not on PATH (the kit's run_lvs.py runs it); nothing run")
        layout = check_gds(a.layout)
        topcell = pick_topcell(layout, a.topcell)
        cdl = check_cdl(a.netlist, topcell)
        order = order_reasons(cdl)
        run_dir = fresh_run_dir(a.run_dir, "lvs", topcell)
    except (GateError, cellspec.SpecError) as e:
        die(TOOL, str(e))

    cmd = [python_exe(), str(run_lvs), f"--layout={layout}", f"--netlist={cdl}", f"--topcell={topcell}",
           "--run_mode=deep", f"--run_dir={run_dir}"]
    t = Timer()
    print(f"lvs: {topcell}: {layout.name} vs {cdl.name}: run_lvs.py --run_mode=deep", flush=True)
    with open(run_dir / "run_lvs.out", "w") as out:
        rc = subprocess.run(cmd, cwd=run_dir, stdout=out, stderr=subprocess.STDOUT).returncode
    print(f"lvs: {topcell}: run_lvs.py done in {t} (exit {rc}); reports in {run_dir}")

    # run_lvs.py names its files after the layout file up to its first dot.
    base = layout.name.split(".")[0]
    reasons, nl, ns = judge_run(run_dir / f"{base}.log", run_dir / f"{base}.lvsdb", rc, topcell, cdl,
                                run_dir / "run_lvs.out")
    reasons = order + reasons
    if nl is not None:
        print(f"lvs: {topcell}: devices layout {nl}, schematic {ns}")
    if reasons:
        for r in reasons[:MAX_REASONS]:
            print(f"lvs: FAIL: {r}")
        if len(reasons) > MAX_REASONS:
            print(f"lvs: FAIL: ... {len(reasons) - MAX_REASONS} more")
        print(f"lvs: FAIL {topcell}: {len(reasons)} reason(s)")
        return 1
    print(f"lvs: PASS {topcell}: netlists match, every device, pin and net an exact match"
          + (", ports in the cell's order" if topcell.upper() in {c.upper() for c in cellspec.cells()} else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
