"""Independent bench (tests/bench/indep.py) against the committed Liberty, for
every cell under cells/.

The bench simulates the parasitic netlist from `views` once per cell and corner
at every point of the corner's sample (indep.sample: every point at typ, both
diagonals of every table at slow) of every arc the committed Liberty states;
every Liberty copy below (committed, damaged, edge) is compared with that one
measurement. Damaged copies are made here, in the test's run folder; one that
damages a single entry damages one on the sample (an entry off it is left to
the regeneration's comparison: test_off_sample_entry).
"""
import copy
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

BENCH = Path(__file__).resolve().parent / "bench"
sys.path.insert(0, str(BENCH))
import cellspec  # noqa: E402  (conftest puts checks/ on the path)
import indep  # noqa: E402
from conftest import CELLS, RUN  # noqa: E402
import libcompare  # noqa: E402
import liberty  # noqa: E402
from signoff import record  # noqa: E402

LIBS = {"typ": "lib/setro_typ_1p20V_27C.lib", "slow": "lib/setro_slow_1p08V_125C.lib"}
CORNERS = list(LIBS)
GRID = "lib/grid.tcl"
TABLE_RE = r"^(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) \S+ \["


def model_of(root, cell):
    return root / "cells" / cell / f"{cell}.v"


def lib_of(root, corner):
    return root / LIBS[corner]


@pytest.fixture(scope="session")
def measured(root, views_of, pex_of, kit):
    """measured(cell, corner): the bench's measurement, made once per session by
    the command line (--json); measured.cli(cell, corner) is that run (exit
    code, report, saved measurement)."""
    cache, runs = {}, {}

    def get(cell, corner):
        if (cell, corner) not in cache:
            out = RUN / "indep_measure" / cell / corner
            out.mkdir(parents=True, exist_ok=True)
            saved = out / "measurement.json"
            saved.unlink(missing_ok=True)
            t0 = time.monotonic()
            p = run_cli(root, "--cell", cell, "--lib", lib_of(root, corner), "--corner", corner,
                        "--netlist", pex_of(cell), "--gds", views_of(cell) / f"{cell}.gds",
                        "--model", model_of(root, cell), "--grid", root / GRID,
                        "--rundir", out, "--jobs", 2, "--json", saved)
            assert p.returncode in (0, 1) and saved.is_file(), f"bench did not measure:\n{p.stdout}{p.stderr}"
            print(f"indep: measured {cell} at {corner} in {time.monotonic() - t0:.1f} s (exit {p.returncode})")
            runs[(cell, corner)] = (p, saved)
            cache[(cell, corner)] = json.loads(saved.read_text())
        return cache[(cell, corner)]

    def cli(cell, corner):
        get(cell, corner)
        return runs[(cell, corner)]
    get.cli = cli
    return get


def check(path, cell, meas):
    return indep.compare(indep.lib_view(path, cell), meas)


def fails(lines):
    return [t for ok, t in lines if not ok]


# --- tree edits ---------------------------------------------------------------
def walk(g):
    yield g
    for s in g.groups():
        yield from walk(s)


def cell_of(tree, cell):
    g = tree.group("cell", cell)
    assert g is not None, f"no cell {cell} in the Liberty"
    return g


def tables(g, kinds):
    """Tables of the given kinds under group g (a cell, pin or arc)."""
    tm = TEMPLATES[0]
    return [liberty.Table(x, tm) for x in walk(g) if x.kind in kinds]


TEMPLATES = [None]                                   # of the tree being damaged


def read(path):
    tree = liberty.read(path)
    TEMPLATES[0] = liberty.templates(tree)
    return tree


def scale_attr(g, name, f):
    g.set_attr(name, repr(float(g.attr(name)) * f))


def pins(tree, cell, direction):
    return [p for p in cell_of(tree, cell).groups("pin") if p.attr("direction") == direction]


def arcs(tree, cell):
    """[(output pin group, timing group, internal_power group or None)] in Liberty order."""
    out = []
    for p in pins(tree, cell, "output"):
        ips = p.groups("internal_power")
        for t in p.groups("timing"):
            ip = [g for g in ips if g.attr("related_pin") == t.attr("related_pin")
                  and g.attr("when") == t.attr("when")]
            out.append((p, t, ip[0] if ip else None))
    return out


def arc_name(o, t):
    return f"{t.attr('related_pin')}->{o.args[0]}"


def dmg_delay_halved(tree, x):
    for t in tables(cell_of(tree, x.cell), ("cell_rise", "cell_fall")):
        t.scale(0.5)


def first_with(tree, cell, kind):
    """The first arc (o, t, ip) that has a table of this kind (a state cell's
    one-edge arcs have only their edge's tables)."""
    for o, t, ip in arcs(tree, cell):
        g = ip if kind.endswith("_power") else t
        if g is not None and tables(g, (kind,)):
            return o, t, ip
    raise AssertionError(f"no arc with {kind}")


def on_sample(x, i, j, n1, n2):
    """An entry a damage or an edge case moves must be one the bench compares at
    the measurement's corner."""
    pts = indep.sample(x.meas["corner"], n1, n2)
    assert (i, j) in pts, f"[{i},{j}] is off the {x.meas['corner']} sample {pts}: the bench does not compare it"


def dmg_entry(kind, i, j, f):
    """One entry (row i = slew, column j = load) of one table of the first arc having it, times f."""
    def dmg(tree, x):
        o, t, ip = first_with(tree, x.cell, kind)
        (tb,) = tables(ip if kind.endswith("_power") else t, (kind,))
        assert tb.vars[0] in indep.S_VARS, "damage assumes slew rows"
        on_sample(x, i, j, len(tb.rows), len(tb.rows[0]))
        tb.set(i, j, tb.rows[i][j] * f)
    return dmg


SWAP = {"cell_rise": "cell_fall", "rise_transition": "fall_transition", "rise_power": "fall_power",
        "rise_capacitance": "fall_capacitance", "rise_capacitance_range": "fall_capacitance_range",
        "rise_constraint": "fall_constraint"}
SWAP.update({v: k for k, v in SWAP.items()})


def dmg_rise_fall_swapped(tree, x):
    for g in walk(cell_of(tree, x.cell)):
        g.kind = SWAP.get(g.kind, g.kind)
        g.items = [(it[0], SWAP.get(it[1], it[1]), it[2]) if it[0] in ("attr", "cattr") else it
                   for it in g.items]


def dmg_sense(sense):
    """Every delay arc's timing_sense set to `sense` (timing checks have none)."""
    def dmg(tree, x):
        for o, t, ip in arcs(tree, x.cell):
            t.set_attr("timing_sense", sense)
    return dmg


def dmg_slow_with_typ_values(tree, x):
    """min for max: the slow library's header, the typ library's cell."""
    typ = liberty.read(lib_of(x.root, "typ"))
    cell_of(tree, x.cell).items = cell_of(typ, x.cell).items


def dmg_power_x2(tree, x):
    for t in tables(cell_of(tree, x.cell), ("rise_power", "fall_power")):
        t.scale(2.0)


def dmg_capacitance_x2(tree, x):
    p = pins(tree, x.cell, "input")[0]
    for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if p.attr(a) is not None:
            scale_attr(p, a, 2.0)


def dmg_leakage_x2(tree, x):
    c = cell_of(tree, x.cell)
    scale_attr(c, "cell_leakage_power", 2.0)
    for g in c.groups("leakage_power"):
        scale_attr(g, "value", 2.0)


def dmg_leakage_states_swapped(tree, x):
    """The values of the highest and the lowest leakage_power group exchanged (mean unchanged)."""
    gs = cell_of(tree, x.cell).groups("leakage_power")
    a = max(gs, key=lambda g: float(g.attr("value")))
    b = min(gs, key=lambda g: float(g.attr("value")))
    va, vb = a.attr("value"), b.attr("value")
    a.set_attr("value", vb)
    b.set_attr("value", va)


def dmg_leakage_when(tree, x):
    """The second leakage_power group's `when` made equal to the first's."""
    a, b = cell_of(tree, x.cell).groups("leakage_power")[:2]
    b.set_attr("when", a.attr("when"))


def dmg_cap_range_min(tree, x):
    p = pins(tree, x.cell, "input")[0]
    r = liberty.floats(p.cattr("rise_capacitance_range"))
    p.set_cattr("rise_capacitance_range", [repr(r[0] * 0.9), repr(r[1])])


def _index_bump(g, k, pos=1, f=1.25):
    idx = liberty.floats(g.cattr(f"index_{k}"))
    idx[pos] *= f
    g.set_cattr(f"index_{k}", [", ".join(repr(x) for x in idx)])


def dmg_table_index_2(tree, x):
    """The first arc's cell_rise index_2: one load 25 % off (values unchanged)."""
    (t,) = tables(first_with(tree, x.cell, "cell_rise")[1], ("cell_rise",))
    _index_bump(t.group, 2)


def dmg_template(kind, k):
    def dmg(tree, x):
        g = tree.groups(kind)[0]
        _index_bump(g, k)
    return dmg


def dmg_pin_attr(direction, name, f):
    def dmg(tree, x):
        scale_attr(pins(tree, x.cell, direction)[0], name, f)
    return dmg


def dmg_lib_attr(name, f):
    def dmg(tree, x):
        scale_attr(tree, name, f)
    return dmg


def dmg_function_inverted(tree, x):
    """The first output's function (a state cell's: state_function) inverted."""
    p = pins(tree, x.cell, "output")[0]
    a = "function" if p.attr("function") is not None else "state_function"
    p.set_attr(a, f"!({p.attr(a)})")


def dmg_header_temperature(tree, x):
    tree.set_attr("nom_temperature", repr(float(tree.attr("nom_temperature")) + 20.0))


def dmg_area_x2(tree, x):
    scale_attr(cell_of(tree, x.cell), "area", 2.0)


def _give_tables(src, dst):
    """The tables (timing and power) of arc src written into arc dst; between
    one-edge arcs of other edges, each table into the one of the same role
    (delay, transition, power)."""
    (_, ts, ps), (_, td, pd) = src, dst
    for gs, gd in ((ts, td), (ps, pd)):
        for k in indep.TABLES:
            a, b = gs.group(k), gd.group(k)
            if a is None:
                a = gs.group(SWAP[k])
            if a is not None and b is not None:
                b.set_cattr("values", a.cattr("values"))


def _meas_of(x, arc):
    """The measured arc of a Liberty arc (o, t, ip), under its own when."""
    o, t, _ = arc
    view_arc = {"in": t.attr("related_pin"), "out": o.args[0]}
    side, _ = indep.when_vector(t.attr("when"), view_arc["in"], x.meas["truth"]["inputs"])
    return indep._measured_arc(x.meas, view_arc, side)


def _apart(x, a, b):
    """How far two arcs' simulated delays lie apart (largest relative difference;
    one-edge arcs: their own edges)."""
    pa, pb = _meas_of(x, a)["points"], _meas_of(x, b)["points"]
    ea = [e for e in ("rise", "fall") if e in pa[0]]
    eb = [e for e in ("rise", "fall") if e in pb[0]]
    return max(abs(p[e]["delay"] - q[f]["delay"]) / q[f]["delay"]
               for p, q in zip(pa, pb) for e, f in zip(ea, eb))


def _give_most_apart(tree, x, same_output):
    """Of the pairs of arcs (same output, or same input on another output), the
    one whose simulations differ most: its tables written into the other. An
    arc electrically like another (the XOR's A->Y and A->YN) would not be a
    damage."""
    all_arcs = arcs(tree, x.cell)
    pairs = [(a, b) for a in all_arcs for b in all_arcs if a is not b and
             ((a[0] is b[0]) if same_output else
              (a[0] is not b[0] and a[1].attr("related_pin") == b[1].attr("related_pin")))]
    assert pairs, "no pair of arcs for this damage"
    src, dst = max(pairs, key=lambda ab: _apart(x, *ab))
    _give_tables(src, dst)


def dmg_arc_tables_to_sibling(tree, x):
    """One arc's tables given to another arc of the same output (B->Y into A->Y)."""
    _give_most_apart(tree, x, True)


def dmg_arc_tables_other_output(tree, x):
    """An arc's tables given to the same input's arc of another output (A->YN into A->Y)."""
    _give_most_apart(tree, x, False)


def dmg_when_flipped(tree, x):
    """One side input flipped in the first arc's `when` (timing and internal_power,
    sdf_cond alike): the first flip that, in the model, no longer sensitizes the
    arc or lets another output toggle."""
    tr = x.meas["truth"]
    for o, t, ip in arcs(tree, x.cell):
        p, out = t.attr("related_pin"), o.args[0]
        side, _ = indep.when_vector(t.attr("when"), p, tr["inputs"])
        for q in side or {}:
            v = {**side, q: 1 - side[q]}
            mv = indep.arc_moves(tr, p, out, v)
            if not any(mv["edges"]) or mv["others"]:
                when = "&".join(("" if v[k] else "!") + k for k in tr["inputs"] if k in v)
                sdf = " && ".join(f"{k} == 1'b{v[k]}" for k in tr["inputs"] if k in v)
                for g in (t, ip):
                    if g is not None:
                        g.set_attr("when", when)
                if t.attr("sdf_cond") is not None:
                    t.set_attr("sdf_cond", sdf)
                return
    raise AssertionError("no arc with a side input to flip")


# --- timing checks and state cells -------------------------------------------------
CONS_RE = r"^(rise|fall)_constraint \S+ non_seq_\w+ \["


def cons_groups(tree, cell):
    """[(input pin group, timing group)]: the cell's timing checks."""
    return [(p, t) for p in pins(tree, cell, "input") for t in p.groups("timing")]


