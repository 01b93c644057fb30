# Worst slack at each corner, each input's setup and hold time at the pin, power
set report [open $::env(REPORTS_DIR)/6_ports.rpt w]
set period [get_property [get_clocks clk] period]

proc worst_slack {corner side args} {
  set paths [find_timing_paths -corner $corner -path_delay $side -sort_by_slack {*}$args]
  if {![llength $paths]} { return nan }
  return [format %.4f [get_property [lindex $paths 0] slack]]
}

foreach corner $::env(CORNERS) {
  puts $report "$corner setup_slack [worst_slack $corner max]"
  puts $report "$corner hold_slack [worst_slack $corner min]"
  sta::redirect_string_begin
  report_power -corner $corner -digits 6
  set power [sta::redirect_string_end]
  puts $report "$corner power [regexp -inline -line {^Total .*} $power]"
}

# Setup and hold at the pins
# With the input delay at zero, the setup time at the pin is the period less
# the setup slack and the hold time is the hold slack negated. This runs last,
# after the flow's own reports, so the changed delays reach nothing else.
foreach name {ce we addr din rst_n} {
  set ports [get_ports [expr {$name in {addr din} ? "$name\[*\]" : $name}]]
  set_input_delay -clock clk 0 $ports
  foreach corner $::env(CORNERS) {
    set setup [worst_slack $corner max -from $ports]
    set hold [worst_slack $corner min -from $ports]
    set setup_time [expr {$setup eq "nan" ? "nan" : [format %.4f [expr {$period - $setup}]]}]
    set hold_time [expr {$hold eq "nan" ? "nan" : [format %.4f [expr {-$hold}]]}]
    puts $report "$corner $name setup_ns $setup_time hold_ns $hold_time"
  }
}
close $report
