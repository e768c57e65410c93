#!/usr/bin/env python3
"""Independent check of one Liberty cell against the layout, the Verilog model
and ngspice on the parasitic netlist.

    indep.py --lib LIB --cell CELL --corner typ|slow --netlist PEX
             [--gds GDS] [--model CELL.v] [--spec spec.tcl] [--grid lib/grid.tcl]
             [--rundir DIR] [--jobs N] [--json OUT | --measurement SAVED]

Shares no code with tcl/char.tcl. The Liberty gives only the values under test,
the definitions (units, thresholds) and, for each timing arc and timing check,
the side inputs its `when` states; everything else is measured here or read
from the sources of truth: the characterization grid (lib/grid.tcl, read as
data), the Verilog model (run in iverilog), the cell's spec (its timing checks
`constraints` and its `state`; default cells/CELL/spec.tcl), the cell's GDS
boundary (prBoundary 189/4; default: CELL.gds beside the netlist).

Arcs. From the model's truth table, output o depends on input p if some vector
of the other inputs lets p toggle o. The Liberty must carry exactly one timing
group (and one internal_power group with the same related_pin and when) per
dependent (p, o) and none for an independent one. A cell with one input may
leave out `when`; otherwise every arc's `when` must name every other input
once and select one vector of them (its sdf_cond the same vector). The bench
simulates each arc under the Liberty's own vector, and checks, apart from
that, that the vector sensitizes p -> o in the model and holds every other
output constant in the model and in the simulation (else the arc's internal
power is not its own).

Constrained pins (spec constraints {PIN RELATED TYPE}): PIN gets no delay arc
(one in the Liberty fails as extra), exactly the spec's timing checks (one
timing group each on PIN with that related_pin and timing_type, nothing else on
an input pin), each with a `when` over the other inputs under which PIN moves an
output while RELATED is at the level PIN must hold still through. Its
capacitance comes from its own run under the first vector of the other inputs
where no output answers it (the model says which; outputs must stay quiet).
Every point (of the corner's sample: SAMPLE) of rise_constraint (PIN rising)
and fall_constraint (PIN falling), PIN's slew x RELATED's slew, is found by
this bench's own bisection (see
sim_constraints, written apart from tcl/char.tcl from the definition of a timing
check) and compared within CONS_TOL.

State cells (spec state {VAR {set E reset E}}): the model runs as sequences
(forced to a state by the spec's set or reset vector, then vectors in turn:
every pair of vectors both ways from both states, and every DC walk below).
The Liberty's statetable must give the spec's next state for every input
vector and state, and with the outputs' state_function the model's outputs in
every step. A state arc starts from the state whose input rise (else fall)
moves the output in the model: the instance starts at that state's forcing
vector (one DC solution), walks its inputs to the arc's start vector and waits
as long as after an edge; the Liberty must carry the tables of exactly the output edges the
model makes (cell_rise/rise_transition/rise_power for a rise), timing_sense
from those edges, and the simulation must move the output the same way. The DC
states are reached by DC walks (indep_walk.sp): from each state's forcing
vector, one input at a time, a DC sweep whose every point starts from the last,
to every vector that does not force the other state; a state is its input
vector and the output levels measured at the walk's end, so a leakage `when`
over inputs and outputs selects the state it names, and every walk's outputs
must be what the spec's state and the state_function say.

Sample (SAMPLE, sample()): at typ every point of every table is simulated and
compared; at slow, of every table (an arc's slew x load, a timing check's pin
slew x related slew) the points of both diagonals, the same fixed points in
every table: every slew and every load, the grid's four corners. Every arc,
`when`, table kind and timing check, every DC state and every pin
capacitance are still checked; a pin's capacitance and ranges are then the
mean, min and max over the sampled points. The bench is here to find char's
systematic errors (an edge, sense, factor or corner mixed up), which reach
every point; an entry off the sample is left to the regeneration gate, which
compares every committed figure with a fresh char run.

Stimulus and measurement (deliberately unlike a .meas-based characterizer):
  * every (arc, slew, load) point is its own instance with its own supply and
    input; the slews of one arc and load share decks, split so that short
    windows do not wait for long ones (decks run in parallel); side inputs sit
    on ideal sources apart from the instance's supply;
  * the input is a B-source made of two clamped linear ramps of time
    (indep_tran.sp), sized so that the 20-80 (Liberty lower/upper) time times
    slew_derate is the grid slew; the bench re-measures the ramp it made and
    refuses to go on if it is off;
  * ngspice only writes the waveforms (wrdata; max step STEP from each input
    ramp's start until its edge is through, a coarse step in the quiet settle
    between: see FINE_AFTER); the threshold crossings are interpolated and the
    supply, load and input charge are integrated here in Python;
  * the DC states (every input combination, indep_leak.sp) give the static
    supply power and the logic level of each output.

Definitions used (the usual Liberty ones):
  delay        input crossing (input_threshold_pct_*) to output crossing
               (output_threshold_pct_*)
  transition   (upper - lower slew threshold time) * slew_derate_from_library
  internal     energy from VDD over the energy window of lib/grid.tcl (from the
  power        input ramp's start, ramp + A + B x load), less the static power
               of the new state (from the DC run) over that window, less
               VDD x the charge the load took in the window where the output
               rises (that share goes into the external load; C_load*VDD*(its
               voltage step)); unit = cap unit * V^2
  pin cap      total charge the input source gives (rise) or takes (fall)
               from the start of its ramp until the cell has settled, / VDD;
               capacitance is the mean over all simulated points (the
               corner's sample) of all arcs of the pin, the ranges their min
               and max
  leakage      DC power drawn from the supply (VDD * I(VDD)) in each input
               state; cell_leakage_power is the mean over the states

Tolerances (|lib - sim| <= max(rel * |sim|, abs)), set from measured
deviations (see TOL). Exact (EXACT, AREA_TOL): table and template indices,
max/min_capacitance, max_transition and the library defaults against the grid;
area against the prBoundary; every output's function against the model's truth
table and the netlist's DC states; timing_sense against the function under the
arc's vector and the simulation.
Rise/fall swap: for every arc the bench requires an entry where the simulated
rise and fall differ by more than SWAP_MARGIN limits, so a swapped table cannot
pass the entry checks; it also compares the library's assignment with the
swapped one at that entry. A state cell's one-edge arc instead must carry only
its edge's tables.

Exit: 0 all checks pass, 1 a check failed, 2 bad input or nokit.
"""
import argparse
import concurrent.futures
import hashlib
import itertools
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(REPO / "checks"))
import liberty  # noqa: E402
from waves import index as _bisect, read_wrdata, value_at  # noqa: E402

CORNERS = {
    "typ": {"section": "mos_tt", "vdd": 1.20, "temp": 27.0},
    "slow": {"section": "mos_ss", "vdd": 1.08, "temp": 125.0},
}
# (relative, absolute floor in SI). Measured max |lib - sim| over every entry of
# the committed typ and slow Liberty: delay 0.041 % (0.14 ps), transition 1.1 %
# (0.31 ps, on the 28 ps entries; <= 0.05 % above 100 ps), power 0.10 %,
# capacitance 0.35 % (range min; this bench's own step error at the 31 ps ramp
# is 0.4 %), leakage 0.0003 % (print rounding; the DC solve converges to
# reltol 0.1 %). The smallest room limit/deviation over all entries: delay 5.3x,
# transition 3.2x, power 5.0x, capacitance 2.8x. All stay far enough under 10 %
# that +10 % on one entry, a swapped leakage state (13 %), swapped rise/fall
# and a factor 2 fail. On the TEL gates the bench's own step error (see STEP) is
# at most 0.04 ps, 0.16 %, 0.35 % and 0.26 % of these kinds: inside every limit.
POWER_FLOOR = 5e-4          # x C_load*VDD^2: see power_floor()
TOL = {"delay": (0.002, 0.5e-12), "transition": (0.005, 1e-12), "power": (0.005, 0.0),
       "capacitance": (0.01, 0.0), "leakage": (0.005, 0.0)}
EXACT = 1e-6               # relative match of indices and limits to the grid
AREA_TOL = 1e-6            # um2
SWAP_MARGIN = 2.0          # rise and fall must differ by this many limits somewhere
# Max time step (of the fine phases: FINE_AFTER). Halving it moves, on the
# delay cell: delays < 0.03 ps, transitions < 0.1 %, energies < 0.05 %, the
# input charge at the fastest ramp 0.2 %; on the TEL gates (schematic, 3
# arcs): delays < 0.04 ps, transitions < 0.16 % (0.04 ps), energies < 0.35 %
# (0.01 fJ, on the 2.4 fJ output-rise entries at the fastest slew), input
# charge 0.26 %. A 2 ps step halves the run time but moves those energies by
# 0.76 %, past the power limit: kept at 1 ps.
# At the fastest ramp the supply current's kinks cost more: on the encoder's
# smallest internal energy (CK->Y rise, 1.28 fJ at 18.6 ps, 1 fF) 1, 0.5, 0.25
# and 0.125 ps gave 1.2909, 1.2831, 1.2795, 1.2771 fJ (1 ps: 1.1 % high, past the
# power limit): decks of ramps under FINE_RAMP and loads under FINE_LOAD run at
# STEP_FINE (0.3 % high). That error, about 0.01 fJ, stays under a quarter of
# the power floor from 0.0648 pF on (power_floor), where 1 ps is kept.
STEP = 1e-12
STEP_FINE = 0.25e-12
FINE_RAMP = 50e-12
FINE_LOAD = 0.05e-12
# Slow ramps need less: (least ramp, least load, max step) of the fine phases,
# the first row that a deck's fastest ramp (0-100 %) and its load reach, else
# STEP. Against 1 ps throughout, over every compared entry of the five cells at
# typ and slow (largest move as a fraction of its limit): the 2.1 ns ramps at
# 4 ps from 0.0648 pF on moved delays by at most 0.094 (0.14 ps on 0.73 ns),
# the rest less; at 2 ps at 0.0234 pF at most 0.075; the 0.55 ns ramps at 2 ps
# from 0.0648 pF on at most 0.058 (an energy); entries whose decks split anew
# 0.082; input charges 0.043, capacitances 0.043. At 1 fF the output edge is
# fast: 2 ps on the 2.1 ns ramps moved an energy by 0.157 of its limit (the
# encoder's 1.2 fJ CK->Y rise at slow), on the 0.55 ns ramps a transition by
# 0.11 (xor2, typ): kept at STEP there.
STEP_SLOW = ((1e-9, FINE_LOAD, 4e-12), (1e-9, 0.01e-12, 2e-12), (0.5e-9, FINE_LOAD, 2e-12))
RAMP_Q = 1e-12             # ramp times are whole ps (the grid's fastest, 31 ps, exact)
SETTLE_FRAC = 5e-4         # output within 0.05 % of the rail at the end of a window:
                           # the rest of its swing would fall into the next window
# Quiet time after each input ramp, per corner: (fixed, per load). The delay cell
# settles (to SETTLE_FRAC) within 0.54 ns + 30 ns/pF at slow; the TEL gates'
# NAND3 stacks at slow need more than 8.2 ns and at most 16.4 ns at 0.18 pF
# (measured: the 40 ns/pF window failed, its doubling passed). A window too
# short is doubled (RETRIES), at the cost of running its deck again.
SETTLE = {"typ": (1e-9, 40e-9 / 1e-12), "slow": (1e-9, 70e-9 / 1e-12)}
# STEP (STEP_FINE) holds in a deck's fine phases only: from its start and from
# FINE_LEAD before each input ramp to FINE_AFTER after the ramp's end (the
# kinks, the fast internal nodes, a small load's output edge). The quiet settle
# between (most of a window: 13.6 ns per edge at 0.18 pF slow) is coarse: its
# step only kept under breakpoints COMB_TOOTH apart (ngspice then steps 0.1,
# 0.2, 0.4, ... of a tooth), a tooth per load since a large load's output edge
# runs on there (0.5 ns/pF: steps of at most 45 ps on the 0.8-3.7 ns
# transitions of 0.18 pF). Against the bench stepped fine throughout (encoder
# and xor2, slow and typ): delays within 0.16 ps, transitions 0.11 % (0.9 ps),
# energies 0.08 %, input charges 0.01 %, for 0.29-0.33 of the arc decks'
# instance time points. Two things make it so: every fine phase after a coarse
# one starts on the time grid of an all-fine run (_schedule: else the ramp
# kinks fall elsewhere between time points: input charge 0.06 % off, past the
# committed encoder's room), and the load's charge comes off the supply
# charge sample by sample (_edges).
FINE_LEAD = 20e-12
FINE_AFTER = {"typ": 0.3e-9, "slow": 0.5e-9}
COMB_TOOTH = (0.5e-9 / 1e-12, 20e-12, 100e-12)   # per load, least, most
COARSE_MIN = 100           # a quiet gap under this many fine steps stays fine
DECK_COST = 1e-9           # ngspice start-up, as instance-time (0.4 s ~ 1 ns of one instance)
RETRIES = 2                # window doublings when an edge has not settled
LEVEL = 0.1                # a DC output within 10 % of a rail is a logic level; an
                           # output off the arc stays within this of its level
HOLD_NS = 100              # iverilog: time per input combination (and per sequence step): far past
                           # a model's own time constants (the decoder turns its state in precharge
                           # at most T_TURN, under 1 ns, after the datum's rail falls first), so
                           # every step has settled to the state the statetable names
# State cells: an arc starts at the DC state of a vector that forces the state
# the model says the arc moves from, then walks its inputs (one flip per
# PRE_GAP + fastest ramp) to the arc's start vector and waits as long as after
# an edge (SETTLE, doubled with it): the output must be settled (SETTLE_FRAC)
# before the measured edge too. 1 ns was not enough: at 0.18 pF the walk's
# coupling left Q of the decoder latch 1.5 mV above VDD after 1 ns.
PRE_GAP = 20e-12
# Timing checks (definition: README, the `char` step; times are 50 % points).
# A try passes iff every output, over one window per table point, crosses 50 %
# as often as the reference (the pin's edge away from the window), each
# crossing within CONS_DELAY of the reference's delay counted from the START of
# the related pin's ramp (from its 50 % point a slow ramp's delay can be near
# 0), and its max and min within CONS_LEVEL x VDD of the reference's. The
# window, relative to the related edge's 50 % point: from -(span + the pin's
# ramp + half the related ramp) to +(span + half the pin's ramp + half the
# related ramp + CONS_WAIT + CONS_QB x the smallest load), span = half of both
# ramps + CONS_SPAN; the setup reference's pin edge ends CONS_AWAY before the
# window, the hold reference's starts CONS_AWAY after it. CONS_RES is the
# lattice of distances a value is a multiple of (the final bracket); every try starts from the DC state, its first ramp at CONS_T0
# or later (all related edges of one deck at one time); outputs loaded with the
# grid's smallest load.
CONS_DELAY = 0.10
CONS_LEVEL = 0.10
CONS_RES = 1e-12
CONS_SPAN = 0.3e-9
CONS_WAIT = 0.4e-9
CONS_QB = {"typ": 65e-9 / 1e-12, "fast": 65e-9 / 1e-12, "slow": 85e-9 / 1e-12}
CONS_AWAY = 0.1e-9
CONS_END = 0.01
CONS_T0 = 20e-12
# Time step of the tries: PWL corners (breakpoints) on a CONS_Q grid, fixed max
# step CONS_MAXSTEP. Over all 64 points of the encoder's two checks (typ), a
# 2 ps step moved the bisected values from a 1 ps step by at most 1.78 ps (on
# -132 ps; 0.51 of the bound below at worst, 62 of 64 within 1 ps, the bracket
# itself being 1 ps) and took about half the time (233 s against 419 s on the
# schematic, which moved by at most 0.93 ps); the simulator's own error control
# with a 20 ps bound (reltol 1e-5, trtol 1) took 118 s but moved them by up to
# 2.9 ps, past the 2 ps floor, and with the default tolerances missed glitch
# peaks by up to 124 mV (the level rule is 120 mV).
CONS_MAXSTEP = 2e-12
# A deck of tries whose every ramp is slow (one deck per slew pair) steps at a
# 32nd of its fastest ramp, between CONS_MAXSTEP and CONS_MAXSTEP_SLOW: the 31 ps
# ramps keep 2 ps, 161 ps and slower take 5 ps. On the encoder (typ, 64 points)
# that moved the values by at most 1.4 ps from 2 ps everywhere, its worst
# against the Liberty from 0.60 to 0.70 of the bound, and took 40 % of the time
# (at 10 ps: moves of up to 6.9 ps).
CONS_RAMP_STEPS = 32
CONS_MAXSTEP_SLOW = 5e-12
# That step holds from FINE_LEAD before each ramp to CONS_WAIT + CONS_QB x load
# after its end (the window's own allowance for the outputs to settle); before
# (the DC state: 19 % of the time points) and after (settled) ngspice steps as
# it likes, up to tstop/50. With round 0's references and fail ends in decks
# of their own (their edges lie far apart): of the encoder's 64 values three
# moved at slow and three at typ, by at most 0.9 ps (within the 1 ps bracket),
# in 0.56 of the instance time points.
CONS_RETRY = 0.9973        # max step of the one retry after "timestep too small"
CONS_Q = 1e-14
# |lib - sim| <= max(5 %, 2 ps) (cons_limit): the floor is twice the 1 ps
# bracket, above the step's own 0.93-1.78 ps; 5 % leaves a characterizer with
# its own step error room on the long (to 0.83 ns) values, and still fails a
# factor of 2 on every entry above 2 ps, setup for hold, and the rise/fall
# tables swapped (they differ by more than 2 bounds).
CONS_TOL = (0.05, 2e-12)
# The points of each table the bench simulates and compares, per corner (a
# corner not named: every point). "diagonals": (k, k) and (k, n-1-k) of an
# n x n table, 8 of 16 on the 4 x 4 grid, every row and every column once or
# twice and the four corners. At slow, over every cell, the capacitance means
# over these points moved from those over every point by at most 0.004 %, the
# ranges by at most 0.017 % (the extremes lie at the corners), and the swap
# check's widest rise/fall gap stayed over 40 limits on every arc.
SAMPLE = {"slow": "diagonals"}
BOUNDARY = (189, 4)        # prBoundary
S_VARS = ("input_net_transition", "input_transition_time")
C_VARS = ("total_output_net_capacitance",)
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")
TABLES = TIMING + POWER
CONSTRAINT = ("rise_constraint", "fall_constraint")
CONS_VARS = ("constrained_pin_transition", "related_pin_transition")
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class BenchError(Exception):
    """Bad input, nokit or a bench that cannot measure: exit 2."""


