"""char step: argument gates, nokit, regeneration of the committed Liberty of
every cell, the arcs and their `when` by the rule (independently of
tcl/char.tcl), the Liberty comparison gate (checks/libcompare.py) and the
Verilog specify delays.

The regeneration runs ngspice once per cell and corner; the damaged-copy
cases only parse text.
"""
import hashlib
import itertools
import os
import re
import shutil
import subprocess
import sys
import time

import pytest

from signoff import record  # noqa: E402
import cellspec  # noqa: E402
from conftest import ALL_CELLS, CELLS, ROOT, setro
from gatelib import case_file, repo_copy  # noqa: E402

sys.path.insert(0, str(ROOT / "checks"))
import cellspec  # noqa: E402
import libcompare  # noqa: E402

LIBS = {"typ": ("27", "setro_typ_1p20V_27C"), "slow": ("125", "setro_slow_1p08V_125C")}
TYP = ROOT / "lib" / "setro_typ_1p20V_27C.lib"
ANY = CELLS[0]           # bad arguments: any cell will do
# Cells with the benign damaged layout the provenance tests extract (a patch of the
# cell's .mag, or an older whole copy).
OTHER_CASES = ("m1space_018.patch", "m1space_018.mag")
OTHER_MAG = "m1space_018.mag"
CASED = [c for c in CELLS if any((ROOT / "tests" / "cases" / c / o).is_file() for o in OTHER_CASES)]


def other_layout(cell, rundir, cases=None):
    """The benign damaged layout of a cell, as a file (a patch applied in rundir)."""
    cases = cases or ROOT / "tests" / "cases"
    name = next(o for o in OTHER_CASES if (cases / cell / o).is_file())
    return case_file(cell, name, rundir / "other_layout", cases=cases, root=cases.parent.parent)


def grid_points():
    g = (ROOT / "lib" / "grid.tcl").read_text()
    n = [len(re.search(r"set grid\(%s\)\s+\{([^}]*)\}" % k, g).group(1).split()) for k in ("slews", "loads")]
    return n[0] * n[1]


def snapshot(root=ROOT):
    """mtime and hash of every file under lib/ and cells/ (of the repo at root)."""
    out = {}
    for d in ("lib", "cells"):
        for p in sorted((root / d).rglob("*")):
            if p.is_file():
                out[str(p.relative_to(root))] = (p.stat().st_mtime_ns,
                                                 hashlib.sha256(p.read_bytes()).hexdigest())
    return out


# --- the arc rule, written here apart from tcl/char.tcl ---

def _bool(expr):
    """Liberty boolean (! & | parentheses, names, 0 1) as a Python function of a dict."""
    toks = re.findall(r"[A-Za-z_]\w*|\S", expr)
    code = []
    for t in toks:
        code.append({"!": " not ", "&": " and ", "|": " or ", "(": "(", ")": ")",
                     "0": " False ", "1": " True "}.get(t, f" bool(v[{t!r}]) "))
    src = "".join(code)
    return lambda v: int(eval(src, {}, {"v": v}))


def _states(cell):
    """Every assignment of the cell's state variables ([{}] without state)."""
    vs = list(cellspec.state(cell))
    return [dict(zip(vs, bits)) for bits in itertools.product((0, 1), repeat=len(vs))]


def _next(cell, vin, q):
    """The state after inputs vin act on state q (set wins, then reset, else hold)."""
    out = {}
    for var, d in cellspec.state(cell).items():
        out[var] = 1 if _bool(d["set"])(vin) else 0 if _bool(d["reset"])(vin) else q[var]
    return out


def expected_arcs(cell):
    """[(out, in, sense, when, sdf_cond)] by the rule: for each output o and
    input p (not a constrained pin) o follows, the side vector v (other
    inputs, spec order, first MSB) and a state q that v holds, such that p's
    rise or its fall back moves o, preferring 1. every other output holding,
    2. (TEL) every other pair a datum and p's partner rail 0, 3. both edges
    of p moving o, 4. the smallest v, then the smallest q."""
    ins, outs = cellspec.inputs(cell), cellspec.outputs(cell)
    fn = {o: _bool(f) for o, f in cellspec.functions(cell).items()}
    tel = cellspec.tel(cell)
    pairs = [tuple(p) for p in tel["inputs"]] if tel else []
    fixed = {c[0] for c in cellspec.constraints(cell)}
    arcs = []
    for o in outs:
        for p in ins:
            if p in fixed:
                continue
            others = [q for q in ins if q != p]
            best = None
            for n, bits in enumerate(itertools.product((0, 1), repeat=len(others))):
                side = dict(zip(others, bits))
                s0, s1 = {**side, p: 0}, {**side, p: 1}
                for qi, q in enumerate(_states(cell)):
                    if _next(cell, s0, q) != q:
                        continue
                    q1 = _next(cell, s1, q)
                    q2 = _next(cell, s0, q1)
                    lv = [(s0, q), (s1, q1), (s0, q2)]
                    y = [fn[o]({**a, **b}) for a, b in lv]
                    edges = (y[0] != y[1]) + (y[1] != y[2])
                    if not edges:
                        continue
                    c1 = all(len({fn[x]({**a, **b}) for a, b in lv}) == 1 for x in outs if x != o)
                    c2 = True
                    for pr in pairs:
                        if p in pr:
                            if side[pr[1] if pr[0] == p else pr[0]] != 0:
                                c2 = False
                        elif side[pr[0]] + side[pr[1]] != 1:
                            c2 = False
                    key = (not c1, not c2, 2 - edges, n, qi)
                    if best is None or key < best[0]:
                        best = (key, side, y[1])
            if best is None:
                continue
            side = best[1]
            when = "&".join(q if b else "!" + q for q, b in side.items()) or None
            sdf = " && ".join(f"{q} == 1'b{b}" for q, b in side.items()) or None
            arcs.append((o, p, "positive_unate" if best[2] else "negative_unate", when, sdf))
    return arcs


def _shows(cell):
    """state variable -> the output whose function is that variable."""
    return {f.strip(): o for o, f in cellspec.functions(cell).items() if f.strip() in cellspec.state(cell)}


def expected_leak_whens(cell):
    """Every input vector in binary order, each with every state it holds
    (named by the output that shows it)."""
    ins = cellspec.inputs(cell)
    out = []
    for bits in itertools.product((0, 1), repeat=len(ins)):
        vin = dict(zip(ins, bits))
        for q in _states(cell):
            if _next(cell, vin, q) != q:
                continue
            w = {**vin, **{_shows(cell)[v]: b for v, b in q.items()}}
            out.append("&".join(k if b else "!" + k for k, b in w.items()))
    return out


def expected_checks(cell):
    """[(pin, related_pin, timing_type, when, sdf_cond)] of the spec's
    constraints: the side inputs at the first vector (binary order) where,
    with the related pin high, the pin moves an output."""
    ins = cellspec.inputs(cell)
    fn = {o: _bool(f) for o, f in cellspec.functions(cell).items()}
    out = []
    for pin, rel, typ in cellspec.constraints(cell):
        others = [q for q in ins if q not in (pin, rel)]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            if any(fn[o]({**side, rel: 1, pin: 0, **q}) != fn[o]({**side, rel: 1, pin: 1, **q})
                   for o in fn for q in _states(cell)):
                break
        out.append((pin, rel, typ, "&".join(q if b else "!" + q for q, b in side.items()) or None,
                    " && ".join(f"{q} == 1'b{b}" for q, b in side.items()) or None))
    return out


