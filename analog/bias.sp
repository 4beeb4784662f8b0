* bias
.subckt bias vdd vss pd ib_ring ib_sspd ib_dzpump ib_outbuf
.ends bias
