* KHUB cutoff and passband gain at the default trim code
.include cells/khub_biquad.spice
.include cells/khub.spice
.include benches/fixture.spice
Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din 0 dc 0 ac 1

* The cutoff and the 10 Hz gain come from this record (post.py ac).
.control
ac dec 50 1 10k
set wr_singlescale
set wr_vecnames
wrdata ac.txt vdb(outp,outn)
.endc
.end
