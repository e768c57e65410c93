#!/usr/bin/env python3
"""View check: a cell's LEF against its GDS and spec.

    $PYTHON_EXE checks/lefcheck.py CELL.lef CELL.gds CELL [--spec cells/CELL/spec.tcl]

Passes (exit 0) when MACRO CELL of the LEF
- is CLASS CORE on the kit's site with SYMMETRY X Y, has ORIGIN 0 0 and
  FOREIGN CELL (an offset, if given, 0 0 N), as the kit's cells have;
- has SIZE equal to the GDS prBoundary, one rectangle from 0,0 on the site grid;
- has every pin of the spec, with its DIRECTION and USE, and no other pin;
- puts each pin's shapes on Metal1 only, inside the Metal1 of the net that
  carries the pin's Metal1.text label in the GDS (Metal1, Cont, GatPoly and
  diffusion connected), and covers every Metal1.pin shape on that net (the
  label must sit on one; for a rail that is the full-width rail). Every
  Metal1.pin shape must belong to a pin;
- has OBS on Metal1 that, with the pin shapes, covers all of the GDS Metal1,
  and lies on the GDS Metal1 off the pin shapes (so hides no pin);
- gives, on each signal pin whose net has gate, resp. diffusion, in the GDS,
  ANTENNAGATEAREA, resp. ANTENNADIFFAREA, equal within AREA_TOL to the
  GatPoly-over-Activ area, resp. the Activ-outside-GatPoly area, connected to
  the pin's net (so an input has the one, an output the other); a figure
  given where the GDS has none must be 0, and none may be negative.
Shapes are compared exactly in database units. Each miss prints one FAIL line
and the exit is 1. Bad input (no or truncated MACRO, a non-number, an
unreadable layout, no such cell, a cell with no shapes, no Metal1, or nothing
on the kit's Metal1, Activ and GatPoly) prints one error line and exits 2;
never a traceback.
"""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cellspec  # noqa: E402
from common import GateError, die, read_layout, template, verdict  # noqa: E402

TOOL = "lefcheck"
ROOT = Path(__file__).resolve().parent.parent
# Antenna areas in um2. Magic prints 6 decimals (rounding <= 0.5e-6) and
# measures the same geometry, so it agrees exactly (our cell and all 283
# antenna figures of the kit LEF matched to float precision). The smallest
# change of a layout on the 5 nm grid moves an area by 12.5e-6 (45 degree
# edge) or 25e-6 (Manhattan): 10e-6 passes the rounding, fails any real change.
AREA_TOL = 10e-6
TOKEN = re.compile(r'"[^"]*"|#.*|;|[^\s;"#]+')


