# Goals of the project as a whole (a cell's own goals are in its spec):
# checks/unmet.py measures them and keeps every one not met on the unmet list.
#   make_ci_minutes: `make ci` (= make test) on 2 cores, all stages, in minutes,
#   as reports/ci_time.md records it (scripts/stages.py --times, clean clone).
return {
    goals {
        make_ci_minutes {max 30}
    }
}
