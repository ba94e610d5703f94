// Single-vector wrapper of boxsteer_logic for the ngspice d_cosim model.
module boxsteer_cosim (
  input  wire [9:0]  in,   // {rst_n, clk, d[7:0]}
  output wire [15:0] out   // {lsb[1:0], col[6:0], row[7:1]}
);

  boxsteer_logic u_logic (
    .clk   (in[8]),
    .rst_n (in[9]),
    .d     (in[7:0]),
    .row   (out[6:0]),
    .col   (out[13:7]),
    .lsb   (out[15:14])
  );

endmodule
