* Behavioural bias
.subckt bias vdd vss pd ib_ring ib_sspd ib_dzpump ib_outbuf
Iring vdd ib_ring 20u
Isspd vdd ib_sspd 20u
Idz vdd ib_dzpump 20u
Iout vdd ib_outbuf 20u
.ends bias
