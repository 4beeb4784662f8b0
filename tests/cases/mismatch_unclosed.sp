* Cells for the mismatch tests, with the detector left open
.subckt sspd vdd vss vp vn out
Na1 out vp tail vss nmos_lvt nfin=4

.subckt bias vdd vss ib
Nb1 ib ib vss vss nmos_lvt nfin=2 l=42n
.ends bias
