// =============================================================================
// alfric_seq_tb.sv  Self-checking testbench of alfric_seq
// =============================================================================

`timescale 1ns / 1ps

module alfric_seq_tb;

  localparam int PERIOD    = 1000;
  localparam int GAP       = 20;
  localparam int SYNC      = 2;
  localparam int PATTERNS  = 40;
  localparam int SEED      = 20261;

  // Digits D0 to D7 as characters: + - 0, and b for hi and lo together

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

  int passed;
  int failed;
  int unknown_outputs;
  int strobes;

  string   pattern [PATTERNS];
  int      expected_code [PATTERNS];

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

  // $isunknown on a concatenation reports x for known bits in Icarus 13, so
  // the outputs are copied into one vector first.
  function automatic bit unknown_output();
    logic [12:0] outputs;
    outputs = {sel_s, sel_f, sel_a, sel_b, code, valid};
    return $isunknown(outputs);
  endfunction

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %0t: %s (sel %b%b%b%b code %0d valid %b)", $time, what,
               sel_s, sel_f, sel_a, sel_b, code, valid);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Patterns
  // ---------------------------------------------------------------------------

  initial begin
    int    seed;
    int    pick;
    string symbols;
    seed    = SEED;
    symbols = "-0+";
    pattern[0]  = "00000000";
    pattern[1]  = "++++++++";
    pattern[2]  = "--------";
    pattern[3]  = "+-0+0-++";
    pattern[4]  = "-++0-00-";
    pattern[5]  = "0000000+";
    pattern[6]  = "0000000-";
    pattern[7]  = "+++++++-";
    pattern[8]  = "bbbbbbbb";
    pattern[9]  = "+b-b+0b+";
    pattern[10] = "-+-+-+-+";
    pattern[11] = "+-+-+-+-";
    for (int i = 12; i < PATTERNS; i++) begin
      pattern[i] = "";
      for (int k = 0; k < 8; k++) begin
        pick       = $unsigned($random(seed)) % 3;
        pattern[i] = {pattern[i], symbols.substr(pick, pick)};
      end
    end
    for (int i = 0; i < PATTERNS; i++)
      expected_code[i] = reference_code(pattern[i]);
  end

  // Hand-worked values of the reference, so that it cannot drift with the DUT
  initial begin
    #1;
    check(expected_code[0] == 127, "reference all 0");
    check(expected_code[1] == 255, "reference all +1");
    check(expected_code[2] == 0,   "reference all -1");
    check(expected_code[3] == 167, "reference mixed");
    check(expected_code[4] == 107, "reference mixed");
    check(expected_code[5] == 128, "reference last +1");
    check(expected_code[6] == 127, "reference last -1");
    check(expected_code[8] == 127, "reference hi and lo");
  end

  // ---------------------------------------------------------------------------
  // Clock and stimulus
  // ---------------------------------------------------------------------------

  initial clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // Model of the phase and of the comparators
  int  cycle;
  int  sync_count;
  int  current;
  int  next_pattern;
  bit  converting;
  bit  expect_valid;
  int  expect_code;
  bit  checking;
  int  filler_seed = SEED + 1;
  string filler = "+-0b";

  function automatic void drive_digit(byte d);
    hi = (d == "+") || (d == "b");
    lo = (d == "-") || (d == "b");
  endfunction

  // A reset in mid-conversion drops the pattern in flight
  always @(negedge rst_n) begin
    cycle       = 0;
    sync_count  = 0;
    converting  = 1'b0;
    expect_valid = 1'b0;
    expect_code = 0;
  end

  always @(posedge clk) begin
    if (checking && unknown_output()) begin
      unknown_outputs++;
      check(1'b0, "unknown output");
    end

    if (rst_n) begin
      if (sync_count < SYNC) sync_count++;
      else cycle = (cycle + 1) % 10;
    end

    if (cycle == 1 && sync_count == SYNC) begin
      current      = next_pattern % PATTERNS;
      next_pattern = next_pattern + 1;
      converting   = 1'b1;
    end

    // Comparators fire in the gap on the residue the ended phase left
    #GAP;
    if (converting && cycle >= 2)
      drive_digit(pattern[current][cycle - 2]);
    else
      drive_digit(filler[$unsigned($random(filler_seed)) % 4]);

    if (checking) begin
      check(sel_s === (cycle == 0), "sel_s");
      check(sel_f === (cycle == 1), "sel_f");
      check(sel_a === (cycle >= 2 && cycle <= 8 && cycle % 2 == 0), "sel_a");
      check(sel_b === (cycle >= 3 && cycle <= 7 && cycle % 2 == 1), "sel_b");
    end
  end

  // Outputs read at an edge are those from before it, so a change at the
  // wrong edge shows up here.
  always @(negedge clk) begin
    if (checking) begin
      if (unknown_output()) begin
        unknown_outputs++;
        check(1'b0, "unknown output");
      end
      check(valid === expect_valid, "valid held");
      check(code === expect_code[7:0], "code held");
    end

    if (converting && cycle == 9) begin
      expect_valid = 1'b1;
      expect_code  = expected_code[current];
      converting   = 1'b0;
    end else
      expect_valid = 1'b0;

    #1;
    if (checking) begin
      check(valid === expect_valid, "valid");
      check(code === expect_code[7:0], "code");
    end
  end

  always @(posedge valid) strobes++;

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  // Watchdog for a sequencer that stops strobing
  initial begin
    #((PATTERNS + 10) * 10 * PERIOD);
    failed++;
    $display("FAIL %0t: watchdog, %0d strobes", $time, strobes);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $fatal(1, "alfric_seq_tb timed out");
  end

  task automatic check_reset_state(input string what);
    check(!unknown_output(), {what, ": no x or z"});
    check({sel_s, sel_f, sel_a, sel_b} === 4'b1000, {what, ": sampling held"});
    check(valid === 1'b0 && code === 8'd0, {what, ": code and valid cleared"});
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    passed          = 0;
    failed          = 0;
    unknown_outputs = 0;
    strobes         = 0;
    next_pattern    = 0;
    checking        = 1'b0;
    hi              = 1'b0;
    lo              = 1'b0;

    // Power-up reset, asserted between edges
    rst_n = 1'b1;
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check_reset_state("power-up reset");
    #(3 * PERIOD + 300);
    check_reset_state("reset held");
    rst_n = 1'b1;
    checking = 1'b1;

    // Twelve fixed patterns, then a reset in cycle 5 of the next conversion
    wait (strobes == 12);
    do @(posedge clk); while (cycle != 5);
    #(PERIOD / 3);
    rst_n = 1'b0;
    #1;
    check_reset_state("reset in mid-conversion");
    #(PERIOD + 400);
    check_reset_state("mid-conversion reset held");
    rst_n = 1'b1;

    // The cut pattern is dropped and the rest run to the end
    wait (strobes == PATTERNS - 1);
    check(current == PATTERNS - 1, "every pattern converted");

    // A reset during the strobe clears it at once
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check_reset_state("reset during strobe");
    #1;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    checking = 1'b0;
    check(strobes == PATTERNS - 1, "one strobe for every finished conversion");
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "alfric_seq_tb failed");
    $finish;
  end

endmodule
