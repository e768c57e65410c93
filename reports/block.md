# Routed test block

Run: `python3 checks/block_spice.py --report reports/block.md` on commit 8bdea77c3969.

From the block flow's results (`make -C block`: OpenROAD-flow-scripts on ihp-sg13g2 with a fixed seed, `run/block`); verdict: **PASS**.

In short, before -> after routing: typ 27 C rail gap 141.1 -> 109.6 ps, margin 138.6 -> 107.1 ps; slow 125 C rail gap 233.0 -> 184.5 ps, margin 226.0 -> 177.0 ps. Largest MF as routed (wire + pins): typ 1.151, slow 1.156.

## What the block holds

Design `setro_block` (block/gen_block.py, its manifest `run/block/gen/manifest.json`): the TEL path of the chain between kit flops, every other cell under cells/ on its own; ports `clk`, `rst_n`, `d[0]`, `d[1]`, `q[0]`.

| cell | kind | instances |
|---|---|---|
| setro_ddpl_and2_1 | tel | un1, up3, ud4 |
| setro_ddpl_xor2_1 | tel | ux1, uo2 |
| setro_dly2_1 | tel | udly |
| setro_s2tel_1 | tel | uenca, uencb |
| setro_tel2s_1 | tel | ulat |

The TEL path is the chain of `chain/tel_chain.v` (module `tel_chain`) under the chain's own instance names: kit flops launch A (`d[0]`), B (`d[1]`) on the falling clock edge, the delay cell makes CKD from the clock, two encoders, four levels of TEL gates, the decoder, whose Q a kit flop captures (Q into `q[0]`).

| chain net | block net (manifest) | routed net(s) in 6_final.v |
|---|---|---|
| A | launch[0] | `launch[0]` |
| B | launch[1] | `launch[1]` |
| CK | clk | `clknet_1_0__leaf_clk`, `clknet_1_1__leaf_clk` |
| Q | tel_q | `result[0]` |
| CKD | tel_CKD | `tel_CKD` |
| at | tel_at | `tel_at` |
| atn | tel_atn | `tel_atn` |
| bt | tel_bt | `tel_bt` |
| btn | tel_btn | `tel_btn` |
| d | tel_d | `tel_d` |
| dn | tel_dn | `tel_dn` |
| n1 | tel_n1 | `tel_n1` |
| n1n | tel_n1n | `tel_n1n` |
| o2 | tel_o2 | `tel_o2` |
| o2n | tel_o2n | `tel_o2n` |
| p3 | tel_p3 | `tel_p3` |
| p3n | tel_p3n | `tel_p3n` |
| x1 | tel_x1 | `tel_x1` |
| x1n | tel_x1n | `tel_x1n` |

## Area and cells

From the flow's final metrics (`logs/ihp-sg13g2/setro_block/base/6_report.json`, finish stage):

| figure | value |
|---|---|
| die area | 10000.00 um^2 |
| core area | 3374.78 um^2 |
| standard cell area (no fill) | 500.77 um^2 |
| utilization (cell area / core area) | 14.84 % |
| standard cells (no fill) | 26 |
| fill cells | 798 (2874.01 um^2) |
| rows | 15 |

Cells by master, from `6_final.v` (no fill cells):

| master | count | ours |
|---|---|---|
| setro_ddpl_and2_1 | 3 | yes |
| setro_ddpl_xor2_1 | 2 | yes |
| setro_dly2_1 | 1 | yes |
| setro_s2tel_1 | 2 | yes |
| setro_tel2s_1 | 1 | yes |
| sg13g2_buf_1 | 4 | kit |
| sg13g2_buf_2 | 7 | kit |
| sg13g2_dfrbpq_1 | 3 | kit |
| sg13g2_inv_2 | 3 | kit |

Total 26 (9 of ours).

![routed layout](block.png)

`block.png`: `6_final.gds` drawn by KLayout with the kit's layer colours (metals, vias, pins and the boundary; the cells' insides not drawn).

## The TEL path at transistor level, before and after routing

Both decks are `checks/margin.py`'s chain deck on the cells' parasitic netlists (`build/views/CELL/CELL.pex.spice`), 17 de Bruijn cycles, judged by its rules (see `reports/tel_chain.md`): pre-route with its wire estimate (HPWL in one row x c_wire), routed with the flow's parasitics. Conditions: the block's spec corners (`block/spec.tcl`) at the temperature and supply of our Liberty of that corner (typ: `lib/setro_typ_1p20V_27C.lib`, slow: `lib/setro_slow_1p08V_125C.lib`).

| corner | temp C | VDD V | deck | cycle ps | t_eval ps | min rail gap at decoder ps | resolution ps | margin ps | Q right | rails settled |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 27 | 1.20 | pre-route | 4000 | 264.3 | 141.1 | 2.50 | 138.6 | 17 of 17 | 17 of 17 |
| typ | 27 | 1.20 | routed | 5000 | 278.8 | 109.6 | 2.50 | 107.1 | 17 of 17 | 17 of 17 |
| slow | 125 | 1.08 | pre-route | 4000 | 419.1 | 233.0 | 7.00 | 226.0 | 17 of 17 | 17 of 17 |
| slow | 125 | 1.08 | routed | 5000 | 442.7 | 184.5 | 7.50 | 177.0 | 17 of 17 | 17 of 17 |

Gate: every run Q right in every cycle, rails settled and margin > 0. The resolution is margin.py's at that condition with the deck's own decoder rail slew, evaluation window and Q load.

