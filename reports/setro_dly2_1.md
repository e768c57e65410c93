# setro_dly2_1 beside sg13g2_dlygate4sd2_1

Run: `python3 scripts/report.py setro_dly2_1` on commit 8bdea77c3969.

Ours and the kit netlists are extracted alike and
measured by one bench (ngspice, 18.6 ps input ramp, 1 fF on every output; at each corner
the arcs and the leakage each one deck holding every netlist):

- **ours**: `build/views/setro_dly2_1/setro_dly2_1.pex.spice`, Magic's parasitic netlist (cthresh 0,
  rthresh 0) of `cells/setro_dly2_1/setro_dly2_1.mag`, written by `tclsh setro.tcl views setro_dly2_1`.
- **kit extracted**: the kit cell sg13g2_dlygate4sd2_1: `build/views/kit/sg13g2_dlygate4sd2_1/sg13g2_dlygate4sd2_1.pex.spice`,
  each kit cell read from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds` and extracted by the same Magic
  script, written by `tclsh setro.tcl views -kit sg13g2_dlygate4sd2_1`.
- **kit Liberty** (reference only, not like for like): the first table point
  (18.6 ps, 1 fF) of the kit's `sg13g2_stdcell_typ_1p20V_25C.lib` (25 C, against our 27 C) and
  `sg13g2_stdcell_slow_1p08V_125C.lib`; its internal power is not the supply energy measured here,
  so energy is left out.

Arcs (side inputs held, from the `when` of lib/setro_typ_1p20V_27C.lib): A -> Y.

Area is the LEF SIZE (ours: the cell's LEF; a kit netlist: the sum of its kit cells' LEF SIZEs).
Supply energy per input edge: the copy's supply over that edge's phase
(5 ns, leakage and load included).
Delay per area is the mean of the rise and fall delays over the area, ours over the extracted kit cell.
Arc delay ratio: the largest of ours over the kit netlist's delay, over both output edges of every
arc the kit netlist has (`-`: its output does not follow that input).

![layout](setro_dly2_1.png)

| figure | corner | ours | kit extracted | ours / kit | kit Liberty |
| --- | --- | ---: | ---: | ---: | ---: |
| area (um2) | - | 12.7008 | 14.5152 | 0.875 | - |
| delay, A rise to Y rise (ps) | typ | 235.40 | 195.67 | 1.203 | 167.03 |
| delay, A fall to Y fall (ps) | typ | 236.94 | 226.58 | 1.046 | 189.47 |
| output slew, A to Y, Y rise (20-80 %) (ps) | typ | 28.44 | 22.65 | 1.256 | 18.89 |
| output slew, A to Y, Y fall (20-80 %) (ps) | typ | 31.27 | 23.77 | 1.315 | 19.86 |
| supply energy, A to Y, per A rise (fJ) | typ | 13.42 | 17.84 | 0.752 | - |
| supply energy, A to Y, per A fall (fJ) | typ | 15.09 | 19.52 | 0.773 | - |
| leakage, A=0 (pW) | typ | 182.35 | 198.19 | 0.920 | 198.55 |
| leakage, A=1 (pW) | typ | 158.80 | 164.44 | 0.966 | 178.59 |
| leakage, mean over the 2 input states (pW) | typ | 170.57 | 181.32 | 0.941 | 188.57 |
| delay, A rise to Y rise (ps) | slow | 374.71 | 306.33 | 1.223 | 257.40 |
| delay, A fall to Y fall (ps) | slow | 375.40 | 353.92 | 1.061 | 292.84 |
| output slew, A to Y, Y rise (20-80 %) (ps) | slow | 46.01 | 35.92 | 1.281 | 29.99 |
| output slew, A to Y, Y fall (20-80 %) (ps) | slow | 49.50 | 37.35 | 1.325 | 31.21 |
| supply energy, A to Y, per A rise (fJ) | slow | 10.71 | 14.21 | 0.754 | - |
| supply energy, A to Y, per A fall (fJ) | slow | 12.00 | 15.52 | 0.773 | - |
| leakage, A=0 (pW) | slow | 887.36 | 1065.78 | 0.833 | 1075.13 |
| leakage, A=1 (pW) | slow | 765.13 | 829.25 | 0.923 | 840.62 |
| leakage, mean over the 2 input states (pW) | slow | 826.24 | 947.51 | 0.872 | 957.88 |
| arc delay, ours / kit netlist, max over its arcs and edges | typ |  |  | 1.203 |  |
| arc delay, ours / kit netlist, max over its arcs and edges | slow |  |  | 1.223 |  |
| delay per area, ours / kit extracted | typ |  |  | 1.278 |  |
| delay per area, ours / kit extracted | slow |  |  | 1.298 |  |

Typical corner: mos_tt, 1.20 V, 27 C. Slow corner: mos_ss, 1.08 V, 125 C.
