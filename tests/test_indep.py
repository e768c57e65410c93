"""Independent bench (tests/bench/indep.py) against the committed Liberty.

The bench simulates the parasitic netlist from `views` once per corner at every
grid point; every Liberty copy below (committed, damaged, edge) is compared with
that one measurement. Damaged copies are made here, in the test's run folder.
"""
import copy
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent / "bench"
sys.path.insert(0, str(BENCH))
import indep  # noqa: E402
from conftest import CELL, RUN  # noqa: E402
import liberty  # noqa: E402

LIBS = {"typ": "lib/setro_typ_1p20V_27C.lib", "slow": "lib/setro_slow_1p08V_125C.lib"}
CORNERS = list(LIBS)
GRID = "lib/grid.tcl"


def model_of(root):
    return root / "cells" / CELL / f"{CELL}.v"


@pytest.fixture(scope="session")
def measured(root, pex, views, kit):
    """measured(corner): the bench's measurement, made once per session by the
    command line (--json); measured.cli(corner) is that run (exit code, report)."""
    cache, runs = {}, {}

    def get(corner):
        if corner not in cache:
            out = RUN / "indep_measure" / corner
            out.mkdir(parents=True, exist_ok=True)
            saved = out / "measurement.json"
            saved.unlink(missing_ok=True)
            t0 = time.monotonic()
            p = run_cli(root, "--lib", root / LIBS[corner], "--corner", corner, "--netlist", pex,
                        "--gds", views / f"{CELL}.gds", "--model", model_of(root), "--grid", root / GRID,
                        "--rundir", out, "--jobs", 2, "--json", saved)
            assert p.returncode in (0, 1) and saved.is_file(), f"bench did not measure:\n{p.stdout}{p.stderr}"
            print(f"indep: measured {CELL} at {corner} in {time.monotonic() - t0:.1f} s (exit {p.returncode})")
            runs[corner] = (p, saved)
            cache[corner] = json.loads(saved.read_text())
        return cache[corner]

    def cli(corner):
        get(corner)
        return runs[corner]
    get.cli = cli
    return get


def check(path, meas):
    return indep.compare(indep.lib_view(path, CELL), meas)


def fails(lines):
    return [t for ok, t in lines if not ok]


# --- tree edits ---------------------------------------------------------------
def walk(g):
    yield g
    for s in g.groups():
        yield from walk(s)


def cell_of(tree):
    return tree.group("cell", CELL)


def tables(tree, kinds):
    tm = liberty.templates(tree)
    return [liberty.Table(g, tm) for g in walk(cell_of(tree)) if g.kind in kinds]


def scale_attr(g, name, f):
    g.set_attr(name, repr(float(g.attr(name)) * f))


def pin(tree, direction):
    return next(p for p in cell_of(tree).groups("pin") if p.attr("direction") == direction)


def in_pin(tree):
    return pin(tree, "input")


def out_pin(tree):
    return pin(tree, "output")


def dmg_delay_halved(tree, _):
    for t in tables(tree, ("cell_rise", "cell_fall")):
        t.scale(0.5)


def dmg_entry(kind, i, j, f):
    """One entry (row i = slew, column j = load) of one table times f."""
    def dmg(tree, _):
        (t,) = tables(tree, (kind,))
        assert t.vars[0] in indep.S_VARS, "damage assumes slew rows"
        t.set(i, j, t.rows[i][j] * f)
    return dmg


SWAP = {"cell_rise": "cell_fall", "rise_transition": "fall_transition", "rise_power": "fall_power",
        "rise_capacitance": "fall_capacitance", "rise_capacitance_range": "fall_capacitance_range"}
SWAP.update({v: k for k, v in SWAP.items()})


def dmg_rise_fall_swapped(tree, _):
    for g in walk(cell_of(tree)):
        g.kind = SWAP.get(g.kind, g.kind)
        g.items = [(it[0], SWAP.get(it[1], it[1]), it[2]) if it[0] in ("attr", "cattr") else it
                   for it in g.items]


def dmg_negative_unate(tree, _):
    for g in walk(cell_of(tree)):
        if g.kind == "timing":
            g.set_attr("timing_sense", "negative_unate")


def dmg_non_unate(tree, _):
    for g in walk(cell_of(tree)):
        if g.kind == "timing":
            g.set_attr("timing_sense", "non_unate")


def dmg_slow_with_typ_values(tree, root):
    """min for max: the slow library's header, the typ library's cell."""
    typ = liberty.read(root / LIBS["typ"])
    cell_of(tree).items = cell_of(typ).items


