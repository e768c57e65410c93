"""Port order (checks/ports.py): every view of every cell that carries an order lists
the pins in the order of the cell's spec; one view off while the others hold, a
view missing, or a view without the cell each fail."""
import re
import shutil

import pytest

import cellspec
import ports as po
from conftest import CELLS, FIRST, ROOT
from gatelib import run_check

# Every view that carries an order, as the README names them: the check must read each.
VIEWS = ["schematic .SUBCKT", "LVS netlist .subckt", "parasitic netlist .subckt", "Verilog stub",
         "Verilog model (signal pins)", "LEF PIN order", "LEF PIN order of views"]


def copy_views(cell, views_of, rundir):
    """Every file ports.py reads for the cell, copied into rundir: (args, view -> copied file)."""
    out = rundir / "v"
    out.mkdir()
    got = {}
    views = po.views(cell, views_of(cell))
    assert [v for v, *_ in views] == VIEWS, [v for v, *_ in views]
    for view, f, _, _ in views:
        dst = out / (f"committed_{f.name}" if f.parent == ROOT / "cells" / cell else f.name)
        shutil.copy(f, dst)
        got[view] = dst
    args = ["--views", out, "--cdl", got["schematic .SUBCKT"], "--model", got["Verilog model (signal pins)"],
            "--lef", got["LEF PIN order"]]
    return args, got


def exchange(text, view, cell, a, b):
    """The view's text with the ports a and b exchanged where the view states its order."""
    if view.startswith("LEF"):
        # the PIN groups exchange places: each block PIN X ... END X moves whole
        blocks = {p: re.search(rf"^  PIN {p}\n.*?^  END {p}\n", text, re.M | re.S).group(0) for p in (a, b)}
        tmp = text.replace(blocks[a], "\0A").replace(blocks[b], "\0B")
        return tmp.replace("\0A", blocks[b]).replace("\0B", blocks[a])
    if view.startswith("Verilog"):
        head = re.search(rf"\bmodule\s+{cell}\s*\((.*?)\)\s*;", text, re.S)
        new = re.sub(rf"\b({a}|{b})\b", lambda m: b if m.group(1) == a else a, head.group(1))
        return text[:head.start(1)] + new + text[head.end(1):]
    line = re.search(rf"^\.subckt {cell} .*$", text, re.M | re.I)
    new = re.sub(rf"\b({a}|{b})\b", lambda m: b if m.group(1) == a else a, line.group(0)[len(f".subckt {cell}"):])
    return text[:line.start()] + line.group(0)[:len(f".subckt {cell}")] + new + text[line.end():]


def ports(*args):
    p = run_check("ports", *args)
    print(p.out)
    return p


@pytest.mark.parametrize("cell", CELLS)
def test_cell_ports_in_order(views_of, cell):
    """The committed schematic, model and LEF and the views of a fresh run all hold the spec's order."""
    p = ports(cell, "--views", views_of(cell))
    assert p.returncode == 0 and f"ports: PASS {cell}: {len(VIEWS)} views" in p.out, p.out
    order = " ".join(cellspec.pins(cell))
    assert p.out.count(f": {order}\n") == len(VIEWS) - 1, p.out   # the model: signal pins alone


@pytest.mark.parametrize("cell", FIRST)
@pytest.mark.parametrize("view", VIEWS)
def test_one_view_off_fails(views_of, rundir, cell, view):
    """One view with its first two signal ports exchanged, the others in order: that view alone is named."""
    args, got = copy_views(cell, views_of, rundir)
    p = ports(cell, *args)
    assert p.returncode == 0, p.out
    a, b = (cellspec.inputs(cell) + cellspec.outputs(cell))[:2]
    f = got[view]
    f.write_text(exchange(f.read_text(), view, cell, a, b))
    p = ports(cell, *args)
    fails = re.findall(r"^ports: FAIL: (.*)$", p.out, re.M)
    assert p.returncode == 1 and len(fails) == 1 and fails[0].startswith(f"{cell}: {view} ("), \
        f"{view} with {a} and {b} exchanged: not caught\n{p.out}"
    print(f"{cell}: {view} with {a} and {b} exchanged -> caught: {fails[0]}")


@pytest.mark.parametrize("cell", FIRST)
def test_one_port_renamed_fails(views_of, rundir, cell):
    """A single port off (the stub's last pin written in the other case), the rest in place."""
    args, got = copy_views(cell, views_of, rundir)
    pin = list(cellspec.pins(cell))[-1]
    f = got["Verilog stub"]
    f.write_text(re.sub(rf"\binout {pin}\b", f"inout {pin.swapcase()}", f.read_text()))
    p = ports(cell, *args)
    assert p.returncode == 1 and "ports: FAIL: " + f"{cell}: Verilog stub" in p.out, p.out


@pytest.mark.parametrize("cell", FIRST)
def test_missing_or_garbled_view_fails(views_of, rundir, cell):
    """A view that is not there, or that does not define the cell, is an error (exit 2), never a pass."""
    args, got = copy_views(cell, views_of, rundir)
    pex = got["parasitic netlist .subckt"]
    text = pex.read_text()
    pex.unlink()
    p = ports(cell, *args)
    assert p.returncode == 2 and "no file" in p.out, p.out
    pex.write_text(text.replace(f".subckt {cell} ", ".subckt other_cell "))
    p = ports(cell, *args)
    assert p.returncode == 2 and "does not define" in p.out, p.out
    pex.write_text(text + "\n" + text)
    p = ports(cell, *args)
    assert p.returncode == 2 and "2 times" in p.out, p.out
    p = ports("no_such_cell")
    assert p.returncode == 2 and "no cell no_such_cell" in p.out, p.out


