// Four-state testbench that the register and decoder leave reset with known outputs.
`timescale 1ns / 1ps

module reset_bench;

  localparam int unsigned Checkpoints = 5;

  logic clk = 1'b0;
  logic rst_n;  // unknown until asserted, as at power-up
  logic [7:0] d = 8'd0;
  logic [7:1] row;
  logic [6:0] col;
  logic [1:0] lsb;

  int unsigned unknown_outputs = 0;
  int unsigned checkpoints = 0;

  // DEVICE UNDER TEST
  boxsteer_logic dut (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d),
    .row   (row),
    .col   (col),
    .lsb   (lsb)
  );

  // CHECKS
  task automatic count_unknown(input string step);
    logic [15:0] lines;
    int unsigned count;
    lines = {lsb, col, row};
    count = 0;
    for (int k = 0; k < 16; k++)
      if (lines[k] !== 1'b0 && lines[k] !== 1'b1) count++;
    if (count != 0)
      $fdisplay(32'h8000_0002, "reset_bench: %0d unknown lines %s at %0d ns (%b)", count, step, $time, lines);
    unknown_outputs += count;
    checkpoints++;
  endtask

  // SEQUENCE
  // The clock stays low through reset, so only the asynchronous clear can
  // make the outputs known at the first two checkpoints.
  initial begin
    #2 rst_n = 1'b0;
    #5 count_unknown("after reset asserted");
    d = 8'd201;
    #8 rst_n = 1'b1;
    #5 count_unknown("after reset released");

    repeat (3) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      d = d + 8'd19;
      count_unknown("after a clock");
    end

    if (checkpoints != Checkpoints) begin
      $fdisplay(32'h8000_0002, "reset_bench: %0d of %0d checkpoints ran", checkpoints, Checkpoints);
      $fatal(1);
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
