* Stand-ins for khub_gm, khub_bias and khub_cap with the extracted cells' ports
* They need no PDK models, so the model decks run through ngspice in milliseconds.

* 140 nS that saturates as tanh(vd / 0.35 V), behind a 10 us lag, with 333 MOhm
* from each output to vcm, 2 pF on each input and 1 pF on each output
.subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc band
Elag lagin vss inp inn 1
Rlag lagin vd 1meg
Clag vd vss 10p
Bp vss outp i = 49n*tanh(v(vd)/0.35)
Bn outn vss i = 49n*tanh(v(vd)/0.35)
Rp outp vcm 333meg
Rn outn vcm 333meg
Cinp inp vss 2p
Cinn inn vss 2p
Coutp outp vss 1p
Coutn outn vss 1p
Rbias ibias vss 1G
Rtune itune vss 1G
Rcmo cmo vss 1G
Rcmc cmc vss 1G
.ends khub_gm

.subckt khub_bias vdd vss iref trim0 trim1 trim2 ibias1 ibias2 ibias3 ibias4 itune1 itune2 itune3 itune4
Riref iref vss 10meg
.ends khub_bias

.subckt khub_cap n1p n1n outp outn vss
C1 n1p n1n 63p
C2 outp outn 126p
.ends khub_cap
