// Self-checking testbench of the input register and thermometer decoder.
`timescale 1ns / 1ps

module logic_bench #(
  parameter int unsigned LsbBits = 2  // 2 for the 8-bit wrapper, 4 for the 10-bit one
);

  localparam int unsigned CodeBits = LsbBits + 6;
  localparam int unsigned LineBits = LsbBits + 14;
  localparam int unsigned Codes = 2 ** CodeBits;
  localparam int unsigned ShuffledPasses = 4;
  localparam int unsigned ResetInterval = 37;  // codes between resets in the shuffled passes
  localparam logic [31:0] Seed = 32'h2545_f491;
  localparam int unsigned ReportLimit = 20;
  localparam logic [CodeBits-1:0] Alternating = CodeBits'(10'h2aa);
  localparam logic [CodeBits-1:0] Scramble = CodeBits'(10'h25a);

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [CodeBits-1:0] d = '0;
  logic [CodeBits+1:0] in;
  logic [LineBits-1:0] out;
  logic [7:1] row;
  logic [6:0] col;
  logic [LsbBits-1:0] lsb;

  int unsigned failures = 0;
  int unsigned checks = 0;
  logic [31:0] random_state = Seed;
  logic [CodeBits-1:0] order [Codes];

  // DEVICE UNDER TEST
  assign in = {rst_n, clk, d};
  assign {lsb, col, row} = out;

  if (LsbBits == 2) begin : eight_bit
    boxsteer_cosim dut (
      .in  (in),
      .out (out)
    );
  end else begin : ten_bit
    boxsteer10_cosim dut (
      .in  (in),
      .out (out)
    );
  end

  // REFERENCE
  // The reference works from the unary cell count. Row i is asserted once the
  // code asks for at least 8 * i cells, column j once the partial row holds
  // more than j cells.
  function automatic logic [LineBits-1:0] expected_lines(input logic [CodeBits-1:0] code);
    int unsigned unary;
    logic [7:1] row_expected;
    logic [6:0] col_expected;
    logic [LsbBits-1:0] lsb_expected;
    unary = int'(code) >> LsbBits;
    for (int i = 1; i <= 7; i++) row_expected[i] = unary >= 8 * i;
    for (int j = 0; j <= 6; j++) col_expected[j] = unary - 8 * (unary / 8) > j;
    lsb_expected = LsbBits'(int'(code) % 2 ** LsbBits);
    return {lsb_expected, col_expected, row_expected};
  endfunction

  // Unary cells that the array turns on for the present lines
  function automatic int unsigned cells_on();
    logic [8:0] row_line;
    logic [7:0] col_line;
    int unsigned count;
    row_line = {1'b0, row, 1'b1};
    col_line = {1'b0, col};
    count = 0;
    for (int i = 0; i < 8; i++)
      for (int j = 0; j < 8; j++)
        if (row_line[i] && (row_line[i + 1] || col_line[j])) count++;
    return count;
  endfunction

  function automatic logic [31:0] next_random(input logic [31:0] state);
    logic [31:0] value;
    value = state;
    value = value ^ (value << 13);
    value = value ^ (value >> 17);
    value = value ^ (value << 5);
    return value;
  endfunction

  // CHECKS
  task automatic check(input logic [CodeBits-1:0] code, input string step);
    logic [LineBits-1:0] expected;
    expected = expected_lines(code);
    checks++;
    if (out !== expected || cells_on() != int'(code) >> LsbBits) begin
      failures++;
      if (failures <= ReportLimit)
        $fdisplay(32'h8000_0002,
                  "logic_bench: %s code %0d at %0d ns: row %b col %b lsb %b, expected %b %b %b, %0d cells on",
                  step, code, $time, row, col, lsb, expected[6:0], expected[13:7], expected[LineBits-1:14], cells_on());
    end
  endtask

  // One clock period that loads the code, then checks that the register
  // holds it while d moves and clk falls.
  task automatic load(input logic [CodeBits-1:0] code);
    d = code;
    #5 clk = 1'b1;
    #1 check(code, "load");
    d = ~code;
    #2 check(code, "hold with d changed");
    #2 clk = 1'b0;
    #1 check(code, "hold after falling edge");
    d = code ^ Scramble;
    #9;
  endtask

  // Reset is asserted and released away from the clock edges. A rising edge
  // while it is asserted must not load d.
  task automatic reset_cycle(input logic [CodeBits-1:0] code);
    #3 rst_n = 1'b0;
    #1 check('0, "reset asserted");
    d = code;
    #1 clk = 1'b1;
    #1 check('0, "edge during reset");
    #2 clk = 1'b0;
    #3 rst_n = 1'b1;
    #1 check('0, "reset released");
    #8;
  endtask

  task automatic shuffle();
    logic [CodeBits-1:0] pick;
    logic [CodeBits-1:0] swap;
    for (int i = Codes - 1; i > 0; i--) begin
      random_state = next_random(random_state);
      pick = CodeBits'(random_state % (i + 1));
      swap = order[i];
      order[i] = order[pick];
      order[pick] = swap;
    end
  endtask

  // SEQUENCE
  initial begin
    #10 rst_n = 1'b1;
    load('1);
    reset_cycle('1);

    // Codes in order
    for (int code = 0; code < Codes; code++) load(CodeBits'(code));
    reset_cycle(Alternating);

    // Shuffled codes with resets in between
    for (int i = 0; i < Codes; i++) order[i] = CodeBits'(i);
    for (int pass = 0; pass < ShuffledPasses; pass++) begin
      shuffle();
      for (int i = 0; i < Codes; i++) begin
        load(order[i]);
        if (i % ResetInterval == ResetInterval - 1) reset_cycle(order[i]);
      end
    end

    // Every check must have run before the count is trusted.
    if (checks != 3 * (1 + Codes + ShuffledPasses * Codes)
                  + 3 * (2 + ShuffledPasses * (Codes / ResetInterval))) begin
      $fdisplay(32'h8000_0002, "logic_bench: %0d checks ran", checks);
      failures++;
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
