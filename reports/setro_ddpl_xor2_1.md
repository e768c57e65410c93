# setro_ddpl_xor2_1 beside sc_ddpl and wddl

Run: `python3 scripts/report.py setro_ddpl_xor2_1` on commit 8bdea77c3969.

Ours and the kit netlists are extracted alike and
measured by one bench (ngspice, 18.6 ps input ramp, 1 fF on every output; at each corner
the arcs, the TEL cycles and the leakage each one deck holding every netlist):

- **ours**: `build/views/setro_ddpl_xor2_1/setro_ddpl_xor2_1.pex.spice`, Magic's parasitic netlist (cthresh 0,
  rthresh 0) of `cells/setro_ddpl_xor2_1/setro_ddpl_xor2_1.mag`, written by `tclsh setro.tcl views setro_ddpl_xor2_1`.
- **sc_ddpl**: the same netlist in kit cells: 6 sg13g2_nand2_1 (the SC-DDPL paper, Fig. 5c): `build/views/kit/sg13g2_nand2_1/sg13g2_nand2_1.pex.spice`,
  each kit cell read from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds` and extracted by the same Magic
  script, written by `tclsh setro.tcl views -kit sg13g2_nand2_1`.
  Instances: sg13g2_nand2_1 (A=A, B=BN, Y=m1); sg13g2_nand2_1 (A=AN, B=B, Y=m2); sg13g2_nand2_1 (A=A, B=B, Y=m3); sg13g2_nand2_1 (A=AN, B=BN, Y=m4); sg13g2_nand2_1 (A=m1, B=m2, Y=Y); sg13g2_nand2_1 (A=m3, B=m4, Y=YN).
- **wddl**: WDDL in kit cells: 2 sg13g2_a22oi_1 + 2 sg13g2_inv_1: `build/views/kit/sg13g2_a22oi_1/sg13g2_a22oi_1.pex.spice`, `build/views/kit/sg13g2_inv_1/sg13g2_inv_1.pex.spice`,
  each kit cell read from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds` and extracted by the same Magic
  script, written by `tclsh setro.tcl views -kit sg13g2_a22oi_1`, `tclsh setro.tcl views -kit sg13g2_inv_1`.
  Instances: sg13g2_a22oi_1 (A1=A, A2=BN, B1=AN, B2=B, Y=yb); sg13g2_inv_1 (A=yb, Y=Y); sg13g2_a22oi_1 (A1=A, A2=B, B1=AN, B2=BN, Y=ynb); sg13g2_inv_1 (A=ynb, Y=YN).

Arcs (side inputs held, from the `when` of lib/setro_typ_1p20V_27C.lib): A -> Y at AN=0, B=0, BN=1; AN -> Y at A=0, B=1, BN=0; B -> Y at A=0, AN=1, BN=0; BN -> Y at A=1, AN=0, B=0; A -> YN at AN=0, B=1, BN=0; AN -> YN at A=0, B=0, BN=1; B -> YN at A=1, AN=0, BN=0; BN -> YN at A=0, AN=1, B=0.

Area is the LEF SIZE (ours: the cell's LEF; a kit netlist: the sum of its kit cells' LEF SIZEs).
TEL cycle: all rails low (precharge), the datum rails rise 0.3 ns into the cycle and
the complement rails 200 ps later (evaluation), all high (post-evaluation), all fall at
1.3 ns; 2 ns a cycle, 2 cycles of the same datum, figures of the last.
Supply energy per TEL cycle: the copy's supply over that cycle. Output rail gap: the late output
rail's 50 % rise after the early one's, against the 200 ps input gap; t_eval loss is
the largest |200 ps - gap| over the data.
Arc delay ratio: the largest of ours over the kit netlist's delay, over both output edges of every
arc the kit netlist has (`-`: its output does not follow that input).

![layout](setro_ddpl_xor2_1.png)