def sample(corner, n1, n2):
    """The (row, column) points of an n1 x n2 table the bench simulates and
    compares at this corner, sorted: every point, or SAMPLE's. "diagonals"
    on a table that is not square: k = 0..n-1 (n the larger side) scaled to
    each side, so every row and every column still holds a point."""
    rule = SAMPLE.get(corner)
    if rule is None:
        return [(i, j) for i in range(n1) for j in range(n2)]
    if rule != "diagonals":
        raise BenchError(f"SAMPLE[{corner}]: unknown rule '{rule}'")
    n = max(n1, n2)
    pts = set()
    for k in range(n):
        i, j = k * n1 // n, k * n2 // n
        pts |= {(i, j), (i, n2 - 1 - j)}
    return sorted(pts)


def sample_name(corner):
    return SAMPLE.get(corner) or "every point"


def progress(msg):
    print(f"indep: {msg}", flush=True)


# --- kit, netlist, grid, model, layout ------------------------------------------
def kit():
    root = os.environ.get("PDK_ROOT", "")
    k = Path(root) / "ihp-sg13g2"
    need = [k / "libs.tech/ngspice/models/cornerMOSlv.lib",
            k / "libs.tech/ngspice/osdi/psp103.osdi"]
    if not root or not all(p.is_file() for p in need):
        raise BenchError(f"nokit: no IHP SG13G2 kit at PDK_ROOT='{root}' "
                         "(need libs.tech/ngspice models and osdi)")
    return k


def subckt_ports(netlist, cell):
    try:
        text = Path(netlist).read_text()
    except OSError as e:
        raise BenchError(f"cannot read netlist {netlist}: {e.strerror}")
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        p = line.split()
        if len(p) >= 2 and p[0].lower() == ".subckt" and p[1] == cell:
            return [x for x in p[2:] if "=" not in x]
    raise BenchError(f"netlist {netlist} has no .subckt {cell}")


def read_grid(path):
    """The characterization grid as data: `set grid(slews) {..}` (ns) and
    `set grid(loads) {..}` (pF) -> {"slews": [s], "loads": [F]}."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise BenchError(f"cannot read grid {path}: {e.strerror}")
    out = {}
    for key, unit in (("slews", 1e-9), ("loads", 1e-12)):
        m = re.findall(r"^\s*set\s+grid\(" + key + r"\)\s+\{([^}]*)\}", text, re.M)
        if len(m) != 1:
            raise BenchError(f"grid {path}: want one 'set grid({key}) {{...}}' line, found {len(m)}")
        try:
            vals = [float(x) * unit for x in m[0].split()]
        except ValueError:
            raise BenchError(f"grid {path}: grid({key}) is not a list of numbers: {m[0]}")
        if not vals or any(v <= 0 for v in vals) or vals != sorted(set(vals)):
            raise BenchError(f"grid {path}: grid({key}) must be positive and increasing: {m[0]}")
        out[key] = vals
    # internal energy window: ramp + A ns + B ns/pF x load from the input ramp's start
    m = re.findall(r"^\s*set\s+grid\(energy_window\)\s+\{([^}]*)\}", text, re.M)
    try:
        a, b = (float(x) for x in m[0].split()) if len(m) == 1 else (None, None)
    except ValueError:
        a = None
    if a is None or a <= 0 or b < 0:
        raise BenchError(f"grid {path}: want one 'set grid(energy_window) {{A B}}' line (ns, ns/pF)")
    out["energy_window"] = [a * 1e-9, b * 1e-9 / 1e-12]
    return out


def model_ports(model, cell):
    """Ports of `module CELL` in a Verilog file: {"inputs": [...], "outputs": [...]}
    in declaration order (ANSI or old-style declarations, scalar ports)."""
    try:
        text = Path(model).read_text()
    except OSError as e:
        raise BenchError(f"cannot read Verilog model {model}: {e.strerror}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    m = re.search(r"\bmodule\s+" + re.escape(cell) + r"\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;(.*?)\bendmodule",
                  text, re.S)
    if not m:
        raise BenchError(f"Verilog model {model} has no module {cell}")
    head, body = m.group(1), m.group(2)
    dirs, order = {}, []
    cur = None
    for part in head.split(","):
        w = part.split()
        if not w:
            continue
        if w[0] in ("input", "output", "inout"):
            cur = w[0]
        if "[" in part:
            raise BenchError(f"Verilog model {model}: vector port '{part.strip()}' not supported")
        order.append(w[-1])
        if cur is not None:                          # ANSI: a direction holds until the next
            dirs[w[-1]] = cur
    for d, names in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
        for n in names.replace("wire", " ").replace("reg", " ").split(","):
            if n.strip():
                dirs[n.strip()] = d
    missing = [p for p in order if p not in dirs]
    if missing or any(dirs[p] == "inout" for p in order):
        raise BenchError(f"Verilog model {model}: ports without input/output direction: "
                         f"{missing or [p for p in order if dirs[p] == 'inout']}")
    return {"inputs": [p for p in order if dirs[p] == "input"],
            "outputs": [p for p in order if dirs[p] == "output"]}


def model_truth(model, cell, rundir):
    """Truth table of the Verilog model from iverilog: every input combination,
    held HOLD_NS, then each output printed (0/1/x/z)."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog/vvp not found")
    ports = model_ports(model, cell)
    ins, outs = ports["inputs"], ports["outputs"]
    if not ins or not outs:
        raise BenchError(f"Verilog model {model}: want inputs and outputs, got {ports}")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    conn = ", ".join(f".{p}({p})" for p in ins + outs)
    tb = "\n".join([
        "// indep bench: truth table of the model, every input combination in turn",
        "`timescale 1ns/1ps",
        "module indep_truth;",
        f"  reg {', '.join(ins)};",
        f"  wire {', '.join(outs)};",
        "  integer k;",
        f"  {cell} dut ({conn});",
        "  initial begin",
        f"    for (k = 0; k < {2 ** len(ins)}; k = k + 1) begin",
        f"      {{{', '.join(ins)}}} = k;",
        f"      #{HOLD_NS};",
        "      $display(\"ROW %0d" + " %b" * len(outs) + f"\", k, {', '.join(outs)});",
        "    end",
        "    $finish;",
        "  end",
        "endmodule", ""])
    (rundir / "truth_tb.v").write_text(tb)
    exe = rundir / "truth.vvp"
    p = subprocess.run(["iverilog", "-s", "indep_truth", "-o", str(exe), str(rundir / "truth_tb.v"),
                        str(Path(model).resolve())], capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"iverilog failed on {model}:\n{p.stdout}{p.stderr}")
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    rows = {}
    for line in p.stdout.splitlines():
        w = line.split()
        if w and w[0] == "ROW" and len(w) == 2 + len(outs):
            rows[int(w[1])] = w[2:]
    if p.returncode != 0 or len(rows) != 2 ** len(ins):
        raise BenchError(f"vvp on {model} gave {len(rows)} of {2 ** len(ins)} rows:\n{p.stdout}{p.stderr}")
    table = []
    for k in range(2 ** len(ins)):
        bits = {n: (k >> (len(ins) - 1 - b)) & 1 for b, n in enumerate(ins)}
        table.append({"in": bits, "out": dict(zip(outs, rows[k]))})
    return {"inputs": ins, "outputs": outs, "rows": table}


# --- spec: timing checks and state ------------------------------------------------
CONS_TYPES = ("non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling")


def read_spec(path, cell):
    """The spec's timing checks {{PIN RELATED TYPE} ...} and state {VAR {set E reset E}}
    (checks/cellspec.py reads the Tcl dict); the rest of the spec is not used here."""
    sys.path.insert(0, str(REPO / "checks"))
    import cellspec
    if not Path(path).is_file():
        raise BenchError(f"no spec {path}")
    try:
        s = cellspec.load(cell, str(path))
    except cellspec.SpecError as e:
        raise BenchError(str(e))
    cons = s.get("constraints", [])
    if not isinstance(cons, list) or any(not isinstance(c, list) or len(c) != 3 or c[2] not in CONS_TYPES
                                          for c in cons):
        raise BenchError(f"spec {path}: constraints must be {{PIN RELATED TYPE}} with TYPE one of "
                         f"{', '.join(CONS_TYPES)}: {cons}")
    state = s.get("state", {})
    if state and (len(state) != 1 or any(set(d) != {"set", "reset"} for d in state.values())):
        raise BenchError(f"spec {path}: state must be one VAR {{set EXPR reset EXPR}}: {state}")
    return {"constraints": cons, "state": state}


def _vectors(ins):
    """Every vector of the inputs, in binary order (first input most significant)."""
    return [{p: (k >> (len(ins) - 1 - b)) & 1 for b, p in enumerate(ins)} for k in range(2 ** len(ins))]


def spec_next(state, v):
    """(set, reset) of the spec's state variable under input vector v."""
    (var, d), = state.items()
    try:
        st, rs = liberty.eval_when(d["set"], v), liberty.eval_when(d["reset"], v)
    except liberty.LibertyError as e:
        raise BenchError(f"spec state {var}: {e}")
    if st and rs:
        raise BenchError(f"spec state {var}: set '{d['set']}' and reset '{d['reset']}' both hold at {_bits(v)}")
    return st, rs


def _next_state(state, v, q):
    st, rs = spec_next(state, v)
    return 1 if st else 0 if rs else q


def forcing(state, ins, q):
    """The first vector at which the spec's set (q=1) or reset (q=0) holds."""
    for v in _vectors(ins):
        if spec_next(state, v)[0 if q else 1]:
            return v
    raise BenchError(f"spec state: no input vector {'sets' if q else 'resets'} it")


def walk(state, ins, q, frm, to):
    """Vectors from frm to to, one input flipped at a time, none of them forcing
    the state away from q (the first such order of flips); [] when frm == to."""
    diff = [p for p in ins if frm[p] != to[p]]
    for order in itertools.permutations(diff):
        path, cur = [], dict(frm)
        for p in order:
            cur = {**cur, p: to[p]}
            path.append(cur)
        if all(_next_state(state, v, q) == q for v in path[:-1]):
            return path
    raise BenchError(f"spec state: no walk from {_bits(frm)} to {_bits(to)} that keeps state {q}")


def model_sequences(model, cell, rundir, state, seqs):
    """Outputs of the Verilog model (iverilog) for sequences [(q, [vector, ...])]:
    the model is first given the spec's forcing vector of state q, then each
    vector in turn (HOLD_NS each); returns, per sequence, the outputs after the
    forcing vector and after each vector."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog/vvp not found")
    ports = model_ports(model, cell)
    ins, outs = ports["inputs"], ports["outputs"]
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    conn = ", ".join(f".{p}({p})" for p in ins + outs)
    disp = "%b " * len(outs)
    body = []
    for n, (q, vecs) in enumerate(seqs):
        for k, v in enumerate([forcing(state, ins, q)] + list(vecs)):
            body += [f"    {{{', '.join(ins)}}} = {len(ins)}'b{_state_key(v, ins)}; #{HOLD_NS};",
                     f"    $display(\"SEQ {n} {k} {disp.strip()}\", {', '.join(outs)});"]
    tb = "\n".join([
        "// indep bench: the model forced to a state, then given vectors in turn",
        "`timescale 1ns/1ps",
        "module indep_seq;",
        f"  reg {', '.join(ins)};",
        f"  wire {', '.join(outs)};",
        f"  {cell} dut ({conn});",
        "  initial begin", *body, "    $finish;", "  end", "endmodule", ""])
    (rundir / "seq_tb.v").write_text(tb)
    exe = rundir / "seq.vvp"
    p = subprocess.run(["iverilog", "-s", "indep_seq", "-o", str(exe), str(rundir / "seq_tb.v"),
                        str(Path(model).resolve())], capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"iverilog failed on {model}:\n{p.stdout}{p.stderr}")
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    got = {}
    for line in p.stdout.splitlines():
        w = line.split()
        if w and w[0] == "SEQ" and len(w) == 3 + len(outs):
            got[(int(w[1]), int(w[2]))] = dict(zip(outs, w[3:]))
    want = sum(1 + len(v) for _, v in seqs)
    if p.returncode != 0 or len(got) != want:
        raise BenchError(f"vvp on {model} gave {len(got)} of {want} sequence steps:\n{p.stdout}{p.stderr}")
    return [[got[(n, k)] for k in range(1 + len(vecs))] for n, (_, vecs) in enumerate(seqs)]


def state_truth(model, cell, rundir, state, extra=()):
    """The model of a state cell as sequences: from each state q, every pair of
    vectors (v1, v2) as v1, v2, v1 (so every one-input edge both ways from both
    states), plus the given extra sequences [(q, [vectors])]."""
    ports = model_ports(model, cell)
    ins, outs = ports["inputs"], ports["outputs"]
    if not ins or not outs:
        raise BenchError(f"Verilog model {model}: want inputs and outputs, got {ports}")
    seqs = [(q, [v1, v2, v1]) for q in (0, 1) for v1 in _vectors(ins) for v2 in _vectors(ins)]
    seqs += [x for x in extra if x not in seqs]
    outs_seq = model_sequences(model, cell, rundir, state, seqs)
    return {"inputs": ins, "outputs": outs, "state": state,
            "forcing": {str(q): forcing(state, ins, q) for q in (0, 1)},
            "seqs": [{"q": q, "vecs": v, "out": o} for (q, v), o in zip(seqs, outs_seq)]}


def is_state(tr):
    return "seqs" in tr


def seq_out(tr, q, vecs):
    """The model's outputs for a sequence (after forcing state q, then after each vector)."""
    ins = tr["inputs"]
    key = [_state_key(v, ins) for v in vecs]
    for sq in tr["seqs"]:
        if sq["q"] == q and [_state_key(v, ins) for v in sq["vecs"]] == key:
            return sq["out"]
    return None


def _move(a, b):
    """Logic move between two model levels ('0'/'1'): 'rise', 'fall' or None."""
    return "rise" if (a, b) == ("0", "1") else "fall" if (a, b) == ("1", "0") else None


def arc_moves(tr, p, o, side):
    """How the model's outputs answer input p rising then falling under side
    vector `side`: {"q": start state (None: combinational), "edges": [move of o at
    p's rise, at its fall], "others": outputs that move too, "levels": o's levels}.
    A state cell starts from the state whose rise moves o, else whose fall does."""
    s, t = {**side, p: 0}, {**side, p: 1}
    cands = []
    for q in ((0, 1) if is_state(tr) else (None,)):
        if q is None:
            r0, r1 = _row(tr, s), _row(tr, t)
            lv = [r0, r1, r0]
        else:
            lv = seq_out(tr, q, [s, t, s])[1:]
        edges = [_move(lv[0][o], lv[1][o]), _move(lv[1][o], lv[2][o])]
        others = sorted({z for z in tr["outputs"] if z != o for a, b in zip(lv, lv[1:]) if a[z] != b[z]})
        cands.append({"q": q, "edges": edges, "others": others, "levels": [x[o] for x in lv]})
    return max(cands, key=lambda c: (c["edges"][0] is not None, c["edges"][1] is not None))


def depends(tr, p, o):
    """Whether output o answers input p under some vector of the others (and some state)."""
    others = [q for q in tr["inputs"] if q != p]
    for bits in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, bits))
        if is_state(tr):
            for q in (0, 1):
                lv = seq_out(tr, q, [{**v, p: 0}, {**v, p: 1}, {**v, p: 0}])[1:]
                if lv[0][o] != lv[1][o] or lv[1][o] != lv[2][o]:
                    return True
        elif _row(tr, {**v, p: 0})[o] != _row(tr, {**v, p: 1})[o]:
            return True
    return False


