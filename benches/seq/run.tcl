# Runs the sequencer's Verilator benches and its Icarus reset test, and passes
# on their figures. A bench that fails to run, or a figure missing, fails.
# Usage: tclsh benches/seq/run.tcl RESET_VVP BENCH_BINARY...
# Each bench binary lies in build/seq/LANE/obj, and its count is printed as
# failures_LANE. failures is their sum with the reset test's reset_state_errors.

set reset_vvp [lindex $argv 0]
set benches [lrange $argv 1 end]
set vvp [expr {[info exists env(VVP)] ? $env(VVP) : "vvp"}]

# Takes the one line "FIGURE = N" out of a bench's text; returns N and the other lines
proc take_figure {label text figure} {
  set found {}
  set others {}
  foreach line [split $text \n] {
    if {[regexp "^$figure = (\[0-9\]+)\$" [string trim $line] -> value]} {
      lappend found $value
    } else {
      lappend others $line
    }
  }
  if {[llength $found] != 1} {
    puts stderr $text
    puts stderr "$label: printed $figure [llength $found] times, expected once"
    exit 1
  }
  return [list [lindex $found 0] [join $others \n]]
}

proc run_one {label command figure} {
  if {[catch {exec {*}$command 2>@1} output]} {
    puts stderr $output
    puts stderr "$label: did not run to its end"
    exit 1
  }
  return [take_figure $label $output $figure]
}

if {[llength $benches] == 0} {
  puts stderr "no Verilator bench given"
  exit 1
}

# The reset test prints unknown_outputs and reset_state_errors. Its state errors are
# counted into the failures, so that they fail the same row as the Verilator lanes.
lassign [run_one "Icarus reset test" [list $vvp -n $reset_vvp] unknown_outputs] unknown reset_text
lassign [take_figure "Icarus reset test" $reset_text reset_state_errors] reset_errors reset_others

set total 0
foreach bench $benches {
  set lane [file tail [file dirname [file dirname $bench]]]
  lassign [run_one "Verilator bench $lane" [list $bench] failures] count text
  puts $text
  puts "failures_$lane = $count"
  incr total $count
}
puts $reset_others
puts "reset_state_errors = $reset_errors"
puts "unknown_outputs = $unknown"
puts "failures = [expr {$total + $reset_errors}]"
