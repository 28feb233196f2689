// Second-order single-bit delta-sigma modulator that dithers the N/N+1 divider.
module dsm2 (
    input  logic        clk_fb,
    input  logic        reset,
    input  logic        enable,
    input  logic [19:0] k,          // fraction, k / 2^20
    output logic        mod,
    output logic        overload,   // an accumulator clamped on the last edge
    output logic signed [22:0] first_state  // first accumulator, for the cancellation
);

  // WIDTHS
  // Both accumulators count in units of 2^-20. The second one falls to about -132
  // on a 4,000-cycle ramp out of integer mode, so it holds -256 to 256.
  localparam int FIRST_BITS = 23;   // -4 to 4
  localparam int SECOND_BITS = 29;  // -256 to 256
  localparam logic signed [FIRST_BITS:0] FIRST_MAX = 2 ** (FIRST_BITS - 1) - 1;
  localparam logic signed [FIRST_BITS:0] FIRST_MIN = -(2 ** (FIRST_BITS - 1));
  localparam logic signed [SECOND_BITS:0] SECOND_MAX = 2 ** (SECOND_BITS - 1) - 1;
  localparam logic signed [SECOND_BITS:0] SECOND_MIN = -(2 ** (SECOND_BITS - 1));
  localparam logic signed [SECOND_BITS:0] ONE = 2 ** 20;

  logic signed [FIRST_BITS-1:0] first;
  logic signed [SECOND_BITS-1:0] second;
  logic signed [FIRST_BITS:0] first_sum;
  logic signed [SECOND_BITS:0] second_sum;
  logic signed [FIRST_BITS-1:0] first_next;
  logic signed [SECOND_BITS-1:0] second_next;
  logic signed [FIRST_BITS:0] first_feedback;
  logic signed [SECOND_BITS:0] feedback;
  logic first_high, first_low, second_high, second_low;

  // QUANTIZER
  // Both integrators delay, so that one adder stands between flops at the fastest clk_fb.
  // The second one's feedback is doubled to keep the (1 - z^-1)^2 noise shaping, and mod
  // lags k by two edges where a delay-free second integrator gave one.
  assign mod = ~second[SECOND_BITS-1];
  assign first_state = first;
  assign feedback = mod ? 2 * ONE : '0;
  assign first_feedback = mod ? ONE[FIRST_BITS:0] : '0;

  // FIRST ACCUMULATOR
  assign first_sum = (FIRST_BITS + 1)'(first) + $signed({4'b0, k}) - first_feedback;
  assign first_high = first_sum > FIRST_MAX;
  assign first_low = first_sum < FIRST_MIN;
  assign first_next = first_high ? FIRST_MAX[FIRST_BITS-1:0]
                    : first_low ? FIRST_MIN[FIRST_BITS-1:0] : first_sum[FIRST_BITS-1:0];

  // SECOND ACCUMULATOR
  assign second_sum = (SECOND_BITS + 1)'(second) + (SECOND_BITS + 1)'(first) - feedback;
  assign second_high = second_sum > SECOND_MAX;
  assign second_low = second_sum < SECOND_MIN;
  assign second_next = second_high ? SECOND_MAX[SECOND_BITS-1:0]
                     : second_low ? SECOND_MIN[SECOND_BITS-1:0] : second_sum[SECOND_BITS-1:0];

  // STATE
  // The second accumulator clears to -1 so that a zero fraction is a fixed
  // point with mod low. Reset is asynchronous because clk_fb is still at power-up.
  always_ff @(posedge clk_fb or posedge reset) begin
    if (reset) begin
      first <= '0;
      second <= '1;
      overload <= 1'b0;
    end else if (!enable) begin
      first <= '0;
      second <= '1;
      overload <= 1'b0;
    end else begin
      first <= first_next;
      second <= second_next;
      overload <= first_high || first_low || second_high || second_low;
    end
  end

endmodule
