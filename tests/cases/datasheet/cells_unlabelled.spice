* The cells of bench ac
.subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc
.ends khub_gm
