package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts convcode.tcl]
source [file join $here cases trace.tcl]
set post [file join $here .. scripts conv_post.tcl]
set scratch [makeDirectory convcode_scratch]

# Two 16-cycle frames: 12 ones, then 4 ones
set frame_high {1 1 1 0 1 1 1 0 1 1 1 0 1 1 1 0}
set frame_low  {0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1}

proc run_post {args} {
    global post
    set status [catch {exec tclsh $post {*}$args 2>@1} output]
    return [list $status $output]
}

# KNOWN ANSWERS
test ideal-1 {ideal code at +5 nA and -5 nA, 256 cycles} {
    list [convcode::ideal 5 256] [convcode::ideal -5 256] [convcode::ideal 0 1024]
} {192.0 64.0 512.0}

test gain-offset-1 {ideal codes give no gain or offset error} {
    lassign [convcode::gain_offset 243.2 12.8 9 256] gain offset
    list [expr {abs($gain) < 1e-9}] [expr {abs($offset) < 1e-9}]
} {1 1}

test gain-offset-2 {half the ideal span is -50 % gain and no offset} {
    lassign [convcode::gain_offset 160 96 5 256] gain offset
    list [format %.4f $gain] [format %.4f $offset]
} {-50.0000 0.0000}

test gain-offset-3 {codes in swapped order give a negative span} {
    lassign [convcode::gain_offset 12.8 243.2 9 256] gain offset
    format %.4f $gain
} {-200.0000}

test gain-offset-4 {a two-count shift of both codes is +0.78 %FS offset} {
    lassign [convcode::gain_offset 194 66 5 256] gain offset
    format %.4f $offset
} {0.7812}

test frames-1 {a known bitstream gives its counts} {
    set path [write_trace [file join $scratch known.dat] [trace_text [list $frame_high $frame_low]]]
    set frames [convcode::frames [convcode::read_trace $path]]
    lmap frame $frames {list [dict get $frame cycles] [dict get $frame ones] [dict get $frame sequencer]}
} {{16 12 12} {16 4 4}}

test post-1 {code errors at +5 nA and -5 nA, 16 cycles} {
    set path [write_trace [file join $scratch known.dat] [trace_text [list $frame_high $frame_low]]]
    run_post -trace $path -cycles 16 5 -5
} [list 0 "code = 12\nideal_code = 12.0\ncode_error = 0\nvout_end_v = 0.60101\ncode = 4\nideal_code = 4.0\ncode_error = 0\nvout_end_v = 0.60048\ngain_error_pct = 0.0000\noffset_error_pct = 0.0000"]

test post-2 {frames given in the other order keep the gain sign} {
    set path [write_trace [file join $scratch reversed.dat] [trace_text [list $frame_low $frame_high]]]
    lindex [run_post -trace $path -cycles 16 -5 5] 1
} "code = 4\nideal_code = 4.0\ncode_error = 0\nvout_end_v = 0.60101\ncode = 12\nideal_code = 12.0\ncode_error = 0\nvout_end_v = 0.60048\ngain_error_pct = 0.0000\noffset_error_pct = 0.0000"

test post-3 {a swapped input sign shows as code errors of -8 and +8} {
    set path [write_trace [file join $scratch known.dat] [trace_text [list $frame_high $frame_low]]]
    lindex [run_post -trace $path -cycles 16 -5 5] 1
} "code = 12\nideal_code = 4.0\ncode_error = 8\nvout_end_v = 0.60101\ncode = 4\nideal_code = 12.0\ncode_error = -8\nvout_end_v = 0.60048\ngain_error_pct = -200.0000\noffset_error_pct = 0.0000"

test residue-1 {the residue is VOUT at the frame's last rising edge, 15.5 periods into a 40 mV ramp a period} {
    set path [write_trace [file join $scratch ramp.dat] [trace_text [list $frame_high] vout_drift 0.04]]
    set frame [lindex [convcode::frames [convcode::read_trace $path]] 0]
    expr {abs([dict get $frame residue] - 1.22) < 0.012}
} {1}

test residue-2 {the residue of a falling ramp lies as far below VREF} {
    set path [write_trace [file join $scratch ramp_down.dat] [trace_text [list $frame_low] vout_drift -0.015]]
    set frame [lindex [convcode::frames [convcode::read_trace $path]] 0]
    expr {abs([dict get $frame residue] - (0.6 - 15.5 * 0.015)) < 0.012}
} {1}

