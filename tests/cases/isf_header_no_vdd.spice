* ss
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.temp 125
.param rscale=1.0
