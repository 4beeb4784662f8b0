* ss
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp 125
.param vdd=0.665
.param rscale=1.0
