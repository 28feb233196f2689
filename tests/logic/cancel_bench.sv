// Steps dsm2 and qcancel through a stimulus file, one line a cycle, with clk_ref in phase with clk_fb.
`timescale 1ns / 1ps

module cancel_bench #(
    parameter int GAIN = 256,
    parameter int DEPTH = 1,
    parameter int FORCE = 0,          // 1 forces the residue register to RESIDUE
    parameter int RESIDUE = 0         // 2^-10, beyond any the modulator gives
);
  logic clock = 1'b0;
  logic reset;
  logic enable = 1'b1;
  logic run = 1'b1;
  logic [19:0] k = '0;
  logic mod;
  logic signed [22:0] first;
  logic [5:0] dac_code;
  logic dac_sign;
  integer stimulus, value, on, running;
  string name;

  dsm2 modulator (.clk_fb(clock), .reset(reset), .enable(enable), .k(k), .mod(mod), .overload(),
                  .first_state(first));

  qcancel #(.DEPTH(DEPTH), .GAIN_RESET(9'(GAIN))) dut (
      .clk_ref(clock), .ref_reset(reset), .clk_fb(clock), .fb_reset(reset), .mod(mod),
      .first(first), .run(run), .freeze(1'b1), .step(4'd0), .preset(1'b0), .preset_gain(9'd0),
      .gain(), .limit(), .dac_code(dac_code), .dac_sign(dac_sign), .sense_sample(),
      .sense_compare(), .sense_sign(1'b0));

  if (FORCE != 0) begin : forced
    initial force dut.residue = 14'(RESIDUE);
  end

  initial begin
    if (!$value$plusargs("stimulus=%s", name)) $fatal(1, "no +stimulus");
    stimulus = $fopen(name, "r");
    if (stimulus == 0) $fatal(1, "cannot open %s", name);
    reset = 1'b1;
    #1 clock = 1'b1;
    #0.5 $display("reset %0d %b", dac_code, dac_sign);
    reset = 1'b0;

    // One line a division: k, mod, the s~ captured at the falling edge inside it and the
    // code put out at that edge, then the rising edge that takes k
    while ($fscanf(stimulus, "%d %d %d\n", value, on, running) == 3) begin
      k = value;
      enable = on;
      run = running;
      #0.5 clock = 1'b0;
      #0.5 $display("%0d %b %0d %b %0d", k, mod, dut.captured_sum, dac_sign, dac_code);
      #0.5 clock = 1'b1;
      #0.25;
    end
    $finish;
  end
endmodule
