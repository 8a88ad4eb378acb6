package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts convcode.tcl]
source [file join $here cases trace.tcl]
set post [file join $here .. scripts modes_post.tcl]
set scratch [makeDirectory modes_scratch]

# A 16-cycle frame of 12 ones, then free-running decisions
set frame {1 1 1 0 1 1 1 0 1 1 1 0 1 1 1 0}
set three_quarters [lrepeat 10 1 1 1 0]
set half [lrepeat 10 1 0 1 0]

proc run_post {args} {
    global post
    set status [catch {exec tclsh $post {*}$args 2>@1} output]
    return [list $status $output]
}

proc modes_trace {name args} {
    global scratch frame
    return [write_trace [file join $scratch $name.dat] [trace_text [list $frame] {*}$args]]
}

# KNOWN ANSWERS
test known-1 {a known frame and 40 free-running decisions at +5 nA} {
    run_post -trace [modes_trace known free $three_quarters] -cycles 16 -free 40 5
} [list 0 "code_16 = 12\nideal_code_16 = 12.0\ncode_error_16 = 0\ndensity = 0.7500\nideal_density = 0.7500\ndensity_error = 0.0000"]

test known-2 {half the ones is a density error of -0.25 at +5 nA and none at 0 nA} {
    set path [modes_trace half free $half]
    set positive [lindex [run_post -trace $path -cycles 16 -free 40 5] 1]
    set zero [lindex [run_post -trace $path -cycles 16 -free 40 0] 1]
    list [lindex [split $positive \n] end] [lindex [split $zero \n] end]
} {{density_error = -0.2500} {density_error = 0.0000}}

test known-3 {only the first COUNT free-running decisions count} {
    set path [modes_trace longer free [concat $three_quarters {1 1 1 1 1 1 1 1}]]
    lindex [split [lindex [run_post -trace $path -cycles 16 -free 40 5] 1] \n] 3
} {density = 0.7500}

test known-4 {the window starts one period after the frame's last DAC period} {
    set data [convcode::read_trace [modes_trace known free $three_quarters]]
    set frame_dict [lindex [convcode::frames $data] 0]
    set free [convcode::free_run $data 40]
    list [format %.2f [expr {([dict get $free start] - [dict get $frame_dict stop]) * 1e6}]] \
        [dict get $free ones] [llength [dict get $free decisions]]
} {10.00 30 40}

# FAULTS THAT MUST FAIL
test reversed-1 {a reversed DAC sign runs the integrator away and is refused} {
    set path [modes_trace runaway free $three_quarters swap_dac 1 vout_drift -0.05]
    lassign [run_post -trace $path -cycles 16 -free 40 5] status output
    list $status [string match "*integrator ran away*" $output]
} {1 1}

test reversed-2 {DAC steering against the bitstream is refused} {
    set path [modes_trace swapped free $three_quarters swap_dac 1]
    lassign [run_post -trace $path -cycles 16 -free 40 5] status output
    list $status [string match "*sequencer reports 12, the bitstream counts 4*" $output]
} {1 1}

test truncated-1 {a trace that ends before the last free-running decision is refused} {
    set path [modes_trace short free [lrange $three_quarters 0 29]]
    lassign [run_post -trace $path -cycles 16 -free 40 5] status output
    list $status [string match "*holds 3? free-running decisions, 40 expected*" $output]
} {1 1}

test truncated-2 {a file cut inside a line is refused} {
    set text [trace_text [list $frame] free $three_quarters]
    set path [write_trace [file join $scratch cut.dat] [string range $text 0 end-9]]
    lassign [run_post -trace $path -cycles 16 -free 40 5] status output
    list $status [string match "*ends inside a line*" $output]
} {1 1}

test truncated-3 {a trace that ends inside the frame has no code} {
    set text [trace_text [list $frame]]
    set lines [split [string trim $text] \n]
    set path [write_trace [file join $scratch inside.dat] "[join [lrange $lines 0 200] \n]\n"]
    lassign [run_post -trace $path -cycles 16 -free 40 5] status output
    list $status [string match "*no complete frame*" $output]
} {1 1}

test valid-1 {VALID high in a free-running period is refused} {
    set path [modes_trace valid free $three_quarters free_valid {17}]
    lassign [run_post -trace $path -cycles 16 -free 40 5] status output
    list $status [string match "*VALID is high*" $output]
} {1 1}

test code-1 {CODE that moves in the free-running window is refused} {
    set path [modes_trace code free $three_quarters free_code {20 31}]
    lassign [run_post -trace $path -cycles 16 -free 40 5] status output
    list $status [string match "*CODE moved from 12 to 31*" $output]
} {1 1}

test bitstream-1 {a bitstream that differs from SNK is refused} {
    set path [modes_trace bit free $three_quarters free_bit {5}]
    lassign [run_post -trace $path -cycles 16 -free 40 5] status output
    list $status [string match "*bitstream differs from SNK*" $output]
} {1 1}

test frames-1 {a second counted frame before the free-running window is refused} {
    set path [write_trace [file join $scratch two.dat] \
        [trace_text [list $frame $frame] free $three_quarters]]
    lassign [run_post -trace $path -cycles 16 -free 40 5] status output
    list $status [string match "*holds 2 counted frames*" $output]
} {1 1}

test frames-2 {a frame of the wrong length is refused} {
    lassign [run_post -trace [modes_trace known free $three_quarters] -cycles 64 -free 40 5] status output
    list $status [string match "*holds 16 DAC periods, not 64*" $output]
} {1 1}

test column-1 {a trace without the bitstream is refused} {
    set text [string map {"v(bit)" "v(other)"} [trace_text [list $frame] free $three_quarters]]
    set path [write_trace [file join $scratch column.dat] $text]
    lassign [run_post -trace $path -cycles 16 -free 40 5] status output
    list $status [string match "*no column v(bit)*" $output]
} {1 1}

test missing-1 {a missing trace is refused} {
    lassign [run_post -trace [file join $scratch none.dat] 5] status output
    list $status [string match "*missing or unreadable*" $output]
} {1 1}

test usage-1 {two currents, or a count that is no number, are refused} {
    set path [modes_trace known free $three_quarters]
    lassign [run_post -trace $path 5 -5] two message
    lassign [run_post -trace $path -free many 5] word count_message
    list $two [string match "*usage*" $message] $word [string match "*count 'many'*" $count_message]
} {1 1 1 1}

cleanupTests
