# SETRO

Side-channel-resistant standard cells for the open IHP SG13G2 kit, drawn to
abut the kit's `sg13g2_stdcell` cells (3.78 um rows, 0.48 um site, rails and
pins on Metal1). Each cell goes from a hand-placed layout through DRC, LVS,
extraction, characterization, a routed block and the block's own DRC and LVS.

| cell | what | size |
| --- | --- | --- |
| `setro_dly2_1` | the fixed delay that sets t_eval in the TEL scheme | 7 sites, 12.70 um2 |
| `setro_ddpl_and2_1` | SC-DDPL AND2/NAND2 on TEL rail pairs: A AN B BN in, Y YN out | 18 sites, 32.66 um2 |
| `setro_ddpl_xor2_1` | SC-DDPL XOR2/XNOR2 on TEL rail pairs | 17 sites, 30.84 um2 |
| `setro_s2tel_1` | single rail to TEL (the encoder): A, CK, CKD in, Y YN out; A must hold still while CK is high (setup and hold) | 13 sites, 23.59 um2 |
| `setro_tel2s_1` | TEL to single rail (the decoder latch): D DN in, Q out, 1 when D rose first, held through precharge while the rails fall close together (see its model) | 11 sites, 19.96 um2 |

Sizes: the SIZE of each cell's LEF as `make views` writes it (the same LEF is
committed as `cells/CELL/CELL.lef`; `reports/signoff.md` gives the area from
the Liberty).
Run: `make views` on commit 170d29fb3070.

The TEL gates are the all-NAND template of the SC-DDPL paper (4 NAND2 and two
fan-in-balanced NAND3, or 6 NAND2), each drawn as one cell: the evaluation
edge (level-1 NMOS, level-2 PMOS) wide, the precharge edge narrow, every
level-1 stack with the A-side rail at the output so every datum charges one
stack node. Both outputs are low while all rails are low and high once all
are high.

## On a fresh machine

Set up and build the library (views, LEF, Liberty):

    make lib

Set up and run every test (the command CI runs):

    make test

