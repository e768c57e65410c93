"""Helpers for the gate tests: run the checks/ scripts, take kit cells into a
run folder, read rule values from the kit's DRC deck (never guessed)."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
CELL = "setro_dly2_1"
DRC_DIR = "libs.tech/klayout/tech/drc"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def python_exe():
    return os.environ.get("PYTHON_EXE") or shutil.which("python3") or sys.executable


def run_check(script, *args, env=None):
    """Run checks/<script>.py; returns CompletedProcess (stdout+stderr in .out)."""
    p = subprocess.run([python_exe(), str(ROOT / "checks" / f"{script}.py"), *map(str, args)],
                       cwd=ROOT, capture_output=True, text=True, env=env)
    p.out = p.stdout + p.stderr
    return p


def markers(out):
    """{rule: n} from the marker table drc.py prints, and the total."""
    rules, total = {}, None
    for line in out.splitlines():
        m = re.match(r"^  (\S+)\s+(\d+)\s", line)
        if m and m.group(1) != "rule":
            rules[m.group(1)] = int(m.group(2))
        m = re.match(r"^  total markers: (\d+)", line)
        if m:
            total = int(m.group(1))
    return rules, total


def kinds(out):
    """{kind: n} from drc.py's total line, e.g. {'edge-pair': 2, 'edge': 1}."""
    m = re.search(r"total markers: \d+ \(([^)]*)\)", out)
    if not m:
        return {}
    return {k: int(n) for n, k in (s.strip().split(" ", 1) for s in m.group(1).split(","))}


def deck_rule(kit, key):
    """A rule value as the main DRC deck gets it: the tech JSON merged with
    the deck's default JSON, the default winning (Ruby tech.merge(default))."""
    tech = kit / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
    default = kit / DRC_DIR / "rule_decks/sg13g2_tech_default.json"
    rules = {}
    for f in (tech, default):
        if f.is_file():
            rules.update(json.loads(f.read_text()).get("drc_rules", {}))
    return float(rules[key])


def maximal_rule(kit, rule):
    """The value in a rule's description in the sg13g2_maximal deck (e.g. M1.d)."""
    text = (kit / DRC_DIR / "rule_decks/sg13g2_maximal.drc").read_text()
    m = re.search(r'output\("' + re.escape(rule) + r'", "[^"]*= ([\d.]+)"\)', text)
    return float(m.group(1))


def offgrid_grid_nm(kit):
    text = (kit / DRC_DIR / "rule_decks/geometry/3_1_offgrid.drc").read_text()
    return int(re.search(r"GRID = (\d+)\.nm", text).group(1))


def kit_layout(kit):
    ly = kdb.Layout()
    ly.read(str(kit / KIT_GDS))
    return ly


def kit_cell_gds(kit, cell, out, rename=None):
    """One kit cell (with its tree) into its own GDS in the run folder."""
    src = kit_layout(kit)
    ly = kdb.Layout()
    ly.dbu = src.dbu
    c = ly.create_cell(rename or cell)
    c.copy_tree(src.cell(cell))
    ly.write(str(out))
    return out


def kit_subckt(kit, cell):
    """The .SUBCKT ... .ENDS text of a kit cell from the kit CDL."""
    text = (kit / KIT_CDL).read_text()
    m = re.search(rf"^\.SUBCKT {re.escape(cell)} .*?^\.ENDS\b.*?$", text, re.M | re.S)
    return m.group(0) + "\n"


def um(ly, v):
    return int(round(v / ly.dbu))


def our_cell_ready(root):
    """The lead's cell and its views step exist (else our-cell tests skip)."""
    return (root / "cells" / CELL / f"{CELL}.mag").is_file() and (root / "tcl" / "views.tcl").is_file()


def fake_klayout(folder, body):
    """A `klayout` first on PATH that does BODY (sh); $REAL is the real one."""
    real = shutil.which("klayout")
    folder.mkdir(parents=True, exist_ok=True)
    f = folder / "klayout"
    f.write_text(f'#!/bin/sh\nREAL="{real}"\n[ "$*" = "-b -v" ] && exec "$REAL" "$@"\n{body}\n')
    f.chmod(0o755)
    env = dict(os.environ)
    env["PATH"] = f"{folder}{os.pathsep}{env.get('PATH', '')}"
    return env
