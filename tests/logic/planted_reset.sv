// Deliberate test bug: a top whose registered copy of lol resets high.
module sscg_ctrl_planted_reset (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        reset,
    input  logic [2:0]  address,
    input  logic [31:0] write_data,
    input  logic        write,
    output logic [31:0] read_data,
    output logic [3:0]  band,
    output logic [3:0]  icp,
    output logic [6:0]  trim,
    output logic [2:0]  nsel,
    output logic        hold,
    output logic        pd,
    output logic        mod,
    output logic        cal_low,
    output logic        cal_high,
    output logic [5:0]  dac_code,
    output logic        dac_sign,
    output logic        sense_sample,
    output logic        sense_compare,
    input  logic        sense_sign,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);

  logic inner_lol;

  sscg_ctrl inner (
      .clk_ref(clk_ref), .clk_fb(clk_fb), .reset(reset), .address(address),
      .write_data(write_data), .write(write), .read_data(read_data), .band(band), .icp(icp),
      .trim(trim), .cal_low(cal_low), .cal_high(cal_high),
      .nsel(nsel), .hold(hold), .pd(pd), .mod(mod), .dac_code(dac_code),
      .dac_sign(dac_sign), .sense_sample(sense_sample), .sense_compare(sense_compare),
      .sense_sign(sense_sign), .lock(lock), .lol(inner_lol), .cal_fail(cal_fail)
  );

  // The value is known in reset, but it is the wrong one.
  always_ff @(posedge clk_ref or posedge reset)
    if (reset)
      lol <= 1'b1;
    else
      lol <= inner_lol;

endmodule
