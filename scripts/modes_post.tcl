# Usage: tclsh scripts/modes_post.tcl ?-trace FILE? ?-cycles N? ?-free COUNT? CURRENT_NA
# The first counted frame of the trace, then COUNT free-running decisions from the
# reset period that follows it, all at one current.

source [file join [file dirname [info script]] convcode.tcl]

proc main {arguments} {
    set cycles 64
    set count 200
    set trace ""
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set trace [file join $::env(SIGNOFF_DIR) modes.dat]
    }
    set currents {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -trace  {set arguments [lassign $arguments trace]}
            -cycles {set arguments [lassign $arguments cycles]}
            -free   {set arguments [lassign $arguments count]}
            default {
                if {![string is double -strict $word]} {
                    error "current '$word' is not a number"
                }
                lappend currents $word
            }
        }
    }
    if {$trace eq "" || [llength $currents] != 1} {
        error "usage: modes_post.tcl ?-trace FILE? ?-cycles N? ?-free COUNT? CURRENT_NA"
    }
    foreach {name value} [list cycles $cycles count $count] {
        if {![string is integer -strict $value] || $value < 1} {
            error "$name '$value' is not a positive whole number"
        }
    }
    set current [lindex $currents 0]

    set data [convcode::read_trace $trace]
    if {![dict exists $data v(bit)]} {
        error "trace $trace: no column v(bit)"
    }

    # FIRST FRAME AFTER POWER-DOWN
    set frames [convcode::frames $data]
    if {![llength $frames]} {
        error "trace holds no complete frame"
    }
    set frame [lindex $frames 0]
    set code [convcode::code $frame $cycles]
    set ideal [convcode::ideal $current $cycles]

    # FREE-RUNNING DECISIONS
    # run was raised during the frame, so the reset period after it must start the
    # free-running window and no other frame may come between.
    set free [convcode::free_run $data $count]
    if {[llength $frames] != 1} {
        error "trace holds [llength $frames] counted frames before the free-running window, not 1"
    }
    set gap [expr {([dict get $free start] - [dict get $frame stop]) / [dict get $free period]}]
    if {abs($gap - 1.0) > 0.25} {
        error "free-running window starts [format %.2f $gap] periods after the frame, not 1"
    }
    set density [expr {double([dict get $free ones]) / $count}]
    set ideal_density [convcode::ideal_density $current]

    puts "code_$cycles = $code"
    puts "ideal_code_$cycles = $ideal"
    puts "code_error_$cycles = [format %g [expr {$code - $ideal}]]"
    puts "density = [format %.4f $density]"
    puts "ideal_density = [format %.4f $ideal_density]"
    puts "density_error = [format %.4f [expr {$density - $ideal_density}]]"
}

if {[catch {main $argv} message]} {
    puts stderr "modes_post: $message"
    exit 1
}
