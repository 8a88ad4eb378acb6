# DRAWING HELPERS
proc grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Via1 with its metals stretched along the shape it lands on (v: a vertical strip).
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {set hx 0.13; set hy 0.16} else {set hx 0.16; set hy 0.13}
    rect m1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect m2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# TRUNKS
# Every net between instances runs on one vertical metal3 trunk (two for tail and vcn).
# Horizontal metal2 lines inside the instances reach the trunks through via2.
array set trunk {
    ib {-4.145} vbn {4.145} vcn {-12.435 12.435} vcp {0} tail {-9 9}
    foldp {-6} foldn {6} rep {-2} mirror {-20} out {20}
}
array set trunk_y {}

proc hline {net y xs {w 0.32}} {
    global trunk trunk_y
    if {[info exists trunk($net)]} {
        foreach x $trunk($net) {
            lappend xs $x
            via2 $x $y
            lappend trunk_y($net,$x) $y
        }
    }
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $w / 2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + $w / 2}]
}

# DEVICES
# Each group is one generator cell with its own tap ring, placed with its origin at
# (cx, cy). The geometry below follows the kit generator's rules. Ring vias cover 90% of
# each side: at 100% the generator puts mcon too close together at the corners.
proc mos {name device w l nf m cx cy} {
    global geo
    set cell [magic::gencell_makecell sky130::$device w $w l $l nf $nf m $m guard 1 \
        viagb 90 viagt 90 viagl 90 viagr 90]
    load ota
    getcell $cell child 0 0 parent [grid $cx]um [grid $cy]um
    if {[string match *pfet* $device]} {
        set dy [expr {$w + 1.18}]; set pad 0.32; set ring 0.945
    } else {
        set dy [expr {$w + 1.09}]; set pad 0.275; set ring 0.9
    }
    set pitch [expr {$l + 0.29}]
    set geo($name) [dict create w $w l $l nf $nf m $m cx $cx cy $cy dy $dy pad $pad pitch $pitch \
        hx [expr {$nf * $pitch / 2.0 + 0.685}] \
        hy [expr {($m - 1) * $dy / 2.0 + $w / 2.0 + $ring}]]
}

proc g {name key} {
    global geo
    return [dict get $geo($name) $key]
}

proc strip_x {name i} {
    return [expr {[g $name cx] + ($i - [g $name nf] / 2.0) * [g $name pitch]}]
}

proc finger_x {name f} {
    return [expr {[g $name cx] + ($f - [g $name nf] / 2.0 + 0.5) * [g $name pitch]}]
}

proc row_y {name j} {
    return [expr {[g $name cy] + ($j - ([g $name m] - 1) / 2.0) * [g $name dy]}]
}

proc pad_y {name j side} {
    set offset [expr {[g $name w] / 2.0 + [g $name pad]}]
    if {$side eq "top"} {return [expr {[row_y $name $j] + $offset}]}
    return [expr {[row_y $name $j] - $offset}]
}

proc ring_side {name side} {
    set c [expr {[g $name hx] - 0.115}]
    if {$side eq "w"} {return [expr {[g $name cx] - $c}]}
    return [expr {[g $name cx] + $c}]
}

# One metal2 line per net across row j of the listed instances ({name nets} pairs), with
# a via1 on every strip of that net. Supply lines also reach the rings at both sides, so
# they take the slot towards the middle of the bank, where the ring sides carry metal1.
proc row_lines {j groups supply} {
    set y0 [row_y [lindex $groups 0] $j]
    set side 1
    if {$j >= [g [lindex $groups 0] m] / 2.0} {set side -1}
    set slots [list 0 [expr {-$side * 0.66}]]
    set order {}
    foreach {name nets} $groups {
        foreach net $nets {
            if {$net ne $supply && [lsearch $order $net] < 0} {lappend order $net}
        }
    }
    set lines [list $supply [expr {$side * 0.66}]]
    foreach net $order slot [lrange $slots 0 [expr {[llength $order] - 1}]] {
        lappend lines $net $slot
    }
    foreach {net slot} $lines {
        set y [expr {$y0 + $slot}]
        set xs {}
        foreach {name nets} $groups {
            set i 0
            foreach strip $nets {
                if {$strip eq $net} {
                    via1 [strip_x $name $i] $y
                    lappend xs [strip_x $name $i]
                }
                incr i
            }
            if {$net eq $supply} {
                foreach side {w e} {
                    via1 [ring_side $name $side] $y
                    lappend xs [ring_side $name $side]
                }
            }
        }
        if {[llength $xs] > 0} {hline $net $y $xs}
    }
}

