#!/usr/bin/env python3
"""reports/block.md: the routed test block and its TEL path, written by
`checks/block_spice.py --report reports/block.md` (this module holds the flow
facts, the picture and the text; it runs nothing itself).

    flow facts   die and core area, utilization, cell area and fill from the
                 flow's final metrics (<work>/logs/.../6_report.json), cell
                 counts by master from <results>/6_final.v
    picture      <results>/6_final.gds drawn with KLayout (the kit's layer
                 colours; metals, vias, pins and boundary), PNG beside the report
"""
import json
import os
import re
from collections import Counter
from pathlib import Path

import cellspec
import runline
import margin
from common import GateError

# The flow's metric names (ORFS 6_report.json) the report quotes.
METRICS = {"die": "finish__design__die__area", "core": "finish__design__core__area",
           "util": "finish__design__instance__utilization__stdcell",
           "area": "finish__design__instance__area__stdcell", "count": "finish__design__instance__count__stdcell",
           "fill": "finish__design__instance__count__class:fill_cell",
           "fill_area": "finish__design__instance__area__class:fill_cell", "rows": "finish__design__rows"}
PNG_SIZE = (720, 720)
PNG_MAX = 300_000        # bytes: the committed picture stays small
# Layers drawn: Metal1..TopMetal2, their vias, pins (x/2) and the boundary; the cells' insides off.
DRAWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0),
         (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0), (189, 4)}


def metrics(work, design):
    f = Path(work) / "logs" / "ihp-sg13g2" / design / "base" / "6_report.json"
    try:
        pairs = json.loads(f.read_text(), object_pairs_hook=lambda kv: kv)
    except OSError:
        raise GateError(f"no flow metrics {f}")
    except ValueError as e:
        raise GateError(f"flow metrics {f}: {e}")
    got = {}
    for k, v in pairs:
        got.setdefault(k, v)      # a key given twice: its first value
    miss = [k for k in METRICS.values() if k not in got]
    if miss:
        raise GateError(f"flow metrics {f}: no {', '.join(miss)}")
    return {name: got[key] for name, key in METRICS.items()}, f


