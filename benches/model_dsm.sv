// Prints the fraction word and mod bit of every fb cycle of the spread profile and modulator, and the cancel code.
`timescale 1ps / 1ps

module model_dsm #(
    parameter int N = 15,
    parameter int K0 = 524288,
    parameter int SPREAD_AT = 1000,   // fb cycle at which spread is asserted
    parameter int CYCLES = 10000,
    parameter int CANCEL = 0,         // 1 adds dac_sign and dac_code, frozen at GAIN
    parameter int GAIN = 248          // gain / 256
);

  logic clk_fb = 1'b0;
  logic reset = 1'b1;
  logic spread = 1'b0;
  logic [19:0] k;
  logic mod;
  logic signed [22:0] first;
  logic [5:0] dac_code;
  logic dac_sign;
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
      .overload(),
      .first_state(first)
  );

  // CANCEL LOGIC
  // clk_ref runs with clk_fb, as in lock with no phase error.
  if (CANCEL != 0) begin : cancelled
    qcancel #(.GAIN_RESET(9'(GAIN))) cancel (
        .clk_ref(clk_fb),
        .ref_reset(reset),
        .clk_fb(clk_fb),
        .fb_reset(reset),
        .mod(mod),
        .first(first),
        .run(!reset),
        .freeze(1'b1),
        .step(4'd0),
        .preset(1'b0),
        .preset_gain(9'(GAIN)),
        .gain(),
        .limit(),
        .dac_code(dac_code),
        .dac_sign(dac_sign),
        .sense_sample(),
        .sense_compare(),
        .sense_sign(1'b0)
    );
  end else begin : plain
    assign dac_code = '0;
    assign dac_sign = 1'b0;
  end

  // One line a cycle: the word and the bit that stand after each rising edge, and with
  // CANCEL the code that fires in the reference cycle beginning at that edge
  initial begin
    repeat (4) begin
      #1000 clk_fb = 1'b1;
      #1000 clk_fb = 1'b0;
    end
    reset = 1'b0;
    for (cycle = 0; cycle < CYCLES; cycle++) begin
      spread = cycle >= SPREAD_AT;
      #1000 clk_fb = 1'b1;
      if (CANCEL != 0)
        #1 $display("%0d %0d %0d %0d", k, mod, dac_sign, dac_code);
      else
        #1 $display("%0d %0d", k, mod);
      #999 clk_fb = 1'b0;
    end
    $finish;
  end

endmodule
