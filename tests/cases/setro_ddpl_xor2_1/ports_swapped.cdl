* setro_ddpl_xor2_1: SC-DDPL XOR2/XNOR2 on TEL rail pairs (A AN) (B BN) -> (Y YN).
* Hand-written schematic.
* Level 1: four NAND2, one per rail combination, the A-side rail on the NMOS
* at the output and the B-side rail on the NMOS at VSS (for every datum one
* stack node charged, the same charge whatever the datum).
* Level 2: two NAND2 of the same structure, each level-1 net on one gate:
* Y = !(m1&m2) = A&BN | AN&B, YN = !(m3&m4) = A&B | AN&BN.
* Sizes: the evaluation edge (level-1 NMOS, level-2 PMOS) wide, the precharge
* edge (level-1 PMOS, level-2 NMOS) narrow. Level-1 NMOS at 0.72 leave room
* under the NMOS row for BN's own poly bus: BN no longer runs beside m2, whose
* coupling made the energy per cycle depend on the datum (NED 4.6 % -> 1.7 %).
.SUBCKT setro_ddpl_xor2_1 AN A B BN Y YN VDD VSS
*.PININFO A:I AN:I B:I BN:I Y:O YN:O VDD:B VSS:B
* m1 = !(A&BN)
MP1A m1 A  VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP1B m1 BN VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN1A m1 A  x1  VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
MN1B x1 BN VSS VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
* m2 = !(AN&B)
MP2A m2 AN VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP2B m2 B  VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN2A m2 AN x2  VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
MN2B x2 B  VSS VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
* m3 = !(A&B)
MP3A m3 A  VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP3B m3 B  VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN3A m3 A  x3  VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
MN3B x3 B  VSS VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
* m4 = !(AN&BN)
MP4A m4 AN VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP4B m4 BN VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN4A m4 AN x4  VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
MN4B x4 BN VSS VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
* Y = !(m1&m2)
MPY1 Y  m1 VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MPY2 Y  m2 VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNY1 Y  m1 y1  VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MNY2 y1 m2 VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
* YN = !(m3&m4)
MPZ1 YN m3 VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MPZ2 YN m4 VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MNZ1 YN m3 z1  VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MNZ2 z1 m4 VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
.ENDS
