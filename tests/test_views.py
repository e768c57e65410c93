"""Gate 4 (views agree) for the LEF, and the views step's handling of bad input.

Every cell under cells/ gets the checks of its own views (every view written,
committed LEF equal to the regenerated one, repeatable bytes, provenance,
refusal of another technology); the damaged and bad-input cases of the views
step itself are shown on the first cell and on kit cells."""
import hashlib
import os
import re
import shutil
import struct
import subprocess
import tempfile
import time
from pathlib import Path

import pytest

import cellspec
from conftest import CELLS, FIRST, ROOT, setro
from gatelib import case_file
from signoff import record

PY = os.environ.get("PYTHON_EXE", "python3")


def lef_of(cell):
    """The committed LEF of a cell."""
    return ROOT / "cells" / cell / f"{cell}.lef"


def mag_of(cell):
    return ROOT / "cells" / cell / f"{cell}.mag"


def view_names(cell):
    return [f"{cell}.gds", f"{cell}.lef", f"{cell}.spice", f"{cell}.pex.spice", f"{cell}_stub.v"]


def lefcheck(lef, gds, cell):
    return subprocess.run([PY, str(ROOT / "checks" / "lefcheck.py"), str(lef), str(gds), cell],
                          capture_output=True, text=True)


def digest(p):
    """sha256 of a file, None if there is none (a cell whose LEF is not made yet)."""
    return hashlib.sha256(p.read_bytes()).hexdigest() if p.is_file() else None


@pytest.mark.parametrize("cell", CELLS)
def test_views_writes_every_view(views_of, cell):
    views = views_of(cell)
    for name in view_names(cell):
        assert (views / name).stat().st_size > 0, name
    pins = set(cellspec.pins(cell))
    for name in (f"{cell}.spice", f"{cell}.pex.spice"):
        m = re.search(rf"^\.subckt {cell} (.*)$", (views / name).read_text(), re.M)
        assert m and set(m.group(1).split()) == pins, (name, m and m.group(0), sorted(pins))
    pex = (views / f"{cell}.pex.spice").read_text()
    # cthresh 0: the parasitic netlist carries capacitors, all in the fF range of a small cell
    caps = [float(m) for m in re.findall(r"^C\d+ \S+ \S+ ([\d.]+)f$", pex, re.M)]
    assert caps and max(caps) < 5.0, caps
    stub = (views / f"{cell}_stub.v").read_text()
    assert f"module {cell}" in stub
    for pin in cellspec.inputs(cell):
        assert re.search(rf"^\s*input {pin},?$", stub, re.M), (pin, stub)
    for pin in cellspec.outputs(cell):
        assert re.search(rf"^\s*output {pin},?$", stub, re.M), (pin, stub)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_equals_regenerated(views_of, cell):
    lef = lef_of(cell)
    assert lef.is_file(), f"no committed {lef.name}: run `tclsh setro.tcl views {cell}`"
    assert (views_of(cell) / f"{cell}.lef").read_text() == lef.read_text(), \
        f"cells/{cell}/{cell}.lef is stale: run `tclsh setro.tcl views {cell}`"


@pytest.mark.parametrize("cell", CELLS)
def test_lef_pins_on_their_shapes(views_of, cell):
    p = lefcheck(lef_of(cell), views_of(cell) / f"{cell}.gds", cell)
    print(p.stdout, p.stderr)
    assert p.returncode == 0


@pytest.mark.parametrize("cell", FIRST)
@pytest.mark.parametrize("dx,why", [(0.40, "moved 0.40 um off its shape"),
                                    (0.01, "moved 0.01 um, just past its shape")])
def test_lef_pin_moved_is_caught(views_of, rundir, cell, dx, why):
    views = views_of(cell)
    text = (views / f"{cell}.lef").read_text()
    a = cellspec.inputs(cell)[0]
    # the input's first port rectangle as the LEF has it (the layout decides where)
    pin = re.search(rf"^\s*PIN {a}\n.*?^\s*END {a}\n", text, re.M | re.S)
    assert pin, f"no pin {a} in {cell}.lef"
    rect = re.search(r"RECT (\S+) (\S+) (\S+) (\S+) ;", pin.group(0))
    x0, y0, x1, y1 = (float(v) for v in rect.groups())
    new = "RECT %.3f %.3f %.3f %.3f ;" % (x0 + dx, y0, x1 + dx, y1)
    bad = rundir / f"{cell}.lef"
    bad.write_text(text[:pin.start()] + pin.group(0).replace(rect.group(0), new, 1) + text[pin.end():])
    p = lefcheck(bad, views / f"{cell}.gds", cell)
    assert p.returncode == 1 and f"pin {a}" in p.stdout, p.stdout + p.stderr
    assert bad.read_text() != (views / f"{cell}.lef").read_text()   # and the compare gate sees it
    print(f"damaged LEF (pin {a} {why}): caught by lefcheck and by the compare with the regenerated LEF")


