# Data dependence of the energy per cycle: setro_ddpl_xor2_1

Run: `tclsh setro.tcl leak setro_ddpl_xor2_1 -mf 1,2,3,4 -corner typ -temp 27` on commit 8bdea77c3969.

The bench is tcl/leak.tcl;
the raw file it simulates is not committed; `tests/test_leak.py` recomputes every figure from it.

- Corner: typ (mos_tt, 1.20 V), 27 C.
- Bench (the SC-DDPL paper, Sec. V-A): CL1 = 1 fF on the true output, CL2 = MF x CL1 on the false one;
  time step at most 10 ps; each netlist on a supply of its own; E = VDD x the integral of its
  supply current over one clock cycle of 4 ns; NED = (max E - min E) / max E and NSD = sigma(E) / mean(E)
  over the 16 cycles after the first, which hold every pair of consecutive data once (a de Bruijn sequence).
- Inputs: ideal sources, slew 18.6 ps (20-80 %); each datum's rails rise at the clock edge; TEL
  netlists get the partner rails t_eval later, the WDDL (return-to-zero) netlist keeps them low (its own protocol);
  all rails fall together half a period after the clock edge.
- t_eval: 260.0 ps, the rising delay of setro_dly2_1 (udly of tel_chain.v, loaded by uenca, uencb; its parasitic netlist).
- Netlists: `ours` (setro_ddpl_xor2_1, Magic-extracted parasitic netlist); `sc_ddpl` (the same netlist in kit cells: 6 sg13g2_nand2_1 (the SC-DDPL paper, Fig. 5c)); `wddl` (WDDL in kit cells: 2 sg13g2_a22oi_1 + 2 sg13g2_inv_1).
- Rail skew: |late rail's delay from the partner rails' edge - early rail's delay from the datum rails' edge|, max over the cycles;
  gap: the smallest output rail gap (late output - early output at 50 %).

## NED and NSD against MF

| netlist | NED % MF 1 | NED % MF 2 | NED % MF 3 | NED % MF 4 | NSD % MF 1 | NSD % MF 2 | NSD % MF 3 | NSD % MF 4 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ours | 1.630 | 1.609 | 1.571 | 1.528 | 0.625 | 0.622 | 0.613 | 0.600 |
| sc_ddpl | 1.183 | 1.202 | 1.206 | 1.200 | 0.595 | 0.569 | 0.548 | 0.529 |
| wddl | 24.747 | 29.060 | 32.870 | 36.261 | 13.219 | 13.139 | 13.854 | 15.102 |

![NED and NSD against MF](leak_setro_ddpl_xor2_1.svg)

## Energy per cycle (fJ), previous datum > datum

Data: pairs A/AN, B/BN, the first the MSB; 1 = the true rail rises first.

