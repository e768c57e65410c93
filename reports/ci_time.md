# CI time

Run: `python3 scripts/stages.py --views --times run/ci_time.md` on commit 3f5cc57a4fcc.

The times of a full `make test` that passed (every stage and the sign-off): the make_ci_minutes goal of project.tcl, and the core-seconds of its budgets.

| stage | time |
| --- | --- |
| views | 10.4 s |
| 1 central cells | 23 min 11.9 s |
| 2 routed block | 3 min 33.1 s |
| 3 sequential cells | 0.0 s |
| 4 other cells | 0.0 s |
| sign-off check | 0.2 s |

total: 1616 s on 2 pytest workers with NUM_CORES=2, 2 cores available

## Core-seconds

Per cell, the core-seconds of its tests in the cell stages (each test, setup to teardown: its wall time on its worker, a worker being a core, or the CPU time of it and its children if larger), by gate group (test module); budgets: project.tcl `ci_budget` by kind of cell. A test of no cell, or of a gate's mechanics shown on the first cell, is its stage's shared cost; the routed-block stage is one figure.

| cell | kind | budget | core-s | indep | char | cell_cases | function | leak | drc | report | temperature | lvs | unmet | views | frame | lefcheck | xor | ports |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| setro_ddpl_and2_1 | TEL gate or encoder | 360 | 553.9 | 144.5 | 133.5 | 62.0 | 42.5 | 72.6 | 22.2 | 33.6 | 24.3 | 7.0 | 7.3 | 2.9 | 1.0 | 0.2 | 0.2 | 0.1 |
| setro_ddpl_xor2_1 | TEL gate or encoder | 360 | 610.6 | 172.7 | 154.2 | 75.0 | 43.5 | 67.8 | 22.2 | 35.5 | 21.6 | 7.1 | 6.9 | 2.7 | 1.0 | 0.2 | 0.2 | 0.1 |
| setro_dly2_1 | single-input cell | 150 | 159.4 | 13.2 | 17.0 | 82.1 | 7.2 | 0.0 | 22.3 | 4.2 | 0.0 | 7.1 | 2.1 | 2.7 | 1.0 | 0.2 | 0.2 | 0.1 |
| setro_s2tel_1 | TEL gate or encoder | 360 | 459.8 | 185.9 | 135.6 | 52.4 | 30.4 | 0.0 | 22.1 | 21.0 | 0.0 | 6.9 | 1.5 | 2.7 | 1.0 | 0.2 | 0.2 | 0.1 |
| setro_tel2s_1 | latch or flip-flop | 480 | 215.0 | 39.5 | 27.0 | 61.9 | 39.1 | 0.0 | 21.8 | 12.1 | 0.0 | 7.1 | 2.4 | 2.7 | 1.0 | 0.2 | 0.2 | 0.1 |

| part | core-s | budget |
| --- | --- | --- |
| stage 1 shared tests | 656.9 | 600 |
| stage 2 routed block | 467.4 | 600 |
