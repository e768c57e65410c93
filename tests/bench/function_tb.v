// Function gate testbench: drives PATTERN (MSB first, one bit per PERIOD)
// into the cell's input (IN_PIN) and prints its output (OUT_PIN) sampled
// 1 ps before the end of each bit period.
// Run with iverilog -gspecify so the model's path delays are applied.
`timescale 1ps/1ps
module setro_function_tb;
  parameter NBITS = 20;
  parameter [NBITS-1:0] PATTERN = 0;
  parameter PERIOD = 1000;
  reg A;
  wire Y;
  integer k;
  `CELL dut (.`IN_PIN(A), .`OUT_PIN(Y));
  initial begin
    $write("SAMPLES ");
    for (k = 0; k < NBITS; k = k + 1) begin
      A = PATTERN[NBITS-1-k];
      #(PERIOD-1) $write("%b", Y);
      #1;
    end
    $write("\n");
    $finish;
  end
endmodule
