* KHUB noise contributions by device group, default code 011
.include cells/khub_biquad.spice
.include cells/khub.spice
.include benches/fixture.spice
Vsupply vdd 0 {vdd}
Iref vdd iref 20n
Vdin din 0 dc 0 ac 1

* The trailing 1 asks ngspice for every device's integrated contribution.
.control
noise v(outp,outn) vdin dec 20 0.5 250 1
setplot noise2
print all > noise_devices.txt
.endc
.end
