* tt sample 2
.option seed=2
.temp 27
.param vdd=3.3
.param vddd=1.2
