# Usage: tclsh scripts/sweep_summary.tcl DIR ?-netlist schematic|extracted? ?-modes POST_LOG? CORNER ...
# Reads DIR/codes_CORNER.txt and DIR/codes_CORNER_no_charge.txt, writes DIR/inl_CORNER.txt
# (code and INL, for the plot) and prints doc/sweep.md. With -modes it adds the 64- and
# 256-cycle codes (DIR/codes_tt_64.txt, codes_tt_256.txt), the free-running density
# (DIR/density_tt.txt) and the modes bench's figures from its post log.

set here [file dirname [file normalize [info script]]]
source [file join $here inl.tcl]
source [file join $here characterise.tcl]

proc lowest {rows test} {
    foreach row $rows {
        if {[{*}$test $row]} {return [lindex $row 0]}
    }
    return ""
}

proc highest {rows test} {
    return [lowest [lreverse $rows] $test]
}

proc na {current} {
    if {$current eq ""} {return "none"}
    return "[format %+.3f [expr {$current * 1e9}]] nA"
}

proc summary {dir corner} {
    set rows [inl::read_table [file join $dir codes_$corner.txt]]
    set in_range [inl::analyse $rows -9e-9 9e-9]
    set no_charge [inl::analyse [inl::read_table [file join $dir codes_${corner}_no_charge.txt]] -9e-9 9e-9]

    set handle [open [file join $dir inl_$corner.txt] w]
    puts $handle "code inl_lsb"
    foreach {code value} [dict get $in_range profile] {
        puts $handle "$code [format %.5f $value]"
    }
    close $handle

    set worst_we 0.0
    set worst_we_current 0.0
    foreach row $rows {
        if {abs([lindex $row 4]) > abs($worst_we)} {
            set worst_we [lindex $row 4]
            set worst_we_current [lindex $row 0]
        }
    }
    set falls [dict get [inl::analyse $rows] falls]

    return [dict create corner $corner conversions [llength $rows] \
        from [lindex $rows 0 0] to [lindex $rows end 0] \
        inl [dict get $in_range inl] inl_code [dict get $in_range inl_code] \
        dnl [dict get $in_range dnl] dnl_code [dict get $in_range dnl_code] \
        inl_no_charge [dict get $no_charge inl] \
        missing [llength [dict get $in_range missing]] falls [llength $falls] \
        full [lowest $rows {apply {{row} {expr {[lindex $row 1] >= 1023}}}}] \
        empty [highest $rows {apply {{row} {expr {[lindex $row 1] <= 0}}}}] \
        clamp_high [lowest $rows {apply {{row} {expr {[lindex $row 0] > 0 && [lindex $row 5]}}}}] \
        clamp_low [highest $rows {apply {{row} {expr {[lindex $row 0] < 0 && [lindex $row 5]}}}}] \
        we $worst_we we_current $worst_we_current]
}

# LENGTHS AND FREE-RUNNING DENSITY
proc read_density {path} {
    set columns {current_a ones decisions density ideal_density vout_low_v vout_high_v we_error_mv clamped}
    if {![file readable $path]} {
        error "density table $path: missing or unreadable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string index $text end] ne "\n"} {
        error "density table $path: ends inside a line, the file is cut short"
    }
    set lines [split [string trimright $text "\n"] "\n"]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $columns} {
        error "density table $path: header is not '$columns'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $columns]} {
            error "density table $path: line '$line' has [llength $values] values"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "density table $path: '$value' is not a number"
            }
        }
        lappend rows $values
    }
    if {![llength $rows]} {
        error "density table $path: no rows"
    }
    return $rows
}

proc modes_section {dir post netlist} {
    set lengths [dict create]
    foreach cycles {64 256} {
        dict set lengths $cycles [inl::read_table [file join $dir codes_tt_$cycles.txt]]
    }
    set handle [open $post r]
    set text [read $handle]
    close $handle
    set bench [characterise::figures $text {code_64 ideal_code_64 density ideal_density} $post]
    set bench_current [expr {20.0 * [dict get $bench ideal_density] - 10.0}]

    set density [read_density [file join $dir density_tt.txt]]
    set decisions [lindex $density 0 2]
    set worst 0.0
    set worst_current 0.0
    set nearest ""
    foreach row $density {
        lassign $row current ones count value ideal
        if {abs($current) <= 9e-9 + 1e-15 && abs($value - $ideal) > abs($worst)} {
            set worst [expr {$value - $ideal}]
            set worst_current $current
        }
        if {$nearest eq "" || abs($current - $bench_current * 1e-9) < abs([lindex $nearest 0] - $bench_current * 1e-9)} {
            set nearest $row
        }
    }

    puts ""
    puts "## Lengths and the free-running mode at tt"
    puts ""
    puts "The same characterisation at tt gave the model's 64-cycle and 256-cycle codes at the"
    puts "currents of `make model`. Each length clamps its code at 63 and 255."
    puts ""
    puts "| Current (nA) | 64 cycles, ideal | 64 cycles, model | 256 cycles, ideal | 256 cycles, model |"
    puts "|---|---|---|---|---|"
    foreach short [dict get $lengths 64] long [dict get $lengths 256] {
        set current [expr {[lindex $short 0] * 1e9}]
        if {abs($current - [lindex $long 0] * 1e9) > 1e-6} {
            error "the 64-cycle and 256-cycle tables hold different currents"
        }
        puts [format "| %+.1f | %.1f | %d | %.1f | %d |" $current \
            [expr {64 * ($current + 10.0) / 20.0}] [lindex $short 1] \
            [expr {256 * ($current + 10.0) / 20.0}] [lindex $long 1]]
    }
    puts ""
    puts "In the free-running mode the model counted the ones of its first $decisions decisions after"
    puts "the reset opened, from -10.5 nA to +10.5 nA in 0.05 nA steps (build/sweep/density_tt.txt)."
    puts [format "Over -9 nA to +9 nA the density lies within %.1f counts of the ideal, %+.4f at %s." \
        [expr {abs($worst) * $decisions}] $worst [na $worst_current]]
    puts [format "At %s it reads %.4f. The modes bench on the %s netlists at tt (%s)" \
        [na [lindex $nearest 0]] [lindex $nearest 3] $netlist [file join {*}[lrange [file split $post] 0 end-4]]]
    puts [format "read %.4f against the ideal %.4f, and %d (ideal %.0f) in its first 64-cycle frame after" \
        [dict get $bench density] [dict get $bench ideal_density] [expr {int([dict get $bench code_64])}] \
        [dict get $bench ideal_code_64]]
    puts "power-down."
    puts ""
    puts {![Free-running density against input current at tt](plots/density.png)}
    puts ""
    puts "The plot is drawn by scripts/plot_density.py from the density table and the modes bench's post log."
}

