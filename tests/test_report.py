"""reports/CELL.md of every cell: current against a fresh run of its bench (our
views and every kit cell of its kit netlists extracted again into the test run
folder), ours in line with our Liberty, the kit Liberty column equal to the kit
Liberty's first point, ratios and maxima equal to the rows they come from, the
kit columns the extracted kit cells and not the kit's unextracted netlist;
damaged copies must fail."""
import functools
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CELLS, FIRST, ROOT, RUN, setro

sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "checks"))
import cellspec  # noqa: E402
import libcompare  # noqa: E402
import report  # noqa: E402
import runline  # noqa: E402

LIBS = {c: ROOT / p for c, p in report.OUR_LIBS.items()}
RATIO_ROWS = (report.ARC_RATIO, report.DPA)


def md(cell):
    return (ROOT / "reports" / f"{cell}.md").read_text()


def committed(cell):
    return report.parse(md(cell))


# --- the fresh bench ----------------------------------------------------------

@pytest.fixture(scope="session")
def kit_views(kit_views_of):
    """kit_views(cell): the folder holding every kit cell of the cell's kit netlists,
    each extracted once per session by `views -kit` (conftest.kit_views_of)."""
    def get(cell):
        for kc in cellspec.kit_cells(cell):
            kit_views_of(kc)
        return RUN / "views" / "kit"
    return get


@pytest.fixture(scope="session")
def fresh(pex_of, kit_views):
    """fresh(cell): (parsed report, measurement dict, report text) of the bench run again on this
    session's views of the cell and its kit cells."""
    @functools.cache
    def get(cell):
        d = RUN / "report_fresh" / cell
        shutil.rmtree(d, ignore_errors=True)
        d.mkdir(parents=True)
        p = subprocess.run([sys.executable, str(ROOT / "scripts" / "report.py"), cell, "--out", str(d / "r.md"),
                            "--rundir", str(d / "run"), "--json", str(d / "r.json"),
                            "--netlist", str(pex_of(cell)), "--kit-views", str(kit_views(cell))],
                           capture_output=True, text=True)
        assert p.returncode == 0, p.stdout + p.stderr
        m = json.loads((d / "r.json").read_text())
        print(f"report bench of {cell}: " + ", ".join(f"{c} {s:.1f} s" for c, s in m["seconds"].items()))
        return report.parse((d / "r.md").read_text()), m, (d / "r.md").read_text()
    return get


def tolerance(name, column, value):
    """Simulated figures: 1 % (0.5 ps for times; a ratio column is no time); area, the
    kit Liberty column and the timing checks of our Liberty (read, not simulated):
    exact as printed."""
    if name == "area" or column == "kit Liberty" or OUR_LIBERTY in name:
        return 0.0
    ps = name not in RATIO_ROWS and unit_ps(name) and not column.startswith("ours / ")
    return max(0.01 * abs(value), 0.5 if ps else 0.0)


OUR_LIBERTY = "(our Liberty, first point)"


def unit_ps(name):
    return name.startswith(("delay", "output slew", "output rail gap", report.TEVAL_LOSS, "rail delay match"))


def stale(old, new):
    """Entries of a report (parsed) off the fresh run's, and rows one has and the other not."""
    miss = []
    for key, row in new.items():
        if key not in old:
            miss.append(f"{key}: missing from the report")
            continue
        for col, b in row.items():
            a = old[key].get(col, "absent")
            if a == "absent":
                miss.append(f"{key} {col}: column missing")
            elif (a is None) != (b is None):
                miss.append(f"{key} {col}: report {a}, bench {b}")
            elif a is not None and abs(a - b) > tolerance(key[0], col, b):
                miss.append(f"{key} {col}: report {a}, bench {b:.4g}")
    miss += [f"{key}: in the report, not in the bench" for key in old if key not in new]
    return miss


def consistency(vals):
    """Derived entries against the rows they come from: each ours / X ratio, the arc
    delay ratio (largest over arcs and edges), delay per area, t_eval loss."""
    miss = []
    # a report of no rows, or cut before the arc delay ratio rows, has nothing to agree: a miss
    miss += [f"{report.ARC_RATIO} {corner}: no such row" for corner in report.CORNERS
             if (report.ARC_RATIO, corner) not in vals]
    kits = [c[len("ours / "):] for row in vals.values() for c in row if c.startswith("ours / ")]
    kits = list(dict.fromkeys(kits))
    col = {k: ("kit extracted" if k == "kit" else k) for k in kits}
    for key, row in vals.items():
        for k in kits:
            o, kv, r = row.get("ours"), row.get(col[k]), row.get(f"ours / {k}")
            if key[0] in RATIO_ROWS or key[0].startswith("rail delay match") or o is None or not kv:
                if key[0].startswith("rail delay match") and r is not None:
                    miss.append(f"{key} ours / {k}: {r}, a difference has no ratio")
                continue
            if r is None or abs(r - o / kv) > 0.0015 + 0.001 * abs(o / kv):
                miss.append(f"{key} ours / {k}: {r}, rows give {o / kv:.4f}")
    for corner in report.CORNERS:
        delays = [(n, row) for (n, c), row in vals.items() if c == corner and n.startswith("delay, ")]
        for k in kits:
            r = [row["ours"] / row[col[k]] for _, row in delays if row.get(col[k])]
            got = vals.get((report.ARC_RATIO, corner), {}).get(f"ours / {k}")
            if not r or got is None or abs(got - max(r)) > 0.0015 + 0.001 * max(r):
                miss.append(f"{report.ARC_RATIO} {corner} {k}: {got}, rows give {max(r) if r else None}")
        if (report.DPA, corner) in vals:
            a = vals[("area", "-")]
            o = sum(row["ours"] for _, row in delays) / len(delays) / a["ours"]
            kv = sum(row["kit extracted"] for _, row in delays) / len(delays) / a["kit extracted"]
            got = vals[(report.DPA, corner)]["ours / kit"]
            if abs(got - o / kv) > 0.002:
                miss.append(f"{report.DPA} {corner}: {got}, rows give {o / kv:.4f}")
        miss += rail_match_misses(vals, corner, ["ours"] + [col[k] for k in kits])
        gaps = [row for (n, c), row in vals.items() if c == corner and n.startswith("output rail gap")]
        if gaps or (report.TEVAL_LOSS, corner) in vals:
            for c in ["ours"] + [col[k] for k in kits]:
                want = max(abs(report.TEL_GAP * 1e12 - row[c]) for row in gaps) if gaps else None
                got = vals.get((report.TEVAL_LOSS, corner), {}).get(c)
                if want is None or got is None or abs(got - want) > 0.011:
                    miss.append(f"{report.TEVAL_LOSS} {corner} {c}: {got}, gap rows give {want}")
    return miss


