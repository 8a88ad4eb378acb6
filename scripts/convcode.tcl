namespace eval convcode {
    variable iref_na 10.0
    variable columns {v(clk) v(rst) v(src) v(snk) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(vout) v(we)}

    # Integrator refused outside the OTA's output range, electrode beyond this
    variable vout_low 0.30
    variable vout_high 1.27
    variable vref 0.6
    variable we_limit 0.020
}

# TRACE READING
# A trace is what ngspice's wrdata writes with wr_singlescale and wr_vecnames:
# one header line of vector names, then one row of numbers for each time point.
proc convcode::read_trace {path} {
    variable columns
    if {![file readable $path]} {
        error "trace $path: missing or unreadable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    if {[string index $text end] ne "\n"} {
        error "trace $path: ends inside a line, the file is cut short"
    }
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "trace $path: fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "trace $path: no header line"
    }
    foreach name $columns {
        if {[lsearch -exact $names $name] < 0} {
            error "trace $path: no column $name"
        }
    }

    set width [llength $names]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "trace $path: line $number has [llength $values] values, not $width"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "trace $path: line $number: '$value' is not a number"
            }
            dict lappend data $name $value
        }
    }
    set times [dict get $data time]
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] <= [lindex $times [expr {$i - 1}]]} {
            error "trace $path: time does not increase at line [expr {$i + 2}]"
        }
    }
    return $data
}

# SAMPLING
proc convcode::value_at {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} {return [lindex $values 0]}
    if {$t >= [lindex $times $high]} {return [lindex $values $high]}
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {set low $middle} else {set high $middle}
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc convcode::falling_edges {times values threshold} {
    set edges {}
    set previous [lindex $values 0]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set present [lindex $values $i]
        if {$previous >= $threshold && $present < $threshold} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend edges [expr {$t0 + ($t1 - $t0) * ($previous - $threshold) / ($previous - $present)}]
        }
        set previous $present
    }
    return $edges
}

# PERIODS
# Each clock period is read a quarter period after its falling edge, where RST,
# SRC and SNK have settled. Returns the clock period and one state a period.
proc convcode::periods {data} {
    set times [dict get $data time]
    set clock [dict get $data v(clk)]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high < 1.0} {
        error "clock never reaches a logic high"
    }
    set threshold [expr {$high / 2.0}]
    set edges [falling_edges $times $clock $threshold]
    if {[llength $edges] < 3} {
        error "fewer than three falling clock edges"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]

    set names {rst src snk valid c9 c8 c7 c6 c5 c4 c3 c2 c1 c0}
    if {[dict exists $data v(bit)]} {
        lappend names bit
    }
    set states {}
    foreach edge $edges {
        set t [expr {$edge + $period / 4.0}]
        if {$t > [lindex $times end]} break
        set state [dict create time $edge]
        foreach name $names {
            dict set state $name [expr {[value_at $times [dict get $data v($name)] $t] > $threshold}]
        }
        set code 0
        foreach bit {c9 c8 c7 c6 c5 c4 c3 c2 c1 c0} {
            set code [expr {2 * $code + [dict get $state $bit]}]
        }
        dict set state code $code
        lappend states $state
    }
    return [list $period $states]
}

proc convcode::decision {state} {
    if {[dict get $state src] == [dict get $state snk]} {
        error "DAC period at [format %.3e [dict get $state time]] s has src = snk = [dict get $state src]"
    }
    return [list [dict get $state time] [dict get $state snk]]
}

# Refuses an integrator outside the OTA's output range or an electrode off VREF
proc convcode::check_excursion {excursion start what} {
    variable vout_low
    variable vout_high
    variable we_limit
    lassign $excursion low high we_error
    if {$low < $vout_low || $high > $vout_high} {
        error "integrator ran away in the $what from [format %.3e $start] s: VOUT spans [format %.3f $low] V to [format %.3f $high] V"
    }
    if {abs($we_error) > $we_limit} {
        error "electrode left VREF by [format %.1f [expr {1e3 * $we_error}]] mV in the $what from [format %.3e $start] s"
    }
}

