package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set figures [file join $root flow figures.tcl]
set runner [file join $root benches seq run.tcl]
set scratch [makeDirectory seqflow_scratch]

# FLOW FIGURES
# A work folder laid out as the flow leaves it, from the clean reports in cases/flow
proc flow_work {name} {
    global here scratch
    set work [file join $scratch $name]
    file delete -force $work
    set reports [file join $work reports sky130hd roustat_seq base]
    set logs [file join $work logs sky130hd roustat_seq base]
    file mkdir $reports $logs
    foreach report {6_corner_slack.rpt 5_route_drc.rpt} {
        file copy [file join $here cases flow $report] $reports
    }
    file copy [file join $here cases flow 5_2_route.log] $logs
    return $work
}

proc append_to {path text} {
    set channel [open $path a]
    puts -nonewline $channel $text
    close $channel
}

proc replace_in {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

proc run_figures {work} {
    global figures
    set status [catch {exec tclsh $figures $work 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return none
}

test flow-figures-1 {clean reports give the worst slack over both corners and no violations} {
    lassign [run_figures [flow_work clean]] status output
    list $status [figure $output setup_slack_ns] [figure $output hold_slack_ns] [figure $output violations]
} {0 2997.1867 0.1214 0}

test flow-figures-2 {routing and antenna violations add up} {
    set work [flow_work violations]
    set base [file join $work reports sky130hd roustat_seq base]
    set log [file join $work logs sky130hd roustat_seq base 5_2_route.log]
    append_to [file join $base 5_route_drc.rpt] "violation type: Short\n  srcs: net:a net:b\nviolation type: Cut Spacing\n  srcs: net:c\n"
    replace_in $log {Number of violations = 0.} {Number of violations = 2.}
    append_to $log "\[INFO ANT-0002\] Found 3 net violations.\n\[INFO ANT-0001\] Found 4 pin violations.\n"
    lassign [run_figures $work] status output
    list $status [figure $output drc_violations] [figure $output antenna_nets] [figure $output violations]
} {0 2 3 5}

test flow-figures-3 {a DRC report that disagrees with the router's count fails} {
    set work [flow_work disagree]
    append_to [file join $work reports sky130hd roustat_seq base 5_route_drc.rpt] "violation type: Short\n"
    lindex [run_figures $work] 0
} 1

test flow-figures-4 {a missing slack report fails} {
    set work [flow_work no_slack]
    file delete [file join $work reports sky130hd roustat_seq base 6_corner_slack.rpt]
    lindex [run_figures $work] 0
} 1

test flow-figures-5 {a corner missing from the slack report fails} {
    set work [flow_work one_corner]
    set path [file join $work reports sky130hd roustat_seq base 6_corner_slack.rpt]
    replace_in $path "fast hold" "fast_hold"
    lindex [run_figures $work] 0
} 1

test flow-figures-6 {a missing DRC report fails} {
    set work [flow_work no_drc]
    file delete [file join $work reports sky130hd roustat_seq base 5_route_drc.rpt]
    lindex [run_figures $work] 0
} 1

test flow-figures-7 {a routing log without the antenna check fails} {
    set work [flow_work no_antenna]
    set log [file join $work logs sky130hd roustat_seq base 5_2_route.log]
    set channel [open $log w]
    puts $channel {[INFO DRT-0199]   Number of violations = 0.}
    close $channel
    lindex [run_figures $work] 0
} 1

# SEQUENCER BENCH RUNNER
# Stand-in benches are shell scripts in a lane folder, as the Makefile lays them out
proc fake_bench {lane text {status 0}} {
    global scratch
    set folder [file join $scratch seq $lane obj]
    file mkdir $folder
    set path [file join $folder Vseq_tb]
    set channel [open $path w]
    puts $channel "#!/bin/sh\ncat <<'END'\n$text\nEND\nexit $status"
    close $channel
    file attributes $path -permissions 0755
    return $path
}

proc fake_reset {text {status 0}} {
    global scratch
    set path [file join $scratch fake_vvp]
    set channel [open $path w]
    puts $channel "#!/bin/sh\ncat <<'END'\n$text\nEND\nexit $status"
    close $channel
    file attributes $path -permissions 0755
    return $path
}

proc run_seq {args} {
    global runner env reset_text
    set env(VVP) [fake_reset $reset_text]
    set status [catch {exec tclsh $runner reset.vvp {*}$args 2>@1} output]
    unset env(VVP)
    return [list $status $output]
}

set reset_text "unknown_outputs = 0\nreset_state_errors = 0"

test seq-run-1 {the lanes' failures add up} {
    lassign [run_seq [fake_bench one "failures = 2"] [fake_bench two "failures = 3"]] status output
    list $status [figure $output failures_one] [figure $output failures] [figure $output unknown_outputs]
} {0 2 5 0}

test seq-run-6 {the reset test's state errors count into the failures} {
    set reset_text "unknown_outputs = 0\nreset_state_errors = 4"
    lassign [run_seq [fake_bench one "failures = 2"]] status output
    set reset_text "unknown_outputs = 0\nreset_state_errors = 0"
    list $status [figure $output reset_state_errors] [figure $output failures]
} {0 4 6}

test seq-run-7 {a reset test that prints no state errors fails} {
    set reset_text "unknown_outputs = 0"
    set status [lindex [run_seq [fake_bench one "failures = 0"]] 0]
    set reset_text "unknown_outputs = 0\nreset_state_errors = 0"
    set status
} 1

test seq-run-2 {a bench that prints no figure fails} {
    lindex [run_seq [fake_bench silent "frame 1: 256 periods"]] 0
} 1

test seq-run-3 {a bench that prints its figure twice fails} {
    lindex [run_seq [fake_bench twice "failures = 0\nfailures = 0"]] 0
} 1

test seq-run-4 {a bench that exits with an error fails} {
    lindex [run_seq [fake_bench crash "failures = 0" 3]] 0
} 1

test seq-run-5 {no bench given fails} {
    lindex [run_seq] 0
} 1

cleanupTests
