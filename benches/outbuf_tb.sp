outbuf_tb output buffer swing, current and delay at 4 and 4.5 GHz

.options method=trap

* ring levels
* The smallest ring swing (0.15 V peak-to-peak a side) is used, at a 0.5 V common mode.
* The 600 ohm sources stand for the ring's outputs, so they scale with rscale as its load resistors do.
.param cm=0.5 amp=0.075

* supply
Vdd vdd 0 {vdd}
Vsense vdd vdd_run 0

* buffer at 4 GHz
Xbias vdd 0 0 ib_ring ib_sspd ib_dzpump ib_bias bias
Nring ib_ring ib_ring 0 0 nmos_lvt nfin=2
Nsspd ib_sspd ib_sspd 0 0 nmos_lvt nfin=2
Ndzpump ib_dzpump ib_dzpump 0 0 nmos_lvt nfin=2
Vib ib_bias ib 0
Vp src_p 0 SIN({cm} {amp} 4G)
Vn src_n 0 SIN({cm} {-amp} 4G)
Rp src_p vp {600*rscale}
Rn src_n vn {600*rscale}
Xrun vdd_run 0 vp vn out_p out_n ib outbuf
Cp out_p 0 20f
Cn out_n 0 20f

* buffer at 4.5 GHz
Xbias_fast vdd 0 0 ib_ring_fast ib_sspd_fast ib_dzpump_fast ib_fast bias
Nring_fast ib_ring_fast ib_ring_fast 0 0 nmos_lvt nfin=2
Nsspd_fast ib_sspd_fast ib_sspd_fast 0 0 nmos_lvt nfin=2
Ndzpump_fast ib_dzpump_fast ib_dzpump_fast 0 0 nmos_lvt nfin=2
Vp_fast src_p_fast 0 SIN({cm} {amp} 4.5G)
Vn_fast src_n_fast 0 SIN({cm} {-amp} 4.5G)
Rp_fast src_p_fast vp_fast {600*rscale}
Rn_fast src_n_fast vn_fast {600*rscale}
Xfast vdd 0 vp_fast vn_fast out_p_fast out_n_fast ib_fast outbuf
Cp_fast out_p_fast 0 20f
Cn_fast out_n_fast 0 20f

.control
set num_threads=1
tran 0.5p 8n 0 0.5p

* check the run reached its end
meas tran end_level find v(out_p) at=7.99n

* differential signals
let in_diff = v(vp) - v(vn)
let out_diff = v(out_p) - v(out_n)
let out_diff_fast = v(out_p_fast) - v(out_n_fast)

* swing over the last 2 ns
meas tran out_max max out_diff from=6n to=8n
meas tran out_min min out_diff from=6n to=8n
meas tran fast_max max out_diff_fast from=6n to=8n
meas tran fast_min min out_diff_fast from=6n to=8n

* delay between rising zero crossings
meas tran t_in when in_diff=0 td=6.1n rise=1
meas tran t_out when out_diff=0 td=6.1n rise=1

* currents and levels
meas tran i_supply avg i(Vsense) from=6n to=8n
meas tran i_bias avg i(Vib) from=6n to=8n
meas tran out_mean avg v(out_p) from=6n to=8n

* figures
let swing_mv = (out_max - out_min)*1e3
let swing_fast_mv = (fast_max - fast_min)*1e3
let delay_ps = (t_out - t_in)*1e12
let supply_ma = i_supply*1e3
let bias_ua = i_bias*1e6
let out_cm_v = out_mean
print swing_mv swing_fast_mv delay_ps supply_ma bias_ua out_cm_v
.endc
.end