| transition | ours MF 1 | ours MF 2 | ours MF 3 | ours MF 4 | sc_ddpl MF 1 | sc_ddpl MF 2 | sc_ddpl MF 3 | sc_ddpl MF 4 | wddl MF 1 | wddl MF 2 | wddl MF 3 | wddl MF 4 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 11>00 | 44.020 | 45.663 | 47.259 | 48.822 | 63.983 | 65.699 | 67.358 | 68.973 | 19.390 | 20.977 | 22.546 | 24.097 |
| 00>00 | 44.019 | 45.663 | 47.259 | 48.822 | 63.984 | 65.699 | 67.358 | 68.973 | 19.425 | 21.013 | 22.581 | 24.132 |
| 00>01 | 44.532 | 46.221 | 47.847 | 49.430 | 63.984 | 65.763 | 67.475 | 69.135 | 19.428 | 19.428 | 19.428 | 19.428 |
| 01>00 | 44.020 | 45.663 | 47.259 | 48.822 | 63.984 | 65.699 | 67.358 | 68.973 | 19.430 | 21.017 | 22.585 | 24.136 |
| 00>10 | 43.935 | 45.607 | 47.221 | 48.796 | 63.227 | 65.004 | 66.714 | 68.371 | 25.712 | 25.712 | 25.712 | 25.712 |
| 10>00 | 44.020 | 45.663 | 47.259 | 48.822 | 63.983 | 65.699 | 67.358 | 68.973 | 19.367 | 20.955 | 22.523 | 24.074 |
| 00>11 | 43.806 | 45.477 | 47.095 | 48.675 | 63.227 | 64.972 | 66.662 | 68.306 | 25.736 | 27.302 | 28.851 | 30.386 |
| 11>01 | 44.532 | 46.221 | 47.847 | 49.430 | 63.983 | 65.762 | 67.475 | 69.135 | 19.368 | 19.368 | 19.368 | 19.368 |
| 01>01 | 44.532 | 46.221 | 47.847 | 49.430 | 63.984 | 65.763 | 67.475 | 69.136 | 19.414 | 19.413 | 19.413 | 19.413 |
| 01>10 | 43.935 | 45.607 | 47.221 | 48.796 | 63.227 | 65.005 | 66.714 | 68.371 | 25.736 | 25.736 | 25.736 | 25.736 |
| 10>01 | 44.532 | 46.221 | 47.847 | 49.430 | 63.983 | 65.762 | 67.475 | 69.135 | 19.411 | 19.411 | 19.410 | 19.410 |
| 01>11 | 43.806 | 45.477 | 47.095 | 48.675 | 63.227 | 64.973 | 66.662 | 68.307 | 25.715 | 27.281 | 28.831 | 30.366 |
| 11>10 | 43.935 | 45.607 | 47.221 | 48.796 | 63.227 | 65.004 | 66.714 | 68.371 | 25.672 | 25.672 | 25.673 | 25.673 |
| 10>10 | 43.935 | 45.607 | 47.221 | 48.796 | 63.227 | 65.004 | 66.714 | 68.371 | 24.189 | 24.189 | 24.189 | 24.189 |
| 10>11 | 43.806 | 45.477 | 47.095 | 48.675 | 63.227 | 64.972 | 66.662 | 68.306 | 24.902 | 26.468 | 28.017 | 29.552 |
| 11>11 | 43.806 | 45.477 | 47.095 | 48.675 | 63.227 | 64.972 | 66.662 | 68.306 | 24.176 | 25.742 | 27.292 | 28.827 |
| datum 00, mean over the data before it | 44.020 | 45.663 | 47.259 | 48.822 | 63.983 | 65.699 | 67.358 | 68.973 | 19.403 | 20.990 | 22.559 | 24.110 |
| datum 01, mean over the data before it | 44.532 | 46.221 | 47.847 | 49.430 | 63.983 | 65.763 | 67.475 | 69.135 | 19.405 | 19.405 | 19.405 | 19.405 |
| datum 10, mean over the data before it | 43.935 | 45.607 | 47.221 | 48.796 | 63.227 | 65.004 | 66.714 | 68.371 | 25.327 | 25.327 | 25.327 | 25.327 |
| datum 11, mean over the data before it | 43.806 | 45.477 | 47.095 | 48.675 | 63.227 | 64.972 | 66.662 | 68.306 | 25.133 | 26.698 | 28.248 | 29.783 |
| mean | 44.073 | 45.742 | 47.356 | 48.931 | 63.605 | 65.360 | 67.052 | 68.696 | 22.317 | 23.105 | 23.885 | 24.656 |

## Rail skew and gap (ps)

| netlist | MF | rail skew, max | output rail gap, min |
| --- | --- | --- | --- |
| ours | 1 | 19.75 | 240.22 |
| ours | 2 | 18.61 | 241.35 |
| ours | 3 | 22.99 | 236.98 |
| ours | 4 | 27.23 | 232.73 |
| sc_ddpl | 1 | 19.39 | 240.57 |
| sc_ddpl | 2 | 23.06 | 236.90 |
| sc_ddpl | 3 | 26.56 | 233.41 |
| sc_ddpl | 4 | 29.83 | 230.13 |
| wddl | 1 | - | - |
| wddl | 2 | - | - |
| wddl | 3 | - | - |
| wddl | 4 | - | - |
