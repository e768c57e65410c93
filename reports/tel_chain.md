# TEL chain margin

Run: `python3 checks/margin.py --report reports/tel_chain.md` on commit 8bdea77c3969.

The whole run: 12 conditions, from `chain/tel_chain.v` on the cells' parasitic netlists; verdict: **PASS**.

margin = min rail gap at the decoder's inputs (over every cycle, signed: positive when the rail that the Verilog model decodes rises first) - the decoder's resolution at that corner and temperature. t_eval: the delay cell's rising delay (clock to delayed clock at 50 %, mean over the cycles). Q right: cycles whose Q at the end of evaluation and at the end of the next precharge is the iverilog Q of the chain (within 10 % of its rail) and that never crosses 50 % away from that value in between. Rails settled: cycles whose decoder rails are both low at the end of precharge and both high at the end of evaluation.

| corner | temp C | VDD V | t_eval ps | min rail gap at decoder ps | resolution ps | margin ps | Q right | rails settled |
|---|---|---|---|---|---|---|---|---|
| typ | -40 | 1.20 | 245.1 | 124.1 | 2.50 | 121.6 | 17 of 17 | 17 of 17 |
| typ | 27 | 1.20 | 264.3 | 141.1 | 2.50 | 138.6 | 17 of 17 | 17 of 17 |
| typ | 125 | 1.20 | 291.2 | 164.5 | 3.00 | 161.5 | 17 of 17 | 17 of 17 |
| typ | 150 | 1.20 | 297.7 | 171.0 | 3.00 | 168.0 | 17 of 17 | 17 of 17 |
| slow | -40 | 1.08 | 371.2 | 182.5 | 6.50 | 176.0 | 17 of 17 | 17 of 17 |
| slow | 27 | 1.08 | 393.3 | 203.6 | 7.00 | 196.6 | 17 of 17 | 17 of 17 |
| slow | 125 | 1.08 | 419.1 | 233.0 | 7.00 | 226.0 | 17 of 17 | 17 of 17 |
| slow | 150 | 1.08 | 424.2 | 239.7 | 7.00 | 232.7 | 17 of 17 | 17 of 17 |
| fast | -40 | 1.32 | 178.4 | 93.9 | 2.00 | 91.9 | 17 of 17 | 17 of 17 |
| fast | 27 | 1.32 | 194.5 | 107.0 | 2.00 | 105.0 | 17 of 17 | 17 of 17 |
| fast | 125 | 1.32 | 218.9 | 126.0 | 2.00 | 124.0 | 17 of 17 | 17 of 17 |
| fast | 150 | 1.32 | 225.2 | 131.6 | 2.00 | 129.6 | 17 of 17 | 17 of 17 |

worst case: fast -40 C: min rail gap 93.9 ps - resolution 2.00 ps = margin 91.9 ps.

Resolution per condition: the smallest rail gap at which every mismatch sample of the decoder decodes right in both orders with Q settled before the end of the evaluation half-period (see Bench settings).

## Chain

Module `tel_chain`: clock `CK`, data `A B`, output `Q`; t_eval from `udly`, the gap at `ulat` (`d`/`dn`). Expected Q per datum (A B), from iverilog on the cells' models with their specify delays: 00 -> 1, 01 -> 0, 10 -> 0, 11 -> 0.

| instance | cell | netlist |
|---|---|---|
| udly | setro_dly2_1 | setro_dly2_1.pex.spice (layout cells/setro_dly2_1/setro_dly2_1.mag sha256 2255833bafcd) |
| uenca | setro_s2tel_1 | setro_s2tel_1.pex.spice (layout cells/setro_s2tel_1/setro_s2tel_1.mag sha256 f4b6e284ba60) |
| uencb | setro_s2tel_1 | setro_s2tel_1.pex.spice (layout cells/setro_s2tel_1/setro_s2tel_1.mag sha256 f4b6e284ba60) |
| ux1 | setro_ddpl_xor2_1 | setro_ddpl_xor2_1.pex.spice (layout cells/setro_ddpl_xor2_1/setro_ddpl_xor2_1.mag sha256 06cd3b0a8903) |
| un1 | setro_ddpl_and2_1 | setro_ddpl_and2_1.pex.spice (layout cells/setro_ddpl_and2_1/setro_ddpl_and2_1.mag sha256 2db2cf88a113) |
| uo2 | setro_ddpl_xor2_1 | setro_ddpl_xor2_1.pex.spice (layout cells/setro_ddpl_xor2_1/setro_ddpl_xor2_1.mag sha256 06cd3b0a8903) |
| up3 | setro_ddpl_and2_1 | setro_ddpl_and2_1.pex.spice (layout cells/setro_ddpl_and2_1/setro_ddpl_and2_1.mag sha256 2db2cf88a113) |
| ud4 | setro_ddpl_and2_1 | setro_ddpl_and2_1.pex.spice (layout cells/setro_ddpl_and2_1/setro_ddpl_and2_1.mag sha256 2db2cf88a113) |
| ulat | setro_tel2s_1 | setro_tel2s_1.pex.spice (layout cells/setro_tel2s_1/setro_tel2s_1.mag sha256 b6520823e89d) |

