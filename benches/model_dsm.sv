// Prints the fraction word and the mod bit of every fb cycle of the spread profile and modulator.
`timescale 1ps / 1ps

module model_dsm #(
    parameter int N = 15,
    parameter int K0 = 524288,
    parameter int SPREAD_AT = 1000,   // fb cycle at which spread is asserted
    parameter int CYCLES = 10000
);

  logic clk_fb = 1'b0;
  logic reset = 1'b1;
  logic spread = 1'b0;
  logic [19:0] k;
  logic mod;
  int cycle;

  spread_profile profile (
      .clk_fb(clk_fb),
      .reset(reset),
      .n(5'(N)),
      .k0(20'(K0)),
      .spread(spread),
      .k(k),
      .sweeping()
  );

  dsm2 modulator (
      .clk_fb(clk_fb),
      .reset(reset),
      .enable(1'b1),
      .k(k),
      .mod(mod),
      .overload()
  );

  // One line a cycle: the word and the bit that stand after each rising edge
  initial begin
    repeat (4) begin
      #1000 clk_fb = 1'b1;
      #1000 clk_fb = 1'b0;
    end
    reset = 1'b0;
    for (cycle = 0; cycle < CYCLES; cycle++) begin
      spread = cycle >= SPREAD_AT;
      #1000 clk_fb = 1'b1;
      #1 $display("%0d %0d", k, mod);
      #999 clk_fb = 1'b0;
    end
    $finish;
  end

endmodule