def _cons_points(tree, cell, corner=None):
    """(value, table, i, j) of every timing-check entry (with a corner: of those
    on its sample, the entries the bench compares there)."""
    return [(v, tb, i, j) for _, t in cons_groups(tree, cell) for tb in tables(t, indep.CONSTRAINT)
            for i, r in enumerate(tb.rows) for j, v in enumerate(r)
            if corner is None or (i, j) in indep.sample(corner, len(tb.rows), len(r))]


def dmg_cons_point_x2(tree, x):
    """The timing-check entry of the largest |value| on the corner's sample doubled."""
    v, tb, i, j = max(_cons_points(tree, x.cell, x.meas["corner"]), key=lambda e: abs(e[0]))
    tb.set(i, j, 2 * v)


def _swap_values(a, b):
    va, vb = a.cattr("values"), b.cattr("values")
    a.set_cattr("values", vb)
    b.set_cattr("values", va)


def _differ(ta, tb, corner):
    """Largest |a - b| / bound over two tables' entries on the corner's sample (values in ns)."""
    pts = indep.sample(corner, len(ta.rows), len(ta.rows[0]))
    return max(abs(ta.rows[i][j] - tb.rows[i][j]) * 1e-9 / indep.cons_limit(tb.rows[i][j] * 1e-9) for i, j in pts)


def dmg_setup_hold_swapped(tree, x):
    """The tables of the first two timing checks of different types exchanged."""
    (_, a), (_, b) = cons_groups(tree, x.cell)[:2]
    assert a.attr("timing_type") != b.attr("timing_type")
    for k in indep.CONSTRAINT:
        _swap_values(a.group(k), b.group(k))


def dmg_cons_rise_fall_swapped(tree, x):
    """rise_constraint and fall_constraint exchanged in every timing check; they
    must lie more than twice the bound apart somewhere on the corner's sample
    (else a swap could not be told from noise: the case fails, it cannot judge)."""
    sep = 0.0
    for _, t in cons_groups(tree, x.cell):
        ta, tb = tables(t, ("rise_constraint",))[0], tables(t, ("fall_constraint",))[0]
        sep = max(sep, _differ(ta, tb, x.meas["corner"]))
        _swap_values(ta.group, tb.group)
    assert sep >= 2.0, (f"rise_constraint and fall_constraint differ by at most {sep:.2f} bounds on the "
                        f"{x.meas['corner']} sample: a swap cannot be told from noise")
    print(f"rise_constraint and fall_constraint differ by up to {sep:.1f} bounds on the sample")


def dmg_cons_template(tree, x):
    """The timing checks' template: one index_2 point 25 % off."""
    name = tables(cons_groups(tree, x.cell)[0][1], indep.CONSTRAINT)[0].template
    _index_bump(next(g for g in tree.groups("lu_table_template") if g.args[0] == name), 2)


def dmg_cons_removed(tree, x):
    """The first timing check removed."""
    p, t = cons_groups(tree, x.cell)[0]
    p.items = [it for it in p.items if not (it[0] == "group" and it[1] is t)]


def dmg_cons_related_pin(tree, x):
    """The first timing check's related_pin made another input."""
    p, t = cons_groups(tree, x.cell)[0]
    other = next(q.args[0] for q in pins(tree, x.cell, "input") if q.args[0] not in (p.args[0], t.attr("related_pin")))
    t.set_attr("related_pin", other)


def dmg_cons_timing_type(tree, x):
    """The first timing check's timing_type given the other edge of its related pin."""
    _, t = cons_groups(tree, x.cell)[0]
    ty = t.attr("timing_type")
    other = ty.replace("rising", "falling") if ty.endswith("rising") else ty.replace("falling", "rising")
    t.set_attr("timing_type", other)


def dmg_cons_when_flipped(tree, x):
    """Every side input of the first timing check's when (and sdf_cond) flipped."""
    _, t = cons_groups(tree, x.cell)[0]
    ins = x.meas["truth"]["inputs"]
    side, _ = indep.when_vector(t.attr("when"), None, indep._NAME.findall(t.attr("when")))
    v = {q: 1 - b for q, b in side.items()}
    t.set_attr("when", "&".join(("" if v[k] else "!") + k for k in ins if k in v))
    t.set_attr("sdf_cond", " && ".join(f"{k} == 1'b{v[k]}" for k in ins if k in v))


def dmg_arc_from_constrained_pin(tree, x):
    """A delay arc from a constrained pin: the first arc's timing and
    internal_power groups copied with related_pin the constrained pin."""
    pin = cons_groups(tree, x.cell)[0][0].args[0]
    o, t, ip = arcs(tree, x.cell)[0]
    for g in (t, ip):
        new = copy.deepcopy(g)
        new.set_attr("related_pin", pin)
        o.items.append(("group", new))


def one_edge(tree, cell, sense):
    """The first arc with only one edge's tables and this timing_sense."""
    for o, t, ip in arcs(tree, cell):
        if bool(t.group("cell_rise")) != bool(t.group("cell_fall")) and t.attr("timing_sense") == sense:
            return o, t, ip
    raise AssertionError(f"no one-edge {sense} arc")


def dmg_one_edge_other_table(tree, x):
    """The positive one-edge arc's delay table given as the other edge's (cell_rise as cell_fall)."""
    o, t, ip = one_edge(tree, x.cell, "positive_unate")
    g = t.group("cell_rise") or t.group("cell_fall")
    g.kind = SWAP[g.kind]


def dmg_one_edge_sense_flipped(tree, x):
    """The negative one-edge arc's timing_sense made positive_unate."""
    o, t, ip = one_edge(tree, x.cell, "negative_unate")
    t.set_attr("timing_sense", "positive_unate")


def dmg_leakage_state_flipped(tree, x):
    """The values of two leakage_power groups held in opposite states (their whens
    name the state output with opposite literals) exchanged: of the pairs that
    differ in nothing else, the one that differs most; where those all leak
    alike (a symmetric latch holds either state with one leakage, so that swap
    is no fault), the pair of opposite states that differs most in value."""
    outs = [p.args[0] for p in pins(tree, x.cell, "output")]
    gs = cell_of(tree, x.cell).groups("leakage_power")
    lits = {id(g): set(g.attr("when").split("&")) for g in gs}

    def state_flips(a, b):
        d = lits[id(a)] ^ lits[id(b)]
        return any(z.lstrip("!") in outs and ("!" + z.lstrip("!")) in d and z.lstrip("!") in d for z in d)

    opposite = [(a, b) for a in gs for b in gs if id(a) < id(b) and state_flips(a, b)]
    assert opposite, "no leakage states held in opposite states"
    only = [(a, b) for a, b in opposite if len(lits[id(a)] ^ lits[id(b)]) == 2]
    diff = lambda ab: abs(float(ab[0].attr("value")) - float(ab[1].attr("value")))  # noqa: E731
    a, b = max(only, key=diff) if only else (None, None)
    va, vb = (float(a.attr("value")), float(b.attr("value"))) if a else (0.0, 0.0)
    if not a or abs(va - vb) < 2 * indep.limit("leakage", max(va, vb)):
        a, b = max(opposite, key=diff)
        va, vb = float(a.attr("value")), float(b.attr("value"))
        print("the states of one input vector leak alike; taking the opposite states that differ most")
    assert abs(va - vb) >= 2 * indep.limit("leakage", max(va, vb)), "every held state leaks alike"
    print(f"swapping leakage '{a.attr('when')}' {va} and '{b.attr('when')}' {vb}")
    a.set_attr("value", repr(vb))
    b.set_attr("value", repr(va))


def dmg_statetable_row(tree, x):
    """One statetable row's next state changed: the first hold row (N) made L."""
    g = cell_of(tree, x.cell).group("statetable")
    rows = g.attr("table").split(",")
    k = next(i for i, r in enumerate(rows) if r.split(":")[2].strip() == "N")
    parts = rows[k].split(":")
    rows[k] = ":".join(parts[:2] + [" L "])
    g.set_attr("table", ",".join(rows))


# damage, the check that must catch it, what the cell needs: (inputs, outputs) or
# {"io": (inputs, outputs), "constraints": 1, "state": 1} (spec constraints or state)
DAMAGES = [
    ("delay halved", dmg_delay_halved, r"^cell_(rise|fall) ", (1, 1)),
    ("rise/fall swapped", dmg_rise_fall_swapped, r"^swap ", (1, 1)),
    ("timing_sense negative_unate", dmg_sense("negative_unate"), r"^timing_sense ", (1, 1)),
    ("timing_sense non_unate", dmg_sense("non_unate"), r"^timing_sense ", (1, 1)),
    ("internal power x2", dmg_power_x2, r"^(rise|fall)_power ", (1, 1)),
    ("capacitance x2", dmg_capacitance_x2, r"^(rise_|fall_)?capacitance \S+:", (1, 1)),
    ("leakage x2", dmg_leakage_x2, r"^(cell_leakage_power|leakage_power )", (1, 1)),
    ("leakage states swapped", dmg_leakage_states_swapped, r"^leakage_power when ", (1, 1)),
    ("leakage when duplicated", dmg_leakage_when, r"^leakage_power: every DC state", (1, 1)),
    ("rise_capacitance_range min -10 %", dmg_cap_range_min, r"^rise_capacitance_range min \S+:", (1, 1)),
    ("cell_rise (1,2) x2", dmg_entry("cell_rise", 1, 2, 2.0), r"^cell_rise \S+ \[1,2\] ", (1, 1)),
    ("cell_fall (3,0) x2", dmg_entry("cell_fall", 3, 0, 2.0), r"^cell_fall \S+ \[3,0\] ", (1, 1)),
    ("cell_rise (3,0) x2", dmg_entry("cell_rise", 3, 0, 2.0), r"^cell_rise \S+ \[3,0\] ", (1, 1)),
] + [
    (f"{t} (1,1) +10 %", dmg_entry(t, 1, 1, 1.10), rf"^{t} \S+ \[1,1\] ", (1, 1)) for t in indep.TABLES
] + [
    ("cell_rise index_2 changed", dmg_table_index_2, r"^index cell_rise \S+ index_2", (1, 1)),
    ("lu_table_template index_1 changed", dmg_template("lu_table_template", 1), r"^template \S+ index_1", (1, 1)),
    ("lu_table_template index_2 changed", dmg_template("lu_table_template", 2), r"^template \S+ index_2", (1, 1)),
    ("power_lut_template index_1 changed", dmg_template("power_lut_template", 1), r"^template \S+ index_1", (1, 1)),
    ("power_lut_template index_2 changed", dmg_template("power_lut_template", 2), r"^template \S+ index_2", (1, 1)),
    ("max_capacitance x10", dmg_pin_attr("output", "max_capacitance", 10.0), r"^max_capacitance ", (1, 1)),
    ("min_capacitance x10", dmg_pin_attr("output", "min_capacitance", 10.0), r"^min_capacitance ", (1, 1)),
    ("max_transition x2", dmg_pin_attr("input", "max_transition", 2.0), r"^max_transition ", (1, 1)),
    ("default_max_transition halved", dmg_lib_attr("default_max_transition", 0.5), r"^default_max_transition:",
     (1, 1)),
    ("default_max_capacitance x10", dmg_lib_attr("default_max_capacitance", 10.0), r"^default_max_capacitance:",
     (1, 1)),
    ("function inverted", dmg_function_inverted, r"^function \S+: .* vs model", (1, 1)),
    ("area x2", dmg_area_x2, r"^area:", (1, 1)),
    ("nom_temperature +20 C", dmg_header_temperature, r"^header:", (1, 1)),
    ("arc tables given to a sibling arc", dmg_arc_tables_to_sibling, TABLE_RE, (2, 1)),
    ("arc tables given to another output", dmg_arc_tables_other_output, TABLE_RE, (1, 2)),
    ("when side input flipped", dmg_when_flipped, r"^when \S+: model ", (2, 1)),
    ("timing check entry x2", dmg_cons_point_x2, CONS_RE, {"constraints": 1}),
    ("setup and hold tables swapped", dmg_setup_hold_swapped, CONS_RE, {"constraints": 2}),
    ("rise_constraint and fall_constraint swapped", dmg_cons_rise_fall_swapped, CONS_RE, {"constraints": 1}),
    ("timing check template index_2 changed", dmg_cons_template, r"^template \S+ index_2", {"constraints": 1}),
    ("timing check removed", dmg_cons_removed, r"^constraint \S+ non_seq_\w+: 0 timing group", {"constraints": 1}),
    ("timing check related_pin wrong", dmg_cons_related_pin, r"^constraint \S+ non_seq_\w+: 0 timing group",
     {"constraints": 1, "io": (3, 1)}),
    ("timing check timing_type wrong", dmg_cons_timing_type, r"^constraint \S+ non_seq_\w+: 0 timing group",
     {"constraints": 1}),
    ("timing check when flipped", dmg_cons_when_flipped, r"^when \S+ non_seq_\w+: model with",
     {"constraints": 1, "io": (3, 1)}),
    ("delay arc from the constrained pin", dmg_arc_from_constrained_pin,
     r"^arcs \S+: 1 timing group\(s\) in the lib, want none", {"constraints": 1}),
    ("one-edge arc cell_rise given as cell_fall", dmg_one_edge_other_table, r"^swap \S+: one-edge arc",
     {"state": 1}),
    ("one-edge negative arc timing_sense flipped", dmg_one_edge_sense_flipped, r"^timing_sense ", {"state": 1}),
    ("leakage of two opposite held states swapped", dmg_leakage_state_flipped, r"^leakage_power when ",
     {"state": 1}),
    ("statetable row changed", dmg_statetable_row, r"^statetable '.*' vs spec", {"state": 1}),
]


def _applies(cell, need):
    if isinstance(need, dict):
        io = need.get("io", (1, 1))
        return _applies(cell, io) and len(cellspec.constraints(cell)) >= need.get("constraints", 0) \
            and (bool(cellspec.state(cell)) or not need.get("state"))
    return len(cellspec.inputs(cell)) >= need[0] and len(cellspec.outputs(cell)) >= need[1]


