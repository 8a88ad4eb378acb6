# Checks that the gate-level sequencer ran the frame of the RTL in the power window:
# the reset opens at the falling edge 25 us into the run, and at +5 nA about three
# quarters of the 10 DAC periods sink. A power figure from a sequencer that
# stalled or counted on the wrong edge would otherwise pass unnoticed. In the
# power-down window the reset must stay closed and both DAC halves parked.

set log [file join $env(SIGNOFF_DIR) run.log]
if {[catch {open $log} file]} {
    puts stderr "power_post: no run.log in $env(SIGNOFF_DIR)"
    exit 1
}
set text [read $file]
close $file

foreach name {reset_open_us sink_share power_uw pd_rst_min pd_drive_max pd_power_uw} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value($name)] || ![string is double -strict $value($name)]} {
        puts stderr "power_post: $name missing or not a number in run.log"
        exit 1
    }
}

if {abs($value(reset_open_us) - 25.0) > 0.5} {
    puts stderr "power_post: the reset opened at $value(reset_open_us) us, not at the falling edge at 25 us"
    exit 1
}
if {$value(sink_share) < 0.6 || $value(sink_share) > 0.9} {
    puts stderr "power_post: SNK was high for [format %.2f $value(sink_share)] of the window, not about 0.75 at +5 nA"
    exit 1
}
if {$value(pd_rst_min) < 0.9 || $value(pd_drive_max) > 0.1} {
    puts stderr "power_post: in the power-down window RST fell to [format %.2f $value(pd_rst_min)] of the supply and SRC or SNK rose to [format %.2f $value(pd_drive_max)], so the sequencer did not hold the reset closed and the DAC parked"
    exit 1
}
puts "frame_start_us = $value(reset_open_us)"
