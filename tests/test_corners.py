"""`make corners`: the Liberty of every kit corner at every temperature.

lib/ must hold exactly one setro_CORNER_<V>V_<T>C.lib per corner and temperature
of tcl/common.tcl (read by tclsh, so the set follows it), each with every cell
under cells/. Each file's header (library name, nom_process, nom_voltage,
nom_temperature, operating_conditions, default_operating_conditions) and each
cell's characterization note must state the supply of the file's corner and
the temperature of its name.

One table point per file is simulated again by the independent bench
(tests/bench/indep.py: its own deck, stimulus and waveform arithmetic, no code
of tcl/char.tcl) on the parasitic netlist, at the kit model section of the
file's corner (KIT_SECTION, kept here apart from tcl/common.tcl), the supply
and the temperature of its name, and must match within 1 % or 0.5 ps,
whichever is looser. The file's place in the corner x temperature list picks
the cell, the table (cell_rise, cell_fall, rise_transition, fall_transition),
the arc and the grid point, so the files together cover every cell and table
kind; timing checks are left to test_indep (their bisection is costly).

One internal energy per file (rise_power or fall_power) is checked alike, at
the same cell, arc and grid point (the same instance gives both edges'
energies; a state cell's one-edge arc without the kind: the next arc with
it), rise on even places, fall on odd, so the files cover every cell and both
kinds. The bench's energy is made as its measure() makes it (the edge's
supply energy over the grid's energy window less the load's share, less the
static power of the state after the edge from its own DC run over the
window) and judged by its own rule: the Liberty's entry (plus any energy the
input pin books for the edge) within indep.limit("power"): 0.5 % or the power
floor at the point's load, whichever is looser. The fast 150 C file of commit 1c0ff35, whose char
subtracted the leakage twice, must fail there (read from git history: without
it the test fails).

Damaged copies (made here, in the test's run folder) must fail by the same
functions: a missing, an extra or an incomplete file; a header temperature or
voltage not of the name; the chosen entry (timing and power) halved or moved
just past the limit (just inside passes).
"""
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent / "bench"
sys.path.insert(0, str(BENCH))
import indep  # noqa: E402
import liberty  # noqa: E402
from conftest import ALL_CELLS, CELLS, ROOT, RUN  # noqa: E402
from signoff import record_item  # noqa: E402

LIB = ROOT / "lib"
COMMON = ROOT / "tcl" / "common.tcl"
GRID = ROOT / "lib" / "grid.tcl"
# The kit's model section of each of its Liberty corners (cornerMOSlv.lib):
# the spot check simulates there, whatever tcl/common.tcl says.
KIT_SECTION = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}
# The bench's quiet time after an edge is set per corner for typ and slow;
# fast settles sooner than typ (a window found short is doubled by the bench).
SETTLE_AS = {"fast": "typ"}
# The spot tolerance of the corner files (the same as the Liberty gate): 1 % or 0.5 ps, whichever is looser.
SPOT_REL, SPOT_ABS = 0.01, 0.5e-12
EXACT = 1e-6                 # header numbers: the name's value, however written
NAME_RE = re.compile(r"^setro_([a-z]+)_(\d+)p(\d+)V_(m?)(\d+)C$")
# char's note in each cell group: "/* ngspice mos_ss 1.08 V 125 C on CELL.pex.spice ..."
NOTE_RE = r'cell\s*\(\s*"?{cell}"?\s*\)\s*\{{\s*/\*\s*ngspice\s+(\S+)\s+(\S+)\s+V\s+(\S+)\s+C\s'


# --- the expected files, from tcl/common.tcl ------------------------------------
def common_corners():
    """(corners [(name, models, vdd)], temps [str]) as tclsh reads tcl/common.tcl."""
    script = (f"source {{{COMMON}}}\n"
              "foreach {c d} $setro::corners {puts \"corner $c [dict get $d models] [dict get $d vdd]\"}\n"
              "puts \"temps $setro::temps\"\n")
    p = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"tclsh cannot read {COMMON}: {p.stderr}")
    corners, temps = [], None
    for line in p.stdout.splitlines():
        w = line.split()
        if w[:1] == ["corner"] and len(w) == 4:
            corners.append((w[1], w[2], w[3]))
        elif w[:1] == ["temps"]:
            temps = w[1:]
    if not corners or not temps:
        raise RuntimeError(f"{COMMON}: no corners or temps:\n{p.stdout}")
    return corners, temps


def stem_of(corner, vdd, temp):
    """Kit-style name (sg13g2_stdcell_fast_1p32V_m40C), made here apart from setro::libname."""
    t = float(temp)
    return f"setro_{corner}_{float(vdd):.2f}".replace(".", "p") + f"V_{'m' if t < 0 else ''}{abs(t):g}C"


def parse_stem(stem):
    """setro_fast_1p32V_m40C -> ("fast", 1.32, -40.0), or None."""
    m = NAME_RE.match(stem)
    if not m:
        return None
    return m.group(1), float(f"{m.group(2)}.{m.group(3)}"), (-1 if m.group(4) else 1) * float(m.group(5))


def expected_files():
    corners, temps = common_corners()
    out = []
    for c, models, vdd in corners:
        for t in temps:
            out.append({"n": len(out), "corner": c, "models": models, "vdd": float(vdd), "temp": float(t),
                        "stem": stem_of(c, vdd, t)})
    return out


FILES = expected_files()
TEMPS = sorted({f["temp"] for f in FILES})
PARAMS = [pytest.param(f, id=f["stem"], marks=pytest.mark.xdist_group(f"corners_{f['stem']}")) for f in FILES]


def path_of(f, libdir=LIB):
    return libdir / f"{f['stem']}.lib"


def need(f):
    p = path_of(f)
    if not p.is_file():
        pytest.fail(f"{p.relative_to(ROOT)} missing: run `make corners` and commit lib/")
    return p


# --- file set ---------------------------------------------------------------------
def cells_in(path):
    return [g.args[0] for g in liberty.read(path).groups("cell")]


