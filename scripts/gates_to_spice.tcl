# Usage: tclsh scripts/gates_to_spice.tcl NETLIST.v CELLS.spice LIBERTY > OUT.spice
#
# Writes a gate-level Verilog netlist from Yosys (write_verilog -noattr -noexpr) as one
# SPICE subcircuit of kit cells. Each instance's pins are written in the order of the
# cell's own .subckt line, with VGND and VNB on vss and VPWR and VPB on vdd, because
# Yosys knows the cells only from Liberty, whose pin order is not the SPICE one.

proc fail {message} {
    puts stderr "gates_to_spice: $message"
    exit 1
}

proc net_name {text} {
    set text [string trim $text]
    if {[string index $text 0] eq "\\"} {
        set text [string range $text 1 end]
    }
    if {[regexp {^[0-9]+'[bhd]} $text]} {
        fail "constant $text in the netlist: tie it with a kit cell before writing"
    }
    return [string map {[ _ ] {} . _ \\ {}} $text]
}

# KIT SUBCIRCUITS
proc read_subckts {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set text [string map {"\n+" " "} $text]
    set pins [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            set names {}
            foreach word $rest {
                if {[string first = $word] >= 0} break
                lappend names $word
            }
            dict set pins $cell $names
        }
    }
    return $pins
}

# LIBERTY PIN DIRECTIONS
# Only the cells that the netlist uses are looked up.
proc read_directions {path cells} {
    set file [open $path]
    set text [read $file]
    close $file
    set directions [dict create]
    foreach cell $cells {
        set start [string first "cell (\"$cell\")" $text]
        if {$start < 0} {
            fail "cell $cell is not in the Liberty file"
        }
        set end [string first "cell (\"" $text [expr {$start + 10}]]
        if {$end < 0} {set end [string length $text]}
        set body [string range $text $start $end]
        foreach {-> pin direction} [regexp -all -inline {pin \(\"([A-Za-z0-9_]+)\"\) \{[^\}]*?direction : \"(input|output|inout)\"} $body] {
            dict set directions $cell $pin $direction
        }
    }
    return $directions
}

# GATE NETLIST
proc read_netlist {path} {
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {//[^\n]*} $text {} text
    regsub -all {\(\*.*?\*\)} $text {} text

    if {![regexp {module\s+(\S+)\s*\(([^;]*)\);} $text -> module ports]} {
        fail "no module header in $path"
    }
    # Vector ports are written bit by bit, lowest bit first
    set port_list {}
    foreach port [split $ports ,] {
        set port [net_name $port]
        if {[regexp "(?:input|output|inout)\\s+\\\[(\\d+):(\\d+)\\\]\\s+$port\\s*;" $text -> high low]} {
            for {set bit [expr {min($high, $low)}]} {$bit <= max($high, $low)} {incr bit} {
                lappend port_list ${port}_$bit
            }
        } else {
            lappend port_list $port
        }
    }

    set instances {}
    foreach {-> cell instance body} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(((?:[^;])*?)\);} $text] {
        set connections [dict create]
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
            dict set connections $pin [net_name $net]
        }
        lappend instances [list $cell [net_name $instance] $connections]
    }
    if {[llength $instances] == 0} {
        fail "no kit cell instances in $path"
    }

    set aliases {}
    foreach {-> left right} [regexp -all -inline {assign\s+([^=]+?)\s*=\s*([^;]+);} $text] {
        lappend aliases [net_name $left] [net_name $right]
    }

    # Every statement must be a declaration, an instance or an assign.
    set rest $text
    regsub -all {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(((?:[^;])*?)\);} $rest {} rest
    regsub -all {assign\s+[^;]+;} $rest {} rest
    regsub -all {module\s+\S+\s*\([^;]*\);} $rest {} rest
    regsub -all {(input|output|wire|inout)\s+[^;]+;} $rest {} rest
    regsub -all {endmodule} $rest {} rest
    if {[string trim $rest] ne ""} {
        fail "unparsed text in $path: [string range [string trim $rest] 0 80]"
    }
    return [list $module $port_list $instances $aliases]
}

# MAIN
if {$argc != 3} {
    fail "usage: gates_to_spice.tcl NETLIST.v CELLS.spice LIBERTY"
}
lassign $argv netlist_path cells_path liberty_path

lassign [read_netlist $netlist_path] module port_list instances aliases
set subckts [read_subckts $cells_path]
set used {}
foreach instance $instances {
    set cell [lindex $instance 0]
    if {$cell ni $used} {lappend used $cell}
}
set directions [read_directions $liberty_path $used]

# An assign makes two names one net. The port keeps its name, and the
# inner net is written under it.
set rename [dict create]
foreach {left right} $aliases {
    if {$right in $port_list && $left in $port_list} {
        fail "assign between two ports ($left = $right) needs a buffer"
    }
    if {$right in $port_list} {
        dict set rename $left $right
    } else {
        dict set rename $right $left
    }
}
proc resolve {net} {
    global rename
    while {[dict exists $rename $net]} {
        set net [dict get $rename $net]
    }
    return $net
}

puts "* Generated by scripts/gates_to_spice.tcl from [file tail $netlist_path]; do not edit."
puts ".subckt $module vdd vss [join $port_list { }]"
set dangling 0
foreach instance $instances {
    lassign $instance cell name connections
    if {![dict exists $subckts $cell]} {
        fail "cell $cell has no .subckt in [file tail $cells_path]"
    }
    set nodes {}
    foreach pin [dict get $subckts $cell] {
        switch -- $pin {
            VGND - VNB { lappend nodes vss }
            VPWR - VPB { lappend nodes vdd }
            default {
                if {[dict exists $connections $pin]} {
                    lappend nodes [resolve [dict get $connections $pin]]
                    dict unset connections $pin
                } elseif {[dict exists $directions $cell $pin] && [dict get $directions $cell $pin] eq "output"} {
                    lappend nodes "open_[incr dangling]"
                } else {
                    fail "$name ($cell): input pin $pin is not connected"
                }
            }
        }
    }
    if {[dict size $connections] > 0} {
        fail "$name ($cell): pins [dict keys $connections] are not on its .subckt line"
    }
    puts "x$name [join $nodes { }] $cell"
}
puts ".ends $module"
