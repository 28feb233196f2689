// Loop-gain calibration: fb edges counted at two held levels of vctrl, and the pump trim they give.
module gain_calibration #(
    parameter int SETTLE = 128,      // ref cycles for a level to settle
    parameter int WINDOW = 640,      // ref cycles a count
    parameter int ALIGN_LIMIT = 256, // ref cycles at most from the vmid wait to release
    parameter int COUNT_BITS = 12,
    parameter logic [6:0] TRIM_RESET = 7'd40   // t = 1
) (
    input  logic                  clk_ref,
    input  logic                  ref_reset,
    input  logic                  run,          // rising edge starts a calibration, low abandons it
    input  logic [COUNT_BITS-1:0] fb_count,
    input  logic [4:0]            nint,
    input  logic [1:0]            kind,
    input  logic                  forced,       // apply forced_code in place of the computed one
    input  logic [6:0]            forced_code,
    output logic                  cal_low,
    output logic                  cal_high,
    output logic                  done,
    output logic                  no_edge,      // a window saw no fb edge
    output logic [6:0]            trim,         // applied code
    output logic                  limit,        // the last calibration's code was clamped
    output logic signed [9:0]     difference    // the last calibration's count difference
);

  localparam int LONGEST = SETTLE > WINDOW ? (SETTLE > ALIGN_LIMIT ? SETTLE : ALIGN_LIMIT)
                        : (WINDOW > ALIGN_LIMIT ? WINDOW : ALIGN_LIMIT);
  localparam int TIMER_BITS = $clog2(LONGEST + 1);
  localparam logic [2:0] IDLE = 3'd0, LOW_SETTLE = 3'd1, LOW_COUNT = 3'd2, HIGH_SETTLE = 3'd3,
                         HIGH_COUNT = 3'd4, MID_SETTLE = 3'd5, ALIGN = 3'd6, FINISHED = 3'd7;

  logic [2:0] state;
  logic [TIMER_BITS-1:0] timer;
  logic running;
  logic [COUNT_BITS-1:0] start_count;
  logic [COUNT_BITS-1:0] count_low;
  logic [COUNT_BITS-1:0] count_high;
  logic [COUNT_BITS-1:0] edges;
  logic computed;

  assign edges = fb_count - start_count;

  // PHASE
  // A ref cycle that sees no fb edge or two marks an fb edge passing a ref edge, where the
  // detector in hold has just slipped, so its phase error is near zero.
  logic [1:0] last_count;
  logic passing;

  assign passing = fb_count[1:0] - last_count != 2'd1;

  // TRIM
  logic trim_start, trim_done, trim_limit;
  logic [6:0] trim_code;

  gain_trim #(.COUNT_BITS(COUNT_BITS)) arithmetic (
      .clk_ref(clk_ref),
      .ref_reset(ref_reset),
      .start(trim_start),
      .count_low(count_low),
      .count_high(count_high),
      .nint(nint),
      .kind(kind),
      .done(trim_done),
      .code(trim_code),
      .limit(trim_limit),
      .difference(difference)
  );

  // SEQUENCE
  // The code is applied as soon as it is computed, early in the wait at vmid, so the pump's
  // unit current has the rest of that wait to settle before release.
  always_ff @(posedge clk_ref or posedge ref_reset) begin
    if (ref_reset) begin
      state <= IDLE;
      timer <= '0;
      running <= 1'b0;
      start_count <= '0;
      last_count <= '0;
      count_low <= '0;
      count_high <= '0;
      computed <= 1'b0;
      trim_start <= 1'b0;
      cal_low <= 1'b0;
      cal_high <= 1'b0;
      done <= 1'b0;
      no_edge <= 1'b0;
      trim <= TRIM_RESET;
      limit <= 1'b0;
    end else begin
      running <= run;
      last_count <= fb_count[1:0];
      trim_start <= 1'b0;
      if (!run) begin
        state <= IDLE;
        cal_low <= 1'b0;
        cal_high <= 1'b0;
        done <= 1'b0;
      end else if (!running) begin
        state <= LOW_SETTLE;
        timer <= '0;
        computed <= 1'b0;
        cal_low <= 1'b1;
        cal_high <= 1'b0;
        done <= 1'b0;
        no_edge <= 1'b0;
        limit <= 1'b0;
      end else begin
        timer <= timer + 1'b1;
        case (state)
          LOW_SETTLE, HIGH_SETTLE: begin
            if (timer == TIMER_BITS'(SETTLE - 1)) begin
              state <= state == LOW_SETTLE ? LOW_COUNT : HIGH_COUNT;
              timer <= '0;
              start_count <= fb_count;
            end
          end

          LOW_COUNT, HIGH_COUNT: begin
            if (timer == TIMER_BITS'(WINDOW - 1)) begin
              timer <= '0;
              if (edges == '0) begin
                no_edge <= 1'b1;
                done <= 1'b1;
                cal_low <= 1'b0;
                cal_high <= 1'b0;
                state <= FINISHED;
              end else if (state == LOW_COUNT) begin
                count_low <= edges;
                cal_low <= 1'b0;
                cal_high <= 1'b1;
                state <= HIGH_SETTLE;
              end else begin
                count_high <= edges;
                cal_high <= 1'b0;
                trim_start <= 1'b1;
                state <= MID_SETTLE;
              end
            end
          end

          MID_SETTLE: begin
            if (trim_done) begin
              computed <= 1'b1;
              trim <= forced ? forced_code : trim_code;
              limit <= trim_limit;
            end
            if (timer >= TIMER_BITS'(SETTLE - 1) && computed) begin
              timer <= '0;
              state <= ALIGN;
            end
          end

          // Release waits for an fb edge to pass a ref edge, so that the loop starts from a
          // small phase error and has a whole beat to pull in before the detector could slip.
          ALIGN: begin
            if (passing || timer == TIMER_BITS'(ALIGN_LIMIT - 1)) begin
              done <= 1'b1;
              state <= FINISHED;
            end
          end

          default: timer <= timer;
        endcase
      end
    end
  end

endmodule
