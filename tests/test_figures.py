"""Independent checks of reported figures (tests/GATES.md, Figures): each figure
against a source that is not the code that made it, on committed reports and
views; no fresh simulation of a whole cell's characterization (the two own benches
below simulate a few copies each).

Each check is a function giving its misses; each test shows the committed
figures pass and, on copies of the same figures made here, the damages the
check is there for fail: a factor 2, a swapped edge or sense (rise for fall,
typ for slow, one datum or temperature for another) and min for max.

- cell sizes (README, cell reports' area rows ours and kit, sign-off area, the
  unmet list's areas):
  the prBoundary box of the GDS (ours: build/views; kit cells: the kit's GDS)
  read by KLayout, the site from the kit's LEF; not the LEF writer;
- sign-off delay (the slowest arc at typ): the cell report's bench
  (scripts/report.py, its own deck) at the same point, the largest over its arcs;
- t_eval loss of the cell reports (and the unmet list's): the leak bench's
  output rail gap at MF 1 (tcl/leak.tcl, another deck: the same 1 fF on each rail);
- energy per TEL cycle of the cell reports and the leak report's NED and NSD at
  MF 1: each other (two benches, each datum repeated);
- t_eval of reports/temperature.md, reports/leak_*.md, reports/tel_chain.md and
  the pre-route rows of reports/block.md: cell_rise of the delay cell in the committed Liberty of
  that corner and temperature (char's bench), at the load of its chain pins
  (and the chain's own wire estimate);
- MF as routed (reports/block.md): the pins' share from the Liberty of each
  corner, MF and the largest MF recomputed;
- the routed block's standard cell area and count: its masters' counts times
  their GDS boundaries;
- LVS device counts of the sign-off: the hand schematic's devices, parallel
  ones of equal size taken as one (as netgen reduces them);
- rise/fall_capacitance_range of every Liberty file: min and max around the
  pin's mean capacitance (the bench compares each end within 1 %, which a
  narrow range's ends exchanged would pass);
- the kit netlists' columns of the cell reports (typ delay and slew per arc and
  edge, a single-rail cell's energy per edge, typ and slow leakage, the kit
  netlist's rail delay match) and the ratios made of them (arc delay ratio, delay
  per area, the unmet list's arc_delay_vs_kit): an own bench of the same extracted
  kit netlists (tests/bench/kit_indep.py), a fresh simulation of seconds a cell;
- the TEL gates' rail skew and min output rail gap at MF 4 (leak reports at typ
  27 C, reports/temperature.md at typ 27 and slow 125 C): an own bench saving the
  output rails (tests/bench/rail_indep.py), each datum repeated.
"""
import re
import sys
from pathlib import Path

import pytest

from conftest import ALL_CELLS, ROOT, kit_root
from gatelib import chain_delay_loads

sys.path.insert(0, str(ROOT / "tests" / "bench"))
sys.path.insert(0, str(ROOT / "checks"))
import cellspec  # noqa: E402
import liberty  # noqa: E402
import margin  # noqa: E402

REPORTS = ROOT / "reports"
VIEWS = ROOT / "build" / "views"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
BOUNDARY = (189, 4)                     # prBoundary
# Bounds (see each check): the measured room is noted beside each.
AREA_PRINT = {2: 0.005, 4: 0.00005}     # half the last printed digit, um2
DELAY_REL, DELAY_ABS = 0.01, 1.0        # sign-off delay vs cell report: measured <= 0.4 %
LOSS_ABS = 1.0                          # t_eval loss vs leak MF 1: measured <= 0.48 ps
ENERGY_REL = 0.01                       # TEL cycle energy vs leak: measured <= 0.6 %
SPREAD_REL, SPREAD_ABS = 0.10, 0.1      # NED / NSD over the data, % : measured <= 3 %
TEVAL_REL = 0.03                        # t_eval vs Liberty cell_rise: measured <= 1.5 %
CAP_ABS = 0.002                         # fF, pins' share of a rail (printed to 0.001)
MF_ABS = 0.0015                         # MF printed to 0.001
LIBS = {("typ", -40): "setro_typ_1p20V_m40C.lib", ("typ", 27): "setro_typ_1p20V_27C.lib",
        ("typ", 125): "setro_typ_1p20V_125C.lib", ("typ", 150): "setro_typ_1p20V_150C.lib",
        ("slow", -40): "setro_slow_1p08V_m40C.lib", ("slow", 27): "setro_slow_1p08V_27C.lib",
        ("slow", 125): "setro_slow_1p08V_125C.lib", ("slow", 150): "setro_slow_1p08V_150C.lib",
        ("fast", -40): "setro_fast_1p32V_m40C.lib", ("fast", 27): "setro_fast_1p32V_27C.lib",
        ("fast", 125): "setro_fast_1p32V_125C.lib", ("fast", 150): "setro_fast_1p32V_150C.lib"}


# --- reading -------------------------------------------------------------------
def text(name):
    f = REPORTS / name if not name.startswith("/") else Path(name)
    assert f.is_file(), f"no {name}"
    return f.read_text()


def tables(md):
    """[(header, [row cells])] of every markdown table."""
    out, cur = [], None
    for ln in md.splitlines():
        if ln.startswith("|"):
            c = [x.strip() for x in ln.strip().strip("|").split("|")]
            if cur is None:
                cur = (c, [])
                out.append(cur)
            elif not re.fullmatch(r":?-+:?", c[0]):
                cur[1].append(c)
        else:
            cur = None
    return out


def table(md, first, where):
    """The rows (dicts by header) of the one table whose header starts with `first`."""
    got = [(h, rows) for h, rows in tables(md) if h[:len(first)] == list(first)]
    assert len(got) == 1, f"{where}: {len(got)} tables headed {first}, want 1"
    h, rows = got[0]
    assert rows, f"{where}: table {first} has no row"
    return [dict(zip(h, r)) for r in rows]


def num(s, where):
    m = re.fullmatch(r"(-?[0-9]+(?:\.[0-9]+)?)(\s+\S.*)?", (s or "").strip())
    assert m, f"{where}: '{s}' is no number"
    return float(m.group(1))


def cell_report(cell):
    """{(figure without unit, corner): {column: float or None}} of reports/CELL.md."""
    rows = table(text(f"{cell}.md"), ("figure", "corner", "ours"), f"{cell}.md")
    return {(re.sub(r" \((ps|fJ|pW|um2)\)$", "", r["figure"]), r["corner"]):
            {k: (None if v in ("", "-") else float(v)) for k, v in r.items() if k not in ("figure", "corner")}
            for r in rows}


def tel_gates():
    return [c for c in ALL_CELLS if (cellspec.tel(c) or {}).get("inputs") and (cellspec.tel(c) or {}).get("outputs")
            and not (cellspec.tel(c) or {}).get("clocks")]


def tel_netlists(cell):
    """ours and the cell's kit netlists driven as TEL (not return-to-zero)."""
    return ["ours"] + [n for n, k in cellspec.kit_netlists(cell).items() if k.get("protocol", "tel") == "tel"]


# --- cell sizes from the GDS boundary --------------------------------------------------
def boundary_areas(gds, names):
    """{cell: (w, h) um} of each named cell's one prBoundary box, read by KLayout."""
    import klayout.db as kdb
    assert Path(gds).is_file(), f"no GDS {gds} (make views)"
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*BOUNDARY)
    assert li is not None, f"{gds}: no prBoundary {BOUNDARY}"
    out = {}
    for n in names:
        c = ly.cell(n)
        assert c is not None, f"{gds}: no cell {n}"
        boxes = [s.dbox for s in c.shapes(li).each()]
        assert len(boxes) == 1, f"{gds}: {n} has {len(boxes)} prBoundary shapes, want one box"
        out[n] = (boxes[0].width(), boxes[0].height())
    return out


def site_width():
    lef = (kit_root() / KIT_LEF).read_text()
    m = re.search(r"^SITE\s+CoreSite\b(.*?)^END\s+CoreSite", lef, re.M | re.S)
    assert m, "the kit's LEF has no SITE CoreSite"
    return float(re.search(r"SIZE\s+([0-9.]+)\s+BY", m.group(1)).group(1))


