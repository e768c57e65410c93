"""Each cell's row frame against template.tcl; damaged frames of each must fail."""
import os
import re
import subprocess

import pytest

import framecheck as frame_gate
from conftest import CELLS, ROOT
from signoff import record

PY = os.environ.get("PYTHON_EXE", "python3")


def framecheck(gds, cell):
    return subprocess.run([PY, str(ROOT / "checks" / "framecheck.py"), str(gds), cell],
                          capture_output=True, text=True)


@pytest.mark.parametrize("cell", CELLS)
def test_frame_matches_template(views_of, cell):
    p = framecheck(views_of(cell) / f"{cell}.gds", cell)
    print(p.stdout, p.stderr)
    assert p.returncode == 0
    record(cell, "frame", "template")


# (layer, datatype, box in um to add (+) or cut (-)) for a cell W um wide, what it breaks
DAMAGE = {
    "vdd_rail_shifted": (lambda w: [(8, 0, (0, 3.55, w, 3.56), "+"), (8, 0, (0, 3.99, w, 4.00), "-")],
                         "VDD rail 0.01 um low"),
    "vss_rail_wide": (lambda w: [(8, 0, (0, 0.22, w, 0.23), "+")], "VSS rail 0.01 um wider"),
    "nwell_short": (lambda w: [(31, 0, (-0.24, 1.75, w + 0.24, 1.76), "-")], "NWell starting 0.01 um high"),
    "psd_short": (lambda w: [(14, 0, (w + 0.06, -0.18, w + 0.07, 0.18), "-")],
                  "ptap pSD 0.01 um short of its overhang"),
    "ptap_gap": (lambda w: [(1, 0, (1.00, -0.15, 1.01, 0.15), "-")], "ptap strip cut"),
    "m1_near_side": (lambda w: [(8, 0, (w - 0.18, 1.30, w - 0.08, 1.80), "+")], "Metal1 0.08 um from the side"),
}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("case", sorted(DAMAGE))
def test_damaged_frame_fails(views_of, rundir, case, cell):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(views_of(cell) / f"{cell}.gds"))
    top = ly.cell(cell)
    # the cell's width from its prBoundary (the layout decides it)
    width = top.bbox_per_layer(ly.layer(189, 4)).width() * ly.dbu
    edits, why = DAMAGE[case]
    edits = edits(width)
    for layer, dt, box, op in edits:
        li = ly.layer(layer, dt)
        r = db.Region(top.shapes(li))
        b = db.Region(db.Box(*(round(v / ly.dbu) for v in box)))
        r = r + b if op == "+" else r - b
        top.shapes(li).clear()
        top.shapes(li).insert(r.merged())
    out = rundir / f"{case}.gds"
    ly.write(str(out))
    p = framecheck(out, cell)
    assert p.returncode == 1, p.stdout + p.stderr
    print(f"damaged frame of {cell} ({why}): caught: {p.stdout.strip()}")


# --- each limit of the frame, each side, one item at a time, on a kit cell -------------
# sg13g2_inv_1 (1.44 um, its frame the template's) with one edit at a time: a band of one
# drawing grid step (0.005 um) added (+) or cut (-) at one edge of one frame shape. Judged
# by framecheck.check in this process (milliseconds a case); the limits are template.tcl's.

BASE = "sg13g2_inv_1"
G = 0.005   # the kit's drawing grid


def frame_case(kit, rundir, edits, base=BASE, transform=None):
    """base from the kit GDS with edits [(layer/datatype, (x0, y0, x1, y1) um with W the
    cell's width, '+' or '-')]; transform (a kdb.Trans) applied to the whole cell and the
    result moved back to (0,0). Returns the errors framecheck.check gives."""
    import klayout.db as db
    from gatelib import kit_cell_gds
    src = kit_cell_gds(kit, base, rundir / "src.gds")
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(base)
    top.flatten(True)
    w = top.bbox_per_layer(ly.layer(189, 4)).width() * ly.dbu
    for ld, box, op in edits:
        li = ly.layer(*map(int, ld.split("/")))
        r = db.Region(top.shapes(li))
        b = db.Region(db.Box(*(round((w + v[1] if isinstance(v, tuple) else v) / ly.dbu) for v in box)))
        r = r + b if op == "+" else r - b
        top.shapes(li).clear()
        top.shapes(li).insert(r.merged())
    if transform is not None:
        top.transform(transform)
        bnd = top.bbox_per_layer(ly.layer(189, 4))
        top.transform(db.Trans(db.Vector(-bnd.left, -bnd.bottom)))
    out = rundir / "case.gds"
    ly.write(str(out))
    return frame_gate.check(str(out), base)


def W(d=0.0):
    """The cell's width plus d (um), resolved by frame_case."""
    return ("W", d)


