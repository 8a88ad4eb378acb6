# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
# Device cells are saved under build/layout/bias_mag, the layout goes to build/layout/bias.gds.

set root [pwd]
file delete -force build/layout/bias_mag
file mkdir build/layout/bias_mag
cd build/layout/bias_mag

# HELPERS
set layout_cell bias
source [file join $root layout draw.tcl]

# Every drop runs on metal 2 from a terminal up to its net's bus in the channel.
set drops {}
proc drop {net x y {from m1}} {
    global drops
    if {$from eq "m1"} {via1 $x $y}
    lappend drops [list $net $x $y]
}

# Tie strip along x1..x2, bottom edge at y: substrate (p) or well (n); returns its centre line
proc tap {x1 x2 y {kind p}} {
    rect ${kind}subdiff $x1 $y $x2 [expr {$y + 0.6}]
    rect ${kind}subdiffcont [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}]
    rect locali [expr {$x1 + 0.12}] [expr {$y + 0.135}] [expr {$x2 - 0.12}] [expr {$y + 0.465}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}]
    rect metal1 [expr {$x1 + 0.14}] [expr {$y + 0.155}] [expr {$x2 - 0.14}] [expr {$y + 0.445}]
    return [expr {$y + 0.3}]
}

# metal-1 stub from a contact column to a via
proc stub {x1 y x2} {
    wire metal1 [expr {$x1 - ($x2 > $x1 ? 0.115 : -0.115)}] $y [expr {$x2 + ($x2 > $x1 ? 0.16 : -0.16)}] $y 0.3
}

# Give each net its own track: the first at x0, the next ones step further out.
proc track {tracksvar net x0 step} {
    upvar $tracksvar tracks
    if {![dict exists $tracks $net]} {
        dict set tracks $net [expr {$x0 + $step * [dict size $tracks]}]
    }
    return [dict get $tracks $net]
}

load bias
tech unlock *
snap internal


