* Ring with its references and no stage
.subckt ring vdd vss ib p1 n1 p2 n2 p3 n3
Nib_1 ib ib vss vss nmos_lvt nfin=32 l=42n
Nib_2 ib ib vss vss nmos_lvt nfin=32 l=42n
Nsf_1 vbs pf vdd vdd pmos_lvt nfin=48 l=42n
Nds_1 vbs vbs vss vss nmos_lvt nfin=40 l=42n
.ends ring
