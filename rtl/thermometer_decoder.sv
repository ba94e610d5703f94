// Binary-to-thermometer decoder for the row and column lines of the unary array.
module thermometer_decoder #(
  parameter int unsigned LsbBits = 2
) (
  input  logic [LsbBits+5:0] code,
  output logic [7:1]         row,
  output logic [6:0]         col,
  output logic [LsbBits-1:0] lsb
);

  logic [2:0] row_code;  // m / 8
  logic [2:0] col_code;  // m mod 8

  assign row_code = code[LsbBits+5:LsbBits+3];
  assign col_code = code[LsbBits+2:LsbBits];
  assign lsb      = code[LsbBits-1:0];

  always_comb begin
    for (int i = 1; i <= 7; i++) row[i] = row_code >= 3'(i);
    for (int j = 0; j <= 6; j++) col[j] = col_code > 3'(j);
  end

endmodule
