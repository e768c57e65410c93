# CI time

Written by `python3 scripts/stages.py --times reports/ci_time.md` after a full `make test`
that passed (every stage and the sign-off): the make_ci_minutes goal of project.tcl.

| stage | time |
| --- | --- |
| all tests, before the stages | 87 min 24.0 s |

total: 5244 s on 2 pytest workers with NUM_CORES=2
