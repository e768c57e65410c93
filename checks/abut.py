#!/usr/bin/env python3
"""Abutment test layout: our cell between kit cells, two rows sharing VDD.

    $PYTHON_EXE checks/abut.py OUR.gds CELL --out OUT.gds --top TOP
                                [--kit-cells sg13g2_inv_1,sg13g2_dlygate4sd2_1,sg13g2_nand2_1]

Row 0 (R0):   K0 K1 K2 | C C C' C | K0 K1 K2
Row 1 (flipped in Y, on top, its VDD rail on row 0's VDD rail):
              K2 K0 K1 | C C C' C | K1 K2 K0
C is CELL, C' CELL mirrored in X (FN; in row 1 the mirrored cell is S), so
our cell meets itself right-to-left, right-to-right and left-to-left, and
meets kit cells on both of its sides. Every cell sits on the site grid with
no gap: widths and placement come from each cell's prBoundary (189/4), site
width and row height from template.tcl (checked against the kit LEF's SITE
CoreSite). Kit cells are read from
the kit GDS ($PDK_ROOT) at run time into the output layout; nothing of the
kit is written anywhere but OUT.gds.

CELL may itself be a kit cell with OUR.gds the kit GDS (a kit-only array).
Exit 2 with a clear message on bad input or no kit; OUT is written to a
temporary file and renamed into place.
"""
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, GateError, die, kit_file  # noqa: E402

TOOL = "abut"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_dlygate4sd2_1", "sg13g2_nand2_1"]
PR_BOUNDARY = (189, 4)


def kit_site():
    """(site width, row height) in um: template.tcl's values, which must agree
    with SITE CoreSite in the kit LEF (the LEF alone if there is no template)."""
    text = kit_file(KIT_LEF).read_text(errors="replace")
    m = re.search(r"^\s*SITE\s+CoreSite\b(.*?)^\s*END\s+CoreSite", text, re.S | re.M)
    s = m and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not s:
        raise GateError("nokit: no SITE CoreSite SIZE in the kit LEF")
    lef = float(s.group(1)), float(s.group(2))
    tpl = ROOT / "template.tcl"
    if not tpl.is_file():
        return lef
    t = tpl.read_text(errors="replace")
    val = [re.search(rf"^\s*set\s+template\({k}\)\s+([\d.]+)", t, re.M) for k in ("site_width", "row_height")]
    if not all(val):
        raise GateError("template.tcl has no template(site_width) / template(row_height)")
    got = float(val[0].group(1)), float(val[1].group(1))
    if any(abs(a - b) > 1e-9 for a, b in zip(got, lef)):
        raise GateError(f"template.tcl site {got[0]:g} x {got[1]:g} differs from the kit LEF "
                        f"CoreSite {lef[0]:g} x {lef[1]:g}: remake it (tclsh setro.tcl template)")
    return got


def read_layout(path):
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except Exception as e:
        raise GateError(f"cannot read layout {path}: {e}")
    return ly


def boundary(ly, cell, site_w, row_h):
    """prBoundary box of a cell (dbu of ly), checked against the site grid."""
    li = ly.find_layer(*PR_BOUNDARY)
    box = cell.bbox_per_layer(li) if li is not None else None
    if box is None or box.empty():
        raise GateError(f"cell {cell.name} has no prBoundary {PR_BOUNDARY[0]}/{PR_BOUNDARY[1]}")
    sw, rh = round(site_w / ly.dbu), round(row_h / ly.dbu)
    if box.height() != rh:
        raise GateError(f"cell {cell.name}: prBoundary height {box.height() * ly.dbu:g} um, "
                        f"not the row height {row_h:g} um")
    if box.width() % sw:
        raise GateError(f"cell {cell.name}: prBoundary width {box.width() * ly.dbu:g} um "
                        f"is not a multiple of the site width {site_w:g} um")
    return box


def build(our_gds, cell, out, top, kit_cells):
    import klayout.db as kdb

    site_w, row_h = kit_site()
    kit = read_layout(kit_file(KIT_GDS))
    ours = read_layout(our_gds)
    if not ours.has_cell(cell):
        raise GateError(f"cell {cell} not in {our_gds}")
    for k in kit_cells:
        if not kit.has_cell(k):
            raise GateError(f"kit cell {k} not in the kit GDS")
    if abs(ours.dbu - kit.dbu) > 1e-12:
        raise GateError(f"{our_gds} has dbu {ours.dbu}, the kit {kit.dbu}")
    if top in kit_cells + [cell]:
        raise GateError(f"top cell name {top} is taken by a placed cell")

    ly = kdb.Layout()
    ly.dbu = kit.dbu
    masters = {}

    def master(src, name):
        if name not in masters:
            c = ly.create_cell(name)
            c.copy_tree(src.cell(name))
            masters[name] = (c, boundary(ly, c, site_w, row_h))
        return masters[name]

    master(ours, cell)
    for k in kit_cells:
        master(kit, k)
    topc = ly.create_cell(top)
    H = round(row_h / ly.dbu)
    rows = [
        (False, kit_cells + [cell, cell, "~" + cell, cell] + kit_cells),
        (True, [kit_cells[-1]] + kit_cells[:-1] + [cell, cell, "~" + cell, cell]
         + kit_cells[1:] + kit_cells[:1]),
    ]
    placed = []
    for flip_y, names in rows:
        x = 0
        for entry in names:
            flip_x = entry.startswith("~")
            c, box = masters[entry.lstrip("~")]
            w, l, b = box.width(), box.left, box.bottom
            dx = x + l + w if flip_x else x - l
            dy = 2 * H + b if flip_y else -b
            rot = {(False, False): kdb.Trans.R0, (True, False): kdb.Trans.M90,
                   (False, True): kdb.Trans.M0, (True, True): kdb.Trans.R180}[(flip_x, flip_y)]
            topc.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(rot, dx, dy)))
            orient = {(False, False): "N", (True, False): "FN", (False, True): "FS", (True, True): "S"}
            placed.append(f"{c.name}:{orient[(flip_x, flip_y)]}@{x * ly.dbu:g}")
            x += w
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + f".tmp{os.getpid()}")
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    ly.write(str(tmp), opt)
    os.replace(tmp, out)
    return placed, site_w, row_h


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("gds", help="GDS holding our cell")
    ap.add_argument("cell", help="our cell's name in that GDS")
    ap.add_argument("--out", required=True, help="output GDS")
    ap.add_argument("--top", required=True, help="top cell name of the output")
    ap.add_argument("--kit-cells", default=",".join(KIT_CELLS),
                    help=f"comma-separated kit neighbours (default {','.join(KIT_CELLS)})")
    a = ap.parse_args(argv)
    kit_cells = [k for k in a.kit_cells.split(",") if k]
    try:
        if not kit_cells:
            raise GateError("--kit-cells is empty")
        if not Path(a.gds).is_file():
            raise GateError(f"layout {a.gds} not found")
        placed, sw, rh = build(a.gds, a.cell, a.out, a.top, kit_cells)
    except GateError as e:
        die(TOOL, str(e))
    half = len(placed) // 2
    print(f"abut: {a.out}: top {a.top}, site {sw:g} x {rh:g} um, 2 rows sharing VDD")
    print("  row 0: " + " ".join(placed[:half]))
    print("  row 1: " + " ".join(placed[half:]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