Default netlists: `build/views/CELL/CELL.pex.spice` from `tclsh setro.tcl views CELL`.

## Bench settings

- Conditions: typ (`mos_tt`, 1.20 V), slow (`mos_ss`, 1.08 V), fast (`mos_ff`, 1.32 V) at -40, 27, 125, 150 C; the chain on the nominal section, the resolution on its `_mismatch` section of the kit's `cornerMOSlv.lib`; one ngspice thread per run.
- Chain: cycles of 4000 ps, precharge (clock low) 2000 ps with the data changing in its middle, then evaluation (clock high) 2000 ps; a de Bruijn sequence of 17 cycles (every datum and every ordered pair of consecutive data), then 2000 ps of precharge; ideal clock and data ramps of 30 ps 0-100 %; max time step 15 ps (the min gap comes out 1.0-2.3 ps larger than with 5 ps at fast -40, typ 27 and slow 125 C). Q sampled 16 ps before each clock ramp starts.
- Period: the slowest condition (slow -40 C) has the late decoder rail at 90 % 1361 ps after the clock rises and both rails at 10 % 1830 ps after it falls, inside the 2000 ps half-periods (every condition below).
- Wire load: c_wire = 0.0930 fF/um, the larger of Metal1 (0.0688 fF/um) and Metal2 (0.0930 fF/um) at minimum width from the kit's tech LEF (`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`: CPERSQDIST x WIDTH + 2 x EDGECAPACITANCE); each net's length is the half-perimeter of its pins with the instances abutted in one row in the chain's order (63.36 um long; widths from FIXED_BBOX, pins at their label centres in `cells/CELL/CELL.mag`). Q also drives 1 fF (one small input).

| net | HPWL um | C_wire fF |
|---|---|---|
| A | 0.00 | 0.000 |
| B | 0.00 | 0.000 |
| CK | 10.33 | 0.961 |
| CKD | 11.64 | 1.083 |
| Q | 0.00 | 0.000 |
| at | 24.03 | 2.235 |
| atn | 21.67 | 2.016 |
| bt | 19.63 | 1.826 |
| btn | 14.50 | 1.348 |
| d | 9.37 | 0.871 |
| dn | 5.69 | 0.529 |
| n1 | 13.31 | 1.238 |
| n1n | 6.61 | 0.614 |
| o2 | 14.86 | 1.382 |
| o2n | 6.36 | 0.592 |
| p3 | 14.12 | 1.313 |
| p3n | 7.54 | 0.701 |
| x1 | 20.38 | 1.896 |
| x1n | 15.41 | 1.433 |

- Resolution: 16 instances of the decoder in one circuit on the mismatch section with `.option seed=7` (the same samples in every run), Q of each loaded like the chain's Q; their rails from ideal ramps with the chain's mean decoder rail slew (20-80 %; ramp 0-100 % = slew / 0.6). Per run: Q set to 0 (`.ic`), 300 ps precharge, D first and DN g later, both high for the evaluation window, 300 ps precharge, then DN first and D g later, 300 ps precharge. A sample decodes right when its Q is within 10 % of the right rail at the end of the window and at the end of the next precharge. Evaluation window = the half-period less the chain's latest first decoder rail after the clock edge, less 16 ps. Gap 0 cannot pass (the two orders are then one stimulus from the same precharged first latch): 7 halvings of [0, 64] ps (g = 64 run only if no midpoint passes), the passing end reported (to 0.5 ps); max time step 10 ps (2 ps moves the pass/fail threshold by at most 0.25 ps at typ 27 and slow 125 C). The resolution is the worst of these samples, not a statistical bound: more samples give a larger value.

| corner | temp C | late rail at 90 % ps | rails at 10 % ps | latest first rail ps | rail slew 20-80 ps | evaluation window ps | resolution runs |
|---|---|---|---|---|---|---|---|
| typ | -40 | 854 | 1099 | 614.7 | 36.7 | 1370 | 7 |
| typ | 27 | 883 | 1112 | 625.5 | 38.8 | 1359 | 7 |
| typ | 125 | 926 | 1176 | 645.6 | 41.6 | 1339 | 7 |
| typ | 150 | 935 | 1196 | 649.8 | 41.8 | 1335 | 7 |
| slow | -40 | 1361 | 1830 | 1002.5 | 51.1 | 982 | 7 |
| slow | 27 | 1383 | 1797 | 996.6 | 53.2 | 988 | 7 |
| slow | 125 | 1397 | 1813 | 985.4 | 55.3 | 999 | 7 |
| slow | 150 | 1396 | 1822 | 981.6 | 55.6 | 1003 | 7 |
| fast | -40 | 589 | 755 | 417.2 | 29.0 | 1567 | 7 |
| fast | 27 | 618 | 785 | 431.9 | 30.6 | 1553 | 7 |
| fast | 125 | 665 | 860 | 457.5 | 32.8 | 1527 | 7 |
| fast | 150 | 678 | 884 | 464.3 | 33.5 | 1520 | 7 |