RAIL = re.compile(r"rail delay match, (.+): (\S+ rise to \S+ rise) vs (\S+ rise to \S+ rise)$")


def rail_match_misses(vals, corner, cols):
    """A TEL encoder's rail delay match rows against the delay rows they name (each
    |first - second|) and the largest of them against the max row."""
    miss, per = [], {c: [] for c in cols}
    for (n, cn), row in vals.items():
        m = RAIL.match(n)
        if cn != corner or not m:
            continue
        for c in cols:
            a, b = (vals.get((f"delay, {x}", corner), {}).get(c) for x in (m.group(2), m.group(3)))
            want = abs(a - b) if a is not None and b is not None else None
            per[c].append(want)
            if (want is None) != (row.get(c) is None) or (want is not None and abs(row[c] - want) > 0.011):
                miss.append(f"{n} {corner} {c}: {row.get(c)}, delay rows give {want}")
    for c in cols:
        got = vals.get((report.RAIL_MATCH, corner), {}).get(c)
        want = max(per[c]) if per[c] and None not in per[c] else None
        if per[c] or (report.RAIL_MATCH, corner) in vals:
            if (want is None) != (got is None) or (want is not None and abs(got - want) > 0.011):
                miss.append(f"{report.RAIL_MATCH} {corner} {c}: {got}, rows give {want}")
    return miss


@pytest.mark.parametrize("cell", CELLS)
def test_report_is_current(fresh, cell):
    new, m, text = fresh(cell)
    assert [r[0] for r in runline.find(text)] == [f"python3 scripts/report.py {cell}"], "the fresh run names no run"
    # the run lines masked: a fresh run on another commit still equals
    old, text = runline.masked(md(cell)), runline.masked(text)
    arcs = lambda s: [l for l in s.splitlines() if l.startswith("Arcs (")]  # noqa: E731
    assert arcs(old) == arcs(text), f"the report's arcs are not today's: run `make reports` ({cell})"
    miss = stale(report.parse(old), new)
    assert not miss, "\n".join(miss) + f"\nrun `make reports` (report of {cell})"
    assert f"![layout]({cell}.png)" in md(cell) and (ROOT / "reports" / f"{cell}.png").stat().st_size > 10000
    print(f"{cell}: {len(new)} rows current")


@pytest.mark.parametrize("cell", CELLS)
def test_report_names_its_sources(cell):
    """Where each column comes from, in paths that hold on any machine."""
    text = md(cell)
    want = [f"`build/views/{cell}/{cell}.pex.spice`", f"`tclsh setro.tcl views {cell}`",
            "`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds`", "| figure | corner | ours |"]
    for kc in cellspec.kit_cells(cell):
        want += [f"`build/views/kit/{kc}/{kc}.pex.spice`", f"`tclsh setro.tcl views -kit {kc}`"]
    for w in want:
        assert w in text, w
    assert "SCHEMATIC" not in text, "a report of the schematic"
    assert not re.search(r"(^|[\s`(])/(opt|work|tmp|home|usr)/", text), "a machine path in the report"


@pytest.mark.parametrize("cell", CELLS)
def test_report_rows_agree(cell):
    """Ratios, the arc delay ratio, delay per area and the t_eval loss from the rows."""
    miss = consistency(committed(cell))
    assert not miss, miss


@pytest.mark.parametrize("cell", CELLS)
def test_bench_decks_hold_their_part(cell, kit, pex_of, kit_views):
    """Each deck of the bench holds every netlist's copies of its own part and no other
    (arcs a*, TEL cycles t*, leakage l*), the leakage deck no transient, a transient
    every stimulus and window of its deck ending before it; a state-holding cell's TEL
    copies start at the outputs the first datum sets."""
    c = report.Cell(cell)
    arcs, _ = report.arcs_of(c)
    dut = report.duts(c, pex_of(cell), report.kit_netlist_files(c, kit, kit_views(cell)))
    assert report.parts(c) == ["arcs", "tel", "leak"] if c.tel else ["arcs", "leak"]
    for corner, (_, vdd, _) in report.CORNERS.items():
        for part in report.parts(c):
            text = report.deck(kit, corner, c, arcs, dut, part)
            copies = re.findall(r"^Vdd_([alt]\d+)", text, re.M)
            assert set(copies) == {f"{part[0]}{i}" for i in range(len(dut))}, (part, copies)
            tran = re.findall(r"^tran \S+ (\S+)", text, re.M)
            if part == "leak":
                assert not tran and re.search(r"^(op|dc )", text, re.M), "the leakage deck: operating points only"
                continue
            end = float(tran[0])
            times = [float(t) for pts in re.findall(r"pwl\(([^)]*)\)", text) for t in pts.split()[::2]]
            times += [float(t) for t in re.findall(r"\b(?:to|at)=(\S+)", text)]
            assert times and max(times) <= end - 2 * report.TSTEP, (part, max(times), end)
            if c.state and part == "tel":
                got = dict(re.findall(r"^\.nodeset v\((\w+)\)=(\S+)", text, re.M))
                for i in range(len(dut)):
                    for n, (label, seq) in enumerate(report.tel_runs(c)):
                        # the state the first datum's early rails set, held with every rail low
                        st = {v: int(report.evaluate(d["set"], c.levels(seq[0]))) for v, d in c.state.items()}
                        for o in c.outs:
                            want = vdd if report.evaluate(c.fn[o], {**{p: 0 for p in c.ins}, **st}) else 0
                            assert float(got[f"{o.lower()}_t{i}_{n}"]) == want, (label, o, got)


# --- ours against our Liberty -------------------------------------------------

def cell_group(lib, cell):
    return next((g for g in lib.groups if g.kind == "cell" and g.args == [cell]), None)


def timing(group, arc_in, out):
    for p in group.groups:
        if p.kind == "pin" and p.args == [out]:
            for t in p.groups:
                if t.kind == "timing" and t.attr("related_pin") == [arc_in]:
                    return t
    raise KeyError(f"{arc_in} -> {out}")


def first_value(t, kind):
    return libcompare._numbers(next(x for x in t.groups if x.kind == kind).attr("values"))[0]


def leakages(group, pins):
    """State (bits over pins: the inputs, and the outputs of a state-holding cell) ->
    leakage of the Liberty's `when`."""
    out = {}
    for lp in group.groups:
        if lp.kind == "leakage_power":
            side = report.when_side(lp.attr("when")[0])
            if set(side) >= set(pins):
                out["".join(str(side[p]) for p in pins)] = float(lp.attr("value")[0])
    return out


def check_first(group, pin, rel, typ, e):
    """A timing check's first point (ns) of our Liberty: PIN's `typ` group against rel."""
    for p in group.groups:
        if p.kind == "pin" and p.args == [pin]:
            for t in p.groups:
                if t.kind == "timing" and t.attr("related_pin") == [rel] and t.attr("timing_type") == [typ]:
                    return first_value(t, f"{e}_constraint")
    raise KeyError(f"{pin} {typ} {rel}")


