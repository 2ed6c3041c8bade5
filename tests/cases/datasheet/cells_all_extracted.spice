* The cells of bench ac
* khub_gm, extracted by Magic
.subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc
X0 vdd ibias sn vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20
.ends khub_gm
* khub_bias, extracted by Magic
.subckt khub_bias vdd vss iref trim0 trim1 trim2 ibias1 ibias2 ibias3 ibias4 itune1 itune2 itune3 itune4
X0 ref ref y vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=8
.ends khub_bias
* khub_cap, extracted by Magic
.subckt khub_cap n1p n1n outp outn vss
X0 n1p vss sky130_fd_pr__cap_mim_m3_1 l=26.85 w=26.85
.ends khub_cap
