* Two stages drive p1
.subckt ring_stage vdd vss ip in op on vbs vbx band4 band3 band2 band1 band0
Rp vdd op {275*rscale}
.ends ring_stage

.subckt ring vdd vss vctrl band4 band3 band2 band1 band0 ib p1 n1 p2 n2 p3 n3
X1 vdd vss p3 n3 n1 p1 vbs vbx band4 band3 band2 band1 band0 ring_stage
X2 vdd vss p1 n1 p1 n2 vbs vbx band4 band3 band2 band1 band0 ring_stage
.ends ring