def expected_statetable(cell):
    """{var: table text} from the spec's set and reset, inputs in binary order."""
    ins = cellspec.inputs(cell)
    out = {}
    for var, d in cellspec.state(cell).items():
        rows = []
        for bits in itertools.product((0, 1), repeat=len(ins)):
            vin = dict(zip(ins, bits))
            nx = "H" if _bool(d["set"])(vin) else "L" if _bool(d["reset"])(vin) else "N"
            rows.append(" ".join("H" if b else "L" for b in bits) + " : - : " + nx)
        out[var] = rows
    return out


def _one(g, name):
    v = g.attr(name)
    return v[0] if v else None


def arc_misses(lib, cell):
    """How a parsed Liberty's cell group departs from the arc rule: its timing
    and internal_power groups, their when/sdf_cond/timing_sense, the leakage
    states, the functions and an input group for every input."""
    miss = []
    try:
        c = libcompare._cell(lib, cell)
    except ValueError as e:
        return [str(e)]
    want = expected_arcs(cell)
    got, power = [], []
    pins = {p.args[0]: p for p in c.groups if p.kind == "pin"}
    for o in cellspec.outputs(cell):
        if o not in pins:
            miss.append(f"no pin group {o}")
            continue
        f = cellspec.functions(cell)[o]
        attr = "state_function" if f.strip() in cellspec.state(cell) else "function"
        if _one(pins[o], attr) != f:
            miss.append(f"pin {o} {attr} {_one(pins[o], attr)!r}, spec {f!r}")
        for t in pins[o].groups:
            if t.kind == "timing":
                got.append((o, _one(t, "related_pin"), _one(t, "timing_sense"), _one(t, "when"), _one(t, "sdf_cond")))
            elif t.kind == "internal_power":
                power.append((o, _one(t, "related_pin"), _one(t, "when")))
    if got != want:
        miss.append(f"timing arcs {got}, rule gives {want}")
    if power != [(o, p, w) for o, p, _, w, _ in want]:
        miss.append(f"internal_power groups {power}, rule gives {[(o, p, w) for o, p, _, w, _ in want]}")
    leak = [_one(g, "when") for g in c.groups if g.kind == "leakage_power"]
    if leak != expected_leak_whens(cell):
        miss.append(f"leakage_power when {leak}, want every state in binary order {expected_leak_whens(cell)}")
    for p in cellspec.inputs(cell):
        if p not in pins or _one(pins[p], "capacitance") is None:
            miss.append(f"input {p} has no pin group with a capacitance")
    checks = [(p, _one(t, "related_pin"), _one(t, "timing_type"), _one(t, "when"), _one(t, "sdf_cond"))
              for p in cellspec.inputs(cell) if p in pins for t in pins[p].groups if t.kind == "timing"]
    if checks != expected_checks(cell):
        miss.append(f"timing checks {checks}, spec gives {expected_checks(cell)}")
    for p, rel, typ, when, _ in checks:
        g = [t for t in pins[p].groups if t.kind == "timing" and _one(t, "timing_type") == typ][0]
        if sorted(x.kind for x in g.groups) != ["fall_constraint", "rise_constraint"]:
            miss.append(f"{typ} of {p}: tables {[x.kind for x in g.groups]}, want rise_constraint and fall_constraint")
    st = {g.args[1] if len(g.args) > 1 else None:
          [r.strip() for r in re.sub(r"\\\s*\n", " ", _one(g, "table") or "").split(",")]
          for g in c.groups if g.kind == "statetable"}
    if st != expected_statetable(cell):
        miss.append(f"statetable {st}, spec set/reset give {expected_statetable(cell)}")
    return miss


# --- argument gates: non-zero exit, a clear message, nothing written ---

BAD = [
    ("unknown cell", ["no_such_cell", "-corner", "typ", "-temp", "27"], "unknown cell 'no_such_cell'"),
    ("unknown corner", [ANY, "-corner", "tt", "-temp", "27"], "unknown corner 'tt'"),
    ("unknown temperature", [ANY, "-corner", "typ", "-temp", "25"], "unknown temperature '25'"),
    ("temperature not a number", [ANY, "-corner", "typ", "-temp", "warm"], "unknown temperature 'warm'"),
    ("unknown option", [ANY, "-corner", "typ", "-temp", "27", "-vdd", "1.2"], "unknown option '-vdd'"),
    ("option without value", [ANY, "-corner", "typ", "-temp"], "option -temp needs a value"),
    ("no corner", [ANY, "-temp", "27"], "option -corner is required"),
    ("no cell", ["-corner", "typ", "-temp", "27"], "missing CELL"),
    ("netlist missing", [ANY, "-corner", "typ", "-temp", "27", "-netlist", "run/tests/no_such.pex.spice"],
     "is not a readable file"),
    ("CDL netlist (M lines)", [ANY, "-corner", "typ", "-temp", "27", "-netlist", f"cells/{ANY}/{ANY}.cdl"],
     "M devices"),
    ("-out of another library", [ANY, "-corner", "slow", "-temp", "125", "-out", "lib/setro_typ_1p20V_27C.lib"],
     "not Liberty of library setro_slow_1p08V_125C"),
    ("-out not Liberty", [ANY, "-corner", "typ", "-temp", "27", "-out", f"cells/{ANY}/spec.tcl"],
     "not Liberty of library"),
    ("-out below a regular file", [ANY, "-corner", "typ", "-temp", "27", "-out", f"cells/{ANY}/spec.tcl/x.lib"],
     "is not a folder"),
    ("-out a folder", [ANY, "-corner", "typ", "-temp", "27", "-out", "lib"], "is not a writable file"),
    ("-hints missing", [ANY, "-corner", "typ", "-temp", "27", "-hints", "run/tests/no_such.lib"],
     "is not a readable Liberty file"),
]


@pytest.mark.parametrize("what,args,msg", BAD, ids=[b[0] for b in BAD])
def test_bad_arguments(what, args, msg):
    before = snapshot()
    p = setro("char", *args, check=False)
    assert p.returncode != 0, f"{what}: exit 0\n{p.stdout}"
    assert msg in p.stderr, f"{what}: message\n{p.stderr}"
    assert snapshot() == before, f"{what}: lib/ or cells/ changed"
    assert "ngspice" not in p.stdout, f"{what}: refused only after simulating"
    assert "Traceback" not in p.stderr and "while executing" not in p.stderr, p.stderr
    print(f"char {what}: exit {p.returncode}, '{p.stderr.strip()}', lib/ and cells/ untouched: caught")


def test_nokit():
    before = snapshot()
    env = dict(os.environ, PDK_ROOT="/nonexistent")
    p = setro("char", ANY, "-corner", "typ", "-temp", "27", check=False, env=env)
    assert p.returncode != 0 and "nokit" in p.stderr, p.stderr
    assert "Traceback" not in p.stderr and "while executing" not in p.stderr, p.stderr
    assert snapshot() == before
    print(f"char with PDK_ROOT=/nonexistent: exit {p.returncode}, '{p.stderr.strip()}': caught")


# --- regeneration against the committed Liberty ---

OTHER = """  cell ("setro_aaa") {
    /* a cell char must keep as it is } */
    area : 1;
    pin (A) {
      direction : "input";
      capacitance : 0.001;
    }
  }
"""


