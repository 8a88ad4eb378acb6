# Runs the sequencer's Verilator bench and its Icarus reset test, and passes
# on their figures. Either one failing to run, or a figure missing, fails.
# Usage: tclsh benches/seq/run.tcl BENCH_BINARY RESET_VVP

lassign $argv bench reset_vvp
set vvp [expr {[info exists env(VVP)] ? $env(VVP) : "vvp"}]

proc run_one {label command figure} {
  if {[catch {exec {*}$command 2>@1} output]} {
    puts stderr $output
    puts stderr "$label: did not run to its end"
    exit 1
  }
  set found {}
  foreach line [split $output \n] {
    puts $line
    if {[regexp "^$figure = (\[0-9\]+)\$" [string trim $line] -> value]} {
      lappend found $value
    }
  }
  if {[llength $found] != 1} {
    puts stderr "$label: printed $figure [llength $found] times, expected once"
    exit 1
  }
}

run_one "Verilator bench" [list $bench] failures
run_one "Icarus reset test" [list $vvp -n $reset_vvp] unknown_outputs
