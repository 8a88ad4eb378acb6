# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dac.tcl
# Device cells are saved under build/layout/mag, the layout goes to build/layout/dac.gds.

set root [pwd]
file delete -force build/layout/mag
file mkdir build/layout/mag
cd build/layout/mag

# HELPERS
set layout_cell dac
source [file join $root layout draw.tcl]

# Every drop runs on metal 2 from a terminal to its net's bus in the channel.
set drops {}
proc drop {net x y {from m1}} {
    global drops
    if {$from eq "m1"} {via1 $x $y}
    lappend drops [list $net $x $y]
}

# WE and the common nodes of the steering pairs stay out of the channel.  Each of
# their terminals rises on metal 2 to a metal-3 strap above the rows, away from
# every switch drive, because a drive coupled to a common node leaves about 1 fC
# in WE for each femtofarad at every transition.
set local {pcom ncom we}
set risers {}
proc terminal {net x y} {
    global local risers
    if {$net in $local} {
        via1 $x $y
        dict lappend risers $net [list $x $y]
    } else {
        drop $net $x $y
    }
}

# Tie strip of the well or substrate along x1..x2, bottom edge at y
proc tap {kind x1 x2 y} {
    if {$kind eq "n"} {
        rect nsubdiff $x1 $y $x2 [expr {$y + 0.6}]
        rect nsubdiffcont [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}]
    } else {
        rect psubdiff $x1 $y $x2 [expr {$y + 0.6}]
        rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}]
    }
    rect locali [expr {$x1 + 0.12}] [expr {$y + 0.135}] [expr {$x2 - 0.12}] [expr {$y + 0.465}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}]
    rect metal1 [expr {$x1 + 0.14}] [expr {$y + 0.155}] [expr {$x2 - 0.14}] [expr {$y + 0.445}]
    return [expr {$y + 0.3}]
}

# metal-1 stub from a contact column to a via
proc stub {x1 y x2} {
    wire metal1 [expr {$x1 - ($x2 > $x1 ? 0.115 : -0.115)}] $y [expr {$x2 + ($x2 > $x1 ? 0.16 : -0.16)}] $y 0.3
}

load dac
tech unlock *
snap internal


