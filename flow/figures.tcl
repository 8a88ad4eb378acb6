# Prints the flow's figures from its own reports. A missing report or
# figure fails.
# Usage: tclsh flow/figures.tcl WORK_HOME

set work [lindex $argv 0]
set reports $work/reports/sky130hd/roustat_seq/base
set logs $work/logs/sky130hd/roustat_seq/base
set corners {slow fast}

proc give_up {message} {
  puts stderr "flow figures: $message"
  exit 1
}

proc read_text {path} {
  if {![file readable $path]} { give_up "no $path" }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# SLACK
set slack [read_text $reports/6_corner_slack.rpt]
foreach corner $corners {
  foreach kind {setup hold} {
    if {![regexp -line "^$corner $kind (\\S+)\$" $slack -> value] || ![string is double -strict $value]} {
      give_up "no $kind slack for the $corner corner"
    }
    if {abs($value) > 1e6} { give_up "$kind slack at $corner is $value, so no path is timed" }
    set worst($kind,$corner) $value
  }
}
foreach kind {setup hold} {
  set least [expr {min($worst($kind,slow), $worst($kind,fast))}]
  puts [format "%s_slack_ns = %.4f" $kind $least]
  foreach corner $corners {
    puts [format "%s_slack_%s_ns = %.4f" $kind $corner $worst($kind,$corner)]
  }
}

# ROUTING DRC
# The report holds one entry a violation and is empty when clean. The router's
# own count after its last iteration must agree with it.
set drc_report [read_text $reports/5_route_drc.rpt]
set drc [regexp -all -line {^\s*violation type:} $drc_report]
set route_log [read_text $logs/5_2_route.log]
set counts [regexp -all -inline {Number of violations = (\d+)\.} $route_log]
if {[llength $counts] == 0} { give_up "the router printed no violation count" }
set router_drc [lindex $counts end]
if {$router_drc != $drc} {
  give_up "the router counted $router_drc violations and its report holds $drc"
}

# ANTENNA
# check_antennas runs last in the routing step; its final counts are read
set nets [regexp -all -inline {Found (\d+) net violations} $route_log]
set pins [regexp -all -inline {Found (\d+) pin violations} $route_log]
if {[llength $nets] == 0 || [llength $pins] == 0} { give_up "no antenna check in the routing log" }
set antenna_nets [lindex $nets end]
set antenna_pins [lindex $pins end]

puts "drc_violations = $drc"
puts "antenna_nets = $antenna_nets"
puts "antenna_pins = $antenna_pins"
puts "violations = [expr {$drc + $antenna_nets}]"
