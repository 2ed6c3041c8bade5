* KHUB 50 Hz common-mode interference, 100 mV peak on both inputs
.include cells/khub_biquad.spice
.include cells/khub.spice
.include benches/fixture.spice
Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din 0 dc 0

* The preamplifier's common mode carries the tone, so it reaches both inputs through
* their 50 kOhm. The response settles within 5 ms, and the last two periods are kept so
* that post.py cm_50hz can check that the 50 Hz phasor no longer moves.
* At tt, the 50 us step with default tolerances lands within 0.02 uV of a 20 us step and
* of reltol=1e-5, and the nominal part's output agrees with .ac within 0.3%. .ac cannot
* replace the transient, because the conversion is far from linear at 100 mV. On a
* mismatch sample it reads half of the transient's figure.
.control
alter @Vincm[sin] = [ 0.5 0.1 50 ]
save outp outn incm
tran 50u 45m 5m 50u
linearize v(outp) v(outn) v(incm)
set wr_singlescale
set wr_vecnames
wrdata cm_50hz.txt v(outp,outn) v(incm)
.endc
.end
