* dzpump
.subckt dzpump vdd vss up dn en vctrl ib active
.ends dzpump
