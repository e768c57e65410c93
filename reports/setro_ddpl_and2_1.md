# setro_ddpl_and2_1 beside sc_ddpl and wddl

Run: `python3 scripts/report.py setro_ddpl_and2_1` on commit 8bdea77c3969.

Ours and the kit netlists are extracted alike and
measured by one bench (ngspice, 18.6 ps input ramp, 1 fF on every output; at each corner
the arcs, the TEL cycles and the leakage each one deck holding every netlist):

- **ours**: `build/views/setro_ddpl_and2_1/setro_ddpl_and2_1.pex.spice`, Magic's parasitic netlist (cthresh 0,
  rthresh 0) of `cells/setro_ddpl_and2_1/setro_ddpl_and2_1.mag`, written by `tclsh setro.tcl views setro_ddpl_and2_1`.
- **sc_ddpl**: the same netlist in kit cells: 4 sg13g2_nand2_1 + 2 sg13g2_nand3_1: `build/views/kit/sg13g2_nand2_1/sg13g2_nand2_1.pex.spice`, `build/views/kit/sg13g2_nand3_1/sg13g2_nand3_1.pex.spice`,
  each kit cell read from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds` and extracted by the same Magic
  script, written by `tclsh setro.tcl views -kit sg13g2_nand2_1`, `tclsh setro.tcl views -kit sg13g2_nand3_1`.
  Instances: sg13g2_nand2_1 (A=A, B=B, Y=n1); sg13g2_nand2_1 (A=AN, B=BN, Y=n2); sg13g2_nand2_1 (A=AN, B=B, Y=n3); sg13g2_nand2_1 (A=A, B=BN, Y=n4); sg13g2_nand3_1 (A=n1, B=VDD, C=VDD, Y=Y); sg13g2_nand3_1 (A=n2, B=n3, C=n4, Y=YN).
- **wddl**: WDDL in kit cells: sg13g2_and2_1 + sg13g2_or2_1: `build/views/kit/sg13g2_and2_1/sg13g2_and2_1.pex.spice`, `build/views/kit/sg13g2_or2_1/sg13g2_or2_1.pex.spice`,
  each kit cell read from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds` and extracted by the same Magic
  script, written by `tclsh setro.tcl views -kit sg13g2_and2_1`, `tclsh setro.tcl views -kit sg13g2_or2_1`.
  Instances: sg13g2_and2_1 (A=A, B=B, X=Y); sg13g2_or2_1 (A=AN, B=BN, X=YN).

Arcs (side inputs held, from the `when` of lib/setro_typ_1p20V_27C.lib): A -> Y at AN=0, B=1, BN=0; B -> Y at A=1, AN=0, BN=0; A -> YN at AN=0, B=0, BN=1; AN -> YN at A=0, B=0, BN=1; B -> YN at A=0, AN=1, BN=0; BN -> YN at A=0, AN=1, B=0.

Area is the LEF SIZE (ours: the cell's LEF; a kit netlist: the sum of its kit cells' LEF SIZEs).
TEL cycle: all rails low (precharge), the datum rails rise 0.3 ns into the cycle and
the complement rails 200 ps later (evaluation), all high (post-evaluation), all fall at
1.3 ns; 2 ns a cycle, 2 cycles of the same datum, figures of the last.
Supply energy per TEL cycle: the copy's supply over that cycle. Output rail gap: the late output
rail's 50 % rise after the early one's, against the 200 ps input gap; t_eval loss is
the largest |200 ps - gap| over the data.
Arc delay ratio: the largest of ours over the kit netlist's delay, over both output edges of every
arc the kit netlist has (`-`: its output does not follow that input).

![layout](setro_ddpl_and2_1.png)

