// =============================================================================
// alfric_reset_tb.sv  Reset and unknown-output test of alfric_seq
// =============================================================================

`timescale 1ns / 1ps

module alfric_reset_tb;

  localparam int PERIOD     = 1000;
  localparam int GAP        = 20;
  localparam int SYNC       = 2;
  localparam int SEED       = 40417;
  localparam int WATCHDOG   = 80;

  logic       clk;
  logic       rst_n;
  logic       hi;
  logic       lo;
  logic       sel_s;
  logic       sel_f;
  logic       sel_a;
  logic       sel_b;
  logic [7:0] code;
  logic       valid;

  alfric_seq dut (.*);

  // $isunknown on a concatenation reports x for known bits in Icarus 13, so
  // the outputs are gathered on one net first.
  wire [12:0] outputs = {sel_s, sel_f, sel_a, sel_b, code, valid};

  int    unknown_outputs;
  int    passed;
  int    failed;
  int    strobes;
  int    strobes_in_reset;
  int    expected_strobes;
  bit    checking;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %0t: %s (sel %b%b%b%b code %b valid %b)", $time, what,
               sel_s, sel_f, sel_a, sel_b, code, valid);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Unknown outputs
  // ---------------------------------------------------------------------------

  // Every change of an output is seen here, so an x or z that lasts a single
  // time step is counted too.
  always @(outputs)
    if (checking && $isunknown(outputs)) begin
      unknown_outputs++;
      $display("FAIL %0t: unknown output %b", $time, outputs);
    end

  always @(posedge checking)
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("FAIL %0t: unknown output %b at reset", $time, outputs);
    end

  // ---------------------------------------------------------------------------
  // Reference
  // ---------------------------------------------------------------------------

  // floor(sum((Dk + 1) 2^(6-k))), kept in half-LSB units until the end
  function automatic int reference_code(string digits);
    int twice;
    twice = 0;
    for (int k = 0; k < 8; k++)
      case (digits[k])
        "+":     twice += 2 << (7 - k);
        "-":     twice += 0;
        default: twice += 1 << (7 - k);
      endcase
    return twice >>> 1;
  endfunction

  initial begin
    #1;
    check(reference_code("00000000") == 127, "reference all 0");
    check(reference_code("++++++++") == 255, "reference all +1");
    check(reference_code("--------") == 0,   "reference all -1");
    check(reference_code("+-0+0-++") == 167, "reference mixed");
  end

  // ---------------------------------------------------------------------------
  // Clock and comparators
  // ---------------------------------------------------------------------------

  // The clock starts only after rst_n is asserted, so that no edge can give
  // a register a known value before its reset does.
  bit clock_on;

  initial begin
    wait (clock_on);
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // cycle is -1 while the sequencer is held: in reset and for SYNC edges
  // after release.
  int    cycle = -1;
  int    released_edges;
  int    expect_code;
  int    seed = SEED;
  string digits;
  string symbols = "+-0b";

  function automatic string random_digits();
    string text;
    int    pick;
    text = "";
    for (int k = 0; k < 8; k++) begin
      pick = $unsigned($random(seed)) % 4;
      text = {text, symbols.substr(pick, pick)};
    end
    return text;
  endfunction

  // The comparators only drive a decision in cycles 2 to 9, where it is
  // taken. In every other cycle and in reset they are left unknown, so an
  // unused decision that reaches an output is counted.
  task automatic drive_digit(input int position);
    byte symbol;
    if (position < 0) begin
      hi = 1'bx;
      lo = 1'bx;
    end else begin
      symbol = digits[position];
      hi = (symbol == "+") || (symbol == "b");
      lo = (symbol == "-") || (symbol == "b");
    end
  endtask

  always @(negedge rst_n) begin
    cycle          = -1;
    released_edges = 0;
    expect_code    = 0;
    drive_digit(-1);
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      if (released_edges < SYNC) released_edges++;
      if (released_edges == SYNC) cycle = (cycle == 9) ? 0 : cycle + 1;
      if (cycle == 0) digits = random_digits();
    end

    #GAP;
    drive_digit((cycle >= 2) ? cycle - 2 : -1);

    if (checking) begin
      check(sel_s === (cycle <= 0), "sel_s");
      check(sel_f === (cycle == 1), "sel_f");
      check(sel_a === (cycle >= 2 && cycle <= 8 && cycle % 2 == 0), "sel_a");
      check(sel_b === (cycle >= 3 && cycle <= 7 && cycle % 2 == 1), "sel_b");
    end
  end

  always @(negedge clk) begin
    if (cycle == 9) begin
      expect_code = reference_code(digits);
      expected_strobes++;
    end
    #1;
    if (checking) begin
      check(valid === (cycle == 9), "valid");
      check(code === expect_code[7:0], "code");
    end
  end

  always @(posedge valid) begin
    strobes++;
    if (rst_n !== 1'b1) strobes_in_reset++;
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  task automatic check_held(input string what);
    check(!$isunknown(outputs), {what, ": no x or z"});
    check({sel_s, sel_f, sel_a, sel_b} === 4'b1000, {what, ": sampling held"});
    check(code === 8'd0 && valid === 1'b0, {what, ": code and valid cleared"});
  endtask

  // Reset asserted between edges in the given cycle, for the given time
  task automatic reset_in_cycle(input int in_cycle, input int offset, input int width,
                                input string what);
    do @(posedge clk); while (cycle != in_cycle);
    #(offset);
    rst_n = 1'b0;
    #1;
    check_held(what);
    #(width - 1);
    check_held({what, ", before release"});
    rst_n = 1'b1;
  endtask

  task automatic conversions(input int count);
    int target;
    target = expected_strobes + count;
    wait (expected_strobes == target);
    @(posedge clk);
  endtask

  initial begin
    #(WATCHDOG * 10 * PERIOD);
    failed++;
    $display("FAIL %0t: watchdog, %0d strobes", $time, strobes);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $fatal(1, "alfric_reset_tb timed out");
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);
    unknown_outputs  = 0;
    passed           = 0;
    failed           = 0;
    strobes          = 0;
    strobes_in_reset = 0;
    expected_strobes = 0;
    checking         = 1'b0;

    // Power-up: every register, rst_n and the clock unknown
    rst_n    = 1'bx;
    clock_on = 1'b0;
    drive_digit(-1);
    #(2 * PERIOD + 300);
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    check_held("power-up reset");
    #(PERIOD / 2);
    clock_on = 1'b1;
    #(4 * PERIOD);
    check_held("power-up reset held");
    rst_n = 1'b1;
    conversions(6);

    // Mid-conversion resets, the first across two clock edges and the
    // second a 200 ns pulse between two edges
    reset_in_cycle(5, PERIOD / 3, PERIOD + 400, "reset in cycle 5");
    conversions(4);
    reset_in_cycle(2, 600, 200, "short reset in cycle 2");
    conversions(3);

    // Reset while valid is asserted
    reset_in_cycle(9, 700, 100, "reset during strobe");
    conversions(3);

    // Reset again before the synchroniser has released the sequencer
    reset_in_cycle(9, 700, 500, "reset before a release");
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check_held("reset one edge after release");
    #(PERIOD);
    rst_n = 1'b1;
    conversions(3);

    checking = 1'b0;
    check(strobes == expected_strobes, "one strobe for every finished conversion");
    check(strobes_in_reset == 0, "no strobe while rst_n is low");
    check(expected_strobes == 21, "conversions run");
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || unknown_outputs != 0) $fatal(1, "alfric_reset_tb failed");
    $finish;
  end

endmodule
