#!/usr/bin/env python3
"""Report of a cell beside its kit peer, both extracted alike and measured by one bench.

    python3 scripts/report.py CELL [--out reports/CELL.md] [--json F]
                                   [--netlist OURS.pex.spice] [--peer-netlist PEER.pex.spice]

Like for like: our cell's parasitic netlist (`tclsh setro.tcl views CELL`,
build/views/CELL/) and the kit peer's (`tclsh setro.tcl views -kit PEER`,
build/views/kit/PEER/: the kit GDS cell extracted by the same Magic script).
For each corner (typ 1.20 V 27 C, slow 1.08 V 125 C) one ngspice run holds
both, each driven by the same 18.6 ps (20-80 %) ramp into 1 fF: delay (50 %),
output slew (20-80 %), supply energy per input rise and fall (leakage and
load included), and leakage at A=0 and A=1 from two more copies held still.
Area comes from the LEF SIZE and the kit LEF. The kit Liberty's first table
point (18.6 ps, 1 fF) is a second kit column, for reference only.
"""
import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"typ": ("mos_tt", 1.20, 27), "slow": ("mos_ss", 1.08, 125)}
SLEW, LOAD = 18.6e-12, 1e-15
T0, PHASE, TSTEP = 0.5e-9, 5e-9, 2e-12
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_LIBS = {"typ": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
            "slow": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"}
PROV = re.compile(r"^\* setro views: layout (.+) sha256 ([0-9a-f]{64}) tech (\S+)\s*$", re.M)


def die(msg):
    sys.exit(f"report: error: {msg}")


def kit():
    k = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    if not (k / "libs.tech" / "ngspice").is_dir() or not (k / KIT_GDS).is_file():
        sys.exit("report: nokit: no IHP SG13G2 kit under $PDK_ROOT")
    return k


def spec(cell):
    t = (ROOT / "cells" / cell / "spec.tcl").read_text()
    peer = re.search(r"kit_peer\s+(\S+)", t)
    pins = re.search(r"kit_peer_pins\s*\{([^}]*)\}", t)
    if not peer or not pins:
        die(f"cells/{cell}/spec.tcl names no kit_peer and kit_peer_pins")
    return peer.group(1), dict(zip(*[iter(pins.group(1).split())] * 2))


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def provenance(netlist):
    m = PROV.search(Path(netlist).read_text()[:4096])
    return (m.group(1), m.group(2), m.group(3)) if m else None


def netlists(cell, peer, k, ours=None, theirs=None):
    """Our and the peer's parasitic netlists, each checked to come from the
    layout the report is about: our committed .mag, the kit's GDS."""
    ours = Path(ours) if ours else ROOT / "build" / "views" / cell / f"{cell}.pex.spice"
    theirs = Path(theirs) if theirs else ROOT / "build" / "views" / "kit" / peer / f"{peer}.pex.spice"
    mag = ROOT / "cells" / cell / f"{cell}.mag"
    if not ours.is_file():
        die(f"no parasitic netlist {show(ours)}: run `tclsh setro.tcl views {cell}` first")
    if not theirs.is_file():
        die(f"no extracted kit peer {show(theirs)}: run `tclsh setro.tcl views -kit {peer}` first")
    p = provenance(ours)
    if not p or p[0] != f"cells/{cell}/{cell}.mag" or p[1] != sha256(mag) or p[2] != "ihp-sg13g2":
        die(f"{show(ours)} is not extracted from the committed cells/{cell}/{cell}.mag "
            f"({'no provenance line' if not p else 'layout ' + p[0]}): run `tclsh setro.tcl views {cell}`")
    p = provenance(theirs)
    if not p or p[1] != sha256(k / KIT_GDS) or p[2] != "ihp-sg13g2":
        die(f"{show(theirs)} is not extracted from the kit's {Path(KIT_GDS).name} at $PDK_ROOT "
            f"({'no provenance line' if not p else 'other sha256'}): run `tclsh setro.tcl views -kit {peer}`")
    return ours, theirs


def show(path):
    """A path for messages and the report: repo-relative or under $PDK_ROOT."""
    p = Path(path).resolve()
    for base, name in ((ROOT, ""), (Path(os.environ.get("PDK_ROOT", "/nonexistent")).resolve(), "$PDK_ROOT/")):
        try:
            return name + str(p.relative_to(base))
        except ValueError:
            pass
    return str(p)


def lef_area(text, cell):
    m = re.search(rf"MACRO {cell}\b.*?SIZE\s+(\S+)\s+BY\s+(\S+)", text, re.S)
    return float(m.group(1)) * float(m.group(2))


def ports(netlist, cell):
    for line in Path(netlist).read_text().splitlines():
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == cell:
            return w[2:]
    die(f"no subckt {cell} in {show(netlist)}")


def deck(k, corner, dut):
    """dut: list of (tag, cell, netlist, pin map A/Y)."""
    model, vdd, temp = CORNERS[corner]
    ramp = SLEW / 0.6
    t1 = T0 + PHASE
    lines = [f"* report bench, {corner}", f".lib '{k}/libs.tech/ngspice/models/cornerMOSlv.lib' {model}",
             f".temp {temp}", ".option method=gear"]
    for f in sorted({str(d[2]) for d in dut}):
        lines.append(f".include '{f}'")
    for tag, cell, netlist, pm in dut:
        order = ports(netlist, cell)
        for inst, src in ((tag, f"pwl(0 0 {T0} 0 {T0 + ramp} {vdd} {t1} {vdd} {t1 + ramp} 0)"),
                          (tag + "l0", "0"), (tag + "l1", str(vdd))):
            node = {pm["A"]: f"a_{inst}", pm["Y"]: f"y_{inst}", "VDD": f"vdd_{inst}", "VSS": "0"}
            lines += [f"Vdd_{inst} vdd_{inst} 0 {vdd}", f"Va_{inst} a_{inst} 0 {src}",
                      f"X{inst} {' '.join(node[p] for p in order)} {cell}"]
        lines.append(f"Cl_{tag} y_{tag} 0 {LOAD}")
    lines += [".control", "set num_threads=1", "op"]
    for tag, *_ in dut:
        lines += [f"echo LEAK {tag} 0 $&i(vdd_{tag}l0)", f"echo LEAK {tag} 1 $&i(vdd_{tag}l1)"]
    lines.append(f"tran {TSTEP} {T0 + 2 * PHASE} 0 {TSTEP}")
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for tag, *_ in dut:
        for ph, (frm, to, edge) in enumerate(((T0, T0 + PHASE, "rise"), (T0 + PHASE, T0 + 2 * PHASE, "fall"))):
            a, y = f"v(a_{tag})", f"v(y_{tag})"
            lines += [f"meas tran {tag}_d{ph} trig {a} val={h} {edge}=1 targ {y} val={h} {edge}=1",
                      f"meas tran {tag}_s{ph} trig {y} val={lo if edge == 'rise' else hi} {edge}=1 "
                      f"targ {y} val={hi if edge == 'rise' else lo} {edge}=1",
                      f"meas tran {tag}_q{ph} integ i(vdd_{tag}) from={frm} to={to}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(k, corner, dut, rundir):
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(f"set num_threads=1\nosdi '{k}/libs.tech/ngspice/osdi/psp103.osdi'\n")
    (rundir / "bench.sp").write_text(deck(k, corner, dut))
    p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=rundir, capture_output=True, text=True)
    out = p.stdout + p.stderr
    (rundir / "ngspice.out").write_text(out)
    vals = {m.group(1).lower(): float(m.group(2)) for m in re.finditer(r"^(\w+_[dsq]\d)\s*=\s*(\S+)", out, re.M)}
    leak = {(m.group(1), m.group(2)): float(m.group(3)) for m in re.finditer(r"^LEAK (\S+) (\d) (\S+)", out, re.M)}
    vdd = CORNERS[corner][1]
    res = {}
    for tag, *_ in dut:
        try:
            res[tag] = {
                "delay_rise_ps": vals[f"{tag}_d0"] * 1e12, "delay_fall_ps": vals[f"{tag}_d1"] * 1e12,
                "slew_rise_ps": vals[f"{tag}_s0"] * 1e12, "slew_fall_ps": vals[f"{tag}_s1"] * 1e12,
                "energy_rise_fJ": -vals[f"{tag}_q0"] * vdd * 1e15, "energy_fall_fJ": -vals[f"{tag}_q1"] * vdd * 1e15,
                "leak_a0_pW": -leak[(tag, "0")] * vdd * 1e12, "leak_a1_pW": -leak[(tag, "1")] * vdd * 1e12,
            }
        except KeyError as e:
            die(f"ngspice gave no {e} for {tag} at {corner}; see {rundir / 'ngspice.out'}")
    return res


def liberty_cell(path, cell):
    """The cell's group cut out of a kit Liberty file, parsed by checks/libcompare."""
    sys.path.insert(0, str(ROOT / "checks"))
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


def kit_liberty(k, peer, pm, corner):
    """The kit Liberty's figures at its first table point (18.6 ps, 1 fF), in
    the report's units; energy is left out (its internal power is another quantity)."""
    g, numbers = liberty_cell(k / KIT_LIBS[corner], peer)
    a, y = pm["A"], pm["Y"]
    tab = {}
    for p in g.groups:
        if p.kind == "pin" and p.args == [y]:
            for t in p.groups:
                if t.kind == "timing" and t.attr("related_pin") == [a]:
                    for x in t.groups:
                        if x.kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                            i1, i2 = numbers(x.attr("index_1"))[0], numbers(x.attr("index_2"))[0]
                            if abs(i1 - SLEW * 1e9) > 1e-9 or abs(i2 - LOAD * 1e12) > 1e-9:
                                die(f"{show(k / KIT_LIBS[corner])}: {peer} {x.kind} starts at {i1} ns, {i2} pF, "
                                    f"not {SLEW * 1e9} ns, {LOAD * 1e12} pF")
                            tab[x.kind] = numbers(x.attr("values"))[0] * 1e3
    leak = {}
    for lp in g.groups:
        if lp.kind == "leakage_power":
            terms = lp.attr("when")[0].replace(" ", "").split("&")
            if a in terms or "!" + a in terms:
                leak["0" if "!" + a in terms else "1"] = float(lp.attr("value")[0])
    try:
        return {"delay_rise_ps": tab["cell_rise"], "delay_fall_ps": tab["cell_fall"],
                "slew_rise_ps": tab["rise_transition"], "slew_fall_ps": tab["fall_transition"],
                "leak_a0_pW": leak["0"], "leak_a1_pW": leak["1"]}
    except KeyError as e:
        die(f"{show(k / KIT_LIBS[corner])}: {peer} has no {e} for {a} -> {y}")


def measure(cell, rundir, ours=None, theirs=None):
    k = kit()
    peer, pm = spec(cell)
    ours, theirs = netlists(cell, peer, k, ours, theirs)
    dut = [("ours", cell, ours, {"A": "A", "Y": "Y"}), ("kit", peer, theirs, {"A": pm["A"], "Y": pm["Y"]})]
    out = {"cell": cell, "peer": peer, "ours_netlist": show(ours), "peer_netlist": show(theirs),
           "area_um2": {"ours": lef_area((ROOT / "cells" / cell / f"{cell}.lef").read_text(), cell),
                        "kit": lef_area((k / KIT_LEF).read_text(), peer)}}
    for i, corner in enumerate(CORNERS, 1):
        print(f"report: {cell}: corner {corner} ({i} of {len(CORNERS)})", flush=True)
        out[corner] = run(k, corner, dut, rundir / corner)
        out[corner]["kit_liberty"] = kit_liberty(k, peer, pm, corner)
    return out


ROWS = [("delay_rise_ps", "delay, A rise to Y rise", "ps"), ("delay_fall_ps", "delay, A fall to Y fall", "ps"),
        ("slew_rise_ps", "output slew, rise (20-80 %)", "ps"), ("slew_fall_ps", "output slew, fall (20-80 %)", "ps"),
        ("energy_rise_fJ", "supply energy per input rise", "fJ"), ("energy_fall_fJ", "supply energy per input fall", "fJ"),
        ("leak_a0_pW", "leakage, A=0", "pW"), ("leak_a1_pW", "leakage, A=1", "pW")]
DPA = "delay per area, ours / kit extracted"


def delay_per_area(o, a, kv, ka):
    return ((o["delay_rise_ps"] + o["delay_fall_ps"]) / 2 / a) / ((kv["delay_rise_ps"] + kv["delay_fall_ps"]) / 2 / ka)


def render(m):
    cell, peer = m["cell"], m["peer"]
    a, ka = m["area_um2"]["ours"], m["area_um2"]["kit"]
    lib_typ, lib_slow = (Path(KIT_LIBS[c]).name for c in ("typ", "slow"))
    out = [f"# {cell} beside {peer}", "",
           f"Written by `python3 scripts/report.py {cell}`. Both cells are extracted alike and",
           "measured by one bench (ngspice, 18.6 ps input ramp, 1 fF load, one deck per corner):",
           "",
           f"- **ours**: `{m['ours_netlist']}`, Magic's parasitic netlist (cthresh 0,",
           f"  rthresh 0) of `cells/{cell}/{cell}.mag`, written by `tclsh setro.tcl views {cell}`.",
           f"- **kit extracted**: `{m['peer_netlist']}`, the kit cell read from",
           f"  `$PDK_ROOT/ihp-sg13g2/{KIT_GDS}` and extracted by the same Magic",
           f"  script, written by `tclsh setro.tcl views -kit {peer}`.",
           f"- **kit Liberty** (reference only, not like for like): the first table point",
           f"  (18.6 ps, 1 fF) of the kit's `{lib_typ}` (25 C, against our 27 C) and",
           f"  `{lib_slow}`; its internal power is not the supply energy measured here,",
           "  so energy is left out.",
           "",
           "Area is the LEF SIZE (ours: the cell's LEF; kit: the kit LEF). Delay per area",
           "is the mean of the rise and fall delays over the area, ours over the extracted kit cell.",
           "",
           f"![layout]({cell}.png)", "",
           "| figure | corner | ours | kit extracted | ours / kit | kit Liberty |",
           "| --- | --- | ---: | ---: | ---: | ---: |",
           f"| area (um2) | - | {a:.4f} | {ka:.4f} | {a / ka:.3f} | - |"]
    for corner in CORNERS:
        for key, label, unit in ROWS:
            o, kv = m[corner]["ours"][key], m[corner]["kit"][key]
            lib = m[corner]["kit_liberty"].get(key)
            out.append(f"| {label} ({unit}) | {corner} | {o:.2f} | {kv:.2f} | {o / kv:.3f} | "
                       f"{'-' if lib is None else f'{lib:.2f}'} |")
    for corner in CORNERS:
        dpa = delay_per_area(m[corner]["ours"], a, m[corner]["kit"], ka)
        out.append(f"| {DPA} | {corner} | | | {dpa:.3f} | |")
    out += ["", "Typical corner: mos_tt, 1.20 V, 27 C. Slow corner: mos_ss, 1.08 V, 125 C.", ""]
    return "\n".join(out)


def parse(md):
    """The report's numbers back: (key, corner) -> (ours, kit extracted, kit Liberty
    or None), and ("area_um2", "-") -> (ours, kit, None). Delay per area: parse_dpa."""
    vals = {}
    labels = {label: key for key, label, _ in ROWS}
    for line in md.splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(c) != 6:
            continue
        num = lambda s: None if s in ("", "-") else float(s)  # noqa: E731
        name = c[0].rsplit(" (", 1)[0]
        if name in labels and c[1] in CORNERS:
            vals[(labels[name], c[1])] = (float(c[2]), float(c[3]), num(c[5]))
        elif c[0] == "area (um2)":
            vals[("area_um2", "-")] = (float(c[2]), float(c[3]), None)
    return vals


def parse_dpa(md):
    """Delay per area, ours over the extracted kit cell, by corner."""
    out = {}
    for line in md.splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(c) == 6 and c[0] == DPA and c[1] in CORNERS:
            out[c[1]] = float(c[4])
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--out")
    ap.add_argument("--rundir", default=None)
    ap.add_argument("--json")
    ap.add_argument("--netlist", help="our parasitic netlist (default build/views/CELL/CELL.pex.spice)")
    ap.add_argument("--peer-netlist", help="the kit peer's (default build/views/kit/PEER/PEER.pex.spice)")
    a = ap.parse_args()
    if not (ROOT / "cells" / a.cell / "spec.tcl").is_file():
        die(f"unknown cell '{a.cell}'")
    rundir = Path(a.rundir) if a.rundir else ROOT / "run" / "report" / a.cell
    m = measure(a.cell, rundir, a.netlist, a.peer_netlist)
    text = render(m)
    out = Path(a.out) if a.out else ROOT / "reports" / f"{a.cell}.md"
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    if a.json:
        Path(a.json).write_text(json.dumps(m, indent=1))
    print(f"report: wrote {out}")


if __name__ == "__main__":
    main()
