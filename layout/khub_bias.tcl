# khub_bias bias splitter, drawn from the kit's device generators

source [file join [file dirname [info script]] common.tcl]

# unit count, W and L (um) of the pfet halves
set size(PM) {2 10 20} ;# XP1 and XP3, each as two 10/20 halves
set size(PC) {2 20 2}  ;# XP0 and XP2, each as two 20/2 halves

# floorplan (um)
set row_limit 400   ;# an array wraps into more rows past this width
set track_pitch 0.7 ;# metal2 tracks in a channel
set spine_pitch 1.0 ;# metal3 spines right of the rows
set well_gap 1.4    ;# between neighbours that cannot share a guard ring
set pack_tracks 1   ;# series nodes are short, so they share levels
set leg_columns 4   ;# master units in a row of the leg array
set sink_columns 2  ;# sink units in a row of the sink array

set output build/layout/khub_bias.gds

# devices of the two subcircuits
set leg_mirror [device nfet_01v8 1 20]
set leg_cascode [device nfet_01v8 5 4]
set leg_switch [device nfet_01v8 0.42 1]
set sink_mirror [device nfet_01v8 2 20]
set sink_cascode [device nfet_01v8 10 8]

# master units: instance, drain, enable, group
# Inner nodes take the extracted netlist's names (xr0_y for xr0/y).
foreach n {0 1 2 3 4 5 6 7 8 9} {
    lappend legs [list xr$n iref vdd R]
}
foreach n {0 1 2 3 4 5 6} {
    lappend legs [list xf$n sum vdd F]
}
lappend legs {xa0 sum trim0 A} {xb0 sum trim1 B} {xb1 sum trim1 B}
foreach n {0 1 2 3} {
    lappend legs [list xc$n sum trim2 C]
}

foreach leg $legs {
    lassign $leg name drain enable kind
    lappend mirrors($kind) [list \
        [list $leg_mirror ${name}_x iref ${name}_a1 vss] \
        [list $leg_mirror ${name}_a1 iref ${name}_a2 vss] \
        [list $leg_mirror ${name}_a2 iref ${name}_a3 vss] \
        [list $leg_mirror ${name}_a3 iref vss vss]]
    lappend tops($kind) [list \
        [list $leg_cascode $drain iref ${name}_y vss] \
        [list $leg_switch ${name}_y $enable ${name}_x vss]]
}

# sink units: instance, drain, group
lappend sinks {xd0 ref D} {xd1 ref D}
foreach n {1 2 3 4} {
    lappend sinks [list xo$n ibias$n O$n]
}
foreach n {1 2 3 4} {
    lappend sinks [list xt${n}a itune$n T$n] [list xt${n}b itune$n T$n]
}

foreach sink $sinks {
    lassign $sink name drain kind
    set chain [list [list $sink_mirror ${name}_y ref ${name}_a1 vss]]
    for {set k 1} {$k < 7} {incr k} {
        lappend chain [list $sink_mirror ${name}_a$k ref ${name}_a[expr {$k + 1}] vss]
    }
    lappend chain [list $sink_mirror ${name}_a7 ref vss vss]
    lappend mirrors($kind) $chain
    lappend tops($kind) [list [list $sink_cascode $drain ref ${name}_y vss]]
}

# turn-around halves
group XP1 PM pfet_01v8_lvt {p0 sum vdd vdd}
group XP3 PM pfet_01v8_lvt {p1 sum vdd vdd}
group XP0 PC pfet_01v8_lvt {sum sum p0 vdd}
group XP2 PC pfet_01v8_lvt {ref sum p1 vdd}

# common centroid over a grid
# The units are ordered as one mirrored line and cut into rows of equal length, so a
# unit and its partner sit point-symmetric about the centre of the array.
proc grid_rows {lists columns} {
    set devices [centroid $lists]
    set length [expr {$columns * [llength [lindex $lists 0 0]]}]
    set rows {}
    for {set first 0} {$first < [llength $devices]} {incr first $length} {
        set row [lrange $devices $first [expr {$first + $length - 1}]]
        lappend rows [list [dummy [lindex $row 0]] {*}$row [dummy [lindex $row end]]]
    }
    return $rows
}

proc line_row {lists} {
    set row [centroid $lists]
    list [dummy [lindex $row 0]] {*}$row [dummy [lindex $row end]]
}

set leg_kinds {R F B C A}
set sink_kinds {T1 T2 T3 T4 D O1 O2 O3 O4}

# floorplan, bottom up
set rows {}
# sink mirrors: itune and diode pairs point-symmetric, ibias units in the middle rows
lappend rows {*}[grid_rows [lmap kind $sink_kinds {set mirrors($kind)}] $sink_columns]
# sink cascodes: mirrored about the centre
lappend rows [line_row [lmap kind $sink_kinds {set tops($kind)}]]
# master mirrors: diode and output legs interleaved, point-symmetric
lappend rows {*}[grid_rows [lmap kind $leg_kinds {set mirrors($kind)}] $leg_columns]
# master cascodes and trim switches: mirrored about the centre
lappend rows [line_row [lmap kind $leg_kinds {set tops($kind)}]]
# turn-around mirrors and cascodes: ABBA
lappend rows {*}[array_rows {{XP1 XP3}}]
lappend rows {*}[array_rows {{XP0 XP2}}]

draw khub_bias $rows {vdd vss iref trim0 trim1 trim2 ibias1 ibias2 ibias3 ibias4 itune1 itune2 itune3 itune4}
quit -noprompt
