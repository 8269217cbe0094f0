set report [open $::env(REPORTS_DIR)/komtrim_flow.rpt w]

# worst slack of each corner, derate included
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup_slack_ns %.4f" $corner [expr {[sta::worst_slack_scene $corner max] * 1e9}]]
  puts $report [format "%s hold_slack_ns %.4f" $corner [expr {[sta::worst_slack_scene $corner min] * 1e9}]]
}

# binary buffers and their supplies
set buffers 0
set floating 0
foreach inst [[ord::get_db_block] getInsts] {
  if { ![string match "binary*" [$inst getName]] } {
    continue
  }
  if { [[$inst getMaster] getName] eq "sky130_fd_sc_hd__buf_1" } {
    incr buffers
  }
  foreach iterm [$inst getITerms] {
    if { [$iterm getNet] eq "NULL" } {
      incr floating
    }
  }
}
puts $report "binary_buffers $buffers"
puts $report "unconnected_pins $floating"

close $report
