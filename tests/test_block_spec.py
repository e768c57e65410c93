"""block/spec.tcl against what the block flow used (checks/block_spec.py).

The flow runs once (block_run); the gate compares the SDC the flow wrote, the
derates and limits read back by openroad from the final odb, and the
corner/Liberty/RC pairs of the flow's logs with the spec. Damaged copies of
the spec (one value just past the 0.1 % tolerance, or one name changed) and
one damaged copy of the flow's results must fail; a change just inside the
tolerance must pass.
"""
import json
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


# ------------------------------------------------------------------ the gate's own functions
# On made-up facts (no flow): what the flow used, built to match block/spec.tcl, then one
# item moved. compare() is the gate's verdict; its tolerance is the one block/spec.tcl
# states (0.1 % relative), REL_TOL in the check.
sys.path.insert(0, str(ROOT / "checks"))
import block_spec  # noqa: E402
from common import kit_root  # noqa: E402

SPEC_D = block_spec.load_spec(SPEC)
SPEC_CORNERS = sorted(SPEC_D["corners"])
UNIT_CELLS = ["cell_a", "cell_b"]        # made-up cell types: compare() only names them
STAGES = ["2_1_floorplan", "5_2_route", "6_report"]


def good_facts():
    """What a flow that follows the spec exactly would give compare()."""
    s = SPEC_D
    period, clk = float(s["clock"]["period"]), s["clock"]
    early, late = float(s["derate"]["early"]), float(s["derate"]["late"])
    kit_lib = kit_root() / block_spec.KIT_LIB
    stage = {"liberty": {c: [str(kit_lib / s["corners"][c]["liberty"]["kit"]),
                             str(ROOT / "lib" / s["corners"][c]["liberty"]["cell"])] for c in SPEC_CORNERS},
             "rc": {c: [s["corners"][c]["rc"]] for c in SPEC_CORNERS},
             "threads": [int(s["threads"])]}
    rcx = {"model": s["corners"][SPEC_CORNERS[0]]["rcx"]["model"],
           "rules": "/flow/platforms/x/" + s["corners"][SPEC_CORNERS[0]]["rcx"]["rules"]}
    return {
        "cells": list(UNIT_CELLS),
        "sdc": {"clocks": [{"name": clk["name"], "period": period, "sources": [clk["port"]]}],
                "input_delay": {"d[0]": float(s["input_delay"]), "rst_n": float(s["input_delay"])},
                "output_delay": {"q[0]": float(s["output_delay"])},
                "derate": {"early": early, "late": late},
                "max_transition": float(s["max_transition"]), "max_capacitance": float(s["max_capacitance"]),
                "exceptions": {"set_sense -stop_propagation": ["u_a/Y"], "set_false_path": ["u_b/A"]},
                "unparsed": []},
        "query": {"clocks": [{"name": clk["name"], "period": period, "sources": [clk["port"]]}],
                  "inputs": [clk["port"], "rst_n", "d[0]"], "outputs": ["q[0]"],
                  "derate": {c: {k: {"early": early, "late": late} for k in SPEC_CORNERS} for c in UNIT_CELLS},
                  "limits": {"max_transition": float(s["max_transition"]),
                             "max_capacitance": float(s["max_capacitance"])}},
        "tel": {"clock_stops": ["u_a/Y"], "held": ["u_b/A"]},
        "stages": {st: json.loads(json.dumps(stage)) for st in STAGES},
        "rcx": rcx,
    }


def misses(facts, spec=None):
    return [r for r in block_spec.compare(spec or SPEC_D, facts) if not r[0]]


def test_compare_spec_facts_pass():
    rows = block_spec.compare(SPEC_D, good_facts())
    assert rows and all(r[0] for r in rows), [r for r in rows if not r[0]]
    # every corner, cell and stage was looked at (an item left out is not a pass)
    what = " ".join(r[1] for r in rows)
    for c in SPEC_CORNERS:
        for cell in UNIT_CELLS:
            for side in ("early", "late"):
                assert f"odb derate {side} measured at {c} on {cell}" in what
        for st in STAGES:
            assert f"{st} {c} liberty" in what and f"{st} {c} rc" in what
    print(f"block spec: {len(rows)} items of made-up facts that follow the spec: all match")


