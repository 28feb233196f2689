// Deliberate test bug: a top whose extra fb-domain flop resets only on a clk_fb edge.
module sscg_ctrl_planted (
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

  logic inner_mod;
  logic toggle;

  sscg_ctrl inner (
      .clk_ref(clk_ref), .clk_fb(clk_fb), .reset(reset), .address(address),
      .write_data(write_data), .write(write), .read_data(read_data), .band(band), .icp(icp),
      .trim(trim), .cal_low(cal_low), .cal_high(cal_high),
      .nsel(nsel), .hold(hold), .pd(pd), .mod(inner_mod), .dac_code(dac_code),
      .dac_sign(dac_sign), .sense_sample(sense_sample), .sense_compare(sense_compare),
      .sense_sign(sense_sign), .lock(lock), .lol(lol), .cal_fail(cal_fail)
  );

  // Reset is released before clk_fb starts, so this flop never leaves x.
  always_ff @(posedge clk_fb)
    toggle <= reset ? 1'b0 : !toggle;

  assign mod = inner_mod ^ toggle;

endmodule