def one_site_narrower(text):
    """The SIZE line as the LEF has it, and the same one site (0.48 um) narrower."""
    m = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert m, "no SIZE in the LEF"
    return m.group(0), "SIZE %.3f BY %s ;" % (float(m.group(1)) - 0.48, m.group(2))


@pytest.mark.parametrize("cell", FIRST)
@pytest.mark.parametrize("edit,why", [
    (one_site_narrower, "SIZE off the boundary"),
    (("CLASS CORE ;", "CLASS BLOCK ;"), "CLASS BLOCK"),
    (("    DIRECTION OUTPUT ;", "    DIRECTION INPUT ;"), "an output made an input"),
    (("SITE CoreSite ;", ""), "no SITE"),
])
def test_lef_header_damage_is_caught(views_of, rundir, cell, edit, why):
    views = views_of(cell)
    text = (views / f"{cell}.lef").read_text()
    edit = edit(text) if callable(edit) else edit
    assert edit[0] in text
    bad = rundir / f"{cell}.lef"
    bad.write_text(text.replace(edit[0], edit[1], 1))
    p = lefcheck(bad, views / f"{cell}.gds", cell)
    assert p.returncode == 1, p.stdout + p.stderr
    print(f"damaged LEF ({why}): caught by lefcheck")


@pytest.mark.parametrize("cell", FIRST)
def test_views_bad_input_loses_nothing(rundir, cell):
    before = digest(lef_of(cell))
    cases = [
        (["views", "no_such_cell"], "unknown cell"),
        (["views", cell, "-frobnicate", "1"], "unknown option"),
        (["views", cell, "-mag", rundir / "missing.mag", "-outdir", rundir / "out"], "no layout"),
        (["views"], "usage"),
        # output folders that cannot be written: refused before Magic runs
        (["views", cell, "-outdir", rundir / "file.txt" / "out"], "file.txt is not a folder"),
        (["views", cell, "-outdir", rundir / "file.txt"], "is not a writable folder"),
        (["views", "-kit", "sg13g2_inv_1", "-outdir", rundir / "file.txt" / "out"], "file.txt is not a folder"),
    ]
    (rundir / "file.txt").write_text("x")
    for args, msg in cases:
        p = setro(*args, check=False)
        assert p.returncode != 0 and msg in p.stderr, (args, p.stderr)
        assert "magic" not in p.stdout and "while executing" not in p.stderr, (args, p.stdout, p.stderr)
        print(f"views {' '.join(map(str, args[1:]))}: refused: {p.stderr.strip()}")
    assert not (rundir / "out").exists() and (rundir / "file.txt").read_text() == "x"
    assert digest(lef_of(cell)) == before


@pytest.mark.parametrize("cell", FIRST)
def test_views_nokit(rundir, cell):
    before = digest(lef_of(cell))
    env = dict(os.environ, PDK_ROOT=str(rundir / "nokit"))
    p = setro("views", cell, "-outdir", rundir / "out", check=False, env=env)
    assert p.returncode != 0 and "nokit" in p.stderr
    assert not (rundir / "out").exists() and digest(lef_of(cell)) == before


class refusing_folder:
    """A folder that refuses to have anything made in it, also for root (whom the
    permission bits do not stop): immutable (chattr +i) as root, mode 0555 otherwise."""

    def __init__(self, path):
        self.path = path

    def __enter__(self):
        self.path.mkdir()
        if os.geteuid() == 0:
            p = subprocess.run(["chattr", "+i", str(self.path)], capture_output=True, text=True)
            assert p.returncode == 0, f"cannot make {self.path} refuse writes (chattr +i): {p.stderr}"
        else:
            self.path.chmod(0o555)
        try:
            (self.path / "probe").mkdir()
        except OSError:
            return self.path
        self.__exit__()
        raise AssertionError(f"{self.path} still takes a new folder: the case cannot be made here")

    def __exit__(self, *exc):
        if os.geteuid() == 0:
            subprocess.run(["chattr", "-i", str(self.path)], capture_output=True)
        self.path.chmod(0o755)


def view_runs(cell):
    """The run folders views has made for a cell (kept after a failed run)."""
    return sorted((ROOT / "run" / "views").glob(f"{cell}_*"))