# UNIT ARRAY
# A matched array is two columns of nf-finger stacks and one row holds a half
# unit in each column.  Row r of the right column holds the second half of the
# unit whose first half is in row rows-1-r of the left column, so every group has
# its centroid at the array's centre.  The end rows are dummies.  The series nodes
# of a group's units are tied by one metal-2 track for each node, so that LVS sees
# the parallel devices of the schematic.  Single units cross over in the gap.
# pattern: one letter a row of the left column
# groups: letter -> {drain net, tie track offset, or "" for a single unit}
proc unit_array {type w l nf pattern groups c0 y gap supply gatenet tapkind toward split} {
    set rows [llength $pattern]
    set half [expr {(($nf - 1) * ($l + 0.29) + $l + 0.58) / 2.0}]
    set xleft [expr {$c0 + $half - 0.145}]
    set xright [expr {$xleft + 2 * $half - 0.29 + $gap}]
    set units [expr {$rows - 2}]
    if {$split} {
        # A tap row through the centre keeps every P-diffusion within 15 um of
        # an N-tap (LU.3); the halves sit symmetric about it.
        set pitch [expr {$w + 2 * ([string match *pfet* $type] ? 0.32 : 0.275)}]
        set k [expr {$units / 2}]
        set halves [list [expr {$y - 0.75 - $k * $pitch / 2.0}] [expr {$y + 0.75 + $k * $pitch / 2.0}]]
    } else {
        set k $units
        set halves [list $y]
    }
    set inner {}
    set grows {}
    foreach yh $halves {
        set left [device $type $xleft $yh w $w l $l nf $nf m $k guard 0 poverlap 1]
        set right [device $type $xright $yh w $w l $l nf $nf m $k guard 0 poverlap 1]
        lappend inner {*}[dict get $left rows]
        lappend grows {*}[dict get $left grows]
    }
    set lc [dict get $left cols]
    set rc [dict get $right cols]

    # The dummy rows are cells of their own, so that their gates can go to the
    # supply; they sit one poly space beyond the outer contact rows.
    set pitch [expr {2 * ([lindex $inner 0] - [lindex $grows 0] + 0.165) + 0.21}]
    set dummygates {}
    set ys {}
    foreach yd [list [expr {[lindex $inner 0] - $pitch}] [expr {[lindex $inner end] + $pitch}]] {
        foreach xd [list $xleft $xright] {
            set dummy [device $type $xd $yd w $w l $l nf $nf m 1 guard 0]
        }
        lappend ys $yd
        lappend dummygates {*}[dict get $dummy grows]
    }
    set ys [list [lindex $ys 0] {*}$inner [lindex $ys 1]]
    set c0 [lindex $lc 0]
    set cend [lindex $rc end]
    set gatex [expr {$c0 - 2.0}]
    set rightpattern [lreverse $pattern]
    set down [expr {$toward eq "down"}]

    # gates: every contact row across both columns to the gate track
    foreach gy $grows {
        wire metal1 [expr {$gatex - 0.16}] $gy [expr {$cend - 0.2}] $gy 0.23
        via1 $gatex $gy
    }
    wire metal2 $gatex [lindex $grows 0] $gatex [lindex $grows end]
    drop $gatenet $gatex [lindex $grows [expr {$down ? 0 : "end"}]] m2

    # taps above and below
    set ytap0 [tap $tapkind [expr {$c0 - 0.5}] [expr {$cend + 0.5}] [expr {[lindex $dummygates 0] - 1.15}]]
    set ytap1 [tap $tapkind [expr {$c0 - 0.5}] [expr {$cend + 0.5}] [expr {[lindex $dummygates end] + 0.55}]]
    if {$tapkind eq "n"} {
        rect nwell [expr {$c0 - 0.9}] [expr {$ytap0 - 0.7}] [expr {$cend + 0.9}] [expr {$ytap1 + 0.7}]
    }

    set taps [list $ytap0 $ytap1]
    if {$split} {
        lappend taps [tap $tapkind [expr {$c0 - 0.5}] [expr {$cend + 0.5}] [expr {$y - 0.3}]]
    }

    # supply track over the first contact column: sources, dummies and taps
    foreach yy [list {*}$taps {*}$ys] {via1 $c0 $yy}
    wire metal2 $c0 $ytap0 $c0 $ytap1
    drop $supply $c0 [expr {$down ? $ytap0 : $ytap1}] m2

    # dummies: every node and gate on the supply
    # A via on the supply track would crowd the outer row's contacts, so the gate
    # rows meet the row's own line 0.8 um out.
    set xdummy [expr {$c0 - 0.8}]
    foreach r [list 0 [expr {$rows - 1}]] {
        wire metal1 [expr {$xdummy - 0.115}] [lindex $ys $r] $cend [lindex $ys $r] 0.3
    }
    foreach {ga gb} $dummygates {
        wire metal1 $xdummy $ga $xdummy $gb 0.23
        foreach gy [list $ga $gb] {
            wire metal1 [expr {$xdummy - 0.115}] $gy [expr {$cend - 0.2}] $gy 0.23
        }
    }

    # drain tracks beyond the right column
    set drainx {}
    set drainy {}
    for {set r 0} {$r < $rows} {incr r} {
        set letter [lindex $rightpattern $r]
        if {$letter eq "D"} continue
        set net [lindex [dict get $groups $letter] 0]
        if {![dict exists $drainx $net]} {
            dict set drainx $net [expr {$cend + 1.5 + [dict size $drainx]}]
        }
        set xd [dict get $drainx $net]
        set yy [lindex $ys $r]
        stub $cend $yy $xd
        via1 $xd $yy
        dict lappend drainy $net $yy
    }
    dict for {net yl} $drainy {
        set xd [dict get $drainx $net]
        set yl [lsort -real $yl]
        wire metal2 $xd [lindex $yl 0] $xd [lindex $yl end]
        drop $net $xd [lindex $yl [expr {$down ? 0 : "end"}]] m2
    }

    # node ties; the gap node is tied on the right column's first contact
    set nodecols [concat [lrange $lc 1 end-1] [lrange $rc 0 end-1]]
    dict for {letter spec} $groups {
        set offset [lindex $spec 1]
        if {$offset eq ""} continue
        foreach xc $nodecols {
            set xt [expr {$xc + $offset}]
            set column [expr {$xc < [lindex $rc 0] - 0.01 ? $pattern : $rightpattern}]
            set yl {}
            for {set r 0} {$r < $rows} {incr r} {
                if {[lindex $column $r] ne $letter} continue
                set yy [lindex $ys $r]
                stub $xc $yy $xt
                via1 $xt $yy
                lappend yl $yy
            }
            set yl [lsort -real $yl]
            wire metal2 $xt [lindex $yl 0] $xt [lindex $yl end]
        }
    }

    # the gap: grouped rows join their halves in the row, single units cross
    set xl [lindex $lc end]
    set xr0 [lindex $rc 0]
    set crossed {}
    for {set r 0} {$r < $rows} {incr r} {
        set letter [lindex $pattern $r]
        if {$letter eq "D"} continue
        if {[lindex $rightpattern $r] eq $letter} {
            wire metal1 [expr {$xl - 0.115}] [lindex $ys $r] [expr {$xr0 + 0.115}] [lindex $ys $r] 0.3
        } else {
            lappend crossed $r
        }
    }
    if {[llength $crossed] == 2} {
        lassign $crossed ra rb
        set ya [lindex $ys $ra]
        set yb [lindex $ys $rb]
        # row ra's first half goes on in row rb on metal 1 and 2
        set xa [expr {$xl + 1.5}]
        stub $xl $ya $xa
        via1 $xa $ya
        wire metal2 $xa $ya $xa $yb
        via1 $xa $yb
        stub $xr0 $yb $xa
        # row rb's first half goes on in row ra on metal 3
        via1 $xl $yb
        via2 $xl $yb
        wire metal3 $xl $yb $xl $ya
        wire metal3 $xl $ya $xr0 $ya
        rect metal3 [expr {$xl - 0.15}] [expr {$ya - 0.15}] [expr {$xl + 0.15}] [expr {$ya + 0.15}]
        via2 $xr0 $ya
        via1 $xr0 $ya
    }
    return [dict create left [expr {$gatex - 0.5}] right [expr {$cend + 1.5 + [dict size $drainx]}] \
                bottom [expr {$ytap0 - 1.0}] top [expr {$ytap1 + 1.0}]]
}

