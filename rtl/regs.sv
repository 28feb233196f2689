// Register block on clk_ref with range checks on every channel write.
module regs #(
    parameter logic [8:0] GAIN_MIN = 9'd128,
    parameter logic [8:0] GAIN_MAX = 9'd384
) (
    input  logic        clk_ref,
    input  logic        ref_reset,
    input  logic [2:0]  address,
    input  logic [31:0] write_data,
    input  logic        write,
    output logic [31:0] read_data,
    // channel
    output logic        enable,
    output logic        spread,
    output logic        mode,          // 1 for a fractional ratio
    output logic        pair,          // integer and fractional share one band search
    output logic [4:0]  nint,
    output logic [19:0] frac,
    // cancellation
    output logic        cancel_enable,
    output logic        freeze,
    output logic [3:0]  step,
    output logic        preset,        // one cycle, with preset_gain
    output logic [8:0]  preset_gain,
    input  logic [8:0]  gain,
    input  logic        limit,
    // pump trim
    output logic        trim_force,
    output logic [6:0]  forced_trim,
    input  logic [6:0]  trim,
    input  logic        trim_limit,
    input  logic [9:0]  trim_difference,
    // status
    input  logic        lock,
    input  logic        lost,
    input  logic        cal_fail,
    input  logic [2:0]  state,
    input  logic [3:0]  band,
    output logic        lol,
    output logic        refused
);

  localparam logic [2:0] CTRL = 3'd0, NINT = 3'd1, FRAC = 3'd2, STATUS = 3'd3, CANCEL = 3'd4,
                         GAIN = 3'd5, TRIM = 3'd6;
  localparam logic [6:0] TRIM_RESET = 7'd40;
  localparam logic [19:0] FRAC_MIN = 20'd104858;   // 0.1 of 2^20, rounded up
  localparam logic [19:0] FRAC_MAX = 20'd943718;   // 0.9 of 2^20, rounded down
  localparam logic [3:0] STEP_RESET = 4'd4;

  // CANDIDATE CHANNEL
  logic [3:0] control_next;
  logic [4:0] nint_next;
  logic [19:0] frac_next;
  logic high_bits;

  assign control_next = write && address == CTRL ? write_data[3:0] : {pair, mode, spread, enable};
  assign nint_next = write && address == NINT ? write_data[4:0] : nint;
  assign frac_next = write && address == FRAC ? write_data[19:0] : frac;
  assign high_bits = address == CTRL ? write_data[31:4] != '0
                   : address == NINT ? write_data[31:5] != '0
                   : address == FRAC ? write_data[31:20] != '0 : 1'b0;

  // RANGE CHECK
  // FRAC less the spread depth round(ratio / 200) must stay at or above FRAC_MIN. Written
  // without a divider: ratio + 100 <= 200 (FRAC - FRAC_MIN) + 199.
  logic spread_next, fractional_next, has_fraction;
  logic [24:0] ratio_next;
  logic [19:0] headroom;
  logic [27:0] headroom_times_200;
  logic fraction_in_range, depth_fits, valid;

  assign spread_next = control_next[1];
  assign fractional_next = control_next[2] || control_next[3];
  assign has_fraction = frac_next != '0;
  assign ratio_next = {nint_next, frac_next};
  assign headroom = frac_next - FRAC_MIN;
  assign headroom_times_200 = (28'(headroom) << 7) + (28'(headroom) << 6) + (28'(headroom) << 3);
  assign fraction_in_range = frac_next >= FRAC_MIN && frac_next <= FRAC_MAX;
  assign depth_fits = 28'(ratio_next) + 28'd100 <= headroom_times_200 + 28'd199;
  assign valid = !high_bits && nint_next >= 5'd14 && nint_next <= 5'd18
              && (!has_fraction || (fraction_in_range && nint_next <= 5'd17))
              && (!fractional_next || has_fraction)
              && (!(spread_next && has_fraction) || depth_fits);

  // CANCELLATION AND TRIM WRITES
  // CANCEL holds enable, freeze and step; a GAIN write presets the gain within its limits.
  // TRIM holds the force bit and the forced code, which reach the pump at the next calibration.
  logic cancel_valid, gain_valid, trim_valid;

  assign cancel_valid = write_data[31:8] == '0 && write_data[3:2] == '0;
  assign gain_valid = write_data[31:9] == '0 && write_data[8:0] >= GAIN_MIN
                   && write_data[8:0] <= GAIN_MAX;
  assign trim_valid = write_data[31:8] == '0;

  // REGISTERS
  always_ff @(posedge clk_ref or posedge ref_reset) begin
    if (ref_reset) begin
      {pair, mode, spread, enable} <= '0;
      nint <= 5'd15;
      frac <= '0;
      cancel_enable <= 1'b1;
      freeze <= 1'b0;
      step <= STEP_RESET;
      preset <= 1'b0;
      preset_gain <= '0;
      trim_force <= 1'b0;
      forced_trim <= TRIM_RESET;
      lol <= 1'b0;
      refused <= 1'b0;
    end else begin
      preset <= 1'b0;
      if (write && address == STATUS) begin
        if (write_data[1])
          lol <= 1'b0;
        if (write_data[3])
          refused <= 1'b0;
      end else if (write && address == CANCEL && cancel_valid) begin
        cancel_enable <= write_data[0];
        freeze <= write_data[1];
        step <= write_data[7:4];
      end else if (write && address == GAIN && gain_valid) begin
        preset <= 1'b1;
        preset_gain <= write_data[8:0];
      end else if (write && address == TRIM && trim_valid) begin
        trim_force <= write_data[7];
        forced_trim <= write_data[6:0];
      end else if (write && address <= FRAC && valid) begin
        {pair, mode, spread, enable} <= control_next;
        nint <= nint_next;
        frac <= frac_next;
      end else if (write) begin
        refused <= 1'b1;
      end
      if (lost)
        lol <= 1'b1;
    end
  end

  // READ
  always_comb begin
    case (address)
      CTRL:    read_data = {28'd0, pair, mode, spread, enable};
      NINT:    read_data = {27'd0, nint};
      FRAC:    read_data = {12'd0, frac};
      STATUS:  read_data = {20'd0, band, trim_limit, state, refused, cal_fail, lol, lock};
      CANCEL:  read_data = {24'd0, step, 2'd0, freeze, cancel_enable};
      GAIN:    read_data = {15'd0, limit, 7'd0, gain};
      TRIM:    read_data = {6'd0, trim_difference, 8'd0, trim_force, trim};
      default: read_data = '0;
    endcase
  end

endmodule
