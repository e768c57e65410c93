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
    worst = max(abs(float(m[1]) - float(m[2])) / float(m[3]) for m in
                (re.search(r"lib ([-+0-9.eE]+) sim ([-+0-9.eE]+) \(limit ([-+0-9.eE]+)", x) for _, x in lines) if m and float(m[3]) > 0)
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