# MIRROR ARRAY
# Two columns of nf-finger stacks, a half unit of each row in each column, joined
# across the gap. A pattern that reads the same both ways puts every group's
# centroid at the array's centre. D rows are dummies, and | is a substrate tie
# strip, which keeps every diffusion within 15 um of a tap (LU.2).
# Each row is a generator cell of its own, because the rows of one cell share
# their gate poly, and every group is wired like its schematic instance, gate
# included: letter -> {drain gate source tie}. The series nodes of a group's
# units are joined by metal-2 tracks at the tie offset, so that LVS sees the
# schematic's parallel devices.
proc mirror_array {type w l nf pattern groups c0 y gap supply} {
    set half [expr {(($nf - 1) * ($l + 0.29) + $l + 0.58) / 2.0}]
    set xleft [expr {$c0 + $half - 0.145}]
    set xright [expr {$xleft + 2 * $half - 0.29 + $gap}]

    # rows and tie strips, bottom to top
    # A tie strip keeps 0.3 um from the gate poly on both sides, so every row sees
    # the same edge, and rows side by side keep 0.38 um of poly space.
    set letters {}
    set ys {}
    set tapys {}
    set edge [expr {$y - 0.3}]
    set previous |
    foreach item [list | {*}$pattern |] {
        if {$item eq "|"} {
            lappend tapys [expr {$edge + 0.3}]
            set edge [expr {$edge + 0.3 + 0.6}]
        } else {
            set space [expr {$previous eq "|" ? 0.3 : 0.38}]
            set yrow [expr {$edge + $space + 0.44 + $w / 2.0}]
            lappend letters $item
            lappend ys $yrow
            set edge [expr {$yrow + $w / 2.0 + 0.44}]
        }
        set previous $item
    }

    set grows {}
    foreach letter $letters yrow $ys {
        set left [device $type $xleft $yrow w $w l $l nf $nf m 1 guard 0]
        set right [device $type $xright $yrow w $w l $l nf $nf m 1 guard 0]
        lappend grows [dict get $left grows]
    }
    set lc [dict get $left cols]
    set rc [dict get $right cols]
    set c0 [lindex $lc 0]
    set cend [lindex $rc end]
    set rows [llength $letters]

    # taps
    set ytaps {}
    foreach yt $tapys {
        lappend ytaps [tap [expr {$c0 - 0.5}] [expr {$cend + 0.5}] $yt]
    }

    # gates: both contact rows of a row to its group's gate track
    set gatex {}
    set gatey {}
    for {set r 0} {$r < $rows} {incr r} {
        set letter [lindex $letters $r]
        if {$letter eq "D"} continue
        set net [lindex [dict get $groups $letter] 1]
        set xg [track gatex $net [expr {$c0 - 2.0}] -0.8]
        foreach gy [lindex $grows $r] {
            wire metal1 [expr {$xg - 0.16}] $gy [expr {$cend - 0.2}] $gy 0.23
            via1 $xg $gy
            dict lappend gatey $net $gy
        }
    }
    dict for {net yl} $gatey {
        set xg [dict get $gatex $net]
        set yl [lsort -real $yl]
        wire metal2 $xg [lindex $yl 0] $xg [lindex $yl end]
        drop $net $xg [lindex $yl end] m2
    }

    # supply track over the first contact column: supply sources, dummies and taps
    set supplyy $ytaps
    set sourcex {}
    set sourcey {}
    for {set r 0} {$r < $rows} {incr r} {
        set letter [lindex $letters $r]
        set yy [lindex $ys $r]
        if {$letter eq "D" || [lindex [dict get $groups $letter] 2] eq $supply} {
            lappend supplyy $yy
            via1 $c0 $yy
            continue
        }
        set net [lindex [dict get $groups $letter] 2]
        set xs [track sourcex $net [expr {$c0 - 1.3}] -0.7]
        stub $c0 $yy $xs
        via1 $xs $yy
        dict lappend sourcey $net $yy
    }
    set supplyy [lsort -real $supplyy]
    wire metal2 $c0 [lindex $supplyy 0] $c0 [lindex $supplyy end]
    drop $supply $c0 [lindex $supplyy end] m2

    # sources on other nets
    dict for {net yl} $sourcey {
        set xs [dict get $sourcex $net]
        set yl [lsort -real $yl]
        wire metal2 $xs [lindex $yl 0] $xs [lindex $yl end]
        drop $net $xs [lindex $yl end] m2
    }

    # dummies: every node and gate on the supply
    set xdummy [expr {$c0 - 0.8}]
    for {set r 0} {$r < $rows} {incr r} {
        if {[lindex $letters $r] ne "D"} continue
        wire metal1 [expr {$xdummy - 0.115}] [lindex $ys $r] $cend [lindex $ys $r] 0.3
        lassign [lindex $grows $r] ga gb
        wire metal1 $xdummy $ga $xdummy $gb 0.23
        foreach gy [list $ga $gb] {
            wire metal1 [expr {$xdummy - 0.115}] $gy [expr {$cend - 0.2}] $gy 0.23
        }
    }

    # drain tracks beyond the right column
    set drainx {}
    set drainy {}
    for {set r 0} {$r < $rows} {incr r} {
        set letter [lindex $letters $r]
        if {$letter eq "D"} continue
        set net [lindex [dict get $groups $letter] 0]
        set xd [track drainx $net [expr {$cend + 1.5}] 1.0]
        set yy [lindex $ys $r]
        stub $cend $yy $xd
        via1 $xd $yy
        dict lappend drainy $net $yy
    }
    dict for {net yl} $drainy {
        set xd [dict get $drainx $net]
        set yl [lsort -real $yl]
        wire metal2 $xd [lindex $yl 0] $xd [lindex $yl end]
        drop $net $xd [lindex $yl end] m2
    }

    # node ties; the gap node is tied on the right column's first contact
    set nodecols [concat [lrange $lc 1 end-1] [lrange $rc 0 end-1]]
    dict for {letter spec} $groups {
        set offset [lindex $spec 3]
        if {$offset eq ""} continue
        foreach xc $nodecols {
            set xt [expr {$xc + $offset}]
            set yl {}
            for {set r 0} {$r < $rows} {incr r} {
                if {[lindex $letters $r] ne $letter} continue
                set yy [lindex $ys $r]
                stub $xc $yy $xt
                via1 $xt $yy
                lappend yl $yy
            }
            wire metal2 $xt [lindex $yl 0] $xt [lindex $yl end]
        }
    }

    # the gap: each row joins its two halves
    set xl [lindex $lc end]
    set xr0 [lindex $rc 0]
    for {set r 0} {$r < $rows} {incr r} {
        if {[lindex $letters $r] eq "D"} continue
        wire metal1 [expr {$xl - 0.115}] [lindex $ys $r] [expr {$xr0 + 0.115}] [lindex $ys $r] 0.3
    }

    set left [expr {[tcl::mathfunc::min {*}[dict values $gatex] {*}[dict values $sourcex] $c0] - 0.5}]
    set right [expr {[tcl::mathfunc::max {*}[dict values $drainx]] + 0.5}]
    return [dict create left $left right $right bottom [expr {[lindex $tapys 0] - 0.5}] \
                top [expr {[lindex $tapys end] + 1.1}]]
}

