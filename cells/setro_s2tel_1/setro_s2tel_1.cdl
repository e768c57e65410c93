* setro_s2tel_1: single rail to TEL encoder (the SC-DDPL paper, Sec. III-C, Fig. 6).
* Hand-written schematic. Y = CK&(A|CKD), YN = CK&(!A|CKD): both low while
* CK is low; at CK's rise the rail A names rises, the other at CKD's rise.
* AN = inv(A); nY = OAI21(CK; A|CKD); Y = inv(nY); nYN and YN alike with AN.
* CK sits at the VSS end of each NMOS stack, A/AN and CKD at the output: each
* OAI21 then ends in VSS and shares it with an inverter, so the row needs two
* diffusion breaks instead of three (13 sites; the two OAI21 mirror images).
* The first rail (CK rising) must also discharge the stack node, charged
* through the top devices during precharge; the second (CKD rising) finds it
* low. So CK is wide and CKD narrow, sized on the parasitic netlist so that
* both rail delays match for both data. The YN side's CK device is wider than
* the Y side's: AN comes from MNI/MPI and dips when nYN falls (gate-drain
* coupling of MN2A), A comes from the pin.
* The PMOS CKD/A series pair only holds nY high while CK=1, CKD=0 and is minimal;
* the output inverters are wide for the evaluation rise, narrow for the fall.
.SUBCKT setro_s2tel_1 A CK CKD Y YN VDD VSS
*.PININFO A:I CK:I CKD:I Y:O YN:O VDD:B VSS:B
* AN = !A
MPI AN  A   VDD VDD sg13_lv_pmos m=1 w=0.70u l=0.13u ng=1
MNI AN  A   VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* nY = !(CK & (A | CKD))
MP1C nY  CK  VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP1D nY  CKD p1  VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP1A p1  A   VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN1A nY  A   x1  VSS sg13_lv_nmos m=1 w=0.73u l=0.13u ng=1
MN1D nY  CKD x1  VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN1C x1  CK  VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
* nYN = !(CK & (AN | CKD))
MP2C nYN CK  VDD VDD sg13_lv_pmos m=1 w=0.90u l=0.13u ng=1
MP2D nYN CKD p2  VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP2A p2  AN  VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN2A nYN AN  x2  VSS sg13_lv_nmos m=1 w=0.73u l=0.13u ng=1
MN2D nYN CKD x2  VSS sg13_lv_nmos m=1 w=0.43u l=0.13u ng=1
MN2C x2  CK  VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
* Y = !nY, YN = !nYN
MPY Y   nY  VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MNY Y   nY  VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MPZ YN  nYN VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MNZ YN  nYN VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
.ENDS
