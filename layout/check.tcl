# Magic's DRC count and every error of the top cell, then its box in um
proc report_drc {} {
    select top cell
    drc check
    drc catchup
    puts "DRC [drc list count total]"
    foreach {why boxes} [drc listall why] {
        foreach area $boxes {
            puts "DRC $why at [lmap value $area {format %.3f [expr {$value * 0.005}]}]"
        }
    }
    puts "BBOX [lmap value [box values] {format %.3f [expr {$value * 0.005}]}]"
}
