* khub_gm as its Verilog-A model, with the cell's ports
* The deck sets the fitted parameters (gm0, alpha1, ...) with .param, and
* build/model/khub_gm.osdi is loaded before the circuit is read.
.model khub_gm_va khub_gm gm0={gm0} alpha1={alpha1} alpha2={alpha2} gout={gout}
+ cin={cin} cout={cout} tau={tau} sth={sth} kf={kf} vdfit={vdfit}
+ vdknee={vdknee} gcm={gcm}

.subckt khub_gm vdd vss inp inn outp outn vcm ibias itune cmo cmc band
N1 inp inn outp outn vcm khub_gm_va

* bias, loop and band pins are not used by the model, so they are tied off
Ribias ibias vss 1G
Ritune itune vss 1G
Rcmo cmo vss 1G
Rcmc cmc vss 1G
Rband band vss 1G
.ends khub_gm