@pytest.fixture(scope="module")
def sizes():
    """{cell or kit cell: (w, h)}: ours from build/views/CELL/CELL.gds, kit cells from the kit's GDS."""
    out = {}
    for c in ALL_CELLS:
        out.update(boundary_areas(VIEWS / c / f"{c}.gds", [c]))
    kits = sorted({k for c in ALL_CELLS for k in cellspec.kit_cells(c)} | set(block_kit_masters()))
    out.update(boundary_areas(kit_root() / KIT_GDS, kits))
    return out


def readme_sizes(md):
    """{cell: (sites, um2)} of the README's cell table."""
    rows = table(md, ("cell", "what", "size"), "README.md")
    out = {}
    for r in rows:
        m = re.fullmatch(r"(\d+) sites, ([0-9.]+) um2", r["size"])
        assert m, f"README.md: size '{r['size']}' of {r['cell']} does not read"
        out[r["cell"].strip("`")] = (int(m.group(1)), float(m.group(2)))
    return out


def size_misses(readme, reports, signoff, sizes, site, unmet=None):
    """README sites and area, each cell report's area row (ours; a kit netlist's: the
    sum of its kit cells), the sign-off's area: against the GDS boundaries."""
    miss = []
    if set(readme) != set(ALL_CELLS):
        miss.append(f"README cells {sorted(readme)}, cells/ {ALL_CELLS}")
    for c, (n, a) in readme.items():
        w, h = sizes.get(c, (0, 0))
        if n != round(w / site) or abs(w - n * site) > 1e-6:
            miss.append(f"README {c}: {n} sites, GDS width {w:.3f} um = {w / site:.3f} sites")
        if abs(a - w * h) > AREA_PRINT[2]:
            miss.append(f"README {c}: {a} um2, GDS {w:.3f} x {h:.3f} = {w * h:.4f} um2")
    for c, vals in reports.items():
        row = vals.get(("area", "-"))
        if row is None:
            miss.append(f"reports/{c}.md: no area row")
            continue
        want = {"ours": sizes[c][0] * sizes[c][1]}
        for net, k in cellspec.kit_netlists(c).items():
            col = "kit extracted" if "kit extracted" in row else net
            want[col] = sum(sizes[kc][0] * sizes[kc][1] for kc, _ in k["insts"])
        for col, v in want.items():
            got = row.get(col)
            if got is None or abs(got - v) > AREA_PRINT[4]:
                miss.append(f"reports/{c}.md area {col}: {got}, GDS boundaries {v:.4f} um2")
    for c, a in signoff.items():
        w, h = sizes[c]
        if abs(a - w * h) > AREA_PRINT[4]:
            miss.append(f"signoff {c}: area {a} um2, GDS {w * h:.4f} um2")
    for k, a in (unmet or {}).items():
        c = k.split(".")[0]
        w, h = sizes[c]
        if abs(a - w * h) > AREA_PRINT[2]:
            miss.append(f"unmet {k}: {a} um2, GDS {w * h:.4f} um2")
    return miss


def signoff_cells():
    return table(text("signoff.md"), ("cell", "DRC alone"), "signoff.md")


def signoff_areas():
    return {r["cell"]: num(r["area"], "signoff.md area") for r in signoff_cells()}


def test_cell_sizes_from_gds(sizes):
    """README size (sites, um2), the cell reports' area rows (ours, kit netlists), the
    sign-off's area and the unmet list's areas against the prBoundary boxes. Caught: an area doubled,
    a site more, a kit netlist's area from one kit cell short."""
    site = site_width()
    readme = readme_sizes((ROOT / "README.md").read_text())
    reports = {c: cell_report(c) for c in ALL_CELLS}
    so = signoff_areas()
    un = {k: v for k, v in unmet_values().items() if k.endswith(".area_um2")}
    miss = size_misses(readme, reports, so, sizes, site, un)
    assert not miss, "\n".join(miss)
    for k, v in un.items():
        assert size_misses(readme, reports, so, sizes, site, {k: 2 * v}), f"unmet {k} doubled: not caught"
    c0 = ALL_CELLS[0]
    n, a = readme[c0]
    for what, rd, rp, s in (
            ("README area x2", {**readme, c0: (n, 2 * a)}, reports, so),
            ("README a site more", {**readme, c0: (n + 1, a)}, reports, so),
            ("sign-off area x2", readme, reports, {**so, c0: 2 * so[c0]})):
        assert size_misses(rd, rp, s, sizes, site), f"{what}: not caught"
        print(f"caught: {what}")
    # a kit netlist's area one kit cell short (a factor of its instances)
    c = next(x for x in ALL_CELLS if any(len(k["insts"]) > 1 for k in cellspec.kit_netlists(x).values()))
    net, k = next((n_, k_) for n_, k_ in cellspec.kit_netlists(c).items() if len(k_["insts"]) > 1)
    bad = {x: {kk: dict(v) for kk, v in r.items()} for x, r in reports.items()}
    kc = k["insts"][-1][0]
    bad[c][("area", "-")][net] -= sizes[kc][0] * sizes[kc][1]
    assert size_misses(readme, bad, so, sizes, site), "a kit netlist one cell short: not caught"
    print(f"caught: {c} {net} area one {kc} short; {len(readme)} cells' sizes agree with their GDS")


# --- sign-off delay against the cell report's bench ------------------------------------
DELAY_ROW = re.compile(r"delay, (\S+) (rise|fall) to (\S+) (rise|fall)$")


def slowest_arc(vals, corner="typ"):
    """(delay ps, 'IN->OUT edge') of the report's slowest ours arc at the corner."""
    best = None
    for (name, cn), row in vals.items():
        m = DELAY_ROW.match(name)
        if cn == corner and m and row.get("ours") is not None:
            if best is None or row["ours"] > best[0]:
                best = (row["ours"], f"{m.group(1)}->{m.group(3)} {m.group(4)}")
    return best


def signoff_delay_misses(signoff_delays, reports):
    """The sign-off's delay (the Liberty's slowest arc at typ, first point) against the
    cell report's slowest arc at the same 18.6 ps and 1 fF: the same arc and edge, the
    value within DELAY_REL or DELAY_ABS."""
    miss = []
    for c, d in signoff_delays.items():
        m = re.fullmatch(r"([0-9.]+) ps \((\S+->\S+ (?:rise|fall))\)", d)
        if not m:
            miss.append(f"signoff {c}: delay '{d}' does not read")
            continue
        v, arc = float(m.group(1)), m.group(2)
        best = slowest_arc(reports[c])
        if best is None:
            miss.append(f"reports/{c}.md: no typ delay row")
            continue
        if arc != best[1] or abs(v - best[0]) > max(DELAY_REL * best[0], DELAY_ABS):
            miss.append(f"signoff {c}: {v} ps ({arc}), cell report's slowest {best[0]} ps ({best[1]})")
    return miss


def test_signoff_delay_against_report():
    """Caught: the delay halved, the same arc's other output edge (swapped edge),
    the fastest arc given for the slowest (min for max)."""
    reports = {c: cell_report(c) for c in ALL_CELLS}
    so = {r["cell"]: r["delay"] for r in signoff_cells()}
    assert set(so) == set(ALL_CELLS), f"sign-off cells {sorted(so)}"
    miss = signoff_delay_misses(so, reports)
    assert not miss, "\n".join(miss)
    for c in ALL_CELLS:
        v, arc = slowest_arc(reports[c])
        rows = {(DELAY_ROW.match(n).group(1) + "->" + DELAY_ROW.match(n).group(3) + " " + DELAY_ROW.match(n).group(4)): r["ours"]
                for (n, cn), r in reports[c].items() if cn == "typ" and DELAY_ROW.match(n)}
        fast = min(rows, key=rows.get)
        other = arc.replace(" fall", " rise") if arc.endswith("fall") else arc.replace(" rise", " fall")
        damages = [("halved", f"{v / 2:.1f} ps ({arc})"), ("min for max", f"{rows[fast]:.1f} ps ({fast})")]
        if other in rows:
            damages.append(("other edge", f"{rows[other]:.1f} ps ({other})"))
        for what, d in damages:
            assert signoff_delay_misses({c: d}, reports), f"{c}: {what} ({d}) not caught"
        print(f"{c}: sign-off {so[c]}, report {v} ps ({arc}); caught: {', '.join(w for w, _ in damages)}")


