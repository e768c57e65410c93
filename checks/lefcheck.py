#!/usr/bin/env python3
"""View check: a cell's LEF against its GDS and spec.

    $PYTHON_EXE checks/lefcheck.py CELL.lef CELL.gds CELL [--spec cells/CELL/spec.tcl]

Passes (exit 0) when the MACRO is CLASS CORE on the kit's site with SYMMETRY
X Y, SIZE equals the prBoundary, every pin of the spec is there with its
direction and use, and every pin RECT lies on the Metal1 of the net that
carries the pin's name in the GDS (Metal1.text). A pin moved off its shape,
a wrong size or a missing pin fails with exit 1; bad input exits 2.
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import GateError, die, template, verdict  # noqa: E402

TOOL = "lefcheck"
ROOT = Path(__file__).resolve().parent.parent
DBU = 1000  # LEF microns -> GDS nm



def parse_lef(text, cell):
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise GateError(f"no MACRO {cell} in the LEF")
    body = m.group(1)
    mac = {"pins": {}}
    for key in ("CLASS", "SITE", "SYMMETRY"):
        k = re.search(rf"^\s*{key}\s+([^;]*);", body, re.M)
        mac[key] = k.group(1).split() if k else []
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    mac["SIZE"] = (float(size.group(1)), float(size.group(2))) if size else None
    for p in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        name, pb = p.group(1), p.group(2)
        d = re.search(r"DIRECTION\s+(\S+)\s*;", pb)
        u = re.search(r"USE\s+(\S+)\s*;", pb)
        rects, layer = [], None
        for line in pb.splitlines():
            lm = re.match(r"\s*LAYER\s+(\S+)\s*;", line)
            if lm:
                layer = lm.group(1)
            rm = re.match(r"\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", line)
            if rm:
                rects.append((layer, tuple(float(v) for v in rm.groups())))
        mac["pins"][name] = {"dir": d.group(1) if d else None, "use": u.group(1) if u else None, "rects": rects}
    return mac


def spec_pins(spec_file):
    """Pin directions and uses from the cell's spec.tcl (a Tcl dict literal)."""
    text = Path(spec_file).read_text()
    pins = {}
    for m in re.finditer(r"(\w+)\s+\{dir\s+(\w+)\s+use\s+(\w+)\}", text):
        pins[m.group(1)] = (m.group(2), m.group(3))
    if not pins:
        raise GateError(f"no pins in {spec_file}")
    return pins


def check(lef, gds, cell, spec):
    import klayout.db as db

    t = template()
    errors = []
    mac = parse_lef(Path(lef).read_text(), cell)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise GateError(f"no cell {cell} in {gds}")

    def layer(key):
        a, b = (int(v) for v in t[key].split("/"))
        return ly.layer(a, b)

    if mac["CLASS"] != ["CORE"]:
        errors.append(f"CLASS is {' '.join(mac['CLASS']) or 'missing'}, not CORE")
    if mac["SITE"] != [t["site"]]:
        errors.append(f"SITE is {' '.join(mac['SITE']) or 'missing'}, not {t['site']}")
    if mac["SYMMETRY"] != t["cell_symmetry"]:
        errors.append(f"SYMMETRY is {' '.join(mac['SYMMETRY']) or 'missing'}, not {' '.join(t['cell_symmetry'])}")
    bnd = db.Region(top.begin_shapes_rec(layer("layer_prBoundary"))).bbox()
    want = (bnd.width() / DBU, bnd.height() / DBU)
    if mac["SIZE"] is None or any(abs(a - b) > 1e-6 for a, b in zip(mac["SIZE"], want)):
        errors.append(f"SIZE {mac['SIZE']} differs from the prBoundary {want}")
    if abs(want[1] - float(t["row_height"])) > 1e-6 or round(want[0] / float(t["site_width"]), 6) % 1:
        errors.append(f"boundary {want} is not on the {t['site_width']} x {t['row_height']} site")

    m1 = db.Region(top.begin_shapes_rec(layer("layer_Metal1"))).merged()
    labels = {}
    for it in top.begin_shapes_rec(layer("layer_Metal1_text")):
        if it.shape().is_text():
            txt = it.shape().text.transformed(it.trans())
            labels.setdefault(txt.string, []).append(db.Point(txt.x, txt.y))
    for name, (d, u) in spec.items():
        pin = mac["pins"].get(name)
        if pin is None:
            errors.append(f"pin {name} missing from the LEF")
            continue
        if (pin["dir"] or "").lower() != d.lower():
            errors.append(f"pin {name}: DIRECTION {pin['dir']}, spec says {d}")
        if (pin["use"] or "").lower() != u.lower():
            errors.append(f"pin {name}: USE {pin['use']}, spec says {u}")
        if name not in labels:
            errors.append(f"pin {name}: no Metal1.text label in the GDS")
            continue
        net = db.Region()
        for poly in m1.each():
            if any(poly.inside(p) for p in labels[name]):
                net.insert(poly)
        if net.is_empty():
            errors.append(f"pin {name}: its label is on no Metal1 shape")
            continue
        if not pin["rects"]:
            errors.append(f"pin {name}: no RECT")
        for lay, r in pin["rects"]:
            if lay != "Metal1":
                errors.append(f"pin {name}: shape on {lay}, pins are on Metal1 only")
                continue
            box = db.Region(db.Box(*(round(v * DBU) for v in r)))
            if not (box - net).is_empty():
                errors.append(f"pin {name}: RECT {r} is not on the Metal1 of net {name}")
    extra = set(mac["pins"]) - set(spec)
    if extra:
        errors.append(f"pins not in the spec: {', '.join(sorted(extra))}")
    return errors


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("lef")
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("--spec", help="spec.tcl (default cells/CELL/spec.tcl)")
    a = ap.parse_args()
    try:
        for f in (a.lef, a.gds):
            if not Path(f).is_file():
                raise GateError(f"no file {f}")
        spec = spec_pins(a.spec or ROOT / "cells" / a.cell / "spec.tcl")
        errors = check(a.lef, a.gds, a.cell, spec)
    except GateError as e:
        die(TOOL, str(e))
    verdict(TOOL, errors, f"{a.cell}: {len(spec)} pins on their shapes, CORE on {template()['site']}")


if __name__ == "__main__":
    main()