# FAULTS THAT MUST FAIL
test reversed-1 {a reversed DAC sign runs the integrator away and is refused} {
    set path [write_trace [file join $scratch runaway.dat] \
        [trace_text [list $frame_high] swap_dac 1 vout_drift -0.05]]
    lassign [run_post -trace $path -cycles 16 5] status output
    list $status [string match "*integrator ran away*" $output]
} {1 1}

test overload-1 {an overloaded first frame is recorded, the next frame is held to its ideal code} {
    set text [trace_text [list $frame_high $frame_low] vout_drift -0.05 drift_frames {0}]
    set path [write_trace [file join $scratch overload.dat] $text]
    lassign [run_post -trace $path -cycles 16 -overload 1 10.5 -5] status output
    list $status [regexp {overload_code = 12\noverload_vout_low_v = -0\.19\d+\n} $output] \
        [string match "*overload_we_error_mv = 0.000\ncode = 4\nideal_code = 4.0\ncode_error = 0\nvout_end_v = *" $output]
} {0 1 1}

test overload-4 {a second frame that also runs away is still refused} {
    set text [trace_text [list $frame_high $frame_low] vout_drift -0.05]
    set path [write_trace [file join $scratch overload_both.dat] $text]
    lassign [run_post -trace $path -cycles 16 -overload 1 10.5 -5] status output
    list $status [string match "*integrator ran away in the frame from 1.85*" $output]
} {1 1}

test overload-2 {the same trace without the overload option is refused} {
    set text [trace_text [list $frame_high $frame_low] vout_drift -0.05]
    set path [write_trace [file join $scratch overload.dat] $text]
    lassign [run_post -trace $path -cycles 16 10.5 -5] status output
    list $status [string match "*integrator ran away*" $output]
} {1 1}

test overload-3 {an overload option that names no frame number is refused} {
    set path [write_trace [file join $scratch known.dat] [trace_text [list $frame_high]]]
    lassign [run_post -trace $path -cycles 16 -overload first 5] status output
    list $status [string match "*is not a frame number*" $output]
} {1 1}

test reversed-2 {DAC steering against the bitstream disagrees with the sequencer} {
    set path [write_trace [file join $scratch swapped.dat] [trace_text [list $frame_high] swap_dac 1]]
    lassign [run_post -trace $path -cycles 16 5] status output
    list $status [string match "*sequencer reports 12, the bitstream counts 4*" $output]
} {1 1}

test dac-state-1 {both DAC halves on WE is refused} {
    set path [write_trace [file join $scratch both.dat] [trace_text [list $frame_high] both_dac 1]]
    lassign [run_post -trace $path -cycles 16 5] status output
    list $status [string match "*src = snk = 1*" $output]
} {1 1}

test sequencer-1 {a sequencer count off by one is refused} {
    set path [write_trace [file join $scratch count.dat] [trace_text [list $frame_high] sequencer {13}]]
    lassign [run_post -trace $path -cycles 16 5] status output
    list $status [string match "*sequencer reports 13*" $output]
} {1 1}

test electrode-1 {an electrode 30 mV off VREF is refused} {
    set path [write_trace [file join $scratch electrode.dat] [trace_text [list $frame_high] we_offset 0.03]]
    lassign [run_post -trace $path -cycles 16 5] status output
    list $status [string match "*electrode left VREF by 30.0 mV*" $output]
} {1 1}

test clamp-1 {a frame of 16 ones reads 16 while the sequencer clamps at 15} {
    set path [write_trace [file join $scratch full.dat] [trace_text [list [lrepeat 16 1]] sequencer {15}]]
    lassign [run_post -trace $path -cycles 16 5] status output
    list $status [lindex [split $output \n] 0]
} {0 {code = 16}}

test clamp-2 {a sequencer that does not clamp, or wraps to zero, is refused} {
    set path [write_trace [file join $scratch unclamped.dat] [trace_text [list [lrepeat 16 1]] sequencer {16}]]
    lassign [run_post -trace $path -cycles 16 5] unclamped message
    set path [write_trace [file join $scratch wrapped.dat] [trace_text [list [lrepeat 16 1]] sequencer {0}]]
    lassign [run_post -trace $path -cycles 16 5] wrapped wrapped_message
    list $unclamped [string match "*sequencer reports 16*" $message] \
        $wrapped [string match "*sequencer reports 0*" $wrapped_message]
} {1 1 1 1}