# SERIES STACK
# nf fingers in series on one gate net. The gate leaves from its upper contact row and
# the source and drain sideways, each on a drop unless its net is "". More generator
# parameters may follow.
proc fet {type w l nf x0 y snet gnet dnet args} {
    set half [expr {(($nf - 1) * ($l + 0.29) + $l + 0.58) / 2.0}]
    set dev [device $type [expr {$x0 + $half - 0.145}] $y w $w l $l nf $nf m 1 guard 0 {*}$args]
    set cols [dict get $dev cols]
    set yy [lindex [dict get $dev rows] 0]
    set c0 [lindex $cols 0]
    set cend [lindex $cols end]

    set gy [lindex [dict get $dev grows] end]
    wire metal1 [expr {$c0 + 0.165}] $gy [expr {$cend - 0.165}] $gy 0.23
    set xg [expr {$c0 + 0.145 + $l / 2.0}]
    wire metal1 $xg [expr {$gy - 0.05}] $xg [expr {$gy + 0.76}] 0.23
    drop $gnet $xg [expr {$gy + 0.6}]

    if {$snet ne ""} {
        stub $c0 $yy [expr {$c0 - 0.8}]
        drop $snet [expr {$c0 - 0.8}] $yy
    }
    if {$dnet ne ""} {
        stub $cend $yy [expr {$cend + 0.8}]
        drop $dnet [expr {$cend + 0.8}] $yy
    }
    return [dict create cols $cols row $yy right [expr {$cend + 1.5}] \
                bottom [expr {$yy - $w / 2.0}] top [expr {$gy + 0.76}]]
}

# The same with a substrate tie strip below, tied to supply
proc stack {type w l nf x0 y snet gnet dnet supply} {
    set dev [fet $type $w $l $nf $x0 $y $snet $gnet $dnet]
    set c0 [lindex [dict get $dev cols] 0]
    set cend [lindex [dict get $dev cols] end]
    set ytap [tap [expr {$c0 - 1.2}] [expr {$cend + 0.5}] [expr {[dict get $dev bottom] - 1.34}]]
    drop $supply [expr {$c0 - 0.8}] $ytap
    dict set dev tap $ytap
    return $dev
}

# DEVICES
# Reference diode units (A) and DAC reference units (B) in one array, ABBA
set array [mirror_array sky130_fd_pr__nfet_01v8 10 20 10 {D A | B B | A D} \
               {A {iref iref vss 1.0} B {ib_dac iref vss 2.0}} 5.0 2.0 5.0 vss]

# OTA bias stack beside the array, level with its upper rows, and the power-down
# switch beyond its drain, joined to it on metal 1
set yota [expr {[dict get $array top] - 12.0}]
set ota [stack sky130_fd_pr__nfet_01v8 9.5 20 2 [expr {[dict get $array right] + 3.0}] $yota vss iref "" vss]
set xswitch [expr {[lindex [dict get $ota cols] end] + 2.0}]
set switch [fet sky130_fd_pr__nfet_01v8 1 0.5 1 $xswitch $yota "" pdb ib_ota]
stub [lindex [dict get $ota cols] end] $yota $xswitch
tap [expr {$xswitch - 2.2}] [expr {$xswitch + 1.29}] [expr {[dict get $ota tap] - 0.3}]

