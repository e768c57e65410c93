# Sign-off

Run: `python3 scripts/stages.py --views --times run/ci_time.md` on commit 4c7c0c1a7f02.

Written by `python3 scripts/signoff.py` from the records of the tests of that run
(each passing gate records its key figure); CI compares a fresh run with this file.
Area and delay (the slowest arc at typ, 18.6 ps, 1 fF) are read from the committed
`lib/setro_typ_1p20V_27C.lib`.

| cell | DRC alone | DRC in rows with kit cells | LVS | frame | XOR with kit cells | views | LEF | function | Liberty vs char, typ | Liberty vs char, slow | independent bench, typ | independent bench, slow | routed block, STA | area | delay |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| setro_ddpl_and2_1 | 0 markers | 0 markers, 20 instances | match, 27 devices | template | no kit cell equal | repeatable | pins on shapes | equal at typ, slow (17 cycles) | fresh char equal within 1 % | fresh char equal within 1 % | 827 checks, worst 0.39 of limit | 539 checks (diagonals: 8 of 16 points a table), worst 0.40 of limit | met through 3 instance(s), typ and slow | 32.6592 um2 | 151.4 ps (A->YN fall) |
| setro_ddpl_xor2_1 | 0 markers | 0 markers, 20 instances | match, 24 devices | template | no kit cell equal | repeatable | pins on shapes | equal at typ, slow (17 cycles) | fresh char equal within 1 % | fresh char equal within 1 % | 1077 checks, worst 0.40 of limit | 693 checks (diagonals: 8 of 16 points a table), worst 0.39 of limit | met through 2 instance(s), typ and slow | 30.8448 um2 | 128.9 ps (B->Y fall) |
| setro_dly2_1 | 0 markers | 0 markers, 20 instances | match, 8 devices | template | no kit cell equal | repeatable | pins on shapes | equal at typ, slow (20 bit periods) | fresh char equal within 1 % | fresh char equal within 1 % | 151 checks, worst 0.36 of limit | 103 checks (diagonals: 8 of 16 points a table), worst 0.19 of limit | met through 1 instance(s), typ and slow | 12.7008 um2 | 236.9 ps (A->Y fall) |
| setro_s2tel_1 | 0 markers | 0 markers, 20 instances | match, 18 devices | template | no kit cell equal | repeatable | pins on shapes | equal at typ, slow (5 cycles) | fresh char equal within 1 % | fresh char equal within 1 % | 650 checks, worst 0.69 of limit | 426 checks (diagonals: 8 of 16 points a table), worst 0.50 of limit | met through 2 instance(s), typ and slow | 23.5872 um2 | 206.3 ps (CKD->YN fall) |
| setro_tel2s_1 | 0 markers | 0 markers, 20 instances | match, 16 devices | template | no kit cell equal | repeatable | pins on shapes | equal at typ, slow (14 cycles) | fresh char equal within 1 % | fresh char equal within 1 % | 178 checks, worst 0.39 of limit | 130 checks (diagonals: 8 of 16 points a table), worst 0.19 of limit | met through 1 instance(s), typ and slow | 19.9584 um2 | 134.0 ps (DN->Q fall) |

Timing checks of the same Liberty (first table point, 18.6 ps on both pins; the constrained
pin's rise and fall):

| cell | pin | related pin | check | rise | fall |
| --- | --- | --- | --- | --- | --- |
| setro_s2tel_1 | A | CK | non_seq_setup_rising | -11.0 ps | 19.0 ps |
| setro_s2tel_1 | A | CK | non_seq_hold_falling | -14.0 ps | 10.0 ps |

## Items of the statement of work

Each item of project.tcl's statement of work (not a cell) that a test of this run proved:
the test (the gate project.tcl names) and the key figure it recorded.

| item | gate | figure |
| --- | --- | --- |
| fault.xor2_outputs_swapped | tests/test_cell_cases.py::test_case | setro_ddpl_xor2_1/outputs_swapped.mag: function caught: unlike the model |
| fault.dly2_one_stage_short | tests/test_cell_cases.py::test_case | setro_dly2_1/one_stage_short.patch: margin caught: typ 27 C: the model gives Q 1; Q crossed 50 % away from it 656 ps after the clock rose; typ 27 C: margin -67.74 ps (min gap -65.2 ps, resolution 2.50 ps) |
| make_corners | tests/test_corners.py::test_corner_files | 12 files (corner x temperature), 5 cells each |
| leak_bench | tests/test_leak.py::test_report_current | setro_ddpl_and2_1: NED 2.571 %, NSD 1.001 %; setro_ddpl_xor2_1: NED 1.63 %, NSD 0.625 % |
| temperature_proof | tests/test_temperature.py::test_margins_positive | worst margin 120 ps (typ -40 C) |
