* khub4 in its application: the surroundings of khub with the band pin
.include surroundings.spice
.param band=1

* static band pin
Vband band 0 {vdd*band}

Xkhub4 vdd 0 inp inn outp outn vcm iref trim2 trim1 trim0 band khub4
