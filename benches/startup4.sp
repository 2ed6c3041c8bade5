* KHUB4 start-up from 0 V in each band, then the band changed while running
.include cells/khub4_stage.spice
.include cells/khub4.spice
.include benches/surroundings.spice

* KLU takes about a third less time than the default solver on this netlist, with the
* same operating point and AC response to 1 ppm. No .noise runs here, which KLU breaks.
* Gear integration: while ref climbs through the bias sinks' threshold, the inner nodes
* of their 20 um stacks carry picoamps, and one node of a stack jumps to 0.6 to 0.9 V
* between neighbours near 0.1 to 0.3 V. Under the trapezoidal rule the step then falls to
* nanoseconds and the run does not end (slow and tt); gear passes the same event with
* ordinary steps.
.option klu method=gear

Vsupply vdd 0 pwl(0 0 100u {vdd})
Iref vdd iref pwl(0 0 100u 20n)
Vdin din 0 dc 0

* band pin
* fixture4.spice holds the pin static, so the filter is placed here instead. The pin
* follows the supply, starts in the band that Vfirst selects and changes to the other
* band at 12.5 ms, so one plain alter of Vfirst sets up the second run.
Vfirst first 0 dc 1
Vchange change 0 pwl(0 0 12.5m 0 12.51m 1)
Bband band 0 V = v(vdd) * abs(v(first) - v(change))

Xkhub4 vdd 0 inp inn outp outn vcm iref trim2 trim1 trim0 band khub4

* Each half of a record runs 12.5 ms: the 10 ms limit, and the 2 ms over which post.py
* startup4 averages the power and checks that the common mode holds.
.control
save outp outn xkhub4.ap xkhub4.an vdd band vsupply#branch
tran 10u 25m 0 10u uic
let vocm = (v(outp) + v(outn)) / 2
let vacm = (v(xkhub4.ap) + v(xkhub4.an)) / 2
let isupply = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata startup4_band1.txt vocm vacm isupply v(vdd) v(band)

alter Vfirst dc = 0
tran 10u 25m 0 10u uic
let vocm = (v(outp) + v(outn)) / 2
let vacm = (v(xkhub4.ap) + v(xkhub4.an)) / 2
let isupply = -i(vsupply)
wrdata startup4_band0.txt vocm vacm isupply v(vdd) v(band)
.endc
.end
