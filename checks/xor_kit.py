"""Gate: our cell must not be a kit cell. XOR of Activ, GatPoly and Metal1 drawing.

Usage: $PYTHON_EXE checks/xor_kit.py GDS TOPCELL
TOPCELL (flattened) is compared with every cell of the kit's sg13g2_stdcell.gds,
as drawn and mirrored in X, in Y and both; each is first moved so its prBoundary
starts at (0,0). A kit cell is equal when the XOR is empty on all three layers:
then the kit cell is named and the exit code is 1. Layers come from template.tcl.
"""
import os
import re
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    # exit 2 (cannot judge), not 1, which says a kit cell is equal
    print("xor_kit: error: no klayout.db module (set PYTHON_EXE)", file=sys.stderr)
    sys.exit(2)

ROOT = Path(__file__).resolve().parent.parent
KIT_GDS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENT = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def die(msg, code=2):
    print(f"xor_kit: error: {msg}", file=sys.stderr)
    sys.exit(code)


def template_layers():
    """layer_<name> entries of template.tcl -> (layer, datatype)."""
    t = ROOT / "template.tcl"
    if not t.is_file():
        die("no template.tcl (run `tclsh setro.tcl template`)")
    found = dict(re.findall(r"^set template\(layer_(\w+)\) (\d+/\d+)", t.read_text(), re.M))
    names = LAYERS + ("prBoundary",)
    if any(n not in found for n in names):
        die(f"template.tcl lacks layer_ entries for {names}")
    return {n: tuple(map(int, found[n].split("/"))) for n in names}


def read(path, what):
    """A Layout; a file that is not a layout (or a broken one) is bad input, not a crash."""
    ly = db.Layout()
    try:
        ly.read(str(path))
    except Exception as e:
        die(f"{what}cannot read layout {path}: {e}")
    return ly


def to_origin(box):
    return db.Trans(db.Vector(-box.left, -box.bottom))


def shapes(ly, cell, lay):
    """Flattened, merged regions of the compared layers, moved to the boundary origin."""
    bnd = db.Region(cell.begin_shapes_rec(ly.layer(*lay["prBoundary"])))
    if bnd.is_empty():
        return None
    move = to_origin(bnd.bbox())
    return {n: db.Region(cell.begin_shapes_rec(ly.layer(*lay[n]))).merged().transformed(move)
            for n in LAYERS}, bnd.transformed(move).bbox()


def equal(a, b):
    return all(a[n].bbox() == b[n].bbox() and (a[n] ^ b[n]).is_empty() for n in LAYERS)


def main():
    if len(sys.argv) != 3:
        die("usage: xor_kit.py GDS TOPCELL")
    gds, top = sys.argv[1], sys.argv[2]
    if not KIT_GDS.is_file():
        die(f"nokit: no {KIT_GDS}")
    if not Path(gds).is_file():
        die(f"no such GDS file '{gds}'")
    lay = template_layers()

    ours = read(gds, "")
    cell = ours.cell(top)
    if cell is None:
        die(f"no cell '{top}' in {gds} (top cells: {[c.name for c in ours.top_cells()]})")
    got = shapes(ours, cell, lay)
    if got is None:
        die(f"'{top}' has no prBoundary {lay['prBoundary']}: cannot align it")
    regs, box = got
    if all(r.is_empty() for r in regs.values()):
        die(f"'{top}' has no shapes on {', '.join(LAYERS)}")
    # Our cell in four orientations, each back at the origin of its boundary.
    variants = {}
    for name, rot in ORIENT.items():
        t = db.Trans(rot)
        move = to_origin(box.transformed(t)) * t
        variants[name] = {n: r.transformed(move) for n, r in regs.items()}

    kit = read(KIT_GDS, "nokit: ")
    if kit.dbu != ours.dbu:
        die(f"database unit {ours.dbu} differs from the kit's {kit.dbu}")
    kits = sorted(kit.top_cells(), key=lambda c: c.name)
    hits = []
    for i, kc in enumerate(kits, 1):
        k = shapes(kit, kc, lay)
        if k is None:
            die(f"nokit: kit cell {kc.name} has no prBoundary")
        hits += [(kc.name, o) for o, v in variants.items() if equal(v, k[0])]
    what = f"{top} against {len(kits)} kit cells x {len(ORIENT)} orientations " \
           f"on {', '.join(f'{n} %d/%d' % lay[n] for n in LAYERS)}"
    for name, o in hits:
        print(f"xor_kit: FAIL: {top} equals kit cell {name} ({o}): XOR empty on all layers")
    if hits:
        print(f"xor_kit: FAIL: compared {what}: {len(hits)} equal")
        sys.exit(1)
    print(f"xor_kit: pass: compared {what}: none equal")


if __name__ == "__main__":
    main()