# name: (edits, the one error's text, or the errors' in order; None: must pass). Each side of each limit: a frame
# shape one grid step short of its template edge fails, reaching it (the kit cell as
# drawn) passes, and a rail one step wider on either edge fails.
FRAME = {
    "as_drawn": ([], None),
    # prBoundary: (0,0)-(n x 0.48, 3.78)
    "boundary_higher": ([("189/4", (0, 3.78, W(), 3.78 + G), "+")], "prBoundary"),
    "boundary_lower": ([("189/4", (0, 3.78 - G, W(), 3.78), "-")], "prBoundary"),
    # (every frame shape is measured to the boundary's width: all miss the wider one)
    "boundary_wider": ([("189/4", (W(), 0, W(G), 3.78), "+")], ("prBoundary", "VSS rail:", "VSS rail pin",
                       "VDD rail:", "VDD rail pin", "ptap", "ntap", "NWell", "pSD (ptap)", "pSD (PMOS)")),
    # (the rails and tap strips, drawn to the old width, then reach past it)
    "boundary_narrower": ([("189/4", (W(-G), 0, W(), 3.78), "-")], ("prBoundary", "Activ beyond a side edge",
                                                                    "Metal1 beyond a side edge")),
    "boundary_off_origin": ([("189/4", (0, 0, G, 3.78), "-"), ("189/4", (W(), 0, W(G), 3.78), "+")], "prBoundary"),
    # rails: VSS -0.22..0.22, VDD 3.56..4.00, Metal1 and Metal1.pin, x 0..W
    "vss_rail_outer_in": ([("8/0", (0, -0.22, W(), -0.22 + G), "-")], "VSS rail:"),
    "vss_rail_outer_out": ([("8/0", (0, -0.22 - G, W(), -0.22), "+")], "VSS rail wider"),
    "vss_rail_inner_in": ([("8/0", (0, 0.22 - G, W(), 0.22), "-")], "VSS rail:"),
    # (a rail wider inside the row also reaches the side edges there)
    "vss_rail_inner_out": ([("8/0", (0, 0.22, W(), 0.22 + G), "+")], ("VSS rail wider", "Metal1 within 0.09")),
    "vdd_rail_inner_in": ([("8/0", (0, 3.56, W(), 3.56 + G), "-")], "VDD rail:"),
    "vdd_rail_inner_out": ([("8/0", (0, 3.56 - G, W(), 3.56), "+")], ("VDD rail wider", "Metal1 within 0.09")),
    "vdd_rail_outer_in": ([("8/0", (0, 4.0 - G, W(), 4.0), "-")], "VDD rail:"),
    "vdd_rail_outer_out": ([("8/0", (0, 4.0, W(), 4.0 + G), "+")], "VDD rail wider"),
    "vss_rail_left_short": ([("8/0", (0, -0.22, G, 0.22), "-")], "VSS rail:"),
    "vdd_rail_right_short": ([("8/0", (W(-G), 3.56, W(), 4.0), "-")], "VDD rail:"),
    "vss_pin_right_short": ([("8/2", (W(-G), -0.22, W(), 0.22), "-")], "VSS rail pin"),
    "vdd_pin_left_short": ([("8/2", (0, 3.56, G, 4.0), "-")], "VDD rail pin"),
    # tap strips: ptap -0.15..0.15, ntap 3.63..3.93, edge to edge
    "ptap_low": ([("1/0", (0, -0.15, W(), -0.15 + G), "-")], "ptap strip"),
    "ptap_left_short": ([("1/0", (0, -0.15, G, 0.15), "-")], "ptap strip"),
    "ntap_high": ([("1/0", (0, 3.93 - G, W(), 3.93), "-")], "ntap strip"),
    "ntap_right_short": ([("1/0", (W(-G), 3.63, W(), 3.93), "-")], "ntap strip"),
    # NWell y 1.75..4.17, 0.24 past each side
    "nwell_bottom_high": ([("31/0", (-0.24, 1.75, W(0.24), 1.75 + G), "-")], "NWell"),
    "nwell_top_low": ([("31/0", (-0.24, 4.17 - G, W(0.24), 4.17), "-")], "NWell"),
    "nwell_left_short": ([("31/0", (-0.24, 1.75, -0.24 + G, 4.17), "-")], "NWell"),
    "nwell_right_short": ([("31/0", (W(0.24 - G), 1.75, W(0.24), 4.17), "-")], "NWell"),
    "nwell_larger": ([("31/0", (-0.24 - G, 1.75 - G, W(0.24 + G), 4.17 + G), "+")], None),
    # pSD: ptap -0.18..0.18 and PMOS 1.76..3.60, 0.07 past each side
    "psd_ptap_left_short": ([("14/0", (-0.07, -0.18, -0.07 + G, 0.18), "-")], "pSD (ptap)"),
    "psd_ptap_top_low": ([("14/0", (-0.07, 0.18 - G, W(0.07), 0.18), "-")], "pSD (ptap)"),
    "psd_pmos_right_short": ([("14/0", (W(0.07 - G), 1.76, W(0.07), 3.6), "-")], "pSD (PMOS)"),
    "psd_pmos_bottom_high": ([("14/0", (-0.07, 1.76, W(0.07), 1.76 + G), "-")], "pSD (PMOS)"),
    "psd_pmos_top_low": ([("14/0", (-0.07, 3.6 - G, W(0.07), 3.6), "-")], "pSD (PMOS)"),
    # nothing drawn past the prBoundary's sides (the neighbour's place), rails included
    "metal1_outside_left": ([("8/0", (-0.2, 1.40, -0.05, 1.50), "+")], "Metal1 beyond a side edge"),
    "gatpoly_outside_right": ([("5/0", (W(0.05), 1.40, W(0.2), 1.50), "+")], "GatPoly beyond a side edge"),
    "vss_rail_past_right": ([("8/0", (W(), -0.22, W(G), 0.22), "+")], "Metal1 beyond a side edge"),
}
# Shapes off the side edges by half their spacing rule (Act.b, Gat.b, M1.b of the kit deck):
# a box one grid step closer fails, one exactly there passes, at each side.
for _layer, _ld, _half in (("Activ", "1/0", 0.105), ("GatPoly", "5/0", 0.09), ("Metal1", "8/0", 0.09)):
    for _side in ("left", "right"):
        for _d, _name in ((-G, "past"), (0.0, "at")):
            x = _half + _d
            box = (x, 1.40, x + 0.15, 1.50) if _side == "left" else (W(-x - 0.15), 1.40, W(-x), 1.50)
            FRAME[f"{_layer.lower()}_{_side}_{_name}"] = (
                [(_ld, box, "+")], f"{_layer} within {_half} um of a side edge" if _name == "past" else None)


