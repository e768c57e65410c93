"""Independent bench (tests/bench/indep.py) against the committed Liberty.

The bench simulates the parasitic netlist from `views` once per corner; every
Liberty copy below (committed, damaged, edge) is compared with that one
measurement. Damaged copies are made here, in the test's run folder.
"""
import copy
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent / "bench"
sys.path.insert(0, str(BENCH))
import indep  # noqa: E402
import liberty  # noqa: E402

CELL = "setro_dly2_1"
LIBS = {"typ": "lib/setro_typ_1p20V_27C.lib", "slow": "lib/setro_slow_1p08V_125C.lib"}


@pytest.fixture(scope="session")
def measured(root, pex, kit):
    """measured(corner): the bench's measurement, made once per session."""
    cache = {}

    def get(corner):
        if corner not in cache:
            view = indep.lib_view(root / LIBS[corner], CELL)
            cache[corner] = indep.measure(pex, CELL, corner, view,
                                          root / "run" / "tests" / "indep_measure" / corner, jobs=2)
        return cache[corner]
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


def in_pin(tree):
    return next(p for p in cell_of(tree).groups("pin") if p.attr("direction") == "input")


def dmg_delay_halved(tree, _):
    for t in tables(tree, ("cell_rise", "cell_fall")):
        t.scale(0.5)


SWAP = {"cell_rise": "cell_fall", "rise_transition": "fall_transition", "rise_power": "fall_power",
        "rise_capacitance": "fall_capacitance"}
SWAP.update({v: k for k, v in SWAP.items()})


def dmg_rise_fall_swapped(tree, _):
    for g in walk(cell_of(tree)):
        g.kind = SWAP.get(g.kind, g.kind)
        g.items = [(it[0], SWAP.get(it[1], it[1]), it[2]) if it[0] == "attr" else it for it in g.items]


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


# damage, corner it is checked at, the check that must catch it
DAMAGES = [
    ("delay halved", dmg_delay_halved, "typ", r"^cell_(rise|fall) "),
    ("delay halved", dmg_delay_halved, "slow", r"^cell_(rise|fall) "),
    ("rise/fall swapped", dmg_rise_fall_swapped, "typ", r"^swap:"),
    ("rise/fall swapped", dmg_rise_fall_swapped, "slow", r"^swap:"),
    ("timing_sense negative_unate", dmg_negative_unate, "typ", r"^timing_sense "),
    ("timing_sense non_unate", dmg_non_unate, "slow", r"^timing_sense "),
    ("slow lib with typ values (min for max)", dmg_slow_with_typ_values, "slow", r"^cell_(rise|fall) "),
    ("internal power x2", dmg_power_x2, "typ", r"^(rise|fall)_power "),
    ("internal power x2", dmg_power_x2, "slow", r"^(rise|fall)_power "),
    ("capacitance x2", dmg_capacitance_x2, "typ", r"^(rise_|fall_)?capacitance:"),
    ("capacitance x2", dmg_capacitance_x2, "slow", r"^(rise_|fall_)?capacitance:"),
    ("leakage x2", dmg_leakage_x2, "typ", r"^(cell_leakage_power|leakage_power )"),
    ("leakage x2", dmg_leakage_x2, "slow", r"^(cell_leakage_power|leakage_power )"),
]


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_committed_liberty_passes(root, measured, corner):
    lines = check(root / LIBS[corner], measured(corner))
    for ok, t in lines:
        print(("PASS " if ok else "FAIL ") + t)
    assert not fails(lines), f"{LIBS[corner]} fails the independent bench"
    # the bench must be able to tell rise from fall (so a swap cannot pass)
    assert any(ok and t.startswith("swap:") for ok, t in lines)


@pytest.mark.parametrize("name,damage,corner,want", DAMAGES,
                         ids=[f"{d[0]}-{d[2]}".replace(" ", "_").replace("/", "_") for d in DAMAGES])
def test_damaged_liberty_fails(root, rundir, measured, name, damage, corner, want):
    tree = liberty.read(root / LIBS[corner])
    damage(tree, root)
    path = rundir / f"damaged_{corner}.lib"
    liberty.write(tree, path)
    bad = fails(check(path, measured(corner)))
    assert bad, f"damage '{name}' at {corner} was NOT caught"
    hit = [t for t in bad if re.search(want, t)]
    assert hit, f"damage '{name}' at {corner} caught only by unrelated checks: {bad}"
    print(f"caught damage '{name}' at {corner}: FAIL {hit[0]} ({len(bad)} failing checks)")


