* KHUB 10 Hz passband gain against input common mode, 0.45 to 0.55 V
.include cells/khub_biquad.spice
.include cells/khub.spice
.include benches/fixture.spice
Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din 0 dc 0 ac 1

* One record per common mode, read by post.py cm_gain. The plots are destroyed first, so
* a failed ac leaves no record rather than the last one. keepopinfo keeps the operating
* point, whose input common mode goes into the record beside the response.
.control
option keepopinfo
set wr_singlescale
set wr_vecnames
foreach millivolts 450 500 550
  destroy all
  let common = $millivolts / 1000
  alter Vincm dc = $&common
  ac dec 50 5 20
  let incm = real(frequency) * 0 + (op1.v(inp) + op1.v(inn)) / 2
  wrdata cm_gain_{$millivolts}mv.txt vdb(outp,outn) incm
end
.endc
.end
