#!/usr/bin/env python3
"""Report of a cell beside its kit peer, both measured by this one bench.

    python3 scripts/report.py CELL [--out reports/CELL.md] [--json F]

For each corner (typ 1.20 V 27 C, slow 1.08 V 125 C) one ngspice run holds
our cell (its parasitic netlist from `views`) and the kit peer (the kit's
spice netlist, which has no parasitics), each driven by the same 18.6 ps
(20-80 %) ramp into 1 fF: delay (50 %), output slew (20-80 %), supply energy
per input rise and fall (leakage included, load included), and leakage at
A=0 and A=1 from two more copies held still. Area comes from the LEF SIZE
and the kit LEF.
"""
import argparse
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


def kit():
    k = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    if not (k / "libs.tech" / "ngspice").is_dir():
        sys.exit("report: nokit: no IHP SG13G2 kit under $PDK_ROOT")
    return k


def spec(cell):
    t = (ROOT / "cells" / cell / "spec.tcl").read_text()
    peer = re.search(r"kit_peer\s+(\S+)", t).group(1)
    pins = dict(zip(*[iter(re.search(r"kit_peer_pins\s*\{([^}]*)\}", t).group(1).split())] * 2))
    return peer, pins


def lef_area(text, cell):
    m = re.search(rf"MACRO {cell}\b.*?SIZE\s+(\S+)\s+BY\s+(\S+)", text, re.S)
    return float(m.group(1)) * float(m.group(2))


def ports(netlist, cell):
    for line in Path(netlist).read_text().splitlines():
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == cell:
            return w[2:]
    sys.exit(f"report: no subckt {cell} in {netlist}")


def deck(k, corner, dut):
    """dut: list of (tag, cell, netlist, pin map a/y)."""
    model, vdd, temp = CORNERS[corner]
    ramp = SLEW / 0.6
    t1 = T0 + PHASE
    lines = [f"* report bench, {corner}", f".lib '{k}/libs.tech/ngspice/models/cornerMOSlv.lib' {model}",
             f".temp {temp}", ".option method=gear"]
    for f in sorted({d[2] for d in dut}):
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
            sys.exit(f"report: ngspice gave no {e} for {tag} at {corner}; see {rundir / 'ngspice.out'}")
    return res


def measure(cell, rundir):
    k = kit()
    peer, pm = spec(cell)
    ours = ROOT / "build" / "views" / cell / f"{cell}.pex.spice"
    if not ours.is_file():
        sys.exit(f"report: no {ours.relative_to(ROOT)}: run `tclsh setro.tcl views {cell}` first")
    kit_spice = k / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    dut = [("ours", cell, str(ours), {"A": "A", "Y": "Y"}), ("kit", peer, str(kit_spice), {"A": pm["A"], "Y": pm["Y"]})]
    out = {"cell": cell, "peer": peer,
           "area_um2": {"ours": lef_area((ROOT / "cells" / cell / f"{cell}.lef").read_text(), cell),
                        "kit": lef_area((k / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text(), peer)}}
    for i, corner in enumerate(CORNERS, 1):
        print(f"report: {cell}: corner {corner} ({i} of {len(CORNERS)})", flush=True)
        out[corner] = run(k, corner, dut, rundir / corner)
    return out


ROWS = [("delay_rise_ps", "delay, A rise to Y rise", "ps"), ("delay_fall_ps", "delay, A fall to Y fall", "ps"),
        ("slew_rise_ps", "output slew, rise (20-80 %)", "ps"), ("slew_fall_ps", "output slew, fall (20-80 %)", "ps"),
        ("energy_rise_fJ", "supply energy per input rise", "fJ"), ("energy_fall_fJ", "supply energy per input fall", "fJ"),
        ("leak_a0_pW", "leakage, A=0", "pW"), ("leak_a1_pW", "leakage, A=1", "pW")]


def render(m):
    cell, peer = m["cell"], m["peer"]
    a, ka = m["area_um2"]["ours"], m["area_um2"]["kit"]
    out = [f"# {cell} beside {peer}", "",
           f"Written by `python3 scripts/report.py {cell}`; both cells measured by that one bench",
           "(ngspice, 18.6 ps input ramp, 1 fF load). Ours is its parasitic netlist from",
           "`views` (Magic, cthresh 0, rthresh 0); the kit cell is the kit's spice netlist,",
           "which carries no wiring capacitance, so it is a little fast beside ours.", "",
           "![layout](setro_dly2_1.png)" if cell == "setro_dly2_1" else f"![layout]({cell}.png)", "",
           "| figure | corner | ours | kit | ours / kit |", "| --- | --- | ---: | ---: | ---: |",
           f"| area (um2) | - | {a:.4f} | {ka:.4f} | {a / ka:.3f} |"]
    for corner in CORNERS:
        for key, label, unit in ROWS:
            o, kv = m[corner]["ours"][key], m[corner]["kit"][key]
            out.append(f"| {label} ({unit}) | {corner} | {o:.2f} | {kv:.2f} | {o / kv:.3f} |")
    for corner in CORNERS:
        o, kv = m[corner]["ours"], m[corner]["kit"]
        dpa = ((o["delay_rise_ps"] + o["delay_fall_ps"]) / 2 / a) / ((kv["delay_rise_ps"] + kv["delay_fall_ps"]) / 2 / ka)
        out.append(f"| delay per area, ours / kit | {corner} | | | {dpa:.3f} |")
    out += ["", "Typical corner: mos_tt, 1.20 V, 27 C. Slow corner: mos_ss, 1.08 V, 125 C.", ""]
    return "\n".join(out)


def parse(md):
    """The report's numbers back: (key, corner) -> (ours, kit)."""
    vals = {}
    labels = {label: key for key, label, _ in ROWS}
    for line in md.splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(c) == 5 and c[0].rsplit(" (", 1)[0] in labels and c[1] in CORNERS:
            vals[(labels[c[0].rsplit(" (", 1)[0]], c[1])] = (float(c[2]), float(c[3]))
    return vals


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--out")
    ap.add_argument("--rundir", default=None)
    ap.add_argument("--json")
    a = ap.parse_args()
    if not (ROOT / "cells" / a.cell / "spec.tcl").is_file():
        sys.exit(f"report: unknown cell '{a.cell}'")
    rundir = Path(a.rundir) if a.rundir else ROOT / "run" / "report" / a.cell
    m = measure(a.cell, rundir)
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
