* setro_tel2s_1: TEL rail-order decoder latch, D DN in, Q out.
* Hand-written schematic, 4 NAND2 (the SC-DDPL paper, Sec. III-D, Fig. 7 first layer).
* Stage 1, NAND SR latch: r = !(D&rn), rn = !(DN&r). Precharge (D=DN=0):
* r=rn=1. The first rail to rise pulls its node low, which holds the other.
* Stage 2, NAND SR latch: Q = !(r&QB), QB = !(rn&Q); r=0 sets Q, rn=0
* resets it, r=rn=1 holds. Q is the latch node itself.
* Stacks: in stage 1 the rail (D, DN) drives the NMOS at the output and the
* feedback the one at VSS: the stack node is low from precharge, so the
* first rail only discharges its output (D->Q 9 ps faster at typ than with
* the rail at VSS; the resolution is the same within the mismatch spread).
* In stage 2 the cross-coupled input sits at the output end and r/rn at
* VSS: the stack node is low before QB rises, so Q falls in one edge.
* Sizes: the two stage-1 NANDs are equal and race; their NMOS are wide (0.84)
* against the stage-2 gates they drive, which shortens the regeneration.
* r and rn see equal stage-2 gates (PMOS 1.0 + NMOS 0.72), so the race is
* fair. Q drives the external load (PMOS 1.0 up, two 0.72 NMOS down); QB is
* the same gate, so the cell is symmetric in D and DN up to the Q load.
.SUBCKT setro_tel2s_1 D DN Q VDD VSS
*.PININFO D:I DN:I Q:O VDD:B VSS:B
* r = !(D&rn)
MP1D r  D  VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP1F r  rn VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN1D r  D  x1  VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MN1F x1 rn VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
* rn = !(DN&r)
MP2D rn DN VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP2F rn r  VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN2D rn DN x2  VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MN2F x2 r  VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
* Q = !(r&QB)
MP3R Q  r  VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP3F Q  QB VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN3F Q  QB x3  VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
MN3R x3 r  VSS VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
* QB = !(rn&Q)
MP4R QB rn VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP4F QB Q  VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN4F QB Q  x4  VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
MN4R x4 rn VSS VSS sg13_lv_nmos m=1 w=0.72u l=0.13u ng=1
.ENDS
