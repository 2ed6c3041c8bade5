# khub_cap MIM array, drawn from the kit's unit capacitor
source [file join [file dirname [info script]] common.tcl]

# unit map, top row first, from scripts/cap_map.py
# A, B: C1 halves; C, D: C2 halves; P, N: node-1 compensation; X: dummy
set map {
    D N C D B D C D C B D C A P D
    B C A C A N D C D P B A C D C
    A D C D N A C D C D P D A C B
    D C N C B C A B D C D C P B D
    C D C D C D B X A D C D C D C
    D B P C D C D A B C B C N C D
    B C A D P D C D C A N D C D A
    C D C A B P D C D N A C A C B
    D P A C D B C D C D B D C N D
}

# top and bottom plate of each letter
set plates(A) {n1p n1n}
set plates(B) {n1n n1p}
set plates(C) {outp outn}
set plates(D) {outn outp}
set plates(P) {n1p vss}
set plates(N) {n1n vss}
set plates(X) {vss vss}

# unit count of each letter in cells/khub_cap.spice
array set expected {A 17 B 17 C 42 D 42 P 8 N 8}

# floorplan (um)
set unit_side 26.85
set column_pitch 30.0 ;# plate gap 1.29, over the 1.14 that capm.11 needs
set channel 7.0       ;# between plate rows, for the five tracks
set track_pitch 1.0   ;# metal2 tracks in a channel
set track_width 0.5
set clearance 1.5     ;# plate edge to the nearest track centre
set spine_pitch 3.0   ;# metal3 spines right of the array
set spine_width 2.0
set bottom_tap 4.0    ;# bottom-plate stub, from the unit's left edge
set contact_cover 10  ;# share (%) of the top plate under the metal4 contact strip

set output build/layout/khub_cap.gds

# nets from the bottom track of a channel up; the pairs never sit side by side
set nets {n1p outp vss outn n1n}
set ports {n1p n1n outp outn vss}

# map to rows of letters, bottom row first, with the dummy ring around it
set inner [lreverse [lmap line [split [string trim $map] \n] {string trim $line}]]
set width [llength [lindex $inner 0]]
set ring [lrepeat [expr {$width + 2}] X]
set rows [list $ring]
foreach line $inner {
    if {[llength $line] != $width} {
        error "map row '$line' is not $width units wide"
    }
    lappend rows [list X {*}$line X]
}
lappend rows $ring

# Counts and centroids are checked here, because the map is pasted in by hand.
set middle_row [expr {([llength $rows] - 1) / 2.0}]
set middle_column [expr {($width + 1) / 2.0}]
foreach letter [array names expected] {
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set line [lindex $rows $r]
        for {set c 0} {$c < [llength $line]} {incr c} {
            if {[lindex $line $c] eq $letter} {
                incr count
                set sum_x [expr {$sum_x + $c - $middle_column}]
                set sum_y [expr {$sum_y + $r - $middle_row}]
            }
        }
    }
    if {$count != $expected($letter)} {
        error "map holds $count units of $letter, the schematic $expected($letter)"
    }
    if {abs($sum_x) > 1e-9 || abs($sum_y) > 1e-9} {
        error "units of $letter are not centred on the array"
    }
}

# unit cell and its plates, relative to its lower left corner
# The cell is flattened in a scratch cell, because select sees only the edit cell's own paint.
# A narrow contact strip, because Magic counts metal4 over metal3 as a plate-to-plate
# capacitance on top of the MIM model, though capm lies between them at metal4's
# potential. A full pad added 64 fF (4.4%) to every unit.
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_side l $unit_side nx 1 ny 1 ccov $contact_cover]
load probe_$unit
box values 0 0 0 0
getcell $unit
lassign [lmap value [box values] {magic::i2u $value}] x1 y1 x2 y2
set unit_width [expr {$x2 - $x1}]
set unit_height [expr {$y2 - $y1}]
flatten flat_$unit
load flat_$unit
set capm [bbox_of mimcap $x1 $y1 $x2 $y2]
set pad [bbox_of m4 $x1 $y1 [lindex $capm 2] $y2]
set capm_inset [expr {[lindex $capm 1] - $y1}]
set pad_top [expr {[lindex $pad 3] - $y1}]
set top_tap [expr {([lindex $pad 0] + [lindex $pad 2]) / 2.0 - 0.3 - $x1}]

