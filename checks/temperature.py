#!/usr/bin/env python3
"""Temperature proof: t_eval (the delay cell's rising delay) against the largest
rail skew at MF = 4, at typ and slow and -40, 27, 125 and 150 C.

    temperature.py [--rundir DIR] [--jobs N] [--report FILE.md] [--json FILE]
                   [--check [FILE.md]] [--chain-report FILE.md] [--views DIR]
                   [--leak-json FILE ...]

Per condition (corner x temperature), for every TEL gate (a cell whose spec has
`tel` input and output pairs and no clocks):
    tclsh setro.tcl leak CELL -mf 4 -corner C -temp T -refs 0 -report - -raw F -json F
gives t_eval (the delay cell of chain/tel_chain.v in its place, loaded as in the
chain) and the gate's rail skew: with ideal TEL inputs (the partner rails
t_eval after the datum's), CL1 = 1 fF on the true output and CL2 = 4 fF on the
false one, over a de Bruijn sequence of every pair of consecutive data, the max
over cycles of |late rail's delay from the partner rails' 50 % edge - early
rail's delay from the datum rails' 50 % edge|. With MF 4 each datum puts the
early rail on 1 fF for some data and on 4 fF for the others, so both load
orientations are covered.

The TEL chain (reports/tel_chain.md, written by checks/margin.py and kept
current by tests/test_margin.py) gives per condition its t_eval and the min
rail gap at the decoder; chain skew = chain t_eval - min gap, what the chain's
four levels of gates took from t_eval.

    largest skew = max(gate rail skew, chain skew)
    margin       = t_eval - largest skew

--leak-json FILE (repeatable) takes the leak runs from the JSON files of such
runs (the -json F above, one per TEL gate and condition, run apart, say one at
a time on separate machines) instead of running leak: every gate at every
condition exactly once, each file a leak result of one gate at MF 4 alone
(no references), else bad input.

Exit: 0 every margin > 0; 1 a margin <= 0, a condition missing (from the runs
or the chain report), a leak run failed, or (--check) the committed report is
not this run's within 0.5 ps; 2 bad input or nokit.
"""
import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
import cellspec  # noqa: E402
import runline  # noqa: E402
import margin  # noqa: E402
from common import GateError, fresh_run_dir, kit_root, read_json  # noqa: E402

TOOL = "temperature"
CORNERS = ("typ", "slow")
TEMPS = (-40, 27, 125, 150)
MF = 4
TOL = 0.5          # ps: a committed figure may differ this much from a fresh run
REPORT = ROOT / "reports" / "temperature.md"
CHAIN_REPORT = ROOT / "reports" / "tel_chain.md"
CONDITIONS = [(c, t) for c in CORNERS for t in TEMPS]


class BadInput(GateError):
    pass


def fmt(x, nd=1):
    return "-" if x is None else f"{x:.{nd}f}"


def rel(p):
    p = Path(p).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else p.name


def tel_gates():
    """The TEL gates: spec `tel` with input and output pairs and no clocks."""
    out = []
    for c in cellspec.cells():
        t = cellspec.tel(c) or {}
        if t.get("inputs") and t.get("outputs") and not t.get("clocks"):
            out.append(c)
    return out


# --- the chain report --------------------------------------------------------------
def parse_chain_report(text, name="reports/tel_chain.md"):
    """{(corner, temp): {"t_eval": ps, "min_gap": ps}} from the table margin.py writes
    (its header taken from margin.table itself, so a changed layout is noticed)."""
    head = margin.table([])[0]
    cols = [c.strip() for c in head.strip("|").split("|")]
    lines = text.splitlines()
    try:
        i = lines.index(head)
    except ValueError:
        raise BadInput(f"{name}: no table with margin.py's header ({head})")
    out = {}
    for ln in lines[i + 2:]:
        if not ln.startswith("|"):
            break
        row = dict(zip(cols, (v.strip() for v in ln.strip().strip("|").split("|"))))
        try:
            key = (row["corner"], int(row["temp C"]))
            vals = {k: (None if row[c] == "-" else float(row[c]))
                    for k, c in (("t_eval", "t_eval ps"), ("min_gap", "min rail gap at decoder ps"))}
        except (KeyError, ValueError):
            raise BadInput(f"{name}: cannot read the row '{ln}'")
        if key in out:
            raise BadInput(f"{name}: two rows for {key[0]} {key[1]} C")
        out[key] = vals
    return out


