#!/usr/bin/env python3
"""The cells of the library and their specs, for every Python gate and test.

    python3 checks/cellspec.py            list the cells and what their specs say

A cell is a folder cells/CELL/ holding CELL.mag and spec.tcl. The spec is a Tcl
dict (`return {...}`), read here by tclsh itself, so Tcl quoting is Tcl's:
  pins          {PIN {dir input|output|inout use signal|power|ground [function EXPR]} ...}
  tel           {inputs {{A AN} ...} outputs {{Y YN} ...} [clocks {CK CKD}]}   (TEL cells only;
                clocks: a TEL encoder's clock and its t_eval-delayed copy)
  state         {VAR {set EXPR reset EXPR}}   (a state-holding cell: VAR becomes 1 where set
                holds, 0 where reset holds, else keeps; an output function may name VAR)
  constraints   {{PIN RELATED TYPE} ...}   PIN must hold still while RELATED is high: Liberty
                timing checks of TYPE (non_seq_setup_rising, non_seq_hold_falling), no delay arcs
  kit_netlists  {NAME {title TEXT [protocol tel|rtz] insts {{KITCELL {PIN NET ...}} ...}} ...}
                a netlist of kit cells measured beside ours; nets named like
                our pins are our pins, VDD and VSS the supplies; protocol (for
                `leak`): tel (default, both rails of a pair rise, the datum's
                first) or rtz (return to zero, as WDDL: only the datum's rail rises)
  goals         {FIGURE {min X | max X} ...}
  ci_budget     (project.tcl only) {KIND {max CORE_SECONDS} ...}: CI's cost of one cell of a
                kind (ci_kind), in core-seconds
  cells         (cells/plan.tcl only) the library's plan: {CELL {section S what W} ...}
  items         (project.tcl only) the statement of work's other items: {NAME {FIELD TEXT ...} ...}
  kit_peer, kit_peer_pins   (single-input cells: one kit cell, its pin map)
"""
import functools
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"
# The TEL chain (checks/margin.py): its cells are the central ones, tested first in CI.
CHAIN = ROOT / "chain" / "tel_chain.v"
# CI stages of the cells (scripts/stages.py), in the order they run.
STAGES = ("central", "sequential", "other")

# Tcl: the spec dict as JSON, by the schema above (a Tcl value has no type of its own).
_TCL = r"""
package require json::write
json::write indented 0
proc s {x} { return [json::write string $x] }
proc strdict {d} {
    set o {}
    dict for {k v} $d { lappend o $k [s $v] }
    return [json::write object {*}$o]
}
proc numdict {d} {
    set o {}
    dict for {k v} $d { lappend o $k $v }
    return [json::write object {*}$o]
}
set spec [source [lindex $argv 0]]
set out {}
dict for {key val} $spec {
    switch -- $key {
        pins {
            set p {}
            dict for {pin d} $val { lappend p $pin [strdict $d] }
            lappend out pins [json::write object {*}$p]
        }
        tel {
            set t {}
            foreach side {inputs outputs clocks} {
                set pairs {}
                if {[dict exists $val $side]} {
                    foreach pr [dict get $val $side] {
                        lappend pairs [expr {$side eq "clocks" ? [s $pr] : [json::write array {*}[lmap x $pr {s $x}]]}]
                    }
                }
                lappend t $side [json::write array {*}$pairs]
            }
            lappend out tel [json::write object {*}$t]
        }
        kit_netlists {
            set n {}
            dict for {name d} $val {
                set insts {}
                foreach i [dict get $d insts] {
                    lappend insts [json::write array [s [lindex $i 0]] [strdict [lindex $i 1]]]
                }
                set proto [expr {[dict exists $d protocol] ? [dict get $d protocol] : "tel"}]
                lappend n $name [json::write object title [s [dict get $d title]] insts [json::write array {*}$insts] \
                    protocol [s $proto]]
            }
            lappend out kit_netlists [json::write object {*}$n]
        }
        goals - ci_budget {
            set g {}
            dict for {name d} $val { lappend g $name [numdict $d] }
            lappend out $key [json::write object {*}$g]
        }
        kit_peer_pins { lappend out $key [strdict $val] }
        cells - items {
            set o {}
            dict for {name d} $val { lappend o $name [strdict $d] }
            lappend out $key [json::write object {*}$o]
        }
        state {
            set st {}
            dict for {var d} $val { lappend st $var [strdict $d] }
            lappend out state [json::write object {*}$st]
        }
        constraints {
            lappend out constraints [json::write array {*}[lmap c $val {json::write array {*}[lmap x $c {s $x}]}]]
        }
        default { lappend out $key [s $val] }
    }
}
puts [json::write object {*}$out]
"""


