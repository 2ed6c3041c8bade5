* khub_gm level-shift loop gain at every cell, by voltage injection at the follower gates
* benches/probes.py moves each follower gate from the itune pin to lsb and puts a series
* source Vbreak between them. The gate is a few femtofarads against the pin's 4 pF, so
* the voltage ratio alone is the loop gain, with the bias splitter's sink on the pin.
.include cells/khub_biquad.spice
.include cells/khub.spice
.include benches/fixture.spice
Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din 0 dc 0

.control
ac dec 20 1 10meg
let t1 = -v(xkhub.itune1)/v(xkhub.xcore.xcore.xgm1.lsb)
let t2 = -v(xkhub.itune2)/v(xkhub.xcore.xcore.xgm2.lsb)
let t3 = -v(xkhub.itune3)/v(xkhub.xcore.xcore.xgm3.lsb)
let t4 = -v(xkhub.itune4)/v(xkhub.xcore.xcore.xgm4.lsb)
set wr_singlescale
set wr_vecnames
wrdata lsloop.txt t1 t2 t3 t4
echo "lsloop_complete = 1"
.endc
.end
