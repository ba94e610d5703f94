// Register and decoder that drive the row, column and LSB lines of the DAC.
module boxsteer_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] d,
  output logic [7:1] row,
  output logic [6:0] col,
  output logic [1:0] lsb
);

  logic [7:0] code;

  input_register u_register (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d),
    .q     (code)
  );

  thermometer_decoder u_decoder (
    .code (code),
    .row  (row),
    .col  (col),
    .lsb  (lsb)
  );

endmodule
