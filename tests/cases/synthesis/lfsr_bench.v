// LFSR bench printing the state after every falling clock edge.
`timescale 1ns / 1ps
module bench;
  reg clk = 0;
  reg reset_n = 0;
  wire [15:0] state;
  integer cycle;

  lfsr dut (.clk(clk), .reset_n(reset_n), .state(state));

  always #5 clk = ~clk;

  initial begin
    for (cycle = 0; cycle < 1000; cycle = cycle + 1) begin
      @(negedge clk);
      $display("%0d %b %b", cycle, reset_n, state);
      reset_n = cycle > 2;
      if (cycle == 600) begin
        #2 reset_n = 0;
        #1 reset_n = 1;
      end
    end
    $finish(0);
  end
endmodule
