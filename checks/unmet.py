#!/usr/bin/env python3
"""The unmet list: every goal of every cell's spec, measured, and checked
against unmet.tsv (figure, goal, measured, where).

    python3 checks/unmet.py            print the list; exit 1 if unmet.tsv is wrong
    python3 checks/unmet.py --write    rewrite unmet.tsv from the measurements
    [--list F] another list; [--reports DIR] another folder of reports

Goals against the kit (delay_per_area_vs_kit) are read from the committed
report (reports/CELL.md), which measures our cell and the kit peer like for
like: both Magic-extracted, one bench. The others come from the typical Liberty.

A row for a figure that is met, a missing row for one that is not, or a
measured value off by more than 1 % are each a failure.
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import libcompare  # noqa: E402
import report  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TYP_LIB = ROOT / "lib" / "setro_typ_1p20V_27C.lib"
REPORTS = ROOT / "reports"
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


def kit_ratio(cell, reports):
    """Delay per area against the kit peer, like for like: from the committed
    report, where both cells are Magic-extracted and measured on one bench
    (tests/test_report.py proves the report current against a fresh run)."""
    md = Path(reports) / f"{cell}.md"
    if not md.is_file():
        raise SystemExit(f"unmet: {cell}: no {report.show(md)} for delay_per_area_vs_kit: run `make reports`")
    dpa = report.parse_dpa(md.read_text())
    if "typ" not in dpa:
        raise SystemExit(f"unmet: {cell}: {report.show(md)} has no typ row '{report.DPA}': run `make reports`")
    return dpa["typ"]


def measure(cell, lib):
    """Figure name -> measured value, for every figure a spec may name."""
    out = {}
    r, f = libcompare.first_point(lib, cell, "A", "Y")
    area = float(cell_group(lib, cell).attr("area")[0])
    out["cell_rise_typ_ps"] = r * 1000
    out["cell_fall_typ_ps"] = f * 1000
    out["rise_fall_skew_pct"] = (max(r, f) / min(r, f) - 1) * 100
    out["area_um2"] = area
    return out


def figures(reports=REPORTS):
    """Rows (cell, figure, goal text, measured, met, where) over all cells."""
    lib = libcompare.read(TYP_LIB)
    rows = []
    for spec in sorted((ROOT / "cells").glob("*/spec.tcl")):
        cell = spec.parent.name
        goals, peer, _ = tcl_dict(spec.read_text())
        got = measure(cell, lib)
        where = {name: f"{TYP_LIB.relative_to(ROOT)} (typ 1.20 V 27 C, slew 18.6 ps, load 1 fF)" for name in got}
        if "delay_per_area_vs_kit" in goals:
            if not peer:
                raise SystemExit(f"unmet: {cell}: goal delay_per_area_vs_kit but no kit_peer in its spec")
            got["delay_per_area_vs_kit"] = kit_ratio(cell, reports)
            where["delay_per_area_vs_kit"] = (f"reports/{cell}.md (typ 1.20 V 27 C, slew 18.6 ps, load 1 fF; "
                                              f"ours and {peer} both Magic-extracted, one bench)")
        for name, lim in goals.items():
            if name not in got:
                raise SystemExit(f"unmet: {cell}: no measurement for goal {name}")
            v = got[name]
            ok = v >= lim.get("min", float("-inf")) and v <= lim.get("max", float("inf"))
            goal = " ".join(f"{'>=' if k == 'min' else '<='} {x:g}" for k, x in lim.items())
            rows.append((cell, name, goal, v, ok, where[name]))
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
    ap.add_argument("--reports", default=str(REPORTS))
    a = ap.parse_args()
    rows = figures(a.reports)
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
