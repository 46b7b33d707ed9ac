// Sixteen-bit Fibonacci LFSR, taps 16, 14, 13 and 11, seeded by reset.
module lfsr (
  input clk,
  input reset_n,
  output reg [15:0] state
);
  wire feedback = state[15] ^ state[13] ^ state[12] ^ state[10];
  always @(posedge clk or negedge reset_n)
    if (!reset_n)
      state <= 16'hace1;
    else
      state <= {state[14:0], feedback};
endmodule