def test_readers():
    """The three readers on the forms they meet (continuation lines, parameters, non-ANSI ports)."""
    assert po.spice_ports(".SUBCKT c A\n+ B C PARAMS: w=1\n", "c") == [["A", "B", "C"]]
    assert po.spice_ports(".subckt c A B / VDD\n", "c") == [["A", "B", "VDD"]]
    assert po.spice_ports(".subckt d A\n", "c") is None
    assert po.verilog_ports("module c (A, B, Y);\n input A;\n", "c") == [["A", "B", "Y"]]
    assert po.verilog_ports("// module c (X);\nmodule c (input [1:0] A, output Y);", "c") == [["A", "Y"]]
    assert po.verilog_ports("module c (A, B);\nendmodule\nmodule c (B, A);\n", "c") == [["A", "B"], ["B", "A"]]
    assert po.lef_pins("MACRO c\n  PIN B\n  END B\n  PIN A\n  END A\nEND c\n", "c") == [["B", "A"]]
    assert po.lef_pins("MACRO d\nEND d\n", "c") is None


# Views that state the order with their own syntax: a second definition of the cell, and a
# view cut short, each in one view while the others hold.
SECOND = {
    "Verilog stub": lambda text, cell, a, b: text + "\n" + exchange(text, "Verilog stub", cell, a, b),
    "Verilog model (signal pins)": lambda text, cell, a, b: text + "\n" + exchange(text, "Verilog model", cell, a, b),
    "LEF PIN order": lambda text, cell, a, b: text + "\n" + exchange(text, "LEF", cell, a, b),
    "LEF PIN order of views": lambda text, cell, a, b: text + "\n" + exchange(text, "LEF", cell, a, b),
    "schematic .SUBCKT": lambda text, cell, a, b: text + "\n" + exchange(text, "schematic", cell, a, b),
}


@pytest.mark.parametrize("cell", FIRST)
@pytest.mark.parametrize("view", SECOND)
def test_view_defined_twice_fails(views_of, rundir, cell, view):
    """A view that defines the cell a second time, that one with two ports exchanged: which of the
    two a tool reads is its own choice, so the view cannot say one order; never a pass."""
    args, got = copy_views(cell, views_of, rundir)
    a, b = (cellspec.inputs(cell) + cellspec.outputs(cell))[:2]
    f = got[view]
    f.write_text(SECOND[view](f.read_text(), cell, a, b))
    p = ports(cell, *args)
    assert p.returncode != 0 and "ports: PASS" not in p.out, f"{view} defining {cell} twice: not caught\n{p.out}"
    assert p.returncode == 2 and "2 times" in p.out, p.out
    print(f"{view} defining {cell} twice (the second with {a} and {b} exchanged): {p.out.strip().splitlines()[-1]}")


CUT = {
    "Verilog stub": lambda text, cell: text[:text.index(",") + 1],
    "Verilog model (signal pins)": lambda text, cell: text[:text.index(",", text.index(f"module {cell}")) + 1],
    "LEF PIN order": lambda text, cell: text[:text.index(f"END {cell}")],
    "LEF PIN order of views": lambda text, cell: text[:text.rindex("  PIN ")],
    "LVS netlist .subckt": lambda text, cell: text[:text.index(f".subckt {cell}")],
}


@pytest.mark.parametrize("cell", FIRST)
@pytest.mark.parametrize("view", CUT)
def test_view_cut_short_fails(views_of, rundir, cell, view):
    """One view cut short (inside its port list, before its END, before its .subckt line): an
    error naming the view, never a pass on the ports read so far."""
    args, got = copy_views(cell, views_of, rundir)
    f = got[view]
    f.write_text(CUT[view](f.read_text(), cell))
    p = ports(cell, *args)
    assert p.returncode == 2 and "ports: PASS" not in p.out and view in p.out, \
        f"{view} cut short: not refused\n{p.out}"
    print(f"{view} cut short: {p.out.strip().splitlines()[-1]}")


@pytest.mark.parametrize("cell", FIRST)
@pytest.mark.parametrize("kind", ["missing", "extra", "twice"])
def test_one_view_one_port_off_fails(views_of, rundir, cell, kind):
    """The LEF of the views with one port missing, one extra, or one port listed twice, the
    other views as they are: that view alone is named."""
    args, got = copy_views(cell, views_of, rundir)
    f = got["LEF PIN order of views"]
    text = f.read_text()
    last = list(cellspec.pins(cell))[-1]
    block = re.search(rf"^  PIN {last}\n.*?^  END {last}\n", text, re.M | re.S).group(0)
    new = {"missing": text.replace(block, ""),
           "extra": text.replace(block, block + "  PIN EXTRA\n    DIRECTION INPUT ;\n  END EXTRA\n"),
           "twice": text.replace(block, block + block)}[kind]
    f.write_text(new)
    p = ports(cell, *args)
    fails = re.findall(r"^ports: FAIL: (.*)$", p.out, re.M)
    assert p.returncode == 1 and len(fails) == 1 and fails[0].startswith(f"{cell}: LEF PIN order of views ("), \
        f"LEF of views with a port {kind}: not caught\n{p.out}"
    print(f"LEF of views with port {last} {kind}: {fails[0]}")
