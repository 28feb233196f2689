// Spread profile, modulator and optionally the cancel logic wrapped as one ngspice d_cosim instance.
`timescale 1ps / 1ps

module dsm_cosim #(
    parameter int N = 15,
    parameter int K0 = 524288,
    parameter int SPREAD = 1,
    parameter int RESET_CYCLES = 4,
    parameter int CANCEL = 0,         // 1 adds the cancel logic, frozen at GAIN
    parameter int GAIN = 248          // gain / 256
) (
    input  wire [CANCEL ? 1 : 0:0] clock,     // {ref, fb} with CANCEL, fb without
    output wire [CANCEL ? 7 : 0:0] outputs    // {mod, dac_sign, dac_code} with CANCEL, mod without
);

  // RESET
  // Held for the first RESET_CYCLES rising edges of fb. The initializer makes this
  // wrapper simulation only.
  logic [7:0] reset_count = '0;
  wire reset = reset_count < 8'(RESET_CYCLES);
  wire fb = clock[0];

  always @(posedge fb)
    if (reset)
      reset_count <= reset_count + 8'd1;

  // DATAPATH
  logic [19:0] k;
  logic modulator_bit;
  logic signed [22:0] first;
  wire mod = reset ? 1'b0 : modulator_bit;

  spread_profile profile (
      .clk_fb(fb),
      .reset(reset),
      .n(5'(N)),
      .k0(20'(K0)),
      .spread(SPREAD != 0),
      .k(k),
      .sweeping()
  );

  dsm2 modulator (
      .clk_fb(fb),
      .reset(reset),
      .enable(1'b1),
      .k(k),
      .mod(modulator_bit),
      .overload(),
      .first_state(first)
  );

  // CANCEL LOGIC
  // Frozen at GAIN and running from the end of reset, as if locked from the start.
  if (CANCEL != 0) begin : cancelled
    logic [5:0] dac_code;
    logic dac_sign;

    qcancel #(.GAIN_RESET(9'(GAIN))) cancel (
        .clk_ref(clock[1]),
        .ref_reset(reset),
        .clk_fb(fb),
        .fb_reset(reset),
        .mod(modulator_bit),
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

    // Low before the first edges, when the registers are still unknown.
    assign outputs = {mod, reset ? 7'd0 : {dac_sign, dac_code}};
  end else begin : plain
    assign outputs = mod;
  end

endmodule