def against_liberty(cell, vals):
    """The report's figures for our cell against our Liberty: every arc's first point
    (delay 2 %, slew 5 %, both at least 2 ps; the edges the Liberty has tables for),
    the single-rail energy (internal + C V^2 of a rising output + leakage over the
    phase, 10 %), leakage (10 %; per state of the inputs, and of the outputs of a
    state-holding cell), the timing checks' first points (as printed)."""
    miss = []
    c = report.Cell(cell)
    arcs, _ = report.arcs_of(c)
    for corner, path in LIBS.items():
        lib = libcompare.read(path)
        g = cell_group(lib, cell)
        if g is None:
            return [f"{path.name} has no {cell}: run `make lib`"]
        vdd = report.CORNERS[corner][1]
        pins = c.ins + (c.outs if c.state else [])
        leak = leakages(g, pins)
        for pin, rel, typ in c.constraints:
            for e in ("rise", "fall"):
                name = report.check_label({"pin": pin, "related": rel, "type": typ}, e)
                want = check_first(g, pin, rel, typ, e) * 1e3
                got = vals.get((name, corner), {}).get("ours")
                if got is None or abs(got - want) > 0.005:
                    miss.append(f"{typ} {pin} {e} {corner}: report {got}, Liberty {want:.4g}")
        for a in arcs:
            t = timing(g, a["in"], a["out"])
            e = ("rise", "fall") if a["positive"] else ("fall", "rise")
            i, o = a["in"], a["out"]
            # the output edges the Liberty has tables for (a state-holding cell's arc: one)
            have = {x.kind for x in t.groups}
            checks = [(name, first_value(t, kind) * 1e3, rel, 2.0) for name, kind, rel in (
                (f"delay, {i} {e[0]} to {o} rise", "cell_rise", 0.02),
                (f"delay, {i} {e[1]} to {o} fall", "cell_fall", 0.02),
                (f"output slew, {i} to {o}, {o} rise (20-80 %)", "rise_transition", 0.05),
                (f"output slew, {i} to {o}, {o} fall (20-80 %)", "fall_transition", 0.05)) if kind in have]
            if not c.tel:
                st = lambda b: "".join(str(b if p == i else a["side"][p]) for p in c.ins)  # noqa: E731
                rise_p = fall_p = None
                for p in g.groups:
                    if p.kind == "pin" and p.args == [o]:
                        for ip in p.groups:
                            if ip.kind == "internal_power" and ip.attr("related_pin") == [i]:
                                rise_p = libcompare._numbers(next(x for x in ip.groups if x.kind == "rise_power").attr("values"))[0]
                                fall_p = libcompare._numbers(next(x for x in ip.groups if x.kind == "fall_power").attr("values"))[0]
                out_r, out_f = (rise_p, fall_p) if a["positive"] else (fall_p, rise_p)
                cv2 = report.LOAD * vdd ** 2 * 1e15
                checks += [(f"supply energy, {i} to {o}, per {i} rise",
                            out_r * 1e3 + (cv2 if a["positive"] else 0) + leak[st(1)] * report.PHASE * 1e3, 0.10, 0.0),
                           (f"supply energy, {i} to {o}, per {i} fall",
                            out_f * 1e3 + (0 if a["positive"] else cv2) + leak[st(0)] * report.PHASE * 1e3, 0.10, 0.0)]
            for name, want, rel, absol in checks:
                got = vals.get((name, corner), {}).get("ours")
                if got is None or abs(got - want) > max(rel * abs(want), absol):
                    miss.append(f"{name} {corner}: report {got}, Liberty {want:.4g}")
        n = len(leak)
        got = vals.get((f"leakage, mean over the {n} {'states' if c.state else 'input states'}", corner), {}).get("ours")
        want = sum(leak.values()) / n if n else None
        if got is None or want is None or abs(got - want) > 0.10 * want:
            miss.append(f"leakage mean {corner}: report {got}, Liberty {want if want is None else f'{want:.4g}'}")
        for key, want in leak.items():
            row = vals.get((f"leakage, {' '.join(f'{p}={b}' for p, b in zip(pins, key))}", corner))
            if row is not None and abs(row["ours"] - want) > 0.10 * want:
                miss.append(f"leakage {key} {corner}: report {row['ours']}, Liberty {want:.4g}")
    return miss


@pytest.mark.parametrize("cell", CELLS)
def test_report_agrees_with_liberty(cell):
    miss = against_liberty(cell, committed(cell))
    assert not miss, miss


def kit_liberty_misses(cell, vals, kit):
    """The report's kit Liberty column against the kit Liberty files, read whole by
    checks/libcompare (the report cuts the cell out with its own code). Only a
    single kit netlist of one kit cell has the column."""
    nets = cellspec.kit_netlists(cell)
    has = any("kit Liberty" in row for row in vals.values())
    if not (len(nets) == 1 and len(next(iter(nets.values()))["insts"]) == 1):
        return ["a kit Liberty column beside a netlist of several kit cells"] if has else []
    kc, pmap = next(iter(nets.values()))["insts"][0]
    kpin = {net: port for port, net in pmap.items()}
    c = report.Cell(cell)
    arcs, _ = report.arcs_of(c)
    miss = []
    for corner, rel in report.KIT_LIBS.items():
        g = cell_group(libcompare.read(kit / rel), kc)
        want = {}
        for a in arcs:
            t = timing(g, kpin[a["in"]], kpin[a["out"]])
            e = ("rise", "fall") if a["positive"] else ("fall", "rise")
            i, o = a["in"], a["out"]
            for name, kind in ((f"delay, {i} {e[0]} to {o} rise", "cell_rise"), (f"delay, {i} {e[1]} to {o} fall", "cell_fall"),
                               (f"output slew, {i} to {o}, {o} rise (20-80 %)", "rise_transition"),
                               (f"output slew, {i} to {o}, {o} fall (20-80 %)", "fall_transition")):
                tab = next(x for x in t.groups if x.kind == kind)
                assert libcompare._numbers(tab.attr("index_1"))[0] == 0.0186   # 18.6 ps
                assert libcompare._numbers(tab.attr("index_2"))[0] == 0.001    # 1 fF
                want[name] = libcompare._numbers(tab.attr("values"))[0] * 1e3
        for lp in g.groups:
            if lp.kind == "leakage_power":
                side = report.when_side(lp.attr("when")[0])
                st = {p: side[kpin[p]] for p in c.ins if kpin[p] in side}
                if len(st) == len(c.ins):
                    want.setdefault(f"leakage, {' '.join(f'{p}={b}' for p, b in st.items())}", float(lp.attr("value")[0]))
        for (name, cn), row in vals.items():
            if cn != corner:
                continue
            got = row.get("kit Liberty")
            if name in want and (got is None or abs(got - want[name]) > 0.005):
                miss.append(f"{name} {corner}: report {got}, kit Liberty {want[name]:.4f}")
            if name not in want and got is not None and not name.startswith("leakage, mean"):
                miss.append(f"{name} {corner}: report {got}, kit Liberty has no such figure")
    return miss