# --- t_eval loss against the leak bench's rail gap -----------------------------------
def leak_gaps(cell):
    """(t_eval ps, {netlist: min output rail gap ps at MF 1}) of reports/leak_CELL.md."""
    md = text(f"leak_{cell}.md")
    m = re.search(r"^- t_eval: ([0-9.]+) ps", md, re.M)
    assert m, f"leak_{cell}.md: no t_eval line"
    rows = table(md, ("netlist", "MF", "rail skew, max"), f"leak_{cell}.md")
    return float(m.group(1)), {r["netlist"]: num(r["output rail gap, min"], f"leak_{cell}.md")
                               for r in rows if r["MF"] == "1" and r["output rail gap, min"] != "-"}


def loss_misses(cell, vals, teval, gaps, unmet_loss=None):
    """The report's t_eval loss (typ, the largest |200 ps - gap| over data, 1 fF on each
    rail) against the leak bench's t_eval - min gap at MF 1 (1 fF on each rail), for
    ours and each TEL kit netlist; the unmet list's measured value is ours."""
    miss = []
    row = vals.get(("t_eval loss, max over data", "typ"))
    if row is None:
        return [f"reports/{cell}.md: no typ t_eval loss row"]
    for net in tel_netlists(cell):
        if net not in gaps:
            miss.append(f"leak_{cell}.md: no MF 1 gap of {net}")
            continue
        want = teval - gaps[net]
        got = row.get(net)
        if got is None or abs(got - want) > LOSS_ABS:
            miss.append(f"{cell} {net}: t_eval loss {got} ps, leak bench t_eval - gap {want:.2f} ps")
    if unmet_loss is not None and abs(unmet_loss - (teval - gaps.get("ours", 0))) > LOSS_ABS:
        miss.append(f"unmet {cell}.teval_loss_typ_ps {unmet_loss}, leak bench {teval - gaps['ours']:.2f} ps")
    return miss


def unmet_values():
    out = {}
    for ln in (ROOT / "unmet.tsv").read_text().splitlines()[1:]:
        w = ln.split("\t")
        if len(w) >= 3:
            try:
                out[w[0]] = float(w[2])
            except ValueError:
                pass
    return out


@pytest.mark.parametrize("cell", tel_gates())
def test_teval_loss_against_leak(cell):
    """Caught: the loss doubled, the smallest loss over data given (min for max),
    the slow corner's given for typ."""
    vals = cell_report(cell)
    teval, gaps = leak_gaps(cell)
    un = unmet_values().get(f"{cell}.teval_loss_typ_ps")
    miss = loss_misses(cell, vals, teval, gaps, un)
    assert not miss, "\n".join(miss)
    gap_rows = {n: r for (n, cn), r in vals.items() if cn == "typ" and n.startswith("output rail gap")}
    least = min(abs(200 - r["ours"]) for r in gap_rows.values())
    key = ("t_eval loss, max over data", "typ")
    for what, v in (("doubled", 2 * vals[key]["ours"]), ("min for max", least),
                    ("slow for typ", vals[("t_eval loss, max over data", "slow")]["ours"])):
        bad = {**vals, key: {**vals[key], "ours": v}}
        assert loss_misses(cell, bad, teval, gaps), f"{cell}: t_eval loss {what} ({v}) not caught"
    print(f"{cell}: t_eval loss " + ", ".join(f"{n} {vals[key][n]} ps / leak {teval - gaps[n]:.2f} ps"
                                              for n in tel_netlists(cell)) + "; caught: doubled, min for max, slow for typ")


# --- energy per TEL cycle and NED, NSD: cell report against leak --------------------------
def leak_energies(cell):
    """({netlist: {datum bits: E fJ of 'd>d' at MF 1}}, {(netlist, NED|NSD): % at MF 1})."""
    md = text(f"leak_{cell}.md")
    rows = table(md, ("transition",), f"leak_{cell}.md")
    e = {}
    for r in rows:
        m = re.fullmatch(r"([01]+)>\1", r["transition"])
        if m:
            for col, v in r.items():
                w = col.split()
                if len(w) == 3 and w[1:] == ["MF", "1"]:
                    e.setdefault(w[0], {})[m.group(1)] = float(v)
    pct = {}
    for r in table(md, ("netlist", "NED % MF 1"), f"leak_{cell}.md"):
        pct[(r["netlist"], "NED")] = num(r["NED % MF 1"], "leak NED")
        pct[(r["netlist"], "NSD")] = num(r["NSD % MF 1"], "leak NSD")
    return e, pct


def report_tel_energies(vals, cell):
    """{netlist: {datum bits: E fJ}} of the report's typ TEL cycle rows (A=0 B=1 -> '01')."""
    pairs = [p[0] for p in cellspec.tel(cell)["inputs"]]
    out = {}
    for (n, cn), row in vals.items():
        m = re.fullmatch(r"supply energy per TEL cycle, (.+)", n)
        if cn != "typ" or not m or "mean" in n:
            continue
        d = dict(x.split("=") for x in m.group(1).split())
        if sorted(d) != sorted(pairs):
            continue
        bits = "".join(d[p] for p in pairs)
        for col, v in row.items():
            if v is not None and not col.startswith("ours / "):
                out.setdefault(col, {})[bits] = v
    return out


def spread(es):
    v = list(es.values())
    mean = sum(v) / len(v)
    sd = (sum((x - mean) ** 2 for x in v) / len(v)) ** 0.5
    return {"NED": 100 * (max(v) - min(v)) / max(v), "NSD": 100 * sd / mean}


def energy_misses(cell, rep, leak_e, leak_pct):
    """Each datum's energy per TEL cycle (report: 2 ns cycles, gap 200 ps; leak: 4 ns,
    gap t_eval, MF 1) within ENERGY_REL; the data of the largest and the smallest
    energy the same; the report's NED and NSD over its 4 data against leak's at MF 1
    (over 16 transitions) within SPREAD_REL or SPREAD_ABS."""
    miss = []
    for net in tel_netlists(cell):
        a, b = rep.get(net), leak_e.get(net)
        if not a or not b or set(a) != set(b):
            miss.append(f"{cell} {net}: data {sorted(a or {})} in the report, {sorted(b or {})} in leak")
            continue
        for d in a:
            if abs(a[d] - b[d]) > ENERGY_REL * b[d]:
                miss.append(f"{cell} {net} datum {d}: report {a[d]} fJ, leak {b[d]} fJ")
        for f in (max, min):
            if f(a, key=a.get) != f(b, key=b.get):
                miss.append(f"{cell} {net}: {f.__name__} energy at datum {f(a, key=a.get)} in the report, "
                            f"{f(b, key=b.get)} in leak")
        s = spread(a)
        for k in ("NED", "NSD"):
            want = leak_pct.get((net, k))
            if want is None or abs(s[k] - want) > max(SPREAD_ABS, SPREAD_REL * want):
                miss.append(f"{cell} {net} {k}: report's data give {s[k]:.3f} %, leak MF 1 {want} %")
    return miss


@pytest.mark.parametrize("cell", tel_gates())
def test_tel_energy_against_leak(cell):
    """Caught: one datum's energy doubled, the energies of the largest and the
    smallest datum exchanged (min for max), leak's NED halved."""
    rep = report_tel_energies(cell_report(cell), cell)
    e, pct = leak_energies(cell)
    miss = energy_misses(cell, rep, e, pct)
    assert not miss, "\n".join(miss)
    o = rep["ours"]
    hi, lo = max(o, key=o.get), min(o, key=o.get)
    for what, r2, p2 in (("doubled", {**rep, "ours": {**o, hi: 2 * o[hi]}}, pct),
                         ("min for max", {**rep, "ours": {**o, hi: o[lo], lo: o[hi]}}, pct),
                         ("NED halved", rep, {**pct, ("ours", "NED"): pct[("ours", "NED")] / 2})):
        assert energy_misses(cell, r2, e, p2), f"{cell}: {what} not caught"
    s = spread(o)
    print(f"{cell}: ours NED {s['NED']:.3f} % / leak {pct[('ours', 'NED')]} %, NSD {s['NSD']:.3f} % / "
          f"leak {pct[('ours', 'NSD')]} %; caught: doubled, min for max, NED halved")