@pytest.mark.parametrize("cell", FIRST)
def test_views_outdir_cannot_be_made(rundir, cell):
    """An output folder that cannot be made (a link to nothing, a folder name too long for
    the file system, under a folder that refuses writes): refused at once with one line,
    before Magic runs; nothing written, no run folder made, the committed LEF untouched."""
    before, runs = digest(lef_of(cell)), view_runs(cell)
    (rundir / "dangling").symlink_to(rundir / "nowhere")
    cases = [(["views", cell, "-outdir", rundir / "dangling"], "dangling is a link to nothing"),
             (["views", cell, "-outdir", rundir / "dangling" / "out"], "dangling is a link to nothing"),
             (["views", "-kit", "sg13g2_inv_1", "-outdir", rundir / "dangling"], "dangling is a link to nothing"),
             (["views", cell, "-outdir", rundir / ("x" * 300) / "out"], "name too long")]
    with refusing_folder(rundir / "locked") as locked:
        cases += [(["views", cell, "-outdir", locked / "a" / "out"], "locked is not writable"),
                  (["views", "-kit", "sg13g2_inv_1", "-outdir", locked / "out"], "locked is not writable")]
        for args, msg in cases:
            p = setro(*args, check=False)
            err = [ln for ln in p.stderr.splitlines() if ln.strip()]
            assert p.returncode != 0 and len(err) == 1, (args, p.stdout, p.stderr)
            assert err[0].startswith("setro: error: views") and "cannot be written" in err[0] and msg in err[0], err
            assert "magic" not in p.stdout and not p.stdout.strip(), (args, p.stdout)
            print(f"views {' '.join(str(a).replace(str(rundir), 'RUN')[:40] for a in args[1:])}: refused: "
                  f"{err[0].split('cannot be written: ')[-1].replace(str(rundir), 'RUN')[-80:]}")
        assert not any(locked.iterdir())
    assert not (rundir / "nowhere").exists() and sorted(x.name for x in rundir.iterdir()) == ["dangling", "locked"]
    assert view_runs(cell) == runs and digest(lef_of(cell)) == before


def writable(rundir, path, kind):
    """tcl/common.tcl's setro::writable on one path: (exit code, stderr)."""
    f = rundir / "writable.tcl"
    f.write_text(f"source {{{ROOT / 'tcl' / 'common.tcl'}}}\n"
                 f"setro::writable {{{path}}} test {kind}\nputs ok\n")
    p = subprocess.run(["tclsh", str(f)], capture_output=True, text=True)
    return p.returncode, p.stderr.strip()


def test_writable_tries_the_folder(rundir):
    """The output check tries the write itself and leaves nothing: a new file or folder in a
    folder that takes it passes; in one that refuses writes, or under a link to nothing, fails."""
    (rundir / "dangling").symlink_to(rundir / "nowhere")
    with refusing_folder(rundir / "locked") as locked:
        for path, kind in ((locked / "f.txt", "file"), (locked / "d", "dir"), (locked / "a" / "b" / "f.txt", "file"),
                           (rundir / "dangling" / "f.txt", "file"), (rundir / "dangling", "dir")):
            rc, err = writable(rundir, path, kind)
            assert rc == 1 and err.startswith("setro: error: test ") and "cannot be written" in err, (path, kind, err)
    for path, kind in ((rundir / "new" / "deeper" / "f.txt", "file"), (rundir / "n2" / "d", "dir"),
                       (rundir / "locked", "dir")):
        rc, err = writable(rundir, path, kind)
        assert rc == 0, (path, kind, err)
    assert sorted(x.name for x in rundir.iterdir()) == ["dangling", "locked", "writable.tcl"]
    assert not any((rundir / "locked").iterdir())


def without_magic(rundir):
    """An environment whose PATH is one folder of links to the tools views needs, but Magic."""
    b = rundir / "bin"
    b.mkdir()
    for tool in ("tclsh", "sha256sum"):
        real = shutil.which(tool)
        assert real, f"{tool} is not on PATH"
        (b / tool).symlink_to(real)
    return dict(os.environ, PATH=str(b))


def fake_magic(rundir, body):
    """An environment with a `magic` first on PATH that does BODY (sh; $REAL is the real Magic)."""
    b = rundir / "fakebin"
    b.mkdir()
    (b / "magic").write_text(f'#!/bin/sh\nREAL="{shutil.which("magic")}"\n{body}\n')
    (b / "magic").chmod(0o755)
    return dict(os.environ, PATH=f"{b}{os.pathsep}{os.environ.get('PATH', '')}")


def failed_run(p):
    """The run folder a failed views run names (kept for its log), removed; None if none was made."""
    m = re.search(r" in (\S+/run/views/\S+)$", p.stdout, re.M)
    if m:
        shutil.rmtree(m.group(1), ignore_errors=True)
    return m and m.group(1)


@pytest.mark.parametrize("cell", FIRST)
def test_views_without_magic_fails(rundir, cell):
    """Magic not on PATH: refused at once with one line, before a run folder is made."""
    env = without_magic(rundir)
    for args in (["views", cell, "-outdir", rundir / "out"], ["views", "-kit", "sg13g2_inv_1", "-outdir", rundir / "out"]):
        p = setro(*args, check=False, env=env)
        err = [ln for ln in p.stderr.splitlines() if ln.strip()]
        assert p.returncode != 0 and len(err) == 1 and "magic is not on PATH" in err[0], (p.stdout, p.stderr)
        assert not failed_run(p) and not (rundir / "out").exists(), p.stdout
        print(f"views {args[1]} without Magic: {err[0]}")


