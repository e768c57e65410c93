"""The block's gate-level simulation gate (checks/block_gls.py) on the routed block.

The flow runs once a session (block_run); the gate runs once on its results
(every corner of block/spec.tcl) and must pass: the routed netlist with
OpenSTA's SDF gives the RTL's q in every cycle, the RTL the chain's expected
Q for every datum, every pair of data is applied and every instance is
annotated. Damaged copies must fail, each with its own miss:
  (a) the routed netlist with the two rails of the first input pair of the
      first TEL gate (rail pairs in and out, from the specs) swapped: q
      differs from the RTL's;
  (b) the SDF with the delay cell's IOPATH delays set to 0 (t_eval gone: the
      rails of a pair rise together): q differs from the RTL's;
  (c) the SDF with one of our instances renamed: the annotation check fails;
  (d) a chain with its decoder's rail pair crossed (every expected Q
      inverted): the RTL's q misses the expected Q of every datum.
A damaged copy shows something only where the undamaged block passes, so
each damaged case first requires that.
"""
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, RUN
import cellspec  # noqa: E402
import margin  # noqa: E402
from block_spec import load_spec  # noqa: E402

GATE = ROOT / "checks" / "block_gls.py"
CORNERS = sorted(load_spec(ROOT / "block" / "spec.tcl")["corners"])


def gate(*args, env=None):
    return subprocess.run([sys.executable, str(GATE), *map(str, args)], capture_output=True, text=True, env=env)


def out(p):
    return p.stdout[-6000:] + p.stderr[-3000:]


@pytest.fixture(scope="module")
def gls(block_run):
    """The gate on the routed block: (CompletedProcess, its output folder)."""
    d = RUN / "block_gls"
    shutil.rmtree(d, ignore_errors=True)
    d.parent.mkdir(parents=True, exist_ok=True)
    return gate("--work", block_run["work"], "--out", d), d


def undamaged_passes(gls):
    p, _ = gls
    assert p.returncode == 0, ("the undamaged block fails the gate (test_block_gls_passes says why), "
                               "so a damaged copy shows nothing:\n" + out(p))


def copy_work(block_run, dst):
    """The flow results and gen/ files the gate reads, copied under dst (a WORK_HOME)."""
    design = block_run["manifest"]["design"]
    res = dst / "results" / "ihp-sg13g2" / design / "base"
    res.mkdir(parents=True)
    for f in ("6_final.v", "6_final.sdc", "6_final.spef"):
        shutil.copy(block_run["results"] / f, res / f)
    (dst / "gen").mkdir()
    for f in ("manifest.json", f"{design}.v"):
        shutil.copy(block_run["work"] / "gen" / f, dst / "gen" / f)
    return res


def corner_lines(p):
    """{corner: the gate's verdict line of that corner}."""
    return {m[1]: m[0] for m in re.finditer(r"^block_gls: (\w+): \d+ cycles, .*$", p.stdout, re.M)}


def q_differs(p, corner):
    return re.search(rf"^block_gls: FAIL: {corner}: cycle \d+( \(datum \w+\))?: routed q=\S+, RTL q=\S+$",
                     p.stdout, re.M)


def tel_insts(block_run):
    """[(instance, cell)] of the TEL path, in the chain's order."""
    return list(block_run["manifest"]["tel"]["instances"].items())


def sdf_escape(name):
    return re.sub(r"([^\w])", r"\\\1", name)


def sdf_cell_span(text, inst):
    """(start, end) of the CELL entry of inst in an SDF text."""
    i = text.index(f"(INSTANCE {sdf_escape(inst)})")
    a = [m.start() for m in re.finditer(r"\(CELL\s", text[:i])][-1]
    depth = 0
    for k in range(a, len(text)):
        depth += {"(": 1, ")": -1}.get(text[k], 0)
        if depth == 0:
            return a, k + 1
    raise AssertionError(f"unbalanced SDF around {inst}")


