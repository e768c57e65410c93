// setro_ddpl_xor2_1: SC-DDPL XOR2/XNOR2, rail-level model (TEL pairs A/AN,
// B/BN in, Y/YN out). Both outputs are positive monotonic in the four rails:
// low in precharge (all rails low), high in post-evaluation (all high).
// No power pins (like the kit's models). The specify delays are ns at typ
// 1.20 V 27 C, slew 0.0186 ns, load 0.001 pF: the first point of each arc of
// lib/setro_typ_1p20V_27C.lib, written by
// `tclsh setro.tcl char setro_ddpl_xor2_1 -corner typ -temp 27`.
`timescale 1ns/1ps
`celldefine
module setro_ddpl_xor2_1 (input A, input AN, input B, input BN, output Y, output YN);
    assign Y  = (A & BN) | (AN & B);
    assign YN = (A & B) | (AN & BN);
    specify
        (A => Y) = (0.061, 0.105);
        (AN => Y) = (0.067, 0.117);
        (B => Y) = (0.072, 0.129);
        (BN => Y) = (0.065, 0.117);
        (A => YN) = (0.063, 0.109);
        (AN => YN) = (0.059, 0.102);
        (B => YN) = (0.067, 0.120);
        (BN => YN) = (0.064, 0.115);
    endspecify
endmodule
`endcelldefine
