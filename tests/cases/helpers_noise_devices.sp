* Noise record of a small kit-style hierarchy, as noise_top prints it
* ngspice -b helpers_noise_devices.sp, run in tests/cases, writes helpers_noise_devices.txt

* stand-ins for the kit cells, each wrapping one BSIM4 device
.model nlvt nmos level=54
.model plvt pmos level=54
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b nlvt w=2u l=1u
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b plvt w=4u l=1u
.ends

.subckt core in out pb vdd vss
x139 out in vss vss sky130_fd_pr__nfet_01v8_lvt
x191 out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt
.ends
.subckt mirror pb vdd
xm2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt
.ends
.subckt bias pb vdd
xa0 pb vdd mirror
.ends
.subckt khub in out pb vdd vss
xcore in out pb vdd vss core
xbias pb vdd bias
.ends

Vdd vdd 0 1.8
Vin in 0 dc 0.6 ac 1
Ibias pb 0 5u
xkhub in out pb vdd 0 khub
rinp out 0 200k

.control
noise v(out) vin dec 5 0.5 250 1
setplot noise2
print all > helpers_noise_devices.txt
.endc
.end
