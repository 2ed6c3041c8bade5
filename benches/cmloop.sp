* KHUB common-mode loop gain at the cmo/cmc joins, by voltage and current injection
* Node 1 carries the loops of gm1, gm2 and gm4. They are broken together and driven from
* one source, because breaking one of them alone returns L/(1+2L) and never crosses unity.
* cmo is a diode at a few nA and cmc carries the sink gates, so neither side of the join
* is a low impedance. Voltage injection alone drops the gate load from cmo and overstates
* the margin, so each join gets a series voltage source and a shunt current source, and the
* loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2) from the two runs.
.include cells/khub_biquad.spice
.include benches/surroundings.spice
Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din 0 dc 0

Xbias vdd 0 iref trim0 trim1 trim2 ibias1 ibias2 ibias3 ibias4 itune1 itune2 itune3 itune4 khub_bias
Xcore vdd 0 inp inn outp outn vcm ibias1 ibias2 ibias3 ibias4 itune1 itune2 itune3 itune4
+ cmo1 cmc1 cmo2 cmc2 cmo3 cmc3 cmo4 cmc4 khub_biquad_open

* node 1 joins
Vbreak1 cmc1 cmo1 dc 0 ac 1
Vbreak2 cmc2 cmo2 dc 0 ac 1
Vbreak4 cmc4 cmo4 dc 0 ac 1
Ishunt1 0 cmc1 dc 0 ac 0
Ishunt2 0 cmc2 dc 0 ac 0
Ishunt4 0 cmc4 dc 0 ac 0

* output join
Vbreak3 cmc3 cmo3 dc 0 ac 0
Ishunt3 0 cmc3 dc 0 ac 0

.control
set sweep = ( dec 20 1 10meg )

* node 1, voltage then current
ac $sweep
let tv1 = -v(cmo1)/v(cmc1)
alter vbreak1 acmag = 0
alter vbreak2 acmag = 0
alter vbreak4 acmag = 0
alter ishunt1 acmag = 1
alter ishunt2 acmag = 1
alter ishunt4 acmag = 1
ac $sweep
let ix1 = i(vbreak1)
let ti1 = ix1/(1 - ix1)
let loop1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let gain1 = mag(loop1)
meas ac ugf1_hz when gain1=1 fall=1
let phase1 = 180/pi*cph(loop1)
meas ac ph1 find phase1 at=ugf1_hz
let node1 = 180 + ph1
echo "pm_deg = $&node1"

* output, voltage then current
alter ishunt1 acmag = 0
alter ishunt2 acmag = 0
alter ishunt4 acmag = 0
alter vbreak3 acmag = 1
ac $sweep
let tv3 = -v(cmo3)/v(cmc3)
alter vbreak3 acmag = 0
alter ishunt3 acmag = 1
ac $sweep
let ix3 = i(vbreak3)
let ti3 = ix3/(1 - ix3)
let loop3 = (ac3.tv3*ti3 - 1)/(ac3.tv3 + ti3 + 2)
let gain3 = mag(loop3)
meas ac ugf3_hz when gain3=1 fall=1
let phase3 = 180/pi*cph(loop3)
meas ac ph3 find phase3 at=ugf3_hz
let node2 = 180 + ph3
echo "pm_deg = $&node2"
.endc
.end
