// Input code register with asynchronous active-low reset to code 0.
module input_register #(
  parameter int unsigned LsbBits = 2
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [LsbBits+5:0] d,
  output logic [LsbBits+5:0] q
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) q <= '0;
    else        q <= d;
  end

endmodule
