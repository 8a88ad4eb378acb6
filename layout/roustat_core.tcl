# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/roustat_core.tcl
# Reads the five blocks from build/layout/*.gds and writes build/layout/roustat_core.gds
# and build/layout/roustat_core.lef.

set root [pwd]
file delete -force build/layout/roustat_core_mag
file mkdir build/layout/roustat_core_mag
cd build/layout/roustat_core_mag

foreach block {dac bias ota cint comparator} {
    gds read [file join $root build layout $block.gds]
}

# HELPERS
# Coordinates are in the DAC's own frame. The shift puts the macro's lower left corner
# at the origin.
set shift_x 8.0
set shift_y 5.0

proc g {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [g [expr {$x1 + $::shift_x}]]um [g [expr {$y1 + $::shift_y}]]um \
        [g [expr {$x2 + $::shift_x}]]um [g [expr {$y2 + $::shift_y}]]um
    paint $layer
}

# Manhattan path through the given corners, square ends reaching width/2 past them
proc path {layer width points} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        if {$x1 != $x2 && $y1 != $y2} {error "path ($x1 $y1) ($x2 $y2) is not straight"}
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# on a kit cell's li1 pin, which is no wider than the cut at the buffer's output
proc mcon {x y} {
    square mcon $x $y 0.085
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.175}] [expr {$x + 0.145}] [expr {$y + 0.175}]
}

# A metal1 line no wider than the cut takes hx = 0.13 across it.
proc via1 {x y {hx 0.16}} {
    rect metal1 [expr {$x - $hx}] [expr {$y - 0.16}] [expr {$x + $hx}] [expr {$y + 0.16}]
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.185
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.3
    square metal4 $x $y 0.3
    square via3 $x $y 0.2
}

# Contacts between two metal levels (1 to 4) at one point
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via$level $x $y}
}

proc place {cell orient x y} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [g [expr {$x + $::shift_x}]]um [g [expr {$y + $::shift_y}]]um
}

# Pieces of one port share its index.
set port_index 0
proc pin {name layer x1 y1 x2 y2} {
    global port_index ports
    if {![info exists ports($name)]} {set ports($name) [incr port_index]}
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [g [expr {$x1 + $::shift_x}]]um [g [expr {$y1 + $::shift_y}]]um \
        [g [expr {$x2 + $::shift_x}]]um [g [expr {$y2 + $::shift_y}]]um
    paint $layer
    label $name c $layer
    port make $ports($name)
}

# WE and VOUT run on metal4 between VSS lines on both sides.
set signal_width 0.6
set shield_width 0.4
set shield_pitch 1.1

load roustat_core
tech unlock *
snap internal

# BOX AND RINGS
set box_x0 -8.0
set box_x1 933.0
set box_y0 -5.0
set box_y1 192.0
set ring_width 1.0
set ring_gap 0.5
# Both rings open at the top where WE and VOUT leave with their shields.
set gap_x0 683.0
set gap_x1 722.0

# BLOCKS
# The DAC is placed as drawn, the bias above its PMOS array with both left ends aligned.
# The OTA lies turned by 90 degrees with its inputs facing the DAC's switches, its
# inverting input straight above the DAC's WE strap. Cint is upside down, so that its
# WE bus faces the DAC and its bottom plates face the OTA. The comparator sits above Cint.
place dac 0 0.0 0.0
set bias_y 107.725
place bias 0 0.0 $bias_y
set ota_x 727.07
set ota_y 96.67
place ota 270 $ota_x $ota_y
set cint_x 750.5
set cint_y 107.5
place cint v $cint_x $cint_y
set comp_x 775.0
set comp_y 145.93
place comparator 270 $comp_x $comp_y

