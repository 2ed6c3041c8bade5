* KHUB in transient: 40 Hz passband tone plus 2 kHz stopband tone
.include cells/khub_biquad.spice
.include cells/khub.spice
.include benches/fixture.spice
Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din mid dc 0 sin(0 50m 40)
Vstop mid 0 dc 0 sin(0 50m 2k)

* only the last 40 Hz period (25 to 50 ms) is kept, 5 us steps for the 2 kHz tone
.control
tran 5u 50m 25m 5u
linearize v(outp) v(outn) v(din)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(outp,outn) v(din)
.endc
.end