def dmg_power_x2(tree, _):
    for t in tables(tree, ("rise_power", "fall_power")):
        t.scale(2.0)


def dmg_capacitance_x2(tree, _):
    p = in_pin(tree)
    for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if p.attr(a) is not None:
            scale_attr(p, a, 2.0)


def dmg_leakage_x2(tree, _):
    c = cell_of(tree)
    scale_attr(c, "cell_leakage_power", 2.0)
    for g in c.groups("leakage_power"):
        scale_attr(g, "value", 2.0)


def dmg_leakage_states_swapped(tree, _):
    """The values of the two leakage_power groups exchanged (mean unchanged)."""
    a, b = cell_of(tree).groups("leakage_power")[:2]
    va, vb = a.attr("value"), b.attr("value")
    a.set_attr("value", vb)
    b.set_attr("value", va)


def dmg_leakage_when(tree, _):
    """The second leakage_power group's `when` made equal to the first's."""
    a, b = cell_of(tree).groups("leakage_power")[:2]
    b.set_attr("when", a.attr("when"))


def dmg_cap_range_min(tree, _):
    p = in_pin(tree)
    r = liberty.floats(p.cattr("rise_capacitance_range"))
    p.set_cattr("rise_capacitance_range", [repr(r[0] * 0.9), repr(r[1])])


def _index_bump(g, k, pos=1, f=1.25):
    idx = liberty.floats(g.cattr(f"index_{k}"))
    idx[pos] *= f
    g.set_cattr(f"index_{k}", [", ".join(repr(x) for x in idx)])


def dmg_table_index_2(tree, _):
    """cell_rise's own index_2: one load 25 % off (values unchanged)."""
    (t,) = tables(tree, ("cell_rise",))
    _index_bump(t.group, 2)


def dmg_template(kind, k):
    def dmg(tree, _):
        g = tree.groups(kind)[0]
        _index_bump(g, k)
    return dmg


def dmg_max_capacitance_x10(tree, _):
    scale_attr(out_pin(tree), "max_capacitance", 10.0)


def dmg_min_capacitance_x10(tree, _):
    scale_attr(out_pin(tree), "min_capacitance", 10.0)


def dmg_max_transition_x2(tree, _):
    scale_attr(in_pin(tree), "max_transition", 2.0)


def dmg_default_max_transition(tree, _):
    scale_attr(tree, "default_max_transition", 0.5)


def dmg_default_max_capacitance(tree, _):
    scale_attr(tree, "default_max_capacitance", 10.0)


def dmg_function_inverted(tree, _):
    p = out_pin(tree)
    p.set_attr("function", f"!{p.attr('function')}")


def dmg_header_temperature(tree, _):
    tree.set_attr("nom_temperature", repr(float(tree.attr("nom_temperature")) + 20.0))


def dmg_area_x2(tree, _):
    scale_attr(cell_of(tree), "area", 2.0)


ENTRY_RE = r"^{} \[{},{}\] "

