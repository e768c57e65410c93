"""checks/lvs.py: kit cells against their kit CDL match; damaged copies made
here (in the run folder) fail; a routed block with the kit CDL appended
matches and fails when miswired; a crashed KLayout is a failure.

Run with -s to see one line per damaged case.
"""
import os
import re
import shutil

import klayout.db as kdb
import pytest

import cellspec
from conftest import CELLS, FIRST, ROOT
from gatelib import (fake_klayout, kit_cell_gds, kit_subckt, label_points, mini_block,
                     run_check, write_block_cdl)
from signoff import record

GRID_UM = 0.005  # the drawing grid: the smallest change a layout can make to W


def lvs(gds, cdl, rundir, *extra, env=None, tag="lvs"):
    p = run_check("lvs", gds, cdl, "--run-dir", rundir / tag, *extra, env=env)
    print(p.out)
    return p


def reasons(out):
    return re.findall(r"^lvs: FAIL: (.*)$", out, re.M)


def caught(p, what, xref=True):
    """Failed; with xref, the .lvsdb cross-reference alone also caught it
    (not only the log's "Netlists don't match")."""
    assert p.returncode == 1 and "lvs: FAIL" in p.out and "lvs: PASS" not in p.out, f"{what}: not caught\n{p.out}"
    r = reasons(p.out)
    own = [x for x in r if not x.startswith("log")]
    if xref:
        assert any(x.startswith(("circuit", "sg13g2", "mini_block")) for x in own), f"{what}: xref saw nothing\n{p.out}"
    print(f"damaged: {what} -> LVS caught it: {'; '.join((own or r)[:2])}")


def passes(p, what):
    assert p.returncode == 0 and "lvs: PASS" in p.out, f"{what}: expected a match\n{p.out}"


def kit_pair(kit, rundir, cell):
    gds = kit_cell_gds(kit, cell, rundir / f"{cell}.gds")
    cdl = rundir / f"{cell}.cdl"
    cdl.write_text(kit_subckt(kit, cell))
    return gds, cdl


@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_a21oi_1"])
def test_kit_cell_matches(kit, rundir, cell):
    gds, cdl = kit_pair(kit, rundir, cell)
    p = lvs(gds, cdl, rundir)
    passes(p, cell)
    assert re.search(r"devices layout (\d+), schematic \1", p.out)


def test_swapped_inputs_fail(kit, rundir):
    """a21oi_1: Y = !(A1&A2 | B1); A1 and B1 swapped on every device line."""
    gds, cdl = kit_pair(kit, rundir, "sg13g2_a21oi_1")
    swap = {"A1": "B1", "B1": "A1"}
    lines = [re.sub(r"\b(A1|B1)\b", lambda m: swap[m.group(1)], ln) if ln.startswith("M") else ln
             for ln in cdl.read_text().splitlines()]
    assert lines != cdl.read_text().splitlines()
    bad = rundir / "a21oi_1_swapped.cdl"
    bad.write_text("\n".join(lines) + "\n")
    caught(lvs(gds, bad, rundir), "sg13g2_a21oi_1 CDL with inputs A1 and B1 swapped")


def scale_w(line, delta_um):
    """An M line with w changed by delta_um (written in um)."""
    def repl(m):
        v = float(m.group(1)) * {"n": 1e-3, "u": 1.0}[m.group(2)]
        return f"w={v + delta_um:.3f}u"
    return re.sub(r"\bw=([\d.]+)([nu])", repl, line, flags=re.I)


@pytest.mark.parametrize("delta", [GRID_UM, -GRID_UM], ids=["wider", "narrower"])
def test_width_changed_fails(kit, rundir, delta):
    """One grid step on one transistor's W: KLayout calls it "match with warning"."""
    gds, cdl = kit_pair(kit, rundir, "sg13g2_inv_1")
    lines = cdl.read_text().splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("MN0"))
    lines[i] = scale_w(lines[i], delta)
    bad = rundir / "inv_1_w.cdl"
    bad.write_text("\n".join(lines) + "\n")
    p = lvs(gds, bad, rundir)
    w = re.search(r"\bw=\S+", lines[i]).group(0)
    caught(p, f"sg13g2_inv_1 CDL with MN0 W {delta * 1000:+.0f} nm ({w})")


def test_missing_device_fails(kit, rundir):
    gds, cdl = kit_pair(kit, rundir, "sg13g2_inv_1")
    bad = rundir / "inv_1_no_mp0.cdl"
    bad.write_text("\n".join(ln for ln in cdl.read_text().splitlines() if not ln.startswith("MP0")) + "\n")
    caught(lvs(gds, bad, rundir), "sg13g2_inv_1 CDL without device MP0")