class SpecError(Exception):
    pass


def cells():
    """Every cell folder under cells/ (sorted): a folder with CELL.mag and spec.tcl."""
    return sorted(d.name for d in CELLS_DIR.iterdir()
                  if d.is_dir() and (d / f"{d.name}.mag").is_file() and (d / "spec.tcl").is_file())


@functools.lru_cache(maxsize=None)
def load(cell, path=None):
    """The spec of CELL (or the spec file at path) as a dict."""
    f = Path(path) if path else CELLS_DIR / cell / "spec.tcl"
    if not f.is_file():
        raise SpecError(f"no spec {f}")
    p = subprocess.run(["tclsh", "/dev/stdin", str(f)], input=_TCL, capture_output=True, text=True)
    if p.returncode != 0:
        raise SpecError(f"spec {f} does not read as a Tcl dict: {p.stderr.strip()}")
    try:
        return json.loads(p.stdout)
    except ValueError as e:
        raise SpecError(f"spec {f}: {e}")


def pins(cell, path=None):
    return load(cell, path).get("pins", {})


def inputs(cell, path=None):
    return [p for p, d in pins(cell, path).items() if d.get("dir") == "input" and d.get("use", "signal") == "signal"]


def outputs(cell, path=None):
    return [p for p, d in pins(cell, path).items() if d.get("dir") == "output" and d.get("use", "signal") == "signal"]


def functions(cell, path=None):
    """{output: Liberty-style boolean expression} from the pins' function."""
    return {p: d["function"] for p, d in pins(cell, path).items() if d.get("dir") == "output" and "function" in d}


def supplies(cell, path=None):
    """(power pin, ground pin)."""
    ps = pins(cell, path)
    pw = [p for p, d in ps.items() if d.get("use") == "power"]
    gn = [p for p, d in ps.items() if d.get("use") == "ground"]
    if len(pw) != 1 or len(gn) != 1:
        raise SpecError(f"{cell}: want one power and one ground pin, got {pw} and {gn}")
    return pw[0], gn[0]


def tel(cell, path=None):
    """{"inputs": [[A, AN], ...], "outputs": [[Y, YN], ...]} or None for a single-rail cell."""
    return load(cell, path).get("tel")


def state(cell, path=None):
    """{VAR: {"set": EXPR, "reset": EXPR}} of a state-holding cell, else {}."""
    return load(cell, path).get("state", {})


def constraints(cell, path=None):
    """[[PIN, RELATED, TYPE], ...]: timing checks in place of PIN's delay arcs."""
    return load(cell, path).get("constraints", [])


def goals(cell, path=None):
    return load(cell, path).get("goals", {})


# The kinds of cell CI's cost budget (project.tcl ci_budget) is stated for, in the
# order they are decided: a cell that holds state (a latch or flip-flop), a TEL cell
# (a TEL gate or encoder), a single-rail cell with one input.
CI_KINDS = {"sequential": "latch or flip-flop", "tel": "TEL gate or encoder", "single_input": "single-input cell"}


def ci_kind(cell, path=None):
    """The kind of a cell for CI's cost budget (a key of CI_KINDS), or None for a
    cell of none of them (a single-rail cell with several inputs)."""
    if state(cell, path):
        return "sequential"
    if tel(cell, path):
        return "tel"
    return "single_input" if len(inputs(cell, path)) == 1 else None


def ci_budget(path):
    """{kind: {"max": core-seconds}} of project.tcl's ci_budget; a kind it does not
    know, or one without a max, is a SpecError."""
    b = load("project", str(path)).get("ci_budget", {})
    for k, lim in b.items():
        if k not in CI_KINDS or set(lim) != {"max"}:
            raise SpecError(f"{path}: ci_budget {k} {lim}: want one of {', '.join(CI_KINDS)} with {{max N}}")
    return b


# The fields every entry of the statement of work must give: the library's plan
# (cells/plan.tcl, its cells) and project.tcl (its other items).
SOW_FIELDS = {"cells": ("section", "what"), "items": ("section", "what", "proof", "gate")}
PLAN = CELLS_DIR / "plan.tcl"
CASES_DIR = ROOT / "tests" / "cases"


