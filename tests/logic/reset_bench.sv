// Power-up of the control logic as on the chip, with clk_fb still until pd falls.
`ifndef DUT
`define DUT sscg_ctrl
`endif

module reset_bench;
  localparam int CYCLES = 100;
  localparam int RESET_CYCLES = 20;

  logic clk_ref = 1'b0;
  logic clk_fb = 1'b0;
  logic reset;                       // unknown until power-on reset rises
  logic write = 1'b0;
  logic [1:0] address = '0;
  logic [31:0] write_data = '0;
  logic fb_running = 1'b0;
  logic watching = 1'b0;
  wire [31:0] read_data;
  wire [3:0] band, icp;
  wire [2:0] nsel;
  wire hold, pd, mod, lock, lol, cal_fail;

  `DUT dut (.*);

  // CLOCKS
  always #2 clk_ref = !clk_ref;
  always #1.95 if (fb_running) clk_fb = !clk_fb;

  // UNKNOWN OUTPUT BITS
  // Each output bit is counted once, the first time it reads x or z.
  localparam int BITS = 49;
  wire [BITS-1:0] outputs = {read_data, band, icp, nsel, hold, pd, mod, lock, lol, cal_fail};
  logic [BITS-1:0] seen = '0;
  int unknowns = 0;

  function automatic string bit_name(input int index);
    if (index >= 17) return $sformatf("read_data[%0d]", index - 17);
    if (index >= 13) return $sformatf("band[%0d]", index - 13);
    if (index >= 9) return $sformatf("icp[%0d]", index - 9);
    if (index >= 6) return $sformatf("nsel[%0d]", index - 6);
    case (index)
      5: return "hold";
      4: return "pd";
      3: return "mod";
      2: return "lock";
      1: return "lol";
      default: return "cal_fail";
    endcase
  endfunction

  task automatic sample;
    for (int index = 0; index < BITS; index++)
      if ($isunknown(outputs[index]) && !seen[index]) begin
        seen[index] = 1'b1;
        unknowns++;
        $display("unknown %s at %0t", bit_name(index), $time);
      end
  endtask

  always @(posedge clk_ref) if (watching) sample();
  always @(posedge clk_fb) if (watching) sample();

  // Every read path is looked at while the clocks run.
  always @(negedge clk_ref) if (fb_running) address <= address + 2'd1;

  // SEQUENCE
  int fb_edges = 0;
  always @(posedge clk_fb) fb_edges++;

  initial begin
    #1 reset = 1'b1;
    watching = 1'b1;
    repeat (RESET_CYCLES) @(negedge clk_ref);
    reset = 1'b0;
    repeat (4) @(negedge clk_ref);
    write_data = 32'd1;
    write = 1'b1;
    @(negedge clk_ref);
    write = 1'b0;
    write_data = '0;
    wait (pd === 1'b0);
    fb_running = 1'b1;
    fork
      repeat (CYCLES) @(posedge clk_ref);
      wait (fb_edges >= CYCLES);
    join
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
