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
DRC_DIR = "libs.tech/klayout/tech/drc"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def repo_copy(dst, others=False):
    """The repo's tracked files, as they stand in the work tree, copied into dst (with
    others, also the untracked files git does not ignore: a new file not yet added).
    Returns dst."""
    args = ["git", "ls-files", "-z", "--cached"] + (["--others", "--exclude-standard"] if others else [])
    p = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, f"git ls-files: {p.stderr}"
    for f in p.stdout.split("\0"):
        if f and (ROOT / f).is_file():
            (dst / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / f, dst / f)
    return dst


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


def subckt_ports(cdl_text, cell):
    """Port names of .SUBCKT cell (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", cdl_text)
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    return m.group(1).split()


def label_points(ly, cell):
    """{name: Point} of the Metal1 pin labels (8/25) of a cell."""
    li = ly.find_layer(8, 25)
    if li is None:
        return {}
    # text_pos is a Vector: make it a Point so a Trans moves it
    return {s.text_string: kdb.Point(s.text_pos.x, s.text_pos.y) for s in cell.shapes(li).each() if s.is_text()}


def mini_block(kit, rundir, name, mid_gds, mid_cell, ins, outs, extra_cdl=(), supplies=("VDD", "VSS")):
    """A small hand-routed block: inv_1 -> MID -> inv_1 on one row, joined by
    Metal2 wires through Via1 on the pin labels (inv_1 Y to MID's first input,
    MID's first output to inv_1 A), top labels in, out, VDD, VSS, and one top
    pin mid_P for each other signal pin P of MID (ins, outs: its input and
    output pins; supplies: its power and ground pins, on the row's rails);
    and its CDL: the block subckt with the kit CDL (and extra_cdl) appended,
    as ORFS's write_cdl block CDL is used. Returns (gds, cdl, block CDL text)."""
    kit_ly = kit_layout(kit)
    mid_ly = kit_ly if mid_gds is None else kdb.Layout()
    if mid_gds is not None:
        mid_ly.read(str(mid_gds))
    ly = kdb.Layout()
    ly.dbu = kit_ly.dbu
    inv = ly.create_cell("sg13g2_inv_1")
    inv.copy_tree(kit_ly.cell("sg13g2_inv_1"))
    mid = inv if mid_cell == "sg13g2_inv_1" else ly.create_cell(mid_cell)
    if mid is not inv:
        mid.copy_tree(mid_ly.cell(mid_cell))
    top = ly.create_cell(name)
    bnd = ly.layer(189, 4)
    x, where = 0, []
    for c in (inv, mid, inv):
        b = c.bbox_per_layer(bnd)
        t = kdb.Trans(x - b.left, -b.bottom)
        top.insert(kdb.CellInstArray(c.cell_index(), t))
        where.append((c, t))
        x += b.width()
    row_h = top.bbox_per_layer(bnd).height()

    def pin(i, p):
        c, t = where[i]
        pts = label_points(ly, c)
        if p not in pts:
            raise AssertionError(f"mini_block: {c.name} has no Metal1 label {p} (labels: {sorted(pts)})")
        return t * pts[p]

    m2, v1, txt = ly.layer(10, 0), ly.layer(19, 0), ly.layer(8, 25)
    h, w = um(ly, 0.095), um(ly, 0.1)

    def wire(a, b, y):
        """Metal2 from a up or down to track y, along it to b's x, then to b."""
        r = kdb.Region()
        for p in (a, b):
            r.insert(kdb.Box(p.x - h, p.y - h, p.x + h, p.y + h))
        r.insert(kdb.Box(a.x - w, min(a.y, y) - w, a.x + w, max(a.y, y) + w))
        r.insert(kdb.Box(min(a.x, b.x) - w, y - w, max(a.x, b.x) + w, y + w))
        r.insert(kdb.Box(b.x - w, min(b.y, y) - w, b.x + w, max(b.y, y) + w))
        return r.merged()

    nets = ((pin(0, "Y"), pin(1, ins[0])), (pin(1, outs[0]), pin(2, "A")))
    # Tracks: through a pin (a plain L), or above or below the row; the first
    # pair whose wires keep the Metal2 spacing (0.21 um) apart is taken, so
    # pins in any order across the cell are joined without a short.
    tracks = [[a.y, b.y, row_h + um(ly, 0.6), -um(ly, 0.6)] for a, b in nets]
    gap = um(ly, 0.21)
    for y0 in tracks[0]:
        for y1 in tracks[1]:
            w0, w1 = wire(*nets[0], y0), wire(*nets[1], y1)
            if (w0.sized(gap) & w1).is_empty():
                break
        else:
            continue
        break
    else:
        raise AssertionError(f"mini_block: no Metal2 route keeps {mid_cell}'s {ins[0]} and {outs[0]} apart")
    for r in (w0, w1):
        top.shapes(m2).insert(r)
    for a, b in nets:
        for p in (a, b):
            top.shapes(v1).insert(kdb.Box(p.x - h, p.y - h, p.x + h, p.y + h))
    power, ground = supplies
    others = [p for p in list(ins[1:]) + list(outs[1:])]
    labels = [("in", pin(0, "A")), ("out", pin(2, "Y")), ("VDD", pin(0, "VDD")), ("VSS", pin(0, "VSS"))]
    labels += [(f"mid_{p}", pin(1, p)) for p in others]
    for lab, p in labels:
        top.shapes(txt).insert(kdb.Text(lab, kdb.Trans(p)))
    gds = rundir / f"{name}.gds"
    ly.write(str(gds))

    kit_cdl = (kit / KIT_CDL).read_text()
    mid_src = kit_cdl if mid_gds is None else "\n".join(Path(f).read_text() for f in extra_cdl)
    conn = {ins[0]: "n1", outs[0]: "n2", power: "VDD", ground: "VSS", **{p: f"mid_{p}" for p in others}}
    conn = {k.upper(): v for k, v in conn.items()}
    ports = subckt_ports(mid_src, mid_cell)
    missing = [p for p in ports if p.upper() not in conn]
    if missing:
        raise AssertionError(f"mini_block: ports {missing} of {mid_cell} are neither given pins nor supplies")
    block = (f".SUBCKT {name} in out VDD VSS{''.join(f' mid_{p}' for p in others)}\n"
             f"X0 n1 in VDD VSS sg13g2_inv_1\n"
             f"X1 {' '.join(conn[p.upper()] for p in ports)} {mid_cell}\n"
             f"X2 out n2 VDD VSS sg13g2_inv_1\n.ENDS\n")
    cdl = rundir / f"{name}.cdl"
    write_block_cdl(cdl, block, kit_cdl, extra_cdl)
    return gds, cdl, block


def write_block_cdl(cdl, block, kit_cdl, extra_cdl=()):
    cdl.write_text(block + "\n" + kit_cdl + "\n" + "".join(Path(f).read_text() + "\n" for f in extra_cdl))


# A gate's own damage (tests/gate_bugs/GATE.patch): a unified diff of the gate's code
# whose first lines say it is a deliberate test bug, what it damages, the tests that
# must catch it and a line of their failure; tests/test_gate_bugs.py applies each to a
# copy of the repo and runs those tests there.
GATE_BUGS = ROOT / "tests" / "gate_bugs"
BUG_FIRST = "# Deliberate test bug:"


def read_bug(patch):
    """{what, caught (test ids), fails_with (text), diff} of a gate bug patch; a header
    that does not say what it is, or names no test or no failure text, is an error."""
    text = Path(patch).read_text()
    lines = text.splitlines()
    if not lines or not lines[0].startswith(BUG_FIRST) or not lines[0][len(BUG_FIRST):].strip():
        raise AssertionError(f"{Path(patch).name}: first line must be '{BUG_FIRST} WHAT IT DAMAGES'")
    head = []
    for ln in lines:
        if not ln.startswith("#"):
            break
        head.append(ln[1:].strip())
    what, caught, fails = [], [], []
    field = what
    for ln in head:
        if ln.startswith("Caught by:"):
            field = caught
            ln = ln[len("Caught by:"):]
        elif ln.startswith("Fails with:"):
            field = fails
            ln = ln[len("Fails with:"):]
        elif ln.startswith("Deliberate test bug:"):
            ln = ln[len("Deliberate test bug:"):]
        field.extend(x for x in ln.split() if x) if field is caught else field.append(ln.strip())
    caught = [t for t in caught if t]
    if not caught or not all(re.fullmatch(r"tests/test_\w+\.py::test_\w+(\[[^\]]*\])?", t) for t in caught):
        raise AssertionError(f"{Path(patch).name}: 'Caught by:' must name tests/test_FILE.py::test_NAME[PARAMS]")
    if not " ".join(fails).strip():
        raise AssertionError(f"{Path(patch).name}: 'Fails with:' must give a line of the failure")
    diff = text[text.index("\n--- ") + 1:] if "\n--- " in text else ""
    if not diff:
        raise AssertionError(f"{Path(patch).name}: no unified diff after the header")
    return {"what": " ".join(what).strip(), "caught": caught, "fails_with": " ".join(fails).strip(), "diff": diff}


def bug_outcome(patch, work, root=ROOT):
    """Apply a gate bug to a copy of the repo in work (a shared clone of its history with
    the work tree's files over it; its build/ linked, read-only use) and run the tests it
    names there, one pytest process, no workers. Returns (applied, rc, output)."""
    bug = read_bug(patch)
    copy = Path(work) / "repo"
    p = subprocess.run(["git", "clone", "-q", "--shared", "--no-checkout", str(root), str(copy)],
                       capture_output=True, text=True)
    assert p.returncode == 0, f"git clone: {p.stderr}"
    subprocess.run(["git", "reset", "-q"], cwd=copy, capture_output=True)
    repo_copy(copy, others=True)
    for d in ("build",):
        if (root / d).exists() and not (copy / d).exists():
            (copy / d).symlink_to(root / d)
    p = subprocess.run(["git", "apply", "--whitespace=nowarn", "-p1", "-"], input=bug["diff"], cwd=copy,
                       capture_output=True, text=True)
    if p.returncode != 0:
        return False, p.returncode, p.stdout + p.stderr
    env = {k: v for k, v in os.environ.items()
           if not k.startswith(("PYTEST_", "SETRO_COST", "SETRO_STAGE"))}
    env["SETRO_TEST_RUN"] = str(Path(work) / "run")
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist",
                        "--rootdir", str(copy), *bug["caught"]], cwd=copy, capture_output=True, text=True, env=env)
    return True, p.returncode, p.stdout + p.stderr


