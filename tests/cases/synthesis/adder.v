// Eight-bit adder with carry out.
module adder (
  input [7:0] a,
  input [7:0] b,
  output [8:0] sum
);
  assign sum = a + b;
endmodule
