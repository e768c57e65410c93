# The gate matrix

Every gate of the project, and how it is shown to hold on each side of each of
its limits. A gate is only as good as the cases that try to get past it: this
file names, gate by gate, the test that tries each way, or says why there is
none. `python3 checks/gatesmd.py` (run by `tests/test_gates_md.py`) reads both
tables back: every gate of `checks/gatesmd.py` GATES has a row, every column a
test that exists or a reason, every gate its own bug.

Columns of the gates table:

- **code**: the gate's own code.
- **limits**: each limit the gate judges and where the specification states it
  (spec.tcl, project.tcl, block/spec.tcl, lib/grid.tcl, the kit's decks).
- **past each limit**: for each side of each limit and each kind of limit, the
  case just past it that must fail and the case just inside that must pass.
- **one item**: for a check over several corners, temperatures, ports, pins,
  clocks, arcs, files or layers, a case where a single item is just past the
  limit while all others pass, for each side and each term of the verdict;
  "none: REASON" where the gate has a single item.
- **min and max**: each worst, least or greatest value the gate judges, reports
  or writes to Liberty, given unequal inputs in both orders: the test fails
  when min and max change places.
- **broken input**: its input removed, emptied or garbled (a truncated report,
  a report without the section the gate reads, an unparsed line, a tool missing
  from PATH, a run that ends by its count) fails with a clear message, never a
  pass, a zero or a skip.
- **gate bug**: a patch of the gate's own code (`tests/gate_bugs/`, its first
  lines saying it is a deliberate test bug and what it damages) that
  `tests/test_gate_bugs.py` applies to a copy of the repo: the tests its header
  names must fail there.

Tests are named `test_FILE.py::test_NAME` (in tests/). A test that fails
because its gate has a hole stays in as a listed miss (`tests/misses.tsv`, a
strict xfail in CI, a row of the unmet list) until the gate is mended.

## Gates

| gate | code | limits | past each limit | one item | min and max | broken input | gate bug |
|---|---|---|---|---|---|---|---|

## Figures

Every figure the project reports (each column of reports/*.md, the README's
figures, the unmet list's measured values, each Liberty entry type), the
independent simulation that checks it (its own bench, not the code that made
the figure) and the bound, tight enough to catch a factor of 2, a swapped edge
or sense, and min for max. A figure no independent simulation checks says
"none: REASON" and is a row `check:FIGURE` of the unmet list.

| figure | where reported | made by | independent check | bound |
|---|---|---|---|---|