def draw(gds, top, png):
    """The routed layout as a PNG (temp file, then renamed); returns its size in bytes."""
    try:
        import klayout.lay as lay
    except ImportError:
        raise GateError("no klayout Python module (the picture needs it)")
    lyp = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise GateError("nokit: no $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    layout = view.cellview(idx).layout()
    if layout.cell(top) is None:
        raise GateError(f"no cell {top} in {gds}")
    view.select_cell(layout.cell(top).cell_index(), idx)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in DRAWN or \
            (lp.source_datatype == 2 and (lp.source_layer, 0) in DRAWN)
        view.set_layer_properties(it, lp)
        it.next()
    view.zoom_fit()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    tmp = png.with_name(png.stem + ".tmp.png")
    view.save_image(str(tmp), *PNG_SIZE)
    size = tmp.stat().st_size
    if size > PNG_MAX:
        tmp.unlink()
        raise GateError(f"the picture is {size} bytes, over {PNG_MAX}")
    tmp.replace(png)
    return size


def fmt_f(x):
    return f"{x * 1e15:.3f}"


def write(report, png, out, st):
    """reports/block.md from block_spice's results (out) and set-up (st)."""
    man, cfg, routed = st["manifest"], st["cfg"], st["routed"]
    design, role = man["design"], cfg["role"]
    m, mfile = metrics(st["work"], design)
    gds = st["results"] / "6_final.gds"
    if not gds.is_file():
        raise GateError(f"no layout {gds}")
    draw(gds, design, png)
    masters = Counter(c for c, _ in routed.v.values())
    ours = set(cellspec.cells())
    runs, mf = out["runs"], out["mf"]
    corners = [c["spec"] for c in out["conditions"]]
    picture = os.path.relpath(png.resolve(), report.parent.resolve())
    L = ["# Routed test block", "",
         runline.line("python3 checks/block_spice.py --report reports/block.md"), "",
         "From the block flow's results (`make -C block`: OpenROAD-flow-scripts on ihp-sg13g2 with a fixed "
         "seed, `run/block`); "
         f"verdict: **{out['verdict']}**.", "", summary(runs, mf, corners), "",
         "## What the block holds", "",
         f"Design `{design}` (block/gen_block.py, its manifest `run/block/gen/manifest.json`): the TEL "
         "path of the chain between kit flops, every other cell under cells/ on its own; ports " + ", ".join(f"`{p}`" for p in man.get("ports", [])) + ".", "",
         "| cell | kind | instances |", "|---|---|---|"]
    for c, d in sorted(man["cells"].items()):
        L.append(f"| {c} | {d.get('kind', '-')} | {', '.join(d.get('instances', []))} |")
    tel = man["tel"]
    L += ["", f"The TEL path is the chain of `{tel['chain']}` (module `{tel['module']}`) under the chain's own "
          "instance names: kit flops launch "
          + ", ".join(f"{p} (`{f}`)" for p, f in tel.get("launch", {}).items())
          + " on the falling clock edge, the delay cell makes CKD from the clock, two encoders, four levels of "
          "TEL gates, the decoder, whose Q a kit flop captures ("
          + ", ".join(f"{p} into `{f}`" for p, f in tel.get("capture", {}).items()) + ").", "",
          "| chain net | block net (manifest) | routed net(s) in 6_final.v |", "|---|---|---|"]
    by_chain = {}
    for cell, inst, pins in cfg["chain"]["insts"]:
        for pin, n in pins.items():
            by_chain.setdefault(n, set()).add(routed.pin_net[(inst, pin)])
    for n in sorted(by_chain, key=lambda x: (x not in (role["clock"], *role["data"], role["out"]), x)):
        L.append(f"| {n} | {tel['nets'].get(n, '-')} | {', '.join(f'`{x}`' for x in sorted(by_chain[n]))} |")
    L += ["", "## Area and cells", "",
          f"From the flow's final metrics (`logs/ihp-sg13g2/{design}/base/6_report.json`, finish stage):", "",
          "| figure | value |", "|---|---|",
          f"| die area | {m['die']:.2f} um^2 |",
          f"| core area | {m['core']:.2f} um^2 |",
          f"| standard cell area (no fill) | {m['area']:.2f} um^2 |",
          f"| utilization (cell area / core area) | {m['util'] * 100:.2f} % |",
          f"| standard cells (no fill) | {m['count']} |",
          f"| fill cells | {m['fill']} ({m['fill_area']:.2f} um^2) |",
          f"| rows | {m['rows']} |", "",
          "Cells by master, from `6_final.v` (no fill cells):", "", "| master | count | ours |", "|---|---|---|"]
    for c, k in sorted(masters.items(), key=lambda x: (x[0] not in ours, x[0])):
        L.append(f"| {c} | {k} | {'yes' if c in ours else 'kit'} |")
    L += ["", f"Total {sum(masters.values())} ({sum(k for c, k in masters.items() if c in ours)} of ours).",
          "", f"![routed layout]({picture})", "",
          f"`{picture}`: `6_final.gds` drawn by KLayout with the kit's layer colours (metals, vias, pins and "
          "the boundary; the cells' insides not drawn).", "",
          "## The TEL path at transistor level, before and after routing", "",
          "Both decks are `checks/margin.py`'s chain deck on the cells' parasitic netlists "
          "(`build/views/CELL/CELL.pex.spice`), 17 de Bruijn cycles, judged by its rules (see "
          "`reports/tel_chain.md`): pre-route with its wire estimate (HPWL in one row x c_wire), routed with "
          "the flow's parasitics. Conditions: the block's spec corners (`block/spec.tcl`) at the temperature "
          "and supply of our Liberty of that corner ("
          + ", ".join(f"{c['spec']}: `lib/{c['our_lib']}`" for c in out["conditions"]) + ").", ""]
    L += table_lines(runs)
    L += ["", "Gate: every run Q right in every cycle, rails settled and margin > 0. The resolution is "
          "margin.py's at that condition with the deck's own decoder rail slew, evaluation window and Q load.",
          "", f"Cycle: the pre-route deck runs at margin.py's {margin.PERIOD} ps, the routed deck at the block's "
          f"clock period (`block/spec.tcl`, {st['period']} ps), half of it precharge, half evaluation. How long "
          "the decoder rails take, from the ideal clock edge (the routed deck's includes the clock buffers):", "",
          "| corner | temp C | deck | late rail at 90 % after the rise ps | both rails at 10 % after the fall ps "
          "| half-period ps |", "|---|---|---|---|---|---|"]
    for r in runs:
        L.append(f"| {r['corner']} | {r['temp']} | {r['mode']} | {margin.fmt(r['settle_eval'], 0)} | "
                 f"{margin.fmt(r['settle_pre'], 0)} | {r['period'] // 2} |")
    slow_pre = [r for r in runs if r["mode"] == "routed" and r["settle_pre"] is not None
                and r["settle_pre"] > margin.PERIOD // 2]
    if slow_pre:
        L += ["", "At margin.py's cycle the routed path would not be precharged in time at "
              + ", ".join(f"{r['corner']} {r['temp']} C ({r['settle_pre']:.0f} ps > {margin.PERIOD // 2} ps)"
                          for r in slow_pre) + "; at the block's clock it is."]
    L += ["", "Routed deck:", "",
          "- Each chain instance pin on its own node of its net's RC network: the net from `6_final.v`, the "
          "network (`*RES`, ground `*CAP`) from `6_final.spef` (OpenRCX). A coupling cap between two nets of the "
          "deck stays a coupling cap; one to any other net (not simulated) goes to ground at our node.",
          f"- Data inputs: ideal sources at their launch flops' Q pin nodes ("
          + ", ".join(f"{p} at `{routed.sources[p]}`" for p in role["data"]) + "); they change in the middle "
          "of precharge, as in the pre-route deck.",
          f"- Clock: the chain's CK reaches the TEL cells on {len(routed.clock_nets) - 1} clock-tree net(s) "
          + "(" + ", ".join(f"`{n}`" for n in routed.clock_nets if n != routed.clock_root) + "); "
          + (f"their buffers ({', '.join(f'`{i}` {c}' for i, c, _ in routed.buffers)}) are simulated on the "
             f"kit's spice netlist, their input net `{routed.clock_root}` with its RC, the ideal clock source at "
             f"its driver pin `{routed.sources[role['clock']]}`"
             if routed.buffers else f"the ideal clock source at its driver pin `{routed.sources[role['clock']]}`")
          + " (the kit's netlists carry no parasitics). t_eval is measured at the delay instance's own pins.",
          f"- Q (`{routed.pin_net[(role['decoder'], cfg['decoder_out'])]}`): its RC network plus the capture "
          "flop's D pin capacitance from the kit's Liberty of the corner; the resolution runs load each "
          "sample's Q with the net's whole SPEF capacitance plus that pin.", "",
          "| corner | resistors | ground caps | coupling caps kept | coupling caps to ground (fF) | "
          "Liberty pin loads | Q load of the resolution fF |", "|---|---|---|---|---|---|---|"]
    for c in corners:
        h = out["hooks"][c]
        s = h["stats"]
        L.append(f"| {c} | {s['R']} | {s['Cg']} | {s['Cc_kept']} | {s['Cc_ground']} ({s['Cc_ground_F'] * 1e15:.3f}) | "
                 + ", ".join(f"`{n}` {cap * 1e15:.3f} fF" for _, n, cap in s["pins"]) + f" | {h['q_cap'] * 1e15:.3f} |")
    L += ["", "Wire per chain net, the pre-route estimate against the routed net's SPEF total (ground and "
          "coupling):", "", "| chain net | estimate fF | routed net | routed fF |", "|---|---|---|---|"]
    for n in sorted(by_chain):
        for x in sorted(by_chain[n]):
            L.append(f"| {n} | {cfg['wires'][n][1] * 1e15:.3f} | `{x}` | {routed.net(x)['total'] * 1e15:.3f} |")
    L += ["", "## MF as routed", "",
          "For each TEL output pair of each chain instance (the cells' specs): the capacitance each rail "
          "drives as routed, its net's SPEF total (wire), and wire + the input pin capacitance of its loads "
          "(our Liberty of the corner); MF = larger / smaller.", ""]
    L += mf_lines(mf, corners)
    big = {c: max(mf, key=lambda r: r["mf"][c]) for c in corners}
    bw = max(mf, key=lambda r: r["mf_wire"] or 0)
    L += ["", "Largest MF: " + "; ".join(f"{c} {big[c]['mf'][c]:.3f} ({big[c]['inst']} "
                                         f"{'/'.join(big[c]['pair'])})" for c in corners)
          + f"; wire alone {bw['mf_wire']:.3f} ({bw['inst']} {'/'.join(bw['pair'])}).", ""]
    tmp = report.with_suffix(".tmp")
    report.parent.mkdir(parents=True, exist_ok=True)
    tmp.write_text("\n".join(L))
    tmp.replace(report)


def summary(runs, mf, corners):
    """One sentence: what routing did to the rail gap and margin, and the largest MF as routed."""
    by = {(r["corner"], r["temp"], r["mode"]): r for r in runs}
    parts = []
    for (c, t, mode), r in by.items():
        pre = by.get((c, t, "pre-route"))
        if mode == "routed" and pre and r["min_gap"] is not None and pre["min_gap"] is not None:
            parts.append(f"{c} {t} C rail gap {pre['min_gap']:.1f} -> {r['min_gap']:.1f} ps, margin "
                         f"{margin.fmt(pre['margin'])} -> {margin.fmt(r['margin'])} ps")
    big = {c: max(mf, key=lambda r: r["mf"][c]) for c in corners} if mf else {}
    return ("In short, before -> after routing: " + "; ".join(parts) + ". Largest MF as routed (wire + pins): "
            + ", ".join(f"{c} {big[c]['mf'][c]:.3f}" for c in big) + ".") if parts else \
        "No routed run to compare with its pre-route run."


def table_lines(runs):
    import block_spice
    return block_spice.table(runs)


def mf_lines(mf, corners):
    import block_spice
    return block_spice.mf_table(mf, corners)


def parse_tables(text):
    """Every markdown table of a report: [(header, [rows])], cells as strings (for the tests)."""
    out, cur = [], None
    for ln in text.splitlines():
        if ln.startswith("|"):
            cells = [c.strip() for c in ln.strip().strip("|").split("|")]
            if cur is None:
                cur = (cells, [])
                out.append(cur)
            elif not re.fullmatch(r"-+", cells[0]):
                cur[1].append(cells)
        else:
            cur = None
    return out
