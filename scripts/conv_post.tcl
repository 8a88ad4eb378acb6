# Usage: tclsh scripts/conv_post.tcl ?-trace FILE? ?-cycles N? ?-overload K? ?-decisions FILE? CURRENT_NA ...
# One current for each frame of the trace, in order. Frame K (from 1) may overload:
# its excursion is printed and its code is not held to the ideal one. -decisions writes
# each DAC period's falling edge, frame number and decision, for the datasheet's plot.

source [file join [file dirname [info script]] convcode.tcl]

proc main {arguments} {
    set cycles 256
    set trace ""
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set trace [file join $::env(SIGNOFF_DIR) conv.dat]
    }
    set currents {}
    set overloaded {}
    set decisions ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -trace    {set arguments [lassign $arguments trace]}
            -cycles   {set arguments [lassign $arguments cycles]}
            -decisions {set arguments [lassign $arguments decisions]}
            -overload {
                set arguments [lassign $arguments frame]
                if {![string is integer -strict $frame] || $frame < 1} {
                    error "overloaded frame '$frame' is not a frame number"
                }
                lappend overloaded $frame
            }
            default {
                if {![string is double -strict $word]} {
                    error "current '$word' is not a number"
                }
                lappend currents $word
            }
        }
    }
    if {$trace eq "" || ![llength $currents]} {
        error "usage: conv_post.tcl ?-trace FILE? ?-cycles N? ?-overload K? ?-decisions FILE? CURRENT_NA ..."
    }

    set frames [convcode::frames [convcode::read_trace $trace] $overloaded]
    if {[llength $frames] < [llength $currents]} {
        error "trace holds [llength $frames] complete frames, [llength $currents] expected"
    }

    if {$decisions ne ""} {
        write_decisions $decisions $frames
    }

    set codes {}
    set number 0
    foreach current $currents frame [lrange $frames 0 [expr {[llength $currents] - 1}]] {
        incr number
        set code [convcode::code $frame $cycles]
        lappend codes $code
        if {$number in $overloaded} {
            lassign [dict get $frame excursion] low high we_error
            puts "overload_code = $code"
            puts "overload_vout_low_v = [format %.4f $low]"
            puts "overload_vout_high_v = [format %.4f $high]"
            puts "overload_we_error_mv = [format %.3f [expr {1e3 * $we_error}]]"
            continue
        }
        set ideal [convcode::ideal $current $cycles]
        puts "code = $code"
        puts "ideal_code = $ideal"
        puts "code_error = [format %g [expr {$code - $ideal}]]"
        puts "vout_end_v = [format %.5f [dict get $frame residue]]"
    }

    lassign $currents first second
    if {[llength $currents] == 2 && $first == -$second && $first != 0 && ![llength $overloaded]} {
        if {$first < 0} {
            set codes [lreverse $codes]
        }
        lassign [convcode::gain_offset {*}$codes [expr {abs($first)}] $cycles] gain offset
        puts "gain_error_pct = [format %.4f $gain]"
        puts "offset_error_pct = [format %.4f $offset]"
    }
}

proc write_decisions {path frames} {
    set handle [open $path w]
    puts $handle "time_s frame snk"
    set number 0
    foreach frame $frames {
        incr number
        foreach decision [dict get $frame decisions] {
            lassign $decision time snk
            puts $handle "[format %.9e $time] $number $snk"
        }
    }
    close $handle
}

if {[catch {main $argv} message]} {
    puts stderr "conv_post: $message"
    exit 1
}
