"""Post-extraction function gate (tests/bench/function.py): the parasitic
netlist in ngspice at typ and slow and the committed Verilog model in iverilog
must give the same outputs. Single-rail cells: the Y sequence of a bit
pattern. TEL cells: the rail levels at precharge, mid-evaluation and
post-evaluation and the decoded output datum of every cycle. TEL encoders
(single-rail data and the clocks CK/CKD in, rail pairs out) and decoders
(rail pairs in, a held single-rail state out): the same samples over TEL
cycles, and the output changes of each cycle; a decoder also over its
precharge orders (the datum's rail falling first or its partner, at the TEL
path's skew and past the turn-over). Broken netlists, models and
stimuli are made here; damaged layouts are tests/cases/CELL/*.mag."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CELLS, FIRST, ROOT, setro
import cellspec

BENCH = Path(__file__).resolve().parent / "bench"
sys.path.insert(0, str(BENCH))
import function  # noqa: E402
from indep import BenchError  # noqa: E402
from signoff import record  # noqa: E402

MODES = {c: function.mode(c) for c in CELLS}
SINGLE = [c for c in CELLS if MODES[c] == "single"]
TEL = [c for c in CELLS if MODES[c] == "tel"]            # rail pairs in and out
ENC = [c for c in CELLS if MODES[c] == "encoder"]        # single rail and clocks in, pairs out
DEC = [c for c in CELLS if MODES[c] == "decoder"]        # pairs in, held state out
# damaged layouts with the true and false output rails swapped
SWAPPED_MAGS = [c for c in CELLS if (ROOT / "tests" / "cases" / c / "outputs_swapped.mag").is_file()]


def model_of(cell):
    m = ROOT / "cells" / cell / f"{cell}.v"
    assert m.is_file(), f"no committed Verilog model {m.relative_to(ROOT)}"
    return m


def run_gate(netlist, model, cell, rundir):
    ok, lines = function.gate(netlist, model, cell, ["typ", "slow"], rundir)
    print("\n".join(lines))
    return ok, lines


def cycles(cell):
    return function.n_cycles(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_function_gate_passes(pex_of, rundir, cell):
    ok, _ = run_gate(pex_of(cell), model_of(cell), cell, rundir)
    assert ok, f"{cell}: extracted netlist and Verilog model disagree"
    record(cell, "function", f"equal at typ, slow ({cycles(cell)} "
           f"{'bit periods' if cell in SINGLE else 'cycles'})")


# --- the TEL stimulus and decoder, without a simulator ---------------------------
@pytest.mark.parametrize("k", [1, 2, 3])
def test_stimulus_covers_every_datum_and_pair(k):
    ins = [[f"I{j}", f"I{j}N"] for j in range(k)]
    data, events = function.tel_stimulus(ins)
    n = 2 ** k
    assert len(data) == n * n + 1
    assert set(zip(data, data[1:])) == {(a, b) for a in range(n) for b in range(n)}
    # each rail rises once and falls once per cycle; the datum's rail first
    for i, d in enumerate(data):
        t0 = i * function.TEL_PERIOD
        rise = {r: t - t0 for t, r, v in events if v == 1 and t0 <= t < t0 + function.TEL_PERIOD}
        fall = {r: t - t0 for t, r, v in events if v == 0 and t0 <= t < t0 + function.TEL_PERIOD}
        for j, (tr, fa) in enumerate(ins):
            early, late = (tr, fa) if (d >> (k - 1 - j)) & 1 else (fa, tr)
            assert rise[early] == function.TEL_EVAL
            assert rise[late] == function.TEL_EVAL + function.TEL_GAP
            assert fall[tr] == fall[fa] == function.TEL_FALL
    assert len(events) == 4 * k * len(data)


@pytest.mark.parametrize("gap,want", [(function.TEL_MIN_GAP, "1"), (function.TEL_MIN_GAP - 1, "?"),
                                      (-function.TEL_MIN_GAP, "0"), (-function.TEL_MIN_GAP + 1, "?")])
def test_decode_min_gap(gap, want):
    """Output rails TEL_MIN_GAP apart decode; 1 ps less is undecided."""
    t1 = function.TEL_EVAL + 100
    ev = {"Y": [(0, "0"), (t1, "1"), (function.TEL_FALL + 100, "0")],
          "YN": [(0, "0"), (t1 + gap, "1"), (function.TEL_FALL + 100, "0")]}
    rows = function.tel_decode({r: function.Digital(e) for r, e in ev.items()}, [["Y", "YN"]], [1], 1)
    assert rows[0]["out"] == want, rows


# --- single-rail cells: one internal net split in a copy of the pex ---------------
def mos_lines(text):
    """(line index, fields) of the MOS X lines; continuation lines are joined first."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    out = []
    for i, l in enumerate(lines):
        p = l.split()
        if p and p[0][0] in "Xx" and any(f in ("sg13_lv_nmos", "sg13_lv_pmos") for f in p):
            out.append((i, p))
    return lines, out


def cut_gate_after_input(text, cell):
    """The net the input stage drives (drain of the devices gated by the input)
    is cut off from the gates it feeds: those gates float."""
    a = cellspec.inputs(cell)[0]
    sup = cellspec.supplies(cell)
    lines, mos = mos_lines(text)
    n1 = {n for _, p in mos if p[2] == a for n in (p[1], p[3]) if n not in sup}
    assert len(n1) == 1, f"input stage drives {n1}"
    n1 = n1.pop()
    hit = 0
    for i, p in mos:
        if p[2] == n1:
            p[2] = n1 + "_cut"
            lines[i] = " ".join(p)
            hit += 1
    assert hit >= 2
    return "\n".join(lines) + "\n", f"gates on {n1} floating ({hit} devices)"