def hint_off(text, cell, dv):
    """The Liberty text with the first entry of cell's first check table moved by dv
    (ns); returns (text, what was moved)."""
    g = cell_group(text, cell)
    m = re.search(r'(_constraint \(\w+\) \{.*?values \( \\\n\s*")(-?[0-9.]+)', g, re.S)
    assert m, f"no check table in {cell}"
    v = float(m[2])
    bad = g[:m.start(2)] + f"{v + dv:.6g}" + g[m.end(2):]
    return text.replace(g, bad), f"the first entry of the first check table ({v * 1000:.1f} ps)"


def cell_group(text, cell):
    m = re.search(r'^  cell \("%s"\) \{.*?^  \}\n' % re.escape(cell), text, re.S | re.M)
    assert m, f"no cell group {cell}"
    return m.group(0)


def only_cell(lib, cell):
    """A parsed library with every cell group but CELL's taken out."""
    lib.groups = [g for g in lib.groups if not (g.kind == "cell" and g.args != [cell])]
    return lib


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", CELLS)
def test_regenerate(cell, corner, pex_of, rundir):
    temp, name = LIBS[corner]
    committed = ROOT / "lib" / f"{name}.lib"
    assert committed.is_file(), f"{committed} missing: run `make lib`"
    ref = committed.read_text()
    assert f'cell ("{cell}")' in ref, f"{cell} not in {committed.name}: run `make lib`"
    out = rundir / f"{name}.lib"
    if corner == "typ":
        # -out already holds this library with another cell and a damaged
        # copy of ours: ours is replaced, the other kept as it is, sorted.
        ours = cell_group(ref, cell)
        damaged = re.sub(r"timing_sense : (positive|negative)_unate",
                         lambda m: "timing_sense : " + ("negative" if m.group(1) == "positive" else "positive") + "_unate",
                         ours, count=1)
        assert damaged != ours
        out.write_text(ref.replace(ours, OTHER + damaged))
    # The timing checks start from the committed tables (-hints): a hint that bounds a
    # boundary gives the bisection's value in one step. At typ one hinted point is 10 ps
    # off, so its check runs the whole bisection and must still land on the committed value.
    hints = rundir / "hints.lib"
    htext, off = ref, None
    if corner == "typ" and "_constraint (" in cell_group(ref, cell):
        htext, off = hint_off(ref, cell, 0.010)
    hints.write_text(htext)
    before = snapshot()
    t = time.monotonic()
    p = setro("char", cell, "-corner", corner, "-temp", temp, "-netlist", pex_of(cell), "-out", out,
              "-hints", hints)
    dt = time.monotonic() - t
    if off:
        assert re.search(r"step e: bracket ends of [1-9]\d* points", p.stdout), p.stdout
        print(f"char -hints with {off} 10 ps off: that point bisected from its bracket ends")
    arcs = expected_arcs(cell)
    n = grid_points() + 1
    print(f"char {cell} {corner} {temp} C: {dt:.1f} s ({len(arcs)} arcs, {n} circuits, one ngspice session)")
    assert f"circuit {n} of {n}" in p.stdout and f"char {cell} {corner} {temp}C" in p.stdout, p.stdout
    assert f"arc {len(arcs)} of {len(arcs)}" in p.stdout, p.stdout
    assert snapshot() == before, "char with -out elsewhere changed lib/ or cells/ (the .v is only for the default -out)"
    new = out.read_text()
    if corner == "typ":
        names = re.findall(r'^  cell \("(\w+)"\)', ref, re.M)
        assert re.findall(r'^  cell \("(\w+)"\)', new, re.M) == sorted(names + ["setro_aaa"])
        assert OTHER in new
        for c in names:
            if c != cell:
                assert cell_group(new, c) == cell_group(ref, c), f"{c} not kept as it was"
        new = new.replace(OTHER, "")
        out.write_text(new)
        print("char -out with other cells: ours replaced, the others kept as they were, cells sorted")
    miss = arc_misses(libcompare.parse(new), cell)
    assert not miss, "regenerated Liberty departs from the arc rule:\n" + "\n".join(miss)
    miss = libcompare.compare(only_cell(libcompare.read(committed), cell), only_cell(libcompare.read(out), cell))
    assert not miss, f"regenerated Liberty differs from lib/ for {cell}:\n" + "\n".join(miss)
    record(cell, f"liberty_{corner}", "fresh char equal within 1 %")
    print(f"char {cell} {corner}: arcs and whens by the rule; every value within 1 % (time: or 0.5 ps) of lib/{name}.lib")


# `make lib` on a fresh clone leaves the committed Liberty as it is: the same netlist
# (views is byte-repeatable) gives the same bytes. Shown on the cell of the fewest
# arcs without timing checks (the cheapest char run), at typ.
BYTES_CELL = sorted(CELLS, key=lambda c: (bool(cellspec.constraints(c)), len(expected_arcs(c)), c))[:1]


@pytest.mark.parametrize("cell", BYTES_CELL)
def test_char_into_committed_copy_same_bytes(cell, pex_of, rundir):
    temp, name = LIBS["typ"]
    committed = ROOT / "lib" / f"{name}.lib"
    out = rundir / f"{name}.lib"
    shutil.copyfile(committed, out)
    setro("char", cell, "-corner", "typ", "-temp", temp, "-netlist", pex_of(cell), "-out", out)
    a, b = committed.read_bytes(), out.read_bytes()
    if a != b:
        diff = [f"- {x}\n+ {y}" for x, y in zip(a.decode().splitlines(), b.decode().splitlines()) if x != y]
        raise AssertionError(f"char {cell} typ into a copy of lib/{name}.lib changed {len(diff)} line(s) "
                             f"(run `make lib` and commit it):\n" + "\n".join(diff[:10]))
    print(f"char {cell} typ into a copy of lib/{name}.lib: byte-identical ({len(b)} bytes)")


def lock_script(rundir, body, most=6000):
    f = rundir / f"lock{len(list(rundir.glob('lock*.tcl')))}.tcl"
    f.write_text(f"source {{{ROOT / 'tcl' / 'common.tcl'}}}\n"
                 f"setro::with_lock {{{rundir / 'lib'}}} {{{body}}} {most}\n")
    return ["tclsh", str(f)]


def test_lock_of_an_output(rundir):
    """char's -out lock (tcl/common.tcl with_lock), as make lib's jobs meet it: two writers
    at once each read what the other wrote before (both lines land); a lock left by a
    process that no longer runs is taken over; one held by a running process is waited
    for, and past the count of tries is an error that writes nothing."""
    lib = rundir / "lib"
    lib.write_text("")
    add = ("set f [open {%s} r]; set t [read $f]; close $f; after 300; "
           "set f [open {%s} w]; puts $f [string trim \"$t %%s\"]; close $f" % (lib, lib))
    ps = [subprocess.Popen(lock_script(rundir, add % w)) for w in ("one", "two")]
    assert [p.wait() for p in ps] == [0, 0]
    assert sorted(lib.read_text().split()) == ["one", "two"], lib.read_text()
    assert not (rundir / "lib.lock").exists()
    gone = subprocess.Popen(["true"])
    gone.wait()
    (rundir / "lib.lock").write_text(str(gone.pid))
    p = subprocess.run(lock_script(rundir, add % "three", most=3), capture_output=True, text=True)
    assert p.returncode == 0 and "three" in lib.read_text(), p.stderr
    (rundir / "lib.lock").write_text(str(os.getpid()))      # this test runs: a live holder
    p = subprocess.run(lock_script(rundir, add % "four", most=3), capture_output=True, text=True)
    assert p.returncode != 0 and "stays locked" in p.stderr and "four" not in lib.read_text(), p.stderr
    print("two writers at once: both lines; a dead holder's lock taken over; a live one's: an error, nothing written")


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", CELLS)
def test_arcs_by_rule(cell, corner):
    """The committed Liberty has exactly the rule's arcs, whens and leakage states."""
    lib = libcompare.read(ROOT / "lib" / f"{LIBS[corner][1]}.lib")
    miss = arc_misses(lib, cell)
    assert not miss, "\n".join(miss)
    for o, p, sense, when, _ in expected_arcs(cell):
        print(f"{cell} {corner}: {p} -> {o} {sense}{' when ' + when if when else ''}")


