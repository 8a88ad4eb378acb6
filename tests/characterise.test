package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts characterise.tcl]
set cases [file join $here cases]

proc log_text {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc all_names {} {
    return [concat {*}[dict values $characterise::expected]]
}

proc parameter {parameters name} {
    foreach parameter $parameters {
        if {[lindex $parameter 0] eq $name} {
            return [lindex $parameter 1]
        }
    }
    error "no parameter $name"
}

proc close_to {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# PARSING
test figures-1 {every figure of a complete log, and nothing from the measure lines} {
    set figures [characterise::figures [log_text characterise_tt.log] [all_names] tt.log]
    list [dict size $figures] [dict get $figures q_to_src_fc] [dict get $figures gm_us] [dict exists $figures q1]
} {17 -0.59009 66.6014 0}

test figures-2 {a log cut inside its last figure fails} {
    set status [catch {characterise::figures [log_text characterise_truncated.log] [all_names] cut.log} message]
    list $status [string match "*cut short*" $message]
} {1 1}

test figures-3 {a log without a figure fails} {
    set text [string map {"cint_pf = 2.0979\n" ""} [log_text characterise_tt.log]]
    set status [catch {characterise::figures $text [all_names] short.log} message]
    list $status [string match "*no value for cint_pf*" $message]
} {1 1}

test figures-4 {a garbled value fails} {
    set status [catch {characterise::figures [log_text characterise_garbled.log] [all_names] garbled.log} message]
    list $status [string match "*gm_us = '66.60.14' is not a number*" $message]
} {1 1}

test figures-5 {not-a-number from a failed measure fails} {
    set status [catch {characterise::figures [log_text characterise_nan.log] [all_names] nan.log} message]
    list $status [string match "*cint_pf = 'nan' is not a number*" $message]
} {1 1}

test sane-1 {a half current a hundred times too large is a broken measurement} {
    set figures [characterise::figures [log_text characterise_tt.log] [all_names] tt.log]
    dict set figures i_snk_na 1002
    set status [catch {characterise::check_sane $figures} message]
    list $status [string match "i_snk_na = 1002 lies outside*" $message]
} {1 1}

# UNITS AND SIGNS
# Each parameter against its figure, so that a factor of two or a swapped sign in the
# conversion fails here.
test parameters-1 {currents, conductances and charges in SI units with their signs} {
    set parameters [characterise::parameters \
        [characterise::figures [log_text characterise_tt.log] [all_names] tt.log]]
    list [close_to [parameter $parameters I_SRC] 10.0019e-9] \
        [close_to [parameter $parameters I_SNK] 10.0212e-9] \
        [close_to [parameter $parameters G_SRC] 4.96902e-12] \
        [close_to [parameter $parameters G_SNK] 6.68697e-12] \
        [close_to [parameter $parameters Q_TO_SRC] -0.59009e-15] \
        [close_to [parameter $parameters Q_TO_SNK] 1.43174e-15] \
        [close_to [parameter $parameters Q_RESET] -1.35084e-15]
} {1 1 1 1 1 1 1}

test parameters-2 {OTA, Cint, leakage and comparator} {
    set parameters [characterise::parameters \
        [characterise::figures [log_text characterise_tt.log] [all_names] tt.log]]
    list [format %.3f [parameter $parameters OTA_GAIN]] \
        [close_to [parameter $parameters OTA_OFFSET] 13.3895e-6] \
        [close_to [parameter $parameters OTA_GM] 66.6014e-6] \
        [close_to [parameter $parameters VOUT_MIN] 0.315467] \
        [close_to [parameter $parameters VOUT_MAX] 1.51672] \
        [close_to [parameter $parameters C_INT] 2.0979e-12] \
        [close_to [parameter $parameters I_LEAK] -1.80758e-15] \
        [close_to [parameter $parameters G_LEAK] [expr {9.7e-15 / 0.97}]] \
        [close_to [parameter $parameters CMP_OFFSET] -0.35e-3]
} {3981.072 1 1 1 1 1 1 1 1}

test parameters-3 {-no-charge zeroes the steering charge and keeps the reset charge} {
    set parameters [characterise::parameters \
        [characterise::figures [log_text characterise_tt.log] [all_names] tt.log] 1]
    list [parameter $parameters Q_TO_SRC] [parameter $parameters Q_TO_SNK] \
        [close_to [parameter $parameters Q_RESET] -1.35084e-15]
} {0.0 0.0 1}

test params-text-1 {the parameter file holds one localparam a line} {
    set text [characterise::params_text {{I_SRC 1e-08 "source half (A)"} {VOUT_MAX 1.75 ""}} tt]
    lrange [split $text \n] 1 end
} [list "localparam real I_SRC      = 1.000000000e-08;  // source half (A)" \
        "localparam real VOUT_MAX   = 1.750000000e+00;" ""]

# OUTPUT RANGE
# The OTA deck run on stand-in blocks whose gain is 6 dB below its value at VREF at
# 0.29639 V and 1.50361 V. A drop of 3 dB or 12 dB would move both ends by about 0.1 V.
test range-1 {the output range ends where the gain has fallen 6 dB below its value at VREF} {
    set env(SIGNOFF_DIR) [makeDirectory characterise_range]
    set env(SIGNOFF_HEADER) [file join $cases ota_range header.spice]
    set env(SIGNOFF_NETLIST) [file join $cases ota_range blocks.spice]
    characterise::spiceinit $env(SIGNOFF_DIR)
    set figures [characterise::run_deck ota [characterise::ota_deck]]
    list [expr {abs([dict get $figures vout_low_v] - 0.29639) < 2e-3}] \
        [expr {abs([dict get $figures vout_high_v] - 1.50361) < 2e-3}] \
        [format %.1f [dict get $figures dc_gain_db]] [format %.0f [dict get $figures gm_us]]
} {1 1 70.7 57}

test range-2 {a range end at VREF, from a search that found no point, is a broken measurement} {
    set figures [characterise::figures [log_text characterise_tt.log] [all_names] tt.log]
    dict set figures vout_low_v 0.6
    set status [catch {characterise::check_sane $figures} message]
    list $status [string match "vout_low_v = 0.6 lies outside*" $message]
} {1 1}

# RUNS THAT CANNOT FINISH
test run-1 {a deck whose simulator is missing fails} {
    set saved $env(PATH)
    set env(PATH) /nonexistent
    set env(SIGNOFF_DIR) [makeDirectory characterise_scratch]
    set status [catch {characterise::run_deck comparator "nokit\n.end\n"} message]
    set env(PATH) $saved
    list $status [string match "comparator deck failed*" $message]
} {1 1}

test run-2 {a deck that prints nothing fails} {
    set env(SIGNOFF_DIR) [makeDirectory characterise_scratch]
    set status [catch {characterise::run_deck comparator "Deck without figures\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"} message]
    list $status [string match "*no value for comparator_offset_mv*" $message]
} {1 1}

cleanupTests