# SMALL DEVICES
# S/D stubs leave the device sideways and the gate leaves from its lower
# contact, so the three drops of a short device stay 0.6 um apart.  A switch's
# WE stub reaches 2 um, because every femtofarad from a switch gate to WE is
# 1.8 fC of charge at each transition.
proc small {type x y w l sdl gnet sdr {reach {0.6 0.6}}} {
    set dev [device $type $x $y w $w l $l nf 1 guard 0 topc 0]
    set cols [dict get $dev cols]
    set yy [lindex [dict get $dev rows] 0]
    set xa [expr {[lindex $cols 0] - [lindex $reach 0]}]
    set xb [expr {[lindex $cols end] + [lindex $reach 1]}]
    stub [lindex $cols 0] $yy $xa
    stub [lindex $cols end] $yy $xb
    set gy [lindex [dict get $dev grows] 0]
    set yg [expr {$gy - 0.6}]
    wire metal1 $x [expr {$gy + 0.05}] $x [expr {$yg - 0.16}] 0.23
    terminal $sdl $xa $yy
    drop $gnet $x $yg
    terminal $sdr $xb $yy
    return [list [expr {$xb + 0.6}] [expr {$yy + $w / 2.0 + 0.2}]]
}

# One row of small devices, side by side from x, each given as type w l sdl gnet sdr reach.
# Returns the x after the last device and the top of each device.
proc small_row {x y devices} {
    set tops {}
    foreach {type w l sdl gnet sdr reach} $devices {
        set x [expr {$x + $l / 2.0 + 0.9}]
        lassign [small $type $x $y $w $l $sdl $gnet $sdr $reach] x top
        lappend tops $top
    }
    return [list $x $tops]
}