def quiet_vector(tr, pin):
    """The first vector of the other inputs under which no output answers pin."""
    others = [q for q in tr["inputs"] if q != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, bits))
        m = [arc_moves(tr, pin, o, v) for o in tr["outputs"]]
        if all(x["edges"] == [None, None] for x in m):
            return v
    return None


def gds_boundary(gds, cell):
    """Width and height (um) of the prBoundary box of CELL in a GDS."""
    try:
        import klayout.db as kdb
    except ImportError:
        raise BenchError("no klayout.db Python module here: run with $PYTHON_EXE")
    if not Path(gds).is_file():
        raise BenchError(f"no GDS {gds} (give --gds; views write CELL.gds beside CELL.pex.spice)")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise BenchError(f"cannot read GDS {gds}: {e}")
    c = ly.cell(cell)
    if c is None:
        raise BenchError(f"GDS {gds} has no cell {cell}")
    li = ly.find_layer(*BOUNDARY)
    boxes = []
    if li is not None:                               # the cell's own boundary, not its children's
        for sh in c.shapes(li).each():
            if sh.polygon is not None:
                boxes.append((sh.polygon.is_box(), sh.polygon.bbox()))
    return {"shapes": len(boxes), "boxes": all(b for b, _ in boxes),
            "w": boxes[0][1].width() * ly.dbu if boxes else 0.0,
            "h": boxes[0][1].height() * ly.dbu if boxes else 0.0}


# --- ngspice --------------------------------------------------------------------
def prepare_rundir(rundir, kit_dir):
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    # ngspice reads .spiceinit from the current folder: one thread, PSP by path
    (rundir / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {kit_dir / 'libs.tech/ngspice/osdi/psp103.osdi'}\n")
    return rundir


def run_ngspice(deck, rundir):
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir,
                           capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"ngspice not found on PATH (needed for {deck.name})")
    log = p.stdout + p.stderr
    deck.with_suffix(".out").write_text(log)
    if p.returncode != 0 or re.search(r"^\s*Error|fatal|singular matrix|timestep too small",
                                      log, re.I | re.M):
        tail = "\n".join(log.strip().splitlines()[-8:])
        raise BenchError(f"ngspice failed on {deck}:\n{tail}")
    return log


