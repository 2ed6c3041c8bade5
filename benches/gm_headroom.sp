* khub_gm saturation margin with the inputs at 0.45/0.55 V and 0.55/0.45 V
* The self-cascoded mirror units sit near the edge of saturation on purpose. Diode and
* output stacks share that Vds, so they are printed apart and not held to 4 UT.
Xdut vdd 0 inp inn outp outn vcm ibias itune cm cm khub_gm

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

.control
set pfet = msky130_fd_pr__pfet_01v8_lvt
set nfet = msky130_fd_pr__nfet_01v8_lvt
set margin = 1

foreach vd 0.1 -0.1
  alter Vd dc = $vd
  op
  foreach unit m1p1 m1n1 mnp1 mnn1 mbpp1 mbpn1 mcp1a mcp2 mcn1a mcn2 mtp1 mtn1
    let excess = abs(@m.xdut.x{$unit}.{$pfet}[vds]) - abs(@m.xdut.x{$unit}.{$pfet}[vdsat])
    if excess < $margin
      set margin = "$&excess"
      set worst = "$unit at vd $vd"
    end
  end
  foreach unit mocp1 mocn1 mkcp1 mkcn1
    let excess = abs(@m.xdut.x{$unit}.{$nfet}[vds]) - abs(@m.xdut.x{$unit}.{$nfet}[vdsat])
    if excess < $margin
      set margin = "$&excess"
      set worst = "$unit at vd $vd"
    end
  end
  let stack = @m.xdut.xmop1.{$nfet}[vds] - @m.xdut.xmop1.{$nfet}[vdsat]
  let stack_mv = stack * 1000
  echo "mirror_unit_margin_mv = $&stack_mv"
end

let ut = 1.380649e-23 * (v(temp) + 273.15) / 1.602177e-19
let margin_mv = $margin * 1000
let margin_ut = $margin / ut
echo "margin_mv = $&margin_mv"
echo "margin_ut = $&margin_ut"
echo "smallest margin: $worst"
.endc
.end
