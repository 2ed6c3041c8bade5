* KHUB harmonic distortion at the trim extremes, codes 000 and 111
.include cells/khub_biquad.spice
.include cells/khub.spice
.include benches/fixture.spice
Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din 0 dc 0 sin(0 100m 20)

* Same record as the thd bench: the last 20 Hz period of 75 ms.
.control
set wr_singlescale
set wr_vecnames
foreach code 0 7
  alterparam code = $code
  reset
  tran 20u 75m 25m 20u
  linearize v(outp) v(outn) v(din)
  wrdata thd_code{$code}.txt v(outp,outn) v(din)
end
.endc
.end
