# setro_dly2_1 beside sg13g2_dlygate4sd2_1

Written by `python3 scripts/report.py setro_dly2_1`; both cells measured by that one bench
(ngspice, 18.6 ps input ramp, 1 fF load). Ours is its parasitic netlist from
`views` (Magic, cthresh 0, rthresh 0); the kit cell is the kit's spice netlist,
which carries no wiring capacitance, so it is a little fast beside ours.

![layout](setro_dly2_1.png)

| figure | corner | ours | kit | ours / kit |
| --- | --- | ---: | ---: | ---: |
| area (um2) | - | 14.5152 | 14.5152 | 1.000 |
| delay, A rise to Y rise (ps) | typ | 220.35 | 155.62 | 1.416 |
| delay, A fall to Y fall (ps) | typ | 232.73 | 177.89 | 1.308 |
| output slew, rise (20-80 %) (ps) | typ | 27.76 | 18.10 | 1.534 |
| output slew, fall (20-80 %) (ps) | typ | 32.20 | 19.10 | 1.686 |
| supply energy per input rise (fJ) | typ | 12.98 | 14.35 | 0.905 |
| supply energy per input fall (fJ) | typ | 14.45 | 14.92 | 0.969 |
| leakage, A=0 (pW) | typ | 174.66 | 198.19 | 0.881 |
| leakage, A=1 (pW) | typ | 152.45 | 164.47 | 0.927 |
| delay, A rise to Y rise (ps) | slow | 351.27 | 239.96 | 1.464 |
| delay, A fall to Y fall (ps) | slow | 368.56 | 274.06 | 1.345 |
| output slew, rise (20-80 %) (ps) | slow | 44.97 | 28.58 | 1.574 |
| output slew, fall (20-80 %) (ps) | slow | 51.00 | 29.85 | 1.709 |
| supply energy per input rise (fJ) | slow | 10.38 | 11.34 | 0.915 |
| supply energy per input fall (fJ) | slow | 11.52 | 11.76 | 0.980 |
| leakage, A=0 (pW) | slow | 864.33 | 1065.76 | 0.811 |
| leakage, A=1 (pW) | slow | 723.33 | 829.25 | 0.872 |
| delay per area, ours / kit | typ | | | 1.359 |
| delay per area, ours / kit | slow | | | 1.400 |

Typical corner: mos_tt, 1.20 V, 27 C. Slow corner: mos_ss, 1.08 V, 125 C.
