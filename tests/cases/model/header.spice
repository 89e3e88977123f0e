* ideal cell supply and temperature
.param vdd=1.8
.temp 27
