package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts inl.tcl]
source [file join $here cases tables.tcl]
set script [file join $here .. scripts inl.tcl]
set scratch [makeDirectory inl_scratch]

proc analyse_text {text} {
    set path [write_table_file [file join $::scratch table.txt] $text]
    return [inl::analyse [inl::read_table $path]]
}

proc run_inl {text} {
    set path [write_table_file [file join $::scratch cli.txt] $text]
    set status [catch {exec tclsh $::script $path 2>@1} output]
    return [list $status $output]
}

# KNOWN ANSWERS
test known-1 {an ideal staircase has no INL, no DNL and no missing code} {
    set result [analyse_text [table_text 10 40]]
    list [expr {abs([dict get $result inl]) < 1e-9}] [expr {abs([dict get $result dnl]) < 1e-9}] \
        [dict get $result missing] [dict get $result falls] [dict get $result first_code] [dict get $result last_code]
} {1 1 {} {} 10 40}

test known-2 {a transition half a width late is +0.5 LSB of INL at that code} {
    set result [analyse_text [table_text 10 40 moves {25 0.5}]]
    list [format %.4f [dict get $result inl]] [dict get $result inl_code] [format %.4f [dict get $result dnl]]
} {0.5000 25 0.5000}

test known-3 {the printed figures of a known table} {
    run_inl [table_text 10 40 moves {25 -0.375}]
} [list 0 "inl_lsb = 0.3750\ninl_signed_lsb = -0.3750\ninl_code = 25\ndnl_lsb = -0.3750\ndnl_code = 24\nmissing_codes = 0\nfalling_steps = 0\nsaturated_ends = 0"]

test range-1 {a range leaves out the conversions beyond it} {
    set path [write_table_file [file join $scratch range.txt] [table_text 10 40 moves {12 0.5}]]
    set result [inl::analyse [inl::read_table $path] 20 40]
    list [expr {abs([dict get $result inl]) < 1e-9}] [dict get $result first_code]
} {1 20}

# THE WORST OF UNEQUAL VALUES, IN BOTH ORDERS
test worst-1 {a small positive INL before a large negative one} {
    set result [analyse_text [table_text 10 40 moves {15 0.25 30 -0.625}]]
    list [format %.4f [dict get $result inl]] [dict get $result inl_code]
} {-0.6250 30}

test worst-2 {a large positive INL before a small negative one} {
    set result [analyse_text [table_text 10 40 moves {15 0.625 30 -0.25}]]
    list [format %.4f [dict get $result inl]] [dict get $result inl_code]
} {0.6250 15}

test worst-3 {the printed inl_lsb is the magnitude of the worst} {
    lindex [split [lindex [run_inl [table_text 10 40 moves {15 0.25 30 -0.625}]] 1] \n] 0
} {inl_lsb = 0.6250}

# MISSING CODES AND FALLING STEPS
test missing-1 {a code that the sweep jumps over is missing, with a DNL of -1} {
    set result [analyse_text [table_text 10 40 moves {20 0.5 21 -0.5}]]
    list [dict get $result missing] [format %.4f [dict get $result dnl]]
} {20 -1.0000}

test falls-1 {a conversion one code below its neighbour is a falling step} {
    set result [analyse_text [table_text 10 40 falls {20.5}]]
    lmap fall [dict get $result falls] {lrange $fall 1 2}
} {{20 19}}

# SATURATION INSIDE THE RANGE
test saturated-1 {a code held at 1023 over the last six codes of the range is about -6 LSB} {
    set result [analyse_text [table_text 1000 1030 top 1023]]
    list [format %.4f [dict get $result inl]] [dict get $result inl_code] [dict get $result saturated]
} {-6.0625 1023 1}

test saturated-2 {a code that reaches 1023 only at the end of the range is no saturation} {
    set result [analyse_text [table_text 1000 1023.5 top 1023]]
    list [expr {abs([dict get $result inl]) < 1e-9}] [dict get $result saturated]
} {1 0}

test saturated-3 {a code held at 0 over the first six codes of the range is about +6 LSB} {
    set result [analyse_text [table_text -6 30 bottom 0]]
    list [format %.4f [dict get $result inl]] [dict get $result inl_code] [dict get $result saturated]
} {5.9375 0 1}

test saturated-4 {a lowest code of 1 held over the first six codes is saturation too} {
    set result [analyse_text [table_text -5 30 bottom 1]]
    list [format %.4f [dict get $result inl]] [dict get $result inl_code] [dict get $result saturated]
} {5.9375 1 1}

test saturated-5 {a lowest code of 1 held for less than a code width is no saturation} {
    set result [analyse_text [table_text 1 30 bottom 1]]
    list [expr {abs([dict get $result inl]) < 1e-9}] [dict get $result saturated]
} {1 0}

test saturated-6 {a highest code of 1022 held over the last eight codes is saturation} {
    set result [analyse_text [table_text 1000 1030 top 1022]]
    list [format %.4f [dict get $result inl]] [dict get $result inl_code] [dict get $result saturated]
} {-7.0625 1022 1}

test saturated-7 {the printed figures count a saturated lowest code of 1} {
    lrange [split [lindex [run_inl [table_text -5 30 bottom 1]] 1] \n] 0 2
} {{inl_lsb = 5.9375} {inl_signed_lsb = 5.9375} {inl_code = 1}}

# FAULTS THAT MUST FAIL
test reversed-1 {a reversed DAC sign makes the code fall with the current} {
    set status [catch {analyse_text [table_text 10 40 reverse 1]} message]
    list $status [string match "*does not rise*" $message]
} {1 1}

test truncated-1 {a table cut inside a line fails} {
    set text [table_text 10 40]
    set status [catch {analyse_text [string range $text 0 end-9]} message]
    list $status [string match "*cut short*" $message]
} {1 1}

test garbled-1 {a garbled code fails} {
    set text [string map {"\n2.000000e+01 20 " "\n2.000000e+01 2O "} [table_text 10 40]]
    set status [catch {analyse_text $text} message]
    list $status [string match "*line * is not a number*" $message]
} {1 1}

test garbled-2 {a value that Tcl would read as not-a-number fails} {
    set text [string map {"\n2.000000e+01 20 0.5" "\n2.000000e+01 20 nan"} [table_text 10 40]]
    set status [catch {analyse_text $text} message]
    list $status [string match "*'nan' is not a number*" $message]
} {1 1}

test garbled-3 {the command exits non-zero on a garbled table} {
    set text [string map {"\n2.000000e+01 20 " "\n2.000000e+01 2O "} [table_text 10 40]]
    lindex [run_inl $text] 0
} {1}

test header-1 {a table without its header fails} {
    set text [join [lrange [split [table_text 10 40] \n] 1 end] \n]
    set status [catch {analyse_text $text} message]
    list $status [string match "*header*" $message]
} {1 1}

cleanupTests
