* ss_hot
.temp 105
.param vdd=1.62
