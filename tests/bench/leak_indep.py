"""Independent bench for `tclsh setro.tcl leak`: its own deck and its own energy
integral, nothing from tcl/leak.tcl but the bench's definition (the SC-DDPL paper, Sec. V-A).

One copy per datum, each running that datum for two clock cycles: CL1 on the
true output, MF x CL1 on the false one, ideal rails (the datum's at the clock
edge; a TEL netlist's partner rails t_eval later, a return-to-zero netlist's not
at all), all rails falling half a period after the clock edge. The second
cycle's supply energy: the copy's supply current, written to an ascii raw file
by a run with a 1 ps step bound (leak: 10 ps), integrated here by Simpson's rule
on a uniform 0.25 ps resampling (leak: trapezoids on ngspice's points). (gear
at 5 ps with `meas integ` came out 0.5-1.5 % low, and 2 ps steps failed on the
breakpoint half a period in.) Gives E (fJ) per datum, i.e. leak's "d>d" rows.
"""
import itertools
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))
import cellspec  # noqa: E402

MODELS = {"typ": ("mos_tt", 1.20), "slow": ("mos_ss", 1.08), "fast": ("mos_ff", 1.32)}
PERIOD, EDGE, SLEW, CL1 = 4e-9, 0.5e-9, 18.6e-12, 1e-15


def ports(netlist, name):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == name:
            return w[2:]
    raise SystemExit(f"leak_indep: no .subckt {name} in {netlist}")


def netlist(cell, tag, views):
    """(subckt name, its ports, text to add, files to include, protocol)."""
    pins = [p for p, d in cellspec.pins(cell).items() if d["use"] == "signal"]
    if tag == "ours":
        f = Path(views) / cell / f"{cell}.pex.spice"
        return cell, ports(f, cell), "", [f], "tel"
    k = cellspec.kit_netlists(cell)[tag]
    lines, files = [f".subckt ref_{tag} {' '.join(pins)} VDD VSS"], []
    for n, (kc, pmap) in enumerate(k["insts"]):
        f = Path(views) / "kit" / kc / f"{kc}.pex.spice"
        files.append(f)
        nets = [pmap.get(p, p) for p in ports(f, kc)]
        lines.append(f"Xr{n} {' '.join(nets)} {kc}")
    lines.append(".ends")
    return f"ref_{tag}", pins + ["VDD", "VSS"], "\n".join(lines), sorted(set(files)), k.get("protocol", "tel")