class Lef:
    """Just enough of a LEF reader for one MACRO: statements up to ';',
    PIN/PORT/OBS blocks up to their END."""

    def __init__(self, text, path):
        self.path = path
        self.toks = [(m.group(0), n) for n, line in enumerate(text.splitlines(), 1)
                     for m in TOKEN.finditer(line) if not m.group(0).startswith("#")]
        self.i = 0

    def next(self, where):
        if self.i >= len(self.toks):
            raise GateError(f"{self.path} ends inside {where} (truncated?)")
        self.i += 1
        return self.toks[self.i - 1][0]

    def line(self):
        return self.toks[max(self.i - 1, 0)][1] if self.toks else 0

    def statement(self, where):
        args = []
        while (t := self.next(where)) != ";":
            args.append(t)
        return args

    def num(self, tok):
        try:
            v = float(tok)
        except ValueError:
            v = math.nan
        if not math.isfinite(v):
            raise GateError(f"{self.path} line {self.line()}: '{tok}' is not a number")
        return v

    def geometry(self, where):
        """LAYER/RECT/POLYGON up to END: list of (layer, 'RECT'|'POLYGON'|'VIA', numbers)."""
        shapes, layer = [], None
        while (t := self.next(where)) != "END":
            args = self.statement(where)
            if t == "LAYER":
                layer = args[0] if args else None
            elif t in ("RECT", "POLYGON"):
                if args[:1] == ["MASK"]:
                    args = args[2:]
                v = [self.num(a) for a in args]
                if (t == "RECT" and len(v) != 4) or (t == "POLYGON" and (len(v) < 6 or len(v) % 2)):
                    raise GateError(f"{self.path} line {self.line()}: {t} with {len(v)} numbers")
                shapes.append((layer, t, v))
            elif t == "VIA":
                shapes.append((layer, t, []))
        return shapes

    def not_geometry(self, t, where):
        if t in ("LAYER", "RECT", "POLYGON", "VIA"):
            raise GateError(f"{self.path} line {self.line()}: {t} in {where} outside PORT/OBS")

    def macro(self, cell):
        starts = [k for k, (t, _) in enumerate(self.toks[:-1]) if t == "MACRO"]
        names = [self.toks[k + 1][0] for k in starts]
        if not starts:
            raise GateError(f"no MACRO in {self.path}")
        if names.count(cell) != 1:
            n = names.count(cell) or "no"
            raise GateError(f"{n} MACRO {cell} in {self.path} (it has: {', '.join(names)})")
        self.i = starts[names.index(cell)] + 2
        where = f"MACRO {cell}"
        mac = {"pins": {}, "obs": []}
        while True:
            t = self.next(where)
            if self.closes(t, cell, where):
                return mac
            if t == "PIN":
                name = self.next(where)
                if name in mac["pins"]:
                    raise GateError(f"{self.path} line {self.line()}: PIN {name} twice")
                mac["pins"][name] = self.pin(name, f"PIN {name} of {where}")
            elif t == "OBS":
                mac["obs"] += self.geometry(f"OBS of {where}")
            else:
                self.not_geometry(t, where)
                mac.setdefault(t, []).append(self.statement(where))

    def closes(self, t, name, where):
        """True at `END name`; an END of anything else inside `where` is bad input."""
        if t != "END":
            return False
        end = self.next(where)
        if end != name:
            raise GateError(f"{self.path} line {self.line()}: END {end} inside {where}")
        return True

    def pin(self, name, where):
        pin = {"shapes": []}
        while True:
            t = self.next(where)
            if self.closes(t, name, where):
                return pin
            if t == "PORT":
                pin["shapes"] += self.geometry(f"PORT of {where}")
            else:
                self.not_geometry(t, where)
                pin.setdefault(t, []).append(self.statement(where))


def parse_lef(path, cell):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise GateError(f"cannot read {path} as text: {e}")
    return Lef(text, path).macro(cell)


def spec_pins(cell, spec_file):
    """{pin: (direction, use)} from the cell's spec.tcl, as checks/cellspec.py reads it."""
    if not Path(spec_file).is_file():
        raise GateError(f"no spec {spec_file}")
    try:
        pins = cellspec.pins(cell, str(spec_file))
    except cellspec.SpecError as e:
        raise GateError(str(e))
    if not pins:
        raise GateError(f"no pins in {spec_file}")
    bad = [p for p, d in pins.items() if not isinstance(d, dict) or "dir" not in d]
    if bad:
        raise GateError(f"spec {spec_file}: pin {bad[0]} has no dir")
    return {p: (d["dir"], d.get("use", "signal")) for p, d in pins.items()}


def one(mac, key):
    """The words of a statement that must appear once, or None."""
    v = mac.get(key, [])
    return v[0] if len(v) == 1 else None


def is_zero(word):
    try:
        return float(word) == 0
    except ValueError:
        return False


def load_layout(gds, cell, t):
    ly = read_layout(gds)
    import klayout.db as db  # read_layout has checked it is there
    top = ly.cell(cell) if ly.has_cell(cell) else None
    if top is None:
        raise GateError(f"no cell {cell} in {gds} (cells: {', '.join(c.name for c in ly.each_cell()) or 'none'})")
    if all(top.begin_shapes_rec(li).at_end() for li in ly.layer_indexes()):
        raise GateError(f"cell {cell} in {gds} has no shapes")
    layers = {k[6:]: ly.layer(*(int(v) for v in t[k].split("/"))) for k in t if k.startswith("layer_")}
    # No Metal1 means no pins to judge; with Activ and GatPoly empty too it is another kit's layout.
    # (Activ or GatPoly alone may be empty: the kit's antenna diode has no GatPoly.)
    empty = [f"{k} {t['layer_' + k]}" for k in ("Metal1", "Activ", "GatPoly")
             if top.begin_shapes_rec(layers[k]).at_end()]
    if len(empty) == 3:
        raise GateError(f"cell {cell} has nothing on {', '.join(empty)}: not an SG13G2 layout (another kit's layers?)")
    if empty and empty[0].startswith("Metal1"):
        raise GateError(f"cell {cell} has nothing on {empty[0]}: no pins to check")
    return db, ly, top, layers