def chain_skew(row):
    """t_eval - min gap of a chain report row, or None when either is missing."""
    if not row or row.get("t_eval") is None or row.get("min_gap") is None:
        return None
    return row["t_eval"] - row["min_gap"]


# --- the leak runs ------------------------------------------------------------------
def leak_files(rundir, cell, corner, temp):
    tag = f"{cell}_{corner}_{str(temp).replace('-', 'm')}"
    return {k: Path(rundir) / f"{tag}.{k}" for k in ("raw", "json", "log")}


def run_leak(cell, corner, temp, rundir, views=None):
    """One leak run (on the views in folder `views`, default build/views); its JSON as a
    dict, or {"error": text}."""
    f = leak_files(rundir, cell, corner, temp)
    cmd = ["tclsh", str(ROOT / "setro.tcl"), "leak", cell, "-mf", str(MF), "-corner", corner,
           "-temp", str(temp), "-refs", "0", "-report", "-", "-raw", str(f["raw"]), "-json", str(f["json"])]
    if views:
        cmd += ["-views", str(views)]
    try:
        with open(f["log"], "w") as log:
            p = subprocess.run(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True)
    except OSError as e:
        # tclsh not on PATH (or not runnable): the run's error, never a crash of the proof
        return {"error": f"cannot run {cmd[0]}: {e.strerror or e}"}
    if p.returncode != 0 or not f["json"].is_file():
        err = [ln for ln in f["log"].read_text().splitlines() if "error" in ln.lower()]
        return {"error": (err[0] if err else f"exit {p.returncode}, no JSON") + f" (log {f['log']})"}
    try:
        return json.loads(f["json"].read_text())
    except ValueError as e:
        return {"error": f"leak JSON {f['json']} does not read: {e}"}


def from_leak_json(files, cells):
    """{(cell, corner, temp): leak JSON} from leak -json files: one per TEL gate and
    condition of the proof, each of ours at MF 4 only. BadInput otherwise."""
    got, where = {}, {}
    for f in files:
        lk = read_json(f, "--leak-json", BadInput)
        if not isinstance(lk, dict) or not isinstance(lk.get("copies"), dict) \
                or not all(isinstance(c, dict) for c in lk["copies"].values()):
            raise BadInput(f"--leak-json {f}: not a leak -json result (no copies)")
        key = (lk.get("name"), lk.get("corner"), lk.get("temp"))
        if key[0] not in cells:
            raise BadInput(f"--leak-json {f}: {key[0]!r} is not a TEL gate ({', '.join(cells)})")
        if key[1:] not in CONDITIONS:
            raise BadInput(f"--leak-json {f}: {key[1]!r} {key[2]!r} C is not a condition of the proof")
        if [(c.get("netlist"), c.get("mf")) for c in lk["copies"].values()] != [("ours", MF)]:
            raise BadInput(f"--leak-json {f}: not of the gate alone at MF {MF} (copies {', '.join(lk['copies'])})")
        try:
            gate_figures(lk)
            if not isinstance(lk["teval_ps"], (int, float)) or isinstance(lk["teval_ps"], bool):
                raise ValueError(f"t_eval {lk['teval_ps']!r}")
        except (KeyError, ValueError, TypeError, AttributeError) as e:
            raise BadInput(f"--leak-json {f}: its figures do not read ({type(e).__name__}: {e})")
        if key in where:
            raise BadInput(f"--leak-json: {key[0]} {key[1]} {key[2]} C twice ({where[key]} and {f})")
        got[key], where[key] = lk, f
    missing = [f"{c} {k} {t} C" for k, t in CONDITIONS for c in cells if (c, k, t) not in got]
    if missing:
        raise BadInput(f"--leak-json: no leak run of {', '.join(missing)}")
    return got


