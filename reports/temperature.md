# Temperature proof: t_eval against the rail skew

Run: `python3 checks/temperature.py --report reports/temperature.md` on commit 8bdea77c3969.

2 TEL gates x 2 corners x 4 temperatures = 16 `leak` runs; verdict: **PASS**. `tests/test_temperature.py` compares it with a fresh run (every figure within 0.5 ps).

t_eval must exceed the largest rail skew at MF = 4, at every temperature, at typ and slow:

- **t_eval**: the rising delay of setro_dly2_1 (udly of tel_chain.v, loaded by uenca, uencb; its parasitic netlist), clock to delayed clock at 50 %, measured by `leak` at that corner and temperature (one simulation; each gate's run repeats it, the smallest is taken).
- **gate rail skew**: per TEL gate (setro_ddpl_and2_1, setro_ddpl_xor2_1: the cells whose spec has `tel` input and output pairs and no clocks), `tclsh setro.tcl leak CELL -mf 4 -corner C -temp T -refs 0 -report -`: the max over the cycles of |late output rail's delay from the partner rails' 50 % edge - early output rail's delay from the datum rails' 50 % edge|; the column gives the largest over the gates, the gate and the datum where it occurs (the max over the transitions into it).
- **chain skew**: the TEL chain's t_eval - its min rail gap at the decoder, from `reports/tel_chain.md` (`checks/margin.py`, kept current by `tests/test_margin.py`): what the chain's four levels of gates took from t_eval, with wire load on every net. Every condition here is in that report.
- **largest skew** = max(gate rail skew, chain skew); **margin** = t_eval - largest skew. The check fails if any margin is not above 0, or any condition or figure is missing.

| corner | temp C | VDD V | t_eval ps | gate rail skew ps | worst gate, datum | chain t_eval ps | chain min gap ps | chain skew ps | largest skew ps | margin ps |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | -40 | 1.20 | 241.3 | 27.7 | setro_ddpl_and2_1, 10 | 245.1 | 124.1 | 121.0 | 121.0 | 120.3 |
| typ | 27 | 1.20 | 260.0 | 28.9 | setro_ddpl_and2_1, 10 | 264.3 | 141.1 | 123.2 | 123.2 | 136.8 |
| typ | 125 | 1.20 | 285.8 | 30.7 | setro_ddpl_and2_1, 10 | 291.2 | 164.5 | 126.7 | 126.7 | 159.1 |
| typ | 150 | 1.20 | 291.9 | 31.1 | setro_ddpl_and2_1, 10 | 297.7 | 171.0 | 126.7 | 126.7 | 165.2 |
| slow | -40 | 1.08 | 366.7 | 44.3 | setro_ddpl_and2_1, 10 | 371.2 | 182.5 | 188.7 | 188.7 | 178.0 |
| slow | 27 | 1.08 | 388.3 | 45.3 | setro_ddpl_and2_1, 10 | 393.3 | 203.6 | 189.7 | 189.7 | 198.6 |
| slow | 125 | 1.08 | 413.1 | 46.5 | setro_ddpl_and2_1, 10 | 419.1 | 233.0 | 186.1 | 186.1 | 227.0 |
| slow | 150 | 1.08 | 418.0 | 46.7 | setro_ddpl_and2_1, 10 | 424.2 | 239.7 | 184.5 | 184.5 | 233.5 |

worst case: typ -40 C: t_eval 241.3 ps - largest skew 121.0 ps = margin 120.3 ps.

![t_eval and rail skew against temperature](temperature.svg)

## Per gate

Rail skew of each TEL gate at MF 4 (CL1 = 1 fF on the true output, CL2 = 4 fF on the false one), the datum of its largest skew (one bit per TEL input pair in the spec's order, the first the MSB; 1 = its true rail rises first), and the smallest gap between its output rails (late output - early output at 50 %).

| corner | temp C | cell | rail skew ps | at datum | min output rail gap ps |
|---|---|---|---|---|---|
| typ | -40 | setro_ddpl_and2_1 | 27.7 | 10 | 213.6 |
| typ | -40 | setro_ddpl_xor2_1 | 26.0 | 11 | 215.4 |
| typ | 27 | setro_ddpl_and2_1 | 28.9 | 10 | 231.1 |
| typ | 27 | setro_ddpl_xor2_1 | 27.2 | 11 | 232.7 |
| typ | 125 | setro_ddpl_and2_1 | 30.7 | 10 | 255.1 |
| typ | 125 | setro_ddpl_xor2_1 | 29.4 | 11 | 256.4 |
| typ | 150 | setro_ddpl_and2_1 | 31.1 | 10 | 260.9 |
| typ | 150 | setro_ddpl_xor2_1 | 29.9 | 11 | 262.0 |
| slow | -40 | setro_ddpl_and2_1 | 44.3 | 10 | 322.4 |
| slow | -40 | setro_ddpl_xor2_1 | 41.3 | 11 | 325.4 |
| slow | 27 | setro_ddpl_and2_1 | 45.3 | 10 | 343.0 |
| slow | 27 | setro_ddpl_xor2_1 | 42.3 | 11 | 346.0 |
| slow | 125 | setro_ddpl_and2_1 | 46.5 | 10 | 366.6 |
| slow | 125 | setro_ddpl_xor2_1 | 43.5 | 11 | 369.6 |
| slow | 150 | setro_ddpl_and2_1 | 46.7 | 10 | 371.3 |
| slow | 150 | setro_ddpl_xor2_1 | 43.8 | 11 | 374.2 |

## How measured

- Inputs: ideal TEL sources, slew 18.6 ps (20-80 %): each datum's rails rise at the clock edge, the partner rails t_eval later, all fall half a period later; 4 ns cycles; CL1 = 1 fF, CL2 = 4 x CL1; a de Bruijn sequence of 17 cycles (every ordered pair of consecutive data once, the first cycle to settle); the gate's Magic-extracted parasitic netlist (`build/views/CELL/CELL.pex.spice` of the committed layout); time step at most 10 ps; one ngspice thread per run. The early output rail is the true one (CL1) for the data where the gate's function is 1 and the false one (CL2) where it is 0, so both load orientations are in the max.
- t_eval source: the rising delay of setro_dly2_1 (udly of tel_chain.v, loaded by uenca, uencb; its parasitic netlist). The leak bench loads the delay cell with the encoders' inputs only; the chain adds wire capacitance. Here the chain's t_eval is the larger in every condition, so the margin, taking the leak t_eval against the chain's skew, errs low.
- Corners: typ (`mos_tt`, 1.20 V), slow (`mos_ss`, 1.08 V) at -40, 27, 125, 150 C; the kit's `cornerMOSlv.lib`.
- Figures rounded to 0.1 ps; the check compares within 0.5 ps.