# Narrow diode stack: m = 1 runs c0 to cend, m = 2 folds at cend.  The gate
# leaves from the lower contact row, bridged across the fingers.
proc chain {type w l nf m x0 y snet dnet} {
    set half [expr {(($nf - 1) * ($l + 0.29) + $l + 0.58) / 2.0}]
    set dev [device $type [expr {$x0 + $half - 0.145}] $y w $w l $l nf $nf m $m guard 0 poverlap 1]
    set cols [dict get $dev cols]
    set ys [dict get $dev rows]
    set c0 [lindex $cols 0]
    set cend [lindex $cols end]
    set gy [lindex [dict get $dev grows] 0]
    wire metal1 [expr {$c0 + 0.165}] $gy [expr {$cend - 0.165}] $gy 0.23
    set xg [expr {$c0 + 0.145 + $l / 2.0}]
    wire metal1 $xg [expr {$gy + 0.05}] $xg [expr {$gy - 0.76}] 0.23
    drop $dnet $xg [expr {$gy - 0.6}]
    stub $c0 [lindex $ys 0] [expr {$c0 - 0.8}]
    drop $snet [expr {$c0 - 0.8}] [lindex $ys 0]
    if {$m == 1} {
        stub $cend [lindex $ys 0] [expr {$cend + 0.8}]
        drop $dnet [expr {$cend + 0.8}] [lindex $ys 0]
    } else {
        set xj [expr {$cend + 0.8}]
        foreach yy $ys {
            stub $cend $yy $xj
            via1 $xj $yy
        }
        wire metal2 $xj [lindex $ys 0] $xj [lindex $ys 1]
        stub $c0 [lindex $ys 1] [expr {$c0 - 1.6}]
        drop $dnet [expr {$c0 - 1.6}] [lindex $ys 1]
    }
    return [list [expr {$cend + 2.0}] [lindex [dict get $dev grows] end]]
}

# Parallel fingers from x0, nf even.  The source columns, both ends included, meet
# on a metal-2 track across the upper part of the fingers and drop beside the first
# column.  The drain columns meet on a track across the lower part and drop from the
# last of them.  The gate leaves as in chain.
proc parallel {type w l nf x0 y snet gnet dnet} {
    set half [expr {(($nf - 1) * ($l + 0.29) + $l + 0.58) / 2.0}]
    set dev [device $type [expr {$x0 + $half - 0.145}] $y w $w l $l nf $nf m 1 guard 0 poverlap 1]
    set cols [dict get $dev cols]
    set yy [lindex [dict get $dev rows] 0]
    set c0 [lindex $cols 0]
    set cend [lindex $cols end]

    set gy [lindex [dict get $dev grows] 0]
    wire metal1 [expr {$c0 + 0.165}] $gy [expr {$cend - 0.165}] $gy 0.23
    set xg [expr {$c0 + 0.145 + $l / 2.0}]
    wire metal1 $xg [expr {$gy + 0.05}] $xg [expr {$gy - 0.76}] 0.23
    drop $gnet $xg [expr {$gy - 0.6}]

    set ys [expr {$yy + $w / 2.0 - 0.8}]
    set yd [expr {$yy - $w / 2.0 + 0.8}]
    set xs [expr {$c0 - 0.8}]
    set drains {}
    for {set k 0} {$k < [llength $cols]} {incr k} {
        set xc [lindex $cols $k]
        if {$k % 2} {
            via1 $xc $yd
            lappend drains $xc
        } else {
            via1 $xc $ys
        }
    }
    wire metal2 [expr {$xs - 0.15}] $ys $cend $ys
    drop $snet $xs $ys m2
    wire metal2 [lindex $drains 0] $yd [lindex $drains end] $yd
    drop $dnet [lindex $drains end] $yd m2
    return [list [expr {$cend + 0.6}] [lindex [dict get $dev grows] end]]
}

