* khub_gm transconductance against input common mode, 0.48 to 0.52 V
Xdut vdd 0 inp inn outp outn vcm ibias itune cm cm vdd khub_gm

Vdd vdd 0 {vdd}
Vcm vcm 0 0.5
Iibias ibias 0 10n
Iitune itune 0 20n

Vic ic 0 0.5
Vd vd 0 0
Einp inp ic vd 0 0.5
Einn inn ic vd 0 -0.5

Voutp outp 0 0.5
Voutn outn 0 0.5

.control
set gms = ( )
foreach common 0.48 0.49 0.50 0.51 0.52
  alter Vic dc = $common
  dc Vd -1m 1m 1m
  let slope = (i(voutp)[2] - i(voutp)[0]) / 2m
  set gms = ( $gms "$&slope" )
end

let gm_low = $gms[1]
let gm_mid = $gms[3]
let gm_high = $gms[5]
let dgm_pct_per_mv = 100 * (gm_high - gm_low) / gm_mid / 40
let gm_cm048_ns = gm_low * 1e9
let gm_cm052_ns = gm_high * 1e9
echo "dgm_pct_per_mv = $&dgm_pct_per_mv"
echo "gm_cm048_ns = $&gm_cm048_ns"
echo "gm_cm052_ns = $&gm_cm052_ns"
echo "gm against common mode 0.48 to 0.52 V: $gms"
.endc
.end