# --- t_eval against the corner Liberty -----------------------------------------------------


def liberty_rise(corner, temp, wire_ff=0.0):
    """cell_rise (ps) of the delay cell at the first slew (18.6 ps) and the chain pins'
    capacitance (+ wire_ff), from the committed Liberty of that corner and temperature."""
    path = ROOT / "lib" / LIBS[(corner, temp)]
    lib = liberty.read(path)
    tm = liberty.templates(lib)
    tu, cu = liberty.unit(lib.attr("time_unit"), "s"), liberty.cap_unit(lib)
    dly, loads, _ = chain_delay_loads()
    load = sum(float(lib.group("cell", c).group("pin", p).attr("capacitance")) for c, p in loads) + wire_ff * 1e-15 / cu
    (a,), (y,) = cellspec.inputs(dly), cellspec.outputs(dly)
    t = next(t for t in lib.group("cell", dly).group("pin", y).groups("timing") if t.attr("related_pin") == a)
    tb = liberty.Table(t.group("cell_rise"), tm)
    s = tb.index[tb.axis("input_net_transition")][0]
    assert abs(s * tu - 18.6e-12) < 0.05e-12, f"{path.name}: first slew {s * tu * 1e12} ps"
    return tb.lookup(input_net_transition=s, total_output_net_capacitance=load) * tu * 1e12


def teval_rows():
    """[(source, corner, temp, t_eval ps, wire fF)] of every report that states t_eval."""
    out = []
    for r in table(text("temperature.md"), ("corner", "temp C", "VDD V", "t_eval ps"), "temperature.md"):
        out.append(("temperature.md", r["corner"], int(r["temp C"]), num(r["t_eval ps"], "temperature.md"), 0.0))
    for c in tel_gates():
        m = re.search(r"^- Corner: (\w+) \(.*\), (-?\d+) C\.$", text(f"leak_{c}.md"), re.M)
        assert m, f"leak_{c}.md: no corner line"
        out.append((f"leak_{c}.md", m.group(1), int(m.group(2)), leak_gaps(c)[0], 0.0))
    chain = text("tel_chain.md")
    _, _, ckd = chain_delay_loads()
    wire = {r["net"]: num(r["C_wire fF"], "tel_chain.md") for r in table(chain, ("net", "HPWL um"), "tel_chain.md")}
    assert ckd in wire, f"tel_chain.md: no wire of {ckd}"
    for r in table(chain, ("corner", "temp C", "VDD V", "t_eval ps"), "tel_chain.md"):
        out.append(("tel_chain.md", r["corner"], int(r["temp C"]), num(r["t_eval ps"], "tel_chain.md"), wire[ckd]))
    for r in table(text("block.md"), ("corner", "temp C", "VDD V", "deck"), "block.md"):
        if r["deck"] == "pre-route":
            out.append(("block.md pre-route", r["corner"], int(r["temp C"]), num(r["t_eval ps"], "block.md"), wire[ckd]))
    return out


def teval_misses(rows, ref):
    return [f"{src} {c} {t} C: t_eval {te} ps, Liberty cell_rise {ref[(c, t, w)]:.1f} ps"
            for src, c, t, te, w in rows if abs(te - ref[(c, t, w)]) > TEVAL_REL * ref[(c, t, w)]]


def test_teval_against_corner_liberty():
    """Caught: a t_eval doubled, the rows of two temperatures exchanged (typ -40 and
    150 C), slow's t_eval given for typ."""
    rows = teval_rows()
    assert {(s, c, t) for s, c, t, _, _ in rows} >= {("temperature.md", c, t) for c in ("typ", "slow")
                                                      for t in (-40, 27, 125, 150)}
    ref = {(c, t, w): liberty_rise(c, t, w) for _, c, t, _, w in rows}
    miss = teval_misses(rows, ref)
    assert not miss, "\n".join(miss)
    worst = max(abs(te - ref[(c, t, w)]) / ref[(c, t, w)] for _, c, t, te, w in rows)
    first = [i for i, r in enumerate(rows) if r[0] == "temperature.md"]
    by = {(rows[i][1], rows[i][2]): i for i in first}
    i, j = by[("typ", -40)], by[("typ", 150)]
    swapped = list(rows)
    swapped[i] = rows[i][:3] + (rows[j][3],) + rows[i][4:]
    swapped[j] = rows[j][:3] + (rows[i][3],) + rows[j][4:]
    k = by[("typ", 27)]
    slow = list(rows)
    slow[k] = rows[k][:3] + (rows[by[("slow", 27)]][3],) + rows[k][4:]
    doubled = list(rows)
    doubled[k] = rows[k][:3] + (2 * rows[k][3],) + rows[k][4:]
    for what, r in (("doubled", doubled), ("temperatures exchanged", swapped), ("slow for typ", slow)):
        assert teval_misses(r, ref), f"t_eval {what}: not caught"
    print(f"{len(rows)} t_eval figures within {100 * worst:.2f} % of the Liberty's cell_rise "
          f"(bound {100 * TEVAL_REL:.0f} %); caught: doubled, temperatures exchanged, slow for typ")


# --- block: MF as routed, standard cell area --------------------------------------------
def block_kit_masters():
    md = (REPORTS / "block.md").read_text() if (REPORTS / "block.md").is_file() else ""
    return [r[0] for h, rows in tables(md) if h[:3] == ["master", "count", "ours"] for r in rows if r[2] == "kit"]


def rail_pins(lib_path):
    """{chain net: input pin capacitance fF summed over its loads}, from chain/tel_chain.v
    and the Liberty (pin `capacitance`)."""
    lib = liberty.read(lib_path)
    cu = liberty.cap_unit(lib)
    ch = margin.parse_chain(ROOT / "chain" / "tel_chain.v")
    out = {}
    for c, _, pins in ch["insts"]:
        for p, n in pins.items():
            if p in cellspec.inputs(c):
                out[n] = out.get(n, 0.0) + float(lib.group("cell", c).group("pin", p).attr("capacitance")) * cu * 1e15
    return out


def mf_misses(rows, largest, pins, manifest):
    """Each rail's wire + pins less its wire against the Liberty pins' sum (typ and slow);
    MF = larger / smaller; the largest MF line the max over the rows."""
    miss, best = [], {}
    for r in rows:
        nets = [manifest[x.strip()] for x in r["rail nets"].split("/")]
        wire = [num(x, "wire") for x in r["wire fF"].split("/")]
        mfs = {"wire": (wire, num(r["MF wire"], "MF"))}
        for corner in ("typ", "slow"):
            tot = [num(x, "pins") for x in r[f"wire + pins {corner} fF"].split("/")]
            for n, w, t in zip(nets, wire, tot):
                want = pins[corner].get(n)
                if want is None or abs((t - w) - want) > CAP_ABS:
                    miss.append(f"{r['instance']} {n} {corner}: pins {t - w:.3f} fF, Liberty {want} fF")
            mfs[corner] = (tot, num(r[f"MF {corner}"], "MF"))
        for k, (v, mf) in mfs.items():
            if abs(max(v) / min(v) - mf) > MF_ABS:
                miss.append(f"{r['instance']} MF {k}: {mf}, larger / smaller {max(v) / min(v):.4f}")
            if k not in best or mf > best[k][0]:
                best[k] = (mf, r["instance"])
    for k, (mf, inst) in best.items():
        if largest.get(k) is None or abs(largest[k] - mf) > 1e-9:
            miss.append(f"largest MF {k}: {largest.get(k)}, rows give {mf} ({inst})")
    return miss


