* The cells of bench bias_dc
* khub_bias
.subckt khub_bias vdd vss iref
.ends khub_bias