def _id(*parts):
    return "-".join(parts).replace(" ", "_").replace("/", "_").replace("%", "pct") \
        .replace("(", "").replace(")", "").replace(",", "_")


CASES = [(cell, d, c) for cell in CELLS for d in DAMAGES for c in CORNERS if _applies(cell, d[3])] + \
    [(cell, ("slow lib with typ values (min for max)", dmg_slow_with_typ_values, r"^cell_(rise|fall) ", (1, 1)),
      "slow") for cell in CELLS]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_passes(root, measured, cell, corner):
    meas = measured(cell, corner)
    lines = check(lib_of(root, corner), cell, meas)
    for ok, t in lines:
        print(("PASS " if ok else "FAIL ") + t)
    assert not fails(lines), f"{LIBS[corner]} fails the independent bench for {cell}"
    view = indep.lib_view(lib_of(root, corner), cell)
    g = indep.read_grid(root / GRID)
    for a in view["arcs"]:
        # the bench must be able to tell rise from fall (so a swap cannot pass)
        assert any(ok and t.startswith(f"swap {a['name']}:") for ok, t in lines), a["name"]
    # every arc, when, table kind, timing check, pin capacitance and leakage
    # state was compared, every table at exactly the corner's sample
    miss = coverage(view, lines, corner, g, cell)
    assert not miss, "\n".join(miss)
    # every dependent (input, output) pair has its arc, and the arc was simulated
    assert len(meas["arcs"]) == len(view["arcs"])
    worst = worst_of_limit(lines)
    ns, nl = len(g["slews"]), len(g["loads"])
    how = f" ({indep.sample_name(corner)}: {len(indep.sample(corner, ns, nl))} of {ns * nl} points a table)" \
        if corner in indep.SAMPLE else ""
    record(cell, f"indep_{corner}", f"{len(lines)} checks{how}, worst {worst:.2f} of limit")


ENTRY_RE = re.compile(r"^(\w+) (\S+(?: non_seq_\w+)?) \[(\d+),(\d+)\] ")


def compared(lines):
    """{(table kind, arc or timing check name): sorted [(i, j)]} of the table entries the bench's lines judged."""
    out = {}
    for _, t in lines:
        m = ENTRY_RE.match(t)
        if m and m.group(1) in indep.TABLES + indep.CONSTRAINT:
            out.setdefault((m.group(1), m.group(2)), []).append((int(m.group(3)), int(m.group(4))))
    return {k: sorted(v) for k, v in out.items()}


def coverage(view, lines, corner, grid, cell):
    """What the bench's lines leave out, from the Liberty (view) and the bench's
    own sample: a table of an arc or timing check not judged at exactly the
    corner's sample, a sample missing a row or a column, an input's
    capacitance or range, a leakage state or the mean."""
    miss = []
    ns, nl = len(grid["slews"]), len(grid["loads"])
    got = compared(lines)
    tabs = [((t, a["name"]), (ns, nl)) for a in view["arcs"]
            for t in (indep.TABLES if not cellspec.state(cell) else a["tables"])]
    tabs += [((t, c["name"]), (ns, ns)) for c in view["constraints"] for t in indep.CONSTRAINT]
    if len(view["constraints"]) != len(cellspec.constraints(cell)):
        miss.append(f"{len(view['constraints'])} timing checks in the Liberty, spec {len(cellspec.constraints(cell))}")
    for a in view["arcs"]:
        if len(indep.TABLES if not cellspec.state(cell) else a["tables"]) < 3:
            miss.append(f"arc {a['name']} when '{a['when']}': tables {sorted(a['tables'])}")
    for key, (n1, n2) in tabs:
        want = indep.sample(corner, n1, n2)
        if {i for i, _ in want} != set(range(n1)) or {j for _, j in want} != set(range(n2)):
            miss.append(f"{corner} sample {want} misses a row or a column of {n1} x {n2}")
        if got.get(key) != want:
            miss.append(f"{' '.join(key)}: compared {got.get(key)}, sample {want}")
    texts = [t for _, t in lines]
    for p, pc in view["pin_cap"].items():
        for nm in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if pc.get(nm) is not None and not any(t.startswith(f"{nm} {p}:") for t in texts):
                miss.append(f"{nm} {p}: not compared")
        for nm in ("rise_capacitance_range", "fall_capacitance_range"):
            for end in ("min", "max"):
                if pc.get(nm) is not None and not any(t.startswith(f"{nm} {end} {p}:") for t in texts):
                    miss.append(f"{nm} {end} {p}: not compared")
    if not any(t.startswith("cell_leakage_power:") for t in texts):
        miss.append("cell_leakage_power: not compared")
    for w, _ in view["leakage_states"]:
        if not any(t.startswith(f"leakage_power when '{w}':") for t in texts):
            miss.append(f"leakage_power when '{w}': not compared")
    return miss


@pytest.mark.parametrize("cell", CELLS)
def test_sample_covers(root, cell):
    """From each committed Liberty and the bench's own sample definition: at typ
    every point of every table; at slow a fixed sample (the same points on every
    call) of 8 of the 16 points of every delay, transition, power and timing
    check table of every arc and `when`, holding every row and every column and
    the four corners."""
    g = indep.read_grid(root / GRID)
    ns, nl = len(g["slews"]), len(g["loads"])
    for corner in CORNERS:
        view = indep.lib_view(lib_of(root, corner), cell)
        named = [(n, tb) for n, tb in indep._all_tables(view) if not n.startswith("input pin")]
        assert named and len(named) == sum(len(a["tables"]) for a in view["arcs"]) + \
            sum(len(c["tables"]) for c in view["constraints"])
        for name, tb in named:
            n1, n2 = [len(x) for x in tb.index]
            assert (n1, n2) in ((ns, nl), (nl, ns), (ns, ns)), f"{name}: {n1} x {n2}"
            pts = indep.sample(corner, n1, n2)
            assert pts == indep.sample(corner, n1, n2), "the sample is not fixed"
            assert {i for i, _ in pts} == set(range(n1)) and {j for _, j in pts} == set(range(n2)), (name, pts)
            assert {(0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1)} <= set(pts), (name, pts)
            want = n1 * n2 if corner not in indep.SAMPLE else 2 * n1 - n1 % 2 if n1 == n2 else None
            assert want is None or len(pts) == want, (name, pts)
        kinds = sorted({n.split()[0] for n, _ in named})
        arcs_ = sorted({f"{a['name']} when '{a['when']}'" for a in view["arcs"]})
        print(f"{cell} {corner} ({indep.sample_name(corner)}): {len(named)} tables, kinds {' '.join(kinds)}; "
              f"arcs {'; '.join(arcs_)}; points {indep.sample(corner, ns, nl)}")


def only_cell(lib, cell):
    """A parsed library (libcompare) with every cell group but CELL's taken out."""
    lib.groups = [g for g in lib.groups if not (g.kind == "cell" and g.args != [cell])]
    return lib


def _halve_entry(tree, cell, kind, corner, on):
    """The entry of the largest |value| on (on=True) or off the corner's sample,
    in the first arc's (timing check's) table of this kind, halved. Returns
    (the bench's line prefix for it, flat index in the table's values, value)."""
    if kind in indep.CONSTRAINT:
        pin, t = next((p, t) for p, t in cons_groups(tree, cell) if tables(t, (kind,)))
        (tb,) = tables(t, (kind,))
        name = f"{pin.args[0]}<-{t.attr('related_pin')} {t.attr('timing_type')}"
    else:
        o, t, ip = first_with(tree, cell, kind)
        (tb,) = tables(ip if kind.endswith("_power") else t, (kind,))
        assert tb.vars[0] in indep.S_VARS, "rows are slews"
        name = arc_name(o, t)
    n1, n2 = _dims_of(tb)
    pts = indep.sample(corner, n1, n2)
    cand = [(i, j) for i in range(n1) for j in range(n2) if ((i, j) in pts) == on]
    assert cand, f"no entry {'on' if on else 'off'} the {corner} sample of {n1} x {n2}"
    i, j = max(cand, key=lambda ij: abs(tb.rows[ij[0]][ij[1]]))
    v = tb.rows[i][j]
    tb.set(i, j, 0.5 * v)
    # the bench names a timing check's entry [pin slew, related slew]
    a, b = (j, i) if kind in indep.CONSTRAINT and tb.vars[0] != indep.CONS_VARS[0] else (i, j)
    return f"{kind} {name} [{a},{b}] ", i * n2 + j, v


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", [c for c in CORNERS if c in indep.SAMPLE])
def test_off_sample_entry(root, rundir, measured, cell, corner):
    """At a sampled corner, for every table kind (delay, transition, power of the
    first arc having it; each timing check table kind): the entry of the largest
    |value| off the sample halved is not judged by the bench (its lines are
    those of the committed Liberty, all passing) but is caught by the
    regeneration's comparison, libcompare between the committed Liberty and the
    damaged copy (test_regenerate compares a fresh char with the committed
    Liberty the same way, and the fresh char equals the committed within that
    tolerance, so the damaged entry would be off it too); the entry of the
    largest |value| on the sample halved is caught by the bench itself."""
    meas = measured(cell, corner)
    committed = lib_of(root, corner)
    base = check(committed, cell, meas)
    assert not fails(base), fails(base)
    ref = only_cell(libcompare.read(committed), cell)
    # what the writer of the damaged copies changes by itself: only a
    # statetable's text (written on one line); left out of each copy's misses
    liberty.write(read(committed), rundir / "same.lib")
    same = libcompare.compare(ref, only_cell(libcompare.read(rundir / "same.lib"), cell))
    assert all(re.search(r"/statetable\([^/]*\)/table: '", m) for m in same), f"the writer alone changes: {same}"
    kinds = list(indep.TABLES) + (list(indep.CONSTRAINT) if cellspec.constraints(cell) else [])
    for kind in kinds:
        for on in (False, True):
            tree = read(committed)
            if not tables(cell_of(tree, cell), (kind,)):
                continue                             # a state cell's one-edge arcs lack one edge's kinds
            prefix, flat, v = _halve_entry(tree, cell, kind, corner, on)
            path = rundir / f"{kind}_{'on' if on else 'off'}.lib"
            liberty.write(tree, path)
            lines = check(path, cell, meas)
            miss = [m for m in libcompare.compare(ref, only_cell(libcompare.read(path), cell)) if m not in same]
            what = f"{cell} {corner} {prefix.strip()} {v:g} halved ({'on' if on else 'off'} the sample)"
            assert len(miss) == 1 and f"/{kind}(" in miss[0] and f"/values[{flat}]" in miss[0], \
                f"{what}: the regeneration's comparison gives {miss}"
            if on:
                hit = [t for t in fails(lines) if t.startswith(prefix)]
                assert hit, f"{what}: NOT caught by the bench ({fails(lines)})"
                print(f"{what}: bench FAIL {hit[0]}; regeneration: {miss[0]}")
            else:
                assert lines == base, f"{what}: the bench judged it: " + \
                    "; ".join(t for (_, t), (_, u) in zip(lines, base) if t != u)
                assert not [t for _, t in lines if t.startswith(prefix)]
                print(f"{what}: not judged by the bench ({len(lines)} lines as for the committed); "
                      f"regeneration: {miss[0]}")


@pytest.mark.parametrize("cell,damage,corner", CASES, ids=[_id(c, d[0], k) for c, d, k in CASES])
def test_damaged_liberty_fails(root, rundir, measured, cell, damage, corner):
    name, dmg, want, _ = damage
    meas = measured(cell, corner)
    tree = read(lib_of(root, corner))
    dmg(tree, SimpleNamespace(root=root, cell=cell, meas=meas))
    path = rundir / f"damaged_{corner}.lib"
    liberty.write(tree, path)
    bad = fails(check(path, cell, meas))
    assert bad, f"damage '{name}' at {corner} was NOT caught"
    hit = [t for t in bad if re.search(want, t)]
    assert hit, f"damage '{name}' at {corner} caught only by unrelated checks: {bad}"
    print(f"caught damage '{name}' of {cell} at {corner}: FAIL {hit[0]} ({len(bad)} failing checks)")


@pytest.mark.parametrize("cell", CELLS)
def test_function_vs_netlist_alone(root, rundir, measured, cell):
    """A function that agrees with the model but not with the netlist's DC
    states still fails (model and netlist are checked separately)."""
    meas = copy.deepcopy(measured(cell, "typ"))
    tree = read(lib_of(root, "typ"))
    o = pins(tree, cell, "output")[0].args[0]
    for row in model_steps(meas["truth"]):            # a model whose first output inverts
        row[o] = str(1 - int(row[o]))
    dmg_function_inverted(tree, SimpleNamespace(cell=cell))
    liberty.write(tree, rundir / "inv.lib")
    bad = fails(check(rundir / "inv.lib", cell, meas))
    assert [t for t in bad if re.search(rf"^function {o}: .* vs netlist DC", t)], bad
    assert not [t for t in bad if re.search(r"vs model", t)], bad
    print(f"function '!{o}' agreeing with an inverting model, caught by the netlist:",
          next(t for t in bad if "vs netlist" in t))


def model_steps(tr):
    """Every output row of a model run: the truth table's rows, or a state
    cell's sequence steps (dicts output -> '0'/'1'/'x')."""
    if indep.is_state(tr):
        return [o for sq in tr["seqs"] for o in sq["out"]]
    return [row["out"] for row in tr["rows"]]


def truth_of(model, cell, rundir):
    st = cellspec.state(cell)
    return indep.state_truth(model, cell, rundir, st) if st else indep.model_truth(model, cell, rundir)


