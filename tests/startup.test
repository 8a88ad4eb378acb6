package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
source [file join $root scripts characterise.tcl]
set scratch [makeDirectory startup_scratch]

# SHORT DECKS
# The case deck runs with the startup bench's own settling fragment, with the
# parameter line replaced where a case says so.
proc run_tail {name {replace {}}} {
    global tests root scratch
    set dir [file join $scratch $name]
    file delete -force $dir
    file mkdir $dir
    characterise::spiceinit $dir
    set handle [open [file join $tests cases startup_tail.sp] r]
    set text [read $handle]
    close $handle
    set text [string map [concat [list {$ROOT} $root] $replace] $text]
    set handle [open [file join $dir tail.sp] w]
    puts -nonewline $handle $text
    close $handle
    set start [pwd]
    cd $dir
    set status [catch {exec timeout 60 ngspice -b tail.sp 2>@1} output]
    cd $start
    if {$status} {
        error "ngspice failed on the $name case: $output"
    }
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    foreach name {ref_src_na ref_snk_na src_drift_pct snk_drift_pct src_settle_ms snk_settle_ms settle_ms} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "the $name case printed no $name:\n$output"
        }
    }
    return $figures
}

test startup-1 {a source half 0.9 % low with a 100 ms tail never settles, and its drift is over 0.02 %} {
    set figures [run_tail slow]
    list [format %.3f [dict get $figures ref_src_na]] [format %.3f [dict get $figures final_src_na]] \
        [format %.4f [dict get $figures src_drift_pct]] [format %.2f [dict get $figures src_settle_ms]] \
        [expr {abs([dict get $figures snk_settle_ms]) < 0.01}] [format %.2f [dict get $figures settle_ms]]
} {10.000 9.928 0.0359 24.99 1 24.99}

test startup-2 {the same tail with a 0.1 ms time constant settles within 0.3 ms} {
    set figures [run_tail fast {tail_tau=100m tail_tau=0.1m}]
    list [expr {[dict get $figures settle_ms] > 0.1 && [dict get $figures settle_ms] < 0.3}] \
        [expr {[dict get $figures drift_pct] < 1e-4}]
} {1 1}

test startup-3 {halves far from 10 nA at the operating point read the whole run, however flat} {
    set figures [run_tail stuck {{dc 10n exp(9.91n 10n} {dc 5p exp(5p 5p} {dac_dump 0 10n} {dac_dump 0 5p}}]
    list [expr {abs([dict get $figures src_settle_ms]) < 0.01}] [format %.2f [dict get $figures settle_ms]]
} {1 24.99}

cleanupTests