# KIT CELLS
# One row above the DAC's output end, taps at both ends. Order from west to east.
set row_x 858.0
set row_y 66.5
set row {
    tap  sky130_fd_sc_hd__tapvpwrvgnd_1 0.46
    rstb sky130_fd_sc_hd__inv_2 1.38
    rst  sky130_fd_sc_hd__buf_2 1.84
    comp sky130_fd_sc_hd__buf_2 1.84
    phi1 sky130_fd_sc_hd__buf_2 1.84
    pd   sky130_fd_sc_hd__buf_2 1.84
    src  sky130_fd_sc_hd__buf_2 1.84
    snk  sky130_fd_sc_hd__buf_2 1.84
    tap  sky130_fd_sc_hd__tapvpwrvgnd_1 0.46
}
set x $row_x
foreach {name cell width} $row {
    place $cell 0 $x $row_y
    if {$name ne "tap"} {
        # input and output contacts on the cell's li1 pins
        if {[string match *inv* $cell]} {
            dict set cell_in $name [list [expr {$x + 0.27}] [expr {$row_y + 1.2}]]
            dict set cell_out $name [list [expr {$x + 0.73}] [expr {$row_y + 1.9}]]
        } else {
            dict set cell_in $name [list [expr {$x + 0.26}] [expr {$row_y + 1.17}]]
            dict set cell_out $name [list [expr {$x + 1.19}] [expr {$row_y + 1.9}]]
        }
    }
    set x [expr {$x + $width}]
}
set row_x1 $x
dict for {name point} $cell_in {
    lassign $point px py
    mcon $px $py
    via1 $px $py
}
dict for {name point} $cell_out {
    lassign $point px py
    mcon $px $py
    via1 $px $py
}
proc in_x {name} {return [lindex [dict get $::cell_in $name] 0]}
proc out_x {name} {return [lindex [dict get $::cell_out $name] 0]}
proc in_y {name} {return [lindex [dict get $::cell_in $name] 1]}
proc out_y {name} {return [lindex [dict get $::cell_out $name] 1]}

# RINGS
proc ring {layer x0 y0 x1 y1 width gap0 gap1} {
    rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
    rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
    rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
    rect $layer $x0 [expr {$y1 - $width}] $gap0 $y1
    rect $layer $gap1 [expr {$y1 - $width}] $x1 $y1
}
set inset [expr {$ring_width + $ring_gap}]
set vss_ring [list $box_x0 $box_y0 $box_x1 $box_y1]
set vdd_ring [list [expr {$box_x0 + $inset}] [expr {$box_y0 + $inset}] \
                  [expr {$box_x1 - $inset}] [expr {$box_y1 - $inset}]]
# centre lines of the ring sides
set vss_west [expr {$box_x0 + $ring_width / 2.0}]
set vss_east [expr {$box_x1 - $ring_width / 2.0}]
set vss_south [expr {$box_y0 + $ring_width / 2.0}]
set vss_north [expr {$box_y1 - $ring_width / 2.0}]
set vdd_west [expr {$vss_west + $inset}]
set vdd_east [expr {$vss_east - $inset}]
set vdd_south [expr {$vss_south + $inset}]
set vdd_north [expr {$vss_north - $inset}]

# WE
set we_x 684.95
set we_y 67.0
set strap_y 64.48
set cint_bus_x [expr {$cint_x + 6.0}]
# trunk from the DAC's WE strap, branch under the OTA to Cint's WE bus
via3 $we_x $strap_y
path metal4 $signal_width [list $we_x $strap_y $we_x $we_y $cint_bus_x $we_y]
# The OTA's inverting input reaches the OTA's edge on metal2; it joins the branch here.
set ota_edge [expr {$ota_y - 27.605}]
path metal2 0.32 [list $we_x [expr {$ota_edge + 0.2}] $we_x $we_y]
stack $we_x $we_y 2 4
# The same metal2 line crosses the OTA and ends near its far side. WE leaves there
# for its pin, so that the OTA's own body separates the nets on its two sides.
set we_top [expr {$ota_y + 20.93}]
stack $we_x $we_top 2 4
path metal4 $signal_width [list $we_x $we_top $we_x [expr {$box_y1 - 0.3}]]
pin we metal4 [expr {$we_x - 0.3}] [expr {$box_y1 - 0.6}] [expr {$we_x + 0.3}] $box_y1