def test_block_gls_passes(block_run, gls):
    p, d = gls
    assert p.returncode == 0 and "block_gls: PASS" in p.stdout, out(p)
    lines = corner_lines(p)
    assert sorted(lines) == CORNERS, lines
    n_ours = sum(len(c["instances"]) for c in block_run["manifest"]["cells"].values())
    for corner, line in lines.items():
        m = re.search(r"(\d+) cycles, (\d+) data, (\d+)/(\d+) pairs, SDF annotated (\d+)/(\d+) instances "
                      r"\((\d+) ours, (\d+) kit\), q equals the RTL's in (\d+)/(\d+) cycles: PASS", line)
        assert m, line
        cycles, data, pairs, n_pairs, ann, n_inst, ours, kit, same, n_cyc = map(int, m.groups())
        assert pairs == n_pairs and n_pairs >= 4 and data == n_pairs + 1, line
        assert ann == n_inst == ours + kit and ours == n_ours and kit > 0, line
        assert same == n_cyc == cycles, line
        assert (d / corner / f"sta_{corner}.sdf").is_file() and (d / corner / "sim.sdf").is_file()
    assert re.search(r"^block_gls: RTL: (\d+) data, \1 with the chain's expected Q, (\d+)/\2 pairs: PASS$",
                     p.stdout, re.M), out(p)
    print("\n".join(ln for ln in p.stdout.splitlines() if re.match(r"block_gls: (\w+: \d+ cycles|RTL:|PASS)", ln)))


def test_block_gls_swapped_rails_fail(block_run, gls, rundir):
    """(a) the routed netlist with the rails of one TEL input pair swapped."""
    undamaged_passes(gls)
    inst, cell = next((i, c) for i, c in tel_insts(block_run)
                      if (cellspec.tel(c) or {}).get("inputs") and (cellspec.tel(c) or {}).get("outputs"))
    rail, rail_n = cellspec.tel(cell)["inputs"][0]
    res = copy_work(block_run, rundir / "work")
    text = (res / "6_final.v").read_text()
    m = re.search(rf"^\s*{cell}\s+{re.escape(inst)}\s*\((.*?)\);", text, re.M | re.S)
    assert m, f"no {inst} ({cell}) in 6_final.v"
    pins = dict(re.findall(r"\.(\w+)\(\s*(\\\S+ |[^()\s]+)\s*\)", m[1]))
    body = re.sub(rf"\.({rail}|{rail_n})\(\s*(\\\S+ |[^()\s]+)\s*\)",
                  lambda x: f".{x[1]}({pins[rail_n if x[1] == rail else rail]})", m[1])
    assert body != m[1]
    (res / "6_final.v").write_text(text[:m.start(1)] + body + text[m.end(1):])
    p = gate("--work", rundir / "work", "--out", rundir / "gls")
    assert p.returncode == 1, out(p)
    for corner in CORNERS:
        assert q_differs(p, corner), (corner, out(p))
    print(f"gls: {inst} ({cell}) with {rail}/{rail_n} swapped: caught at {', '.join(CORNERS)}: "
          + q_differs(p, CORNERS[0])[0])


def test_block_gls_no_t_eval_fails(block_run, gls, rundir):
    """(b) the SDF with the delay cell's IOPATH delays 0: both rails of every pair rise together."""
    undamaged_passes(gls)
    _, d = gls
    dly = block_run["manifest"]["tel"]["roles"]["dly"]
    args = []
    for corner in CORNERS:
        text = (d / corner / f"sta_{corner}.sdf").read_text()
        a, b = sdf_cell_span(text, dly)
        cell, n = re.subn(r"(\(IOPATH\s.*?)(?=\n)",
                          lambda x: re.sub(r"\((-?[\d.]*:){2}-?[\d.]*\)", "(0:0:0)", x[1]), text[a:b])
        assert n and "(0:0:0)" in cell and not re.search(r"\(IOPATH.*\d\.\d", cell), cell
        f = rundir / f"dly0_{corner}.sdf"
        f.write_text(text[:a] + cell + text[b:])
        args += ["--sdf", f"{corner}={f}"]
    p = gate("--work", block_run["work"], "--out", rundir / "gls", *args)
    assert p.returncode == 1, out(p)
    for corner in CORNERS:
        assert q_differs(p, corner), (corner, out(p))
        assert not re.search(rf"FAIL: {corner}: (SDF|iverilog)", p.stdout), out(p)
    print(f"gls: {dly} ({block_run['manifest']['tel']['instances'][dly]}) IOPATH 0 in the SDF: caught: "
          + q_differs(p, CORNERS[0])[0])


