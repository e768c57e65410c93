#!/usr/bin/env python3
"""The unmet list: every goal of every cell's spec, measured, and checked
against unmet.tsv (figure, goal, measured, where).

    python3 checks/unmet.py            print the list; exit 1 if unmet.tsv is wrong
    python3 checks/unmet.py --write    rewrite unmet.tsv from the measurements

A row for a figure that is met, a missing row for one that is not, or a
measured value off by more than 1 % are each a failure.
"""
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import libcompare  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TYP_LIB = ROOT / "lib" / "setro_typ_1p20V_27C.lib"
KIT_TYP = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
HEADER = "figure\tgoal\tmeasured\twhere"


def tcl_dict(text):
    """The goals and kit peer of a spec.tcl (a Tcl dict literal, kept simple)."""
    goals = {}
    body = re.search(r"goals\s*\{(.*?)\n\s*\}", text, re.S)
    for m in re.finditer(r"(\w+)\s*\{([^}]*)\}", body.group(1) if body else ""):
        words = m.group(2).split()
        goals[m.group(1)] = dict(zip(words[::2], (float(w) for w in words[1::2])))
    peer = re.search(r"kit_peer\s+(\S+)", text)
    pins = re.search(r"kit_peer_pins\s*\{([^}]*)\}", text)
    return goals, (peer.group(1) if peer else None), dict(zip(*[iter(pins.group(1).split())] * 2)) if pins else {}


def cell_group(lib, cell):
    for g in lib.groups:
        if g.kind == "cell" and g.args == [cell]:
            return g
    raise ValueError(f"no cell {cell}")


def kit_cell(cell):
    """The kit peer's group, cut out of the kit's typical Liberty."""
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / KIT_TYP
    if not path.is_file():
        raise SystemExit("unmet: nokit: no kit Liberty at $PDK_ROOT/ihp-sg13g2/" + KIT_TYP)
    text = path.read_text()
    i = text.index(f"cell ({cell})") if f"cell ({cell})" in text else text.index(f'cell ("{cell}")')
    depth, j = 0, text.index("{", i)
    for k in range(j, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
    return libcompare.parse("library (kit) {\n" + text[i:k + 1] + "\n}")


def measure(cell, lib):
    """Figure name -> measured value, for every figure a spec may name."""
    out = {}
    r, f = libcompare.first_point(lib, cell, "A", "Y")
    area = float(cell_group(lib, cell).attr("area")[0])
    out["cell_rise_typ_ps"] = r * 1000
    out["cell_fall_typ_ps"] = f * 1000
    out["rise_fall_skew_pct"] = (max(r, f) / min(r, f) - 1) * 100
    out["area_um2"] = area
    return out, (r, f, area)


def figures():
    """Rows (cell, figure, goal text, measured, met, where) over all cells."""
    lib = libcompare.read(TYP_LIB)
    rows = []
    for spec in sorted((ROOT / "cells").glob("*/spec.tcl")):
        cell = spec.parent.name
        goals, peer, peer_pins = tcl_dict(spec.read_text())
        got, (r, f, area) = measure(cell, lib)
        if peer and "delay_per_area_vs_kit" in goals:
            kit = kit_cell(peer)
            kr, kf = libcompare.first_point(kit, peer, peer_pins.get("A", "A"), peer_pins.get("Y", "Y"))
            karea = float(cell_group(kit, peer).attr("area")[0])
            got["delay_per_area_vs_kit"] = ((r + f) / 2 / area) / ((kr + kf) / 2 / karea)
        where = f"{TYP_LIB.relative_to(ROOT)} (typ 1.20 V 27 C, slew 18.6 ps, load 1 fF)"
        for name, lim in goals.items():
            if name not in got:
                raise SystemExit(f"unmet: {cell}: no measurement for goal {name}")
            v = got[name]
            ok = v >= lim.get("min", float("-inf")) and v <= lim.get("max", float("inf"))
            goal = " ".join(f"{'>=' if k == 'min' else '<='} {x:g}" for k, x in lim.items())
            rows.append((cell, name, goal, v, ok, where))
    return rows


def read_list(path):
    rows = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#") or line == HEADER:
            continue
        cols = line.split("\t")
        if len(cols) != 4:
            raise SystemExit(f"unmet: {path}: bad row '{line}' (want 4 tab-separated columns)")
        rows[cols[0]] = cols
    return rows


def check(listed, rows):
    """Misses of the list against the measurements."""
    miss = []
    for cell, name, goal, v, ok, _ in rows:
        key = f"{cell}.{name}"
        if ok and key in listed:
            miss.append(f"{key} is met ({v:.4g}, goal {goal}) but listed as unmet")
        if not ok:
            if key not in listed:
                miss.append(f"{key} is not met ({v:.4g}, goal {goal}) and missing from the list")
                continue
            try:
                lv = float(listed[key][2].split()[0])
            except ValueError:
                miss.append(f"{key}: measured value '{listed[key][2]}' is not a number")
                continue
            if abs(lv - v) > 0.01 * abs(v):
                miss.append(f"{key}: listed as {lv:.4g}, measured {v:.4g}")
    known = {f"{r[0]}.{r[1]}" for r in rows}
    for key in listed:
        if key not in known:
            miss.append(f"{key}: listed but no spec names this goal")
    return miss


def render(rows):
    lines = [HEADER]
    for cell, name, goal, v, ok, where in rows:
        if not ok:
            lines.append(f"{cell}.{name}\t{goal}\t{v:.4g}\t{where}")
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--write", action="store_true")
    ap.add_argument("--list", default=str(ROOT / "unmet.tsv"))
    a = ap.parse_args()
    rows = figures()
    if a.write:
        Path(a.list).write_text(render(rows))
    listed = read_list(a.list)
    print(f"Unmet list ({Path(a.list).name}): {len(listed)} figure(s) not yet met")
    for cols in listed.values():
        print("  " + "  |  ".join(cols))
    print(f"Goals measured: {len(rows)}; met: {sum(r[4] for r in rows)}")
    for cell, name, goal, v, ok, _ in rows:
        print(f"  {'met  ' if ok else 'UNMET'} {cell}.{name} = {v:.4g} (goal {goal})")
    miss = check(listed, rows)
    for m in miss:
        print(f"unmet: FAIL: {m}")
    sys.exit(1 if miss else 0)


if __name__ == "__main__":
    main()