# WE shields
set we_west [expr {$we_x - $shield_pitch}]
set we_east [expr {$we_x + $shield_pitch}]
set branch_low [expr {$we_y - 1.7}]
set branch_high [expr {$we_y + 1.3}]
# The west shield of the trunk is tied to the ring round the OTA's west end, because WE
# and the OTA close every shorter way.
set tie_x 573.5
path metal4 $shield_width [list $we_west [expr {$strap_y - 0.4}] $we_west $branch_high $tie_x $branch_high $tie_x 91.6]
stack $tie_x 91.6 3 4
path metal3 $shield_width [list $tie_x 91.6 $tie_x 93.4]
stack $tie_x 93.4 3 4
path metal4 $shield_width [list $tie_x 93.4 $tie_x [expr {$vdd_north - 1.2}]]
stack $tie_x [expr {$vdd_north - 1.2}] 3 4
path metal3 $shield_width [list $tie_x [expr {$vdd_north - 1.2}] $tie_x $vss_north]
stack $tie_x $vss_north 3 4
# east of the trunk: lower shield under the branch and Cint's bus, upper shield to the gap
path metal4 $shield_width [list $we_east [expr {$strap_y - 0.4}] $we_east $branch_low [expr {$cint_x + 57.3}] $branch_low]
path metal4 $shield_width [list [expr {$we_x + 0.9}] $branch_high 747.4 $branch_high]
# spur to the pin
path metal4 $shield_width [list $we_west [expr {$we_top + 0.5}] $we_west [expr {$box_y1 - 0.2}]]
path metal4 $shield_width [list $we_east [expr {$we_top + 0.5}] $we_east [expr {$box_y1 - 0.2}]]
rect metal4 [expr {$gap_x0 - 0.2}] [expr {$box_y1 - $ring_width}] $we_west $box_y1

# VOUT
# from the east end of the OTA's output line, over the OTA to the comparator, with a
# drop through the gap into Cint's bottom plates
set vout_x 692.4
set vout_out_y [expr {$ota_y + 20.0}]
set vout_y 126.5
set gap_x 748.5
set cint_vout_y [expr {$cint_y - 19.0}]
set inp_x [expr {$comp_x - 7.5}]
set vout_pin_x 720.0
via3 $vout_x $vout_out_y
path metal4 $signal_width [list $vout_x $vout_out_y $vout_x $vout_y $inp_x $vout_y]
path metal4 $signal_width [list $gap_x $vout_y $gap_x $cint_vout_y]
via3 $gap_x $cint_vout_y
path metal3 $signal_width [list $gap_x $cint_vout_y [expr {$cint_x + 0.6}] $cint_vout_y]
# the comparator's input line, lengthened out of its bottom edge
path metal2 0.32 [list $inp_x [expr {$comp_y - 12.3}] $inp_x $vout_y]
stack $inp_x $vout_y 2 4
path metal4 $signal_width [list $vout_pin_x $vout_y $vout_pin_x [expr {$box_y1 - 0.3}]]
pin vout metal4 [expr {$vout_pin_x - 0.3}] [expr {$box_y1 - 0.6}] [expr {$vout_pin_x + 0.3}] $box_y1

