# Sign-off

Written by `python3 scripts/signoff.py` from the gate tests of one `make test` run
(each passing gate records its key figure); CI compares a fresh run with this file.
Area and delay (the slowest arc at typ, 18.6 ps, 1 fF) are read from the committed
`lib/setro_typ_1p20V_27C.lib`.

| cell | DRC alone | DRC in rows with kit cells | LVS | frame | XOR with kit cells | views | LEF | function | Liberty vs char, typ | Liberty vs char, slow | independent bench, typ | independent bench, slow | routed block, STA | area | delay |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| setro_ddpl_and2_1 | 0 markers | 0 markers, 20 instances | match, 27 devices | template | no kit cell equal | repeatable | pins on shapes | equal at typ, slow (17 cycles) | fresh char equal within 1 % | fresh char equal within 1 % | 813 checks, worst 0.50 of limit | 813 checks, worst 0.79 of limit | met through 1 instance(s), typ and slow | 32.6592 um2 | 151.4 ps (A->YN fall) |
| setro_ddpl_xor2_1 | 0 markers | 0 markers, 20 instances | match, 24 devices | template | no kit cell equal | repeatable | pins on shapes | equal at typ, slow (17 cycles) | fresh char equal within 1 % | fresh char equal within 1 % | 1059 checks, worst 0.48 of limit | 1059 checks, worst 0.71 of limit | met through 1 instance(s), typ and slow | 30.8448 um2 | 128.9 ps (B->Y fall) |
| setro_dly2_1 | 0 markers | 0 markers, 20 instances | match, 8 devices | template | no kit cell equal | repeatable | pins on shapes | equal at typ, slow (20 bit periods) | fresh char equal within 1 % | fresh char equal within 1 % | 147 checks, worst 0.33 of limit | 147 checks, worst 0.19 of limit | met through 8 instance(s), typ and slow | 12.7008 um2 | 236.9 ps (A->Y fall) |