| figure | corner | ours | sc_ddpl | ours / sc_ddpl | wddl | ours / wddl |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| area (um2) | - | 30.8448 | 43.5456 | 0.708 | 32.6592 | 0.944 |
| delay, A rise to Y rise (ps) | typ | 60.53 | 75.18 | 0.805 | 95.33 | 0.635 |
| delay, A fall to Y fall (ps) | typ | 104.84 | 69.00 | 1.519 | 92.60 | 1.132 |
| output slew, A to Y, Y rise (20-80 %) (ps) | typ | 21.47 | 23.76 | 0.904 | 23.33 | 0.921 |
| output slew, A to Y, Y fall (20-80 %) (ps) | typ | 40.70 | 26.15 | 1.556 | 21.03 | 1.935 |
| delay, AN rise to Y rise (ps) | typ | 67.02 | 79.26 | 0.846 | 79.28 | 0.845 |
| delay, AN fall to Y fall (ps) | typ | 116.92 | 73.53 | 1.590 | 82.33 | 1.420 |
| output slew, AN to Y, Y rise (20-80 %) (ps) | typ | 24.27 | 26.52 | 0.915 | 21.26 | 1.142 |
| output slew, AN to Y, Y fall (20-80 %) (ps) | typ | 39.35 | 25.17 | 1.563 | 20.23 | 1.945 |
| delay, B rise to Y rise (ps) | typ | 71.67 | 83.59 | 0.857 | 74.98 | 0.956 |
| delay, B fall to Y fall (ps) | typ | 129.16 | 77.57 | 1.665 | 75.99 | 1.700 |
| output slew, B to Y, Y rise (20-80 %) (ps) | typ | 24.25 | 26.53 | 0.914 | 21.26 | 1.141 |
| output slew, B to Y, Y fall (20-80 %) (ps) | typ | 39.98 | 25.43 | 1.572 | 19.50 | 2.050 |
| delay, BN rise to Y rise (ps) | typ | 65.15 | 79.53 | 0.819 | 97.46 | 0.668 |
| delay, BN fall to Y fall (ps) | typ | 117.00 | 73.00 | 1.603 | 97.10 | 1.205 |
| output slew, BN to Y, Y rise (20-80 %) (ps) | typ | 21.49 | 23.74 | 0.905 | 23.33 | 0.921 |
| output slew, BN to Y, Y fall (20-80 %) (ps) | typ | 41.77 | 26.60 | 1.570 | 21.74 | 1.922 |
| delay, A rise to YN rise (ps) | typ | 63.26 | 75.18 | 0.842 | 95.33 | 0.664 |
| delay, A fall to YN fall (ps) | typ | 109.28 | 69.00 | 1.584 | 92.60 | 1.180 |
| output slew, A to YN, YN rise (20-80 %) (ps) | typ | 20.60 | 23.76 | 0.867 | 23.33 | 0.883 |
| output slew, A to YN, YN fall (20-80 %) (ps) | typ | 38.88 | 26.15 | 1.487 | 21.03 | 1.849 |
| delay, AN rise to YN rise (ps) | typ | 59.14 | 79.26 | 0.746 | 79.28 | 0.746 |
| delay, AN fall to YN fall (ps) | typ | 102.62 | 73.53 | 1.396 | 82.33 | 1.247 |
| output slew, AN to YN, YN rise (20-80 %) (ps) | typ | 22.03 | 26.52 | 0.831 | 21.26 | 1.036 |
| output slew, AN to YN, YN fall (20-80 %) (ps) | typ | 35.41 | 25.17 | 1.407 | 20.23 | 1.751 |
| delay, B rise to YN rise (ps) | typ | 66.92 | 79.53 | 0.841 | 97.46 | 0.687 |
| delay, B fall to YN fall (ps) | typ | 119.98 | 73.00 | 1.643 | 97.10 | 1.236 |
| output slew, B to YN, YN rise (20-80 %) (ps) | typ | 20.63 | 23.74 | 0.869 | 23.33 | 0.884 |
| output slew, B to YN, YN fall (20-80 %) (ps) | typ | 40.00 | 26.60 | 1.504 | 21.74 | 1.840 |
| delay, BN rise to YN rise (ps) | typ | 64.28 | 83.59 | 0.769 | 74.98 | 0.857 |
| delay, BN fall to YN fall (ps) | typ | 115.55 | 77.57 | 1.490 | 75.99 | 1.521 |
| output slew, BN to YN, YN rise (20-80 %) (ps) | typ | 22.06 | 26.53 | 0.832 | 21.26 | 1.038 |
| output slew, BN to YN, YN fall (20-80 %) (ps) | typ | 36.04 | 25.43 | 1.417 | 19.50 | 1.848 |
| leakage, mean over the 16 input states (pW) | typ | 281.95 | 489.53 | 0.576 | 328.75 | 0.858 |
| supply energy per TEL cycle, A=0 B=0 (fJ) | typ | 43.88 | 63.67 | 0.689 | 40.35 | 1.088 |
| supply energy per TEL cycle, A=0 B=1 (fJ) | typ | 44.38 | 63.67 | 0.697 | 40.35 | 1.100 |
| supply energy per TEL cycle, A=1 B=0 (fJ) | typ | 43.77 | 62.88 | 0.696 | 45.56 | 0.961 |
| supply energy per TEL cycle, A=1 B=1 (fJ) | typ | 43.63 | 62.88 | 0.694 | 45.56 | 0.958 |
| supply energy per TEL cycle, mean over the 4 data (fJ) | typ | 43.92 | 63.27 | 0.694 | 42.95 | 1.022 |
| output rail gap Y/YN, A=0 B=0 (ps) | typ | 188.72 | 180.45 | 1.046 | 170.37 | 1.108 |
| output rail gap Y/YN, A=0 B=1 (ps) | typ | 179.74 | 180.45 | 0.996 | 170.37 | 1.055 |
| output rail gap Y/YN, A=1 B=0 (ps) | typ | 186.82 | 185.08 | 1.009 | 152.66 | 1.224 |
| output rail gap Y/YN, A=1 B=1 (ps) | typ | 185.98 | 185.08 | 1.005 | 152.66 | 1.218 |
| t_eval loss, max over data (ps) | typ | 20.26 | 19.55 | 1.036 | 47.34 | 0.428 |
| delay, A rise to Y rise (ps) | slow | 94.07 | 118.85 | 0.791 | 151.84 | 0.620 |
| delay, A fall to Y fall (ps) | slow | 165.84 | 105.67 | 1.569 | 142.80 | 1.161 |
| output slew, A to Y, Y rise (20-80 %) (ps) | slow | 33.54 | 37.19 | 0.902 | 36.42 | 0.921 |
| output slew, A to Y, Y fall (20-80 %) (ps) | slow | 67.13 | 42.42 | 1.583 | 33.47 | 2.006 |
| delay, AN rise to Y rise (ps) | slow | 104.61 | 124.83 | 0.838 | 125.13 | 0.836 |
| delay, AN fall to Y fall (ps) | slow | 186.42 | 113.34 | 1.645 | 126.52 | 1.473 |
| output slew, AN to Y, Y rise (20-80 %) (ps) | slow | 37.18 | 40.67 | 0.914 | 33.43 | 1.112 |
| output slew, AN to Y, Y fall (20-80 %) (ps) | slow | 65.09 | 40.97 | 1.589 | 32.09 | 2.028 |
| delay, B rise to Y rise (ps) | slow | 111.31 | 130.89 | 0.850 | 119.08 | 0.935 |
| delay, B fall to Y fall (ps) | slow | 204.55 | 119.13 | 1.717 | 117.37 | 1.743 |
| output slew, B to Y, Y rise (20-80 %) (ps) | slow | 37.18 | 40.67 | 0.914 | 33.43 | 1.112 |
| output slew, B to Y, Y fall (20-80 %) (ps) | slow | 65.97 | 41.33 | 1.596 | 31.02 | 2.127 |
| delay, BN rise to Y rise (ps) | slow | 100.66 | 124.95 | 0.806 | 154.21 | 0.653 |
| delay, BN fall to Y fall (ps) | slow | 183.68 | 111.37 | 1.649 | 148.83 | 1.234 |
| output slew, BN to Y, Y rise (20-80 %) (ps) | slow | 33.57 | 37.18 | 0.903 | 36.41 | 0.922 |
| output slew, BN to Y, Y fall (20-80 %) (ps) | slow | 68.70 | 43.05 | 1.596 | 34.45 | 1.994 |
| delay, A rise to YN rise (ps) | slow | 98.95 | 118.85 | 0.833 | 151.84 | 0.652 |
| delay, A fall to YN fall (ps) | slow | 172.86 | 105.67 | 1.636 | 142.80 | 1.210 |
| output slew, A to YN, YN rise (20-80 %) (ps) | slow | 32.13 | 37.19 | 0.864 | 36.42 | 0.882 |
| output slew, A to YN, YN fall (20-80 %) (ps) | slow | 63.87 | 42.42 | 1.506 | 33.47 | 1.908 |
| delay, AN rise to YN rise (ps) | slow | 91.33 | 124.83 | 0.732 | 125.13 | 0.730 |
| delay, AN fall to YN fall (ps) | slow | 162.93 | 113.34 | 1.438 | 126.52 | 1.288 |
| output slew, AN to YN, YN rise (20-80 %) (ps) | slow | 33.78 | 40.67 | 0.831 | 33.43 | 1.011 |
| output slew, AN to YN, YN fall (20-80 %) (ps) | slow | 58.73 | 40.97 | 1.433 | 32.09 | 1.830 |
| delay, B rise to YN rise (ps) | slow | 103.91 | 124.95 | 0.832 | 154.21 | 0.674 |
| delay, B fall to YN fall (ps) | slow | 188.27 | 111.37 | 1.690 | 148.83 | 1.265 |
| output slew, B to YN, YN rise (20-80 %) (ps) | slow | 32.14 | 37.18 | 0.864 | 36.41 | 0.883 |
| output slew, B to YN, YN fall (20-80 %) (ps) | slow | 65.48 | 43.05 | 1.521 | 34.45 | 1.901 |
| delay, BN rise to YN rise (ps) | slow | 98.83 | 130.89 | 0.755 | 119.08 | 0.830 |
| delay, BN fall to YN fall (ps) | slow | 182.17 | 119.13 | 1.529 | 117.37 | 1.552 |
| output slew, BN to YN, YN rise (20-80 %) (ps) | slow | 33.78 | 40.67 | 0.831 | 33.43 | 1.011 |
| output slew, BN to YN, YN fall (20-80 %) (ps) | slow | 59.66 | 41.33 | 1.443 | 31.02 | 1.923 |
| leakage, mean over the 16 input states (pW) | slow | 1449.57 | 2410.48 | 0.601 | 1751.45 | 0.828 |
| supply energy per TEL cycle, A=0 B=0 (fJ) | slow | 35.70 | 51.89 | 0.688 | 33.17 | 1.076 |
| supply energy per TEL cycle, A=0 B=1 (fJ) | slow | 36.09 | 51.89 | 0.695 | 33.17 | 1.088 |
| supply energy per TEL cycle, A=1 B=0 (fJ) | slow | 35.55 | 51.17 | 0.695 | 36.95 | 0.962 |
| supply energy per TEL cycle, A=1 B=1 (fJ) | slow | 35.45 | 51.17 | 0.693 | 36.95 | 0.960 |
| supply energy per TEL cycle, mean over the 4 data (fJ) | slow | 35.70 | 51.53 | 0.693 | 35.06 | 1.018 |
| output rail gap Y/YN, A=0 B=0 (ps) | slow | 182.82 | 168.96 | 1.082 | 150.56 | 1.214 |
| output rail gap Y/YN, A=0 B=1 (ps) | slow | 167.52 | 168.96 | 0.992 | 150.56 | 1.113 |
| output rail gap Y/YN, A=1 B=0 (ps) | slow | 179.00 | 175.63 | 1.019 | 121.27 | 1.476 |
| output rail gap Y/YN, A=1 B=1 (ps) | slow | 177.35 | 175.63 | 1.010 | 121.27 | 1.462 |
| t_eval loss, max over data (ps) | slow | 32.48 | 31.04 | 1.046 | 78.73 | 0.412 |
| arc delay, ours / kit netlist, max over its arcs and edges | typ |  |  | 1.665 |  | 1.700 |
| arc delay, ours / kit netlist, max over its arcs and edges | slow |  |  | 1.717 |  | 1.743 |

Typical corner: mos_tt, 1.20 V, 27 C. Slow corner: mos_ss, 1.08 V, 125 C.