# Magic that runs and then loses one view, or stops early: views must fail and install nothing.
MAGIC_FAULTS = {
    "gds missing": ('"$REAL" "$@"; rc=$?; rm -f "$SETRO_CELL.gds"; exit $rc', "magic wrote no {cell}.gds"),
    "lef missing": ('"$REAL" "$@"; rc=$?; rm -f "$SETRO_CELL.lef"; exit $rc', "magic wrote no {cell}.lef"),
    "spice missing": ('"$REAL" "$@"; rc=$?; rm -f "$SETRO_CELL.spice"; exit $rc', "magic wrote no {cell}.spice"),
    "pex.spice empty": ('"$REAL" "$@"; rc=$?; truncate -s 0 "$SETRO_CELL.pex.spice"; exit $rc',
                        "magic wrote no {cell}.pex.spice"),
    "stops before its end": ('cat > /dev/null; echo "setro-views: tech ihp-sg13g2"; exit 1', "magic did not finish"),
}


@pytest.mark.parametrize("cell", FIRST)
@pytest.mark.parametrize("fault", MAGIC_FAULTS)
def test_views_magic_fault_fails(rundir, cell, fault):
    """One view of the five lost while the others are written (or Magic stopping before its
    end): views fails naming it, and installs none of them."""
    body, msg = MAGIC_FAULTS[fault]
    before = digest(lef_of(cell))
    p = setro("views", cell, "-outdir", rundir / "out", check=False, env=fake_magic(rundir, body))
    failed_run(p)
    assert p.returncode != 0 and msg.format(cell=cell) in p.stderr and "while executing" not in p.stderr, \
        f"Magic with its {fault}: not refused\n{p.stdout}\n{p.stderr}"
    assert not (rundir / "out").exists() and digest(lef_of(cell)) == before
    print(f"Magic with its {fault}: {p.stderr.strip().splitlines()[0]}")


