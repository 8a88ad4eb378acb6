package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]
set scratch [makeDirectory model_scratch]
set nominal [file join $here .. model nominal_params.svh]

# One build with the nominal parameters serves every case
set binary [model::build $nominal [file join $scratch nominal]]

test codes-1 {nominal model at +5 nA and -5 nA, 256 cycles, one frame after the other} {
    lmap row [model::run $binary {5e-9 -5e-9} 256 1] {lindex $row 1}
} {192 64}

test codes-2 {the same currents in two lanes side by side give the same codes} {
    lmap row [model::run $binary {5e-9 -5e-9} 256] {lindex $row 1}
} {192 64}

test codes-3 {1,024-cycle codes at 0 nA and +-9 nA lie within one count of the ideal} {
    lmap row [model::run $binary {-9e-9 0 9e-9} 1024] {
        expr {abs([lindex $row 1] - 1024 * ([lindex $row 0] + 10e-9) / 20e-9) <= 1.0}
    }
} {1 1 1}

test overload-1 {beyond full scale the code saturates, VOUT sits at its limit and WE leaves VREF} {
    lassign [lindex [model::run $binary {10.5e-9} 1024] 0] current code low high we_error clamped
    list $code [format %.2f $low] $clamped [expr {$we_error > 1.0}]
} {1023 0.30 1 1}

test run-1 {a cycle count that the sequencer does not have fails} {
    set status [catch {model::run $binary {0} 512} message]
    list $status [string match "*64, 256 or 1024 cycles, not 512*" $message]
} {1 1}

# LENGTHS AND THE FREE-RUNNING MODE
test codes-4 {64-cycle codes at +5 nA and -5 nA} {
    lmap row [model::run $binary {5e-9 -5e-9} 64] {lindex $row 1}
} {48 16}

test codes-5 {a 64-cycle frame beyond full scale clamps at 63} {
    lindex [model::run $binary {10.5e-9} 64 1] 0 1
} {63}

test density-1 {200 free-running decisions at +5 nA, 0 nA and -5 nA hold 150, 100 and 50 ones within one} {
    lmap row [model::density $binary {5e-9 0 -5e-9} 200] {
        expr {abs([lindex $row 1] - 200 * ([lindex $row 0] + 10e-9) / 20e-9) <= 1.0}
    }
} {1 1 1}

test density-2 {more currents than lanes run in groups, each in its own row} {
    set currents [model::step_currents -9.5 9.5 1]
    set rows [model::density $binary $currents 100]
    list [llength $rows] [expr {[lindex $rows 0 1] <= 3}] [expr {[lindex $rows end 1] >= 97}] \
        [format %.1f [expr {[lindex $rows end 0] * 1e9}]]
} {20 1 1 9.5}

test density-3 {a count of decisions that is no whole number fails} {
    set status [catch {model::density $binary {0} 1.5} message]
    list $status [string match "*no count of decisions*" $message]
} {1 1}

test density-4 {the density table gives ones, density and the ideal density} {
    set path [file join $scratch density.txt]
    model::write_density $path [model::density $binary {5e-9} 200] 200
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    lassign [lindex $lines 1] current ones decisions density ideal
    list [lrange [lindex $lines 0] 0 4] $decisions [expr {abs($density - 0.75) <= 0.005}] $ideal
} {{current_a ones decisions density ideal_density} 200 1 0.75000}

test step-1 {currents in steps of a given size, both ends included} {
    lmap current [model::step_currents -1 1 0.5] {format %.2f [expr {$current * 1e9}]}
} {-1.00 -0.50 0.00 0.50 1.00}

# TRANSISTOR CODES OF make frame1024
proc write_post {out bench text} {
    set folder [file join $out spec $bench ff_hot]
    file mkdir $folder
    set handle [open [file join $folder post.log] w]
    puts $handle $text
    close $handle
}

test frame1024-1 {the code and residue of a transistor frame are read from its post log} {
    set out [file join $scratch frames]
    write_post $out frame1024_pos "code = 967\nideal_code = 972.8\ncode_error = -5.8\nvout_end_v = 0.55213"
    model::transistor_code $out frame1024_pos ff_hot
} {967 0.55213}

test frame1024-2 {a missing post log fails} {
    set status [catch {model::transistor_code [file join $scratch none] frame1024_pos ff_hot} message]
    list $status [string match "*no post log*" $message]
} {1 1}

test frame1024-3 {a post log with two codes, none, or no residue fails} {
    set out [file join $scratch frames]
    write_post $out frame1024_neg "code = 55\nvout_end_v = 0.6\ncode = 56\nvout_end_v = 0.6"
    set two [catch {model::transistor_code $out frame1024_neg ff_hot} message]
    write_post $out frame1024_neg "conv_post: trace holds 0 complete frames"
    set none [catch {model::transistor_code $out frame1024_neg ff_hot} message]
    set none_message [string match "*holds 0 codes*" $message]
    write_post $out frame1024_neg "code = 55\nideal_code = 51.2"
    set bare [catch {model::transistor_code $out frame1024_neg ff_hot} message]
    list $two $none $none_message $bare [string match "*0 residues*" $message]
} {1 1 1 1 1}

test residue-1 {the model's residue at +5 nA lies near VREF and moves with the current} {
    lassign [model::run $binary {5e-9 5.01e-9} 256 1] first second
    list [expr {abs([lindex $first 6] - 0.6) < 0.3}] [expr {[lindex $second 6] != [lindex $first 6]}]
} {1 1}

cleanupTests