@pytest.mark.parametrize("cell", CELLS)
def test_kit_liberty_column_is_its_first_point(cell, kit):
    miss = kit_liberty_misses(cell, committed(cell), kit)
    assert not miss, miss


# --- like for like: the kit columns are the extracted kit cells ---------------

@pytest.fixture(scope="session")
def unextracted(kit):
    """unextracted(cell): the bench's arcs (the figures the test reads) on the kit
    netlists built from the kit's own spice netlist (no wiring capacitance), by corner."""
    made = {}

    def get(cell):
        if cell not in made:
            c = report.Cell(cell)
            arcs, _ = report.arcs_of(c)
            spice = kit / report.KIT_SPICE
            dut = report.duts(c, None, {kc: spice for kc in cellspec.kit_cells(cell)})
            d = RUN / "report_unextracted" / cell
            shutil.rmtree(d, ignore_errors=True)
            made[cell] = {corner: report.run(kit, corner, c, arcs, dut, d / corner, only=("arcs",))[0]
                          for corner in report.CORNERS}
        return made[cell]
    return get


def delay_rows(vals, corner):
    return {n: row for (n, c), row in vals.items() if c == corner and n.startswith("delay, ")}


@pytest.mark.parametrize("cell", FIRST)
def test_kit_columns_are_the_extracted_kit_cells(fresh, unextracted, cell):
    """Each committed kit column matches the kit cells extracted here, not the kit's
    unextracted netlist, whose delays are shorter: a report with those columns fails.
    (Shown on the first cell: every cell's kit columns are held to the fresh run of
    the extracted kit cells by test_report_is_current.)"""
    vals, m, _ = fresh(cell)
    old = committed(cell)
    raw = unextracted(cell)
    cols = report.columns(m)
    bad = {k: dict(v) for k, v in old.items()}
    for lab, n in cols:
        worst = 0.0
        for corner in report.CORNERS:
            for j, a in enumerate(m["arcs"]):
                for edge in a["edges"]:
                    name = next(x for x in delay_rows(old, corner) if x.startswith(f"delay, {a['in']} ")
                                and x.endswith(f" to {a['out']} {edge}"))
                    rep, ext = old[(name, corner)][lab], vals[(name, corner)][lab]
                    un = raw[corner][n]["arcs"][j][f"delay_{edge}_ps"]
                    if rep is None or un is None:
                        assert rep is None and ext is None, (name, corner, lab, rep, ext)
                        continue
                    assert abs(rep - ext) <= max(0.01 * ext, 0.5), (name, corner, lab, rep, ext)
                    worst = max(worst, abs(rep - un) / un)
                    bad[(name, corner)][lab] = round(un, 2)
        print(f"{cell} {lab}: delays up to {100 * worst:.1f} % off the kit's unextracted netlist")
        assert worst > 0.03, (cell, lab, worst)
    assert stale(bad, vals)
    print(f"{cell}: report with kit columns from the kit's unextracted netlist: caught")


# --- damaged reports ----------------------------------------------------------

def swap_pair(vals, kind, corner):
    """The rows a swap damages: a delay (slew) row and the next, the first such pair
    whose values differ by more than the Liberty check's tolerance (5 %, 2 ps), else
    the first pair (a swap within the tolerance: only the fresh bench sees it)."""
    prefix = "delay, " if "delays" in kind else "output slew, "
    rows = [k for k in vals if k[0].startswith(prefix) and k[1] == corner]
    pairs = list(zip(rows, rows[1:]))
    return next((p for p in pairs if past_liberty_tolerance(vals, *p)), pairs[0])


def past_liberty_tolerance(vals, r, f):
    a, b = vals[r]["ours"], vals[f]["ours"]
    return abs(a - b) > max(0.05 * abs(b), 0.05 * abs(a), 2.0)


def damaged(cell, vals, kind):
    """A copy of a parsed report with one kind of damage; the rows it picks are the
    first of their kind, so any cell serves."""
    bad = {k: dict(v) for k, v in vals.items()}
    kits = [c for c in next(iter(vals.values())) if c not in ("ours", "kit Liberty") and not c.startswith("ours / ")]
    first = lambda prefix, corner="typ": next(k for k in bad if k[0].startswith(prefix) and k[1] == corner)  # noqa: E731
    if kind == "our delay halved":
        bad[first("delay, ")]["ours"] /= 2
    elif kind == "our slow delay +3 %":
        bad[first("delay, ", "slow")]["ours"] *= 1.03
    elif kind == "a kit column's delay halved":
        k = first("delay, ")
        bad[k][kits[0]] /= 2
    elif kind == "every kit netlist's delay +1.5 %":
        for c in kits:
            bad[first("delay, ")][c] *= 1.015
    elif kind in ("rise and fall delays swapped", "rise and fall slews swapped"):
        # a delay (slew) row and the next: the same arc's other edge, or for an arc with
        # one edge the next arc's; the first such pair whose values differ by more than
        # the Liberty check's tolerance (5 %, 2 ps), else the first
        for corner in report.CORNERS:
            r, f = swap_pair(bad, kind, corner)
            bad[r], bad[f] = bad[f], bad[r]
    elif kind == "our leakage doubled":
        bad[first("leakage, mean", "slow")]["ours"] *= 2
    elif kind == "the kit area +1 %":
        bad[("area", "-")][kits[0]] *= 1.01
    elif kind == "the arc delay ratio x0.985":
        for c in bad[(report.ARC_RATIO, "typ")]:
            if c.startswith("ours / ") and bad[(report.ARC_RATIO, "typ")][c]:
                bad[(report.ARC_RATIO, "typ")][c] *= 0.985
    elif kind == "our energy doubled":
        bad[first("supply energy")]["ours"] *= 2
    elif kind == "the kit Liberty typ delay +0.1 %":
        bad[first("delay, ")]["kit Liberty"] *= 1.001
    elif kind == "the kit Liberty slow slew left out":
        bad[first("output slew, ", "slow")]["kit Liberty"] = None
    elif kind == "delay per area x1.015":
        bad[(report.DPA, "typ")]["ours / kit"] *= 1.015
    elif kind == "an output rail gap off by 2x":
        bad[first("output rail gap")]["ours"] *= 2
    elif kind == "t_eval loss halved":
        bad[(report.TEVAL_LOSS, "typ")]["ours"] /= 2
    elif kind == "a kit netlist's output rail gap +1.5 %":
        bad[first("output rail gap")][kits[-1]] *= 1.015
    elif kind == "a rail delay match +1 ps":
        bad[first("rail delay match, ")]["ours"] += 1.0
    elif kind == "the largest rail delay match -1 ps":
        bad[(report.RAIL_MATCH, "typ")]["ours"] -= 1.0
    elif kind == "our setup time +0.1 ps":
        bad[first("setup, ")]["ours"] += 0.1
    elif kind == "our slow hold time left out":
        bad[first("hold, ", "slow")]["ours"] = None
    elif kind == "an energy per TEL cycle after another datum +2 %":
        k = next(k for k in bad if k[0].startswith("supply energy per TEL cycle, ") and ", after " in k[0]
                 and len(set(k[0][len("supply energy per TEL cycle, "):].split(", after "))) == 2)
        bad[k]["ours"] *= 1.02
    else:
        raise ValueError(kind)
    return bad


