#!/usr/bin/env python3
"""DRC sign-off gate: the kit's KLayout deck (run_drc.py), judged from its reports.

    $PYTHON_EXE checks/drc.py LAYOUT.gds [--topcell CELL] [--run-dir DIR]
                               [--density-thr N] [--mp N]

Runs $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py with
--no_density into a fresh run folder, then reads every .lyrdb there and counts
every marker (edge pairs, edges, polygons, boxes, texts ... every item) per
rule. run_drc.py's exit code is not used: it can pass with a deck that died.

Pass (exit 0) only if
  - the top cell, with its hierarchy, draws on Activ, GatPoly and Metal1
    (checked before the deck: an empty cell, or a layout of another process
    whose layers the deck does not know, would give 0 markers),
  - every deck part that run_drc.py starts wrote its "completed" line,
  - at least one .lyrdb was written and parses, and
  - the total marker count is 0.
Exit 1 on markers or a broken run, 2 on bad input or no kit ("nokit").
"""
import argparse
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from collections import Counter, defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import (GateError, Timer, check_gds, die, fresh_run_dir, kit_file, missing_layers,  # noqa: E402
                    pick_topcell, python_exe, read_layout, template_layers)

TOOL = "drc"
DECK_DIR = "libs.tech/klayout/tech/drc"
# Layers every standard cell or block draws on (numbers from template.tcl).
MUST_DRAW = ("Activ", "GatPoly", "Metal1")
# Each KLayout deck logs this as its last line; a deck that died midway lacks it.
DONE = re.compile(r"KLayout DRC run .* completed in")
# run_drc.py's log lines at level ERROR; it also logs its verdict on markers at that level.
RUN_ERROR = re.compile(r"^\S+ \S+ \| ERROR +\| (.*)$", re.M)
VIOLATION_NOTE = re.compile(r"^=+$|Violations were detected|Violated rules are")


def deck_parts(deck_dir, mp):
    """The deck runs run_drc.py starts with --no_density and extra rules on.

    One process (mp 1): the main deck with table "main", then sg13g2_maximal.
    Several: one process per rule table (the table files under rule_decks/,
    named as run_drc.py names them) plus sg13g2_maximal.
    """
    if not mp or mp <= 1:
        return ["main", "sg13g2_maximal"]
    parts = []
    for sub in ("feol", "beol", "forbidden", "geometry", "pin"):
        for f in sorted((deck_dir / "rule_decks" / sub).glob("*.drc")):
            bits = f.stem.split("_")
            parts.append("_".join(bits[2:]) if len(bits) >= 3 else f.stem)
    return parts + ["sg13g2_maximal"]


def marker_kind(item):
    """Kind of a marker: the type word of its first value ("edge-pair", "polygon" ...)."""
    for v in item.iter("value"):
        text = (v.text or "").strip()
        m = re.match(r"([a-z][a-z-]*)\s*:", text)
        return m.group(1) if m else "other"
    return "none"


def read_lyrdb(path):
    """Markers of one report: {rule: Counter(kind -> n)}. Raises on a broken file."""
    root = ET.parse(path).getroot()
    if root.tag != "report-database":
        raise ValueError(f"{path.name} is not a KLayout report database")
    counts = defaultdict(Counter)
    items = root.find("items")
    if items is None:
        # KLayout writes <items> (empty when clean): without it the markers are not there to count
        raise ValueError(f"{path.name} has no <items> section")
    for item in items:
        rule = (item.findtext("category") or "?").strip().replace("'", "")
        counts[rule][marker_kind(item)] += 1
    return counts


def evaluate(run_dir, layout, topcell, parts):
    """Judge a finished run folder. Returns (ok, counts, problems)."""
    run_dir = Path(run_dir)
    problems = []
    stem = Path(layout).stem
    for part in parts:
        log = run_dir / f"{stem}_{topcell}_{part}.log"
        if not log.is_file():
            problems.append(f"deck part '{part}' left no log ({log.name}): it did not run")
        elif not DONE.search(log.read_text(errors="replace")):
            problems.append(f"deck part '{part}' did not complete (no 'completed in' line in {log.name})")
    out = run_dir / "run_drc.out"
    if out.is_file():
        text = out.read_text(errors="replace")
        for pat in ("Traceback", "generated an exception", "did not generate any result"):
            if pat in text:
                problems.append(f"run_drc.py output has '{pat}' (see {out})")
        # its own errors (KLayout not found, no top cell ...); markers are judged from the reports
        for m in RUN_ERROR.finditer(text):
            if not VIOLATION_NOTE.search(m.group(1)):
                problems.append(f"run_drc.py: {m.group(1).strip()}")
    counts = defaultdict(Counter)
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        problems.append("no .lyrdb report was written")
    for rep in reports:
        try:
            for rule, kinds in read_lyrdb(rep).items():
                counts[rule].update(kinds)
        except (ET.ParseError, ValueError) as e:
            problems.append(f"report {rep.name} unreadable: {e}")
    return not problems and not counts, counts, problems


