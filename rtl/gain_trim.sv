// Pump trim code from the two calibration counts, the integer ratio and the channel's kind.
module gain_trim #(
    parameter int COUNT_BITS = 12,
    // 80 t D N for each kind, from the model bench's design arithmetic (design notes)
    parameter int K_INTEGER = 105627,
    parameter int K_FIXED = 112355,
    parameter int K_SPREAD = 113979,
    parameter int K_PAIR = 106040
) (
    input  logic                  clk_ref,
    input  logic                  ref_reset,
    input  logic                  start,        // one cycle; the inputs stand until done
    input  logic [COUNT_BITS-1:0] count_low,
    input  logic [COUNT_BITS-1:0] count_high,
    input  logic [4:0]            nint,
    input  logic [1:0]            kind,         // integer, fixed fraction, spread, pair
    output logic                  done,         // one cycle, with the results standing
    output logic [6:0]            code,
    output logic                  limit,        // the code was clamped
    output logic signed [9:0]     difference    // count_high - count_low, saturated
);

  localparam int BASE = 40;                     // fins of the always-on base, t = 1 at 40
  localparam int CODE_MAX = 127;
  localparam logic signed [9:0] DIFFERENCE_MAX = 10'sd511;
  localparam logic signed [9:0] DIFFERENCE_MIN = -10'sd511 - 10'sd1;

  function automatic int larger(input int first, input int second);
    return first > second ? first : second;
  endfunction

  // WIDTHS
  // 2 K + D N stays below twice the larger of 2 K and D N.
  localparam int K_MAX = larger(larger(K_INTEGER, K_FIXED), larger(K_SPREAD, K_PAIR));
  localparam int PRODUCT_BITS = COUNT_BITS + 5;
  localparam int DIVISOR_BITS = PRODUCT_BITS + 1;
  localparam int DIVIDEND_BITS = larger($clog2(2 * K_MAX + 1), PRODUCT_BITS) + 1;
  localparam int STEP_BITS = $clog2(DIVIDEND_BITS + 1);

  // DIFFERENCE AND PRODUCT
  logic signed [COUNT_BITS:0] counted;
  logic [PRODUCT_BITS-1:0] product;
  logic [DIVIDEND_BITS-1:0] k_mode;

  assign counted = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
  assign product = PRODUCT_BITS'(counted[COUNT_BITS-1:0]) * PRODUCT_BITS'(nint);

  always_comb begin
    case (kind)
      2'd0:    k_mode = DIVIDEND_BITS'(K_INTEGER);
      2'd1:    k_mode = DIVIDEND_BITS'(K_FIXED);
      2'd2:    k_mode = DIVIDEND_BITS'(K_SPREAD);
      default: k_mode = DIVIDEND_BITS'(K_PAIR);
    endcase
  end

  // DIVISION
  // round(K / (D N)) is floor((2 K + D N) / (2 D N)), one quotient bit a clk_ref cycle, so
  // no wide divider stands between flops. The divisor is taken from the standing counts.
  logic busy;
  logic [STEP_BITS-1:0] steps;
  logic [DIVISOR_BITS-1:0] divisor;
  logic [DIVIDEND_BITS-1:0] shifter;            // dividend bits out, quotient bits in

  assign divisor = {product, 1'b0};
  logic [DIVISOR_BITS-1:0] remainder;
  logic [DIVISOR_BITS:0] widened;
  logic [DIVISOR_BITS:0] reduced;
  logic fits;

  assign widened = {remainder, shifter[DIVIDEND_BITS-1]};
  assign fits = widened >= {1'b0, divisor};
  assign reduced = fits ? widened - {1'b0, divisor} : widened;

  // CLAMP
  logic [DIVIDEND_BITS-1:0] rounded;
  logic too_low, too_high;

  assign rounded = {shifter[DIVIDEND_BITS-2:0], fits};
  assign too_high = rounded > DIVIDEND_BITS'(BASE + CODE_MAX);
  assign too_low = rounded < DIVIDEND_BITS'(BASE);

  always_ff @(posedge clk_ref or posedge ref_reset) begin
    if (ref_reset) begin
      busy <= 1'b0;
      steps <= '0;
      shifter <= '0;
      remainder <= '0;
      done <= 1'b0;
      code <= 7'(BASE);
      limit <= 1'b0;
      difference <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        difference <= counted > DIFFERENCE_MAX ? DIFFERENCE_MAX
                    : counted < DIFFERENCE_MIN ? DIFFERENCE_MIN : 10'(counted);
        if (counted <= 0) begin
          // A ring that does not speed up with vctrl gets the largest trim.
          busy <= 1'b0;
          code <= 7'(CODE_MAX);
          limit <= 1'b1;
          done <= 1'b1;
        end else begin
          busy <= 1'b1;
          steps <= '0;
          shifter <= (k_mode << 1) + DIVIDEND_BITS'(product);
          remainder <= '0;
        end
      end else if (busy) begin
        remainder <= reduced[DIVISOR_BITS-1:0];
        shifter <= rounded;
        steps <= steps + 1'b1;
        if (steps == STEP_BITS'(DIVIDEND_BITS - 1)) begin
          busy <= 1'b0;
          done <= 1'b1;
          code <= too_high ? 7'(CODE_MAX) : too_low ? 7'd0 : 7'(rounded - DIVIDEND_BITS'(BASE));
          limit <= too_high || too_low;
        end
      end
    end
  end

endmodule