def header_errors(mac, t):
    errors = []
    for key, want in (("CLASS", ["CORE"]), ("SITE", [t["site"]]), ("SYMMETRY", t["cell_symmetry"])):
        got = one(mac, key)
        if got != want:
            errors.append(f"{key} is {' '.join(got) if got else 'missing or repeated'}, not {' '.join(want)}")
    # The kit's cells: ORIGIN 0 0, the prBoundary from 0,0; any other origin shifts the placed cell.
    o = one(mac, "ORIGIN")
    if o is None or len(o) != 2 or not all(map(is_zero, o)):
        errors.append(f"ORIGIN is {' '.join(o) if o else 'missing or repeated'}, not 0 0")
    return errors


def foreign_errors(mac, cell):
    f = one(mac, "FOREIGN")
    if f is None:
        return ["FOREIGN missing or repeated"]
    errors = []
    if f[0] != cell:
        errors.append(f"FOREIGN names {f[0]}, not the cell {cell}")
    rest = f[1:]
    if rest and (len(rest) not in (2, 3) or not all(map(is_zero, rest[:2])) or rest[2:] not in ([], ["N"])):
        errors.append(f"FOREIGN offset {' '.join(rest)}, not 0 0 (N)")
    return errors


def size_errors(db, mac, top, layers, t):
    dbu = top.layout().dbu
    bnd = db.Region(top.begin_shapes_rec(layers["prBoundary"])).merged()
    if bnd.is_empty():
        return [f"no prBoundary {t['layer_prBoundary']} in the GDS: SIZE unchecked"]
    errors = []
    b = bnd.bbox()
    if bnd.count() != 1 or not bnd.is_box():
        errors.append(f"prBoundary is not one rectangle (bbox {b.to_dtype(dbu)})")
    if b.left != 0 or b.bottom != 0:
        errors.append(f"prBoundary starts at {b.left * dbu:g},{b.bottom * dbu:g}, not 0,0 (the LEF ORIGIN)")
    want = (round(b.width() * dbu, 6), round(b.height() * dbu, 6))
    s = one(mac, "SIZE")
    try:
        got = (float(s[0]), float(s[2])) if s and len(s) == 3 and s[1] == "BY" else None
    except ValueError:
        got = None
    if got is None or any(abs(a - w) > 1e-9 for a, w in zip(got, want)):
        errors.append(f"SIZE {' '.join(s) if s else 'missing'} differs from the prBoundary {want[0]:g} BY {want[1]:g}")
    if abs(want[1] - float(t["row_height"])) > 1e-9 or round(want[0] / float(t["site_width"]), 6) % 1:
        errors.append(f"boundary {want} is not on the {t['site_width']} x {t['row_height']} site")
    return errors


def lef_region(db, shapes, dbu, what, errors):
    """Metal1 shapes of a LEF pin or OBS as a Region in database units."""
    reg = db.Region()
    for layer, kind, v in shapes:
        if layer != "Metal1":
            if what != "OBS":  # OBS on other layers blocks more, harmless here
                errors.append(f"{what}: {kind} on {layer}, pins are on Metal1 only")
            continue
        if kind == "VIA":
            errors.append(f"{what}: VIA in the LEF; only RECT and POLYGON shapes can be checked")
            continue
        d = [x / dbu for x in v]
        if any(abs(x) > 2 ** 30 for x in d):
            errors.append(f"{what}: {kind} {' '.join(f'{x:g}' for x in v)} is out of any cell")
            continue
        if any(abs(x - round(x)) > 1e-6 for x in d):
            errors.append(f"{what}: {kind} {' '.join(f'{x:g}' for x in v)} is off the {dbu:g} um grid")
        pts = [round(x) for x in d]
        if kind == "RECT":
            reg.insert(db.Box(*pts))
        else:
            reg.insert(db.Polygon([db.Point(pts[k], pts[k + 1]) for k in range(0, len(pts), 2)]))
    return reg.merged()