def test_extra_device_fails(kit, rundir):
    gds, cdl = kit_pair(kit, rundir, "sg13g2_inv_1")
    lines = cdl.read_text().splitlines()
    mp0 = next(ln for ln in lines if ln.startswith("MP0"))
    lines.insert(lines.index(mp0) + 1, mp0.replace("MP0", "MP9", 1))
    bad = rundir / "inv_1_extra.cdl"
    bad.write_text("\n".join(lines) + "\n")
    caught(lvs(gds, bad, rundir), "sg13g2_inv_1 CDL with a second PMOS in parallel (MP9)")


def test_pin_contact_deleted_fails(kit, rundir):
    """inv_1 with the Cont under its A pin (Metal1 to GatPoly) deleted: the pin
    is left on a Metal1 island, the gate floats."""
    gds, cdl = kit_pair(kit, rundir, "sg13g2_inv_1")
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.top_cell()
    at = label_points(ly, c)["A"]
    pin = next(s.polygon for s in c.shapes(ly.layer(8, 0)).each() if s.polygon.inside(at))
    cont = c.shapes(ly.layer(6, 0))
    hits = [s for s in cont.each() if s.polygon.bbox().overlaps(pin.bbox())]
    boxes = {str(s.polygon.bbox()) for s in hits}  # the kit GDS may hold a shape twice
    poly = kdb.Region(c.begin_shapes_rec(ly.layer(5, 0)))
    assert hits and all(not (kdb.Region(s.polygon) & poly).is_empty() for s in hits), "A pin contact not on poly"
    assert len(boxes) == 1, f"expected the A pin's only contact, found {boxes}"
    for s in hits:
        cont.erase(s)
    bad = rundir / "inv_1_no_pin_cont.gds"
    ly.write(str(bad))
    p = lvs(bad, cdl, rundir)
    caught(p, f"sg13g2_inv_1 GDS with the A pin's only Cont {boxes.pop()} (on GatPoly) deleted")


def test_block_with_kit_cdl_matches(kit, rundir):
    """A routed block (hierarchy, Metal2 wiring, the kit CDL appended) matches."""
    gds, cdl, _ = mini_block(kit, rundir, "mini_block", None, "sg13g2_dlygate4sd2_1", ["A"], ["X"])
    passes(lvs(gds, cdl, rundir, "--topcell", "mini_block"), "kit mini block")


