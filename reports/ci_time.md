# CI time

Run: `python3 scripts/stages.py --views --times run/ci_time.md` on commit 44131f2bc711.

The times of a full `make test` that passed (every stage and the sign-off): the make_ci_minutes goal of project.tcl.

| stage | time |
| --- | --- |
| views | 11.2 s |
| 1 central cells | 28 min 45.2 s |
| 2 routed block | 3 min 48.9 s |
| 3 sequential cells | 0.0 s |
| 4 other cells | 0.0 s |
| sign-off check | 0.1 s |

total: 1965 s on 2 pytest workers with NUM_CORES=2
