// Spread profile and modulator wrapped as one ngspice d_cosim instance.
`timescale 1ps / 1ps

module dsm_cosim #(
    parameter int N = 15,
    parameter int K0 = 524288,
    parameter int SPREAD = 1,
    parameter int RESET_CYCLES = 4
) (
    input  wire [0:0] clock,       // clk_fb from the divider
    output wire [0:0] mod
);

  // RESET
  // Held for the first RESET_CYCLES rising edges. The initializer makes this
  // wrapper simulation only.
  logic [7:0] reset_count = '0;
  wire reset = reset_count < 8'(RESET_CYCLES);

  always @(posedge clock[0])
    if (reset)
      reset_count <= reset_count + 8'd1;

  // DATAPATH
  logic [19:0] k;
  logic modulator_bit;

  spread_profile profile (
      .clk_fb(clock[0]),
      .reset(reset),
      .n(5'(N)),
      .k0(20'(K0)),
      .spread(SPREAD != 0),
      .k(k),
      .sweeping()
  );

  dsm2 modulator (
      .clk_fb(clock[0]),
      .reset(reset),
      .enable(1'b1),
      .k(k),
      .mod(modulator_bit),
      .overload()
  );

  // Low before the first edge, when the registers are still unknown.
  assign mod[0] = reset ? 1'b0 : modulator_bit;

endmodule
