# khub_gm transconductor, drawn from the kit's device generators

# unit count, W and L (um) of each group, per side where the schematic has two
set size(MBD)  {4  0.42 20}  ;# bias diode
set size(MBP)  {24 0.42 20}  ;# follower bias
set size(MM)   {1  20   12}  ;# division
set size(M1)   {12 20   12}  ;# unit path
set size(MN)   {1  20   12}  ;# cancellation
set size(MR)   {6  0.42 20}  ;# MR series pairs
set size(MRR)  {3  0.42 20}  ;# replica series pairs
set size(MD)   {4  16   16}  ;# mirror diode
set size(MDC)  {4  16   0.5} ;# its self-cascode
set size(MO)   {4  16   16}  ;# mirror output
set size(MOC)  {4  16   0.5} ;# its cascode
set size(MS)   {22 0.42 20}  ;# output source
set size(MSC)  {2  6    0.5} ;# its self-cascode
set size(MK)   {2  0.42 16}  ;# CMFB sink
set size(MKC)  {2  1    0.5} ;# its cascode
set size(MT)   {8  0.42 20}  ;# CMFB tail
set size(MC)   {9  16   4}   ;# CMFB pair, output side
set size(MCR)  {1  16   4}   ;# CMFB pair, reference side
set size(MCD)  {1  0.42 16}  ;# cmo diode
set size(MCDC) {1  1    0.5} ;# its cascode
set size(MF)   {1  4    1}   ;# level-shift follower
set size(MFS)  {8  0.42 16}  ;# its sink
set size(MFD)  {1  0.42 16}  ;# sink diode
set size(MBF)  {1  0.42 20}  ;# sink bias
set size(MCF)  {2  20   12}  ;# pin capacitor

# floorplan (um)
set row_limit 240   ;# an array wraps into more rows past this width
set track_pitch 0.7 ;# metal2 tracks in a channel
set spine_pitch 1.0 ;# metal3 spines right of the rows
set well_gap 1.4    ;# between neighbours that cannot share a guard ring

