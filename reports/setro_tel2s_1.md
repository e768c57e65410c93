# setro_tel2s_1 beside the same function in kit cells: 4 sg13g2_nand2_1

Run: `python3 scripts/report.py setro_tel2s_1` on commit 8bdea77c3969.

Ours and the kit netlists are extracted alike and
measured by one bench (ngspice, 18.6 ps input ramp, 1 fF on every output; at each corner
the arcs, the TEL cycles and the leakage each one deck holding every netlist):

- **ours**: `build/views/setro_tel2s_1/setro_tel2s_1.pex.spice`, Magic's parasitic netlist (cthresh 0,
  rthresh 0) of `cells/setro_tel2s_1/setro_tel2s_1.mag`, written by `tclsh setro.tcl views setro_tel2s_1`.
- **same**: the same function in kit cells: 4 sg13g2_nand2_1: `build/views/kit/sg13g2_nand2_1/sg13g2_nand2_1.pex.spice`,
  each kit cell read from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds` and extracted by the same Magic
  script, written by `tclsh setro.tcl views -kit sg13g2_nand2_1`.
  Instances: sg13g2_nand2_1 (A=D, B=rn, Y=r); sg13g2_nand2_1 (A=DN, B=r, Y=rn); sg13g2_nand2_1 (A=r, B=QB, Y=Q); sg13g2_nand2_1 (A=rn, B=Q, Y=QB).

Arcs (side inputs held, from the `when` of lib/setro_typ_1p20V_27C.lib): D -> Q at DN=0 (Q rise only, from Q=0, set by a DN pulse); DN -> Q at D=0 (Q fall only, from Q=1, set by a D pulse).

Area is the LEF SIZE (ours: the cell's LEF; a kit netlist: the sum of its kit cells' LEF SIZEs).
A state-holding cell's arc has the output edges of our Liberty only; a pulse on the inputs named
(1 ns) first sets the state it starts from, the arc's input rises 2 ns after the pulse
began and falls 2 ns later. Leakage of each state the cell can hold (inputs and outputs), reached
by a DC sweep from inputs that set the state to the state's own inputs.
TEL cycle: all rails low (precharge), the first rail of a pair rises 0.3 ns into the cycle and
the other 200 ps later (evaluation), all high (post-evaluation), all fall at
1.3 ns; 2 ns a cycle, a cycle of the previous rail order then one of the order
(the latch starting in the state the previous order sets), figures of the second, each output checked
to hold the decoded value at the end of evaluation.
Supply energy per TEL cycle: the copy's supply over that cycle.
Arc delay ratio: the largest of ours over the kit netlist's delay, over both output edges of every
arc the kit netlist has (`-`: its output does not follow that input).

![layout](setro_tel2s_1.png)

| figure | corner | ours | same | ours / same |
| --- | --- | ---: | ---: | ---: |
| area (um2) | - | 19.9584 | 29.0304 | 0.688 |
| delay, D rise to Q rise (ps) | typ | 83.29 | 107.74 | 0.773 |
| output slew, D to Q, Q rise (20-80 %) (ps) | typ | 36.14 | 41.86 | 0.863 |
| delay, DN rise to Q fall (ps) | typ | 134.03 | 168.35 | 0.796 |
| output slew, DN to Q, Q fall (20-80 %) (ps) | typ | 34.35 | 43.83 | 0.784 |
| leakage, mean over the 6 states (pW) | typ | 277.60 | 387.35 | 0.717 |
| supply energy per TEL cycle, DN before D, after DN before D (fJ) | typ | 13.32 | 15.87 | 0.839 |
| supply energy per TEL cycle, DN before D, after D before DN (fJ) | typ | 24.19 | 29.62 | 0.817 |
| supply energy per TEL cycle, D before DN, after DN before D (fJ) | typ | 25.60 | 31.03 | 0.825 |
| supply energy per TEL cycle, D before DN, after D before DN (fJ) | typ | 13.35 | 15.87 | 0.841 |
| supply energy per TEL cycle, mean over the 4 cycles (fJ) | typ | 19.11 | 23.10 | 0.828 |
| delay, D rise to Q rise (ps) | slow | 129.31 | 169.75 | 0.762 |
| output slew, D to Q, Q rise (20-80 %) (ps) | slow | 53.72 | 63.12 | 0.851 |
| delay, DN rise to Q fall (ps) | slow | 210.58 | 267.56 | 0.787 |
| output slew, DN to Q, Q fall (20-80 %) (ps) | slow | 55.39 | 69.75 | 0.794 |
| leakage, mean over the 6 states (pW) | slow | 1053.14 | 1797.16 | 0.586 |
| supply energy per TEL cycle, DN before D, after DN before D (fJ) | slow | 10.59 | 12.68 | 0.835 |
| supply energy per TEL cycle, DN before D, after D before DN (fJ) | slow | 19.27 | 23.54 | 0.819 |
| supply energy per TEL cycle, D before DN, after DN before D (fJ) | slow | 20.42 | 24.68 | 0.827 |
| supply energy per TEL cycle, D before DN, after D before DN (fJ) | slow | 10.62 | 12.68 | 0.837 |
| supply energy per TEL cycle, mean over the 4 cycles (fJ) | slow | 15.22 | 18.40 | 0.828 |
| arc delay, ours / kit netlist, max over its arcs and edges | typ |  |  | 0.796 |
| arc delay, ours / kit netlist, max over its arcs and edges | slow |  |  | 0.787 |

Typical corner: mos_tt, 1.20 V, 27 C. Slow corner: mos_ss, 1.08 V, 125 C.