# --- waveform arithmetic ----------------------------------------------------------
def cross(t, v, level, t_from, rising):
    """First time >= t_from at which v crosses level in the given direction."""
    for k in range(max(_bisect(t, t_from) - 1, 0), len(t) - 1):
        if t[k + 1] < t_from:
            continue
        a, b = v[k] - level, v[k + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return t[k] + (t[k + 1] - t[k]) * a / (a - b)
    return None


def integrate(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1] (sample times, linear between)."""
    tot = 0.0
    for k in range(max(_bisect(t, t0) - 1, 0), len(t) - 1):
        if t[k] >= t1:
            break
        a, b = max(t[k], t0), min(t[k + 1], t1)
        if b <= a:
            continue
        ya = y[k] + (y[k + 1] - y[k]) * (a - t[k]) / (t[k + 1] - t[k])
        yb = y[k] + (y[k + 1] - y[k]) * (b - t[k]) / (t[k + 1] - t[k])
        tot += 0.5 * (ya + yb) * (b - a)
    return tot


def on_step(x, q=None):
    q = q or STEP
    return round(x / q) * q


# --- transient: decks per arc and load, one instance per slew ---------------------------
def _ramps(d, s):
    """0-100 % ramp times (rise, fall) that give the 20-80 slew s."""
    return (on_step(s / d["slew_derate"] / (d["slew_upper_threshold_pct_rise"] - d["slew_lower_threshold_pct_rise"]),
                    RAMP_Q),
            on_step(s / d["slew_derate"] / (d["slew_upper_threshold_pct_fall"] - d["slew_lower_threshold_pct_fall"]),
                    RAMP_Q))


def _tran_nodes(ctx, arc, k):
    """Node of each subckt port in instance k of an arc: the input under test
    on its B-source, side inputs on the shared ideal hi/vss sources (or, where a
    state cell's walk moves them, on a shared pre_ source), the output under
    test loaded, other outputs open and written."""
    nodes = []
    moved = {p for v in arc.get("pre", []) for p in v if v[p] != arc["start"][p]} - {arc["in"]}
    for p in ctx["ports"]:
        if p == arc["in"]:
            nodes.append(f"a{k}")
        elif p in arc["side"]:
            nodes.append(f"pre_{p.lower()}" if p in moved else "hi" if arc["side"][p] else "vss")
        elif p == arc["out"]:
            nodes.append(f"y{k}")
        elif p in ctx["outputs"]:
            nodes.append(f"o{k}_{p.lower()}")
        elif p in SUPPLIES:
            nodes.append(f"vdd{k}" if p == "VDD" else "vss")
        else:
            raise BenchError(f"port {p} of {ctx['cell']} is neither input, output nor supply")
    return nodes


def _pre_plan(ctx, arc, quiet):
    """A state cell's arc starts at its forcing vector (DC) and walks to the
    arc's start vector: one input flip each PRE_GAP + fastest ramp, then
    `quiet`. Returns (t1, {pin: B-source terms of its flips})."""
    if not arc.get("pre"):
        return 100e-12, {}
    r_up, r_dn = _ramps(ctx["defs"], ctx["slews"][0])
    terms, cur = {}, dict(arc["start"])
    for j, v in enumerate(arc["pre"]):
        t0 = PRE_GAP + j * (max(r_up, r_dn) + PRE_GAP)
        for p in v:
            if v[p] != cur[p]:
                r = r_up if v[p] else r_dn
                terms.setdefault(p, []).append(f"{v[p] - cur[p]}*min(max((time-{t0:.6e})/{r:.6e},0),1)")
        cur = dict(v)
    t1 = on_step(PRE_GAP + len(arc["pre"]) * (max(r_up, r_dn) + PRE_GAP) + quiet)
    return t1, terms


def _step(defs, s, c=0.0):
    """Max time step of a deck holding slew s at load c: STEP_FINE for the
    fastest ramps at the small loads, STEP_SLOW's for the slow ones, else STEP."""
    r = max(_ramps(defs, s))
    if r < FINE_RAMP and c < FINE_LOAD:
        return STEP_FINE
    return next((st for r0, c0, st in STEP_SLOW if r >= r0 and c >= c0), STEP)


def _deck_split(defs, corner, slews, c, pre=False):
    """The slews of one load split into decks (runs of neighbours) so that the
    simulated instance-time is least: every instance of a deck runs until the
    deck's longest window ends (plus DECK_COST per deck for ngspice's start)."""
    settle = SETTLE[corner][0] + SETTLE[corner][1] * c
    span = [(2 + pre) * (max(_ramps(defs, s)) + settle) for s in slews]
    rate = [STEP / _step(defs, s, c) for s in slews]    # time points per ps of a deck
    best = None
    for cuts in itertools.product((0, 1), repeat=len(slews) - 1):
        parts, cur = [], [0]
        for i, cut in enumerate(cuts, 1):
            if cut:
                parts.append(cur)
                cur = []
            cur.append(i)
        parts.append(cur)
        cost = sum(len(p) * max(span[i] for i in p) * max(rate[i] for i in p) + DECK_COST for p in parts)
        if best is None or cost < best[0]:
            best = (cost, parts)
    return best[1]


# --- time step: fine phases and a coarse settle between them ---------------------------
GRID0 = 1.28               # ngspice's first steps (step/100 twice, then doubling) add up to 1.28 steps
BREAK_UP = 1.5             # and after a breakpoint (0.1, 0.2, 0.4, 0.8 of the step) to 1.5 steps
ALIGN_AFTER = 4            # steps from the switch to fine to the aligning breakpoint


def _phases(fine, tstop, step, from0=True):
    """[(a, b, is_fine)] covering [0, tstop]: the fine intervals [(a, b)],
    merged where the coarse gap between them would be under COARSE_MIN steps
    (its switches cost about as much), from t=0 on if from0."""
    gap = COARSE_MIN * step
    merged = []
    for a, b in sorted((max(a, 0.0), min(b, tstop)) for a, b in fine if b > 0 and a < tstop):
        if merged and a - merged[-1][1] < gap:
            merged[-1][1] = max(merged[-1][1], b)
        else:
            merged.append([a, b])
    if merged and (from0 or merged[0][0] < gap):
        merged[0][0] = 0.0
    if merged and tstop - merged[-1][1] < gap:
        merged[-1][1] = tstop
    out, t = [], 0.0
    for a, b in merged:
        if a > t:
            out.append((t, a, False))
        out.append((a, b, True))
        t = b
    if t < tstop:
        out.append((t, tstop, False))
    return out


def _schedule(step, tstop, phases, tooth=None, align=True):
    """The comb source (breakpoints) and the control lines of a deck stepped at
    most `step` in its fine phases and, with a tooth, between breakpoints
    `tooth` apart in its coarse ones. ngspice's max step is tstep while
    nostepsizelimit is unset and tstop/50 while it is set (read again at every
    resume); `stop when time > T` ends a phase at T (a breakpoint there). align:
    a fine phase after a coarse one gets a breakpoint from which ngspice's
    steps land on the grid of an all-fine run, (GRID0 + k) x step, so an input
    ramp's kinks fall between time points as they do there."""
    teeth = []
    for n, (a, b, fine) in enumerate(phases):
        if not fine and tooth:
            teeth += [a + tooth * i for i in range(1, int((b - a) / tooth))]
        elif fine and n and align:
            t = a + ALIGN_AFTER * step
            teeth.append(t + ((GRID0 - BREAK_UP) * step - t) % step)
    pairs = [f"{t:.12e} {i % 2}" for i, t in enumerate(sorted(teeth))]
    comb = ("Vcomb comb 0 PWL(0 0\n" + "\n".join("+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))
            + ")") if pairs else ""
    run = []
    for n, (a, b, fine) in enumerate(phases):
        run += ["delete all"] if n else []
        run.append("unset nostepsizelimit" if fine else "set nostepsizelimit")
        run += [f"stop when time > {b:.12e}"] if n + 1 < len(phases) else []
        run.append(f"tran {step:.6e} {tstop:.6e}" if n == 0 else "resume")
    return comb, "\n".join(run)


def _comb_tooth(c):
    k, lo, hi = COMB_TOOTH
    return min(max(k * c, lo), hi)


def sim_group(ctx, arc, pts, tag):
    """Simulate points [(i, j, s, c)] of one arc as instances of one deck;
    returns their results."""
    d, vdd = ctx["defs"], ctx["vdd"]
    others = [o for o in ctx["outputs"] if o != arc["out"]]
    settle = SETTLE[ctx["corner"]][0] + SETTLE[ctx["corner"]][1] * max(c for _, _, _, c in pts)
    after = FINE_AFTER[ctx["corner"]]
    for _attempt in range(RETRIES + 1):
        t1, pre = _pre_plan(ctx, arc, settle)
        inst, vecs, plan, fine = [], [], [], []
        if arc.get("pre"):                            # the walk's flips (_pre_plan)
            r = max(_ramps(d, ctx["slews"][0]))
            fine += [(PRE_GAP + j * (r + PRE_GAP) - FINE_LEAD, PRE_GAP + j * (r + PRE_GAP) + r + after)
                     for j in range(len(arc["pre"]))]
        if any(arc["side"].values()):
            inst.append(f"Vhi hi 0 {vdd}")
        for p, terms in sorted(pre.items()):
            if p != arc["in"]:
                inst.append(f"Bpre_{p} pre_{p.lower()} 0 V = {vdd}*({arc['start'][p]} + {' + '.join(terms)})")
        own = "".join(f" + {x}" for x in pre.get(arc["in"], []))
        p0 = arc["start"][arc["in"]] if "start" in arc else 0
        for k, (i, j, s, c) in enumerate(pts):
            tr_rise, tr_fall = _ramps(d, s)
            t2 = on_step(t1 + tr_rise + settle)
            tend = on_step(t2 + tr_fall + settle)
            plan.append((t2, tend))
            fine += [(t1 - FINE_LEAD, t1 + tr_rise + after), (t2 - FINE_LEAD, t2 + tr_fall + after)]
            inst += [f"Vdd{k} vdd{k} 0 {vdd}",
                     f"Bin{k} a{k} 0 V = {vdd}*({p0}{own} + min(max((time-{t1:.6e})/{tr_rise:.6e},0),1)"
                     f" - min(max((time-{t2:.6e})/{tr_fall:.6e},0),1))"
                     if "start" in arc else
                     f"Bin{k} a{k} 0 V = {vdd}*(min(max((time-{t1:.6e})/{tr_rise:.6e},0),1)"
                     f" - min(max((time-{t2:.6e})/{tr_fall:.6e},0),1))",
                     f"X{k} {' '.join(_tran_nodes(ctx, arc, k))} {ctx['cell']}",
                     f"Cl{k} y{k} 0 {c:.6e}"]
            vecs += [f"v(a{k})", f"v(y{k})", f"i(vdd{k})", f"i(bin{k})", f"@cl{k}[i]"]
            vecs += [f"v(o{k}_{o.lower()})" for o in others]
        tstop = max(e for _, e in plan)
        step = min(_step(d, s, c) for _, _, s, c in pts)
        comb, run = _schedule(step, tstop, _phases(fine, tstop, step), _comb_tooth(max(c for *_, c in pts)))
        deck = ctx["rundir"] / f"{tag}.sp"
        out = f"{tag}.dat"
        deck.write_text(ctx["template"].format(
            n=len(pts), cell=ctx["cell"], corner=ctx["corner"], models=ctx["models"],
            section=ctx["section"], netlist=ctx["netlist"], temp=ctx["temp"],
            arc=f"{arc['in']}->{arc['out']} {_bits(arc['side']) or '(no side inputs)'}",
            instances="\n".join(inst), comb=comb, run=run,
            out=out, vectors=" ".join(vecs)))
        run_ngspice(deck, ctx["rundir"])
        w = read_wrdata(ctx["rundir"] / out)
        (ctx["rundir"] / out).unlink()
        t = w["time"]
        ok = True
        for k, (t2, tend) in enumerate(plan):
            vy = w[f"v(y{k})"]
            ends = [value_at(t, vy, t2 - STEP), value_at(t, vy, tend)] + ([value_at(t, vy, t1)] if pre else [])
            ok &= all(min(abs(e), abs(e - vdd)) < SETTLE_FRAC * vdd for e in ends)
        if ok:
            break
        settle *= 2
        progress(f"{tag}: an output had not settled; window doubled to {settle * 1e9:.2f} ns, again")
    else:
        raise BenchError(f"{tag}: output not settled after {RETRIES} window doublings")
    return [_edges({**ctx, "arc_out": arc["out"]}, w, k, p, t1, *plan[k], others, "start" in arc)
            for k, p in enumerate(pts)]


def _edges(ctx, w, k, pt, t1, t2, tend, others, one_edge=False):
    """Delay, transition, internal energy and input charge of both edges of
    instance k (of a state cell's arc, one_edge: of the edges that move the
    output); the largest excursion of each other output."""
    d, vdd = ctx["defs"], ctx["vdd"]
    i, j, s, c = pt
    t, va, vy = w["time"], w[f"v(a{k})"], w[f"v(y{k})"]
    iv, ia = w[f"i(vdd{k})"], w[f"i(bin{k})"]
    res = {"i": i, "j": j, "s": s, "c": c, "quiet": {}}
    k0 = _bisect(t, t1)
    for o in others:
        vo = w[f"v(o{k}_{o.lower()})"]
        ref = value_at(t, vo, t1)
        res["quiet"][o] = max(abs(x - ref) for x in vo[k0:])
    pw = [-vdd * x for x in iv]                       # power drawn from VDD
    y0, y1, y2 = value_at(t, vy, t1), value_at(t, vy, t2 - STEP), value_at(t, vy, tend)
    lv = [int(y > vdd / 2) for y in (y0, y1, y2)]
    moves = [_move(str(a), str(b)) for a, b in zip(lv, lv[1:])]
    res["moves"] = moves
    if moves == ["rise", "fall"] or (one_edge and moves in (["rise", None], [None, "fall"])):
        res["sense"] = "positive_unate"
    elif moves == ["fall", "rise"] or (one_edge and moves in (["fall", None], [None, "rise"])):
        res["sense"] = "negative_unate"
    else:
        res["sense"] = "none"
    for inp, w0, w1 in (("rise", t1, t2), ("fall", t2, tend)):   # input edge, window
        in_up = inp == "rise"
        mv = moves[0 if in_up else 1]
        q = integrate(t, ia, w0, w1)                 # source current, + into source
        res[f"cin_{inp}"] = (-q if in_up else q) / vdd
        if res["sense"] == "none" or mv is None:
            continue
        out_up = mv == "rise"
        ok = mv
        # self-check of the ramp we built
        lo, hi = d[f"slew_lower_threshold_pct_{inp}"] * vdd, d[f"slew_upper_threshold_pct_{inp}"] * vdd
        ta, tb = cross(t, va, lo if in_up else hi, w0, in_up), cross(t, va, hi if in_up else lo, w0, in_up)
        got = (tb - ta) * d["slew_derate"]
        if abs(got - s) > max(0.005 * s, 0.5e-12):
            raise BenchError(f"input ramp off: wanted {s:.4g} s, made {got:.4g} s")
        t_in = cross(t, va, d[f"input_threshold_pct_{inp}"] * vdd, w0, in_up)
        t_out = cross(t, vy, d[f"output_threshold_pct_{ok}"] * vdd, w0, out_up)
        lo, hi = d[f"slew_lower_threshold_pct_{ok}"] * vdd, d[f"slew_upper_threshold_pct_{ok}"] * vdd
        ya = cross(t, vy, lo if out_up else hi, w0, out_up)
        yb = cross(t, vy, hi if out_up else lo, w0, out_up)
        # supply energy less what went into the load (its own charge: a not
        # quite settled output is booked where it moved); the static power of
        # the new state comes off later, from the DC run (a tail average would
        # still hold the last of the charging current); counted over the grid's
        # energy window from the ramp's start (both benches use it: stack nodes
        # keep creeping up long after the edge)
        ramp = _ramps(d, s)[0 if in_up else 1]
        we = w0 + ramp + ctx["ewin"][0] + ctx["ewin"][1] * c
        if we > w1 + 1e-15:
            raise BenchError(f"energy window {we - w0:.4g} s longer than the edge window {w1 - w0:.4g} s")
        # The load's charge (VDD x its current, where the output rises) comes
        # off sample by sample, before the sum: over the coarse settle (uneven
        # steps) the trapezoid sum of the supply current missed C*dV by up to
        # 4e-4 of C*VDD^2 (7 % of a 1.2 fJ energy at 0.18 pF); at even 1 ps
        # steps the two ways agree within 0.04 % of the energy. The current is
        # the capacitor's own (saved, @cl[i]): a 0 V source in series to
        # measure it moved the 1 fF energies by 0.05-0.07 %.
        e = integrate(t, [x - vdd * y for x, y in zip(pw, w[f"@cl{k}[i]"])] if out_up else pw, w0, we)
        after = {o: int(value_at(t, w[f"v(o{k}_{o.lower()})"], w1) > vdd / 2) for o in others}
        after[ctx["arc_out"]] = int(out_up)
        res[ok] = {"delay": t_out - t_in, "transition": (yb - ya) * d["slew_derate"], "energy": e,
                   "window": we - w0, "state": int(in_up), "after": after}
    return res


def sim_pincap(ctx, pin, side, tag):
    """Input capacitance of a pin without arcs (a constrained pin): one instance
    per grid slew, the pin rising then falling under a vector of the other
    inputs where no output answers it, outputs open; the slews of one time step
    (_step at no load) share a deck (each slew at its own step, as in the arc
    decks, not at the fastest's STEP_FINE: the encoder's moved by 0.07 %, for a
    quarter of the time points). Returns its points, each with the input charge
    of both edges and the largest excursion of every output."""
    d = ctx["defs"]
    groups = {}
    for k, s in enumerate(ctx["slews"]):
        groups.setdefault(_step(d, s), []).append(k)
    pts = []
    for n, (step, ks) in enumerate(sorted(groups.items())):
        pts += _pincap_deck(ctx, pin, side, ks, step, f"{tag}_{n}" if len(groups) > 1 else tag)
    return sorted(pts, key=lambda p: p["i"])


def _pincap_deck(ctx, pin, side, ks, step, tag):
    """The pin capacitance runs of grid slews ks in one deck."""
    d, vdd = ctx["defs"], ctx["vdd"]
    settle = SETTLE[ctx["corner"]][0]
    fa = FINE_AFTER[ctx["corner"]]
    arc = {"in": pin, "out": None, "side": side}
    inst, vecs, plan, fine, t1 = [], [], [], [], 100e-12
    if any(side.values()):
        inst.append(f"Vhi hi 0 {vdd}")
    for k in ks:
        tr_rise, tr_fall = _ramps(d, ctx["slews"][k])
        t2 = on_step(t1 + tr_rise + settle)
        tend = on_step(t2 + tr_fall + settle)
        plan.append((t2, tend))
        fine += [(t1 - FINE_LEAD, t1 + tr_rise + fa), (t2 - FINE_LEAD, t2 + tr_fall + fa)]
        inst += [f"Vdd{k} vdd{k} 0 {vdd}",
                 f"Bin{k} a{k} 0 V = {vdd}*(min(max((time-{t1:.6e})/{tr_rise:.6e},0),1)"
                 f" - min(max((time-{t2:.6e})/{tr_fall:.6e},0),1))",
                 f"X{k} {' '.join(_tran_nodes(ctx, arc, k))} {ctx['cell']}"]
        vecs += [f"v(a{k})", f"i(bin{k})"] + [f"v(o{k}_{o.lower()})" for o in ctx["outputs"]]
    deck = ctx["rundir"] / f"{tag}.sp"
    out = f"{tag}.dat"
    tstop = max(e for _, e in plan)
    comb, run = _schedule(step, tstop, _phases(fine, tstop, step), _comb_tooth(0.0))
    deck.write_text(ctx["template"].format(
        n=len(plan), cell=ctx["cell"], corner=ctx["corner"], models=ctx["models"],
        section=ctx["section"], netlist=ctx["netlist"], temp=ctx["temp"],
        arc=f"{pin} capacitance {_bits(side)}", instances="\n".join(inst), comb=comb, run=run,
        out=out, vectors=" ".join(vecs)))
    run_ngspice(deck, ctx["rundir"])
    w = read_wrdata(ctx["rundir"] / out)
    (ctx["rundir"] / out).unlink()
    t, pts = w["time"], []
    for k, (t2, tend) in zip(ks, plan):
        ia = w[f"i(bin{k})"]
        qr, qf = integrate(t, ia, t1, t2), integrate(t, ia, t2, tend)
        quiet = {}
        for o in ctx["outputs"]:
            vo = w[f"v(o{k}_{o.lower()})"]
            ref = value_at(t, vo, t1)
            quiet[o] = max(abs(x - ref) for x in vo[_bisect(t, t1):])
        pts.append({"i": k, "s": ctx["slews"][k], "cin_rise": -qr / vdd, "cin_fall": qf / vdd, "quiet": quiet})
    return pts


# --- DC states -------------------------------------------------------------------
def _state_key(bits, ins):
    return "".join(str(bits[p]) for p in ins)


def sim_dc(ctx):
    """Every input combination at DC: output levels and the supply power."""
    ins, outs, vdd = ctx["inputs"], ctx["outputs"], ctx["vdd"]
    node = {p: f"in_{p.lower()}" for p in ins}
    node.update({o: f"out_{o.lower()}" for o in outs})
    node.update(SUPPLIES)
    srcs = [f"Vin_{p} {node[p]} 0 0" for p in ins]
    states = []
    for k in range(2 ** len(ins)):
        bits = {p: (k >> (len(ins) - 1 - b)) & 1 for b, p in enumerate(ins)}
        states += [f"alter vin_{p} dc = {vdd * bits[p]}" for p in ins]
        states += ["op", "echo \"STATE " + " ".join(str(bits[p]) for p in ins) + " "
                   + " ".join(f"$&v({node[p]})" for p in outs) + " $&i(vdd)\""]
    deck = ctx["rundir"] / "dc.sp"
    deck.write_text(ctx["leak_template"].format(
        cell=ctx["cell"], corner=ctx["corner"], models=ctx["models"], section=ctx["section"],
        netlist=ctx["netlist"], temp=ctx["temp"], vdd=vdd, sources="\n".join(srcs),
        ports=" ".join(node[p] for p in ctx["ports"]), states="\n".join(states)))
    log = run_ngspice(deck, ctx["rundir"])
    out = []
    for line in log.splitlines():
        w = line.split()
        if w and w[0] == "STATE" and len(w) == 2 + len(ins) + len(outs):
            bits = dict(zip(ins, map(int, w[1:1 + len(ins)])))
            volts = dict(zip(outs, map(float, w[1 + len(ins):-1])))
            lev = {p: 1 if v > (1 - LEVEL) * vdd else 0 if v < LEVEL * vdd else None for p, v in volts.items()}
            out.append({"in": bits, "out": lev, "volts": volts, "power": -vdd * float(w[-1])})
    if len(out) != 2 ** len(ins):
        raise BenchError(f"DC run gave {len(out)} states, want {2 ** len(ins)}")
    return out


WALK_STEP = 0.01           # DC walk: sweep points per input flip = 1 / WALK_STEP


def dc_walks(tr):
    """The DC states of a state cell as walks [(q, vector, path)]: for each
    state q and each vector that does not force the other state, from q's
    forcing vector to the vector (path: the vectors after each flip)."""
    out = []
    for q in (0, 1):
        f = tr["forcing"][str(q)]
        for v in _vectors(tr["inputs"]):
            if _next_state(tr["state"], v, q) != q:
                continue
            out.append((q, v, walk(tr["state"], tr["inputs"], q, f, v)))
    return out


def sim_dc_walk(ctx, tr):
    """Every state of a state cell at DC, reached by a DC walk from a forcing
    vector (indep_walk.sp); output levels and supply power at the walk's end.
    Returns (walks, unique states); a state is its input vector and output levels."""
    ins, outs, vdd = ctx["inputs"], ctx["outputs"], ctx["vdd"]
    walks = dc_walks(tr)
    length = max([len(p) for _, _, p in walks] + [1])
    inst, vecs = [], []
    for k, (q, v, path) in enumerate(walks):
        start = tr["forcing"][str(q)]
        inst.append(f"Vdd{k} vdd{k} 0 {vdd}")
        node = {}
        for p in ins:
            terms, cur = [str(start[p])], start[p]
            for j, w in enumerate(path):
                if w[p] != cur:
                    terms.append(f"{w[p] - cur}*min(max(v(s)-{j},0),1)")
                    cur = w[p]
            node[p] = f"in{k}_{p.lower()}"
            inst.append(f"Bi{k}_{p} {node[p]} 0 V = {vdd}*({' + '.join(terms)})")
        for o in outs:
            node[o] = f"out{k}_{o.lower()}"
        node.update({"VDD": f"vdd{k}", "VSS": "vss"})
        inst.append(f"X{k} {' '.join(node[p] for p in ctx['ports'])} {ctx['cell']}")
        vecs += [f"v({node[o]})" for o in outs] + [f"i(vdd{k})"]
    deck = ctx["rundir"] / "dcwalk.sp"
    out = "dcwalk.dat"
    deck.write_text((HERE / "indep_walk.sp").read_text().format(
        cell=ctx["cell"], corner=ctx["corner"], models=ctx["models"], section=ctx["section"],
        netlist=ctx["netlist"], temp=ctx["temp"], instances="\n".join(inst), length=length,
        step=WALK_STEP, out=out, vectors=" ".join(vecs)))
    run_ngspice(deck, ctx["rundir"])
    w = read_wrdata(ctx["rundir"] / out)
    (ctx["rundir"] / out).unlink()
    res, uniq = [], {}
    for k, (q, v, path) in enumerate(walks):
        volts = {o: w[f"v(out{k}_{o.lower()})"][-1] for o in outs}
        lev = {o: 1 if x > (1 - LEVEL) * vdd else 0 if x < LEVEL * vdd else None for o, x in volts.items()}
        r = {"in": v, "q": q, "path": path, "out": lev, "volts": volts, "power": -vdd * w[f"i(vdd{k})"][-1]}
        res.append(r)
        uniq.setdefault(_dc_key(v, lev, ins), r)
    return res, list(uniq.values())


def _dc_key(bits, lev, ins):
    return _state_key(bits, ins) + ":" + "".join("x" if lev[o] is None else str(lev[o]) for o in sorted(lev))


def _arc_key(p, o, side):
    return f"{p}->{o} {_bits(side)}"


# --- timing checks: bisection, every table point advancing together -------------------
def _cons_key(pin, rel, typ, side):
    return f"{pin}<-{rel} {typ} {_bits(side)}"


def _cons_geom(ctx, c, edge, sa, sc):
    """Ramps, output window (w0, w1 from the related 50 % point) and bracket of
    one table point (constrained pin's slew sa, related pin's sc): setup x = S,
    the pin's edge S before the related edge; hold x = H, the pin's edge H
    after it. The fail end is -span, the pass end the reference (CONS_AWAY
    beyond the window)."""
    d = ctx["defs"]
    r_pin = _ramps(d, sa)[0 if edge == "rise" else 1]
    r_rel = _ramps(d, sc)[0 if c["type"].endswith("_rising") else 1]
    span = r_pin / 2 + r_rel / 2 + CONS_SPAN
    w0 = -(span + r_pin / 2 + r_rel / 2)
    w1 = span + r_pin / 2 + r_rel / 2 + CONS_WAIT + CONS_QB[ctx["corner"]] * ctx["cons_load"]
    setup = "_setup_" in c["type"]
    ref = (-w0 + CONS_AWAY + r_pin / 2) if setup else (w1 + CONS_AWAY + r_pin / 2)
    return {"r_pin": r_pin, "r_rel": r_rel, "w0": w0, "w1": w1, "setup": setup, "ref": ref, "fail": -span}


def _cons_times(g, x, t_rel=None):
    """Absolute times of a try at value x: (t_pin, t_rel, window start, window end, stop);
    by default the first ramp starts at CONS_T0 (the circuit starts from its DC
    state), else the related edge is at t_rel (not earlier than that)."""
    dt = -x if g["setup"] else x                       # pin's 50 % time from the related 50 %
    t_rel = max(t_rel or 0.0, CONS_T0 - min(dt - g["r_pin"] / 2, -g["r_rel"] / 2, g["w0"]))
    t_pin = t_rel + dt
    w1 = t_rel + g["w1"]
    return t_pin, t_rel, t_rel + g["w0"], w1, max(w1, t_pin + g["r_pin"] / 2) + 10e-12


def _pwl(name, node, t_mid, ramp, rising, vdd):
    """A ramp as a PWL source; its corners on the CONS_Q grid (breakpoints of
    different instances a hair apart would force steps of that hair)."""
    a, b = (0.0, vdd) if rising else (vdd, 0.0)
    t0, t1 = on_step(t_mid - ramp / 2, CONS_Q), on_step(t_mid + ramp / 2, CONS_Q)
    return f"{name} {node} 0 PWL(0 {a} {t0:.6e} {a} {t1:.6e} {b})"


def _cons_stats(t, v, w0, w1, t_rel, vdd):
    """An output over a try's window: its 50 % crossings (time from the related
    edge's 50 %, direction), its max and min, and its value at the window's end."""
    h = vdd / 2
    pts = [(w0, value_at(t, v, w0))]
    pts += [(t[k], v[k]) for k in range(_bisect(t, w0), len(t)) if w0 < t[k] < w1]
    pts.append((w1, value_at(t, v, w1)))
    xs = []
    for (ta, a), (tb, b) in zip(pts, pts[1:]):
        if (a < h <= b) or (a > h >= b):
            xs.append((ta + (tb - ta) * (a - h) / (a - b) - t_rel, "rise" if b > a else "fall"))
    vals = [x for _, x in pts]
    return {"x": xs, "max": max(vals), "min": min(vals), "end": pts[-1][1]}


def cons_pass(st, ref, vdd, r_rel=0.0):
    """A try passes iff every output crosses 50 % as often as in the reference,
    each crossing within CONS_DELAY of the reference's delay (from the start of
    the related ramp, r_rel its 0-100 % time; crossings are kept from its 50 %
    point) of the reference's crossing, and its max and min lie within
    CONS_LEVEL x VDD of the reference's."""
    for o, b in ref.items():
        a = st[o]
        if len(a["x"]) != len(b["x"]):
            return False
        for (da, sa), (db, sb) in zip(a["x"], b["x"]):
            if sa != sb or abs(da - db) > CONS_DELAY * abs(db + r_rel / 2):
                return False
        if abs(a["max"] - b["max"]) > CONS_LEVEL * vdd or abs(a["min"] - b["min"]) > CONS_LEVEL * vdd:
            return False
    return True


def _cons_run(ctx, tries, tag):
    """One deck of tries [(point, x)]; returns each try's output statistics."""
    vdd, load = ctx["vdd"], ctx["cons_load"]
    settle = CONS_WAIT + CONS_QB[ctx["corner"]] * load
    inst, vecs, plan, fine = [], [], [], []
    # every related edge at one time: the outputs of all instances switch
    # together and the simulator's step stays long elsewhere
    t_al = max(_cons_times(pt["g"], x)[1] for pt, x in tries)
    for k, (pt, x) in enumerate(tries):
        g = pt["g"]
        t_pin, t_rel, w0, w1, tend = _cons_times(g, x, t_al)
        plan.append((t_rel, w0, w1, tend))
        node = {pt["pin"]: f"cp{k}", pt["rel"]: f"cr{k}", "VDD": "vdd", "VSS": "vss"}
        node.update({p: "vdd" if v else "vss" for p, v in pt["side"].items()})
        node.update({o: f"co{k}_{o.lower()}" for o in ctx["outputs"]})
        inst += [_pwl(f"Vp{k}", f"cp{k}", t_pin, g["r_pin"], pt["edge"] == "rise", vdd),
                 _pwl(f"Vr{k}", f"cr{k}", t_rel, g["r_rel"], pt["type"].endswith("_rising"), vdd),
                 f"X{k} {' '.join(node[p] for p in ctx['ports'])} {ctx['cell']}"]
        inst += [f"Cl{k}_{o.lower()} co{k}_{o.lower()} 0 {load:.6e}" for o in ctx["outputs"]]
        vecs += [f"v(co{k}_{o.lower()})" for o in ctx["outputs"]]
        fine += [(tm - r / 2 - FINE_LEAD, tm + r / 2 + settle) for tm, r in ((t_pin, g["r_pin"]), (t_rel, g["r_rel"]))]
    deck = ctx["rundir"] / f"{tag}.sp"
    out = f"{tag}.dat"
    fastest = min(min(pt["g"]["r_pin"], pt["g"]["r_rel"]) for pt, _ in tries)
    first = min(CONS_MAXSTEP_SLOW, max(CONS_MAXSTEP, fastest / CONS_RAMP_STEPS))
    tstop = math.ceil(max(p[3] for p in plan) / 10e-12) * 10e-12
    for maxstep in (first, first * CONS_RETRY):
        _, run = _schedule(maxstep, tstop, _phases(fine, tstop, maxstep, from0=False), align=False)
        deck.write_text((HERE / "indep_cons.sp").read_text().format(
            n=len(tries), cell=ctx["cell"], corner=ctx["corner"], models=ctx["models"],
            section=ctx["section"], netlist=ctx["netlist"], temp=ctx["temp"], vdd=vdd,
            what=", ".join(sorted({f"{pt['pin']}<-{pt['rel']} {pt['type']}" for pt, _ in tries})),
            instances="\n".join(inst), run=run, out=out, vectors=" ".join(vecs)))
        try:
            run_ngspice(deck, ctx["rundir"])
            break
        except BenchError as e:
            # a time point a hair before a PWL corner once left a step of 1e-24 s:
            # once more with another max step (deterministic)
            if "timestep too small" not in str(e).lower() or maxstep != first:
                raise
            progress(f"{tag}: timestep too small; again with max step {first * CONS_RETRY:.4g} s")
    w = read_wrdata(ctx["rundir"] / out)
    (ctx["rundir"] / out).unlink()
    t = w["time"]
    return [{o: _cons_stats(t, w[f"v(co{k}_{o.lower()})"], w0, w1, t_rel, vdd) for o in ctx["outputs"]}
            for k, (t_rel, w0, w1, _) in enumerate(plan)]


def _cons_round(ctx, pool, tries, tag):
    """Tries [(point, x)] in one deck per pair of slews (each deck as long and
    as finely stepped as its own ramps need; references apart from the other
    tries, their pin edges being far from the rest), run on the pool at once,
    the slowest (the longest decks) first."""
    parts = {}
    for i, (pt, x) in enumerate(tries):
        parts.setdefault((pt["ic"], pt["ia"], x == pt["g"]["ref"]), []).append(i)
    parts = [parts[k] for k in sorted(parts, reverse=True)]
    futs = [pool.submit(0, _cons_run, ctx, [tries[i] for i in part], f"{tag}_{m}") for m, part in enumerate(parts)]
    out = [None] * len(tries)
    for part, f in zip(parts, futs):
        for i, st in zip(part, f.result()):
            out[i] = st
    return out


def _cons_next(p):
    """The lattice point a search tries next: stepping out from the bracket's
    end at the hint (p["out"]: +1 up from lo, -1 down from hi; 1, 2, 4, ...
    points beyond the last try) while that stays nearer to it than the
    bracket's middle, else the middle."""
    lo, hi = p["lo"], p["hi"]
    mid = (lo + hi) // 2
    if p["out"] > 0 and lo + p["step"] < mid:
        return lo + p["step"]
    if p["out"] < 0 and hi - p["step"] > mid:
        return hi - p["step"]
    return mid


def sim_constraints(ctx, cons, pool, hints=None, keep=None):
    """Every table point (of KEEP, (ia, ic) pairs, if given: the corner's
    sample) of every timing check [(pin, rel, type, side)] by its own search. Setup (non_seq_setup_*): the pin's edge S before the related
    edge; hold (non_seq_hold_*): H after it; the related pin at the level
    before its edge from DC, side inputs at the check's `when`. A try passes
    iff cons_pass() against the point's reference. The value is the smallest
    passing distance on a CONS_RES lattice (k x CONS_RES). Round 0 runs each
    point's reference and its fail end (_cons_geom; a point that passes there
    has no value) and, where HINTS (key -> edge -> (ia, ic) -> s: the Liberty
    under test) gives the point, the lattice point nearest the hint and the
    one below it: a failing one below a passing one is the value (the one the
    search would find wherever passing is monotonic in the distance, in one
    round instead of twelve); where the hint is a few points off, the search
    steps out from the bracket's end at the hint, 1, 2, 4, ... points (_cons_next:
    the encoder's values 1-5 ps off their hint took 13-16 tries each by halving
    the whole bracket, now at most 9: 279 tries instead of 423 at typ, 133
    instead of 184 at slow, every value the same), and each round after that
    halves every open bracket on
    the lattice, all points of the cell in the same round (one deck per pair
    of slews, run on the pool together), until its ends are neighbours; the
    value is the passing end. The hint only picks where to look: a wrong one
    costs rounds, never the value."""
    d, vdd, slews = ctx["defs"], ctx["vdd"], ctx["slews"]
    hints = hints or {}
    pts = []
    for c in cons:
        h = hints.get(_cons_key(c["pin"], c["rel"], c["type"], c["side"]), {})
        for edge in ("rise", "fall"):
            for ia, sa in enumerate(slews):
                for ic, sc in enumerate(slews):
                    if keep is not None and (ia, ic) not in keep:
                        continue
                    g = _cons_geom(ctx, c, edge, sa, sc)
                    k = h.get(edge, {}).get((ia, ic))
                    k = None if k is None else round(k / CONS_RES)
                    pts.append({**c, "edge": edge, "ia": ia, "ic": ic, "sa": sa, "sc": sc, "g": g,
                                "hint": k if k is not None and g["fail"] < (k - 1) * CONS_RES
                                and k * CONS_RES < g["ref"] else None})
    if not pts:
        return []
    n = len(pts)
    hinted = [p for p in pts if p["hint"] is not None]
    tries = [(p, p["g"]["ref"]) for p in pts] + [(p, p["g"]["fail"]) for p in pts] + \
        [(p, k * CONS_RES) for p in hinted for k in (p["hint"] - 1, p["hint"])]
    st = _cons_round(ctx, pool, tries, "cons0")
    hs = iter(st[2 * n:])
    for p, ref, fl in zip(pts, st[:n], st[n:2 * n]):
        late = {o: x["end"] for o, x in ref.items() if min(abs(x["end"]), abs(x["end"] - vdd)) > CONS_END * vdd}
        if late:
            raise BenchError(f"timing check {p['pin']}<-{p['rel']} {p['type']} {p['edge']} [{p['ia']},{p['ic']}]: "
                             f"reference outputs not settled at the window's end: {late} (CONS_WAIT)")
        p["ref"] = ref
        # the bracket on the lattice: lo fails (the fail end rounded down), hi passes (the reference)
        p["lo"], p["hi"] = math.floor(p["g"]["fail"] / CONS_RES), math.ceil(p["g"]["ref"] / CONS_RES)
        p["tries"] = 2
        if cons_pass(fl, ref, vdd, p["g"]["r_rel"]):  # the pin does not matter here: no bracket
            p["lo"] = p["hi"]
            p["why"] = "passes at the fail end too (the pin's edge does not change the outputs)"
        if p["hint"] is not None:
            below, at = next(hs), next(hs)
            p["tries"] += 2
            ok_below = cons_pass(below, ref, vdd, p["g"]["r_rel"])
            ok_at = cons_pass(at, ref, vdd, p["g"]["r_rel"])
            if "why" not in p:
                # the tightest bracket the four tries give: a failing point below a passing one
                for k, ok in ((p["hint"] - 1, ok_below), (p["hint"], ok_at)):
                    if ok and k < p["hi"]:
                        p["hi"] = k
                for k, ok in ((p["hint"] - 1, ok_below), (p["hint"], ok_at)):
                    if not ok and p["lo"] < k < p["hi"]:
                        p["lo"] = k
                # the bracket's end at the hint: the search steps out from it (_cons_next)
                p["out"] = -1 if p["hi"] < p["hint"] else 1 if p["lo"] >= p["hint"] else 0
    for p in pts:
        p.setdefault("out", 0)
        p["step"] = 1
    rounds = 0
    while True:
        live = [p for p in pts if p["hi"] - p["lo"] > 1]
        if not live:
            break
        rounds += 1
        mids = [(p, _cons_next(p)) for p in live]
        for (p, k), s_ in zip(mids, _cons_round(ctx, pool, [(p, k * CONS_RES) for p, k in mids], f"cons{rounds}")):
            p["tries"] += 1
            ok = cons_pass(s_, p["ref"], vdd, p["g"]["r_rel"])
            if ok:
                p["hi"] = k
            else:
                p["lo"] = k
            if p["out"] and ok == (p["out"] > 0):     # past the value: bisect what is left
                p["out"] = 0
            p["step"] *= 2
        progress(f"{ctx['cell']} {ctx['corner']}: timing checks round {rounds}, {len(live)} points open")
    out = {}
    for p in pts:
        key = _cons_key(p["pin"], p["rel"], p["type"], p["side"])
        c = out.setdefault(key, {"pin": p["pin"], "rel": p["rel"], "type": p["type"], "side": p["side"],
                                 "points": []})
        c["points"].append({"edge": p["edge"], "ia": p["ia"], "ic": p["ic"], "sa": p["sa"], "sc": p["sc"],
                            "value": None if "why" in p else p["hi"] * CONS_RES, "why": p.get("why"),
                            "bracket": [p["lo"] * CONS_RES, p["hi"] * CONS_RES], "tries": p["tries"],
                            "hint": None if p["hint"] is None else p["hint"] * CONS_RES,
                            "ref": {o: x["x"] for o, x in p["ref"].items()}})
    return list(out.values())


class _Pool:
    """`jobs` worker threads taking the lowest priority number first (the timing
    checks' chain of rounds before the independent arc decks)."""

    def __init__(self, jobs):
        self.q = queue.PriorityQueue()
        self.n = itertools.count()
        self.threads = [threading.Thread(target=self._work, daemon=True) for _ in range(max(1, jobs))]
        for th in self.threads:
            th.start()

    def submit(self, prio, fn, *args):
        f = concurrent.futures.Future()
        self.q.put((prio, next(self.n), f, fn, args))
        return f

    def _work(self):
        while True:
            _, _, f, fn, args = self.q.get()
            if f is None:
                return
            try:
                f.set_result(fn(*args))
            except BaseException as e:            # handed to whoever waits on it
                f.set_exception(e)

    def close(self):
        for _ in self.threads:
            self.q.put((99, next(self.n), None, None, None))
        for th in self.threads:
            th.join()


def static_powers(truth, dc):
    """{DC state key: static power} of the DC run's states (a state cell's keyed by its
    inputs and held outputs)."""
    ins = truth["inputs"]
    if is_state(truth):
        return {_dc_key(st["in"], st["out"], ins): st["power"] for st in dc}
    return {_state_key(st["in"], ins): st["power"] for st in dc}


def internal_energy(truth, static, arc, e, what):
    """An edge's internal energy (sim_group's edge e of arc): its supply energy over the
    energy window less the static power of the state after the edge over the window."""
    ins = truth["inputs"]
    bits = {**arc["side"], arc["in"]: e["state"]}
    state = _dc_key(bits, e["after"], ins) if is_state(truth) else _state_key(bits, ins)
    if state not in static:
        raise BenchError(f"{what}: the state after it ({state}) is no DC state")
    return e["energy"] - static[state] * e["window"]


def measure(netlist, cell, corner, view, rundir, grid, model, gds=None, jobs=2, spec=None):
    """Simulate every grid point of the corner's sample (sample()) of every arc
    the Liberty states (under its own `when`), every DC state, the capacitance
    of every constrained pin (at every grid slew) and every point of the
    sample of every timing check the spec asks for (under the Liberty's `when`),
    run the model (truth table, or sequences of a state cell) and read the
    layout boundary; returns a JSON-able dict. The Liberty view gives only the
    measurement definitions (thresholds) and the side vectors."""
    k = kit()
    if corner not in CORNERS:
        raise BenchError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    rundir = prepare_rundir(rundir, k)
    spec = spec or {"constraints": [], "state": {}}
    if spec["state"]:
        ins0 = model_ports(model, cell)["inputs"]
        tmp = {"inputs": ins0, "state": spec["state"],
               "forcing": {str(q): forcing(spec["state"], ins0, q) for q in (0, 1)}}
        truth = state_truth(model, cell, rundir, spec["state"], [(q, p) for q, _, p in dc_walks(tmp) if p])
    else:
        truth = model_truth(model, cell, rundir)
    ins, outs = truth["inputs"], truth["outputs"]
    ports = subckt_ports(netlist, cell)
    if sorted(ports) != sorted(ins + outs + list(SUPPLIES)):
        raise BenchError(f"subckt {cell} ports {ports}, want {sorted(ins + outs + list(SUPPLIES))}")
    cc = CORNERS[corner]
    defs = {x: view[x] for x in view if "threshold" in x or x == "slew_derate"}
    ctx = {"cell": cell, "corner": corner, "rundir": rundir, "defs": defs, "ewin": grid["energy_window"],
           "models": k / "libs.tech/ngspice/models/cornerMOSlv.lib", "section": cc["section"],
           "vdd": cc["vdd"], "temp": cc["temp"], "netlist": Path(netlist).resolve(),
           "ports": ports, "inputs": ins, "outputs": outs, "slews": grid["slews"],
           "cons_load": grid["loads"][0], "jobs": max(1, jobs),
           "template": (HERE / "indep_tran.sp").read_text(),
           "leak_template": (HERE / "indep_leak.sp").read_text()}
    gds = Path(gds) if gds else Path(netlist).parent / f"{cell}.gds"
    box = gds_boundary(gds, cell)
    constrained = sorted({c[0] for c in spec["constraints"]})
    # the Liberty's arcs, each once, as far as its `when` gives one side vector;
    # a state cell's arc starts from the state its input moves (the model says
    # which), reached by a walk from that state's forcing vector
    arcs = {}
    for a in view["arcs"]:
        side, _ = when_vector(a["when"], a["in"], ins)
        if a["in"] in ins and a["out"] in outs and side is not None:
            key = _arc_key(a["in"], a["out"], side)
            if key in arcs:
                continue
            arcs[key] = {"in": a["in"], "out": a["out"], "side": side}
            if is_state(truth):
                q = arc_moves(truth, a["in"], a["out"], side)["q"]
                start = truth["forcing"][str(q)]
                arcs[key].update({"q": q, "start": start,
                                  "pre": walk(spec["state"], ins, q, start, {**side, a["in"]: 0})})
    # the Liberty's timing checks that the spec asks for, under their own when
    cons = {}
    want = {tuple(c) for c in spec["constraints"]}
    for c in view["constraints"]:
        side, _ = when_vector(c["when"], None, [q for q in ins if q not in (c["pin"], c["rel"])])
        if (c["pin"], c["rel"], c["type"]) in want and side is not None:
            cons.setdefault(_cons_key(c["pin"], c["rel"], c["type"], side),
                            {"pin": c["pin"], "rel": c["rel"], "type": c["type"], "side": side})
    quiet = {}
    for pin in constrained:
        if pin not in ins:
            raise BenchError(f"spec constraint on {pin}: not an input of the model")
        quiet[pin] = quiet_vector(truth, pin)
        if quiet[pin] is None:
            raise BenchError(f"constrained pin {pin}: no vector of the other inputs under which no output "
                             f"answers it (its capacitance is measured there)")
    keep = sample(corner, len(grid["slews"]), len(grid["loads"]))
    keep_cons = set(sample(corner, len(grid["slews"]), len(grid["slews"])))
    groups = []
    for n, (key, a) in enumerate(sorted(arcs.items())):
        for j, c in enumerate(grid["loads"]):
            rows = [i for i, jj in keep if jj == j]     # the sampled slews of this load
            if not rows:
                continue
            for m, part in enumerate(_deck_split(defs, corner, [grid["slews"][i] for i in rows], c,
                                                 bool(a.get("pre")))):
                groups.append((key, a, [(rows[x], j, grid["slews"][rows[x]], c) for x in part],
                               f"arc{n}_load{j}_{m}"))
    groups.sort(key=lambda g: -g[2][0][3])           # largest load (longest deck) first
    points = {key: [] for key in arcs}
    pool = _Pool(jobs)
    try:
        chain = concurrent.futures.ThreadPoolExecutor(max_workers=1)   # drives the rounds, runs no ngspice
        fcons = chain.submit(sim_constraints, ctx, [cons[k_] for k_ in sorted(cons)], pool,
                             cons_hints(view, ins, grid["slews"]), keep_cons)
        fdc = pool.submit(1, sim_dc_walk, ctx, truth) if is_state(truth) else pool.submit(1, sim_dc, ctx)
        fcap = {pin: pool.submit(1, sim_pincap, ctx, pin, quiet[pin], f"cap_{pin}") for pin in constrained}
        futs = {pool.submit(1, sim_group, ctx, a, pts, tag): (key, pts) for key, a, pts, tag in groups}
        n = len(groups) + 1 + len(fcap)
        for done, f in enumerate(concurrent.futures.as_completed(list(futs) + [fdc] + list(fcap.values())), 1):
            if f in futs:
                key, pts = futs[f]
                points[key] += f.result()
                progress(f"{cell} {corner}: arc {key.strip()}, load {pts[0][3] * 1e15:.2f} fF, {len(pts)} slews "
                         f"done ({done} of {n})")
            else:
                f.result()
                progress(f"{cell} {corner}: {'DC states' if f is fdc else 'pin capacitance'} done ({done} of {n})")
        dcr = fdc.result()
        consm = fcons.result()
        chain.shutdown()
    finally:
        pool.close()
    walks, dc = dcr if is_state(truth) else (None, dcr)
    static = static_powers(truth, dc)
    out_arcs = []
    for key, a in sorted(arcs.items()):
        pts = sorted(points[key], key=lambda p: (p["i"], p["j"]))
        for p in pts:
            for edge in ("rise", "fall"):
                if edge in p:
                    e = p[edge]
                    e["energy"] = internal_energy(truth, static, a, e, f"arc {key}: its {edge} edge")
                    for k in ("state", "after", "window"):
                        e.pop(k)
        out_arcs.append({**a, "points": pts})
    h = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()[:16]
    caps = {pin: {"side": quiet[pin], "points": fcap[pin].result()} for pin in constrained}
    return {"cell": cell, "corner": corner, "vdd": cc["vdd"], "temp": cc["temp"],
            "netlist_sha": h, "defs": defs, "grid": grid, "sample": SAMPLE.get(corner), "arcs": out_arcs,
            "dc": dc, "dc_walks": walks, "truth": truth, "boundary": box, "gds": str(gds),
            "spec": spec, "pin_caps": caps, "constraints": consm}


def saved(path, netlist, cell, corner, grid, spec=None):
    """A measurement written by --json, refused unless it is of this cell,
    corner, grid and netlist (by content)."""
    try:
        meas = json.loads(Path(path).read_text())
    except OSError as e:
        raise BenchError(f"cannot read measurement {path}: {e.strerror}")
    except ValueError as e:
        raise BenchError(f"measurement {path} is not JSON: {e}")
    try:
        h = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()[:16]
    except OSError as e:
        raise BenchError(f"cannot read netlist {netlist}: {e.strerror}")
    want = {"cell": cell, "corner": corner, "netlist_sha": h, "grid": grid, "sample": SAMPLE.get(corner)}
    if spec is not None:
        want["spec"] = spec
    if "arcs" not in meas or "spec" not in meas:
        raise BenchError(f"measurement {path} has no arcs or spec (an older bench's): simulate again")
    bad = [k for k, v in want.items() if meas.get(k) != v]
    if bad:
        raise BenchError(f"measurement {path} is not of this {', '.join(bad)}: simulate again")
    if "arcs" not in meas:
        raise BenchError(f"measurement {path} has no arcs (an older bench's): simulate again")
    return meas


# --- when / sdf_cond -------------------------------------------------------------
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]]*")


def when_vector(when, pin, inputs):
    """The side vector {input: 0/1} a timing arc's `when` selects: it must name
    every input but `pin` once and hold for exactly one vector of them. Returns
    (vector, None) or (None, why). No `when` is one (empty) vector for a cell
    whose only input is `pin`."""
    others = [q for q in inputs if q != pin]
    if when is None:
        return ({}, None) if not others else (None, f"no when (side inputs {', '.join(others)})")
    try:
        _, f = liberty.boolean(when)
    except liberty.LibertyError as e:
        return None, str(e)
    named = _NAME.findall(when)
    if sorted(named) != sorted(others):
        return None, f"names {' '.join(named) or 'nothing'}, want every other input once ({' '.join(others)})"
    hits = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, bits))
        if f(v):
            hits.append(v)
    if len(hits) != 1:
        return None, f"holds for {len(hits)} vectors of {' '.join(others)}, want one"
    return hits[0], None


