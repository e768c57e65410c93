# CI time

Run: `python3 scripts/stages.py --views --times run/ci_time.md` on commit 668251ae29ef.

The times of a full `make test` that passed (every stage and the sign-off): the make_ci_minutes goal of project.tcl, and the core-seconds of its budgets.

| stage | time |
| --- | --- |
| views | 10.5 s |
| 1 central cells | 23 min 34.5 s |
| 2 routed block | 3 min 14.1 s |
| 3 sequential cells | 0.0 s |
| 4 other cells | 0.0 s |
| sign-off check | 0.1 s |

total: 1619 s on 2 pytest workers with NUM_CORES=2, 2 cores available

## Core-seconds

Per cell, the core-seconds of its tests in the cell stages (each test, setup to teardown: its wall time on its worker, a worker being a core, or the CPU time of it and its children if larger), by gate group (test module); budgets: project.tcl `ci_budget` by kind of cell. A test of no cell, or of a gate's mechanics shown on the first cell, is its stage's shared cost; the routed-block stage is one figure.

| cell | kind | budget | core-s | indep | char | cell_cases | function | leak | drc | report | temperature | lvs | unmet | views | frame | lefcheck | xor | ports |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| setro_ddpl_and2_1 | TEL gate or encoder | none | 574.7 | 172.1 | 130.3 | 62.7 | 41.4 | 70.2 | 21.3 | 33.0 | 25.4 | 6.8 | 7.7 | 2.5 | 1.0 | 0.2 | 0.2 | 0.1 |
| setro_ddpl_xor2_1 | TEL gate or encoder | none | 615.6 | 198.2 | 140.1 | 71.4 | 45.2 | 67.0 | 21.5 | 33.5 | 21.1 | 6.5 | 7.2 | 2.5 | 1.0 | 0.2 | 0.1 | 0.1 |
| setro_dly2_1 | single-input cell | none | 153.4 | 14.5 | 16.7 | 76.6 | 7.1 | 0.0 | 21.8 | 3.9 | 0.0 | 6.6 | 2.2 | 2.6 | 1.0 | 0.2 | 0.2 | 0.1 |
| setro_s2tel_1 | TEL gate or encoder | none | 496.7 | 238.4 | 119.8 | 53.7 | 32.0 | 0.0 | 20.8 | 19.8 | 0.0 | 6.6 | 1.5 | 2.5 | 1.0 | 0.2 | 0.1 | 0.1 |
| setro_tel2s_1 | latch or flip-flop | none | 220.4 | 47.1 | 27.6 | 55.7 | 43.8 | 0.0 | 21.4 | 11.4 | 0.0 | 6.8 | 2.6 | 2.5 | 1.0 | 0.2 | 0.1 | 0.1 |

| part | core-s | budget |
| --- | --- | --- |
| stage 1 shared tests | 635.1 | none |
| stage 2 routed block | 414.2 | none |