def block_mf():
    md = text("block.md")
    rows = table(md, ("instance", "pair", "rail nets"), "block.md")
    m = re.search(r"^Largest MF: typ ([0-9.]+) .*; slow ([0-9.]+) .*; wire alone ([0-9.]+) ", md, re.M)
    assert m, "block.md: no 'Largest MF' line"
    largest = {"typ": float(m.group(1)), "slow": float(m.group(2)), "wire": float(m.group(3))}
    net_of = {r["block net (manifest)"]: r["chain net"] for r in table(md, ("chain net", "block net (manifest)"), "block.md")}
    return rows, largest, net_of


def test_block_mf_from_liberty():
    """Caught: the typ and slow pin columns exchanged (swapped corner), the pins'
    share doubled, the largest MF given the smallest (min for max)."""
    rows, largest, net_of = block_mf()
    pins = {c: rail_pins(ROOT / "lib" / LIBS[(c, t)]) for c, t in (("typ", 27), ("slow", 125))}
    miss = mf_misses(rows, largest, pins, net_of)
    assert not miss, "\n".join(miss)
    r0 = rows[0]
    swapped = [{**r0, "wire + pins typ fF": r0["wire + pins slow fF"], "wire + pins slow fF": r0["wire + pins typ fF"]}] + rows[1:]
    w = [num(x, "") for x in r0["wire fF"].split("/")]
    t = [num(x, "") for x in r0["wire + pins typ fF"].split("/")]
    doubled = [{**r0, "wire + pins typ fF": " / ".join(f"{a + 2 * (b - a):.3f}" for a, b in zip(w, t))}] + rows[1:]
    least = {**largest, "typ": min(num(r["MF typ"], "") for r in rows)}
    for what, rs, lg in (("typ and slow exchanged", swapped, largest), ("pins doubled", doubled, largest),
                         ("min for max", rows, least)):
        assert mf_misses(rs, lg, pins, net_of), f"MF as routed, {what}: not caught"
    print(f"{len(rows)} rail pairs: pins' share and MF agree with the Liberty; largest MF {largest}; "
          "caught: typ and slow exchanged, pins doubled, min for max")


def block_area_misses(masters, figures, sizes):
    miss = []
    area = sum(n * sizes[m][0] * sizes[m][1] for m, n in masters.items())
    count = sum(masters.values())
    got = num(figures.get("standard cell area (no fill)", ""), "block area")
    if abs(got - area) > 0.005 + 1e-6 * area:
        miss.append(f"standard cell area {got} um2, masters' GDS boundaries {area:.3f} um2")
    if int(num(figures.get("standard cells (no fill)", ""), "block count")) != count:
        miss.append(f"standard cells {figures.get('standard cells (no fill)')}, masters {count}")
    core = num(figures.get("core area", ""), "core area")
    util = num(figures.get("utilization (cell area / core area)", ""), "utilization")
    if abs(util - 100 * area / core) > 0.006:
        miss.append(f"utilization {util} %, masters' area / core area {100 * area / core:.3f} %")
    return miss


def test_block_cell_area_from_masters(sizes):
    """The flow's standard cell area, count and utilization against the masters'
    counts (from 6_final.v) times their GDS boundaries. Caught: the area doubled,
    a master's count one more."""
    md = text("block.md")
    masters = {r["master"]: int(r["count"]) for r in table(md, ("master", "count", "ours"), "block.md")}
    figs = {r["figure"]: r["value"] for r in table(md, ("figure", "value"), "block.md")}
    miss = block_area_misses(masters, figs, sizes)
    assert not miss, "\n".join(miss)
    a = num(figs["standard cell area (no fill)"], "")
    m0 = next(iter(masters))
    for what, ms, fs in (("area doubled", masters, {**figs, "standard cell area (no fill)": f"{2 * a:.2f} um^2"}),
                         ("a count more", {**masters, m0: masters[m0] + 1}, figs)):
        assert block_area_misses(ms, fs, sizes), f"block {what}: not caught"
    print(f"block: {sum(masters.values())} cells, {a} um2 from the masters; caught: area doubled, a count more")


# --- LVS device counts from the hand schematic -----------------------------------------
def schematic_devices(cell):
    """Devices of cells/CELL/CELL.cdl, parallel devices of one model and size (same
    gate, bulk and the same two diffusion nets) counted once."""
    f = ROOT / "cells" / cell / f"{cell}.cdl"
    assert f.is_file(), f"no {f.name}"
    seen = set()
    for ln in re.sub(r"\n\+", " ", f.read_text()).splitlines():
        w = ln.split()
        if not w or w[0][0].upper() != "M":
            continue
        d, g, s, b, model = w[1:6]
        size = tuple(sorted(x.lower() for x in w[6:] if "=" in x))
        seen.add((model, g, b, frozenset((d, s)), size))
    return len(seen)


def test_lvs_devices_from_schematic():
    """The sign-off's LVS 'match, N devices' against the hand schematic's devices.
    Caught: a count one more, a count doubled."""
    rows = signoff_cells()
    got = {}
    for r in rows:
        m = re.fullmatch(r"match, (\d+) devices", r["LVS"])
        assert m, f"signoff {r['cell']}: LVS '{r['LVS']}' does not read"
        got[r["cell"]] = int(m.group(1))
    want = {c: schematic_devices(c) for c in ALL_CELLS}
    assert got == want, f"sign-off {got}, schematics {want}"
    c = ALL_CELLS[0]
    for what, v in (("one more", got[c] + 1), ("doubled", 2 * got[c])):
        assert v != want[c], what
    print(f"LVS devices {got}: the schematics' own; caught: one more, doubled")


# --- capacitance ranges: min and max in their places ---------------------------------------
def range_misses(path):
    """Every input pin's rise/fall_capacitance_range (min, max) around its rise/fall_capacitance
    (the mean over the same samples): min <= mean <= max."""
    lib = liberty.read(path)
    miss = []
    for c in lib.groups("cell"):
        for p in c.groups("pin"):
            for e in ("rise", "fall"):
                r, m = p.cattr(f"{e}_capacitance_range"), p.attr(f"{e}_capacitance")
                if r is None and m is None:
                    continue
                if r is None or m is None:
                    miss.append(f"{path.name} {c.args[0]} {p.args[0]}: {e}_capacitance or its range missing")
                    continue
                lo, hi = liberty.floats(r)
                if not lo <= float(m) <= hi:
                    miss.append(f"{path.name} {c.args[0]} {p.args[0]}: {e}_capacitance_range ({lo}, {hi}) "
                                f"does not hold its mean {m}")
    return miss


def test_capacitance_ranges_ordered(rundir):
    """Every Liberty file (every corner and temperature). Caught: the first range
    given as (max, min) (min for max)."""
    files = sorted((ROOT / "lib").glob("setro_*.lib"))
    assert len(files) == len(LIBS), f"{len(files)} Liberty files, want {len(LIBS)}"
    miss = [m for f in files for m in range_misses(f)]
    assert not miss, "\n".join(miss)
    f = ROOT / "lib" / LIBS[("typ", 27)]
    tree = liberty.read(f)
    p = next(q for c in tree.groups("cell") for q in c.groups("pin")
             if q.cattr("rise_capacitance_range") is not None)
    lo, hi = liberty.floats(p.cattr("rise_capacitance_range"))
    p.set_cattr("rise_capacitance_range", [repr(hi), repr(lo)])
    bad = rundir / f.name
    liberty.write(tree, bad)
    assert range_misses(bad), "a range given as (max, min): not caught"
    print(f"{len(files)} Liberty files: every range holds its mean; caught: ({hi}, {lo}) for ({lo}, {hi})")


# --- kit netlists: delay, slew, energy per edge, leakage against an own bench -------------
# Bounds of the kit netlists' figures against tests/bench/kit_indep.py (measured room beside each)
KIT_DELAY_REL, KIT_DELAY_ABS = 0.003, 0.2   # ps; measured <= 0.04 ps
KIT_SLEW_REL, KIT_SLEW_ABS = 0.01, 0.2      # measured <= 0.07 ps (0.31 %)
KIT_ENERGY_REL = 0.005                      # measured <= 0.08 %
KIT_LEAK_REL = 0.005                        # measured <= 0.08 % (the decoder's held states)
RATIO_PRINT = 0.0005                        # half the ratios' last printed digit
EDGE_OF = {"rise": "fall", "fall": "rise"}


