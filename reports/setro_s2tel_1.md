# setro_s2tel_1 beside the same function in kit cells: 2 sg13g2_mux2_1 + 2 sg13g2_and2_1 (the SC-DDPL paper, Fig. 6)

Run: `python3 scripts/report.py setro_s2tel_1` on commit 8bdea77c3969.

Ours and the kit netlists are extracted alike and
measured by one bench (ngspice, 18.6 ps input ramp, 1 fF on every output; at each corner
the arcs, the TEL cycles and the leakage each one deck holding every netlist):

- **ours**: `build/views/setro_s2tel_1/setro_s2tel_1.pex.spice`, Magic's parasitic netlist (cthresh 0,
  rthresh 0) of `cells/setro_s2tel_1/setro_s2tel_1.mag`, written by `tclsh setro.tcl views setro_s2tel_1`.
- **fig6**: the same function in kit cells: 2 sg13g2_mux2_1 + 2 sg13g2_and2_1 (the SC-DDPL paper, Fig. 6): `build/views/kit/sg13g2_and2_1/sg13g2_and2_1.pex.spice`, `build/views/kit/sg13g2_mux2_1/sg13g2_mux2_1.pex.spice`,
  each kit cell read from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds` and extracted by the same Magic
  script, written by `tclsh setro.tcl views -kit sg13g2_and2_1`, `tclsh setro.tcl views -kit sg13g2_mux2_1`.
  Instances: sg13g2_mux2_1 (S=A, A1=CK, A0=CKD, X=m1); sg13g2_and2_1 (A=CK, B=m1, X=Y); sg13g2_mux2_1 (S=A, A1=CKD, A0=CK, X=m2); sg13g2_and2_1 (A=CK, B=m2, X=YN).

Arcs (side inputs held, from the `when` of lib/setro_typ_1p20V_27C.lib): CK -> Y at A=1, CKD=0; CKD -> Y at A=0, CK=1; CK -> YN at A=0, CKD=0; CKD -> YN at A=1, CK=1.

Area is the LEF SIZE (ours: the cell's LEF; a kit netlist: the sum of its kit cells' LEF SIZEs).
TEL cycle: CK and CKD low (precharge, every output low), CK rises 0.3 ns into the cycle
and CKD 200 ps later (evaluation), both high (post-evaluation), both fall at 1.3 ns;
the data inputs hold the datum, changed 0.1 ns into a cycle; 2 ns a cycle,
a cycle of the previous datum then one of the datum, figures of the second.
Supply energy per TEL cycle: the copy's supply over that cycle. Output rail gap: the late output
rail's 50 % rise after the early one's, against the 200 ps CK-to-CKD gap; t_eval loss is
the largest |200 ps - gap| over the cycles.
Rail delay match: per datum, |CK rise to the first rail's rise - CKD rise to the second rail's
rise|, from the arc rows (no ratio: a difference); the largest over the data is the goal's figure.
Timing checks (setup, hold): our Liberty's first table point (18.6 ps on both pins), typ and slow,
read, not measured by this bench: the kit netlists have no such figure.
Arc delay ratio: the largest of ours over the kit netlist's delay, over both output edges of every
arc the kit netlist has (`-`: its output does not follow that input).

![layout](setro_s2tel_1.png)

| figure | corner | ours | fig6 | ours / fig6 |
| --- | --- | ---: | ---: | ---: |
| area (um2) | - | 23.5872 | 54.4320 | 0.433 |
| delay, CK rise to Y rise (ps) | typ | 69.09 | 183.25 | 0.377 |
| delay, CK fall to Y fall (ps) | typ | 73.91 | 61.06 | 1.210 |
| output slew, CK to Y, Y rise (20-80 %) (ps) | typ | 18.81 | 21.75 | 0.865 |
| output slew, CK to Y, Y fall (20-80 %) (ps) | typ | 22.96 | 16.83 | 1.364 |
| delay, CKD rise to Y rise (ps) | typ | 69.94 | 180.02 | 0.388 |
| delay, CKD fall to Y fall (ps) | typ | 197.85 | 204.07 | 0.970 |
| output slew, CKD to Y, Y rise (20-80 %) (ps) | typ | 21.60 | 21.79 | 0.992 |
| output slew, CKD to Y, Y fall (20-80 %) (ps) | typ | 51.79 | 17.83 | 2.904 |
| delay, CK rise to YN rise (ps) | typ | 69.99 | 180.97 | 0.387 |
| delay, CK fall to YN fall (ps) | typ | 75.15 | 61.05 | 1.231 |
| output slew, CK to YN, YN rise (20-80 %) (ps) | typ | 18.77 | 21.76 | 0.862 |
| output slew, CK to YN, YN fall (20-80 %) (ps) | typ | 23.18 | 16.84 | 1.377 |
| delay, CKD rise to YN rise (ps) | typ | 69.16 | 183.79 | 0.376 |
| delay, CKD fall to YN fall (ps) | typ | 206.33 | 211.37 | 0.976 |
| output slew, CKD to YN, YN rise (20-80 %) (ps) | typ | 21.00 | 21.78 | 0.964 |
| output slew, CKD to YN, YN fall (20-80 %) (ps) | typ | 52.47 | 17.83 | 2.943 |
| rail delay match, A=0: CK rise to YN rise vs CKD rise to Y rise (ps) | typ | 0.05 | 0.96 | - |
| rail delay match, A=1: CK rise to Y rise vs CKD rise to YN rise (ps) | typ | 0.07 | 0.55 | - |
| rail delay match, max over data (ps) | typ | 0.07 | 0.96 | - |
| setup, A rise before CK rise (our Liberty, first point) (ps) | typ | -11.00 | - | - |
| setup, A fall before CK rise (our Liberty, first point) (ps) | typ | 19.00 | - | - |
| hold, A rise after CK fall (our Liberty, first point) (ps) | typ | -14.00 | - | - |
| hold, A fall after CK fall (our Liberty, first point) (ps) | typ | 10.00 | - | - |
| leakage, mean over the 8 input states (pW) | typ | 242.22 | 689.17 | 0.351 |
| supply energy per TEL cycle, A=0, after A=0 (fJ) | typ | 31.86 | 82.25 | 0.387 |
| supply energy per TEL cycle, A=0, after A=1 (fJ) | typ | 38.80 | 98.94 | 0.392 |
| supply energy per TEL cycle, A=1, after A=0 (fJ) | typ | 32.80 | 84.49 | 0.388 |
| supply energy per TEL cycle, A=1, after A=1 (fJ) | typ | 31.84 | 83.00 | 0.384 |
| supply energy per TEL cycle, mean over the 4 cycles (fJ) | typ | 33.82 | 87.17 | 0.388 |
| output rail gap Y/YN, A=0, after A=0 (ps) | typ | 201.75 | 195.74 | 1.031 |
| output rail gap Y/YN, A=0, after A=1 (ps) | typ | 202.35 | 195.62 | 1.034 |
| output rail gap Y/YN, A=1, after A=0 (ps) | typ | 202.13 | 196.74 | 1.027 |
| output rail gap Y/YN, A=1, after A=1 (ps) | typ | 201.68 | 196.69 | 1.025 |
| t_eval loss, max over data (ps) | typ | 2.35 | 4.38 | 0.537 |
| delay, CK rise to Y rise (ps) | slow | 107.86 | 294.55 | 0.366 |
| delay, CK fall to Y fall (ps) | slow | 113.58 | 92.48 | 1.228 |
| output slew, CK to Y, Y rise (20-80 %) (ps) | slow | 29.32 | 34.21 | 0.857 |
| output slew, CK to Y, Y fall (20-80 %) (ps) | slow | 37.39 | 26.76 | 1.397 |
| delay, CKD rise to Y rise (ps) | slow | 111.09 | 289.29 | 0.384 |
| delay, CKD fall to Y fall (ps) | slow | 322.43 | 319.17 | 1.010 |
| output slew, CKD to Y, Y rise (20-80 %) (ps) | slow | 34.10 | 34.19 | 0.997 |
| output slew, CKD to Y, Y fall (20-80 %) (ps) | slow | 84.94 | 28.28 | 3.004 |
| delay, CK rise to YN rise (ps) | slow | 108.72 | 290.67 | 0.374 |
| delay, CK fall to YN fall (ps) | slow | 115.58 | 92.45 | 1.250 |
| output slew, CK to YN, YN rise (20-80 %) (ps) | slow | 29.14 | 34.21 | 0.852 |
| output slew, CK to YN, YN fall (20-80 %) (ps) | slow | 37.66 | 26.76 | 1.407 |
| delay, CKD rise to YN rise (ps) | slow | 109.70 | 296.12 | 0.370 |
| delay, CKD fall to YN fall (ps) | slow | 337.20 | 331.69 | 1.017 |
| output slew, CKD to YN, YN rise (20-80 %) (ps) | slow | 33.11 | 34.22 | 0.967 |
| output slew, CKD to YN, YN fall (20-80 %) (ps) | slow | 86.12 | 28.29 | 3.044 |
| rail delay match, A=0: CK rise to YN rise vs CKD rise to Y rise (ps) | slow | 2.38 | 1.38 | - |
| rail delay match, A=1: CK rise to Y rise vs CKD rise to YN rise (ps) | slow | 1.84 | 1.56 | - |
| rail delay match, max over data (ps) | slow | 2.38 | 1.56 | - |
| setup, A rise before CK rise (our Liberty, first point) (ps) | slow | -17.00 | - | - |
| setup, A fall before CK rise (our Liberty, first point) (ps) | slow | 32.00 | - | - |
| hold, A rise after CK fall (our Liberty, first point) (ps) | slow | -20.00 | - | - |
| hold, A fall after CK fall (our Liberty, first point) (ps) | slow | 18.00 | - | - |
| leakage, mean over the 8 input states (pW) | slow | 1293.21 | 3386.48 | 0.382 |
| supply energy per TEL cycle, A=0, after A=0 (fJ) | slow | 25.81 | 66.04 | 0.391 |
| supply energy per TEL cycle, A=0, after A=1 (fJ) | slow | 31.37 | 79.24 | 0.396 |
| supply energy per TEL cycle, A=1, after A=0 (fJ) | slow | 26.71 | 68.12 | 0.392 |
| supply energy per TEL cycle, A=1, after A=1 (fJ) | slow | 25.79 | 66.68 | 0.387 |
| supply energy per TEL cycle, mean over the 4 cycles (fJ) | slow | 27.42 | 70.02 | 0.392 |
| output rail gap Y/YN, A=0, after A=0 (ps) | slow | 205.82 | 193.00 | 1.066 |
| output rail gap Y/YN, A=0, after A=1 (ps) | slow | 207.19 | 192.01 | 1.079 |
| output rail gap Y/YN, A=1, after A=0 (ps) | slow | 205.99 | 194.99 | 1.056 |
| output rail gap Y/YN, A=1, after A=1 (ps) | slow | 205.06 | 194.49 | 1.054 |
| t_eval loss, max over data (ps) | slow | 7.19 | 7.99 | 0.900 |
| arc delay, ours / kit netlist, max over its arcs and edges | typ |  |  | 1.231 |
| arc delay, ours / kit netlist, max over its arcs and edges | slow |  |  | 1.250 |

Typical corner: mos_tt, 1.20 V, 27 C. Slow corner: mos_ss, 1.08 V, 125 C.