def stub_of(rundir, cell, pins=None):
    """tcl/views.tcl's setro::verilog_stub for a cell, its spec's pins given (a made-up
    spec) or the cell's own: [(direction, port)] in the stub's order."""
    f = rundir / "stub.tcl"
    spec = "" if pins is None else "proc setro::spec {name} { return {pins {%s}} }\n" % pins
    f.write_text(f"source {{{ROOT / 'tcl' / 'common.tcl'}}}\nsource {{{ROOT / 'tcl' / 'views.tcl'}}}\n{spec}"
                 f"puts -nonewline [setro::verilog_stub {cell}]\n")
    p = subprocess.run(["tclsh", str(f)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    head = re.search(rf"\bmodule {cell} \((.*?)\);", p.stdout, re.S)
    assert head, p.stdout
    return [tuple(x.split()) for x in head.group(1).split(",")]


@pytest.mark.parametrize("cell", CELLS)
def test_stub_ports_in_spec_order(rundir, cell):
    """The Verilog stub lists the pins as the spec writes them (order and direction): no Magic run."""
    want = [({"input": "input", "output": "output"}.get(d["dir"], "inout"), p) for p, d in cellspec.pins(cell).items()]
    assert stub_of(rundir, cell) == want, f"stub ports not in the spec's order: {stub_of(rundir, cell)} vs {want}"


@pytest.mark.parametrize("order", ["Y A B", "A B Y", "B Y A"])
def test_stub_ports_follow_any_spec_order(rundir, order):
    """A made-up spec with its pins in unequal orders (sorted, reversed, neither): the stub follows
    each, so an order the stub makes up itself (sorted, say) fails at least one."""
    dirs = {"A": "input", "B": "input", "Y": "output"}
    pins = " ".join(f"{p} {{dir {dirs[p]}}}" for p in order.split()) + " VDD {dir inout use power}"
    got = stub_of(rundir, "cellx", pins)
    want = [(dirs[p], p) for p in order.split()] + [("inout", "VDD")]
    assert got == want, f"stub ports not in the spec's order: {got} vs {want}"


def test_liberty_delay_halved_fails_view_check(rundir):
    """A Liberty with one cell_rise value halved is caught by the compare with
    the regenerated Liberty (the independent bench catches it too: test_indep)."""
    lib = ROOT / "lib" / "setro_typ_1p20V_27C.lib"
    text = lib.read_text()
    i = text.index("values", text.index("cell_rise"))
    m = re.compile(r'[-0-9.eE+]+').search(text, text.index('"', i))
    bad = rundir / lib.name
    bad.write_text(text[:m.start()] + "%.6g" % (float(m.group(0)) / 2) + text[m.end():])
    p = subprocess.run(["python3", str(ROOT / "checks" / "libcompare.py"), str(lib), str(bad)],
                       capture_output=True, text=True)
    assert p.returncode == 1 and "cell_rise" in p.stdout, p.stdout + p.stderr
    print("damaged Liberty (one cell_rise halved): caught by the view check")


# --- views refuses a layout drawn for another process -------------------------

def build_digests(cell):
    build = ROOT / "build" / "views" / cell
    return {p.name: digest(p) for p in sorted(build.glob("*"))} if build.is_dir() else None


def tech_variants(rundir, cell):
    """Copies of the cell's layout made here with the tech line changed to
    nokit (a made-up kit), to a name just past ours, and removed; and the cell's own committed
    cases of this kind (tests/cases/CELL/tech_*: a patch of the cell's .mag, or an older
    whole copy), each only its tech line changed."""
    text = mag_of(cell).read_text()
    assert text.splitlines()[1] == "tech ihp-sg13g2"
    out = {}
    for name, new in (("tech nokit", "tech nokit\n"), ("tech ihp-sg13g2x", "tech ihp-sg13g2x\n"),
                      ("no tech line", "")):
        p = rundir / f"{name.replace(' ', '_')}.mag"
        p.write_text(text.replace("tech ihp-sg13g2\n", new, 1))
        out[name] = p
    cases = ROOT / "tests" / "cases" / cell
    for name in sorted(f.name for f in [*cases.glob("tech_*.mag"), *cases.glob("tech_*.patch")]):
        case = case_file(cell, name, rundir / "cases")
        tech = case.stem[len("tech_"):]
        assert case.read_text() == text.replace("tech ihp-sg13g2\n", f"tech {tech}\n", 1), \
            f"{name} is not {cell}.mag with only its tech line changed"
        out[f"tech {tech} (committed case {name})"] = case
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_views_refuses_other_technology(rundir, cell):
    lef, build = digest(lef_of(cell)), build_digests(cell)
    variants = tech_variants(rundir, cell)
    for why, mag in variants.items():
        out = rundir / "out"
        p = setro("views", cell, "-mag", mag, "-outdir", out, check=False)
        assert p.returncode != 0 and "ihp-sg13g2" in p.stderr and "Traceback" not in p.stderr, (why, p.stderr)
        assert not out.exists(), why
        print(f"{cell} layout with {why}: refused: {p.stderr.strip()}")
    # without -outdir, where a run would replace build/views/CELL: still nothing written
    p = setro("views", cell, "-mag", variants["tech nokit"], check=False)
    assert p.returncode != 0 and "nokit" in p.stderr, p.stderr
    assert digest(lef_of(cell)) == lef and build_digests(cell) == build, \
        "a refused layout changed the committed LEF or build/views"


@pytest.mark.parametrize("techfile", [True, False], ids=["nokit_tech_found", "nokit_tech_missing"])
@pytest.mark.parametrize("cell", FIRST)
def test_magic_script_refuses_other_technology(rundir, kit, cell, techfile):
    """Belt and braces: the Magic script itself stops on a layout of another
    technology, whether Magic finds that technology (and loads it) or not (and
    would load the layout as an empty ihp-sg13g2 cell)."""
    text = mag_of(cell).read_text()
    (rundir / f"{cell}.mag").write_text(text.replace("tech ihp-sg13g2\n", "tech nokit\n", 1))
    if techfile:
        # A tech file for nokit where Magic looks first (the run folder): Magic then loads
        # another technology, as it does for a .mag of a kit it finds installed.
        (rundir / "nokit.tech").write_text("tech\n    format 35\n    nokit\nend\n\nplanes\nend\n\ntypes\nend\n\n"
                                           "styles\n    styletype mos\nend\n")
    rc = kit / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    env = dict(os.environ, SETRO_CELL=cell, SETRO_GDS="")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "tcl" / "magic" / "views.tcl")],
                       cwd=rundir, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = p.stdout + p.stderr
    assert f"setro-views: error: {cell}.mag is drawn for technology nokit" in log, log[-2000:]
    assert "setro-views: done" not in log and not (rundir / f"{cell}.gds").exists()
    print(f"Magic script on the nokit layout ({'with' if techfile else 'without'} a nokit tech file): "
          "stopped before writing anything")


# --- the same .mag gives the same bytes ---------------------------------------

def gds_stamps(data):
    """(record type, first stamp, second stamp) of every BGNLIB/BGNSTR record."""
    out, i = [], 0
    while i + 4 <= len(data):
        n, rtype = struct.unpack(">HB", data[i:i + 3])
        if rtype in (0x01, 0x05):
            out.append((rtype, data[i + 4:i + 16], data[i + 16:i + 28]))
        if rtype == 0x04 or n < 4:
            break
        i += n
    return out


