* pfd
.subckt pfd vdd vss ref div en up dn
.ends pfd