def where(db, reg, dbu):
    b = reg.bbox().to_dtype(dbu)
    return f"{b.left:g},{b.bottom:g} .. {b.right:g},{b.top:g} ({reg.area() * dbu * dbu:.6f} um2)"


def check(lef, gds, cell, spec):
    t = template()
    mac = parse_lef(lef, cell)
    db, ly, top, layers = load_layout(gds, cell, t)
    dbu = ly.dbu
    errors = header_errors(mac, t) + foreign_errors(mac, cell) + size_errors(db, mac, top, layers, t)

    # Nets as the kit's cells connect them: Metal1-Cont, Cont-GatPoly, Cont-diffusion.
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    act = l2n.make_layer(layers["Activ"], "Activ")
    poly = l2n.make_layer(layers["GatPoly"], "GatPoly")
    cont = l2n.make_layer(layers["Cont"], "Cont")
    m1 = l2n.make_layer(layers["Metal1"], "Metal1")
    diff = act - poly
    l2n.register(diff, "diff")
    for a, b in ((m1, cont), (cont, poly), (cont, diff)):
        l2n.connect(a, b)
    for a in (m1, poly, diff):
        l2n.connect(a)
    l2n.extract_netlist()

    pin82 = db.Region(top.begin_shapes_rec(layers["Metal1_pin"])).merged()
    labels = {}
    for it in top.begin_shapes_rec(layers["Metal1_text"]):
        if it.shape().is_text():
            txt = it.shape().text.transformed(it.trans())
            labels.setdefault(txt.string, []).append(db.Point(txt.x, txt.y))

    pins_lef = {}
    for name, pin in mac["pins"].items():
        pins_lef[name] = lef_region(db, pin["shapes"], dbu, f"pin {name}", errors)
    nets_of = {}   # cluster id -> pin names, to catch two pins on one net
    pin_m1 = db.Region()  # the Metal1 of all pin nets
    for name, (d, u) in spec.items():
        pin = mac["pins"].get(name)
        if pin is None:
            errors.append(f"pin {name} missing from the LEF")
            continue
        for key, want in (("DIRECTION", d), ("USE", u)):
            got = one(pin, key)
            if not got or got[0].lower() != want.lower():
                errors.append(f"pin {name}: {key} {' '.join(got) if got else 'missing or repeated'}, spec says {want}")
        if pins_lef[name].is_empty():
            errors.append(f"pin {name}: no Metal1 shape in the LEF")
        if name not in labels:
            errors.append(f"pin {name}: no Metal1.text label in the GDS")
            continue
        nets = {}
        for p in labels[name]:
            n = l2n.probe_net(m1, p)
            if n is None:
                errors.append(f"pin {name}: label at {p.x * dbu:g},{p.y * dbu:g} is on no Metal1")
            else:
                nets[n.cluster_id] = n
        if len(nets) != 1:
            if nets:
                errors.append(f"pin {name}: labels on {len(nets)} separate nets")
            continue
        (cid, net), = nets.items()
        nets_of.setdefault(cid, []).append(name)
        net_m1 = l2n.shapes_of_net(net, m1, True).merged()
        pin_m1 += net_m1
        off = pins_lef[name] - net_m1
        if not off.is_empty():
            errors.append(f"pin {name}: LEF shape off the Metal1 of net {name}: {where(db, off, dbu)}")
        mine = pin82.overlapping(net_m1)
        for p in labels[name]:
            if not any(poly_.inside(p) for poly_ in mine.each()):
                errors.append(f"pin {name}: label at {p.x * dbu:g},{p.y * dbu:g} is on no Metal1.pin shape")
        for shape in mine.each():
            bare = db.Region(shape) - pins_lef[name]
            if not bare.is_empty():
                errors.append(f"pin {name}: LEF shapes do not cover its Metal1.pin shape "
                              f"{where(db, db.Region(shape), dbu)}; uncovered {where(db, bare, dbu)}")
        errors += antenna_errors(l2n, net, name, pin, u, act, poly, diff, dbu)
    for names in nets_of.values():
        if len(names) > 1:
            errors.append(f"pins {' and '.join(names)} are one net in the GDS")
    stray = pin82.not_overlapping(pin_m1)
    if not stray.is_empty():
        errors.append(f"Metal1.pin shape on no pin's net: {where(db, stray, dbu)}")
    extra = set(mac["pins"]) - set(spec)
    if extra:
        errors.append(f"pins not in the spec: {', '.join(sorted(extra))}")

    # OBS: what a router must not touch, i.e. all Metal1 that is no pin, and
    # no more (as in all 84 kit cells): OBS over a pin shape hides the pin.
    obs = lef_region(db, mac["obs"], dbu, "OBS", errors)
    allpins = db.Region()
    for r in pins_lef.values():
        allpins += r
    metal1 = db.Region(top.begin_shapes_rec(layers["Metal1"])).merged()
    for miss, reg in (("Metal1 covered by neither a pin nor OBS", metal1 - allpins - obs),
                      ("off the GDS Metal1", obs - metal1),
                      ("over a pin shape", obs & allpins)):
        if not reg.is_empty():
            errors.append(f"OBS: {miss}: {reg.count()} piece(s), {where(db, reg, dbu)}")
    return errors


