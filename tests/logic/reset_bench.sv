// Power-up of the control logic as on the chip, then a reset with both clocks running.
`ifndef DUT
`define DUT sscg_ctrl
`endif

module reset_bench;
  localparam int CYCLES = 100;
  localparam int RESET_CYCLES = 20;
  localparam int MID_RUN_CYCLES = 2700;  // past the calibration, so band and trim have moved

  logic clk_ref = 1'b0;
  logic clk_fb = 1'b0;
  logic reset;                       // unknown until power-on reset rises
  logic write = 1'b0;
  logic [2:0] address = '0;
  logic sense_sign = 1'b0;
  logic [31:0] write_data = '0;
  logic fb_running = 1'b0;
  logic watching = 1'b0;
  logic in_reset = 1'b0;
  logic bus_busy = 1'b0;
  wire [31:0] read_data;
  wire [3:0] band, icp;
  wire [6:0] trim;
  wire [2:0] nsel;
  wire [5:0] dac_code;
  wire hold, pd, mod, dac_sign, sense_sample, sense_compare, cal_low, cal_high, lock, lol;
  wire cal_fail;

  `DUT dut (.*);

  // CLOCKS
  always #2 clk_ref = !clk_ref;
  always #1.95 if (fb_running) clk_fb = !clk_fb;

  // OUTPUT BITS
  localparam int BITS = 67;
  wire [BITS-1:0] outputs = {read_data, band, icp, trim, nsel, dac_code, dac_sign, sense_sample,
                             sense_compare, cal_low, cal_high, hold, pd, mod, lock, lol, cal_fail};

  function automatic string bit_name(input int index);
    if (index >= 35) return $sformatf("read_data[%0d]", index - 35);
    if (index >= 31) return $sformatf("band[%0d]", index - 31);
    if (index >= 27) return $sformatf("icp[%0d]", index - 27);
    if (index >= 20) return $sformatf("trim[%0d]", index - 20);
    if (index >= 17) return $sformatf("nsel[%0d]", index - 17);
    if (index >= 11) return $sformatf("dac_code[%0d]", index - 11);
    case (index)
      10: return "dac_sign";
      9: return "sense_sample";
      8: return "sense_compare";
      7: return "cal_low";
      6: return "cal_high";
      5: return "hold";
      4: return "pd";
      3: return "mod";
      2: return "lock";
      1: return "lol";
      default: return "cal_fail";
    endcase
  endfunction

  // RESET VALUES
  // CTRL 0, NINT 15, FRAC 0, STATUS with band 8 in bits 11:8, CANCEL enabled with step 4,
  // GAIN 256, TRIM with code 40 applied; band 8, icp 11, trim 40 and nsel 1 for NINT 15;
  // code 0 with the sense comparator tracking; both calibration levels low; hold and pd
  // high, the rest low.
  function automatic logic [31:0] register_reset(input logic [2:0] at);
    case (at)
      3'd0: return 32'd0;
      3'd1: return 32'd15;
      3'd2: return 32'd0;
      3'd3: return 32'h800;
      3'd4: return 32'h41;
      3'd5: return 32'h100;
      3'd6: return 32'h28;
      default: return 32'd0;
    endcase
  endfunction

  function automatic logic [BITS-1:0] reset_values(input logic [2:0] at);
    return {register_reset(at), 4'd8, 4'd11, 7'd40, 3'd1, 6'd0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0,
            1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0};
  endfunction

  // CHECKS
  // Each bit is counted once as unknown, the first time it reads x or z, and once as wrong,
  // the first time it reads a known value other than its reset value while reset is high.
  logic [BITS-1:0] seen_unknown = '0;
  logic [BITS-1:0] seen_wrong = '0;
  int unknowns = 0;
  int wrong = 0;

  task automatic sample;
    logic [BITS-1:0] expected;
    expected = reset_values(address);
    for (int index = 0; index < BITS; index++)
      if ($isunknown(outputs[index])) begin
        if (!seen_unknown[index]) begin
          seen_unknown[index] = 1'b1;
          unknowns++;
          $display("unknown %s at %0t", bit_name(index), $time);
        end
      end else if (in_reset && outputs[index] !== expected[index] && !seen_wrong[index]) begin
        seen_wrong[index] = 1'b1;
        wrong++;
        $display("wrong %s at %0t", bit_name(index), $time);
      end
  endtask

  always @(posedge clk_ref) if (watching) sample();
  always @(posedge clk_fb) if (watching) sample();

  // Every read path is looked at while the clocks run.
  always @(negedge clk_ref) if (fb_running && !bus_busy) address <= address + 3'd1;

  // SEQUENCE
  int fb_edges = 0;
  always @(posedge clk_fb) fb_edges++;

  task automatic bus_write(input logic [2:0] at, input logic [31:0] data);
    bus_busy = 1'b1;
    @(negedge clk_ref);
    address = at;
    write_data = data;
    write = 1'b1;
    @(negedge clk_ref);
    write = 1'b0;
    write_data = '0;
    bus_busy = 1'b0;
  endtask

  task automatic assert_reset;
    reset = 1'b1;
    #0.5 in_reset = 1'b1;
    sample();
    repeat (RESET_CYCLES) @(negedge clk_ref);
    sample();
    in_reset = 1'b0;
    reset = 1'b0;
  endtask

  initial begin
    #1 watching = 1'b1;
    assert_reset();

    // Power-up with clk_fb still until pd falls
    repeat (4) @(negedge clk_ref);
    bus_write(3'd1, 32'd17);
    bus_write(3'd0, 32'd1);
    wait (pd === 1'b0);
    fb_running = 1'b1;
    repeat (MID_RUN_CYCLES) @(posedge clk_ref);

    // Reset with both clocks running
    @(negedge clk_ref);
    assert_reset();
    repeat (4) @(negedge clk_ref);
    bus_write(3'd0, 32'd1);
    fb_edges = 0;
    fork
      repeat (CYCLES) @(posedge clk_ref);
      wait (fb_edges >= CYCLES);
    join
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_wrong = %0d", wrong);
    $finish;
  end

endmodule