# Each number the gate compares: (id, where in the facts, spec key path)
NUMBERS = [
    ("sdc_period", lambda f: (f["sdc"]["clocks"][0], "period"), "clock period"),
    ("odb_period", lambda f: (f["query"]["clocks"][0], "period"), "clock period"),
    ("input_delay", lambda f: (f["sdc"]["input_delay"], "d[0]"), "input_delay"),
    ("output_delay", lambda f: (f["sdc"]["output_delay"], "q[0]"), "output_delay"),
    ("sdc_derate_early", lambda f: (f["sdc"]["derate"], "early"), "derate early"),
    ("sdc_derate_late", lambda f: (f["sdc"]["derate"], "late"), "derate late"),
    ("odb_derate_early", lambda f: (f["query"]["derate"]["cell_b"][SPEC_CORNERS[-1]], "early"), "derate early"),
    ("odb_derate_late", lambda f: (f["query"]["derate"]["cell_b"][SPEC_CORNERS[-1]], "late"), "derate late"),
    ("sdc_max_transition", lambda f: (f["sdc"], "max_transition"), "max_transition"),
    ("odb_max_transition", lambda f: (f["query"]["limits"], "max_transition"), "max_transition"),
    ("sdc_max_capacitance", lambda f: (f["sdc"], "max_capacitance"), "max_capacitance"),
    ("odb_max_capacitance", lambda f: (f["query"]["limits"], "max_capacitance"), "max_capacitance"),
]
# (id, relative step, passes): just past the 0.1 % tolerance above and below, just inside
# above and below, and at the spec value
STEPS = [("above_past", 1.1, False), ("below_past", -1.1, False), ("above_inside", 0.9, True),
         ("below_inside", -0.9, True), ("at", 0.0, True)]


@pytest.mark.parametrize("step", STEPS, ids=[s[0] for s in STEPS])
@pytest.mark.parametrize("number", NUMBERS, ids=[n[0] for n in NUMBERS])
def test_compare_number_edges(number, step):
    """One number of the flow 1.1 tolerances off (above, below) fails naming it; 0.9
    tolerances off or at the spec passes. The flow's value moves, the spec stays."""
    name, where, item = number
    tag, k, passes = step
    f = good_facts()
    node, key = where(f)
    node[key] *= 1 + k * block_spec.REL_TOL
    bad = misses(f)
    if passes:
        assert not bad, f"{name} {k:+} x tolerance: {bad}"
    else:
        assert len(bad) == 1 and item in bad[0][1], f"{name} {k:+} x tolerance: want one mismatch on {item}: {bad}"
    print(f"block spec: {name} {k:+.1f} x {block_spec.REL_TOL:.1%}: " + ("passes" if passes else f"caught: {bad[0]}"))


@pytest.mark.parametrize("step", STEPS[:4], ids=[s[0] for s in STEPS[:4]])
@pytest.mark.parametrize("key", ["period", "input_delay", "derate/late", "max_capacitance"])
def test_compare_spec_value_edges(key, step):
    """The spec's value moves, the flow stays: the same tolerance both ways."""
    tag, k, passes = step
    spec = json.loads(json.dumps(SPEC_D))
    node, *path = [spec] + (["clock", "period"] if key == "period" else key.split("/"))
    for p in path[:-1]:
        node = node[p]
    node[path[-1]] = repr(float(node[path[-1]]) * (1 + k * block_spec.REL_TOL))
    bad = misses(good_facts(), spec)
    assert (not bad) if passes else bad and all(key.split("/")[-1] in r[1] for r in bad), bad


