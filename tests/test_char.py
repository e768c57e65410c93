"""char step: argument gates, nokit, regeneration of the committed Liberty,
the Liberty comparison gate (checks/libcompare.py) and the Verilog specify
delays.

The regeneration runs ngspice once per corner (about 10 s each here); the
damaged-copy cases only parse text.
"""
import hashlib
import os
import re
import subprocess
import sys
import time

import pytest

from conftest import CELL, ROOT, setro

sys.path.insert(0, str(ROOT / "checks"))
import libcompare  # noqa: E402

LIBS = {"typ": ("27", "setro_typ_1p20V_27C"), "slow": ("125", "setro_slow_1p08V_125C")}
TYP = ROOT / "lib" / "setro_typ_1p20V_27C.lib"
VMODEL = ROOT / "cells" / CELL / f"{CELL}.v"


def snapshot():
    """mtime and hash of every file under lib/ and cells/."""
    out = {}
    for d in ("lib", "cells"):
        for p in sorted((ROOT / d).rglob("*")):
            if p.is_file():
                out[str(p.relative_to(ROOT))] = (p.stat().st_mtime_ns,
                                                 hashlib.sha256(p.read_bytes()).hexdigest())
    return out


# --- argument gates: non-zero exit, a clear message, nothing written ---

BAD = [
    ("unknown cell", ["no_such_cell", "-corner", "typ", "-temp", "27"], "unknown cell 'no_such_cell'"),
    ("unknown corner", [CELL, "-corner", "tt", "-temp", "27"], "unknown corner 'tt'"),
    ("unknown temperature", [CELL, "-corner", "typ", "-temp", "25"], "unknown temperature '25'"),
    ("temperature not a number", [CELL, "-corner", "typ", "-temp", "warm"], "unknown temperature 'warm'"),
    ("unknown option", [CELL, "-corner", "typ", "-temp", "27", "-vdd", "1.2"], "unknown option '-vdd'"),
    ("option without value", [CELL, "-corner", "typ", "-temp"], "option -temp needs a value"),
    ("no corner", [CELL, "-temp", "27"], "option -corner is required"),
    ("no cell", ["-corner", "typ", "-temp", "27"], "missing CELL"),
    ("netlist missing", [CELL, "-corner", "typ", "-temp", "27", "-netlist", "run/tests/no_such.pex.spice"],
     "is not a readable file"),
    ("CDL netlist (M lines)", [CELL, "-corner", "typ", "-temp", "27", "-netlist", f"cells/{CELL}/{CELL}.cdl"],
     "M devices"),
    ("-out of another library", [CELL, "-corner", "slow", "-temp", "125", "-out", "lib/setro_typ_1p20V_27C.lib"],
     "not Liberty of library setro_slow_1p08V_125C"),
    ("-out not Liberty", [CELL, "-corner", "typ", "-temp", "27", "-out", f"cells/{CELL}/spec.tcl"],
     "not Liberty of library"),
    ("-out below a regular file", [CELL, "-corner", "typ", "-temp", "27", "-out", f"cells/{CELL}/spec.tcl/x.lib"],
     "is not a folder"),
    ("-out a folder", [CELL, "-corner", "typ", "-temp", "27", "-out", "lib"], "is not a writable file"),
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
    p = setro("char", CELL, "-corner", "typ", "-temp", "27", check=False, env=env)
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


def cell_group(text, cell):
    m = re.search(r'^  cell \("%s"\) \{.*?^  \}\n' % re.escape(cell), text, re.S | re.M)
    assert m, f"no cell group {cell}"
    return m.group(0)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_regenerate(corner, views, rundir):
    temp, name = LIBS[corner]
    committed = ROOT / "lib" / f"{name}.lib"
    assert committed.is_file(), f"{committed} missing: run `tclsh setro.tcl char {CELL} -corner {corner} -temp {temp}`"
    out = rundir / f"{name}.lib"
    ref = committed.read_text()
    if corner == "typ":
        # -out already holds this library with another cell and a damaged
        # copy of ours: ours is replaced, the other kept as it is, sorted.
        ours = cell_group(ref, CELL)
        damaged = ours.replace("timing_sense : positive_unate", "timing_sense : negative_unate")
        out.write_text(ref.replace(ours, OTHER + damaged))
    before = snapshot()
    t = time.monotonic()
    p = setro("char", CELL, "-corner", corner, "-temp", temp,
              "-netlist", views / f"{CELL}.pex.spice", "-out", out)
    dt = time.monotonic() - t
    print(f"char {CELL} {corner} {temp} C: {dt:.1f} s (one ngspice run)")
    assert f"point 16 of 16" in p.stdout and f"char {CELL} {corner} {temp}C" in p.stdout
    assert snapshot() == before, "char with -out elsewhere changed lib/ or cells/ (the .v is only for the default -out)"
    new = out.read_text()
    if corner == "typ":
        assert re.findall(r'^  cell \("(\w+)"\)', new, re.M) == ["setro_aaa", CELL]
        assert OTHER in new
        new = new.replace(OTHER, "")
        out.write_text(new)
        print("char -out with another cell: ours replaced, setro_aaa kept, cells sorted")
    miss = libcompare.compare(libcompare.read(committed), libcompare.read(out))
    assert not miss, "regenerated Liberty differs from lib/:\n" + "\n".join(miss)
    print(f"char {corner}: every value within 1 % (time: or 0.5 ps) of lib/{name}.lib"
          f"{', byte-identical' if new == ref else ''}")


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
    """Small time values: 0.5 ps absolute limit where 1 % is less."""
    ref = libcompare.parse(typ_text)
    for table in ("rise_transition", "fall_transition", "cell_rise"):
        _, small = _scale_table(typ_text, table, 0, lambda x: x)
        for d, ok in ((0.0006, False), (-0.0006, False), (0.0004, True), (-0.0004, True)):
            if table == "cell_rise" and not ok:
                continue  # 1 % of a delay is above 0.5 ps: the floor is not the limit there
            text, old = _scale_table(typ_text, table, 0, lambda x: x + d)
            miss = libcompare.compare(ref, libcompare.parse(text))
            assert bool(miss) != ok, f"{table}[0] {old} {d * 1000:+.1f} ps: {miss}"
            print(f"compare: {table}[0] {old:.6g} ns {d * 1000:+.1f} ps: {'passes' if ok else 'caught'}")


def test_compare_structure(typ_text, rundir):
    """Non-numeric changes, exact numbers and missing groups all fail."""
    ref = libcompare.parse(typ_text)
    leak = re.search(r"    leakage_power \(\) \{.*?\n    \}\n", typ_text, re.S).group(0)
    cases = {
        "timing_sense flipped": typ_text.replace("positive_unate", "negative_unate"),
        "function changed": typ_text.replace('function : "A"', 'function : "!A"'),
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

def test_area_matches_layout(typ_text):
    lef = (ROOT / "cells" / CELL / f"{CELL}.lef").read_text()
    w, h = map(float, re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef).groups())
    area = float(re.search(r"^\s*area : ([\d.]+);", typ_text, re.M).group(1))
    assert abs(area - w * h) < 1e-6, f"Liberty area {area} vs LEF SIZE {w} x {h}"
    slow = (ROOT / "lib" / "setro_slow_1p08V_125C.lib").read_text()
    assert f"area : {area:g};" in slow
    print(f"area {area} um2 = LEF SIZE {w} x {h} in both corners")


def test_verilog_specify(typ_text, rundir):
    lib = libcompare.parse(typ_text)
    v = VMODEL.read_text()
    miss = libcompare.check_specify(v, lib, CELL)
    assert not miss, miss
    r, f = libcompare.first_point(lib, CELL, "A", "Y")
    print(f"specify {CELL}.v = typ first point ({r:.6g}, {f:.6g}) ns")
    m = libcompare.SPECIFY.search(v)
    vr, vf = float(m.group(3)), float(m.group(4))
    cases = {
        "rise halved": (vr / 2, vf), "fall halved": (vr, vf / 2),
        "rise +1 ps": (vr + 0.001, vf), "fall -1 ps": (vr, vf - 0.001),
    }
    for what, (a, b) in cases.items():
        bad = v[:m.start(3)] + f"{a:.3f}" + v[m.end(3):m.start(4)] + f"{b:.3f}" + v[m.end(4):]
        miss = libcompare.check_specify(bad, lib, CELL)
        assert miss, f"specify {what}: not caught"
        print(f"specify {what}: caught ({miss[0]})")
    nots = v.replace("`timescale 1ns/1ps", "`timescale 1ns/10ps")
    assert libcompare.check_specify(nots, lib, CELL)
    print("specify without `timescale 1ns/1ps: caught")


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
    cells = sorted(p.parent.name for p in (ROOT / "cells").glob("*/*.mag") if p.stem == p.parent.name)
    assert sorted(recorded_layouts(text)) == cells, "every cell under cells/ is in the Liberty"
    miss = stale_layouts(text)
    assert not miss, "\n".join(miss) + "\nrun `make lib` (views, then char)"
    rec = recorded_layouts(text)[CELL]
    bad = text.replace(rec[1], "0" * 64)
    assert stale_layouts(bad)
    i = text.index(rec[1])   # the header's copy only
    assert stale_layouts(text[:i] + "0" * 64 + text[i + 64:])
    print(f"{LIBS[corner][1]}.lib: every cell made from its committed .mag; a changed layout hash: caught")


def refused(p, what, msg):
    assert p.returncode != 0 and msg in p.stderr, f"{what}: {p.returncode}\n{p.stdout}\n{p.stderr}"
    assert "ngspice" not in p.stdout and "Traceback" not in p.stderr, f"{what}\n{p.stdout}\n{p.stderr}"
    print(f"char {what}: refused before simulating: {p.stderr.strip()}")


def test_char_refuses_foreign_netlist_for_committed_liberty(views, rundir):
    """A netlist of another layout, of an older one, or of unknown origin never
    writes lib/ or the Verilog model; with -out elsewhere it may, and says so."""
    case = ROOT / "tests" / "cases" / CELL / "m1space_018.mag"
    setro("views", CELL, "-mag", case, "-outdir", rundir / "other")
    other = rundir / "other" / f"{CELL}.pex.spice"
    pex = (views / f"{CELL}.pex.spice").read_text()
    rec = re.search(r"^\* setro views: layout (\S+) sha256 ([0-9a-f]{64}) tech ihp-sg13g2$", pex, re.M)
    assert rec and rec.group(1) == f"cells/{CELL}/{CELL}.mag" and rec.group(2) == sha(ROOT / "cells" / CELL / f"{CELL}.mag")
    older = rundir / "older.pex.spice"
    older.write_text(pex.replace(rec.group(2), "1" * 64))
    unknown = rundir / "unknown.pex.spice"
    unknown.write_text(pex.replace(rec.group(0) + "\n", ""))
    sky = rundir / "sky.pex.spice"
    sky.write_text(pex.replace("tech ihp-sg13g2", "tech sky130A"))
    before = snapshot()
    for path, what, msg in ((other, "netlist of another layout", "m1space_018.mag"),
                            (older, "netlist of an older layout", "an older"),
                            (unknown, "netlist without provenance", "does not say which layout"),
                            (sky, "netlist of another process", "not ihp-sg13g2")):
        for corner, temp in (("typ", "27"), ("slow", "125")):
            p = setro("char", CELL, "-corner", corner, "-temp", temp, "-netlist", path, check=False)
            refused(p, f"{what} ({corner})", msg)
    assert snapshot() == before
    out = rundir / "other.lib"
    setro("char", CELL, "-corner", "typ", "-temp", "27", "-netlist", other, "-out", out)
    assert recorded_layouts(out.read_text())[CELL][0].endswith(f"tests/cases/{CELL}/m1space_018.mag")
    assert snapshot() == before
    print("char -out elsewhere from another layout: written, and it records that layout")


def test_views_of_other_layout_then_char_refused():
    """The review's sequence: views -mag OTHER (no -outdir) replaces
    build/views/CELL; char with the default output must then refuse."""
    case = ROOT / "tests" / "cases" / CELL / "m1space_018.mag"
    before = snapshot()
    try:
        setro("views", CELL, "-mag", case)
        for corner, temp in (("typ", "27"), ("slow", "125")):
            refused(setro("char", CELL, "-corner", corner, "-temp", temp, check=False),
                    f"after views -mag {case.name} ({corner})", "m1space_018.mag")
        assert snapshot() == before
    finally:
        setro("views", CELL)   # build/views back to the committed layout
    # the LEF is installed again by that views run: same bytes, new mtime
    assert {k: v[1] for k, v in snapshot().items()} == {k: v[1] for k, v in before.items()}
