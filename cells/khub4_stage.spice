* khub4_stage: one gyrator biquad of khub4, four khub_gm cells on a band line
.subckt khub4_stage vdd vss inp inn n1p n1n outp outn vcm band ibias1 ibias2 ibias3 ibias4
+ itune1 itune2 itune3 itune4
Xcore vdd vss inp inn n1p n1n outp outn vcm band ibias1 ibias2 ibias3 ibias4
+ itune1 itune2 itune3 itune4 cm1 cm1 cm2 cm2 cm3 cm3 cm4 cm4 khub4_stage_open
.ends khub4_stage

* The common-mode loops stay open here, as in khub_biquad_open, so the stability
* bench can break them. The stage's capacitor array sits outside, on n1 and out.
.subckt khub4_stage_open vdd vss inp inn n1p n1n outp outn vcm band ibias1 ibias2 ibias3 ibias4
+ itune1 itune2 itune3 itune4 cmo1 cmc1 cmo2 cmc2 cmo3 cmc3 cmo4 cmc4

* input transconductor
Xgm1 vdd vss inp inn n1p n1n vcm ibias1 itune1 cmo1 cmc1 band khub_gm

* damping, outputs crossed so it loads node 1 as a resistor
Xgm2 vdd vss n1p n1n n1n n1p vcm ibias2 itune2 cmo2 cmc2 band khub_gm

* integrator onto the output
Xgm3 vdd vss n1p n1n outp outn vcm ibias3 itune3 cmo3 cmc3 band khub_gm

* feedback, outputs crossed for negative feedback
Xgm4 vdd vss outp outn n1n n1p vcm ibias4 itune4 cmo4 cmc4 band khub_gm

* wire-load estimates for the feeds between the cells and the array
Cwn1p n1p vss 40f
Cwn1n n1n vss 40f
Cwoutp outp vss 40f
Cwoutn outn vss 40f

.ends khub4_stage_open