@pytest.mark.parametrize("cell", CELLS)
def test_model_truth_inverted(root, rundir, cell):
    """iverilog really runs the model: a copy with the first output's assign
    inverted gives that column inverted and the others unchanged (a state
    cell: in every step of every sequence)."""
    good = truth_of(model_of(root, cell), cell, rundir / "good")
    text = model_of(root, cell).read_text()
    o = good["outputs"][0]
    bad_text, n = re.subn(rf"assign\s+{o}\s*=\s*([^;]+);", rf"assign {o} = ~(\1);", text)
    assert n == 1, f"model has no plain 'assign {o} = ...;' to invert"
    (rundir / "inv.v").write_text(bad_text)
    inv = truth_of(rundir / "inv.v", cell, rundir / "inv")
    if not indep.is_state(good):
        assert len(good["rows"]) == 2 ** len(good["inputs"])
    gs, bs = model_steps(good), model_steps(inv)
    assert len(gs) == len(bs) > 0
    for g, b in zip(gs, bs):
        assert g[o] in "01" and b[o] == str(1 - int(g[o]))
        assert all(g[z] == b[z] for z in good["outputs"] if z != o)
    print(f"{cell}: model column {o}", "".join(r[o] for r in gs[:64]),
          "; inverted copy", "".join(r[o] for r in bs[:64]))


@pytest.mark.parametrize("cell", [c for c in CELLS if cellspec.state(c) and (cellspec.tel(c) or {}).get("inputs")])
def test_state_sequences_settle(root, rundir, monkeypatch, cell):
    """A TEL decoder's model turns its state in precharge only after a window
    of its own (the datum's rail falling first; under 1 ns): at HOLD_NS a step
    every step of the sequences is settled (0 or 1); at 0.2 ns a step some
    are not, so the step matters and HOLD_NS covers it."""
    model, st, hold = model_of(root, cell), cellspec.state(cell), indep.HOLD_NS
    good = indep.state_truth(model, cell, rundir / "hold", st)
    assert all(v in "01" for s in model_steps(good) for v in s.values()), model_steps(good)
    monkeypatch.setattr(indep, "HOLD_NS", 0.2)
    short = indep.state_truth(model, cell, rundir / "short", st)
    diff = [f"from {sg['q']}: " + " > ".join(indep._state_key(v, good["inputs"]) for v in sg["vecs"])
            for sg, ss in zip(good["seqs"], short["seqs"]) if sg["out"] != ss["out"]]
    assert diff, "steps of 0.2 ns give the same outputs: no time constant of the model to settle"
    print(f"{cell}: {len(good['seqs'])} sequences settled at {hold} ns a step; "
          f"at 0.2 ns {len(diff)} differ, e.g. {diff[0]}")


@pytest.mark.parametrize("cell", CELLS)
def test_gds_without_boundary(root, rundir, views_of, measured, cell):
    """The area check needs exactly one prBoundary box: a GDS copy without it fails."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(views_of(cell) / f"{cell}.gds"))
    ly.clear_layer(ly.find_layer(*indep.BOUNDARY))
    ly.write(str(rundir / "noboundary.gds"))
    meas = copy.deepcopy(measured(cell, "typ"))
    meas["boundary"] = indep.gds_boundary(rundir / "noboundary.gds", cell)
    meas["gds"] = str(rundir / "noboundary.gds")
    bad = fails(check(lib_of(root, "typ"), cell, meas))
    assert [t for t in bad if t.startswith("area:")], bad
    print("caught GDS without prBoundary:", next(t for t in bad if t.startswith("area:")))


# --- arcs: pairs, whens and quiet outputs, on made-up measurements -------------------
@pytest.mark.parametrize("cell", CELLS)
def test_arc_missing_or_extra(root, rundir, measured, cell):
    """Without one arc the pair is reported; a timing group on a pair whose
    output does not depend on the input (if the cell has one) is reported."""
    meas = measured(cell, "typ")
    tree = read(lib_of(root, "typ"))
    o, t, ip = arcs(tree, cell)[0]
    name = arc_name(o, t)
    o.items = [it for it in o.items if not (it[0] == "group" and it[1] in (t, ip))]
    liberty.write(tree, rundir / "missing.lib")
    bad = fails(check(rundir / "missing.lib", cell, meas))
    assert [x for x in bad if x.startswith(f"arcs {name}: 0 timing group")], bad
    print("caught a missing arc:", next(x for x in bad if x.startswith("arcs ")))
    tr = meas["truth"]
    free = [x for x in bad if re.match(r"arcs \S+: 0 timing", x)]
    assert len(free) == 1
    # an extra arc on an independent pair: the first arc's groups copied under another input
    indep_pairs = [(p, q) for q in tr["outputs"] for p in tr["inputs"] if not indep.depends(tr, p, q)]
    if not indep_pairs:
        print(f"{cell}: every output depends on every input; no extra arc to place")
        return
    p, q = indep_pairs[0]
    tree = read(lib_of(root, "typ"))
    opin = next(g for g in pins(tree, cell, "output") if g.args[0] == q)
    o0, t0, ip0 = arcs(tree, cell)[0]
    for g in (t0, ip0):
        new = copy.deepcopy(g)
        new.set_attr("related_pin", p)
        opin.items.append(("group", new))
    liberty.write(tree, rundir / "extra.lib")
    bad = fails(check(rundir / "extra.lib", cell, meas))
    assert [x for x in bad if x.startswith(f"arcs {p}->{q}: 1 timing group")], bad
    print("caught an arc on an independent pair:", next(x for x in bad if x.startswith(f"arcs {p}->{q}")))


@pytest.mark.parametrize("cell", [c for c in CELLS if len(cellspec.inputs(c)) >= 2])
def test_when_forms(root, rundir, measured, cell):
    """A when that leaves out a side input, names one twice, or holds for two
    vectors fails; so does an sdf_cond of another vector."""
    meas = measured(cell, "typ")
    for what, edit, want in (
            ("side input left out", lambda w: re.sub(r"&?!?\w+$", "", w), r"^when \S+ '.*': (names|no when)"),
            ("side input twice", lambda w: w + "&" + w.split("&")[0], r"^when \S+ '.*': names"),
            ("two vectors", lambda w: f"({w})|!({w})", r"^when \S+ '.*': (names|holds for)")):
        tree = read(lib_of(root, "typ"))
        o, t, ip = arcs(tree, cell)[0]
        w = edit(t.attr("when"))
        for g in (t, ip):
            if w:
                g.set_attr("when", w)
            else:                                    # the only side input left out: no when at all
                g.items = [it for it in g.items if not (it[0] == "attr" and it[1] == "when")]
        liberty.write(tree, rundir / "when.lib")
        bad = fails(check(rundir / "when.lib", cell, meas))
        hit = [x for x in bad if re.search(want, x)]
        assert hit, f"{what}: {bad}"
        print(f"caught when '{w}' ({what}): FAIL {hit[0]}")
    tree = read(lib_of(root, "typ"))
    o, t, ip = arcs(tree, cell)[0]
    s = t.attr("sdf_cond")
    t.set_attr("sdf_cond", s.replace("1'b0", "1'bX", 1).replace("1'b1", "1'b0", 1).replace("1'bX", "1'b1"))
    liberty.write(tree, rundir / "sdf.lib")
    bad = fails(check(rundir / "sdf.lib", cell, meas))
    assert [x for x in bad if x.startswith("sdf_cond ")], bad
    print("caught sdf_cond of another vector:", next(x for x in bad if x.startswith("sdf_cond ")))


@pytest.mark.parametrize("cell", [c for c in CELLS if len(cellspec.outputs(c)) >= 2])
@pytest.mark.parametrize("frac,passes", [(1.03, False), (0.97, True)], ids=["past", "inside"])
def test_quiet_outputs(root, measured, cell, frac, passes):
    """Another output moving by LEVEL x VDD during an arc's edges fails its arc."""
    meas = copy.deepcopy(measured(cell, "typ"))
    m = meas["arcs"][0]
    pt = m["points"][5]
    q = next(iter(pt["quiet"]))
    pt["quiet"][q] = frac * indep.LEVEL * meas["vdd"]
    lines = check(lib_of(root, "typ"), cell, meas)
    name = f"{m['in']}->{m['out']}"
    hit = [t for ok, t in lines if not ok and t.startswith(f"quiet {name}: {q} ")]
    assert bool(hit) != passes, fails(lines)
    assert all(ok for ok, t in lines if not t.startswith("quiet ")), fails(lines)
    print(f"{q} moving {frac:.2f} x the limit during {name}: {'passes' if passes else 'caught: ' + hit[0]}")


@pytest.mark.parametrize("cell", CELLS)
def test_arc_not_simulated(root, measured, cell):
    """A Liberty arc with no simulation under its vector fails (never passes unseen)."""
    meas = copy.deepcopy(measured(cell, "typ"))
    m = meas["arcs"].pop(0)
    bad = fails(check(lib_of(root, "typ"), cell, meas))
    name = f"{m['in']}->{m['out']}"
    assert [t for t in bad if t.startswith(f"sim {name}") and "not simulated" in t], bad
    print("caught an arc without simulation:", next(t for t in bad if "not simulated" in t))


@pytest.mark.parametrize("cell", [c for c in CELLS if cellspec.constraints(c)])
def test_constraint_not_simulated(root, measured, cell):
    """A timing check without its simulation, or a table point where the
    bisection found no value, fails (never passes unseen)."""
    meas = copy.deepcopy(measured(cell, "typ"))
    m = meas["constraints"].pop(0)
    bad = fails(check(lib_of(root, "typ"), cell, meas))
    name = f"{m['pin']}<-{m['rel']} {m['type']}"
    assert [t for t in bad if t.startswith(f"sim {name}") and "not simulated" in t], bad
    print("caught a timing check without simulation:", next(t for t in bad if "not simulated" in t))
    meas = copy.deepcopy(measured(cell, "typ"))
    p = meas["constraints"][0]["points"][0]
    p["value"], p["why"] = None, "made up: passes at the fail end too"
    bad = fails(check(lib_of(root, "typ"), cell, meas))
    assert [t for t in bad if "the bench finds no value" in t], bad
    print("caught a table point without a value:", next(t for t in bad if "no value" in t))


@pytest.mark.parametrize("cell", [c for c in CELLS if cellspec.constraints(c)])
@pytest.mark.parametrize("frac,passes", [(1.03, False), (0.97, True)], ids=["past", "inside"])
def test_constrained_pin_quiet(root, measured, cell, frac, passes):
    """A constrained pin's capacitance run where an output moves by LEVEL x VDD fails."""
    meas = copy.deepcopy(measured(cell, "typ"))
    pin, pc = next(iter(meas["pin_caps"].items()))
    o = next(iter(pc["points"][0]["quiet"]))
    pc["points"][0]["quiet"][o] = frac * indep.LEVEL * meas["vdd"]
    lines = check(lib_of(root, "typ"), cell, meas)
    hit = [t for ok, t in lines if not ok and t.startswith(f"quiet {pin} capacitance")]
    assert bool(hit) != passes, fails(lines)
    assert all(ok for ok, t in lines if not t.startswith("quiet ")), fails(lines)
    print(f"{o} moving {frac:.2f} x the limit while {pin} toggles: {'passes' if passes else 'caught: ' + hit[0]}")


def test_constraint_try_definition():
    """The pass rule of one try, on made-up output statistics: a crossing
    10 % of the reference's delay late, an extreme 10 % VDD off, or one
    crossing more; each just inside passes, just past fails."""
    vdd = 1.2
    ref = {"Y": {"x": [(50e-12, "rise")], "max": 1.2, "min": 0.0},
           "YN": {"x": [], "max": 0.02, "min": 0.0}}

    def tr(dy=0.0, ymax=0.0, ynmax=0.0, extra=False):
        st = copy.deepcopy(ref)
        st["Y"]["x"][0] = (50e-12 * (1 + dy), "rise")
        st["Y"]["max"] += ymax
        st["YN"]["max"] += ynmax
        if extra:
            st["YN"]["x"] = [(40e-12, "rise"), (60e-12, "fall")]
        return st
    assert indep.cons_pass(tr(), ref, vdd)
    for f, ok in ((0.97, True), (1.03, False)):
        assert indep.cons_pass(tr(dy=f * indep.CONS_DELAY), ref, vdd) == ok
        assert indep.cons_pass(tr(dy=-f * indep.CONS_DELAY), ref, vdd) == ok
        assert indep.cons_pass(tr(ynmax=f * indep.CONS_LEVEL * vdd), ref, vdd) == ok
        assert indep.cons_pass(tr(ymax=-f * indep.CONS_LEVEL * vdd), ref, vdd) == ok
    assert not indep.cons_pass(tr(extra=True), ref, vdd)
    print("try rule: 0.97 x each limit passes, 1.03 x fails; an extra crossing pair fails")


@pytest.mark.parametrize("cell", [c for c in CELLS if cellspec.state(c)])
def test_state_dc_walks(root, measured, cell):
    """A DC walk that ended in the other state (the netlist lost the state it
    was given) fails the state_function check against the walks, and a
    leakage state nobody reached fails the cover check."""
    meas = copy.deepcopy(measured(cell, "typ"))
    wk = next(w for w in meas["dc_walks"] if w["path"])
    o = next(iter(wk["out"]))
    wk["out"][o] = 1 - wk["out"][o]
    bad = fails(check(lib_of(root, "typ"), cell, meas))
    assert [t for t in bad if re.search(rf"^function {o}: .* vs netlist DC walks", t)], bad
    print("caught a walk that lost its state:", next(t for t in bad if "DC walks" in t))
    meas = copy.deepcopy(measured(cell, "typ"))
    gone = meas["dc"].pop(0)
    bad = fails(check(lib_of(root, "typ"), cell, meas))
    assert [t for t in bad if t.startswith("leakage_power when ") and "no measured state" in t], bad
    print(f"caught leakage state {indep._bits({**gone['in'], **gone['out']})} not measured:",
          next(t for t in bad if "no measured state" in t))