| figure | corner | ours | sc_ddpl | ours / sc_ddpl | wddl | ours / wddl |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| area (um2) | - | 32.6592 | 47.1744 | 0.692 | 18.1440 | 1.800 |
| delay, A rise to Y rise (ps) | typ | 65.04 | 79.34 | 0.820 | 72.14 | 0.901 |
| delay, A fall to Y fall (ps) | typ | 127.57 | 85.88 | 1.486 | 61.32 | 2.081 |
| output slew, A to Y, Y rise (20-80 %) (ps) | typ | 24.86 | 27.59 | 0.901 | 21.46 | 1.158 |
| output slew, A to Y, Y fall (20-80 %) (ps) | typ | 54.80 | 43.81 | 1.251 | 16.85 | 3.252 |
| delay, B rise to Y rise (ps) | typ | 70.54 | 83.71 | 0.843 | 78.10 | 0.903 |
| delay, B fall to Y fall (ps) | typ | 143.05 | 89.68 | 1.595 | 67.27 | 2.127 |
| output slew, B to Y, Y rise (20-80 %) (ps) | typ | 24.85 | 27.58 | 0.901 | 21.46 | 1.158 |
| output slew, B to Y, Y fall (20-80 %) (ps) | typ | 55.84 | 44.14 | 1.265 | 17.44 | 3.202 |
| delay, A rise to YN rise (ps) | typ | 75.83 | 84.94 | 0.893 | - | - |
| delay, A fall to YN fall (ps) | typ | 151.93 | 96.87 | 1.568 | - | - |
| output slew, A to YN, YN rise (20-80 %) (ps) | typ | 31.56 | 33.45 | 0.944 | - | - |
| output slew, A to YN, YN fall (20-80 %) (ps) | typ | 55.62 | 44.37 | 1.254 | - | - |
| delay, AN rise to YN rise (ps) | typ | 66.52 | 79.21 | 0.840 | - | - |
| delay, AN fall to YN fall (ps) | typ | 130.21 | 86.01 | 1.514 | - | - |
| output slew, AN to YN, YN rise (20-80 %) (ps) | typ | 25.13 | 27.57 | 0.912 | - | - |
| output slew, AN to YN, YN fall (20-80 %) (ps) | typ | 56.05 | 44.33 | 1.264 | - | - |
| delay, B rise to YN rise (ps) | typ | 71.95 | 87.76 | 0.820 | - | - |
| delay, B fall to YN fall (ps) | typ | 150.30 | 98.70 | 1.523 | - | - |
| output slew, B to YN, YN rise (20-80 %) (ps) | typ | 27.74 | 30.80 | 0.901 | - | - |
| output slew, B to YN, YN fall (20-80 %) (ps) | typ | 56.15 | 44.87 | 1.251 | - | - |
| delay, BN rise to YN rise (ps) | typ | 71.00 | 83.57 | 0.850 | - | - |
| delay, BN fall to YN fall (ps) | typ | 144.12 | 89.60 | 1.608 | - | - |
| output slew, BN to YN, YN rise (20-80 %) (ps) | typ | 25.16 | 27.58 | 0.912 | - | - |
| output slew, BN to YN, YN fall (20-80 %) (ps) | typ | 56.99 | 44.65 | 1.276 | - | - |
| leakage, mean over the 16 input states (pW) | typ | 403.11 | 625.09 | 0.645 | 221.15 | 1.823 |
| supply energy per TEL cycle, A=0 B=0 (fJ) | typ | 52.10 | 64.95 | 0.802 | 33.87 | 1.538 |
| supply energy per TEL cycle, A=0 B=1 (fJ) | typ | 53.10 | 66.10 | 0.803 | 34.39 | 1.544 |
| supply energy per TEL cycle, A=1 B=0 (fJ) | typ | 53.33 | 65.88 | 0.810 | 33.07 | 1.613 |
| supply energy per TEL cycle, A=1 B=1 (fJ) | typ | 53.48 | 67.33 | 0.794 | 33.86 | 1.579 |
| supply energy per TEL cycle, mean over the 4 data (fJ) | typ | 53.00 | 66.06 | 0.802 | 33.80 | 1.568 |
| output rail gap Y/YN, A=0 B=0 (ps) | typ | 199.42 | 200.22 | 0.996 | 238.19 | 0.837 |
| output rail gap Y/YN, A=0 B=1 (ps) | typ | 190.69 | 188.67 | 1.011 | 211.79 | 0.900 |
| output rail gap Y/YN, A=1 B=0 (ps) | typ | 183.66 | 190.13 | 0.966 | 220.87 | 0.832 |
| output rail gap Y/YN, A=1 B=1 (ps) | typ | 182.94 | 180.41 | 1.014 | 161.85 | 1.130 |
| t_eval loss, max over data (ps) | typ | 17.06 | 19.59 | 0.871 | 38.19 | 0.447 |
| delay, A rise to Y rise (ps) | slow | 101.07 | 125.51 | 0.805 | 114.16 | 0.885 |
| delay, A fall to Y fall (ps) | slow | 203.03 | 133.89 | 1.516 | 92.84 | 2.187 |
| output slew, A to Y, Y rise (20-80 %) (ps) | slow | 38.97 | 43.39 | 0.898 | 33.73 | 1.155 |
| output slew, A to Y, Y fall (20-80 %) (ps) | slow | 90.55 | 72.12 | 1.255 | 26.79 | 3.380 |
| delay, B rise to Y rise (ps) | slow | 109.24 | 131.62 | 0.830 | 123.10 | 0.887 |
| delay, B fall to Y fall (ps) | slow | 225.99 | 139.24 | 1.623 | 101.66 | 2.223 |
| output slew, B to Y, Y rise (20-80 %) (ps) | slow | 38.96 | 43.39 | 0.898 | 33.71 | 1.156 |
| output slew, B to Y, Y fall (20-80 %) (ps) | slow | 91.99 | 72.58 | 1.267 | 27.67 | 3.324 |
| delay, A rise to YN rise (ps) | slow | 118.41 | 133.62 | 0.886 | - | - |
| delay, A fall to YN fall (ps) | slow | 243.71 | 151.45 | 1.609 | - | - |
| output slew, A to YN, YN rise (20-80 %) (ps) | slow | 48.20 | 51.06 | 0.944 | - | - |
| output slew, A to YN, YN fall (20-80 %) (ps) | slow | 92.32 | 73.12 | 1.263 | - | - |
| delay, AN rise to YN rise (ps) | slow | 103.61 | 125.32 | 0.827 | - | - |
| delay, AN fall to YN fall (ps) | slow | 207.54 | 134.22 | 1.546 | - | - |
| output slew, AN to YN, YN rise (20-80 %) (ps) | slow | 39.47 | 43.35 | 0.910 | - | - |
| output slew, AN to YN, YN fall (20-80 %) (ps) | slow | 92.68 | 73.06 | 1.269 | - | - |
| delay, B rise to YN rise (ps) | slow | 111.17 | 137.67 | 0.808 | - | - |
| delay, B fall to YN fall (ps) | slow | 238.64 | 153.89 | 1.551 | - | - |
| output slew, B to YN, YN rise (20-80 %) (ps) | slow | 42.84 | 47.54 | 0.901 | - | - |
| output slew, B to YN, YN fall (20-80 %) (ps) | slow | 92.98 | 73.80 | 1.260 | - | - |
| delay, BN rise to YN rise (ps) | slow | 110.04 | 131.43 | 0.837 | - | - |
| delay, BN fall to YN fall (ps) | slow | 227.90 | 139.25 | 1.637 | - | - |
| output slew, BN to YN, YN rise (20-80 %) (ps) | slow | 39.50 | 43.39 | 0.910 | - | - |
| output slew, BN to YN, YN fall (20-80 %) (ps) | slow | 94.03 | 73.53 | 1.279 | - | - |
| leakage, mean over the 16 input states (pW) | slow | 2049.68 | 3104.09 | 0.660 | 1141.33 | 1.796 |
| supply energy per TEL cycle, A=0 B=0 (fJ) | slow | 42.71 | 53.08 | 0.805 | 27.52 | 1.552 |
| supply energy per TEL cycle, A=0 B=1 (fJ) | slow | 43.58 | 54.12 | 0.805 | 27.77 | 1.569 |
| supply energy per TEL cycle, A=1 B=0 (fJ) | slow | 43.86 | 53.97 | 0.813 | 26.80 | 1.637 |
| supply energy per TEL cycle, A=1 B=1 (fJ) | slow | 43.72 | 54.85 | 0.797 | 27.50 | 1.590 |
| supply energy per TEL cycle, mean over the 4 data (fJ) | slow | 43.47 | 54.01 | 0.805 | 27.40 | 1.586 |
| output rail gap Y/YN, A=0 B=0 (ps) | slow | 199.18 | 200.38 | 0.994 | 264.11 | 0.754 |
| output rail gap Y/YN, A=0 B=1 (ps) | slow | 185.97 | 182.52 | 1.019 | 220.43 | 0.844 |
| output rail gap Y/YN, A=1 B=0 (ps) | slow | 173.08 | 184.30 | 0.939 | 234.45 | 0.738 |
| output rail gap Y/YN, A=1 B=1 (ps) | slow | 172.72 | 168.24 | 1.027 | 135.96 | 1.270 |
| t_eval loss, max over data (ps) | slow | 27.28 | 31.76 | 0.859 | 64.11 | 0.426 |
| arc delay, ours / kit netlist, max over its arcs and edges | typ |  |  | 1.608 |  | 2.127 |
| arc delay, ours / kit netlist, max over its arcs and edges | slow |  |  | 1.637 |  | 2.223 |

Typical corner: mos_tt, 1.20 V, 27 C. Slow corner: mos_ss, 1.08 V, 125 C.
