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
    list $status [string match "*256 or 1024*" $message]
} {1 1}

cleanupTests
