thresholds and static currents of the power-on reset and the VDDL monitor

* reset_vin on a 1 ms and on a 1 us ramp of its own VIN, each with the nine
* register clear inputs and 250 um of wire as 150 fF
vramp_slow vin_slow 0 pwl(0 0 1m {vdd} 1.2m {vdd})
vramp_fast vin_fast 0 pwl(0 0 1u {vdd} 1.2u {vdd})
vss vss 0 0
xreset_slow reset_slow vin_slow vss reset_vin
xreset_fast reset_fast vin_fast vss reset_vin
cload_slow reset_slow 0 150f
cload_fast reset_fast 0 150f

* vddl_monitor at VIN, its input swept apart from the corner's VDDL
vin vin 0 {vdd}
vsense vddl 0 0
xmonitor vddl vddl_low vin vss vddl_monitor
cload_monitor vddl_low 0 20f

.option klu

.csparam vddl_top = {vddl}
.csparam vin_top = {vdd}

.control
set num_threads=1

* the reset cell latches, so its threshold is taken on a ramp; crossings
* below 1.2 V, where RESET still lags VIN, are skipped
tran 1u 1.2m 0 2u
let start = 1.2/vin_top*1m
let over = v(reset_slow)-v(vin_slow)/2
meas tran t_slow when over=0 fall=1 td=$&start
meas tran reset_threshold_v find v(vin_slow) at=t_slow
let i_slow = -i(vramp_slow)*1e9
meas tran reset_current_na avg i_slow from=1.1m to=1.2m
print reset_threshold_v reset_current_na

tran 0.2n 1.2u 0 1n
let start = 1.2/vin_top*1u
let over = v(reset_fast)-v(vin_fast)/2
meas tran t_fast when over=0 fall=1 td=$&start
meas tran reset_fast_threshold_v find v(vin_fast) at=t_fast
let high_level = 0.9*reset_fast_threshold_v
let low_level = 0.1*reset_fast_threshold_v
meas tran t_high when v(reset_fast)=$&high_level fall=1 td=$&start
meas tran t_low when v(reset_fast)=$&low_level fall=1 td=$&start
let reset_fall_ns = (t_low-t_high)*1e9
print reset_fast_threshold_v reset_fall_ns

dc vsense 0 $&vddl_top 2.5m
let over = v(vddl_low)-vin_top/2
meas dc vddl_threshold_v find v(vddl) when over=0 fall=1
print vddl_threshold_v

* each op makes a plot of its own, so each prints its figure
op
let monitor_current_low_na = -i(vin)*1e9
print monitor_current_low_na
alter vsense dc = $&vddl_top
op
let monitor_current_high_na = -i(vin)*1e9
print monitor_current_high_na
.endc
.end
