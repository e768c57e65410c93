#!/usr/bin/env python3
"""Liberty reader and value-by-value comparison, plus the Verilog specify check.

  python3 checks/libcompare.py REF.lib NEW.lib [--cell CELL]     exit 1 on any miss
  python3 checks/libcompare.py --specify CELL.v TYP.lib [--cell CELL]
  exit 2: a file missing, empty, garbled or cut off, no cell to compare

Tolerance: 1 % of the reference for delay, transition, power, capacitance and
leakage values; time values (delays, transitions, max_transition) also pass
within 0.5 ps (0.0005 ns), timing checks (rise/fall_constraint) within 1 ps
(their bisection's step). Every other number (indices, area, voltages,
temperatures) and every non-numeric attribute must be equal. A value or group
present on one side only is a miss.

Specify: one path (P => O) = (rise, fall); per timing arc of the cell (each
arc's first table point, %.3f ns), no other path, no path twice.
"""
import argparse
import re
import sys

REL = 0.01
TIME_ABS = 0.0005  # ns

# Kind of each numeric value, by its attribute or enclosing table group.
KINDS = {
    "cell_rise": "delay", "cell_fall": "delay",
    "rise_transition": "transition", "fall_transition": "transition",
    "max_transition": "transition", "default_max_transition": "transition",
    "rise_power": "power", "fall_power": "power",
    "capacitance": "capacitance", "rise_capacitance": "capacitance",
    "fall_capacitance": "capacitance", "rise_capacitance_range": "capacitance",
    "fall_capacitance_range": "capacitance", "min_capacitance": "capacitance",
    "max_capacitance": "capacitance", "default_max_capacitance": "capacitance",
    "cell_leakage_power": "leakage", "leakage_power": "leakage",
    "rise_constraint": "constraint", "fall_constraint": "constraint",
}
TIME_KINDS = ("delay", "transition")
# Timing checks are found by bisection to 1 ps: a step either way is within it.
CONSTRAINT_ABS = 0.001  # ns

_TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.S)


def _tokens(text):
    for m in _TOKEN.finditer(text):
        t = m.group(0)
        if t.isspace() or t.startswith("/*") or t == "\\\n":
            continue
        yield t


def _unq(t):
    return t[1:-1] if t.startswith('"') else t


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs = []   # (name, [values]) in file order
        self.groups = []

    def attr(self, name):
        for n, v in self.attrs:
            if n == name:
                return v
        return None

    def __repr__(self):
        return f"{self.kind}({', '.join(self.args)})"


def parse(text):
    """Parse Liberty text; returns the top group (library). Text that is empty,
    garbled or cut off is a ValueError, never a partial library."""
    toks = list(_tokens(text))
    if not toks:
        raise ValueError("Liberty syntax: empty file")
    try:
        return _parse(toks)
    except IndexError:
        raise ValueError("Liberty syntax: the file ends inside a statement (cut off?)") from None


def _parse(toks):
    pos = 0

    def expect(t):
        nonlocal pos
        if pos >= len(toks) or toks[pos] != t:
            got = toks[pos] if pos < len(toks) else "end of file"
            raise ValueError(f"Liberty syntax: expected '{t}', got '{got}' (token {pos})")
        pos += 1

    def args():
        nonlocal pos
        expect("(")
        out = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                out.append(_unq(toks[pos]))
            pos += 1
        pos += 1
        return out

    def body(g):
        nonlocal pos
        while True:
            if pos >= len(toks):
                raise ValueError(f"Liberty syntax: group {g} not closed")
            name = toks[pos]
            if name == "}":
                pos += 1
                return g
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(_unq(toks[pos]))
                    pos += 1
                pos += 1
                g.attrs.append((name, [" ".join(val)]))
            elif toks[pos] == "(":
                a = args()
                if toks[pos] == "{":
                    pos += 1
                    g.groups.append(body(Group(name, a)))
                else:
                    if toks[pos] == ";":
                        pos += 1
                    g.attrs.append((name, a))
            else:
                raise ValueError(f"Liberty syntax: unexpected '{toks[pos]}' after '{name}'")

    name = toks[pos]
    pos += 1
    a = args()
    expect("{")
    lib = body(Group(name, a))
    if pos != len(toks):
        raise ValueError(f"Liberty syntax: '{toks[pos]}' after the library group closed (token {pos})")
    return lib


