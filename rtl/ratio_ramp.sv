// Fraction of the fb domain, stepped or ramped over 4,000 fb cycles to each new channel.
module ratio_ramp #(
    parameter int STEPS = 4000
) (
    input  logic        clk_fb,
    input  logic        reset,
    // channel, taken on load
    input  logic        load,
    input  logic [2:0]  new_nsel,
    input  logic [19:0] new_fraction,
    input  logic        new_fractional,
    input  logic        new_sweep,      // the channel may sweep
    input  logic        new_ramp,
    // spread
    input  logic        spread_enable,
    input  logic        sweeping,
    output logic        profile_spread,
    // datapath
    output logic [2:0]  nsel,
    output logic [19:0] fraction,
    output logic        modulating,
    output logic        ramping
);

  localparam int STEP_BITS = $clog2(STEPS);
  localparam int QUOTIENT_BITS = 9;   // 2^20 / 4,000 is below 2^9
  localparam logic [2:0] IDLE = 3'd0, PARKING = 3'd1, DIVIDE = 3'd2, RAMP = 3'd3, PREPARE = 3'd4;
  localparam logic [STEP_BITS-1:0] STEPS_LESS_ONE = STEP_BITS'(STEPS - 1);
  localparam logic [STEP_BITS:0] MODULUS = (STEP_BITS + 1)'(STEPS);

  logic [2:0] state;
  logic [19:0] goal;
  logic fractional;                   // modulator state at the end of the move
  logic sweep;
  logic upward;
  logic [19:0] dividend;              // ends as the remainder
  logic [QUOTIENT_BITS-1:0] quotient;
  logic [3:0] bit_index;
  logic [STEP_BITS-1:0] step;
  logic [STEP_BITS:0] residue;       // remainder after the present step
  logic adjust;                       // carry of the present step
  logic parked;

  // DIVISION STEP
  logic [20:0] trial;

  assign trial = {1'b0, dividend} - (21'(STEPS) << bit_index);

  // RAMP STEP
  // The remainder accumulator starts at half the modulus and carries exactly remainder
  // times over the ramp, so the fraction lands on the goal. It runs one step ahead of
  // the fraction, so that one adder stands between flops at the fastest clk_fb, and
  // PREPARE takes its first step.
  logic [STEP_BITS+1:0] residue_sum;
  logic [STEP_BITS+1:0] residue_over;
  logic [STEP_BITS:0] residue_next;
  logic carry;
  logic [19:0] increment;
  logic [19:0] load_goal;

  assign residue_sum = (STEP_BITS + 2)'(residue) + (STEP_BITS + 2)'(dividend);
  assign residue_over = (STEP_BITS + 2)'(residue) + (STEP_BITS + 2)'(dividend)
                      - (STEP_BITS + 2)'(STEPS);
  assign carry = residue_sum >= (STEP_BITS + 2)'(STEPS);
  assign residue_next = carry ? residue_over[STEP_BITS:0] : residue_sum[STEP_BITS:0];
  assign increment = 20'(quotient) + 20'(adjust);
  assign load_goal = new_fractional ? new_fraction : '0;

  // The spread level crosses on its own two flops and can arrive before the channel it
  // belongs to, so the channel's own sweep bit gates it.
  assign profile_spread = spread_enable && sweep && fractional && modulating && state == IDLE;
  assign ramping = state != IDLE;

  always_ff @(posedge clk_fb or posedge reset) begin
    if (reset) begin
      state <= IDLE;
      goal <= '0;
      fractional <= 1'b0;
      sweep <= 1'b0;
      upward <= 1'b0;
      dividend <= '0;
      quotient <= '0;
      bit_index <= '0;
      step <= '0;
      residue <= '0;
      adjust <= 1'b0;
      parked <= 1'b0;
      nsel <= 3'd1;
      fraction <= '0;
      modulating <= 1'b0;
    end else if (load) begin
      nsel <= new_nsel;
      goal <= load_goal;
      fractional <= new_fractional;
      sweep <= new_sweep;
      parked <= 1'b0;
      if (!new_ramp) begin
        fraction <= load_goal;
        modulating <= new_fractional;
        state <= IDLE;
      end else if (load_goal == fraction) begin
        modulating <= new_fractional;
        state <= IDLE;
      end else
        state <= PARKING;
    end else begin
      case (state)
        // The triangle finishes at its top before the fraction moves.
        PARKING: begin
          parked <= !sweeping;
          if (parked && !sweeping) begin
            modulating <= 1'b1;
            upward <= goal > fraction;
            dividend <= goal > fraction ? goal - fraction : fraction - goal;
            quotient <= '0;
            bit_index <= 4'(QUOTIENT_BITS - 1);
            state <= DIVIDE;
          end
        end

        DIVIDE: begin
          if (!trial[20]) begin
            dividend <= trial[19:0];
            quotient[bit_index] <= 1'b1;
          end
          if (bit_index == '0) begin
            step <= '0;
            residue <= MODULUS >> 1;
            state <= PREPARE;
          end else
            bit_index <= bit_index - 1'b1;
        end

        PREPARE: begin
          residue <= residue_next;
          adjust <= carry;
          state <= RAMP;
        end

        RAMP: begin
          residue <= residue_next;
          adjust <= carry;
          fraction <= upward ? fraction + increment : fraction - increment;
          step <= step + 1'b1;
          if (step == STEPS_LESS_ONE) begin
            modulating <= fractional;
            state <= IDLE;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
