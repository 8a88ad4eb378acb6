package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts crossings_table.tcl]
set scratch [makeDirectory crossings_scratch]

proc write_log {folder text} {
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    puts $handle $text
    close $handle
}

proc run_table {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

# KNOWN TABLES
test table-1 {two corners give one column each, in the order of their names} {
    set out [file join $scratch plain]
    write_log [file join $out spec pm b_corner] "Note: ignored line\nphase_margin_deg = 120.5\ncrossover_khz = 40"
    write_log [file join $out spec pm a_corner] "phase_margin_deg = 60.25\ncrossover_khz = 80"
    lassign [run_table $out] status output
    list $status [string match "*| Figure | a_corner | b_corner |\n|---|---|---|\n| phase_margin_deg | 60.25 | 120.5 |*" $output]
} {0 1}

test table-2 {mismatch samples of one corner show as their range, whatever their order} {
    set out [file join $scratch samples]
    write_log [file join $out spec mismatch tt_sample_1] "gain_error_pct = 0.3"
    write_log [file join $out spec mismatch tt_sample_2] "gain_error_pct = -0.5"
    write_log [file join $out spec mismatch tt_sample_3] "gain_error_pct = 0.1"
    lassign [run_table $out] status output
    list $status [string match "*| gain_error_pct | -0.5 to 0.3 (3) |*" $output]
} {0 1}

test table-3 {a run that printed nothing is named} {
    set out [file join $scratch failed]
    write_log [file join $out spec noise hot] "noise_rms_pa = 0.5"
    write_log [file join $out spec noise cold] "Error: no convergence"
    lassign [run_table $out] status output
    list $status [string match "*| noise_rms_pa | no figure | 0.5 |*Runs that printed no figure: cold.*" $output]
} {0 1}

# INPUTS THAT MUST FAIL
test table-4 {a figure printed once a frame keeps its values in order} {
    set out [file join $scratch frames]
    write_log [file join $out spec conv9 hot] "code = 243\ncode = 13\ngain_error_pct = -0.61"
    lassign [run_table $out] status output
    list $status [string match "*| code | 243 / 13 |*" $output]
} {0 1}

test table-5 {a value measured at every strobe shows its count and range, whatever its order} {
    set out [file join $scratch strobes]
    write_log [file join $out spec comparator_block hot] "qend = 1.62\nqend = -2e-6\nqend = 1.62\nqend = 3e-7\nqend = 1.5e-4\nerrors = 0"
    lassign [run_table $out] status output
    list $status [string match "*| qend | 5 values, -2e-06 to 1.62 |*| errors | 0 |*" $output]
} {0 1}

test missing-1 {a folder with no bench runs is refused} {
    lassign [run_table [file join $scratch nothing]] status output
    list $status [string match "*holds no bench runs*" $output]
} {1 1}

test usage-1 {no folder given is refused} {
    lassign [run_table] status output
    list $status [string match "*usage*" $output]
} {1 1}

cleanupTests