COMMON = ["our delay halved", "our slow delay +3 %", "a kit column's delay halved", "every kit netlist's delay +1.5 %",
          "rise and fall delays swapped", "rise and fall slews swapped", "our leakage doubled", "the kit area +1 %",
          "the arc delay ratio x0.985", "our energy doubled"]
SINGLE_RAIL = ["the kit Liberty typ delay +0.1 %", "the kit Liberty slow slew left out", "delay per area x1.015"]
TEL = ["an output rail gap off by 2x", "t_eval loss halved", "a kit netlist's output rail gap +1.5 %"]
# by what the spec names: TEL clocks (an encoder), constraints, a state (a decoder's TEL cycles)
ENCODER = ["a rail delay match +1 ps", "the largest rail delay match -1 ps"]
CHECKS = ["our setup time +0.1 ps", "our slow hold time left out"]
STATE = ["an energy per TEL cycle after another datum +2 %"]
# which checks must catch each kind besides the fresh bench: our Liberty, the kit Liberty, the rows
ALSO = {"our delay halved": "liberty", "rise and fall slews swapped": "liberty", "our leakage doubled": "liberty",
        "a kit column's delay halved": "rows", "the arc delay ratio x0.985": "rows", "delay per area x1.015": "rows",
        "an output rail gap off by 2x": "rows", "t_eval loss halved": "rows",
        "the kit Liberty typ delay +0.1 %": "kit", "the kit Liberty slow slew left out": "kit",
        "a rail delay match +1 ps": "rows", "the largest rail delay match -1 ps": "rows",
        "our setup time +0.1 ps": "liberty", "our slow hold time left out": "liberty"}


def cases():
    out = []
    for cell in CELLS:
        tel = cellspec.tel(cell)
        kinds = COMMON + (SINGLE_RAIL if tel is None else TEL if tel["outputs"] else [])
        kinds += ENCODER if tel and tel.get("clocks") else []
        kinds += CHECKS if cellspec.constraints(cell) else []
        kinds += STATE if tel and cellspec.state(cell) else []
        out += [(cell, k) for k in kinds]
    return out


@pytest.mark.parametrize("cell,kind", cases())
def test_damaged_report_fails(fresh, kit, cell, kind):
    vals = committed(cell)
    bad = damaged(cell, vals, kind)
    assert stale(bad, fresh(cell)[0]), kind
    also = ALSO.get(kind)
    if "swapped" in kind and not any(past_liberty_tolerance(vals, *swap_pair(vals, kind, c)) for c in report.CORNERS):
        also = None
        print(f"{cell}: ({kind}) no two such rows differ past the Liberty check's tolerance: the fresh bench only")
    if also == "liberty":
        assert against_liberty(cell, bad), kind
    elif also == "kit":
        assert kit_liberty_misses(cell, bad, kit), kind
    elif also == "rows":
        assert consistency(bad), kind
    print(f"{cell}: damaged report ({kind}): caught" + (f", also by the {also} check" if also else ""))


@pytest.mark.parametrize("cell", CELLS)
def test_within_tolerance_passes(fresh, cell):
    """Just inside the limit: 0.5 % off a kit netlist's delay is no miss."""
    vals = committed(cell)
    ok = {k: dict(v) for k, v in vals.items()}
    k = next(k for k in ok if k[0].startswith("delay, ") and k[1] == "typ")
    col = next(c for c in ok[k] if c not in ("ours", "kit Liberty") and not c.startswith("ours / "))
    ok[k][col] *= 1.005
    assert not stale(ok, fresh(cell)[0])


# --- the report refuses netlists that are not what it says ----------------------

def run_report(cell, rundir, *args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "report.py"), cell, "--out", str(rundir / "r.md"),
                           "--rundir", str(rundir / "run"), *map(str, args)],
                          capture_output=True, text=True, env=env)


def refused(p, *words):
    out = p.stdout + p.stderr
    return p.returncode != 0 and all(w in out for w in words) and "Traceback" not in out


def kit_copy(rundir, cell, kit_views, change=None):
    """A folder of the cell's extracted kit cells; change(kitcell, text) -> text for the first."""
    d = rundir / "kitviews"
    for n, kc in enumerate(cellspec.kit_cells(cell)):
        (d / kc).mkdir(parents=True, exist_ok=True)
        t = (kit_views(cell) / kc / f"{kc}.pex.spice").read_text()
        (d / kc / f"{kc}.pex.spice").write_text(change(kc, t) if change and n == 0 else t)
    return d


@pytest.mark.parametrize("cell", FIRST)
def test_report_without_extracted_kit_cell(cell, rundir, pex_of):
    kc = cellspec.kit_cells(cell)[0]
    p = run_report(cell, rundir, "--netlist", pex_of(cell), "--kit-views", rundir / "none")
    assert refused(p, "no extracted kit cell", f"tclsh setro.tcl views -kit {kc}"), p.stderr
    assert not (rundir / "r.md").exists()
    print(f"report without the extracted kit cells: {p.stderr.strip()}")


@pytest.mark.parametrize("cell", FIRST)
def test_report_refuses_unextracted_kit_cell(cell, rundir, pex_of, kit, kit_views):
    spice = (kit / report.KIT_SPICE).read_text()
    d = kit_copy(rundir, cell, kit_views, lambda kc, t: spice)
    p = run_report(cell, rundir, "--netlist", pex_of(cell), "--kit-views", d)
    assert refused(p, "not extracted from the kit", "views -kit"), p.stderr
    print("report on the kit's unextracted netlist: refused")


