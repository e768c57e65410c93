"""block/spec.tcl against what the block flow used (checks/block_spec.py).

The flow runs once (block_run); the gate compares the SDC the flow wrote, the
derates and limits read back by openroad from the final odb, and the
corner/Liberty/RC pairs of the flow's logs with the spec. Damaged copies of
the spec (one value just past the 0.1 % tolerance, or one name changed) and
one damaged copy of the flow's results must fail; a change just inside the
tolerance must pass.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

GATE = ROOT / "checks" / "block_spec.py"
SPEC = ROOT / "block" / "spec.tcl"


def gate(*args, env=None):
    return subprocess.run([sys.executable, str(GATE), *map(str, args)],
                          capture_output=True, text=True, env=env)


def scale(text, key, factor, nth=0):
    """Multiply the nth value of `key NUMBER` in the spec text by factor."""
    hits = list(re.finditer(rf"(\b{key}\s+)([0-9.]+)", text))
    m = hits[nth]
    return text[:m.start(2)] + f"{float(m[2]) * factor:.6g}" + text[m.end(2):]


def replace_nth(text, old, new, nth):
    hits = [m.start() for m in re.finditer(re.escape(old), text)]
    i = hits[nth]
    return text[:i] + new + text[i + len(old):]


def drop_corner(text, corner):
    return re.sub(rf"\n\s*{corner} \{{.*?\n        \}}", "", text, flags=re.S)


# (id, what was damaged, damage, item the gate must name)
DAMAGED = [
    ("period_plus_1pct", "clock period +1 %", lambda t: scale(t, "period", 1.01), "clock period"),
    ("period_plus_0p2pct", "clock period +0.2 % (just past 0.1 %)", lambda t: scale(t, "period", 1.002),
     "clock period"),
    ("period_minus_0p2pct", "clock period -0.2 %", lambda t: scale(t, "period", 0.998), "clock period"),
    ("clock_name", "clock name clk -> core_clock", lambda t: t.replace("name   clk", "name   core_clock"),
     "clocks"),
    ("clock_port", "clock port clk -> rst_n", lambda t: t.replace("port   clk", "port   rst_n"), "clock port"),
    ("input_delay", "input delay +0.2 %", lambda t: scale(t, "input_delay", 1.002), "input_delay"),
    ("output_delay", "output delay -0.2 %", lambda t: scale(t, "output_delay", 0.998), "output_delay"),
    ("derate_late", "late derate 1.05 -> 1.0515 (+0.14 %)", lambda t: scale(t, "late", 1.0515 / 1.05),
     "derate late"),
    ("derate_early", "early derate 0.95 -> 0.9487 (-0.14 %)", lambda t: scale(t, "early", 0.9487 / 0.95),
     "derate early"),
    ("max_transition", "max transition +0.2 %", lambda t: scale(t, "max_transition", 1.002), "max_transition"),
    ("max_capacitance", "max capacitance -0.2 %", lambda t: scale(t, "max_capacitance", 0.998),
     "max_capacitance"),
    ("slow_liberty", "slow corner paired with the fast kit Liberty",
     lambda t: t.replace("sg13g2_stdcell_slow_1p08V_125C.lib", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
     "slow liberty"),
    ("typ_liberty", "typ corner paired with the slow kit Liberty",
     lambda t: replace_nth(t, "sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib", 0),
     "typ liberty"),
    ("typ_cell_liberty", "typ corner paired with our slow Liberty",
     lambda t: t.replace("cell setro_typ_1p20V_27C.lib", "cell setro_slow_1p08V_125C.lib"), "typ liberty"),
    ("slow_rc", "slow corner paired with another RC file",
     lambda t: replace_nth(t, "rc      setRC.tcl", "rc      setRC_slow.tcl", 1), "slow rc"),
    ("rcx_model", "slow corner paired with OpenRCX model 1",
     lambda t: replace_nth(t, "model 0", "model 1", 1), "rcx model"),
    ("corner_dropped", "spec without the slow corner", lambda t: drop_corner(t, "slow"), "corners"),
    ("threads", "the flow's threads 2 -> 3", lambda t: re.sub(r"(\n\s*threads\s+)\d+", r"\g<1>3", t), "threads"),
]


def test_spec_matches_flow(block_run):
    p = block_run["spec"]
    print(p.stdout)
    assert p.returncode == 0 and "block_spec: PASS" in p.stdout, p.stdout + p.stderr


@pytest.mark.parametrize("case", DAMAGED, ids=[c[0] for c in DAMAGED])
def test_spec_damaged_fails(block_run, rundir, case):
    name, what, damage, item = case
    text = SPEC.read_text()
    bad = damage(text)
    assert bad != text, f"damage '{what}' changed nothing"
    f = rundir / "spec.tcl"
    f.write_text(bad)
    p = gate("--spec", f, "--out", rundir / "q")
    lines = [ln for ln in p.stdout.splitlines() if "MISMATCH" in ln]
    assert p.returncode == 1, f"damaged spec ({what}) not caught:\n{p.stdout}{p.stderr}"
    assert any(item in ln for ln in lines), f"{what}: no mismatch on '{item}':\n{p.stdout}"
    print(f"damaged spec: {what}: caught ({len(lines)} mismatch(es), e.g. {lines[0]})")


def test_spec_just_inside_tolerance_passes(block_run, rundir):
    f = rundir / "spec.tcl"
    f.write_text(scale(scale(SPEC.read_text(), "period", 1.0005), "late", 0.9995))
    p = gate("--spec", f, "--out", rundir / "q")
    assert p.returncode == 0, p.stdout + p.stderr
    print("spec: period +0.05 % and late derate -0.05 % (inside 0.1 %): passed")


def flow_copy(block_run, rundir):
    """A copy of the flow's results, logs and manifest in rundir (no GDS, no early odb);
    returns the copy's final SDC."""
    work = block_run["work"]
    sub = Path("ihp-sg13g2") / block_run["manifest"]["design"] / "base"
    for part in ("results", "logs"):
        shutil.copytree(work / part / sub, rundir / part / sub,
                        ignore=shutil.ignore_patterns("*.gds", "[1-5]_*.odb"))
    shutil.copytree(work / "gen", rundir / "gen")
    return rundir / "results" / sub / "6_final.sdc"


