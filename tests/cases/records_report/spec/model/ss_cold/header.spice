* ss_cold
.temp -40
.param vdd=3.0
.param vddd=1.08
