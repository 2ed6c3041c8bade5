# khub_gm transconductor, drawn from the kit's device generators

source [file join [file dirname [info script]] common.tcl]

# unit count, W and L (um) of each group, per side where the schematic has two
set size(MBD)  {4  0.42 20}  ;# bias diode
set size(MBP)  {24 0.42 20}  ;# follower bias
set size(MM)   {1  20   12}  ;# division
set size(M1)   {3  20   12}  ;# unit path, fixed
set size(M1S)  {9  20   12}  ;# unit path, steered
set size(MN)   {1  20   12}  ;# cancellation
set size(MR)   {6  0.42 20}  ;# MR series pairs
set size(MRR)  {3  0.42 20}  ;# replica series pairs
set size(MD)   {4  16   16}  ;# mirror diode
set size(MDC)  {4  16   0.5} ;# its self-cascode
set size(MO)   {4  16   16}  ;# mirror output
set size(MOC)  {4  16   0.5} ;# its cascode
set size(MS)   {5  0.42 20}  ;# output source, fixed
set size(MSS)  {17 0.42 20}  ;# output source, switched
set size(MK)   {2  0.42 16}  ;# CMFB sink
set size(MKC)  {2  1    0.5} ;# its cascode
set size(MT)   {2  0.42 20}  ;# CMFB tail, fixed
set size(MTS)  {6  0.42 20}  ;# CMFB tail, switched
set size(MC)   {9  16   4}   ;# CMFB pair, output side
set size(MCR)  {1  16   4}   ;# CMFB pair, reference side
set size(MCD)  {1  0.42 16}  ;# cmo diode
set size(MCDC) {1  1    0.5} ;# its cascode
set size(MF)   {1  16   1}   ;# level-shift follower
set size(MFS)  {8  0.42 16}  ;# its sink
set size(MFD)  {1  0.42 16}  ;# sink diode
set size(MBF)  {1  0.42 20}  ;# sink bias
set size(MCF)  {2  20   12}  ;# pin capacitor
set size(INV)  {1  1    1}   ;# band inverter, each half
set size(SW)   {1  1    1}   ;# steering switch
set size(PSW)  {1  8    0.5} ;# pfet source switch

# floorplan (um)
set row_limit 240   ;# an array wraps into more rows past this width
set track_pitch 0.7 ;# metal2 tracks in a channel
set spine_pitch 1.0 ;# metal3 spines right of the rows
set well_gap 1.4    ;# between neighbours that cannot share a guard ring

set output build/layout/khub_gm.gds

# devices of each group
group MBD  MBD  pfet {ibias ibias vdd vdd}
group MBPp MBP  pfet {sp ibias vdd vdd}
group MBPn MBP  pfet {sn ibias vdd vdd}
group MSp  MS   pfet {outp ibias vdd vdd}
group MSn  MS   pfet {outn ibias vdd vdd}
group MSSp MSS  pfet {outp ibias vsp vdd}
group MSSn MSS  pfet {outn ibias vsn vdd}
group MBF  MBF  pfet {fb ibias vdd vdd}
group MCF  MCF  pfet {vdd itune vdd vdd}
group MTp  MT   pfet {tp ibias vdd vdd}
group MTn  MT   pfet {tn ibias vdd vdd}
group MTSp MTS  pfet {tp ibias vtp vdd}
group MTSn MTS  pfet {tn ibias vtn vdd}
group MMp  MM   pfet {vss inp sp sp}
group MMn  MM   pfet {vss inn sn sn}
group M1p  M1   pfet {ma inp sp sp}
group M1n  M1   pfet {mb inn sn sn}
group M1Sp M1S  pfet {up inp sp sp}
group M1Sn M1S  pfet {un inn sn sn}
group MNp  MN   pfet {cp inp sp sp}
group MNn  MN   pfet {cn inn sn sn}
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
# band steering: inverter, drain switches, source switches, standard vt
group MIP  INV  pfet_01v8 {bandb band vdd vdd}
group MIN  INV  nfet_01v8 {bandb band vss vss}
group SUp  SW   nfet_01v8 {ma band up vss}
group SGp  SW   nfet_01v8 {vss bandb up vss}
group SCp  SW   nfet_01v8 {mb band cp vss}
group SKp  SW   nfet_01v8 {vss bandb cp vss}
group SUn  SW   nfet_01v8 {mb band un vss}
group SGn  SW   nfet_01v8 {vss bandb un vss}
group SCn  SW   nfet_01v8 {ma band cn vss}
group SKn  SW   nfet_01v8 {vss bandb cn vss}
group SSp  PSW  pfet_01v8 {vsp bandb vdd vdd}
group SSn  PSW  pfet_01v8 {vsn bandb vdd vdd}
group STp  PSW  pfet_01v8 {vtp bandb vdd vdd}
group STn  PSW  pfet_01v8 {vtn bandb vdd vdd}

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
# followers: ABBA across the two wells, fixed and steered unit paths interleaved
lappend rows {*}[array_rows {{MMp MMn M1n M1Sn M1Sp M1p MNp MNn}}]
# steering: drain switches of each side about the inverter and the source switches
lappend rows {*}[array_rows {{SUp SGp SCp SKp SSp STp MIN MIP STn SSn SKn SCn SGn SUn}}]
# CMFB tails: fixed units in the middle of the switched ones, each side mirrored
lappend rows {*}[array_rows {{MTSp MTp MTn MTSn}}]
# bias array: each group mirrored about the centre, in eleven rows, so each row
# holds two MS units of each side, fixed or switched
set limit $row_limit
set row_limit 200
lappend rows {*}[array_rows {{MBPp MSSp MSp MBD MBF MSn MSSn MBPn}}]
set row_limit $limit
# pin capacitor
lappend rows {*}[array_rows {{MCF}}]

draw khub_gm $rows {vdd vss inp inn outp outn vcm ibias itune cmo cmc band}
quit -noprompt