def cut_output_pullup(text, cell):
    """The PMOS terminals on the output are moved to a new net: it cannot rise."""
    y = cellspec.outputs(cell)[0]
    lines, mos = mos_lines(text)
    hit = 0
    for i, p in mos:
        if "sg13_lv_pmos" in p:
            for k in (1, 3):
                if p[k] == y:
                    p[k] = y + "_cut"
                    hit += 1
            lines[i] = " ".join(p)
    assert hit >= 1
    return "\n".join(lines) + "\n", f"output pull-up cut from {y} ({hit} terminals)"


@pytest.mark.parametrize("cut", [cut_gate_after_input, cut_output_pullup],
                         ids=["inner_gate_floating", "output_stuck_low"])
@pytest.mark.parametrize("cell", SINGLE)
def test_cut_netlist_fails(pex_of, rundir, cell, cut):
    text, what = cut(pex_of(cell).read_text(), cell)
    bad = rundir / f"{cell}.pex.spice"
    bad.write_text(text)
    try:
        ok, lines = run_gate(bad, model_of(cell), cell, rundir / "gate")
    except BenchError as e:          # a netlist ngspice cannot solve fails too
        print(f"caught cut netlist ({what}): ngspice refused: {e}")
        return
    assert not ok, f"cut netlist ({what}) passed the function gate"
    print(f"caught cut netlist ({what}): " + next(l for l in lines if "DIFFERENT" in l))


@pytest.mark.parametrize("cell", SINGLE)
def test_inverting_model_fails(pex_of, rundir, cell):
    """The committed model renamed and wrapped with an inverter on the output."""
    a, y = cellspec.inputs(cell)[0], cellspec.outputs(cell)[0]
    core, n = re.subn(rf"\bmodule\s+{cell}\b", f"module {cell}_core", model_of(cell).read_text())
    assert n == 1
    bad = rundir / f"{cell}.v"
    bad.write_text(core + f"\nmodule {cell} (input {a}, output {y});\n  wire n;\n"
                   f"  {cell}_core u (.{a}({a}), .{y}(n));\n  assign {y} = ~n;\nendmodule\n")
    ok, lines = run_gate(pex_of(cell), bad, cell, rundir / "gate")
    assert not ok, "inverting model passed the function gate"
    print("caught inverting model: " + next(l for l in lines if "DIFFERENT" in l))