def energies(cell, tag, corner, temp, teval, mfs, views, rundir, kit):
    """{mf: {datum bits string: E fJ}}."""
    model, vdd = MODELS[corner]
    pairs = [tuple(p) for p in cellspec.tel(cell)["inputs"]]
    yt, yf = cellspec.tel(cell)["outputs"][0]
    sub, order, text, files, proto = netlist(cell, tag, Path(views).resolve())
    ramp = SLEW / 0.6
    deck = [f"* leak_indep {cell} {tag}", f".lib '{kit}/libs.tech/ngspice/models/cornerMOSlv.lib' {model}",
            f".temp {temp}"]
    deck += [f".include '{f}'" for f in files] + ([text] if text else [])
    meas = []
    for bits in itertools.product((0, 1), repeat=len(pairs)):
        key = "".join(map(str, bits))
        for mf in mfs:
            c = f"d{key}_m{str(mf).replace('.', 'p')}"
            node = {"VDD": f"s_{c}", "VSS": "0", yt: f"t_{c}", yf: f"f_{c}"}
            for (x, xn), b in zip(pairs, bits):
                for rail, first in ((x, b == 1), (xn, b == 0)):
                    pts = [(0, 0)]
                    for cy in range(2):
                        t0 = cy * PERIOD + EDGE
                        if first or proto == "tel":
                            up = t0 + (0 if first else teval)
                            dn = t0 + PERIOD / 2
                            pts += [(up, 0), (up + ramp, vdd), (dn, vdd), (dn + ramp, 0)]
                    deck.append(f"V{rail}_{c} {rail}_{c} 0 pwl({' '.join(f'{t:.6g} {v}' for t, v in pts)})")
                    node[rail] = f"{rail}_{c}"
            # 10 mOhm between the source and the cell: gear fails its step on an ideal
            # source straight on the supply node when every rail falls at once
            deck += [f"Vs_{c} v_{c} 0 {vdd}", f"Rs_{c} v_{c} s_{c} 10m", f"X{c} {' '.join(node[p] for p in order)} {sub}",
                     f"Ca_{c} t_{c} 0 {CL1}", f"Cb_{c} f_{c} 0 {mf * CL1}"]
            meas.append((c, key, mf))
    deck += [".control", "set num_threads=1", "set filetype=ascii", f"save {' '.join(f'vs_{c}#branch' for c, _, _ in meas)}",
             f"tran 1p {2 * PERIOD} 0 1p", "write bench.raw", "quit", ".endc", ".end"]
    rundir = Path(rundir)
    run_deck(deck, rundir, kit, "bench.raw", lambda m: SystemExit(f"leak_indep: {m}"))
    wave = raw(rundir / "bench.raw")
    grid = np.arange(PERIOD, 2 * PERIOD + 1e-16, 0.25e-12)
    res = {}
    for c, key, mf in meas:
        i = next((wave[n] for n in (f"i(vs_{c})", f"vs_{c}#branch") if n in wave), None)
        if i is None:
            raise SystemExit(f"leak_indep: no supply current of {c} in {rundir / 'bench.raw'}")
        y = np.interp(grid, wave["time"], i)
        h = grid[1] - grid[0]
        n = len(grid) - 1 if (len(grid) - 1) % 2 == 0 else len(grid) - 2
        simpson = h / 3 * (y[0] + y[n] + 4 * y[1:n:2].sum() + 2 * y[2:n - 1:2].sum())
        res.setdefault(mf, {})[key] = float(-simpson * vdd * 1e15)
    return res


def run_deck(deck, rundir, kit, raw_file=None, error=RuntimeError):
    """The deck's lines as rundir/bench.sp beside a .spiceinit (one thread, the kit's PSP
    model), run by ngspice in batch; its output (also bench.log). ngspice missing from PATH,
    a run that stops early or leaves no raw_file: error(message) raised. The own benches
    (this one, kit_indep, rail_indep) share it."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(f"set num_threads=1\nosdi '{kit}/libs.tech/ngspice/osdi/psp103.osdi'\n")
    (rundir / "bench.sp").write_text("\n".join(deck) + "\n")
    try:
        p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=rundir, capture_output=True, text=True)
    except FileNotFoundError:
        raise error("ngspice is not on PATH")
    out = p.stdout + p.stderr
    (rundir / "bench.log").write_text(out)
    if p.returncode or "aborted" in out or "Timestep too small" in out or \
            (raw_file and not (rundir / raw_file).is_file()):
        raise error(f"ngspice stopped early; see {rundir / 'bench.log'}")
    return out


def raw(path):
    """An ascii ngspice raw file -> {vector name (lower case): numpy array}."""
    text = Path(path).read_text()
    mv = re.search(r"No\. Variables:\s*(\d+)", text)
    mp = re.search(r"No\. Points:\s*(\d+)", text)
    if not mv or not mp or "Values:\n" not in text or "Variables:\n" not in text:
        raise SystemExit(f"leak_indep: {path} is not an ascii raw file")
    nv, npts = int(mv.group(1)), int(mp.group(1))
    head, vals = text.split("Values:\n", 1)
    names = [l.split()[1].lower() for l in head.split("Variables:\n", 1)[1].splitlines()[:nv]]
    vals = vals.split()
    if len(vals) != npts * (nv + 1):
        raise SystemExit(f"leak_indep: {path} holds {len(vals)} numbers, not {npts} points of {nv} variables "
                         "(a raw file cut short)")
    a = np.array(vals, dtype=float).reshape(npts, nv + 1)[:, 1:]
    return {n: a[:, k] for k, n in enumerate(names)}
