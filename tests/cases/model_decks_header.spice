* Corner header for the deck tests: supply and temperature only, no PDK models
.param vdd=1.3
.temp 27