def one_off(f, case):
    """Move one item of made-up facts: only one corner, stage or cell off."""
    last, st = SPEC_CORNERS[-1], STAGES[1]
    if case == "rc_one_stage_one_corner":
        f["stages"][st]["rc"][last] = ["setRC_other.tcl"]
    elif case == "liberty_one_stage_one_corner":
        f["stages"][st]["liberty"][last][0] = f["stages"][st]["liberty"][SPEC_CORNERS[0]][0]
    elif case == "liberty_one_corner_swapped_pair":
        f["stages"][st]["liberty"][last].reverse()
    elif case == "corner_missing_one_stage":
        del f["stages"][st]["liberty"][last]
    elif case == "derate_one_cell_one_corner":
        f["query"]["derate"]["cell_b"][last]["late"] = None
    elif case == "derate_first_corner_only_off":
        f["query"]["derate"]["cell_a"][SPEC_CORNERS[0]]["early"] *= 1.01
    elif case == "threads_one_stage":
        f["stages"][st]["threads"] = [int(SPEC_D["threads"]) + 1]
    elif case == "threads_one_stage_two_counts":
        f["stages"][st]["threads"] = [int(SPEC_D["threads"]), int(SPEC_D["threads"]) + 1]
    elif case == "one_input_delay_off":
        f["sdc"]["input_delay"]["rst_n"] *= 1.01
    elif case == "one_input_without_delay":
        del f["sdc"]["input_delay"]["rst_n"]
    return f, {"rc_one_stage_one_corner": f"{st} {last} rc", "liberty_one_stage_one_corner": f"{st} {last} liberty",
               "liberty_one_corner_swapped_pair": f"{st} {last} liberty", "corner_missing_one_stage": f"{st} corners",
               "derate_one_cell_one_corner": f"odb derate late measured at {last} on cell_b",
               "derate_first_corner_only_off": f"odb derate early measured at {SPEC_CORNERS[0]} on cell_a",
               "threads_one_stage": f"{st} threads", "threads_one_stage_two_counts": f"{st} threads",
               "one_input_delay_off": "sdc input_delay rst_n", "one_input_without_delay": "sdc input_delay ports"}[case]


ONE = ["rc_one_stage_one_corner", "liberty_one_stage_one_corner", "liberty_one_corner_swapped_pair",
       "corner_missing_one_stage", "derate_one_cell_one_corner", "derate_first_corner_only_off", "threads_one_stage",
       "threads_one_stage_two_counts", "one_input_delay_off", "one_input_without_delay"]


@pytest.mark.parametrize("case", ONE)
def test_compare_one_item_off(case):
    """A single corner, stage, cell or port off while every other item matches: the gate
    fails and names that item (and, for a corner missing from a stage, what follows)."""
    f, item = one_off(good_facts(), case)
    bad = misses(f)
    assert bad and any(r[1].startswith(item) for r in bad), f"{case}: no mismatch on '{item}': {bad}"
    # every other stage and corner still matches: the miss is that item's alone
    others = [r for r in bad if not r[1].startswith(item)]
    assert all(STAGES[1] in r[1] for r in others), f"{case}: other items off as well: {others}"
    print(f"block spec: {case}: caught: {bad[0][1]}: spec {bad[0][2]}, flow {bad[0][3]}")


@pytest.mark.parametrize("where", ["sdc", "odb", "spec"])
def test_compare_derates_swapped(where):
    """early is the smaller derate (min delay), late the larger (max delay): with the two
    exchanged, in the flow's SDC, in the measured derates (every cell and corner) or in the
    spec, the gate fails on both, whichever of the pair is given first."""
    f, spec = good_facts(), json.loads(json.dumps(SPEC_D))
    if where == "sdc":
        d = f["sdc"]["derate"]
        d["early"], d["late"] = d["late"], d["early"]
    elif where == "odb":
        for cell in f["query"]["derate"].values():
            for d in cell.values():
                d["early"], d["late"] = d["late"], d["early"]
    else:
        spec["derate"] = {"late": spec["derate"]["early"], "early": spec["derate"]["late"]}
    bad = misses(f, spec)
    for side in ("early", "late"):
        assert any(f"derate {side}" in r[1] for r in bad), f"{where}: derates swapped, no mismatch on {side}: {bad}"
    print(f"block spec: derates swapped in the {where}: {len(bad)} mismatch(es)")


