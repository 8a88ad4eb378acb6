proc fail {message} {
    puts stderr "merge_extracted: $message"
    exit 1
}

if {[llength $argv] < 3} {
    fail "usage: tclsh scripts/merge_extracted.tcl INPUT OUTPUT SUPPLY ..."
}
set supplies [lassign $argv input output]

proc number {value} {
    return [format %.8g $value]
}

# A SPICE number, which Magic writes with a scale suffix above 1000 (1.00742k),
# or "" if it is none.
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]} {
        return ""
    }
    if {$suffix eq ""} {
        return $mantissa
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# READ
if {[catch {open $input r} handle]} {
    fail "cannot read $input"
}
set text [read $handle]
close $handle

# join continuation lines, keeping the number of the line they continue
set lines {}
set count 0
foreach raw [split $text \n] {
    incr count
    set line [string trim $raw]
    if {[string index $line 0] eq "+"} {
        set last [lindex $lines end 1]
        if {$last eq "" || [string index $last 0] eq "*"} {
            fail "line $count: continuation of nothing that can continue: $line"
        }
        lset lines end 1 "$last [string trim [string range $line 1 end]]"
        continue
    }
    lappend lines [list $count $line]
}

# PARSE
set state before
set comments {}
set header ""
set ending ""
set devices {}
set capacitors {}
set passives {}
set required {w l ad as pd ps}

# TWO-TERMINAL KIT DEVICES
# The MIM capacitors and the diodes pass through as drawn. Each model names the parameters
# it takes and, after them, those it needs.
set twoterminal {
    {^sky130_fd_pr__cap_mim_m3_[12]$} {w l m mult} {w l}
    {^sky130_fd_pr__diode_\w+$} {area pj m mult} {area}
}
foreach entry $lines {
    lassign $entry count line
    set tokens [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $tokens 0]]

    if {$line eq ""} continue
    if {[string index $line 0] eq "*"} {
        lappend comments $line
        continue
    }

    if {$first eq ".subckt"} {
        if {$state ne "before" || [llength $tokens] < 3} {
            fail "line $count: unexpected subcircuit header: $line"
        }
        set header $line
        set state inside
        continue
    }
    if {$first eq ".ends"} {
        if {$state ne "inside" || [llength $tokens] > 2} {
            fail "line $count: unexpected end of subcircuit: $line"
        }
        set ending $line
        set state after
        continue
    }
    if {$state ne "inside"} {
        fail "line $count: outside the subcircuit: $line"
    }

    switch -regexp -- $first {
        {^x} {
            set keys ""
            foreach {pattern allowed needed} $twoterminal {
                if {[regexp $pattern [lindex $tokens 3]]} {
                    set keys $allowed
                    set wanted $needed
                }
            }
            if {$keys ne ""} {
                lassign $tokens name plus minus model
                if {[string first = $plus] >= 0 || [string first = $minus] >= 0} {
                    fail "line $count: a two-terminal device needs two nets: $line"
                }
                set seen {}
                foreach pair [lrange $tokens 4 end] {
                    if {![regexp {^(\w+)=(\S+)$} $pair -> key value]
                            || [set key [string tolower $key]] ni $keys
                            || $key in $seen
                            || [spice_number $value] eq ""} {
                        fail "line $count: parameter '$pair' not understood: $line"
                    }
                    lappend seen $key
                }
                foreach key $wanted {
                    if {$key ni $seen} {
                        fail "line $count: no $key given: $line"
                    }
                }
                lappend passives [list $plus $minus $line]
                continue
            }
            if {[llength $tokens] < 6} {
                fail "line $count: too few fields for a transistor: $line"
            }
            lassign $tokens name d g s b model
            foreach net [list $d $g $s $b] {
                if {[string first = $net] >= 0} {
                    fail "line $count: a transistor needs four nets: $line"
                }
            }
            if {![regexp {^sky130_fd_pr__[np]fet_\w+$} $model]} {
                fail "line $count: not a kit transistor: $line"
            }
            set device [dict create name $name d $d g $g s $s b $b model $model]
            foreach pair [lrange $tokens 6 end] {
                if {![regexp {^(\w+)=(\S+)$} $pair -> key value]
                        || [set key [string tolower $key]] ni $required
                        || [dict exists $device $key]
                        || [set value [spice_number $value]] eq ""} {
                    fail "line $count: parameter '$pair' not understood: $line"
                }
                dict set device $key $value
            }
            foreach key $required {
                if {![dict exists $device $key]} {
                    fail "line $count: no $key given: $line"
                }
            }
            lappend devices $device
        }
        {^c} {
            if {[llength $tokens] != 4
                    || ![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(f|p)?$} [lindex $tokens 3]]} {
                fail "line $count: capacitor not understood: $line"
            }
            lappend capacitors $line
        }
        default {
            fail "line $count: not understood: $line"
        }
    }
}
if {$state ne "after"} {
    fail "$input holds no complete subcircuit"
}
if {![llength $devices]} {
    fail "$input holds no transistor"
}

