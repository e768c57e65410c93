// setro_dly_chain: a small test block for setro_dly2_1 in the ORFS flow.
// Each bit is launched by a kit flop, runs through DEPTH hand-placed delay
// cells in series and is captured by a second kit flop.  The delay cells
// are instantiated by hand (synthesis never picks them: DONT_USE_CELLS) and
// kept out of the resizer with set_dont_touch (block/dont_touch.tcl).
//
// SETRO_STANDIN selects the kit's sg13g2_dlygate4sd2_1 (A -> X) in place of
// setro_dly2_1 (A -> Y), so the flow can be run before our views exist.
`ifdef SETRO_STANDIN
  `define SETRO_DLY(inst, a, y) (* keep *) sg13g2_dlygate4sd2_1 inst (.A(a), .X(y))
`else
  `define SETRO_DLY(inst, a, y) (* keep *) setro_dly2_1 inst (.A(a), .Y(y))
`endif

module setro_dly_chain (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [1:0] d,
    output wire [1:0] q
);
    reg  [1:0] launch;
    reg  [1:0] capture;
    wire [1:0] s1, s2, s3, s4;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) launch <= 2'b00;
        else        launch <= d;

    // Bit 0: four delay cells in series.
    `SETRO_DLY(dly0_1, launch[0], s1[0]);
    `SETRO_DLY(dly0_2, s1[0],     s2[0]);
    `SETRO_DLY(dly0_3, s2[0],     s3[0]);
    `SETRO_DLY(dly0_4, s3[0],     s4[0]);
    // Bit 1: four delay cells in series.
    `SETRO_DLY(dly1_1, launch[1], s1[1]);
    `SETRO_DLY(dly1_2, s1[1],     s2[1]);
    `SETRO_DLY(dly1_3, s2[1],     s3[1]);
    `SETRO_DLY(dly1_4, s3[1],     s4[1]);

    always @(posedge clk or negedge rst_n)
        if (!rst_n) capture <= 2'b00;
        else        capture <= s4;

    assign q = capture;
endmodule
