# Data dependence of the energy per cycle: setro_ddpl_and2_1

Run: `tclsh setro.tcl leak setro_ddpl_and2_1 -mf 1,2,3,4 -corner typ -temp 27` on commit 8bdea77c3969.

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
- Netlists: `ours` (setro_ddpl_and2_1, Magic-extracted parasitic netlist); `sc_ddpl` (the same netlist in kit cells: 4 sg13g2_nand2_1 + 2 sg13g2_nand3_1); `wddl` (WDDL in kit cells: sg13g2_and2_1 + sg13g2_or2_1).
- Rail skew: |late rail's delay from the partner rails' edge - early rail's delay from the datum rails' edge|, max over the cycles;
  gap: the smallest output rail gap (late output - early output at 50 %).

## NED and NSD against MF

| netlist | NED % MF 1 | NED % MF 2 | NED % MF 3 | NED % MF 4 | NSD % MF 1 | NSD % MF 2 | NSD % MF 3 | NSD % MF 4 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ours | 2.571 | 2.519 | 2.457 | 2.394 | 1.001 | 0.957 | 0.921 | 0.890 |
| sc_ddpl | 3.527 | 3.491 | 3.442 | 3.385 | 1.284 | 1.279 | 1.268 | 1.253 |
| wddl | 9.166 | 11.411 | 18.057 | 23.734 | 2.410 | 4.514 | 7.476 | 10.224 |

![NED and NSD against MF](leak_setro_ddpl_and2_1.svg)

## Energy per cycle (fJ), previous datum > datum

Data: pairs A/AN, B/BN, the first the MSB; 1 = the true rail rises first.

| transition | ours MF 1 | ours MF 2 | ours MF 3 | ours MF 4 | sc_ddpl MF 1 | sc_ddpl MF 2 | sc_ddpl MF 3 | sc_ddpl MF 4 | wddl MF 1 | wddl MF 2 | wddl MF 3 | wddl MF 4 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 11>00 | 52.378 | 54.108 | 55.782 | 57.416 | 65.321 | 67.109 | 68.838 | 70.519 | 17.027 | 18.624 | 20.195 | 21.745 |
| 00>00 | 52.378 | 54.108 | 55.782 | 57.416 | 65.321 | 67.109 | 68.838 | 70.519 | 17.002 | 18.599 | 20.169 | 21.719 |
| 00>01 | 53.317 | 55.001 | 56.641 | 58.252 | 66.396 | 68.161 | 69.869 | 71.529 | 17.532 | 19.094 | 20.643 | 22.180 |
| 01>00 | 52.377 | 54.108 | 55.782 | 57.416 | 65.321 | 67.109 | 68.838 | 70.519 | 17.021 | 18.618 | 20.189 | 21.739 |
| 00>10 | 53.586 | 55.245 | 56.871 | 58.471 | 66.219 | 67.947 | 69.624 | 71.260 | 16.611 | 18.185 | 19.743 | 21.286 |
| 10>00 | 52.378 | 54.108 | 55.782 | 57.416 | 65.321 | 67.109 | 68.838 | 70.519 | 16.984 | 18.580 | 20.151 | 21.701 |
| 00>11 | 53.759 | 55.506 | 57.187 | 58.824 | 67.709 | 69.537 | 71.292 | 72.989 | 16.922 | 16.922 | 16.922 | 16.922 |
| 11>01 | 53.317 | 55.001 | 56.641 | 58.252 | 66.396 | 68.162 | 69.869 | 71.529 | 17.540 | 19.101 | 20.651 | 22.188 |
| 01>01 | 53.317 | 55.001 | 56.641 | 58.251 | 66.396 | 68.161 | 69.869 | 71.529 | 17.538 | 19.100 | 20.649 | 22.186 |
| 01>10 | 53.585 | 55.245 | 56.871 | 58.471 | 66.218 | 67.947 | 69.624 | 71.260 | 16.659 | 18.233 | 19.791 | 21.334 |
| 10>01 | 53.317 | 55.001 | 56.641 | 58.251 | 66.396 | 68.162 | 69.869 | 71.529 | 17.533 | 19.094 | 20.644 | 22.181 |
| 01>11 | 53.759 | 55.506 | 57.187 | 58.824 | 67.709 | 69.537 | 71.292 | 72.989 | 16.944 | 16.944 | 16.944 | 16.944 |
| 11>10 | 53.586 | 55.245 | 56.871 | 58.471 | 66.219 | 67.947 | 69.624 | 71.260 | 16.670 | 18.243 | 19.802 | 21.345 |
| 10>10 | 53.585 | 55.245 | 56.871 | 58.471 | 66.218 | 67.947 | 69.624 | 71.260 | 15.932 | 17.506 | 19.064 | 20.607 |
| 10>11 | 53.759 | 55.506 | 57.187 | 58.824 | 67.709 | 69.537 | 71.292 | 72.989 | 16.922 | 16.922 | 16.922 | 16.922 |
| 11>11 | 53.759 | 55.506 | 57.187 | 58.824 | 67.709 | 69.537 | 71.292 | 72.989 | 16.947 | 16.947 | 16.947 | 16.947 |
| datum 00, mean over the data before it | 52.378 | 54.108 | 55.782 | 57.416 | 65.321 | 67.109 | 68.838 | 70.519 | 17.008 | 18.605 | 20.176 | 21.726 |
| datum 01, mean over the data before it | 53.317 | 55.001 | 56.641 | 58.251 | 66.396 | 68.162 | 69.869 | 71.529 | 17.536 | 19.097 | 20.647 | 22.184 |
| datum 10, mean over the data before it | 53.586 | 55.245 | 56.871 | 58.471 | 66.218 | 67.947 | 69.624 | 71.260 | 16.468 | 18.042 | 19.600 | 21.143 |
| datum 11, mean over the data before it | 53.759 | 55.506 | 57.187 | 58.824 | 67.709 | 69.537 | 71.292 | 72.989 | 16.934 | 16.934 | 16.934 | 16.934 |
| mean | 53.260 | 54.965 | 56.620 | 58.241 | 66.411 | 68.189 | 69.906 | 71.574 | 16.987 | 18.170 | 19.339 | 20.497 |

## Rail skew and gap (ps)

| netlist | MF | rail skew, max | output rail gap, min |
| --- | --- | --- | --- |
| ours | 1 | 16.71 | 243.25 |
| ours | 2 | 20.53 | 239.43 |
| ours | 3 | 24.82 | 235.14 |
| ours | 4 | 28.89 | 231.08 |
| sc_ddpl | 1 | 19.50 | 240.47 |
| sc_ddpl | 2 | 17.72 | 242.24 |
| sc_ddpl | 3 | 18.13 | 241.83 |
| sc_ddpl | 4 | 21.35 | 238.61 |
| wddl | 1 | - | - |
| wddl | 2 | - | - |
| wddl | 3 | - | - |
| wddl | 4 | - | - |
