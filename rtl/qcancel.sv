// Cancellation DAC code from the modulator's own state, and the sign-sign calibration of its gain.
module qcancel #(
    parameter int DEPTH = 1,                    // clk_ref cycles from capture to code
    parameter logic [8:0] GAIN_RESET = 9'd256,  // 1.0
    parameter logic [8:0] GAIN_MIN = 9'd128,    // 0.5
    parameter logic [8:0] GAIN_MAX = 9'd384     // 1.5
) (
    input  logic        clk_ref,
    input  logic        ref_reset,
    input  logic        clk_fb,
    input  logic        fb_reset,
    // modulator state (clk_fb)
    input  logic        mod,
    input  logic signed [22:0] first,
    // control (clk_ref)
    input  logic        run,            // enabled, locked and released
    input  logic        freeze,
    input  logic [3:0]  step,           // 1/16 of a gain LSB a decision
    input  logic        preset,
    input  logic [8:0]  preset_gain,
    output logic [8:0]  gain,           // gain / 256
    output logic        limit,          // the gain reached a limit since the last preset
    // DAC and sense comparator
    output logic [5:0]  dac_code,
    output logic        dac_sign,       // 1 sinks charge from vctrl
    output logic        sense_sample,
    output logic        sense_compare,
    input  logic        sense_sign
);

  // WIDTHS
  // s~ is kept in units of 2^-10 ring periods, -8 to 8. The code is gain * 16 * s~ in DAC
  // LSBs, below 1.5 * 16 * 1.97 = 48 on the ratio ramp at the upper gain limit, and it
  // saturates at 63 rather than wrapping.
  localparam int SUM_BITS = 14;
  localparam int PRODUCT_BITS = SUM_BITS + 10;
  localparam int SHAPE_BITS = 8;                 // fraction bits of the reshaped code
  localparam int LEVEL_BITS = PRODUCT_BITS - 14;
  localparam int ACCUMULATOR_BITS = 13;          // gain in 1/4096
  localparam logic [ACCUMULATOR_BITS-1:0] LOWEST = {GAIN_MIN, 4'd0};
  localparam logic [ACCUMULATOR_BITS-1:0] HIGHEST = {GAIN_MAX, 4'd0};
  localparam logic signed [LEVEL_BITS-1:0] CODE_MAX = 63;

  // RESIDUE OF THE DIVISION (clk_fb)
  // s~[n] = s[n] + (k[n] + k[n-1]) / 2^20 = mod[n] + mod[n-1] - first[n-1], where first is the
  // modulator's first accumulator. The register holds the last two terms, rounded to 2^-10.
  logic signed [24:0] residue_full;
  logic signed [SUM_BITS-1:0] residue;

  assign residue_full = (mod ? 25'sd1048576 : 25'sd0) - 25'(first) + 25'sd512;

  always_ff @(posedge clk_fb or posedge fb_reset) begin
    if (fb_reset)
      residue <= '0;
    else
      residue <= residue_full[SUM_BITS+9:10];
  end

  // CAPTURE
  // CROSSING: mod and the residue are taken on clk_ref's falling edge. While locked each fb
  // edge lies within about 0.5 ns of a clk_ref rising edge, so both have stood still for
  // 1.5 ns when they are taken. Outside lock the capture loads zeros and cannot go
  // metastable, and a whole clk_ref cycle of logic follows it before any output.
  logic capture_mod;
  logic signed [SUM_BITS-1:0] capture_residue;

  always_ff @(negedge clk_ref or posedge ref_reset) begin
    if (ref_reset) begin
      capture_mod <= 1'b0;
      capture_residue <= '0;
    end else if (run) begin
      capture_mod <= mod;
      capture_residue <= residue;
    end else begin
      capture_mod <= 1'b0;
      capture_residue <= '0;
    end
  end

  // PIPELINE
  // The capture falls in the middle of division n - 2 for the code that cancels the pump
  // pulse of reference cycle n, so DEPTH = 1 pairs them. Each further stage fires the code
  // one reference cycle later.
  logic signed [SUM_BITS-1:0] captured_sum;
  logic signed [SUM_BITS-1:0] sum;

  assign captured_sum = capture_residue + (capture_mod ? SUM_BITS'(1024) : '0);

  if (DEPTH == 1) begin : direct
    assign sum = captured_sum;
  end else begin : delayed
    logic [SUM_BITS-1:0] line [DEPTH-1];

    always_ff @(negedge clk_ref or posedge ref_reset) begin
      if (ref_reset) begin
        for (int stage = 0; stage < DEPTH - 1; stage++)
          line[stage] <= '0;
      end else begin
        line[0] <= captured_sum;
        for (int stage = 1; stage < DEPTH - 1; stage++)
          line[stage] <= line[stage-1];
      end
    end

    assign sum = line[DEPTH-2];
  end

  // RESHAPED CODE
  // First-order error feedback: the fraction that the code leaves out is carried into the
  // next one, so the truncation error is shaped by (1 - z^-1) and its mean is zero.
  logic [8:0] gain_used;
  logic signed [PRODUCT_BITS-1:0] product;
  logic [SHAPE_BITS-1:0] carried;
  logic signed [PRODUCT_BITS-7:0] shaped;
  logic signed [LEVEL_BITS-1:0] level;
  logic signed [LEVEL_BITS-1:0] clamped;
  logic positive, negative;

  assign product = $signed({1'b0, gain_used}) * sum;
  assign shaped = (PRODUCT_BITS - 6)'(product >>> 6) + $signed({1'b0, carried});
  assign level = shaped[PRODUCT_BITS-7:SHAPE_BITS];
  assign clamped = level > CODE_MAX ? CODE_MAX : level < -CODE_MAX ? -CODE_MAX : level;
  assign positive = sum > 0;
  assign negative = sum < 0;

  // Code 0 and a fresh error while not running.
  logic window_positive, window_negative;   // sgn(s~) of the code now on the DAC
  logic [LEVEL_BITS-1:0] magnitude;

  assign magnitude = clamped < 0 ? -clamped : clamped;

  always_ff @(negedge clk_ref or posedge ref_reset) begin
    if (ref_reset) begin
      gain_used <= GAIN_RESET;
      carried <= '0;
      dac_code <= '0;
      dac_sign <= 1'b0;
      window_positive <= 1'b0;
      window_negative <= 1'b0;
    end else begin
      gain_used <= gain;
      if (run) begin
        carried <= shaped[SHAPE_BITS-1:0];
        dac_code <= magnitude[5:0];
        dac_sign <= clamped > 0;
        window_positive <= positive;
        window_negative <= negative;
      end else begin
        carried <= '0;
        dac_code <= '0;
        dac_sign <= 1'b0;
        window_positive <= 1'b0;
        window_negative <= 1'b0;
      end
    end
  end

  // SENSE WINDOWS
  // sample and compare fall together at the edge that puts a code on the DAC, so the hold
  // spans that pulse and the pump pulse beside it, and rise together a cycle later to decide.
  // Both stay high (tracking) while not running, so the first window after a start is whole.
  logic holding;
  logic decided;                          // a whole window was decided at the last falling edge
  logic decided_positive, decided_negative;

  always_ff @(negedge clk_ref or posedge ref_reset) begin
    if (ref_reset) begin
      sense_sample <= 1'b1;
      sense_compare <= 1'b1;
      holding <= 1'b0;
      decided <= 1'b0;
      decided_positive <= 1'b0;
      decided_negative <= 1'b0;
    end else if (!run) begin
      sense_sample <= 1'b1;
      sense_compare <= 1'b1;
      holding <= 1'b0;
      decided <= 1'b0;
    end else if (holding) begin
      sense_sample <= 1'b1;
      sense_compare <= 1'b1;
      holding <= 1'b0;
      decided <= 1'b1;
      decided_positive <= window_positive;
      decided_negative <= window_negative;
    end else begin
      sense_sample <= 1'b0;
      sense_compare <= 1'b0;
      holding <= 1'b1;
      decided <= 1'b0;
    end
  end

  // DECISION
  // sense_sign settles about 1.3 ns after the falling edge that raised compare, so it is taken
  // into a flop at the next rising edge before any logic sees it, with the window it decides.
  // The gain then moves a cycle later, and the next decision comes a cycle after that.
  logic sign_taken;
  logic window_taken, taken_positive, taken_negative;

  always_ff @(posedge clk_ref or posedge ref_reset) begin
    if (ref_reset) begin
      sign_taken <= 1'b0;
      window_taken <= 1'b0;
      taken_positive <= 1'b0;
      taken_negative <= 1'b0;
    end else begin
      sign_taken <= sense_sign;
      window_taken <= decided && sense_compare;
      taken_positive <= decided_positive;
      taken_negative <= decided_negative;
    end
  end

  // GAIN CALIBRATION
  // Sign-sign LMS. A net charge still positive across a window with s~ > 0 means the DAC sank
  // too little, so G rises.
  logic [ACCUMULATOR_BITS-1:0] accumulator;
  logic [ACCUMULATOR_BITS:0] raised;
  logic [ACCUMULATOR_BITS:0] lowered;
  logic [ACCUMULATOR_BITS-1:0] stepped;
  logic up, down;

  assign up = window_taken
           && (taken_positive && sign_taken || taken_negative && !sign_taken);
  assign down = window_taken
             && (taken_positive && !sign_taken || taken_negative && sign_taken);
  assign raised = {1'b0, accumulator} + (ACCUMULATOR_BITS + 1)'(step);
  assign lowered = {1'b0, accumulator} - (ACCUMULATOR_BITS + 1)'(step);
  assign stepped = up ? (raised >= {1'b0, HIGHEST} ? HIGHEST : raised[ACCUMULATOR_BITS-1:0])
                      : (lowered <= {1'b0, LOWEST} ? LOWEST : lowered[ACCUMULATOR_BITS-1:0]);

  always_ff @(posedge clk_ref or posedge ref_reset) begin
    if (ref_reset) begin
      accumulator <= {GAIN_RESET, 4'd0};
      limit <= 1'b0;
    end else if (preset) begin
      accumulator <= {preset_gain, 4'd0};
      limit <= 1'b0;
    end else if (run && !freeze && (up || down)) begin
      accumulator <= stepped;
      if (stepped == LOWEST || stepped == HIGHEST)
        limit <= 1'b1;
    end
  end

  assign gain = accumulator[ACCUMULATOR_BITS-1:4];

endmodule
