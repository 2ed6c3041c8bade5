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
XMDp1 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak-inversion lvt diode, under 0.3 V at fast
XMDCp1 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode, W/L 32 times the unit, holds the unit drain near 0.12 V
XMDp2 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode unit
XMDCp2 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMDp3 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode unit
XMDCp3 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMDp4 ydp ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode unit
XMDCp4 ma ma ydp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMOp1 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with the diode, 256 um2 units for flicker
XMOCp1 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode, W/L 32 times the unit, holds the unit drain near 0.12 V
XMOp2 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMOCp2 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMOp3 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMOCp3 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMOp4 yop ma vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMOCp4 outp ma yop vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMSp1 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 40 nA against 28.6 nA of mirror
XMSp2 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSp3 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSp4 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSp5 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSp6 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSp7 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSp8 outp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMKp1 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the 11.4 nA difference, 60 nA at full CMFB drive
XMKCp1 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ self-cascode, W/L 64 times the unit, for output resistance
XMKp2 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCp2 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKp3 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCp3 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKp4 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCp4 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKp5 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCp5 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKp6 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCp6 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKp7 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCp7 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKp8 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCp8 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKp9 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCp9 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKp10 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCp10 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKp11 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCp11 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKp12 ykp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCp12 outp cmc ykp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit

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
XMOCn1 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ self-cascode, W/L 32 times the unit, holds the unit drain near 0.12 V
XMOn2 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMOCn2 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMOn3 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMOCn3 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMOn4 yon mb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror unit
XMOCn4 outn mb yon vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMSn1 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 40 nA against 28.6 nA of mirror
XMSn2 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSn3 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSn4 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSn5 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSn6 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSn7 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMSn8 outn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias unit
XMKn1 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the 11.4 nA difference, 60 nA at full CMFB drive
XMKCn1 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ self-cascode, W/L 64 times the unit, for output resistance
XMKn2 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCn2 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKn3 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCn3 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKn4 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCn4 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKn5 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCn5 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKn6 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCn6 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKn7 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCn7 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKn8 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCn8 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKn9 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCn9 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKn10 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCn10 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKn11 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCn11 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XMKn12 ykn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit
XMKCn12 outn cmc ykn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit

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
XMCD1 ycd cmo vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units against twelve in each sink
XMCDC1 cmo cmo ycd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ self-cascode, matches the sink stacks
XMCD2 ycd cmo vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMCDC2 cmo cmo ycd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit

.ends khub_gm
