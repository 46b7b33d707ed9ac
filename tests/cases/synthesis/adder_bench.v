// Adder bench printing the sum of every pair of operands.
`timescale 1ns / 1ps
module bench;
  reg [7:0] a;
  reg [7:0] b;
  wire [8:0] sum;
  integer k;

  adder dut (.a(a), .b(b), .sum(sum));

  initial begin
    for (k = 0; k < 65536; k = k + 1) begin
      {a, b} = k;
      #1 $display("%b %b %b", a, b, sum);
    end
    $finish(0);
  end
endmodule
