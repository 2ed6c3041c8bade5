* KHUB harmonic distortion, 20 Hz, 100 mV peak differential
.include cells/khub_biquad.spice
.include cells/khub.spice
.include benches/fixture.spice
Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din 0 dc 0 sin(0 100m 20)

* The first 15 ms is over 15 time constants of the filter at 190 Hz, so only one
* 20 Hz period (15 to 65 ms) is kept. 20 us is 2500 samples a period. The start must
* not come earlier, because hd2, about 95 dB down, is the first figure to move.
.control
save outp outn din
tran 20u 65m 15m 20u
linearize v(outp) v(outn) v(din)
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(outp,outn) v(din)
.endc
.end