@pytest.mark.parametrize("case", FRAME)
def test_frame_limit(kit, rundir, case):
    """One frame shape, one edge, one grid step past its limit: one error, naming it
    (every other frame item still passes); at the limit: none."""
    edits, want = FRAME[case]
    errors = frame_case(kit, rundir, edits)
    want = [] if want is None else [want] if isinstance(want, str) else list(want)
    assert len(errors) == len(want) and all(w in e for w, e in zip(want, errors)), \
        f"want {len(want)} error(s) with {want}: {errors}"
    print(f"{case}: {errors or 'pass'}")


@pytest.mark.parametrize("turn", ["as_drawn", "turned"])
def test_frame_width_and_height(kit, rundir, turn):
    """The boundary's two sides, 3.84 (eight sites) and 3.78 (the row), in both orders:
    sg13g2_dlygate4sd2_1 as drawn passes; turned by 90 degrees, 3.78 wide and 3.84 high,
    the prBoundary fails (width and height are not taken for each other)."""
    import klayout.db as db
    errors = frame_case(kit, rundir, [], base="sg13g2_dlygate4sd2_1",
                        transform=db.Trans(db.Trans.R90) if turn == "turned" else None)
    if turn == "as_drawn":
        assert errors == [], errors
    else:
        assert any(e.startswith("prBoundary") for e in errors), errors
    print(f"{turn}: {errors[:2] or 'pass'}")


def test_frame_upside_down(kit, rundir):
    """The row turned over (mirrored about its middle, VSS and VDD bands exchanged; the
    rails and tap strips are symmetric and still cover their bands): the NWell and pSD
    bands are not where the template has them, so it fails."""
    import klayout.db as db
    errors = frame_case(kit, rundir, [], transform=db.Trans(db.Trans.M0))
    assert any(e.startswith("NWell") for e in errors) and any(e.startswith("pSD") for e in errors), errors


@pytest.mark.parametrize("case", ["no_template", "template_lacks_nwell_y", "no_klayout_module", "usage"])
def test_frame_broken_input(kit, rundir, monkeypatch, case):
    """No template.tcl, one without a key the frame needs, no klayout module (a Python
    without it), the wrong arguments: a clear error (exit 2), never a pass."""
    import common
    from gatelib import kit_cell_gds
    gds = kit_cell_gds(kit, BASE, rundir / "inv.gds")
    if case in ("no_template", "template_lacks_nwell_y"):
        if case == "template_lacks_nwell_y":
            t = (ROOT / "template.tcl").read_text()
            (rundir / "template.tcl").write_text(re.sub(r"^set template\(nwell_y\).*\n", "", t, flags=re.M))
        monkeypatch.setattr(common, "ROOT", rundir)
        with pytest.raises(common.GateError, match="template.tcl"):
            frame_gate.check(str(gds), BASE)
        return
    args = [str(gds), BASE] if case == "no_klayout_module" else [str(gds)]
    p = subprocess.run([PY] + (["-S"] if case == "no_klayout_module" else []) +
                       [str(ROOT / "checks" / "framecheck.py"), *args], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 2 and "framecheck: error:" in out and "PASS" not in out, out
    assert case != "no_klayout_module" or "no klayout Python module" in out, out
    print(f"{case}: {out.strip()}")