def print_table(counts):
    kinds = sorted({k for c in counts.values() for k in c})
    total = sum(sum(c.values()) for c in counts.values())
    if counts:
        w = max(len(r) for r in counts) + 2
        print(f"  {'rule':<{w}}{'markers':>8}  " + "  ".join(kinds))
        for rule in sorted(counts):
            c = counts[rule]
            print(f"  {rule:<{w}}{sum(c.values()):>8}  " + "  ".join(f"{c.get(k, 0):>{len(k)}}" for k in kinds))
    by_kind = Counter()
    for c in counts.values():
        by_kind.update(c)
    detail = ", ".join(f"{n} {k}" for k, n in sorted(by_kind.items()))
    print(f"  total markers: {total}" + (f" ({detail})" if detail else ""))
    return total


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("layout", help="GDS/OASIS layout")
    ap.add_argument("--topcell", help="cell to check (default: the only top cell)")
    ap.add_argument("--run-dir", help="fresh folder for the run (default run/drc/<topcell>)")
    ap.add_argument("--density-thr", type=int, default=2, help="threads of the deck (default 2)")
    ap.add_argument("--mp", type=int, default=None, help="split the deck over N processes (default off)")
    a = ap.parse_args(argv)
    if a.density_thr < 1 or (a.mp is not None and a.mp < 1):
        die(TOOL, "--density-thr and --mp must be >= 1")
    try:
        run_drc = kit_file(f"{DECK_DIR}/run_drc.py")
        layout = check_gds(a.layout)
        topcell = pick_topcell(layout, a.topcell)
        need = template_layers(*MUST_DRAW)
        ly = read_layout(layout)
        miss, have = missing_layers(ly, ly.cell(topcell), need)
        run_dir = fresh_run_dir(a.run_dir, "drc", topcell)
    except GateError as e:
        die(TOOL, str(e))
    if miss:
        drawn = " ".join(f"{l}/{d}" for l, d in have[:12]) + (" ..." if len(have) > 12 else "")
        print(f"drc: {topcell}: draws on {drawn or 'no layer at all'}")
        for n in miss:
            print(f"drc: FAIL: {topcell} has no shape on {n} {'%d/%d' % need[n]} (hierarchy included)")
        print(f"drc: FAIL {topcell}: nothing on {', '.join(miss)}: empty, or not an IHP SG13G2 layout; "
              f"the deck was not run")
        return 1

    parts = deck_parts(run_drc.parent, a.mp)
    cmd = [python_exe(), str(run_drc), f"--path={layout}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--no_density", f"--density_thr={a.density_thr}"]
    if a.mp:
        cmd.append(f"--mp={a.mp}")
    t = Timer()
    print(f"drc: {topcell} from {layout.name}: run_drc.py, {len(parts)} deck part(s), "
          f"density_thr {a.density_thr}, mp {a.mp or 'off'}", flush=True)
    with open(run_dir / "run_drc.out", "w") as out:
        rc = subprocess.run(cmd, cwd=run_dir, stdout=out, stderr=subprocess.STDOUT).returncode
    ok, counts, problems = evaluate(run_dir, layout, topcell, parts)
    print(f"drc: {topcell}: run_drc.py done in {t} (exit {rc}, not used); reports in {run_dir}")
    total = print_table(counts)
    for p in problems:
        print(f"drc: FAIL: {p}")
    if ok:
        print(f"drc: PASS {topcell}: 0 markers")
        return 0
    if total:
        print(f"drc: FAIL {topcell}: {total} marker(s) in {len(counts)} rule(s)")
    return 1


if __name__ == "__main__":
    sys.exit(main())
