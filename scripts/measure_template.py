"""Measure the row rules of the kit's standard cells; print template.tcl on stdout.

Usage: $PYTHON_EXE scripts/measure_template.py
Reads only the kit under $PDK_ROOT/ihp-sg13g2: sg13g2_stdcell.gds, sg13g2_stdcell.lef,
sg13g2_tech.lef and the layer table sg13g2.lyp. Every geometric value is the most
common one over all kit cells; the comment beside it says how many cells agree.
Run through `tclsh setro.tcl template`, which writes the file atomically.
"""
import os
import re
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from decimal import Decimal
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("measure_template: error: no klayout.db module (set PYTHON_EXE)")

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
REF = KIT / "libs.ref" / "sg13g2_stdcell"
FILES = {
    "gds": REF / "gds" / "sg13g2_stdcell.gds",
    "lef": REF / "lef" / "sg13g2_stdcell.lef",
    "techlef": REF / "lef" / "sg13g2_tech.lef",
    "lyp": KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp",
}
LAYERS = ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing",
          "Metal1.pin", "Metal1.text", "NWell.drawing", "pSD.drawing",
          "prBoundary.drawing", "prBoundary.boundary"]


def um(v):
    """Database units (nm) to a fixed micron string: 3780 -> 3.78, -220 -> -0.22, 0 -> 0."""
    s = f"{v / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def lef_nm(s):
    return int(Decimal(s) * 1000)


def mode(values):
    """Most common value (first seen wins a tie; cells go in name order) and its count."""
    c = Counter(values)
    best = max(c.values())
    return next(v for v in values if c[v] == best), best


def kit_layers():
    """Layer name -> (layer, datatype) from the kit's layer table."""
    out = {}
    for p in ET.parse(FILES["lyp"]).getroot().iter("properties"):
        name, src = p.findtext("name"), p.findtext("source") or ""
        m = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", src.strip())
        if name in LAYERS and m:
            out[name] = (int(m.group(1)), int(m.group(2)))
    missing = [n for n in LAYERS if n not in out]
    if missing:
        sys.exit(f"measure_template: error: nokit: sg13g2.lyp lacks {missing}")
    return out


def read_lef():
    """Site size and symmetry, macro sizes/symmetry; Metal1 rules from the tech LEF."""
    text = FILES["lef"].read_text()
    site = re.search(r"^SITE\s+(\S+)(.*?)^END\s+\1", text, re.S | re.M)
    if not site:
        sys.exit("measure_template: error: nokit: no SITE in sg13g2_stdcell.lef")
    w, h = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", site.group(2)).groups()
    macros = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", text, re.S | re.M):
        body = m.group(2)
        mw, mh = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)", body, re.M).groups()
        sym = re.search(r"^\s*SYMMETRY\s+([^;]*);", body, re.M)
        msite = re.search(r"^\s*SITE\s+(\S+)", body, re.M)
        macros[m.group(1)] = dict(size=(lef_nm(mw), lef_nm(mh)),
                                  sym=sym.group(1).split() if sym else [],
                                  site=msite.group(1) if msite else None)
    tech = FILES["techlef"].read_text()
    m1 = re.search(r"^LAYER\s+Metal1\s*$(.*?)^END\s+Metal1", tech, re.S | re.M).group(1)
    space = re.search(r"^\s*SPACING\s+(\S+)\s*;", m1, re.M)
    if not space:  # the table's first entry: width 0, parallel run 0
        space = re.search(r"SPACINGTABLE.*?WIDTH\s+\S+\s+(\S+)", m1, re.S)
    return dict(site=site.group(1), site_w=lef_nm(w), site_h=lef_nm(h), macros=macros,
                site_sym=re.search(r"SYMMETRY\s+([^;]*);", site.group(2)).group(1).split(),
                m1_width=lef_nm(re.search(r"^\s*WIDTH\s+(\S+)\s*;", m1, re.M).group(1)),
                m1_space=lef_nm(space.group(1)),
                m1_pitch=lef_nm(re.search(r"^\s*PITCH\s+(\S+)\s*;", m1, re.M).group(1)),
                m1_dir=re.search(r"^\s*DIRECTION\s+(\S+)", m1, re.M).group(1))


def full_width_bands(m1, w):
    """y intervals where Metal1 covers the whole cell width 0..w (the rails)."""
    ys = sorted({p.y for poly in m1.each() for p in poly.each_point_hull()})
    bands = []
    for y0, y1 in zip(ys, ys[1:]):
        if (db.Region(db.Box(0, y0, w, y1)) - m1).is_empty():
            if bands and bands[-1][1] == y0:
                bands[-1][1] = y1
            else:
                bands.append([y0, y1])
    return [tuple(b) for b in bands]