@pytest.mark.parametrize("cell", FIRST)
def test_report_refuses_other_layout(cell, rundir, kit_views):
    """Views of a layout other than the committed .mag (here its copy elsewhere,
    with a label moved: another file, another hash) are refused."""
    other = rundir / f"{cell}.mag"
    text = (ROOT / "cells" / cell / f"{cell}.mag").read_text()
    other.write_text(text.replace("<< end >>", "<< labels >>\nrlabel metal1 0 0 0 0 0 other\n<< end >>"))
    setro("views", cell, "-mag", other, "-outdir", rundir / "other")
    p = run_report(cell, rundir, "--netlist", rundir / "other" / f"{cell}.pex.spice", "--kit-views", kit_views(cell))
    assert refused(p, "not extracted from the committed", f"tclsh setro.tcl views {cell}"), p.stderr
    print("report on the views of another layout: refused")


def one_digit_off(t):
    h = re.search(r"sha256 ([0-9a-f]{64})", t).group(1)
    return t.replace(h, h[:-1] + ("0" if h[-1] != "0" else "1"))


@pytest.mark.parametrize("cell", FIRST)
@pytest.mark.parametrize("which", ["ours", "kit cell"])
def test_report_refuses_hash_one_digit_off(cell, rundir, pex_of, kit_views, which):
    ours = pex_of(cell)
    if which == "ours":
        ours = rundir / ours.name
        ours.write_text(one_digit_off(pex_of(cell).read_text()))
        kv = kit_views(cell)
    else:
        kv = kit_copy(rundir, cell, kit_views, lambda kc, t: one_digit_off(t))
    p = run_report(cell, rundir, "--netlist", ours, "--kit-views", kv)
    assert refused(p, "not extracted from"), p.stderr
    print(f"report with the {which} netlist's layout hash one digit off: refused")


@pytest.mark.parametrize("cell", FIRST)
def test_report_nokit(cell, rundir, pex_of, kit_views):
    env = dict(os.environ, PDK_ROOT=str(rundir / "nokit"))
    p = run_report(cell, rundir, "--netlist", pex_of(cell), "--kit-views", kit_views(cell), env=env)
    assert refused(p, "nokit"), p.stderr
    assert not (rundir / "r.md").exists()


def test_report_unknown_cell(rundir):
    p = run_report("no_such_cell", rundir)
    assert refused(p, "unknown cell 'no_such_cell'"), p.stderr
    assert not (rundir / "r.md").exists()


# --- the report's own checks on made-up and edited figures (seconds, no bench) ----------
# The committed report of a cell of each kind: single-rail (delay per area, energy, a
# kit Liberty column) and TEL gate (t_eval loss, output rail gaps).
SINGLE = next(c for c in CELLS if cellspec.tel(c) is None)
TELGATE = next(c for c in CELLS if (cellspec.tel(c) or {}).get("outputs") and not cellspec.tel(c).get("clocks")
               and not cellspec.state(c))


def edited(vals, key, col, value):
    bad = {k: dict(v) for k, v in vals.items()}
    bad[key][col] = value
    return bad


def _row_of(vals, prefix, corner, big=None):
    """The first row of this prefix at a corner that has figures (big: the first whose
    ours is above or below big ps: where the relative bound or the absolute floor governs)."""
    for k, row in vals.items():
        if k[0].startswith(prefix) and k[1] == corner and any(v is not None for v in row.values()):
            if big is None or (row["ours"] > big[1] if big[0] == "above" else row["ours"] < big[1]):
                return k
    raise AssertionError(f"no row '{prefix}' at {corner} {big or ''}")


# (label, cell, row prefix, corner, column, how the row is picked, kind of tolerance)
STALE_KINDS = [("slew below 50 ps: 0.5 ps floor", TELGATE, "output slew, ", "typ", "ours", ("below", 50.0), "floor"),
               ("delay above 50 ps: 1 %", TELGATE, "delay, ", "slow", "ours", ("above", 50.0), "relative"),
               ("a kit column's slew", TELGATE, "output slew, ", "typ", None, None, "any"),
               ("ratio column of a delay row: 1 %", TELGATE, "delay, ", "typ", "ratio", None, "relative"),
               ("supply energy: 1 %", SINGLE, "supply energy, ", "typ", "ours", None, "relative"),
               ("leakage mean: 1 %", TELGATE, "leakage, mean", "slow", "ours", None, "relative"),
               ("arc delay ratio: 1 %", TELGATE, report.ARC_RATIO, "typ", None, None, "relative"),
               ("area: exact", SINGLE, "area", "-", "ours", None, "exact"),
               ("kit Liberty: exact", SINGLE, "delay, ", "slow", "kit Liberty", None, "exact")]
STALE_CASES = [(k, side, f) for k in STALE_KINDS for side in (+1, -1) for f in (1.03, 0.97)]


@pytest.mark.parametrize("kind,side,factor", STALE_CASES,
                         ids=[f"{k[0].split(':')[0].replace(' ', '_')}-{'plus' if s > 0 else 'minus'}-"
                              f"{'past' if f > 1 else 'inside'}" for k, s, f in STALE_CASES])
def test_stale_at_its_tolerance(kind, side, factor):
    """The currency check (the report against a fresh run of its bench, stale()): one
    figure moved by 1.03 x its tolerance either way is the one miss among every row;
    0.97 x is none. A figure that is read, not simulated (area, the kit Liberty column),
    must equal the fresh one as printed: any change of its last digit is a miss."""
    label, cell, prefix, corner, col, pick, how = kind
    fresh = committed(cell)
    key = _row_of(fresh, prefix, corner, pick)
    row = fresh[key]
    if col == "ratio":
        col = next(c for c in row if c.startswith("ours / ") and row[c] is not None)
    col = col or next(c for c in row if c.startswith("ours / ") or c not in ("ours", "kit Liberty")
                      and row[c] is not None)
    b = row[col]
    # the currency check's tolerance as stated (tolerance()'s docstring), not read from it:
    # 1 % of a simulated figure, at least 0.5 ps for a time; a figure read, not simulated: exact
    tol = 0.0 if how == "exact" else max(0.01 * abs(b), 0.5 if unit_ps(key[0]) and not col.startswith("ours / ")
                                         else 0.0)
    if how == "exact":
        digits = 4 if key[0] == "area" else 2
        new = round(b + side * 10 ** -digits, digits) if factor > 1 else b
    else:
        rel = 0.01 * abs(b)
        assert how == "any" or (tol == rel) == (how == "relative"), f"{label}: the {how} bound does not govern"
        new = b + side * factor * tol
    miss = stale(edited(fresh, key, col, new), fresh)
    what = f"{cell} {key} {col}: {b} -> {new}"
    if factor < 1:
        assert not miss, f"{what}: inside its tolerance, yet {miss}"
    else:
        assert len(miss) == 1 and str(key) in miss[0] and col in miss[0], \
            f"{what}: past its tolerance: want the one miss of that row, got {miss}"
    print(f"{label}: {what}: {'passes' if factor < 1 else 'caught: ' + miss[0]}")