def _flip_first_literal(when):
    """The same when with its first literal negated (one side input flipped)."""
    m = re.match(r"(!?)(\w+)", when)
    return ("" if m.group(1) else "!") + m.group(2) + when[m.end():]


def _timing_groups(text):
    return list(re.finditer(r"^      timing \(\) \{\n.*?^      \}\n", text, re.S | re.M))


def damaged_structures(group):
    """name -> damaged copy of one Liberty cell group (text), for the cases
    this cell has (a single-input cell has no timing when)."""
    cases = {}
    tg = _timing_groups(group)
    if tg:
        last = tg[-1]
        cases["timing arc missing"] = group[:last.start()] + group[last.end():]
    m = re.search(r'^      internal_power \(\) \{\n.*?^      \}\n', group, re.S | re.M)
    if m:
        cases["internal_power group missing"] = group[:m.start()] + group[m.end():]
    m = re.search(r'^        when : "([^"]+)";', group, re.M)
    if m:
        cases["timing when: a side input flipped"] = group[:m.start(1)] + _flip_first_literal(m.group(1)) + group[m.end(1):]
        cases["timing when missing"] = group[:m.start()] + group[m.end() + 1:]
    m = re.search(r'^        sdf_cond : "(\w+) == 1\'b([01])', group, re.M)
    if m:
        cases["sdf_cond: a side input flipped"] = group[:m.start(2)] + ("1" if m.group(2) == "0" else "0") + group[m.end(2):]
    m = re.search(r'^    leakage_power \(\) \{\n.*?when : "([^"]+)";', group, re.S | re.M)
    if m:
        cases["leakage when: an input flipped"] = group[:m.start(1)] + _flip_first_literal(m.group(1)) + group[m.end(1):]
    m = re.search(r'timing_sense : (positive|negative)_unate', group)
    cases["timing_sense flipped"] = group[:m.start(1)] + ("negative" if m.group(1) == "positive" else "positive") + group[m.end(1):]
    m = re.search(r'function : "([^"]+)";', group)
    cases["function changed"] = group[:m.start(1)] + "!(" + m.group(1) + ")" + group[m.end(1):]
    return cases


@pytest.mark.parametrize("cell", CELLS)
def test_compare_arc_structure(cell, typ_text):
    """An arc missing, a when or sdf_cond with a side input flipped, a leakage
    state's when flipped: caught by the comparison gate and by the arc rule."""
    ref = libcompare.parse(typ_text)
    assert f'cell ("{cell}")' in typ_text, f"{cell} not in {TYP.name}: run `make lib`"
    ours = cell_group(typ_text, cell)
    cases = damaged_structures(ours)
    if not _timing_groups(ours) or 'when : "' not in "".join(m.group(0) for m in _timing_groups(ours)):
        print(f"{cell}: single-input arcs, no timing when to flip")
    for what, bad in cases.items():
        assert bad != ours, what
        text = typ_text.replace(ours, bad)
        miss = libcompare.compare(ref, libcompare.parse(text))
        assert miss, f"{cell} {what}: not caught by libcompare"
        rule = arc_misses(libcompare.parse(text), cell)
        assert rule, f"{cell} {what}: not caught by the arc rule"
        print(f"compare {cell}: {what}: caught ({miss[0][:120]}; rule: {rule[0][:80]})")


# --- the comparison gate on damaged copies of the committed typ Liberty ---

def _scale_table(text, table, i, f):
    """Scale value i of the first `table` values() block by f."""
    s = text.index(f"{table} (")
    v = text.index("values (", s)
    e = text.index(");", v)
    nums = list(re.finditer(r"-?\d+\.?\d*(?:e[-+]?\d+)?", text[v:e]))
    m = nums[i]
    old = float(m.group(0))
    a, b = v + m.start(), v + m.end()
    return text[:a] + repr(f(old)) + text[b:], old


def _scale_attr(text, attr, f):
    m = re.search(r"^(\s*%s : )([-0-9.e+]+);" % re.escape(attr), text, re.M)
    old = float(m.group(2))
    return text[:m.start(2)] + repr(f(old)) + text[m.end(2):], old


def _leak_value(text, f):
    s = text.index("leakage_power () {")
    m = re.compile(r"value : ([-0-9.e+]+);").search(text, s)
    old = float(m.group(1))
    return text[:m.start(1)] + repr(f(old)) + text[m.end(1):], old


# kind -> how to damage one value of that kind (index picks a value > 0.05 ns
# for time tables, so the 1 % limit is above the 0.5 ps floor).
KINDS = {
    "delay cell_rise": lambda t, f: _scale_table(t, "cell_rise", 1, f),
    "delay cell_fall": lambda t, f: _scale_table(t, "cell_fall", 15, f),
    "transition rise_transition": lambda t, f: _scale_table(t, "rise_transition", 1, f),
    "transition fall_transition": lambda t, f: _scale_table(t, "fall_transition", 14, f),
    "power rise_power": lambda t, f: _scale_table(t, "rise_power", 5, f),
    "power fall_power": lambda t, f: _scale_table(t, "fall_power", 0, f),
    "capacitance": lambda t, f: _scale_attr(t, "capacitance", f),
    "capacitance rise_capacitance": lambda t, f: _scale_attr(t, "rise_capacitance", f),
    "capacitance fall_capacitance": lambda t, f: _scale_attr(t, "fall_capacitance", f),
    "leakage cell_leakage_power": lambda t, f: _scale_attr(t, "cell_leakage_power", f),
    "leakage leakage_power value": _leak_value,
}
STEPS = [("+1.1 %", lambda x: x * 1.011, False), ("-1.1 %", lambda x: x * 0.989, False),
         ("+0.9 %", lambda x: x * 1.009, True), ("-0.9 %", lambda x: x * 0.991, True)]


@pytest.fixture(scope="module")
def typ_text():
    assert TYP.is_file(), f"{TYP} missing"
    return TYP.read_text()


@pytest.mark.parametrize("kind", list(KINDS))
def test_compare_cases(kind, typ_text, rundir):
    ref = libcompare.parse(typ_text)
    for label, f, ok in STEPS:
        text, old = KINDS[kind](typ_text, f)
        assert text != typ_text
        path = rundir / f"damaged_{label[0]}{label[1:4]}.lib"
        path.write_text(text)
        miss = libcompare.compare(ref, libcompare.read(path))
        if ok:
            assert not miss, f"{kind} {label}: within limit but failed: {miss}"
            print(f"compare: {kind} {old:.6g} {label}: passes (inside the 1 % limit)")
        else:
            assert len(miss) == 1, f"{kind} {label}: expected one miss, got {miss}"
            print(f"compare: {kind} {old:.6g} {label}: caught ({miss[0]})")