def kit_bench(cell, rundir):
    """{"arcs": {column: {(in, out, edge): {"delay", "slew"} or None, (in, "energy", edge): fJ}} at typ,
    "leak": {corner: {column: {state label: pW}}}} of tests/bench/kit_indep.py."""
    import kit_indep
    cols = kit_indep.kit_netlists(cell)
    tags = list(cols.values())
    try:
        arcs = kit_indep.transient(cell, "typ", tags, VIEWS, rundir / "typ", kit_root())
        leak = {c: kit_indep.leakage(cell, c, tags, VIEWS, rundir / f"leak_{c}", kit_root()) for c in ("typ", "slow")}
    except kit_indep.BenchError as e:
        pytest.fail(f"{cell}: the kit netlists' own bench failed: {e}")
    back = {t: c for c, t in cols.items()}
    return {"arcs": {back[t]: v for t, v in arcs.items()},
            "leak": {cn: {back[t]: v for t, v in d.items()} for cn, d in leak.items()},
            "inputs": cellspec.inputs(cell), "ratio_col": {c: f"ours / {t}" for c, t in cols.items()}}


def report_arc_rows(vals, corner="typ"):
    """{(in, out, output edge): (input edge, delay row name, slew row name)} of the report."""
    out = {}
    for (n, cn), _ in vals.items():
        m = DELAY_ROW.match(n)
        if cn == corner and m:
            a, ei, o, eo = m.groups()
            out[(a, o, eo)] = (ei, n, f"output slew, {a} to {o}, {o} {eo} (20-80 %)")
    return out


def kit_misses(cell, vals, bench, unmet=None):
    """Each kit column's typ delay and slew per arc and edge (a '-' where the bench's
    output does not follow), a single-rail cell's energy per input edge, the leakage rows
    (typ, slow; per state where the report has them, and the mean with its count of
    states) against the own bench; the arc delay ratio (ours / kit, max over arcs and
    edges) and delay per area recomputed from the report's ours column and the bench;
    the unmet list's arc_delay_vs_kit (typ, the first kit netlist) the same."""
    miss = []
    rows = report_arc_rows(vals)
    ins = bench["inputs"]
    for col, got in bench["arcs"].items():
        keys = {k for k in got if k[1] != "energy"}
        if set(rows) != keys:
            miss.append(f"{cell} {col}: report arcs {sorted(rows)}, bench arcs {sorted(keys)}")
        for k in sorted(keys & set(rows)):
            _, dn, sn = rows[k]
            b = got[k]
            for what, name, key, rel, ab in (("delay", dn, "delay", KIT_DELAY_REL, KIT_DELAY_ABS),
                                             ("slew", sn, "slew", KIT_SLEW_REL, KIT_SLEW_ABS)):
                r = vals.get((name, "typ"), {}).get(col)
                if b is None:
                    if r is not None:
                        miss.append(f"{cell} {col} {name}: report {r} ps, the bench's output does not follow")
                elif r is None or abs(r - b[key]) > max(rel * b[key], ab):
                    miss.append(f"{cell} {col} {name}: report {r} ps, bench {b[key]:.2f} ps")
        for k, e in got.items():
            if k[1] == "energy":
                a, _, ein = k
                name = next((n for (n, cn) in vals if cn == "typ" and n.startswith(f"supply energy, {a} to ")
                             and n.endswith(f"per {a} {ein}")), None)
                r = vals.get((name, "typ"), {}).get(col) if name else None
                if r is None or abs(r - e) > KIT_ENERGY_REL * abs(e):
                    miss.append(f"{cell} {col} energy per {a} {ein}: report {r} fJ, bench {e:.3f} fJ")
        # the arc delay ratio, max over the arcs and edges the kit netlist has
        ratios = {k: vals[(rows[k][1], "typ")]["ours"] / b["delay"] for k, b in got.items()
                  if k[1] != "energy" and b is not None and k in rows}
        row = vals.get((ARC_RATIO_ROW, "typ"), {})
        rcol = bench["ratio_col"][col]
        if not ratios or row.get(rcol) is None or abs(row[rcol] - max(ratios.values())) > \
                KIT_DELAY_REL * max(ratios.values()) + RATIO_PRINT:
            miss.append(f"{cell} {col}: arc delay ratio {row.get(rcol)}, bench {max(ratios.values(), default=0):.3f}")
        if unmet is not None and col == next(iter(bench["arcs"])) and ratios and \
                abs(unmet - max(ratios.values())) > KIT_DELAY_REL * max(ratios.values()) + RATIO_PRINT:
            miss.append(f"unmet {cell}.arc_delay_vs_kit {unmet}, bench {max(ratios.values()):.3f}")
        dpa = vals.get((DPA_ROW, "typ"))
        if dpa is not None and col == "kit extracted":
            (a, o, _), = {k[:2] + ("",) for k in got if k[1] != "energy"}
            mo = (vals[(rows[(a, o, "rise")][1], "typ")]["ours"] + vals[(rows[(a, o, "fall")][1], "typ")]["ours"]) / 2
            mk = (got[(a, o, "rise")]["delay"] + got[(a, o, "fall")]["delay"]) / 2
            area = vals[("area", "-")]
            want = (mo / area["ours"]) / (mk / area[col])
            if abs(dpa.get(rcol, 0) - want) > KIT_DELAY_REL * want + RATIO_PRINT:
                miss.append(f"{cell}: delay per area {dpa.get(rcol)}, bench {want:.3f}")
    # an encoder's rail delay match (typ): per datum |the two rails' rise delays|, and the max
    for col, got in bench["arcs"].items():
        per = []
        for (n, cn), r in vals.items():
            m = RAIL_MATCH_ROW.fullmatch(n)
            if cn != "typ" or not m:
                continue
            x, y = [got.get((a, o, "rise")) for a, o in ((m.group(1), m.group(2)), (m.group(3), m.group(4)))]
            if x is None or y is None:
                miss.append(f"{cell} {col} {n}: the bench has no rise of those arcs")
                continue
            want = abs(x["delay"] - y["delay"])
            per.append(want)
            if r.get(col) is None or abs(r[col] - want) > MATCH_ABS:
                miss.append(f"{cell} {col} {n}: report {r.get(col)} ps, bench {want:.3f} ps")
        top = vals.get((RAIL_MATCH_MAX, "typ"))
        if per and (top is None or top.get(col) is None or abs(top[col] - max(per)) > MATCH_ABS):
            miss.append(f"{cell} {col} {RAIL_MATCH_MAX}: report {top and top.get(col)} ps, bench {max(per):.3f} ps")
    for corner, d in bench["leak"].items():
        for col, st in d.items():
            mean = sum(st.values()) / len(st)
            mrow = [(n, r) for (n, cn), r in vals.items() if cn == corner and n.startswith("leakage, mean over")]
            m = re.fullmatch(r"leakage, mean over the (\d+) (?:input )?states", mrow[0][0]) if len(mrow) == 1 else None
            if not m or int(m.group(1)) != len(st):
                miss.append(f"{cell} {corner}: leakage mean row {[n for n, _ in mrow]}, bench {len(st)} states")
            elif mrow[0][1].get(col) is None or abs(mrow[0][1][col] - mean) > KIT_LEAK_REL * mean:
                miss.append(f"{cell} {corner} {col}: leakage mean {mrow[0][1].get(col)} pW, bench {mean:.2f} pW")
            for label, v in st.items():
                name = "leakage, " + ", ".join(f"{p}={b}" for p, b in zip(ins, label))
                if "/" not in label and (name, corner) in vals:
                    r = vals[(name, corner)].get(col)
                    if r is None or abs(r - v) > KIT_LEAK_REL * v:
                        miss.append(f"{cell} {corner} {col} {name}: report {r} pW, bench {v:.2f} pW")
    return miss


