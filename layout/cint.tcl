# Magic batch script: draws cint and writes build/layout/cint.gds.
# Run from the project's root with the kit's sky130A.magicrc.

# HELPERS
# Every coordinate is in um, on the 5 nm grid.
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Places a generated cell with its own origin at (x, y).
proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Square contact of the given size with metal pads 0.1 um beyond it on both layers.
proc via {type lower upper x y size} {
    set h [expr {$size / 2.0}]
    set p [expr {$h + 0.1}]
    rect $lower [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $upper [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Stack from metal1 up to the named metal.
proc stack {x y top} {
    via via1 metal1 metal2 $x $y 0.4
    if {$top eq "metal2"} return
    via via2 metal2 metal3 $x $y 0.4
    if {$top eq "metal3"} return
    via via3 metal3 metal4 $x $y 0.4
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# DEVICES
# MIM unit as in the schematic. Its m3 bottom plate spans +-6.445 x +-5.715 um about the
# origin, the m4 top plate -6.05 to 4.59 x +-5.32 um, and the m4 strip on the bottom
# plate's contact 5.945 to 6.425 um.
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03 nx 1 ny 1]

# Reset switch. Gate contact at the bottom only, so the top of the device stays free for
# the substrate ring's metal. Terminals are metal1 strips at x = +-0.28 to +-0.51 um,
# y = -0.345 to 0.655 um; the gate pad is at y = -0.735 to -0.505 um.
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 \
    topc 0 botc 1 viagt 100]

load cint

# CAPACITOR ARRAY
# 3 x 3 units at a 15 um by 13.5 um pitch. The dummy is the lower right unit, with its
# plates shorted and tied to VSS.
set pitch_x 15.0
set pitch_y 13.5
proc unit_x {column} {return [expr {6.445 + $column * $::pitch_x}]}
proc unit_y {row} {return [expr {5.715 + $row * $::pitch_y}]}
set dummy {2 0}

for {set column 0} {$column < 3} {incr column} {
    for {set row 0} {$row < 3} {incr row} {
        place $unit [unit_x $column] [unit_y $row]
    }
}

# Bottom plates (VOUT): metal3 bridges along the rows and up the columns
foreach {column row} {0 0  0 1  0 2  1 1  1 2} {
    set x [expr {[unit_x $column] + 6.4}]
    set y [unit_y $row]
    rect metal3 $x [expr {$y - 2.0}] [expr {$x + $pitch_x - 12.8}] [expr {$y + 2.0}]
}
foreach {column row} {0 0  0 1  1 0  1 1  2 1} {
    set x [unit_x $column]
    set y [expr {[unit_y $row] + 5.7}]
    rect metal3 [expr {$x + 2.0}] $y [expr {$x + 5.0}] [expr {$y + $pitch_y - 11.4}]
}

# Top plates (WE): a metal4 strap up each column into the bus above the array
set bus_low 39.5
set bus_high 41.5
foreach {column first_row} {0 0  1 0  2 1} {
    set x [unit_x $column]
    rect metal4 [expr {$x - 2.23}] [unit_y $first_row] [expr {$x + 0.77}] $bus_high
}

# Dummy: top plate onto its own bottom-plate strip
set dummy_x [unit_x 2]
set dummy_y [unit_y 0]
rect metal4 [expr {$dummy_x + 4.0}] [expr {$dummy_y - 2.0}] [expr {$dummy_x + 6.2}] [expr {$dummy_y + 2.0}]

# RESET SWITCHES
# swe (WE to mid) and sout (mid to VOUT) share a row beside the top of the array, with
# the mid bridge between them. smid (mid to VREF) sits below and reaches the bridge with
# one vertical wire. Both driver lines leave to the right, away from WE.
set row_y 36.0
set terminal_y [expr {$row_y + 0.155}]
set swe_x 47.0
set sout_x 50.6
set mid_x 48.8
set smid_x 50.4
set smid_y 30.5
set smid_terminal_y [expr {$smid_y + 0.155}]
set right_edge 56.6

place $switch $swe_x $row_y
place $switch $sout_x $row_y
place $switch $smid_x $smid_y

# WE: bus, drop at the array's corner and a short metal1 stub into swe
set we_x 45.0
rect metal4 [expr {[unit_x 0] - 2.23}] $bus_low [expr {$we_x + 0.5}] $bus_high
rect metal4 [expr {$we_x - 0.5}] [expr {$terminal_y - 0.3}] [expr {$we_x + 0.5}] $bus_high
stack $we_x $terminal_y metal4
rect metal1 $we_x [expr {$row_y - 0.345}] [expr {$swe_x - 0.28}] [expr {$row_y + 0.655}]

# mid: bridge between swe and sout, then down to smid's left terminal
rect metal1 [expr {$swe_x + 0.28}] [expr {$row_y - 0.345}] [expr {$sout_x - 0.28}] [expr {$row_y + 0.655}]
rect metal1 [expr {$mid_x - 0.15}] [expr {$smid_y - 0.345}] [expr {$mid_x + 0.15}] [expr {$row_y + 0.655}]
rect metal1 [expr {$mid_x - 0.15}] [expr {$smid_y - 0.345}] [expr {$smid_x - 0.28}] [expr {$smid_y + 0.655}]

# VOUT: sout's right terminal up to metal3, down and back into the array between rows 1 and 2
set out_x 52.8
rect metal1 [expr {$sout_x + 0.28}] [expr {$row_y - 0.345}] $out_x [expr {$row_y + 0.655}]
stack $out_x $terminal_y metal3
rect metal3 [expr {$out_x - 0.3}] 25.5 [expr {$out_x + 0.3}] $terminal_y
rect metal3 [expr {[unit_x 2] + 2.0}] 25.5 [expr {$out_x + 0.3}] 26.5

# Gates: metal1 down out of each ring, then metal2 lines to the right edge
foreach {x y} [list $swe_x $row_y $sout_x $row_y $smid_x $smid_y] {
    rect metal1 [expr {$x - 0.23}] [expr {$y - 2.3}] [expr {$x + 0.23}] [expr {$y - 0.505}]
    via via1 metal1 metal2 $x [expr {$y - 2.0}] 0.26
}
rect metal2 [expr {$swe_x - 0.23}] [expr {$row_y - 2.2}] $right_edge [expr {$row_y - 1.8}]
rect metal2 [expr {$smid_x - 0.23}] [expr {$smid_y - 2.2}] $right_edge [expr {$smid_y - 1.8}]

# VREF: smid's right terminal
set vref_end 54.2
rect metal1 [expr {$smid_x + 0.28}] [expr {$smid_y - 0.345}] $vref_end [expr {$smid_y + 0.655}]

# VSS: the rings' top metal1, a line down the right side and the dummy's plates
set vss_x 55.0
rect metal1 [expr {$swe_x - 0.94}] [expr {$row_y + 1.015}] [expr {$vss_x + 0.4}] [expr {$row_y + 1.245}]
rect metal1 [expr {$smid_x + 0.9}] [expr {$smid_y + 1.015}] [expr {$vss_x + 0.4}] [expr {$smid_y + 1.245}]
rect metal1 $vss_x 5.0 [expr {$vss_x + 0.4}] [expr {$row_y + 1.245}]
set tie_x 43.8
rect metal1 $tie_x 5.0 [expr {$vss_x + 0.4}] 5.4
stack $tie_x 5.2 metal3
rect metal3 42.5 4.7 [expr {$tie_x + 0.3}] 5.7

# VDD: no device of the cell uses it; a labelled stub keeps the port
rect metal1 [expr {$right_edge - 0.6}] 39.5 $right_edge 41.5

# PORTS
port_label we metal4 20.0 $bus_low 21.0 $bus_high 1
port_label out metal3 45.0 25.5 46.0 26.5 2
port_label vref metal1 [expr {$vref_end - 0.5}] [expr {$smid_y - 0.345}] $vref_end [expr {$smid_y + 0.655}] 3
port_label rst metal2 [expr {$right_edge - 0.5}] [expr {$row_y - 2.2}] $right_edge [expr {$row_y - 1.8}] 4
port_label rstb metal2 [expr {$right_edge - 0.5}] [expr {$smid_y - 2.2}] $right_edge [expr {$smid_y - 1.8}] 5
port_label vdd metal1 [expr {$right_edge - 0.6}] 39.5 $right_edge 41.5 6
port_label vss metal1 $vss_x 10.0 [expr {$vss_x + 0.4}] 11.0 7

# CHECK AND WRITE
select top cell
drc catchup
set errors [drc list count total]
puts "cint: Magic DRC errors: $errors"
foreach {why boxes} [drc listall why] {
    foreach area $boxes {
        puts "cint: DRC $why at [lmap value $area {expr {$value * 0.005}}] um"
    }
}
file mkdir build/layout
gds write build/layout/cint.gds
quit -noprompt