def test_compare_time_floor(typ_text, rundir):
    """Small time values: 0.5 ps absolute limit where 1 % is less (shown on
    the smallest value of the first table of each kind)."""
    ref = libcompare.parse(typ_text)
    floors = 0
    for table in ("rise_transition", "fall_transition", "cell_rise"):
        s = typ_text.index(f"{table} (")
        v = typ_text.index("values (", s)
        nums = [float(x) for x in re.findall(r"-?\d+\.?\d*(?:e[-+]?\d+)?", typ_text[v:typ_text.index(");", v)])]
        i = nums.index(min(nums))
        floor = 0.01 * nums[i] < 0.0005   # the floor, not 1 %, is the limit there
        floors += floor
        for d, ok in ((0.0006, False), (-0.0006, False), (0.0004, True), (-0.0004, True)):
            if not ok and not floor:
                continue
            text, old = _scale_table(typ_text, table, i, lambda x: x + d)
            miss = libcompare.compare(ref, libcompare.parse(text))
            assert bool(miss) != ok, f"{table}[{i}] {old} {d * 1000:+.1f} ps: {miss}"
            print(f"compare: {table}[{i}] {old:.6g} ns {d * 1000:+.1f} ps: {'passes' if ok else 'caught'}")
    assert floors, "no table value under 0.05 ns: the 0.5 ps floor is not shown"


def test_compare_structure(typ_text, rundir):
    """Non-numeric changes, exact numbers and missing groups all fail."""
    ref = libcompare.parse(typ_text)
    leak = re.search(r"    leakage_power \(\) \{.*?\n    \}\n", typ_text, re.S).group(0)
    cases = {
        "timing_sense flipped": re.sub(r"(positive|negative)_unate",
                                       lambda m: {"positive": "negative", "negative": "positive"}[m.group(1)] + "_unate",
                                       typ_text, count=1),
        "function changed": re.sub(r'function : "([^"]+)"', r'function : "!(\1)"', typ_text, count=1),
        "leakage_power group missing": typ_text.replace(leak, "", 1),
        "index_2 changed": typ_text.replace('index_2 ("0.001, ', 'index_2 ("0.0011, ', 1),
        "area +0.1 %": _scale_attr(typ_text, "area", lambda x: x * 1.001)[0],
        "nom_voltage changed": typ_text.replace("nom_voltage : 1.2;", "nom_voltage : 1.21;"),
        "table row missing": re.sub(r'(cell_fall .*?values \( \\\n)\s*"[^"]*", \\\n', r"\1", typ_text,
                                    count=1, flags=re.S),
    }
    for what, text in cases.items():
        assert text != typ_text, what
        miss = libcompare.compare(ref, libcompare.parse(text))
        assert miss, f"{what}: not caught"
        print(f"compare: {what}: caught ({miss[0]})")
    # The command line says the same with its exit code.
    bad = rundir / "bad.lib"
    bad.write_text(cases["timing_sense flipped"])
    cli = [sys.executable, str(ROOT / "checks" / "libcompare.py"), str(TYP)]
    assert subprocess.run(cli + [str(bad)], capture_output=True).returncode == 1
    assert subprocess.run(cli + [str(TYP)], capture_output=True).returncode == 0
    print("compare: command line exits 1 on a miss, 0 on the same file")


# --- layout area and the Verilog model ---

@pytest.mark.parametrize("cell", CELLS)
def test_area_matches_layout(cell, typ_text):
    lef = (ROOT / "cells" / cell / f"{cell}.lef").read_text()
    w, h = map(float, re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef).groups())
    area = float(re.search(r"^\s*area : ([\d.]+);", cell_group(typ_text, cell), re.M).group(1))
    assert abs(area - w * h) < 1e-6, f"{cell}: Liberty area {area} vs LEF SIZE {w} x {h}"
    slow = (ROOT / "lib" / "setro_slow_1p08V_125C.lib").read_text()
    assert f"area : {area:g};" in cell_group(slow, cell)
    print(f"{cell}: area {area} um2 = LEF SIZE {w} x {h} in both corners")


@pytest.mark.parametrize("cell", CELLS)
def test_verilog_specify(cell, typ_text, rundir):
    assert f'cell ("{cell}")' in typ_text, f"{cell} not in {TYP.name}: run `make lib`"
    lib = libcompare.parse(typ_text)
    v = (ROOT / "cells" / cell / f"{cell}.v").read_text()
    miss = libcompare.check_specify(v, lib, cell)
    assert not miss, miss
    arcs = libcompare.arcs(lib, cell)
    assert sorted(arcs) == sorted((p, o) for o, p, *_ in expected_arcs(cell)), arcs
    for a, y in arcs:
        r, f = libcompare.first_point(lib, cell, a, y)
        print(f"specify {cell}.v ({a} => {y}) = typ first point ({r:.6g}, {f:.6g}) ns")
    paths = list(libcompare.SPECIFY.finditer(v))
    m = paths[-1]
    vr, vf = float(m.group(3)), float(m.group(4))
    cases = {
        "rise halved": (vr / 2, vf), "fall halved": (vr, vf / 2),
        "rise +1 ps": (vr + 0.001, vf), "fall -1 ps": (vr, vf - 0.001),
    }
    for what, (a, b) in cases.items():
        bad = v[:m.start(3)] + f"{a:.3f}" + v[m.end(3):m.start(4)] + f"{b:.3f}" + v[m.end(4):]
        miss = libcompare.check_specify(bad, lib, cell)
        assert miss, f"specify {what}: not caught"
        print(f"specify {cell} ({m.group(1)} => {m.group(2)}) {what}: caught ({miss[0]})")
    line = v[v.rindex("\n", 0, m.start()) + 1:v.index("\n", m.end()) + 1]
    structure = {
        "a path missing": v.replace(line, ""),
        "a path twice": v.replace(line, line + line),
        "a path that is no arc": v.replace(line, line + line.replace(f"({m.group(1)} =>", f"({m.group(2)} =>")
                                           .replace(f"=> {m.group(2)})", f"=> {m.group(1)})")),
        "without `timescale 1ns/1ps": v.replace("`timescale 1ns/1ps", "`timescale 1ns/10ps"),
    }
    for what, bad in structure.items():
        assert bad != v, what
        miss = libcompare.check_specify(bad, lib, cell)
        assert miss, f"specify {what}: not caught"
        print(f"specify {cell} {what}: caught ({miss[0]})")


# --- provenance: the committed Liberty only from the committed layout ---

def sha(p):
    return hashlib.sha256(p.read_bytes()).hexdigest()


def recorded_layouts(text):
    """cell -> (layout path, sha256) as the Liberty's cell groups record them."""
    out = {}
    for m in re.finditer(r'^  cell \("(\w+)"\) \{.*?^  \}\n', text, re.S | re.M):
        r = re.search(r"/\* layout (\S+) sha256 ([0-9a-f]{64}) \*/", m.group(0))
        out[m.group(1)] = r.groups() if r else None
    return out


def header_layouts(text):
    """cell -> (layout path, sha256) as the Liberty header lists them."""
    head = text[:text.index("*/")]
    return {m.group(1): (m.group(2), m.group(3))
            for m in re.finditer(r"^ +(\w+): (\S+) sha256 ([0-9a-f]{64})$", head, re.M)}