def gate_figures(leak):
    """(t_eval ps, rail skew ps, datum of the largest skew, min output rail gap ps) of one leak JSON at MF 4."""
    cs = [c for c in leak["copies"].values() if c.get("netlist") == "ours" and float(c.get("mf", 0)) == MF]
    if len(cs) != 1:
        raise ValueError(f"leak JSON of {leak.get('name')} has no copy of ours at MF {MF}")
    c = cs[0]
    # the datum (not the transition) of the largest skew: the transitions into one datum
    # differ by hundredths of a ps, so the transition would change from run to run
    per = {}
    for k, r in c["rows"].items():
        if r.get("early") is not None and r.get("late") is not None:
            d = k.split(">")[-1]
            per[d] = max(per.get(d, 0.0), abs(r["late"] - r["early"]))
    where = max(sorted(per), key=lambda d: per[d]) if per else None
    return leak["teval_ps"], c["skew_ps"], where, c["gap_ps"]


def collect(leaks):
    """leaks {(cell, corner, temp): leak JSON} -> (t_eval {cond: ps}, gates {cond: {cell: figures}}).
    t_eval is one simulation per condition; every cell's run repeats it, the smallest is taken."""
    teval, gates = {}, {}
    for (cell, corner, temp), lk in sorted(leaks.items()):
        te, skew, where, gap = gate_figures(lk)
        k = (corner, temp)
        teval[k] = te if teval.get(k) is None else min(teval[k], te)
        gates.setdefault(k, {})[cell] = {"skew": skew, "where": where, "gap": gap, "vdd": lk.get("vdd")}
    return teval, gates


def build_table(teval, gates, chain, conditions=CONDITIONS):
    """Rows of the table, one per condition that has a t_eval (a missing one stays missing,
    and the gate says so). chain: parse_chain_report's dict."""
    rows = []
    for k in conditions:
        if k not in teval:
            continue
        g = gates.get(k, {})
        have = {c: v for c, v in g.items() if v.get("skew") is not None}
        wc = max(have, key=lambda c: have[c]["skew"]) if have else None
        crow = chain.get(k)
        cs = chain_skew(crow)
        row = {"corner": k[0], "temp": k[1], "vdd": next((v["vdd"] for v in g.values() if v.get("vdd")), None),
               "t_eval": teval[k],
               "gate_skew": have[wc]["skew"] if wc else None,
               "gate_where": f"{wc}, {have[wc]['where']}" if wc else None,
               "gates": {c: dict(v) for c, v in sorted(g.items())},
               "chain_t_eval": crow["t_eval"] if crow else None,
               "chain_gap": crow["min_gap"] if crow else None,
               "chain_skew": cs}
        row.update(judge(row))
        rows.append(row)
    return rows


def judge(row):
    """largest skew and margin of a row from its own figures (None where a figure is missing)."""
    sk = [row.get("gate_skew"), row.get("chain_skew")]
    if row.get("t_eval") is None or None in sk:
        return {"skew": None, "margin": None}
    s = max(sk)
    return {"skew": s, "margin": row["t_eval"] - s}


# --- the gate ------------------------------------------------------------------------
def gate(rows, conditions=CONDITIONS, cells=None):
    """Misses of a table (list of row dicts): every condition once, with t_eval, the gates'
    skew (of every cell in cells, when given) and the chain's skew, and margin =
    t_eval - max(gate skew, chain skew) > 0 (recomputed here, not read from the row)."""
    miss = []
    seen = {}
    for r in rows:
        k = (r.get("corner"), r.get("temp"))
        if k in seen:
            miss.append(f"{k[0]} {k[1]} C: two rows")
        seen[k] = r
    for k in seen:
        if k not in conditions:
            miss.append(f"{k[0]} {k[1]} C: not a condition of the proof")
    for k in conditions:
        w = f"{k[0]} {k[1]} C"
        r = seen.get(k)
        if r is None:
            miss.append(f"{w}: missing (no t_eval and rail skew measured)")
            continue
        if r.get("t_eval") is None or not r["t_eval"] > 0:
            miss.append(f"{w}: no t_eval (got {r.get('t_eval')})")
        if r.get("gate_skew") is None:
            miss.append(f"{w}: no rail skew of the TEL gates")
        for c in cells or []:
            if (r.get("gates") or {}).get(c, {}).get("skew") is None:
                miss.append(f"{w}: no rail skew of {c}")
        if r.get("chain_skew") is None:
            miss.append(f"{w}: the chain report has no t_eval and min rail gap for it")
        j = judge(r)
        if j["margin"] is not None and not j["margin"] > 0:
            big = "the chain" if r["chain_skew"] >= r["gate_skew"] else r.get("gate_where") or "a gate"
            miss.append(f"{w}: margin {j['margin']:.2f} ps <= 0 (t_eval {r['t_eval']:.2f} ps, largest rail "
                        f"skew {j['skew']:.2f} ps, of {big})")
    return miss