# VOUT shields
set vout_low [expr {$vout_y - $shield_pitch}]
set vout_high [expr {$vout_y + $shield_pitch}]
set stub_west [expr {$vout_x - $shield_pitch}]
set stub_east [expr {$vout_x + $shield_pitch}]
set gap_west [expr {$gap_x - $shield_pitch}]
set gap_east [expr {$gap_x + $shield_pitch}]
set pin_west [expr {$vout_pin_x - $shield_pitch}]
set pin_east [expr {$vout_pin_x + $shield_pitch}]
set shield_end [expr {$inp_x - 1.0}]
path metal4 $shield_width [list $stub_west [expr {$vout_out_y + 0.6}] $stub_west $vout_high $pin_west $vout_high $pin_west [expr {$box_y1 - 0.2}]]
path metal4 $shield_width [list $pin_east [expr {$box_y1 - 0.2}] $pin_east $vout_high $shield_end $vout_high]
path metal4 $shield_width [list $stub_east [expr {$vout_out_y + 0.6}] $stub_east $vout_low $gap_west $vout_low $gap_west $branch_high]
path metal4 $shield_width [list $shield_end $vout_low $gap_east $vout_low $gap_east [expr {$cint_vout_y + 1.0}]]
rect metal4 $pin_east [expr {$box_y1 - $ring_width}] [expr {$gap_x1 + 0.2}] $box_y1
# WE's east spur shield and the VOUT shields west of VOUT's pin enclose no VSS between
# the two spurs, so they join along the top edge and are a second piece of the vss pin.
path metal4 $shield_width [list $we_east [expr {$box_y1 - 0.5}] $pin_west [expr {$box_y1 - 0.5}]]
pin vss metal4 700.0 [expr {$box_y1 - 0.7}] 705.0 $box_y1
# the shields east of the gap drop to the comparator's VSS line
path metal4 $shield_width [list $shield_end $vout_low [expr {$comp_x + 13.0}] $vout_low [expr {$comp_x + 13.0}] 123.0]
# the OTA's VSS end joins the gap's west shield
set ota_vss_x [expr {$ota_x + 19.12}]
stack $ota_vss_x 100.0 2 4
path metal4 $shield_width [list $ota_vss_x 100.0 $gap_west 100.0]
# WE under the OTA and VOUT over it both end on Cint, so the OTA's VSS end and the
# shields beside it lie in a region that they close. The only metal out of it is this
# VSS bridge on metal3 under the VOUT drop, to the shield east of the drop.
# It lies above Cint, clear of its capacitors' keep-out for unrelated metal3.
via3 $gap_west 116.0
path metal3 $shield_width [list $gap_west 116.0 $gap_east 116.0]
via3 $gap_east 116.0

# VREF
# The OTA's non-inverting input lies west of WE and the comparator and Cint east of it,
# so VREF is two labelled pieces that the level above joins.
set inp_ota_x [expr {$ota_x - 92.76}]
set inp_ota_y [expr {$ota_y + 23.43}]
stack $inp_ota_x $inp_ota_y 2 4
path metal4 0.4 [list $inp_ota_x $inp_ota_y $inp_ota_x [expr {$vdd_north - 1.2}]]
stack $inp_ota_x [expr {$vdd_north - 1.2}] 3 4
path metal3 0.4 [list $inp_ota_x [expr {$vdd_north - 1.2}] $inp_ota_x [expr {$box_y1 - 0.2}]]
pin vref metal3 [expr {$inp_ota_x - 0.2}] [expr {$box_y1 - 0.6}] [expr {$inp_ota_x + 0.2}] $box_y1
# Cint's VREF terminal lies between its RST and RSTB lines and rises past RSTB.
set vref_x 804.45
set vref_y 76.85
set vref_top 167.5
set inn_x [expr {$comp_x - 5.5}]
stack $vref_x $vref_y 1 4
path metal4 0.4 [list $vref_x $vref_y $vref_x $vref_top $inn_x $vref_top]
stack $inn_x $vref_top 2 4
path metal2 0.32 [list $inn_x [expr {$comp_y + 11.7}] $inn_x $vref_top]
set vref_pin_x 790.0
path metal4 0.4 [list $vref_pin_x $vref_top $vref_pin_x [expr {$vdd_north - 1.2}]]
stack $vref_pin_x [expr {$vdd_north - 1.2}] 3 4
path metal3 0.4 [list $vref_pin_x [expr {$vdd_north - 1.2}] $vref_pin_x [expr {$box_y1 - 0.2}]]
pin vref metal3 [expr {$vref_pin_x - 0.2}] [expr {$box_y1 - 0.6}] [expr {$vref_pin_x + 0.2}] $box_y1