# Vertical metal1 over every gate joins the pads of the active rows of a bank, and one
# metal2 line between rows b and b+1 collects them. A column's rows outside its active
# range (first and last rows, spare half units) are dummies: their gates are strapped
# apart and tied to the supply strip of the end rows, so that LVS drops them.
proc gate_straps {names net b {ranges {}}} {
    set first [lindex $names 0]
    set last [expr {[g $first m] - 1}]
    set y [expr {([row_y $first $b] + [row_y $first [expr {$b + 1}]]) / 2.0}]
    set xs {}
    foreach name $names {
        for {set f 0} {$f < [g $name nf]} {incr f} {
            set range [list 1 [expr {$last - 1}]]
            if {[dict exists $ranges $name,$f]} {set range [dict get $ranges $name,$f]}
            lassign $range lo hi
            set x [finger_x $name $f]
            rect m1 [expr {$x - 0.25}] [expr {[pad_y $name $lo bottom] - 0.115}] \
                [expr {$x + 0.25}] [expr {[pad_y $name $hi top] + 0.115}]
            if {$lo > 0} {
                rect m1 [expr {$x - 0.25}] [expr {[pad_y $name 0 bottom] - 0.115}] \
                    [expr {$x + 0.25}] [expr {[pad_y $name [expr {$lo - 1}] top] + 0.115}]
            }
            if {$hi < $last} {
                rect m1 [expr {$x - 0.25}] [expr {[pad_y $name [expr {$hi + 1}] bottom] - 0.115}] \
                    [expr {$x + 0.25}] [expr {[pad_y $name $last top] + 0.115}]
            }
            via1 $x $y h
            lappend xs $x
        }
        for {set i 1} {$i < [g $name nf]} {incr i 2} {
            set xs1 [strip_x $name $i]
            foreach {j side sign} [list 0 bottom -1 $last top 1] {
                set edge [expr {[row_y $name $j] + $sign * ([g $name w] / 2.0 - 0.1)}]
                set pad [pad_y $name $j $side]
                rect m1 [expr {$xs1 - 0.115}] [expr {min($edge, $pad)}] [expr {$xs1 + 0.115}] [expr {max($edge, $pad)}]
                rect m1 [expr {$xs1 - 0.3}] [expr {$pad - 0.115}] [expr {$xs1 + 0.3}] [expr {$pad + 0.115}]
            }
        }
    }
    hline $net $y $xs
}

# Metal1 bar along the top pads of a single-row device: all its gates are one net.
proc gate_bar {name} {
    set y [pad_y $name 0 top]
    rect m1 [expr {[finger_x $name 0] - 0.2}] [expr {$y - 0.115}] \
        [expr {[finger_x $name [expr {[g $name nf] - 1}]] + 0.2}] [expr {$y + 0.115}]
}

# Diode: metal1 from the drain strip i up to the gate pads.
proc diode_tie {name i} {
    set x [strip_x $name $i]
    set y [row_y $name 0]
    rect m1 [expr {$x - 0.115}] [expr {$y + [g $name w] / 2.0 - 0.1}] [expr {$x + 0.115}] [expr {[pad_y $name 0 top] + 0.115}]
    rect m1 [expr {$x - 0.115}] [expr {[pad_y $name 0 top] - 0.115}] [expr {$x + 0.35}] [expr {[pad_y $name 0 top] + 0.115}]
    if {$i > 0} {
        rect m1 [expr {$x - 0.35}] [expr {[pad_y $name 0 top] - 0.115}] [expr {$x + 0.115}] [expr {[pad_y $name 0 top] + 0.115}]
    }
}