# --- report ----------------------------------------------------------------------------
HEAD = ["corner", "temp C", "VDD V", "t_eval ps", "gate rail skew ps", "worst gate, datum",
        "chain t_eval ps", "chain min gap ps", "chain skew ps", "largest skew ps", "margin ps"]
GHEAD = ["corner", "temp C", "cell", "rail skew ps", "at datum", "min output rail gap ps"]


def table_lines(rows):
    L = ["| " + " | ".join(HEAD) + " |", "|" + "---|" * len(HEAD)]
    for r in rows:
        L.append(f"| {r['corner']} | {r['temp']} | {fmt(r['vdd'], 2)} | {fmt(r['t_eval'])} | "
                 f"{fmt(r['gate_skew'])} | {r['gate_where'] or '-'} | {fmt(r['chain_t_eval'])} | "
                 f"{fmt(r['chain_gap'])} | {fmt(r['chain_skew'])} | {fmt(r['skew'])} | {fmt(r['margin'])} |")
    return L


def gate_lines(rows):
    L = ["| " + " | ".join(GHEAD) + " |", "|" + "---|" * len(GHEAD)]
    for r in rows:
        for c, g in r["gates"].items():
            L.append(f"| {r['corner']} | {r['temp']} | {c} | {fmt(g['skew'])} | {g['where'] or '-'} | {fmt(g['gap'])} |")
    return L


def worst(rows):
    have = [r for r in rows if r.get("margin") is not None]
    return min(have, key=lambda r: r["margin"]) if have else None


