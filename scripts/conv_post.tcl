# Usage: tclsh scripts/conv_post.tcl ?-trace FILE? ?-cycles N? CURRENT_NA ...
# One current for each frame of the trace, in order.

source [file join [file dirname [info script]] convcode.tcl]

proc main {arguments} {
    set cycles 256
    set trace ""
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set trace [file join $::env(SIGNOFF_DIR) conv.dat]
    }
    set currents {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -trace  {set arguments [lassign $arguments trace]}
            -cycles {set arguments [lassign $arguments cycles]}
            default {
                if {![string is double -strict $word]} {
                    error "current '$word' is not a number"
                }
                lappend currents $word
            }
        }
    }
    if {$trace eq "" || ![llength $currents]} {
        error "usage: conv_post.tcl ?-trace FILE? ?-cycles N? CURRENT_NA ..."
    }

    set frames [convcode::frames [convcode::read_trace $trace]]
    if {[llength $frames] < [llength $currents]} {
        error "trace holds [llength $frames] complete frames, [llength $currents] expected"
    }

    set codes {}
    foreach current $currents frame [lrange $frames 0 [expr {[llength $currents] - 1}]] {
        set code [convcode::code $frame $cycles]
        set ideal [convcode::ideal $current $cycles]
        lappend codes $code
        puts "code = $code"
        puts "ideal_code = $ideal"
        puts "code_error = [format %g [expr {$code - $ideal}]]"
    }

    lassign $currents first second
    if {[llength $currents] == 2 && $first == -$second && $first != 0} {
        if {$first < 0} {
            set codes [lreverse $codes]
        }
        lassign [convcode::gain_offset {*}$codes [expr {abs($first)}] $cycles] gain offset
        puts "gain_error_pct = [format %.4f $gain]"
        puts "offset_error_pct = [format %.4f $offset]"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "conv_post: $message"
    exit 1
}
