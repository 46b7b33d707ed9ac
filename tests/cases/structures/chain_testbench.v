// Shifts a 20-bit pattern through the chain model and compares every bit at Q.
`timescale 1ns / 1ps
module chain_testbench;
  localparam STAGES = 16;
  localparam BITS = 20;
  localparam [BITS-1:0] PATTERN = 20'b1011_0011_1000_1101_0110;
  reg clock = 0, data = 0, reset_n = 0;
  wire q;
  integer edge_count, errors = 0;
  chain dut (.CLK(clock), .D(data), .RESET_B(reset_n), .Q(q));
  always #5 clock = ~clock;
  initial begin
    #12 reset_n = 1;
    for (edge_count = 0; edge_count < BITS + STAGES; edge_count = edge_count + 1) begin
      @(negedge clock) data = edge_count < BITS ? PATTERN[BITS - 1 - edge_count] : 1'b0;
      // Q before this rising edge holds the bit shifted in STAGES edges ago
      #4;
      if (q !== (edge_count >= STAGES ? PATTERN[BITS - 1 - (edge_count - STAGES)] : 1'b0)) begin
        errors = errors + 1;
        $display("edge %0d: Q = %b", edge_count, q);
      end
    end
    if (errors == 0) $display("CHAIN PASS");
    else $display("CHAIN FAIL %0d", errors);
    $finish;
  end
endmodule
