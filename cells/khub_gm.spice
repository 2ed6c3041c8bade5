* khub_gm: current-division transconductor with differential-pair CMFB
.subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc band

* bias diode, 2.5 nA per unit
XMBD1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long lvt unit in weak inversion, so MBP keeps 4 UT at slow
XMBD2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit
XMBD3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit
XMBD4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode unit

* p follower: MBP feeds 60 nA, 10 nA of it leaves through MR as itune
XMBPp1 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 24 bias units
XMBPp2 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp3 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp4 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp5 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp6 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp7 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp8 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp9 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp10 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp11 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp12 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp13 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp14 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp15 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp16 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp17 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp18 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp19 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp20 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp21 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp22 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp23 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPp24 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMMp1 vss inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ M = 1, division to ground, 240 um2 for flicker and matching
XM1p1 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ N = 12 unit paths, so the mirror current per nS of Gm stays low
XM1p2 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit path
XM1p3 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit path
XM1p4 up inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ units 4 to 12 reach the mirror through the steering switches, so band 0 leaves k = 3
XM1p5 up inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered unit
XM1p6 up inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered unit
XM1p7 up inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered unit
XM1p8 up inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered unit
XM1p9 up inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered unit
XM1p10 up inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered unit
XM1p11 up inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered unit
XM1p12 up inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered unit
XMNp1 cp inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cancellation, to the other output through its switch

* n follower: MBP feeds 60 nA, 10 nA of it leaves through MR as itune
XMBPn1 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 24 bias units
XMBPn2 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn3 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn4 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn5 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn6 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn7 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn8 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn9 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn10 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn11 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn12 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn13 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn14 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn15 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn16 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn17 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn18 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn19 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn20 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn21 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn22 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn23 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMBPn24 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMMn1 vss inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ M = 1, division to ground, 240 um2 for flicker and matching
XM1n1 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ N = 12 unit paths, so the mirror current per nS of Gm stays low
XM1n2 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit path
XM1n3 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit path
XM1n4 un inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ units 4 to 12 reach the mirror through the steering switches, so band 0 leaves k = 3
XM1n5 un inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered unit
XM1n6 un inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered unit
XM1n7 un inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered unit
XM1n8 un inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered unit
XM1n9 un inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered unit
XM1n10 un inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered unit
XM1n11 un inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered unit
XM1n12 un inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ steered unit
XMNn1 cn inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cancellation, to the other output through its switch

* MR halves and their replica, well at mid, gates on g
XMRp1a rp1 g sp mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ six series pairs against three in the replica set g0MR
XMRp1b mid g rp1 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow units put MR in moderate inversion, which keeps Gm flat over 100 mV
XMRp2a rp2 g sp mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, upper
XMRp2b mid g rp2 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, lower
XMRp3a rp3 g sp mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, upper
XMRp3b mid g rp3 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, lower
XMRp4a rp4 g sp mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, upper
XMRp4b mid g rp4 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, lower
XMRp5a rp5 g sp mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, upper
XMRp5b mid g rp5 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, lower
XMRp6a rp6 g sp mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, upper
XMRp6b mid g rp6 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, lower
XMRn1a rn1 g sn mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ six series pairs against three in the replica set g0MR
XMRn1b mid g rn1 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow units put MR in moderate inversion, which keeps Gm flat over 100 mV
XMRn2a rn2 g sn mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, upper
XMRn2b mid g rn2 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, lower
XMRn3a rn3 g sn mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, upper
XMRn3b mid g rn3 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, lower
XMRn4a rn4 g sn mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, upper
XMRn4b mid g rn4 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, lower
XMRn5a rn5 g sn mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, upper
XMRn5b mid g rn5 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, lower
XMRn6a rn6 g sn mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, upper
XMRn6b mid g rn6 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MR unit, lower
XMRR1a rr1 g mid mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica, same unit as MR; its drain is the itune pin
XMRR1b itune g rr1 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica unit, lower
XMRR2a rr2 g mid mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica unit, upper
XMRR2b itune g rr2 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica unit, lower
XMRR3a rr3 g mid mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica unit, upper
XMRR3b itune g rr3 mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica unit, lower

* level shift: the itune pin sits one follower Vgs above MR's gate
* The replica's drain is the pin and MF takes its gate down to g, so the bias
* splitter's sink sees 0.3 V at fast with a 0.45 V input instead of 0.1 V.
XMF vdd itune g vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for a Vgs near 0.2 V at fast, so the replica keeps 0.25 V of Vsd and Gm its input common mode
XMFS1 g fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 20 nA follower sink in eight units; its accuracy does not matter
XMFS2 g fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink unit
XMFS3 g fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink unit
XMFS4 g fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink unit
XMFS5 g fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink unit
XMFS6 g fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink unit
XMFS7 g fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink unit
XMFS8 g fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink unit
XMFD1 fb fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink diode, one unit
XMBF1 fb ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.5 nA from the bias diode, so ibias also scales the follower
XMCF1 vdd itune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 pF of gate in two units on the pin makes it the loop's dominant pole against MR's gates on g
XMCF2 vdd itune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ capacitor unit