def stale_layouts(text):
    """Cells of a Liberty text not made from their committed .mag as it is now,
    or a header whose list of layouts differs from the cell groups."""
    miss = []
    if header_layouts(text) != recorded_layouts(text):
        miss.append(f"header lists {header_layouts(text)}, cell groups {recorded_layouts(text)}")
    for cell, rec in recorded_layouts(text).items():
        mag = ROOT / "cells" / cell / f"{cell}.mag"
        want = (f"cells/{cell}/{cell}.mag", sha(mag)) if mag.is_file() else None
        if rec != want:
            miss.append(f"{cell}: made from {rec}, committed layout {want}")
    return miss


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_committed_liberty_from_committed_layout(corner):
    text = (ROOT / "lib" / f"{LIBS[corner][1]}.lib").read_text()
    # the whole library, whichever CI stage runs this
    assert sorted(recorded_layouts(text)) == ALL_CELLS, "every cell under cells/ is in the Liberty (run `make lib`)"
    miss = stale_layouts(text)
    assert not miss, "\n".join(miss) + "\nrun `make lib` (views, then char)"
    for cell in ALL_CELLS:
        rec = recorded_layouts(text)[cell]
        bad = text.replace(rec[1], "0" * 64)
        assert stale_layouts(bad)
        i = text.index(rec[1])   # the header's copy only
        assert stale_layouts(text[:i] + "0" * 64 + text[i + 64:])
    print(f"{LIBS[corner][1]}.lib: every cell made from its committed .mag; a changed layout hash: caught")


def refused(p, what, msg):
    assert p.returncode != 0 and msg in p.stderr, f"{what}: {p.returncode}\n{p.stdout}\n{p.stderr}"
    assert "ngspice" not in p.stdout and "Traceback" not in p.stderr, f"{what}\n{p.stdout}\n{p.stderr}"
    print(f"char {what}: refused before simulating: {p.stderr.strip()}")


@pytest.mark.parametrize("cell", CASED)
def test_char_refuses_foreign_netlist_for_committed_liberty(cell, views_of, rundir):
    """A netlist of another layout, of an older one, or of unknown origin never
    writes lib/ or the Verilog model; with -out elsewhere it may, and says so."""
    case = other_layout(cell, rundir)
    setro("views", cell, "-mag", case, "-outdir", rundir / "other")
    other = rundir / "other" / f"{cell}.pex.spice"
    pex = (views_of(cell) / f"{cell}.pex.spice").read_text()
    rec = re.search(r"^\* setro views: layout (\S+) sha256 ([0-9a-f]{64}) tech ihp-sg13g2$", pex, re.M)
    assert rec and rec.group(1) == f"cells/{cell}/{cell}.mag" and rec.group(2) == sha(ROOT / "cells" / cell / f"{cell}.mag")
    older = rundir / "older.pex.spice"
    older.write_text(pex.replace(rec.group(2), "1" * 64))
    unknown = rundir / "unknown.pex.spice"
    unknown.write_text(pex.replace(rec.group(0) + "\n", ""))
    nokit = rundir / "nokit.pex.spice"
    nokit.write_text(pex.replace("tech ihp-sg13g2", "tech nokit"))
    before = snapshot()
    for path, what, msg in ((other, "netlist of another layout", OTHER_MAG),
                            (older, "netlist of an older layout", "an older"),
                            (unknown, "netlist without provenance", "does not say which layout"),
                            (nokit, "netlist of another process", "not ihp-sg13g2")):
        for corner, temp in (("typ", "27"), ("slow", "125")):
            p = setro("char", cell, "-corner", corner, "-temp", temp, "-netlist", path, check=False)
            refused(p, f"{what} ({corner})", msg)
    assert snapshot() == before
    out = rundir / "other.lib"
    setro("char", cell, "-corner", "typ", "-temp", "27", "-netlist", other, "-out", out)
    assert recorded_layouts(out.read_text())[cell][0].endswith(f"{case.parent.name}/{OTHER_MAG}")
    assert snapshot() == before
    print("char -out elsewhere from another layout: written, and it records that layout")


@pytest.mark.parametrize("cell", CASED)
def test_views_of_other_layout_then_char_refused(cell, rundir):
    """views -mag OTHER (no -outdir) replaces build/views/cell; char with the
    default output must then refuse. In a copy of the repo: views without
    -outdir writes build/views, which the other tests read while this runs."""
    repo = repo_copy(rundir / "repo")
    case = other_layout(cell, rundir, cases=repo / "tests" / "cases")

    def here(*args):
        return subprocess.run(["tclsh", str(repo / "setro.tcl"), *map(str, args)], cwd=repo,
                              capture_output=True, text=True)
    before = snapshot(repo)
    p = here("views", cell, "-mag", case)
    assert p.returncode == 0, p.stdout + p.stderr
    for corner, temp in (("typ", "27"), ("slow", "125")):
        refused(here("char", cell, "-corner", corner, "-temp", temp), f"after views -mag {case.name} ({corner})",
                OTHER_MAG)
    assert snapshot(repo) == before, "views -mag or the refused char changed lib/ or cells/"


# --- the comparison gate's limits on made-up Liberty text, kind by kind -------------------
# Two cells, every kind of value libcompare judges; each value moved alone just past its
# limit either way must be the one miss, and just inside it must pass. The limit is the
# module's documented rule, written out here: 1 % of the reference, or 0.5 ps for time
# values and 1 ps for timing checks where that is looser; other numbers equal (1e-9).
MADE_UP = """library (made_up) {
  time_unit : "1ns";
  nom_voltage : 1.2;
  cell ("c_one") {
    area : 7.2576;
    cell_leakage_power : 150.0;
    leakage_power () {
      value : 100.0;
      when : "!A";
    }
    leakage_power () {
      value : 200.0;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      rise_capacitance_range (0.0019, 0.0025);
      fall_capacitance : 0.002;
      fall_capacitance_range (0.0018, 0.0023);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \\
            "0.031, 0.25", \\
            "0.012, 0.18" \\
          );
        }
      }
    }
    pin (Y) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.001, 0.18");
          values ( \\
            "0.021, 0.41", \\
            "0.055, 0.62" \\
          );
        }
        rise_transition (TIMING_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.001, 0.18");
          values ( \\
            "0.012, 0.73", \\
            "0.19, 0.81" \\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 1.263");
          index_2 ("0.001, 0.18");
          values ( \\
            "0.0031, 0.0042", \\
            "0.0035, 0.0047" \\
          );
        }
      }
    }
  }
  cell ("c_two") {
    area : 3.6288;
    cell_leakage_power : 80.0;
    pin (A) {
      direction : "input";
      capacitance : 0.0011;
    }
  }
}
"""
# (what, regex with the number as group 1 (its first match after the anchor), kind, floor ns)
LIMITS = [
    ("delay above its floor", r"cell_rise .*?\"0\.021, (0\.41)", "delay", 0.0005),
    ("delay under its floor", r"cell_rise .*?\"(0\.021)", "delay", 0.0005),
    ("transition under its floor", r"rise_transition .*?\"(0\.012)", "transition", 0.0005),
    ("transition above its floor", r"rise_transition .*?\"0\.19, (0\.81)", "transition", 0.0005),
    ("timing check under its floor", r"rise_constraint .*?\"(0\.031)", "constraint", 0.001),
    ("timing check above its floor", r"rise_constraint .*?\"0\.031, (0\.25)", "constraint", 0.001),
    ("internal power", r"rise_power .*?\"0\.0031, (0\.0042)", "power", 0.0),
    ("cell_leakage_power", r"cell_leakage_power : (150\.0)", "leakage", 0.0),
    ("leakage_power value", r"value : (200\.0)", "leakage", 0.0),
    ("capacitance", r"capacitance : (0\.0021)", "capacitance", 0.0),
    ("rise_capacitance", r"rise_capacitance : (0\.0022)", "capacitance", 0.0),
    ("rise_capacitance_range min", r"rise_capacitance_range \((0\.0019)", "capacitance", 0.0),
    ("rise_capacitance_range max", r"rise_capacitance_range \(0\.0019, (0\.0025)", "capacitance", 0.0),
    ("fall_capacitance_range min", r"fall_capacitance_range \((0\.0018)", "capacitance", 0.0),
    ("fall_capacitance_range max", r"fall_capacitance_range \(0\.0018, (0\.0023)", "capacitance", 0.0),
    ("max_transition", r"max_transition : (1\.263)", "transition", 0.0005),
    ("max_capacitance", r"max_capacitance : (0\.18)", "capacitance", 0.0),
    ("min_capacitance", r"min_capacitance : (0\.001)", "capacitance", 0.0),
    ("area (exact)", r"area : (7\.2576)", "exact", 0.0),
    ("a table index (exact)", r"cell_rise .*?index_2 \(\"0\.001, (0\.18)", "exact", 0.0),
    ("capacitance of the second cell", r"c_two.*?capacitance : (0\.0011)", "capacitance", 0.0),
]


