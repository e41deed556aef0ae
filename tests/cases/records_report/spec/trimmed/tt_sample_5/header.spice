* tt sample 5
.option seed=5
.temp 27
.param vdd=3.3
.param vddd=1.2