# --- TEL cells: true and false outputs swapped, in the netlist or the model -------
def swap_output_nets(text, cell, a, b):
    """A copy of the netlist where the pin named a on the .subckt line is the
    net that was b and the reverse: the names a and b swapped on every line
    inside the subckt but not on its .subckt line (continuation lines joined
    first). Swapping the two names on the .subckt line alone only reorders
    ports, which a bench connecting by name must not and does not notice."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    inside, head, hit = False, 0, 0
    for i, l in enumerate(lines):
        p = l.split()
        if len(p) > 2 and p[0].lower() == ".subckt" and p[1] == cell:
            assert a in p[2:] and b in p[2:], p
            inside, head = True, head + 1
            continue
        if p and p[0].lower() == ".ends":
            inside = False
        if inside and p[0][0] != "*" and (a in p or b in p):
            lines[i] = " ".join(b if x == a else a if x == b else x for x in p)
            hit += 1
    assert head == 1 and hit >= 2, (head, hit)
    return "\n".join(lines) + "\n", hit


def tel_wrapped_model(cell, src, how):
    """The model renamed to CELL_core under a wrapper of the same ports; how:
    'swap' (each output pair's rails crossed) or 'invert' (the true rail of
    the first output pair inverted)."""
    t = cellspec.tel(cell)
    ins = [r for pr in t["inputs"] for r in pr]
    outs = [r for pr in t["outputs"] for r in pr]
    core, n = re.subn(rf"\bmodule\s+{cell}\b", f"module {cell}_core", src)
    assert n == 1
    drive = {r: f"c_{r}" for r in outs}
    if how == "swap":
        for tr, fa in t["outputs"]:
            drive[tr], drive[fa] = f"c_{fa}", f"c_{tr}"
    else:
        tr = t["outputs"][0][0]
        drive[tr] = f"~c_{tr}"
    conn = ", ".join([f".{r}({r})" for r in ins] + [f".{r}(c_{r})" for r in outs])
    return (core + f"\nmodule {cell} ({', '.join(f'input {r}' for r in ins)}, "
            f"{', '.join(f'output {r}' for r in outs)});\n  wire {', '.join(f'c_{r}' for r in outs)};\n"
            f"  {cell}_core u ({conn});\n"
            + "".join(f"  assign {r} = {drive[r]};\n" for r in outs) + "endmodule\n")


@pytest.mark.parametrize("cell", TEL)
def test_tel_outputs_swapped_netlist_fails(pex_of, rundir, cell):
    tr, fa = cellspec.tel(cell)["outputs"][0]
    bad = rundir / f"{cell}.pex.spice"
    text, hit = swap_output_nets(pex_of(cell).read_text(), cell, tr, fa)
    bad.write_text(text)
    ok, lines = run_gate(bad, model_of(cell), cell, rundir / "gate")
    assert not ok, f"netlist with {tr} and {fa} swapped passed the function gate"
    print(f"caught netlist with pins {tr} and {fa} on each other's net ({hit} lines): "
          + next(l for l in lines if "DIFFERENT in" in l))


@pytest.mark.parametrize("how", ["swap", "invert"])
@pytest.mark.parametrize("cell", TEL)
def test_tel_broken_model_fails(pex_of, rundir, cell, how):
    bad = rundir / f"{cell}.v"
    bad.write_text(tel_wrapped_model(cell, model_of(cell).read_text(), how))
    ok, lines = run_gate(pex_of(cell), bad, cell, rundir / "gate")
    assert not ok, f"model with outputs {how}ped passed the function gate"
    print(f"caught model ({how}): " + next(l for l in lines if "DIFFERENT in" in l))


@pytest.mark.parametrize("cell", SWAPPED_MAGS)
def test_outputs_swapped_layout_fails(rundir, cell):
    """Damaged copy the statement of work names (project.tcl items): the true and
    false output labels swapped in the layout, extracted, caught by the CLI gate."""
    mag = ROOT / "tests" / "cases" / cell / "outputs_swapped.mag"
    setro("views", cell, "-mag", mag, "-outdir", rundir / "views")
    p = subprocess.run([sys.executable, str(BENCH / "function.py"), "--cell", cell,
                        "--netlist", str(rundir / "views" / f"{cell}.pex.spice"),
                        "--model", str(model_of(cell)), "--rundir", str(rundir / "gate")],
                       capture_output=True, text=True)
    print(p.stdout[-3000:])
    assert p.returncode == 1 and "FAIL" in p.stdout, p.stdout + p.stderr
    print(f"damaged copy {mag.relative_to(ROOT)} (outputs swapped): caught by the function gate")


# --- TEL ends: encoders and decoders -------------------------------------------------
def end_wrapped_model(cell, src, how):
    """The model renamed to CELL_core under a wrapper of the same ports; how:
    'swap' (each output pair's rails crossed), 'invert' (the first output
    inverted) or 'forget' (every output 0 while all input rails are low: a
    state not held through precharge)."""
    pins = function.end_pins(cell)
    ins = pins["data"] + pins["clocks"] + [r for pr in pins["ins"] for r in pr]
    outs = pins["outs"]
    core, n = re.subn(rf"\bmodule\s+{cell}\b", f"module {cell}_core", src)
    assert n == 1
    drive = {r: f"c_{r}" for r in outs}
    if how == "swap":
        assert pins["pairs"], f"{cell}: no output pairs to swap"
        for tr, fa in pins["pairs"]:
            drive[tr], drive[fa] = f"c_{fa}", f"c_{tr}"
    elif how == "invert":
        drive[outs[0]] = f"~c_{outs[0]}"
    else:
        assert pins["ins"], f"{cell}: no input rails to hold through"
        up = " | ".join(r for pr in pins["ins"] for r in pr)
        drive = {r: f"({up}) ? c_{r} : 1'b0" for r in outs}
    conn = ", ".join([f".{r}({r})" for r in ins] + [f".{r}(c_{r})" for r in outs])
    return (core + f"\nmodule {cell} ({', '.join(f'input {r}' for r in ins)}, "
            f"{', '.join(f'output {r}' for r in outs)});\n  wire {', '.join(f'c_{r}' for r in outs)};\n"
            f"  {cell}_core u ({conn});\n"
            + "".join(f"  assign {r} = {drive[r]};\n" for r in outs) + "endmodule\n")


END_MODELS = [(c, h) for c in ENC for h in ("swap", "invert")] + [(c, h) for c in DEC for h in ("invert", "forget")]


@pytest.mark.parametrize("cell,how", END_MODELS, ids=[f"{c}-{h}" for c, h in END_MODELS])
def test_end_broken_model_fails(pex_of, rundir, cell, how):
    bad = rundir / f"{cell}.v"
    bad.write_text(end_wrapped_model(cell, model_of(cell).read_text(), how))
    ok, lines = run_gate(pex_of(cell), bad, cell, rundir / "gate")
    assert not ok, f"model ({how}) passed the function gate"
    print(f"caught model ({how}): " + next(l for l in lines if "DIFFERENT in" in l))


def end_swaps(cell):
    """Pin pairs whose nets are swapped in a copy of the netlist: an encoder's
    output rails and its two clocks, a decoder's input rails."""
    pins = function.end_pins(cell)
    return [tuple(p) for p in pins["pairs"][:1] + ([pins["clocks"]] if pins["clocks"] else []) + pins["ins"][:1]]


END_SWAPS = [(c, a, b) for c in ENC + DEC for a, b in end_swaps(c)]


@pytest.mark.parametrize("cell,a,b", END_SWAPS, ids=[f"{c}-{a}-{b}" for c, a, b in END_SWAPS])
def test_end_swapped_nets_fail(pex_of, rundir, cell, a, b):
    bad = rundir / f"{cell}.pex.spice"
    text, hit = swap_output_nets(pex_of(cell).read_text(), cell, a, b)
    bad.write_text(text)
    ok, lines = run_gate(bad, model_of(cell), cell, rundir / "gate")
    assert not ok, f"netlist with {a} and {b} swapped passed the function gate"
    print(f"caught netlist with pins {a} and {b} on each other's net ({hit} lines): "
          + next(l for l in lines if "DIFFERENT in" in l))


