package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set summary [file join $here .. scripts sweep_summary.tcl]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc ideal_code {current cycles} {
    set code [expr {int(floor($cycles * ($current + 10e-9) / 20e-9))}]
    return [expr {max(0, min($cycles - 1, $code))}]
}

proc code_table {currents cycles} {
    set lines [list "current_a code vout_low_v vout_high_v we_error_mv clamped"]
    foreach current $currents {
        lappend lines [format "%.6e %d 0.5 0.7 0.01 0" $current [ideal_code $current $cycles]]
    }
    return "[join $lines \n]\n"
}

# A folder as make sweep leaves it, with an ideal loop. At -5 nA the density is one
# count of 100 above the ideal.
proc sweep_folder {name args} {
    set options [dict merge {post_text "" density_text ""} $args]
    set dir [makeDirectory $name]
    write_file [file join $dir commit.txt] "abc1234\n"
    set lsb [expr {20e-9 / 1024}]
    set sweep {}
    for {set k -1000} {$k <= 1000} {incr k} {
        lappend sweep [expr {$k * $lsb / 2.0 + $lsb / 4.0}]
    }
    write_file [file join $dir codes_tt.txt] [code_table $sweep 1024]
    write_file [file join $dir codes_tt_no_charge.txt] [code_table $sweep 1024]
    set currents {-10.5e-9 -9e-9 -5e-9 0 5e-9 9e-9 10.5e-9}
    write_file [file join $dir codes_tt_64.txt] [code_table $currents 64]
    write_file [file join $dir codes_tt_256.txt] [code_table $currents 256]

    set density [dict get $options density_text]
    if {$density eq ""} {
        set lines [list "current_a ones decisions density ideal_density vout_low_v vout_high_v we_error_mv clamped"]
        foreach current {-5e-9 0 5e-9} {
            set ideal [expr {($current + 10e-9) / 20e-9}]
            set ones [expr {int(round(100 * $ideal)) + ($current < 0 ? 1 : 0)}]
            lappend lines [format "%.6e %d 100 %.5f %.5f 0.5 0.7 0.01 0" $current $ones \
                [expr {$ones / 100.0}] $ideal]
        }
        set density "[join $lines \n]\n"
    }
    write_file [file join $dir density_tt.txt] $density

    set post [dict get $options post_text]
    if {$post eq ""} {
        set post "code_64 = 48\nideal_code_64 = 48.0\ncode_error_64 = 0\ndensity = 0.7500\nideal_density = 0.7500\ndensity_error = 0.0000\n"
    }
    file mkdir [file join $dir run spec modes tt]
    write_file [file join $dir run spec modes tt post.log] $post
    return $dir
}

proc run_summary {dir args} {
    global summary
    set status [catch {exec tclsh $summary $dir {*}$args 2>@1} output]
    return [list $status $output]
}

test modes-1 {lengths, density and the bench's figures at tt} {
    set dir [sweep_folder summary_known]
    lassign [run_summary $dir -netlist schematic -modes [file join $dir run spec modes tt post.log] tt] status output
    list $status \
        [string match "*Every block is characterised from its schematic.*" $output] \
        [string match "*| +5.0 | 48.0 | 48 | 192.0 | 192 |*" $output] \
        [string match "*| +10.5 | 65.6 | 63 | 262.4 | 255 |*" $output] \
        [string match "*within 1.0 counts of the ideal, +0.0100 at -5.000 nA.*" $output] \
        [string match "*at tt ([file join $dir run])\nread 0.7500 against the ideal 0.7500, and 48 (ideal 48)*" $output]
} {0 1 1 1 1 1}

test modes-2 {without -modes the summary has no section on the modes} {
    set dir [sweep_folder summary_plain]
    lassign [run_summary $dir tt] status output
    list $status [string match "*free-running*" $output] [string match "*extracted netlist*" $output]
} {0 0 1}

test modes-3 {a post log without the density fails} {
    set dir [sweep_folder summary_no_density post_text "code_64 = 48\nideal_code_64 = 48.0\n"]
    lassign [run_summary $dir -modes [file join $dir run spec modes tt post.log] tt] status output
    list $status [string match "*no value for density*" $output]
} {1 1}

test modes-4 {a density table cut short fails} {
    set text "current_a ones decisions density ideal_density vout_low_v vout_high_v we_error_mv clamped\n5e-9 150 200 0.75"
    set dir [sweep_folder summary_cut density_text $text]
    lassign [run_summary $dir -modes [file join $dir run spec modes tt post.log] tt] status output
    list $status [string match "*cut short*" $output]
} {1 1}

test modes-5 {a missing post log or an unknown netlist fails} {
    set dir [sweep_folder summary_missing]
    lassign [run_summary $dir -modes [file join $dir none.log] tt] missing message
    lassign [run_summary $dir -netlist nokit tt] netlist netlist_message
    list $missing [string match "*missing or unreadable*" $message] \
        $netlist [string match "*neither schematic nor extracted*" $netlist_message]
} {1 1 1 1}

cleanupTests