# CHARGE BALANCE
# Below the stack, its gate drop on the stack's own gate drop
set xbalance [expr {[lindex [dict get $ota cols] 0] + 5.145}]
set balance [fet sky130_fd_pr__nfet_01v8 9.5 10 1 $xbalance [expr {$yota - 13.0}] pd iref pd]
set ystrip [tap [expr {$xbalance - 2.4}] [expr {$xbalance + 10.79}] [expr {[dict get $balance bottom] - 1.34}]]
drop vss [expr {$xbalance - 2.0}] $ystrip

# POWER-DOWN LOGIC
# The pd inverter and the ib_ota pull-up in one row below the stack, the NMOS on a
# substrate tie strip and both PMOS in one n-well over its own tie strip. Their drops
# rise past the stack right of its middle contact column, which a drop may reach.
set xlogic [expr {[lindex [dict get $ota cols] 0] + 22.0}]
set ylogic [expr {$yota - 10.0}]
set ystrip [expr {$ylogic - 0.21 - 1.34}]
fet sky130_fd_pr__nfet_01v8 0.42 1 1 $xlogic $ylogic vss pd pdb
tap [expr {$xlogic - 1.2}] [expr {$xlogic + 1.79}] $ystrip
drop vss [expr {$xlogic - 0.8}] [expr {$ystrip + 0.3}]
set xwell [expr {$xlogic + 4.0}]
fet sky130_fd_pr__pfet_01v8 0.42 1 1 $xwell $ylogic vdd pd pdb
set pullup [fet sky130_fd_pr__pfet_01v8 0.42 1 1 [expr {$xwell + 4.0}] $ylogic vdd pdb ib_ota]
tap [expr {$xwell - 1.2}] [expr {$xwell + 5.79}] $ystrip n
drop vdd [expr {$xwell - 0.8}] [expr {$ystrip + 0.3}]
rect nwell [expr {$xwell - 1.5}] [expr {$ystrip - 0.3}] [expr {$xwell + 6.1}] [dict get $pullup top]

# CHANNEL
# One metal-3 bus a net above the devices, bottom to top. vss lies between ib_dac and
# ib_ota, whose step at wake-up otherwise reaches the DAC's reference diode.
set order {iref ib_dac vss ib_ota pd pdb}
set ychannel [expr {[dict get $array top] + 1.5}]
set bus {}
set k 0
foreach net $order {
    dict set bus $net [expr {$ychannel + $k}]
    incr k
}
dict set bus vdd [expr {$ychannel + $k}]

# DROPS TO THE BUSES
set reach [drops_to_buses $drops $bus]

# PORTS
# Every port bus starts at the left edge, and vdd crosses the block. pdb is no port and
# starts at its first drop.
set xleft [dict get $array left]
set xright [dict get $switch right]
set ports {vdd vss iref ib_ota ib_dac pd}
dict lappend reach vdd $xright
dict for {net xs} $reach {
    set yb [dict get $bus $net]
    set xend [tcl::mathfunc::max {*}$xs]
    set xstart [expr {$net in $ports ? $xleft : [tcl::mathfunc::min {*}$xs] - 0.2}]
    wire metal3 $xstart $yb [expr {$xend + 0.2}] $yb 0.4
    if {$net in $ports} {
        box [g $xleft]um [g [expr {$yb - 0.15}]]um [g [expr {$xleft + 0.3}]]um [g [expr {$yb + 0.15}]]um
        label $net c metal3
    }
}

# CHECK AND WRITE
select top cell
drc check
drc catchup
puts "DRC [drc list count total]"
set bbox [box values]
puts "BBOX $bbox"
lassign $bbox x1 y1 x2 y2
puts [format "AREA %.1f x %.1f um = %.0f um2" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] \
          [expr {($x2 - $x1) * ($y2 - $y1) * 0.005 * 0.005}]]
save bias
cd $root
gds write build/layout/bias.gds
quit -noprompt