# --- limits: one entry moved just past / just inside its limit ---------------
def point_entry(meas, which):
    """(s, c, point) of the 'inner' (last) or 'small' (first) checked point."""
    p = meas["points"][-1] if which == "inner" else meas["points"][0]
    return p["s"], p["c"], p


def set_table(tree, kind, s, c, value, view):
    (t,) = tables(tree, (kind,))
    si = next(k for k, v in enumerate(t.vars) if v in indep.S_VARS)
    xs = [s / view["time_unit"], c / view["cap_unit"]]
    if si == 1:
        xs.reverse()
    ij = [min(range(len(idx)), key=lambda k: abs(idx[k] - x)) for idx, x in zip(t.index, xs)]
    assert all(abs(t.index[a][ij[a]] - xs[a]) <= 1e-9 * max(1.0, abs(xs[a])) for a in (0, 1))
    t.set(ij[0], ij[1], value)


def edge_cases():
    out = []
    for kind, entry, where in (("delay", "cell_rise", "inner"), ("delay", "cell_fall", "small"),
                               ("transition", "rise_transition", "small"),
                               ("transition", "fall_transition", "inner"),
                               ("power", "rise_power", "inner"), ("power", "fall_power", "small"),
                               ("capacitance", "capacitance", None),
                               ("leakage", "cell_leakage_power", None),
                               ("leakage", "leakage_power", None)):
        for side in (+1, -1):
            for factor, passes in ((1.03, False), (0.97, True)):
                out.append((kind, entry, where, side, factor, passes))
    return out


@pytest.mark.parametrize("kind,entry,where,side,factor,passes", edge_cases(),
                         ids=[f"{e[1]}-{'plus' if e[3] > 0 else 'minus'}-"
                              f"{'inside' if e[5] else 'past'}" for e in edge_cases()])
def test_limit_edges(root, rundir, measured, kind, entry, where, side, factor, passes):
    corner = "typ"
    meas = measured(corner)
    view = indep.lib_view(root / LIBS[corner], CELL)
    tree = liberty.read(root / LIBS[corner])
    if kind in ("delay", "transition", "power"):
        s, c, p = point_entry(meas, where)
        arc = "rise" if entry.startswith(("cell_rise", "rise_")) else "fall"
        key = {"delay": "delay", "transition": "transition", "power": "energy"}[kind]
        sim = p[arc][key]
        unit = view["energy_unit"] if kind == "power" else view["time_unit"]
        if kind == "power":
            assert not view["in_power"], "edge test assumes no input-pin internal power"
        new = sim + side * factor * indep.limit(kind, sim)
        set_table(tree, entry, s, c, new / unit, view)
        label = f"{entry} at s={s / view['time_unit']:.4g} c={c / view['cap_unit']:.4g}"
    elif kind == "capacitance":
        p = meas["points"][-1]
        sim = 0.5 * (p["cin_rise"] + p["cin_fall"])
        new = sim + side * factor * indep.limit(kind, sim)
        in_pin(tree).set_attr("capacitance", repr(new / view["cap_unit"]))
        label = "pin capacitance"
    else:
        states = meas["leak"]
        if entry == "cell_leakage_power":
            sim = sum(st["power"] for st in states) / len(states)
            g, attr = cell_of(tree), "cell_leakage_power"
        else:
            g = cell_of(tree).groups("leakage_power")[0]
            when, attr = g.attr("when"), "value"
            hit = [st for st in states if liberty.eval_when(when, {view["in"]: st["A"], view["out"]: st["Y"]})]
            sim = sum(st["power"] for st in hit) / len(hit)
        new = sim + side * factor * indep.limit(kind, sim)
        g.set_attr(attr, repr(new / view["leak_unit"]))
        label = f"{entry} {attr}"
    path = rundir / "edge.lib"
    liberty.write(tree, path)
    bad = fails(check(path, meas))
    what = f"{label} set to sim {'+' if side > 0 else '-'} {factor:.2f} x limit"
    if passes:
        assert not bad, f"{what}: should pass, failed: {bad}"
        print(f"just inside passes: {what}")
    else:
        assert bad, f"{what}: NOT caught"
        print(f"caught just past the limit: {what}: FAIL {bad[0]}")


