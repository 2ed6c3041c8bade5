# Row placement and straight-strap wiring shared by the drawn blocks

# Each block sets row_limit, track_pitch, spine_pitch and well_gap. Packing is off
# unless a block asks for it.
set pack_tracks 0   ;# share a level between tracks whose spans do not overlap
set track_gap 0.4   ;# between packed tracks on one level (um)

proc grid {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc bbox_of {layer x1 y1 x2 y2} {
    select clear
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    select area $layer
    set found [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $found
}

# device cells, one per size
# Each cell is placed once in a scratch cell and flattened there, because select
# sees only the edit cell's own paint. Pins are kept relative to the placement point.
# A bare pfet or nfet is the 1.8 V lvt device; any other flavour is named in full
# (nfet_01v8, pfet_01v8_lvt).
proc device {type w l} {
    global cells pin
    if {$type in {pfet nfet}} {
        set type ${type}_01v8_lvt
    }
    set key "$type $w $l"
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf 1 m 1 guard 1 topc 0 botc 1]
    load probe_$cell
    box values 0 0 0 0
    getcell $cell
    set outline [lmap value [box values] {magic::i2u $value}]
    flatten flat_$cell
    load flat_$cell
    lassign $outline x1 y1 x2 y2
    set ring [bbox_of li $x1 $y1 $x2 $y2]
    set middle [expr {([lindex $ring 0] + [lindex $ring 2]) / 2.0}]
    set left [bbox_of m1 $x1 $y1 [expr {$middle - $l / 2.0}] $y2]
    set right [bbox_of m1 [expr {$middle + $l / 2.0}] $y1 $x2 $y2]
    set gate [bbox_of m1 [expr {$middle - $l / 2.0}] $y1 [expr {$middle + $l / 2.0}] $y2]
    set pin($cell) [list $outline $ring $left $right $gate]
    set cells($key) $cell
    return $cell
}

# groups: size entry, device, then drain gate source bulk of each device in one unit
# (% is the unit's index, for series nodes)
proc group {name entry type args} {
    global size unit
    lassign $size($entry) count w l
    set cell [device $type $w $l]
    set unit($name) {}
    for {set k 1} {$k <= $count} {incr k} {
        set item {}
        foreach nets $args {
            lappend item [list $cell {*}[string map [list % $k] $nets]]
        }
        lappend unit($name) $item
    }
}

# common centroid along a row
# Pairs of units go to mirrored places, taken round-robin over the groups with the
# order reversed each round (ABBA). Odd units are left together in the middle.
proc centroid {lists} {
    set front {}
    set back {}
    set middle {}
    set order {}
    for {set i 0} {$i < [llength $lists]} {incr i} {
        lappend order $i
    }
    set more 1
    while {$more} {
        set more 0
        foreach i $order {
            set items [lindex $lists $i]
            if {[llength $items] >= 2} {
                lappend front [lindex $items 0]
                lappend back [lindex $items 1]
                lset lists $i [lrange $items 2 end]
                set more 1
            }
        }
        set order [lreverse $order]
    }
    foreach items $lists {
        if {[llength $items]} {
            lappend middle [lindex $items 0]
        }
    }
    return [concat {*}[concat $front $middle [lreverse $back]]]
}

proc width_of {device} {
    global pin
    lassign [lindex $pin([lindex $device 0]) 0] x1 y1 x2 y2
    expr {$x2 - $x1}
}

# A dummy sits in its neighbour's well with every terminal on the well's net.
proc dummy {device} {
    set bulk [lindex $device 4]
    list [lindex $device 0] $bulk $bulk $bulk $bulk
}

# An array wraps into as many rows as row_limit needs. Each group is spread evenly
# over the rows, and each segment of a row is ordered on its own, with dummies at its ends.
proc array_rows {segments} {
    global unit row_limit
    set width 0.0
    foreach segment $segments {
        set devices {}
        foreach name $segment {
            foreach item $unit($name) {
                lappend devices {*}$item
            }
        }
        foreach device [concat [lrange $devices 0 0] $devices [lrange $devices end end]] {
            set width [expr {$width + [width_of $device]}]
        }
    }
    set count [expr {max(1, int(ceil($width / $row_limit)))}]
    set rows {}
    for {set r 0} {$r < $count} {incr r} {
        set row {}
        foreach segment $segments {
            set lists {}
            foreach name $segment {
                set total [llength $unit($name)]
                set first [expr {int(floor($r * $total / double($count) + 0.5))}]
                set next [expr {int(floor(($r + 1) * $total / double($count) + 0.5))}]
                lappend lists [lrange $unit($name) $first [expr {$next - 1}]]
            }
            set devices [centroid $lists]
            if {[llength $devices]} {
                lappend row [dummy [lindex $devices 0]] {*}$devices [dummy [lindex $devices end]]
            }
        }
        if {[llength $row]} {
            lappend rows $row
        }
    }
    return $rows
}

proc nets_of {row fields} {
    set nets {}
    foreach device $row {
        foreach field $fields {
            lappend nets [lindex $device $field]
        }
    }
    lsort -unique $nets
}

# Span on metal2 that a net's track takes in one channel, from its stubs to its spine
proc spans {row x fields} {
    global pin
    set found {}
    foreach device $row place $x {
        lassign $device cell drain gate source bulk
        lassign $pin($cell) outline ring left right poly
        set reach {}
        if {1 in $fields} {
            lappend reach [list $drain [expr {$place + [lindex $left 0]}] [expr {$place + [lindex $left 2]}]]
        }
        if {3 in $fields} {
            lappend reach [list $source [expr {$place + [lindex $right 0]}] [expr {$place + [lindex $right 2]}]]
        }
        if {4 in $fields} {
            lappend reach [list $bulk [expr {$place + [lindex $ring 0]}] [expr {$place + [lindex $ring 2]}]]
        }
        if {2 in $fields} {
            set gx [expr {$place + ([lindex $poly 0] + [lindex $poly 2]) / 2.0}]
            lappend reach [list $gate [expr {$gx - 0.115}] [expr {$gx + 0.115}]]
        }
        foreach item $reach {
            lassign $item net x1 x2
            if {[dict exists $found $net]} {
                lassign [dict get $found $net] low high
                set x1 [expr {min($x1, $low)}]
                set x2 [expr {max($x2, $high)}]
            }
            dict set found $net [list $x1 $x2]
        }
    }
    return $found
}

# Level of each net in one half of a channel. Unpacked, every net has a level of its
# own in name order; packed, a net takes the lowest level whose last span ends in time.
proc levels {spans spine} {
    global pack_tracks track_gap
    set level {}
    if {!$pack_tracks} {
        set k 0
        foreach net [lsort [dict keys $spans]] {
            dict set level $net $k
            incr k
        }
        return $level
    }
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {
        lassign [dict get $spans $net] x1 x2
        if {[dict exists $spine $net]} {
            set x2 [expr {max($x2, [dict get $spine $net])}]
        }
        list $net [expr {$x1 - 0.3}] [expr {$x2 + 0.3}]
    }]]
    set ends {}
    foreach item $order {
        lassign $item net x1 x2
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + $track_gap > $x1} {
            incr k
        }
        if {$k == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $k $x2
        }
        dict set level $net $k
    }
    return $level
}

