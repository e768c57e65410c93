"""Gate 4 (views agree) for the LEF, and the views step's handling of bad input."""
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

from conftest import CELL, ROOT, setro

PY = os.environ.get("PYTHON_EXE", "python3")
LEF = ROOT / "cells" / CELL / f"{CELL}.lef"


def lefcheck(lef, gds):
    return subprocess.run([PY, str(ROOT / "checks" / "lefcheck.py"), str(lef), str(gds), CELL],
                          capture_output=True, text=True)


def digest(p):
    return hashlib.sha256(p.read_bytes()).hexdigest()


def test_views_writes_every_view(views):
    for name in (f"{CELL}.gds", f"{CELL}.lef", f"{CELL}.spice", f"{CELL}.pex.spice", f"{CELL}_stub.v"):
        assert (views / name).stat().st_size > 0, name
    pex = (views / f"{CELL}.pex.spice").read_text()
    assert re.search(rf"^\.subckt {CELL} A Y VDD VSS$", pex, re.M)
    # cthresh 0: the parasitic netlist carries capacitors, all in the fF range of a small cell
    caps = [float(m) for m in re.findall(r"^C\d+ \S+ \S+ ([\d.]+)f$", pex, re.M)]
    assert caps and max(caps) < 5.0, caps
    stub = (views / f"{CELL}_stub.v").read_text()
    assert f"module {CELL}" in stub and "input A" in stub and "output Y" in stub


def test_committed_lef_equals_regenerated(views):
    assert (views / f"{CELL}.lef").read_text() == LEF.read_text(), \
        f"cells/{CELL}/{CELL}.lef is stale: run `tclsh setro.tcl views {CELL}`"


def test_lef_pins_on_their_shapes(views):
    p = lefcheck(LEF, views / f"{CELL}.gds")
    print(p.stdout, p.stderr)
    assert p.returncode == 0


@pytest.mark.parametrize("dx,why", [(0.40, "pin A moved 0.40 um off its shape"),
                                    (0.01, "pin A moved 0.01 um, just past its shape")])
def test_lef_pin_moved_is_caught(views, rundir, dx, why):
    text = LEF.read_text()
    # pin A's first port rectangle as the LEF has it (the layout decides where)
    pin = re.search(r"^\s*PIN A\n.*?^\s*END A\n", text, re.M | re.S)
    assert pin, f"no pin A in {LEF.name}"
    rect = re.search(r"RECT (\S+) (\S+) (\S+) (\S+) ;", pin.group(0))
    old = rect.group(0)
    x0, y0, x1, y1 = (float(v) for v in rect.groups())
    new = "RECT %.3f %.3f %.3f %.3f ;" % (x0 + dx, y0, x1 + dx, y1)
    bad = rundir / f"{CELL}.lef"
    bad.write_text(text.replace(old, new))
    p = lefcheck(bad, views / f"{CELL}.gds")
    assert p.returncode == 1 and "pin A" in p.stdout, p.stdout + p.stderr
    assert bad.read_text() != (views / f"{CELL}.lef").read_text()   # and the compare gate sees it
    print(f"damaged LEF ({why}): caught by lefcheck and by the compare with the regenerated LEF")


def one_site_narrower(text):
    """The SIZE line as the LEF has it, and the same one site (0.48 um) narrower."""
    m = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert m, f"no SIZE in {LEF.name}"
    return m.group(0), "SIZE %.3f BY %s ;" % (float(m.group(1)) - 0.48, m.group(2))


@pytest.mark.parametrize("edit,why", [
    (one_site_narrower, "SIZE off the boundary"),
    (("CLASS CORE ;", "CLASS BLOCK ;"), "CLASS BLOCK"),
    (("    DIRECTION OUTPUT ;", "    DIRECTION INPUT ;"), "Y made an input"),
    (("SITE CoreSite ;", ""), "no SITE"),
])
def test_lef_header_damage_is_caught(views, rundir, edit, why):
    text = LEF.read_text()
    edit = edit(text) if callable(edit) else edit
    assert edit[0] in text
    bad = rundir / f"{CELL}.lef"
    bad.write_text(text.replace(edit[0], edit[1], 1))
    p = lefcheck(bad, views / f"{CELL}.gds")
    assert p.returncode == 1, p.stdout + p.stderr
    print(f"damaged LEF ({why}): caught by lefcheck")


