* KHUB harmonic distortion, 20 Hz, 100 mV peak differential
.include cells/khub_biquad.spice
.include cells/khub.spice
.include benches/fixture.spice
Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din 0 dc 0 sin(0 100m 20)

* The first 25 ms is over 20 time constants of the filter at 190 Hz, so only
* the last 20 Hz period (25 to 75 ms) is saved. 20 us is 2500 samples a period.
.control
tran 20u 75m 25m 20u
linearize v(outp) v(outn) v(din)
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(outp,outn) v(din)
.endc
.end