# (label, cell, what to move: a ratio column, or a derived row and its column, and its tolerance)
def _ratio_tol(r):
    return 0.0015 + 0.001 * abs(r)


CONSISTENCY_KINDS = [("ours / kit ratio of a delay row", TELGATE, "ratio"),
                     ("arc delay ratio", TELGATE, report.ARC_RATIO),
                     ("t_eval loss", TELGATE, report.TEVAL_LOSS),
                     ("delay per area", SINGLE, report.DPA)]
CONSISTENCY_CASES = [(k, side, f) for k in CONSISTENCY_KINDS for side in (+1, -1) for f in (1.03, 0.97)]


@pytest.mark.parametrize("kind,side,factor", CONSISTENCY_CASES,
                         ids=[f"{k[0].replace(' ', '_').replace('/', '')}-{'plus' if s > 0 else 'minus'}-"
                              f"{'past' if f > 1 else 'inside'}" for k, s, f in CONSISTENCY_CASES])
def test_rows_agree_at_their_tolerance(kind, side, factor):
    """The rows check (consistency()): a ratio or a derived figure (arc delay ratio,
    t_eval loss, delay per area) moved by 1.03 x its tolerance either way is the one
    miss; 0.97 x is none."""
    label, cell, what = kind
    vals = committed(cell)
    assert not consistency(vals)
    if what == "ratio":
        key = _row_of(vals, "delay, ", "slow")
        col = next(c for c in vals[key] if c.startswith("ours / ") and vals[key][c] is not None)
        # the committed ratio is rounded to 3 digits: move from the rows' own ratio
        o, kv = vals[key]["ours"], vals[key][col.replace("ours / ", "").replace("kit", "kit extracted")
                                              if col == "ours / kit" else col[len("ours / "):]]
        base, tol = o / kv, _ratio_tol(o / kv)
    else:
        key = (what, "typ")
        col = "ours / kit" if what == report.DPA else "ours" if what == report.TEVAL_LOSS else \
            next(c for c in vals[key] if c.startswith("ours / ") and vals[key][c] is not None)
        if what == report.TEVAL_LOSS:
            gaps = [row["ours"] for (n, c), row in vals.items() if c == "typ" and n.startswith("output rail gap")]
            base, tol = max(abs(report.TEL_GAP * 1e12 - g) for g in gaps), 0.011
        elif what == report.ARC_RATIO:
            k = col[len("ours / "):]
            kc = "kit extracted" if k == "kit" else k
            base = max(row["ours"] / row[kc] for (n, c), row in vals.items()
                       if c == "typ" and n.startswith("delay, ") and row.get(kc))
            tol = _ratio_tol(base)
        else:
            delays = [row for (n, c), row in vals.items() if c == "typ" and n.startswith("delay, ")]
            a = vals[("area", "-")]
            base = (sum(r["ours"] for r in delays) / a["ours"]) / (sum(r["kit extracted"] for r in delays)
                                                                   / a["kit extracted"])
            tol = 0.002
    new = base + side * factor * tol
    miss = consistency(edited(vals, key, col, new))
    txt = f"{cell} {key} {col}: {base:.5f} -> {new:.5f} (tolerance {tol:.4g})"
    if factor < 1:
        assert not miss, f"{txt}: inside, yet {miss}"
    else:
        assert len(miss) == 1, f"{txt}: past its tolerance, want one miss, got {miss}"
    print(f"{label}: {txt}: {'passes' if factor < 1 else 'caught: ' + miss[0]}")


LIBERTY_KINDS = [("delay, 2 ps floor", TELGATE, "delay, ", "typ", ("below", 100.0), 0.02, 2.0, "floor"),
                 ("delay, 2 %", TELGATE, "delay, ", "slow", ("above", 100.0), 0.02, 2.0, "relative"),
                 ("output slew, 5 %", TELGATE, "output slew, ", "slow", ("above", 40.0), 0.05, 2.0, "relative"),
                 ("supply energy, 10 %", SINGLE, "supply energy, ", "slow", None, 0.10, 0.0, "relative"),
                 ("leakage mean, 10 %", TELGATE, "leakage, mean", "typ", None, 0.10, 0.0, "relative")]
LIBERTY_CASES = [(k, side, f) for k in LIBERTY_KINDS for side in (+1, -1) for f in (1.03, 0.97)]


@pytest.mark.parametrize("kind,side,factor", LIBERTY_CASES,
                         ids=[f"{k[0].split(',')[0].replace(' ', '_')}_{k[7]}-{'plus' if s > 0 else 'minus'}-"
                              f"{'past' if f > 1 else 'inside'}" for k, s, f in LIBERTY_CASES])
def test_liberty_check_at_its_tolerance(kind, side, factor):
    """Ours against our Liberty (against_liberty()): one figure of ours set to the value
    the check derives from the Liberty +- 1.03 x its tolerance is the one miss of every
    row; +- 0.97 x is none. The Liberty's value is read back from the check's own
    message at 10 x its tolerance past (so the test does not recompute it)."""
    label, cell, prefix, corner, pick, rel, absol, how = kind
    vals = committed(cell)
    assert not against_liberty(cell, vals)
    key = _row_of(vals, prefix, corner, pick)
    far = against_liberty(cell, edited(vals, key, "ours", vals[key]["ours"] * 10))
    assert len(far) == 1, far
    want = float(re.search(r"Liberty ([-+0-9.eE]+)$", far[0]).group(1))
    tol = max(rel * abs(want), absol)
    assert (rel * abs(want) >= absol) == (how == "relative"), f"{label}: the {how} term does not govern at {want}"
    # the message rounds the Liberty's value to 4 digits: keep 1 % of the tolerance clear of that
    assert abs(want) * 1e-4 < 0.01 * tol
    new = want + side * factor * tol
    miss = against_liberty(cell, edited(vals, key, "ours", new))
    txt = f"{cell} {key}: Liberty {want}, ours set to {new:.4f} (tolerance {tol:.3g})"
    if factor < 1:
        assert not miss, f"{txt}: inside, yet {miss}"
    else:
        own = key[0] in miss[0] or key[0].startswith("leakage, mean") and "leakage mean" in miss[0] if miss else False
        assert len(miss) == 1 and own, \
            f"{txt}: past its tolerance, want the one miss of that row, got {miss}"
    print(f"{label}: {txt}: {'passes' if factor < 1 else 'caught: ' + miss[0]}")


# --- the worst values the report gives, on unequal made-up inputs in both orders -------
def _tel(gaps):
    return {"tel": [{"datum": f"d{n}", "gap_ps": {"Y/YN": g}, "energy_fJ": 50.0 + n} for n, g in enumerate(gaps)]}