test cycles-1 {a frame of the wrong length is refused} {
    set path [write_trace [file join $scratch known.dat] [trace_text [list $frame_high]]]
    lassign [run_post -trace $path -cycles 256 5] status output
    list $status [string match "*holds 16 DAC periods, not 256*" $output]
} {1 1}

test frames-2 {a trace that ends in the reset period after a frame still counts it} {
    set text [trace_text [list $frame_high]]
    set lines [split [string trim $text] \n]
    set path [write_trace [file join $scratch ends.dat] "[join [lrange $lines 0 end-24] \n]\n"]
    set frames [convcode::frames [convcode::read_trace $path]]
    lmap frame $frames {dict get $frame ones}
} {12}

test aborted-1 {a frame cut short by RST_N is skipped, the next one counts} {
    set path [write_trace [file join $scratch aborted.dat] \
        [trace_text [list [lrange $frame_high 0 6] $frame_high] aborted {0} sequencer {0 12}]]
    lassign [run_post -trace $path -cycles 16 5] status output
    list $status [lindex [split $output \n] 0]
} {0 {code = 12}}

test aborted-2 {a trace whose every frame was cut short has no code} {
    set path [write_trace [file join $scratch aborted_all.dat] \
        [trace_text [list $frame_high] aborted {0}]]
    lassign [run_post -trace $path -cycles 16 5] status output
    list $status [string match "*holds 0 complete frames, 1 expected*" $output]
} {1 1}

test truncated-1 {a file cut inside a line is refused} {
    set text [trace_text [list $frame_high $frame_low]]
    set path [write_trace [file join $scratch cut.dat] [string range $text 0 [expr {[string length $text] / 2 + 7}]]]
    lassign [run_post -trace $path -cycles 16 5 -5] status output
    list $status [string match "*ends inside a line*" $output]
} {1 1}

test truncated-2 {a file cut at a line boundary inside the second frame is refused} {
    set text [trace_text [list $frame_high $frame_low]]
    set lines [split $text \n]
    set path [write_trace [file join $scratch short.dat] "[join [lrange $lines 0 [expr {[llength $lines] * 3 / 4}]] \n]\n"]
    lassign [run_post -trace $path -cycles 16 5 -5] status output
    list $status [string match "*holds 1 complete frames, 2 expected*" $output]
} {1 1}

test missing-1 {a missing trace is refused} {
    lassign [run_post -trace [file join $scratch none.dat] -cycles 16 5] status output
    list $status [string match "*missing or unreadable*" $output]
} {1 1}

test garbled-1 {a value that is no number is refused} {
    set text [string map {"0.600000\n" "0.6x0000\n"} [trace_text [list $frame_high]]]
    set path [write_trace [file join $scratch garbled.dat] $text]
    lassign [run_post -trace $path -cycles 16 5] status output
    list $status [string match "*is not a number*" $output]
} {1 1}

test garbled-2 {a trace without the VOUT column is refused} {
    set text [string map {"v(vout)" "v(other)"} [trace_text [list $frame_high]]]
    set path [write_trace [file join $scratch column.dat] $text]
    lassign [run_post -trace $path -cycles 16 5] status output
    list $status [string match "*no column v(vout)*" $output]
} {1 1}

test usage-1 {no current given is refused} {
    lassign [run_post -trace [file join $scratch known.dat]] status output
    list $status [string match "*usage*-overload K*-decisions FILE*" $output]
} {1 1}

# DECISIONS FOR THE PLOT
test decisions-1 {each DAC period's decision is written with its frame} {
    set path [write_trace [file join $scratch known.dat] [trace_text [list $frame_high $frame_low]]]
    set written [file join $scratch decisions.txt]
    run_post -trace $path -cycles 16 -decisions $written 5 -5
    set handle [open $written]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set bits {}
    foreach line [lrange $lines 1 end] {
        lassign $line time frame snk
        dict lappend bits $frame $snk
    }
    list [lindex $lines 0] [llength $lines] [dict get $bits 1] [dict get $bits 2]
} [list "time_s frame snk" 33 $frame_high $frame_low]

test decisions-2 {decision times rise by one clock period} {
    set path [write_trace [file join $scratch known.dat] [trace_text [list $frame_high]]]
    set written [file join $scratch decisions_time.txt]
    run_post -trace $path -cycles 16 -decisions $written 5
    set handle [open $written]
    set lines [lrange [split [string trim [read $handle]] "\n"] 1 end]
    close $handle
    set first [lindex $lines 0 0]
    set second [lindex $lines 1 0]
    format %.2f [expr {($second - $first) * 1e6}]
} {10.00}

cleanupTests
