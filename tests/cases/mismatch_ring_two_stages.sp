* Ring with its references and two calls of its stage
.subckt ring_stage vdd vss ip in op on vbs
Nsp on ip ts vss nmos_slvt nfin=32 l=42n
Nsn op in ts vss nmos_slvt nfin=32 l=42n
Nts ts vbs vss vss nmos_lvt nfin=24 l=42n
.ends ring_stage

.subckt ring vdd vss ib p1 n1 p2 n2
X1 vdd vss p2 n2 n1 p1 vbs ring_stage
X2 vdd vss p1 n1 n2 p2 vbs ring_stage
Nib_1 ib ib vss vss nmos_lvt nfin=32 l=42n
Nds_1 vbs vbs vss vss nmos_lvt nfin=40 l=42n
.ends ring