# FRAMES
# A frame is a run of DAC periods between two reset periods, and the reset period
# after it carries the sequencer's own code. A frame whose reset period has VALID
# low was cut short by RST_N or by run and is skipped. The residue is VOUT at the
# frame's last rising edge, the charge that the code leaves over, which the model
# is held to where codes alone cannot tell.
proc convcode::frames {data {overloaded {}}} {
    lassign [periods $data] period states
    set times [dict get $data time]

    set frames {}
    set inside 0
    for {set k 1} {$k < [llength $states]} {incr k} {
        set state [lindex $states $k]
        set before [lindex $states [expr {$k - 1}]]
        if {![dict get $state rst] && [dict get $before rst]} {
            set inside 1
            set decisions {}
            set start [dict get $state time]
        }
        if {!$inside} continue
        if {![dict get $state rst]} {
            lappend decisions [decision $state]
            continue
        }
        # RST_N in mid-frame closes the reset with no valid code: the frame is aborted
        if {![dict get $state valid]} {
            set inside 0
            continue
        }
        set stop [dict get $state time]
        set ones [tcl::mathop::+ 0 {*}[lmap decision $decisions {lindex $decision 1}]]
        set residue [value_at $times [dict get $data v(vout)] [expr {$stop - $period / 2.0}]]
        lappend frames [dict create start $start stop $stop cycles [llength $decisions] ones $ones \
            sequencer [dict get $state code] decisions $decisions excursion [excursion $data $start $stop] \
            residue $residue]
        set inside 0
    }

    # Frames named as overloaded are expected to leave the range and are not refused
    set number 0
    foreach frame $frames {
        incr number
        if {$number in $overloaded} continue
        check_excursion [dict get $frame excursion] [dict get $frame start] frame
    }
    return $frames
}

# FREE-RUNNING DECISIONS
# The DAC periods after the trace's last reset period, which never closes again in
# the free-running mode. The first COUNT decisions count. VALID must stay low and
# CODE must hold, and where the trace has the bitstream it must follow SNK.
proc convcode::free_run {data count} {
    lassign [periods $data] period states
    set last -1
    for {set k 0} {$k < [llength $states]} {incr k} {
        if {[dict get [lindex $states $k] rst]} {
            set last $k
        }
    }
    if {$last < 0} {
        error "no reset period before the free-running decisions"
    }
    set open [lrange $states [expr {$last + 1}] end]
    if {[llength $open] < $count} {
        error "trace holds [llength $open] free-running decisions, $count expected"
    }
    set open [lrange $open 0 [expr {$count - 1}]]
    set held [dict get [lindex $states $last] code]
    set decisions {}
    foreach state $open {
        set decision [decision $state]
        set time [format %.3e [dict get $state time]]
        if {[dict get $state valid]} {
            error "VALID is high in the free-running period at $time s"
        }
        if {[dict get $state code] != $held} {
            error "CODE moved from $held to [dict get $state code] in the free-running period at $time s"
        }
        if {[dict exists $state bit] && [dict get $state bit] != [lindex $decision 1]} {
            error "bitstream differs from SNK in the free-running period at $time s"
        }
        lappend decisions $decision
    }
    set start [dict get [lindex $open 0] time]
    set stop [expr {[dict get [lindex $open end] time] + $period}]
    set excursion [excursion $data $start $stop]
    check_excursion $excursion $start "free-running window"
    set ones [tcl::mathop::+ 0 {*}[lmap decision $decisions {lindex $decision 1}]]
    return [dict create start $start stop $stop period $period cycles $count ones $ones \
        decisions $decisions excursion $excursion]
}

proc convcode::excursion {data start stop} {
    variable vref
    set low Inf
    set high -Inf
    set we_error 0.0
    foreach t [dict get $data time] vout [dict get $data v(vout)] we [dict get $data v(we)] {
        if {$t < $start || $t > $stop} continue
        if {$vout < $low} {set low $vout}
        if {$vout > $high} {set high $vout}
        if {abs($we - $vref) > abs($we_error)} {set we_error [expr {$we - $vref}]}
    }
    return [list $low $high $we_error]
}

# CODES
# A frame's code is its count of ones, which must equal the sequencer's own. Each
# length clamps the sequencer's code at one below its cycle count.
proc convcode::code {frame cycles} {
    if {[dict get $frame cycles] != $cycles} {
        error "frame from [format %.3e [dict get $frame start]] s holds [dict get $frame cycles] DAC periods, not $cycles"
    }
    set ones [dict get $frame ones]
    set expected [expr {min($ones, $cycles - 1)}]
    if {[dict get $frame sequencer] != $expected} {
        error "sequencer reports [dict get $frame sequencer], the bitstream counts $ones"
    }
    return $ones
}

proc convcode::ideal {current_na cycles} {
    variable iref_na
    return [expr {$cycles * ($current_na + $iref_na) / (2.0 * $iref_na)}]
}

proc convcode::ideal_density {current_na} {
    return [ideal $current_na 1]
}

# Gain and offset in % of full scale from codes at +A and -A
proc convcode::gain_offset {code_positive code_negative amplitude_na cycles} {
    variable iref_na
    if {$amplitude_na <= 0} {
        error "amplitude must be positive"
    }
    set slope [expr {($code_positive - $code_negative) / (2.0 * $amplitude_na)}]
    set ideal_slope [expr {$cycles / (2.0 * $iref_na)}]
    set gain [expr {100.0 * ($slope / $ideal_slope - 1.0)}]
    set offset [expr {100.0 * (($code_positive + $code_negative) / 2.0 - $cycles / 2.0) / $cycles}]
    return [list $gain $offset]
}
