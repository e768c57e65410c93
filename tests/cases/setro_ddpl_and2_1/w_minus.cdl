* setro_ddpl_and2_1: SC-DDPL AND2/NAND2 on TEL rail pairs (A AN) (B BN) -> (Y YN).
* Hand-written schematic.
* Level 1: four NAND2, one per rail combination; in each the A-side rail
* drives the NMOS at the output and the B-side rail the NMOS at VSS, so that
* for every datum exactly one stack node (the gate whose top input comes early
* and bottom input late) is charged: the same charge whatever the datum.
* Level 2: two NAND3 of the same structure, fan-in balanced: Y keeps two
* inputs tied high (PMOS off, NMOS on) so every level-1 net drives one gate
* and both outputs see the same devices.
* Sizes: the evaluation edge is level-1 NMOS falling, then level-2 PMOS
* rising, so those are wide (0.84); the precharge edges (level-1 PMOS, level-2
* NMOS) only have to finish within the precharge phase and stay narrow, which
* also keeps the level-1 load small: the simultaneous-input fall of the
* evaluating gate and the one-input fall after it then differ by a few ps.
.SUBCKT setro_ddpl_and2_1 A AN B BN Y YN VDD VSS
*.PININFO A:I AN:I B:I BN:I Y:O YN:O VDD:B VSS:B
* n1 = !(A&B)
MP1A n1 A  VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP1B n1 B  VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN1A n1 A  x1  VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MN1B x1 B  VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
* n2 = !(AN&BN)
MP2A n2 AN VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP2B n2 BN VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN2A n2 AN x2  VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MN2B x2 BN VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
* n3 = !(AN&B)
MP3A n3 AN VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP3B n3 B  VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN3A n3 AN x3  VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MN3B x3 B  VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
* n4 = !(A&BN)
MP4A n4 A  VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP4B n4 BN VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN4A n4 A  x4  VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MN4B x4 BN VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
* Y = !(n1 & 1 & 1)
MPY1 Y  n1  VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MPY2 Y  VDD VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MPY3 Y  VDD VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNY1 Y  n1  y1  VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNY2 y1 VDD y2  VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNY3 y2 VDD VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* YN = !(n2 & n3 & n4)
MPZ1 YN n2  VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MPZ2 YN n3  VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MPZ3 YN n4  VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNZ1 YN n2  z1  VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNZ2 z1 n3  z2  VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNZ3 z2 n4  VSS VSS sg13_lv_nmos m=1 w=0.495u l=0.13u ng=1
.ENDS