def _limit(kind, ref, floor):
    if kind == "exact":
        return 1e-9 * max(1.0, abs(ref))
    return max(0.01 * abs(ref), floor)


def _moved(text, rx, value):
    m = re.search(rx, text, re.S)
    assert m, rx
    return text[:m.start(1)] + repr(value) + text[m.end(1):], float(m.group(1))


@pytest.mark.parametrize("what,rx,kind,floor", LIMITS, ids=[x[0].replace(" ", "_") for x in LIMITS])
def test_compare_limits_each_kind(what, rx, kind, floor):
    """One value moved alone to 1.05 of its limit up and down fails as the only miss,
    naming that value; to 0.95 of it up and down passes."""
    ref = libcompare.parse(MADE_UP)
    assert not libcompare.compare(ref, libcompare.parse(MADE_UP))
    old = float(re.search(rx, MADE_UP, re.S).group(1))
    lim = _limit(kind, old, floor)
    for fac, passes in ((1.05, False), (-1.05, False), (0.95, True), (-0.95, True)):
        text, _ = _moved(MADE_UP, rx, old + fac * lim)
        miss = libcompare.compare(ref, libcompare.parse(text))
        side = f"{'+' if fac > 0 else '-'}{abs(fac):.2f} x limit ({lim:.3g})"
        if passes:
            assert not miss, f"{what} {old} {side}: just inside the limit, yet {miss}"
        else:
            assert len(miss) == 1 and f"({kind})" in miss[0], \
                f"{what} {old} {side}: just past the limit, want one miss of kind {kind}: {miss}"
        print(f"{what} {old} {side}: {'passes' if passes else 'caught: ' + miss[0]}")


@pytest.mark.parametrize("order", ["ref_ascending", "ref_descending"])
def test_compare_range_min_max_places(order):
    """A capacitance range with its min and max changed places fails, whichever order
    the reference holds; the same pair in the same order passes."""
    lo, hi = (0.0019, 0.0025) if order == "ref_ascending" else (0.0025, 0.0019)
    ref_text = MADE_UP.replace("rise_capacitance_range (0.0019, 0.0025)", f"rise_capacitance_range ({lo}, {hi})")
    new_text = MADE_UP.replace("rise_capacitance_range (0.0019, 0.0025)", f"rise_capacitance_range ({hi}, {lo})")
    ref = libcompare.parse(ref_text)
    assert not libcompare.compare(ref, libcompare.parse(ref_text))
    miss = libcompare.compare(ref, libcompare.parse(new_text))
    assert len(miss) == 2 and all("rise_capacitance_range" in m for m in miss), \
        f"range ({lo}, {hi}) against ({hi}, {lo}): {miss}"
    print(f"range ({lo}, {hi}) against ({hi}, {lo}): caught ({miss[0]})")


# --- the comparison gate on broken input: a clear error (exit 2), never a pass ---
def _cut(text, frac):
    return text[:int(len(text) * frac)]


BROKEN_LIBS = {
    "missing file": None,
    "empty file": "",
    "cut off in a table": _cut(MADE_UP, 0.5),
    "cut off before the last brace": MADE_UP.rstrip()[:-1],
    "an unparsed line": MADE_UP.replace("    area : 7.2576;\n", "    area 7.2576;\n"),
    "text after the library": MADE_UP + "cell (stray) { }\n",
    "a library without a cell": "library (made_up) {\n  time_unit : \"1ns\";\n}\n",
}


@pytest.mark.parametrize("side", ["new", "reference"])
@pytest.mark.parametrize("what", list(BROKEN_LIBS), ids=[w.replace(" ", "_") for w in BROKEN_LIBS])
def test_compare_broken_input(what, side, rundir):
    good = rundir / "good.lib"
    good.write_text(MADE_UP)
    bad = rundir / "bad.lib"
    if BROKEN_LIBS[what] is not None:
        bad.write_text(BROKEN_LIBS[what])
    args = [good, bad] if side == "new" else [bad, good]
    p = subprocess.run([sys.executable, str(ROOT / "checks" / "libcompare.py"), *map(str, args)],
                       capture_output=True, text=True)
    assert p.returncode == 2 and p.stderr.startswith("libcompare: error: ") and "Traceback" not in p.stderr \
        and "PASS" not in p.stdout, f"{what} as the {side} Liberty: exit {p.returncode}\n{p.stdout}{p.stderr}"
    print(f"{what} as the {side} Liberty: exit 2, {p.stderr.strip()}")


@pytest.mark.parametrize("what", ["no such cell (--cell)", "a table missing", "a pin missing"])
def test_compare_missing_part(what, rundir):
    """--cell of a cell the files lack is an error (exit 2); a table or a pin group missing in
    the new file is a miss (exit 1)."""
    good = rundir / "good.lib"
    good.write_text(MADE_UP)
    bad = rundir / "bad.lib"
    extra = []
    if what.startswith("no such cell"):
        bad.write_text(MADE_UP)
        extra, want = ["--cell", "c_three"], 2
    elif what == "a table missing":
        bad.write_text(re.sub(r"        rise_transition \(TIMING_2x2\) \{.*?\n        \}\n", "", MADE_UP, count=1, flags=re.S))
        want = 1
    else:
        bad.write_text(re.sub(r'  cell \("c_two"\) \{.*?\n    pin \(A\) \{.*?\n    \}\n', '  cell ("c_two") {\n'
                              '    area : 3.6288;\n    cell_leakage_power : 80.0;\n', MADE_UP, count=1, flags=re.S))
        want = 1
    assert bad.read_text() != MADE_UP or extra
    p = subprocess.run([sys.executable, str(ROOT / "checks" / "libcompare.py"), str(good), str(bad), *extra],
                       capture_output=True, text=True)
    assert p.returncode == want and "PASS" not in p.stdout and "Traceback" not in p.stderr, \
        f"{what}: exit {p.returncode}\n{p.stdout}{p.stderr}"
    print(f"{what}: exit {want}: {(p.stderr.strip() or p.stdout.strip().splitlines()[0])}")


# --- what char writes as least and greatest: the capacitance ranges, the pin limits ---
PLAIN = [c for c in CELLS if not cellspec.state(c) and not cellspec.constraints(c)][:1]