def read(path):
    with open(path) as f:
        return parse(f.read())


def _numbers(vals):
    """Numbers of an attribute's values (a values() string holds many), or None."""
    out = []
    for v in vals:
        for x in v.replace(",", " ").split():
            try:
                out.append(float(x))
            except ValueError:
                return None
    return out


def flatten(g, path="", kind=None):
    """Map 'path/attr' -> (kind, value) with numbers as float lists.

    Unnamed groups (timing, leakage_power, internal_power) are told apart by
    their related_pin or when attribute and their order."""
    out = {}
    seen = {}
    for n, v in g.attrs:
        k = KINDS.get(n, kind) or "exact"
        if n in ("index_1", "index_2", "area"):
            k = "exact"
        nums = _numbers(v)
        key = f"{path}/{n}"
        if key in out:
            raise ValueError(f"duplicate attribute {key}")
        out[key] = (k, nums if nums is not None else v)
    for sub in g.groups:
        tag = ",".join(sub.args)
        if not tag:
            for a in ("related_pin", "when"):
                if sub.attr(a):
                    tag = f"{a}={sub.attr(a)[0]}"
                    break
        label = f"{sub.kind}({tag})"
        seen[label] = seen.get(label, 0) + 1
        if seen[label] > 1:
            label += f"#{seen[label]}"
        out.update(flatten(sub, f"{path}/{label}", KINDS.get(sub.kind, kind)))
    return out


def close(kind, ref, new):
    """One value within tolerance of its reference?"""
    if kind == "exact":
        return abs(new - ref) <= 1e-9 * max(1.0, abs(ref))
    if abs(new - ref) <= REL * abs(ref):
        return True
    if kind == "constraint":
        return abs(new - ref) <= CONSTRAINT_ABS
    return kind in TIME_KINDS and abs(new - ref) <= TIME_ABS


def compare(ref, new, cell=None):
    """Misses of Liberty NEW against REF (parsed groups) as text lines.
    With cell, only that cell's group is compared."""
    def pick(lib):
        if cell is None:
            return flatten(lib)
        for g in lib.groups:
            if g.kind == "cell" and g.args == [cell]:
                return flatten(g, f"cell({cell})")
        raise ValueError(f"no cell {cell}")

    if cell is None:
        for what, lib in (("reference", ref), ("new", new)):
            if not any(g.kind == "cell" for g in lib.groups):
                raise ValueError(f"no cell group in the {what} Liberty: nothing to compare")
    a, b = pick(ref), pick(new)
    miss = []
    for key in sorted(set(a) | set(b)):
        if key not in b:
            miss.append(f"{key}: missing in new")
            continue
        if key not in a:
            miss.append(f"{key}: not in reference")
            continue
        (k, ra), (_, rb) = a[key], b[key]
        num = isinstance(ra, list) and ra and isinstance(ra[0], float)
        if not num or not (isinstance(rb, list) and rb and isinstance(rb[0], float)):
            if ra != rb:
                miss.append(f"{key}: '{' '.join(map(str, rb))}' != '{' '.join(map(str, ra))}'")
            continue
        if len(ra) != len(rb):
            miss.append(f"{key}: {len(rb)} values, reference has {len(ra)}")
            continue
        for i, (x, y) in enumerate(zip(ra, rb)):
            if not close(k, x, y):
                d = (y - x) / x * 100 if x else float("inf")
                miss.append(f"{key}[{i}] ({k}): {y:.6g} vs {x:.6g} ({d:+.2f} %)")
    return miss


def _cell(lib, cell):
    for g in lib.groups:
        if g.kind == "cell" and g.args == [cell]:
            return g
    raise ValueError(f"no cell {cell}")


def is_check(t):
    """A timing group that is a timing check (setup, hold ...), not a delay arc."""
    tt = t.attr("timing_type")
    return bool(tt) and tt[0] not in ("combinational", "combinational_rise", "combinational_fall")