def test_views_bad_input_loses_nothing(rundir):
    before = digest(LEF)
    cases = [
        (["views", "no_such_cell"], "unknown cell"),
        (["views", CELL, "-frobnicate", "1"], "unknown option"),
        (["views", CELL, "-mag", rundir / "missing.mag", "-outdir", rundir / "out"], "no layout"),
        (["views"], "usage"),
        # output folders that cannot be written: refused before Magic runs
        (["views", CELL, "-outdir", rundir / "file.txt" / "out"], "file.txt is not a folder"),
        (["views", CELL, "-outdir", rundir / "file.txt"], "is not a writable folder"),
        (["views", "-kit", "sg13g2_inv_1", "-outdir", rundir / "file.txt" / "out"], "file.txt is not a folder"),
    ]
    (rundir / "file.txt").write_text("x")
    for args, msg in cases:
        p = setro(*args, check=False)
        assert p.returncode != 0 and msg in p.stderr, (args, p.stderr)
        assert "magic" not in p.stdout and "while executing" not in p.stderr, (args, p.stdout, p.stderr)
        print(f"views {' '.join(map(str, args[1:]))}: refused: {p.stderr.strip()}")
    assert not (rundir / "out").exists() and (rundir / "file.txt").read_text() == "x"
    assert digest(LEF) == before


def test_views_nokit(rundir):
    before = digest(LEF)
    env = dict(os.environ, PDK_ROOT=str(rundir / "nokit"))
    p = setro("views", CELL, "-outdir", rundir / "out", check=False, env=env)
    assert p.returncode != 0 and "nokit" in p.stderr
    assert not (rundir / "out").exists() and digest(LEF) == before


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

CASES = ROOT / "tests" / "cases" / CELL
BUILD = ROOT / "build" / "views" / CELL


def build_digests():
    return {p.name: digest(p) for p in sorted(BUILD.glob("*"))} if BUILD.is_dir() else None


def tech_variants(rundir):
    """The committed case (only the tech line changed to sky130A) and copies made
    here: a name just past ours, and no tech line at all."""
    text = (ROOT / "cells" / CELL / f"{CELL}.mag").read_text()
    assert text.splitlines()[1] == "tech ihp-sg13g2"
    assert (CASES / "tech_sky130A.mag").read_text() == text.replace("tech ihp-sg13g2\n", "tech sky130A\n", 1)
    out = {"tech sky130A (committed case)": CASES / "tech_sky130A.mag"}
    for name, new in (("tech ihp-sg13g2x", "tech ihp-sg13g2x\n"), ("no tech line", "")):
        p = rundir / f"{name.replace(' ', '_')}.mag"
        p.write_text(text.replace("tech ihp-sg13g2\n", new, 1))
        out[name] = p
    return out


def test_views_refuses_other_technology(rundir):
    lef, build = digest(LEF), build_digests()
    for why, mag in tech_variants(rundir).items():
        out = rundir / "out"
        p = setro("views", CELL, "-mag", mag, "-outdir", out, check=False)
        assert p.returncode != 0 and "ihp-sg13g2" in p.stderr and "Traceback" not in p.stderr, (why, p.stderr)
        assert not out.exists(), why
        print(f"layout with {why}: refused: {p.stderr.strip()}")
    # the review's sequence: no -outdir, which would replace build/views/CELL
    p = setro("views", CELL, "-mag", CASES / "tech_sky130A.mag", check=False)
    assert p.returncode != 0 and "sky130A" in p.stderr, p.stderr
    assert digest(LEF) == lef and build_digests() == build, "a refused layout changed the committed LEF or build/views"


def test_magic_script_refuses_other_technology(rundir, kit):
    """Belt and braces: the Magic script itself stops when Magic has loaded
    another technology (which it does for a .mag with another tech line)."""
    shutil.copy(CASES / "tech_sky130A.mag", rundir / f"{CELL}.mag")
    rc = kit / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    env = dict(os.environ, SETRO_CELL=CELL, SETRO_GDS="")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "tcl" / "magic" / "views.tcl")],
                       cwd=rundir, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = p.stdout + p.stderr
    assert "setro-views: tech sky130A" in log and "setro-views: error:" in log, log[-2000:]
    assert "setro-views: done" not in log and not (rundir / f"{CELL}.gds").exists()
    print("Magic script on the sky130A layout: stopped before writing anything")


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


