* ff_hot
.temp 125
.param vdd=3.6
.param vddd=1.32
