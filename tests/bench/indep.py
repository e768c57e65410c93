#!/usr/bin/env python3
"""Independent check of one Liberty cell against ngspice on the parasitic netlist.

    indep.py --lib LIB --cell CELL --corner typ|slow --netlist PEX [--rundir DIR] [--jobs N]

Shares no code with tcl/char.tcl. The Liberty gives only the values under test
and the definitions (units, thresholds, table indices); everything else is
measured here.

Stimulus and measurement (deliberately unlike a .meas-based characterizer):
  * the input is a B-source made of two clamped linear ramps of time
    (indep_tran.sp), sized so that the 20-80 (Liberty lower/upper) time times
    slew_derate is the table's input transition; the bench re-measures the
    ramp it made and refuses to go on if it is off;
  * ngspice only writes the waveforms (wrdata, fixed 1 ps max step); the
    threshold crossings are interpolated and the supply and input charge are
    integrated here in Python;
  * one run per (slew, load) point gives both the rising and falling arc.

Definitions used (the usual Liberty ones):
  delay        input crossing (input_threshold_pct_*) to output crossing
               (output_threshold_pct_*)
  transition   (upper - lower slew threshold time) * slew_derate_from_library
  internal     energy from VDD over the edge window, less the static power,
  power        less C_load*VDD^2 on the window where the output rises (that
               share goes into the external load); unit = cap unit * V^2
  pin cap      total charge the input source gives (rise) or takes (fall)
               from the start of its ramp until the cell has settled, / VDD
  leakage      DC power of all sources with the input low and high; states
               named by the measured A and Y levels

Tolerances (|lib - sim| <= limit):
  delay, transition  max(5 %, 2 ps)  (the brief's bound)
  internal power     10 %  supply-energy integration is exact to < 1 %; the
                           rest is room for a window/static-power convention
  pin capacitance    10 %  total-charge vs. ramp-window definitions differ by
                           the Miller share of the first stage (a few %)
  leakage            20 %  DC leakage is deterministic, but is set by sub-
                           threshold slopes that a 1-digit temperature or
                           netlist detail moves by ~10 %
All of them fail a factor of 2. Rise/fall swap: the bench requires at least
one checked entry where the simulated rise and fall differ by more than two
limits, so a swapped table cannot pass the entry checks; it also compares the
library's assignment with the swapped one at that entry.

Exit: 0 all checks pass, 1 a check failed, 2 bad input or nokit.
"""
import argparse
import concurrent.futures
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import liberty  # noqa: E402

CORNERS = {
    "typ": {"section": "mos_tt", "vdd": 1.20, "temp": 27.0},
    "slow": {"section": "mos_ss", "vdd": 1.08, "temp": 125.0},
}
TOL = {"delay": (0.05, 2e-12), "transition": (0.05, 2e-12), "power": (0.10, 0.0),
       "capacitance": (0.10, 0.0), "leakage": (0.20, 0.0)}
SWAP_MARGIN = 2.0          # rise and fall must differ by this many limits somewhere
STEP = 1e-12               # fixed max time step
SETTLE_FRAC = 5e-4         # output within 0.05 % of the rail at the end of a window:
                           # what is left to charge is booked in the wrong window
                           # (c*VDD^2*5e-4, under 1 % of the internal energy)
RETRIES = 2                # window doublings when an edge has not settled


class BenchError(Exception):
    """Bad input, nokit or a bench that cannot measure: exit 2."""


def progress(msg):
    print(f"indep: {msg}", flush=True)


# --- kit and netlist ----------------------------------------------------------
def kit():
    root = os.environ.get("PDK_ROOT", "")
    k = Path(root) / "ihp-sg13g2"
    need = [k / "libs.tech/ngspice/models/cornerMOSlv.lib",
            k / "libs.tech/ngspice/osdi/psp103.osdi"]
    if not root or not all(p.is_file() for p in need):
        raise BenchError(f"nokit: no IHP SG13G2 kit at PDK_ROOT='{root}' "
                         "(need libs.tech/ngspice models and osdi)")
    return k


