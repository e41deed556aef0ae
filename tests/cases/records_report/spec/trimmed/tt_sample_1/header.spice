* tt sample 1
.option seed=1
.temp 27
.param vdd=3.3
.param vddd=1.2