# y of each track in one half of a channel, from y up; returns the y above the last level
proc place_tracks {level half y} {
    global track track_pitch
    set count 0
    dict for {net n} $level {
        set count [expr {max($count, $n + 1)}]
    }
    set heights {}
    for {set n 0} {$n < $count} {incr n} {
        lappend heights $y
        set y [expr {$y + $track_pitch}]
    }
    dict for {net n} $level {
        set track($half,$net) [lindex $heights $n]
    }
    return $y
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stub {key x1 x2 from} {
    global track taps
    set to $track($key)
    rect m1 $x1 [expr {min($from, $to)}] $x2 [expr {max($from, $to)}]
    set x [expr {($x1 + $x2) / 2.0}]
    via1 $x $to
    lappend taps($key) $x
}

# Place the rows, wire them and write the GDS. ports are in the schematic's order.
proc draw {name rows ports} {
    global pin well_gap track_pitch spine_pitch output track taps

    # x places: like neighbours share their guard ring side, rows centred on one axis
    set row_right 0.0
    set xs {}
    foreach row $rows {
        set places {}
        set previous {}
        foreach device $row {
            lassign $device cell drain gate source bulk
            lassign $pin($cell) outline ring
            if {$previous eq ""} {
                set x [expr {-[lindex $outline 0]}]
            } elseif {$cell eq [lindex $previous 0] && $bulk eq [lindex $previous 4]} {
                set x [expr {$x + [lindex $ring 2] - [lindex $ring 0] - 0.17}]
            } else {
                set edge [expr {$x + [lindex $pin([lindex $previous 0]) 0 2]}]
                set x [expr {$edge + $well_gap - [lindex $outline 0]}]
            }
            lappend places $x
            set previous $device
        }
        lappend widths [expr {$x + [lindex $outline 2]}]
        set row_right [expr {max($row_right, [lindex $widths end])}]
        lappend xs $places
    }
    set xs [lmap places $xs width $widths {
        lmap x $places {expr {$x + ($row_right - $width) / 2.0}}
    }]

    # spines on metal3 right of the rows, one for each net with more than one track
    # Channel k lies under row k. Its lower tracks take the drains, sources and wells of
    # row k-1, its upper tracks the gates of row k, so stubs from below and above never meet.
    set count [llength $rows]
    set uses {}
    for {set k 0} {$k <= $count} {incr k} {
        if {$k > 0} {
            foreach net [nets_of [lindex $rows [expr {$k - 1}]] {1 3 4}] {
                dict incr uses $net
            }
        }
        if {$k < $count} {
            foreach net [nets_of [lindex $rows $k] 2] {
                dict incr uses $net
            }
        }
    }
    set spine_x [expr {$row_right + 2.0}]
    set spine {}
    foreach net [lsort [dict keys $uses]] {
        if {[dict get $uses $net] > 1} {
            dict set spine $net $spine_x
            set spine_x [expr {$spine_x + $spine_pitch}]
        }
    }

    # channels and rows, bottom up
    set y 0.0
    for {set k 0} {$k <= $count} {incr k} {
        set start $y
        set y [expr {$y + 0.6}]
        if {$k > 0} {
            set below [expr {$k - 1}]
            set level [levels [spans [lindex $rows $below] [lindex $xs $below] {1 3 4}] $spine]
            set y [place_tracks $level $k,up $y]
            set y [expr {$y + 0.4}]
        }
        if {$k < $count} {
            set level [levels [spans [lindex $rows $k] [lindex $xs $k] {2}] $spine]
            set y [place_tracks $level $k,down $y]
        }
        set y [expr {max($y - $track_pitch + 0.6, $start + 2.0)}]
        if {$k < $count} {
            set bottom 1e9
            set top -1e9
            foreach device [lindex $rows $k] {
                lassign [lindex $pin([lindex $device 0]) 0] x1 y1 x2 y2
                set bottom [expr {min($bottom, $y1)}]
                set top [expr {max($top, $y2)}]
            }
            set row_y($k) [expr {$y - $bottom}]
            set y [expr {$row_y($k) + $top}]
        }
    }

    load $name

    # devices and stubs
    for {set k 0} {$k < $count} {incr k} {
        set above [expr {$k + 1}]
        set y $row_y($k)
        set corners {}
        foreach device [lindex $rows $k] x [lindex $xs $k] {
            lassign $device cell drain gate source bulk
            lassign $pin($cell) outline ring left right poly
            box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
            getcell $cell

            set middle [expr {$y + ([lindex $left 1] + [lindex $left 3]) / 2.0}]
            stub $above,up,$drain [expr {$x + [lindex $left 0]}] [expr {$x + [lindex $left 2]}] $middle
            stub $above,up,$source [expr {$x + [lindex $right 0]}] [expr {$x + [lindex $right 2]}] $middle
            set gx [expr {$x + ([lindex $poly 0] + [lindex $poly 2]) / 2.0}]
            set gy [expr {$y + ([lindex $poly 1] + [lindex $poly 3]) / 2.0}]
            stub $k,down,$gate [expr {$gx - 0.115}] [expr {$gx + 0.115}] $gy

            # well tie at both top corners of the guard ring, once where rings are shared
            set cy [expr {$y + [lindex $ring 3] - 0.085}]
            foreach cx [list [expr {$x + [lindex $ring 0] + 0.085}] [expr {$x + [lindex $ring 2] - 0.085}]] {
                set place [grid $cx]
                if {[lsearch $corners $place] >= 0} {
                    continue
                }
                lappend corners $place
                rect li [expr {$cx - 0.165}] [expr {$cy - 0.165}] [expr {$cx + 0.165}] [expr {$cy + 0.165}]
                rect m1 [expr {$cx - 0.115}] [expr {$cy - 0.145}] [expr {$cx + 0.115}] [expr {$cy + 0.145}]
                rect mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
                stub $above,up,$bulk [expr {$cx - 0.115}] [expr {$cx + 0.115}] $cy
            }
        }
    }

    # tracks on metal2, spines on metal3
    foreach key [array names taps] {
        set net [lindex [split $key ,] 2]
        set y $track($key)
        set x1 [tcl::mathfunc::min {*}$taps($key)]
        set x2 [tcl::mathfunc::max {*}$taps($key)]
        if {[dict exists $spine $net]} {
            set x [dict get $spine $net]
            set x2 [expr {max($x2, $x)}]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            lappend reach($net) $y
        }
        rect m2 [expr {$x1 - 0.3}] [expr {$y - 0.16}] [expr {$x2 + 0.3}] [expr {$y + 0.16}]
        set end($net) [list $x1 $y]
    }
    dict for {net x} $spine {
        set y1 [tcl::mathfunc::min {*}$reach($net)]
        set y2 [tcl::mathfunc::max {*}$reach($net)]
        rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.3}] [expr {$x + 0.2}] [expr {$y2 + 0.3}]
        set end($net) [list $x $y2]
    }

    # labels on every net, ports in the schematic's order
    foreach net [lsort [array names end]] {
        lassign $end($net) x y
        if {[dict exists $spine $net]} {
            set layer m3
        } else {
            set layer m2
        }
        box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
        label $net c $layer
        set index [lsearch $ports $net]
        if {$index >= 0} {
            port make [expr {$index + 1}]
        }
    }

    select top cell
    lassign [lmap value [box values] {magic::i2u $value}] x1 y1 x2 y2
    puts [format "$name: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    file mkdir [file dirname $output]
    gds write $output
}
