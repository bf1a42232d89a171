// =============================================================================
// alfric_cosim.sv  Vector wrapper of alfric_seq for d_cosim
// =============================================================================

// One vector each way, passed bit by bit by alfric_cosim_shim.cpp. d_cosim
// connects its first node to the MSB:
//   din  = {lo, hi, rst_n, clk}
//   dout = {valid, code[7:0], sel_b, sel_a, sel_f, sel_s}

module alfric_cosim (
  input  logic [3:0]  din,
  output logic [12:0] dout
);

  logic       sel_s;
  logic       sel_f;
  logic       sel_a;
  logic       sel_b;
  logic [7:0] code;
  logic       valid;

  alfric_seq sequencer (
    .clk   (din[0]),
    .rst_n (din[1]),
    .hi    (din[2]),
    .lo    (din[3]),
    .sel_s (sel_s),
    .sel_f (sel_f),
    .sel_a (sel_a),
    .sel_b (sel_b),
    .code  (code),
    .valid (valid)
  );

  assign dout = {valid, code, sel_b, sel_a, sel_f, sel_s};

endmodule