def differences(a, b, names):
    return [n for n in names if (a / n).read_bytes() != (b / n).read_bytes()]


@pytest.mark.parametrize("cell", CELLS)
def test_views_are_repeatable(views_of, rundir, cell):
    """Two runs from the same .mag, a clock second apart, the second with a much larger
    environment (Magic's order of capacitors follows memory addresses, which move with
    the environment's size): equal bytes."""
    views, names = views_of(cell), view_names(cell)
    time.sleep(1.1)   # a new second for Magic's clock stamps
    big = dict(os.environ, **{f"SETRO_PAD{i}": "x" * (1000 + 37 * i) for i in range(40)})
    assert sum(map(len, big.values())) > sum(map(len, os.environ.values())) + 50000
    setro("views", cell, "-outdir", rundir / "b", env=big)
    assert not differences(views, rundir / "b", names), differences(views, rundir / "b", names)
    stamps = gds_stamps((views / f"{cell}.gds").read_bytes())
    assert len(stamps) == 2 and all(s1 == s2 for _, s1, s2 in stamps), stamps
    # ext2spice writes the capacitors in hash order; views sorts them
    caps = [l.split(" ", 1)[1] for l in (views / f"{cell}.pex.spice").read_text().splitlines() if re.match(r"C\d+ ", l)]
    assert caps == sorted(caps) and len(caps) > 10
    # a damaged copy: one access-time byte (offset 34, BGNLIB) changed is a difference
    bad = rundir / "bad"
    shutil.copytree(views, bad)
    data = bytearray((bad / f"{cell}.gds").read_bytes())
    data[34] ^= 1
    (bad / f"{cell}.gds").write_bytes(bytes(data))
    assert differences(views, bad, names) == [f"{cell}.gds"]
    print(f"views of {cell} twice: byte-identical GDS, LEF and netlists; a GDS with one time-stamp byte changed: caught")
    record(cell, "views", "repeatable")


# --- provenance of the netlists -------------------------------------------------

def shown(path):
    """The path views writes: relative to the repo when inside it, else absolute."""
    p = Path(path).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def provenance_lines(netlist):
    return [l for l in netlist.read_text().splitlines() if l.startswith("* setro views:")]


def check_provenance(outdir, mag, cell):
    want = f"* setro views: layout {shown(mag)} sha256 {digest(mag)} tech ihp-sg13g2"
    for name in (f"{cell}.spice", f"{cell}.pex.spice"):
        lines = (outdir / name).read_text().splitlines()
        assert lines[0].startswith("* NGSPICE file created from "), name
        assert lines[1] == want and provenance_lines(outdir / name) == [want], (name, lines[:3], want)


def other_bytes(cell, out):
    """A copy of the cell's layout with other bytes (its timestamp line), same shapes."""
    text = mag_of(cell).read_text()
    new, n = re.subn(r"^timestamp (\d+)$", lambda m: f"timestamp {int(m.group(1)) + 1}", text, count=1, flags=re.M)
    assert n == 1, f"{cell}.mag has no timestamp line"
    out.write_text(new)
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_views_provenance(views_of, rundir, cell):
    views, mag = views_of(cell), mag_of(cell)
    check_provenance(views, mag, cell)
    assert provenance_lines(views / f"{cell}.pex.spice")[0].split()[4] == f"cells/{cell}/{cell}.mag"
    # a layout in the run folder (relative path when that is inside the repo) and one
    # outside the repo (absolute path), other bytes than the committed one
    case = other_bytes(cell, rundir / f"{cell}_other.mag")
    setro("views", cell, "-mag", case, "-outdir", rundir / "case")
    check_provenance(rundir / "case", case, cell)
    other = Path(tempfile.mkdtemp(prefix="setro_views_")) / f"{cell}.mag"
    try:
        shutil.copy(case, other)
        setro("views", cell, "-mag", other, "-outdir", rundir / "outside")
        check_provenance(rundir / "outside", other, cell)
        assert provenance_lines(rundir / "outside" / f"{cell}.spice")[0].split()[4] == str(other.resolve())
    finally:
        shutil.rmtree(other.parent)
    assert digest(case) != digest(mag)
    # the check itself fails on a netlist whose hash is one digit off
    bad = rundir / "bad"
    shutil.copytree(views, bad)
    t = (bad / f"{cell}.pex.spice").read_text()
    h = digest(mag)
    (bad / f"{cell}.pex.spice").write_text(t.replace(h, h[:-1] + ("0" if h[-1] != "0" else "1")))
    with pytest.raises(AssertionError):
        check_provenance(bad, mag, cell)
    print(f"provenance of {cell}: committed, other and outside layouts named with their sha256; "
          "a hash one digit off: caught")