# A damaged case of tests/cases/CELL/ is a patch of the cell's own file (its first line
# "# Deliberate test bug: WHAT", the diff from a/cells/CELL/CELL.EXT), or (older cases) a
# whole damaged copy; case_file gives the damaged file either way.
CASES = ROOT / "tests" / "cases"
CASE_FIRST = "# Deliberate test bug:"


def case_patch_target(text, name="patch"):
    """(cell, ext) of the cell file a case patch damages; a patch without its first line or
    of another file is an AssertionError."""
    first = text.splitlines()[0] if text.strip() else ""
    assert first.startswith(CASE_FIRST) and first[len(CASE_FIRST):].strip(), \
        f"{name}: first line must be '{CASE_FIRST} WHAT IT DAMAGES'"
    m = re.search(r"^--- a/cells/([\w]+)/([\w]+)\.(mag|cdl)$", text, re.M)
    assert m and m.group(1) == m.group(2), f"{name}: not a diff of a cell's own .mag or .cdl (a/cells/CELL/CELL.EXT)"
    return m.group(1), m.group(3)


def case_file(cell, name, out_dir, cases=CASES, root=ROOT):
    """The damaged file of case NAME of tests/cases/CELL: a whole copy as it is, a NAME.patch
    applied to a copy of the cell's own file, written as out_dir/STEM.EXT (made once)."""
    src = Path(cases) / cell / name
    if not name.endswith(".patch"):
        return src
    text = src.read_text()
    pcell, ext = case_patch_target(text, f"{cell}/{name}")
    assert pcell == cell, f"{cell}/{name} damages cells/{pcell}, not its own cell"
    out = Path(out_dir) / f"{Path(name).stem}.{ext}"
    if out.is_file():
        return out
    work = Path(out_dir) / f".apply_{Path(name).stem}"
    shutil.rmtree(work, ignore_errors=True)
    (work / "cells" / cell).mkdir(parents=True)
    shutil.copy2(Path(root) / "cells" / cell / f"{cell}.{ext}", work / "cells" / cell / f"{cell}.{ext}")
    p = subprocess.run(["git", "apply", "-p1", str(src)], cwd=work, capture_output=True, text=True)
    assert p.returncode == 0, f"{cell}/{name} does not apply to cells/{cell}/{cell}.{ext}: {p.stderr.strip()}"
    tmp = out.with_suffix(out.suffix + ".tmp")
    shutil.copy2(work / "cells" / cell / f"{cell}.{ext}", tmp)
    tmp.replace(out)
    shutil.rmtree(work)
    return out


def case_ext(cell, name, cases=CASES):
    """The kind of file a case is: 'mag' or 'cdl' (a patch: the file it damages)."""
    if name.endswith(".patch"):
        return case_patch_target((Path(cases) / cell / name).read_text(), f"{cell}/{name}")[1]
    return name.rsplit(".", 1)[-1]


def chain_delay_loads():
    """(delay cell, [(cell, pin)] on its output, the output net) of chain/tel_chain.v, read by
    margin.py's own parsing: the load the chain puts on the t_eval delay."""
    sys.path.insert(0, str(ROOT / "checks"))
    import cellspec
    import margin
    ch = margin.parse_chain(ROOT / "chain" / "tel_chain.v")
    r = margin.roles(ch)
    dly = next(c for c, i, _ in ch["insts"] if i == r["dly"])
    loads = [(c, p) for c, i, pins in ch["insts"] if i != r["dly"]
             for p, n in pins.items() if n == r["ckd"] and p in cellspec.inputs(c)]
    return dly, loads, r["ckd"]
