// Single-vector wrapper of the 10-bit boxsteer_logic for the ngspice d_cosim model.
module boxsteer10_cosim (
  input  wire [11:0] in,   // {rst_n, clk, d[9:0]}
  output wire [17:0] out   // {lsb[3:0], col[6:0], row[7:1]}
);

  boxsteer_logic #(
    .LsbBits (4)
  ) u_logic (
    .clk   (in[10]),
    .rst_n (in[11]),
    .d     (in[9:0]),
    .row   (out[6:0]),
    .col   (out[13:7]),
    .lsb   (out[17:14])
  );

endmodule