def path_without(folder, tool, tools):
    """An environment whose PATH holds every one of tools but tool (links in folder)."""
    folder.mkdir(parents=True, exist_ok=True)
    for t in tools:
        if t != tool:
            w = shutil.which(t)
            assert w, f"{t} is not on PATH here: the case cannot be set up"
            (folder / t).symlink_to(w)
    return dict(os.environ, PATH=str(folder))


@pytest.mark.parametrize("tool", ["tclsh", "openroad"])
def test_tool_missing(rundir, tool):
    """A tool the gate runs missing from PATH: exit 2 naming it, before anything is read."""
    p = gate("--work", rundir / "no_flow", "--out", rundir / "q",
             env=path_without(rundir / "bin", tool, ["tclsh", "openroad"]))
    assert p.returncode == 2 and f"block_spec: error: {tool} is not on PATH" in p.stderr, p.stdout + p.stderr
    assert "Traceback" not in p.stderr and not (rundir / "q").exists()
    print(p.stderr.strip())


# --- the SDC the flow wrote (tests/fixtures/block/6_final.sdc, saved from a flow run)
import blockfix  # noqa: E402

SAVED_SDC = blockfix.read("6_final.sdc")


def sdc_tel(text):
    """The block's TEL path as its manifest gives it, read here from the saved SDC's own
    lines (not by the gate's parser): the pins a clock stops at, the pins held (false path)."""
    stops = re.findall(r"^set_sense -type clock -stop_propagation \[get_pins \{(\S+)\}\]$", text, re.M)
    fp = re.search(r"^set_false_path\\\n((?:.*\\\n)*.*)$", text, re.M)
    held = re.findall(r"get_pins \{(\S+)\}", fp[1]) if fp else []
    assert stops and held, f"6_final.sdc: clock stops {stops}, held pins {held}: the saved SDC lacks them"
    return {"clock_stops": stops, "held": held}


def facts_of_sdc(rundir, text):
    """good_facts() with the SDC read by the gate from text, the block's ports and TEL path."""
    f = rundir / "6_final.sdc"
    f.write_text(text)
    facts = good_facts()
    facts["sdc"] = block_spec.parse_sdc(f)
    facts["query"]["inputs"] = ["clk", "rst_n", "d[1]", "d[0]"]
    facts["tel"] = sdc_tel(SAVED_SDC)
    return facts


def test_saved_sdc_passes(rundir):
    facts = facts_of_sdc(rundir, SAVED_SDC)
    assert facts["sdc"]["unparsed"] == [] and not misses(facts), misses(facts)


# (id, edit of the saved SDC, the item the gate must name)
SDC_EDITS = [
    ("clock_uncertainty", lambda t: t + "set_clock_uncertainty 0.5000 [get_clocks {clk}]\n", "sdc lines not read"),
    ("clock_latency", lambda t: t + "set_clock_latency -source 0.3000 [get_clocks {clk}]\n", "sdc lines not read"),
    ("load", lambda t: t + "set_load -pin_load 0.0500 [get_ports {q[0]}]\n", "sdc lines not read"),
    ("second_input_delay", lambda t: t.replace(
        "set_output_delay", "set_input_delay 0.2000 -clock [get_clocks {clk}] -add_delay [get_ports {d[0]}]\n"
        "set_output_delay", 1), "sdc lines not read"),
    ("min_input_delay", lambda t: t.replace(
        "set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {d[1]}]",
        "set_input_delay 1.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {d[1]}]"), "sdc lines not read"),
    ("max_transition_on_a_pin", lambda t: t + "set_max_transition 0.2000 [get_pins {ulat/Q}]\n", "sdc lines not read"),
    ("period_garbled", lambda t: t.replace("-period 5.0000", "-period 5.0O00"), "sdc clocks"),
    ("derate_per_cell", lambda t: t + "set_timing_derate -late -cell_delay 1.1000\n",
     "sdc other set_timing_derate lines"),
    ("no_design_rules", lambda t: t[:t.index("set_max_transition")], "sdc max_transition"),
    ("cut_before_derates", lambda t: t[:t.index("set_timing_derate")], "sdc derate early"),
    ("empty", lambda t: "", "sdc clocks"),
]