def sdf_vector(cond):
    """{pin: 0/1} of an sdf_cond like "A == 1'b0 && B == 1'b1", or None."""
    terms = [x.strip() for x in cond.split("&&")]
    out = {}
    for t in terms:
        m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_\[\]]*)\s*==\s*1'b([01])", t)
        if not m or m.group(1) in out:
            return None
        out[m.group(1)] = int(m.group(2))
    return out


# --- Liberty view -------------------------------------------------------------
def lib_view(lib_path, cell):
    """Everything the comparison needs from the Liberty, in SI units."""
    try:
        lib = liberty.read(lib_path)
    except OSError as e:
        raise BenchError(f"cannot read Liberty {lib_path}: {e.strerror}")
    except liberty.LibertyError as e:
        raise BenchError(f"Liberty {lib_path}: {e}")
    try:
        return _view(lib, cell)
    except (liberty.LibertyError, ValueError) as e:
        raise BenchError(f"Liberty {lib_path}: {e}")


def _num(g, name, default=None):
    v = g.attr(name)
    if v is None:
        if default is None:
            raise liberty.LibertyError(f"{g.kind}({','.join(g.args)}) has no {name}")
        return default
    return float(v)


def _opt(g, name, unit):
    v = g.attr(name)
    return None if v is None else float(v) * unit


