* cells
.subckt bias vdd vss pd ib
.ends bias