def end_run(netlist, model, cell, gap, rundir):
    """The gate of a TEL end at one late-rail (clock) gap: (ok, the smallest
    output rail gap of the model and both corners in ps, lines)."""
    pins = function.end_pins(cell)
    ref = function.end_verilog(model, cell, rundir / "verilog", pins, gap)
    compared = function.compared_samples(ref)
    assert compared is not None, "model outputs undefined"
    gaps = [abs(x) if x is not None else 0.0 for r in ref for x in r["gaps"]]
    ok, lines = True, [f"gap {gap} ps" + (f": model output rails {min(gaps):.1f} ps apart or more" if gaps else "")]
    for corner in ("typ", "slow"):
        got = function.end_spice(netlist, cell, corner, rundir / corner, pins, gap)
        bad, more = function.end_compare(ref, got, pins, compared, corner)
        gaps += [abs(x) if x is not None else 0.0 for g in got for x in g["gaps"]]
        ok &= not bad
        lines += more
    return ok, min(gaps, default=None), lines


@pytest.mark.parametrize("cell", DEC)
def test_decoder_narrow_gap_passes(pex_of, rundir, cell):
    """Input rails just TEL_MIN_GAP + 1 ps apart (the late rail long before the
    mid-evaluation sample): still decoded, held and equal to the model."""
    gap = function.TEL_MIN_GAP + 1
    ok, _, lines = end_run(pex_of(cell), model_of(cell), cell, gap, rundir)
    print("\n".join(lines))
    assert ok, f"rails {gap} ps apart: not equal to the model"
    print(f"{cell}: input rails {gap} ps apart (TEL_MIN_GAP + 1): equal at typ and slow")


# --- the decoder's precharge orders -------------------------------------------------
@pytest.mark.parametrize("k", [1, 2])
def test_decoder_precharge_cycles(k):
    """After the de Bruijn cycles (rails falling together), each skew gives
    every datum once with its own rails falling first and once with the
    partners first, the late ones that skew after TEL_FALL; a last cycle
    samples what the last order left. A skew whose partner would fall past
    its cycle is refused."""
    ins = [[f"I{j}", f"I{j}N"] for j in range(k)]
    skews = function.TEL_DEC_SKEWS
    cyc = function.dec_cycles(k, skews)
    n = 2 ** k
    base = len(function.de_bruijn(n))
    assert [c[1] for c in cyc[:base]] == [None] * base and cyc[-1] == (0, None, 0)
    assert sorted(cyc[base:-1]) == sorted((d, f, s) for s in skews for d in range(n) for f in ("own", "other"))
    data, ev = function.dec_stimulus(ins, function.TEL_DEC_GAP, cyc)
    assert data == [c[0] for c in cyc]
    for i, (d, first, s) in enumerate(cyc):
        t0 = i * function.TEL_PERIOD
        fall = {r: t - t0 for t, r, v in ev if v == 0 and t0 <= t < t0 + function.TEL_PERIOD}
        for j, (tr, fa) in enumerate(ins):
            own, other = (tr, fa) if (d >> (k - 1 - j)) & 1 else (fa, tr)
            a, b = (own, other) if first != "other" else (other, own)
            assert fall[a] == function.TEL_FALL and fall[b] == function.TEL_FALL + s, (i, fall)
    assert sorted(skews) == list(skews) and skews[-1] + function.TEL_EDGE // 2 <= \
        function.TEL_PERIOD - function.TEL_FALL
    for bad in (0, function.TEL_PERIOD - function.TEL_FALL):
        with pytest.raises(BenchError, match="precharge skew"):
            function.dec_cycles(k, (bad,))
    print(f"{k} pair(s): {base} cycles falling together, {len(cyc) - base - 1} precharge-order cycles "
          f"(skews {skews} ps), 1 to sample the last")


def level_sensitive_model(cell, src):
    """The model with its precharge race taken out: the spec's set and reset
    read as levels at every input change, so precharge dropping the datum's
    rail first turns the state at once (its specify block kept)."""
    (var, sr), = cellspec.state(cell).items()
    ins = [r for pr in function.end_pins(cell)["ins"] for r in pr]
    out, = function.end_pins(cell)["outs"]
    m = re.search(rf"(\bmodule\s+{cell}\b[^;]*;\n)(.*?)(^\s*specify\b)", src, re.S | re.M)
    assert m, f"{cell}: no module header and specify block in the model"
    body = (f"    reg {var};\n    always @({' or '.join(ins)})\n        if ({sr['set']}) {var} = 1'b1;\n"
            f"        else if ({sr['reset']}) {var} = 1'b0;\n    assign {out} = {var};\n")
    return src[:m.end(1)] + body + src[m.start(3):]


def hold_always_model(cell, src):
    """The model with its precharge window (T_HOLD, T_TURN) set past any cycle:
    it holds in every precharge order, whatever the skew."""
    text, n = re.subn(r"(localparam\s+T_(?:HOLD|TURN)\s*=\s*)[\d.]+", r"\g<1>1000.0", src)
    assert n == 2, f"{cell}: model without T_HOLD and T_TURN"
    return text


def differing(lines, corner):
    """The precharge labels of the cycles unlike the model at one corner."""
    sec = lines[next(i for i, l in enumerate(lines) if l.startswith(f"{corner}: levels")):]
    sec = sec[:next(i for i, l in enumerate(sec) if l.startswith(f"{corner:<8} "))]
    return [re.search(r"\[(.*)\]$", l)[1] for l in sec if "DIFFERENT" in l]


DEC_DAMAGED = [(c, how) for c in DEC for how in ("level", "hold")]


