// Eight-bit counter with enable and asynchronous active-low reset.
module counter (
  input clk,
  input reset_n,
  input enable,
  output reg [7:0] count
);
  always @(posedge clk or negedge reset_n)
    if (!reset_n)
      count <= 8'd0;
    else if (enable)
      count <= count + 8'd1;
endmodule
