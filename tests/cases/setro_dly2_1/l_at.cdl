* setro_dly2_1: fixed TEL delay, two delay units, non-inverting, 7 sites.
* Hand-written schematic. Stage 0 restores the input edge, stages 1 and 2
* are the delay units (long-channel L 0.26, P/N sized so rise and fall
* match: MP2 a little wider than MP1 because the n3 rise also charges the
* output stage), stage 3 drives the load.
.SUBCKT setro_dly2_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 n1 A  VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN0 n1 A  VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP1 n2 n1 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.26u ng=1
MN1 n2 n1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=260n ng=1
MP2 n3 n2 VDD VDD sg13_lv_pmos m=1 w=0.56u l=0.26u ng=1
MN2 n3 n2 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.26u ng=1
MP3 Y  n3 VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN3 Y  n3 VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
.ENDS
