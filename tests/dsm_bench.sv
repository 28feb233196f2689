// Testbenches that step dsm2 and spread_profile through a stimulus file, one line a cycle.
`timescale 1ns / 1ps

module dsm2_bench;
  logic clk_fb = 1'b0;
  logic reset = 1'b1;
  logic enable = 1'b1;
  logic [19:0] k = '0;
  logic mod, overload;
  integer stimulus, value, on;
  string name;

  dsm2 dut (.clk_fb(clk_fb), .reset(reset), .enable(enable), .k(k), .mod(mod), .overload(overload));

  task automatic tick;
    #1 clk_fb = 1'b1;
    #1 clk_fb = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", name)) $fatal(1, "no +stimulus");
    stimulus = $fopen(name, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", name);
    tick();
    $display("reset %b %b", mod, overload);
    reset = 1'b0;

    // One line a cycle: outputs and state before the edge that takes k
    while ($fscanf(stimulus, "%d %d\n", value, on) == 2) begin
      k = value;
      enable = on;
      $display("%b %b %0d %0d", mod, overload, dut.first, dut.second);
      tick();
    end
    $finish;
  end
endmodule

module profile_bench;
  logic clk_fb = 1'b0;
  logic reset = 1'b1;
  logic [4:0] n = 5'd15;
  logic [19:0] k0 = '0;
  logic spread = 1'b0;
  logic [19:0] k;
  logic sweeping;
  integer stimulus, ratio_integer, fraction, on;
  string name;

  spread_profile dut (.clk_fb(clk_fb), .reset(reset), .n(n), .k0(k0), .spread(spread),
                      .k(k), .sweeping(sweeping));

  task automatic tick;
    #1 clk_fb = 1'b1;
    #1 clk_fb = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", name)) $fatal(1, "no +stimulus");
    stimulus = $fopen(name, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", name);
    if ($fscanf(stimulus, "%d %d %d\n", ratio_integer, fraction, on) != 3) $fatal(1, "empty");
    n = ratio_integer;
    k0 = fraction;
    spread = on;
    tick();
    $display("reset %0d %b", k, sweeping);
    reset = 1'b0;

    // One line a cycle: outputs before the edge that takes the inputs
    do begin
      n = ratio_integer;
      k0 = fraction;
      spread = on;
      $display("%0d %b", k, sweeping);
      tick();
    end while ($fscanf(stimulus, "%d %d %d\n", ratio_integer, fraction, on) == 3);
    $finish;
  end
endmodule