# BIAS CURRENTS
# ib_dac: the bias's left end down to the DAC's left end, west of both blocks
set bracket_x -0.5
set dac_iref_y 37.0
set ib_dac_y [expr {$bias_y + 75.62}]
path metal3 0.4 [list 1.2 $dac_iref_y $bracket_x $dac_iref_y]
via3 $bracket_x $dac_iref_y
path metal4 0.4 [list $bracket_x $dac_iref_y $bracket_x $ib_dac_y]
via3 $bracket_x $ib_dac_y
path metal3 0.4 [list $bracket_x $ib_dac_y 3.0 $ib_dac_y]
# iref: the bias's reference input to its pin on the west edge, on metal2 under the rings
set iref_y [expr {$bias_y + 74.62}]
path metal3 0.4 [list 3.0 $iref_y -1.8 $iref_y]
via2 -1.8 $iref_y
path metal2 0.4 [list -1.8 $iref_y [expr {$box_x0 + 0.2}] $iref_y]
pin iref metal2 $box_x0 [expr {$iref_y - 0.2}] [expr {$box_x0 + 0.6}] [expr {$iref_y + 0.2}]
# ib_ota: the bias's right end to the OTA's west end
set ib_ota_y [expr {$bias_y + 77.62}]
set ib_x 470.0
set ota_ib_y [expr {$ota_y - 4.145}]
set ota_ib_x [expr {$ota_x - 150.27}]
path metal3 0.4 [list 466.0 $ib_ota_y $ib_x $ib_ota_y]
via3 $ib_x $ib_ota_y
path metal4 0.4 [list $ib_x $ib_ota_y $ib_x $ota_ib_y $ota_ib_x $ota_ib_y]
via3 $ota_ib_x $ota_ib_y

# DRIVE LINES
# SRC and SNK reach the DAC's switch buses from its output end, above a VSS plane that
# covers the bias drops there, and descend onto the buses' last drops.
set plane_x0 701.6
rect metal3 $plane_x0 38.7 922.195 45.2
set src_y 44.0
set snk_y 42.0
set src_x 924.5
set snk_x 925.9
set pd_x 927.3
set src_row_y 71.0
set snk_row_y 72.0
set pd_row_y 73.0
set src_bus_x 693.6
set snk_bus_x 698.4

# SRC DRIVE LINE
path metal2 0.26 [list [out_x src] [out_y src] [out_x src] $src_row_y]
stack [out_x src] $src_row_y 2 4
path metal4 0.4 [list [out_x src] $src_row_y $src_x $src_row_y $src_x $src_y $src_bus_x $src_y $src_bus_x 40.0]
via3 $src_bus_x 40.0

# SNK DRIVE LINE
path metal2 0.26 [list [out_x snk] [out_y snk] [out_x snk] $snk_row_y]
stack [out_x snk] $snk_row_y 2 4
path metal4 0.4 [list [out_x snk] $snk_row_y $snk_x $snk_row_y $snk_x $snk_y $snk_bus_x $snk_y $snk_bus_x 39.0]
via3 $snk_bus_x 39.0

# VSS line between SRC and DUMP over the DAC's VSS bus, on up the DAC's east edge
# between the drive lines and the DAC's vcn drop there
path metal4 0.4 [list 694.6 45.0 923.4 45.0 923.4 64.0]
foreach x {700.0 760.0 820.0 880.0 921.0} {via3 $x 45.0}

# DUMP
path metal4 0.4 [list 692.0 46.0 921.6 46.0]
via3 692.0 46.0
via3 921.6 46.0
path metal3 0.4 [list 921.6 46.0 [expr {$box_x1 - 0.2}] 46.0]
pin dump metal3 [expr {$box_x1 - 0.6}] 45.8 $box_x1 46.2

# PD
# pd runs down the east side, under the DAC and up the west side to the bias's pd bus,
# because the WE line and its pin close every way above the DAC.
set pd_south -1.0
set pd_west -3.5
set pd_bus_y [expr {$bias_y + 78.62}]
path metal2 0.26 [list [out_x pd] [out_y pd] [out_x pd] $pd_row_y]
stack [out_x pd] $pd_row_y 2 4
path metal4 0.4 [list [out_x pd] $pd_row_y $pd_x $pd_row_y $pd_x $pd_south $pd_west $pd_south \
    $pd_west $pd_bus_y 2.8 $pd_bus_y]