@pytest.mark.parametrize("cell,how", DEC_DAMAGED, ids=[f"{c}-{h}" for c, h in DEC_DAMAGED])
def test_decoder_precharge_order_model_fails(pex_of, rundir, cell, how):
    """level: the level-sensitive model (the precharge-order race left out)
    turns IQ as soon as the datum's rail falls first; the netlist holds at the
    small skew (the TEL path's): unlike it at typ and at slow, in those cycles
    only, while the cycles falling together alone pass. hold: a model that
    holds whatever the skew; the netlist turns at the large one: unlike it
    there, at typ and at slow."""
    src = model_of(cell).read_text()
    bad = rundir / f"{cell}.v"
    bad.write_text(level_sensitive_model(cell, src) if how == "level" else hold_always_model(cell, src))
    skews = function.TEL_DEC_SKEWS
    want = skews[0] if how == "level" else skews[-1]
    if how == "level":
        ok, lines = function.gate(pex_of(cell), bad, cell, ["typ", "slow"], rundir / "together", skews=())
        assert ok, "the level-sensitive model fails even with the rails falling together:\n" + "\n".join(lines)
    ok, lines = run_gate(pex_of(cell), bad, cell, rundir / "gate")
    assert not ok, f"model ({how}) passed the function gate"
    for corner in ("typ", "slow"):
        labels = differing(lines, corner)
        assert labels, f"{corner}: model ({how}) equal to the netlist"
        assert all(l.endswith(f" first +{want}") for l in labels), (corner, labels)
        print(f"caught model ({how}) at {corner}: cycles unlike the netlist: {', '.join(labels)}")


@pytest.mark.parametrize("cell", ENC)
def test_encoder_min_gap_edges(pex_of, rundir, cell):
    """The output datum's limit is TEL_MIN_GAP between the output rails: the
    smallest clock gap (whole ps, by bisection) that passes leaves the closest
    output rails (model, typ or slow) just above TEL_MIN_GAP, and 1 ps less
    fails with that pair undecided. The bracket ends at 2 * TEL_MIN_GAP: the
    late output rail then has settled by the mid-evaluation sample, which
    stays where the gate's own stimulus puts it (a clock gap a little under
    TEL_GAP would catch that rail on its way up there)."""
    net, model = pex_of(cell), model_of(cell)
    runs = {}

    def at(g):
        if g not in runs:
            runs[g] = end_run(net, model, cell, g, rundir / f"gap{g}")
        return runs[g]
    lo, hi = 0, 2 * function.TEL_MIN_GAP
    assert not at(lo)[0], "clocks together passed"
    assert at(hi)[0], f"clock gap {hi} ps (2 x TEL_MIN_GAP) failed:\n" + "\n".join(at(hi)[2])
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (lo, mid) if at(mid)[0] else (mid, hi)
    (ok_hi, min_hi, lines_hi), (ok_lo, min_lo, lines_lo) = at(hi), at(lo)
    print("\n".join(lines_hi + lines_lo))
    assert function.TEL_MIN_GAP <= min_hi < function.TEL_MIN_GAP + 2, \
        f"smallest passing clock gap {hi} ps leaves output rails {min_hi:.1f} ps apart"
    assert not ok_lo and min_lo < function.TEL_MIN_GAP, \
        f"clock gap {lo} ps: output rails {min_lo:.1f} ps apart, yet {'passes' if ok_lo else 'fails'}"
    assert any("?" in l for l in lines_lo if "DIFFERENT" in l), "failed, but not on an undecided datum"
    print(f"{cell}: clock gap {hi} ps passes (closest output rails {min_hi:.1f} ps apart, limit "
          f"{function.TEL_MIN_GAP} ps); {lo} ps fails (closest {min_lo:.1f} ps: undecided)")


