# Usage: tclsh scripts/model.tcl COMMAND ...
#   inl                                 characterise at the corner, INL of the 1,024-cycle sweep
#   conv5 ?-codes POSITIVE NEGATIVE?    transistor conversions at +5 nA and -5 nA, then the model's
#   table PARAMS TABLE ?-cycles N | -free DECISIONS? ?-currents NA ...?
#         ?-sweep FROM_NA TO_NA STEPS_PER_LSB? ?-step FROM_NA TO_NA STEP_NA?
#   frame1024 OUT_FOLDER CORNER PARAMS NOMINAL_PARAMS COMMIT
# inl and conv5 are command benches and work in SIGNOFF_DIR.

set here [file dirname [file normalize [info script]]]
source [file join $here characterise.tcl]
source [file join $here inl.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lsb_a [expr {20e-9 / 1024}]
    variable lanes 16
}

# BUILD AND RUN
# The parameters are compile-time constants, so each parameter file gets its own build.
proc model::build {params dir} {
    variable root
    file mkdir [file join $dir include]
    file copy -force $params [file join $dir include roustat_params.svh]
    set log [file join $dir verilator.log]
    set command [list verilator --binary --timing -O3 -Wno-fatal \
        -I[file join $dir include] --top-module conv_tb -Mdir [file join $dir obj] \
        [file join $root model conv_tb.sv] [file join $root model roustat_model.sv] \
        [file join $root rtl roustat_seq.sv]]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        error "Verilator build failed ($message), see $log"
    }
    set binary [file join $dir obj Vconv_tb]
    if {![file executable $binary]} {
        error "Verilator left no $binary, see $log"
    }
    return $binary
}

# Returns one row {current_a code vout_low_v vout_high_v we_error_mv clamped residue_v} a
# current, the residue being VOUT at the frame's last rising edge.
proc model::run {binary currents cycles {lanes 16}} {
    if {$cycles ni {64 256 1024}} {
        error "the sequencer converts 64, 256 or 1024 cycles, not $cycles"
    }
    return [execute $binary $currents [list +lanes=$lanes +cycles=$cycles]]
}

# FREE-RUNNING DENSITY
# Each lane runs free from its first reset opening and counts the ones of its first
# DECISIONS decisions, one current a lane, so the currents go in groups of the lanes.
# Returns one row {current_a ones vout_low_v vout_high_v we_error_mv clamped residue_v}
# a current.
proc model::density {binary currents decisions} {
    variable lanes
    if {![string is integer -strict $decisions] || $decisions < 1} {
        error "'$decisions' is no count of decisions"
    }
    set rows {}
    for {set first 0} {$first < [llength $currents]} {incr first $lanes} {
        set group [lrange $currents $first [expr {$first + $lanes - 1}]]
        lappend rows {*}[execute $binary $group [list +lanes=$lanes +free=$decisions]]
    }
    return $rows
}

proc model::execute {binary currents options} {
    set dir [file dirname [file dirname $binary]]
    set list [file join $dir currents.txt]
    set handle [open $list w]
    foreach current $currents {
        puts $handle [format %.9e $current]
    }
    close $handle
    if {[catch {exec $binary +currents=$list {*}$options 2>@1} output]} {
        error "model run failed: $output"
    }
    set rows [dict create]
    foreach line [split $output "\n"] {
        if {[string match "- *" $line] || [string trim $line] eq ""} continue
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 8 || ![string is integer -strict [lindex $values 0]]} {
            error "model run: unexpected line '$line'"
        }
        dict set rows [lindex $values 0] [lrange $values 1 end]
    }
    set table {}
    for {set index 0} {$index < [llength $currents]} {incr index} {
        if {![dict exists $rows $index]} {
            error "model run: no code for current [lindex $currents $index] A"
        }
        lappend table [dict get $rows $index]
    }
    return $table
}

proc model::sweep_currents {from_na to_na steps_per_lsb} {
    variable lsb_a
    set step [expr {$lsb_a / $steps_per_lsb}]
    set from [expr {$from_na * 1e-9}]
    set to [expr {$to_na * 1e-9}]
    set currents {}
    for {set k 0} {$from + $k * $step <= $to * (1 + 1e-12)} {incr k} {
        lappend currents [expr {$from + $k * $step}]
    }
    return $currents
}

proc model::step_currents {from_na to_na step_na} {
    if {![string is double -strict $step_na] || $step_na <= 0} {
        error "step '$step_na' is not a positive current"
    }
    set currents {}
    for {set k 0} {$from_na + $k * $step_na <= $to_na + 1e-9 * abs($step_na)} {incr k} {
        lappend currents [expr {($from_na + $k * $step_na) * 1e-9}]
    }
    return $currents
}

