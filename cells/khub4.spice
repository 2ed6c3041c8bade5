* khub4: fourth-order anti-alias filter, 150 Hz (band = 1) or 40 Hz (band = 0)
.subckt khub4 vdd vss inp inn outp outn vcm iref trim2 trim1 trim0 band
Xbias vdd vss iref trim0 trim1 trim2 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8
+ itune1 itune2 itune3 itune4 itune5 itune6 itune7 itune8 khub4_bias

* stage A, Q 1.307
* The high-Q stage goes first: its distortion cancels better at the THD tones, and
* its peaking divides stage B's noise near the cutoff.
XstageA vdd vss inp inn n1ap n1an ap an vcm band ibias1 ibias2 ibias3 ibias4
+ itune1 itune2 itune3 itune4 khub4_stage
XcapA n1ap n1an ap an vss khub4_cap_a

* stage B, Q 0.541
XstageB vdd vss ap an n1bp n1bn outp outn vcm band ibias5 ibias6 ibias7 ibias8
+ itune5 itune6 itune7 itune8 khub4_stage
XcapB n1bp n1bn outp outn vss khub4_cap_b
.ends khub4
