* KHUB harmonic distortion at the trim extremes, codes 000 and 111
.include cells/khub_biquad.spice
.include cells/khub.spice
.include benches/fixture.spice
Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din 0 dc 0 sin(0 100m 20)

* Same record as the thd bench, one 20 Hz period from 15 to 65 ms. Code 000 settles
* slowest, and a 12.5 ms start already moves its hd2 by 0.004 dB. reset drops the
* save list, so it is given again for each code.
.control
set wr_singlescale
set wr_vecnames
foreach code 0 7
  alterparam code = $code
  reset
  save outp outn din
  tran 20u 65m 15m 20u
  linearize v(outp) v(outn) v(din)
  wrdata thd_code{$code}.txt v(outp,outn) v(din)
end
.endc
.end