set output build/layout/khub_gm.gds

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
proc device {type w l} {
    global cells pin
    set key "$type $w $l"
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8_lvt \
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
# (% is the unit's index, for the series nodes of MR)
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

group MBD  MBD  pfet {ibias ibias vdd vdd}
group MBPp MBP  pfet {sp ibias vdd vdd}
group MBPn MBP  pfet {sn ibias vdd vdd}
group MSp  MS   pfet {ysp ibias vdd vdd}
group MSn  MS   pfet {ysn ibias vdd vdd}
group MSCp MSC  pfet {outp ibias ysp vdd}
group MSCn MSC  pfet {outn ibias ysn vdd}
group MBF  MBF  pfet {fb ibias vdd vdd}
group MCF  MCF  pfet {vdd itune vdd vdd}
group MTp  MT   pfet {tp ibias vdd vdd}
group MTn  MT   pfet {tn ibias vdd vdd}
group MMp  MM   pfet {vss inp sp sp}
group MMn  MM   pfet {vss inn sn sn}
group M1p  M1   pfet {ma inp sp sp}
group M1n  M1   pfet {mb inn sn sn}
group MNp  MN   pfet {mb inp sp sp}
group MNn  MN   pfet {ma inn sn sn}
group MRp  MR   pfet {rp% g sp mid} {mid g rp% mid}
group MRn  MR   pfet {rn% g sn mid} {mid g rn% mid}
group MRR  MRR  pfet {rr% g mid mid} {itune g rr% mid}
group MCp  MC   pfet {vss outp tp tp}
group MCRp MCR  pfet {cmo vcm tp tp}
group MCn  MC   pfet {vss outn tn tn}
group MCRn MCR  pfet {cmo vcm tn tn}
group MDp  MD   nfet {ydp ma vss vss}
group MOp  MO   nfet {yop ma vss vss}
group MDn  MD   nfet {ydn mb vss vss}
group MOn  MO   nfet {yon mb vss vss}
group MDCp MDC  nfet {ma ma ydp vss}
group MOCp MOC  nfet {outp ma yop vss}
group MDCn MDC  nfet {mb mb ydn vss}
group MOCn MOC  nfet {outn mb yon vss}
group MKp  MK   nfet {ykp cmc vss vss}
group MKn  MK   nfet {ykn cmc vss vss}
group MCD  MCD  nfet {ycd cmo vss vss}
group MKCp MKC  nfet {outp cmc ykp vss}
group MKCn MKC  nfet {outn cmc ykn vss}
group MCDC MCDC nfet {cmo cmo ycd vss}
group MF   MF   nfet {vdd itune g vss}
group MFS  MFS  nfet {g fb vss vss}
group MFD  MFD  nfet {fb fb vss vss}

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

# floorplan, bottom up
set rows {}
# sinks: p and n mirrored about the cmo diode and the level-shift sink
lappend rows {*}[array_rows {{MKp MFS MCD MFD MKn}}]
# sink cascodes and the level-shift follower
lappend rows {*}[array_rows {{MKCp MCDC MF MKCn}}]
# mirrors: diodes and outputs interdigitated, mirrored about the centre
lappend rows {*}[array_rows {{MDp MOp MOn MDn}}]
# mirror cascodes: same order as the mirrors
lappend rows {*}[array_rows {{MDCp MOCp MOCn MDCn}}]
# CMFB pairs: AABAA, each pair in its own well
lappend rows {*}[array_rows {{MCp MCRp} {MCn MCRn}}]
# MR: p and n series pairs mirrored about the replica pairs
lappend rows {*}[array_rows {{MRp MRR MRn}}]
# followers: ABBA across the two wells
lappend rows {*}[array_rows {{MMp MMn M1n M1p MNp MNn}}]
# bias array: each group mirrored about the centre
lappend rows {*}[array_rows {{MBPp MSp MTp MBD MBF MTn MSn MBPn}}]
# output source cascodes about the pin capacitor
lappend rows {*}[array_rows {{MSCp MCF MSCn}}]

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

# channels and rows, bottom up
# Channel k lies under row k. Its lower tracks take the drains, sources and wells of
# row k-1, its upper tracks the gates of row k, so stubs from below and above never meet.
proc nets_of {row fields} {
    set nets {}
    foreach device $row {
        foreach field $fields {
            lappend nets [lindex $device $field]
        }
    }
    lsort -unique $nets
}

set y 0.0
set count [llength $rows]
for {set k 0} {$k <= $count} {incr k} {
    set start $y
    set y [expr {$y + 0.6}]
    if {$k > 0} {
        foreach net [nets_of [lindex $rows [expr {$k - 1}]] {1 3 4}] {
            set track($k,up,$net) $y
            lappend tracks($net) "$k,up"
            set y [expr {$y + $track_pitch}]
        }
        set y [expr {$y + 0.4}]
    }
    if {$k < $count} {
        foreach net [nets_of [lindex $rows $k] 2] {
            set track($k,down,$net) $y
            lappend tracks($net) "$k,down"
            set y [expr {$y + $track_pitch}]
        }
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

# spines on metal3 right of the rows, one for each net with more than one track
set spine_x [expr {$row_right + 2.0}]
foreach net [lsort [array names tracks]] {
    if {[llength $tracks($net)] > 1} {
        set spine($net) $spine_x
        set spine_x [expr {$spine_x + $spine_pitch}]
    }
}

load khub_gm

# devices and stubs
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
    if {[info exists spine($net)]} {
        set x2 [expr {max($x2, $spine($net))}]
        rect via2 [expr {$spine($net) - 0.14}] [expr {$y - 0.14}] [expr {$spine($net) + 0.14}] [expr {$y + 0.14}]
        lappend reach($net) $y
    }
    rect m2 [expr {$x1 - 0.3}] [expr {$y - 0.16}] [expr {$x2 + 0.3}] [expr {$y + 0.16}]
    set end($net) [list $x1 $y]
}
foreach net [array names spine] {
    set y1 [tcl::mathfunc::min {*}$reach($net)]
    set y2 [tcl::mathfunc::max {*}$reach($net)]
    rect m3 [expr {$spine($net) - 0.2}] [expr {$y1 - 0.3}] [expr {$spine($net) + 0.2}] [expr {$y2 + 0.3}]
    set end($net) [list $spine($net) $y2]
}

# labels on every net, ports in the schematic's order
set ports {vdd vss inp inn outp outn vcm ibias itune cmo cmc}
foreach net [lsort [array names end]] {
    lassign $end($net) x y
    if {[info exists spine($net)]} {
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
puts [format "khub_gm: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
file mkdir [file dirname $output]
gds write $output
quit -noprompt
