"""Each cell's row frame against template.tcl; damaged frames of each must fail."""
import os
import subprocess

import pytest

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
