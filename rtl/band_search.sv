// Band search by successive approximation on fb edges counted over reference windows.
module band_search #(
    parameter int WINDOW = 128,      // ref cycles a count, and the count at the target
    parameter int GUARD = 16,        // ref cycles for the ring and the count to follow a band
    parameter int REACH = 8,         // counts either side of the target that a band reaches
    parameter int COUNT_BITS = 12
) (
    input  logic       clk_ref,
    input  logic       ref_reset,
    input  logic       clk_fb,
    input  logic       fb_reset,
    input  logic       run,          // rising edge starts a search, low abandons it
    output logic [3:0] band,
    output logic       done,
    output logic       no_edge,      // a window saw no fb edge
    output logic       missed,       // the chosen band ends outside its reach
    output logic       fb_active,    // an fb edge in the last four clk_ref cycles
    output logic [COUNT_BITS-1:0] chosen_count,
    output logic [COUNT_BITS-1:0] fb_count      // free-running fb edges, clk_ref domain
);

  localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(WINDOW);
  localparam int TIMER_BITS = $clog2(WINDOW + GUARD + 1);
  localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, COUNT = 2'd2, FINISHED = 2'd3;

  // FB COUNT
  gray_count #(.WIDTH(COUNT_BITS)) counter (
      .clk_fb(clk_fb),
      .fb_reset(fb_reset),
      .clk_ref(clk_ref),
      .ref_reset(ref_reset),
      .count(fb_count)
  );

  // ACTIVITY
  logic [COUNT_BITS-1:0] last_count;
  logic [2:0] quiet;

  assign fb_active = quiet < 3'd4;

  always_ff @(posedge clk_ref or posedge ref_reset) begin
    if (ref_reset) begin
      last_count <= '0;
      quiet <= 3'd4;
    end else if (fb_count != last_count) begin
      last_count <= fb_count;
      quiet <= '0;
    end else if (quiet != 3'd4)
      quiet <= quiet + 1'b1;
  end

  // STATE
  logic [1:0] state;
  logic [2:0] window;                // 0 to 3 test bits 3 to 0, 4 counts the other neighbour
  logic [TIMER_BITS-1:0] timer;
  logic [COUNT_BITS-1:0] start_count;
  logic [COUNT_BITS-1:0] fast_count;  // count of the end code
  logic [COUNT_BITS-1:0] slow_count;  // count of the end code plus one
  logic [3:0] end_code;
  logic kept_any;
  logic running;

  // WINDOW RESULT
  logic [COUNT_BITS-1:0] edges;
  logic keep;
  logic [3:0] trial_bit;
  logic [3:0] next_bit;
  logic [3:0] last_code;
  logic [3:0] other_code;
  logic last_kept_any;

  assign edges = fb_count - start_count;
  assign keep = edges >= TARGET;
  assign trial_bit = 4'b1000 >> window;
  assign next_bit = trial_bit >> 1;
  assign last_code = keep ? band : band & ~trial_bit;
  assign last_kept_any = kept_any || keep;
  assign other_code = last_code == 4'd15 ? 4'd15 : last_kept_any ? last_code + 4'd1 : 4'd0;

  // CHOICE
  // The nearer of the end code and its slower neighbour wins. The slower one exists
  // unless the end code is the slowest band.
  logic [COUNT_BITS-1:0] final_fast;
  logic [COUNT_BITS-1:0] final_slow;
  logic [COUNT_BITS-1:0] fast_distance;
  logic [COUNT_BITS-1:0] slow_distance;
  logic slow_wins;
  logic [COUNT_BITS-1:0] winner_count;
  logic [COUNT_BITS-1:0] winner_distance;

  assign final_fast = band == end_code ? edges : fast_count;
  assign final_slow = band == end_code ? slow_count : edges;
  assign fast_distance = final_fast >= TARGET ? final_fast - TARGET : TARGET - final_fast;
  assign slow_distance = final_slow >= TARGET ? final_slow - TARGET : TARGET - final_slow;
  assign slow_wins = end_code != 4'd15 && slow_distance < fast_distance;
  assign winner_count = slow_wins ? final_slow : final_fast;
  assign winner_distance = slow_wins ? slow_distance : fast_distance;

  always_ff @(posedge clk_ref or posedge ref_reset) begin
    if (ref_reset) begin
      state <= IDLE;
      window <= '0;
      timer <= '0;
      start_count <= '0;
      fast_count <= '0;
      slow_count <= '0;
      end_code <= '0;
      kept_any <= 1'b0;
      running <= 1'b0;
      band <= 4'b1000;
      done <= 1'b0;
      no_edge <= 1'b0;
      missed <= 1'b0;
      chosen_count <= '0;
    end else begin
      running <= run;
      if (!run) begin
        state <= IDLE;
        done <= 1'b0;
      end else if (!running) begin
        state <= SETTLE;
        window <= '0;
        timer <= '0;
        kept_any <= 1'b0;
        band <= 4'b1000;
        done <= 1'b0;
        no_edge <= 1'b0;
        missed <= 1'b0;
      end else begin
        case (state)
          SETTLE: begin
            timer <= timer + 1'b1;
            if (timer == TIMER_BITS'(GUARD - 1)) begin
              state <= COUNT;
              timer <= '0;
              start_count <= fb_count;
            end
          end

          COUNT: begin
            timer <= timer + 1'b1;
            if (timer == TIMER_BITS'(WINDOW - 1)) begin
              timer <= '0;
              if (edges == '0) begin
                no_edge <= 1'b1;
                done <= 1'b1;
                state <= FINISHED;
              end else if (window < 3'd4) begin
                if (keep) begin
                  fast_count <= edges;
                  kept_any <= 1'b1;
                end else if (window == 3'd3) begin
                  slow_count <= edges;
                end
                window <= window + 1'b1;
                state <= SETTLE;
                if (window == 3'd3) begin
                  end_code <= last_code;
                  band <= other_code;
                end else
                  band <= last_code | next_bit;
              end else begin
                band <= slow_wins ? end_code + 4'd1 : end_code;
                chosen_count <= winner_count;
                missed <= winner_distance > COUNT_BITS'(REACH);
                done <= 1'b1;
                state <= FINISHED;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
