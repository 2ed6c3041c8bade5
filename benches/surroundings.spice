* KHUB surroundings in the application: trim pins, reference, preamplifier source, ADC driver load
* Each deck adds the supply (vdd), the reference current (iref from vdd), the differential
* input source din, whose voltage is v(inp) - v(inn) before the source resistors, and the
* filter, either whole (fixture.spice) or as its blocks.
.param code=3

* static trim pins
Vtrim2 trim2 0 {vdd*floor(code/4)}
Vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}

* 0.5 V reference behind its source resistance
Vref vref 0 0.5
Rvcm vref vcm 100k

* preamplifier output, 50 kOhm per side around 0.5 V
Vincm incm 0 0.5
Einp inps incm din 0 0.5
Einn incm inns din 0 0.5
Rinp inps inp 50k
Rinn inns inn 50k

* ADC driver input
Cloadp outp 0 1p
Cloadn outn 0 1p
