#!/usr/bin/env python3
"""Row frame of a cell against template.tcl (the kit's measured row rules).

    $PYTHON_EXE checks/framecheck.py CELL.gds CELL

Passes (exit 0) when the prBoundary is (0,0)-(W,row height) with W on the
site, both Metal1 rails and their Metal1.pin shapes span the width at the
template's y, the tap Activ strips span the width, NWell and pSD cover the
template's bands with the template's overhang, nothing of Activ, GatPoly or
Metal1 lies past the side edges, and none of them (rails aside) comes closer
to the side edges than half its spacing rule would allow a kit neighbour.
Exit 1 on a miss (a cell without a prBoundary, e.g. one of another process,
is a miss), 2 on bad input (no such file or cell, not a layout, no
template.tcl).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import GateError, die, read_layout, template, verdict  # noqa: E402

TOOL = "framecheck"
ROOT = Path(__file__).resolve().parent.parent
# Half the kit's spacing rules (Act.b 0.21, Gat.b 0.18, M1.b 0.18), in um:
# a shape closer to the side than this could violate against a kit neighbour.
HALF_SPACE = {"layer_Activ": 0.105, "layer_GatPoly": 0.09, "layer_Metal1": 0.09}
TEMPLATE_KEYS = ("site_width", "row_height", "rail_width", "vss_rail_y", "vdd_rail_y",
                 "ptap_activ_y", "ntap_activ_y", "nwell_y", "nwell_overhang", "psd_ptap_y",
                 "psd_pmos_y", "psd_overhang", "layer_prBoundary", "layer_Metal1_pin",
                 "layer_NWell", "layer_pSD", *HALF_SPACE)


def read_template():
    try:
        t = template()
    except OSError as e:
        raise GateError(f"cannot read template.tcl: {e} (tclsh setro.tcl template)")
    missing = [k for k in TEMPLATE_KEYS if k not in t]
    if missing:
        raise GateError(f"template.tcl lacks {', '.join(missing)} (tclsh setro.tcl template)")
    return t


def check(gds, cell):
    t = read_template()
    ly = read_layout(gds)  # says so when there is no klayout module
    import klayout.db as db

    top = ly.cell(cell)
    if top is None:
        tops = ", ".join(c.name for c in ly.top_cells()) or "none"
        raise GateError(f"no cell {cell} in {gds} (top cells: {tops})")
    um = lambda v: round(float(v) / ly.dbu)  # noqa: E731

    def region(key):
        a, b = (int(v) for v in t[key].split("/"))
        return db.Region(top.begin_shapes_rec(ly.layer(a, b))).merged()

    errors = []
    if region("layer_prBoundary").is_empty():
        # Nothing to measure the frame against (an empty cell, another process's layers).
        return [f"{cell} has no prBoundary {t['layer_prBoundary']}: no row frame to check"]
    bnd = region("layer_prBoundary").bbox()
    w, h = bnd.width(), bnd.height()
    if bnd.left != 0 or bnd.bottom != 0 or h != um(t["row_height"]) or w % um(t["site_width"]):
        errors.append(f"prBoundary {bnd} is not (0,0)-(n*{t['site_width']},{t['row_height']})")

    def covers(key, y, what, x0=0, x1=None):
        band = db.Region(db.Box(x0, um(y[0]), w if x1 is None else x1, um(y[1])))
        if not (band - region(key)).is_empty():
            errors.append(f"{what}: {t[key]} does not cover x {x0 * ly.dbu:g}..{(w if x1 is None else x1) * ly.dbu:g}, y {y[0]}..{y[1]}")

    for rail in ("vss_rail_y", "vdd_rail_y"):
        covers("layer_Metal1", t[rail], f"{rail[:3].upper()} rail")
        covers("layer_Metal1_pin", t[rail], f"{rail[:3].upper()} rail pin")
        # A rail wider than the template covers the band just past one of its edges
        # (inside the row, or outside it, where the next row's rail lies).
        y0, y1 = um(t[rail][0]), um(t[rail][1])
        for edge in (db.Box(0, y1, w, y1 + 1), db.Box(0, y0 - 1, w, y0)):
            if (db.Region(edge) - region("layer_Metal1")).is_empty():
                errors.append(f"{rail[:3].upper()} rail wider than {t['rail_width']}")
                break
    covers("layer_Activ", t["ptap_activ_y"], "ptap strip")
    covers("layer_Activ", t["ntap_activ_y"], "ntap strip")
    ov = um(t["nwell_overhang"])
    covers("layer_NWell", t["nwell_y"], "NWell", -ov, w + ov)
    ps = um(t["psd_overhang"])
    covers("layer_pSD", t["psd_ptap_y"], "pSD (ptap)", -ps, w + ps)
    covers("layer_pSD", t["psd_pmos_y"], "pSD (PMOS)", -ps, w + ps)

    # Nothing is drawn past the sides: that is the neighbour's place (rails and taps end there).
    for key in HALF_SPACE:
        past = region(key) - db.Region(db.Box(0, -10 * h, w, 11 * h))
        if not past.is_empty():
            errors.append(f"{key[6:]} beyond a side edge at {past.bbox()}")

    # Inside the row, away from the rails and taps, shapes keep off the sides.
    inner = db.Region(db.Box(0, um(t["vss_rail_y"][1]), w, um(t["vdd_rail_y"][0])))
    for key, half in HALF_SPACE.items():
        sides = db.Region(db.Box(-ov, -ov, um(half), h + ov)) + db.Region(db.Box(w - um(half), -ov, w + ov, h + ov))
        hit = region(key) & inner & sides
        if key == "layer_Activ":
            # tap strips run edge to edge by design
            hit -= db.Region(db.Box(0, um(t["ptap_activ_y"][0]), w, um(t["ptap_activ_y"][1])))
            hit -= db.Region(db.Box(0, um(t["ntap_activ_y"][0]), w, um(t["ntap_activ_y"][1])))
        if not hit.is_empty():
            errors.append(f"{key[6:]} within {half} um of a side edge at {hit.bbox()}")
    return errors


def main():
    if len(sys.argv) != 3:
        die(TOOL, "usage: framecheck.py CELL.gds CELL")
    gds, cell = sys.argv[1:]
    try:
        if not Path(gds).is_file():
            raise GateError(f"no file {gds}")
        errors = check(gds, cell)
    except GateError as e:
        die(TOOL, str(e))
    verdict(TOOL, errors, f"{cell} frame matches template.tcl")


if __name__ == "__main__":
    main()