def test_views_are_repeatable(views, rundir):
    """Two runs from the same .mag, a clock second apart: equal bytes."""
    names = [f"{CELL}.gds", f"{CELL}.lef", f"{CELL}.spice", f"{CELL}.pex.spice", f"{CELL}_stub.v"]
    time.sleep(1.1)   # a new second for Magic's clock stamps
    setro("views", CELL, "-outdir", rundir / "b")
    assert not differences(views, rundir / "b", names), differences(views, rundir / "b", names)
    stamps = gds_stamps((views / f"{CELL}.gds").read_bytes())
    assert len(stamps) == 2 and all(s1 == s2 for _, s1, s2 in stamps), stamps
    # ext2spice writes the capacitors in hash order; views sorts them
    caps = [l.split(" ", 1)[1] for l in (views / f"{CELL}.pex.spice").read_text().splitlines() if re.match(r"C\d+ ", l)]
    assert caps == sorted(caps) and len(caps) > 10
    # a damaged copy: one access-time byte (offset 34, BGNLIB) changed is a difference
    bad = rundir / "bad"
    shutil.copytree(views, bad)
    data = bytearray((bad / f"{CELL}.gds").read_bytes())
    data[34] ^= 1
    (bad / f"{CELL}.gds").write_bytes(bytes(data))
    assert differences(views, bad, names) == [f"{CELL}.gds"]
    print("views twice: byte-identical GDS, LEF and netlists; a GDS with one time-stamp byte changed: caught")


def test_kit_views_are_repeatable(peer_pex, rundir):
    peer = peer_pex.parent.name
    time.sleep(1.1)
    setro("views", "-kit", peer, "-outdir", rundir / "b")
    names = [f"{peer}.spice", f"{peer}.pex.spice"]
    assert not differences(peer_pex.parent, rundir / "b", names)


# --- provenance of the netlists -------------------------------------------------

def shown(path):
    """The path views writes: relative to the repo when inside it, else absolute."""
    p = Path(path).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def provenance_lines(netlist):
    return [l for l in netlist.read_text().splitlines() if l.startswith("* setro views:")]


def check_provenance(outdir, mag):
    want = f"* setro views: layout {shown(mag)} sha256 {digest(mag)} tech ihp-sg13g2"
    for name in (f"{CELL}.spice", f"{CELL}.pex.spice"):
        lines = (outdir / name).read_text().splitlines()
        assert lines[0].startswith("* NGSPICE file created from "), name
        assert lines[1] == want and provenance_lines(outdir / name) == [want], (name, lines[:3], want)


def test_views_provenance(views, rundir):
    check_provenance(views, ROOT / "cells" / CELL / f"{CELL}.mag")
    assert provenance_lines(views / f"{CELL}.pex.spice")[0].split()[4] == f"cells/{CELL}/{CELL}.mag"
    # a layout inside the repo (relative path) and one outside it (absolute path), different bytes
    case = CASES / "m1space_018.mag"
    setro("views", CELL, "-mag", case, "-outdir", rundir / "case")
    check_provenance(rundir / "case", case)
    other = Path(tempfile.mkdtemp(prefix="setro_views_")) / f"{CELL}.mag"
    try:
        shutil.copy(case, other)
        setro("views", CELL, "-mag", other, "-outdir", rundir / "outside")
        check_provenance(rundir / "outside", other)
        assert provenance_lines(rundir / "outside" / f"{CELL}.spice")[0].split()[4] == str(other.resolve())
    finally:
        shutil.rmtree(other.parent)
    assert digest(case) != digest(ROOT / "cells" / CELL / f"{CELL}.mag")
    # the check itself fails on a netlist whose hash is one digit off
    bad = rundir / "bad"
    shutil.copytree(views, bad)
    t = (bad / f"{CELL}.pex.spice").read_text()
    h = digest(ROOT / "cells" / CELL / f"{CELL}.mag")
    (bad / f"{CELL}.pex.spice").write_text(t.replace(h, h[:-1] + ("0" if h[-1] != "0" else "1")))
    with pytest.raises(AssertionError):
        check_provenance(bad, ROOT / "cells" / CELL / f"{CELL}.mag")
    print("provenance: committed, in-repo and outside layouts named with their sha256; a hash one digit off: caught")


def mini_repo(rundir):
    """setro.tcl, tcl/ and the cell folder copied into the run folder: a views
    run without -outdir there writes its own build/views, not the shared one."""
    repo = rundir / "repo"
    repo.mkdir()
    shutil.copy(ROOT / "setro.tcl", repo / "setro.tcl")
    shutil.copytree(ROOT / "tcl", repo / "tcl")
    shutil.copytree(ROOT / "cells" / CELL, repo / "cells" / CELL)
    return repo