def report_md(rows, info, verdict, svg_name):
    w = worst(rows)
    chain_missing = [f"{c} {t} C" for c, t in CONDITIONS if (c, t) not in info["chain"]]
    L = ["# Temperature proof: t_eval against the rail skew", "",
         runline.line("python3 checks/temperature.py --report reports/temperature.md"), "",
         f"{len(info['cells'])} TEL gates x {len(CORNERS)} corners x {len(TEMPS)} temperatures = "
         f"{info['nruns']} `leak` runs; "
         f"verdict: **{verdict}**. `tests/test_temperature.py` compares it with a fresh run (every figure "
         f"within {TOL} ps).", "",
         "t_eval must exceed the largest rail skew at MF = 4, at every temperature, at typ and slow:", "",
         "- **t_eval**: " + info["teval_source"] + ", clock to delayed clock at 50 %, measured by `leak` at "
         "that corner and temperature (one simulation; each gate's run repeats it, the smallest is taken).",
         f"- **gate rail skew**: per TEL gate ({', '.join(info['cells'])}: the cells whose spec has `tel` "
         f"input and output pairs and no clocks), "
         f"`tclsh setro.tcl leak CELL -mf {MF} -corner C -temp T -refs 0 -report -`: the max over the cycles "
         "of |late output rail's delay from the partner rails' 50 % edge - early output rail's delay from "
         "the datum rails' 50 % edge|; the column gives the largest over the gates, the gate and the "
         "datum where it occurs (the max over the transitions into it).",
         "- **chain skew**: the TEL chain's t_eval - its min rail gap at the decoder, from `reports/tel_chain.md` "
         "(`checks/margin.py`, kept current by `tests/test_margin.py`): what the chain's four levels of "
         "gates took from t_eval, with wire load on every net. "
         + ("Every condition here is in that report." if not chain_missing else
            "Missing from that report: " + ", ".join(chain_missing) + " (so those conditions fail)."),
         "- **largest skew** = max(gate rail skew, chain skew); **margin** = t_eval - largest skew. The check "
         "fails if any margin is not above 0, or any condition or figure is missing.", "",
         *table_lines(rows), ""]
    if w:
        L.append(f"worst case: {w['corner']} {w['temp']} C: t_eval {w['t_eval']:.1f} ps - largest skew "
                 f"{w['skew']:.1f} ps = margin {w['margin']:.1f} ps.")
    else:
        L.append("worst case: no margin (a figure is missing).")
    b = info.get("bench", {})
    if all(k in b for k in ("period", "slew", "cl1", "tstep")):
        bench = (f"ideal TEL sources, slew {b['slew'] * 1e12:g} ps (20-80 %): each datum's rails rise at the "
                 "clock edge, the partner rails t_eval later, all fall half a period later; "
                 f"{b['period'] * 1e9:g} ns cycles; CL1 = {b['cl1'] * 1e15:g} fF, CL2 = {MF} x CL1; ")
        step = f"time step at most {b['tstep'] * 1e12:g} ps"
    else:
        bench = "ideal TEL sources (tcl/leak.tcl); "
        step = "leak's time step"
    L += ["", f"![t_eval and rail skew against temperature]({svg_name})", "",
          "## Per gate", "",
          f"Rail skew of each TEL gate at MF {MF} (CL1 = 1 fF on the true output, CL2 = {MF} fF on the false "
          "one), the datum of its largest skew (one bit per TEL input pair in the spec's order, the first the MSB; 1 = its true rail rises first), and the smallest gap between its output rails (late "
          "output - early output at 50 %).", "", *gate_lines(rows), "",
          "## How measured", "",
          "- Inputs: " + bench + f"a de Bruijn sequence of {info['ncycles']} cycles (every ordered pair of "
          "consecutive data once, the first cycle to settle); the gate's Magic-extracted parasitic netlist "
          f"(`build/views/CELL/CELL.pex.spice` of the committed layout); {step}; one ngspice "
          "thread per run. The early output rail is the true one (CL1) for the data where the gate's "
          "function is 1 and the false one (CL2) where it is 0, so both load orientations are in the max.",
          "- t_eval source: " + info["teval_source"] + ". The leak bench loads the delay cell with the "
          "encoders' inputs only; the chain adds wire capacitance. "
          + ("Here the chain's t_eval is the larger in every condition, so the margin, taking the leak "
             "t_eval against the chain's skew, errs low." if info["chain_te_larger"] else
             "In some condition here the chain's t_eval is the smaller: the margin takes the leak t_eval, "
             "compare both columns."),
          "- Corners: " + ", ".join(f"{c} (`{margin.CORNERS[c][0]}`, {margin.CORNERS[c][1]:.2f} V)" for c in CORNERS)
          + f" at {', '.join(str(t) for t in TEMPS)} C; the kit's `cornerMOSlv.lib`.",
          f"- Figures rounded to 0.1 ps; the check compares within {TOL} ps."]
    return "\n".join(L) + "\n"