ARC_RATIO_ROW = "arc delay, ours / kit netlist, max over its arcs and edges"
RAIL_MATCH_ROW = re.compile(r"rail delay match, \w+=[01]: (\w+) rise to (\w+) rise vs (\w+) rise to (\w+) rise")
RAIL_MATCH_MAX = "rail delay match, max over data"
MATCH_ABS = 0.1                             # ps, a difference of two rise delays: measured <= 0.02 ps
DPA_ROW = "delay per area, ours / kit extracted"


def kit_cells():
    return [c for c in ALL_CELLS if cellspec.kit_netlists(c)]


def _copy(vals):
    return {k: dict(v) for k, v in vals.items()}


@pytest.mark.parametrize("cell", kit_cells())
def test_kit_netlists_against_own_bench(cell, rundir):
    """The kit netlists' columns of reports/CELL.md (typ delay, slew, energy per edge;
    typ and slow leakage) and the ratios made of them against tests/bench/kit_indep.py.
    Caught, on copies: a delay, a slew, a leakage, an energy doubled; rise and fall
    exchanged (every arc whose edges lie apart by more than the bound); the least
    arc ratio for the largest (the report's and the unmet list's); a '-' for a figure;
    two leakage states exchanged."""
    vals = cell_report(cell)
    un = unmet_values().get(f"{cell}.arc_delay_vs_kit")
    bench = kit_bench(cell, rundir)
    miss = kit_misses(cell, vals, bench, un)
    assert not miss, "\n".join(miss)
    rows = report_arc_rows(vals)
    col = next(iter(bench["arcs"]))
    got = bench["arcs"][col]
    live = sorted(k for k, b in got.items() if k[1] != "energy" and b is not None)
    k0 = live[0]
    caught = []

    def damage(what, bad, unmet=un):
        assert kit_misses(cell, bad, bench, unmet), f"{cell} {col}: {what} not caught"
        caught.append(what)

    for what, name in (("delay doubled", rows[k0][1]), ("slew doubled", rows[k0][2])):
        bad = _copy(vals)
        bad[(name, "typ")][col] *= 2
        damage(what, bad)
    for corner in ("typ", "slow"):
        bad = _copy(vals)
        n = next(n for (n, cn) in vals if cn == corner and n.startswith("leakage, mean over"))
        bad[(n, corner)][col] *= 2
        damage(f"{corner} leakage doubled", bad)
    energy = [k for k in got if k[1] == "energy"]
    if energy:
        bad = _copy(vals)
        n = next(n for (n, cn) in vals if cn == "typ" and n.startswith("supply energy,") and n.endswith(energy[0][2]))
        bad[(n, "typ")][col] *= 2
        damage("energy doubled", bad)
        ek = sorted(energy)
        bad = _copy(vals)
        names = [next(n for (n, cn) in vals if cn == "typ" and n.startswith("supply energy,") and n.endswith(k[2]))
                 for k in ek]
        bad[(names[0], "typ")][col], bad[(names[1], "typ")][col] = vals[(names[1], "typ")][col], vals[(names[0], "typ")][col]
        damage("energy per rise and per fall exchanged", bad)
    # rise for fall: each arc's two edges (a state cell's one-edge arcs: the output's rise
    # and fall rows of its two arcs)
    swaps, apart = 0, 0
    for c, g in bench["arcs"].items():
        for (a, o, e), b in g.items():
            if e != "rise" or o == "energy" or b is None:
                continue
            fk = (a, o, "fall") if (a, o, "fall") in g else next((k for k in g if k[1] == o and k[2] == "fall"), None)
            if fk is None or g[fk] is None:
                continue
            for i, key, rel, ab in ((1, "delay", KIT_DELAY_REL, KIT_DELAY_ABS), (2, "slew", KIT_SLEW_REL, KIT_SLEW_ABS)):
                r, f = rows[(a, o, "rise")][i], rows[fk][i]
                far = abs(b[key] - g[fk][key]) > 2 * max(rel * b[key], ab)
                bad = _copy(vals)
                bad[(r, "typ")][c], bad[(f, "typ")][c] = vals[(f, "typ")][c], vals[(r, "typ")][c]
                hit = bool(kit_misses(cell, bad, bench, un))
                assert hit or not far, f"{cell} {c} {a}->{o} {key}: rise and fall exchanged not caught"
                swaps += hit
                apart += far
    assert swaps, f"{cell}: no arc's rise and fall exchanged is caught"
    caught.append(f"rise for fall in {swaps} delay or slew pairs")
    # a '-' for a figure and a figure for a '-'
    bad = _copy(vals)
    bad[(rows[k0][1], "typ")][col] = None
    damage("a delay given as '-'", bad)
    dead = [(c, k) for c, g in bench["arcs"].items() for k, b in g.items() if k[1] != "energy" and b is None]
    if dead:
        c, k = dead[0]
        bad = _copy(vals)
        bad[(rows[k][1], "typ")][c] = 50.0
        damage(f"{c} {k[0]}->{k[1]}: a figure where the output does not follow", bad)
    # min for max: the arc ratio (and the unmet list's) the least over the arcs
    for c, g in bench["arcs"].items():
        ratios = [vals[(rows[k][1], "typ")]["ours"] / b["delay"] for k, b in g.items()
                  if k[1] != "energy" and b is not None]
        if max(ratios) - min(ratios) > KIT_DELAY_REL * max(ratios) + 2 * RATIO_PRINT:
            bad = _copy(vals)
            bad[(ARC_RATIO_ROW, "typ")][bench["ratio_col"][c]] = round(min(ratios), 3)
            damage(f"{c} arc ratio min for max", bad)
            bad = _copy(vals)
            bad[(ARC_RATIO_ROW, "typ")][bench["ratio_col"][c]] *= 2
            damage(f"{c} arc ratio doubled", bad)
            if un is not None and c == col:
                damage("unmet arc_delay_vs_kit min for max", vals, round(min(ratios), 3))
    # two leakage states exchanged, where the report has them per state
    for corner in ("typ", "slow"):
        st = [(n, cn) for (n, cn) in vals if cn == corner and re.fullmatch(r"leakage, \w+=[01](, \w+=[01])*", n)]
        if len(st) >= 2:
            bad = _copy(vals)
            bad[st[0]][col], bad[st[1]][col] = vals[st[1]][col], vals[st[0]][col]
            damage(f"{corner} leakage states exchanged", bad)
    match = [(n, cn) for (n, cn) in vals if cn == "typ" and RAIL_MATCH_ROW.fullmatch(n)]
    if match:
        for c in bench["arcs"]:
            ms = {k: vals[k][c] for k in match}
            hi, lo = max(ms, key=ms.get), min(ms, key=ms.get)
            for what, k, v in (("a rail delay match doubled", hi, 2 * ms[hi]),
                               ("the max rail delay match doubled", (RAIL_MATCH_MAX, "typ"), 2 * vals[(RAIL_MATCH_MAX, "typ")][c]),
                               ("the least rail delay match for the max", (RAIL_MATCH_MAX, "typ"), ms[lo])):
                bad = _copy(vals)
                bad[k][c] = v
                damage(f"{c}: {what}", bad)
    if (DPA_ROW, "typ") in vals:
        bad = _copy(vals)
        bad[(DPA_ROW, "typ")][bench["ratio_col"][col]] *= 2
        damage("delay per area doubled", bad)
    print(f"{cell}: kit columns {list(bench['arcs'])} agree with the own bench "
          f"({sum(len(g) for g in bench['arcs'].values())} typ figures, leakage typ and slow); "
          f"caught: {'; '.join(caught)} ({apart} pairs lie apart by over two bounds)")


# --- rail skew and gap at unequal loads: leak and temperature reports against an own bench ----
RAIL_ABS = 1.0          # ps; measured <= 0.5 ps (leak: a 10 ps step, every pair of data)
RAIL_MF = 4             # the load ratio the temperature proof reads; MF 1: test_teval_loss_against_leak
RAIL_CONDS = (("typ", 27), ("slow", 125))   # CI's corners; the other temperatures: none (CI's budget)