def statement_of_work(path, plan=None):
    """(cells, items) of the statement of work: the cells of the library's plan
    (cells/plan.tcl, or plan) and the items of project.tcl at path, {name: {field:
    text}} each, in their order. An entry without its fields or with others, or a
    name in both, is a SpecError: nothing is left out unread."""
    out = []
    for key, need in SOW_FIELDS.items():
        f = Path(plan or PLAN) if key == "cells" else Path(path)
        s = load(key, str(f))
        if key not in s:
            raise SpecError(f"{f}: no {key} (the statement of work)")
        got = {}
        for name, d in s[key].items():
            miss = [x for x in need if not d.get(x, "").strip()]
            extra = sorted(set(d) - set(need))
            if miss or extra:
                raise SpecError(f"{f}: {key} {name}: " + "; ".join(
                    ([f"no {', '.join(miss)}"] if miss else []) + ([f"unknown {', '.join(extra)}"] if extra else [])))
            got[name] = dict(d)
        out.append(got)
    both = sorted(set(out[0]) & set(out[1]))
    if both:
        raise SpecError(f"{', '.join(both)}: both a cell of the plan and an item of {path}")
    return out[0], out[1]


def fault_cases(cases_dir=None):
    """{item: (cell, file, gate)}: the planted faults' damaged copies, each named by the
    faults.tsv (item, file, gate) of its cell's case folder tests/cases/CELL/. A file
    that does not read, or an item named twice, is a SpecError."""
    out = {}
    for f in sorted(Path(cases_dir or CASES_DIR).glob("*/faults.tsv")):
        lines = [ln.split("\t") for ln in f.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
        if not lines or lines[0] != ["item", "file", "gate"]:
            raise SpecError(f"{f}: header must be item, file, gate (tab-separated)")
        for n, ln in enumerate(lines[1:], 2):
            if len(ln) != 3 or not all(x.strip() for x in ln):
                raise SpecError(f"{f} row {n}: want 3 filled columns: {ln}")
            if ln[0] in out:
                raise SpecError(f"{f} row {n}: fault {ln[0]} is named twice")
            out[ln[0]] = (f.parent.name, ln[1], ln[2])
    return out


def kit_netlists(cell, path=None):
    """{name: {"title": str, "insts": [[kitcell, {pin: net}], ...], "protocol": "tel" or "rtz"}}
    (rtz: return-to-zero dual rail, one rail of each pair rises; tel: both, the datum's
    first); a cell with only
    kit_peer/kit_peer_pins gives one netlist "kit" of that one kit cell."""
    s = load(cell, path)
    if "kit_netlists" in s:
        return s["kit_netlists"]
    if "kit_peer" in s:
        pm = s.get("kit_peer_pins", {})   # our pin -> kit pin
        return {"kit": {"title": s["kit_peer"], "insts": [[s["kit_peer"], {k: o for o, k in pm.items()}]],
                        "protocol": "tel"}}
    return {}


def kit_cells(cell, path=None):
    """Every kit cell a cell's spec names (its peers), sorted, each once."""
    return sorted({i[0] for n in kit_netlists(cell, path).values() for i in n["insts"]})


def central_cells(chain=None):
    """The cells instantiated in the TEL chain (chain/tel_chain.v), sorted, each once:
    an instance line `CELLTYPE instname (` whose CELLTYPE is a cell under cells/."""
    f = Path(chain) if chain else CHAIN
    if not f.is_file():
        return []
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", f.read_text(), flags=re.S)
    known = set(cells())
    return sorted({m.group(1) for m in re.finditer(r"^\s*(\w+)\s+\w+\s*\(", text, re.M)} & known)


def stage(cell, path=None):
    """The CI stage of a cell: "central" (in the TEL chain), else "sequential" (its
    spec, or the spec file at path, has state or constraints), else "other"."""
    if cell in central_cells():
        return "central"
    return "sequential" if state(cell, path) or constraints(cell, path) else "other"


def stage_cells(name):
    """The cells of one CI stage (one of STAGES), sorted."""
    if name not in STAGES:
        raise SpecError(f"no stage {name!r}: one of {', '.join(STAGES)}")
    return [c for c in cells() if stage(c) == name]


def main():
    for c in cells():
        print(f"{c}: inputs {inputs(c)} outputs {outputs(c)} tel {tel(c)} kit cells {kit_cells(c)}")
        for o, f in functions(c).items():
            print(f"  {o} = {f}")
        for g, lim in goals(c).items():
            print(f"  goal {g} {lim}")


if __name__ == "__main__":
    try:
        main()
    except SpecError as e:
        sys.exit(f"cellspec: error: {e}")
