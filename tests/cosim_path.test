package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
source [file join $root scripts model.tcl]
set scratch [makeDirectory cosim_path_scratch]

# CHECKOUT AND RUN FOLDER WITH CAPITALS
# The sequencer is compiled from the project's RTL into a checkout of its own, so that the
# path that the deck writer meets holds capital letters wherever the project lies.
set checkout [file join $scratch Checkout_With_Caps]
set run [file join $scratch Run_With_Caps]
file delete -force $checkout $run
file mkdir [file join $checkout build rtl] $run
set vvp [file join $checkout build rtl roustat_seq.vvp]
exec iverilog -g2012 -o $vvp [file join $root rtl roustat_seq.sv]

set header [open [file join $run header.spice] w]
puts $header "* corner header\n.param vdd=1.8"
close $header

set deck [model::conversion_deck [file join $tests cases cosim_path sequencer.sp] $run \
    [list [file join $run header.spice]] $checkout]
set handle [open [file join $run sequencer.sp] w]
puts $handle $deck
close $handle

# ngspice hangs when Icarus finds no file, so a stuck run is cut off and fails.
set start [pwd]
cd $run
set status [catch {exec timeout 120 ngspice -b sequencer.sp > sequencer.log 2>@1} message]
cd $start

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Rising edges of each column of the wrdata table, at half the supply
proc rising_edges {path} {
    set lines [split [string trim [read_text $path]] "\n"]
    set names [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 1 end]
    set counts [lrepeat [llength $names] 0]
    set previous {}
    foreach line [lrange $lines 1 end] {
        set values [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $previous]} {
            for {set index 0} {$index < [llength $names]} {incr index} {
                if {[lindex $previous $index] < 0.9 && [lindex $values $index] >= 0.9} {
                    lset counts $index [expr {[lindex $counts $index] + 1}]
                }
            }
        }
        set previous $values
    }
    return [lmap name $names count $counts {list $name $count}]
}

test cosim_path-1 {the written deck names the sequencer in its run folder and no path of the checkout} {
    list [string first $checkout $deck] [string first $run $deck] \
        [regexp {sim_args=\["\./roustat_seq\.vvp"\]} $deck] \
        [file exists [file join $run roustat_seq.vvp]] \
        [regexp -line {^\.include header\.spice$} $deck]
} {-1 -1 1 1 1}

test cosim_path-2 {ngspice run from a folder with capitals finishes without a co-simulation fault} {
    set log [read_text [file join $run sequencer.log]]
    list $status [regexp -nocase {unable to open|mismatched xspice} $log]
} {0 0}

test cosim_path-3 {the sequencer steers both DAC halves within 40 periods} {
    lmap pair [rising_edges [file join $run sequencer.dat]] {
        lassign $pair name count
        list $name [expr {$count >= 10}]
    }
} {{v(src) 1} {v(snk) 1}}

test cosim_path-4 {a d_cosim file that is missing fails the deck writer} {
    set status [catch {model::conversion_deck [file join $tests cases cosim_path sequencer.sp] $run {} \
        [file join $scratch no_such_checkout]} message]
    list $status [string match "*roustat_seq.vvp is missing*" $message]
} {1 1}

cleanupTests
