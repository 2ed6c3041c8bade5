* KHUB cutoff and passband gain at the default trim code
.include cells/khub_biquad.spice
.include cells/khub.spice
.include benches/fixture.spice
Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din 0 dc 0 ac 1

.control
ac dec 50 1 10k
let gain = vdb(outp, outn)
meas ac gain_10hz_db find gain at=10
let target = gain_10hz_db - 3
meas ac fc_hz when gain=target fall=1
.endc
.end
