* Two-stage cell names as the ring writes them, with a continued line
.subckt ring_stage vdd vss ip in op on vbs vbx band4 band3 band2 band1 band0
Rp vdd op {275*rscale}
Rn vdd on {275*rscale}
Nsp on ip ts vss nmos_slvt nfin=320 l=42n     $ signal pair
Nsn op in ts vss nmos_slvt nfin=320 l=42n
.ends ring_stage

.subckt ring vdd vss vctrl band4 band3 band2 band1 band0 ib p1 n1 p2 n2 p3 n3
X1 vdd vss p3 n3 n1 p1 vbs vbx band4 band3 band2 band1 band0 ring_stage
X2 vdd vss p1 n1 n2 p2 vbs vbx band4 band3 band2 band1 band0
+ ring_stage
X3 vdd vss p2 n2 n3 p3 vbs vbx band4 band3 band2 band1 band0 ring_stage
Nds_1 vbs vbs vss vss nmos_lvt nfin=40 l=42n
.ends ring
