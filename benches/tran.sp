* KHUB in transient: 40 Hz passband tone plus 2 kHz stopband tone
.include cells/khub_biquad.spice
.include cells/khub.spice
.include benches/fixture.spice
Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din mid dc 0 sin(0 50m 40)
Vstop mid 0 dc 0 sin(0 50m 2k)

* Both tones have settled by 10 ms, so one 40 Hz period (10 to 35 ms) is kept, in 5 us
* steps for the 2 kHz tone. A later start moves neither figure by 1e-5 dB.
.control
save outp outn din
tran 5u 35m 10m 5u
linearize v(outp) v(outn) v(din)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(outp,outn) v(din)
.endc
.end