Both install what is missing (Debian packages, pytest and pytest-xdist)
through `scripts/setup.sh`. The IHP kit must be at `$PDK_ROOT/ihp-sg13g2` and
OpenROAD-flow-scripts at `$FLOW_HOME`; without the kit every step says
`nokit` and stops. `NUM_CORES` (default 2; CI's `.ci/run` gives it every
core, `nproc`, unless it is set) is the number of pytest workers
(`TEST_JOBS`, each test group on one worker), of `make lib`'s and `make
corners`' char jobs at once and of the DRC deck's threads; `make test
TEST_JOBS=1` runs in one process and prints what each damaged case caught.
`make signoff` writes `reports/signoff.md` from the last run.

Cores. No verdict depends on `NUM_CORES`: every ngspice run has one thread and
the same decks whatever the count, the DRC deck's marker counts do not move
with its threads, and char writes the cells of a Liberty file in name order
(under a lock, `tcl/common.tcl` with_lock), so `make lib` gives the same bytes
however its jobs end. The one result that can move with threads is the routed
block: OpenROAD's placement and routing run multi-threaded. Its flow takes
its threads from `block/spec.tcl` (`threads 2`), never from the machine, and
the block spec gate checks that every stage of the flow said it ran on that
many (OpenROAD's ORD-0030 line); the routed figures of `reports/block.md` are
then the same on every machine (measured: the block's DEF and SPEF came out
the same on 2 and on 8 threads, the flow 42 s and 39 s). The routed block is
judged against its limits (DRC, LVS, STA slack, the TEL margin above 0) like
everything else.

`make test` runs the tests in four stages (`scripts/stages.py`), each one
pytest call: 1 the central cells, those of the TEL chain (`chain/tel_chain.v`),
with every test but the routed block's; 2 the routed block
(`tests/test_block*.py`); 3 the sequential cells (a spec with `state` or
`constraints`) and 4 the other cells, each with the per-cell tests of its
cells (`stage` in `checks/cellspec.py`; a stage 3 or 4 without cells
passes). A stage runs only after every stage before it passed;
the sign-off check comes last. The runner prints a header per stage, then a
table of each stage's result (passed, FAILED, not run) and wall time, and
where CI stopped. `make test` first builds the views (`make views`, timed as a
row of its own) and writes the times of a full run that passed to
`run/ci_time.md`; a clean clone's copy of it, committed as `reports/ci_time.md`,
is the measured value of the goal `make_ci_minutes` (`project.tcl`: 30 minutes
on 2 cores) on the unmet list. The same record holds CI's cost in
core-seconds: every test writes its wall time and its CPU time (its process
and every child it waited for), setup to teardown, with the cells it is
parametrized by (`tests/conftest.py`, `SETRO_COST_DIR`); its core-seconds are
the larger (a worker holds its core while its test runs; a test running jobs
at once uses more cores than that); and
the runner tallies them per cell and gate group (test module) and per stage
(`checks/cicost.py`; a test of several cells in equal parts; a test of no cell,
or of a gate's mechanics shown on the first cell (`FIRST`), is its stage's
shared cost; the routed-block stage is one figure), prints the table after the
stages and fails a run whose records do not tally. `project.tcl` states the
budgets: per cell by kind (`ci_budget`: a single-input cell 150, a TEL gate or
encoder 360, a latch or flip-flop 480 core-seconds; `cellspec.ci_kind`), stage
1's shared tests 600 and the block stage 600; each cell over its budget is a
row `CELL.ci_core_s` of the unmet list, a cell of no kind (a single-rail cell
with several inputs) a row "no budget for its kind". These figures count only
from a record of a run with 2 workers, `NUM_CORES=2` and 2 cores available
(e.g. `taskset -c 0,1`); another record is an error. The block stage's modules share one flow run
(`block_run`: the first pytest worker runs it under a lock, the other reads its
outcome). `python3 scripts/stages.py --stages 1 --pytest-args "-k test_drc" --no-signoff`
runs a part; `pytest tests` by hand still runs everything at once.

## The toolkit

    tclsh setro.tcl views CELL [-mag FILE] [-outdir DIR]
    tclsh setro.tcl views -kit KITCELL [-outdir DIR]
    tclsh setro.tcl char CELL -corner typ|slow|fast -temp -40|27|125|150 [-netlist F] [-out LIB] [-hints LIB]
    tclsh setro.tcl leak CELL[:NETLIST] -mf 1,2,3,4 [-corner C] [-temp T] [-teval PS]
                         [-refs 1|0] [-raw F] [-report F|-] [-json F] [-views DIR]
    tclsh setro.tcl template [-check [FILE]]
    tclsh setro.tcl kit
    make corners                      Liberty at every corner and temperature

- `views`: Magic in batch, in its own run folder: GDS, LEF (CLASS CORE,
  SITE CoreSite, SYMMETRY X Y), LVS netlist, parasitic SPICE (`ext2spice`
  cthresh 0, rthresh 0) and a Verilog stub, into `build/views/CELL/`; the LEF
  is also installed (and committed) as `cells/CELL/CELL.lef`. A layout not
  drawn for ihp-sg13g2 is refused with nothing written. The same layout gives
  the same bytes (GDS time stamps fixed, capacitors in a fixed order), and
  both netlists say which layout they come from (`* setro views: layout
  PATH sha256 HASH`).
- `views -kit KITCELL`: a kit cell read from the kit GDS and extracted by the
  same Magic script into `build/views/kit/KITCELL/`, so a kit peer is
  measured like for like with our cell.
- `char`: one ngspice session per cell and corner for the tables, on the parasitic netlist
  (a DC circuit for every input state, then one circuit per grid point with
  one instance per arc, each as long as its load needs; each transient
  stepped at 5 ps from 30 ps before each input ramp until 0.6 ns + 0.4 x the
  corner's quiet time per pF x load after it, where every output's 20-80 %
  edge must be through, and at up to 200 ps where nothing switches: the
  fine bound is the delay of a transmission line of its own that ngspice
  heeds only while that line's input bends); every arc from an
  input to an output that depends on it, its side inputs at values that let
  it through (chosen from the function: other outputs held, then TEL pairs
  holding a datum with the partner rail low, then the smallest vector), written
  as `when` and `sdf_cond`; timing_sense and `function` from the spec;
  NLDM tables (cell_rise, cell_fall, rise/fall_transition), internal power per
  arc (counted over the energy window of `lib/grid.tcl`), capacitance of every
  input, leakage per input state and their mean into
  `lib/setro_<corner>_<V>_<T>C.lib`, named like the kit's, on the grid of
  `lib/grid.tcl`. At typ 27 C it also writes the
  specify delays of the cell's Verilog model. The header and each cell group record the
  layout each cell was made from (path and sha256); the committed Liberty and
  specify delays are written only from a netlist of the committed `.mag`
  (otherwise `char` refuses and names `views`), and every output path is
  checked before ngspice starts.
- A cell whose spec has `constraints {{PIN RELATED TYPE} ...}` (PIN must hold
  still while RELATED is high, e.g. the encoder's A against CK) gets no delay
  arcs from PIN; its capacitance is measured where no output follows it, and
  each check (`non_seq_setup_rising`, `non_seq_hold_falling`) gets
  `rise_constraint` and `fall_constraint` tables (CONSTRAINT_4x4: PIN's slew
  by RELATED's) found by bisection: PIN's edge moves toward RELATED's until
  an output crosses 50 % a different number of times than with PIN's edge
  far away, a crossing moves by more than 10 % of its delay from the start of
  RELATED's ramp, or an output's max or min moves by more than 10 % VDD, over
  one window per table point (from the earliest try's PIN ramp to half of
  both ramps + 0.3 ns + half of PIN's ramp + half of RELATED's + 0.4 ns +
  the quiet time per pF x 1 fF after RELATED's 50 % point; outputs loaded
  with 1 fF); the value is the smallest passing distance on a 1 ps lattice:
  the bracket, +-(half of both ramps + 0.3 ns), is bisected until its ends
  are neighbours, one short ngspice session a step, each try a transient of
  its own (its sources altered to its edges, so a try's outcome does not
  depend on the others of its run), the step bound 20 ps or a sixteenth of
  the faster ramp around each ramp as in the tables (every output crossing
  must fall where the steps are fine), 200 ps elsewhere. `-hints LIB` tries the lattice point LIB gives for the
  cell's table entry and the one below it first: where they bound the
  boundary that is the value (the same one the bisection finds, when passing
  is monotonic in the distance), in one step instead of 13; elsewhere the
  bracket's ends are tried and the bisection goes on. CI's fresh char run
  takes the committed Liberty as its hints.
- A cell whose spec has `state {VAR {set EXPR reset EXPR}}` (a latch) gets a
  `statetable`, `state_function` on the output that shows VAR, arcs of one
  edge where only one edge moves the output (each measured from the state it
  needs, set up first by a vector that forces it), and leakage per input
  vector and held state (`when` names the output), each held state set for
  the DC run by nodesets from a run at a vector forcing it.
- `leak`: the data dependence of a TEL gate's energy per cycle (the bench of
  the SC-DDPL paper, Sec. V-A) on the parasitic netlist: CL1 = 1 fF on the true output,
  CL2 = MF x CL1 on the false one, a 10 ps step bound, the gate on a supply of
  its own; ideal input rails (slew 18.6 ps), the datum's rails at the clock
  edge and their partners t_eval later, all falling half a 4 ns period later;
  17 cycles, the 16 after the first holding every pair of consecutive data
  once (a de Bruijn sequence). E = VDD x the integral of the supply current
  over each cycle (trapezoids on ngspice's own points of the raw file); per
  MF, NED = (max E - min E) / max E and NSD = sigma(E) / mean(E). t_eval is
  the rising delay of the delay cell that `chain/tel_chain.v` uses, driving
  the encoders it drives there, simulated at the same corner and temperature
  (or `-teval PS`). It also gives each copy's rail skew (|late rail's delay
  from the partner rails' edge - early rail's delay from the datum rails'
  edge|, max over the cycles) and smallest output rail gap. `leak CELL` runs
  the cell and every kit netlist of its spec (`-refs 0`: the cell alone) in
  one deck and writes `reports/leak_CELL.md` and `.svg` (or `-report F`; `-`
  for none); `leak CELL:NETLIST` runs one of those references alone (the
  SC-DDPL netlist in kit cells, or the WDDL gate, whose spec entry says
  `protocol rtz`: return to zero, only the datum's rails rise). It prints the
  table, writes the ascii raw file (`-raw`, default `run/leak/NAME.raw`, not
  committed) and with `-json` every figure. Every argument is checked before
  anything is simulated or written.
- `make lib`: `views`, then `char` for every cell at typ 27 C and slow
  125 C into the committed Liberty, one job per cell and corner, `NUM_CORES`
  jobs at once, each printing its place (`char job n of N`); on a fresh clone
  it leaves `git status` clean (the same layout gives the same netlist bytes,
  and the same netlist the same Liberty bytes).
- `make corners`: `char` for every cell at typ (1.20 V), slow (1.08 V) and
  fast (1.32 V), each at -40, 27, 125 and 150 C, into
  `lib/setro_<corner>_<V>_<T>C.lib` (named like the kit's, all committed); one
  file per job, `NUM_CORES` jobs, each printing which file, cell and step it
  is on (n of N).
- `template`: measures the kit's row rules (rails, NWell and pSD edges, taps,
  pins) from its GDS and LEF into `template.tcl`.

A cell is one folder `cells/CELL/`: the hand-placed `.mag`, the hand-written
`.cdl`, the Verilog model, `spec.tcl` and the generated LEF. The spec (a Tcl
dict, read by `checks/cellspec.py` for the Python gates) gives the pins with
direction, use and each output's `function`, the TEL pairs of a TEL cell
(`tel {inputs {{A AN} {B BN}} outputs {{Y YN}}}`; an encoder adds `clocks {CK
CKD}`, its clock and the t_eval-delayed copy), a latch's `state`, timing
checks in place of a pin's arcs (`constraints`), the kit netlists the cell
is measured beside (`kit_netlists`, or one `kit_peer`) and the goals. Its
damaged copies live in `tests/cases/CELL/` with a manifest `cases.tsv`
(file, gate, expect, why), each a patch of the cell's own file (`.patch`, its
first line saying it is a deliberate test bug and what it damages; older case
folders still hold whole damaged copies, `.mag` and `.cdl`): damaged layouts
and, for LVS alone, damaged schematics (two ports exchanged on the `.SUBCKT` line; one
device's W or L one drawing grid step, 0.005 um, off, on each side, since the
kit's KLayout deck compares MOS W and L exactly; the same W written another
way, which must pass). Adding a cell touches no other file: every gate
finds the cells under `cells/` (`tests/test_new_cell.py` shows a new folder
picked up by each).

The port order is the cell's interface (a user instantiates the cell by
position) and is stated once, by the order of the spec's `pins`.
`checks/ports.py CELL` holds every view that carries an order to it: the
`.SUBCKT` line of the hand-written `.cdl`, the `.subckt` lines of the LVS and
parasitic netlists and the Verilog stub that `views` writes (Magic orders
them by the `.mag`'s port indices), the Verilog model (its signal pins; it has
no supply pins, like the kit's models) and the LEF's PIN order (committed and
regenerated). The GDS and `.mag` (labels) and the Liberty (pins by name)
carry no order. The LVS gate holds the `.SUBCKT` line of every library cell
in the schematic it is given (a cell alone or a block's CDL) to the same order.

## Gates (`make test`)

| gate | what fails it |
| --- | --- |
| DRC (`checks/drc.py`) | any marker of the kit's `run_drc.py --no_density`, every kind counted, on the lone cell and on abutment rows with kit cells (plain and flipped); a top cell with nothing on Activ, GatPoly or Metal1 (empty, or another kit's layers) |
| LVS (`checks/lvs.py`) | anything but "Netlists match" with every device an exact match and every pin paired with the pin of its exact name (case included, as spelled in the CDL), read from the reports; a library cell's `.SUBCKT` ports in another order than its spec's `pins` (KLayout pairs pins by net, so this is checked apart) |
| port order (`checks/ports.py`) | a view that carries an order (CDL, LVS and parasitic netlists, Verilog stub and model, committed and regenerated LEF) off the spec's pin order, one view at a time; a view missing or not defining the cell |
| function (`tests/bench/function.py`) | parasitic netlist at typ and slow sampling differently from the Verilog model in Icarus: a bit pattern for single-rail cells; for TEL cells every datum and every pair of consecutive data (17 cycles: precharge, the datum's rails first and their partners 300 ps later, post-evaluation, all falling), rail levels sampled at the end of precharge, mid-evaluation and the end of post-evaluation, and the output datum decoded from which output rail rose first (by at least 50 ps); a TEL encoder (`clocks`): each value of its data and each pair of consecutive values, set while CK is low, CK and CKD 300 ps apart, the same samples and decoding; a TEL decoder (`state`): each rail order and each pair of orders, Q sampled at the end of precharge (still the last datum), mid-evaluation and the end of post-evaluation, and the precharge orders (each datum with its own rail falling first and with its partner first, 85 ps apart, where Q must hold, and 450 ps apart, where it must turn: the bench's settings, `tests/bench/function.py` says where each comes from); for both, the count of output changes in each cycle must equal the model's |
| views | a layout of another process accepted; two runs giving other bytes (the second with an environment 50 kB larger: Magic's order follows memory addresses); char into a copy of the committed typ Liberty giving other bytes (one cell); committed LEF not equal to the regenerated one; a LEF off its GDS (`checks/lefcheck.py`: ORIGIN, FOREIGN, SIZE, pins on their net and covering its Metal1.pin shapes, OBS covering the other Metal1, antenna areas); a Liberty value off a fresh `char` by more than 1 % (0.5 ps) (its timing checks hinted by the committed tables, `-hints`: a hint 10 ps off must still land on the committed value); a Liberty not made from the committed layout; specify delays not from the Liberty; a KLayout XOR equal to a kit cell |
| independent bench (`tests/bench/indep.py`) | any Liberty entry off its own simulation of each arc under the Liberty's own `when` (at typ every point of every delay, transition and power table; at slow a fixed sample, `SAMPLE` beside the bench's constants: both diagonals of every table, 8 of the 16 points, every slew and every load, every arc, `when` and table kind, timing-check tables sampled alike, an entry off it left to the views gate's comparison with a fresh `char`; pin capacitance and its ranges over the simulated points, leakage of each state and the mean), an arc missing or extra, a `when` that does not name every other input once, does not let the input through or lets another output move, `function` unlike the Verilog model in Icarus or the netlist's DC states, timing_sense unlike the function, area unlike the GDS prBoundary, a table index, template or limit unlike `lib/grid.tcl`; a constrained pin with a delay arc, a timing check missing or extra (related pin, type, `when` under which the pin moves an output), any setup or hold table point (of the corner's sample) off the bench's own search (same definition, its own code, a 2 ps step bound, 5 ps where every ramp of the try is 161 ps or slower; the smallest passing distance on a 1 ps lattice, first tried at the Liberty's own point and the one below it, then stepped out from there by 1, 2, 4, ... ps until it brackets the boundary, then bisected: a wrong Liberty value costs rounds, never the value) by more than max(2 ps, 5 %); a latch's statetable unlike the spec's set and reset or, with `state_function`, unlike the model run as sequences, a one-edge arc with the other edge's tables or the wrong timing_sense, each arc simulated from the state the model names (set up by a forcing vector and a walk), leakage of each held state (reached by a DC walk, its Q read back) |
| block (`block/`) | the routed block (generated by `block/gen_block.py`: the TEL path of `chain/tel_chain.v` with the chain's instance names, its clock the block clock, A and B launched by kit flops on the falling edge, Q captured by a kit flop on the rising edge; every cell not in the chain on its own between kit flops; through OpenROAD-flow-scripts at typ and slow, fixed seed) not reaching its final GDS with every instance powered; its DRC (every marker kind) or LVS (read from the report); STA at typ and slow not met through every output pin of every cell, or a slew or capacitance limit broken; an encoder's setup or hold on A missed (timed from STA's derated arrival windows at A and CK against the largest entry of each check's tables: OpenSTA places the falling reference edge of a non-sequential check at time 0, so the TEL path's SDC makes A a false path for OpenSTA, `block/gen_block.py` tel_sdc); a flow setting (SDC, derates, limits, Liberty and RC per corner, the threads every stage ran on) off `block/spec.tcl`, or a timing exception in the flow's SDC other than the TEL path's (the clock stopped at the outputs of the cells it enters, the encoders' A false paths) |
| block gate-level simulation (`checks/block_gls.py`) | the routed netlist with the SDF OpenSTA writes for it (each spec corner; iverilog with the kit's and our Verilog models) giving another q than the RTL in any cycle of a de Bruijn sequence over the TEL data (every ordered pair of values), the RTL's q unlike the chain's expected Q, an instance of the netlist without its SDF entry or an IOPATH its model has, an SDF error or a warning naming one of our instances; damaged: a TEL gate's rails swapped, the delay cell's delay at 0 in the SDF, an instance renamed, an inverted expectation |
| block TEL path in ngspice (`checks/block_spice.py`) | the TEL path of the routed block (the chain's instances on their parasitic netlists, every net with its RC from the flow's SPEF, the clock tree's buffers on the kit's netlist) at typ 27 C and slow 125 C: Q unlike the chain's model in any of 17 de Bruijn cycles, rails not settled, or the margin (smallest rail gap at the decoder minus its resolution) not above 0; `reports/block.md` (gap and margin before and after routing, the MF the router made on each rail pair, area, utilization, picture) unlike a fresh run; damaged: the decoder's rails swapped, a rail loaded until the gap closes, the resolution just above the gap |
| TEL chain margin (`checks/margin.py`, `chain/tel_chain.v`) | the post-extraction TEL path (ideal CK; CKD from the delay cell; two encoders; four levels of TEL gates; the decoder; each net with its wire capacitance from a one-row placement) at typ, slow and fast and -40, 27, 125 and 150 C: Q unlike the Verilog model of the chain (the same `.v` in Icarus) in any cycle, the decoder's rails not settled in a half-period, or a margin (the smallest rail gap at the decoder minus the decoder's resolution: the smallest gap that 16 mismatch samples, kit `_mismatch` sections, fixed seed, all decode right in both orders) not above 0; `reports/tel_chain.md` unlike a fresh run (CI runs each condition as a test of its own, `margin.py --corner C --temp T --json F`, spread over the workers, and judges and reports them together with `--from-json F ...`, which refuses a condition missing, twice, of another run's inputs or whose verdict is not its own rows') |
| cases (`tests/test_cell_cases.py`) | a damaged copy of `tests/cases/CELL/cases.tsv` not failing the gate its row names (drc, lvs, function or margin; or an at-limit copy failing); the planted fault of the statement of work, the delay cell one stage short (`tests/cases/setro_dly2_1/one_stage_short.patch`), fails the margin check |
| leak (`tests/test_leak.py`) | `leak CELL -mf 1,2,3,4` on each TEL gate with its references at typ 27 C: a printed E, NED or NSD unlike our own numpy recomputation from its raw file (a copy with one cycle's current doubled must fail it); not every pair of consecutive data measured; E of a repeated datum off the independent bench (`tests/bench/leak_indep.py`: its own deck, 1 ps steps, its own integral) by more than 0.5 %, or NED over those data by more than max(0.1 % abs, 3 %); a reference alone giving other figures than beside the cell; `reports/leak_CELL.md` unlike the run; bad input (MF not a number above 0, unknown cell, corner, temperature or netlist, a cell without TEL pairs) not refused with a message, or overwriting a file; no kit not "nokit" |
| temperature proof (`checks/temperature.py`) | at typ and slow, -40, 27, 125 and 150 C: a margin (t_eval, the delay cell's rising delay from `leak`, minus the largest rail skew: the TEL gates' at MF 4 over every datum, from `leak -mf 4`, or the TEL chain's, t_eval minus its smallest rail gap in `reports/tel_chain.md`, if larger) not above 0, a condition or figure missing, a leak run failing; `reports/temperature.md` unlike a fresh run (0.5 ps); t_eval at typ 27 C and slow 125 C off the Liberty's delay cell `cell_rise` at its load by more than 5 % (CI runs each gate's leak at each condition as a test of its own and builds the proof from their `leak -json` files, `temperature.py --leak-json F ...`, which refuses a run missing or twice) |
| corner Liberty (`tests/test_corners.py`) | a file of `make corners` missing, extra or without every cell; operating conditions (nom_*, operating_conditions, each cell's note) unlike the file's name; a template, table index or pin limit off `lib/grid.tcl`; one table point per file (its place in the list picks the cell, table and point, so the files together cover every cell and delay or transition table) off the independent bench by more than 1 % (0.5 ps); one internal energy per file (`rise_power` on even places, `fall_power` on odd, at the same arc and point, so the files cover every cell and both kinds) off the bench's own energy (less the static power of its DC run of the state after the edge over the energy window) by more than the bench's power limit (0.5 % or its power floor at the point's load); damaged: each point's entry halved or just past its limit either way, and the fast 150 C file of commit 1c0ff35 (leakage subtracted twice from the internal energy), read from git history, must fail |
| unmet list | a goal of a spec (or of `project.tcl`) not met and not in `unmet.tsv`, or listed but met; a cell or item of the statement of work (`cells/plan.tcl`, `project.tcl` `items`) not built and not listed, or listed but built; a row naming nothing the project knows; a `reports/signoff.md` that does not read |
| sign-off (`scripts/signoff.py`) | this run's table of key figures (a row per cell, a column per gate; a row per item of the statement of work a test proved) unlike the committed `reports/signoff.md` (run lines read apart), or a gate that left no figure for a cell |
| run lines (`tests/test_runline.py`) | a report (`reports/*.md`, README.md) without a run line naming its command and a commit of this history, one run with uncommitted changes, or a report written by another command than the one that makes it |

Each gate has damaged copies (in `tests/cases/` or made at test time) that
must fail it. `tests/GATES.md` is the gate matrix: a row per gate (its limits
and where each is stated, the case just past each limit on each side and the
one just inside, a single item past while the rest pass, worst and least
values given in both orders, broken input) naming the test of each, and a
table of every figure the project reports with the independent simulation
that checks it and its bound; `checks/gatesmd.py` reads it back
(`tests/test_gates_md.py`). Each gate also has a bug of its own,
`tests/gate_bugs/GATE.patch` (a diff of the gate's code, its first lines
saying it is a deliberate test bug and which tests must catch it):
`tests/test_gate_bugs.py` applies each to a copy of the repo and runs those
tests there, which must fail.

The unmet list also holds every figure of that table no independent simulation
checks (rows `check:FIGURE`) and every listed miss (`tests/misses.tsv`, rows
`miss:TEST`): a test that fails because its gate has a hole stays in, run by CI
as a strict xfail (it must keep failing on its assertion; once the gate is
mended it passes, which fails CI until its row goes).

The unmet list, `unmet.tsv`, holds each figure not yet met (with its goal
and measured value) and each cell or item of the statement of work not yet
built; it is empty only when everything is built and met. `python3
checks/unmet.py` prints it (CI prints it last). Built is read from
`reports/signoff.md`, the record of a `make test` run that CI compares with a
fresh run. A cell is built when it has a folder under `cells/` and a row of
the cell table with every gate passing; otherwise its row says `absent` or
`not signed off: GATE, ...`. Any other item (`project.tcl` `items`: the chip
and its parts, the planted faults, `make corners`, the leak bench, the
temperature proof, the next-release options) is built when the item table
holds its row, which the test `project.tcl` names for the item writes when it
passes (`record_item`, or `record_case` for a planted fault's damaged copy, which its
cell's `tests/cases/CELL/faults.tsv` names). The cells the statement of work
asks for are the library's plan, `cells/plan.tcl`: no file outside `cells/` and
`tests/cases/` names a cell.

## Reports

`reports/CELL.md`: area, each arc's delay and slew, energy and leakage
beside the cell's kit netlists (`spec.tcl` kit_netlists: for the TEL gates
the same netlist in kit cells and the WDDL gate of kit cells; for
`setro_dly2_1` its one kit peer), every kit cell extracted by `views -kit`
from the kit GDS with our Magic script, all measured by one bench, and a
picture of the layout. TEL cells also get the supply energy per TEL cycle
and the output rail gap for each datum with 200 ps input rail gaps (the
t_eval loss). The encoder (beside Fig. 6 of the paper in kit cells, 2
sg13g2_mux2_1 + 2 sg13g2_and2_1) also gets the rail delay match (CK to the
first rail against CKD to the second, per datum), its setup and hold at the
first table point, the energy per TEL cycle per datum and the output rail
gap; the decoder (beside the same latch in 4 sg13g2_nand2_1) its one-edge
arcs, each from the state it needs, leakage per held state and the energy
per TEL cycle per rail order. A single kit peer keeps the kit Liberty as a
reference column. Every goal stated against the kit takes this like-for-like
measurement.

`reports/tel_chain.md`: the TEL chain margin table (t_eval, the smallest
rail gap at the decoder, the decoder's resolution and the margin, Q right
and rails settled, per corner and temperature), the worst case, the chain's
instances with their layouts and the bench settings (wire capacitance per
net, period, mismatch samples), written by `python3 checks/margin.py
--report reports/tel_chain.md`.

`reports/leak_CELL.md` (with `leak_CELL.svg`): each TEL gate's E per
cycle for every transition, and NED and NSD against MF 1 to 4, beside the
same netlist in kit cells and the WDDL gate of kit cells (run on its own
return-to-zero inputs), at typ 27 C with t_eval from the delay cell; written by
`tclsh setro.tcl leak CELL -mf 1,2,3,4` (`make reports`).

`reports/temperature.md` (with `temperature.svg`): t_eval, the largest
rail skew (the gates' at MF 4, the chain's) and the margin per corner and
temperature, and a plot of t_eval against temperature at typ and slow with
the skew beside it; written by `python3 checks/temperature.py --report
reports/temperature.md` (`make reports`).

`reports/signoff.md`: a row per cell, a column per gate with its key figure
(markers, match, worst deviation from the independent bench, area, delay),
and a row per item of the statement of work (`project.tcl` `items`) with the
test that proved it and its figure, written by `make signoff` from the
records of a `make test` run and compared with a fresh run by `make test`
itself.

Every report starts with its run line (`checks/runline.py`): `Run: \`COMMAND\`
on commit HASH.`, the command that wrote its figures and the commit it ran
on. `make reports` is run on a committed tree and its outputs committed
together, so each line names an ancestor of the commit that holds the report;
a fresh run compares its figures with the committed report's, not its commit.