# Source strip i straight to the ring on metal1.
proc ring_tie {name i side} {
    set x [strip_x $name $i]
    set y [row_y $name 0]
    set xr [ring_side $name $side]
    if {$xr < $x} {set x1 $xr; set x2 $x} else {set x1 $x; set x2 $xr}
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# Metal1 between two rings (or a ring and a tie), both on the same supply.
proc bridge {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
}

set flow_dir [file normalize build/layout]
file mkdir $flow_dir
load ota
box 0 0 0 0

# FLOORPLAN
# One column, symmetric about x = 0: NMOS sinks at the bottom, the input pair in the
# middle, the PMOS bias bank and the output mirror above. The banks and the pair are
# split in two rings each, so that no diffusion lies more than 15 um from a tap.
set y_nb 0
set y_nd [expr {$y_nb + 18.895 + 2.5 + 1.4}]
set y_nc [expr {$y_nd + 1.4 + 2.5 + 5.9}]
set y_pp [expr {$y_nc + 5.9 + 3.0 + 25.945}]
set y_pb [expr {$y_pp + 25.945 + 3.0 + 17.845}]
set y_pt [expr {$y_pb + 17.845 + 2.5 + 4.945}]
set y_pd [expr {$y_pt + 4.945 + 2.5 + 1.445}]

mos nbw sky130_fd_pr__nfet_01v8 2 8 2 12 -9.325 $y_nb
mos nbe sky130_fd_pr__nfet_01v8 2 8 2 12 9.325 $y_nb
mos nd sky130_fd_pr__nfet_01v8 1 10 1 1 0 $y_nd
mos ncp sky130_fd_pr__nfet_01v8 10 2 4 1 -13 $y_nc
mos nr sky130_fd_pr__nfet_01v8 10 2 2 1 0 $y_nc
mos ncn sky130_fd_pr__nfet_01v8 10 2 4 1 13 $y_nc
mos ppw sky130_fd_pr__pfet_01v8_lvt 50 1 20 1 -13.935 $y_pp
mos ppe sky130_fd_pr__pfet_01v8_lvt 50 1 20 1 13.935 $y_pp
mos pbw sky130_fd_pr__pfet_01v8_lvt 2 8 2 11 -9.325 $y_pb
mos pbe sky130_fd_pr__pfet_01v8_lvt 2 8 2 11 9.325 $y_pb
mos pcp sky130_fd_pr__pfet_01v8 5 1 4 1 -21.5 $y_pt
mos pt sky130_fd_pr__pfet_01v8 8 8 4 1 0 $y_pt
mos pcn sky130_fd_pr__pfet_01v8 5 1 4 1 21.5 $y_pt
mos pd sky130_fd_pr__pfet_01v8 1 11 1 1 0 $y_pd
load ota

# SINK BANK
# Rows are listed across both rings (strips 0 to 2 west, 2 to 4 east, the middle unit
# split between them). Every row holds one foldp and one foldn unit of two 2 um fingers,
# so the two sinks share their centroid. Row 10 holds the replica sink and the half unit
# for vcp.
set nb_rows {
    {vss vss vss vss vss}
    {foldp vss foldn vss foldp}
    {foldn vss foldp vss foldn}
    {foldp vss foldn vss foldp}
    {foldn vss foldp vss foldn}
    {foldp vss foldn vss foldp}
    {foldn vss foldp vss foldn}
    {foldp vss foldn vss foldp}
    {foldn vss foldp vss foldn}
    {foldp vss foldn vss foldp}
    {vcp vss rep vss vss}
    {vss vss vss vss vss}
}
set j 0
foreach nets $nb_rows {
    row_lines $j [list nbw [lrange $nets 0 2] nbe [lrange $nets 2 4]] vss
    incr j
}
gate_straps {nbw nbe} vbn 5 {nbe,1 {1 9}}

# CASCODE GATE DIODE
diode_tie nd 0
ring_tie nd 1 e
hline vcn [row_y nd 0] [list [strip_x nd 0]]
via1 [strip_x nd 0] [row_y nd 0]

# CASCODES AND SINK REPLICA
set y [row_y ncp 0]
foreach {name nets} {ncp {mirror foldp mirror foldp mirror} nr {vbn rep vbn} ncn {out foldn out foldn out}} {
    set i 0
    foreach net $nets {
        if {$net in {mirror out vbn}} {set slot 2} else {set slot -2}
        via1 [strip_x $name $i] [expr {$y + $slot}]
        lappend strips($net) [strip_x $name $i]
        incr i
    }
}
foreach net {mirror vbn out} {hline $net [expr {$y + 2}] $strips($net)}
foreach net {foldp rep foldn} {hline $net [expr {$y - 2}] $strips($net)}
set xs {}
foreach name {ncp nr ncn} {
    for {set f 0} {$f < [g $name nf]} {incr f} {
        via1 [finger_x $name $f] [pad_y $name 0 bottom] h
        lappend xs [finger_x $name $f]
    }
}
hline vcn [pad_y nr 0 bottom] $xs

# INPUT PAIR
# Two rings of 20 fingers of 50 um, one diffusion each. Even strips are the tail, each odd
# strip is the drain of one 100 um unit, and the end fingers of each ring are dummies tied
# to the tail. The units run ABBA ABBA across both rings.
set units {A B B A A B B A}
set strip_net {}
for {set i 0} {$i <= 20} {incr i} {
    if {$i % 2 == 0 || $i == 1 || $i == 19} {
        lappend strip_net tail
    } elseif {[lindex $units [expr {($i - 3) / 2}]] eq "A"} {
        lappend strip_net foldp
    } else {
        lappend strip_net foldn
    }
}
foreach {slot net} {-20 tail -13.33 foldp -6.67 foldn 0 tail 6.67 foldn 13.33 foldp 20 tail} {
    set y [expr {$y_pp + $slot}]
    set xs {}
    foreach name {ppw ppe} {
        for {set i 0} {$i <= 20} {incr i} {
            if {[lindex $strip_net $i] eq $net} {
                via1 [strip_x $name $i] $y
                lappend xs [strip_x $name $i]
            }
        }
        if {$net eq "tail"} {
            foreach side {w e} {
                via1 [ring_side $name $side] $y
                lappend xs [ring_side $name $side]
            }
        }
    }
    hline $net $y $xs 0.5
}

set xs_inp [ring_side ppw w]
set xs_inn [ring_side ppw w]
foreach name {ppw ppe} {
    for {set f 2} {$f < 18} {incr f} {
        if {[lindex $units [expr {($f - 2) / 2}]] eq "A"} {
            via1 [finger_x $name $f] [pad_y $name 0 top] h
            lappend xs_inp [finger_x $name $f]
        } else {
            via1 [finger_x $name $f] [pad_y $name 0 bottom] h
            lappend xs_inn [finger_x $name $f]
        }
    }
}
hline inp [pad_y ppw 0 top] $xs_inp
hline inn [pad_y ppw 0 bottom] $xs_inn

# Dummy gates to the tail through the outer strips.
set yp [pad_y ppw 0 top]
foreach name {ppw ppe} {
    foreach {i dir} {0 1 20 -1} {
        set x [strip_x $name $i]
        rect m1 [expr {$x - 0.115}] [expr {$y_pp + 24.9}] [expr {$x + 0.115}] [expr {$yp + 0.115}]
        set x2 [expr {$x + $dir * 0.2}]
        rect m1 [expr {min($x, $x2) - 0.115}] [expr {$yp - 0.115}] [expr {max($x, $x2) + 0.115}] [expr {$yp + 0.115}]
        set xs [expr {$x + $dir * 1.29}]
        rect m1 [expr {$xs - 0.3}] [expr {$yp - 0.115}] [expr {$xs + 0.3}] [expr {$yp + 0.115}]
    }
}

# The pair's own well, on the tail.
rect nwell [expr {-[g ppe cx] - [g ppe hx] - 0.15}] [expr {$y_pp - [g ppe hy] - 0.15}] \
    [expr {[g ppe cx] + [g ppe hx] + 0.15}] [expr {$y_pp + [g ppe hy] + 0.15}]

# BIAS BANK
# Units of 4 um are two 2 um fingers around one drain strip. The diode sits in the middle
# row with the vbn unit split around it; the rest is tail.
set pb_rows {
    {vdd vdd vdd vdd vdd}
    {vcn vdd tail vdd vdd}
    {tail vdd tail vdd tail}
    {tail vdd tail vdd tail}
    {tail vdd tail vdd tail}
    {vbn vdd ib vdd vbn}
    {tail vdd tail vdd tail}
    {tail vdd tail vdd tail}
    {tail vdd tail vdd tail}
    {vdd vdd tail vdd vdd}
    {vdd vdd vdd vdd vdd}
}
set j 0
foreach nets $pb_rows {
    row_lines $j [list pbw [lrange $nets 0 2] pbe [lrange $nets 2 4]] vdd
    incr j
}
gate_straps {pbw pbe} ib 5 {pbw,0 {1 8} pbe,1 {2 8}}

# OUTPUT MIRROR AND PMOS CASCODES
set y $y_pt
gate_bar pt
via1 [expr {[finger_x pt 0] - 0.2}] [pad_y pt 0 top] h
hline mirror [pad_y pt 0 top] [list [expr {[finger_x pt 0] - 0.2}]]
foreach {i slot} {1 0 3 0} {via1 [strip_x pt $i] [expr {$y + $slot}]}
foreach side {w e} {via1 [ring_side pt $side] $y}
hline vdd $y [list [ring_side pt w] [ring_side pt e]]

set xs {}
foreach {name i} {pcp 1 pcp 3 pt 0 pt 4} {
    via1 [strip_x $name $i] [expr {$y + 1.5}]
    lappend xs [strip_x $name $i]
}
hline topp [expr {$y + 1.5}] $xs
set xs {}
foreach {name i} {pt 2 pcn 1 pcn 3} {
    via1 [strip_x $name $i] [expr {$y - 1.5}]
    lappend xs [strip_x $name $i]
}
hline topn [expr {$y - 1.5}] $xs
set xs {}
foreach i {0 2 4} {
    via1 [strip_x pcp $i] [expr {$y - 1.5}]
    lappend xs [strip_x pcp $i]
}
hline mirror [expr {$y - 1.5}] $xs
set xs {}
foreach i {0 2 4} {
    via1 [strip_x pcn $i] [expr {$y + 1.5}]
    lappend xs [strip_x pcn $i]
}
hline out [expr {$y + 1.5}] $xs
set xs {}
foreach name {pcp pcn} {
    for {set f 0} {$f < 4} {incr f} {
        via1 [finger_x $name $f] [pad_y $name 0 top] h
        lappend xs [finger_x $name $f]
    }
}
hline vcp [pad_y pcp 0 top] $xs

# PMOS CASCODE GATE DIODE
diode_tie pd 0
ring_tie pd 1 e
via1 [strip_x pd 0] $y_pd
hline vcp $y_pd [list [strip_x pd 0]]

# RING BRIDGES
# Metal1 between rings of one supply, landing where the ring sides carry metal1.
set top_pt [expr {$y_pt + [g pt hy]}]
foreach x {-5 5} {
    bridge [expr {$x - 0.115}] [expr {$top_pt - 0.2}] [expr {$x + 0.115}] [expr {$y_pd - [g pd hy] + 0.2}]
}
foreach x {-15 15} {
    bridge [expr {$x - 0.115}] [expr {$y_pb + [g pbw hy] - 0.2}] [expr {$x + 0.115}] [expr {$y_pt - [g pt hy] + 0.2}]
}
bridge [expr {[ring_side pcp e] - 0.115}] [expr {$y_pt - 0.4}] [expr {[ring_side pt w] + 0.115}] [expr {$y_pt + 0.4}]
bridge [expr {[ring_side pt e] - 0.115}] [expr {$y_pt - 0.4}] [expr {[ring_side pcn w] + 0.115}] [expr {$y_pt + 0.4}]

set top_nb [expr {$y_nb + [g nbw hy]}]
set bottom_nc [expr {$y_nc - [g ncp hy]}]
foreach x {-15 15} {
    bridge [expr {$x - 0.115}] [expr {$top_nb - 0.2}] [expr {$x + 0.115}] [expr {$bottom_nc + 0.2}]
}
foreach x {-4 4} {
    bridge [expr {$x - 0.115}] [expr {$top_nb - 0.2}] [expr {$x + 0.115}] [expr {$y_nd - [g nd hy] + 0.2}]
}
foreach x {-2 2} {
    bridge [expr {$x - 0.115}] [expr {$y_nd + [g nd hy] - 0.2}] [expr {$x + 0.115}] [expr {$bottom_nc + 0.2}]
}

# SUPPLY RAILS
set y_vdd [expr {$y_pd + [g pd hy] - 0.115}]
foreach x {-5 -3 -1 1 3 5} {via1 $x $y_vdd h}
rect m2 -24 [expr {$y_vdd - 0.16}] 24 [expr {$y_vdd + 0.84}]
set y_vss [expr {$y_nb - [g nbw hy] + 0.115}]
foreach x {-16.5 -13 -9.325 -5 -2 2 5 9.325 13 16.5} {via1 $x $y_vss h}
rect m2 -24 [expr {$y_vss - 0.84}] 24 [expr {$y_vss + 0.16}]
lappend trunk_y(ib,-4.145) [expr {$y_vdd + 0.84}]

# One n-well under the whole VDD group, kept 2.7 um from the pair's well (tail).
rect nwell -24.915 [expr {$y_pb - [g pbw hy] - 0.15}] 24.915 [expr {$y_pd + [g pd hy] + 0.15}]

# TRUNKS
foreach key [array names trunk_y] {
    lassign [split $key ,] net x
    set ys [lsort -real $trunk_y($key)]
    rect m3 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.3}] [expr {[lindex $ys end] + 0.3}]
}

# PORTS
set index 1
foreach {name layer x y} [list \
    vdd m2 16 [expr {$y_vdd + 0.5}] \
    vss m2 16 [expr {$y_vss - 0.5}] \
    inp m2 [expr {[ring_side ppw w] + 0.1}] [pad_y ppw 0 top] \
    inn m2 [expr {[ring_side ppw w] + 0.1}] [pad_y ppw 0 bottom] \
    out m3 20 [expr {$y_pt + 1.5}] \
    ib m3 -4.145 [expr {$y_vdd + 0.5}]] {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    port make $index
    incr index
}

gds write $flow_dir/ota.gds
quit -noprompt
