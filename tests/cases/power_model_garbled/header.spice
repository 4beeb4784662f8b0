* tt
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param cwire=3e-16
