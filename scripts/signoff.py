#!/usr/bin/env python3
"""reports/signoff.md: a row per cell, a column per gate, each with its key figure,
from the records the gate tests of one run left (tests/signoff.py).

    python3 scripts/signoff.py [--records DIR] [--out F]     write the table
    python3 scripts/signoff.py --check [--records DIR]       write this run's table beside the
                                                             records, compare with reports/signoff.md

A gate that left no record for a cell did not pass on it (or did not run): its
cell shows "missing", and --check fails. --check also fails on any cell or
figure that differs from the committed table: a figure that moved is either a
change to commit (`make signoff`) or a fault.
"""
import argparse
import difflib
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
import cellspec  # noqa: E402
import libcompare  # noqa: E402

RUN = Path(os.environ.get("SETRO_TEST_RUN") or ROOT / "run" / "tests").resolve()
OUT = ROOT / "reports" / "signoff.md"
# Column order and heading of each gate (the names the tests record under).
GATES = [
    ("drc", "DRC alone"),
    ("abut", "DRC in rows with kit cells"),
    ("lvs", "LVS"),
    ("frame", "frame"),
    ("xor", "XOR with kit cells"),
    ("views", "views"),
    ("lef", "LEF"),
    ("function", "function"),
    ("liberty_typ", "Liberty vs char, typ"),
    ("liberty_slow", "Liberty vs char, slow"),
    ("indep_typ", "independent bench, typ"),
    ("indep_slow", "independent bench, slow"),
    ("block_sta", "routed block, STA"),
]
TYP_LIB = ROOT / "lib" / "setro_typ_1p20V_27C.lib"


def read_records(folder):
    recs = {}
    for f in sorted(Path(folder).glob("*.json")):
        try:
            r = json.loads(f.read_text())
            recs[(r["cell"], r["gate"])] = r["figure"]
        except (ValueError, KeyError):
            raise SystemExit(f"signoff: error: damaged record {f}")
    return recs


def first_value(table):
    return libcompare._numbers(table.attr("values"))[0]


def liberty_figures(lib, cell):
    """Area and the slowest arc's delay (first table point, 18.6 ps, 1 fF) of
    the committed typical Liberty: the figures the gates above sign off. Delay
    arcs are the timing groups with delay tables, each edge it has (a state-holding
    cell's arc may have one); timing checks (setup, hold) are not arcs."""
    for g in lib.groups:
        if g.kind == "cell" and g.args == [cell]:
            area = float(g.attr("area")[0])
            worst = None
            for p in g.groups:
                for t in (t for t in p.groups if p.kind == "pin" and t.kind == "timing"):
                    for tab in t.groups:
                        edge = {"cell_rise": "rise", "cell_fall": "fall"}.get(tab.kind)
                        d = first_value(tab) if edge else None
                        if edge and (worst is None or d > worst[0]):
                            worst = (d, f"{t.attr('related_pin')[0]}->{p.args[0]} {edge}")
            delay = f"{worst[0] * 1000:.1f} ps ({worst[1]})" if worst else "no arc"
            return f"{area:.4f} um2", delay
    return "missing", "missing"


def liberty_checks(lib, cell):
    """The timing checks (setup, hold) of a cell in the committed typical Liberty:
    [(pin, related pin, timing type, rise first point, fall first point)]."""
    out = []
    for g in lib.groups:
        if g.kind == "cell" and g.args == [cell]:
            for p in g.groups:
                for t in (t for t in p.groups if p.kind == "pin" and t.kind == "timing"):
                    tabs = {x.kind: first_value(x) for x in t.groups if x.kind in ("rise_constraint", "fall_constraint")}
                    if tabs:
                        out.append((p.args[0], t.attr("related_pin")[0], t.attr("timing_type")[0],
                                    tabs.get("rise_constraint"), tabs.get("fall_constraint")))
    return out


def ps(v):
    return "missing" if v is None else f"{v * 1000:.1f} ps"


def table(recs, cells):
    lines = ["# Sign-off", "",
             "Written by `python3 scripts/signoff.py` from the gate tests of one `make test` run",
             "(each passing gate records its key figure); CI compares a fresh run with this file.",
             "Area and delay (the slowest arc at typ, 18.6 ps, 1 fF) are read from the committed",
             f"`{os.path.relpath(TYP_LIB, ROOT)}`.",
             "", "| cell | " + " | ".join(h for _, h in GATES) + " | area | delay |",
             "| --- | " + " | ".join("---" for _ in GATES) + " | --- | --- |"]
    lib = libcompare.read(TYP_LIB)
    for c in cells:
        area, delay = liberty_figures(lib, c)
        lines.append(f"| {c} | " + " | ".join(recs.get((c, g), "missing") for g, _ in GATES)
                     + f" | {area} | {delay} |")
    checks = [(c, x) for c in cells for x in liberty_checks(lib, c)]
    if checks:
        lines += ["", "Timing checks of the same Liberty (first table point, 18.6 ps on both pins; the constrained",
                  "pin's rise and fall):", "", "| cell | pin | related pin | check | rise | fall |",
                  "| --- | --- | --- | --- | --- | --- |"]
        lines += [f"| {c} | {pin} | {rel} | {typ} | {ps(r)} | {ps(f)} |" for c, (pin, rel, typ, r, f) in checks]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--records", default=str(RUN / "signoff"))
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)
    if not Path(a.records).is_dir():
        print(f"signoff: FAIL: no records in {a.records}: run the tests first (make test)")
        return 1
    text = table(read_records(a.records), cellspec.cells())
    missing = text.count("| missing")
    if not a.check:
        tmp = Path(a.out).with_suffix(".tmp")
        tmp.write_text(text)
        os.replace(tmp, a.out)
        print(f"signoff: wrote {a.out} ({missing} missing)")
        return 1 if missing else 0
    ref = Path(a.out)
    old = ref.read_text() if ref.is_file() else ""
    fresh = Path(a.records).parent / "signoff.md"      # this run's table, beside its records
    fresh.write_text(text)
    print(text, end="")
    if missing:
        print(f"signoff: FAIL: {missing} gate result(s) missing (a gate did not pass or did not run)")
    if old != text:
        diff = difflib.unified_diff(old.splitlines(), text.splitlines(), str(ref), "this run", lineterm="")
        print("\n".join(diff))
        print(f"signoff: FAIL: this run differs from the committed {ref.name}")
        return 1
    if missing:
        return 1
    print(f"signoff: PASS: this run equals the committed {ref.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
