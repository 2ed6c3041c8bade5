* KHUB trim code changed while running, under a 20 Hz tone of 50 mV peak
.include cells/khub_biquad.spice
.include cells/khub.spice
.include benches/fixture.spice
Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din 0 dc 0 sin(0 50m 20)

* supply for the edges in .control
.csparam supply={vdd}

* The fixture holds the trim pins at code 011. alter turns their sources into 5 us
* edges: trim2 rises at 25 ms (111), and all three fall at 175 ms (000). Each code
* then runs for three 20 Hz periods, the last two of which give its settled tone.
* Both steps fall on zero crossings of the tone, where the codes' different phase
* at 20 Hz sets the old and new waveforms furthest apart.
.control
alter @vtrim2[pwl] = [ 0 0 25m 0 25.005m $&supply 175m $&supply 175.005m 0 ]
alter @vtrim1[pwl] = [ 0 $&supply 175m $&supply 175.005m 0 ]
alter @vtrim0[pwl] = [ 0 $&supply 175m $&supply 175.005m 0 ]
save outp outn trim2 trim1 trim0 vdd
tran 10u 325m 0 10u
linearize v(outp) v(outn) v(trim2) v(trim1) v(trim0) v(vdd)
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata trim_step.txt vout vocm v(trim2) v(trim1) v(trim0) v(vdd)
.endc
.end
