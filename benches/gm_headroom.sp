* khub_gm saturation margin with the inputs at 0.45/0.55 V and 0.55/0.45 V, and the itune pin
* The self-cascoded mirror units sit near the edge of saturation on purpose. Diode and
* output stacks share that Vds, so they are printed apart and not held to 4 UT.
Xdut vdd 0 inp inn outp outn vcm ibias itune cm cm vdd khub_gm

Vdd vdd 0 {vdd}
Vcm vcm 0 0.5
Iibias ibias 0 10n
Iitune itune 0 20n

Vic ic 0 0.5
Vd vd 0 0.1
Einp inp ic vd 0 0.5
Einn inn ic vd 0 -0.5

Voutp outp 0 0.5
Voutn outn 0 0.5

* run temperature for UT
Btemp temp 0 V={temper}

* The unit lists ($m1p, $mop and the others) come from benches/probes.py, which finds
* each khub_gm group in the netlist by its nets. An extraction may swap drain and
* source, so every Vds and Vdsat is taken as a magnitude.
.control
set pfet = msky130_fd_pr__pfet_01v8_lvt
set nfet = msky130_fd_pr__nfet_01v8_lvt
set margin = 1

foreach vd 0.1 -0.1
  alter Vd dc = $vd
  op
  foreach unit $m1p $m1n $m1sp $m1sn $mnp $mnn $mbpp $mbpn $mcp1 $mcp2 $mcn1 $mcn2 $mtp $mtn $mtsp $mtsn
    let excess = abs(@m.xdut.{$unit}.{$pfet}[vds]) - abs(@m.xdut.{$unit}.{$pfet}[vdsat])
    if excess < $margin
      set margin = "$&excess"
      set worst = "$unit at vd $vd"
    end
  end
  foreach unit $mocp $mocn $mkcp $mkcn $mf
    let excess = abs(@m.xdut.{$unit}.{$nfet}[vds]) - abs(@m.xdut.{$unit}.{$nfet}[vdsat])
    if excess < $margin
      set margin = "$&excess"
      set worst = "$unit at vd $vd"
    end
  end

  * the least of the outp mirror units
  set stack = 1
  foreach unit $mop
    let excess = abs(@m.xdut.{$unit}.{$nfet}[vds]) - abs(@m.xdut.{$unit}.{$nfet}[vdsat])
    if excess < $stack
      set stack = "$&excess"
    end
  end
  let stack_mv = $stack * 1000
  echo "mirror_unit_margin_mv = $&stack_mv"
end

* itune pin at the lowest input common mode, where the bias splitter has least room
* The follower's sink under MR's gate may leave saturation here, which only trims
* the follower's current, so it is printed and not held to 4 UT.
alter Vic dc = 0.45
alter Vd dc = 0
op
let itune_pin_v = v(itune)
let level_shift_v = v(itune) - v(xdut.g)
let gate_v = v(xdut.g)
echo "itune_pin_v = $&itune_pin_v"
echo "level_shift_v = $&level_shift_v"
echo "mr_gate_v = $&gate_v"

let ut = 1.380649e-23 * (v(temp) + 273.15) / 1.602177e-19
let margin_mv = $margin * 1000
let margin_ut = $margin / ut
echo "margin_mv = $&margin_mv"
echo "margin_ut = $&margin_ut"
echo "# smallest margin: $worst"
.endc
.end