def test_flow_damaged_fails(block_run, rundir):
    """A copy of the flow's results whose final SDC has another late derate."""
    sdc = flow_copy(block_run, rundir)
    text = sdc.read_text()
    assert "set_timing_derate -late 1.0500" in text
    sdc.write_text(text.replace("set_timing_derate -late 1.0500", "set_timing_derate -late 1.0520"))
    p = gate("--work", rundir, "--out", rundir / "q")
    lines = [ln for ln in p.stdout.splitlines() if "MISMATCH" in ln]
    assert p.returncode == 1, p.stdout + p.stderr
    assert any("sdc derate late" in ln for ln in lines), p.stdout
    for cell in block_run["manifest"]["cells"]:
        assert any(re.search(rf"odb derate late measured at \w+ on {cell}:", ln) for ln in lines), p.stdout
    print(f"damaged flow: 6_final.sdc late derate 1.052: caught ({len(lines)} mismatches: "
          "in the SDC and as measured on the odb)")


@pytest.mark.parametrize("case", ["one stage on another thread count", "one stage that does not say"])
def test_flow_threads_damaged_fails(block_run, rundir, case):
    """The flow's placement and routing on the spec's threads in every stage: a copy of
    the logs where a single stage ran on other threads, or does not say, is caught
    while every other stage passes."""
    flow_copy(block_run, rundir)
    logs = rundir / "logs" / "ihp-sg13g2" / block_run["manifest"]["design"] / "base"
    log = logs / "5_2_route.log"
    text = log.read_text()
    m = re.search(r"\[INFO ORD-0030\] Using (\d+) thread\(s\)\.", text)
    assert m, "the route log does not say its threads"
    other = f"[INFO ORD-0030] Using {int(m[1]) + 6} thread(s)." if case.startswith("one stage on") else ""
    log.write_text(text.replace(m[0], other))
    p = gate("--work", rundir, "--out", rundir / "q")
    lines = [ln for ln in p.stdout.splitlines() if "MISMATCH" in ln]
    assert p.returncode == 1, p.stdout + p.stderr
    assert [ln for ln in lines if "threads" in ln] and all("5_2_route threads" in ln for ln in lines
                                                           if "threads" in ln), p.stdout
    print(f"flow logs, {case}: caught ({[ln for ln in lines if 'threads' in ln][0]})")


def test_bad_spec_and_nokit(block_run, rundir):
    f = rundir / "spec.tcl"
    f.write_text(re.sub(r"^\s*max_capacitance \S+\n", "", SPEC.read_text(), flags=re.M))
    p = gate("--spec", f, "--out", rundir / "q")
    assert p.returncode == 2 and "max_capacitance" in p.stderr, p.stdout + p.stderr
    print("spec without max_capacitance: refused, exit 2")
    env = dict(os.environ, PDK_ROOT=str(rundir / "nokit"))
    p = gate("--out", rundir / "q2", env=env)
    assert p.returncode == 2 and "nokit" in p.stderr, p.stdout + p.stderr
    print("PDK_ROOT without the kit: nokit, exit 2")


# (id, what, damage of 6_final.sdc's text, item the gate must name)
SDC_DAMAGED = [
    ("stop_pin_gone", "one pin where the clock stops left out",
     lambda t: t.replace(re.search(r"^set_sense -type clock -stop_propagation .*\n", t, re.M)[0], "", 1),
     "set_sense -stop_propagation pins"),
    ("extra_false_path", "a false path to the decoder's output as well",
     lambda t: t + "set_false_path -to [get_pins {ulat/Q}]\n", "set_false_path pins"),
    ("multicycle", "a multicycle path added",
     lambda t: t + "set_multicycle_path -setup 2 -to [get_pins {ulat/D}]\n", "set_multicycle_path"),
]


@pytest.mark.parametrize("case", SDC_DAMAGED, ids=[c[0] for c in SDC_DAMAGED])
def test_flow_exceptions_damaged_fails(block_run, rundir, case):
    """The flow's SDC holds exactly the TEL path's exceptions: a copy with one left
    out or one more fails."""
    name, what, damage, item = case
    sdc = flow_copy(block_run, rundir)
    text = sdc.read_text()
    bad = damage(text)
    assert bad != text
    sdc.write_text(bad)
    p = gate("--work", rundir, "--out", rundir / "q")
    lines = [ln for ln in p.stdout.splitlines() if "MISMATCH" in ln]
    assert p.returncode == 1, p.stdout + p.stderr
    assert any(item in ln for ln in lines), p.stdout
    print(f"damaged flow SDC: {what}: caught ({next(ln for ln in lines if item in ln)})")