def measure_cell(ly, cell, L, row_h):
    reg = {n: db.Region(cell.begin_shapes_rec(ly.layer(*L[n]))).merged() for n in L}
    texts = {t.string: t for t in db.Texts(cell.begin_shapes_rec(ly.layer(*L["Metal1.text"]))).each()}
    r = {"name": cell.name}
    bnd = [n for n in ("prBoundary.boundary", "prBoundary.drawing") if not reg[n].is_empty()]
    r["bnd_layer"] = bnd[0] if len(bnd) == 1 else None
    box = reg[bnd[0]].bbox() if bnd else db.Box()
    r["bnd_ok"] = bool(bnd) and reg[bnd[0]].count() == 1 and reg[bnd[0]].is_box() \
        and box.left == 0 and box.bottom == 0 and box.top == row_h
    w = r["w"] = box.width()

    # Rails: the full-width Metal1 bands carrying the VSS and VDD labels.
    bands = full_width_bands(reg["Metal1.drawing"], w)
    for net in ("VSS", "VDD"):
        t = texts.get(net)
        r[net] = next((b for b in bands if t and b[0] <= t.y <= b[1]), None)
        # the pin shape under the label must be the same band over the same width
        pin = reg["Metal1.pin"].interacting(db.Region(t.bbox().enlarged(1))) if t else db.Region()
        r[net + "_pin"] = r[net] is not None and pin.count() == 1 and \
            pin.bbox() == db.Box(0, r[net][0], w, r[net][1])

    # Pins: every Metal1 label sits on a Metal1.pin shape that is drawn on Metal1 too.
    pins = reg["Metal1.pin"]
    r["pins_ok"] = bool(texts) and all(
        pins.interacting(db.Region(t.bbox().enlarged(1))).count() == 1 for t in texts.values()) \
        and (pins - reg["Metal1.drawing"]).is_empty()

    nw = reg["NWell.drawing"].bbox()
    r["nwell_y"] = (nw.bottom, nw.top)
    r["nwell_ovh"] = (-nw.left, nw.right - w)

    # pSD: the strip around y=0 (ptap) and the rest (PMOS region).
    psd = list(reg["pSD.drawing"].each())
    ptap = db.Region([p for p in psd if p.bbox().bottom < 0 < p.bbox().top]).bbox()
    pmos = db.Region([p for p in psd if p.bbox().bottom > 0]).bbox()
    r["psd_ptap_y"], r["psd_pmos_y"] = (ptap.bottom, ptap.top), (pmos.bottom, pmos.top)
    r["psd_ovh"] = {-ptap.left, ptap.right - w, -pmos.left, pmos.right - w}

    # Tap strips: the full-width Activ bands across y=0 (in the ptap pSD) and
    # across y=row_h (in NWell); Activ of the devices may join them.
    act = full_width_bands(reg["Activ.drawing"], w)
    for key, y, well in (("ptap_y", 0, ptap), ("ntap_y", row_h, nw)):
        r[key] = next((b for b in act if b[0] < y < b[1]
                       and db.Box(0, b[0], w, b[1]).inside(well)), None)

    r["cont"] = sorted({(b.width(), b.height()) for b in
                        (p.bbox() for p in db.Region(cell.begin_shapes_rec(
                            ly.layer(*L["Cont.drawing"]))).each())})
    return r


