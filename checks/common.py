"""Shared bits of the sign-off gates: the kit, fresh run folders, messages.

Only the standard library here, so every gate can start (and say "nokit" or
what is wrong with its input) before it needs the klayout module.
"""
import os
import re
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class GateError(Exception):
    """Bad input or missing kit: one clear line, exit 2, nothing overwritten."""


def die(tool, msg, code=2):
    print(f"{tool}: error: {msg}", file=sys.stderr)
    sys.exit(code)


def read_json(path, option, error):
    """The JSON of a file a gate was given by OPTION; one that cannot be read or is not
    JSON raises ERROR (the gate's bad-input error) naming the option and the file."""
    import json
    try:
        return json.loads(Path(path).read_text())
    except OSError as e:
        raise error(f"{option} {path}: cannot read it: {e.strerror}")
    except ValueError as e:
        raise error(f"{option} {path}: not JSON ({e})")


def kit_root():
    """$PDK_ROOT/ihp-sg13g2, or GateError with "nokit"."""
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        raise GateError("nokit: PDK_ROOT is not set (expected $PDK_ROOT/ihp-sg13g2)")
    k = Path(pdk) / "ihp-sg13g2"
    if not (k / "libs.tech" / "klayout").is_dir():
        raise GateError(f"nokit: no IHP SG13G2 kit at PDK_ROOT={pdk}")
    return k


def kit_file(rel):
    f = kit_root() / rel
    if not f.is_file():
        raise GateError(f"nokit: kit file missing: $PDK_ROOT/ihp-sg13g2/{rel}")
    return f


def python_exe():
    """The interpreter that has the klayout module for the kit's scripts."""
    return os.environ.get("PYTHON_EXE") or shutil.which("python3") or sys.executable


def fresh_run_dir(given, step, tag):
    """A run folder that holds nothing from an earlier run.

    Default run/<step>/<tag> (ours, cleared); a folder given by the user must
    be new or empty, so we never delete or overwrite anything of theirs.
    """
    if given:
        d = Path(given).resolve()
        if d.exists() and (not d.is_dir() or any(d.iterdir())):
            raise GateError(f"run folder {d} exists and is not empty; give a fresh one")
    else:
        d = ROOT / "run" / step / tag
        shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True, exist_ok=True)
    return d


def check_gds(path):
    p = Path(path)
    if not p.is_file():
        raise GateError(f"layout {path} not found")
    if not p.name.lower().endswith((".gds", ".gds2", ".gds.gz", ".oas")):
        raise GateError(f"layout {path} is not a .gds/.oas file")
    return p.resolve()


def top_cells(gds):
    """Top cell names of a layout (needs klayout.db)."""
    ly = read_layout(gds)
    return [c.name for c in ly.top_cells()], [c.name for c in ly.each_cell()]


def pick_topcell(gds, topcell):
    tops, cells = top_cells(gds)
    if topcell:
        if topcell not in cells:
            raise GateError(f"cell {topcell} not in {gds} (top cells: {', '.join(tops)})")
        return topcell
    if len(tops) != 1:
        raise GateError(f"{gds} has {len(tops)} top cells ({', '.join(tops)}); give --topcell")
    return tops[0]


class Timer:
    def __init__(self):
        self.t0 = time.monotonic()

    def __str__(self):
        return f"{time.monotonic() - self.t0:.1f} s"


def template():
    """Row rules from template.tcl (measured from the kit): name -> value,
    a list where the value has several words."""
    import re
    t = {}
    for m in re.finditer(r"^set template\((\w+)\)\s+(\{[^}]*\}|\S+)", (ROOT / "template.tcl").read_text(), re.M):
        v = m.group(2).strip("{}").split()
        t[m.group(1)] = v if len(v) > 1 else v[0]
    return t


def verdict(tool, errors, passed):
    """Print each miss and exit 1, or print the pass line."""
    for e in errors:
        print(f"{tool}: FAIL: {e}")
    if errors:
        sys.exit(1)
    print(f"{tool}: PASS: {passed}")


def read_layout(path):
    """A klayout.db Layout of path; GateError (bad input) when it cannot be read."""
    try:
        import klayout.db as kdb
    except ImportError:
        raise GateError("no klayout Python module here: run with $PYTHON_EXE")
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except Exception as e:  # not a layout, truncated, unknown format
        raise GateError(f"cannot read layout {path}: {str(e).splitlines()[0] if str(e) else e}")
    return ly


def template_layers(*names):
    """(layer, datatype) of template.tcl's layer_<name> entries, by name."""
    t = template()
    missing = [n for n in names if f"layer_{n}" not in t]
    if missing:
        raise GateError(f"template.tcl has no layer_{', layer_'.join(missing)} (tclsh setro.tcl template)")
    return {n: tuple(int(v) for v in t[f"layer_{n}"].split("/")) for n in names}


def drawn_layers(ly, cell):
    """(layer, datatype) of every layer on which cell, with its hierarchy, has a
    polygon, box or path; texts do not count (a label draws nothing)."""
    import klayout.db as kdb
    found = set()
    for li in ly.layer_indexes():
        it = cell.begin_shapes_rec(li)
        it.shape_flags = kdb.Shapes.SPolygons | kdb.Shapes.SBoxes | kdb.Shapes.SPaths
        if not it.at_end():
            info = ly.get_info(li)
            found.add((info.layer, info.datatype))
    return found


def missing_layers(ly, cell, need):
    """Names of need ({name: (layer, datatype)}) on which cell draws nothing,
    and the layers it does draw on (sorted), to tell a foreign process apart."""
    have = drawn_layers(ly, cell)
    return [n for n, ld in need.items() if ld not in have], sorted(have)


def vname(tok):
    """A Verilog net or instance name as written: escaped identifiers lose their backslash."""
    tok = tok.strip()
    return tok[1:].strip() if tok.startswith("\\") else tok


def read_netlist(path):
    """{inst: (cell, {pin: net})} of a structural Verilog netlist of one module
    (the flow's 6_final.v); GateError if it cannot be read or holds no instance."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise GateError(f"cannot read netlist {path}: {e.strerror}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    m = re.search(r"\bmodule\b.*?;(.*)\bendmodule\b", text, re.S)
    if not m:
        raise GateError(f"{path}: no module")
    out = {}
    # an escaped identifier runs to the next white space
    ident = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"
    for im in re.finditer(rf"^\s*({ident})\s*({ident})\s*\((.*?)\)\s*;", m.group(1), re.S | re.M):
        cell, inst, body = vname(im.group(1)), vname(im.group(2)), im.group(3)
        if cell in ("input", "output", "wire", "inout", "assign", "reg"):
            continue
        pins = {}
        for pm in re.finditer(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", body):
            if pm.group(2).strip():
                pins[pm.group(1)] = vname(pm.group(2))
        out[inst] = (cell, pins)
    if not out:
        raise GateError(f"{path}: no cell instances")
    return out
