// Runs gain_trim on each line of a stimulus file and prints its code, limit and difference.
`timescale 1ns / 1ps

module gain_trim_bench;
  logic clock = 1'b0;
  logic reset = 1'b1;
  logic start = 1'b0;
  logic [11:0] count_low = '0;
  logic [11:0] count_high = '0;
  logic [4:0] nint = '0;
  logic [1:0] kind = '0;
  logic done, limit;
  logic [6:0] code;
  logic signed [9:0] difference;
  integer stimulus, low, high, ratio, mode, cycles;
  string name;

  gain_trim dut (.clk_ref(clock), .ref_reset(reset), .start(start), .count_low(count_low),
                 .count_high(count_high), .nint(nint), .kind(kind), .done(done), .code(code),
                 .limit(limit), .difference(difference));

  always #2 clock = !clock;

  initial begin
    if (!$value$plusargs("stimulus=%s", name)) $fatal(1, "no +stimulus");
    stimulus = $fopen(name, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", name);
    #5 reset = 1'b0;
    $display("constants %0d %0d %0d %0d", dut.K_INTEGER, dut.K_FIXED, dut.K_SPREAD, dut.K_PAIR);

    // One line a case: count_low count_high nint kind
    while ($fscanf(stimulus, "%d %d %d %d\n", low, high, ratio, mode) == 4) begin
      @(negedge clock);
      count_low = 12'(low);
      count_high = 12'(high);
      nint = 5'(ratio);
      kind = 2'(mode);
      start = 1'b1;
      @(negedge clock);
      start = 1'b0;
      cycles = 1;
      while (done !== 1'b1 && cycles < 100) begin
        @(negedge clock);
        cycles++;
      end
      if (done !== 1'b1) $fatal(1, "no result after %0d cycles", cycles);
      $display("trim %0d %0d %0d %0d", code, limit, difference, cycles);
    end
    $finish;
  end
endmodule
