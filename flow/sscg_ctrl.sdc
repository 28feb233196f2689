# Times in ps, loads in fF.
current_design sscg_ctrl

# CLOCKS
# clk_fb is taken at its fastest, the top band with N = 14 at the fast corner during band search.
create_clock -name clk_ref -period 4000 [get_ports clk_ref]
create_clock -name clk_fb -period 1500 [get_ports clk_fb]
set_clock_uncertainty 20 [all_clocks]
set_clock_transition 30 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The DAC code and the sense controls leave flops on clk_ref's falling edge, and the DAC
# fires at the rising edge after it. The comparator's decision settles about 1.35 ns after
# the falling edge that raises compare (a falling-edge flop, then the latch at ss_hot), and
# one flop takes it at the next rising edge.
set_output_delay 800 -clock clk_ref [get_ports {dac_code* dac_sign sense_sample sense_compare}]
set_input_delay 1350 -clock clk_ref -clock_fall [get_ports sense_sign]

# The trim and the calibration levels move only while hold is high.
set_output_delay 800 -clock clk_ref [get_ports {trim* cal_low cal_high}]

# The register bus and the analog controls sit on clk_ref. mod and nsel go to the divider,
# whose own flop samples them on clk_fb.
set_input_delay 800 -clock clk_ref [get_ports {address* write_data* write}]
set_input_transition 30 [all_inputs]
set_output_delay 800 -clock clk_ref [get_ports {read_data* band* icp* hold pd lock lol cal_fail}]
set_output_delay 300 -clock clk_fb [get_ports {nsel* mod}]
set_load 2 [all_outputs]

# CROSSINGS
# Every path between the clocks goes through one of these. The bound is one clk_fb period
# without clock latency: it keeps the Gray bus skew under one count and the channel settled
# before load, and the two-flop stages resolve the rest. Hold does not apply across them.
set to_fb_first [get_cells {request_sync.first* spread_sync.first*}]
set to_ref_first [get_cells {acknowledge_sync.first* *counter.gray_sync.first*}]
set channel [get_cells {sent*}]
set fb_datapath [get_cells {ramp.* profile.* modulator.*}]
# The cancel logic takes mod and its residue on clk_ref's falling edge, which in lock falls
# about 2 ns from every fb edge, so the same bound keeps them settled there.
set cancel_capture [get_cells {cancel.capture*}]

set_max_delay 1500 -ignore_clock_latency -from [get_clocks clk_ref] -to $to_fb_first
set_max_delay 1500 -ignore_clock_latency -from $channel -to $fb_datapath
set_max_delay 1500 -ignore_clock_latency -from [get_clocks clk_fb] -to $to_ref_first
set_max_delay 1500 -ignore_clock_latency -from [get_clocks clk_fb] -to $cancel_capture
set_min_delay 0 -ignore_clock_latency -from [get_clocks clk_ref] -to $to_fb_first
set_min_delay 0 -ignore_clock_latency -from $channel -to $fb_datapath
set_min_delay 0 -ignore_clock_latency -from [get_clocks clk_fb] -to $to_ref_first
set_min_delay 0 -ignore_clock_latency -from [get_clocks clk_fb] -to $cancel_capture

# RESETS
# reset is asserted asynchronously and released through the two-flop stages of each clock,
# and pd does the same for the clk_fb stage.
set_false_path -from [get_ports reset]
set_false_path -from [get_clocks clk_ref] -to [get_cells {fb_reset_sync.*}]