# --- command line -------------------------------------------------------------------
@pytest.mark.parametrize("cell", FIRST)
def test_cli_exit_codes(pex_of, rundir, cell):
    pex, model = pex_of(cell), model_of(cell)
    cli = [sys.executable, str(BENCH / "function.py")]
    # the cell derived from the netlist and model
    p = subprocess.run(cli + ["--netlist", pex, "--model", model, "--corner", "typ",
                              "--rundir", rundir / "ok"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0 and "PASS" in p.stdout and cell in p.stdout, p.stdout + p.stderr
    for args, msg in ([["--model", rundir / "none.v"], "no Verilog model"],
                      [["--model", model, "--cell", "nosuch_cell"], "no spec"],
                      [["--model", model, "--corner", "fastest"], "unknown corner"]):
        p = subprocess.run(cli + ["--netlist", pex, "--rundir", rundir / "x"] + args,
                           capture_output=True, text=True, cwd=ROOT)
        assert p.returncode == 2 and msg in p.stderr and len(p.stderr.strip().splitlines()) == 1, \
            p.stdout + p.stderr
        print("bad input refused:", p.stderr.strip())
    env = dict(os.environ, PDK_ROOT=str(rundir / "nokit"))
    p = subprocess.run(cli + ["--netlist", pex, "--model", model, "--rundir", rundir / "y"],
                       capture_output=True, text=True, cwd=ROOT, env=env)
    assert p.returncode == 2 and "nokit" in p.stderr, p.stdout + p.stderr
    print("caught missing kit:", p.stderr.strip())


# --- the verdict's terms one item at a time, without a simulator ---------------------
# ngspice is replaced by the model's own traces (iverilog) with one output rail of one
# cycle damaged at one corner; the rest of the gate (stimulus, sampling, decoding,
# comparison, verdict) is the gate's own code. Each term of the verdict (a level at
# pre, mid or post, the decoded datum, the output changes of a cycle) and each corner
# must fail alone, in exactly the damaged cycle.
ONE_CYCLE = 2          # a cycle of the de Bruijn data (no decoder precharge-order cycle)


def _inverted(tr, a, b):
    """A Digital copy of tr with its level inverted over [a, b) ps (no event of its own there)."""
    assert not [t for t, _ in tr.ev if a <= t <= b], f"an event of the trace lies in [{a}, {b}]"
    x = tr.level(a)
    return function.Digital(tr.ev + [(a, "0" if x == "1" else "1"), (b, x)])


def term_windows(m):
    """term -> (start, end) ps in a cycle where the damaged rail is inverted: across the
    pre, mid or post sample (its level), between samples (only the cycle's output
    changes), or a pulse on a rail early in the evaluation window that is back low
    by mid (only the decoded datum: a rail first by the datum's rule)."""
    s = function.end_samples(m) if m in ("encoder", "decoder") else function.TEL_SAMPLES
    w = {k: (s[k] - 9, s[k] + 6) for k in ("pre", "mid", "post")}
    if m in ("encoder", "decoder"):
        w["changes"] = (s["mid"] + 121, s["mid"] + 131) if m == "encoder" else (s["mid"] + 221, s["mid"] + 231)
    if m in ("tel", "encoder"):
        w["datum"] = (function.TEL_WINDOW[0] + 5, function.TEL_WINDOW[0] + 15)
    return w


def fake_gate(monkeypatch, cell, rundir, damage=None, late=False, hit=None):
    """function.gate at typ and slow with ngspice's traces replaced by the model's;
    damage: (corner, rail, (start, end) ps in ONE_CYCLE) inverted there, or None;
    late: in the first cycle from ONE_CYCLE on where that rail rises late (low at
    mid) instead. The damaged cycle is appended to hit."""
    model = model_of(cell)
    real = function.verilog_traces
    calls, hit = [], [] if hit is None else hit

    def traces(netlist, cell_, corner, rd, ins, init, events, outs, supplies, tstop, template=None, series=None):
        tr = real(model, cell_, Path(rd) / "fake", ins, init, events, outs, tstop)
        calls.append(corner)
        if damage and damage[0] == corner:
            a, b = damage[2]
            c = ONE_CYCLE
            if late:        # the datum's pulse goes on a rail that rises late in its cycle
                mid = function.TEL_SAMPLES["mid"]
                c = next(k for k in range(ONE_CYCLE, ONE_CYCLE + 8)
                         if tr[damage[1]].level(k * function.TEL_PERIOD + mid) == "0")
            hit.append(c)
            tr[damage[1]] = _inverted(tr[damage[1]], c * function.TEL_PERIOD + a, c * function.TEL_PERIOD + b)
        return tr

    def samples(netlist, cell_, corner, rd, pattern=function.PATTERN, pins=None):
        bits = function.verilog_samples(model, cell_, Path(rd) / "fake", pattern, pins)
        calls.append(corner)
        if damage and damage[0] == corner:
            bits = bits[:ONE_CYCLE] + ("0" if bits[ONE_CYCLE] == "1" else "1") + bits[ONE_CYCLE + 1:]
        return bits
    monkeypatch.setattr(function, "spice_traces", traces)
    monkeypatch.setattr(function, "spice_samples", samples)
    ok, lines = function.gate(rundir / "no_netlist.spice", model, cell, ["typ", "slow"], rundir)
    assert calls == ["typ", "slow"], f"the gate simulated {calls}, want typ and slow"
    return ok, lines


def verdicts(lines, corner):
    """(summary word, cycles named DIFFERENT) of one corner's section of the gate's lines."""
    single = [l for l in lines if re.match(rf"^{corner}\s+[01x]+\s+(equal|DIFFERENT)$", l)]
    if single:                      # single-rail: the samples, then a line marking each bit unlike
        i = lines.index(single[0])
        marks = lines[i + 1] if i + 1 < len(lines) and "^" in lines[i + 1] else ""
        bits = single[0].split()[1]
        return single[0].split()[2], [k for k in range(len(bits)) if marks[9:][k:k + 1] == "^"]
    summary = [l for l in lines if re.match(rf"^{corner}\s+(equal|DIFFERENT)", l)]
    assert len(summary) == 1, f"{corner}: summary lines {summary}"
    word = summary[0].split()[1].rstrip(";")
    start = next(i for i, l in enumerate(lines) if l.startswith(f"{corner}: levels"))
    end = lines.index(summary[0])
    return word, [int(l.split()[0]) for l in lines[start:end] if "DIFFERENT" in l and l.split()[0].isdigit()]


def _one_item_cases():
    out = []
    for cell in [c for c in CELLS if MODES[c] != "single"]:
        m = MODES[cell]
        rails = (function.tel_pins(cell)[1][0] if m == "tel" else function.end_pins(cell)["outs"][:2])
        for i, rail in enumerate(rails):
            for term, win in term_windows(m).items():
                corner = ("slow", "typ")[i % 2]            # the second rail at slow, the first at typ
                out.append(pytest.param(cell, rail, term, win, corner, id=f"{cell}-{rail}-{term}-{corner}"))
    for cell in SINGLE:
        for corner in ("typ", "slow"):
            out.append(pytest.param(cell, None, "bit", None, corner, id=f"{cell}-bit-{corner}"))
    return out


@pytest.mark.parametrize("cell", [c for m in ("single", "tel", "encoder", "decoder")
                                  for c in CELLS if MODES[c] == m][:4] or ["none"])
def test_fake_gate_undamaged_passes(monkeypatch, rundir, cell):
    """The harness of the one-item cases: the model's traces as ngspice's pass at both corners."""
    ok, lines = fake_gate(monkeypatch, cell, rundir)
    assert ok and all(verdicts(lines, c) == ("equal", []) for c in ("typ", "slow")), "\n".join(lines)
    print(f"{cell}: the model against itself: equal at typ and slow")


@pytest.mark.parametrize("cell,rail,term,win,corner", _one_item_cases())
def test_one_item_fails(monkeypatch, rundir, cell, rail, term, win, corner):
    """One output rail of one cycle off in one term of the verdict at one corner, every
    other rail, cycle and the other corner right: the gate fails, naming that cycle
    at that corner only."""
    hit = []
    ok, lines = fake_gate(monkeypatch, cell, rundir, (corner, rail, win), late=term == "datum", hit=hit)
    cyc = hit[0] if hit else ONE_CYCLE
    other = {"typ": "slow", "slow": "typ"}[corner]
    got, clean = verdicts(lines, corner), verdicts(lines, other)
    print("\n".join(l for l in lines if "DIFFERENT" in l))
    assert not ok and got == ("DIFFERENT", [cyc]) and clean == ("equal", []), \
        f"one output off ({rail or 'the output'} {term} in cycle {cyc} at {corner}): passed the function " \
        f"gate or named other cycles ({corner}: {got}, {other}: {clean})"
    print(f"caught {cell}: {rail or 'output'} {term} off in cycle {cyc} at {corner} only")


def _gap_rows(gaps):
    return [{"cycle": i, "datum": "1", "levels": {s: "10" for s in function.TEL_SAMPLES}, "out": "1",
             "gaps": [g], "changes": "1 1", "precharge": ""} for i, g in enumerate(gaps)]


@pytest.mark.parametrize("gaps", [[120.0, 300.0, 210.0], [300.0, -210.0, 120.0]], ids=["small_first", "large_first"])
def test_gap_min_max_order(gaps):
    """The least and greatest output rail gap the gate reports, on unequal gaps given
    in both orders (and a negative one: its size counts)."""
    pins = {"mode": "encoder", "pairs": [["Y", "YN"]], "outs": ["Y", "YN"]}
    rows = _gap_rows(gaps)
    compared = {(r["cycle"], s) for r in rows for s in function.TEL_SAMPLES}
    bad, lines = function.end_compare(rows, rows, pins, compared, "typ")
    m = re.search(r"output gap min ([\d.]+) ps max ([\d.]+) ps", lines[-1])
    assert bad == 0 and m and (float(m[1]), float(m[2])) == (120.0, 300.0), \
        f"output gap min/max of {gaps}: {lines[-1]}"
    print(f"gaps {gaps}: {lines[-1]}")


# --- broken input: a tool missing, a run stopped short, a garbled model --------------------
def _path_with(tmp, tools):
    """A PATH folder holding only links to the given tools."""
    tmp.mkdir(parents=True, exist_ok=True)
    for t in tools:
        (tmp / t).symlink_to(shutil.which(t))
    return str(tmp)


@pytest.mark.parametrize("cell", FIRST)
@pytest.mark.parametrize("missing", ["ngspice", "iverilog"])
def test_tool_missing_fails(pex_of, rundir, cell, missing, monkeypatch):
    """ngspice or iverilog not on PATH: the gate stops with a clear error (exit 2), no verdict."""
    keep = [t for t in ("tclsh", "ngspice", "iverilog", "vvp") if t != missing and not (missing == "iverilog" and t == "vvp")]
    env = dict(os.environ, PATH=_path_with(rundir / "bin", keep))
    p = subprocess.run([sys.executable, str(BENCH / "function.py"), "--netlist", pex_of(cell), "--model",
                        model_of(cell), "--corner", "typ", "--rundir", rundir / "gate"],
                       capture_output=True, text=True, cwd=ROOT, env=env)
    assert p.returncode == 2 and f"{missing}" in p.stderr and "not found" in p.stderr \
        and "PASS" not in p.stdout and "Traceback" not in p.stderr, \
        f"{missing} missing from PATH: exit {p.returncode}, not a clear error:\n{p.stdout[-800:]}{p.stderr[-800:]}"
    print(f"{missing} missing from PATH: exit 2, {p.stderr.strip()}")


def _short_ngspice(frac, drop=None):
    """A stand-in for indep.run_ngspice writing the deck's wrdata file as if the run had
    stopped at frac of its tstop (or without the vector drop): every vector 0."""
    def run(deck, rd):
        text = deck.read_text()
        tstop = float(re.search(r"^tran \S+ (\S+)", text, re.M)[1])
        out, *vecs = re.search(r"^wrdata (.*)$", text, re.M)[1].split()
        vecs = [v for v in vecs if v != drop]
        n = max(int(tstop * frac / 10e-12), 0)
        rows = "".join(f"{k * 10e-12:.12e} " + " ".join("0" for _ in vecs) + "\n" for k in range(n + 1 if frac else 0))
        (Path(rd) / out).write_text("time " + " ".join(vecs) + "\n" + rows)
        return ""
    return run


@pytest.mark.parametrize("how", ["stopped_at_half", "stopped_one_step_short", "empty", "vector_missing"])
@pytest.mark.parametrize("mode", ["single", "tel"])
def test_short_waveform_fails(pex_of, rundir, mode, how, monkeypatch):
    """ngspice's waveform ending before the stimulus does (a run ended by its count, a
    truncated file), empty, or without an output's vector: a clear error, never samples
    read off an extrapolated line. The gate's mechanics, shown on the first cell of
    each mode (single-rail, TEL)."""
    cell = next((c for c in CELLS if MODES[c] == mode), None)
    assert cell, f"no {mode} cell under cells/ to show the gate's mechanics on"
    frac = {"stopped_at_half": 0.5, "stopped_one_step_short": None, "empty": 0, "vector_missing": 1.0}[how]
    drop = None
    if how == "vector_missing":
        drop = "v(y)"
    if how == "stopped_one_step_short":
        def run(deck, rd):
            _short_ngspice(1.0)(deck, rd)
            f = Path(rd) / re.search(r"^wrdata (\S+)", deck.read_text(), re.M)[1]
            f.write_text("\n".join(f.read_text().splitlines()[:-1]) + "\n")
    else:
        run = _short_ngspice(frac, drop)
    monkeypatch.setattr(function.indep, "run_ngspice", run)
    with pytest.raises(BenchError) as e:
        function.gate(pex_of(cell), model_of(cell), cell, ["typ"], rundir)
    want = {"stopped_at_half": "the run stopped short", "stopped_one_step_short": "the run stopped short",
            "empty": "no samples", "vector_missing": "no vector"}[how]
    assert want in str(e.value), f"{how}: {e.value}"
    print(f"waveform {how}: {e.value}")


@pytest.mark.parametrize("cell", FIRST)
def test_garbled_model_fails(pex_of, rundir, cell):
    """A model iverilog cannot read (cut off before its endmodule): exit 2, the compiler's words."""
    bad = rundir / f"{cell}.v"
    src = model_of(cell).read_text()
    assert "endmodule" in src
    bad.write_text(src[:src.rindex("endmodule")])
    p = subprocess.run([sys.executable, str(BENCH / "function.py"), "--cell", cell, "--netlist", pex_of(cell),
                        "--model", bad, "--corner", "typ", "--rundir", rundir / "gate"],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and "iverilog failed" in p.stderr and "PASS" not in p.stdout, p.stdout + p.stderr
    print("model without its last line: exit 2,", p.stderr.strip().splitlines()[0])


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_level_bands(vdd):
    """An ngspice sample is 1 just above 80 % of VDD and 0 just below 20 %; just inside
    either band edge it is 'x', which matches nothing (not even 'x')."""
    e = 1e-4 * vdd
    cases = [(0.8 * vdd + e, "1"), (0.8 * vdd - e, "x"), (0.2 * vdd - e, "0"), (0.2 * vdd + e, "x")]
    for v, want in cases:
        a = function.Analog([0.0, 1e-9], [v, v], vdd)
        assert a.level(500) == want, f"{v / vdd:.4%} of VDD sampled as {a.level(500)}, want {want}"
        print(f"{v / vdd:.4%} of {vdd} V: '{want}'")
    assert not function._same("x", "x") and not function._same("?", "?") and function._same("10", "10")


@pytest.mark.parametrize("first,ok", [((0, "pre"), True), ((1, "post"), True), ((2, "pre"), False)],
                         ids=["cycle0_pre", "cycle1_post", "cycle2_pre"])
def test_model_defined_by_first_cycle(first, ok):
    """A state model's outputs must be defined by the first cycle (cycle 0 sets the
    state): its first defined sample in cycle 1 still compares from there; in cycle 2
    the gate has no comparison (a failure, 'not defined within the first cycle')."""
    order = list(function.TEL_SAMPLES)
    rows = []
    for c in range(4):
        lv = {s: ("x" if (c, order.index(s)) < (first[0], order.index(first[1])) else "1") for s in order}
        rows.append({"cycle": c, "levels": lv})
    got = function.compared_samples(rows)
    if ok:
        assert got is not None and min(got, key=lambda x: (x[0], order.index(x[1]))) == first, got
    else:
        assert got is None, f"first defined sample {first}: compared {sorted(got)}"
    print(f"model first defined at cycle {first[0]} {first[1]}: {'compared from there' if ok else 'no comparison'}")


@pytest.mark.parametrize("term", ["mid", "datum"])
@pytest.mark.parametrize("cell", TEL[:1] or ["none"])
def test_tel_gap_min_max_order(monkeypatch, rundir, cell, term):
    """A TEL cell's summary line: the least and greatest output gap over its cycles, with
    one cycle's gap made unequal to the rest (smaller, in an early cycle for mid, in a
    later one for datum, so the extreme comes in either place of the list)."""
    rail = function.tel_pins(cell)[1][0][0]
    ok, lines = fake_gate(monkeypatch, cell, rundir, ("typ", rail, term_windows("tel")[term]), late=term == "datum")
    sec = lines[next(i for i, l in enumerate(lines) if l.startswith("typ: levels")):]
    summary = next(l for l in sec if re.match(r"^typ\s+(equal|DIFFERENT)", l))
    gaps = [abs(float(l.split()[4])) for l in sec[2:sec.index(summary)] if l.split()[0].isdigit() and l.split()[4] != "-"]
    m = re.search(r"output gap min ([\d.]+) ps max ([\d.]+) ps", summary)
    assert len(set(gaps)) > 1 and m and (float(m[1]), float(m[2])) == (min(gaps), max(gaps)), \
        f"gaps {gaps}: summary '{summary}'"
    print(f"{term}: gaps {sorted(set(gaps))}: {summary}")
