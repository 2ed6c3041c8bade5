* KHUB4 harmonic distortion, 100 mV peak differential, 20 Hz in the 150 Hz band and 10 Hz in the 40 Hz band
.include cells/khub4_stage.spice
.include cells/khub4.spice
.include benches/fixture4.spice

* KLU takes about a third less time than the default solver on this netlist, with the
* same operating point and AC response to 1 ppm. No .noise runs here, which KLU breaks.
.option klu

Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din 0 dc 0 sin(0 100m 20)

* Stage A (Q 1.31) decays with a time constant of 2.8 ms in the 150 Hz band and 10.2 ms
* in the 40 Hz band. Each record keeps the one period that follows about ten of them,
* when the start-up transient is some 85 dB down. Both steps give 2500 samples a period.
.control
save outp outn din band
tran 20u 80m 30m 20u
linearize v(outp) v(outn) v(din) v(band)
set wr_singlescale
set wr_vecnames
wrdata thd4_band1.txt v(outp,outn) v(din) v(band)

alter Vband dc = 0
alter @Vdin[sin] = [ 0 100m 10 ]
tran 40u 200m 100m 40u
linearize v(outp) v(outn) v(din) v(band)
wrdata thd4_band0.txt v(outp,outn) v(din) v(band)
.endc
.end
