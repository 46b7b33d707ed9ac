// Counter bench printing the count after every falling clock edge.
`timescale 1ns / 1ps
module bench;
  reg clk = 0;
  reg reset_n = 0;
  reg enable = 0;
  wire [7:0] count;
  integer seed = 7;
  integer cycle;

  counter dut (.clk(clk), .reset_n(reset_n), .enable(enable), .count(count));

  always #5 clk = ~clk;

  initial begin
    for (cycle = 0; cycle < 1000; cycle = cycle + 1) begin
      @(negedge clk);
      $display("%0d %b %b %b", cycle, reset_n, enable, count);
      enable = ($random(seed) & 3) != 0;
      reset_n = cycle > 2;
      // an asynchronous reset pulse between clock edges
      if (cycle == 600) begin
        #2 reset_n = 0;
        #1 reset_n = 1;
      end
    end
    $finish(0);
  end
endmodule
