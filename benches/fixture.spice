* khub in its application: the whole filter in its surroundings
* The path is relative to this file, so plain ngspice runs that include it by its full
* path (the trim search) find the surroundings too.
.include surroundings.spice

Xkhub vdd 0 inp inn outp outn vcm iref trim2 trim1 trim0 khub
