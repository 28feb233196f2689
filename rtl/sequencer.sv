// Start-up sequencer: power-up, hold, band search, gain calibration, release, lock and restart.
module sequencer #(
    parameter int HOLD_CYCLES = 128,      // 0.5 us at 250 MHz
    parameter int HOLD_LIMIT = 2000,      // 8 us at 250 MHz
    parameter int LOCK_TIMEOUT = 2000     // 8 us at 250 MHz
) (
    input  logic        clk_ref,
    input  logic        ref_reset,
    // channel from the registers
    input  logic        enable,
    input  logic        spread,
    input  logic        mode,
    input  logic        pair,
    input  logic [4:0]  nint,
    input  logic [19:0] frac,
    // search and lock
    input  logic        fb_active,
    input  logic        search_done,
    input  logic        no_edge,
    input  logic        missed,
    input  logic        calibration_done,
    input  logic        calibration_no_edge,
    input  logic        lock_seen,
    input  logic        lost,
    output logic        search_run,
    output logic        calibration_run,
    output logic [1:0]  kind,           // integer, fixed fraction, spread, pair
    output logic [4:0]  channel_nint,   // integer part of the captured channel
    output logic        lock_arm,
    // loop controls
    output logic        pd,
    output logic        hold,
    output logic [3:0]  icp,
    output logic        lock,
    output logic        cal_fail,
    output logic [2:0]  state,
    // channel for the fb domain
    output logic [2:0]  fb_nsel,
    output logic [19:0] fb_fraction,
    output logic        fb_fractional,
    output logic        fb_sweep,
    output logic        fb_ramp,
    output logic        fb_spread
);

  localparam logic [2:0] OFF = 3'd0, HOLD = 3'd1, SEARCH = 3'd2, LOCK_WAIT = 3'd3,
                         LOCKED = 3'd4, FAILED = 3'd5, CALIBRATE = 3'd6;
  localparam int TIMER_BITS = $clog2(LOCK_TIMEOUT + 1);

  // ACTIVE CHANNEL
  logic active_spread, active_mode, active_pair;
  logic [4:0] active_nint;
  logic [19:0] active_frac;
  logic [TIMER_BITS-1:0] timer;
  logic [TIMER_BITS-1:0] held;

  logic new_ratio, new_mode, new_spread;
  logic lost_before;                      // lock lost once since the channel was captured

  assign new_ratio = nint != active_nint || frac != active_frac || pair != active_pair;
  assign new_mode = mode != active_mode;
  assign new_spread = spread != active_spread;

  // NEXT STATE
  logic [2:0] state_next;
  logic capture;

  always_comb begin
    state_next = state;
    capture = 1'b0;
    if (!enable)
      state_next = OFF;
    else
      case (state)
        OFF: begin
          state_next = HOLD;
          capture = 1'b1;
        end

        HOLD, SEARCH, CALIBRATE: begin
          if (new_ratio || new_mode || new_spread) begin
            state_next = HOLD;
            capture = 1'b1;
          end else if (state == HOLD && (timer == TIMER_BITS'(HOLD_CYCLES - 1)
                                         || held == TIMER_BITS'(HOLD_LIMIT - 1)))
            state_next = SEARCH;
          else if (state == SEARCH && search_done)
            state_next = no_edge || missed ? FAILED : CALIBRATE;
          else if (state == CALIBRATE && calibration_done)
            state_next = calibration_no_edge ? FAILED : LOCK_WAIT;
        end

        LOCK_WAIT: begin
          if (new_ratio || new_mode) begin
            state_next = HOLD;
            capture = 1'b1;
          end else if (lock_seen)
            state_next = LOCKED;
          else if (timer == TIMER_BITS'(LOCK_TIMEOUT - 1))
            state_next = FAILED;
        end

        LOCKED: begin
          // A mode change keeps the band only where the search aimed at the pair.
          if (lost && lost_before)
            state_next = FAILED;
          else if (lost || new_ratio || (new_mode && !active_pair)) begin
            state_next = HOLD;
            capture = 1'b1;
          end
        end

        default: begin
          if (new_ratio || new_mode || new_spread) begin
            state_next = HOLD;
            capture = 1'b1;
          end
        end
      endcase
  end

  // STATE AND OUTPUTS
  always_ff @(posedge clk_ref or posedge ref_reset) begin
    if (ref_reset) begin
      state <= OFF;
      timer <= '0;
      held <= '0;
      active_spread <= 1'b0;
      active_mode <= 1'b0;
      active_pair <= 1'b0;
      active_nint <= 5'd15;
      active_frac <= '0;
      pd <= 1'b1;
      hold <= 1'b1;
      search_run <= 1'b0;
      calibration_run <= 1'b0;
      lock_arm <= 1'b0;
      lock <= 1'b0;
      cal_fail <= 1'b0;
      lost_before <= 1'b0;
    end else begin
      state <= state_next;
      timer <= state_next != state || capture ? '0 : timer + 1'b1;
      held <= state_next != state || capture ? '0 : held + 1'b1;
      // Hold lasts HOLD_CYCLES of a running ring, so that a search never starts on a ring
      // that is still stopped. Past HOLD_LIMIT the search goes ahead and finds no fb edge.
      if (state_next == HOLD && state == HOLD && !capture && !fb_active)
        timer <= '0;
      // A restart after a loss captures the same channel and keeps the count, so a narrow
      // miss that locks and drifts off fails on its second loss instead of retrying.
      if (state == LOCKED && lost)
        lost_before <= 1'b1;
      else if (capture)
        lost_before <= 1'b0;
      if (capture) begin
        active_spread <= spread;
        active_mode <= mode;
        active_pair <= pair;
        active_nint <= nint;
        active_frac <= frac;
      end else if (state_next == LOCKED || state_next == LOCK_WAIT) begin
        active_spread <= spread;
        active_mode <= mode;
      end
      pd <= state_next == OFF;
      hold <= state_next == OFF || state_next == HOLD || state_next == SEARCH
           || state_next == CALIBRATE || state_next == FAILED;
      search_run <= state_next == SEARCH;
      calibration_run <= state_next == CALIBRATE;
      lock_arm <= state_next == LOCK_WAIT || state_next == LOCKED;
      lock <= state_next == LOCKED;
      cal_fail <= state_next == FAILED;
    end
  end

  // SEARCH RATIO
  // The search and the calibration divide by the middle of the range that the channel holds
  // without a new search: the integer and fractional pair, the sweep, or the fixed ratio. Half
  // the spread depth is ratio / 400, here ratio (2^-9 + 2^-11 + 2^-14), 0.1 % high.
  logic [24:0] active_ratio;
  logic [19:0] half_depth;
  logic [19:0] middle;
  logic searching;

  assign active_ratio = {active_nint, active_frac};
  assign half_depth = 20'(active_ratio >> 9) + 20'(active_ratio >> 11) + 20'(active_ratio >> 14);
  assign middle = active_pair ? active_frac >> 1
                : !active_mode ? '0
                : active_spread ? active_frac - half_depth : active_frac;
  assign searching = state != LOCK_WAIT && state != LOCKED;

  assign icp = 4'(active_nint - 5'd4);
  assign channel_nint = active_nint;
  assign fb_nsel = 3'(active_nint - 5'd14);
  assign fb_fraction = searching ? middle : active_mode ? active_frac : '0;
  assign fb_fractional = searching ? active_pair || active_mode : active_mode;
  assign fb_sweep = !searching && active_mode;
  assign fb_ramp = state == LOCKED;
  assign fb_spread = !searching && active_mode && active_spread;
  assign kind = active_pair ? 2'd3 : !active_mode ? 2'd0 : active_spread ? 2'd2 : 2'd1;

endmodule
