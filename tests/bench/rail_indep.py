"""Independent bench for the output rail timing `tclsh setro.tcl leak` reports of a TEL
gate at unequal loads: its rail skew and smallest output rail gap (reports/leak_CELL.md
"Rail skew and gap", reports/temperature.md at MF 4). Nothing from tcl/leak.tcl but the
bench's definition (the SC-DDPL paper, Sec. V-A, as the reports state it): CL1 = 1 fF on
the true output, MF x CL1 on the false one, ideal TEL rails of 18.6 ps (20-80 %) on a
4 ns clock, the datum's rails at the clock edge 0.5 ns into a cycle, the partner rails
t_eval later, all falling half a period after the clock edge.

One copy per (netlist, datum, MF), each running its datum for two cycles (leak: a
sequence holding every pair of consecutive data); the second cycle is measured, and
the run stops once its late output rail is through (END after the partner rails).
The output rails are written by ngspice (at most STEP a step) and their 50 %
crossings interpolated here:
  early = the function's rail (the true output where the gate's function of the
          datum is 1, else the false one) 50 % after the datum rails' 50 %;
  late  = the other output rail 50 % after the partner rails' 50 %;
  skew  = |late - early|;  gap = the late output rail's 50 % - the early one's.
The early rail must rise first and both before the rails fall.
"""
import itertools
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import cellspec  # noqa: E402
import leak_indep  # noqa: E402
import liberty  # noqa: E402

MODELS = {"typ": ("mos_tt", 1.20), "slow": ("mos_ss", 1.08), "fast": ("mos_ff", 1.32)}
PERIOD, TCLK, SLEW, CL1 = 4e-9, 0.5e-9, 18.6e-12, 1e-15
STEP = 6e-12                   # the step cap (against 3 ps: skews within 0.1 ps)
CYCLES = 2                     # the first brings the internal nodes where a cycle of the datum leaves
                               # them (the first alone, from DC: ours and2 MF 4 1.1 ps more skew)
END = 0.6e-9


class BenchError(Exception):
    pass


def rails(duts, corner, temp, teval_ps, mfs, views, rundir, kit):
    """duts [(cell, netlist tag)] -> {(cell, tag): {mf: {datum bits: {early, late, skew, gap} ps}}}."""
    model, vdd = MODELS[corner]
    teval = teval_ps * 1e-12
    ramp = SLEW / 0.6
    views = Path(views).resolve()
    lines = [f"* rail_indep {corner} {temp} C", f".lib '{kit}/libs.tech/ngspice/models/cornerMOSlv.lib' {model}",
             f".temp {temp}"]
    files, texts, copies, save = [], [], [], []
    for di, (cell, tag) in enumerate(duts):
        sub, order, text, fl, proto = leak_indep.netlist(cell, tag, views)
        if text:
            # one subcircuit name per cell (two cells' kit netlists may share a name)
            text = text.replace(f".subckt {sub} ", f".subckt {sub}_{cell} ", 1)
            sub = f"{sub}_{cell}"
        if proto != "tel":
            raise BenchError(f"{cell} {tag}: a {proto} netlist has no rail skew")
        for f in fl:
            if not Path(f).is_file():
                raise BenchError(f"no extracted netlist {f} (make views)")
        files += [f for f in fl if f not in files]
        if text and text not in texts:
            texts.append(text)
        tel = cellspec.tel(cell)
        pairs = [tuple(p) for p in tel["inputs"]]
        yt, yf = tel["outputs"][0]
        fn = cellspec.functions(cell)[yt]
        for bits in itertools.product((0, 1), repeat=len(pairs)):
            key = "".join(map(str, bits))
            first = {x: b for (x, xn), b in zip(pairs, bits) for x, b in ((x, b), (xn, 1 - b))}
            v1 = liberty.eval_when(fn, {r: first[r] for p in pairs for r in p})
            for mf in mfs:
                c = f"g{di}_{key}_m{str(mf).replace('.', 'p')}"
                node = {"VDD": f"s_{c}", "VSS": "0", yt: f"t_{c}", yf: f"f_{c}"}
                for rail, early in first.items():
                    pts = [(0, 0)]
                    for cy in range(CYCLES):
                        up = cy * PERIOD + TCLK + (0 if early else teval)
                        dn = cy * PERIOD + TCLK + PERIOD / 2
                        pts += [(up, 0), (up + ramp, vdd), (dn, vdd), (dn + ramp, 0)]
                    node[rail] = f"{rail.lower()}_{c}"
                    lines.append(f"V{rail}_{c} {node[rail]} 0 pwl({' '.join(f'{t:.6g} {v}' for t, v in pts)})")
                lines += [f"Vs_{c} s_{c} 0 {vdd}", f"X{c} {' '.join(node[p] for p in order)} {sub}",
                          f"Ct_{c} t_{c} 0 {CL1}", f"Cf_{c} f_{c} 0 {mf * CL1}"]
                save += [f"v(t_{c})", f"v(f_{c})"]
                copies.append(((cell, tag), mf, key, c, v1))
    if not copies:
        raise BenchError("no copy to simulate")
    last = (CYCLES - 1) * PERIOD
    t_end = last + TCLK + teval + END
    deck = lines[:3] + [f".include '{f}'" for f in files] + texts + lines[3:]
    deck += [".control", "set num_threads=1", "set filetype=ascii", f"save {' '.join(save)}",
             f"tran {STEP:.3g} {t_end:.6g} 0 {STEP:.3g}", "write bench.raw", "quit", ".endc", ".end"]
    rundir = Path(rundir)
    leak_indep.run_deck(deck, rundir, kit, "bench.raw", BenchError)
    w = leak_indep.raw(rundir / "bench.raw")
    t = w["time"]
    if t[-1] < t_end * (1 - 1e-9):
        raise BenchError(f"the run ended at {t[-1]} s, before {t_end} s")
    tin = last + TCLK + ramp / 2
    res = {}
    for dut, mf, key, c, v1 in copies:
        ct, cf = (cross(t, w.get(f"v({n}_{c})"), vdd / 2, last, t_end) for n in ("t", "f"))
        if ct is None or cf is None:
            raise BenchError(f"{dut} datum {key} MF {mf}: an output rail did not rise in the second cycle")
        te, tl = (ct, cf) if v1 else (cf, ct)
        if te >= tl:
            raise BenchError(f"{dut} datum {key} MF {mf}: the function's output rail did not rise first")
        early, late = (te - tin) * 1e12, (tl - tin - teval) * 1e12
        res.setdefault(dut, {}).setdefault(mf, {})[key] = {"early": early, "late": late, "skew": abs(late - early),
                                                            "gap": (tl - te) * 1e12}
    return res


def cross(t, y, level, t0, t1):
    """The first rising crossing of level within [t0, t1], interpolated (None: none)."""
    if y is None:
        return None
    i = np.nonzero((t >= t0) & (t <= t1))[0]
    a, b = y[i[:-1]], y[i[1:]]
    hit = np.nonzero((a < level) & (b >= level))[0]
    if not len(hit):
        return None
    j = i[hit[0]]
    return float(t[j] + (level - y[j]) * (t[j + 1] - t[j]) / (y[j + 1] - y[j]))
