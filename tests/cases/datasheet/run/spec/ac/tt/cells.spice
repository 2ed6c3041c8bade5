* The cells of bench ac
* khub_gm, extracted by Magic
.subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc
.ends khub_gm
* khub_bias
.subckt khub_bias vdd vss iref
.ends khub_bias