def _arcs(pairs):
    return {"arcs": [{"delay_rise_ps": r, "delay_fall_ps": f} for r, f in pairs]}


@pytest.mark.parametrize("order", ["as_made", "reversed"])
def test_worst_figures(order):
    """t_eval loss is the largest |200 ps - gap| over the data (gaps on both sides of
    200 ps), the arc delay ratio the largest ours / kit over arcs and edges (an edge the
    kit netlist lacks left out), the rail delay match the largest |first - second|; each
    on unequal inputs, given in both orders: taking the least, or the first or last,
    gives another value."""
    rev = (lambda x: x[::-1]) if order == "reversed" else (lambda x: list(x))
    gaps = rev([199.0, 188.0, 207.0, 203.0])              # losses 1, 12, 7, 3
    assert report.teval_loss(_tel(gaps)) == pytest.approx(12.0), \
        f"t_eval loss {report.teval_loss(_tel(gaps))} of gaps {gaps}: want the largest loss, 12 ps"
    ours = rev([(60.0, 130.0), (70.0, 90.0), (50.0, 100.0)])
    kit_ = rev([(80.0, 100.0), (70.0, None), (40.0, 125.0)])   # ratios 0.75 1.3 | 1.0 - | 1.25 0.8
    got = report.arc_ratio(_arcs(ours), _arcs(kit_))
    assert got == pytest.approx(1.3), f"arc delay ratio {got}: want the largest of ours / kit over arcs and edges, 1.3"
    m = {"rail_match": [{"first": 0, "second": 1}, {"first": 2, "second": 3}]}
    r = _arcs(rev([(60.0, 0), (64.5, 0), (70.0, 0), (68.0, 0)]) if order == "as_made" else
              [(70.0, 0), (68.0, 0), (60.0, 0), (64.5, 0)])
    assert report.rail_match(m, r) == pytest.approx(4.5), f"rail delay match {report.rail_match(m, r)}: want 4.5"
    print(f"{order}: t_eval loss {report.teval_loss(_tel(gaps))}, arc ratio {got}, "
          f"rail match {report.rail_match(m, r)}")


@pytest.mark.parametrize("row", [report.ARC_RATIO, report.TEVAL_LOSS])
def test_rows_check_wants_the_worst(row):
    """The rows check recomputes the worst: a report whose arc delay ratio (t_eval loss)
    holds the best arc's (datum's) figure instead fails."""
    vals = committed(TELGATE)
    if row == report.ARC_RATIO:
        col = next(c for c in vals[(row, "typ")] if c.startswith("ours / ") and vals[(row, "typ")][c])
        k = col[len("ours / "):]
        kc = "kit extracted" if k == "kit" else k
        rs = [r["ours"] / r[kc] for (n, c), r in vals.items() if c == "typ" and n.startswith("delay, ") and r.get(kc)]
    else:
        col = "ours"
        rs = [abs(report.TEL_GAP * 1e12 - r["ours"]) for (n, c), r in vals.items()
              if c == "typ" and n.startswith("output rail gap")]
    assert max(rs) - min(rs) > 0.05, f"{row}: the figures differ too little to tell the best from the worst"
    miss = consistency(edited(vals, (row, "typ"), col, round(min(rs), 3)))
    assert miss, f"{row} holding the best ({min(rs):.3f}) instead of the worst ({max(rs):.3f}): not caught"
    print(f"{row}: best for worst caught: {miss[0]}")


# --- broken input: the report's readers and its bench refuse it clearly ------------------
def test_report_broken(rundir):
    """A report without its table, cut within a row, with a number garbled or a cell
    left out of a row is refused by its reader (report.parse: ReportError, a clear
    message); a report cut after some whole rows, or empty of rows, fails the rows check."""
    text = md(TELGATE)
    lines = text.splitlines()
    first = next(i for i, x in enumerate(lines) if x.startswith("| area"))
    cases = [("without its table", "\n".join(x for x in lines if not x.startswith("|")), "no table"),
             ("cut within a row", text[:text.index(lines[first + 3]) + 30], "cells"),
             ("a number garbled", text.replace(lines[first + 2], lines[first + 2].replace(".", ",", 1)),
              "not a number"),
             ("a cell left out", text.replace(lines[first + 2], lines[first + 2].replace(" |", "", 1)), "cells")]
    for what, t, msg in cases:
        with pytest.raises(report.ReportError, match=msg):
            report.parse(t)
        print(f"report {what}: refused")
    last_typ = max(i for i, x in enumerate(lines) if x.startswith("| ") and "| typ |" in x)
    cut = "\n".join(lines[:last_typ + 1]) + "\n"
    miss = consistency(report.parse(cut))
    assert miss, "a report cut after its typ rows passes the rows check"
    print(f"report cut after its typ rows: {miss[0]}")
    assert consistency({}), "a report of no rows passes the rows check"


def _bench_run(cell, rundir, monkeypatch, ngspice=None):
    """report.run at typ for our netlist alone, the decks replaced by a stub: its
    reading of ngspice (missing from PATH, or a stand-in script printing `ngspice`)."""
    c = report.Cell(cell)
    arcs, _ = report.arcs_of(c)
    monkeypatch.setattr(report, "deck", lambda *a, **k: "* stub\n.end\n")
    path = rundir / "bin"
    path.mkdir()
    if ngspice is not None:
        (path / "ngspice").write_text("#!/bin/sh\n" + ngspice)
        (path / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(path))
    return lambda: report.run(rundir / "kit", "typ", c, arcs, [("ours",)], rundir / "run", only=("arcs",))


def test_report_bench_ngspice_missing(rundir, monkeypatch):
    run = _bench_run(SINGLE, rundir, monkeypatch)
    with pytest.raises(SystemExit, match="ngspice not found on PATH"):
        run()
    print("report bench without ngspice on PATH: refused")


@pytest.mark.parametrize("how", ["timestep", "no_figures", "garbled"])
def test_report_bench_run_broken(rundir, monkeypatch, how):
    """A run that stops short (timestep too small, its steps ended), one that prints
    none of our figures, or one whose figure lines are garbled stop the bench with a
    clear message, never a report."""
    out = {"timestep": "echo 'Timestep too small; time = 1e-12'; echo 'tran simulation(s) aborted'",
           "no_figures": "echo 'Circuit: stub'",
           "garbled": "echo 'd0_a0_0 = garbled'; echo 'd1_a0_0 = 1,2e-11'"}[how]
    msg = {"timestep": "ngspice stopped", "no_figures": "gave no delay or slew",
           "garbled": "gave no delay or slew"}[how]
    run = _bench_run(SINGLE, rundir, monkeypatch, out + "\nexit 0\n")
    with pytest.raises(SystemExit, match=msg):
        run()
    print(f"report bench run {how}: refused")
