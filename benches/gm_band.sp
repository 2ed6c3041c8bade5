* khub_gm transconductance in both bands and their ratio
Xdut vdd 0 inp inn outp outn vcm ibias itune cm cm band khub_gm

Vdd vdd 0 {vdd}
Vcm vcm 0 0.5
Vband band 0 {vdd}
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

.control
save i(voutp)
dc Vd -1m 1m 1m
let gm_band1_ns = (i(voutp)[2] - i(voutp)[0]) / 2m * 1e9
echo "gm_band1_ns = $&gm_band1_ns"

alter Vband dc = 0
dc Vd -1m 1m 1m
let gm_band0_ns = (i(voutp)[2] - i(voutp)[0]) / 2m * 1e9

let band_ratio = gm_band0_ns / dc1.gm_band1_ns
echo "gm_band0_ns = $&gm_band0_ns"
echo "band_ratio = $&band_ratio"
.endc
.end
