loopfilter_tb preset hold and release of the loop filter

Vdd vdd 0 {vdd}
Vpre preset 0 PWL(0 {vdd} 1u {vdd} 1.00002u 0)
Xlf vdd 0 vctrl preset loopfilter

* start from empty capacitors to show the preset's pull-in
.ic v(vctrl)=0 v(xlf.zero)=0

.options method=trap
.tran 1n 1.2u

.control
set num_threads=1
run

* check the run reached its end
let last = time[length(time)-1]
if last < 1.199u
  echo "error: transient stopped at $&last s"
end

* preset level and settling
meas tran v_hold find v(vctrl) at=0.99u
meas tran v_early find v(vctrl) at=0.3u
meas tran i_preset avg i(Vdd) from=0.8u to=0.99u
let half = v(vdd)[0]/2
let preset_error_mv = 1000*(v_hold - half)
let settle_300ns_mv = 1000*(v_hold - v_early)
let preset_current_ua = -1e6*i_preset

* drift over 100 ns after release
meas tran v_release find v(vctrl) at=1.02u
meas tran v_later find v(vctrl) at=1.12u
meas tran i_off avg i(Vdd) from=1.05u to=1.2u
let release_step_mv = 1000*(v_release - v_hold)
let drift_100ns_mv = 1000*(v_later - v_release)
let off_current_ua = -1e6*i_off

echo "vctrl_preset_v = $&v_hold"
echo "preset_error_mv = $&preset_error_mv"
echo "settle_300ns_mv = $&settle_300ns_mv"
echo "preset_current_ua = $&preset_current_ua"
echo "release_step_mv = $&release_step_mv"
echo "drift_100ns_mv = $&drift_100ns_mv"
echo "off_current_ua = $&off_current_ua"
.endc
.end