def _norm(when):
    return None if when is None else re.sub(r"\s+", "", when)


def _view(lib, cell):
    c = lib.group("cell", cell)
    if c is None:
        raise liberty.LibertyError(f"no cell {cell}")
    tu = liberty.unit(lib.attr("time_unit", "1ns"), "s")
    cu = liberty.cap_unit(lib)
    vu = liberty.unit(lib.attr("voltage_unit", "1V"), "V")
    lu = liberty.unit(lib.attr("leakage_power_unit", "1nW"), "W")
    tm = liberty.templates(lib)
    pins = {p.args[0]: p for p in c.groups("pin")}
    ins = [n for n, p in pins.items() if p.attr("direction") == "input"]
    outs = [n for n, p in pins.items() if p.attr("direction") == "output"]
    if not ins or not outs:
        raise liberty.LibertyError(f"cell {cell}: want input and output pins, got {ins} and {outs}")
    v = {"cell": cell, "time_unit": tu, "cap_unit": cu,
         "energy_unit": cu * vu * vu, "leak_unit": lu,
         "nom_voltage": _num(lib, "nom_voltage"), "nom_temperature": _num(lib, "nom_temperature"),
         "inputs": ins, "outputs": outs, "arcs": [], "power_orphans": [], "in_power": {},
         "constraints": [],
         "function": {o: pins[o].attr("function") for o in outs},
         "state_function": {o: pins[o].attr("state_function") for o in outs},
         "statetable": _statetable(c),
         "area": _opt(c, "area", 1.0),
         "default_max_capacitance": _opt(lib, "default_max_capacitance", cu),
         "default_max_transition": _opt(lib, "default_max_transition", tu),
         "max_capacitance": {o: _opt(pins[o], "max_capacitance", cu) for o in outs},
         "min_capacitance": {o: _opt(pins[o], "min_capacitance", cu) for o in outs},
         "max_transition": {p: _opt(pins[p], "max_transition", tu) for p in ins},
         "templates": {}}
    for name, g in tm.items():
        v["templates"][name] = {"kind": g.kind,
                                "vars": [g.attr(f"variable_{k}") for k in (1, 2, 3) if g.cattr(f"index_{k}")],
                                "index": [liberty.floats(g.cattr(f"index_{k}")) for k in (1, 2, 3)
                                          if g.cattr(f"index_{k}")]}
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        v[k] = _num(lib, k) / 100.0
    v["slew_derate"] = _num(lib, "slew_derate_from_library", 1.0)
    for o in outs:
        ips = pins[o].groups("internal_power")
        used = [0] * len(ips)
        for t in pins[o].groups("timing"):
            p = t.attr("related_pin")
            if p is None:
                raise liberty.LibertyError(f"pin {o}: timing group without related_pin")
            arc = {"in": p, "out": o, "name": f"{p}->{o}", "when": t.attr("when"),
                   "sdf_cond": t.attr("sdf_cond"), "timing_sense": t.attr("timing_sense"),
                   "timing_type": t.attr("timing_type"), "tables": {}}
            # which tables an arc carries is checked against the model (check_tables):
            # a one-edge arc of a state cell has only its edge's
            for k in TIMING + CONSTRAINT:
                g = t.group(k)
                if g is not None:
                    arc["tables"][k] = liberty.Table(g, tm)
            mine = [n for n, g in enumerate(ips)
                    if g.attr("related_pin") == p and _norm(g.attr("when")) == _norm(arc["when"])]
            arc["n_power"] = len(mine)
            for n in mine:
                used[n] += 1
            if mine:
                for k in POWER:
                    g = ips[mine[0]].group(k)
                    if g is not None:
                        arc["tables"][k] = liberty.Table(g, tm)
            v["arcs"].append(arc)
        v["power_orphans"] += [f"{g.attr('related_pin')}->{o} when '{g.attr('when')}'"
                               for n, g in enumerate(ips) if not used[n]]
    for p in ins:                                    # timing checks sit on the constrained pin
        for t in pins[p].groups("timing"):
            c_ = {"pin": p, "rel": t.attr("related_pin"), "type": t.attr("timing_type"),
                  "when": t.attr("when"), "sdf_cond": t.attr("sdf_cond"),
                  "timing_sense": t.attr("timing_sense"), "tables": {}, "others": []}
            c_["name"] = f"{p}<-{c_['rel']} {c_['type']}"
            for g in t.groups():
                if g.kind in CONSTRAINT:
                    c_["tables"][g.kind] = liberty.Table(g, tm)
                else:
                    c_["others"].append(g.kind)
            v["constraints"].append(c_)
    for p in ins:
        v["in_power"][p] = {}
        for g in pins[p].groups("internal_power"):   # optional input-pin energy
            for k in POWER:
                if g.group(k) is not None:
                    v["in_power"][p][k] = liberty.Table(g.group(k), tm)
    v["pin_cap"] = {}
    for p in ins:
        pc = {"capacitance": _num(pins[p], "capacitance") * cu}
        for k in ("rise_capacitance", "fall_capacitance"):
            pc[k] = _opt(pins[p], k, cu)
            r = pins[p].cattr(f"{k}_range")
            pc[f"{k}_range"] = [x * cu for x in liberty.floats(r)] if r is not None else None
        v["pin_cap"][p] = pc
    v["cell_leakage_power"] = _num(c, "cell_leakage_power") * lu
    v["leakage_states"] = [(g.attr("when"), _num(g, "value") * lu) for g in c.groups("leakage_power")]
    for k, tb in _all_tables(v):
        if tb.template not in tm:
            raise liberty.LibertyError(f"{k}: template '{tb.template}' is not in the library")
        for var in tb.vars:
            if var not in S_VARS + C_VARS + CONS_VARS:
                raise liberty.LibertyError(f"{k}: unknown table variable {var}")
        if not k.startswith("input pin") and len(tb.index) != 2:
            raise liberty.LibertyError(f"{k}: want a 2-D table")
    return v


def _statetable(c):
    """The cell's statetable as {"inputs", "nodes", "rows": [(ins, cur, next)]},
    None without one, or {"error": why}. Row tokens: L H - for inputs and the
    current state, L H N (no change) for the next state."""
    gs = c.groups("statetable")
    if not gs:
        return None
    if len(gs) != 1 or len(gs[0].args) != 2:
        return {"error": f"{len(gs)} statetable groups, want one with (\"inputs\", \"internal nodes\")"}
    g = gs[0]
    ins, nodes = g.args[0].split(), g.args[1].split()
    text = g.attr("table")
    if text is None:
        return {"error": "statetable has no table"}
    rows = []
    for r in text.split(","):
        parts = [x.split() for x in r.split(":")]
        if len(parts) != 3 or [len(x) for x in parts] != [len(ins), len(nodes), len(nodes)] \
                or any(x not in "LH-" for x in parts[0] + parts[1]) or any(x not in "LHN" for x in parts[2]):
            return {"error": f"statetable row '{r.strip()}' is not 'ins : current : next' over "
                             f"{' '.join(ins)} : {' '.join(nodes)} (L H -; next L H N)"}
        rows.append(parts)
    return {"inputs": ins, "nodes": nodes, "rows": rows, "text": text}


def _all_tables(view):
    """(name, Table) of every arc table, timing check table and input-pin power table."""
    out = []
    for a in view["arcs"]:
        out += [(f"{k} {a['name']}", tb) for k, tb in a["tables"].items()]
    for c in view["constraints"]:
        out += [(f"{k} {c['name']}", tb) for k, tb in c["tables"].items()]
    for p, d in view["in_power"].items():
        out += [(f"input pin {p} {k}", tb) for k, tb in d.items()]
    return out


# --- comparison -----------------------------------------------------------------
def limit(kind, ref, floor=0.0):
    rel, ab = TOL[kind]
    return max(rel * abs(ref), ab, floor)


def power_floor(c, vdd):
    """The resolution of an internal energy: it is the supply energy less the
    load's C*VDD^2, which at large loads is 50-100 times larger (TEL gates:
    2.6 fJ beside 210 fJ at 0.18 pF, slow). Three integrations of one waveform
    (the samples' trapezoid sum, ngspice's integ() and an integrating source)
    differ there by up to 8.4e-5 of C*VDD^2, and char and this bench by up to
    2.1e-4 (0.0648 pF, slow). POWER_FLOOR gives 2.4x room over that and stays
    under half of +10 % of the smallest internal energy at the largest load
    (2.2 fJ at 0.18 pF: 0.22 fJ against a floor of 0.13 fJ at typ)."""
    return POWER_FLOOR * c * vdd * vdd


def _same(a, b):
    return len(a) == len(b) and all(abs(x - y) <= EXACT * max(abs(x), abs(y)) for x, y in zip(a, b))


def _fmt(xs, unit):
    return ", ".join(f"{x / unit:.10g}" for x in xs)


def _axis_grid(var, grid):
    return grid["slews"] if var in S_VARS + CONS_VARS else grid["loads"] if var in C_VARS else None


def _dims(tb):
    return [len(x) for x in (tb.index if tb.vars[0] in S_VARS else tb.index[::-1])]


def _entry(tb, si, sj):
    """Value of a slew x load table at grid slew index si, load index sj."""
    return tb.rows[si][sj] if tb.vars[0] in S_VARS else tb.rows[sj][si]


def _in_energy(view, pin, edge, s):
    """Input-pin internal energy booked for an input edge (0 without such a table)."""
    tb = view["in_power"].get(pin, {}).get(f"{edge}_power")
    if tb is None:
        return 0.0
    return tb.lookup(**{v: s / view["time_unit"] for v in tb.vars}) * view["energy_unit"]


def _bits(d):
    return " ".join(f"{k}={v}" for k, v in d.items())