def subckt_ports(netlist, cell):
    try:
        text = Path(netlist).read_text()
    except OSError as e:
        raise BenchError(f"cannot read netlist {netlist}: {e.strerror}")
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        p = line.split()
        if len(p) >= 2 and p[0].lower() == ".subckt" and p[1] == cell:
            return [x for x in p[2:] if "=" not in x]
    raise BenchError(f"netlist {netlist} has no .subckt {cell}")


def prepare_rundir(rundir, kit_dir):
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    # ngspice reads .spiceinit from the current folder: one thread, PSP by path
    (rundir / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {kit_dir / 'libs.tech/ngspice/osdi/psp103.osdi'}\n")
    return rundir


def run_ngspice(deck, rundir):
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir,
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    deck.with_suffix(".out").write_text(log)
    if p.returncode != 0 or re.search(r"^\s*Error|fatal|singular matrix|timestep too small",
                                      log, re.I | re.M):
        tail = "\n".join(log.strip().splitlines()[-8:])
        raise BenchError(f"ngspice failed on {deck}:\n{tail}")
    return log


# --- Liberty view -------------------------------------------------------------
S_VARS = ("input_net_transition", "input_transition_time")
C_VARS = ("total_output_net_capacitance",)


def lib_view(lib_path, cell):
    """Everything the comparison needs from the Liberty, in SI units."""
    try:
        lib = liberty.read(lib_path)
    except OSError as e:
        raise BenchError(f"cannot read Liberty {lib_path}: {e.strerror}")
    except liberty.LibertyError as e:
        raise BenchError(f"Liberty {lib_path}: {e}")
    try:
        return _view(lib, cell)
    except liberty.LibertyError as e:
        raise BenchError(f"Liberty {lib_path}: {e}")


def _num(g, name, default=None):
    v = g.attr(name)
    if v is None:
        if default is None:
            raise liberty.LibertyError(f"{g.kind}({','.join(g.args)}) has no {name}")
        return default
    return float(v)


def _view(lib, cell):
    c = lib.group("cell", cell)
    if c is None:
        raise liberty.LibertyError(f"no cell {cell}")
    tu = liberty.unit(lib.attr("time_unit", "1ns"), "s")
    cu = liberty.cap_unit(lib)
    vu = liberty.unit(lib.attr("voltage_unit", "1V"), "V")
    lu = liberty.unit(lib.attr("leakage_power_unit", "1nW"), "W")
    tm = liberty.templates(lib)
    pins = {p.args[0]: p for p in c.groups("pin")}
    ins = [n for n, p in pins.items() if p.attr("direction") == "input"]
    outs = [n for n, p in pins.items() if p.attr("direction") == "output"]
    if len(ins) != 1 or len(outs) != 1:
        raise liberty.LibertyError(f"cell {cell}: want one input and one output pin, "
                                   f"got {ins} and {outs}")
    a, y = ins[0], outs[0]
    pa, py = pins[a], pins[y]
    arcs = [t for t in py.groups("timing") if t.attr("related_pin") == a]
    if len(arcs) != 1:
        raise liberty.LibertyError(f"pin {y}: want one timing group related to {a}, got {len(arcs)}")
    t = arcs[0]
    v = {"cell": cell, "in": a, "out": y, "time_unit": tu, "cap_unit": cu,
         "energy_unit": cu * vu * vu, "leak_unit": lu,
         "nom_voltage": _num(lib, "nom_voltage"), "nom_temperature": _num(lib, "nom_temperature"),
         "timing_sense": t.attr("timing_sense"), "tables": {}, "in_power": {}}
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        v[k] = _num(lib, k) / 100.0
    v["slew_derate"] = _num(lib, "slew_derate_from_library", 1.0)
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        g = t.group(k)
        if g is None:
            raise liberty.LibertyError(f"arc {a}->{y} has no {k}")
        v["tables"][k] = liberty.Table(g, tm)
    ips = [g for g in py.groups("internal_power") if g.attr("related_pin", a) == a]
    if len(ips) != 1:
        raise liberty.LibertyError(f"pin {y}: want one internal_power related to {a}, got {len(ips)}")
    for k in ("rise_power", "fall_power"):
        g = ips[0].group(k)
        if g is None:
            raise liberty.LibertyError(f"pin {y} internal_power has no {k}")
        v["tables"][k] = liberty.Table(g, tm)
    for g in pa.groups("internal_power"):          # optional input-pin energy
        for k in ("rise_power", "fall_power"):
            if g.group(k) is not None:
                v["in_power"][k] = liberty.Table(g.group(k), tm)
    v["capacitance"] = _num(pa, "capacitance") * cu
    for k in ("rise_capacitance", "fall_capacitance"):
        v[k] = float(pa.attr(k)) * cu if pa.attr(k) is not None else None
    v["cell_leakage_power"] = _num(c, "cell_leakage_power") * lu
    v["leakage_states"] = [(g.attr("when"), _num(g, "value") * lu) for g in c.groups("leakage_power")]
    for k, tb in v["tables"].items():
        for var in tb.vars:
            if var not in S_VARS + C_VARS:
                raise liberty.LibertyError(f"{k}: unknown table variable {var}")
        if len(tb.index) != 2:
            raise liberty.LibertyError(f"{k}: want a 2-D table (slew x load)")
    return v


def table_points(tb, time_unit, cap_unit):
    """Index points (slew s, load F) of a 2-D table as list of ((i, j), s, c)."""
    si = tb.vars.index(next(x for x in tb.vars if x in S_VARS))
    ci = 1 - si
    out = []
    for i, s in enumerate(tb.index[si]):
        for j, c in enumerate(tb.index[ci]):
            rc = (i, j) if si == 0 else (j, i)
            out.append((rc, s * time_unit, c * cap_unit))
    return out, len(tb.index[si]), len(tb.index[ci])


def check_points(view):
    """The checked points: both small and both large corners, the
    small-slew/large-load corner (where rise and fall drives differ most) and
    the middle (inner) point of the delay table."""
    pts, ns, nc = table_points(view["tables"]["cell_rise"], view["time_unit"], view["cap_unit"])
    grid = {}
    for _, s, c in pts:
        grid.setdefault(s, set()).add(c)
    ss, cs = sorted(grid), sorted({c for _, _, c in pts})
    pick = [(ss[0], cs[0]), (ss[0], cs[-1]), (ss[-1], cs[-1])]
    if ns >= 3 and nc >= 3:
        pick.append((ss[ns // 2], cs[nc // 2]))
    return pick


# --- measurement ----------------------------------------------------------------
def cross(t, v, level, t_from, rising):
    """First time >= t_from at which v crosses level in the given direction."""
    k0 = max(int(_bisect(t, t_from)) - 1, 0)
    for k in range(k0, len(t) - 1):
        if t[k + 1] < t_from:
            continue
        a, b = v[k] - level, v[k + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return t[k] + (t[k + 1] - t[k]) * a / (a - b)
    return None


def _bisect(t, x):
    lo, hi = 0, len(t)
    while lo < hi:
        m = (lo + hi) // 2
        if t[m] < x:
            lo = m + 1
        else:
            hi = m
    return lo


def integrate(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1] (sample times, linear between)."""
    tot = 0.0
    for k in range(len(t) - 1):
        a, b = max(t[k], t0), min(t[k + 1], t1)
        if b <= a:
            continue
        ya = y[k] + (y[k + 1] - y[k]) * (a - t[k]) / (t[k + 1] - t[k])
        yb = y[k] + (y[k + 1] - y[k]) * (b - t[k]) / (t[k + 1] - t[k])
        tot += 0.5 * (ya + yb) * (b - a)
    return tot


def value_at(t, v, x):
    k = min(max(_bisect(t, x), 1), len(t) - 1)
    return v[k - 1] + (v[k] - v[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])


def read_wrdata(path):
    cols = None
    with open(path) as f:
        head = f.readline().split()
        cols = [[] for _ in head]
        for line in f:
            p = line.split()
            if len(p) != len(head):
                continue
            for i, x in enumerate(p):
                cols[i].append(float(x))
    return dict(zip(head, cols))


def grid(x):
    return round(x / STEP) * STEP


def sim_point(ctx, s, c, tag):
    """Simulate one (slew s, load c) point; returns both arcs' numbers."""
    d, vdd = ctx["defs"], ctx["vdd"]
    tr_rise = grid(s / d["slew_derate"] / (d["slew_upper_threshold_pct_rise"] - d["slew_lower_threshold_pct_rise"]))
    tr_fall = grid(s / d["slew_derate"] / (d["slew_upper_threshold_pct_fall"] - d["slew_lower_threshold_pct_fall"]))
    settle = 2e-9 + 50e-9 * (c / 1e-12)
    for attempt in range(RETRIES + 1):
        t1 = 100e-12
        t2 = grid(t1 + tr_rise + settle)
        tstop = grid(t2 + tr_fall + settle)
        deck = ctx["rundir"] / f"{tag}.sp"
        out = f"{tag}.dat"
        deck.write_text(ctx["template"].format(
            cell=ctx["cell"], corner=ctx["corner"], models=ctx["models"], section=ctx["section"],
            netlist=ctx["netlist"], temp=ctx["temp"], vdd=vdd, t1=t1, t2=t2,
            tr_rise=tr_rise, tr_fall=tr_fall, ports=ctx["ports"], cload=c,
            step=STEP, tstop=tstop, out=out))
        run_ngspice(deck, ctx["rundir"])
        w = read_wrdata(ctx["rundir"] / out)
        (ctx["rundir"] / out).unlink()
        t, va, vy, iv, ia = w["time"], w["v(a)"], w["v(y)"], w["i(vdd)"], w["i(bin)"]
        ends = [value_at(t, vy, t2 - STEP), vy[-1]]
        if all(min(abs(e), abs(e - vdd)) < SETTLE_FRAC * vdd for e in ends):
            break
        settle *= 2
    else:
        raise BenchError(f"point s={s:.4g} c={c:.4g}: output not settled after {RETRIES} window doublings")

    res = {"s": s, "c": c}
    pw = [-vdd * x for x in iv]                       # power drawn from VDD
    y0, y1, y2 = value_at(t, vy, t1), ends[0], ends[1]
    if y0 < vdd / 2 < y1 and y2 < vdd / 2:
        res["sense"] = "positive_unate"
    elif y0 > vdd / 2 > y1 and y2 > vdd / 2:
        res["sense"] = "negative_unate"
    else:
        res["sense"] = "none"
        return res
    edges = [("rise", t1, t2), ("fall", t2, tstop)]   # input edge, window
    for inp, w0, w1 in edges:
        in_up = inp == "rise"
        out_up = in_up == (res["sense"] == "positive_unate")
        ok = "rise" if out_up else "fall"
        # self-check of the ramp we built
        lo, hi = d[f"slew_lower_threshold_pct_{inp}"] * vdd, d[f"slew_upper_threshold_pct_{inp}"] * vdd
        ta, tb = cross(t, va, lo if in_up else hi, w0, in_up), cross(t, va, hi if in_up else lo, w0, in_up)
        got = (tb - ta) * d["slew_derate"]
        if abs(got - s) > max(0.005 * s, 0.5e-12):
            raise BenchError(f"input ramp off: wanted {s:.4g} s, made {got:.4g} s")
        t_in = cross(t, va, d[f"input_threshold_pct_{inp}"] * vdd, w0, in_up)
        t_out = cross(t, vy, d[f"output_threshold_pct_{ok}"] * vdd, w0, out_up)
        lo, hi = d[f"slew_lower_threshold_pct_{ok}"] * vdd, d[f"slew_upper_threshold_pct_{ok}"] * vdd
        ya = cross(t, vy, lo if out_up else hi, w0, out_up)
        yb = cross(t, vy, hi if out_up else lo, w0, out_up)
        p_static = integrate(t, pw, w1 - 100 * STEP, w1) / (100 * STEP)   # settled tail
        e = integrate(t, pw, w0, w1) - p_static * (w1 - w0)
        if out_up:
            e -= c * vdd * vdd
        q = integrate(t, ia, w0, w1)                 # source current, + into source
        res[ok] = {"delay": t_out - t_in, "transition": (yb - ya) * d["slew_derate"], "energy": e}
        res[f"cin_{inp}"] = (-q if in_up else q) / vdd
    return res


def sim_leak(ctx):
    deck = ctx["rundir"] / "leak.sp"
    deck.write_text(ctx["leak_template"].format(
        cell=ctx["cell"], corner=ctx["corner"], models=ctx["models"], section=ctx["section"],
        netlist=ctx["netlist"], temp=ctx["temp"], vdd=ctx["vdd"], ports=ctx["ports"]))
    log = run_ngspice(deck, ctx["rundir"])
    states = []
    for line in log.splitlines():
        if line.startswith("STATE"):
            va, vy, ivdd, iin = map(float, line.split()[1:5])
            states.append({"A": int(va > ctx["vdd"] / 2), "Y": int(vy > ctx["vdd"] / 2),
                           "y_volts": vy, "power": -ctx["vdd"] * ivdd - va * iin})
    if len(states) != 2:
        raise BenchError(f"leakage run gave {len(states)} states, want 2")
    return states


def measure(netlist, cell, corner, view, rundir, jobs=2):
    """Run the bench for the view's check points; returns a JSON-able dict."""
    k = kit()
    if corner not in CORNERS:
        raise BenchError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    ports = subckt_ports(netlist, cell)
    names = {view["in"]: "a", view["out"]: "y", "VDD": "vdd", "VSS": "vss"}
    if sorted(ports) != sorted(names):
        raise BenchError(f"subckt {cell} ports {ports}, want {sorted(names)}")
    rundir = prepare_rundir(rundir, k)
    cc = CORNERS[corner]
    defs = {x: view[x] for x in view if "threshold" in x or x == "slew_derate"}
    ctx = {"cell": cell, "corner": corner, "rundir": rundir, "defs": defs,
           "models": k / "libs.tech/ngspice/models/cornerMOSlv.lib", "section": cc["section"],
           "vdd": cc["vdd"], "temp": cc["temp"], "netlist": Path(netlist).resolve(),
           "ports": " ".join(names[p] for p in ports),
           "template": (HERE / "indep_tran.sp").read_text(),
           "leak_template": (HERE / "indep_leak.sp").read_text()}
    pts = check_points(view)
    n = len(pts) + 1
    results = [None] * len(pts)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(sim_point, ctx, s, c, f"pt{i}"): i for i, (s, c) in enumerate(pts)}
        fl = ex.submit(sim_leak, ctx)
        done = 0
        for f in concurrent.futures.as_completed(list(futs) + [fl]):
            done += 1
            if f is fl:
                progress(f"{cell} {corner}: leakage done ({done} of {n})")
                continue
            i = futs[f]
            results[i] = f.result()
            progress(f"{cell} {corner}: point s={pts[i][0]*1e12:.1f}ps c={pts[i][1]*1e15:.2f}fF "
                     f"done ({done} of {n})")
        leak = fl.result()
    h = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()[:16]
    return {"cell": cell, "corner": corner, "vdd": cc["vdd"], "temp": cc["temp"],
            "netlist_sha": h, "defs": defs, "points": results, "leak": leak}


# --- comparison -----------------------------------------------------------------
def limit(kind, ref):
    rel, ab = TOL[kind]
    return max(rel * abs(ref), ab)


def _lookup(tb, s, c, view):
    kw = {}
    for var in tb.vars:
        kw[var] = s / view["time_unit"] if var in S_VARS else c / view["cap_unit"]
    return tb.lookup(**kw)


def compare(view, meas):
    """Returns a list of (ok, text) lines; every line is one check."""
    out = []
    tu, cu, eu = view["time_unit"], view["cap_unit"], view["energy_unit"]
    defs = {x: view[x] for x in view if "threshold" in x or x == "slew_derate"}
    if defs != meas["defs"]:
        out.append((False, "definitions: Liberty thresholds differ from the measured ones (re-measure)"))
        return out
    ok = abs(view["nom_voltage"] - meas["vdd"]) < 1e-3 and abs(view["nom_temperature"] - meas["temp"]) < 0.5
    out.append((ok, f"header: nom_voltage {view['nom_voltage']} V nom_temperature {view['nom_temperature']} C, "
                    f"corner {meas['corner']} is {meas['vdd']} V {meas['temp']} C"))
    seps = []
    for p in meas["points"]:
        s, c = p["s"], p["c"]
        where = f"s={s/tu:.4g} c={c/cu:.4g}"
        ok = p["sense"] == view["timing_sense"]
        out.append((ok, f"timing_sense {where}: lib {view['timing_sense']} sim {p['sense']}"))
        if p["sense"] == "none":
            out.append((False, f"{where}: output does not follow the input"))
            continue
        pos = p["sense"] == "positive_unate"
        for name, kind, key, arc, unit_si, unit_name in (
                ("cell_rise", "delay", "delay", "rise", tu, "time"),
                ("cell_fall", "delay", "delay", "fall", tu, "time"),
                ("rise_transition", "transition", "transition", "rise", tu, "time"),
                ("fall_transition", "transition", "transition", "fall", tu, "time"),
                ("rise_power", "power", "energy", "rise", eu, "energy"),
                ("fall_power", "power", "energy", "fall", eu, "energy")):
            lib = _lookup(view["tables"][name], s, c, view) * unit_si
            if kind == "power":      # energy booked on the input pin for the same edge
                inp = ("rise" if pos else "fall") if arc == "rise" else ("fall" if pos else "rise")
                tb = view["in_power"].get(f"{inp}_power")
                if tb is not None:
                    lib += tb.lookup(**{v: s / tu for v in tb.vars}) * eu
            sim = p[arc][key]
            lim = limit(kind, sim)
            out.append((abs(lib - sim) <= lim,
                        f"{name} {where}: lib {lib/unit_si:.5g} sim {sim/unit_si:.5g} "
                        f"(limit {lim/unit_si:.3g}, {unit_name} unit {unit_si:.0e})"))
            if arc == "rise":
                other = name.replace("rise", "fall")
                lib_o = _lookup(view["tables"][other], s, c, view) * unit_si
                if kind == "power":
                    inp = "fall" if pos else "rise"
                    tb = view["in_power"].get(f"{inp}_power")
                    if tb is not None:
                        lib_o += tb.lookup(**{v: s / tu for v in tb.vars}) * eu
                sim_o = p["fall"][key]
                seps.append((abs(sim - sim_o) / max(lim, limit(kind, sim_o)),
                             f"{name}/{other} {where}", lib, lib_o, sim, sim_o))
    # input pin capacitance: from the inner point if there is one, else the first
    p = meas["points"][-1]
    cr, cf = p["cin_rise"], p["cin_fall"]
    checks = [("capacitance", view["capacitance"], 0.5 * (cr + cf))]
    if view["rise_capacitance"] is not None:
        checks.append(("rise_capacitance", view["rise_capacitance"], cr))
    if view["fall_capacitance"] is not None:
        checks.append(("fall_capacitance", view["fall_capacitance"], cf))
    if view["rise_capacitance"] is not None and view["fall_capacitance"] is not None:
        lim = max(limit("capacitance", cr), limit("capacitance", cf))
        seps.append((abs(cr - cf) / lim, "rise_capacitance/fall_capacitance",
                     view["rise_capacitance"], view["fall_capacitance"], cr, cf))
    for name, lib, sim in checks:
        lim = limit("capacitance", sim)
        out.append((abs(lib - sim) <= lim,
                     f"{name}: lib {lib/cu:.5g} sim {sim/cu:.5g} (limit {lim/cu:.3g}, cap unit {cu:.0e} F)"))
    # leakage
    lu = view["leak_unit"]
    states = meas["leak"]
    mean = sum(st["power"] for st in states) / len(states)
    lim = limit("leakage", mean)
    out.append((abs(view["cell_leakage_power"] - mean) <= lim,
                f"cell_leakage_power: lib {view['cell_leakage_power']/lu:.5g} sim mean "
                f"{mean/lu:.5g} (limit {lim/lu:.3g}, unit {lu:.0e} W)"))
    if not view["leakage_states"]:
        out.append((False, "leakage_power: no per-state leakage in the Liberty"))
    for when, val in view["leakage_states"]:
        if when is None:
            sim = mean
        else:
            try:
                hit = [st for st in states if liberty.eval_when(when, {view["in"]: st["A"], view["out"]: st["Y"]})]
            except liberty.LibertyError as e:
                out.append((False, f"leakage_power when '{when}': {e}"))
                continue
            if not hit:
                out.append((False, f"leakage_power when '{when}': no measured state matches"))
                continue
            sim = sum(st["power"] for st in hit) / len(hit)
        lim = limit("leakage", sim)
        out.append((abs(val - sim) <= lim,
                    f"leakage_power when '{when}': lib {val/lu:.5g} sim {sim/lu:.5g} (limit {lim/lu:.3g})"))
    # rise/fall swap: decided at the entry where sim rise and fall differ most
    if not seps:
        out.append((False, "swap: nothing to compare"))
    else:
        sep, what, lr, lf, sr, sf = max(seps, key=lambda x: x[0])
        straight = abs(lr - sr) + abs(lf - sf)
        swapped = abs(lr - sf) + abs(lf - sr)
        out.append((sep >= SWAP_MARGIN and straight < swapped,
                    f"swap: {what}: sim rise/fall differ by {sep:.1f} limits (need {SWAP_MARGIN}); "
                    f"lib error as written {straight:.3g}, if swapped {swapped:.3g}"))
    return out


def report(lines, tag):
    bad = 0
    for ok, text in lines:
        print(f"{'PASS' if ok else 'FAIL'} {text}")
        bad += not ok
    print(f"indep: {tag}: {len(lines)} checks, {bad} failed")
    return bad == 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--cell", default="setro_dly2_1")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--rundir", default=None)
    ap.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs (1 thread each)")
    ap.add_argument("--json", default=None, help="also write the measurement here")
    a = ap.parse_args(argv)
    try:
        if a.corner not in CORNERS:
            raise BenchError(f"unknown corner '{a.corner}' (known: {', '.join(CORNERS)})")
        kit()
        view = lib_view(a.lib, a.cell)
        rundir = a.rundir or str(HERE.parent.parent / "run" / "indep" / a.corner)
        meas = measure(a.netlist, a.cell, a.corner, view, rundir, a.jobs)
        if a.json:
            tmp = a.json + ".tmp"
            Path(tmp).write_text(json.dumps(meas, indent=1))
            os.replace(tmp, a.json)
    except BenchError as e:
        print(f"indep: error: {e}", file=sys.stderr)
        return 2
    return 0 if report(compare(view, meas), f"{a.cell} {a.corner} {a.lib}") else 1


if __name__ == "__main__":
    sys.exit(main())
