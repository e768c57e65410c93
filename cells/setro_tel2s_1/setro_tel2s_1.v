// setro_tel2s_1: TEL rail-order decoder latch. IQ (= Q) becomes 1 when D
// rises while DN is low, 0 when DN rises while D is low, and holds through
// post-evaluation (both high) and precharge (both low) if the rails fall
// close enough together.
// Precharge order: from both high, the datum's rail (the one that rose
// first) falling first lets its stage-1 node rise through the narrow
// precharge PMOS; once that node is high the partner rail, still high, pulls
// the other stage-1 node low, and that turns IQ (to 0 when D falls first
// from 1, to 1 when DN falls first from 0) unless the partner has fallen by
// then. The partner falling first moves nothing. The smallest skew between
// the falling rails (50 % points) that turns IQ, on the parasitic netlist in
// ngspice (datum rails 300 ps apart, then the falls; 1 ps bisection, 5 fF on
// Q, 0-100 % ramps of 40 ps), over -40, 27, 125 and 150 C: fast 1.32 V
// 122-134 ps, typ 1.20 V 180-190 ps, slow 1.08 V 280-303 ps. The extremes:
// fast -40 C, 20 ps ramps, 1 fF: 115 ps; slow -40 C, 270 ps ramps (about the
// slowest the routed TEL path gives the decoder), 5 fF: 411 ps. So IQ holds
// if the partner falls within T_HOLD, goes X from T_HOLD (the corners
// disagree) and turns at T_TURN. A heavier Q holds longer (typ 27 C, 20 fF:
// 196 ps; fast -40 C, 180 fF: 547 ps): past T_TURN the turn is the
// circuit's for a Q load up to 5 fF. The function gate's precharge-order
// cycles hold this against the netlist at typ and slow. The evaluation (from
// both low) is level-sensitive, as the statetable says.
// No power pins (like the kit's models). The specify delays are ns at typ
// 1.20 V 27 C, slew 0.0186 ns, load 0.001 pF: the first point of each arc of
// lib/setro_typ_1p20V_27C.lib (an arc of one edge gives it for both), written
// by `tclsh setro.tcl char setro_tel2s_1 -corner typ -temp 27`.
`timescale 1ns/1ps
`celldefine
module setro_tel2s_1 (input D, input DN, output Q);
    localparam T_HOLD = 0.114;    // ns: held if the partner falls sooner
    localparam T_TURN = 0.411;    // ns: turned if it falls this late or later
    reg IQ;
    reg [1:0] was = 2'b00;        // {D, DN} before this change
    reg to;                       // the value a precharge race turns IQ to
    integer n = 0;                // input changes so far
    integer at_hold = 0, at_turn = 0;   // the change that started a race, T_HOLD / T_TURN later
    always @(D or DN) begin
        n = n + 1;
        if (was === 2'b11 && (D ^ DN) === 1'b1) begin
            to = D;
            if (IQ !== to) begin
                at_hold <= #(T_HOLD) n;
                at_turn <= #(T_TURN) n;
            end
        end
        else if (D & !DN) IQ = 1'b1;
        else if (!D & DN) IQ = 1'b0;
        was = {D, DN};
    end
    // a race goes on only while no input has moved since it started
    always @(at_hold) if (at_hold == n) IQ = 1'bx;
    always @(at_turn) if (at_turn == n) IQ = to;
    assign Q = IQ;
    specify
        (D => Q) = (0.083, 0.083);
        (DN => Q) = (0.134, 0.134);
    endspecify
endmodule
`endcelldefine
