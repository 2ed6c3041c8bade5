* khub4_bias: trimmed bias splitter for the eight khub_gm cells of khub4
* Its units are khub_bias's, so the drawn block can reuse that drawing.

* Output unit: 9.1 nA at code 011 (self-cascoded sink)
* The cascode shares the mirror gate and is 100 times wider in W/L, so it holds the
* mirror drain near 0.17 V with no cascode bias line. Every sink and the output
* reference use this unit, so the drain voltages match.
.subckt khub4_bias_sink d g s
XM1 d g y s sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, W/L 100x the mirror so it stays in weak inversion
XM2 y g a1 s sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, 8 x 20 um in series: 320 um2 for 0.4% matching
XM3 a1 g a2 s sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror segment
XM4 a2 g a3 s sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror segment
XM5 a3 g a4 s sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror segment
XM6 a4 g a5 s sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror segment
XM7 a5 g a6 s sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror segment
XM8 a6 g a7 s sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror segment
XM9 a7 g s s sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror segment at the source
.ends khub4_bias_sink

* Master unit: 2 nA, with its own enable switch
* The switch sits between the mirror and its cascode, where its gate has a full vdd of
* drive and its drop is nanovolts. Units that are never switched get the same switch
* held on, so every unit sees the same stack.
.subckt khub4_bias_leg d g s enable
XM1 d g y s sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, W/L 100x the mirror
XS1 y enable x s sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ trim switch, long for about 1 pA of leakage when off
XM2 x g a1 s sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror, 4 x 20 um in series, weak inversion
XM3 a1 g a2 s sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror segment
XM4 a2 g a3 s sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror segment
XM5 a3 g s s sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror segment at the source
.ends khub4_bias_leg

.subckt khub4_bias vdd vss iref trim0 trim1 trim2 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 itune1 itune2 itune3 itune4 itune5 itune6 itune7 itune8

* Reference: iref (20 nA) into eleven master units, so the master unit is 1.82 nA and
* every output 0.91 of khub's, which keeps eight cells and the splitter under 3 uW
XR0 iref iref vss vdd khub4_bias_leg $ diode unit
XR1 iref iref vss vdd khub4_bias_leg $ diode unit
XR2 iref iref vss vdd khub4_bias_leg $ diode unit
XR3 iref iref vss vdd khub4_bias_leg $ diode unit
XR4 iref iref vss vdd khub4_bias_leg $ diode unit
XR5 iref iref vss vdd khub4_bias_leg $ diode unit
XR6 iref iref vss vdd khub4_bias_leg $ diode unit
XR7 iref iref vss vdd khub4_bias_leg $ diode unit
XR8 iref iref vss vdd khub4_bias_leg $ diode unit
XR9 iref iref vss vdd khub4_bias_leg $ diode unit
XR10 iref iref vss vdd khub4_bias_leg $ diode unit

* Master current: 1.82 nA x (7 + code) into sum
XF0 sum iref vss vdd khub4_bias_leg $ fixed leg, 7 units
XF1 sum iref vss vdd khub4_bias_leg $ fixed leg
XF2 sum iref vss vdd khub4_bias_leg $ fixed leg
XF3 sum iref vss vdd khub4_bias_leg $ fixed leg
XF4 sum iref vss vdd khub4_bias_leg $ fixed leg
XF5 sum iref vss vdd khub4_bias_leg $ fixed leg
XF6 sum iref vss vdd khub4_bias_leg $ fixed leg
XA0 sum iref vss trim0 khub4_bias_leg $ trim0 leg, 1 unit
XB0 sum iref vss trim1 khub4_bias_leg $ trim1 leg, 2 units
XB1 sum iref vss trim1 khub4_bias_leg $ trim1 leg
XC0 sum iref vss trim2 khub4_bias_leg $ trim2 leg, 4 units
XC1 sum iref vss trim2 khub4_bias_leg $ trim2 leg
XC2 sum iref vss trim2 khub4_bias_leg $ trim2 leg
XC3 sum iref vss trim2 khub4_bias_leg $ trim2 leg

* Turn-around: master current into the output reference
* lvt pfets keep sum above 0.6 V at 1.2 V and 0 C (pfet_01v8 needs about 1 V here).
* The self-cascode gives both halves the same drain voltage. Without it they differ
* by up to 0.7 V and every output reads 4% high at fast.
XP0 sum sum p0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ diode cascode, W/L 20x the mirror
XP1 p0 sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ diode mirror, 400 um2 for about 1.4% sigma
XP2 ref sum p1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ output cascode, same as XP0
XP3 p1 sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ output mirror, same as XP1

* Output reference: two sink units at 18.2 nA
XD0 ref ref vss khub4_bias_sink $ diode unit
XD1 ref ref vss khub4_bias_sink $ diode unit

* ibias outputs, one unit each
XO1 ibias1 ref vss khub4_bias_sink $ ibias1
XO2 ibias2 ref vss khub4_bias_sink $ ibias2
XO3 ibias3 ref vss khub4_bias_sink $ ibias3
XO4 ibias4 ref vss khub4_bias_sink $ ibias4
XO5 ibias5 ref vss khub4_bias_sink $ ibias5
XO6 ibias6 ref vss khub4_bias_sink $ ibias6
XO7 ibias7 ref vss khub4_bias_sink $ ibias7
XO8 ibias8 ref vss khub4_bias_sink $ ibias8

* itune outputs, two units each
* Keep itune at twice ibias. The cell's HD3 at slow is best there: 1.5 and 2.5 times
* ibias both lose 0.5 to 0.9 dB.
XT1A itune1 ref vss khub4_bias_sink $ itune1
XT1B itune1 ref vss khub4_bias_sink $ itune1
XT2A itune2 ref vss khub4_bias_sink $ itune2
XT2B itune2 ref vss khub4_bias_sink $ itune2
XT3A itune3 ref vss khub4_bias_sink $ itune3
XT3B itune3 ref vss khub4_bias_sink $ itune3
XT4A itune4 ref vss khub4_bias_sink $ itune4
XT4B itune4 ref vss khub4_bias_sink $ itune4
XT5A itune5 ref vss khub4_bias_sink $ itune5
XT5B itune5 ref vss khub4_bias_sink $ itune5
XT6A itune6 ref vss khub4_bias_sink $ itune6
XT6B itune6 ref vss khub4_bias_sink $ itune6
XT7A itune7 ref vss khub4_bias_sink $ itune7
XT7B itune7 ref vss khub4_bias_sink $ itune7
XT8A itune8 ref vss khub4_bias_sink $ itune8
XT8B itune8 ref vss khub4_bias_sink $ itune8

.ends khub4_bias
