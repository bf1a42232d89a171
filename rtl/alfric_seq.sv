// =============================================================================
// alfric_seq.sv  Conversion sequencer and RSD shift-and-add
// =============================================================================

module alfric_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hi,
  input  logic       lo,
  output logic       sel_s,
  output logic       sel_f,
  output logic       sel_a,
  output logic       sel_b,
  output logic [7:0] code,
  output logic       valid
);

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------

  // rst_n asserts every register at once and is released two rising edges
  // later, so the first phase after release is a full sampling cycle.
  logic [1:0] reset_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // ---------------------------------------------------------------------------
  // Phase sequence
  // ---------------------------------------------------------------------------

  // Cycle  0  1  2  3  4  5  6  7  8  9
  // Phase  S  F  A  B  A  B  A  B  A  R
  logic [3:0] cycle;
  logic [3:0] cycle_next;
  logic [3:0] select_next;

  assign cycle_next = (cycle == 4'd9) ? 4'd0 : cycle + 4'd1;

  // select_next = {b, a, f, s}
  always_comb
    case (cycle_next)
      4'd0:                      select_next = 4'b0001;
      4'd1:                      select_next = 4'b0010;
      4'd2, 4'd4, 4'd6, 4'd8:    select_next = 4'b0100;
      4'd3, 4'd5, 4'd7:          select_next = 4'b1000;
      default:                   select_next = 4'b0000;
    endcase

  // Selects come straight from flops so that they cannot glitch
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      cycle                        <= 4'd0;
      {sel_b, sel_a, sel_f, sel_s} <= 4'b0001;
    end else begin
      cycle                        <= cycle_next;
      {sel_b, sel_a, sel_f, sel_s} <= select_next;
    end

  // ---------------------------------------------------------------------------
  // Digit capture and code
  // ---------------------------------------------------------------------------

  // hi and lo together cannot come from a working sub-ADC. It is taken as the
  // digit 0, halfway between the two claims.
  logic digit_plus;
  logic digit_minus;

  assign digit_plus  = hi & ~lo;
  assign digit_minus = lo & ~hi;

  // D0 to D6 as two unsigned words, D0 in the MSB. Seven shifts refill both
  // words in every conversion, so no digit survives into the next code.
  logic [6:0] plus;
  logic [6:0] minus;

  // The comparators decide in the gap after a rising edge, and the digit is
  // taken on the following falling edge: D(k) in cycle k + 2.
  // code and valid change together on the falling edge in cycle 9. valid
  // falls on the falling edge in cycle 0 of the next conversion, so it is
  // exactly one clock period long, and code holds until the next strobe.
  // A reset clears code to 0 and valid at once.
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) begin
      plus  <= 7'd0;
      minus <= 7'd0;
      code  <= 8'd0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      case (cycle)
        4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8: begin
          plus  <= {plus[5:0],  digit_plus};
          minus <= {minus[5:0], digit_minus};
        end
        4'd9: begin
          // sum((Dk + 1) 2^(6-k)), k = 0..7, floored: the half-weight last
          // digit adds one only when it is +1.
          code  <= 8'd127 + {1'b0, plus} - {1'b0, minus} + {7'd0, digit_plus};
          valid <= 1'b1;
        end
        default: ;
      endcase
    end

endmodule
