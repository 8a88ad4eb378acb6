# Synthetic code tables in the layout that scripts/model.tcl writes. Currents run in
# eighth-LSB steps of one unit, and the code is the number of whole units, so that every
# transition lies at a known current. Options move transitions on purpose.

# moves: dict of code -> shift of its transition, in code widths
proc table_text {first last args} {
    set options [dict merge {moves {} reverse 0 falls {} step 0.125 top 1023 bottom 0} $args]
    dict with options {}
    set lines [list "current_a code vout_low_v vout_high_v we_error_mv clamped"]
    for {set k 0} {$first + $k * $step <= $last + 1e-9} {incr k} {
        set current [expr {$first + $k * $step}]
        set code [expr {int(floor($current + 1e-9))}]
        dict for {moved shift} $moves {
            # a transition moved up holds the code below it longer, and the reverse
            if {$shift > 0 && $code == $moved && $current < $moved + $shift} {incr code -1}
            if {$shift < 0 && $code == $moved - 1 && $current >= $moved + $shift} {incr code}
        }
        if {$reverse} {set code [expr {int($last + $first) - $code}]}
        if {$code > $top} {set code $top}
        if {$code < $bottom} {set code $bottom}
        if {[lsearch -exact -real $falls $current] >= 0} {incr code -1}
        lappend lines [format "%.6e %d 0.5 0.7 0.01 0" $current $code]
    }
    return "[join $lines \n]\n"
}

proc write_table_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
