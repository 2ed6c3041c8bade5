* KHUB start-up from 0 V with a 100 us supply and reference ramp
.include cells/khub_biquad.spice
.include cells/khub.spice
.include benches/fixture.spice
Vsupply vdd 0 pwl(0 0 100u {vdd})
Iref vdd iref pwl(0 0 100u 20n)
Vdin din 0 dc 0

* 12.5 ms covers the 10 ms limit and the 2 ms after it over which post.py startup
* averages the power and checks that the gates hold
.control
save outp outn vdd vsupply#branch
save xkhub.xcore.xcore.xgm1.g xkhub.xcore.xcore.xgm2.g xkhub.xcore.xcore.xgm3.g xkhub.xcore.xcore.xgm4.g
tran 10u 12.5m 0 10u uic
let vocm = (v(outp) + v(outn)) / 2
let isupply = -i(vsupply)
let gate1 = v(xkhub.xcore.xcore.xgm1.g)
let gate2 = v(xkhub.xcore.xcore.xgm2.g)
let gate3 = v(xkhub.xcore.xcore.xgm3.g)
let gate4 = v(xkhub.xcore.xcore.xgm4.g)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vocm isupply v(vdd) gate1 gate2 gate3 gate4
.endc
.end
