# Usage: tclsh scripts/inl.tcl ?-from NA? ?-to NA? TABLE
# Endpoint INL of a code table over a current range, from the code transitions. Prints
# inl_lsb (the worst magnitude), its code, the worst DNL, missing codes, steps where the
# code falls and the ends of the range where the code saturates.

namespace eval inl {
    variable iref_na 10.0
    variable columns {current_a code vout_low_v vout_high_v we_error_mv clamped}
}

# TABLE
# A header line naming the columns, then one row a conversion. Every value must be a
# number and the file must end with a complete line.
proc inl::read_table {path} {
    variable columns
    if {![file readable $path]} {
        error "table $path: missing or unreadable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string index $text end] ne "\n"} {
        error "table $path: ends inside a line, the file is cut short"
    }
    set lines [split [string trimright $text "\n"] "\n"]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $columns} {
        error "table $path: header is not '$columns'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $columns]} {
            error "table $path: line $number has [llength $values] values, not [llength $columns]"
        }
        foreach value $values {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "table $path: line $number: '$value' is not a number"
            }
        }
        if {![string is integer -strict [lindex $values 1]]} {
            error "table $path: line $number: code '[lindex $values 1]' is not an integer"
        }
        lappend rows $values
    }
    if {[llength $rows] < 3} {
        error "table $path: fewer than three conversions"
    }
    return [lsort -real -index 0 $rows]
}

# TRANSITIONS
# The transition into a code is the midpoint of the first sweep step at which the code
# reaches it. Codes that the sweep jumps over share that step's transition.
proc inl::transitions {rows} {
    set levels [dict create]
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous current_before code_before
        lassign $row current code
        for {set value [expr {$code_before + 1}]} {$value <= $code} {incr value} {
            if {![dict exists $levels $value]} {
                dict set levels $value [expr {($current_before + $current) / 2.0}]
            }
        }
        set previous $row
    }
    return $levels
}

# ANALYSIS
# Rows outside from_a to to_a (amperes) are left out. Returns a dict of the figures.
proc inl::analyse {rows {from_a -Inf} {to_a Inf}} {
    set rows [lmap row $rows {
        if {[lindex $row 0] < $from_a || [lindex $row 0] > $to_a} continue
        set row
    }]
    if {[llength $rows] < 3} {
        error "fewer than three conversions in the range"
    }
    set first_code [lindex $rows 0 1]
    set last_code [lindex $rows end 1]
    if {$last_code - $first_code < 2} {
        error "the code does not rise with the current ($first_code at [lindex $rows 0 0] A,\
            $last_code at [lindex $rows end 0] A): a reversed DAC or a dead loop"
    }

    set levels [transitions $rows]
    set low [expr {$first_code + 1}]
    set high $last_code
    set start [dict get $levels $low]
    set width [expr {([dict get $levels $high] - $start) / ($high - $low)}]
    if {$width <= 0} {
        error "transitions fall with the code"
    }

    # endpoint INL and DNL in units of the fitted code width
    set worst_inl 0.0
    set worst_inl_code $low
    set worst_dnl 0.0
    set worst_dnl_code $low
    set profile {}
    for {set code $low} {$code <= $high} {incr code} {
        set level [dict get $levels $code]
        set value [expr {($level - $start - $width * ($code - $low)) / $width}]
        lappend profile $code $value
        if {abs($value) > abs($worst_inl)} {
            set worst_inl $value
            set worst_inl_code $code
        }
        if {$code < $high} {
            set value [expr {([dict get $levels [expr {$code + 1}]] - $level) / $width - 1.0}]
            if {abs($value) > abs($worst_dnl)} {
                set worst_dnl $value
                set worst_dnl_code $code
            }
        }
    }

    # A code held over more than one code width beyond the nearest transition at an end
    # of the range stands for every code that the line puts beyond it, so its distance
    # from the line counts as INL there. The span decides, not the code's value, because
    # the lowest code can be 1 and the highest 1022 when the comparator's offset lies
    # above the OTA's.
    set ends {}
    lassign [lindex $rows 0] current code
    set span [expr {([dict get $levels $low] - $current) / $width}]
    if {$span > 1.0} {
        lappend ends [list $code [expr {$span - 1.0}]]
    }
    lassign [lindex $rows end] current code
    set span [expr {($current - [dict get $levels $high]) / $width}]
    if {$span > 1.0} {
        lappend ends [list $code [expr {1.0 - $span}]]
    }
    foreach end $ends {
        lassign $end code value
        if {abs($value) > abs($worst_inl)} {
            set worst_inl $value
            set worst_inl_code $code
        }
    }

    set seen [dict create]
    foreach row $rows {
        dict set seen [lindex $row 1] 1
    }
    set missing {}
    for {set code $first_code} {$code <= $last_code} {incr code} {
        if {![dict exists $seen $code]} {
            lappend missing $code
        }
    }

    set falls {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 1] < [lindex $previous 1]} {
            lappend falls [list [lindex $row 0] [lindex $previous 1] [lindex $row 1]]
        }
        set previous $row
    }

    return [dict create inl $worst_inl inl_code $worst_inl_code dnl $worst_dnl \
        dnl_code $worst_dnl_code width_a $width missing $missing falls $falls \
        first_code $first_code last_code $last_code conversions [llength $rows] profile $profile \
        saturated [llength $ends]]
}

proc inl::main {arguments} {
    set from -Inf
    set to Inf
    set path ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -from {set arguments [lassign $arguments value]; set from [expr {$value * 1e-9}]}
            -to   {set arguments [lassign $arguments value]; set to [expr {$value * 1e-9}]}
            default {
                if {$path ne ""} {
                    error "usage: inl.tcl ?-from NA? ?-to NA? TABLE"
                }
                set path $word
            }
        }
    }
    if {$path eq ""} {
        error "usage: inl.tcl ?-from NA? ?-to NA? TABLE"
    }
    set result [analyse [read_table $path] $from $to]
    dict with result {}
    puts "inl_lsb = [format %.4f [expr {abs($inl)}]]"
    puts "inl_signed_lsb = [format %.4f $inl]"
    puts "inl_code = $inl_code"
    puts "dnl_lsb = [format %.4f $dnl]"
    puts "dnl_code = $dnl_code"
    puts "missing_codes = [llength $missing]"
    puts "falling_steps = [llength $falls]"
    puts "saturated_ends = $saturated"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {inl::main $argv} message]} {
        puts stderr "inl: $message"
        exit 1
    }
}
