* KHUB common-mode current steps at node 1 and at the outputs, every loop closed
.include cells/khub_biquad.spice
.include cells/khub.spice
.include benches/fixture.spice
Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din 0 dc 0

* 2 nA per side moves the common mode by a few mV, well inside the CMFB pairs' linear range.
* Node 1 is no port of khub, so its sources connect to the flattened net names.
Inode1p 0 xkhub.xcore.xcore.n1p pwl(0 0 1m 0 1.001m 2n)
Inode1n 0 xkhub.xcore.xcore.n1n pwl(0 0 1m 0 1.001m 2n)
Ioutp 0 outp pwl(0 0 3m 0 3.001m 2n)
Ioutn 0 outn pwl(0 0 3m 0 3.001m 2n)

* The ringing is followed down to 0.2% of a 3 mV step (6 uV), which the default
* tolerances would bury. Tighter ones than these move no figure by more than 0.1%.
.options reltol=1e-5 vntol=1e-8 abstol=1e-15
.control
tran 0.5u 5m 0.5m 0.5u
let n1cm = (v(xkhub.xcore.xcore.n1p) + v(xkhub.xcore.xcore.n1n)) / 2
let vocm = (v(outp) + v(outn)) / 2
linearize n1cm vocm
set wr_singlescale
set wr_vecnames
wrdata cmstep.txt n1cm vocm
.endc
.end