def file_set_problems(libdir, files, cells):
    """Every expected file present, no other setro_*.lib, every cell in every file once."""
    want = {f"{f['stem']}.lib" for f in files}
    have = {p.name for p in Path(libdir).glob("setro_*.lib")}
    out = [f"missing {n} (corner x temperature of tcl/common.tcl)" for n in sorted(want - have)]
    out += [f"extra {n}: not a corner x temperature of tcl/common.tcl" for n in sorted(have - want)]
    for n in sorted(want & have):
        try:
            got = cells_in(Path(libdir) / n)
        except (OSError, liberty.LibertyError) as e:
            out.append(f"{n}: cannot read: {e}")
            continue
        out += [f"{n}: no cell {c} (cells/{c})" for c in cells if c not in got]
        out += [f"{n}: cell {c} is not under cells/" for c in sorted(set(got) - set(cells))]
        out += [f"{n}: cell {c} {got.count(c)} times" for c in sorted(set(got)) if got.count(c) > 1]
    return out


def test_corner_files(root):
    """lib/ holds exactly the corner x temperature files, each with every cell,
    and tcl/common.tcl simulates each corner at the kit's model section."""
    bad = [f"tcl/common.tcl: corner {c} uses {m}, the kit's {c} corner is {KIT_SECTION.get(c, 'unknown here')}"
           for c, m in sorted({(f["corner"], f["models"]) for f in FILES}) if KIT_SECTION.get(c) != m]
    bad += [f"the bench's {c} corner simulates {d['section']}, the kit's is {KIT_SECTION.get(c)}"
            for c, d in indep.CORNERS.items() if KIT_SECTION.get(c) != d["section"]]
    bad += file_set_problems(LIB, FILES, ALL_CELLS)    # the whole library, whichever CI stage runs this
    assert not bad, "make corners:\n  " + "\n  ".join(bad)
    print(f"{len(FILES)} files, each with {len(ALL_CELLS)} cells:", ", ".join(f["stem"] for f in FILES))
    record_item("make_corners", f"{len(FILES)} files (corner x temperature), {len(ALL_CELLS)} cells each")


