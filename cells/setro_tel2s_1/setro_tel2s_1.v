// setro_tel2s_1: TEL rail-order decoder latch. IQ (= Q) becomes 1 when D
// rises while DN is low, 0 when DN rises while D is low, and holds through
// post-evaluation (both high) and precharge (both low).
// No power pins (like the kit's models). The specify delays are ns at typ
// 1.20 V 27 C, slew 0.0186 ns, load 0.001 pF: the first point of each arc of
// lib/setro_typ_1p20V_27C.lib (an arc of one edge gives it for both), written
// by `tclsh setro.tcl char setro_tel2s_1 -corner typ -temp 27`.
`timescale 1ns/1ps
`celldefine
module setro_tel2s_1 (input D, input DN, output Q);
    reg IQ;
    always @(D or DN)
        if (D & !DN) IQ = 1'b1;
        else if (!D & DN) IQ = 1'b0;
    assign Q = IQ;
    specify
        (D => Q) = (0.083, 0.083);
        (DN => Q) = (0.134, 0.134);
    endspecify
endmodule
`endcelldefine