def arcs(lib, cell):
    """Delay arcs of a cell as (related_pin, pin) in file order, each once per
    timing group (a pair twice means two groups); timing checks are none."""
    out = []
    for p in _cell(lib, cell).groups:
        if p.kind == "pin":
            for t in p.groups:
                if t.kind == "timing" and not is_check(t):
                    rp = t.attr("related_pin")
                    out.append((rp[0] if rp else None, p.args[0]))
    return out


def first_point(lib, cell, arc_from, arc_to):
    """(cell_rise, cell_fall) at index 0,0 of the arc arc_from -> arc_to (its
    first timing group); an arc of one edge (a state cell's) gives that
    edge's delay for both."""
    for p in _cell(lib, cell).groups:
        if p.kind == "pin" and p.args == [arc_to]:
            for t in p.groups:
                if t.kind == "timing" and t.attr("related_pin") == [arc_from]:
                    vals = {}
                    for tab in t.groups:
                        if tab.kind in ("cell_rise", "cell_fall"):
                            vals[tab.kind] = _numbers(tab.attr("values"))[0]
                    if not vals:
                        break
                    return vals.get("cell_rise", vals.get("cell_fall")), vals.get("cell_fall", vals.get("cell_rise"))
    raise ValueError(f"no timing arc {arc_from} -> {arc_to} in cell {cell}")


SPECIFY = re.compile(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([-0-9.eE+]+)\s*,\s*([-0-9.eE+]+)\s*\)\s*;")


def check_specify(vtext, lib, cell):
    """Misses of the Verilog specify paths against the Liberty: one path
    (P => O) = (rise, fall); per timing arc of the cell, none other, each at
    the arc's first point. The model prints %.3f (ns), so it must be within
    half its last digit."""
    miss = []
    if not re.search(r"^`timescale\s+1ns\s*/\s*1ps\s*$", vtext, re.M):
        miss.append("`timescale 1ns/1ps missing")
    paths = SPECIFY.findall(vtext)
    want = arcs(lib, cell)
    if not paths:
        miss.append("no specify path (P => O) = (rise, fall);")
    got = [(a, y) for a, y, _, _ in paths]
    for a, y in sorted(set(want)):
        n = got.count((a, y))
        if n != 1:
            miss.append(f"specify ({a} => {y}): {n} paths, want one for the Liberty arc {a} -> {y}")
    for a, y, r, f in paths:
        if (a, y) not in want:
            miss.append(f"specify ({a} => {y}): no such timing arc in the Liberty cell {cell}")
            continue
        lr, lf = first_point(lib, cell, a, y)
        for what, v, l in (("rise", float(r), lr), ("fall", float(f), lf)):
            if abs(v - l) > 0.0005 + 1e-12:
                miss.append(f"specify ({a} => {y}) {what} {v:.3f} ns, Liberty first point {l:.6g} ns")
    return miss


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("ref")
    ap.add_argument("new")
    ap.add_argument("--cell")
    ap.add_argument("--specify", action="store_true",
                    help="ref is a Verilog model, new the typ Liberty")
    a = ap.parse_args(argv)
    try:
        if a.specify:
            lib = read(a.new)
            m = re.search(r"module\s+(\w+)", open(a.ref).read())
            if not a.cell and not m:
                raise ValueError(f"{a.ref}: no module")
            cell = a.cell or m.group(1)
            miss = check_specify(open(a.ref).read(), lib, cell)
        else:
            ref = read(a.ref)
            miss = compare(ref, read(a.new), a.cell)
    except OSError as e:
        print(f"libcompare: error: cannot read {e.filename}: {e.strerror}", file=sys.stderr)
        return 2
    except ValueError as e:
        print(f"libcompare: error: {e}", file=sys.stderr)
        return 2
    for m in miss:
        print(f"libcompare: MISS {m}")
    print(f"libcompare: {'FAIL' if miss else 'PASS'} ({len(miss)} misses)")
    return 1 if miss else 0


if __name__ == "__main__":
    sys.exit(main())