def svg(rows):
    """t_eval, the largest skew and the gates' skew against temperature, typ and slow (hand-written SVG)."""
    W, H, x0, x1, y0, y1 = 700, 420, 70, 510, 50, 360
    tmin, tmax = min(TEMPS) - 10, max(TEMPS) + 10
    vals = [v for r in rows for v in (r["t_eval"], r["skew"], r["gate_skew"]) if v is not None]
    top = max(vals) if vals else 100.0
    step = 50 if top <= 300 else 100
    ymax = step * math.ceil(top * 1.05 / step)

    def X(t):
        return x0 + (t - tmin) / (tmax - tmin) * (x1 - x0)

    def Y(v):
        return y1 - v / ymax * (y1 - y0)

    o = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" font-family="sans-serif" font-size="12">',
         '<rect width="100%" height="100%" fill="white"/>',
         f'<text x="{(x0 + x1) / 2:.1f}" y="24" text-anchor="middle" font-size="14">t_eval and rail skew (MF {MF}) '
         'against temperature</text>',
         ]
    v = 0
    while v <= ymax:
        o.append(f'<line x1="{x0}" y1="{Y(v):.1f}" x2="{x1}" y2="{Y(v):.1f}" stroke="#dddddd"/>')
        o.append(f'<text x="{x0 - 6}" y="{Y(v) + 4:.1f}" text-anchor="end">{v}</text>')
        v += step
    o.append(f'<rect x="{x0}" y="{y0}" width="{x1 - x0}" height="{y1 - y0}" fill="none" stroke="black"/>')
    for t in TEMPS:
        o.append(f'<line x1="{X(t):.1f}" y1="{y1}" x2="{X(t):.1f}" y2="{y1 + 5}" stroke="black"/>')
        o.append(f'<text x="{X(t):.1f}" y="{y1 + 19}" text-anchor="middle">{t}</text>')
    o.append(f'<text x="{(x0 + x1) / 2:.1f}" y="{y1 + 40}" text-anchor="middle">temperature (C)</text>')
    o.append(f'<text x="18" y="{(y0 + y1) / 2:.1f}" text-anchor="middle" '
             f'transform="rotate(-90 18 {(y0 + y1) / 2:.1f})">delay (ps)</text>')
    colors = {"typ": "#1f77b4", "slow": "#d62728"}
    styles = [("t_eval", "t_eval", ""), ("skew", "largest skew", ' stroke-dasharray="7 4"'),
              ("gate_skew", "gates' skew", ' stroke-dasharray="2 3"')]
    ly = y0 + 6
    for c in CORNERS:
        rs = sorted((r for r in rows if r["corner"] == c), key=lambda r: r["temp"])
        for key, label, dash in styles:
            pts = [(X(r["temp"]), Y(r[key])) for r in rs if r[key] is not None]
            if pts:
                o.append(f'<polyline points="{" ".join(f"{x:.1f},{y:.1f}" for x, y in pts)}" fill="none" '
                         f'stroke="{colors[c]}" stroke-width="2"{dash}/>')
                for x, y in pts:
                    o.append(f'<circle cx="{x:.1f}" cy="{y:.1f}" r="3" fill="{colors[c]}"/>')
            o.append(f'<line x1="{x1 + 15}" y1="{ly:.1f}" x2="{x1 + 45}" y2="{ly:.1f}" stroke="{colors[c]}" '
                     f'stroke-width="2"{dash}/>')
            o.append(f'<text x="{x1 + 52}" y="{ly + 4:.1f}">{c}: {label}</text>')
            ly += 18
        ly += 8
    w = worst(rows)
    if w:
        o.append(f'<text x="{x1 + 15}" y="{ly + 10:.1f}">worst margin {w["margin"]:.1f} ps</text>')
        o.append(f'<text x="{x1 + 15}" y="{ly + 26:.1f}">({w["corner"]} {w["temp"]} C)</text>')
    o.append("</svg>")
    return "\n".join(o) + "\n"


def bench_settings():
    """The leak bench's own settings (tcl/leak.tcl `variable NAME VALUE`), for the report's words."""
    try:
        text = (ROOT / "tcl" / "leak.tcl").read_text()
    except OSError:
        return {}
    out = {}
    for k in ("period", "slew", "cl1", "tstep"):
        m = re.search(rf"^\s*variable\s+{k}\s+([-+0-9.eE]+)", text, re.M)
        if m:
            out[k] = float(m.group(1))
    return out


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + f".tmp{os.getpid()}")
    tmp.write_text(text)
    os.replace(tmp, path)


# --- the committed report against a fresh one -------------------------------------------
def parse_report(text):
    """{"main": {(corner, temp): {column: value}}, "gates": {(corner, temp, cell): {...}}} of a
    report this script wrote (numbers as floats, '-' as None)."""
    lines = text.splitlines()
    out = {}
    for part, head, keyn in (("main", HEAD, 2), ("gates", GHEAD, 3)):
        hl = "| " + " | ".join(head) + " |"
        if hl not in lines:
            raise ValueError(f"no table with the header {hl}")
        i = lines.index(hl)
        rows = {}
        for ln in lines[i + 2:]:
            if not ln.startswith("|"):
                break
            v = [x.strip() for x in ln.strip().strip("|").split("|")]
            if len(v) != len(head):
                raise ValueError(f"row of {len(v)} cells, not {len(head)}: {ln}")
            row = {}
            for c, x in zip(head, v):
                if c.endswith(" ps") or c.endswith(" V"):
                    row[c] = None if x == "-" else float(x)
                else:
                    row[c] = x
            key = (row["corner"], int(row["temp C"])) + ((row["cell"],) if keyn == 3 else ())
            rows[key] = row
        out[part] = rows
    return out