@pytest.mark.parametrize("cell", [c for c in CELLS if cellspec.state(c)])
def test_statetable_forms(root, rundir, measured, cell):
    """A statetable missing, with a row of unknown tokens, on another node
    name, or on a cell without a spec state fails."""
    meas = measured(cell, "typ")
    cases = [("missing", lambda g, c: c.items.remove(("group", g)), r"^statetable: missing"),
             ("row of unknown tokens", lambda g, c: g.set_attr("table", g.attr("table").replace("N", "Q", 1)),
              r"^statetable: statetable row"),
             ("other node", lambda g, c: setattr(g, "args", [g.args[0], "IQX"]), r"^statetable \(")]
    for what, edit, want in cases:
        tree = read(lib_of(root, "typ"))
        c = cell_of(tree, cell)
        edit(c.group("statetable"), c)
        liberty.write(tree, rundir / "st.lib")
        bad = fails(check(rundir / "st.lib", cell, meas))
        hit = [t for t in bad if re.search(want, t)]
        assert hit, f"{what}: {bad}"
        print(f"caught statetable {what}: FAIL {hit[0]}")
    m = copy.deepcopy(meas)
    m["truth"] = {"inputs": m["truth"]["inputs"], "outputs": m["truth"]["outputs"], "rows": []}
    lines = indep.check_state(indep.lib_view(lib_of(root, "typ"), cell), m)
    assert lines and not lines[0][0], lines
    print("caught a statetable on a cell the spec gives no state:", lines[0][1])


def test_when_vector():
    ins = ["A", "AN", "B", "BN"]
    assert indep.when_vector("!AN&B&!BN", "A", ins) == ({"AN": 0, "B": 1, "BN": 0}, None)
    assert indep.when_vector(None, "A", ["A"]) == ({}, None)
    for w in (None, "!AN&B", "!AN&B&!BN&B", "!AN&B&!BN&A", "(!AN&B&!BN)|(AN&B&!BN)", "!AN&B&!BN&!B"):
        v, why = indep.when_vector(w, "A", ins)
        assert v is None and why, w
        print(f"when '{w}' refused: {why}")
    assert indep.sdf_vector("AN == 1'b0 && B == 1'b1") == {"AN": 0, "B": 1}
    assert indep.sdf_vector("AN == 1'b0 || B == 1'b1") is None
    assert indep.sdf_vector("AN == 1'b0 && AN == 1'b1") is None


# --- limits: one entry moved just past / just inside its limit ---------------
def _dims_of(tb):
    return len(tb.rows), len(tb.rows[0])


KINDS = {"delay": ("cell_rise", "cell_fall", "delay"),
         "transition": ("rise_transition", "fall_transition", "transition"),
         "power": ("rise_power", "fall_power", "energy")}
POINTS = {"inner": (1, 2), "edge": (3, 0)}       # both on every corner's sample (on_sample)


def edge_cases():
    out = []
    for kind in KINDS:
        for where in POINTS:
            out.append((kind, where))
    out += [("capacitance", "capacitance"), ("capacitance", "rise_capacitance"),
            ("leakage", "state0"), ("leakage", "state1"), ("leakage", "cell_leakage_power")]
    cons = [("constraint", "largest"), ("constraint", "smallest")]
    return [(cell, c, k, w, side, f, passes) for cell in CELLS for c in CORNERS
            for k, w in out + (cons if cellspec.constraints(cell) else [])
            for side in (+1, -1) for f, passes in ((1.03, False), (0.97, True))]


@pytest.mark.parametrize("cell,corner,kind,where,side,factor,passes", edge_cases(),
                         ids=[f"{e[0]}-{e[1]}-{e[2]}-{e[3]}-{'plus' if e[4] > 0 else 'minus'}-"
                              f"{'inside' if e[6] else 'past'}" for e in edge_cases()])
def test_limit_edges(root, rundir, measured, cell, corner, kind, where, side, factor, passes):
    meas = measured(cell, corner)
    view = indep.lib_view(lib_of(root, corner), cell)
    tree = read(lib_of(root, corner))
    if kind in KINDS:
        i, j = POINTS[where]
        rise, fall, key = KINDS[kind]
        name, edge = (rise, "rise") if where == "inner" else (fall, "fall")
        o, t, ip = first_with(tree, cell, name)
        a = next(x for x in view["arcs"] if (x["in"], x["out"], x["when"]) ==
                 (t.attr("related_pin"), o.args[0], t.attr("when")))
        side_v, _ = indep.when_vector(a["when"], a["in"], view["inputs"])
        m = indep._measured_arc(meas, a, side_v)
        on_sample(SimpleNamespace(meas=meas), i, j, *_dims_of(tables(ip if kind == "power" else t, (name,))[0]))
        p = next(q for q in m["points"] if (q["i"], q["j"]) == (i, j))
        sim = p[edge][key]
        unit = view["energy_unit"] if kind == "power" else view["time_unit"]
        if kind == "power":
            assert not view["in_power"][a["in"]], "edge test assumes no input-pin internal power"
        floor = indep.power_floor(p["c"], meas["vdd"]) if kind == "power" else 0.0
        new = sim + side * factor * indep.limit(kind, sim, floor)
        (tb,) = tables(ip if kind == "power" else t, (name,))
        tb.set(i, j, new / unit)
        label = f"{name} {a['name']} [{i},{j}] ({where})"
        want = rf"^{name} {re.escape(a['name'])} \[{i},{j}\] "
    elif kind == "capacitance":
        pin = view["inputs"][0]
        cr, cf, _ = indep.cap_samples(pin, indep.check_arcs(view, meas)[1], meas)
        mr, mf = sum(cr) / len(cr), sum(cf) / len(cf)
        sim = mr if where == "rise_capacitance" else 0.5 * (mr + mf)
        new = sim + side * factor * indep.limit(kind, sim)
        pins(tree, cell, "input")[0].set_attr(where, repr(new / view["cap_unit"]))
        label = f"pin {pin} {where}"
        want = rf"^{where} {pin}:"
    elif kind == "constraint":
        # the entry of the largest |value| (the relative bound governs) or the
        # smallest (the absolute floor), moved just inside or past its bound
        pts = [(c, p) for c in meas["constraints"] for p in c["points"] if p["value"] is not None]
        pick = max if where == "largest" else min
        c, p = pick(pts, key=lambda cp: abs(cp[1]["value"]))
        sim = p["value"]
        new = sim + side * factor * indep.cons_limit(sim)
        tname = f"{p['edge']}_constraint"
        _, t = next((q, t) for q, t in cons_groups(tree, cell)
                    if (q.args[0], t.attr("related_pin"), t.attr("timing_type")) == (c["pin"], c["rel"], c["type"]))
        (tb,) = tables(t, (tname,))
        i, j = (p["ia"], p["ic"]) if tb.vars[0] == indep.CONS_VARS[0] else (p["ic"], p["ia"])
        tb.set(i, j, new / view["time_unit"])
        name = f"{c['pin']}<-{c['rel']} {c['type']}"
        label = f"{tname} {name} [{p['ia']},{p['ic']}] ({where} |value|, {sim * 1e12:.2f} ps, bound " \
                f"{indep.cons_limit(sim) * 1e12:.2f} ps)"
        want = rf"^{tname} {re.escape(name)} \[{p['ia']},{p['ic']}\] "
    else:
        states = meas["dc"]
        if where == "cell_leakage_power":
            sim = sum(st["power"] for st in states) / len(states)
            g, attr = cell_of(tree, cell), "cell_leakage_power"
            want = r"^cell_leakage_power:"
        else:
            g = cell_of(tree, cell).groups("leakage_power")[int(where[-1])]
            when, attr = g.attr("when"), "value"
            want = rf"^leakage_power when '{re.escape(when)}':"
            hit = [st for st in states if liberty.eval_when(when, {**st["in"], **st["out"]})]
            sim = sum(st["power"] for st in hit) / len(hit)
        new = sim + side * factor * indep.limit(kind, sim)
        g.set_attr(attr, repr(new / view["leak_unit"]))
        label = f"{where} {attr}"
    path = rundir / "edge.lib"
    liberty.write(tree, path)
    bad = fails(check(path, cell, meas))
    judge_edge(bad, f"{cell} {corner} {label} set to sim {'+' if side > 0 else '-'} {factor:.2f} x limit",
               passes, want)


def judge_edge(bad, what, passes, want):
    """Just inside a limit passes; just past it fails on the check meant for it."""
    if passes:
        assert not bad, f"{what}: should pass, failed: {bad}"
        print(f"just inside passes: {what}")
    else:
        hit = [t for t in bad if re.search(want, t)]
        assert hit, f"{what}: NOT caught by its own check (failing: {bad})"
        print(f"caught just past its limit: {what}: FAIL {hit[0]}")


# --- exact checks: one value moved just past / just inside its tolerance ------
def _exact_area(tree, cell, f):
    """area moved by f x AREA_TOL (absolute, um2)."""
    g = cell_of(tree, cell)
    g.set_attr("area", repr(float(g.attr("area")) + f * indep.AREA_TOL))


def _exact_rel(get):
    def move(tree, cell, f):
        g, name, k, pos = get(tree, cell)
        if k is None:
            g.set_attr(name, repr(float(g.attr(name)) * (1 + f * indep.EXACT)))
        else:
            idx = liberty.floats(g.cattr(f"index_{k}"))
            idx[pos] *= 1 + f * indep.EXACT
            g.set_cattr(f"index_{k}", [", ".join(repr(x) for x in idx)])
    return move


EXACT_CASES = [
    ("area", _exact_area, r"^area:"),
    ("max_capacitance", _exact_rel(lambda t, c: (pins(t, c, "output")[0], "max_capacitance", None, None)),
     r"^max_capacitance "),
    ("max_transition", _exact_rel(lambda t, c: (pins(t, c, "input")[0], "max_transition", None, None)),
     r"^max_transition "),
    ("template index_2", _exact_rel(lambda t, c: (t.groups("lu_table_template")[0], None, 2, 1)),
     r"^template \S+ index_2"),
    ("cell_fall index_1", _exact_rel(lambda t, c: (tables(first_with(t, c, "cell_fall")[1], ("cell_fall",))[0].group,
                                                    None, 1, 2)),
     r"^index cell_fall \S+ index_1"),
]
EXACT_EDGES = [(cell, c, side, f, f < 1) for cell in CELLS for c in EXACT_CASES for side in (+1, -1)
               for f in (1.03, 0.97)]


@pytest.mark.parametrize("cell,case,side,factor,passes", EXACT_EDGES,
                         ids=[f"{e[0]}-{e[1][0].replace(' ', '_')}-{'plus' if e[2] > 0 else 'minus'}-"
                              f"{'inside' if e[4] else 'past'}" for e in EXACT_EDGES])
def test_exact_edges(root, rundir, measured, cell, case, side, factor, passes):
    name, move, want = case
    tree = read(lib_of(root, "typ"))
    move(tree, cell, side * factor)
    liberty.write(tree, rundir / "exact.lib")
    bad = fails(check(rundir / "exact.lib", cell, measured(cell, "typ")))
    judge_edge(bad, f"{cell} {name} moved by {'+' if side > 0 else '-'}{factor:.2f} x its tolerance", passes, want)


@pytest.mark.parametrize("cell", [c for c in CELLS if not cellspec.state(c)])
@pytest.mark.parametrize("sep,passes", [(1.9, False), (2.1, True)], ids=["past", "inside"])
def test_swap_margin(root, rundir, measured, cell, sep, passes):
    """If rise and fall were closer than SWAP_MARGIN limits everywhere, a swapped
    library could pass: the swap check must then fail. A measurement of the
    first arc is made up from the real one: every fall value equal to its rise
    value except the transitions at the point with the longest one, set `sep`
    limits apart (and written into the library there)."""
    meas = copy.deepcopy(measured(cell, "typ"))
    view = indep.lib_view(lib_of(root, "typ"), cell)
    a = view["arcs"][0]
    m = indep._measured_arc(meas, a, indep.when_vector(a["when"], a["in"], view["inputs"])[0])
    for p in m["points"]:
        p["fall"] = dict(p["rise"])
        p["cin_fall"] = p["cin_rise"]
    p = max(m["points"], key=lambda q: q["rise"]["transition"])
    sr = p["rise"]["transition"]
    rel = indep.TOL["transition"][0]
    sf = sr / (1 - rel * sep)                         # (sf - sr) = sep * limit(sf)
    assert rel * sr > indep.TOL["transition"][1], "the relative limit must govern here"
    p["fall"]["transition"] = sf
    tree = read(lib_of(root, "typ"))
    t = arcs(tree, cell)[0][1]
    for name, v in (("rise_transition", sr), ("fall_transition", sf)):
        (tb,) = tables(t, (name,))
        tb.set(p["i"], p["j"], v / view["time_unit"])
    path = rundir / "swap.lib"
    liberty.write(tree, path)
    lines = check(path, cell, meas)
    (line,) = [(ok, x) for ok, x in lines if x.startswith(f"swap {a['name']}:")]
    assert line[0] == passes, line[1]
    print(f"rise/fall {sep} limits apart: swap check {'passes' if passes else 'fails (caught)'}: {line[1]}")


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_roundtrip_passes(root, rundir, measured, cell, corner):
    """The writer used for the damaged copies changes nothing by itself."""
    tree = liberty.read(lib_of(root, corner))
    path = rundir / f"roundtrip_{corner}.lib"
    liberty.write(tree, path)
    assert not fails(check(path, cell, measured(cell, corner)))


