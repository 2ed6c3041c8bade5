* khub_gm: current-division transconductor with differential-pair CMFB
.subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc

* bias diode, 5 nA per unit
XMBD1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long lvt unit, low gm/ID, pin above 0.5 V at slow
XMBD2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second unit

* p follower: MBP feeds 60 nA, 10 nA of it leaves through MR as itune
XMBPp1 sp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 12 bias units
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
XMMp1 vss inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ division, 240 um2 for flicker and matching
XMMp2 vss inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ division unit
XMMp3 vss inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ division unit
XM1p1 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit path
XM1p2 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit path
XM1p3 ma inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit path
XMNp1 mb inp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cancellation, to the other output

* n follower: MBP feeds 60 nA, 10 nA of it leaves through MR as itune
XMBPn1 sn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 12 bias units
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
XMMn1 vss inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ division, 240 um2 for flicker and matching
XMMn2 vss inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ division unit
XMMn3 vss inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ division unit
XM1n1 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit path
XM1n2 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit path
XM1n3 mb inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit path
XMNn1 ma inn sn sn sky130_fd_pr__pfet_01v8_lvt w=20 l=12 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cancellation, to the other output

* MR halves and their replica, well at mid
XMRp1a rp1 itune sp mid sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three replica units per half set g0MR
XMRp1b mid itune rp1 mid sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ L = 40 as two in series
XMRp2a rp2 itune sp mid sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ MR unit, upper
XMRp2b mid itune rp2 mid sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ MR unit, lower
XMRp3a rp3 itune sp mid sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ MR unit, upper
XMRp3b mid itune rp3 mid sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ MR unit, lower
XMRn1a rn1 itune sn mid sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three replica units per half set g0MR
XMRn1b mid itune rn1 mid sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ L = 40 as two in series
XMRn2a rn2 itune sn mid sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ MR unit, upper
XMRn2b mid itune rn2 mid sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ MR unit, lower
XMRn3a rn3 itune sn mid sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ MR unit, upper
XMRn3b mid itune rn3 mid sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ MR unit, lower
XMRR1a rr1 itune mid mid sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica at IC about 0.35, 480 um2 against MR
XMRR1b itune itune rr1 mid sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica unit, lower
XMRR2a rr2 itune mid mid sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica unit, upper
XMRR2b itune itune rr2 mid sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica unit, lower

* outp: mirror sink, bias source and CMFB sink
XMDp1 ma ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak-inversion lvt diode, under 0.3 V at fast
XMDp2 ma ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode unit
XMDp3 ma ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode unit
XMDp4 ma ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode unit
XMOp1 outp ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with the diode, 256 um2 units for flicker
XMOp2 outp ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMOp3 outp ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMOp4 outp ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMSp1 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 40 nA against 28.6 nA of mirror
XMSp2 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSp3 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSp4 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSp5 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSp6 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSp7 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSp8 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMKp1 outp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the 11.4 nA difference, 60 nA at full CMFB drive
XMKp2 outp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKp3 outp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKp4 outp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKp5 outp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKp6 outp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKp7 outp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKp8 outp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKp9 outp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKp10 outp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKp11 outp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKp12 outp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit

* outn: mirror sink, bias source and CMFB sink
XMDn1 mb mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak-inversion lvt diode, under 0.3 V at fast
XMDn2 mb mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode unit
XMDn3 mb mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode unit
XMDn4 mb mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode unit
XMOn1 outn mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with the diode, 256 um2 units for flicker
XMOn2 outn mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMOn3 outn mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMOn4 outn mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMSn1 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 40 nA against 28.6 nA of mirror
XMSn2 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSn3 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSn4 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSn5 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSn6 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSn7 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSn8 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMKn1 outn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the 11.4 nA difference, 60 nA at full CMFB drive
XMKn2 outn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKn3 outn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKn4 outn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKn5 outn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKn6 outn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKn7 outn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKn8 outn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKn9 outn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKn10 outn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKn11 outn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKn12 outn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit

* CMFB pairs, each with its own tail and well
XMTp1 tp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 nA tail
XMCp1a vss outp tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output side, four units against one so the sinks can overpower the sources
XMCp1b vss outp tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCp1c vss outp tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCp1d vss outp tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCp2 cmo vcm tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ reference side into the cmo diode
XMTn1 tn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 nA tail
XMCn1a vss outn tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output side, four units against one so the sinks can overpower the sources
XMCn1b vss outn tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCn1c vss outn tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCn1d vss outn tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output-side unit
XMCn2 cmo vcm tn tn sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ reference side into the cmo diode
XMCD1 cmo cmo vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units against twelve in each sink
XMCD2 cmo cmo vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit

* wire-load estimates
Cwsp sp vss 3f
Cwsn sn vss 3f
Cwmid mid vss 3f
Cwma ma vss 3f
Cwmb mb vss 3f
Cwtp tp vss 3f
Cwtn tn vss 3f

.ends khub_gm
