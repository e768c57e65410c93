// setro_s2tel_1: single rail to TEL encoder. While CK is low both rails are
// low; at CK's rise the rail A names rises (Y for A=1), the other at CKD's
// rise; both fall with CK. A must hold still while CK is high: it has Liberty
// timing checks against CK and no delay arcs of its own.
// No power pins (like the kit's models). The specify delays are ns at typ
// 1.20 V 27 C, slew 0.0186 ns, load 0.001 pF: the first point of each arc of
// lib/setro_typ_1p20V_27C.lib, written by
// `tclsh setro.tcl char setro_s2tel_1 -corner typ -temp 27`.
`timescale 1ns/1ps
`celldefine
module setro_s2tel_1 (input A, input CK, input CKD, output Y, output YN);
    assign Y  = CK & (A | CKD);
    assign YN = CK & (!A | CKD);
    specify
        (CK => Y) = (0.069, 0.074);
        (CKD => Y) = (0.070, 0.198);
        (CK => YN) = (0.070, 0.075);
        (CKD => YN) = (0.069, 0.206);
    endspecify
endmodule
`endcelldefine