def stale(old, new, tol=TOL):
    """Where a report (parse_report) differs from a fresh one: a row one has and the other not,
    a figure off by more than tol (ps; VDD exact), a figure present in one only."""
    miss = []
    for part in ("main", "gates"):
        o, n = old.get(part, {}), new.get(part, {})
        miss += [f"{part} {k}: missing from the report" for k in n if k not in o]
        miss += [f"{part} {k}: in the report, not in the run" for k in o if k not in n]
        for k in n:
            if k not in o:
                continue
            for c, b in n[k].items():
                a = o[k].get(c)
                if not (c.endswith(" ps") or c.endswith(" V")):
                    continue
                if a is None or b is None:
                    if a != b:
                        miss.append(f"{part} {k} {c}: report {a}, run {b}")
                elif abs(a - b) > (0.0 if c.endswith(" V") else tol) + 1e-9:
                    miss.append(f"{part} {k} {c}: report {a}, run {b}")
    return miss


# --- main ----------------------------------------------------------------------------------
def parser():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rundir", default=None, help="run folder (default run/temperature, cleared)")
    ap.add_argument("--jobs", type=int, default=None, help="leak runs at once (default NUM_CORES, else 2)")
    ap.add_argument("--report", default=None, help="write the markdown report here (and the .svg beside it)")
    ap.add_argument("--json", default=None, help="write the table as JSON here")
    ap.add_argument("--check", nargs="?", const=str(REPORT), default=None,
                    help="fail unless this committed report (default reports/temperature.md) is this run's")
    ap.add_argument("--chain-report", default=str(CHAIN_REPORT), help="the TEL chain's margin report")
    ap.add_argument("--views", default=None,
                    help="views folder for leak (DIR/CELL/CELL.pex.spice; default build/views)")
    ap.add_argument("--leak-json", action="append", metavar="FILE",
                    help="take the leak runs from these leak -json files (every gate and condition once)")
    return ap