def main():
    missing = [str(f) for f in FILES.values() if not f.is_file()]
    if missing:
        sys.exit(f"measure_template: error: nokit: missing {', '.join(missing)} "
                 f"(PDK_ROOT={os.environ.get('PDK_ROOT', '')})")
    L = kit_layers()
    lef = read_lef()
    ly = db.Layout()
    ly.read(str(FILES["gds"]))
    if ly.dbu != 0.001:
        sys.exit(f"measure_template: error: kit GDS dbu {ly.dbu}, expected 0.001")
    cells = sorted((c for c in ly.top_cells() if c.name in lef["macros"]), key=lambda c: c.name)
    if not cells:
        sys.exit("measure_template: error: nokit: no LEF macro found in the kit GDS")
    N = len(cells)
    rows = []
    for i, c in enumerate(cells, 1):
        if i % 20 == 0 or i == N:
            print(f"measure_template: cell {i} of {N} ({c.name})", file=sys.stderr)
        rows.append(measure_cell(ly, c, L, lef["site_h"]))

    def agree(key, f=lambda v: v):
        return mode([f(r[key]) for r in rows])

    def ly_s(name):
        return "%d/%d" % L[name]

    out = []

    def put(key, value, note=""):
        line = f"set template({key}) {value}"
        out.append(f"{line:<44} ;# {note}" if note else line)

    def rng(v):
        return "{%s %s}" % (um(v[0]), um(v[1]))

    sw, sh = lef["site_w"], lef["site_h"]
    n_site = sum(m["site"] == lef["site"] for m in lef["macros"].values())
    n_w = sum(r["w"] % sw == 0 and (r["w"], sh) == lef["macros"][r["name"]]["size"] for r in rows)
    sym, n_sym = mode([" ".join(m["sym"]) for m in lef["macros"].values()])
    out += ["# template.tcl: row rules of the IHP SG13G2 standard cells (sg13g2_stdcell).",
            "# Generated by `tclsh setro.tcl template` from the kit; do not edit by hand.",
            "# Sources: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/{gds,lef} and the",
            "# kit layer table libs.tech/klayout/tech/sg13g2.lyp. Lengths in microns, y",
            f"# from the cell origin. Each value is the most common over the kit's {N} cells;",
            "# the comment says how many cells agree.", "",
            "# Layers (GDS layer/datatype)"]
    for n in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "NWell.drawing", "pSD.drawing"):
        put("layer_" + n.split(".")[0], ly_s(n))
    bl, n_bl = agree("bnd_layer")
    put("layer_Metal1", ly_s("Metal1.drawing"), "Metal1 drawing")
    put("layer_Metal1_pin", ly_s("Metal1.pin"), "Metal1.pin")
    put("layer_Metal1_text", ly_s("Metal1.text"), "Metal1.text, the pin names")
    put("layer_prBoundary", ly_s(bl), f"{bl}: {n_bl}/{N} cells")
    n_pins = sum(r["pins_ok"] for r in rows)
    put("pin_layers", "{%s %s %s}" % (ly_s("Metal1.drawing"), ly_s("Metal1.pin"),
                                      ly_s("Metal1.text")),
        f"label on a pin shape drawn on Metal1: {n_pins}/{N}")

    out += ["", "# Row and site (LEF SITE)"]
    put("site", lef["site"], f"macros on it: {n_site}/{N}")
    put("site_symmetry", "{%s}" % " ".join(lef["site_sym"]))
    put("cell_symmetry", "{%s}" % sym, f"LEF macros: {n_sym}/{N}")
    put("site_width", um(sw))
    put("row_height", um(sh), f"boundary (0,0)-(W,{um(sh)}): "
        f"{sum(r['bnd_ok'] for r in rows)}/{N}")
    put("cell_width_step", um(sw), f"W a multiple, equal to LEF SIZE: {n_w}/{N}")

    out += ["", "# Metal1 rails over the full width, drawn on Metal1 and Metal1.pin"]
    vss, n_vss = agree("VSS")
    vdd, n_vdd = agree("VDD")
    width, n_width = mode([b[1] - b[0] for r in rows for b in (r["VSS"], r["VDD"]) if b])
    put("rail_width", um(width), f"{n_width}/{2 * N} rails")
    put("vss_rail_y", rng(vss), f"{n_vss}/{N}")
    put("vdd_rail_y", rng(vdd), f"{n_vdd}/{N}")
    put("rail_pin_same", 1, f"pin shape equals the rail: "
        f"{sum(r['VSS_pin'] and r['VDD_pin'] for r in rows)}/{N}")

    out += ["", "# Wells and implants"]
    v, n = agree("nwell_y")
    put("nwell_y", rng(v), f"{n}/{N}")
    v, n = agree("nwell_ovh")
    put("nwell_overhang", um(v[0]) if v[0] == v[1] else rng(v),
        f"beyond x=0 and x=W: {n}/{N}")
    v, n = agree("psd_pmos_y")
    put("psd_pmos_y", rng(v), f"PMOS region: {n}/{N}")
    v, n = agree("psd_ptap_y")
    put("psd_ptap_y", rng(v), f"ptap strip: {n}/{N}")
    v, n = agree("psd_ovh", lambda s: tuple(sorted(s)))
    put("psd_overhang", um(v[0]) if len(v) == 1 else "{%s}" % " ".join(map(um, v)),
        f"both regions, both sides: {n}/{N}")

    out += ["", "# Taps: built into the cells (no tap cell in the kit)"]
    v, n = agree("ptap_y")
    put("ptap_activ_y", rng(v), f"ptap Activ under VSS: {n}/{N}")
    v, n = agree("ntap_y")
    put("ntap_activ_y", rng(v), f"ntap Activ in NWell under VDD: {n}/{N}")
    both = sum(r["ptap_y"] is not None and r["ntap_y"] is not None for r in rows)
    put("tap_policy", "builtin" if both == N else "mixed",
        f"cells with both full-width tap strips: {both}/{N}")

    out += ["", "# Contacts and Metal1 rules (tech LEF)"]
    (cw, ch), n_c = mode([s for r in rows for s in r["cont"]])
    if cw != ch:
        sys.exit(f"measure_template: error: most common Cont is not square ({cw}x{ch})")
    put("cont_size", um(cw), f"cells with only this Cont: "
        f"{sum(r['cont'] == [(cw, ch)] for r in rows)}/{N}")
    put("metal1_width", um(lef["m1_width"]), "LEF WIDTH")
    put("metal1_space", um(lef["m1_space"]), "LEF spacing, width 0, run length 0")
    put("metal1_pitch", um(lef["m1_pitch"]), f"LEF PITCH, {lef['m1_dir'].lower()}")
    sys.stdout.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
