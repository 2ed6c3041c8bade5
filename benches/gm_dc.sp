* khub_gm transconductance, MR conductance, follower gm and supply current
Xdut vdd 0 inp inn outp outn vcm ibias itune cm cm vdd khub_gm

Vdd vdd 0 {vdd}
Vcm vcm 0 0.5
Iibias ibias 0 10n
Iitune itune 0 20n

* differential input vd around a 0.5 V common mode
Vic ic 0 0.5
Vd vd 0 0
Einp inp ic vd 0 0.5
Einn inn ic vd 0 -0.5

* outputs held at 0.5 V, i(Voutp) is the current out of outp
Voutp outp 0 0.5
Voutn outn 0 0.5

* The unit lists ($mmp, $mrpa and the others) come from benches/probes.py, which finds
* each khub_gm group in the netlist by its nets, so the extracted cell is probed too.
.control
set pfet = msky130_fd_pr__pfet_01v8_lvt

* supply current and follower gm at vd = 0
op
let supply_na = -i(vdd) * 1e9
let gmf = 0
foreach unit $mmp $m1p $m1sp $mnp
  let gmf = gmf + @m.xdut.{$unit}.{$pfet}[gm]
end
let gmf_ns = gmf * 1e9
echo "supply_na = $&supply_na"
echo "gmf_ns = $&gmf_ns"

* small signal, with the currents of the MR halves at sp and sn for g0MR
save all
foreach unit $mrpa $mrna
  save @m.xdut.{$unit}.{$pfet}[id]
end
dc Vd -1m 1m 1m
let gm = (i(voutp)[2] - i(voutp)[0]) / 2m

* ngspice gives [id] along the channel in the device's own operating mode, so a
* half extracted with drain and source swapped adds the same current.
let iplus = 0 * v(xdut.sp)
foreach unit $mrpa
  let iplus = iplus + @m.xdut.{$unit}.{$pfet}[id]
end
let iminus = 0 * v(xdut.sn)
foreach unit $mrna
  let iminus = iminus + @m.xdut.{$unit}.{$pfet}[id]
end
let imr = (iplus - iminus) / 2
let vmr = v(xdut.sp) - v(xdut.sn)
let g0mr = (imr[2] - imr[0]) / (vmr[2] - vmr[0])
let gm_ns = gm * 1e9
let gm_sign = gm / abs(gm)
let g0mr_ns = g0mr * 1e9
let r_ratio = op1.gmf / g0mr
echo "gm_ns = $&gm_ns"
echo "gm_sign = $&gm_sign"
echo "g0mr_ns = $&g0mr_ns"
echo "r_ratio = $&r_ratio"

* large signal, chord Gm at 50 and 100 mV
dc Vd -100m 100m 50m
let gm50 = (i(voutp)[3] - i(voutp)[1]) / 100m
let gm100 = (i(voutp)[4] - i(voutp)[0]) / 200m

let gm50_ns = gm50 * 1e9
let gm100_ns = gm100 * 1e9
let gm100_pct = 100 * (gm100 / dc1.gm - 1)
echo "gm50_ns = $&gm50_ns"
echo "gm100_ns = $&gm100_ns"
echo "gm100_pct = $&gm100_pct"

* transfer curve for the cell's harmonics, which benches/probes.py takes from it
dc Vd -150m 150m 1m
set wr_singlescale
set wr_vecnames
wrdata transfer.txt i(voutp) i(voutn)
.endc
.end