via3 2.8 $pd_bus_y
# VSS line between pd and the ib_dac line on the west side, tied to the DAC's VSS stub
path metal4 0.4 [list -2.0 1.0 -2.0 185.5]
via3 -2.0 45.0

# RST AND RSTB
set rst_y [expr {$cint_y - 34.0}]
set rstb_y [expr {$cint_y - 28.5}]
set cint_edge [expr {$cint_x + 56.6}]
set cint_turn [expr {$cint_edge + 1.2}]
path metal2 0.26 [list [out_x rst] [out_y rst] [out_x rst] $rst_y]
stack [out_x rst] $rst_y 2 4
path metal4 0.4 [list [out_x rst] $rst_y $cint_turn $rst_y]
stack $cint_turn $rst_y 2 4
path metal2 0.32 [list $cint_turn $rst_y [expr {$cint_edge - 0.3}] $rst_y]
path metal2 0.26 [list [out_x rstb] [out_y rstb] [out_x rstb] $rstb_y]
stack [out_x rstb] $rstb_y 2 4
path metal4 0.4 [list [out_x rstb] $rstb_y $cint_turn $rstb_y]
stack $cint_turn $rstb_y 2 4
path metal2 0.32 [list $cint_turn $rstb_y [expr {$cint_edge - 0.3}] $rstb_y]

# PHI1 to the comparator's clock, over its east side
set phi1_y 166.0
set clk_x [expr {$comp_x + 6.3}]
path metal2 0.26 [list [out_x phi1] [out_y phi1] [out_x phi1] $phi1_y]
via2 [out_x phi1] $phi1_y
path metal3 0.4 [list [out_x phi1] $phi1_y $clk_x $phi1_y]
via2 $clk_x $phi1_y
path metal2 0.32 [list $clk_x [expr {$comp_y + 12.3}] $clk_x $phi1_y]

# Q from the comparator to its buffer
set q_x [expr {$comp_x + 5.7}]
set q_y 121.0
path metal2 0.32 [list $q_x [expr {$comp_y - 12.3}] $q_x $q_y]
via2 $q_x $q_y
path metal3 0.4 [list $q_x $q_y [in_x comp] $q_y]
via2 [in_x comp] $q_y
path metal2 0.26 [list [in_x comp] $q_y [in_x comp] [in_y comp]]

# PINS OF THE KIT CELLS
# one metal3 line a pin from the east edge, metal2 down to each input
set pin_lines {pd 75.0 src 76.0 rst 77.0 snk 78.0 phi1 79.0}
foreach {name y} $pin_lines {
    set cells [expr {$name eq "rst" ? {rst rstb} : $name}]
    set xs {}
    foreach cell $cells {
        path metal2 0.26 [list [in_x $cell] [in_y $cell] [in_x $cell] $y]
        via2 [in_x $cell] $y
        lappend xs [in_x $cell]
    }
    path metal3 0.4 [list [tcl::mathfunc::min {*}$xs] $y [expr {$box_x1 - 0.2}] $y]
    pin $name metal3 [expr {$box_x1 - 0.6}] [expr {$y - 0.2}] $box_x1 [expr {$y + 0.2}]
}
set comp_pin_y 80.0
path metal2 0.26 [list [out_x comp] [out_y comp] [out_x comp] $comp_pin_y]
via2 [out_x comp] $comp_pin_y
path metal3 0.4 [list [out_x comp] $comp_pin_y [expr {$box_x1 - 0.2}] $comp_pin_y]
pin comp metal3 [expr {$box_x1 - 0.6}] [expr {$comp_pin_y - 0.2}] $box_x1 [expr {$comp_pin_y + 0.2}]