def leak_rails(cell):
    """({(netlist, MF): (max skew, min gap)} of reports/leak_CELL.md, t_eval ps)."""
    md = text(f"leak_{cell}.md")
    m = re.search(r"^- t_eval: ([0-9.]+) ps", md, re.M)
    assert m, f"leak_{cell}.md: no t_eval line"
    out = {}
    for r in table(md, ("netlist", "MF", "rail skew, max"), f"leak_{cell}.md"):
        if r["rail skew, max"] != "-":
            out[(r["netlist"], int(r["MF"]))] = (num(r["rail skew, max"], "leak skew"), num(r["output rail gap, min"], "leak gap"))
    return out, float(m.group(1))


def temperature_rails():
    """({(corner, temp): {"t_eval", "skew", "gate", "datum"}}, {(corner, temp, cell): {"skew", "datum", "gap"}})."""
    md = text("temperature.md")
    top = {}
    for r in table(md, ("corner", "temp C", "VDD V", "t_eval ps", "gate rail skew ps"), "temperature.md"):
        g, d = [x.strip() for x in r["worst gate, datum"].split(",")]
        top[(r["corner"], int(r["temp C"]))] = {"t_eval": num(r["t_eval ps"], "t_eval"),
                                                "skew": num(r["gate rail skew ps"], "gate skew"), "gate": g, "datum": d}
    per = {(r["corner"], int(r["temp C"]), r["cell"]): {"skew": num(r["rail skew ps"], "skew"), "datum": r["at datum"],
                                                       "gap": num(r["min output rail gap ps"], "gap")}
           for r in table(md, ("corner", "temp C", "cell", "rail skew ps"), "temperature.md")}
    return top, per


_RAIL_RUNS = {}


def rail_runs(cell):
    """{(corner, temp): {netlist: {datum: {early, late, skew, gap}}}} at MF RAIL_MF of
    tests/bench/rail_indep.py: typ 27 C ours and every TEL kit netlist (t_eval of the leak
    report), slow 125 C ours (t_eval of reports/temperature.md)."""
    if cell not in _RAIL_RUNS:
        import rail_indep
        _, teval = leak_rails(cell)
        top, _ = temperature_rails()
        out = {}
        for corner, temp in RAIL_CONDS:
            nets = tel_netlists(cell) if (corner, temp) == ("typ", 27) else ["ours"]
            te = teval if (corner, temp) == ("typ", 27) else top[(corner, temp)]["t_eval"]
            try:
                r = rail_indep.rails([(cell, n) for n in nets], corner, temp, te, [RAIL_MF], VIEWS,
                                     rail_indep_dir() / f"{cell}_{corner}_{temp}", kit_root())
            except rail_indep.BenchError as e:
                pytest.fail(f"{cell} {corner} {temp} C: the rail bench failed: {e}")
            out[(corner, temp)] = {n: r[(cell, n)][RAIL_MF] for n in nets}
        _RAIL_RUNS[cell] = out
    return _RAIL_RUNS[cell]


def rail_indep_dir():
    from conftest import RUN
    return RUN / "rail_indep"


def worst(data):
    """(max skew, its datum, min gap) over a netlist's data."""
    d = max(data, key=lambda k: data[k]["skew"])
    return data[d]["skew"], d, min(v["gap"] for v in data.values())


def rail_misses(cell, leak, per, runs):
    """The leak report's MF 4 skew and gap of ours and each TEL kit netlist (typ 27 C) and
    reports/temperature.md's per-gate skew, its datum and the min gap (typ 27, slow 125)
    against the bench's max skew and min gap over the data, within RAIL_ABS; the datum
    must be the bench's unless another's skew lies within 2 RAIL_ABS of it."""
    miss = []
    for net, data in runs[("typ", 27)].items():
        s, _, g = worst(data)
        got = leak.get((net, RAIL_MF))
        if got is None or abs(got[0] - s) > RAIL_ABS or abs(got[1] - g) > RAIL_ABS:
            miss.append(f"leak_{cell}.md {net} MF {RAIL_MF}: skew, gap {got}, bench {s:.2f}, {g:.2f} ps")
    for cond, nets in runs.items():
        s, d, g = worst(nets["ours"])
        got = per.get(cond + (cell,))
        near = {k for k, v in nets["ours"].items() if v["skew"] >= s - 2 * RAIL_ABS}
        if got is None or abs(got["skew"] - s) > RAIL_ABS or abs(got["gap"] - g) > RAIL_ABS or got["datum"] not in near:
            miss.append(f"temperature.md {cond} {cell}: {got}, bench skew {s:.2f} ps at {d}, gap {g:.2f} ps")
    return miss


@pytest.mark.parametrize("cell", tel_gates())
def test_rail_skew_against_own_bench(cell):
    """Caught, on copies: a skew or a gap doubled; the least skew over the data for the
    largest (min for max); the MF 1 row's figures for MF 4's; another datum named."""
    leak, _ = leak_rails(cell)
    _, per = temperature_rails()
    runs = rail_runs(cell)
    miss = rail_misses(cell, leak, per, runs)
    assert not miss, "\n".join(miss)
    caught = []
    for net, data in runs[("typ", 27)].items():
        least = min(v["skew"] for v in data.values())
        s, g = leak[(net, RAIL_MF)]
        for what, v in (("skew doubled", (2 * s, g)), ("gap doubled", (s, 2 * g)), ("min for max", (least, g)),
                        ("MF 1 for MF 4", leak[(net, 1)])):
            assert rail_misses(cell, {**leak, (net, RAIL_MF): v}, per, runs), f"leak {net}: {what} not caught"
            caught.append(f"leak {net} {what}")
    for cond in runs:
        k = cond + (cell,)
        data = runs[cond]["ours"]
        s, d, _ = worst(data)
        far = [x for x in data if data[x]["skew"] < s - 2 * RAIL_ABS]
        for what, v in (("skew doubled", {**per[k], "skew": 2 * per[k]["skew"]}),
                        ("gap doubled", {**per[k], "gap": 2 * per[k]["gap"]}),
                        ("min for max", {**per[k], "skew": min(x["skew"] for x in data.values())}),
                        ("another datum", {**per[k], "datum": far[0]})):
            assert rail_misses(cell, leak, {**per, k: v}, runs), f"temperature {k}: {what} not caught"
            caught.append(f"temperature {cond[0]} {cond[1]} {what}")
    print(f"{cell}: " + "; ".join(f"{c[0]} {c[1]} {n}: skew {worst(d)[0]:.2f} ps at {worst(d)[1]}, gap {worst(d)[2]:.2f} ps"
                                  for c, nets in runs.items() for n, d in nets.items()) + f"; caught: {', '.join(caught)}")


def test_temperature_gate_skew_against_own_bench():
    """reports/temperature.md's gate rail skew (the largest over the gates) and its worst
    gate at typ 27 and slow 125 against the bench's largest. Caught: the least over the
    gates for the largest, the skew doubled."""
    top, _ = temperature_rails()
    gates = tel_gates()
    runs = {c: rail_runs(c) for c in gates}

    def misses(top):
        miss = []
        for cond in RAIL_CONDS:
            by = {c: worst(runs[c][cond]["ours"])[0] for c in gates}
            best = max(by.values())
            t = top.get(cond)
            near = {c for c, v in by.items() if v >= best - 2 * RAIL_ABS}
            if t is None or abs(t["skew"] - best) > RAIL_ABS or t["gate"] not in near:
                miss.append(f"temperature.md {cond}: gate rail skew {t}, bench {by}")
        return miss

    miss = misses(top)
    assert not miss, "\n".join(miss)
    for cond in RAIL_CONDS:
        least = min(worst(runs[c][cond]["ours"])[0] for c in gates)
        for what, v in (("doubled", 2 * top[cond]["skew"]), ("least over the gates", least)):
            assert misses({**top, cond: {**top[cond], "skew": v}}), f"{cond} gate rail skew {what}: not caught"
    print(f"gate rail skew at {RAIL_CONDS}: " + ", ".join(f"{c}: {top[c]['skew']} ps ({top[c]['gate']})" for c in RAIL_CONDS)
          + "; caught: doubled, the least over the gates")