def check_limits(view, grid):
    """Templates, table indices and pin limits against the characterization grid."""
    out = []
    tu, cu = view["time_unit"], view["cap_unit"]
    unit = {v: tu for v in S_VARS + CONS_VARS}
    unit.update({v: cu for v in C_VARS})
    for name, t in sorted(view["templates"].items()):
        for k, (var, idx) in enumerate(zip(t["vars"], t["index"]), 1):
            g = _axis_grid(var, grid)
            if g is None:
                out.append((False, f"template {name} index_{k}: unknown variable {var}"))
                continue
            out.append((_same([x * unit[var] for x in idx], g),
                        f"template {name} index_{k} ({var}): ({_fmt(idx, 1)}) grid ({_fmt(g, unit[var])})"))
    for name, tb in _all_tables(view):
        for k, (own, tmpl) in enumerate(zip(tb.own, tb.tmpl), 1):
            if own is None:
                continue
            out.append((tmpl is not None and _same(own, tmpl),
                        f"index {name} index_{k}: ({_fmt(own, 1)}) template {tb.template} "
                        f"({_fmt(tmpl, 1) if tmpl else 'none'})"))
        if name.split()[0] in CONSTRAINT:
            dims = [len(x) for x in tb.index]
            ok = dims == [len(grid["slews"])] * 2 and sorted(tb.vars) == sorted(CONS_VARS)
            out.append((ok, f"index {name} size: {' x '.join(map(str, dims))} ({', '.join(map(str, tb.vars))}), "
                            f"grid {len(grid['slews'])} slews x {len(grid['slews'])} slews ({', '.join(CONS_VARS)})"))
        elif not name.startswith("input pin"):
            dims = _dims(tb)
            ok = dims == [len(grid["slews"]), len(grid["loads"])]
            out.append((ok, f"index {name} size: {dims[0]} slews x {dims[1]} loads, grid "
                            f"{len(grid['slews'])} x {len(grid['loads'])}"))
    smax, lmax, lmin = grid["slews"][-1], grid["loads"][-1], grid["loads"][0]

    def eq(what, lib, want, u, required=True):
        if lib is None:
            out.append((not required, f"{what}: {'missing' if required else 'absent (optional)'}, "
                                      f"grid {want / u:.10g}"))
        else:
            out.append((abs(lib - want) <= EXACT * want, f"{what}: lib {lib / u:.10g} grid {want / u:.10g}"))
    eq("default_max_capacitance", view["default_max_capacitance"], lmax, cu)
    eq("default_max_transition", view["default_max_transition"], smax, tu)
    for o in view["outputs"]:
        eq(f"max_capacitance {o}", view["max_capacitance"][o], lmax, cu)
        eq(f"min_capacitance {o}", view["min_capacitance"][o], lmin, cu, required=False)
    for p in view["inputs"]:
        eq(f"max_transition {p}", view["max_transition"][p], smax, tu)
    return out


def _sense_of(expr, pin, inputs, side=None):
    """positive_unate / negative_unate / non_unate / independent of a function
    in one input, over every vector of the others (or only the given one)."""
    _, f = liberty.boolean(expr)
    up = down = False
    others = [p for p in inputs if p != pin]
    vecs = [side] if side is not None else \
        [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]
    for v in vecs:
        lo, hi = f({**v, pin: 0}), f({**v, pin: 1})
        up |= hi > lo
        down |= hi < lo
    return "non_unate" if up and down else "positive_unate" if up else \
        "negative_unate" if down else "independent"


def _row(tr, bits):
    """The model's outputs for a full input vector."""
    k = int(_state_key(bits, tr["inputs"]), 2)
    return tr["rows"][k]["out"]


def check_function(view, meas):
    """Pins and function against the Verilog model and the netlist's DC states;
    a state cell's state_function with the spec's state against the model's
    sequences and the netlist's DC walks."""
    out = []
    tr = meas["truth"]
    same = sorted(view["inputs"]) == sorted(tr["inputs"]) and sorted(view["outputs"]) == sorted(tr["outputs"])
    out.append((same, f"pins: lib inputs {view['inputs']} outputs {view['outputs']}, "
                      f"model inputs {tr['inputs']} outputs {tr['outputs']}"))
    state = tr.get("state") or {}
    for o in view["outputs"]:
        fn, sf = view["function"][o], view["state_function"].get(o)
        if fn is None and sf is None:
            out.append((False, f"function {o}: missing"))
            continue
        if is_state(tr):
            if sf is None or fn is not None:
                out.append((False, f"function {o}: a state cell's output wants state_function only, lib has "
                                   f"function '{fn}' state_function '{sf}'"))
                continue
            expr, known, what = sf, set(view["inputs"]) | set(state), "state_function"
        else:
            if fn is None:
                out.append((False, f"function {o}: missing (state_function '{sf}' without a state in the spec)"))
                continue
            expr, known, what = fn, set(view["inputs"]), "function"
        try:
            names, f = liberty.boolean(expr)
            if not set(names) <= known:
                raise liberty.LibertyError(f"names {sorted(set(names) - known)} are no input pin"
                                           + (" or state variable" if is_state(tr) else ""))
        except liberty.LibertyError as e:
            out.append((False, f"function {o}: {what} '{expr}': {e}"))
            continue
        if is_state(tr):
            (var,) = state
            bad, n = [], 0
            for sq in tr["seqs"]:
                q = sq["q"]
                for v, got in zip([tr["forcing"][str(q)]] + sq["vecs"], sq["out"]):
                    q = _next_state(state, v, q)
                    n += 1
                    want = f({**v, var: q})
                    if got.get(o) != str(want):
                        bad.append(f"from {var}={sq['q']} {' > '.join(_state_key(x, tr['inputs']) for x in sq['vecs'])}"
                                   f": lib {want} model {got.get(o)}")
            out.append((not bad, f"function {o}: state_function '{expr}' with the spec's {var} vs model on "
                                 f"{len(tr['seqs'])} sequences ({n} steps)"
                                 + (f": {'; '.join(bad[:4])}" if bad else ": equal")))
            bad = []
            for wk in meas["dc_walks"]:
                q = wk["q"]
                for v in wk["path"] or [wk["in"]]:
                    q = _next_state(state, v, q)
                want = f({**wk["in"], var: q})
                if wk["out"].get(o) != want:
                    bad.append(f"{_bits(wk['in'])} from {var}={wk['q']}: lib {want} netlist "
                               f"{wk['volts'].get(o, float('nan')):.4g} V")
            out.append((not bad, f"function {o}: state_function '{expr}' vs netlist DC walks "
                                 f"({len(meas['dc_walks'])} from both states)"
                                 + (f": {'; '.join(bad[:4])}" if bad else ": equal")))
            continue
        bad = []
        for row in tr["rows"]:
            want = row["out"].get(o)
            if not set(view["inputs"]) <= set(row["in"]):
                bad = ["model lacks inputs"]
                break
            got = f(row["in"])
            if want != str(got):
                bad.append(f"{_bits(row['in'])}: lib {got} model {want}")
        out.append((not bad, f"function {o}: '{expr}' vs model on {len(tr['rows'])} input combinations"
                             + (f": {'; '.join(bad[:4])}" if bad else ": equal")))
        bad = []
        for st in meas["dc"]:
            lev = st["out"].get(o)
            got = f(st["in"]) if set(view["inputs"]) <= set(st["in"]) else None
            if lev is None or got != lev:
                bad.append(f"{_bits(st['in'])}: lib {got} netlist {st['volts'].get(o, float('nan')):.4g} V")
        out.append((not bad, f"function {o}: '{expr}' vs netlist DC on {len(meas['dc'])} states"
                             + (f": {'; '.join(bad[:4])}" if bad else ": equal")))
    return out


def statetable_next(stt, v, q):
    """Next state by the Liberty statetable for inputs v and state q (one node):
    (value, None) or (None, why)."""
    hits = []
    for ins_, cur, nxt in stt["rows"]:
        if all(tok == "-" or (tok == "H") == bool(v[p]) for tok, p in zip(ins_, stt["inputs"])) and \
                (cur[0] == "-" or (cur[0] == "H") == bool(q)):
            hits.append(q if nxt[0] == "N" else int(nxt[0] == "H"))
    if not hits:
        return None, "no row"
    if len(set(hits)) > 1:
        return None, f"{len(hits)} rows disagree"
    return hits[0], None


def check_state(view, meas):
    """A state cell's statetable: its pins and node against the spec, its next
    state against the spec's set/reset for every input vector and state, and,
    with the state_function, against the model's sequences."""
    tr = meas["truth"]
    stt = view["statetable"]
    if not is_state(tr):
        return [] if stt is None else [(False, "statetable: the spec gives this cell no state")]
    state = tr["state"]
    (var, d), = state.items()
    if stt is None or "error" in stt:
        return [(False, f"statetable: {stt['error'] if stt else 'missing'} (spec state {var})")]
    out = []
    ok = sorted(stt["inputs"]) == sorted(tr["inputs"]) and stt["nodes"] == [var]
    out.append((ok, f"statetable (\"{' '.join(stt['inputs'])}\", \"{' '.join(stt['nodes'])}\"): "
                    f"model inputs {' '.join(tr['inputs'])}, spec state {var}"))
    if not ok:
        return out
    bad = []
    for v in _vectors(tr["inputs"]):
        for q in (0, 1):
            got, why = statetable_next(stt, v, q)
            want = _next_state(state, v, q)
            if got != want:
                bad.append(f"{_bits(v)} {var}={q}: lib {why or got} spec {want}")
    out.append((not bad, f"statetable '{stt['text']}' vs spec {var} set '{d['set']}' reset '{d['reset']}' on "
                         f"{2 ** (len(tr['inputs']) + 1)} (input, state) pairs"
                         + (f": {'; '.join(bad[:4])}" if bad else ": equal")))
    bad, n = [], 0
    sfs = {o: view["state_function"].get(o) for o in view["outputs"]}
    for sq in tr["seqs"]:
        q = sq["q"]
        for v, got in zip([tr["forcing"][str(q)]] + sq["vecs"], sq["out"]):
            q, why = statetable_next(stt, v, q)
            n += 1
            if q is None:
                bad.append(f"{_bits(v)}: {why}")
                break
            for o, sf in sfs.items():
                try:
                    want = int(liberty.eval_when(sf, {**v, var: q})) if sf else None
                except liberty.LibertyError:
                    want = None
                if got.get(o) != str(want):
                    bad.append(f"from {var}={sq['q']} {' > '.join(_state_key(x, tr['inputs']) for x in sq['vecs'])}"
                               f": {o} lib {want} model {got.get(o)}")
    out.append((not bad, f"statetable with state_function vs model on {len(tr['seqs'])} sequences ({n} steps)"
                         + (f": {'; '.join(bad[:4])}" if bad else ": equal")))
    return out


def _measured_arc(meas, arc, side):
    key = _arc_key(arc["in"], arc["out"], side)
    for m in meas["arcs"]:
        if _arc_key(m["in"], m["out"], m["side"]) == key:
            return m
    return None


def check_arcs(view, meas):
    """One arc per dependent (input, output) pair of the model, none for an
    independent one; each arc's when (one side vector, sensitizing, every
    other output constant in the model and the simulation), sdf_cond,
    timing_type, timing_sense, its internal_power group. Returns (lines,
    [(lib arc, measured arc or None)])."""
    out, pairs = [], []
    tr, vdd = meas["truth"], meas["vdd"]
    ins, outs = tr["inputs"], tr["outputs"]
    constrained = {c[0] for c in meas.get("spec", {}).get("constraints", [])}
    count = {}
    for a in view["arcs"]:
        count[(a["in"], a["out"])] = count.get((a["in"], a["out"]), 0) + 1
    for o in outs:
        for p in ins:
            dep = depends(tr, p, o)
            n = count.pop((p, o), 0)
            if p in constrained:
                out.append((n == 0, f"arcs {p}->{o}: {n} timing group(s) in the lib, want none: {p} is "
                                    f"constrained (spec constraints), it has timing checks instead"))
                continue
            out.append((n == (1 if dep else 0),
                        f"arcs {p}->{o}: {n} timing group(s) in the lib, model: {o} "
                        f"{'depends on' if dep else 'does not depend on'} {p}"))
    for (p, o), n in sorted(count.items()):
        out.append((False, f"arcs {p}->{o}: {n} timing group(s) on pins the model does not have"))
    for what in view["power_orphans"]:
        out.append((False, f"internal_power {what}: no timing arc with this related_pin and when"))
    for a in view["arcs"]:
        name, p, o = a["name"], a["in"], a["out"]
        if p not in ins or o not in outs:
            continue
        side, why = when_vector(a["when"], p, ins)
        out.append((side is not None, f"when {name} '{a['when']}': "
                                      + (f"side vector {_bits(side) or '(none)'}" if side is not None else why)))
        out.append((a["timing_type"] in (None, "combinational"),
                    f"timing_type {name}: {a['timing_type']}, want combinational"))
        out.append((a["n_power"] == 1, f"internal_power {name} when '{a['when']}': {a['n_power']} group(s) "
                                       f"with this related_pin and when, want 1"))
        if side is None:
            pairs.append((a, None))
            continue
        if a["when"] is not None:
            sv = sdf_vector(a["sdf_cond"]) if a["sdf_cond"] is not None else None
            out.append((sv == side, f"sdf_cond {name} '{a['sdf_cond']}': "
                                    f"{'same vector as when' if sv == side else 'not the vector of when'}"))
        mv = arc_moves(tr, p, o, side)
        ts = a["timing_sense"]
        if is_state(tr):
            (var,) = tr["state"]
            through = any(mv["edges"])
            out.append((through and not mv["others"],
                        f"when {name}: model from {var}={mv['q']}: {o} {'->'.join(mv['levels'])} as {p} 0->1->0"
                        + (f"; other outputs toggle too: {' '.join(mv['others'])}" if mv["others"] else
                           "; other outputs hold")))
            want = _edge_sense(mv["edges"])
            out.append((ts == want, f"timing_sense {name}: lib {ts}, from the model's edges {want}"))
            tabs = _edge_tables(mv["edges"])
            have = sorted(a["tables"])
            out.append((have == tabs, f"swap {name}: one-edge arc, model {o} "
                                      f"{'/'.join(e or '-' for e in mv['edges'])} as {p} rises/falls: lib tables "
                                      f"{' '.join(have) or 'none'}, want {' '.join(tabs)}"))
        else:
            r0, r1 = _row(tr, {**side, p: 0}), _row(tr, {**side, p: 1})
            moved = mv["others"]
            out.append((r0[o] != r1[o] and not moved,
                        f"when {name}: model {o} {r0[o]}->{r1[o]} as {p} 0->1"
                        + (f"; other outputs toggle too: {' '.join(moved)}" if moved else
                           "; other outputs constant")))
            try:
                want = _sense_of(view["function"][o] or "", p, view["inputs"], side if a["when"] else None)
            except liberty.LibertyError:
                want = "(no function)"
            out.append((ts == want, f"timing_sense {name}: lib {ts}, from the function {want}"))
            have = sorted(a["tables"])
            out.append((have == sorted(TABLES),
                        f"tables {name}: lib {' '.join(have)}, want {' '.join(sorted(TABLES))}"))
        m = _measured_arc(meas, a, side)
        pairs.append((a, m))
        if m is None:
            out.append((False, f"sim {name} {_bits(side)}: not simulated (simulate under this Liberty's whens)"))
            continue
        sims = sorted({q["sense"] for q in m["points"]})
        out.append((sims == [ts], f"timing_sense {name}: lib {ts}, simulated "
                                  f"{'/'.join(sims)} at {len(m['points'])} points"))
        if is_state(tr):
            got = sorted({"/".join(e or "-" for e in q["moves"]) for q in m["points"]})
            want = "/".join(e or "-" for e in mv["edges"])
            out.append((got == [want] and m.get("q") == mv["q"],
                        f"sim {name}: from {var}={m.get('q')} the netlist's {o} moves {' | '.join(got)} as {p} "
                        f"rises/falls at {len(m['points'])} points; model from {var}={mv['q']}: {want}"))
        for q in [x for x in outs if x != o]:
            dev = max(pt["quiet"][q] for pt in m["points"])
            out.append((dev < LEVEL * vdd, f"quiet {name}: {q} moves at most {dev * 1e3:.1f} mV "
                                           f"in the simulation (limit {LEVEL * vdd * 1e3:.0f} mV)"))
    return out, pairs


def _edge_sense(edges):
    """timing_sense of a state cell's arc from the output's moves at the input's rise and fall."""
    pos = edges[0] == "rise" or edges[1] == "fall"
    neg = edges[0] == "fall" or edges[1] == "rise"
    return "non_unate" if pos and neg else "positive_unate" if pos else "negative_unate" if neg else "independent"


def _edge_tables(edges):
    """The tables an arc carries for the output edges it makes."""
    out = []
    for e in ("rise", "fall"):
        if e in edges:
            out += [f"cell_{e}", f"{e}_transition", f"{e}_power"]
    return sorted(out)


def _odd_points(got, want):
    return "" if got == want else f": missing {sorted(set(want) - set(got))}, extra {sorted(set(got) - set(want))}"


