* KHUB start-up from 0 V with the reference current arriving 3 ms after the supply
.include cells/khub_biquad.spice
.include cells/khub.spice
.include benches/fixture.spice
Vsupply vdd 0 pwl(0 0 100u {vdd})
Iref vdd iref pwl(0 0 3m 0 3.1m 20n)
Vdin din 0 dc 0

* Node 1 is recorded as well, because the common-mode latch met at power-up held node 1
* near vdd together with the outputs. 12.5 ms covers the 10 ms limit and the 2 ms after
* it over which post.py startup_late checks that the gates hold.
.control
save outp outn xkhub.xcore.xcore.n1p xkhub.xcore.xcore.n1n
save xkhub.xcore.xcore.xgm1.g xkhub.xcore.xcore.xgm2.g xkhub.xcore.xcore.xgm3.g xkhub.xcore.xcore.xgm4.g
tran 10u 12.5m 0 10u uic
let vocm = (v(outp) + v(outn)) / 2
let n1cm = (v(xkhub.xcore.xcore.n1p) + v(xkhub.xcore.xcore.n1n)) / 2
let gate1 = v(xkhub.xcore.xcore.xgm1.g)
let gate2 = v(xkhub.xcore.xcore.xgm2.g)
let gate3 = v(xkhub.xcore.xcore.xgm3.g)
let gate4 = v(xkhub.xcore.xcore.xgm4.g)
set wr_singlescale
set wr_vecnames
wrdata startup_late.txt vocm n1cm gate1 gate2 gate3 gate4
.endc
.end