# ARRAYS
# NMOS: the four sink-reference units (N), the sink unit (K), the cascode-bias unit (P)
set nmos [unit_array sky130_fd_pr__nfet_01v8 2 20 20 {D N N K P N N D} \
              {N {nmid 1.0} K {nsnk ""} P {vcp ""}} 7.0 15.0 5.0 vss nmidd p up 0]
# PMOS: ten reference units (R), four sink-reference units (M), the source unit (S)
# and the cascode-bias unit (B)
set pmos [unit_array sky130_fd_pr__pfet_01v8 2 20 10 {D R M R R R M R S B R M R R R M R D} \
              {R {pref 1.0} M {pmid 2.0} S {psrc ""} B {vcn ""}} 12.0 81.0 5.0 vdd iref n down 1]

# PMOS ROW BESIDE THE ARRAY
set ydev 60.0
set xgroup [expr {[dict get $pmos right] + 6.0}]
lassign [chain sky130_fd_pr__pfet_01v8 0.42 20 10 2 [expr {$xgroup + 3.0}] $ydev vdd vcp] x top1
set tops [list $top1]
# cascodes of the reference and the sink reference, ten and four fingers of the halves' device
lassign [parallel sky130_fd_pr__pfet_01v8 4 1 10 [expr {$x + 1.5}] $ydev pref vcp iref] x top
lappend tops $top
lassign [parallel sky130_fd_pr__pfet_01v8 4 1 4 [expr {$x + 1.5}] $ydev pmid vcp nmidd] x top
lappend tops $top
lassign [small_row $x $ydev {
    sky130_fd_pr__pfet_01v8     4    1    psrc  vcp   pcom  {0.6 0.6}
    sky130_fd_pr__pfet_01v8     0.84 0.15 vdd   src   srcn  {0.6 0.6}
    sky130_fd_pr__pfet_01v8     0.84 0.15 vdd   srcn  srcp  {0.6 0.6}
    sky130_fd_pr__pfet_01v8     0.84 0.15 vdd   snk   snkn  {0.6 0.6}
    sky130_fd_pr__pfet_01v8     0.84 0.15 vdd   snkn  snkp  {0.6 0.6}
    sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 dump  srcp  pcom  {0.6 0.6}
    sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 pcom  srcn  we    {0.6 2.0}
}] x row_tops
lappend tops {*}$row_tops
set ytap [tap n $xgroup [expr {$x + 0.5}] [expr {[tcl::mathfunc::max {*}$tops] + 0.6}]]
rect nwell [expr {$xgroup - 0.5}] [expr {$ydev - 3.5}] [expr {$x + 1.0}] [expr {$ytap + 1.0}]
drop vdd [expr {$xgroup + 0.4}] $ytap