proc model::write_density {path rows decisions} {
    set handle [open $path w]
    puts $handle "current_a ones decisions density ideal_density vout_low_v vout_high_v we_error_mv clamped"
    foreach row $rows {
        lassign $row current ones low high we_error clamped
        puts $handle [format "%.6e %d %d %.5f %.5f %s %s %s %s" $current $ones $decisions \
            [expr {double($ones) / $decisions}] [ideal_density $current] $low $high $we_error $clamped]
    }
    close $handle
}

proc model::ideal_density {current_a} {
    return [expr {($current_a + 10e-9) / 20e-9}]
}

proc model::write_table {path rows} {
    set handle [open $path w]
    puts $handle [join $inl::columns " "]
    foreach row $rows {
        puts $handle [join [lrange $row 0 [expr {[llength $inl::columns] - 1}]] " "]
    }
    close $handle
}

# CHARACTERISATION
# One run of the block decks gives both parameter files: as measured and with the
# DAC's steering charge set to zero.
proc model::characterise {dir} {
    global env
    set figures [characterise::run_all]
    dict for {name value} $figures {
        puts "$name = $value"
    }
    set measured [file join $dir params roustat_params.svh]
    set no_charge [file join $dir params_no_charge roustat_params.svh]
    characterise::write_params $measured [characterise::parameters $figures] $env(SIGNOFF_CORNER)
    characterise::write_params $no_charge [characterise::parameters $figures 1] $env(SIGNOFF_CORNER)
    return [list $measured $no_charge]
}

# BENCHES
proc model::inl_bench {} {
    global env
    set dir $env(SIGNOFF_DIR)
    lassign [characterise $dir] measured no_charge
    set currents [sweep_currents -9 9 8]

    set rows [run [build $measured [file join $dir build]] $currents 1024]
    write_table [file join $dir inl_table.txt] $rows
    set result [inl::analyse $rows]
    puts "inl_lsb = [format %.4f [expr {abs([dict get $result inl])}]]"
    puts "inl_code = [dict get $result inl_code]"
    puts "dnl_lsb = [format %.4f [dict get $result dnl]]"
    puts "missing_codes = [llength [dict get $result missing]]"
    puts "falling_steps = [llength [dict get $result falls]]"

    set rows [run [build $no_charge [file join $dir build_no_charge]] $currents 1024]
    write_table [file join $dir inl_table_no_charge.txt] $rows
    set result [inl::analyse $rows]
    puts "inl_no_charge_lsb = [format %.4f [expr {abs([dict get $result inl])}]]"
}

proc model::conv5_bench {arguments} {
    global env
    variable root
    set dir $env(SIGNOFF_DIR)
    set currents_na {5 -5}
    if {[lindex $arguments 0] eq "-codes"} {
        set codes [lrange $arguments 1 2]
        if {[llength $codes] != 2} {
            error "-codes takes the transistor codes at +5 nA and -5 nA"
        }
    } elseif {[llength $arguments]} {
        error "usage: model.tcl conv5 ?-codes POSITIVE NEGATIVE?"
    } else {
        set codes [transistor_conversion $dir $currents_na]
    }

    lassign [characterise $dir] measured
    set rows [run [build $measured [file join $dir build]] \
        [lmap current $currents_na {expr {$current * 1e-9}}] 256 1]
    foreach row $rows code $codes {
        puts "model_code = [lindex $row 1]"
        puts "code_difference = [expr {[lindex $row 1] - $code}]"
    }
}

# TRANSISTOR CONVERSION
# The conversion deck written out for the corner's header and netlist, run in SIGNOFF_DIR,
# then read by the same post-processing as the plain deck.
proc model::transistor_conversion {dir currents_na} {
    global env
    variable root
    characterise::spiceinit $dir
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set deck [conversion_deck [file join $root benches conv5.sp] $dir \
        [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $cells]]
    set output [characterise::ngspice $dir conv5 $deck conversion]
    foreach line [split $output "\n"] {
        if {[regexp {^core_power_uw = (\S+)$} $line -> power]} {
            puts "core_power_uw = $power"
        }
    }

    if {[catch {exec tclsh [file join $root scripts conv_post.tcl] {*}$currents_na 2>@1} output]} {
        error "conv_post: $output"
    }
    puts $output
    set codes [regexp -all -inline -line {^code = (\d+)$} $output]
    set codes [lmap {line code} $codes {set code}]
    if {[llength $codes] != [llength $currents_na]} {
        error "conv_post printed [llength $codes] codes for [llength $currents_na] currents"
    }
    return $codes
}

