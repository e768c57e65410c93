#!/usr/bin/env python3
"""Port order: a cell's interface, stated once, held by every view that carries an order.

    python3 checks/ports.py CELL [--views DIR] [--cdl F] [--model F] [--lef F]

A library user instantiates a cell by its port order. The order is stated once,
by the pins of the cell's spec (cells/CELL/spec.tcl, in the order written), and
every view that carries an order must give exactly that list:
  - the hand-written schematic, cells/CELL/CELL.cdl: the .SUBCKT line (all pins);
  - the LVS netlist CELL.spice and the parasitic netlist CELL.pex.spice that
    `views` writes: the .subckt line (all pins; Magic orders them by the .mag's
    port indices, so a .mag with its port indices exchanged shows here);
  - the Verilog stub CELL_stub.v that `views` writes (all pins);
  - the Verilog model cells/CELL/CELL.v: its module ports are the signal pins
    in the spec's order; the model has no supply pins (like the kit's models);
  - the LEF, cells/CELL/CELL.lef and the one `views` writes: the order of the
    MACRO's PIN groups (all pins).
Views without an order: the GDS and the .mag (labels; held through the
netlists and LEF Magic makes from them) and the Liberty (pins by name).
checks/lvs.py holds the schematic's .SUBCKT line to the same order.

--views DIR: the views of one run (default build/views/CELL); --cdl, --model,
--lef: another file in place of the committed one.
Exit 1 if any view is off the order (each named, with both lists), 2 on bad
input (no cell, no spec, a view missing, without the cell or defining it twice).
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cellspec  # noqa: E402
from common import GateError, die  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOOL = "ports"


def spec_order(cell, path=None):
    """Every pin of the spec, in the order written."""
    p = list(cellspec.pins(cell, path))
    if not p:
        raise GateError(f"{cell}: the spec names no pins")
    return p


def signal_order(cell, path=None):
    """The spec's pins less the supplies (use power or ground), in order."""
    return [p for p, d in cellspec.pins(cell, path).items() if d.get("use", "signal") not in ("power", "ground")]


def subckt_ports(words):
    """The ports of a .SUBCKT line split into words (keyword and name first): they end
    where the parameters (name=value, PARAMS:) begin; "/" is CDL's separator."""
    ports = []
    for x in words[2:]:
        if "=" in x or x.lower() == "params:":
            break
        if x != "/":
            ports.append(x)
    return ports


def spice_ports(text, cell):
    """Ports of `.SUBCKT cell` (any case of the keyword, continuation lines joined);
    None if the text has no such line, else a list per definition."""
    text = re.sub(r"\r?\n[ \t]*\+", " ", text)
    found = [subckt_ports(w) for w in map(str.split, text.splitlines())
             if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == cell]
    return found or None


def verilog_ports(text, cell):
    """Ports of `module cell (...)`, ANSI or not, in order, a list per definition; None if
    there is no such module."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    found = []
    for m in re.finditer(rf"\bmodule\s+{re.escape(cell)}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S):
        ports = []
        for item in m.group(1).split(","):
            words = re.sub(r"\[[^\]]*\]", " ", item).split()
            if words:
                ports.append(words[-1])
        found.append(ports)
    return found or None


def lef_pins(text, cell):
    """PIN names of `MACRO cell`, in order, a list per definition; None if the LEF has no
    such macro."""
    found = [re.findall(r"^\s*PIN\s+(\S+)", m.group(1), re.M)
             for m in re.finditer(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$",
                                  text, re.M | re.S)]
    return found or None


def views(cell, views_dir=None, cdl=None, model=None, lef=None):
    """[(view, file, its order, the order it must have)] of a cell."""
    d = Path(views_dir) if views_dir else ROOT / "build" / "views" / cell
    folder = ROOT / "cells" / cell
    every, signals = spec_order(cell), signal_order(cell)
    return [
        ("schematic .SUBCKT", Path(cdl) if cdl else folder / f"{cell}.cdl", spice_ports, every),
        ("LVS netlist .subckt", d / f"{cell}.spice", spice_ports, every),
        ("parasitic netlist .subckt", d / f"{cell}.pex.spice", spice_ports, every),
        ("Verilog stub", d / f"{cell}_stub.v", verilog_ports, every),
        ("Verilog model (signal pins)", Path(model) if model else folder / f"{cell}.v", verilog_ports, signals),
        ("LEF PIN order", Path(lef) if lef else folder / f"{cell}.lef", lef_pins, every),
        ("LEF PIN order of views", d / f"{cell}.lef", lef_pins, every),
    ]


def show(p):
    p = Path(p).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def check(cell, **kw):
    """(lines, misses): a line per view, a miss per view off the order."""
    lines, misses = [], []
    for view, f, read, want in views(cell, **kw):
        if not f.is_file():
            raise GateError(f"{cell}: {view}: no file {show(f)}")
        got = read(f.read_text(errors="replace"), cell)
        if got is None:
            raise GateError(f"{cell}: {view}: {show(f)} does not define {cell}")
        # a second definition: which one a tool reads is its own choice, so no one order
        if len(got) > 1:
            raise GateError(f"{cell}: {view}: {show(f)} defines {cell} {len(got)} times")
        got = got[0]
        if got == want:
            lines.append(f"{view} ({show(f)}): {' '.join(got)}")
        else:
            misses.append(f"{view} ({show(f)}): {' '.join(got) or '(none)'}; "
                          f"the cell's order (spec.tcl pins): {' '.join(want)}")
    return lines, misses


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("--views", help="folder of the views (default build/views/CELL)")
    ap.add_argument("--cdl")
    ap.add_argument("--model")
    ap.add_argument("--lef")
    a = ap.parse_args(argv)
    try:
        if a.cell not in cellspec.cells():
            raise GateError(f"no cell {a.cell} under cells/")
        lines, misses = check(a.cell, views_dir=a.views, cdl=a.cdl, model=a.model, lef=a.lef)
    except (GateError, cellspec.SpecError) as e:
        die(TOOL, str(e))
    for ln in lines:
        print(f"ports: {a.cell}: {ln}")
    for m in misses:
        print(f"ports: FAIL: {a.cell}: {m}")
    if misses:
        print(f"ports: FAIL {a.cell}: {len(misses)} view(s) off the cell's port order")
        return 1
    print(f"ports: PASS {a.cell}: {len(lines)} views in the cell's port order")
    return 0


if __name__ == "__main__":
    sys.exit(main())