def mini_repo(rundir, cell):
    """setro.tcl, tcl/ and the cell folder copied into the run folder: a views
    run without -outdir there writes its own build/views, not the shared one."""
    repo = rundir / "repo"
    repo.mkdir()
    shutil.copy(ROOT / "setro.tcl", repo / "setro.tcl")
    shutil.copytree(ROOT / "tcl", repo / "tcl")
    shutil.copytree(ROOT / "cells" / cell, repo / "cells" / cell)
    return repo


@pytest.mark.parametrize("cell", FIRST)
def test_views_other_layout_without_outdir_warns(rundir, cell):
    repo = mini_repo(rundir, cell)
    lef = digest(repo / "cells" / cell / f"{cell}.lef")
    case = other_bytes(cell, rundir / f"{cell}_other.mag")
    p = subprocess.run(["tclsh", str(repo / "setro.tcl"), "views", cell, "-mag", str(case)],
                       cwd=repo, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert f"warning: build/views/{cell} now holds an uncommitted layout" in p.stdout, p.stdout
    out = repo / "build" / "views" / cell
    assert provenance_lines(out / f"{cell}.pex.spice")[0].split()[6] == digest(case)
    assert digest(repo / "cells" / cell / f"{cell}.lef") == lef   # the committed LEF is not replaced
    p = subprocess.run(["tclsh", str(repo / "setro.tcl"), "views", cell], cwd=repo, capture_output=True, text=True)
    assert p.returncode == 0 and "warning: build/views" not in p.stdout, p.stdout + p.stderr
    assert provenance_lines(out / f"{cell}.pex.spice")[0].split()[6] == digest(repo / "cells" / cell / f"{cell}.mag")
    print("views -mag OTHER without -outdir: warns that build/views holds an uncommitted layout")


# --- the kit peers, extracted by the same Magic script ---------------------------

# Every kit cell a cell's spec names (kit_peer, kit_netlists), each once.
KIT_PEERS = sorted({k for c in CELLS for k in cellspec.kit_cells(c)})
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def subckt(text, cell):
    m = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    assert m, cell
    body = text[m.end():text.index(".ends", m.end())]
    return m.group(1).split(), [l for l in body.splitlines() if l.startswith(("X", "M"))]


def spec_pins_of(kitcell):
    """The kit cell's pins the specs wire (kit_peer_pins, kit_netlists)."""
    return {pin for c in CELLS for n in cellspec.kit_netlists(c).values()
            for k, pins in n["insts"] if k == kitcell for pin in pins}


def netlist_fix(text, rundir):
    """tcl/views.tcl's setro::netlist_fix on a netlist text (provenance line PROV)."""
    f = rundir / "fix.tcl"
    f.write_text(f"source {{{ROOT / 'tcl' / 'common.tcl'}}}\nsource {{{ROOT / 'tcl' / 'views.tcl'}}}\n"
                 "puts -nonewline [setro::netlist_fix [read stdin] cellx PROV]\n")
    p = subprocess.run(["tclsh", str(f)], input=text, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return p.stdout


def test_netlist_capacitors_in_one_order(rundir):
    """Magic writes the coupling capacitors in hash order and each with its two nodes either way
    round, both changing between runs: the fixed netlist is one text however they came."""
    caps = ["C0 A1 B1 0.12371f", "C1 B2 A1 0.11175f", "C2 Y a_127_96# 0.00236f",
            "C3 a_127_436# VSS 0.00163f $ **FLOATING", "C4 VDD a_398_96# 0"]
    head = ["* NGSPICE file created from cellx.ext - technology: ihp-sg13g2", "", ".subckt cellx A1 B1 B2 Y VDD VSS"]
    tail = [".ends", ""]
    flipped = [" ".join([c.split()[0], c.split()[2], c.split()[1], *c.split()[3:]]) for c in caps]
    a = netlist_fix("\n".join(head + caps + tail), rundir)
    b = netlist_fix("\n".join(head + flipped[::-1] + tail), rundir)
    assert a == b, f"{a}\n---\n{b}"
    assert "C0 A1 B1 0.12371f" in a and "C1 A1 B2 0.11175f" in a and "C4 Y a_127_96# 0.00236f" in a, a
    print("capacitors with their nodes either way round and in any order: one netlist text")


@pytest.mark.parametrize("kitcell", KIT_PEERS[:1])
def test_kit_views_are_repeatable(kit_views_of, rundir, kitcell):
    time.sleep(1.1)
    big = dict(os.environ, **{f"SETRO_PAD{i}": "x" * (1000 + 37 * i) for i in range(40)})
    setro("views", "-kit", kitcell, "-outdir", rundir / "b", env=big)
    names = [f"{kitcell}.spice", f"{kitcell}.pex.spice"]
    assert not differences(kit_views_of(kitcell), rundir / "b", names)


@pytest.mark.parametrize("kitcell", KIT_PEERS)
def test_views_kit_peer(kit_views_of, kit, kitcell):
    out = kit_views_of(kitcell)
    kit_ports, kit_devices = subckt((kit / KIT_SPICE).read_text(), kitcell)
    for name in (f"{kitcell}.pex.spice", f"{kitcell}.spice"):
        ports, devices = subckt((out / name).read_text(), kitcell)
        assert set(ports) == set(kit_ports), (name, ports, kit_ports)
        assert spec_pins_of(kitcell) <= set(ports), (name, ports, sorted(spec_pins_of(kitcell)))
        prov = provenance_lines(out / name)
        assert len(prov) == 1 and prov[0].split()[4].endswith("/" + KIT_GDS)
        assert prov[0].split()[5:] == ["sha256", digest(kit / KIT_GDS), "tech", "ihp-sg13g2"], prov
        # the same devices as the kit's own (unextracted) netlist of the cell
        assert len(devices) == len(kit_devices) > 0
    caps = re.findall(r"^C\d+ (\S+) (\S+) ([\d.]+)f", (out / f"{kitcell}.pex.spice").read_text(), re.M)
    # cthresh 0: the wiring of every pin carries capacitance
    bare = [p for p in kit_ports if not any(p in (a, b) for a, b, _ in caps)]
    assert caps and not bare, f"the peer's parasitic netlist has no capacitance on {bare}"
    print(f"views -kit {kitcell}: ports {sorted(kit_ports)}, {len(devices)} devices, {len(caps)} capacitors")


def fake_kit(rundir, kit, lef_edit):
    """A kit whose stdcell LEF is damaged, everything else linked to the real kit."""
    k = rundir / "fakekit" / "ihp-sg13g2"
    (k / "libs.ref" / "sg13g2_stdcell" / "lef").mkdir(parents=True)
    (k / "libs.tech").symlink_to(kit / "libs.tech")
    (k / "libs.ref" / "sg13g2_stdcell" / "gds").symlink_to(kit / "libs.ref" / "sg13g2_stdcell" / "gds")
    lef = (kit / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef").read_text()
    new = lef_edit(lef)
    assert new != lef
    (k / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef").write_text(new)
    return k.parent


@pytest.mark.parametrize("kitcell", KIT_PEERS[:1])
@pytest.mark.parametrize("why", ["a signal pin renamed in the kit LEF", "an extra pin in the kit LEF"])
def test_views_kit_port_check(rundir, kit, kitcell, why):
    def edit(lef):
        i = lef.index(f"MACRO {kitcell}\n")
        j = lef.index(f"END {kitcell}\n", i)
        body = lef[i:j]
        blocks = re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.M | re.S)
        pins = [p for p, _ in blocks]
        sig = next(p for p, b in blocks if not re.search(r"USE (POWER|GROUND) ;", b))
        body = (body.replace(f"  PIN {sig}\n", f"  PIN {sig}Z\n").replace(f"  END {sig}\n", f"  END {sig}Z\n")
                if "renamed" in why else body.replace(f"  PIN {pins[0]}\n", f"  PIN EXTRA\n  END EXTRA\n  PIN {pins[0]}\n", 1))
        return lef[:i] + body + lef[j:]
    env = dict(os.environ, PDK_ROOT=str(fake_kit(rundir, kit, edit)))
    p = setro("views", "-kit", kitcell, "-outdir", rundir / "out", check=False, env=env)
    assert p.returncode != 0 and "ports" in p.stderr and "Traceback" not in p.stderr, p.stdout + p.stderr
    assert not (rundir / "out").exists()
    # views keeps a failed run's folder for its log; this one was made to fail
    m = re.search(r" in (\S+/run/views/kit_\S+)$", p.stdout, re.M)
    assert m, p.stdout
    shutil.rmtree(m.group(1))
    print(f"views -kit {kitcell} with {why}: caught: {p.stderr.strip()}")


def test_views_kit_bad_input(rundir):
    cases = [
        (["views", "-kit", "sg13g2_no_such_cell", "-outdir", rundir / "out"], "unknown kit cell"),
        (["views", "-kit", "sg13g2_inv_1", "-mag", rundir / "x.mag", "-outdir", rundir / "out"], "unknown option"),
        (["views", "-kit"], "usage"),
        (["views", "-kit", "sg13g2_inv_1", "-outdir"], "needs a value"),
    ]
    for args, msg in cases:
        p = setro(*args, check=False)
        assert p.returncode != 0 and msg in p.stderr and "Traceback" not in p.stderr, (args, p.stderr)
    env = dict(os.environ, PDK_ROOT=str(rundir / "nokit"))
    p = setro("views", "-kit", "sg13g2_inv_1", "-outdir", rundir / "out", check=False, env=env)
    assert p.returncode != 0 and "nokit" in p.stderr
    assert not (rundir / "out").exists()