Cycle: the pre-route deck runs at margin.py's 4000 ps, the routed deck at the block's clock period (`block/spec.tcl`, 5000 ps), half of it precharge, half evaluation. How long the decoder rails take, from the ideal clock edge (the routed deck's includes the clock buffers):

| corner | temp C | deck | late rail at 90 % after the rise ps | both rails at 10 % after the fall ps | half-period ps |
|---|---|---|---|---|---|
| typ | 27 | pre-route | 883 | 1112 | 2000 |
| typ | 27 | routed | 975 | 1254 | 2500 |
| slow | 125 | pre-route | 1397 | 1813 | 2000 |
| slow | 125 | routed | 1537 | 2039 | 2500 |

At margin.py's cycle the routed path would not be precharged in time at slow 125 C (2039 ps > 2000 ps); at the block's clock it is.

Routed deck:

- Each chain instance pin on its own node of its net's RC network: the net from `6_final.v`, the network (`*RES`, ground `*CAP`) from `6_final.spef` (OpenRCX). A coupling cap between two nets of the deck stays a coupling cap; one to any other net (not simulated) goes to ground at our node.
- Data inputs: ideal sources at their launch flops' Q pin nodes (A at `launch[0]$_DFF_NN0_:Q`, B at `launch[1]$_DFF_NN0_:Q`); they change in the middle of precharge, as in the pre-route deck.
- Clock: the chain's CK reaches the TEL cells on 2 clock-tree net(s) (`clknet_1_0__leaf_clk`, `clknet_1_1__leaf_clk`); their buffers (`clkbuf_1_0__f_clk` sg13g2_buf_2, `clkbuf_1_1__f_clk` sg13g2_buf_2) are simulated on the kit's spice netlist, their input net `clknet_0_clk` with its RC, the ideal clock source at its driver pin `clkbuf_0_clk:X` (the kit's netlists carry no parasitics). t_eval is measured at the delay instance's own pins.
- Q (`result[0]`): its RC network plus the capture flop's D pin capacitance from the kit's Liberty of the corner; the resolution runs load each sample's Q with the net's whole SPEF capacitance plus that pin.

| corner | resistors | ground caps | coupling caps kept | coupling caps to ground (fF) | Liberty pin loads | Q load of the resolution fF |
|---|---|---|---|---|---|---|
| typ | 60 | 72 | 19 | 2 (0.746) | `capture$_DFF_NN0_:D` 1.420 fF | 3.477 |
| slow | 60 | 72 | 19 | 2 (0.746) | `capture$_DFF_NN0_:D` 1.345 fF | 3.402 |

Wire per chain net, the pre-route estimate against the routed net's SPEF total (ground and coupling):

| chain net | estimate fF | routed net | routed fF |
|---|---|---|---|
| A | 0.000 | `launch[0]` | 3.210 |
| B | 0.000 | `launch[1]` | 1.335 |
| CK | 0.961 | `clknet_1_0__leaf_clk` | 3.139 |
| CK | 0.961 | `clknet_1_1__leaf_clk` | 1.523 |
| CKD | 1.083 | `tel_CKD` | 3.426 |
| Q | 0.000 | `result[0]` | 2.057 |
| at | 2.235 | `tel_at` | 1.580 |
| atn | 2.016 | `tel_atn` | 2.467 |
| bt | 1.826 | `tel_bt` | 3.138 |
| btn | 1.348 | `tel_btn` | 2.722 |
| d | 0.871 | `tel_d` | 1.270 |
| dn | 0.529 | `tel_dn` | 1.977 |
| n1 | 1.238 | `tel_n1` | 2.202 |
| n1n | 0.614 | `tel_n1n` | 1.246 |
| o2 | 1.382 | `tel_o2` | 0.579 |
| o2n | 0.592 | `tel_o2n` | 1.315 |
| p3 | 1.313 | `tel_p3` | 1.180 |
| p3n | 0.701 | `tel_p3n` | 1.607 |
| x1 | 1.896 | `tel_x1` | 2.942 |
| x1n | 1.433 | `tel_x1n` | 3.253 |

## MF as routed

For each TEL output pair of each chain instance (the cells' specs): the capacitance each rail drives as routed, its net's SPEF total (wire), and wire + the input pin capacitance of its loads (our Liberty of the corner); MF = larger / smaller.

| instance | pair | rail nets | wire fF | MF wire | wire + pins typ fF | MF typ | wire + pins slow fF | MF slow |
|---|---|---|---|---|---|---|---|---|
| uenca | Y/YN | tel_at / tel_atn | 1.580 / 2.467 | 1.562 | 11.312 / 12.399 | 1.096 | 10.958 / 12.046 | 1.099 |
| uencb | Y/YN | tel_bt / tel_btn | 3.138 / 2.722 | 1.153 | 14.578 / 15.002 | 1.029 | 14.088 / 14.511 | 1.030 |
| ux1 | Y/YN | tel_x1 / tel_x1n | 2.942 / 3.253 | 1.106 | 7.420 / 7.751 | 1.045 | 7.251 / 7.582 | 1.046 |
| un1 | Y/YN | tel_n1 / tel_n1n | 2.202 / 1.246 | 1.768 | 7.032 / 6.846 | 1.027 | 6.799 / 6.613 | 1.028 |
| uo2 | Y/YN | tel_o2 / tel_o2n | 0.579 / 1.315 | 2.271 | 12.692 / 13.180 | 1.038 | 12.250 / 12.738 | 1.040 |
| up3 | Y/YN | tel_p3 / tel_p3n | 1.180 / 1.607 | 1.362 | 13.045 / 13.720 | 1.052 | 12.603 / 13.279 | 1.054 |
| ud4 | Y/YN | tel_d / tel_dn | 1.270 / 1.977 | 1.558 | 4.677 / 5.385 | 1.151 | 4.540 / 5.248 | 1.156 |

Largest MF: typ 1.151 (ud4 Y/YN); slow 1.156 (ud4 Y/YN); wire alone 2.271 (uo2 Y/YN).