@pytest.mark.parametrize("case", SDC_EDITS, ids=[c[0] for c in SDC_EDITS])
def test_sdc_line_not_read_fails(rundir, case):
    """A constraint the gate does not compare (another command, or one of its own in a form
    it does not read), a garbled number, a section cut off: a mismatch, never a pass."""
    name, edit, item = case
    bad = edit(SAVED_SDC)
    assert bad != SAVED_SDC
    m = misses(facts_of_sdc(rundir, bad))
    assert any(r[1].startswith(item) for r in m), f"{name}: no mismatch on '{item}': {m}"
    print(f"{name}: {[r[1] for r in m]}")


# --- the whole gate with a stand-in openroad (no flow): the query's facts and reports
FAKE_OPENROAD = r'''#!/usr/bin/env python3
# Stand-in for openroad in a test: says the facts of FAKE_FACTS and writes block/query.tcl's
# reports from FAKE_PATH_RPT, the probe arc's delay scaled by the derate a timer would apply
# (FAKE_DERATE "max min": the derated max and min paths' factors); FAKE_SKIP: a report not written.
import os
import re
from pathlib import Path
out = Path(os.environ["SETRO_QUERY_OUT"])
facts = Path(os.environ["FAKE_FACTS"]).read_text()
print(facts, end="")
(out / "limits.rpt").write_text(Path(os.environ["FAKE_LIMITS"]).read_text())
text = Path(os.environ["FAKE_PATH_RPT"]).read_text()
late, early = (float(x) for x in os.environ.get("FAKE_DERATE", "1.05 0.95").split())
corners = os.environ["SETRO_LIBS"].split(" {")[0:1] + [c.split("} ")[-1] for c in os.environ["SETRO_LIBS"].split(" {")[1:-1]]
for ln in facts.splitlines():
    w = ln.split()
    if w[:2] != ["fact:", "probe"]:
        continue
    cell, pin = w[2], w[3]
    # the probe arc's line: `   INCR    TIME ^ inst/pin (cell)`, its INCR scaled
    arc = re.compile(rf"^(\s*)(\d+\.\d+)(\s+\d+\.\d+ [\^v] {re.escape(pin)} \({re.escape(cell)}\)\s*)$", re.M)
    for corner in corners:
        for state in ("derated", "raw"):
            for delay in ("max", "min"):
                k = 1.0 if state == "raw" else (late if delay == "max" else early)
                body, n = arc.subn(lambda m: f"{m[1]}{float(m[2]) * k:.6f}{m[3]}",
                                   text.replace("Corner: typ", f"Corner: {corner}"))
                assert n == 1, f"stand-in openroad: {n} lines of the probe arc {pin} ({cell}) in the path"
                name = f"path_{state}_{corner}_{delay}_{cell}.rpt"
                if name != os.environ.get("FAKE_SKIP"):
                    (out / name).write_text(body)
if not os.environ.get("FAKE_NO_DONE"):
    print("fact: done")
'''
FIXB = blockfix.FIX


