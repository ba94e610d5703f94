// Register and decoder that drive the row, column and LSB lines of the DAC.
module boxsteer_logic #(
  parameter int unsigned LsbBits = 2
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [LsbBits+5:0] d,
  output logic [7:1]         row,
  output logic [6:0]         col,
  output logic [LsbBits-1:0] lsb
);

  logic [LsbBits+5:0] code;

  input_register #(
    .LsbBits (LsbBits)
  ) u_register (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d),
    .q     (code)
  );

  thermometer_decoder #(
    .LsbBits (LsbBits)
  ) u_decoder (
    .code (code),
    .row  (row),
    .col  (col),
    .lsb  (lsb)
  );

endmodule
