* KHUB common-mode loop gain, each loop broken at its cmo/cmc join
* Node 1 carries the loops of gm1, gm2 and gm4. They are broken together and driven from
* one source, because breaking one of them alone returns L/(1+2L) and never crosses unity.
.include cells/khub_biquad.spice
Vsupply vdd 0 {vdd}
Iref vdd iref 20n

* default code 011
Vtrim2 trim2 0 0
Vtrim1 trim1 0 {vdd}
Vtrim0 trim0 0 {vdd}

* reference, preamplifier and ADC driver as in use
Vref vref 0 0.5
Rvcm vref vcm 100k
Vincm incm 0 0.5
Rinp incm inp 50k
Rinn incm inn 50k
Cloadp outp 0 1p
Cloadn outn 0 1p

Xbias vdd 0 iref trim0 trim1 trim2 ibias1 ibias2 ibias3 ibias4 itune1 itune2 itune3 itune4 khub_bias
Xcore vdd 0 inp inn outp outn vcm ibias1 ibias2 ibias3 ibias4 itune1 itune2 itune3 itune4
+ cmo1 cmc1 cmo2 cmc2 cmo3 cmc3 cmo4 cmc4 khub_biquad_open

* series voltage injection: cmc is a gate, so the loop sees no extra load
Vnode1 inj1 0 dc 0 ac 1
Vnode2 inj2 0 dc 0 ac 0
Ebreak1 cmc1 cmo1 inj1 0 1
Ebreak2 cmc2 cmo2 inj1 0 1
Ebreak4 cmc4 cmo4 inj1 0 1
Ebreak3 cmc3 cmo3 inj2 0 1

.control
ac dec 20 1m 100meg
let loop1 = -v(cmo1)/v(cmc1)
let loop2 = -v(cmo2)/v(cmc2)
let loop4 = -v(cmo4)/v(cmc4)
let gain1 = mag(loop1)
meas ac ugf1_hz when gain1=1 fall=1
let gain2 = mag(loop2)
meas ac ugf2_hz when gain2=1 fall=1
let gain4 = mag(loop4)
meas ac ugf4_hz when gain4=1 fall=1
let phase1 = 180/pi*cph(loop1)
let phase2 = 180/pi*cph(loop2)
let phase4 = 180/pi*cph(loop4)
meas ac ph1 find phase1 at=ugf1_hz
meas ac ph2 find phase2 at=ugf2_hz
meas ac ph4 find phase4 at=ugf4_hz
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let pm4 = 180 + ph4
let node1 = pm1
if pm2 < node1
  let node1 = pm2
end
if pm4 < node1
  let node1 = pm4
end
echo "pm_deg = $&node1"

alter @vnode1[acmag] = 0
alter @vnode2[acmag] = 1
ac dec 20 1m 100meg
let loop3 = -v(cmo3)/v(cmc3)
let gain3 = mag(loop3)
meas ac ugf3_hz when gain3=1 fall=1
let phase3 = 180/pi*cph(loop3)
meas ac ph3 find phase3 at=ugf3_hz
let node2 = 180 + ph3
echo "pm_deg = $&node2"
.endc
.end
