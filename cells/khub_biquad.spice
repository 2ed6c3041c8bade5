* khub_biquad: gyrator biquad of four khub_gm cells
.subckt khub_biquad vdd vss inp inn outp outn vcm ibias1 ibias2 ibias3 ibias4 itune1 itune2 itune3 itune4
Xcore vdd vss inp inn outp outn vcm ibias1 ibias2 ibias3 ibias4 itune1 itune2 itune3 itune4
+ cm1 cm1 cm2 cm2 cm3 cm3 cm4 cm4 khub_biquad_open
.ends khub_biquad

* The common-mode loops stay open here (cmo and cmc of each cell are ports), so the
* stability bench can break them. khub_biquad above closes them.
.subckt khub_biquad_open vdd vss inp inn outp outn vcm ibias1 ibias2 ibias3 ibias4 itune1 itune2 itune3 itune4
+ cmo1 cmc1 cmo2 cmc2 cmo3 cmc3 cmo4 cmc4

* input transconductor
Xgm1 vdd vss inp inn n1p n1n vcm ibias1 itune1 cmo1 cmc1 khub_gm

* damping, outputs crossed so it loads node 1 as a resistor
Xgm2 vdd vss n1p n1n n1n n1p vcm ibias2 itune2 cmo2 cmc2 khub_gm

* integrator onto the output
Xgm3 vdd vss n1p n1n outp outn vcm ibias3 itune3 cmo3 cmc3 khub_gm

* feedback, outputs crossed for negative feedback
Xgm4 vdd vss outp outn n1n n1p vcm ibias4 itune4 cmo4 cmc4 khub_gm

* C1, two anti-parallel halves of nine 1.46 pF units. With the grounded compensation
* below and the inputs of gm2 and gm3 it makes about 30 pF differential.
XC1a1  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a2  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a3  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a4  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a5  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a6  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a7  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a8  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1a9  n1p n1n sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b1  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b2  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b3  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b4  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b5  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b6  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b7  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b8  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC1b9  n1n n1p sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85

* C2 = 58 pF differential (60 pF with the loads and gm4 inputs), two anti-parallel halves of twenty 1.46 pF units
XC2a1  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a2  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a3  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a4  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a5  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a6  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a7  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a8  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a9  outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a10 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a11 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a12 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a13 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a14 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a15 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a16 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a17 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a18 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a19 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2a20 outp outn sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b1  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b2  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b3  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b4  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b5  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b6  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b7  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b8  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b9  outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b10 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b11 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b12 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b13 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b14 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b15 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b16 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b17 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b18 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b19 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XC2b20 outn outp sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85

* node-1 common-mode compensation, 2.9 pF per side
* Three CMFB loops act on node 1 in parallel, so its common-mode pole must sit lower than
* the output's to keep their phase margin (cmloop bench).
XCcmp1 n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmp2 n1p vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn1 n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85
XCcmn2 n1n vss sky130_fd_pr__cap_mim_m3_1 w=26.85 l=26.85

* wire-load estimates for the long capacitor feeds
Cwn1p n1p vss 40f
Cwn1n n1n vss 40f
Cwoutp outp vss 40f
Cwoutn outn vss 40f

.ends khub_biquad_open
