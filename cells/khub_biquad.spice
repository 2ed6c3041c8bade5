* khub_biquad: gyrator biquad of four khub_gm cells
.subckt khub_biquad vdd vss inp inn outp outn vcm ibias1 ibias2 ibias3 ibias4 itune1 itune2 itune3 itune4
Xcore vdd vss inp inn outp outn vcm ibias1 ibias2 ibias3 ibias4 itune1 itune2 itune3 itune4
+ cm1 cm1 cm2 cm2 cm3 cm3 cm4 cm4 khub_biquad_open
.ends khub_biquad

* The common-mode loops stay open here (cmo and cmc of each cell are ports), so the
* stability bench can break them. khub_biquad above closes them.
.subckt khub_biquad_open vdd vss inp inn outp outn vcm ibias1 ibias2 ibias3 ibias4 itune1 itune2 itune3 itune4
+ cmo1 cmc1 cmo2 cmc2 cmo3 cmc3 cmo4 cmc4

* band tied high: every cell as khub_gm was drawn for the 250 Hz filter

* input transconductor
Xgm1 vdd vss inp inn n1p n1n vcm ibias1 itune1 cmo1 cmc1 vdd khub_gm

* damping, outputs crossed so it loads node 1 as a resistor
Xgm2 vdd vss n1p n1n n1n n1p vcm ibias2 itune2 cmo2 cmc2 vdd khub_gm

* integrator onto the output
Xgm3 vdd vss n1p n1n outp outn vcm ibias3 itune3 cmo3 cmc3 vdd khub_gm

* feedback, outputs crossed for negative feedback
Xgm4 vdd vss outp outn n1n n1p vcm ibias4 itune4 cmo4 cmc4 vdd khub_gm

* C1, C2 and the node-1 compensation, drawn as one MIM array. With the compensation and the
* inputs of gm2 and gm3, C1 makes about 58 pF differential, and C2 about 125 pF with the
* loads and the gm4 inputs.
Xcap n1p n1n outp outn vss khub_cap

* wire-load estimates for the feeds between the cells and the array, which are not drawn
Cwn1p n1p vss 40f
Cwn1n n1n vss 40f
Cwoutp outp vss 40f
Cwoutn outn vss 40f

.ends khub_biquad_open