def fake_flow(rundir, facts=None, **env):
    """A WORK_HOME with one cell alone (the first of our cells on the saved derated path whose
    probe the saved facts name): the saved SDC, stub odb and SPEF, a final report log that
    follows the spec; the gate run on it with the stand-in openroad first on PATH."""
    import json
    inst, _, cell = blockfix.probe_hop()
    work = rundir / "work"
    res = work / "results" / "ihp-sg13g2" / "setro_block" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "setro_block" / "base"
    res.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(FIXB / "6_final.sdc", res / "6_final.sdc")
    for f in ("6_final.odb", "6_final.spef"):
        (res / f).write_text("")
    lines = []
    for c in SPEC_CORNERS:
        lib = SPEC_D["corners"][c]["liberty"]
        lines += [f"read_liberty -corner {c} {kit_root() / block_spec.KIT_LIB / lib['kit']}",
                  f"read_liberty -corner {c} {ROOT / 'lib' / lib['cell']}",
                  f"setro: rc corner {c} file {SPEC_D['corners'][c]['rc']}"]
    rcx = SPEC_D["corners"][SPEC_CORNERS[0]]["rcx"]
    lines += [f"[INFO ORD-0030] Using {SPEC_D['threads']} thread(s).",
              f"Defined process_corner X with ext_model_index {rcx['model']}",
              f"Reading extraction model file /flow/platforms/x/{rcx['rules']}"]
    (logs / "6_report.log").write_text("\n".join(lines) + "\n")
    (work / "gen").mkdir()
    (work / "gen" / "manifest.json").write_text(json.dumps({
        "design": "setro_block", "cells": {cell: {"kind": "tel", "instances": [inst]}},
        "tel": sdc_tel(SAVED_SDC)}))
    saved = [ln for ln in blockfix.read("query_facts.txt").splitlines()
             if ln != "fact: done" and (not ln.startswith("fact: probe") or ln.split()[2] == cell)]
    (rundir / "facts.txt").write_text("\n".join(facts(saved) if facts else saved) + "\n")
    (rundir / "bin").mkdir()
    (rundir / "bin" / "openroad").write_text(FAKE_OPENROAD)
    (rundir / "bin" / "openroad").chmod(0o755)
    e = dict(os.environ, PATH=f"{rundir / 'bin'}{os.pathsep}{os.environ['PATH']}", FAKE_FACTS=str(rundir / "facts.txt"),
             FAKE_LIMITS=str(FIXB / "limits.rpt"), FAKE_PATH_RPT=str(FIXB / "path_derated_typ_max.rpt"),
             **env)
    p = gate("--work", work, "--out", rundir / "q", env=e)
    return p, [ln for ln in p.stdout.splitlines() if "MISMATCH" in ln]


def test_gate_fake_openroad_passes(rundir):
    p, bad = fake_flow(rundir)
    assert p.returncode == 0 and "block_spec: PASS" in p.stdout and not bad, p.stdout + p.stderr
    for c in SPEC_CORNERS:
        assert f"odb derate late measured at {c}" not in p.stdout


@pytest.mark.parametrize("derate", ["0.95 1.05", "1.05 1.0506", "0.9494 0.95"], ids=["swapped", "late_past", "early_past"])
def test_gate_fake_openroad_derates(rundir, derate):
    """The timer's derates as measured on the max and min paths: the max (late) path's and
    the min (early) path's exchanged fails on both; a derate just past the tolerance (the
    other equal to the spec's) fails on that one at every corner."""
    p, bad = fake_flow(rundir, FAKE_DERATE=derate)
    assert p.returncode == 1, p.stdout + p.stderr
    want = {"0.95 1.05": ("late", "early"), "1.05 1.0506": ("early",), "0.9494 0.95": ("late",)}[derate]
    _, _, cell = blockfix.probe_hop()
    for side in want:
        for c in SPEC_CORNERS:
            assert any(f"odb derate {side} measured at {c} on {cell}" in ln for ln in bad), bad
    assert len(bad) == len(want) * len(SPEC_CORNERS), bad


@pytest.mark.parametrize("case", ["unparsed_fact", "unknown_fact", "no_done", "report_missing"])
def test_gate_fake_openroad_broken(rundir, case):
    """The query says a line the gate cannot read, never ends, or leaves a report unwritten:
    exit 2 with one clear line, never a pass."""
    facts, env = None, {}
    if case == "unparsed_fact":
        facts = lambda fs: [f.replace("5.000000", "5.0OO000") for f in fs]  # noqa: E731
    elif case == "unknown_fact":
        facts = lambda fs: fs + ["fact: clocks clk"]  # noqa: E731
    elif case == "no_done":
        env["FAKE_NO_DONE"] = "1"
    else:
        env["FAKE_SKIP"] = f"path_raw_{SPEC_CORNERS[-1]}_min_{blockfix.probe_hop()[2]}.rpt"
    p, bad = fake_flow(rundir, facts, **env)
    assert p.returncode == 2 and p.stderr.startswith("block_spec: error: openroad query"), p.stdout + p.stderr
    assert "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1, p.stderr
    print(f"{case}: {p.stderr.strip()}")