proc main {arguments} {
    set corners [lassign $arguments dir]
    set netlist extracted
    set post ""
    while {[string match -* [lindex $corners 0]]} {
        set corners [lassign $corners option value]
        switch -- $option {
            -netlist {
                if {$value ni {schematic extracted}} {
                    error "netlist '$value' is neither schematic nor extracted"
                }
                set netlist $value
            }
            -modes {set post $value}
            default {error "unknown option $option"}
        }
    }
    if {$dir eq "" || ![llength $corners]} {
        error "usage: sweep_summary.tcl DIR ?-netlist schematic|extracted? ?-modes POST_LOG? CORNER ..."
    }
    if {$post ne "" && ![file readable $post]} {
        error "modes post log $post: missing or unreadable"
    }
    # commit and state of the tree when the sweep started
    set handle [open [file join $dir commit.txt] r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set commit [lindex $lines 0]
    if {[llength $lines] > 1} {
        append commit " with uncommitted changes"
    }
    set results [lmap corner $corners {summary $dir $corner}]

    puts "<!-- Generated by scripts/sweep_summary.tcl from make sweep. Do not edit. -->"
    puts "# Model sweep"
    puts ""
    puts "`make sweep` characterised the blocks at each corner through"
    puts "`signoff sim signoff/roustat.toml model_params --corner CORNER` and converted"
    puts "1,024-cycle codes with the real-number model from -10.5 nA to +10.5 nA in steps of"
    puts "an eighth of an LSB (2.44 pA), at commit $commit."
    puts "[characterised $netlist] Every conversion is in the table"
    puts "build/sweep/codes_CORNER.txt, saturated codes and conversions with VOUT at its limit"
    puts "included. The OTA's output range, which clamps VOUT in the model, ends where the OTA's"
    puts "gain has fallen 6 dB below its value at VREF."
    puts ""
    puts "INL and DNL are endpoint figures from the code transitions over -9 nA to +9 nA, in"
    puts "LSB, as scripts/inl.tcl computes them for the inl row. The INL without the steering"
    puts "charge is the same sweep with the DAC's charge per transition set to zero. The inl"
    puts "bench's grid starts at -9 nA and this one at -10.5 nA, so the two sample the residue"
    puts "pattern at other currents and their worst INL can differ by a few tenths of an LSB."
    puts ""
    puts "| Figure | [join $corners { | }] |"
    puts "|---|[string repeat ---| [llength $corners]]"
    set lines {
        {Conversions} {conversions}
        {Worst INL over +-9 nA (LSB)} {inl}
        {Worst INL without the steering charge (LSB)} {inl_no_charge}
        {Worst DNL over +-9 nA (LSB)} {dnl}
        {Missing codes over +-9 nA} {missing}
        {Steps where the code falls} {falls}
        {Code reaches 1023 from} {full}
        {Code reaches 0 up to} {empty}
        {VOUT at a limit, from (positive currents)} {clamp_high}
        {VOUT at a limit, up to (negative currents)} {clamp_low}
        {Largest WE excursion (mV)} {we}
    }
    foreach {label key} $lines {
        set cells {}
        foreach result $results {
            set value [dict get $result $key]
            switch -- $key {
                inl - dnl {lappend cells "[format %+.3f $value] at code [dict get $result ${key}_code]"}
                inl_no_charge {lappend cells [format %+.3f $value]}
                full - empty - clamp_high - clamp_low {lappend cells [na $value]}
                we {lappend cells "[format %+.2f $value] at [na [dict get $result we_current]]"}
                default {lappend cells $value}
            }
        }
        puts "| $label | [join $cells { | }] |"
    }
    puts ""
    puts {![INL against code, 1,024 cycles](plots/inl.png)}
    puts ""
    puts "The plot is drawn by scripts/plot_inl.py from build/sweep/inl_CORNER.txt."

    if {$post ne ""} {
        modes_section $dir $post $netlist
    }
}

proc characterised {netlist} {
    if {$netlist eq "schematic"} {
        return "Every block is characterised from its schematic."
    }
    return "Every block is characterised from its extracted netlist."
}

if {[catch {main $argv} message]} {
    puts stderr "sweep_summary: $message"
    exit 1
}
