// setro_dly2_1: fixed TEL delay, two delay units, non-inverting.
// Behavioural model, no power pins (like the kit's models). The specify
// delays are ns at typ 1.20 V 27 C, slew 0.0186 ns, load 0.001 pF: the first
// point of lib/setro_typ_1p20V_27C.lib, written by
// `tclsh setro.tcl char setro_dly2_1 -corner typ -temp 27`.
`timescale 1ns/1ps
`celldefine
module setro_dly2_1 (input A, output Y);
    assign Y = A;
    specify
        (A => Y) = (0.235, 0.237);
    endspecify
endmodule
`endcelldefine
