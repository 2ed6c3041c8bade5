* khub4 in its application: the surroundings of khub with the band pin
.include surroundings.spice
.param band=1

* static band pin
Vband band 0 {vdd*band}

Xkhub4 vdd 0 inp inn outp outn vcm iref trim2 trim1 trim0 band khub4

* Starting guess for every operating point
* Without it Newton's method fails at slow and ngspice falls back to gmin
* stepping (20 to 30 s an operating point at slow, against 7 to 9 s with it), and in
* one slow mismatch sample gmin and source stepping both failed. The values are the
* slow corner's operating point at code 4 (bias nodes, the cells' bias pins, the filter
* nodes and the stages' common-mode lines). The guess without the common-mode lines
* converged directly at tt and fast, in band 0 and at codes 0 and 7 too, but left 3 of 40
* slow samples without an operating point. A nodeset only starts the iteration: the
* solution is ngspice's own.
.nodeset v(xkhub4.xbias.ref)=0.64 v(xkhub4.xbias.sum)=0.66 v(iref)=0.56
.nodeset v(xkhub4.n1ap)=0.5 v(xkhub4.n1an)=0.5 v(xkhub4.ap)=0.5 v(xkhub4.an)=0.5
.nodeset v(xkhub4.n1bp)=0.5 v(xkhub4.n1bn)=0.5 v(outp)=0.5 v(outn)=0.5
.nodeset v(xkhub4.ibias1)=0.57 v(xkhub4.ibias2)=0.57 v(xkhub4.ibias3)=0.57 v(xkhub4.ibias4)=0.57
.nodeset v(xkhub4.ibias5)=0.57 v(xkhub4.ibias6)=0.57 v(xkhub4.ibias7)=0.57 v(xkhub4.ibias8)=0.57
.nodeset v(xkhub4.itune1)=0.5 v(xkhub4.itune2)=0.5 v(xkhub4.itune3)=0.5 v(xkhub4.itune4)=0.5
.nodeset v(xkhub4.itune5)=0.5 v(xkhub4.itune6)=0.5 v(xkhub4.itune7)=0.5 v(xkhub4.itune8)=0.5
.nodeset v(xkhub4.xstagea.cm1)=0.48 v(xkhub4.xstagea.cm2)=0.48 v(xkhub4.xstagea.cm3)=0.48 v(xkhub4.xstagea.cm4)=0.48
.nodeset v(xkhub4.xstageb.cm1)=0.48 v(xkhub4.xstageb.cm2)=0.48 v(xkhub4.xstageb.cm3)=0.48 v(xkhub4.xstageb.cm4)=0.48
