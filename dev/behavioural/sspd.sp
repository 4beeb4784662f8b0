* Behavioural sampling detector
* Gain-of-two buffer, ideal track and hold on ref_clk low, pump of gm during the high half after a 100 ps guard.
.subckt sspd vdd vss vp vn ref_clk en vctrl ib phase_ok
Bbuf bufp vss v = '2 * (v(vp) - v(vn))'
Bbufn bufn vss v = 0
Strack bufp held vss ref_clk track
Chold held vss 50f
.model track sw vt = -0.35 vh = 0 ron = 100 roff = 1e12
Tguard ref_clk vss guarded vss z0 = 50 td = 100p
Rguard guarded vss 50
Gpump vctrl vss cur = '3.7e-6 * v(held) * (v(ref_clk) > 0.35 ? 1 : 0) * (v(guarded) > 0.35 ? 1 : 0) * (v(en) > 0.35 ? 1 : 0)'
Bok phase_ok vss v = 'abs(v(held)) < 0.1 ? v(vdd) : 0'
.ends sspd
