# SLACK BY CORNER
# The stock report gives the worst over both corners, and each corner has rows of its own.
set corners_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corners_report w]

proc append_line { path line } {
  set channel [open $path a]
  puts $channel $line
  close $channel
}

foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    append_line $corners_report "\ncorner $corner $check"
    report_checks -path_delay $path_delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap fanout} -digits 2 >> $corners_report
  }
}

# SENSE SIGN
# The comparator's decision comes in late in the cycle, so its own path is reported apart.
set sense_report $::env(REPORTS_DIR)/6_sense_sign.rpt
close [open $sense_report w]

foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    append_line $sense_report "\ncorner $corner $check"
    report_checks -path_delay $path_delay -scenes $corner -from [get_ports sense_sign] \
      -format full_clock_expanded -digits 2 >> $sense_report
  }
}

# CROSSINGS
# Every path from one clock to the other must fall under a crossing's max delay.
# One timed against the clocks' edges would mean a crossing missing from the SDC.
foreach corner $::env(CORNERS) {
  foreach {way launch capture} {to_fb clk_ref clk_fb to_ref clk_fb clk_ref} {
    set untimed 0
    foreach path_end [find_timing_paths -path_delay max -scenes $corner \
                        -from [get_clocks $launch] -to [get_clocks $capture] \
                        -group_path_count 100000 -endpoint_path_count 1] {
      if { ![$path_end is_path_delay] } {
        incr untimed
        append_line $corners_report \
          "untimed crossing [get_full_name [[$path_end vertex] pin]]"
      }
    }
    append_line $corners_report "crossing $corner $way $untimed"
  }
}

# VIOLATION COUNTS
# The stock metrics reports are skipped in every stage, so the final counts are taken
# here with the same calls on the extracted design. The fanout count crashes unless the
# limit checks have been reported first.
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $::env(REPORTS_DIR)/6_limits.rpt
append_line $corners_report "\nmax slew violation count [sta::max_slew_violation_count]"
append_line $corners_report "max fanout violation count [sta::max_fanout_violation_count]"
append_line $corners_report "max cap violation count [sta::max_capacitance_violation_count]"
append_line $corners_report "setup violation count [sta::endpoint_violation_count max]"
append_line $corners_report "hold violation count [sta::endpoint_violation_count min]"
report_design_area