# NMOS ROW BESIDE THE ARRAY
set xgroup [expr {$x + 4.0}]
lassign [small_row $xgroup $ydev {
    sky130_fd_pr__nfet_01v8     0.42 0.15 we    snkp  ncom  {2.0 0.6}
    sky130_fd_pr__nfet_01v8     0.42 0.15 ncom  snkn  dump  {0.6 0.6}
    sky130_fd_pr__nfet_01v8     0.42 0.15 srcn  src   vss   {0.6 0.6}
    sky130_fd_pr__nfet_01v8     0.42 0.15 srcp  srcn  vss   {0.6 0.6}
    sky130_fd_pr__nfet_01v8     0.42 0.15 snkn  snk   vss   {0.6 0.6}
    sky130_fd_pr__nfet_01v8     0.42 0.15 snkp  snkn  vss   {0.6 0.6}
    sky130_fd_pr__nfet_01v8     4    1    ncom  vcn   nsnk  {0.6 0.6}
}] x tops
lassign [parallel sky130_fd_pr__nfet_01v8 4 1 4 [expr {$x + 1.5}] $ydev nmid vcn nmidd] x top
lappend tops $top
lassign [small_row $x $ydev {
    sky130_fd_pr__nfet_01v8     0.42 1    pmid  vcp   nmidd {0.6 0.6}
}] x more
lappend tops {*}$more
lassign [chain sky130_fd_pr__nfet_01v8 0.5 20 10 1 [expr {$x + 1.5}] $ydev vss vcn] x top
lappend tops $top
set ytapn [tap p $xgroup $x [expr {[tcl::mathfunc::max {*}$tops] + 0.6}]]
drop vss [expr {$x - 0.4}] $ytapn
set xmax [expr {$x + 2.0}]

# STRAPS ABOVE THE ROWS
set ystrap [expr {max($ytap, $ytapn) + 1.2}]
dict for {net points} $risers {
    set xs {}
    foreach p $points {
        lassign $p xr yr
        wire metal2 $xr $yr $xr $ystrap
        via2 $xr $ystrap
        lappend xs $xr
    }
    set xs [lsort -real $xs]
    set x0 [expr {[lindex $xs 0] - 0.2}]
    wire metal3 $x0 $ystrap [expr {[lindex $xs end] + 0.2}] $ystrap 0.4
    if {$net eq "we"} {
        box [g $x0]um [g [expr {$ystrap - 0.15}]]um [g [expr {$x0 + 0.2}]]um [g [expr {$ystrap + 0.15}]]um
        label we c metal3
    }
}

# CHANNEL
# One metal-3 bus a net, bottom to top.  The switch drives lie between the VDD
# and VSS buses, which keep them off the bias buses below.
set order {nmid nsnk vcp nmidd vcn psrc pmid pref iref vdd snk src snkp snkn srcp srcn vss dump}
set bus {}
set k 0
foreach net $order {
    dict set bus $net [expr {29.0 + $k}]
    incr k
}

# DROPS TO THE BUSES
set reach [drops_to_buses $drops $bus]
# The VDD and VSS buses run on past the last drive drop.  A bias bus that reaches
# further right would otherwise be the drive buses' nearest neighbour there, and
# the snk bus alone coupled 0.4 fF into pmid that way.
set drives {src snk srcn srcp snkn snkp}
set drive_end 0.0
foreach net $drives {
    set drive_end [tcl::mathfunc::max $drive_end {*}[dict get $reach $net]]
}
set ports {vdd vss iref we dump src snk}
dict for {net xs} $reach {
    set xs [lsort -real $xs]
    set x0 [lindex $xs 0]
    set x1 [lindex $xs end]
    if {$net in {vdd vss iref}} {set x0 1.0}
    if {$net in {vdd vss}} {set x1 [tcl::mathfunc::max $x1 [expr {$drive_end + 1.0}]]}
    set yb [dict get $bus $net]
    wire metal3 [expr {$x0 - 0.2}] $yb [expr {$x1 + 0.2}] $yb 0.4
    if {$net in $ports} {
        box [g [expr {$x0 - 0.1}]]um [g [expr {$yb - 0.15}]]um [g [expr {$x0 + 0.1}]]um [g [expr {$yb + 0.15}]]um
        label $net c metal3
    }
}

# CHECK AND WRITE
select top cell
drc check
drc catchup
puts "DRC [drc list count total]"
puts "BBOX [box values]"
save dac
cd $root
gds write build/layout/dac.gds
quit -noprompt