# damage, the check that must catch it (checked at typ and slow)
DAMAGES = [
    ("delay halved", dmg_delay_halved, r"^cell_(rise|fall) "),
    ("rise/fall swapped", dmg_rise_fall_swapped, r"^swap:"),
    ("timing_sense negative_unate", dmg_negative_unate, r"^timing_sense "),
    ("timing_sense non_unate", dmg_non_unate, r"^timing_sense "),
    ("internal power x2", dmg_power_x2, r"^(rise|fall)_power "),
    ("capacitance x2", dmg_capacitance_x2, r"^(rise_|fall_)?capacitance:"),
    ("leakage x2", dmg_leakage_x2, r"^(cell_leakage_power|leakage_power )"),
    ("leakage states swapped", dmg_leakage_states_swapped, r"^leakage_power when "),
    ("leakage when duplicated", dmg_leakage_when, r"^leakage_power: every DC state"),
    ("rise_capacitance_range min -10 %", dmg_cap_range_min, r"^rise_capacitance_range min:"),
    ("cell_rise (1,2) x2", dmg_entry("cell_rise", 1, 2, 2.0), ENTRY_RE.format("cell_rise", 1, 2)),
    ("cell_fall (3,0) x2", dmg_entry("cell_fall", 3, 0, 2.0), ENTRY_RE.format("cell_fall", 3, 0)),
    ("cell_rise (3,0) x2", dmg_entry("cell_rise", 3, 0, 2.0), ENTRY_RE.format("cell_rise", 3, 0)),
] + [
    (f"{t} (1,1) +10 %", dmg_entry(t, 1, 1, 1.10), ENTRY_RE.format(t, 1, 1)) for t in indep.TABLES
] + [
    ("cell_rise index_2 changed", dmg_table_index_2, r"^index cell_rise index_2"),
    ("lu_table_template index_1 changed", dmg_template("lu_table_template", 1), r"^template \S+ index_1"),
    ("lu_table_template index_2 changed", dmg_template("lu_table_template", 2), r"^template \S+ index_2"),
    ("power_lut_template index_1 changed", dmg_template("power_lut_template", 1), r"^template \S+ index_1"),
    ("power_lut_template index_2 changed", dmg_template("power_lut_template", 2), r"^template \S+ index_2"),
    ("max_capacitance x10", dmg_max_capacitance_x10, r"^max_capacitance "),
    ("min_capacitance x10", dmg_min_capacitance_x10, r"^min_capacitance "),
    ("max_transition x2", dmg_max_transition_x2, r"^max_transition "),
    ("default_max_transition halved", dmg_default_max_transition, r"^default_max_transition:"),
    ("default_max_capacitance x10", dmg_default_max_capacitance, r"^default_max_capacitance:"),
    ("function inverted", dmg_function_inverted, r"^function \S+: .* vs model"),
    ("area x2", dmg_area_x2, r"^area:"),
    ("nom_temperature +20 C", dmg_header_temperature, r"^header:"),
]
CASES = [(d, c) for d in DAMAGES for c in CORNERS] + \
    [(("slow lib with typ values (min for max)", dmg_slow_with_typ_values, r"^cell_(rise|fall) "), "slow")]


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_passes(root, measured, corner):
    lines = check(root / LIBS[corner], measured(corner))
    for ok, t in lines:
        print(("PASS " if ok else "FAIL ") + t)
    assert not fails(lines), f"{LIBS[corner]} fails the independent bench"
    # the bench must be able to tell rise from fall (so a swap cannot pass)
    assert any(ok and t.startswith("swap:") for ok, t in lines)
    # every entry of every table was compared
    g = indep.read_grid(root / GRID)
    for t in indep.TABLES:
        n = sum(1 for _, x in lines if re.match(rf"{t} \[\d+,\d+\] ", x))
        assert n == len(g["slews"]) * len(g["loads"]), f"{t}: {n} entries compared"


@pytest.mark.parametrize("damage,corner", CASES,
                         ids=[f"{d[0]}-{c}".replace(" ", "_").replace("/", "_").replace("%", "pct")
                              .replace("(", "").replace(")", "").replace(",", "_") for d, c in CASES])
def test_damaged_liberty_fails(root, rundir, measured, damage, corner):
    name, dmg, want = damage
    tree = liberty.read(root / LIBS[corner])
    dmg(tree, root)
    path = rundir / f"damaged_{corner}.lib"
    liberty.write(tree, path)
    bad = fails(check(path, measured(corner)))
    assert bad, f"damage '{name}' at {corner} was NOT caught"
    hit = [t for t in bad if re.search(want, t)]
    assert hit, f"damage '{name}' at {corner} caught only by unrelated checks: {bad}"
    print(f"caught damage '{name}' at {corner}: FAIL {hit[0]} ({len(bad)} failing checks)")


def test_function_vs_netlist_alone(root, rundir, measured):
    """A function that agrees with the model but not with the netlist's DC
    states still fails (model and netlist are checked separately)."""
    meas = copy.deepcopy(measured("typ"))
    for row in meas["truth"]["rows"]:                 # a model that inverts
        row["out"] = {o: str(1 - int(v)) for o, v in row["out"].items()}
    tree = liberty.read(root / LIBS["typ"])
    dmg_function_inverted(tree, root)
    dmg_negative_unate(tree, root)
    liberty.write(tree, rundir / "inv.lib")
    bad = fails(check(rundir / "inv.lib", meas))
    assert [t for t in bad if re.search(r"^function \S+: .* vs netlist DC", t)], bad
    assert not [t for t in bad if re.search(r"vs model", t)], bad
    print("function '!A' agreeing with an inverting model, caught by the netlist:",
          next(t for t in bad if "vs netlist" in t))


