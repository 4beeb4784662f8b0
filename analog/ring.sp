* ring
.subckt ring vdd vss vctrl band4 band3 band2 band1 band0 ib p1 n1 p2 n2 p3 n3
.ends ring
