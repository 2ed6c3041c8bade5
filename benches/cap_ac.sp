* khub_cap floating capacitances C1 and C2, each as a transcapacitance at 1 kHz
Xdut n1p n1n outp outn 0 khub_cap

* Each node sits on its own source, so the bottom plates' load to vss draws current
* from the driven source only and never reaches the node that is read.
Vn1p n1p 0 dc 0 ac 1
Vn1n n1n 0 dc 0 ac 0
Voutp outp 0 dc 0 ac 0
Voutn outn 0 dc 0 ac 0

.control
* C1: drive n1p, read the current into n1n
ac lin 1 1k 1k
let c1 = imag(i(vn1n)) / (2 * pi * 1k)

* C2: drive outp, read the current into outn
alter vn1p acmag = 0
alter voutp acmag = 1
ac lin 1 1k 1k
let c2 = imag(i(voutn)) / (2 * pi * 1k)

let c1_pf = ac1.c1 * 1e12
let c2_pf = c2 * 1e12
let c2_over_c1 = c2_pf / c1_pf
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c2_over_c1 = $&c2_over_c1"
.endc
.end