def test_views_other_layout_without_outdir_warns(rundir):
    repo = mini_repo(rundir)
    lef = digest(repo / "cells" / CELL / f"{CELL}.lef")
    case = CASES / "m1space_018.mag"
    p = subprocess.run(["tclsh", str(repo / "setro.tcl"), "views", CELL, "-mag", str(case)],
                       cwd=repo, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert f"warning: build/views/{CELL} now holds an uncommitted layout" in p.stdout, p.stdout
    out = repo / "build" / "views" / CELL
    assert provenance_lines(out / f"{CELL}.pex.spice")[0].split()[6] == digest(case)
    assert digest(repo / "cells" / CELL / f"{CELL}.lef") == lef   # the committed LEF is not replaced
    p = subprocess.run(["tclsh", str(repo / "setro.tcl"), "views", CELL], cwd=repo, capture_output=True, text=True)
    assert p.returncode == 0 and "warning: build/views" not in p.stdout, p.stdout + p.stderr
    assert provenance_lines(out / f"{CELL}.pex.spice")[0].split()[6] == digest(repo / "cells" / CELL / f"{CELL}.mag")
    print("views -mag OTHER without -outdir: warns that build/views holds an uncommitted layout")


# --- the kit peer, extracted by the same Magic script ---------------------------

def peer_of():
    words = [l.split() for l in (ROOT / "cells" / CELL / "spec.tcl").read_text().splitlines()]
    peer = next(w[1] for w in words if w[:1] == ["kit_peer"])
    pins = next(" ".join(w) for w in words if w[:1] == ["kit_peer_pins"]).split("{")[1].split("}")[0].split()
    return peer, set(pins[1::2]) | {"VDD", "VSS"}


def subckt(text, cell):
    m = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    assert m, cell
    body = text[m.end():text.index(".ends", m.end())]
    return m.group(1).split(), [l for l in body.splitlines() if l.startswith(("X", "M"))]


def test_views_kit_peer(peer_pex, kit):
    peer, pins = peer_of()
    for name in (f"{peer}.pex.spice", f"{peer}.spice"):
        text = (peer_pex.parent / name).read_text()
        ports, devices = subckt(text, peer)
        assert set(ports) == pins, (name, ports, pins)
        gds = kit / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
        prov = provenance_lines(peer_pex.parent / name)
        assert len(prov) == 1 and prov[0].split()[4].endswith("/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
        assert prov[0].split()[5:] == ["sha256", digest(gds), "tech", "ihp-sg13g2"], prov
        # the same devices as the kit's own (unextracted) netlist of the cell
        kit_spice = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        _, kit_devices = subckt(kit_spice.read_text(), peer)
        assert len(devices) == len(kit_devices) > 0
    caps = re.findall(r"^C\d+ \S+ \S+ ([\d.]+)f", peer_pex.read_text(), re.M)
    assert len(caps) > 10, "the peer's parasitic netlist carries its wiring capacitance"
    print(f"views -kit {peer}: ports {sorted(pins)}, {len(devices)} devices, {len(caps)} capacitors")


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


@pytest.mark.parametrize("why", ["pin X renamed Z in the kit LEF", "an extra pin in the kit LEF"])
def test_views_kit_port_check(rundir, kit, why):
    peer, _ = peer_of()

    def edit(lef):
        i = lef.index(f"MACRO {peer}\n")
        j = lef.index(f"END {peer}\n", i)
        body = lef[i:j]
        body = (body.replace("  PIN X\n", "  PIN Z\n").replace("  END X\n", "  END Z\n") if "renamed" in why
                else body.replace("  PIN A\n", "  PIN B\n  END B\n  PIN A\n"))
        return lef[:i] + body + lef[j:]
    env = dict(os.environ, PDK_ROOT=str(fake_kit(rundir, kit, edit)))
    p = setro("views", "-kit", peer, "-outdir", rundir / "out", check=False, env=env)
    assert p.returncode != 0 and "ports" in p.stderr and "Traceback" not in p.stderr, p.stdout + p.stderr
    assert not (rundir / "out").exists()
    # views keeps a failed run's folder for its log; this one was made to fail
    m = re.search(r" in (\S+/run/views/kit_\S+)$", p.stdout, re.M)
    assert m, p.stdout
    shutil.rmtree(m.group(1))
    print(f"views -kit with {why}: caught: {p.stderr.strip()}")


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
