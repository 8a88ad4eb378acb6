set root [pwd]
file delete -force build/layout/comparator_mag
file mkdir build/layout/comparator_mag
cd build/layout/comparator_mag

# HELPERS
set layout_cell comparator
source [file join $root layout draw.tcl]

proc hwire {layer y x1 x2 {width 0.32}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# Via1 on a vertical metal1 line: 0.085 um of enclosure above and below the cut.
proc via1_column {x y} {via1 $x $y 0.26}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Make a kit device and place its origin at (x, y). Each device records its S/D
# columns (x, bottom, top of their metal1) and its gate pads (x1 y1 x2 y2 of metal1).
proc named_device {name type x y args} {
    global dev
    set cell [magic::gencell_makecell sky130::$type {*}$args guard 0]
    load $cell
    save $cell
    load $::layout_cell
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell child 0 0
    lassign [contact_boxes $cell] sd gates
    set sd [lsort -real -index 0 $sd]
    set gates [lsort -real -index 0 [lsort -real -index 1 $gates]]
    set cols {}
    foreach c $sd {
        lassign $c x1 y1 x2 y2
        lappend cols [list [expr {($x1 + $x2) / 2.0 + $x}] [expr {$y1 - 0.06 + $y}] [expr {$y2 + 0.06 + $y}]]
    }
    set pads {}
    foreach c $gates {
        lassign $c x1 y1 x2 y2
        lappend pads [list [expr {$x1 - 0.06 + $x}] [expr {$y1 - 0.03 + $y}] [expr {$x2 + 0.06 + $x}] [expr {$y2 + 0.03 + $y}]]
    }
    set dev($name) [dict create cols $cols pads $pads x $x y $y]
}

proc col_x {name i} {
    global dev
    return [lindex [dict get $dev($name) cols] $i 0]
}

# Metal1 from S/D column i of a device out to y, with a via1 there unless it lands on a tap.
proc col_to {name i y {via 1}} {
    global dev
    lassign [lindex [dict get $dev($name) cols] $i] x bottom top
    if {$y > $top} {
        vwire metal1 $x [expr {$top - 0.1}] $y 0.23
    } elseif {$y < $bottom} {
        vwire metal1 $x $y [expr {$bottom + 0.1}] 0.23
    }
    if {$via} {via1_column $x $y}
}

proc pad_x {name f} {
    global dev
    lassign [lindex [dict get $dev($name) pads] $f] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# Metal1 from gate pad f straight out to y, with a via1 there.
proc pad_to {name f y {via 1}} {
    global dev
    lassign [lindex [dict get $dev($name) pads] $f] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    vwire metal1 $x [expr {($y1 + $y2) / 2.0}] $y
    if {$via} {via1_column $x $y}
}

# Straight metal1 between the facing gate pads of a PMOS above and an NMOS below.
proc pad_join {upper fu lower fl} {
    global dev
    lassign [lindex [dict get $dev($upper) pads] $fu] ux1 uy1 ux2 uy2
    lassign [lindex [dict get $dev($lower) pads] $fl] lx1 ly1 lx2 ly2
    set x [expr {(max($ux1, $lx1) + min($ux2, $lx2)) / 2.0}]
    vwire metal1 $x [expr {($ly1 + $ly2) / 2.0}] [expr {($uy1 + $uy2) / 2.0}]
    return $x
}

# Tie strip of the well or substrate along x1..x2 centred on y. Metal1 and mcon
# leave a gap of 0.27 um either side of each x in cuts, where a metal1 line crosses
# the strip; the diffusion and local interconnect run on under it.
proc tap {kind x1 x2 y {cuts {}}} {
    if {$kind eq "n"} {
        rect nsubdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        rect nsubdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    } else {
        rect psubdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
        rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    }
    rect locali [expr {$x1 + 0.12}] [expr {$y - 0.165}] [expr {$x2 - 0.12}] [expr {$y + 0.165}]
    set pieces {}
    set from [expr {$x1 + 0.14}]
    foreach x [lsort -real $cuts] {
        lappend pieces $from [expr {$x - 0.4}]
        set from [expr {$x + 0.4}]
    }
    lappend pieces $from [expr {$x2 - 0.14}]
    foreach {a b} $pieces {
        rect metal1 $a [expr {$y - 0.145}] $b [expr {$y + 0.145}]
        rect mcon [expr {$a + 0.06}] [expr {$y - 0.085}] [expr {$b - 0.06}] [expr {$y + 0.085}]
    }
}

proc port_label {name layer x y index} {
    box [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $name c $layer
    port make $index
}

load comparator
tech unlock *
snap internal

# FLOORPLAN
# The transistors sit under the 2 pF capacitor. Rows from the top: the n-tap T1, the
# input pair row, the n-tap T3, channel C23, the PMOS latch row, channel C34, the NMOS
# latch row, channel C4B and the p-tap B0. The latch rows face each other with their
# gates, so that a PMOS and the NMOS below it share one straight gate line in C34.
# The pair row is symmetric about x = 0, and the latch rows are mirror images about it
# with a and b swapped, apart from the tail switch and the clock inverter. Horizontal
# lines are metal2 and vertical ones metal1; metal3 is the capacitor's bottom plate.
set y_t1 9.0
set y_pair 6.0
set y_t3 2.9
set c23 {q 0.2 set 0.8 out 1.4 d 2.0}
set top_p -0.4
set c34 {clkb -6.9 set -6.3 q -5.7 out_a -5.1 out_b -4.5 qb -3.9}
set bottom_n -9.8
set c4b {out -10.3 d -10.9 set -11.5 q -12.1}
set y_b0 -13.0

# x of the vertical lines through both latch rows, a side (negated for b)
array set jumper {out 2.75 d 4.35 set 6.0 q 9.1}
set x_clkb 9.8
set x_inn 11.8
set x_port 12.3

proc level {list key} {return [dict get $list $key]}

# INPUT PAIR ROW
# Units D A B B A D, each a diffusion of its own so that da and db each take two
# equal drains; the kickback dummies close the row. A and kick gates reach the inp
# line and B gates the inn line through metal1 over the gate (L of 0.75 um and more
# leaves room between the S/D columns).
set pair {{D -5.5} {A -3.2} {B -1.05} {B 1.05} {A 3.2} {D 5.5}}
set i 0
foreach unit $pair {
    lassign $unit kind x
    named_device pair$i sky130_fd_pr__pfet_01v8 $x $y_pair w 4 l 1 nf 1 topc 1 botc 1
    incr i
}
named_device kickp sky130_fd_pr__pfet_01v8 -7.45 $y_pair w 4 l 0.75 nf 1 topc 1 botc 1
named_device kickn sky130_fd_pr__pfet_01v8 7.45 $y_pair w 4 l 0.75 nf 1 topc 1 botc 1

set y_inp [expr {$y_pair + 1.5}]
set y_da [expr {$y_pair + 0.75}]
set y_tail $y_pair
set y_db [expr {$y_pair - 0.75}]
set y_inn [expr {$y_pair - 1.5}]
set y_kick $y_pair

# The drains of A and B face each other, so that each drain column has the tail on
# one side and the other drain on the other.
foreach i {1 2 3 4} {
    set inner [expr {$i < 3 ? 1 : 0}]
    set outer [expr {1 - $inner}]
    if {[lindex $pair $i 0] eq "A"} {
        col_to pair$i $outer $y_tail
        col_to pair$i $inner $y_da
        pad_to pair$i 1 $y_inp
    } else {
        col_to pair$i $inner $y_tail
        col_to pair$i $outer $y_db
        pad_to pair$i 0 $y_inn
    }
}
pad_to kickp 1 $y_inp
pad_to kickn 0 $y_inn

# The lines are mirror images: tail in the middle, each drain between it and its
# own input. Each drain line runs 4.35 um past the axis on its own side, where it
# drops to the latch, and as far on the other; each input line reaches 3.2 um past
# the axis. So da and db carry equal metal beside equal neighbours.
set x_drain [col_x pair4 0]
set x_gate [pad_x pair4 1]
hwire metal2 $y_inp -$x_port $x_gate
hwire metal2 $y_inn -$x_gate $x_inn
hwire metal2 $y_da -$jumper(d) $x_drain
hwire metal2 $y_db -$x_drain $jumper(d)
hwire metal2 $y_tail [col_x pair1 0] [col_x pair4 1]

# Both drops start above the inp line, so that each crosses its own input line once
# and passes the tail line's end and the dummy columns over the same length.
foreach x [list -$jumper(d) $jumper(d)] {vwire metal1 $x $y_db [expr {$y_inp + 0.4}]}

# Kickback dummies: both S/D columns on clkb, out to the clkb lines at the sides.
foreach {name side} {kickp -1 kickn 1} {
    col_to $name 0 $y_kick
    col_to $name 1 $y_kick
    via1_column [expr {$side * $x_clkb}] $y_kick
    hwire metal2 $y_kick [col_x $name [expr {$side < 0 ? 1 : 0}]] [expr {$side * $x_clkb}]
}

# Dummies: columns and gate tied together and up to T1.
foreach i {0 5} {
    lassign [lindex [dict get $dev(pair$i) pads] 1] x1 y1 x2 y2
    set xa [expr {[col_x pair$i 0] - 0.115}]
    set xb [expr {[col_x pair$i 1] + 0.115}]
    rect metal1 $xa [expr {$y_pair + 1.9}] $xb $y2
    set x [pad_x pair$i 1]
    rect metal1 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] [expr {$y_t1 - 0.1}]
}

# Tail drop on the axis, between the inner columns of the B units.
via1_column 0 $y_tail

# N-TAPS
tap n -8.9 8.9 $y_t1
tap n -9.3 11.3 $y_t3 [list -$jumper(d) 0 $jumper(d) $x_clkb]
foreach x {-8.6 8.6} {vwire metal1 $x $y_t3 $y_t1}
rect nwell -9.6 -3.0 11.6 [expr {$y_t1 + 0.6}]

# PMOS LATCH ROW
# Gate pads at the bottom; S/D columns rise into C23 and the supply columns to T3.
set y_p2 [expr {$top_p - 1.0}]
set y_p084 [expr {$top_p - 0.42}]
set x_clock 10.7
named_device tail sky130_fd_pr__pfet_01v8 0.395 $y_p2 w 2 l 0.5 nf 1 topc 0 botc 1
named_device clkp sky130_fd_pr__pfet_01v8 $x_clock $y_p2 w 2 l 0.35 nf 1 topc 0 botc 1
foreach {side s} {a -1 b 1} {
    named_device lp$side sky130_fd_pr__pfet_01v8 [expr {$s * 3.5}] $y_p2 w 2 l 0.3 nf 1 topc 0 botc 1
    named_device ip$side sky130_fd_pr__pfet_01v8 [expr {$s * 5.1}] $y_p2 w 2 l 0.35 nf 1 topc 0 botc 1
    named_device sp1$side sky130_fd_pr__pfet_01v8 [expr {$s * 8.15}] $y_p084 w 0.84 l 0.35 nf 1 topc 0 botc 1
    named_device sp2$side sky130_fd_pr__pfet_01v8 [expr {$s * 6.9}] $y_p084 w 0.84 l 0.35 nf 1 topc 0 botc 1
}

# NMOS LATCH ROW
# Gate pads at the top; S/D columns fall into C4B and the supply columns to B0.
proc y_n {w} {return [expr {$::bottom_n + $w / 2.0}]}
named_device clkn sky130_fd_pr__nfet_01v8 $x_clock [y_n 0.5] w 0.5 l 0.15 nf 1 topc 1 botc 0
foreach {side s} {a -1 b 1} {
    named_device ro$side sky130_fd_pr__nfet_01v8 [expr {$s * 0.9}] [y_n 0.42] w 0.42 l 0.15 nf 1 topc 1 botc 0
    named_device rd$side sky130_fd_pr__nfet_01v8 [expr {$s * 2.0}] [y_n 0.42] w 0.42 l 0.15 nf 1 topc 1 botc 0
    named_device ln$side sky130_fd_pr__nfet_01v8 [expr {$s * 3.5}] [y_n 2] w 2 l 0.15 nf 1 topc 1 botc 0
    named_device in$side sky130_fd_pr__nfet_01v8 [expr {$s * 5.1}] [y_n 0.42] w 0.42 l 0.15 nf 1 topc 1 botc 0
    named_device sn1$side sky130_fd_pr__nfet_01v8 [expr {$s * 8.15}] [y_n 0.84] w 0.84 l 0.15 nf 1 topc 1 botc 0
    named_device sn2$side sky130_fd_pr__nfet_01v8 [expr {$s * 6.9}] [y_n 0.84] w 0.84 l 0.15 nf 1 topc 1 botc 0
}

# LATCH WIRING
# Column indices count from the left, so the a side's outer column is 0 and the b
# side's is the last one.
foreach {side s other} {a -1 b b 1 a} {
    set outer [expr {$s < 0 ? 0 : 1}]
    set inner [expr {1 - $outer}]
    set xj_out [expr {$s * $jumper(out)}]
    set xj_d [expr {$s * $jumper(d)}]
    set xj_set [expr {$s * $jumper(set)}]
    set xj_q [expr {$s * $jumper(q)}]
    set q_net [expr {$s < 0 ? "q" : "qb"}]
    set q_other [expr {$s < 0 ? "qb" : "q"}]

    # C23: latch PMOS source on d, drain on out; inverter drain on set; SR drain on q
    col_to lp$side $outer [level $c23 d]
    hwire metal2 [level $c23 d] $xj_d [col_x lp$side $outer]
    via1_column $xj_d [level $c23 d]
    col_to lp$side $inner [level $c23 out]
    hwire metal2 [level $c23 out] $xj_out [col_x lp$side $inner]
    col_to ip$side $outer [level $c23 set]
    hwire metal2 [level $c23 set] $xj_set [col_x ip$side $outer]
    col_to ip$side $inner [expr {$y_t3 - 0.1}] 0
    col_to sp1$side $inner [level $c23 q]
    col_to sp2$side $outer [level $c23 q]
    hwire metal2 [level $c23 q] $xj_q [col_x sp2$side $outer]
    col_to sp1$side $outer [expr {$y_t3 - 0.1}] 0
    col_to sp2$side $inner [expr {$y_t3 - 0.1}] 0

    # C4B: latch NMOS and out reset drains on out, d reset on d, inverter on set, SR on q
    col_to ln$side $inner [level $c4b out]
    col_to ro$side $outer [level $c4b out]
    hwire metal2 [level $c4b out] [col_x ln$side $inner] [col_x ro$side $outer]
    col_to rd$side $outer [level $c4b d]
    hwire metal2 [level $c4b d] $xj_d [col_x rd$side $outer]
    col_to in$side $outer [level $c4b set]
    hwire metal2 [level $c4b set] $xj_set [col_x in$side $outer]
    col_to sn1$side $outer [level $c4b q]
    hwire metal2 [level $c4b q] $xj_q [col_x sn1$side $outer]
    col_to sn1$side $inner [level $c4b out]
    col_to sn2$side $outer [level $c4b out]
    hwire metal2 [level $c4b out] [col_x sn1$side $inner] [col_x sn2$side $outer]
    foreach name [list ln$side ro$side rd$side in$side] {
        col_to $name [expr {$name eq "ln$side" ? $outer : $inner}] [expr {$y_b0 + 0.1}] 0
    }
    col_to sn2$side $inner [expr {$y_b0 + 0.1}] 0

    # Vertical lines through both latch rows
    foreach {key y1 y2} [list out [level $c23 out] [level $c4b out] \
                              d [expr {$s < 0 ? $y_da : $y_db}] [level $c4b d] \
                              set [level $c23 set] [level $c4b set] \
                              q [level $c23 q] [level $c4b q]] {
        set x [expr {$s * $jumper($key)}]
        vwire metal1 $x $y1 $y2
        via1_column $x $y1
        via1_column $x $y2
    }

    # C34: shared gate lines and their vias
    set x [pad_join lp$side 0 ln$side 0]
    via1_column $x [level $c34 out_$other]
    set x [pad_join ip$side 0 in$side 0]
    via1_column $x [level $c34 out_$side]
    set x [pad_join sp1$side 0 sn1$side 0]
    via1_column $x [level $c34 set]
    hwire metal2 [level $c34 set] $x $xj_set
    via1_column $xj_set [level $c34 set]
    set x [pad_join sp2$side 0 sn2$side 0]
    set x_q($q_other) $x
    via1_column $x [level $c34 $q_other]
    via1_column $xj_out [level $c34 out_$side]
    via1_column $xj_q [level $c34 $q_net]

    # Resets to clkb
    pad_to ro$side 0 [level $c34 clkb]
    pad_to rd$side 0 [level $c34 clkb]
}

# C34 lines across the axis
hwire metal2 [level $c34 out_a] [pad_x ipa 0] [pad_x lpb 0]
hwire metal2 [level $c34 out_b] [pad_x lpa 0] [pad_x ipb 0]
hwire metal2 [level $c34 q] -$x_port $x_q(q)
hwire metal2 [level $c34 qb] $x_q(qb) $jumper(q)
hwire metal2 [level $c34 clkb] -$x_clkb $x_clkb
pad_to tail 0 [level $c34 clkb]

# TAIL SWITCH AND CLOCK INVERTER
# The tail's drain column sits on the axis and meets the drop from the pair row.
col_to tail 0 $y_tail 0
col_to tail 1 [expr {$y_t3 - 0.1}] 0
col_to clkp 0 [level $c23 q]
hwire metal2 [level $c23 q] $x_clkb [col_x clkp 0]
col_to clkp 1 [expr {$y_t3 - 0.1}] 0
col_to clkn 0 [level $c4b q]
hwire metal2 [level $c4b q] $x_clkb [col_x clkn 0]
col_to clkn 1 [expr {$y_b0 + 0.1}] 0
set x [pad_join clkp 0 clkn 0]
via1_column $x [level $c34 set]
hwire metal2 [level $c34 set] $x $x_port

# clkb lines at the sides
vwire metal1 $x_clkb [level $c4b q] $y_kick
vwire metal1 -$x_clkb [level $c34 clkb] $y_kick
foreach y [list [level $c4b q] [level $c34 clkb] [level $c23 q]] {via1_column $x_clkb $y}
via1_column -$x_clkb [level $c34 clkb]

# P-TAP
tap p -11.3 11.3 $y_b0 [list -$jumper(d) $jumper(d)]

# CAPACITORS
# The 2 pF balance capacitor is four 15.8 um units (the generator draws no side over
# 30 um), centred on the axis over the transistors. Its bottom plate on vss shields
# them from the top plate. The drain capacitors sit below it.
set cbal [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 15.8 l 15.8 nx 2 ny 2]
set cdrain [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3.2 l 3.2 nx 1 ny 1]
load comparator
set x_cbal 0.73 ;# the generator's array is off centre by the bottom-plate strips
box 0 0 0 0
getcell $cbal child 0 0 parent [g $x_cbal]um 0um
set x_cd 8.4
set y_cd -19.8
box 0 0 0 0
getcell $cdrain child 0 0 parent [g -$x_cd]um [g $y_cd]um h
box 0 0 0 0
getcell $cdrain child 0 0 parent [g $x_cd]um [g $y_cd]um

# Bottom plates: the gaps between the four units filled, tied to B0 by a via stack
rect metal3 [expr {$x_cbal - 0.6}] -16.8 [expr {$x_cbal + 0.6}] 16.8
rect metal3 [expr {$x_cbal - 18.26}] -0.6 [expr {$x_cbal + 18.26}] 0.6
via2 $x_cbal [expr {$y_b0 - 0.6}]
vwire metal2 $x_cbal [expr {$y_b0 - 0.6}] $y_b0 0.32
via1_column $x_cbal $y_b0
foreach s {-1 1} {
    rect metal3 [expr {$s * $x_cd - 0.75}] [expr {$y_cd + 1.7}] [expr {$s * $x_cd + 0.75}] -16.7
}

# The array's lower top-plate stubs end about 1 um from the drain capacitors' top
# plates. A metal4 strip on vss between them, joined to the bottom-plate strip of the
# array, keeps da and db from coupling to inn, which would move the trip point at
# ff_hot.
rect metal4 -9.9 -18.0 9.9 -17.7
rect metal4 [expr {$x_cbal - 1.12}] -17.7 [expr {$x_cbal - 0.6}] -17.3

# Top plates of the 2 pF: a metal4 bar above the array joins its two columns, and a via
# stack at the right end brings inn down to metal2.
set y_bar 18.3
foreach x {-10.42 8.44} {
    rect metal4 [expr {$x_cbal + $x}] 17.3 [expr {$x_cbal + $x + 0.52}] $y_bar
}
rect metal4 [expr {$x_cbal - 10.42}] [expr {$y_bar - 0.45}] [expr {$x_inn + 0.3}] [expr {$y_bar + 0.3}]
via3 $x_inn $y_bar
via2 $x_inn $y_bar
vwire metal2 $x_inn $y_inn $y_bar 0.32

# Top plates of the drain capacitors: metal4 in towards the axis and a via stack down
# to the d lines.
foreach s {-1 1} {
    set x [expr {$s * $jumper(d)}]
    rect metal4 $x [expr {$y_cd - 0.3}] [expr {$s * ($x_cd - 2.0)}] [expr {$y_cd + 0.3}]
    via3 $x $y_cd
    via2 $x $y_cd
    vwire metal2 $x $y_cd [expr {$y_cd + 0.6}] 0.32
    via1_column $x [expr {$y_cd + 0.6}]
    vwire metal1 $x [expr {$y_cd + 0.6}] [level $c4b d]
}

# PORTS
port_label vdd metal1 -6.0 $y_t3 1
port_label vss metal1 -6.0 $y_b0 2
port_label inp metal2 -$x_port $y_inp 3
port_label inn metal2 $x_inn [expr {$y_inn + 1.0}] 4
port_label clk metal2 $x_port [level $c34 set] 5
port_label q metal2 -$x_port [level $c34 q] 6

# CHECK AND WRITE
source [file join $root layout check.tcl]
report_drc
save comparator
cd $root
gds write build/layout/comparator.gds
quit -noprompt