# DUMMIES
# Only a device whose every terminal is on a supply goes: one with all four on one supply
# net, or one tied off with drain and source on the same supply. It carries no signal
# current and only loads the supplies. A shorted device on a signal net stays, so that
# LVS still sees it, and so does a device tied off between two signal nets.
set kept {}
set dropped [dict create one 0 tied 0]
foreach device $devices {
    dict with device {
        set onsupplies [expr {$d in $supplies && $g in $supplies && $s in $supplies && $b in $supplies}]
        if {$onsupplies && $d eq $g && $g eq $s && $s eq $b} {
            dict incr dropped one
            continue
        }
        if {$onsupplies && $d eq $s} {
            dict incr dropped tied
            continue
        }
    }
    lappend kept $device
}

# A MIM unit or diode with both terminals on one supply net is a dummy. One between two
# supplies is a decoupling capacitor and stays, as does one shorted on a signal net.
set passed {}
set shorted 0
foreach passive $passives {
    lassign $passive plus minus line
    if {$plus eq $minus && $plus in $supplies} {
        incr shorted
        continue
    }
    lappend passed $line
}

# PARALLEL FINGERS
# Drain and source may be written either way round, so the key takes them in order of
# name and a finger written the other way gives its drain area to the group's source.
# ngspice multiplies a device's junction areas by m, so the group carries the mean.
set groups [dict create]
foreach device $kept {
    dict with device {
        set key [list $model [number $w] [number $l] $g $b [lsort [list $d $s]]]
    }
    if {![dict exists $groups $key]} {
        dict set groups $key [dict merge $device {n 0 sum_ad 0 sum_as 0 sum_pd 0 sum_ps 0}]
    }
    set group [dict get $groups $key]
    if {[dict get $device d] eq [dict get $group d]} {
        set pairs {ad ad as as pd pd ps ps}
    } else {
        set pairs {ad as as ad pd ps ps pd}
    }
    foreach {to from} $pairs {
        dict set group sum_$to [expr {[dict get $group sum_$to] + [dict get $device $from]}]
    }
    dict incr group n
    dict set groups $key $group
}

# WRITE
set body {}
set merged 0
set multiple 0
dict for {key group} $groups {
    dict with group {
        set row "$name $d $g $s $b $model w=$w l=$l"
        foreach area {ad as pd ps} {
            append row " $area=[number [expr {[set sum_$area] / double($n)}]]"
        }
        if {$n > 1} {
            append row " m=$n mult=$n"
            incr merged $n
            incr multiple
        }
    }
    lappend body $row
}

set dummies [expr {[dict get $dropped one] + [dict get $dropped tied]}]
set result [list \
    "* Generated by scripts/merge_extracted.tcl from $input. Do not edit." \
    "* Dropped $dummies dummies: [dict get $dropped one] with every terminal on one supply,\
[dict get $dropped tied] with gate, drain, source and body on supplies ([join $supplies {, }])." \
    "* Merged $merged parallel fingers into $multiple\
devices with m and mult. [dict size $groups] of [llength $devices] devices remain,\
with all [llength $capacitors] capacitors." \
    "* Kept [llength $passed] of [llength $passives] two-terminal kit devices as drawn,\
dropping $shorted with both terminals on one supply." \
    {*}$comments $header {*}$body {*}$passed {*}$capacitors $ending]

set temporary $output.tmp
if {[catch {
    set handle [open $temporary w]
    puts $handle [join $result \n]
    close $handle
    file rename -force $temporary $output
} message]} {
    file delete -force $temporary
    fail "cannot write $output: $message"
}