def test_corner_files_damaged(rundir):
    """A complete set passes; a file missing, an extra setro_*.lib, a file
    without one cell and one with a cell not under cells/ each fail, naming
    the file (and cell)."""
    # the set check reads names and cell groups only: stub files will do
    stub = "library (stub) {\n" + "".join(f"  cell ({c}) {{\n  }}\n" for c in CELLS) + "}\n"

    def full(d):
        shutil.rmtree(d, ignore_errors=True)
        d.mkdir()
        for f in FILES:
            path_of(f, d).write_text(stub)
        return d
    assert not file_set_problems(full(rundir / "full"), FILES, CELLS)
    gone, last = FILES[len(FILES) // 2], FILES[-1]
    other = stem_of(last["corner"], last["vdd"], max(TEMPS) + 1)
    cell = CELLS[-1]

    def missing(d):
        path_of(gone, d).unlink()

    def extra(d):
        (d / f"{other}.lib").write_text(stub)

    def no_cell(d):
        tree = liberty.read(path_of(last, d))
        tree.items = [it for it in tree.items if not (it[0] == "group" and it[1].kind == "cell"
                                                       and it[1].args[0] == cell)]
        liberty.write(tree, path_of(last, d))
    def stray_cell(d):
        path_of(last, d).write_text(stub.replace("library (stub) {\n", "library (stub) {\n  cell (stray_cell) {\n  }\n"))
    cases = [("file missing", missing, rf"^missing {gone['stem']}\.lib"),
             ("extra file", extra, rf"^extra {other}\.lib"),
             ("cell missing", no_cell, rf"^{last['stem']}\.lib: no cell {cell} "),
             ("cell not under cells/", stray_cell, rf"^{last['stem']}\.lib: cell stray_cell is not under cells/")]
    for what, dmg, want in cases:
        d = full(rundir / what.replace(" ", "_"))
        dmg(d)
        bad = file_set_problems(d, FILES, CELLS)
        hit = [t for t in bad if re.search(want, t)]
        assert hit, f"{what}: not caught ({bad})"
        print(f"caught {what}: {hit[0]}")


def test_spot_picks_spread():
    """Over the files, the spot checks cover every cell and every table kind,
    and the power points every cell and both power kinds."""
    picks = [pick_key(f["n"]) for f in FILES]
    assert {c for c, _ in picks} == set(CELLS[:len(FILES)]), picks
    assert {k for _, k in picks} == set(indep.TIMING[:len(FILES)]), picks
    print("cell and table per file:", picks)
    power = []
    for f in FILES:
        path = need(f)
        p = power_pick(path, f["n"], pick(path, f["n"]))
        power.append((p["cell"], p["kind"]))
    assert {c for c, _ in power} == set(CELLS[:len(FILES)]), power
    assert {k for _, k in power} == set(indep.POWER[:len(FILES)]), power
    print("cell and power table per file:", power)


# --- header: operating conditions against the name -------------------------------------
def _close(x, want):
    return abs(x - want) <= EXACT * max(1.0, abs(want))


def header_problems(path, f):
    """The header's and every cell note's conditions against the file's name
    and its corner's supply; [] when all agree."""
    stem = path.stem
    out = []
    got = parse_stem(stem)
    if got is None:
        return [f"{stem}: name not like setro_CORNER_<V>V_<T>C"]
    corner, vdd, temp = got
    if not _close(vdd, f["vdd"]):
        out.append(f"{stem}: name says {vdd} V, the {corner} corner's supply is {f['vdd']} V")
    text = path.read_text()
    try:
        lib = liberty.parse(text)
    except liberty.LibertyError as e:
        return out + [f"{stem}: cannot read: {e}"]

    def num(g, name, want, where):
        v = g.attr(name)
        try:
            x = float(v)
        except (TypeError, ValueError):
            out.append(f"{where} {name}: {v!r}, want {want:g}")
            return
        if not _close(x, want):
            out.append(f"{where} {name}: {x:g}, want {want:g} (name {stem})")
    if lib.args[:1] != [stem]:
        out.append(f"library name {lib.args[:1]}, want {stem}")
    # process 1 as in the kit's Liberty: the corner is in the tables, no derating factor
    for name, want in (("nom_process", 1.0), ("nom_voltage", vdd), ("nom_temperature", temp)):
        num(lib, name, want, "library")
    ocs = lib.groups("operating_conditions")
    if not ocs:
        out.append("no operating_conditions group")
    for oc in ocs:
        where = f"operating_conditions ({', '.join(oc.args)})"
        for name, want in (("process", 1.0), ("voltage", vdd), ("temperature", temp)):
            num(oc, name, want, where)
    doc = lib.attr("default_operating_conditions")
    if doc is not None and doc not in [oc.args[0] for oc in ocs if oc.args]:
        out.append(f"default_operating_conditions {doc}: no such operating_conditions group")
    for c in [g.args[0] for g in lib.groups("cell")]:
        m = re.search(NOTE_RE.format(cell=re.escape(c)), text)
        if not m:
            out.append(f"cell {c}: no note 'ngspice SECTION VDD V TEMP C' from char")
            continue
        try:
            ok = m.group(1) == KIT_SECTION.get(corner) and _close(float(m.group(2)), vdd) \
                and _close(float(m.group(3)), temp)
        except ValueError:
            ok = False
        if not ok:
            out.append(f"cell {c}: characterized at '{m.group(1)} {m.group(2)} V {m.group(3)} C', "
                       f"want {KIT_SECTION.get(corner)} {vdd:g} V {temp:g} C")
    return out


@pytest.mark.parametrize("f", PARAMS)
def test_corner_header(f):
    p = need(f)
    bad = header_problems(p, f)
    assert not bad, f"{p.name}: operating conditions not of its name:\n  " + "\n  ".join(bad)
    print(f"{p.name}: {f['vdd']:g} V, {f['temp']:g} C in nom_*, operating_conditions and every cell note")


@pytest.mark.parametrize("f", PARAMS)
def test_corner_limits(f):
    """Templates, table indices and pin limits of every cell against lib/grid.tcl
    (the bench's own text check; test_indep does the same for typ 27 C and slow 125 C)."""
    p = need(f)
    grid = indep.read_grid(GRID)
    bad = [f"{c}: {t}" for c in CELLS for ok, t in indep.check_limits(indep.lib_view(p, c), grid) if not ok]
    assert not bad, f"{p.name}: not on the grid of lib/grid.tcl:\n  " + "\n  ".join(bad)


@pytest.mark.parametrize("f", PARAMS[:1])
def test_corner_limits_damaged(f, rundir):
    """A copy with the first table index's first slew 2 % off, or the default
    max_capacitance halved, fails the grid check."""
    p = need(f)
    grid = indep.read_grid(GRID)
    text = p.read_text()
    first = re.compile(r'(index_1 \(")([0-9.eE+-]+)')
    cmax = re.search(r"default_max_capacitance\s*:\s*([0-9.eE+-]+)", text).group(1)
    for what, new in (("a slew index 2 % off", first.sub(lambda m: f"{m.group(1)}{float(m.group(2)) * 1.02:g}", text, 1)),
                      ("default_max_capacitance halved", _top("default_max_capacitance", f"{float(cmax) / 2:g}")(text))):
        assert new != text, what
        q = rundir / p.name
        q.write_text(new)
        bad = [t for c in CELLS for ok, t in indep.check_limits(indep.lib_view(q, c), grid) if not ok]
        assert bad, f"{p.name} with {what} passed the grid check"
        print(f"{p.name} with {what}: caught ({bad[0]})")


def _sub(pattern, repl, text):
    new, n = re.subn(pattern, repl, text, count=1, flags=re.S)
    assert n == 1, f"damage pattern {pattern!r} not found"
    return new


def _oc(attr, value):
    """Text edit: the operating_conditions group's attr set to value."""
    return lambda t: _sub(rf"(operating_conditions\s*\([^)]*\)\s*\{{[^}}]*?\b{attr}\s*:\s*)[^;]+", rf"\g<1>{value}", t)


def _top(attr, value):
    return lambda t: _sub(rf"(\n\s*{attr}\s*:\s*)[^;]+", rf"\g<1>{value}", t)


@pytest.mark.parametrize("f", PARAMS)
def test_corner_header_damaged(f, rundir):
    """Copies with a temperature or supply not of the name fail, each on the
    line meant for it; the same numbers written otherwise pass."""
    p = need(f)
    text = p.read_text()
    t2 = next(t for t in TEMPS if t != f["temp"])
    v2 = next(g["vdd"] for g in FILES if not _close(g["vdd"], f["vdd"]))
    other = next(g["stem"] for g in FILES if g["stem"] != f["stem"])
    have = cells_in(p)
    cell = have[f["n"] % len(have)]
    note = rf"(cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{\s*/\*\s*ngspice\s+\S+\s+\S+\s+V\s+)\S+"
    cases = [
        (f"operating_conditions temperature {t2:g}", _oc("temperature", f"{t2:g}"),
         r"^operating_conditions .* temperature: "),
        (f"operating_conditions voltage {v2:g}", _oc("voltage", f"{v2:g}"), r"^operating_conditions .* voltage: "),
        ("operating_conditions temperature +0.01 C", _oc("temperature", f"{f['temp'] + 0.01:g}"),
         r"^operating_conditions .* temperature: "),
        ("operating_conditions voltage +0.001 V", _oc("voltage", f"{f['vdd'] + 0.001:g}"),
         r"^operating_conditions .* voltage: "),
        ("operating_conditions process 2", _oc("process", "2"), r"^operating_conditions .* process: "),
        (f"nom_temperature {t2:g}", _top("nom_temperature", f"{t2:g}"), r"^library nom_temperature: "),
        (f"nom_voltage {v2:g}", _top("nom_voltage", f"{v2:g}"), r"^library nom_voltage: "),
        (f"default_operating_conditions {other}", _top("default_operating_conditions", other),
         r"^default_operating_conditions "),
        (f"library named {other}", lambda t: _sub(r"(\nlibrary\s*\()[^)]*", rf"\g<1>{other}", t), r"^library name "),
        (f"cell {cell} characterized at {t2:g} C", lambda t: _sub(note, rf"\g<1>{t2:g}", t),
         rf"^cell {re.escape(cell)}: characterized at "),
    ]
    for what, dmg, want in cases:
        d = rundir / f"{f['stem']}.lib"
        d.write_text(dmg(text))
        bad = header_problems(d, f)
        hit = [t for t in bad if re.search(want, t)]
        assert hit, f"{f['stem']}: damage '{what}' not caught by its check ({bad})"
        print(f"caught {what}: {hit[0]}")
    # the same values written with other digits are the same conditions
    same = _oc("temperature", f"{f['temp']:.3f}")(_oc("voltage", f"{f['vdd']:.4f}")(text))
    d = rundir / f"{f['stem']}.lib"
    d.write_text(same)
    assert not header_problems(d, f), header_problems(d, f)
    print("the same temperature and voltage written as", f"{f['temp']:.3f} and {f['vdd']:.4f}: passes")


# --- one table point per file, simulated by the independent bench ---------------------
def pick_key(n):
    """(cell, table kind) of the n-th file: both move on each file, so 5 cells
    and 4 kinds pair up differently (gcd 1) over the files."""
    return CELLS[n % len(CELLS)], indep.TIMING[n % len(indep.TIMING)]


def pick(path, n):
    """The point the n-th file is checked at: cell, arc (under its `when`),
    table and grid indices (slew si, load sj)."""
    cell, kind = pick_key(n)
    if cell not in cells_in(path):
        pytest.fail(f"{path.name} has no cell {cell}: run `make corners`")
    view = indep.lib_view(path, cell)
    k = indep.TIMING.index(kind)
    for kind in indep.TIMING[k:] + indep.TIMING[:k]:  # a kind no arc has: the next one
        arcs = [a for a in view["arcs"] if kind in a["tables"]]
        if arcs:
            break
    assert arcs, f"{path.name}: {cell} has no delay or transition table"
    a = arcs[(n // len(CELLS)) % len(arcs)]
    ns, nl = indep._dims(a["tables"][kind])
    return {"cell": cell, "in": a["in"], "out": a["out"], "when": a["when"], "arc": a["name"],
            "kind": kind, "si": n % ns, "sj": (n + n // ns) % nl}


def _is_arc(a, p):
    return (a["in"], a["out"], indep._norm(a["when"])) == (p["in"], p["out"], indep._norm(p["when"]))


def power_pick(path, n, p):
    """The internal power point of the n-th file: the timing pick's cell, arc
    and grid point (the bench's one instance there gives both edges' energies),
    rise_power on even n, fall_power on odd, so over the files every cell
    meets both kinds (5 cells, 2 kinds: gcd 1). A state cell's one-edge arc
    carries only its own edge's energy: then the first arc of that kind in the
    timing pick's rotation, at the same point; no arc of the kind: the other."""
    view = indep.lib_view(path, p["cell"])
    k = n % len(indep.POWER)
    a = None
    for kind in indep.POWER[k:] + indep.POWER[:k]:
        arcs = [x for x in view["arcs"] if kind in x["tables"]]
        own = [x for x in arcs if _is_arc(x, p)]
        a = own[0] if own else arcs[(n // len(CELLS)) % len(arcs)] if arcs else None
        if a is not None:
            break
    assert a is not None, f"{path.name}: {p['cell']} has no internal power table"
    ns, nl = indep._dims(a["tables"][kind])
    return {"cell": p["cell"], "in": a["in"], "out": a["out"], "when": a["when"], "arc": a["name"],
            "kind": kind, "si": p["si"] % ns, "sj": p["sj"] % nl}


def lib_entry(path, p):
    """The Liberty's value at the pick (s, or J for a power table), and the
    slew and load its index states there."""
    view = indep.lib_view(path, p["cell"])
    arcs = [a for a in view["arcs"] if _is_arc(a, p)]
    assert len(arcs) == 1, f"{path.name}: {len(arcs)} arcs {p['arc']} when '{p['when']}' in {p['cell']}"
    tb = arcs[0]["tables"].get(p["kind"])
    assert tb is not None, f"{path.name}: {p['cell']} {p['arc']} has no {p['kind']}"
    si, sj = p["si"], p["sj"]
    slews, loads = (tb.index[0], tb.index[1]) if tb.vars[0] in indep.S_VARS else (tb.index[1], tb.index[0])
    unit = view["energy_unit"] if p["kind"] in indep.POWER else view["time_unit"]
    return {"value": indep._entry(tb, si, sj) * unit, "slew": slews[si] * view["time_unit"],
            "load": loads[sj] * view["cap_unit"], "view": view}


def spot_limit(sim):
    return max(SPOT_REL * abs(sim), SPOT_ABS)


def _where(path, p, e):
    return (f"{path.name}: {p['cell']} {p['arc']} when '{p['when'] or '-'}' {p['kind']} [{p['si']},{p['sj']}] "
            f"(slew {e['slew'] * 1e9:g} ns, load {e['load'] * 1e12:g} pF)")


def judge(path, p, sim):
    """(ok, message) of the Liberty entry at the pick against the bench's value."""
    e = lib_entry(path, p)
    lim = spot_limit(sim)
    d = e["value"] - sim
    msg = (f"{_where(path, p, e)}: Liberty {e['value'] * 1e12:.3f} ps, "
           f"bench {sim * 1e12:.3f} ps, off {d * 1e12:+.3f} ps (limit {lim * 1e12:.3f} ps: 1 % or 0.5 ps)")
    return abs(d) <= lim, msg


def in_edge(kind, sense):
    """The input edge that makes the output edge of a power table (as the bench's check_tables)."""
    out = "rise" if kind == "rise_power" else "fall"
    return out if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[out]


def power_limit(b, load):
    """The bench's own bound of an internal energy: indep.limit at the power
    floor of the point's load (indep.power_floor, POWER_FLOOR x C x VDD^2)."""
    return indep.limit("power", b["energy"], indep.power_floor(load, b["vdd"]))


def power_lib(path, p, b):
    """(Liberty energy at the pick, J, as the bench counts it: the table entry
    plus any energy the input pin books for the same edge; the table entry; the entry's point)."""
    e = lib_entry(path, p)
    extra = indep._in_energy(e["view"], p["in"], in_edge(p["kind"], b["sense"]), e["slew"])
    return e["value"] + extra, e["value"], e


def judge_power(path, p, b):
    """(ok, message) of the Liberty's internal energy at the power pick against
    the bench's (b: energy, sense, vdd), by the bench's rule and tolerance."""
    lib, _, e = power_lib(path, p, b)
    lim = power_limit(b, e["load"])
    d = lib - b["energy"]
    rel = indep.TOL["power"][0]
    msg = (f"{_where(path, p, e)}: Liberty {lib * 1e15:.4f} fJ, bench {b['energy'] * 1e15:.4f} fJ, "
           f"off {d * 1e15:+.4f} fJ = {d / lim:+.2f} limits (limit {lim * 1e15:.4f} fJ: the bench's "
           f"{rel * 100:g} % or its power floor {indep.power_floor(e['load'], b['vdd']) * 1e15:.4f} fJ)")
    return abs(d) <= lim, msg


class Bench:
    """The independent bench for one cell at one file's conditions: its run
    folder, the model's truth and the deck context; each arc point and the DC
    states simulated at most once."""

    def __init__(self, root, f, path, cell, netlist, rundir):
        corner, vdd, temp = parse_stem(f["stem"])
        if corner not in KIT_SECTION:
            pytest.fail(f"corner {corner}: no kit model section known here (KIT_SECTION)")
        view = indep.lib_view(path, cell)
        k = indep.kit()
        rd = indep.prepare_rundir(rundir, k)
        spec = indep.read_spec(root / "cells" / cell / "spec.tcl", cell)
        model = root / "cells" / cell / f"{cell}.v"
        self.truth = (indep.state_truth(model, cell, rd, spec["state"]) if spec["state"]
                      else indep.model_truth(model, cell, rd))
        ins, outs = self.truth["inputs"], self.truth["outputs"]
        ports = indep.subckt_ports(netlist, cell)
        assert sorted(ports) == sorted(ins + outs + list(indep.SUPPLIES)), f"{cell}: subckt ports {ports}"
        grid = indep.read_grid(GRID)
        self.label = f"{corner} {vdd:g} V {temp:g} C"
        self.path, self.spec, self.vdd = path, spec, vdd
        self.ctx = {"cell": cell, "corner": SETTLE_AS.get(corner, corner), "rundir": rd,
                    "defs": {x: view[x] for x in view if "threshold" in x or x == "slew_derate"},
                    "ewin": grid["energy_window"], "models": k / "libs.tech/ngspice/models/cornerMOSlv.lib",
                    "section": KIT_SECTION[corner], "vdd": vdd, "temp": temp, "netlist": Path(netlist).resolve(),
                    "ports": ports, "inputs": ins, "outputs": outs, "slews": grid["slews"],
                    "cons_load": grid["loads"][0], "jobs": 1,
                    # the deck's title names the file's conditions, not the window class
                    "template": (BENCH / "indep_tran.sp").read_text().replace("{corner}", self.label)}
        self.runs, self.static = {}, None

    def arc(self, p):
        """The bench's arc: the input under the `when`'s side vector (a state
        cell's from the state the input moves, as the bench's measure())."""
        ins = self.truth["inputs"]
        side, why = indep.when_vector(p["when"], p["in"], ins)
        assert side is not None, f"{self.path.name}: {p['cell']} {p['arc']} when '{p['when']}': {why}"
        arc = {"in": p["in"], "out": p["out"], "side": side}
        if indep.is_state(self.truth):
            q = indep.arc_moves(self.truth, p["in"], p["out"], side)["q"]
            start = self.truth["forcing"][str(q)]
            arc.update({"q": q, "start": start,
                        "pre": indep.walk(self.spec["state"], ins, q, start, {**side, p["in"]: 0})})
        return arc

    def point(self, p):
        """sim_group's result at the pick: one instance, the input rising then
        falling under the arc's `when`; a pick of the same arc and point is not run again."""
        key = (p["in"], p["out"], indep._norm(p["when"]), p["si"], p["sj"])
        if key not in self.runs:
            e = lib_entry(self.path, p)
            tag = "spot" if not self.runs else f"spot{len(self.runs)}"
            self.runs[key] = indep.sim_group(self.ctx, self.arc(p), [(p["si"], p["sj"], e["slew"], e["load"])],
                                             tag)[0]
        return self.runs[key]

    def _edge(self, p, res, edge):
        assert edge in res, (f"{self.path.name}: {p['cell']} {p['arc']} under '{p['when']}': the output made "
                             f"no {edge} in the bench (moves {res['moves']})")
        return res[edge]

    def timing(self, p):
        res = self.point(p)
        e = self._edge(p, res, "rise" if p["kind"] in ("cell_rise", "rise_transition") else "fall")
        return e["delay" if p["kind"].startswith("cell_") else "transition"]

    def dc(self):
        """The static power of each DC state (the bench's sim_dc, or its DC
        walks for a state cell), keyed as its measure() keys them."""
        if self.static is None:
            ctx = {**self.ctx, "corner": self.label, "leak_template": (BENCH / "indep_leak.sp").read_text()}
            dc = indep.sim_dc_walk(ctx, self.truth)[1] if indep.is_state(self.truth) else indep.sim_dc(ctx)
            self.static = indep.static_powers(self.truth, dc)
        return self.static

    def energy(self, p):
        """The bench's internal energy at a power pick, as its measure() makes
        it: the edge's supply energy over the energy window (less the load's
        share) less the static power of the state after the edge over the window."""
        res = self.point(p)
        e = self._edge(p, res, "rise" if p["kind"] == "rise_power" else "fall")
        energy = indep.internal_energy(self.truth, self.dc(), self.arc(p), e, f"{self.path.name}: {p['arc']}")
        return {"energy": energy, "sense": res["sense"], "vdd": self.vdd}


@pytest.fixture(scope="session")
def spot(root, pex_of, kit):
    """spot(f): the file's timing pick and bench value, its power pick and the
    bench's energy there; simulated once per session."""
    cache = {}

    def get(f):
        if f["stem"] not in cache:
            path = need(f)
            p = pick(path, f["n"])
            pp = power_pick(path, f["n"], p)
            out = RUN / "corners_spot" / f["stem"]
            shutil.rmtree(out, ignore_errors=True)
            t0 = time.monotonic()
            b = Bench(root, f, path, p["cell"], pex_of(p["cell"]), out)
            sim = b.timing(p)
            power = b.energy(pp)
            print(f"{f['stem']}: simulated {p['cell']} {p['arc']} {p['kind']} and {pp['arc']} {pp['kind']} "
                  f"({len(b.runs)} transient deck(s) and the DC states) in {time.monotonic() - t0:.1f} s")
            cache[f["stem"]] = {"p": p, "sim": sim, "pp": pp, "power": power}
        return cache[f["stem"]]
    return get


@pytest.mark.parametrize("kind", ["timing", "power"])
@pytest.mark.parametrize("f", PARAMS)
def test_corner_spot(f, kind, spot):
    """The file's timing pick against the bench's value (1 % or 0.5 ps); its power pick's
    internal energy against the bench's, within the bench's power limit."""
    s = spot(f)
    path = path_of(f)
    ok, msg = judge(path, s["p"], s["sim"]) if kind == "timing" else judge_power(path, s["pp"], s["power"])
    print(("PASS " if ok else "FAIL ") + msg)
    assert ok, f"Liberty {'point' if kind == 'timing' else 'internal power'} off the independent bench: " + msg


def _set_entry(path, p, value, out):
    """A copy of the Liberty with the pick's entry set to value (s, or J for a power table)."""
    tree = liberty.read(path)
    tm = liberty.templates(tree)
    c = tree.group("cell", p["cell"])
    o = next(g for g in c.groups("pin") if g.args[0] == p["out"])
    power = p["kind"] in indep.POWER
    t = next(g for g in o.groups("internal_power" if power else "timing") if g.attr("related_pin") == p["in"]
             and indep._norm(g.attr("when")) == indep._norm(p["when"]))
    tb = liberty.Table(t.group(p["kind"]), tm)
    unit = indep.lib_view(path, p["cell"])["energy_unit" if power else "time_unit"]
    i, j = (p["si"], p["sj"]) if tb.vars[0] in indep.S_VARS else (p["sj"], p["si"])
    tb.set(i, j, value / unit)
    liberty.write(tree, out)
    return out


@pytest.mark.parametrize("f", PARAMS)
def test_corner_spot_damaged(f, spot, rundir):
    """The chosen entry halved, or moved just past the limit either way, fails
    the same comparison; moved just inside it passes."""
    s = spot(f)
    p, sim = s["p"], s["sim"]
    path = need(f)
    lib = lib_entry(path, p)["value"]
    lim = spot_limit(sim)
    cases = [("halved", lib * 0.5, False)]
    for side in (+1, -1):
        for fac, passes in ((1.03, False), (0.97, True)):
            cases.append((f"bench {'+' if side > 0 else '-'} {fac:.2f} x limit", sim + side * fac * lim, passes))
    for what, v, passes in cases:
        ok, msg = judge(_set_entry(path, p, v, rundir / f"{f['stem']}.lib"), p, sim)
        assert ok == passes, f"entry {what}: {'should pass' if passes else 'NOT caught'}: {msg}"
        print(f"entry {what}: {'passes' if ok else 'caught'}: {msg}")


@pytest.mark.parametrize("f", PARAMS)
def test_corner_power_damaged(f, spot, rundir):
    """The power pick's entry halved, or set so the energy the bench compares
    lies just past its limit either way, fails the same comparison; just
    inside it passes."""
    s = spot(f)
    p, b = s["pp"], s["power"]
    path = need(f)
    lib, entry, e = power_lib(path, p, b)
    extra = lib - entry                 # the input pin's share, if any: counted on top of the entry
    lim = power_limit(b, e["load"])
    cases = [("halved", entry * 0.5, False)]
    for side in (+1, -1):
        for fac, passes in ((1.03, False), (0.97, True)):
            cases.append((f"bench {'+' if side > 0 else '-'} {fac:.2f} x limit",
                          b["energy"] + side * fac * lim - extra, passes))
    for what, v, passes in cases:
        ok, msg = judge_power(_set_entry(path, p, v, rundir / f"{f['stem']}.lib"), p, b)
        assert ok == passes, f"entry {what}: {'should pass' if passes else 'NOT caught'}: {msg}"
        print(f"entry {what}: {'passes' if ok else 'caught'}: {msg}")


# The Liberty of every corner before char counted the leakage once: internal
# energies low by the leakage of the state after the edge x the energy window
# (most at fast 150 C), kept in git history at this commit.
LEAK_TWICE = {"commit": "1c0ff35", "corner": "fast", "temp": 150.0}
_LT = [f for f in FILES if f["corner"] == LEAK_TWICE["corner"] and _close(f["temp"], LEAK_TWICE["temp"])]
LEAK_PARAM = [pytest.param(_LT[0], id=_LT[0]["stem"], marks=pytest.mark.xdist_group(f"corners_{_LT[0]['stem']}"))
              if _LT else pytest.param(None, id="no_such_file")]


@pytest.mark.parametrize("f", LEAK_PARAM)
def test_corner_power_leakage_twice(f, spot, rundir):
    """The fast 150 C file of the commit whose char subtracted the leakage
    twice fails the power point of that file (the same pick and bench energy
    as test_corner_spot's power pick), low. The rotation's pick there lands on an entry
    the bug moved by about 4 limits (a fall energy at the largest slew and
    the second load); some entries of the smallest load it moved by under one."""
    assert f is not None, (f"tcl/common.tcl has no {LEAK_TWICE['corner']} corner at {LEAK_TWICE['temp']:g} C: "
                           f"the file of commit {LEAK_TWICE['commit']} cannot be judged")
    name = f"lib/{f['stem']}.lib"
    g = subprocess.run(["git", "show", f"{LEAK_TWICE['commit']}:{name}"], cwd=ROOT, capture_output=True, text=True)
    if g.returncode != 0 or not g.stdout:
        pytest.fail(f"git history: no {name} of commit {LEAK_TWICE['commit']} ({g.stderr.strip() or 'empty'}): "
                    "the check cannot run")
    old = rundir / f"{f['stem']}.lib"
    old.write_text(g.stdout)
    s = spot(f)
    ok, msg = judge_power(path_of(f), s["pp"], s["power"])
    assert ok, f"the current file fails its own power point: {msg}"
    ok, msg = judge_power(old, s["pp"], s["power"])
    low = power_lib(old, s["pp"], s["power"])[0] < s["power"]["energy"]
    print(f"{LEAK_TWICE['commit']}: {'passes' if ok else 'caught'}: {msg}")
    assert not ok and low, f"the Liberty with the leakage subtracted twice was not caught low: {msg}"


# --- one file of the twelve off, each term of the verdict, each side ---------------------
# The per-file checks the parametrized tests run (header, grid limits, the timing point and
# the power point), over every file the gate's parametrization names, on copies of lib/
# where a single file is moved just past a limit (or just inside it): exactly that file
# must fail. The timing and power points are judged against the committed file's own
# entry as the bench's value (no simulation): what is shown is the judging and its reach
# over the files. The limits are written out here from the gate's documented rules.
def gate_files():
    """The files the per-file tests (header, limits, spot) judge: their parametrization."""
    return [prm.values[0] for prm in PARAMS]


def _ref_points(f):
    """The committed file's timing pick and entry, its power pick and energy (as the
    bench would count it) and the timing_sense of the power pick's arc."""
    path = need(f)
    p = pick(path, f["n"])
    pp = power_pick(path, f["n"], p)
    view = indep.lib_view(path, pp["cell"])
    sense = next(a["timing_sense"] for a in view["arcs"] if _is_arc(a, pp))
    b = {"energy": 0.0, "sense": sense, "vdd": parse_stem(f["stem"])[1]}
    b["energy"] = power_lib(path, pp, b)[0]
    return {"p": p, "sim": lib_entry(path, p)["value"], "pp": pp, "power": b}


def _header_tol(want):
    return EXACT * max(1.0, abs(want))


def term_verdict(term, path, f, ref, grid):
    """(ok, message) of one per-file check on one file."""
    if term in ("header", "voltage"):
        bad = header_problems(path, f)
    elif term == "limits":
        bad = [f"{c}: {t}" for c in CELLS for ok, t in indep.check_limits(indep.lib_view(path, c), grid) if not ok]
    elif term == "timing":
        ok, msg = judge(path, ref["p"], ref["sim"])
        bad = [] if ok else [msg]
    else:
        ok, msg = judge_power(path, ref["pp"], ref["power"])
        bad = [] if ok else [msg]
    return not bad, "; ".join(bad)


def term_damage(term, f, ref, text, path, fac):
    """The file's text (at path) moved fac limits off on the term's quantity; returns
    (what, its value before, after)."""
    path.write_text(text)
    if term == "header":
        want = f["temp"]
        v = want + fac * _header_tol(want)
        path.write_text(_top("nom_temperature", repr(v))(text))
        return "nom_temperature", want, v
    if term == "voltage":
        want = f["vdd"]
        v = want + fac * _header_tol(want)
        path.write_text(_oc("voltage", repr(v))(text))
        return "operating_conditions voltage", want, v
    if term == "limits":
        cu = 1e-12      # the grid's loads are pF, as the Liberty's capacitance unit
        want = indep.read_grid(GRID)["loads"][-1] / cu
        v = want * (1 + fac * indep.EXACT)
        path.write_text(_top("default_max_capacitance", repr(v))(text))
        return "default_max_capacitance", want, v
    if term == "timing":
        sim = ref["sim"]
        lim = max(0.01 * abs(sim), 0.5e-12)       # 1 % or 0.5 ps, whichever is looser
        _set_entry(path, ref["p"], sim + fac * lim, path)
        return f"{ref['p']['cell']} {ref['p']['kind']}", sim, sim + fac * lim
    b, pp = ref["power"], ref["pp"]
    e = lib_entry(path, pp)
    rel, ab = indep.TOL["power"]
    lim = max(rel * abs(b["energy"]), ab, indep.POWER_FLOOR * e["load"] * b["vdd"] ** 2)
    extra = b["energy"] - e["value"]      # the input pin's share, if any
    _set_entry(path, pp, b["energy"] + fac * lim - extra, path)
    return f"{pp['cell']} {pp['kind']}", b["energy"], b["energy"] + fac * lim


ONE_FILE = [(t, side) for t in ("header", "voltage", "limits", "timing", "power") for side in ("up", "down")]


@pytest.mark.parametrize("term,side", ONE_FILE, ids=[f"{t}-{s}" for t, s in ONE_FILE])
def test_one_file_of_twelve_off(term, side, rundir):
    """One file (the last for up, the middle one for down) just past its limit, the other
    eleven as committed: only that file fails its check; just inside, all pass."""
    files = expected_files()
    assert [g["stem"] for g in gate_files()] == [g["stem"] for g in files], \
        f"the per-file tests judge {[g['stem'] for g in gate_files()]}, not every file of tcl/common.tcl"
    d = rundir / "lib"
    d.mkdir()
    for g in files:
        shutil.copyfile(need(g), path_of(g, d))
    grid = indep.read_grid(GRID)
    f = files[-1] if side == "up" else files[len(files) // 2]
    ref = {g["stem"]: _ref_points(g) for g in files} if term in ("timing", "power") else {}
    text = need(f).read_text()
    sign = 1 if side == "up" else -1
    for fac, passes in ((1.05, False), (0.95, True)):
        what, old, new = term_damage(term, f, ref.get(f["stem"]), text, path_of(f, d), sign * fac)
        out = {g["stem"]: term_verdict(term, path_of(g, d), g, ref.get(g["stem"]), grid) for g in gate_files()}
        failed = sorted(s for s, (ok, _) in out.items() if not ok)
        want = [] if passes else [f["stem"]]
        assert failed == want, (f"{f['stem']} {what} {old:.9g} -> {new:.9g} ({sign * fac:+.2f} limits): "
                                f"files failing {failed}, want {want}: " + " | ".join(m for _, m in out.values() if m))
        print(f"{term} {f['stem']} {what} {old:.9g} -> {new:.9g} ({sign * fac:+.2f} limits): "
              + (f"all {len(out)} files pass" if passes else f"only this file of {len(out)} fails: {out[f['stem']][1][:160]}"))


@pytest.mark.parametrize("term,attr", [("limits", "max_capacitance"), ("limits", "min_capacitance"),
                                       ("limits", "max_transition")])
def test_corner_limits_min_max_places(term, attr, rundir):
    """max_capacitance and max_transition must be the grid's greatest entries and
    min_capacitance its least: each set to the other end of its grid fails; the grid
    itself is read in increasing order only (its ends given the other way round: refused)."""
    f = FILES[0]
    text = need(f).read_text()
    grid = indep.read_grid(GRID)
    lo_hi = {"max_capacitance": (grid["loads"][0], 1e-12), "min_capacitance": (grid["loads"][-1], 1e-12),
             "max_transition": (grid["slews"][0], 1e-9)}
    v, unit = lo_hi[attr]
    q = rundir / path_of(f).name
    q.write_text(_sub(rf"(\n\s*{attr}\s*:\s*)[^;]+", rf"\g<1>{v / unit:g}", text))
    bad = [t for c in CELLS for ok, t in indep.check_limits(indep.lib_view(q, c), grid) if not ok]
    assert any(attr in t for t in bad), f"{attr} set to the other end of the grid ({v / unit:g}): not caught"
    print(f"{attr} set to {v / unit:g}: caught ({next(t for t in bad if attr in t)})")
    for key in ("slews", "loads"):
        g = GRID.read_text()
        m = re.search(rf"(set grid\({key}\)\s+\{{)([^}}]*)\}}", g)
        rev = rundir / f"grid_{key}.tcl"
        rev.write_text(g[:m.start(2)] + " ".join(m[2].split()[::-1]) + g[m.end(2):])
        with pytest.raises(indep.BenchError, match="increasing"):
            indep.read_grid(rev)


# --- broken input: a file garbled, cut off, emptied or without what a check reads ---------
def _no_section(term):
    """The damage that takes away the part of a file the check of term reads."""
    if term == "set":
        return lambda t: t[:t.index("\n  cell (")] + "\n}\n"
    if term == "header":
        return lambda t: _sub(r"\n\s*operating_conditions\s*\([^)]*\)\s*\{[^}]*\}", "", t)
    if term == "limits":
        return lambda t: _sub(r"\n\s*default_max_capacitance\s*:[^;]*;", "", t)
    # timing: the table the file's pick reads, taken out of every arc
    return lambda t: re.sub(r"\n\s*%s \([^)]*\) \{[^}]*\}" % pick(need(FILES[-1]), FILES[-1]["n"])["kind"], "", t)


BROKEN = {
    "cut off": lambda term: lambda t: t[:len(t) // 2],
    "empty": lambda term: lambda t: "",
    "an unparsed line": lambda term: lambda t: t.replace("  nom_voltage :", "  nom_voltage ", 1),
    "without the part the check reads": _no_section,
}


@pytest.mark.parametrize("term", ["set", "header", "limits", "timing"])
@pytest.mark.parametrize("what", list(BROKEN), ids=[w.replace(" ", "_") for w in BROKEN])
def test_corner_broken_file(what, term, rundir):
    """Each per-file check on a broken copy of one file fails with a message naming what
    is wrong (a problem line or an error), never an empty list of problems."""
    f = FILES[-1]
    d = rundir / "lib"
    d.mkdir()
    for g in FILES:
        shutil.copyfile(need(g), path_of(g, d))
    q = path_of(f, d)
    q.write_text(BROKEN[what](term)(need(f).read_text()))
    assert q.read_text() != need(f).read_text()
    grid = indep.read_grid(GRID)
    try:
        if term == "set":
            bad = file_set_problems(d, FILES, CELLS)
        elif term == "header":
            bad = header_problems(q, f)
        elif term == "limits":
            bad = [f"{c}: {t}" for c in CELLS for ok, t in indep.check_limits(indep.lib_view(q, c), grid) if not ok]
        else:
            p = pick(need(f), f["n"])
            ok, msg = judge(q, p, lib_entry(need(f), p)["value"])
            bad = [] if ok else [msg]
    except (indep.BenchError, liberty.LibertyError, AssertionError, pytest.fail.Exception) as e:
        bad = [f"{type(e).__name__}: {e}"]
    assert bad and all(str(b).strip() for b in bad), f"{what}: the {term} check passed a broken file"
    print(f"{what}: {term} check: {str(bad[0]).splitlines()[0][:200]}")


@pytest.mark.parametrize("regime", ["floor", "relative"])
def test_spot_limit_looser_of_two(regime, rundir):
    """The timing point's limit is 1 % or 0.5 ps, whichever is looser: at a 20 ps bench
    value the 0.5 ps floor rules (0.45 ps off passes, 0.55 ps fails), at 200 ps the 1 %
    (1.9 ps off passes, 2.1 ps fails), each side."""
    f = FILES[0]
    path = need(f)
    p = pick(path, f["n"])
    sim = 20e-12 if regime == "floor" else 200e-12
    steps = (0.45e-12, 0.55e-12) if regime == "floor" else (1.9e-12, 2.1e-12)
    for side in (1, -1):
        for d, passes in zip(steps, (True, False)):
            q = _set_entry(path, p, sim + side * d, rundir / path.name)
            ok, msg = judge(q, p, sim)
            assert ok == passes, f"bench {sim * 1e12:g} ps, entry {side * d * 1e12:+.2f} ps off: " \
                                 f"{'should pass' if passes else 'NOT caught'}: {msg}"
            print(f"bench {sim * 1e12:g} ps, entry {side * d * 1e12:+.2f} ps off: {'passes' if ok else 'caught'}")