* outp: mirror sink, bias source and CMFB sink
XMDp1 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak-inversion lvt diode, under 0.3 V at fast
XMDCp1 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode, W/L 32 times the unit, holds the unit drain near 0.12 V
XMDp2 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode unit
XMDCp2 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMDp3 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode unit
XMDCp3 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMDp4 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode unit
XMDCp4 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMOp1 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with the diode, 256 um2 units for flicker
XMOCp1 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode for output resistance
XMOp2 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMOCp2 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMOp3 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMOCp3 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMOp4 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMOCp4 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMSp1 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 55 nA against 46.4 nA of mirror, about 9 nA left for the sink
XMSp2 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSp3 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSp4 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSp5 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSp6 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ units 6 to 22 are switched off in band 0: 12.5 nA is left against 10.7 nA of mirror
XMSp7 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSp8 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSp9 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSp10 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSp11 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSp12 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSp13 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSp14 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSp15 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSp16 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSp17 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSp18 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSp19 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSp20 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSp21 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSp22 outp ibias vsp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMKp1 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two units against one in the cmo diode, 8 nA at balance; small gates keep the cmo pole above the CM crossover
XMKCp1 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-cascode, W/L 76 times the unit, for output resistance
XMKp2 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink unit
XMKCp2 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit

* outn: mirror sink, bias source and CMFB sink
XMDn1 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak-inversion lvt diode, under 0.3 V at fast
XMDCn1 mb mb ydn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode, W/L 32 times the unit, holds the unit drain near 0.12 V
XMDn2 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode unit
XMDCn2 mb mb ydn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMDn3 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode unit
XMDCn3 mb mb ydn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMDn4 ydn mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode unit
XMDCn4 mb mb ydn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMOn1 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with the diode, 256 um2 units for flicker
XMOCn1 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode for output resistance
XMOn2 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMOCn2 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMOn3 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMOCn3 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMOn4 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMOCn4 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMSn1 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 55 nA against 46.4 nA of mirror, about 9 nA left for the sink
XMSn2 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSn3 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSn4 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSn5 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSn6 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ units 6 to 22 are switched off in band 0: 12.5 nA is left against 10.7 nA of mirror
XMSn7 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSn8 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSn9 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSn10 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSn11 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSn12 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSn13 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSn14 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSn15 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSn16 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSn17 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSn18 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSn19 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSn20 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSn21 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMSn22 outn ibias vsn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMKn1 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two units against one in the cmo diode, 8 nA at balance; small gates keep the cmo pole above the CM crossover
XMKCn1 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-cascode, W/L 76 times the unit, for output resistance
XMKn2 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink unit
XMKCn2 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit

* CMFB pairs, each with its own tail and well
XMTp1 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 20 nA tail in eight units, for a 4 nA cmo diode
XMTp2 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail unit
XMTp3 tp ibias vtp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ units 3 to 8 are switched off in band 0, so the sinks idle near 1.8 nA
XMTp4 tp ibias vtp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMTp5 tp ibias vtp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMTp6 tp ibias vtp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMTp7 tp ibias vtp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMTp8 tp ibias vtp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMCp1a vss outp tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output side, nine units against one so the sinks reach 80 nA with the outputs high
XMCp1b vss outp tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCp1c vss outp tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCp1d vss outp tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCp1e vss outp tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCp1f vss outp tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCp1g vss outp tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCp1h vss outp tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCp1i vss outp tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCp2 cmo vcm tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ reference side into the cmo diode
XMTn1 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 20 nA tail in eight units, for a 4 nA cmo diode
XMTn2 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail unit
XMTn3 tn ibias vtn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ units 3 to 8 are switched off in band 0, so the sinks idle near 1.8 nA
XMTn4 tn ibias vtn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMTn5 tn ibias vtn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMTn6 tn ibias vtn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMTn7 tn ibias vtn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMTn8 tn ibias vtn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switched unit
XMCn1a vss outn tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output side, nine units against one so the sinks reach 80 nA with the outputs high
XMCn1b vss outn tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCn1c vss outn tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCn1d vss outn tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCn1e vss outn tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCn1f vss outn tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCn1g vss outn tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCn1h vss outn tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCn1i vss outn tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCn2 cmo vcm tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ reference side into the cmo diode
XMCD1 ycd cmo vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit against two in each sink
XMCDC1 cmo cmo ycd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-cascode, matches the sink stacks

* band steering: band = 1 is the cell of khub, band = 0 takes Gm to 3/11 of it
XMIP bandb band vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter for the switches' band_b, standard vt so it leaks little
XMIN bandb band vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter pull-down
XSUp ma band up vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steered units to the mirror; standard vt, so the switch to vss leaks little at 70 C
XSGp vss bandb up vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steered units to vss in band 0
XSCp mb band cp vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cancellation to the other mirror
XSKp vss bandb cp vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cancellation to vss in band 0
XSUn mb band un vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steered units to the mirror
XSGn vss bandb un vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steered units to vss in band 0
XSCn ma band cn vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cancellation to the other mirror
XSKn vss bandb cn vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cancellation to vss in band 0
XSSp vsp bandb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source switch of the MS share: standard vt, so it leaks nothing at fast when off, and 8/0.5, so it drops 0.23 mV at slow when on
XSSn vsn bandb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ MS share, n side
XSTp vtp bandb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source switch of six tail units
XSTn vtn bandb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail units, n side

.ends khub_gm