def test_grid_read_as_data(root, rundir):
    g = indep.read_grid(root / GRID)
    assert len(g["slews"]) >= 2 and len(g["loads"]) >= 2
    bad = rundir / "grid.tcl"
    bad.write_text("set grid(slews) {0.1 0.2}\n")
    with pytest.raises(indep.BenchError, match=r"grid\(loads\)"):
        indep.read_grid(bad)
    bad.write_text("set grid(slews) {0.2 0.1}\nset grid(loads) {0.001}\n")
    with pytest.raises(indep.BenchError, match="increasing"):
        indep.read_grid(bad)
    print("grid:", g)


def test_boolean_expressions():
    for expr, v, want in (("A", {"A": 1}, 1), ("!A", {"A": 1}, 0), ("A'", {"A": 0}, 1),
                          ("A B", {"A": 1, "B": 0}, 0), ("A+B", {"A": 1, "B": 0}, 1),
                          ("!(A&B)|C", {"A": 1, "B": 1, "C": 0}, 0), ("A^B", {"A": 1, "B": 1}, 0),
                          ("!A B + C", {"A": 0, "B": 1, "C": 0}, 1), ("A*!B", {"A": 1, "B": 0}, 1)):
        assert liberty.eval_when(expr, v) == bool(want), expr
    for expr in ("A+", "(A", "A)", "", "A ? B"):
        with pytest.raises(liberty.LibertyError):
            liberty.boolean(expr)
    assert indep._sense_of("A", "A", ["A"]) == "positive_unate"
    assert indep._sense_of("!A", "A", ["A"]) == "negative_unate"
    assert indep._sense_of("A^B", "A", ["A", "B"]) == "non_unate"
    assert indep._sense_of("A^B", "A", ["A", "B"], {"B": 1}) == "negative_unate"
    assert indep._sense_of("A&B", "A", ["A", "B"], {"B": 0}) == "independent"


# --- command line: exit codes, nokit, bad input --------------------------------
def run_cli(root, *args, env=None):
    if "--cell" not in args:
        args = ("--cell", CELLS[0]) + args
    return subprocess.run([sys.executable, str(BENCH / "indep.py"), *map(str, args)],
                          cwd=root, capture_output=True, text=True, env=env)


@pytest.mark.parametrize("cell", CELLS)
def test_cli_pass_and_fail(root, rundir, pex_of, measured, cell):
    """The session's typ measurement came from the command line: exit 0 on the
    committed Liberty; a damaged copy against the saved measurement exits 1."""
    p, saved = measured.cli(cell, "typ")
    assert p.returncode == 0, p.stdout + p.stderr
    assert re.search(r"checks, 0 failed", p.stdout)
    print("CLI: committed typ lib exit 0:", p.stdout.strip().splitlines()[-1])
    tree = read(lib_of(root, "typ"))
    dmg_delay_halved(tree, SimpleNamespace(cell=cell))
    liberty.write(tree, rundir / "halved.lib")
    p = run_cli(root, "--cell", cell, "--lib", rundir / "halved.lib", "--corner", "typ",
                "--netlist", pex_of(cell), "--measurement", saved)
    assert p.returncode == 1, p.stdout + p.stderr
    print("CLI: delay-halved copy against the saved measurement exit 1, caught:",
          next(t for t in p.stdout.splitlines() if t.startswith("FAIL")))
    p = run_cli(root, "--cell", cell, "--lib", lib_of(root, "slow"), "--corner", "slow",
                "--netlist", pex_of(cell), "--measurement", saved)
    assert p.returncode == 2 and "not of this corner" in p.stderr, p.stdout + p.stderr
    print("CLI: saved typ measurement refused for slow:", p.stderr.strip())


def test_cli_nokit(root, rundir, pex_of):
    env = dict(os.environ, PDK_ROOT=str(rundir / "nokit"))
    p = run_cli(root, "--lib", lib_of(root, "typ"), "--corner", "typ", "--netlist", pex_of(CELLS[0]),
                "--rundir", rundir / "x", env=env)
    assert p.returncode == 2 and "nokit" in p.stderr, p.stdout + p.stderr
    print("caught missing kit:", p.stderr.strip())


def test_cli_bad_input(root, rundir, pex_of):
    cell = CELLS[0]
    pex = pex_of(cell)
    nosub = rundir / "nosub.spice"
    nosub.write_text("* no subckt here\n.end\n")
    broken = rundir / "broken.lib"
    broken.write_text(f"library (x) {{\n  cell ({cell}) {{\n")
    nogrid = rundir / "nogrid.tcl"
    nogrid.write_text("# no grid here\n")
    typ = ["--lib", lib_of(root, "typ"), "--corner", "typ"]
    cases = [
        ("missing Liberty", ["--lib", rundir / "none.lib", "--corner", "typ", "--netlist", pex], "cannot read Liberty"),
        ("truncated Liberty", ["--lib", broken, "--corner", "typ", "--netlist", pex], "unclosed group"),
        ("unknown corner", ["--lib", lib_of(root, "typ"), "--corner", "fast", "--netlist", pex], "unknown corner"),
        ("cell not in Liberty", typ + ["--cell", "nocell", "--netlist", pex], "no cell nocell"),
        ("netlist without the subckt", typ + ["--netlist", nosub], "no .subckt"),
        ("missing grid", typ + ["--netlist", pex, "--grid", rundir / "none.tcl"], "cannot read grid"),
        ("grid without its lines", typ + ["--netlist", pex, "--grid", nogrid], "want one 'set grid(slews)"),
        ("missing model", typ + ["--netlist", pex, "--model", rundir / "none.v"], "cannot read Verilog model"),
        ("missing GDS", typ + ["--netlist", pex, "--gds", rundir / "none.gds"], "no GDS"),
        ("missing measurement", typ + ["--netlist", pex, "--measurement", rundir / "none.json"],
         "cannot read measurement"),
        ("missing spec", typ + ["--netlist", pex, "--spec", rundir / "none.tcl"], "no spec"),
    ]
    for what, args, msg in cases:
        p = run_cli(root, *args, "--rundir", rundir / "x")
        assert p.returncode == 2 and msg in p.stderr, f"{what}: {p.returncode} {p.stdout}{p.stderr}"
        assert "Traceback" not in p.stderr
        print(f"bad input '{what}' refused: {p.stderr.strip()}")


# --- a made-up cell: the bench's checks on made-up numbers (no simulation) ----------
# A two-input AND (Y = A&B; arcs A->Y when B, B->Y when A) on a made-up 4 x 4 grid,
# its Liberty written here from one set of figures and its measurement made up
# from the same figures: every check passes; one figure moved on the Liberty side
# only must fail its own line and no other. Seconds, not a simulation; these are
# the tests a damage of the bench's own code (tests/gate_bugs/) must fail.
MK = "mk_and2"
MK_VDD = 1.2
MK_GRID = {"slews": [0.02e-9, 0.1e-9, 0.3e-9, 1.0e-9], "loads": [1e-15, 20e-15, 60e-15, 180e-15],
           "energy_window": [0.6e-9, 40e-9 / 1e-12]}
MK_LEAK = {"00": 100e-12, "01": 150e-12, "10": 120e-12, "11": 300e-12}   # W, by A B
MK_CHECK = ("A", "B", "non_seq_setup_rising")       # the timing check of the constrained variant


def mk_figures(check=False):
    """The made-up cell's figures (SI): every table entry, pin charge and leakage; with
    check, A is constrained against B (no A->Y arc, a setup check, A's own capacitance run)."""
    ns, nl = len(MK_GRID["slews"]), len(MK_GRID["loads"])
    base = {"A": 30e-12, "B": 40e-12}
    f = {"arcs": {}, "leak": dict(MK_LEAK), "check": None, "pin_caps": {}}
    for p in ("B",) if check else ("A", "B"):
        t = {}
        for i in range(ns):
            for j in range(nl):
                g = 1 + 0.5 * i + 2.0 * j
                t[(i, j)] = {"rise": {"delay": base[p] * g, "transition": 30e-12 * (1 + 0.6 * i + 1.5 * j),
                                      "energy": 2e-15 * (1 + 0.2 * i + 0.1 * j)},
                             "fall": {"delay": 1.3 * base[p] * g, "transition": 36e-12 * (1 + 0.6 * i + 1.5 * j),
                                      "energy": 1.6e-15 * (1 + 0.2 * i + 0.1 * j)},
                             # input charge / VDD: unequal over the points, so min, mean and max differ
                             "cin_rise": (1.0e-15 if p == "A" else 1.2e-15) * (1 + 0.02 * i + 0.05 * j),
                             "cin_fall": (0.9e-15 if p == "A" else 1.1e-15) * (1 + 0.03 * i + 0.04 * j)}
        f["arcs"][p] = t
    if check:
        f["check"] = {(e, ia, ic): (25e-12 if e == "rise" else 35e-12) * (1 + 0.8 * ia + 0.3 * ic)
                      for e in ("rise", "fall") for ia in range(ns) for ic in range(ns)}
        f["pin_caps"]["A"] = [{"cin_rise": 1.0e-15 * (1 + 0.02 * k), "cin_fall": 0.9e-15 * (1 + 0.03 * k)}
                              for k in range(ns)]
    return f


def _mk_caps(f, p):
    """(rise samples, fall samples) of pin p at a corner: what the bench takes a pin's
    capacitance from (indep.cap_samples)."""
    if p in f["pin_caps"]:
        pts = f["pin_caps"][p]
        return [x["cin_rise"] for x in pts], [x["cin_fall"] for x in pts]
    pts = f["arcs"][p].values()
    return [x["cin_rise"] for x in pts], [x["cin_fall"] for x in pts]


def _mk_sampled(f, corner):
    """The figures with each table reduced to the corner's sample (the capacitance the
    bench sees is over the sampled points only)."""
    ns, nl = len(MK_GRID["slews"]), len(MK_GRID["loads"])
    keep = indep.sample(corner, ns, nl)
    g = copy.deepcopy(f)
    g["arcs"] = {p: {k: v for k, v in t.items() if k in keep} for p, t in f["arcs"].items()}
    return g


def mk_liberty(f, corner="typ", edit=None):
    """The made-up cell's Liberty text from figures f; edit(name, value) -> value may
    change any one figure on the way (names: 'cell_rise B [i,j]', 'capacitance A',
    'rise_capacitance_range min A', 'leakage_power 01', 'rise_constraint A [ia,ic]', ...)."""
    ed = edit or (lambda name, v: v)
    ns, nl = len(MK_GRID["slews"]), len(MK_GRID["loads"])
    s = ", ".join(repr(x / 1e-9) for x in MK_GRID["slews"])
    c = ", ".join(repr(x / 1e-12) for x in MK_GRID["loads"])
    vdd, temp = indep.CORNERS[corner]["vdd"], indep.CORNERS[corner]["temp"]
    sampled = _mk_sampled(f, corner)
    L = ["library (mk) {", '  time_unit : "1ns";', '  voltage_unit : "1V";', '  leakage_power_unit : "1pW";',
         "  capacitive_load_unit (1, pf);", f"  nom_voltage : {vdd};", f"  nom_temperature : {temp};"]
    L += [f"  {k}_threshold_pct_{e} : {v};" for k, v in (("input", 50), ("output", 50)) for e in ("rise", "fall")]
    L += [f"  slew_{k}_threshold_pct_{e} : {v};" for k, v in (("lower", 20), ("upper", 80)) for e in ("rise", "fall")]
    L += ["  slew_derate_from_library : 1;",
          f"  default_max_capacitance : {ed('default_max_capacitance', MK_GRID['loads'][-1] / 1e-12)!r};",
          f"  default_max_transition : {ed('default_max_transition', MK_GRID['slews'][-1] / 1e-9)!r};"]
    for kind, name, v1, v2, i2 in (("lu_table_template", "tt", indep.S_VARS[0], indep.C_VARS[0], c),
                                   ("power_lut_template", "pt", indep.S_VARS[0], indep.C_VARS[0], c),
                                   ("lu_table_template", "ct", indep.CONS_VARS[0], indep.CONS_VARS[1], s)):
        L += [f"  {kind} ({name}) {{", f"    variable_1 : {v1};", f"    variable_2 : {v2};",
              f'    index_1 ("{s}");', f'    index_2 ("{i2}");', "  }"]
    unit = {"cell": 1e-9, "transition": 1e-9, "power": 1e-12}

    def table(kind, tmpl, vals, name, scale):
        rows = [", ".join(repr(ed(f"{name} [{i},{j}]", vals[i][j] / scale)) for j in range(len(vals[i])))
                for i in range(len(vals))]
        return [f"      {kind} ({tmpl}) {{", "        values (" + ", ".join(f'"{r}"' for r in rows) + ");",
                "      }"]
    leak = f["leak"]
    mean = sum(leak.values()) / len(leak)
    L += [f"  cell ({MK}) {{", f"    area : {ed('area', 10.0)!r};",
          f"    cell_leakage_power : {ed('cell_leakage_power', mean / 1e-12)!r};"]
    for k, v in leak.items():
        when = "&".join(("" if b == "1" else "!") + p for p, b in zip("AB", k))
        L += ["    leakage_power () {", f'      when : "{when}";',
              f"      value : {ed(f'leakage_power {k}', v / 1e-12)!r};", "    }"]
    for p in ("A", "B"):
        cr, cf = _mk_caps(sampled, p)
        mr, mf = sum(cr) / len(cr), sum(cf) / len(cf)
        L += [f"    pin ({p}) {{", "      direction : input;",
              f"      capacitance : {ed(f'capacitance {p}', 0.5 * (mr + mf) / 1e-12)!r};",
              f"      rise_capacitance : {ed(f'rise_capacitance {p}', mr / 1e-12)!r};",
              f"      fall_capacitance : {ed(f'fall_capacitance {p}', mf / 1e-12)!r};",
              f"      rise_capacitance_range ({ed(f'rise_capacitance_range min {p}', min(cr) / 1e-12)!r}, "
              f"{ed(f'rise_capacitance_range max {p}', max(cr) / 1e-12)!r});",
              f"      fall_capacitance_range ({ed(f'fall_capacitance_range min {p}', min(cf) / 1e-12)!r}, "
              f"{ed(f'fall_capacitance_range max {p}', max(cf) / 1e-12)!r});",
              f"      max_transition : {ed(f'max_transition {p}', MK_GRID['slews'][-1] / 1e-9)!r};"]
        if f["check"] and p == MK_CHECK[0]:
            L += ["      timing () {", f'        related_pin : "{MK_CHECK[1]}";',
                  f"        timing_type : {MK_CHECK[2]};"]
            for e in ("rise", "fall"):
                vals = [[f["check"][(e, ia, ic)] for ic in range(ns)] for ia in range(ns)]
                L += ["  " + x for x in table(f"{e}_constraint", "ct", vals, f"{e}_constraint {p}", 1e-9)]
            L += ["      }"]
        L += ["    }"]
    L += ["    pin (Y) {", "      direction : output;", '      function : "A&B";',
          f"      max_capacitance : {ed('max_capacitance Y', MK_GRID['loads'][-1] / 1e-12)!r};",
          f"      min_capacitance : {ed('min_capacitance Y', MK_GRID['loads'][0] / 1e-12)!r};"]
    for p, t in f["arcs"].items():
        q = "B" if p == "A" else "A"
        L += ["      timing () {", f'        related_pin : "{p}";', f'        when : "{q}";',
              f'        sdf_cond : "{q} == 1\'b1";',
              f"        timing_sense : {ed(f'timing_sense {p}', 'positive_unate')};",
              "        timing_type : combinational;"]
        for kind, edge, key in (("cell_rise", "rise", "delay"), ("cell_fall", "fall", "delay"),
                                ("rise_transition", "rise", "transition"), ("fall_transition", "fall", "transition")):
            vals = [[t[(i, j)][edge][key] for j in range(nl)] for i in range(ns)]
            L += ["  " + x for x in table(kind, "tt", vals, f"{kind} {p}", 1e-9)]
        L += ["      }", "      internal_power () {", f'        related_pin : "{p}";', f'        when : "{q}";']
        for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
            vals = [[t[(i, j)][edge]["energy"] for j in range(nl)] for i in range(ns)]
            L += ["  " + x for x in table(kind, "pt", vals, f"{kind} {p}", 1e-12)]
        L += ["      }"]
    L += ["    }", "  }", "}"]
    return "\n".join(L) + "\n"


