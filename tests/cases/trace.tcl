# Synthetic converter traces in the layout of the conversion benches' wrdata
# output. Each frame is given as its bitstream, and free gives the free-running
# decisions after the last frame; options damage them on purpose. free_valid and
# free_bit list free-running periods (from 0) with VALID high or the bitstream
# inverted, free_code maps a period to the CODE it shows.

proc trace_text {frames args} {
    set options [dict merge {
        vdd 1.8 step 0.5e-6 period 10e-6 sequencer {} swap_dac 0 both_dac 0
        vout_drift 0.0 drift_frames {} we_offset 0.0 valid 1 aborted {}
        free {} free_valid {} free_code {} free_bit {}
    } $args]
    dict with options {}

    # period list: reset, then each frame's DAC periods and a closing reset
    set periods [list [dict create rst 1 src 0 snk 0 bit 0 valid 0 code 0]]
    set code 0
    set index 0
    foreach bits $frames {
        foreach bit $bits {
            set src [expr {!$bit}]
            set snk $bit
            if {$swap_dac} {lassign [list $snk $src] src snk}
            if {$both_dac} {set src 1; set snk 1}
            lappend periods [dict create rst 0 src $src snk $snk bit $bit valid 0 code $code frame $index]
        }
        set code [tcl::mathop::+ {*}$bits]
        if {[llength $sequencer] > $index} {set code [lindex $sequencer $index]}
        set closing_valid [expr {$index in $aborted ? 0 : $valid}]
        incr index
        lappend periods [dict create rst 1 src 0 snk 0 bit 0 valid $closing_valid code $code]
    }

    # Free-running periods follow the last reset period and never close it again
    if {![llength $free]} {
        lappend periods [dict create rst 1 src 0 snk 0 bit 0 valid $valid code $code]
    }
    set number 0
    foreach bit $free {
        set src [expr {!$bit}]
        set snk $bit
        if {$swap_dac} {lassign [list $snk $src] src snk}
        set held $code
        if {[dict exists $free_code $number]} {set held [dict get $free_code $number]}
        if {$number in $free_bit} {set bit [expr {!$bit}]}
        lappend periods [dict create rst 0 src $src snk $snk bit $bit \
            valid [expr {$number in $free_valid}] code $held frame $index]
        incr number
    }

    set lines [list "time v(clk) v(rst) v(src) v(snk) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(bit) v(vout) v(we)"]
    set first_edge [expr {$period / 2.0}]
    set stop [expr {$first_edge + ([llength $periods] + 0.6) * $period}]
    set samples [expr {int(round($stop / $step))}]
    set vout 0.6
    for {set i 0} {$i <= $samples} {incr i} {
        set t [expr {$i * $step}]
        set k [expr {int(floor(($t - $first_edge) / $period))}]
        set phase [expr {($t - $first_edge) / $period - floor(($t - $first_edge) / $period)}]
        set clock [expr {$phase >= 0.5 ? $vdd : 0.0}]
        if {$k < 0} {
            set clock $vdd
            set k 0
        }
        if {$k >= [llength $periods]} {set k [expr {[llength $periods] - 1}]}
        set state [lindex $periods $k]
        set row [list [format %.9e $t] $clock]
        foreach name {rst src snk valid} {
            lappend row [expr {[dict get $state $name] ? $vdd : 0.0}]
        }
        set value [dict get $state code]
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            lappend row [expr {(($value >> $bit) & 1) ? $vdd : 0.0}]
        }
        lappend row [expr {[dict get $state bit] ? $vdd : 0.0}]
        set drifts [expr {![llength $drift_frames] || ([dict exists $state frame] && [dict get $state frame] in $drift_frames)}]
        if {![dict get $state rst] && $drifts} {
            set vout [expr {$vout + $vout_drift * $step / $period}]
        } else {
            set vout 0.6
        }
        lappend row [format %.6f [expr {$vout + 0.01 * sin($t * 6.28e5)}]]
        lappend row [format %.6f [expr {0.6 + $we_offset}]]
        lappend lines [join $row " "]
    }
    return "[join $lines \n]\n"
}

proc write_trace {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
