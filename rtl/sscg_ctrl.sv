// Control logic of the spread-spectrum clock generator, on clk_ref and clk_fb.
module sscg_ctrl (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        reset,          // asynchronous, high
    // register bus (clk_ref)
    input  logic [2:0]  address,
    input  logic [31:0] write_data,
    input  logic        write,
    output logic [31:0] read_data,
    // loop controls
    output logic [3:0]  band,
    output logic [3:0]  icp,
    output logic [6:0]  trim,           // pump unit (40 + trim) / 80
    output logic [2:0]  nsel,
    output logic        hold,
    output logic        pd,
    output logic        mod,
    // calibration levels, vmid - dV and vmid + dV while hold is high
    output logic        cal_low,
    output logic        cal_high,
    // cancellation DAC and sense comparator
    output logic [5:0]  dac_code,
    output logic        dac_sign,
    output logic        sense_sample,
    output logic        sense_compare,
    input  logic        sense_sign,
    // status
    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);

  // RESETS
  // CROSSING: reset is asserted asynchronously in both domains and released through two
  // flops of each clock. The fb domain is also held in reset while pd is high, because pd
  // holds the divider in reset with its output low, so clk_fb is still then.
  logic ref_reset;
  logic fb_reset;
  logic fb_reset_source;

  synchronizer #(.RESET_VALUE(1'b1)) ref_reset_sync (
      .clock(clk_ref),
      .reset(reset),
      .d(1'b0),
      .q(ref_reset)
  );

  assign fb_reset_source = reset || pd;

  synchronizer #(.RESET_VALUE(1'b1)) fb_reset_sync (
      .clock(clk_fb),
      .reset(fb_reset_source),
      .d(1'b0),
      .q(fb_reset)
  );

  // REGISTERS
  localparam logic [8:0] GAIN_MIN = 9'd128;   // 0.5
  localparam logic [8:0] GAIN_MAX = 9'd384;   // 1.5

  logic enable, spread, mode, pair;
  logic [4:0] nint;
  logic [19:0] frac;
  logic lost;
  logic refused;
  logic [2:0] state;
  logic cancel_enable, freeze, preset, limit;
  logic [3:0] step;
  logic [8:0] preset_gain, gain;
  logic trim_force, trim_limit;
  logic [6:0] forced_trim;
  logic [9:0] trim_difference;

  regs #(.GAIN_MIN(GAIN_MIN), .GAIN_MAX(GAIN_MAX)) registers (
      .clk_ref(clk_ref),
      .ref_reset(ref_reset),
      .address(address),
      .write_data(write_data),
      .write(write),
      .read_data(read_data),
      .enable(enable),
      .spread(spread),
      .mode(mode),
      .pair(pair),
      .nint(nint),
      .frac(frac),
      .cancel_enable(cancel_enable),
      .freeze(freeze),
      .step(step),
      .preset(preset),
      .preset_gain(preset_gain),
      .gain(gain),
      .limit(limit),
      .trim_force(trim_force),
      .forced_trim(forced_trim),
      .trim(trim),
      .trim_limit(trim_limit),
      .trim_difference(trim_difference),
      .lock(lock),
      .lost(lost),
      .cal_fail(cal_fail),
      .state(state),
      .band(band),
      .lol(lol),
      .refused(refused)
  );

  // SEQUENCE
  logic search_done, no_edge, missed, search_run, fb_active;
  logic calibration_done, calibration_no_edge, calibration_run;
  logic [1:0] kind;
  logic [4:0] channel_nint;
  logic [11:0] fb_count;
  logic lock_seen, lock_arm;
  logic [2:0] fb_nsel;
  logic [19:0] fb_fraction;
  logic fb_fractional, fb_sweep, fb_ramp, fb_spread;

  sequencer control (
      .clk_ref(clk_ref),
      .ref_reset(ref_reset),
      .enable(enable),
      .spread(spread),
      .mode(mode),
      .pair(pair),
      .nint(nint),
      .frac(frac),
      .fb_active(fb_active),
      .search_done(search_done),
      .no_edge(no_edge),
      .missed(missed),
      .calibration_done(calibration_done),
      .calibration_no_edge(calibration_no_edge),
      .lock_seen(lock_seen),
      .lost(lost),
      .search_run(search_run),
      .calibration_run(calibration_run),
      .kind(kind),
      .channel_nint(channel_nint),
      .lock_arm(lock_arm),
      .pd(pd),
      .hold(hold),
      .icp(icp),
      .lock(lock),
      .cal_fail(cal_fail),
      .state(state),
      .fb_nsel(fb_nsel),
      .fb_fraction(fb_fraction),
      .fb_fractional(fb_fractional),
      .fb_sweep(fb_sweep),
      .fb_ramp(fb_ramp),
      .fb_spread(fb_spread)
  );

  band_search search (
      .clk_ref(clk_ref),
      .ref_reset(ref_reset),
      .clk_fb(clk_fb),
      .fb_reset(fb_reset),
      .run(search_run),
      .band(band),
      .done(search_done),
      .no_edge(no_edge),
      .missed(missed),
      .fb_active(fb_active),
      .chosen_count(),
      .fb_count(fb_count)
  );

  gain_calibration calibration (
      .clk_ref(clk_ref),
      .ref_reset(ref_reset),
      .run(calibration_run),
      .fb_count(fb_count),
      .nint(channel_nint),
      .kind(kind),
      .forced(trim_force),
      .forced_code(forced_trim),
      .cal_low(cal_low),
      .cal_high(cal_high),
      .done(calibration_done),
      .no_edge(calibration_no_edge),
      .trim(trim),
      .limit(trim_limit),
      .difference(trim_difference)
  );

  lock_detect detector (
      .clk_ref(clk_ref),
      .ref_reset(ref_reset),
      .clk_fb(clk_fb),
      .fb_reset(fb_reset),
      .arm(lock_arm),
      .lock(lock_seen),
      .lost(lost)
  );

  // CHANNEL INTO THE FB DOMAIN
  // CROSSING: the channel goes across by request and acknowledge, both toggles through two
  // flops. sent stays still while request and acknowledge differ. The ref side sends again
  // whenever the channel moves and never waits on clk_fb for anything else.
  localparam int CHANNEL_BITS = 26;
  logic [CHANNEL_BITS-1:0] desired;
  logic [CHANNEL_BITS-1:0] sent;
  logic sent_valid;
  logic request, request_fb;
  logic acknowledge, acknowledge_ref;
  logic load;

  assign desired = {fb_nsel, fb_fraction, fb_fractional, fb_sweep, fb_ramp};

  always_ff @(posedge clk_ref or posedge ref_reset) begin
    if (ref_reset) begin
      sent <= '0;
      sent_valid <= 1'b0;
      request <= 1'b0;
    end else if (pd) begin
      sent_valid <= 1'b0;
      request <= 1'b0;
    end else if (request == acknowledge_ref && (!sent_valid || desired != sent)) begin
      sent <= desired;
      sent_valid <= 1'b1;
      request <= !request;
    end
  end

  synchronizer request_sync (
      .clock(clk_fb),
      .reset(fb_reset),
      .d(request),
      .q(request_fb)
  );

  always_ff @(posedge clk_fb or posedge fb_reset) begin
    if (fb_reset)
      acknowledge <= 1'b0;
    else
      acknowledge <= request_fb;
  end

  assign load = request_fb != acknowledge;

  synchronizer acknowledge_sync (
      .clock(clk_ref),
      .reset(ref_reset),
      .d(acknowledge),
      .q(acknowledge_ref)
  );

  // CROSSING: spread enable, a level, through two flops of clk_fb. It is registered on
  // clk_ref first, because fb_spread is decoded from the sequencer's state and a decode
  // glitch must never reach the first stage.
  logic spread_ref;
  logic spread_fb;

  always_ff @(posedge clk_ref or posedge ref_reset) begin
    if (ref_reset)
      spread_ref <= 1'b0;
    else
      spread_ref <= fb_spread;
  end

  synchronizer spread_sync (
      .clock(clk_fb),
      .reset(fb_reset),
      .d(spread_ref),
      .q(spread_fb)
  );

  // FB DATAPATH
  // A channel loaded without a ramp (search, release, restart) parks the triangle at once,
  // so that neither the band search nor lock runs on the old sweep.
  logic profile_spread, sweeping, modulating;
  logic [19:0] fraction;
  logic [19:0] swept;
  logic park;

  assign park = load && !sent[0];

  ratio_ramp ramp (
      .clk_fb(clk_fb),
      .reset(fb_reset),
      .load(load),
      .new_nsel(sent[25:23]),
      .new_fraction(sent[22:3]),
      .new_fractional(sent[2]),
      .new_sweep(sent[1]),
      .new_ramp(sent[0]),
      .spread_enable(spread_fb),
      .sweeping(sweeping),
      .profile_spread(profile_spread),
      .nsel(nsel),
      .fraction(fraction),
      .modulating(modulating),
      .ramping()
  );

  spread_profile profile (
      .clk_fb(clk_fb),
      .reset(fb_reset),
      .n(5'd14 + 5'(nsel)),
      .k0(fraction),
      .spread(profile_spread),
      .park(park),
      .k(swept),
      .sweeping(sweeping)
  );

  logic signed [22:0] first;

  dsm2 modulator (
      .clk_fb(clk_fb),
      .reset(fb_reset),
      .enable(modulating),
      .k(swept),
      .mod(mod),
      .overload(),
      .first_state(first)
  );

  // CANCELLATION
  // The code runs only while locked and released. In integer mode the modulator is off, so
  // s~ and the code are 0 and the gain holds.
  logic cancel_run;

  assign cancel_run = cancel_enable && lock && !hold;

  qcancel #(.GAIN_MIN(GAIN_MIN), .GAIN_MAX(GAIN_MAX)) cancel (
      .clk_ref(clk_ref),
      .ref_reset(ref_reset),
      .clk_fb(clk_fb),
      .fb_reset(fb_reset),
      .mod(mod),
      .first(first),
      .run(cancel_run),
      .freeze(freeze),
      .step(step),
      .preset(preset),
      .preset_gain(preset_gain),
      .gain(gain),
      .limit(limit),
      .dac_code(dac_code),
      .dac_sign(dac_sign),
      .sense_sample(sense_sample),
      .sense_compare(sense_compare),
      .sense_sign(sense_sign)
  );

endmodule