def mk_measurement(f, corner="typ"):
    """The bench's measurement of the made-up cell, as indep.measure() returns it, from
    the same figures: every point of the corner's sample of every arc and timing check."""
    ns, nl = len(MK_GRID["slews"]), len(MK_GRID["loads"])
    vdd, temp = indep.CORNERS[corner]["vdd"], indep.CORNERS[corner]["temp"]
    ins, outs = ["A", "B"], ["Y"]
    rows = [{"in": {"A": a, "B": b}, "out": {"Y": str(a & b)}} for a in (0, 1) for b in (0, 1)]
    dc = [{"in": {"A": a, "B": b}, "out": {"Y": a & b}, "volts": {"Y": vdd * (a & b)},
           "power": f["leak"][f"{a}{b}"]} for a in (0, 1) for b in (0, 1)]
    arcs_ = []
    for p, t in f["arcs"].items():
        q = "B" if p == "A" else "A"
        pts = [{"i": i, "j": j, "s": MK_GRID["slews"][i], "c": MK_GRID["loads"][j], "quiet": {},
                "moves": ["rise", "fall"], "sense": "positive_unate",
                "rise": dict(t[(i, j)]["rise"]), "fall": dict(t[(i, j)]["fall"]),
                "cin_rise": t[(i, j)]["cin_rise"], "cin_fall": t[(i, j)]["cin_fall"]}
               for i, j in indep.sample(corner, ns, nl)]
        arcs_.append({"in": p, "out": "Y", "side": {q: 1}, "points": pts})
    defs = {f"{k}_threshold_pct_{e}": v for k, v in (("input", 0.5), ("output", 0.5)) for e in ("rise", "fall")}
    defs.update({f"slew_{k}_threshold_pct_{e}": v for k, v in (("lower", 0.2), ("upper", 0.8))
                 for e in ("rise", "fall")})
    defs["slew_derate"] = 1.0
    spec = {"constraints": [list(MK_CHECK)] if f["check"] else [], "state": {}}
    cons, caps = [], {}
    if f["check"]:
        pts = [{"edge": e, "ia": ia, "ic": ic, "sa": MK_GRID["slews"][ia], "sc": MK_GRID["slews"][ic],
                "value": f["check"][(e, ia, ic)], "bracket": [f["check"][(e, ia, ic)] - 0.5e-12,
                                                              f["check"][(e, ia, ic)] + 0.5e-12],
                "tries": 12, "why": None}
               for e in ("rise", "fall") for ia, ic in indep.sample(corner, ns, ns)]
        cons = [{"pin": MK_CHECK[0], "rel": MK_CHECK[1], "type": MK_CHECK[2], "side": {}, "points": pts}]
        caps = {p: {"side": {"B": 0}, "points": [{**x, "quiet": {"Y": 0.0}} for x in v]}
                for p, v in f["pin_caps"].items()}
    return {"cell": MK, "corner": corner, "vdd": vdd, "temp": temp, "netlist_sha": "0" * 16, "defs": defs,
            "grid": MK_GRID, "sample": indep.SAMPLE.get(corner), "arcs": arcs_, "dc": dc, "dc_walks": None,
            "truth": {"inputs": ins, "outputs": outs, "rows": rows},
            "boundary": {"shapes": 1, "boxes": [[0, 0, 2.0, 5.0]], "w": 2.0, "h": 5.0}, "gds": f"{MK}.gds",
            "spec": spec, "pin_caps": caps, "constraints": cons}


def mk_check(tmp, f, corner, edit=None, meas=None):
    """The bench's lines on the made-up cell's Liberty (one figure edited) against its
    measurement (made up from f unless given)."""
    path = tmp / f"{MK}_{corner}.lib"
    path.write_text(mk_liberty(f, corner, edit))
    return indep.compare(indep.lib_view(path, MK), meas or mk_measurement(f, corner))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("check", [False, True], ids=["arcs", "timing_check"])
def test_madeup_cell_passes(tmp_path, corner, check):
    """The made-up cell's Liberty against its own figures: every check passes, and the
    bench judges every table entry of its sample, every pin's capacitance and range
    and every leakage state (the cases below move one of them)."""
    f = mk_figures(check)
    lines = mk_check(tmp_path, f, corner)
    assert not fails(lines), fails(lines)
    got = compared(lines)
    ns, nl = len(MK_GRID["slews"]), len(MK_GRID["loads"])
    for p in f["arcs"]:
        for k in indep.TABLES:
            assert got.get((k, f"{p}->Y")) == indep.sample(corner, ns, nl), (k, p, got.get((k, f"{p}->Y")))
    if check:
        name = f"{MK_CHECK[0]}<-{MK_CHECK[1]} {MK_CHECK[2]}"
        for k in indep.CONSTRAINT:
            assert got.get((k, name)) == indep.sample(corner, ns, ns), (k, got.get((k, name)))
    print(f"made-up {MK} ({'with a timing check' if check else 'two arcs'}) at {corner}: {len(lines)} checks pass")


# The entries one moves, each of its own kind of limit: (label, figure name in
# mk_liberty, get(f, corner) -> (sim, limit, Liberty unit, the term that governs the
# limit), whether the cell is the constrained variant, the line that must fail).
# Table entries of the second arc (B->Y) at [0,0] and [3,3], both on every corner's
# sample: the absolute floor governs at one, the relative bound at the other (power:
# relative at the 1 fF load, the power floor at the largest).
# The bench's tolerances as its header states them (|lib - sim| <= max(rel x |sim|,
# floor)): the cases below move entries by these, not by the module's constants, so
# a tolerance loosened in the code is caught, not followed.
STATED_TOL = {"delay": (0.002, 0.5e-12), "transition": (0.005, 1e-12), "power": (0.005, 0.0),
              "capacitance": (0.01, 0.0), "leakage": (0.005, 0.0)}
STATED_CONS_TOL = (0.05, 2e-12)
STATED_POWER_FLOOR = 5e-4          # x C_load x VDD^2


def stated_limit(kind, sim, floor=0.0):
    rel, ab = STATED_TOL[kind]
    return max(rel * abs(sim), ab, floor)


def _governs(sim, rel, floor):
    return "relative" if rel * abs(sim) >= floor else "floor"


def _tab(kind, key, edge, i, j):
    tol = {"delay": "delay", "transition": "transition", "energy": "power"}[key]

    def get(f, corner):
        sim = f["arcs"]["B"][(i, j)][edge][key]
        c, vdd = MK_GRID["loads"][j], indep.CORNERS[corner]["vdd"]
        floor = STATED_POWER_FLOOR * c * vdd * vdd if key == "energy" else STATED_TOL[tol][1]
        return sim, stated_limit(tol, sim, floor if key == "energy" else 0.0), \
            {"delay": 1e-9, "transition": 1e-9, "energy": 1e-12}[key], _governs(sim, STATED_TOL[tol][0], floor)
    return get


def _cap(name, pin):
    def get(f, corner):
        cr, cf = _mk_caps(_mk_sampled(f, corner), pin)
        mr, mf = sum(cr) / len(cr), sum(cf) / len(cf)
        sim = {"capacitance": 0.5 * (mr + mf), "rise_capacitance": mr, "fall_capacitance": mf,
               "rise_capacitance_range min": min(cr), "rise_capacitance_range max": max(cr),
               "fall_capacitance_range min": min(cf), "fall_capacitance_range max": max(cf)}[name]
        return sim, stated_limit("capacitance", sim), 1e-12, "relative"
    return get


def _leak(state):
    def get(f, corner):
        v = f["leak"]
        sim = sum(v.values()) / len(v) if state is None else v[state]
        return sim, stated_limit("leakage", sim), 1e-12, "relative"
    return get


def _cons(edge, ia, ic):
    def get(f, corner):
        sim = f["check"][(edge, ia, ic)]
        rel, ab = STATED_CONS_TOL
        return sim, max(rel * abs(sim), ab), 1e-9, _governs(sim, rel, ab)
    return get


ENTRY_KINDS = []
for _k, _key, _e in (("cell_rise", "delay", "rise"), ("cell_fall", "delay", "fall"),
                     ("rise_transition", "transition", "rise"), ("fall_transition", "transition", "fall"),
                     ("rise_power", "energy", "rise"), ("fall_power", "energy", "fall")):
    for _i, _j, _gov in ((0, 0, "relative" if _key == "energy" else "floor"),
                         (3, 3, "floor" if _key == "energy" else "relative")):
        ENTRY_KINDS.append((f"{_k} B->Y [{_i},{_j}] {_gov}", f"{_k} B [{_i},{_j}]", _tab(_k, _key, _e, _i, _j), False,
                            rf"^{_k} B->Y \[{_i},{_j}\] "))
for _n in ("capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range min",
           "rise_capacitance_range max", "fall_capacitance_range min", "fall_capacitance_range max"):
    ENTRY_KINDS.append((f"{_n} B relative", f"{_n} B", _cap(_n, "B"), False, rf"^{_n} B:"))
ENTRY_KINDS += [("leakage_power 01 relative", "leakage_power 01", _leak("01"), False, r"^leakage_power when '!A&B':"),
                ("cell_leakage_power relative", "cell_leakage_power", _leak(None), False, r"^cell_leakage_power:")]
for _e in ("rise", "fall"):
    for _ia, _ic, _gov in ((0, 0, "floor"), (3, 3, "relative")):
        ENTRY_KINDS.append((f"{_e}_constraint A<-B [{_ia},{_ic}] {_gov}", f"{_e}_constraint A [{_ia},{_ic}]",
                            _cons(_e, _ia, _ic), True,
                            rf"^{_e}_constraint A<-B non_seq_setup_rising \[{_ia},{_ic}\] "))
ENTRY_CASES = [(c, k, side, f) for c in CORNERS for k in ENTRY_KINDS for side in (+1, -1) for f in (1.03, 0.97)]


@pytest.mark.parametrize("corner,entry,side,factor", ENTRY_CASES,
                         ids=[f"{c}-{k[0].replace(' ', '_')}-{'plus' if s > 0 else 'minus'}-"
                              f"{'past' if f > 1 else 'inside'}" for c, k, s, f in ENTRY_CASES])
def test_one_entry_at_its_limit(tmp_path, corner, entry, side, factor):
    """One Liberty entry of one arc (pin, timing check, leakage state) set to the
    simulated value +- 1.03 x its limit fails its own line and no other (one item
    off while every other is right); +- 0.97 x passes. Table entries at [0,0] (the
    absolute floor governs: delay 0.5 ps, transition 1 ps, a timing check 2 ps) and at
    [3,3] (the relative bound, or for energy the power floor at the largest load)."""
    label, name, get, check, want = entry
    f = mk_figures(check)
    sim, lim, unit, gov = get(f, corner)
    assert label.endswith(gov), f"{label}: the {gov} term governs its limit here, not the one named"
    new = (sim + side * factor * lim) / unit
    lines = mk_check(tmp_path, f, corner, lambda n, v: new if n == name else v)
    bad = fails(lines)
    judge_edge(bad, f"made-up {label} at {corner} set to sim {'+' if side > 0 else '-'} {factor:.2f} x limit",
               factor < 1, want)
    if factor > 1:
        assert len(bad) == 1, f"{label}: one entry off, {len(bad)} lines fail: {bad}"


