* khub: anti-alias filter top level
.subckt khub vdd vss inp inn outp outn vcm iref trim2 trim1 trim0
Xbias vdd vss iref trim0 trim1 trim2 ibias1 ibias2 ibias3 ibias4 itune1 itune2 itune3 itune4 khub_bias
Xcore vdd vss inp inn outp outn vcm ibias1 ibias2 ibias3 ibias4 itune1 itune2 itune3 itune4 khub_biquad
.ends khub
