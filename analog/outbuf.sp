* outbuf
.subckt outbuf vdd vss vp vn out_p out_n ib
.ends outbuf