# row places and channel tracks, bottom up
# Channel k lies under plate row k. Row k's bottom plates drop into it and row k-1's top
# plates rise into it, at different places along the unit, so the stubs never meet.
set count [llength $rows]
set y 0.0
for {set k 0} {$k <= $count} {incr k} {
    set present {}
    if {$k < $count} {
        foreach letter [lindex $rows $k] {
            lappend present [lindex $plates($letter) 1]
        }
    }
    if {$k > 0} {
        foreach letter [lindex $rows [expr {$k - 1}]] {
            lappend present [lindex $plates($letter) 0]
        }
    }
    set slot 0
    foreach net $nets {
        if {$net in $present} {
            set track($k,$net) [expr {$y + $clearance + $slot * $track_pitch}]
            lappend tracks($net) $k
            incr slot
        }
    }
    if {$slot > 5} {
        error "channel $k needs more than five tracks"
    }
    set row_y($k) [expr {$y + $channel}]
    set y [expr {$row_y($k) + $unit_height}]
}
set array_right [expr {($width + 1) * $column_pitch + $unit_width}]
set spine_x [expr {$array_right + $clearance}]
foreach net $nets {
    set spine($net) $spine_x
    set spine_x [expr {$spine_x + $spine_pitch}]
}

load khub_cap

proc via2 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# units and stubs
for {set r 0} {$r < $count} {incr r} {
    set y $row_y($r)
    set c 0
    foreach letter [lindex $rows $r] {
        set x [expr {$c * $column_pitch}]
        box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
        getcell $unit
        lassign $plates($letter) top bottom

        # bottom plate: metal3 down to its track in the channel below
        set to $track($r,$bottom)
        set sx [expr {$x + $bottom_tap}]
        rect m3 $sx [expr {$to - 0.3}] [expr {$sx + 0.6}] [expr {$y + $capm_inset / 2.0}]
        via2 [expr {$sx + 0.3}] $to
        lappend taps($r,$bottom) [expr {$sx + 0.3}]

        # top plate: metal4 up from the pad, then metal3 to the track in the channel above
        set above [expr {$r + 1}]
        set to $track($above,$top)
        set sx [expr {$x + $top_tap}]
        rect m4 $sx [expr {$y + $pad_top - 0.3}] [expr {$sx + 0.6}] [expr {$to + 0.3}]
        via3 [expr {$sx + 0.3}] $to
        rect m3 $sx [expr {$to - 0.3}] [expr {$sx + 1.6}] [expr {$to + 0.3}]
        via2 [expr {$sx + 1.3}] $to
        lappend taps($above,$top) [expr {$sx + 1.3}]
        incr c
    }
}

# tracks on metal2 out to the spines, spines on metal3
foreach key [array names taps] {
    lassign [split $key ,] k net
    set y $track($k,$net)
    set x1 [tcl::mathfunc::min {*}$taps($key)]
    rect m2 [expr {$x1 - 0.3}] [expr {$y - $track_width / 2.0}] [expr {$spine($net) + 0.3}] [expr {$y + $track_width / 2.0}]
    rect via2 [expr {$spine($net) - 0.14}] [expr {$y - 0.14}] [expr {$spine($net) + 0.14}] [expr {$y + 0.14}]
    lappend reach($net) $y
}
# substrate tap under the array, on vss
# Without it the plates sit over substrate that the extraction leaves on a node of its
# own, tied to ground through 1 mOhm, and the filter's operating point stops converging.
set tap_y -2.0
set tap_x2 [expr {$spine(vss) - 1.0}]
rect psd 0 [expr {$tap_y - 0.25}] $tap_x2 [expr {$tap_y + 0.25}]
rect psc 0.2 [expr {$tap_y - 0.085}] [expr {$tap_x2 - 0.2}] [expr {$tap_y + 0.085}]
rect li 0.1 [expr {$tap_y - 0.2}] [expr {$tap_x2 - 0.1}] [expr {$tap_y + 0.2}]
rect mcon 0.3 [expr {$tap_y - 0.085}] [expr {$tap_x2 - 0.3}] [expr {$tap_y + 0.085}]
rect m1 0.1 [expr {$tap_y - 0.2}] [expr {$spine(vss) + 0.3}] [expr {$tap_y + 0.2}]
rect via1 [expr {$spine(vss) - 0.13}] [expr {$tap_y - 0.13}] [expr {$spine(vss) + 0.13}] [expr {$tap_y + 0.13}]
rect m2 [expr {$spine(vss) - 0.3}] [expr {$tap_y - 0.3}] [expr {$spine(vss) + 0.3}] [expr {$tap_y + 0.3}]
rect via2 [expr {$spine(vss) - 0.14}] [expr {$tap_y - 0.14}] [expr {$spine(vss) + 0.14}] [expr {$tap_y + 0.14}]
lappend reach(vss) $tap_y

foreach net $nets {
    set y1 [tcl::mathfunc::min {*}$reach($net)]
    set y2 [tcl::mathfunc::max {*}$reach($net)]
    set x $spine($net)
    rect m3 [expr {$x - $spine_width / 2.0}] [expr {$y1 - 0.5}] [expr {$x + $spine_width / 2.0}] [expr {$y2 + 0.5}]

    # port label at the spine's top, in the schematic's order
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y2 - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y2 + 0.1}]]um
    label $net c m3
    port make [expr {[lsearch $ports $net] + 1}]
}

select top cell
lassign [lmap value [box values] {magic::i2u $value}] x1 y1 x2 y2
puts [format "khub_cap: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
file mkdir [file dirname $output]
gds write $output
quit -noprompt
