* Behavioural ring
* Phase integrator in cycles (1 V = one cycle) so the node stays small enough for ngspice's tolerances.
.subckt ring vdd vss vctrl band4 band3 band2 band1 band0 ib p1 n1 p2 n2 p3 n3
Bfree vss cycles i = '(time > 0) * (6.8e9 / (1 + 0.071 * (16*v(band4) + 8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0)) / v(vdd))
+ + 1.9e9 * (v(vctrl) - 0.35)) * 1e-12'
Cint cycles vss 1e-12
Rleak cycles vss 1e15
Bp1 p1 vss v = '0.55 + 0.1 * sin(2 * pi * v(cycles))'
Bn1 n1 vss v = '0.55 - 0.1 * sin(2 * pi * v(cycles))'
Bp2 p2 vss v = '0.55 + 0.1 * sin(2 * pi * (v(cycles) - 1/6))'
Bn2 n2 vss v = '0.55 - 0.1 * sin(2 * pi * (v(cycles) - 1/6))'
Bp3 p3 vss v = '0.55 + 0.1 * sin(2 * pi * (v(cycles) - 2/6))'
Bn3 n3 vss v = '0.55 - 0.1 * sin(2 * pi * (v(cycles) - 2/6))'
.ends ring
