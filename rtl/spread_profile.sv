// Triangular down-spread of the fraction, 0.5 % of the ratio over 8,000 fb cycles.
module spread_profile (
    input  logic        clk_fb,
    input  logic        reset,
    input  logic [4:0]  n,          // integer part of the ratio
    input  logic [19:0] k0,         // nominal fraction
    input  logic        spread,
    input  logic        park = 1'b0, // stop the sweep now, for a new fraction
    output logic [19:0] k,
    output logic        sweeping
);

  // ARITHMETIC
  // Each of the 4,000 steps of a slope takes ratio / 800,000 off the level, so a
  // slope spans ratio / 200. The quotient and remainder of that division are
  // found once, bit by bit, and a remainder accumulator that starts at half the
  // modulus lands the level on k0 - round(ratio / 200) and back on k0 exactly.
  // The level is k0 less the offset, kept as its own accumulator, and the remainder
  // accumulator runs one step ahead of it, so that one adder stands between flops at
  // the fastest clk_fb. PREPARE takes the first remainder step before the sweep.
  localparam int HALF_PERIOD = 4000;
  localparam int PERIOD = 2 * HALF_PERIOD;
  localparam logic [25:0] MODULUS = 800_000;
  localparam logic [1:0] PARK = 2'd0, DIVIDE = 2'd1, SWEEP = 2'd2, PREPARE = 2'd3;

  logic [1:0]  state;
  logic [24:0] ratio;        // n and k0 held for the sweep
  logic [24:0] dividend;     // ends as the remainder
  logic [5:0]  quotient;
  logic [2:0]  bit_index;
  logic [12:0] count;
  logic signed [20:0] level;
  logic [19:0] residue;      // remainder after the present step
  logic        adjust;       // carry or borrow of the present step
  logic [19:0] swept;        // k while dividing or sweeping

  logic [25:0] trial;
  logic        falling;
  logic        falling_ahead;
  logic [12:0] count_next;
  logic [20:0] residue_up;
  logic [20:0] residue_over;
  logic [20:0] residue_down;
  logic [20:0] residue_under;
  logic        carry, borrow;
  logic [19:0] residue_next;
  logic signed [20:0] level_next;
  logic        top;

  // DIVISION STEP
  assign trial = {1'b0, dividend} - (MODULUS << bit_index);

  // SLOPE STEP
  assign top = count == 13'(PERIOD - 1);
  assign count_next = top ? '0 : count + 13'd1;
  assign falling = count < 13'(HALF_PERIOD);
  assign level_next = falling ? level - 21'(quotient) - 21'(adjust)
                               : level + 21'(quotient) + 21'(adjust);

  // REMAINDER OF THE NEXT STEP
  assign falling_ahead = state != SWEEP || count_next < 13'(HALF_PERIOD);
  assign residue_up = residue + dividend[19:0];
  assign residue_over = residue + dividend[19:0] - MODULUS[20:0];
  assign carry = residue_up >= MODULUS[20:0];
  assign residue_down = {1'b0, residue} - {1'b0, dividend[19:0]};
  assign residue_under = {1'b0, residue} - {1'b0, dividend[19:0]} + MODULUS[20:0];
  assign borrow = residue_down[20];
  assign residue_next = falling_ahead ? (carry ? residue_over[19:0] : residue_up[19:0])
                                      : (borrow ? residue_under[19:0] : residue_down[19:0]);

  // Reset is asynchronous because clk_fb is still at power-up. A parked profile passes
  // k0 straight through, so k is k0 from reset on without an asynchronous load.
  assign k = state == PARK ? k0 : swept;

  always_ff @(posedge clk_fb or posedge reset) begin
    if (reset) begin
      state <= PARK;
      ratio <= '0;
      dividend <= '0;
      quotient <= '0;
      bit_index <= '0;
      count <= '0;
      level <= '0;
      residue <= '0;
      adjust <= 1'b0;
      swept <= '0;
    end else begin
      case (state)
        PARK: begin
          swept <= k0;
          if (spread) begin
            state <= DIVIDE;
            ratio <= {n, k0};
            dividend <= {n, k0};
            quotient <= '0;
            bit_index <= 3'd5;
          end
        end

        DIVIDE: begin
          swept <= ratio[19:0];
          if (!trial[25]) begin
            dividend <= trial[24:0];
            quotient[bit_index] <= 1'b1;
          end
          if (!spread)
            state <= PARK;
          else if (bit_index == 3'd0) begin
            state <= PREPARE;
            count <= '0;
            level <= {1'b0, ratio[19:0]};
            residue <= 20'(MODULUS / 2);
          end else
            bit_index <= bit_index - 3'd1;
        end

        PREPARE: begin
          residue <= residue_next;
          adjust <= carry;
          state <= spread ? SWEEP : PARK;
        end

        default: begin
          count <= count_next;
          level <= level_next;
          residue <= residue_next;
          adjust <= falling_ahead ? carry : borrow;
          // The register block refuses a fraction smaller than the depth. The clamp
          // keeps k from wrapping to the top of its range if one gets through.
          swept <= level_next < 0 ? '0 : level_next[19:0];
          // Spread stops, and a new ratio is taken, only at the top.
          if (top && !spread)
            state <= PARK;
          else if (top && {n, k0} != ratio) begin
            state <= DIVIDE;
            ratio <= {n, k0};
            dividend <= {n, k0};
            quotient <= '0;
            bit_index <= 3'd5;
          end
        end
      endcase
      // Park overrides only the state and swept, so that the channel crossing reaches no
      // other register. The rest is loaded again on the way out of PARK.
      if (park) begin
        state <= PARK;
        swept <= k0;
      end
    end
  end

  assign sweeping = state == SWEEP;

endmodule