def antenna_errors(l2n, net, name, pin, u, act, poly, diff, dbu):
    if u.lower() in ("power", "ground"):
        return []
    a2 = dbu * dbu
    measured = {
        # gate oxide on the net: its GatPoly where it crosses Activ
        "ANTENNAGATEAREA": (act & l2n.shapes_of_net(net, poly, True)).area() * a2,
        # source/drain diffusion on the net
        "ANTENNADIFFAREA": l2n.shapes_of_net(net, diff, True).area() * a2,
    }
    errors = []
    for key, m in measured.items():
        got = pin.get(key, [])
        if not got:
            # As in the kit's LEF (283 of 283 figures): given exactly where the area is not zero.
            if m > 0:
                errors.append(f"pin {name}: no {key} ({m:.6f} um2 in the GDS)")
            continue
        if len(got) > 1 or not got[0]:
            errors.append(f"pin {name}: {len(got)} {key} statements, expected one")
            continue
        try:
            v = float(got[0][0])
        except ValueError:
            errors.append(f"pin {name}: {key} {got[0][0]} is not a number")
            continue
        if v < 0:
            errors.append(f"pin {name}: {key} {v:.6f} um2 is negative")
        elif not abs(v - m) <= AREA_TOL:
            kind = "gate (GatPoly over Activ)" if key == "ANTENNAGATEAREA" else "diffusion (Activ not GatPoly)"
            errors.append(f"pin {name}: {key} {v:.6f} um2, but the {kind} area on net {name} in the GDS is "
                          f"{m:.6f} um2 (tolerance {AREA_TOL:g})")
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
        spec = spec_pins(a.cell, a.spec or ROOT / "cells" / a.cell / "spec.tcl")
        errors = check(a.lef, a.gds, a.cell, spec)
    except GateError as e:
        die(TOOL, str(e))
    except Exception as e:  # never a traceback: say what broke, as bad input
        first = (str(e).strip().splitlines() or [""])[0]
        die(TOOL, f"cannot judge {a.lef} against {a.gds}: {type(e).__name__}: {first}")
    verdict(TOOL, errors, f"{a.cell}: ORIGIN 0 0, FOREIGN {a.cell}, SIZE = prBoundary, CORE on {template()['site']}; "
                          f"{len(spec)} pins on their nets' Metal1 covering their Metal1.pin shapes; OBS is "
                          f"the other Metal1; antenna areas equal the GDS within {AREA_TOL:g} um2")


if __name__ == "__main__":
    main()
