# CI time

Run: `python3 scripts/stages.py --views --times run/ci_time.md` on commit b6810cff4dd7.

The times of a full `make test` that passed (every stage and the sign-off): the make_ci_minutes goal of project.tcl.

| stage | time |
| --- | --- |
| views | 21.9 s |
| 1 central cells | 50 min 24.3 s |
| 2 routed block | 7 min 37.0 s |
| 3 sequential cells | 0.0 s |
| 4 other cells | 0.0 s |
| sign-off check | 0.2 s |

total: 3503 s on 2 pytest workers with NUM_CORES=2