def test_block_miswired_fails(kit, rundir):
    gds, cdl, block = mini_block(kit, rundir, "mini_block", None, "sg13g2_dlygate4sd2_1", ["A"], ["X"])
    bad_block = block.replace("X2 out n2 ", "X2 out n1 ")
    assert bad_block != block
    bad = rundir / "mini_block_bad.cdl"
    write_block_cdl(bad, bad_block, (kit / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl").read_text())
    caught(lvs(gds, bad, rundir, "--topcell", "mini_block"),
           "block CDL with the last inverter on n1 instead of the delay cell's output")


def test_block_multi_input_cell(kit, rundir):
    """The mini block around a cell of three inputs (a21oi_1, Y = !(A1&A2 | B1)): the
    first input in the chain, the others top pins. It matches; with the top pins of
    A2 and B1 swapped in the block CDL it must fail."""
    gds, cdl, block = mini_block(kit, rundir, "mini_block", None, "sg13g2_a21oi_1", ["A1", "A2", "B1"], ["Y"])
    passes(lvs(gds, cdl, rundir, "--topcell", "mini_block"), "mini block with a21oi_1")
    x1 = next(ln for ln in block.splitlines() if ln.startswith("X1 "))
    swapped = re.sub(r"\bmid_(A2|B1)\b", lambda m: "mid_" + {"A2": "B1", "B1": "A2"}[m.group(1)], x1)
    assert swapped != x1
    bad = rundir / "mini_block_swapped.cdl"
    write_block_cdl(bad, block.replace(x1, swapped), (kit / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl").read_text())
    caught(lvs(gds, bad, rundir, "--topcell", "mini_block", tag="lvs_swapped"),
           "block CDL with the a21oi_1 inputs A2 and B1 swapped at the top pins")


def test_klayout_crash_fails(kit, rundir):
    """KLayout finishes the compare (reports say match) and then dies."""
    gds, cdl = kit_pair(kit, rundir, "sg13g2_inv_1")
    env = fake_klayout(rundir / "bin", '"$REAL" "$@"\nexit 139')
    caught(lvs(gds, cdl, rundir, env=env), "KLayout exits 139 after writing matching reports", xref=False)


def test_no_reports_fails(kit, rundir):
    gds, cdl = kit_pair(kit, rundir, "sg13g2_inv_1")
    caught(lvs(gds, cdl, rundir, env=fake_klayout(rundir / "bin", "exit 0")),
           "KLayout exits 0 and writes no report", xref=False)


def test_bad_input(kit, rundir):
    gds, cdl = kit_pair(kit, rundir, "sg13g2_inv_1")
    p = run_check("lvs", gds, cdl, "--run-dir", rundir / "a", env=dict(os.environ, PDK_ROOT=str(rundir / "x")))
    assert p.returncode != 0 and "nokit" in p.out, p.out
    p = run_check("lvs", gds, rundir / "missing.cdl", "--run-dir", rundir / "b")
    assert p.returncode == 2 and "not found" in p.out, p.out
    other = rundir / "other.cdl"
    other.write_text(kit_subckt(kit, "sg13g2_a21oi_1"))
    p = run_check("lvs", gds, other, "--run-dir", rundir / "c")
    assert p.returncode == 2 and "no .SUBCKT sg13g2_inv_1" in p.out, p.out


@pytest.mark.parametrize("cell", CELLS)
def test_our_cell_matches(root, views_of, rundir, cell):
    p = lvs(views_of(cell) / f"{cell}.gds", root / "cells" / cell / f"{cell}.cdl", rundir)
    passes(p, cell)
    n = re.search(r"devices layout (\d+), schematic \1$", p.out, re.M)
    assert n, p.out
    record(cell, "lvs", f"match, {n.group(1)} devices")


@pytest.mark.parametrize("cell", CELLS)
def test_our_cell_in_block_matches(root, kit, views_of, rundir, cell):
    """Our cell inside the routed mini block, our CDL appended after the kit's:
    its first input and output in the chain, its other pins top pins of the block."""
    our_cdl = root / "cells" / cell / f"{cell}.cdl"
    gds, cdl, _ = mini_block(kit, rundir, "mini_block", views_of(cell) / f"{cell}.gds", cell,
                             cellspec.inputs(cell), cellspec.outputs(cell), [our_cdl], cellspec.supplies(cell))
    passes(lvs(gds, cdl, rundir, "--topcell", "mini_block"), f"mini block with {cell}")


# Pin names must match exactly. KLayout's CDL reader upper-cases schematic
# names, while the layout side of the .lvsdb keeps the label's case (measured:
# a label "a" gives the layout pin "a", paired as a Match with schematic "A").

def relabel(gds, out, old, new):
    """A copy of gds with every text `old` (any layer, any cell) renamed `new`."""
    ly = kdb.Layout()
    ly.read(str(gds))
    n = 0
    for c in ly.each_cell():
        for li in ly.layer_indexes():
            for s in c.shapes(li).each():
                if s.is_text() and s.text_string == old:
                    s.text_string = new
                    n += 1
    assert n, f"no text {old} in {gds}"
    ly.write(str(out))
    return out


def names_pin(p, layout_pin, schematic_pin):
    assert re.search(rf"^lvs: FAIL: .*layout pin {re.escape(layout_pin)} paired with schematic pin "
                     rf"{re.escape(schematic_pin)}:", p.out, re.M), f"no line naming the pin\n{p.out}"


def test_kit_pin_label_case_fails(kit, rundir):
    """inv_1 with its A label written as `a`: KLayout pairs it with A as a match."""
    gds, cdl = kit_pair(kit, rundir, "sg13g2_inv_1")
    bad = relabel(gds, rundir / "inv_1_pin_a.gds", "A", "a")
    p = lvs(bad, cdl, rundir)
    caught(p, "sg13g2_inv_1 GDS with its A label written as a")
    names_pin(p, "a", "A")


@pytest.mark.parametrize("cell", FIRST)
def test_our_cell_pin_label_case_fails(root, views_of, rundir, cell):
    """Our cell with its first input's label in the other case (its own
    damaged copies in tests/cases/ may do the same by hand in the .mag)."""
    pin = cellspec.inputs(cell)[0]
    bad = relabel(views_of(cell) / f"{cell}.gds", rundir / f"{cell}_case.gds", pin, pin.swapcase())
    p = lvs(bad, root / "cells" / cell / f"{cell}.cdl", rundir)
    caught(p, f"{cell} GDS with its {pin} label written as {pin.swapcase()}")
    names_pin(p, pin.swapcase(), pin)


def test_kit_pin_schematic_case_fails(kit, rundir):
    """The other side: the CDL spells the port `a`, the layout label is A."""
    gds, cdl = kit_pair(kit, rundir, "sg13g2_inv_1")
    bad = rundir / "inv_1_port_a.cdl"
    bad.write_text(re.sub(r"\bA\b", "a", cdl.read_text()))
    assert bad.read_text() != cdl.read_text()
    p = lvs(gds, bad, rundir)
    caught(p, "sg13g2_inv_1 CDL with its port A written as a")
    names_pin(p, "A", "a")


def test_block_top_pin_case_fails(kit, rundir):
    """A routed block (kit CDL appended, as with write_cdl): the block's `in`
    label written IN fails, where test_block_with_kit_cdl_matches passes."""
    gds, cdl, _ = mini_block(kit, rundir, "mini_block", None, "sg13g2_dlygate4sd2_1", ["A"], ["X"])
    bad = relabel(gds, rundir / "mini_block_IN.gds", "in", "IN")
    p = lvs(bad, cdl, rundir, "--topcell", "mini_block")
    caught(p, "mini block with its top label in written as IN")
    names_pin(p, "IN", "in")


# The interface: a library cell's .SUBCKT ports in the order of its spec's pins
# (KLayout pairs pins by net, so an order change alone passes its compare).

def exchanged_cdl(root, cell, out):
    """The cell's CDL with its first two ports exchanged on the .SUBCKT line, the body as it is."""
    text = (root / "cells" / cell / f"{cell}.cdl").read_text()
    head = re.search(rf"^\.SUBCKT {cell} (\S+) (\S+) ", text, re.M | re.I)
    a, b = head.group(1), head.group(2)
    out.write_text(text[:head.start(1)] + f"{b} {a}" + text[head.end(2):])
    return out, a, b


@pytest.mark.parametrize("cell", FIRST)
def test_our_cell_ports_exchanged_in_block_fails(root, kit, views_of, rundir, cell):
    """The mini block around our cell with our CDL appended, its .SUBCKT ports exchanged:
    the block's nets still match, the cell's interface does not."""
    bad, a, b = exchanged_cdl(root, cell, rundir / f"{cell}_exchanged.cdl")
    gds, cdl, _ = mini_block(kit, rundir, "mini_block", views_of(cell) / f"{cell}.gds", cell,
                             cellspec.inputs(cell), cellspec.outputs(cell), [bad], cellspec.supplies(cell))
    p = lvs(gds, cdl, rundir, "--topcell", "mini_block")
    caught(p, f"mini block with {cell}'s CDL, ports {a} and {b} exchanged")
    assert re.search(rf"^lvs: FAIL: circuit {cell}: \.SUBCKT port order {b} {a} ", p.out, re.M), p.out
    assert "Netlists don't match" not in p.out, "the order check alone must catch it"


@pytest.mark.parametrize("cell", FIRST)
def test_port_order_each_kind(root, rundir, cell):
    """Each way a .SUBCKT line can leave the order, one port at a time, the rest in place:
    a port missing, one extra, one renamed, a second definition off; the cell's own passes;
    a cell that is not in the library is not held to an order."""
    import lvs as gate
    text = (root / "cells" / cell / f"{cell}.cdl").read_text()
    head = re.search(rf"^\.SUBCKT {cell} .*$", text, re.M).group(0)
    names = head.split()[2:]
    assert not gate.order_reasons(root / "cells" / cell / f"{cell}.cdl")
    kinds = {
        "missing": " ".join(head.split()[:2] + names[:-1]),
        "extra": head + " EXTRA",
        "renamed": " ".join(head.split()[:2] + names[:-1] + [names[-1].lower()]),
    }
    for kind, line in kinds.items():
        f = rundir / f"{kind}.cdl"
        f.write_text(text.replace(head, line))
        r = gate.order_reasons(f)
        assert len(r) == 1 and r[0].startswith(f"circuit {cell}: .SUBCKT port order "), (kind, r)
        print(f"{cell}: .SUBCKT with a port {kind} -> {r[0]}")
    f = rundir / "twice.cdl"
    f.write_text(text + "\n" + text.replace(head, kinds["missing"]))
    assert len(gate.order_reasons(f)) == 1
    f = rundir / "other.cdl"
    f.write_text(text.replace(f".SUBCKT {cell} ", ".SUBCKT not_a_cell_of_ours "))
    assert not gate.order_reasons(f)


def test_port_order_unreadable_spec_fails(root, views_of, rundir, monkeypatch):
    """A cell whose spec does not read: no order to hold, so the gate cannot run and fails."""
    import lvs as gate
    cell = CELLS[0] if CELLS else pytest.fail("no cell under cells/")
    cells_dir = rundir / "cells"
    (cells_dir / cell).mkdir(parents=True)
    for f in (root / "cells" / cell).iterdir():
        shutil.copy(f, cells_dir / cell / f.name)
    (cells_dir / cell / "spec.tcl").write_text("return {pins {A {dir input\n")
    monkeypatch.setattr(cellspec, "CELLS_DIR", cells_dir)
    cellspec.load.cache_clear()
    try:
        with pytest.raises(cellspec.SpecError):
            gate.order_reasons(cells_dir / cell / f"{cell}.cdl")
        with pytest.raises(SystemExit) as e:
            gate.main([str(views_of(cell) / f"{cell}.gds"), str(cells_dir / cell / f"{cell}.cdl"),
                       "--run-dir", str(rundir / "r")])
        assert e.value.code == 2
    finally:
        cellspec.load.cache_clear()


# --- recorded reports: the gate's reading of a run, one KLayout run ----------------
# A clean match of the first cell (its views against its schematic), run once per session
# by checks/lvs.py; the cases below are made from its .lvsdb and log here: one item of the
# cross-reference off, or a report broken.


@pytest.fixture(scope="session")
def recorded(tmp_path_factory):
    """{cell, log, lvsdb, cdl} of one clean LVS run of the first cell, its reports kept."""
    assert CELLS, "no cell under cells/"
    cell = CELLS[0]
    gds = ROOT / "build" / "views" / cell / f"{cell}.gds"
    assert gds.is_file(), "no build/views: run `make views`"
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    d = tmp_path_factory.mktemp("lvs_recorded") / "run"
    p = run_check("lvs", gds, cdl, "--topcell", cell, "--run-dir", d)
    assert p.returncode == 0 and "lvs: PASS" in p.out, f"the recorded run is no clean match:\n{p.out}"
    base = gds.name.split(".")[0]
    return {"cell": cell, "log": d / f"{base}.log", "lvsdb": d / f"{base}.lvsdb", "cdl": cdl}


def judge_recorded(rundir, rec, log=None, lvsdb=None, rc=0):
    """lvs.judge_run on the recorded reports, the log's and/or the .lvsdb's text replaced
    (a str; None: the recorded one; False: the file removed)."""
    import lvs as gate
    files = {}
    for key, text in (("log", log), ("lvsdb", lvsdb)):
        f = rundir / rec[key].name
        if text is None:
            shutil.copy(rec[key], f)
        elif text is not False:
            f.write_text(text)
        files[key] = f
    return gate.judge_run(files["log"], files["lvsdb"], rc, rec["cell"], rec["cdl"])


def xref_status(text, key, status):
    """The recorded .lvsdb with the status of the first pair of KEY (D device, P pin, N net;
    X the circuit) in the cross-reference set to STATUS (1 match, W match with warning, 0
    mismatch, X no match)."""
    i = text.index("\nZ(")
    head, xref = text[:i], text[i:]
    if key == "X":
        new = re.sub(r"^( X\(\S+ \S+ )1$", rf"\g<1>{status}", xref, count=1, flags=re.M)
    else:
        new = re.sub(rf"^(   {key}\(\S+ \S+ )1\)$", rf"\g<1>{status})", xref, count=1, flags=re.M)
    assert new != xref, f"no matching {key} pair in the recorded cross-reference"
    return head + new


def test_recorded_match_passes(rundir, recorded):
    reasons, nl, ns = judge_recorded(rundir, recorded)
    assert reasons == [] and nl == ns and nl > 1, (reasons, nl, ns)


ONE_OFF = [("device_warning", "D", "W", "match with warning"), ("device_mismatch", "D", "0", ": mismatch"),
           ("pin_mismatch", "P", "0", ": mismatch"), ("net_mismatch", "N", "0", ": mismatch"),
           ("circuit_no_match", "X", "X", ": no match")]


@pytest.mark.parametrize("why,key,status,words", ONE_OFF, ids=[o[0] for o in ONE_OFF])
def test_recorded_one_item_off_fails(rundir, recorded, why, key, status, words):
    """One device (of the cell's), one pin, one net or the circuit off in the cross-reference, all
    else an exact match and the log saying match (as with a width one grid step off, which
    KLayout may report as a device "match with warning" alone): one reason, naming it."""
    reasons, _, _ = judge_recorded(rundir, recorded, lvsdb=xref_status(recorded["lvsdb"].read_text(), key, status))
    assert len(reasons) == 1 and words in reasons[0], f"{why}: not caught as one reason with '{words}': {reasons}"
    print(f"{why}: {reasons[0]}")


def cut_pairs(text, key):
    """The recorded .lvsdb with the cross-reference's pairs of KEY removed (all, or the first with 'one')."""
    i = text.index("\nZ(")
    lines = text[i:].splitlines()
    k, one = key[0], key.endswith("one")
    drop = [j for j, ln in enumerate(lines) if ln.startswith(f"   {k}(")][:1 if one else None]
    assert drop
    return text[:i] + "\n".join(ln for j, ln in enumerate(lines) if j not in drop) + "\n"


def broken(kind, rec):
    """(log, lvsdb) texts of a broken report (see judge_recorded)."""
    log, db = rec["log"].read_text(), rec["lvsdb"].read_text()
    return {
        "log_missing": (False, None), "log_empty": ("", None),
        "log_cut_before_its_end": (log[:log.index("LVS Total Run time")], None),
        "log_without_the_compare": ("\n".join(log.splitlines()[:2]) + "\n", None),
        "log_says_no_match": (log.replace("INFO : Congratulations! Netlists match.", "ERROR : Netlists don't match"), None),
        "lvsdb_missing": (None, False), "lvsdb_empty": (None, ""), "lvsdb_cut_in_half": (None, db[:len(db) // 2]),
        "lvsdb_garbled": (None, db.replace("J(", "J((", 1)),
        "lvsdb_without_its_cross_reference": (None, db[:db.index("\nZ(") + 1]),
        "lvsdb_cross_reference_empty": (None, db[:db.index("\nZ(") + 1] + "Z(\n)\n"),
        "lvsdb_without_device_pairs": (None, cut_pairs(db, "D")),
        "lvsdb_without_pin_pairs": (None, cut_pairs(db, "P")),
        "lvsdb_without_net_pairs": (None, cut_pairs(db, "N")),
        "lvsdb_one_device_pair_left_out": (None, cut_pairs(db, "D one")),
    }[kind]


BROKEN = ["log_missing", "log_empty", "log_cut_before_its_end", "log_without_the_compare", "log_says_no_match",
          "lvsdb_missing", "lvsdb_empty", "lvsdb_cut_in_half", "lvsdb_garbled", "lvsdb_without_its_cross_reference",
          "lvsdb_cross_reference_empty", "lvsdb_without_device_pairs", "lvsdb_without_pin_pairs",
          "lvsdb_without_net_pairs", "lvsdb_one_device_pair_left_out"]


@pytest.mark.parametrize("kind", BROKEN)
def test_recorded_broken_report_fails(rundir, recorded, kind):
    """A report removed, emptied, cut short, garbled or without the section the gate reads:
    a reason that says so, never a pass."""
    log, db = broken(kind, recorded)
    reasons, _, _ = judge_recorded(rundir, recorded, log=log, lvsdb=db)
    assert reasons, f"{kind}: passed"
    print(f"{kind}: {'; '.join(reasons)[:200]}")


def test_recorded_clean_reports_after_a_crash_fails(rundir, recorded):
    """run_lvs.py exiting non-zero after writing reports that read as a match: a failure."""
    reasons, _, _ = judge_recorded(rundir, recorded, rc=139)
    assert len(reasons) == 1 and reasons[0].startswith("run_lvs.py exit 139"), reasons


def test_no_klayout_on_path_fails(rundir):
    """klayout missing from PATH (the kit's run_lvs.py runs it): refused before any run."""
    assert CELLS, "no cell under cells/"
    cell = CELLS[0]
    gds = ROOT / "build" / "views" / cell / f"{cell}.gds"
    assert gds.is_file(), "no build/views: run `make views`"
    b = rundir / "bin"
    b.mkdir()
    env = dict(os.environ, PATH=str(b))
    p = run_check("lvs", gds, ROOT / "cells" / cell / f"{cell}.cdl", "--run-dir", rundir / "r", env=env)
    assert p.returncode == 2 and "klayout is not on PATH" in p.out and "lvs: PASS" not in p.out, p.out
    assert not (rundir / "r").exists()