# --- the worst values the bench judges, on unequal made-up inputs in both orders ------
def _reversed_points(meas):
    m = copy.deepcopy(meas)
    for a in m["arcs"]:
        a["points"] = a["points"][::-1]
    return m


@pytest.mark.parametrize("order", ["as_made", "reversed"])
def test_capacitance_range_min_max(tmp_path, order):
    """rise/fall_capacitance_range are the least and the greatest input charge over the
    pin's sampled points (unequal here, the least first or last by order): the Liberty's
    (min, max) passes either way, (max, min) fails both ends of both ranges."""
    f = mk_figures()
    meas = mk_measurement(f)
    meas = meas if order == "as_made" else _reversed_points(meas)
    ok = mk_check(tmp_path, f, "typ", meas=meas)
    assert not fails(ok), f"(min, max) of the samples in {order} order: {fails(ok)}"
    cr, cf = _mk_caps(f, "B")
    assert min(cr) < max(cr) and min(cf) < max(cf)

    def swapped(n, v):
        for e, xs in (("rise", cr), ("fall", cf)):
            if n == f"{e}_capacitance_range min B":
                return max(xs) / 1e-12
            if n == f"{e}_capacitance_range max B":
                return min(xs) / 1e-12
        return v
    bad = fails(mk_check(tmp_path, f, "typ", swapped, meas))
    for e in ("rise", "fall"):
        for end in ("min", "max"):
            assert [t for t in bad if t.startswith(f"{e}_capacitance_range {end} B:")], \
                f"{e}_capacitance_range {end} with min and max changed places: not caught ({order}): {bad}"
    print(f"capacitance ranges, samples {order}: (min, max) passes; (max, min) fails: {bad[0]}")


@pytest.mark.parametrize("order", ["as_made", "reversed"])
def test_swap_judged_where_rise_and_fall_differ_most(tmp_path, order):
    """The rise/fall swap check is decided at the point where the simulated rise and
    fall differ most: made up equal everywhere but one point (first or last by
    order), the check passes (it found that point) and a Liberty with that point's
    rise and fall tables exchanged fails it."""
    f = mk_figures()
    for p, t in f["arcs"].items():
        for k, v in t.items():
            if k != (2, 1):
                v["fall"] = dict(v["rise"])
    meas = mk_measurement(f)
    meas = meas if order == "as_made" else _reversed_points(meas)
    lines = mk_check(tmp_path, f, "typ", meas=meas)
    assert not fails(lines), fails(lines)
    swap = [t for ok, t in lines if t.startswith("swap B->Y:")]
    assert swap and "[2,1]" in swap[0], f"swap judged elsewhere than the one point where rise and fall differ: {swap}"
    rise, fall = f["arcs"]["B"][(2, 1)]["rise"], f["arcs"]["B"][(2, 1)]["fall"]
    other = {"cell_rise": fall["delay"], "cell_fall": rise["delay"],
             "rise_transition": fall["transition"], "fall_transition": rise["transition"]}

    def exchange(n, v):
        for k, x in other.items():
            if n == f"{k} B [2,1]":
                return x / 1e-9
        return v
    bad = fails(mk_check(tmp_path, f, "typ", exchange, meas))
    assert [t for t in bad if t.startswith("swap B->Y:")], f"rise and fall exchanged at [2,1]: swap not caught: {bad}"
    print(f"swap ({order}): {swap[0]}")


def worst_of_limit(lines):
    """The largest |lib - sim| / limit over the bench's lines (the figure the sign-off
    records for the independent bench)."""
    got = [abs(float(m[1]) - float(m[2])) / float(m[3]) for m in
           (re.search(r"lib ([-+0-9.eE]+) sim ([-+0-9.eE]+) \(limit ([-+0-9.eE]+)", x) for _, x in lines)
           if m and float(m[3]) > 0]
    if not got:
        raise AssertionError("no line of the bench gives lib, sim and limit: no worst to record")
    return max(got)


@pytest.mark.parametrize("order", ["as_made", "reversed"])
def test_worst_of_limit(tmp_path, order):
    """The recorded worst is the greatest error over every entry: entries 0.3, 0.9 and
    0.6 of their limits (in both orders) give 0.9; lines without a figure give an error."""
    f = mk_figures()
    moved = {"cell_rise B [1,1]": 0.3, "rise_transition A [2,0]": 0.9, "leakage_power 10": 0.6}

    def edit(n, v):
        if n in moved:
            key = n.split()[0]
            if key == "leakage_power":
                sim, lim, unit, _ = _leak("10")(f, "typ")
            else:
                i, j = map(int, n.split("[")[1].rstrip("]").split(","))
                pin = n.split()[1]
                kind, edge = {"cell_rise": ("delay", "rise"), "rise_transition": ("transition", "rise")}[key]
                sim = f["arcs"][pin][(i, j)][edge][kind]
                lim, unit = indep.limit(kind, sim), 1e-9
            return (sim + moved[n] * lim) / unit
        return v
    lines = mk_check(tmp_path, f, "typ", edit)
    assert not fails(lines), fails(lines)
    lines = lines if order == "as_made" else lines[::-1]
    w = worst_of_limit(lines)
    assert abs(w - 0.9) < 0.01, f"worst of limit {w:.3f}, want 0.9 (the greatest of 0.3, 0.9, 0.6; {order})"
    with pytest.raises(AssertionError, match="no line"):
        worst_of_limit([(True, "area: lib 10 um2")])
    print(f"worst of limit ({order}): {w:.3f}")


# --- broken input: the bench refuses it with a clear message -------------------------
def test_liberty_broken(tmp_path):
    """A Liberty that is missing, empty, cut short, has a table of the wrong size or
    lacks cell_leakage_power is refused (BenchError, exit 2 on the command line); one
    without a section the bench compares (leakage_power groups, an arc's internal_power
    or timing group) fails that check, never passes."""
    good = mk_liberty(mk_figures())
    cut = "\n".join(good.splitlines()[:len(good.splitlines()) // 2]) + "\n"       # at a line's end
    torn = good[:len(good) // 2]                                                   # within a line
    short = re.sub(r'values \("([^"]*)", ', r'values ("\1", ', good, count=1)
    short = re.sub(r'(values \("[^"]*", "[^"]*", "[^"]*"), "[^"]*"\);', r"\1);", short, count=1)
    nolk = re.sub(r"    cell_leakage_power : [^;]*;\n", "", good)
    for what, text, msg in (("missing", None, "cannot read Liberty"), ("empty", "", "not a Liberty file"),
                            ("cut short", cut, "unclosed group"), ("torn within a line", torn, "expected"),
                            ("a table short of a row", short,
                                                                   "values do not match index sizes"),
                            ("without cell_leakage_power", nolk, "has no cell_leakage_power")):
        path = tmp_path / f"{what.replace(' ', '_')}.lib"
        if text is not None:
            path.write_text(text)
        with pytest.raises(indep.BenchError, match=msg):
            indep.lib_view(path, MK)
        print(f"Liberty {what}: refused")
    meas = mk_measurement(mk_figures())
    for what, cut_re, want in (
            ("without leakage_power groups", r"    leakage_power \(\) \{.*?\n    \}\n",
             r"^leakage_power: no per-state"),
            ("without B->Y internal_power", r'      internal_power \(\) \{\n        related_pin : "B";.*?\n      \}\n',
             r"^internal_power B->Y when 'A': 0 group"),
            ("without the B->Y timing group", r'      timing \(\) \{\n        related_pin : "B";.*?\n      \}\n',
             r"^arcs B->Y: 0 timing group")):
        path = tmp_path / "cut.lib"
        text, n = re.subn(cut_re, "", good, flags=re.S)
        assert n >= 1, what
        path.write_text(text)
        bad = fails(indep.compare(indep.lib_view(path, MK), meas))
        assert [t for t in bad if re.search(want, t)], f"Liberty {what}: not caught: {bad}"
        print(f"Liberty {what}: FAIL {next(t for t in bad if re.search(want, t))}")


def test_measurement_broken(tmp_path):
    """A saved measurement that is missing, garbled, cut short, without its arcs, or of
    another corner is refused with a clear message (never compared)."""
    net = tmp_path / "mk.spice"
    net.write_text(f".subckt {MK} A B Y VDD VSS\n.ends\n")
    meas = mk_measurement(mk_figures())
    meas["netlist_sha"] = indep.hashlib.sha256(net.read_bytes()).hexdigest()[:16]
    good = json.dumps(meas)
    nospec = dict(meas)
    nospec.pop("arcs")
    cases = [("missing", None, "cannot read measurement"), ("garbled", "{arcs: [", "is not JSON"),
             ("cut short", good[:len(good) // 2], "is not JSON"),
             ("without arcs", json.dumps(nospec), "has no arcs"),
             ("of another corner", good, "not of this corner")]
    for what, text, msg in cases:
        path = tmp_path / f"{what.replace(' ', '_')}.json"
        if text is not None:
            path.write_text(text)
        corner = "slow" if what == "of another corner" else "typ"
        with pytest.raises(indep.BenchError, match=msg):
            indep.saved(path, net, MK, corner, MK_GRID, meas["spec"])
        print(f"measurement {what}: refused")
    path = tmp_path / "good.json"
    path.write_text(good)
    assert indep.saved(path, net, MK, "typ", MK_GRID, meas["spec"])["arcs"]


def _ctx(tmp_path):
    d = {f"{k}_threshold_pct_{e}": v for k, v in (("input", 0.5), ("output", 0.5)) for e in ("rise", "fall")}
    d.update({f"slew_{k}_threshold_pct_{e}": v for k, v in (("lower", 0.2), ("upper", 0.8)) for e in ("rise", "fall")})
    d["slew_derate"] = 1.0
    return {"cell": MK, "corner": "typ", "rundir": tmp_path, "defs": d, "ewin": MK_GRID["energy_window"],
            "models": "models.lib", "section": "mos_tt", "vdd": MK_VDD, "temp": 27.0, "netlist": tmp_path / "mk.spice",
            "ports": ["A", "B", "Y", "VDD", "VSS"], "inputs": ["A", "B"], "outputs": ["Y"],
            "slews": MK_GRID["slews"], "cons_load": MK_GRID["loads"][0], "jobs": 1,
            "template": (BENCH / "indep_tran.sp").read_text(), "leak_template": (BENCH / "indep_leak.sp").read_text()}


def test_ngspice_missing_from_path(tmp_path, monkeypatch):
    """ngspice not on PATH: the bench stops with a clear message (BenchError: exit 2),
    not a traceback."""
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    deck = tmp_path / "x.sp"
    deck.write_text("* nothing\n.end\n")
    with pytest.raises(indep.BenchError, match="ngspice not found on PATH"):
        indep.run_ngspice(deck, tmp_path)
    with pytest.raises(indep.BenchError, match="ngspice not found on PATH"):
        indep.sim_dc(_ctx(tmp_path))
    print("ngspice missing from PATH: refused")


def test_dc_run_unparsed_line(tmp_path, monkeypatch):
    """The DC run's log read back: a state line cut short (or missing) is not read as a
    state, and fewer states than input vectors stop the bench."""
    vdd = MK_VDD
    lines = [f"STATE {a} {b} {vdd * (a & b)} -1e-10" for a in (0, 1) for b in (0, 1)]
    monkeypatch.setattr(indep, "run_ngspice", lambda deck, rundir: "\n".join(lines) + "\n")
    got = indep.sim_dc(_ctx(tmp_path))
    assert [st["out"]["Y"] for st in got] == [0, 0, 0, 1]
    lines[2] = "STATE 1 0 0.0"
    with pytest.raises(indep.BenchError, match="DC run gave 3 states, want 4"):
        indep.sim_dc(_ctx(tmp_path))
    print("DC log with a state line cut short: refused")


def test_run_ends_by_its_count(tmp_path, monkeypatch):
    """An output that never settles: the window is doubled RETRIES times (RETRIES + 1
    runs, counted), then the bench stops with a clear message, never a measurement."""
    runs = []

    def fake_ngspice(deck, rundir):
        runs.append(deck.name)
        (rundir / deck.name.replace(".sp", ".dat")).write_text("")
        return ""
    half = MK_VDD / 2
    monkeypatch.setattr(indep, "run_ngspice", fake_ngspice)
    monkeypatch.setattr(indep, "read_wrdata", lambda path: {"time": [0.0, 1e-6], "v(y0)": [half, half]})
    ctx = _ctx(tmp_path)
    arc = {"in": "A", "out": "Y", "side": {"B": 1}}
    with pytest.raises(indep.BenchError, match=f"not settled after {indep.RETRIES} window doublings"):
        indep.sim_group(ctx, arc, [(0, 0, MK_GRID["slews"][0], MK_GRID["loads"][0])], "arc0")
    assert len(runs) == indep.RETRIES + 1, runs
    print(f"never settled: {len(runs)} runs, then stopped")


def test_grid_limits_least_and_greatest(tmp_path):
    """max_capacitance and default_max_capacitance are the grid's greatest load,
    min_capacitance its least, max_transition and default_max_transition its greatest
    slew: each given the other end of the grid fails its own line alone."""
    f = mk_figures()
    ends = {"max_capacitance Y": MK_GRID["loads"][0] / 1e-12, "default_max_capacitance": MK_GRID["loads"][0] / 1e-12,
            "min_capacitance Y": MK_GRID["loads"][-1] / 1e-12, "max_transition B": MK_GRID["slews"][0] / 1e-9,
            "default_max_transition": MK_GRID["slews"][0] / 1e-9}
    for name, v in ends.items():
        bad = fails(mk_check(tmp_path, f, "typ", lambda n, x: v if n == name else x))
        assert len(bad) == 1 and bad[0].startswith(f"{name}:"), f"{name} at the other end of the grid: {bad}"
        print(f"{name} at the other end of the grid: FAIL {bad[0]}")