def check_tables(view, pairs, meas):
    """Every entry of the corner's sample (sample()) of every table of every
    simulated arc, and the swap check per arc."""
    out = []
    tu, cu, eu = view["time_unit"], view["cap_unit"], view["energy_unit"]
    grid = meas["grid"]
    ns, nl = len(grid["slews"]), len(grid["loads"])
    on_sample = sample(meas["corner"], ns, nl)
    names = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition"),
             "energy": ("rise_power", "fall_power")}
    kinds = {"delay": "delay", "transition": "transition", "energy": "power"}
    for a, m in pairs:
        if m is None:
            continue
        got = sorted((p["i"], p["j"]) for p in m["points"])
        out.append((got == on_sample, f"points {a['name']}: {len(got)} of {ns} x {nl} simulated and compared, "
                                      f"want the {len(on_sample)} of the {meas['corner']} sample "
                                      f"({sample_name(meas['corner'])})" + _odd_points(got, on_sample)))
        seps = []
        for p in m["points"]:
            si, sj, s, c = p["i"], p["j"], p["s"], p["c"]
            where = f"{a['name']} [{si},{sj}] s={s / tu:.4g} c={c / cu:.4g}"
            if p["sense"] == "none":
                out.append((False, f"{where}: output does not follow the input"))
                continue
            pos = p["sense"] == "positive_unate"
            for key, (nr, nf) in names.items():
                kind = kinds[key]
                u = eu if kind == "power" else tu
                got = {}
                for name, arc in ((nr, "rise"), (nf, "fall")):
                    tb = a["tables"].get(name)
                    if tb is None or _dims(tb) != [ns, nl] or arc not in p:
                        continue                     # reported by the internal_power / size / swap checks
                    lib = _entry(tb, si, sj) * u
                    if kind == "power":              # energy booked on the input pin for the same edge
                        lib += _in_energy(view, a["in"], ("rise" if pos else "fall") if arc == "rise"
                                          else ("fall" if pos else "rise"), s)
                    sim = p[arc][key]
                    lim = limit(kind, sim, power_floor(c, meas["vdd"]) if kind == "power" else 0.0)
                    got[arc] = (lib, sim, lim)
                    out.append((abs(lib - sim) <= lim,
                                f"{name} {where}: lib {lib / u:.6g} sim {sim / u:.6g} "
                                f"(limit {lim / u:.3g}, unit {u:.0e})"))
                if len(got) == 2:
                    (lr, sr, mr), (lf, sf, mf) = got["rise"], got["fall"]
                    seps.append((abs(sr - sf) / max(mr, mf), f"{nr}/{nf} {where}", lr, lf, sr, sf))
        # rise/fall swap: decided at the entry where sim rise and fall differ most
        # (a state cell's one-edge arc: by its tables against the model, check_arcs)
        if is_state(meas["truth"]):
            continue
        if not seps:
            out.append((False, f"swap {a['name']}: nothing to compare"))
        else:
            sep, what, lr, lf, sr, sf = max(seps, key=lambda x: x[0])
            straight = abs(lr - sr) + abs(lf - sf)
            swapped = abs(lr - sf) + abs(lf - sr)
            out.append((sep >= SWAP_MARGIN and straight < swapped,
                        f"swap {a['name']}: {what}: sim rise/fall differ by {sep:.1f} limits (need "
                        f"{SWAP_MARGIN}); lib error as written {straight:.3g}, if swapped {swapped:.3g}"))
    return out


def cap_samples(pin, pairs, meas):
    """The input charges (rise, fall, where) a pin's capacitance is made of: a
    constrained pin's own run under a vector where no output answers it, else
    every simulated point (the corner's sample) of every arc of the pin."""
    if pin in meas.get("pin_caps", {}):
        pc = meas["pin_caps"][pin]
        return ([p["cin_rise"] for p in pc["points"]], [p["cin_fall"] for p in pc["points"]],
                f"{len(pc['points'])} slews at {_bits(pc['side'])}, no output answering")
    seen, cr, cf = set(), [], []
    for a, m in pairs:
        if m is None or a["in"] != pin or id(m) in seen:
            continue
        seen.add(id(m))
        cr += [p["cin_rise"] for p in m["points"] if "cin_rise" in p]
        cf += [p["cin_fall"] for p in m["points"] if "cin_fall" in p]
    return cr, cf, f"{len(cr)} points of {len(seen)} arc(s)"


def check_pin_caps(view, pairs, meas):
    """Each input's capacitance: the mean over all simulated points (the
    corner's sample) of all its arcs (a constrained pin: of its own run, every
    grid slew); the ranges their min and max."""
    out = []
    cu, vdd = view["cap_unit"], meas["vdd"]
    for pin, pc in meas.get("pin_caps", {}).items():
        dev = max(max(p["quiet"].values()) for p in pc["points"])
        out.append((dev < LEVEL * vdd, f"quiet {pin} capacitance run at {_bits(pc['side'])}: outputs move at "
                                       f"most {dev * 1e3:.1f} mV (limit {LEVEL * vdd * 1e3:.0f} mV)"))
    for pin, pc in view["pin_cap"].items():
        cr, cf, what = cap_samples(pin, pairs, meas)
        if not cr or not cf:
            out.append((False, f"capacitance {pin}: no simulated arc of this input"))
            continue
        mr, mf = sum(cr) / len(cr), sum(cf) / len(cf)
        checks = [("capacitance", pc["capacitance"], 0.5 * (mr + mf))]
        for nm, mean, xs in (("rise_capacitance", mr, cr), ("fall_capacitance", mf, cf)):
            if pc[nm] is not None:
                checks.append((nm, pc[nm], mean))
            r = pc[f"{nm}_range"]
            if r is not None:
                if len(r) != 2:
                    out.append((False, f"{nm}_range {pin}: want two values, got {len(r)}"))
                else:
                    checks += [(f"{nm}_range min", r[0], min(xs)), (f"{nm}_range max", r[1], max(xs))]
        for name, lib, sim in checks:
            lim = limit("capacitance", sim)
            out.append((abs(lib - sim) <= lim,
                        f"{name} {pin}: lib {lib / cu:.6g} sim {sim / cu:.6g} over {what} "
                        f"(limit {lim / cu:.3g}, unit {cu:.0e} F)"))
    return out


def cons_hints(view, ins, slews):
    """Where the Liberty under test puts each timing check's table points: key ->
    edge -> (ia, ic) -> s. Only the search's starting points (sim_constraints)."""
    out = {}
    tu = view["time_unit"]
    for c in view["constraints"]:
        side, _ = when_vector(c["when"], None, [q for q in ins if q not in (c["pin"], c["rel"])])
        if side is None:
            continue
        key = _cons_key(c["pin"], c["rel"], c["type"], side)
        for tname, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            tb = c["tables"].get(tname)
            if tb is None or [len(x) for x in tb.index] != [len(slews)] * 2 or sorted(tb.vars) != sorted(CONS_VARS):
                continue
            out.setdefault(key, {})[edge] = {(ia, ic): _cons_entry(tb, ia, ic) * tu
                                             for ia in range(len(slews)) for ic in range(len(slews))}
    return out


def cons_limit(sim):
    """Bound of a timing check value: see CONS_TOL."""
    rel, ab = CONS_TOL
    return max(rel * abs(sim), ab)


def _cons_entry(tb, ia, ic):
    """Value at constrained-pin slew index ia, related-pin slew index ic."""
    return tb.rows[ia][ic] if tb.vars[0] == CONS_VARS[0] else tb.rows[ic][ia]


def check_constraints(view, meas):
    """The Liberty's timing checks against the spec's constraints (one group
    each: pin, related_pin, timing_type; nothing else on an input pin), their
    when and sdf_cond, the pin's effect in the model under them, and every
    point of the corner's sample of both tables against this bench's own
    bisection."""
    out = []
    tr, tu = meas["truth"], view["time_unit"]
    ins = tr["inputs"]
    want = [tuple(c) for c in meas.get("spec", {}).get("constraints", [])]
    have = {}
    for c in view["constraints"]:
        have.setdefault((c["pin"], c["rel"], c["type"]), []).append(c)
    for w in want:
        n = len(have.get(w, []))
        out.append((n == 1, f"constraint {w[0]}<-{w[1]} {w[2]}: {n} timing group(s) on pin {w[0]} with "
                            f"related_pin {w[1]} and this timing_type, want 1 (spec constraints)"))
    for k, cs in sorted(have.items(), key=lambda x: str(x[0])):
        if k not in want:
            out.append((False, f"constraint {k[0]}<-{k[1]} {k[2]}: {len(cs)} timing group(s) on input pin "
                               f"{k[0]} the spec does not ask for"))
    for c in view["constraints"]:
        if (c["pin"], c["rel"], c["type"]) not in want:
            continue
        name = c["name"]
        others = [q for q in ins if q not in (c["pin"], c["rel"])]
        side, why = when_vector(c["when"], None, others)
        out.append((side is not None, f"when {name} '{c['when']}': "
                                      + (f"side vector {_bits(side) or '(none)'}" if side is not None else why)))
        if side is None:
            continue
        if c["when"] is not None:
            sv = sdf_vector(c["sdf_cond"]) if c["sdf_cond"] is not None else None
            out.append((sv == side, f"sdf_cond {name} '{c['sdf_cond']}': "
                                    f"{'same vector as when' if sv == side else 'not the vector of when'}"))
        # the check is needed: with the related pin at the level where the pin
        # must hold still (high after a rise / before a fall), the pin moves an output
        act = int(c["type"] in ("non_seq_setup_rising", "non_seq_hold_falling"))
        moved = sorted({o for o in tr["outputs"]
                        if any(arc_moves(tr, c["pin"], o, {**side, c["rel"]: act})["edges"])})
        out.append((bool(moved), f"when {name}: model with {c['rel']}={act}: {c['pin']} moves "
                                 f"{' '.join(moved) or 'no output'}"))
        tabs = sorted(c["tables"])
        out.append((tabs == sorted(CONSTRAINT) and not c["others"] and c["timing_sense"] is None,
                    f"tables {name}: lib {' '.join(tabs + c['others']) or 'none'}"
                    + (f", timing_sense {c['timing_sense']}" if c["timing_sense"] else "")
                    + f", want {' '.join(CONSTRAINT)}"))
        key = _cons_key(c["pin"], c["rel"], c["type"], side)
        m = next((x for x in meas.get("constraints", [])
                  if _cons_key(x["pin"], x["rel"], x["type"], x["side"]) == key), None)
        if m is None:
            out.append((False, f"sim {name} {_bits(side)}: not simulated (simulate under this Liberty's whens)"))
            continue
        ns = len(meas["grid"]["slews"])
        on_sample = sample(meas["corner"], ns, ns)
        for tname, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            got = sorted((p["ia"], p["ic"]) for p in m["points"] if p["edge"] == edge)
            out.append((got == on_sample, f"points {tname} {name}: {len(got)} of {ns} x {ns} searched and "
                                          f"compared, want the {len(on_sample)} of the {meas['corner']} sample "
                                          f"({sample_name(meas['corner'])})" + _odd_points(got, on_sample)))
            tb = c["tables"].get(tname)
            if tb is None or [len(x) for x in tb.index] != [ns, ns] or sorted(tb.vars) != sorted(CONS_VARS):
                continue                         # reported by the tables / index checks
            for p in m["points"]:
                if p["edge"] != edge:
                    continue
                where = f"{tname} {name} [{p['ia']},{p['ic']}] pin s={p['sa'] / tu:.4g} related s={p['sc'] / tu:.4g}"
                lib = _cons_entry(tb, p["ia"], p["ic"]) * tu
                if p["value"] is None:
                    out.append((False, f"{where}: lib {lib / tu:.6g}, the bench finds no value: {p['why']}"))
                    continue
                lim = cons_limit(p["value"])
                out.append((abs(lib - p["value"]) <= lim,
                            f"{where}: lib {lib / tu:.6g} sim {p['value'] / tu:.6g} (limit {lim / tu:.3g}, unit "
                            f"{tu:.0e}; bracket {(p['bracket'][1] - p['bracket'][0]) * 1e12:.2f} ps after "
                            f"{p['tries']} tries)"))
    return out


def check_area(view, meas):
    b = meas["boundary"]
    if b["shapes"] != 1 or not b["boxes"]:
        return [(False, f"area: {b['shapes']} prBoundary shapes in {meas['gds']} (want one box)")]
    geo = b["w"] * b["h"]
    if view["area"] is None:
        return [(False, f"area: missing; boundary {b['w']:.4f} x {b['h']:.4f} = {geo:.6f} um2")]
    return [(abs(view["area"] - geo) <= AREA_TOL,
             f"area: lib {view['area']:.7f} um2, prBoundary {b['w']:.4f} x {b['h']:.4f} = {geo:.7f} um2")]


def compare(view, meas):
    """Returns a list of (ok, text) lines; every line is one check."""
    out = []
    defs = {x: view[x] for x in view if "threshold" in x or x == "slew_derate"}
    if defs != meas["defs"]:
        out.append((False, "definitions: Liberty thresholds differ from the measured ones (re-measure)"))
        return out
    ok = abs(view["nom_voltage"] - meas["vdd"]) < 1e-3 and abs(view["nom_temperature"] - meas["temp"]) < 0.5
    out.append((ok, f"header: nom_voltage {view['nom_voltage']} V nom_temperature {view['nom_temperature']} C, "
                    f"corner {meas['corner']} is {meas['vdd']} V {meas['temp']} C"))
    out += check_function(view, meas)
    lines, pairs = check_arcs(view, meas)
    out += lines
    out += check_area(view, meas)
    out += check_limits(view, meas["grid"])
    out += check_tables(view, pairs, meas)
    out += check_pin_caps(view, pairs, meas)
    out += check_constraints(view, meas)
    out += check_state(view, meas)
    out += check_leakage(view, meas)
    return out


def check_leakage(view, meas):
    """cell_leakage_power against the mean of the DC states; each leakage_power
    group against the state its `when` selects; every state covered once."""
    out = []
    lu = view["leak_unit"]
    states = meas["dc"]
    mean = sum(st["power"] for st in states) / len(states)
    lim = limit("leakage", mean)
    out.append((abs(view["cell_leakage_power"] - mean) <= lim,
                f"cell_leakage_power: lib {view['cell_leakage_power'] / lu:.6g} sim mean "
                f"{mean / lu:.6g} (limit {lim / lu:.3g}, unit {lu:.0e} W)"))
    if not view["leakage_states"]:
        out.append((False, "leakage_power: no per-state leakage in the Liberty"))
        return out
    cover = [0] * len(states)
    for when, val in view["leakage_states"]:
        if when is None:
            sim = mean
        else:
            try:
                hit = [k for k, st in enumerate(states) if liberty.eval_when(when, {**st["in"], **st["out"]})]
            except liberty.LibertyError as e:
                out.append((False, f"leakage_power when '{when}': {e}"))
                continue
            if not hit:
                out.append((False, f"leakage_power when '{when}': no measured state matches"))
                continue
            for k in hit:
                cover[k] += 1
            sim = sum(states[k]["power"] for k in hit) / len(hit)
        lim = limit("leakage", sim)
        out.append((abs(val - sim) <= lim,
                    f"leakage_power when '{when}': lib {val / lu:.6g} sim {sim / lu:.6g} (limit {lim / lu:.3g})"))
    if any(w is not None for w, _ in view["leakage_states"]):
        bad = [_bits({**states[k]["in"], **(states[k]["out"] if is_state(meas["truth"]) else {})})
               for k, n in enumerate(cover) if n != 1]
        out.append((not bad, "leakage_power: every DC state selected by exactly one when"
                             + (f"; not so for {', '.join(bad)}" if bad else "")))
    return out


def report(lines, tag):
    bad = 0
    for ok, text in lines:
        print(f"{'PASS' if ok else 'FAIL'} {text}")
        bad += not ok
    print(f"indep: {tag}: {len(lines)} checks, {bad} failed")
    return bad == 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--gds", default=None, help="layout with the prBoundary (default: CELL.gds beside the netlist)")
    ap.add_argument("--model", default=None, help="Verilog model (default: cells/CELL/CELL.v)")
    ap.add_argument("--spec", default=None, help="cell spec: timing checks and state (default: cells/CELL/spec.tcl)")
    ap.add_argument("--grid", default=str(REPO / "lib" / "grid.tcl"), help="characterization grid")
    ap.add_argument("--rundir", default=None)
    ap.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs (1 thread each)")
    ap.add_argument("--json", default=None, help="also write the measurement here")
    ap.add_argument("--measurement", default=None,
                    help="compare with this saved measurement (--json of an earlier run on the same "
                         "netlist, grid, model and layout) instead of simulating")
    a = ap.parse_args(argv)
    try:
        if a.corner not in CORNERS:
            raise BenchError(f"unknown corner '{a.corner}' (known: {', '.join(CORNERS)})")
        kit()
        view = lib_view(a.lib, a.cell)
        grid = read_grid(a.grid)
        model = a.model or str(REPO / "cells" / a.cell / f"{a.cell}.v")
        spec = read_spec(a.spec or REPO / "cells" / a.cell / "spec.tcl", a.cell)
        rundir = a.rundir or str(REPO / "run" / "indep" / a.corner)
        if a.measurement:
            meas = saved(a.measurement, a.netlist, a.cell, a.corner, grid, spec)
        else:
            meas = measure(a.netlist, a.cell, a.corner, view, rundir, grid, model, a.gds, a.jobs, spec)
        if a.json:
            tmp = a.json + ".tmp"
            Path(tmp).write_text(json.dumps(meas, indent=1))
            os.replace(tmp, a.json)
    except BenchError as e:
        print(f"indep: error: {e}", file=sys.stderr)
        return 2
    tag = f"{a.cell} {a.corner} {a.lib}" + (f" (sample: {SAMPLE[a.corner]})" if a.corner in SAMPLE else "")
    return 0 if report(compare(view, meas), tag) else 1


if __name__ == "__main__":
    sys.exit(main())
