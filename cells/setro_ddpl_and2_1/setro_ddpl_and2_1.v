// setro_ddpl_and2_1: SC-DDPL AND2/NAND2, rail-level model (TEL pairs A/AN,
// B/BN in, Y/YN out). Both outputs are positive monotonic in the four rails:
// low in precharge (all rails low), high in post-evaluation (all high).
// No power pins (like the kit's models). The specify delays are ns at typ
// 1.20 V 27 C, slew 0.0186 ns, load 0.001 pF: the first point of each arc of
// lib/setro_typ_1p20V_27C.lib, written by
// `tclsh setro.tcl char setro_ddpl_and2_1 -corner typ -temp 27`.
`timescale 1ns/1ps
`celldefine
module setro_ddpl_and2_1 (input A, input AN, input B, input BN, output Y, output YN);
    assign Y  = A & B;
    assign YN = (AN & BN) | (AN & B) | (A & BN);
    specify
        (A => Y) = (0.065, 0.128);
        (B => Y) = (0.071, 0.143);
        (A => YN) = (0.076, 0.151);
        (AN => YN) = (0.067, 0.130);
        (B => YN) = (0.072, 0.150);
        (BN => YN) = (0.071, 0.144);
    endspecify
endmodule
`endcelldefine