@pytest.mark.parametrize("sep,passes", [(1.9, False), (2.1, True)], ids=["past", "inside"])
def test_swap_margin(root, rundir, measured, sep, passes):
    """If rise and fall were closer than SWAP_MARGIN limits everywhere, a swapped
    library could pass: the swap check must then fail. A measurement is made up
    from the real one: every fall value equal to its rise value except the
    transitions at the inner point, set `sep` limits apart (and written into the
    library there)."""
    meas = copy.deepcopy(measured("typ"))
    view = indep.lib_view(root / LIBS["typ"], CELL)
    for p in meas["points"]:
        p["fall"] = dict(p["rise"])
        p["cin_fall"] = p["cin_rise"]
    p = meas["points"][-1]
    sr = p["rise"]["transition"]
    sf = sr / (1 - indep.TOL["transition"][0] * sep)     # (sf - sr) = sep * 5 % of sf
    assert indep.TOL["transition"][0] * sf > indep.TOL["transition"][1]
    p["fall"]["transition"] = sf
    tree = liberty.read(root / LIBS["typ"])
    set_table(tree, "rise_transition", p["s"], p["c"], sr / view["time_unit"], view)
    set_table(tree, "fall_transition", p["s"], p["c"], sf / view["time_unit"], view)
    path = rundir / "swap.lib"
    liberty.write(tree, path)
    (line,) = [(ok, t) for ok, t in check(path, meas) if t.startswith("swap:")]
    assert line[0] == passes, line[1]
    print(f"rise/fall {sep} limits apart: swap check {'passes' if passes else 'fails (caught)'}: {line[1]}")


def test_roundtrip_passes(root, rundir, measured):
    """The writer used for the damaged copies changes nothing by itself."""
    tree = liberty.read(root / LIBS["typ"])
    path = rundir / "roundtrip.lib"
    liberty.write(tree, path)
    assert not fails(check(path, measured("typ")))


# --- command line: exit codes, nokit, bad input --------------------------------
def run_cli(root, *args, env=None):
    return subprocess.run([sys.executable, str(BENCH / "indep.py"), *map(str, args)],
                          cwd=root, capture_output=True, text=True, env=env)


def test_cli_pass_and_fail(root, rundir, pex):
    p = run_cli(root, "--lib", root / LIBS["typ"], "--corner", "typ", "--netlist", pex,
                "--rundir", rundir / "ok")
    assert p.returncode == 0, p.stdout + p.stderr
    assert re.search(r"checks, 0 failed", p.stdout)
    tree = liberty.read(root / LIBS["typ"])
    dmg_delay_halved(tree, root)
    liberty.write(tree, rundir / "halved.lib")
    p = run_cli(root, "--lib", rundir / "halved.lib", "--corner", "typ", "--netlist", pex,
                "--rundir", rundir / "bad")
    assert p.returncode == 1, p.stdout + p.stderr
    print("CLI: committed typ lib exit 0; delay-halved copy exit 1, caught:",
          next(t for t in p.stdout.splitlines() if t.startswith("FAIL")))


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
    broken.write_text("library (x) {\n  cell (setro_dly2_1) {\n")
    cases = [
        ("missing Liberty", ["--lib", rundir / "none.lib", "--corner", "typ", "--netlist", pex], "cannot read Liberty"),
        ("truncated Liberty", ["--lib", broken, "--corner", "typ", "--netlist", pex], "unclosed group"),
        ("unknown corner", ["--lib", root / LIBS["typ"], "--corner", "fast", "--netlist", pex], "unknown corner"),
        ("cell not in Liberty", ["--lib", root / LIBS["typ"], "--cell", "nocell", "--corner", "typ",
                                 "--netlist", pex], "no cell nocell"),
        ("netlist without the subckt", ["--lib", root / LIBS["typ"], "--corner", "typ", "--netlist", nosub],
         "no .subckt"),
    ]
    for what, args, msg in cases:
        p = run_cli(root, *args, "--rundir", rundir / "x")
        assert p.returncode == 2 and msg in p.stderr, f"{what}: {p.returncode} {p.stdout}{p.stderr}"
        print(f"bad input '{what}' refused: {p.stderr.strip()}")
