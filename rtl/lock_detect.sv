// Lock and loss-of-lock detection from the fb count less the ref count.
module lock_detect #(
    parameter int WINDOW = 64,       // ref cycles
    parameter int LOCK_WINDOWS = 16,  // one count over 1,024 cycles, 0.098 %
    parameter int COUNT_BITS = 12,
    parameter int PHASE_BITS = 10
) (
    input  logic clk_ref,
    input  logic ref_reset,
    input  logic clk_fb,
    input  logic fb_reset,
    input  logic arm,
    output logic lock,
    output logic lost                // one clk_ref cycle when a held lock is lost
);

  // The difference is summed over each window, so its move is judged on the window mean.
  // A single sample a window moves by 1 or 2 for a steady 0.65 % error, depending on the
  // start phase, while the mean moves by 1.66 over four windows at every phase.
  // The count is an integer, so each window mean can be off by up to half a count, and a
  // steady error below two counts over 1,024 cycles (0.195 %) can still pass 16 windows at
  // some start phases. Such a near miss drifts two counts soon after lock, and the
  // sequencer fails on its second loss.
  localparam int SUM_BITS = PHASE_BITS + $clog2(WINDOW) + 1;
  localparam int LOCK_SPAN = WINDOW;           // window mean within 1
  localparam int LOSS_SPAN = 2 * WINDOW;       // window mean moved by 2
  localparam logic signed [PHASE_BITS-1:0] PHASE_MAX = (PHASE_BITS)'(2 ** (PHASE_BITS - 1) - 1);
  localparam logic signed [PHASE_BITS-1:0] PHASE_MIN = -PHASE_MAX;

  // FB COUNT
  logic [COUNT_BITS-1:0] fb_count;

  gray_count #(.WIDTH(COUNT_BITS)) counter (
      .clk_fb(clk_fb),
      .fb_reset(fb_reset),
      .clk_ref(clk_ref),
      .ref_reset(ref_reset),
      .count(fb_count)
  );

  // PHASE
  // Each ref cycle adds the fb edges it saw less one. More than seven in one cycle only
  // follow a reset of the fb count, so the step is clamped there.
  logic [COUNT_BITS-1:0] fb_previous;
  logic [COUNT_BITS-1:0] delta;
  logic [3:0] step;
  logic signed [PHASE_BITS:0] phase_sum;
  logic signed [PHASE_BITS-1:0] phase;
  logic signed [PHASE_BITS-1:0] phase_next;
  logic saturated;

  assign delta = fb_count - fb_previous;
  assign step = delta > COUNT_BITS'(7) ? 4'd7 : delta[3:0];
  assign phase_sum = (PHASE_BITS + 1)'(phase) + $signed({{(PHASE_BITS - 3){1'b0}}, step})
                   - $signed((PHASE_BITS + 1)'(1));
  assign saturated = phase_sum > PHASE_MAX || phase_sum < PHASE_MIN;
  assign phase_next = phase_sum > PHASE_MAX ? PHASE_MAX
                    : phase_sum < PHASE_MIN ? PHASE_MIN : phase_sum[PHASE_BITS-1:0];

  // WINDOW SUM
  logic [$clog2(WINDOW)-1:0] cycle;
  logic signed [SUM_BITS-1:0] sum;
  logic signed [SUM_BITS-1:0] window_sum;
  logic signed [SUM_BITS-1:0] anchor;
  logic signed [SUM_BITS:0] move;
  logic [SUM_BITS:0] distance;
  logic window_end;

  assign window_end = cycle == ($clog2(WINDOW))'(WINDOW - 1);
  assign window_sum = sum + SUM_BITS'(phase_next);
  assign move = (SUM_BITS + 1)'(window_sum) - (SUM_BITS + 1)'(anchor);
  assign distance = move[SUM_BITS] ? -move : move;

  // JUDGEMENT
  // A run starts with an anchor window whose phase starts at zero. Lock is claimed once
  // LOCK_WINDOWS windows after it stay within LOCK_SPAN of its sum, and lost once a window
  // moves LOSS_SPAN from it. A run that fails starts a new anchor window.
  logic anchored;
  logic overflow;
  logic [$clog2(LOCK_WINDOWS + 1)-1:0] passed;

  always_ff @(posedge clk_ref or posedge ref_reset) begin
    if (ref_reset) begin
      fb_previous <= '0;
      phase <= '0;
      cycle <= '0;
      sum <= '0;
      anchor <= '0;
      anchored <= 1'b0;
      overflow <= 1'b0;
      passed <= '0;
      lock <= 1'b0;
      lost <= 1'b0;
    end else begin
      fb_previous <= fb_count;
      lost <= 1'b0;
      if (!arm) begin
        phase <= '0;
        cycle <= '0;
        sum <= '0;
        anchored <= 1'b0;
        overflow <= 1'b0;
        passed <= '0;
        lock <= 1'b0;
      end else if (!window_end) begin
        phase <= phase_next;
        cycle <= cycle + 1'b1;
        sum <= window_sum;
        overflow <= overflow || saturated;
      end else begin
        cycle <= '0;
        sum <= '0;
        overflow <= 1'b0;
        if (!anchored) begin
          phase <= overflow || saturated ? '0 : phase_next;
          anchor <= window_sum;
          anchored <= !(overflow || saturated);
          passed <= '0;
        end else if (lock) begin
          phase <= phase_next;
          if (overflow || saturated || distance >= (SUM_BITS + 1)'(LOSS_SPAN)) begin
            lock <= 1'b0;
            lost <= 1'b1;
            anchored <= 1'b0;
            phase <= '0;
          end
        end else if (overflow || saturated || distance > (SUM_BITS + 1)'(LOCK_SPAN)) begin
          anchored <= 1'b0;
          phase <= '0;
        end else begin
          phase <= phase_next;
          passed <= passed + 1'b1;
          if (passed == ($clog2(LOCK_WINDOWS + 1))'(LOCK_WINDOWS - 1))
            lock <= 1'b1;
        end
      end
    end
  end

endmodule