def test_block_gls_renamed_instance_fails(block_run, gls, rundir):
    """(c) the SDF with one of our instances renamed: it annotates nothing of the netlist."""
    undamaged_passes(gls)
    _, d = gls
    cell = sorted(block_run["manifest"]["cells"])[0]
    inst = block_run["manifest"]["cells"][cell]["instances"][0]
    args = []
    for corner in CORNERS:
        text = (d / corner / f"sta_{corner}.sdf").read_text()
        old = f"(INSTANCE {sdf_escape(inst)})"
        assert text.count(old) == 1, f"{inst} not once in sta_{corner}.sdf"
        f = rundir / f"renamed_{corner}.sdf"
        f.write_text(text.replace(old, f"(INSTANCE {sdf_escape(inst)}_renamed)"))
        args += ["--sdf", f"{corner}={f}"]
    p = gate("--work", block_run["work"], "--out", rundir / "gls", *args)
    assert p.returncode == 1, out(p)
    for corner in CORNERS:
        assert re.search(rf"FAIL: {corner}: SDF: no CELL for instance {re.escape(inst)} \({cell}\)", p.stdout), out(p)
        ann = re.search(r"SDF annotated (\d+)/(\d+) instances", corner_lines(p)[corner])
        assert ann and int(ann[1]) < int(ann[2]), out(p)
    print(f"gls: {inst} ({cell}) renamed in the SDF: caught: "
          + next(ln for ln in p.stdout.splitlines() if "no CELL for instance" in ln))


def test_block_gls_inverted_expectation_fails(block_run, gls, rundir):
    """(d) the chain with its decoder's rail pair crossed: every expected Q inverted."""
    undamaged_passes(gls)
    path = ROOT / block_run["manifest"]["tel"]["chain"]
    role = margin.roles(margin.parse_chain(path))
    dec, dcell = role["decoder"], block_run["manifest"]["tel"]["instances"][role["decoder"]]
    rail, rail_n = cellspec.tel(dcell)["inputs"][0]
    text = path.read_text()
    m = re.search(rf"\b{dcell}\s+{dec}\s*\((.*?)\);", text, re.S)
    assert m, f"no {dec} in {path}"
    body = re.sub(rf"\.({rail}|{rail_n})\((\w+)\)",
                  lambda x: f".{x[1]}({role['dn'] if x[1] == rail else role['d']})", m[1])
    assert body != m[1]
    bad = rundir / path.name
    bad.write_text(text[:m.start(1)] + body + text[m.end(1):])
    p = gate("--work", block_run["work"], "--out", rundir / "gls", "--chain", bad)
    assert p.returncode == 1, out(p)
    n = int(re.search(r"^block_gls: RTL: (\d+) data, 0 with the chain's expected Q", p.stdout, re.M)[1])
    missed = re.findall(r"^block_gls: FAIL: RTL: datum \S+ .*the chain's expected Q=\S$", p.stdout, re.M)
    assert n > 0 and len(missed) == n, out(p)
    print(f"gls: {dec} ({dcell}) with {rail}/{rail_n} crossed in the chain: all {n} data caught: {missed[0]}")


def test_block_gls_nokit(tmp_path):
    """No kit: "nokit", exit 2, before any run."""
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = gate("--out", tmp_path / "gls", env=env)
    assert p.returncode == 2 and "nokit" in p.stderr, out(p)
    env["PDK_ROOT"] = str(tmp_path)
    p = gate("--out", tmp_path / "gls", env=env)
    assert p.returncode == 2 and "nokit" in p.stderr, out(p)
    assert not (tmp_path / "gls").exists()


@pytest.mark.parametrize("tool", ["tclsh", "sta", "iverilog", "vvp"])
def test_block_gls_tool_missing(rundir, tool):
    """A tool the gate runs missing from PATH: exit 2 naming it, before anything is read."""
    from test_block_spec import path_without
    p = gate("--work", rundir / "no_flow", "--out", rundir / "gls",
             env=path_without(rundir / "bin", tool, ["tclsh", "sta", "iverilog", "vvp"]))
    assert p.returncode == 2 and f"block_gls: error: {tool} is not on PATH" in p.stderr, out(p)
    assert "Traceback" not in p.stderr and not (rundir / "gls").exists()
    print(p.stderr.strip())