# DECK WRITER
# SOURCE with its $ROOT includes written out from CHECKOUT (the project by default) and
# INCLUDES after the title, for a run in DIR. ngspice lowercases the path in d_cosim's
# sim_args, so in a checkout whose path holds a capital letter Icarus finds no file and
# the sequencer never runs. Each file named there is copied into DIR under a lowercase
# name and named relative to the run, as signoff does for plain decks.
proc model::conversion_deck {source dir includes {checkout ""}} {
    variable root
    if {$checkout eq ""} {
        set checkout $root
    }
    set lines [split [expand_includes $source $checkout] "\n"]
    set here [file normalize $dir]
    set include_lines {}
    foreach path $includes {
        if {[file dirname [file normalize $path]] eq $here} {
            set path [file tail $path]
        }
        lappend include_lines ".include $path"
    }
    set lines [concat [lrange $lines 0 0] $include_lines [lrange $lines 1 end]]
    return [join [lmap line $lines {local_cosim_files $line $dir}] "\n"]
}

proc model::local_cosim_files {line dir} {
    if {![regexp -nocase {^\.model\s.*\yd_cosim\y} $line]} {
        return $line
    }
    if {![regexp -nocase {^(.*sim_args\s*=\s*\[\s*")([^"]+)(".*)$} $line -> head path tail]} {
        error "d_cosim model without a file in sim_args: $line"
    }
    if {[file pathtype $path] ne "absolute"} {
        return $line
    }
    if {![file readable $path]} {
        error "d_cosim file $path is missing (make rtl)"
    }
    set name [string tolower [file tail $path]]
    file copy -force $path [file join $dir $name]
    return "$head./$name$tail"
}

proc model::expand_includes {path {checkout ""}} {
    global env
    variable root
    if {$checkout eq ""} {
        set checkout $root
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split [string trimright $text "\n"] "\n"] {
        # The corner's netlist holds every cell of the bench, extracted where it is drawn,
        # so the deck's own copy of a cell's schematic is left out, as signoff does.
        if {[regexp {^\.include\s+\$ROOT/circuits/\S+} $line]} {
            lappend lines "* $line: from the corner's netlist"
            continue
        }
        if {[regexp {^\.include\s+\$ROOT/(\S+)} $line -> relative]} {
            lappend lines [expand_includes [file join $checkout $relative] $checkout]
            continue
        }
        lappend lines [string map [list {$ROOT} $checkout {$PDK_ROOT} $env(PDK_ROOT)] $line]
    }
    return [join $lines "\n"]
}

# TABLES OUTSIDE SIGNOFF
proc model::table_command {arguments} {
    set arguments [lassign $arguments params table]
    set usage "usage: model.tcl table PARAMS TABLE ?-cycles N | -free DECISIONS?\
?-currents NA ...? ?-sweep FROM TO STEPS_PER_LSB? ?-step FROM TO STEP_NA?"
    if {$params eq "" || $table eq ""} {
        error $usage
    }
    set cycles 1024
    set decisions ""
    set currents {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -cycles {set arguments [lassign $arguments cycles]}
            -free {set arguments [lassign $arguments decisions]}
            -sweep {
                set arguments [lassign $arguments from to steps]
                set currents [concat $currents [sweep_currents $from $to $steps]]
            }
            -step {
                set arguments [lassign $arguments from to step]
                set currents [concat $currents [step_currents $from $to $step]]
            }
            -currents {
                while {[llength $arguments] && [string is double -strict [lindex $arguments 0]]} {
                    set arguments [lassign $arguments current]
                    lappend currents [expr {$current * 1e-9}]
                }
            }
            default {error "unknown option $word; $usage"}
        }
    }
    if {![llength $currents]} {
        error "no currents given"
    }
    set dir [file join [file dirname $table] [file rootname [file tail $table]]_build]
    set binary [build $params $dir]
    if {$decisions ne ""} {
        set rows [density $binary $currents $decisions]
        write_density $table $rows $decisions
        return [lmap row $rows {list [lindex $row 0] "[lindex $row 1] of $decisions"}]
    }
    set rows [run $binary $currents $cycles]
    write_table $table $rows
    return [lmap row $rows {list [lindex $row 0] "code [lindex $row 1]"}]
}

# 1,024-CYCLE FRAMES AGAINST THE TRANSISTORS
# Reads the code of each transistor frame from the post log that `signoff sim --out`
# leaves, runs the model at the same currents with the corner's parameters and with the
# nominal ones, and prints the record in Markdown.
proc model::transistor_code {out bench corner} {
    set path [file join $out spec $bench $corner post.log]
    if {![file readable $path]} {
        error "no post log of $bench at $corner ($path)"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set codes [regexp -all -inline -line {^code = (\d+)$} $text]
    set residues [regexp -all -inline -line {^vout_end_v = ([-+0-9.eE]+)$} $text]
    if {[llength $codes] != 2 || [llength $residues] != 2} {
        error "$path holds [expr {[llength $codes] / 2}] codes and\
[expr {[llength $residues] / 2}] residues, not one of each"
    }
    set residue [lindex $residues 1]
    if {![string is double -strict $residue]} {
        error "$path: residue '$residue' is not a number"
    }
    return [list [lindex $codes 1] $residue]
}

proc model::frame1024_command {arguments} {
    if {[llength $arguments] != 5} {
        error "usage: model.tcl frame1024 OUT_FOLDER CORNER PARAMS NOMINAL_PARAMS COMMIT"
    }
    lassign $arguments out corner params nominal commit
    set currents_na {9 -9}
    set benches {frame1024_pos frame1024_neg}
    set transistor [lmap bench $benches {transistor_code $out $bench $corner}]
    set currents [lmap current $currents_na {expr {$current * 1e-9}}]
    set build [file join $out model]
    set characterised [run [build $params [file join $build corner]] $currents 1024 1]
    set nominal_rows [run [build $nominal [file join $build nominal]] $currents 1024 1]

    # Codes, then VOUT at each frame's last rising edge in mV from the transistors'
    set rows {}
    set residue_rows {}
    set distance [dict create characterised 0 nominal 0]
    set residue_distance [dict create characterised 0.0 nominal 0.0]
    foreach current $currents_na measured $transistor model_row $characterised nominal_row $nominal_rows {
        lassign $measured code residue
        set ideal [expr {1024 * ($current + 10.0) / 20.0}]
        lappend rows [format "| %+g | %.1f | %d | %d | %d |" $current $ideal $code \
            [lindex $model_row 1] [lindex $nominal_row 1]]
        lappend residue_rows [format "| %+g | %.4f | %+.1f | %+.1f |" $current $residue \
            [expr {1e3 * ([lindex $model_row 6] - $residue)}] \
            [expr {1e3 * ([lindex $nominal_row 6] - $residue)}]]
        foreach set {characterised nominal} row [list $model_row $nominal_row] {
            dict incr distance $set [expr {abs([lindex $row 1] - $code)}]
            dict set residue_distance $set [expr {[dict get $residue_distance $set] \
                + 1e3 * abs([lindex $row 6] - $residue)}]
        }
    }
    lassign [lmap measured $transistor {lindex $measured 0}] positive negative
    set gain [expr {100.0 * (($positive - $negative) / (1024 * 18.0 / 20.0) - 1.0)}]

    puts "# 1,024-cycle frames on the extracted core"
    puts ""
    puts "Generated by `make frame1024` with scripts/model.tcl, at commit $commit."
    puts ""
    puts "One 1,024-cycle frame at +9 nA and one at -9 nA were converted on the extracted core at"
    puts "$corner, each the first frame after RST_N rises (`signoff sim benches/frame1024.toml`). The"
    puts "real-number model converted the same currents twice, with the parameters characterised at"
    puts "$corner in the same run (model_params) and with model/nominal_params.svh."
    puts ""
    puts "| Current (nA) | Ideal code | Extracted transistors | Model, $corner parameters | Model, nominal parameters |"
    puts "|---|---|---|---|---|"
    puts [join $rows \n]
    puts ""
    puts [format "The transistors' gain error over these two codes is %.3f %%FS. Summed over both\
currents, the model with the $corner parameters lies %d counts from the transistors and the\
model with the nominal parameters %d counts." $gain [dict get $distance characterised] \
        [dict get $distance nominal]]
    puts ""
    puts "The residue is VOUT at the frame's last rising edge, the charge that the code leaves over."
    puts "One count is 200 fC at WE, 100 mV on 2 pF, so 1 mV of residue is 0.01 count. It tells the"
    puts "two parameter sets apart where the codes are equal. The model's columns give its residue"
    puts "less the transistors'."
    puts ""
    puts "| Current (nA) | Extracted transistors (V) | Model, $corner parameters (mV) | Model, nominal parameters (mV) |"
    puts "|---|---|---|---|"
    puts [join $residue_rows \n]
    puts ""
    puts [format "Summed over both currents, the residue of the model with the $corner parameters lies\
%.1f mV from the transistors' and that of the model with the nominal parameters %.1f mV." \
        [dict get $residue_distance characterised] [dict get $residue_distance nominal]]
}

proc model::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        inl   {inl_bench}
        conv5 {conv5_bench $arguments}
        frame1024 {frame1024_command $arguments}
        table {
            foreach row [table_command $arguments] {
                lassign $row current result
                puts "[format %.4f [expr {$current * 1e9}]] nA: $result"
            }
        }
        default {error "usage: model.tcl inl | conv5 ?-codes P N? | table PARAMS TABLE ... | frame1024 ..."}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