def setup(a):
    kit = kit_root()
    if not (kit / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file():
        raise GateError(f"nokit: no ngspice models under {kit}")
    try:
        jobs = a.jobs if a.jobs is not None else int(os.environ.get("NUM_CORES") or 2)
    except ValueError:
        raise BadInput(f"NUM_CORES={os.environ.get('NUM_CORES')} is not a number")
    if jobs < 1:
        raise BadInput(f"--jobs {jobs}: want at least 1")
    if a.report and not a.report.endswith(".md"):
        raise BadInput(f"--report {a.report} must end in .md")
    cells = tel_gates()
    if not cells:
        raise BadInput("no TEL gate under cells/ (a spec with tel input and output pairs and no clocks)")
    try:
        ctext = Path(a.chain_report).read_text()
    except OSError as e:
        raise BadInput(f"cannot read the chain report {a.chain_report}: {e.strerror}")
    chain = parse_chain_report(ctext, rel(a.chain_report))
    rundir = fresh_run_dir(a.rundir, TOOL, "")   # default run/temperature
    return cells, chain, rundir, jobs


def main(argv=None):
    a = parser().parse_args(argv)
    t0 = time.monotonic()
    try:
        cells, chain, rundir, jobs = setup(a)
    except GateError as e:
        print(f"{TOOL}: error: {e}", file=sys.stderr)
        return 2
    jobs_list = [(cell, c, t) for c, t in CONDITIONS for cell in cells]
    n = len(jobs_list)
    given = {}
    if a.leak_json:
        try:
            given = from_leak_json(a.leak_json, cells)
        except GateError as e:
            print(f"{TOOL}: error: {e}", file=sys.stderr)
            return 2
    source = f"from {len(a.leak_json)} leak -json files" if a.leak_json else f"{min(jobs, n)} at once"
    print(f"{TOOL}: {len(cells)} TEL gates ({', '.join(cells)}) x {len(CONDITIONS)} conditions = {n} leak runs "
          f"at MF {MF}, {source}; run folder {rundir}", flush=True)
    lock = threading.Lock()

    def one(i, job):
        cell, c, t = job
        with lock:
            print(f"{TOOL}: condition {i + 1} of {n} ({cell}, {c}, {t} C)", flush=True)
        s = time.monotonic()
        r = given[job] if a.leak_json else run_leak(cell, c, t, rundir, a.views)
        with lock:
            if "error" in r:
                print(f"{TOOL}: condition {i + 1} of {n} ({cell}, {c}, {t} C): ERROR {r['error']}", flush=True)
            else:
                try:
                    te, sk, wh, _ = gate_figures(r)
                    print(f"{TOOL}: condition {i + 1} of {n} ({cell}, {c}, {t} C): t_eval {fmt(te, 2)} ps, rail skew "
                          f"{fmt(sk, 2)} ps at {wh} ({time.monotonic() - s:.0f} s)", flush=True)
                except (KeyError, ValueError, TypeError) as e:
                    r = {"error": f"leak JSON of {cell} {c} {t} C: {type(e).__name__}: {e}"}
        return job, r

    leaks, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        for job, r in ex.map(lambda ij: one(*ij), enumerate(jobs_list)):
            if "error" in r:
                errors.append((job, r["error"]))
            else:
                leaks[job] = r
    if errors:
        for (cell, c, t), e in errors:
            print(f"{TOOL}: FAIL: leak {cell} {c} {t} C: {e}")
        print(f"{TOOL}: FAIL ({len(errors)} of {n} leak runs failed; no report written)")
        return 1
    teval, gates = collect(leaks)
    srcs = sorted({lk.get("teval_source", "?") for lk in leaks.values()})
    rows = build_table(teval, gates, chain)
    miss = gate(rows, cells=cells)
    for line in table_lines(rows):
        print(line)
    for m in miss:
        print(f"{TOOL}: FAIL: {m}")
    ok = not miss
    verdict = "PASS" if ok else "FAIL"
    info = {"cells": cells, "chain": chain, "nruns": n, "teval_source": "; ".join(srcs),
            "bench": bench_settings(), "ncycles": "/".join(str(x) for x in sorted({len(lk.get("seq", []))
                                                                                  for lk in leaks.values()})),
            "chain_te_larger": all(r["chain_t_eval"] is not None and r["chain_t_eval"] >= r["t_eval"] for r in rows)}
    text = report_md(rows, info, verdict, Path(a.report).with_suffix(".svg").name if a.report else "temperature.svg")
    if a.report:
        write_atomic(Path(a.report).with_suffix(".svg"), svg(rows))
        write_atomic(a.report, text)
        print(f"{TOOL}: wrote {a.report} and {Path(a.report).with_suffix('.svg').name}")
    if a.json:
        write_atomic(a.json, json.dumps({"ok": ok, "misses": miss, "cells": cells, "rows": rows,
                                         "teval_source": info["teval_source"],
                                         "seconds": time.monotonic() - t0}, indent=1) + "\n")
    current = True
    if a.check:
        try:
            # run lines masked: the committed report's commit is not this run's
            old = parse_report(runline.masked(Path(a.check).read_text()))
            diff = stale(old, parse_report(runline.masked(text)))
        except (OSError, ValueError) as e:
            diff = [f"cannot read {a.check}: {e}"]
        for d in diff:
            print(f"{TOOL}: FAIL: {rel(a.check)} not current: {d}")
        if diff:
            print(f"{TOOL}: run `python3 checks/temperature.py --report reports/temperature.md`")
        current = not diff
    w = worst(rows)
    print(f"{TOOL}: {'PASS' if ok and current else 'FAIL'} ({len(rows)} conditions, worst margin "
          f"{fmt(w['margin']) if w else '-'} ps" + (f" at {w['corner']} {w['temp']} C" if w else "")
          + (f"; {rel(a.check)} {'current' if current else 'NOT current'}" if a.check else "")
          + f", in {time.monotonic() - t0:.0f} s)")
    return 0 if ok and current else 1


if __name__ == "__main__":
    sys.exit(main())
