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

Damaged copies (made here, in the test's run folder) must fail by the same
functions: a missing, an extra or an incomplete file; a header temperature or
voltage not of the name; the chosen entry halved or moved just past the limit
(just inside passes).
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
    """Over the files, the spot checks cover every cell and every table kind."""
    picks = [pick_key(f["n"]) for f in FILES]
    assert {c for c, _ in picks} == set(CELLS[:len(FILES)]), picks
    assert {k for _, k in picks} == set(indep.TIMING[:len(FILES)]), picks
    print("cell and table per file:", picks)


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


def lib_entry(path, p):
    """The Liberty's value (s) at the pick, and the slew and load its index states there."""
    view = indep.lib_view(path, p["cell"])
    arcs = [a for a in view["arcs"] if (a["in"], a["out"], indep._norm(a["when"])) ==
            (p["in"], p["out"], indep._norm(p["when"]))]
    assert len(arcs) == 1, f"{path.name}: {len(arcs)} arcs {p['arc']} when '{p['when']}' in {p['cell']}"
    tb = arcs[0]["tables"].get(p["kind"])
    assert tb is not None, f"{path.name}: {p['cell']} {p['arc']} has no {p['kind']}"
    si, sj = p["si"], p["sj"]
    slews, loads = (tb.index[0], tb.index[1]) if tb.vars[0] in indep.S_VARS else (tb.index[1], tb.index[0])
    return {"value": indep._entry(tb, si, sj) * view["time_unit"], "slew": slews[si] * view["time_unit"],
            "load": loads[sj] * view["cap_unit"], "view": view}


def spot_limit(sim):
    return max(SPOT_REL * abs(sim), SPOT_ABS)


def judge(path, p, sim):
    """(ok, message) of the Liberty entry at the pick against the bench's value."""
    e = lib_entry(path, p)
    lim = spot_limit(sim)
    d = e["value"] - sim
    msg = (f"{path.name}: {p['cell']} {p['arc']} when '{p['when'] or '-'}' {p['kind']} [{p['si']},{p['sj']}] "
           f"(slew {e['slew'] * 1e9:g} ns, load {e['load'] * 1e12:g} pF): Liberty {e['value'] * 1e12:.3f} ps, "
           f"bench {sim * 1e12:.3f} ps, off {d * 1e12:+.3f} ps (limit {lim * 1e12:.3f} ps: 1 % or 0.5 ps)")
    return abs(d) <= lim, msg


def simulate(root, f, path, p, netlist, rundir):
    """The bench's value at the pick: one instance of the arc's deck (sim_group),
    the input rising then falling under the arc's `when`, at the kit section
    of the file's corner and the supply and temperature of its name."""
    cell = p["cell"]
    corner, vdd, temp = parse_stem(f["stem"])
    if corner not in KIT_SECTION:
        pytest.fail(f"corner {corner}: no kit model section known here (KIT_SECTION)")
    e = lib_entry(path, p)
    view = e["view"]
    k = indep.kit()
    rd = indep.prepare_rundir(rundir, k)
    spec = indep.read_spec(root / "cells" / cell / "spec.tcl", cell)
    model = root / "cells" / cell / f"{cell}.v"
    truth = (indep.state_truth(model, cell, rd, spec["state"]) if spec["state"]
             else indep.model_truth(model, cell, rd))
    ins, outs = truth["inputs"], truth["outputs"]
    ports = indep.subckt_ports(netlist, cell)
    assert sorted(ports) == sorted(ins + outs + list(indep.SUPPLIES)), f"{cell}: subckt ports {ports}"
    side, why = indep.when_vector(p["when"], p["in"], ins)
    assert side is not None, f"{path.name}: {cell} {p['arc']} when '{p['when']}': {why}"
    arc = {"in": p["in"], "out": p["out"], "side": side}
    if indep.is_state(truth):             # as the bench's measure(): from the state the input moves
        q = indep.arc_moves(truth, p["in"], p["out"], side)["q"]
        start = truth["forcing"][str(q)]
        arc.update({"q": q, "start": start, "pre": indep.walk(spec["state"], ins, q, start, {**side, p["in"]: 0})})
    grid = indep.read_grid(GRID)
    label = f"{corner} {vdd:g} V {temp:g} C"
    ctx = {"cell": cell, "corner": SETTLE_AS.get(corner, corner), "rundir": rd,
           "defs": {x: view[x] for x in view if "threshold" in x or x == "slew_derate"},
           "ewin": grid["energy_window"], "models": k / "libs.tech/ngspice/models/cornerMOSlv.lib",
           "section": KIT_SECTION[corner], "vdd": vdd, "temp": temp, "netlist": Path(netlist).resolve(),
           "ports": ports, "inputs": ins, "outputs": outs, "slews": grid["slews"],
           "cons_load": grid["loads"][0], "jobs": 1,
           # the deck's title names the file's conditions, not the window class
           "template": (BENCH / "indep_tran.sp").read_text().replace("{corner}", label)}
    res = indep.sim_group(ctx, arc, [(p["si"], p["sj"], e["slew"], e["load"])], "spot")[0]
    edge = "rise" if p["kind"] in ("cell_rise", "rise_transition") else "fall"
    assert edge in res, (f"{path.name}: {cell} {p['arc']} under '{p['when']}': the output made no {edge} "
                         f"in the bench (moves {res['moves']})")
    return res[edge]["delay" if p["kind"].startswith("cell_") else "transition"]


@pytest.fixture(scope="session")
def spot(root, pex_of, kit):
    """spot(f): (pick, bench value) of a file, simulated once per session."""
    cache = {}

    def get(f):
        if f["stem"] not in cache:
            path = need(f)
            p = pick(path, f["n"])
            out = RUN / "corners_spot" / f["stem"]
            shutil.rmtree(out, ignore_errors=True)
            t0 = time.monotonic()
            sim = simulate(root, f, path, p, pex_of(p["cell"]), out)
            print(f"{f['stem']}: simulated {p['cell']} {p['arc']} {p['kind']} in {time.monotonic() - t0:.1f} s")
            cache[f["stem"]] = (p, sim)
        return cache[f["stem"]]
    return get


@pytest.mark.parametrize("f", PARAMS)
def test_corner_spot(f, spot):
    p, sim = spot(f)
    ok, msg = judge(path_of(f), p, sim)
    print(("PASS " if ok else "FAIL ") + msg)
    assert ok, "Liberty point off the independent bench: " + msg


def _set_entry(path, p, value, out):
    """A copy of the Liberty with the pick's entry set to value (s)."""
    tree = liberty.read(path)
    tm = liberty.templates(tree)
    c = tree.group("cell", p["cell"])
    o = next(g for g in c.groups("pin") if g.args[0] == p["out"])
    t = next(g for g in o.groups("timing") if g.attr("related_pin") == p["in"]
             and indep._norm(g.attr("when")) == indep._norm(p["when"]))
    tb = liberty.Table(t.group(p["kind"]), tm)
    unit = liberty.unit(tree.attr("time_unit", "1ns"), "s")
    i, j = (p["si"], p["sj"]) if tb.vars[0] in indep.S_VARS else (p["sj"], p["si"])
    tb.set(i, j, value / unit)
    liberty.write(tree, out)
    return out


@pytest.mark.parametrize("f", PARAMS)
def test_corner_spot_damaged(f, spot, rundir):
    """The chosen entry halved, or moved just past the limit either way, fails
    the same comparison; moved just inside it passes."""
    p, sim = spot(f)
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
