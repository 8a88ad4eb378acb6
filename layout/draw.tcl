# Drawing helpers of the DAC, the bias mirror and the comparator. The script that
# sources this file names its top cell in the global variable layout_cell.

proc g {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# straight wire of the given width between two points on one axis
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } elseif {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    } else {
        error "wire ($x1 $y1) ($x2 $y2) is not straight"
    }
}

# The pads give 0.085 um of enclosure on every side of each cut. A narrower metal1
# pad (0.26 um, on a vertical metal1 line) keeps the enclosure above and below only.
proc via1 {x y {m1_width 0.32}} {
    set h [expr {$m1_width / 2.0}]
    rect metal1 [expr {$x - $h}] [expr {$y - 0.16}] [expr {$x + $h}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Contacts of a generated device, read from its saved cell, as boxes {x1 y1 x2 y2} in um:
# S/D contacts are taller than the 0.17 um gate contacts. Magic leaves out magscale
# when the cell needs no half units.
proc contact_boxes {cell} {
    set sd {}
    set gates {}
    set file [open $cell.mag]
    set section ""
    set unit 0.01
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set unit [expr {0.01 * $a / $b}]}
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {$section ne "viali" || ![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        set box [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        if {($y2 - $y1) * $unit < 0.2} {lappend gates $box} else {lappend sd $box}
    }
    close $file
    return [list $sd $gates]
}

# The same contacts as centres: S/D {x y}, gates {x y x1 x2}.
proc contacts {cell} {
    lassign [contact_boxes $cell] boxes gate_boxes
    set sd [lmap b $boxes {
        lassign $b x1 y1 x2 y2
        list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }]
    set gates [lmap b $gate_boxes {
        lassign $b x1 y1 x2 y2
        list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $x1 $x2
    }]
    return [list $sd $gates]
}

proc unique {values} {
    set out {}
    foreach v [lsort -real $values] {
        if {![llength $out] || $v - [lindex $out end] > 0.01} {lappend out $v}
    }
    return $out
}

# Make a kit device, place its origin at (x, y) and return its contact grid.
proc device {type x y args} {
    set cell [magic::gencell_makecell sky130::$type {*}$args]
    load $cell
    save $cell
    load $::layout_cell
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell child 0 0
    lassign [contacts $cell] sd gates
    set xs {}
    set ys {}
    foreach c $sd {lappend xs [expr {[lindex $c 0] + $x}]; lappend ys [expr {[lindex $c 1] + $y}]}
    set gys {}
    set gspans {}
    foreach c $gates {
        lappend gys [expr {[lindex $c 1] + $y}]
        lappend gspans [list [expr {[lindex $c 2] + $x}] [expr {[lindex $c 3] + $x}]]
    }
    return [dict create cols [unique $xs] rows [unique $ys] grows [unique $gys] gspans $gspans x $x y $y]
}

# Every drop rises on metal 2 to its net's bus, after a check that no two drops of
# different nets come closer than the metal-2 spacing. Returns the x of each net's drops.
proc drops_to_buses {drops bus} {
    set spans {}
    foreach d $drops {
        lassign $d net x y
        if {![dict exists $bus $net]} {error "no bus for $net"}
        set yb [dict get $bus $net]
        lappend spans [list $x [expr {min($y, $yb)}] [expr {max($y, $yb)}] $net]
    }
    set spans [lsort -real -index 0 $spans]
    for {set i 0} {$i < [llength $spans]} {incr i} {
        lassign [lindex $spans $i] xa ya0 ya1 na
        for {set j [expr {$i + 1}]} {$j < [llength $spans]} {incr j} {
            lassign [lindex $spans $j] xb yb0 yb1 nb
            if {$xb - $xa >= 0.7} break
            if {$na ne $nb && $yb0 < $ya1 + 0.5 && $ya0 < $yb1 + 0.5} {
                error "drops of $na and $nb overlap at x = $xa"
            }
        }
    }

    set reach {}
    foreach d $drops {
        lassign $d net x y
        set yb [dict get $bus $net]
        wire metal2 $x $y $x $yb
        via2 $x $yb
        dict lappend reach $net $x
    }
    return $reach
}