# SUPPLIES
# kit row rails to the east side of the rings
set vgnd_y $row_y
set vpwr_y [expr {$row_y + 2.72}]
rect metal1 $row_x1 [expr {$vgnd_y - 0.24}] $vss_east [expr {$vgnd_y + 0.24}]
rect metal1 $row_x1 [expr {$vpwr_y - 0.24}] $vdd_east [expr {$vpwr_y + 0.24}]
stack $vss_east $vgnd_y 1 4
stack $vdd_east $vpwr_y 1 4
# Cint's VDD stub and VSS line to the row's rails
rect metal1 [expr {$cint_edge - 0.6}] [expr {$row_y + 0.7}] 857.5 [expr {$row_y + 1.3}]
rect metal1 856.5 [expr {$row_y + 0.7}] 857.5 [expr {$vpwr_y + 0.24}]
rect metal1 856.5 [expr {$vpwr_y - 0.24}] [expr {$row_x + 0.2}] [expr {$vpwr_y + 0.24}]
set cint_vss_x [expr {$cint_x + 55.2}]
via1 $cint_vss_x 71.0
path metal2 0.32 [list $cint_vss_x 71.0 855.9 71.0 855.9 $vgnd_y]
via1 855.9 $vgnd_y
rect metal1 855.74 [expr {$vgnd_y - 0.24}] [expr {$row_x + 0.2}] [expr {$vgnd_y + 0.24}]
# the lower WE shield to Cint's VSS line
stack $cint_vss_x 72.0 1 4
path metal4 $shield_width [list [expr {$cint_x + 57.3}] $branch_low [expr {$cint_x + 57.3}] 72.0 $cint_vss_x 72.0]
# comparator supplies, out of its bottom edge and clear of its MIM capacitors before
# they turn on metal3: VSS lengthens its tap strip, VDD leaves its strip on metal2 because
# another metal1 line passes the strip's end
set comp_vdd_x [expr {$comp_x - 2.9}]
set comp_vss_x [expr {$comp_x + 13.0}]
set comp_vdd_y 125.0
set comp_vss_y 123.0
via1 $comp_vdd_x [expr {$comp_y - 8.9}] 0.13
path metal2 0.32 [list $comp_vdd_x [expr {$comp_y - 8.9}] $comp_vdd_x $comp_vdd_y]
via2 $comp_vdd_x $comp_vdd_y
path metal3 0.4 [list $comp_vdd_x $comp_vdd_y $vdd_east $comp_vdd_y]
via3 $vdd_east $comp_vdd_y
rect metal1 [expr {$comp_vss_x - 0.145}] $comp_vss_y [expr {$comp_vss_x + 0.145}] [expr {$comp_y - 11.0}]
stack $comp_vss_x $comp_vss_y 1 4
path metal3 0.4 [list $comp_vss_x $comp_vss_y $vss_east $comp_vss_y]
via3 $vss_east $comp_vss_y
# OTA's VDD line at its west end to the ring above
set ota_vdd_x [expr {$ota_x - 150.08}]
stack $ota_vdd_x 118.0 2 4
path metal4 0.4 [list $ota_vdd_x 118.0 $ota_vdd_x $vdd_north]
# DAC and bias supplies at their left ends
foreach {y net} [list 38.0 vdd 45.0 vss [expr {$bias_y + 76.62}] vss [expr {$bias_y + 80.62}] vdd] {
    set ring_x [set ${net}_west]
    path metal3 0.4 [list 3.0 $y $ring_x $y]
    via3 $ring_x $y
}
# pins of the supplies on the west edge
pin vss metal4 $box_x0 20.0 [expr {$box_x0 + $ring_width}] 21.0
via3 $vdd_west 25.0
path metal3 0.4 [list $vdd_west 25.0 [expr {$box_x0 + 0.2}] 25.0]
pin vdd metal3 $box_x0 24.8 [expr {$box_x0 + 0.6}] 25.2

ring metal4 {*}$vss_ring $ring_width [expr {$gap_x0 - 0.2}] [expr {$gap_x1 + 0.2}]
ring metal4 {*}$vdd_ring $ring_width [expr {$gap_x0 - 0.6}] [expr {$gap_x1 + 0.6}]

# CHECK AND WRITE
source [file join $root layout check.tcl]
report_drc
save roustat_core
cd $root
gds write build/layout/roustat_core.gds
lef write build/layout/roustat_core.lef -hide
quit -noprompt
