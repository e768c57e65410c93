# CI time

Run: `python3 scripts/stages.py --views --times run/ci_time.md` on commit 2e4f8b8e7a64.

The times of a full `make test` that passed (every stage and the sign-off): the make_ci_minutes goal of project.tcl.

| stage | time |
| --- | --- |
| views | 13.3 s |
| 1 central cells | 29 min 36.5 s |
| 2 routed block | 3 min 34.2 s |
| 3 sequential cells | 0.0 s |
| 4 other cells | 0.0 s |
| sign-off check | 0.1 s |

total: 2004 s on 2 pytest workers with NUM_CORES=2