def written_group(cell, rundir, crise, cfall, grid=None):
    """The Liberty cell group tcl/char.tcl's writer (setro::char::cellgroup) makes from
    made-up measurements: every arc and capacitance side of each input measured at the
    input capacitances crise and cfall (pF, in the order given); the leakage of state k
    (from 1) 10 k pW for odd k, k pW for even k (unequal, neither rising nor falling)."""
    root = ROOT
    if grid is not None:
        root = rundir / "root"
        (root / "lib").mkdir(parents=True, exist_ok=True)
        (root / "lib" / "grid.tcl").write_text(grid)
    net = rundir / "made_up.spice"
    net.write_text(f".subckt {cell}\nC1 a b 1f\n.ends\n")
    script = rundir / "group.tcl"
    script.write_text(f"""source {{{ROOT / 'tcl' / 'common.tcl'}}}
set setro::root {{{root}}}
source {{{ROOT / 'tcl' / 'char.tcl'}}}
set cell {cell}
set spec [setro::spec $cell]
set pins [setro::char::pins $cell $spec]
set arcs [setro::char::arcs $cell $pins]
set k 0
set m [dict create leak [lmap d [setro::char::dcstates $pins] {{expr {{[incr k] % 2 ? 10.0 * $k : 1.0 * $k}}}}] arcs {{}} caps {{}}]
foreach a $arcs {{ dict lappend m arcs [dict create crise {{{' '.join(map(str, crise))}}} cfall {{{' '.join(map(str, cfall))}}}] }}
foreach c [setro::char::capsides $cell $pins] {{
    dict lappend m caps [dict create in [dict get $c in] crise {{{' '.join(map(str, crise))}}} cfall {{{' '.join(map(str, cfall))}}}]
}}
puts [setro::char::cellgroup $cell $m $pins $arcs {{}} $spec {{1.0 3.78}} {{{net}}} {{models mos_tt vdd 1.20}} 27 {{}}]
""")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("order", ["rising", "falling"])
@pytest.mark.parametrize("cell", PLAIN)
def test_char_writes_ranges_min_max(cell, order, rundir):
    """Unequal input capacitances given in both orders: every rise/fall_capacitance_range
    is (least, greatest); max_transition and max_capacitance are the grid's largest slew
    and load, min_capacitance its smallest."""
    cr, cf = [0.0019, 0.0021, 0.0023], [0.0017, 0.0018, 0.0022]
    if order == "falling":
        cr, cf = cr[::-1], cf[::-1]
    p = written_group(cell, rundir, cr, cf)
    assert p.returncode == 0, p.stdout + p.stderr
    lib = libcompare.parse("library (x) {\n" + p.stdout + "\n}\n")
    grid = (ROOT / "lib" / "grid.tcl").read_text()
    slews, loads = ([float(x) for x in re.search(r"set grid\(%s\)\s+\{([^}]*)\}" % k, grid)[1].split()]
                    for k in ("slews", "loads"))
    n = 0
    for pin in libcompare._cell(lib, cell).groups:
        if pin.kind != "pin":
            continue
        if _one(pin, "direction") == "input":
            for k, vals in (("rise_capacitance_range", cr), ("fall_capacitance_range", cf)):
                got = [float(x) for x in pin.attr(k)]
                assert got == [min(vals), max(vals)], f"{pin.args[0]} {k} {got} from {vals}: want (min, max)"
                n += 1
            assert float(_one(pin, "max_transition")) == max(slews), f"max_transition {_one(pin, 'max_transition')}"
        else:
            assert float(_one(pin, "max_capacitance")) == max(loads), f"max_capacitance {_one(pin, 'max_capacitance')}"
            assert float(_one(pin, "min_capacitance")) == min(loads), f"min_capacitance {_one(pin, 'min_capacitance')}"
    assert n, f"{cell}: no input pin written"
    c = libcompare._cell(lib, cell)
    leak = [float(_one(g, "value")) for g in c.groups if g.kind == "leakage_power"]
    want = [10.0 * k if k % 2 else 1.0 * k for k in range(1, len(leak) + 1)]
    assert leak == want and abs(float(_one(c, "cell_leakage_power")) - sum(want) / len(want)) < 1e-9 * max(want), \
        f"leakage_power values {leak} (want {want} in state order), cell_leakage_power " \
        f"{_one(c, 'cell_leakage_power')} (want their mean {sum(want) / len(want):g}, not a least or greatest)"
    print(f"{cell}: capacitances {cr} / {cf}: ranges ({min(cr)}, {max(cr)}) / ({min(cf)}, {max(cf)}); "
          f"max_transition {max(slews)}, max/min_capacitance {max(loads)}/{min(loads)}")


@pytest.mark.parametrize("key", ["slews", "loads"])
@pytest.mark.parametrize("cell", PLAIN)
def test_char_refuses_grid_out_of_order(cell, key, rundir):
    """A grid listed largest first would make char write its least entry as the pin
    limit: char refuses it with a clear message before writing anything."""
    grid = (ROOT / "lib" / "grid.tcl").read_text()
    m = re.search(r"(set grid\(%s\)\s+\{)([^}]*)\}" % key, grid)
    bad = grid[:m.start(2)] + " ".join(m[2].split()[::-1]) + grid[m.end(2):]
    p = written_group(cell, rundir, [0.002], [0.002], grid=bad)
    assert p.returncode != 0 and f"grid({key}) must be positive and increasing" in p.stderr \
        and "cell (" not in p.stdout, p.stdout[-500:] + p.stderr
    print(f"grid({key}) largest first: {p.stderr.strip()}")


# --- char on a broken simulator: a clear error, nothing written ---
FAKE_NGSPICE = {
    "ngspice missing from PATH": (None, "char: ngspice failed"),
    "a run that prints no measurement": ("exit 0", "char: measurement"),
    "a run ended by its step count": ('echo "doAnalyses: TRAN:  Timestep too small; time = 1e-10"; exit 0',
                                      "char: ngspice reported an error (Timestep too small)"),
    "a run aborted": ('echo "ngspice-45 done"; echo "simulation(s) aborted"; exit 1', "char: ngspice"),
}


@pytest.mark.parametrize("what", list(FAKE_NGSPICE), ids=[w.replace(" ", "_") for w in FAKE_NGSPICE])
@pytest.mark.parametrize("cell", PLAIN)
def test_char_broken_simulator(cell, what, pex_of, rundir):
    body, msg = FAKE_NGSPICE[what]
    bindir = rundir / "bin"
    bindir.mkdir()
    for t in ("tclsh",):
        (bindir / t).symlink_to(shutil.which(t))
    if body is not None:
        f = bindir / "ngspice"
        f.write_text(f"#!/bin/sh\n{body}\n")
        f.chmod(0o755)
    env = dict(os.environ, PATH=f"{bindir}{os.pathsep}/usr/bin{os.pathsep}/bin")
    if body is None:
        assert shutil.which("ngspice", path=env["PATH"]) is None, "ngspice still on the PATH of the test"
    out = rundir / "out.lib"
    before = snapshot()
    p = setro("char", cell, "-corner", "typ", "-temp", "27", "-netlist", pex_of(cell), "-out", out,
              check=False, env=env)
    assert p.returncode != 0 and msg in p.stderr and "Traceback" not in p.stderr, \
        f"{what}: exit {p.returncode}\n{p.stdout[-600:]}\n{p.stderr}"
    assert not out.exists() and snapshot() == before, f"{what}: char wrote Liberty"
    print(f"char with {what}: exit {p.returncode}, {p.stderr.strip().splitlines()[-1]}, nothing written")