def test_model_truth_inverted(root, rundir):
    """iverilog really runs the model: a copy with Y = !A gives the other table."""
    good = indep.model_truth(model_of(root), CELL, rundir / "good")
    text = model_of(root).read_text()
    ins, outs = good["inputs"], good["outputs"]
    assert len(ins) == 1 and len(outs) == 1
    bad_text, n = re.subn(rf"assign\s+{outs[0]}\s*=\s*{ins[0]}\s*;", f"assign {outs[0]} = ~{ins[0]};", text)
    assert n == 1, "model has no plain 'assign Y = A;' to invert"
    (rundir / "inv.v").write_text(bad_text)
    inv = indep.model_truth(rundir / "inv.v", CELL, rundir / "inv")
    assert [r["out"] for r in good["rows"]] == [{outs[0]: "0"}, {outs[0]: "1"}]
    assert [r["out"] for r in inv["rows"]] == [{outs[0]: "1"}, {outs[0]: "0"}]
    print("model truth table", good["rows"], "; inverted copy", inv["rows"])


def test_gds_without_boundary(root, rundir, views, measured):
    """The area check needs exactly one prBoundary box: a GDS copy without it fails."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(views / f"{CELL}.gds"))
    ly.clear_layer(ly.find_layer(*indep.BOUNDARY))
    ly.write(str(rundir / "noboundary.gds"))
    meas = copy.deepcopy(measured("typ"))
    meas["boundary"] = indep.gds_boundary(rundir / "noboundary.gds", CELL)
    meas["gds"] = str(rundir / "noboundary.gds")
    bad = fails(check(root / LIBS["typ"], meas))
    assert [t for t in bad if t.startswith("area:")], bad
    print("caught GDS without prBoundary:", next(t for t in bad if t.startswith("area:")))


# --- limits: one entry moved just past / just inside its limit ---------------
KINDS = {"delay": ("cell_rise", "cell_fall", "delay"),
         "transition": ("rise_transition", "fall_transition", "transition"),
         "power": ("rise_power", "fall_power", "energy")}
POINTS = {"inner": (1, 2), "edge": (3, 0)}


def edge_cases():
    out = []
    for kind in KINDS:
        for where in POINTS:
            out.append((kind, where))
    out += [("capacitance", "capacitance"), ("capacitance", "rise_capacitance"),
            ("leakage", "state0"), ("leakage", "state1"), ("leakage", "cell_leakage_power")]
    return [(c, k, w, side, f, passes) for c in CORNERS for k, w in out for side in (+1, -1)
            for f, passes in ((1.03, False), (0.97, True))]


@pytest.mark.parametrize("corner,kind,where,side,factor,passes", edge_cases(),
                         ids=[f"{e[0]}-{e[1]}-{e[2]}-{'plus' if e[3] > 0 else 'minus'}-"
                              f"{'inside' if e[5] else 'past'}" for e in edge_cases()])
def test_limit_edges(root, rundir, measured, corner, kind, where, side, factor, passes):
    meas = measured(corner)
    view = indep.lib_view(root / LIBS[corner], CELL)
    tree = liberty.read(root / LIBS[corner])
    if kind in KINDS:
        i, j = POINTS[where]
        rise, fall, key = KINDS[kind]
        name, arc = (rise, "rise") if where == "inner" else (fall, "fall")
        p = next(q for q in meas["points"] if (q["i"], q["j"]) == (i, j))
        sim = p[arc][key]
        unit = view["energy_unit"] if kind == "power" else view["time_unit"]
        if kind == "power":
            assert not view["in_power"], "edge test assumes no input-pin internal power"
        new = sim + side * factor * indep.limit(kind, sim)
        (t,) = tables(tree, (name,))
        t.set(i, j, new / unit)
        label = f"{name} [{i},{j}] ({where})"
        want = ENTRY_RE.format(name, i, j)
    elif kind == "capacitance":
        cr = [q["cin_rise"] for q in meas["points"]]
        cf = [q["cin_fall"] for q in meas["points"]]
        mr, mf = sum(cr) / len(cr), sum(cf) / len(cf)
        sim = mr if where == "rise_capacitance" else 0.5 * (mr + mf)
        new = sim + side * factor * indep.limit(kind, sim)
        in_pin(tree).set_attr(where, repr(new / view["cap_unit"]))
        label = f"pin {where}"
        want = rf"^{where}:"
    else:
        states = meas["dc"]
        if where == "cell_leakage_power":
            sim = sum(st["power"] for st in states) / len(states)
            g, attr = cell_of(tree), "cell_leakage_power"
            want = r"^cell_leakage_power:"
        else:
            g = cell_of(tree).groups("leakage_power")[int(where[-1])]
            when, attr = g.attr("when"), "value"
            want = rf"^leakage_power when '{re.escape(when)}':"
            hit = [st for st in states if liberty.eval_when(when, {**st["in"], **st["out"]})]
            sim = sum(st["power"] for st in hit) / len(hit)
        new = sim + side * factor * indep.limit(kind, sim)
        g.set_attr(attr, repr(new / view["leak_unit"]))
        label = f"{where} {attr}"
    path = rundir / "edge.lib"
    liberty.write(tree, path)
    bad = fails(check(path, meas))
    judge_edge(bad, f"{corner} {label} set to sim {'+' if side > 0 else '-'} {factor:.2f} x limit", passes, want)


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
def _exact_area(tree, f):
    """area moved by f x AREA_TOL (absolute, um2)."""
    g = cell_of(tree)
    g.set_attr("area", repr(float(g.attr("area")) + f * indep.AREA_TOL))


def _exact_rel(get):
    def move(tree, f):
        g, name, k, pos = get(tree)
        if k is None:
            g.set_attr(name, repr(float(g.attr(name)) * (1 + f * indep.EXACT)))
        else:
            idx = liberty.floats(g.cattr(f"index_{k}"))
            idx[pos] *= 1 + f * indep.EXACT
            g.set_cattr(f"index_{k}", [", ".join(repr(x) for x in idx)])
    return move


EXACT_CASES = [
    ("area", _exact_area, r"^area:"),
    ("max_capacitance", _exact_rel(lambda t: (out_pin(t), "max_capacitance", None, None)), r"^max_capacitance "),
    ("max_transition", _exact_rel(lambda t: (in_pin(t), "max_transition", None, None)), r"^max_transition "),
    ("template index_2", _exact_rel(lambda t: (t.groups("lu_table_template")[0], None, 2, 1)),
     r"^template \S+ index_2"),
    ("cell_fall index_1", _exact_rel(lambda t: (tables(t, ("cell_fall",))[0].group, None, 1, 2)),
     r"^index cell_fall index_1"),
]
EXACT_EDGES = [(c, side, f, f < 1) for c in EXACT_CASES for side in (+1, -1) for f in (1.03, 0.97)]


@pytest.mark.parametrize("case,side,factor,passes", EXACT_EDGES,
                         ids=[f"{e[0][0].replace(' ', '_')}-{'plus' if e[1] > 0 else 'minus'}-"
                              f"{'inside' if e[3] else 'past'}" for e in EXACT_EDGES])
def test_exact_edges(root, rundir, measured, case, side, factor, passes):
    name, move, want = case
    tree = liberty.read(root / LIBS["typ"])
    move(tree, side * factor)
    liberty.write(tree, rundir / "exact.lib")
    bad = fails(check(rundir / "exact.lib", measured("typ")))
    judge_edge(bad, f"{name} moved by {'+' if side > 0 else '-'}{factor:.2f} x its tolerance", passes, want)


@pytest.mark.parametrize("sep,passes", [(1.9, False), (2.1, True)], ids=["past", "inside"])
def test_swap_margin(root, rundir, measured, sep, passes):
    """If rise and fall were closer than SWAP_MARGIN limits everywhere, a swapped
    library could pass: the swap check must then fail. A measurement is made up
    from the real one: every fall value equal to its rise value except the
    transitions at the point with the longest one, set `sep` limits apart (and
    written into the library there)."""
    meas = copy.deepcopy(measured("typ"))
    view = indep.lib_view(root / LIBS["typ"], CELL)
    for p in meas["points"]:
        p["fall"] = dict(p["rise"])
        p["cin_fall"] = p["cin_rise"]
    p = max(meas["points"], key=lambda q: q["rise"]["transition"])
    sr = p["rise"]["transition"]
    rel = indep.TOL["transition"][0]
    sf = sr / (1 - rel * sep)                         # (sf - sr) = sep * limit(sf)
    assert rel * sr > indep.TOL["transition"][1], "the relative limit must govern here"
    p["fall"]["transition"] = sf
    tree = liberty.read(root / LIBS["typ"])
    for name, v in (("rise_transition", sr), ("fall_transition", sf)):
        (t,) = tables(tree, (name,))
        t.set(p["i"], p["j"], v / view["time_unit"])
    path = rundir / "swap.lib"
    liberty.write(tree, path)
    lines = check(path, meas)
    (line,) = [(ok, t) for ok, t in lines if t.startswith("swap:")]
    assert line[0] == passes, line[1]
    print(f"rise/fall {sep} limits apart: swap check {'passes' if passes else 'fails (caught)'}: {line[1]}")


def test_roundtrip_passes(root, rundir, measured):
    """The writer used for the damaged copies changes nothing by itself."""
    for corner in CORNERS:
        tree = liberty.read(root / LIBS[corner])
        path = rundir / f"roundtrip_{corner}.lib"
        liberty.write(tree, path)
        assert not fails(check(path, measured(corner)))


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


# --- command line: exit codes, nokit, bad input --------------------------------
def run_cli(root, *args, env=None):
    if "--cell" not in args:
        args = ("--cell", CELL) + args
    return subprocess.run([sys.executable, str(BENCH / "indep.py"), *map(str, args)],
                          cwd=root, capture_output=True, text=True, env=env)


def test_cli_pass_and_fail(root, rundir, pex, measured):
    """The session's typ measurement came from the command line: exit 0 on the
    committed Liberty; a damaged copy against the saved measurement exits 1."""
    p, saved = measured.cli("typ")
    assert p.returncode == 0, p.stdout + p.stderr
    assert re.search(r"checks, 0 failed", p.stdout)
    print("CLI: committed typ lib exit 0:", p.stdout.strip().splitlines()[-1])
    tree = liberty.read(root / LIBS["typ"])
    dmg_delay_halved(tree, root)
    liberty.write(tree, rundir / "halved.lib")
    p = run_cli(root, "--lib", rundir / "halved.lib", "--corner", "typ", "--netlist", pex,
                "--measurement", saved)
    assert p.returncode == 1, p.stdout + p.stderr
    print("CLI: delay-halved copy against the saved measurement exit 1, caught:",
          next(t for t in p.stdout.splitlines() if t.startswith("FAIL")))
    p = run_cli(root, "--lib", root / LIBS["slow"], "--corner", "slow", "--netlist", pex,
                "--measurement", saved)
    assert p.returncode == 2 and "not of this corner" in p.stderr, p.stdout + p.stderr
    print("CLI: saved typ measurement refused for slow:", p.stderr.strip())


def test_cli_nokit(root, rundir, pex):
    env = dict(os.environ, PDK_ROOT=str(rundir / "nokit"))
    p = run_cli(root, "--lib", root / LIBS["typ"], "--corner", "typ", "--netlist", pex,
                "--rundir", rundir / "x", env=env)
    assert p.returncode == 2 and "nokit" in p.stderr, p.stdout + p.stderr
    print("caught missing kit:", p.stderr.strip())


def test_cli_bad_input(root, rundir, pex):
    nosub = rundir / "nosub.spice"
    nosub.write_text("* no subckt here\n.end\n")
    broken = rundir / "broken.lib"
    broken.write_text(f"library (x) {{\n  cell ({CELL}) {{\n")
    nogrid = rundir / "nogrid.tcl"
    nogrid.write_text("# no grid here\n")
    typ = ["--lib", root / LIBS["typ"], "--corner", "typ"]
    cases = [
        ("missing Liberty", ["--lib", rundir / "none.lib", "--corner", "typ", "--netlist", pex], "cannot read Liberty"),
        ("truncated Liberty", ["--lib", broken, "--corner", "typ", "--netlist", pex], "unclosed group"),
        ("unknown corner", ["--lib", root / LIBS["typ"], "--corner", "fast", "--netlist", pex], "unknown corner"),
        ("cell not in Liberty", typ + ["--cell", "nocell", "--netlist", pex], "no cell nocell"),
        ("netlist without the subckt", typ + ["--netlist", nosub], "no .subckt"),
        ("missing grid", typ + ["--netlist", pex, "--grid", rundir / "none.tcl"], "cannot read grid"),
        ("grid without its lines", typ + ["--netlist", pex, "--grid", nogrid], "want one 'set grid(slews)"),
        ("missing model", typ + ["--netlist", pex, "--model", rundir / "none.v"], "cannot read Verilog model"),
        ("missing GDS", typ + ["--netlist", pex, "--gds", rundir / "none.gds"], "no GDS"),
        ("missing measurement", typ + ["--netlist", pex, "--measurement", rundir / "none.json"],
         "cannot read measurement"),
    ]
    for what, args, msg in cases:
        p = run_cli(root, *args, "--rundir", rundir / "x")
        assert p.returncode == 2 and msg in p.stderr, f"{what}: {p.returncode} {p.stdout}{p.stderr}"
        assert "Traceback" not in p.stderr
        print(f"bad input '{what}' refused: {p.stderr.strip()}")
