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
