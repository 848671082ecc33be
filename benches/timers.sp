trip time of watchdog and settle time of settle_timer, with their supply currents

* each cell has a supply of its own, so that each current is the cell's alone
vwd vin_wd 0 {vdd}
vst vin_st 0 {vdd}
vss vss 0 0

* ten BN pulses 100 ns apart, 3.9 ns wide at VIN/2 with 0.4 ns edges, then
* none until a pulse of 3.5 ns, shorter than any that nog gives, at 2.2 us
* after the trip; the bias of the sink takes about 0.5 us to settle, so the
* first trip follows a settled bias and the second one a bias starting from
* zero, the shortest and the longest trip time
vbn bn 0 pwl(0 {vdd}
+ 100n {vdd} 100.4n 0 103.9n 0 104.3n {vdd}
+ 200n {vdd} 200.4n 0 203.9n 0 204.3n {vdd}
+ 300n {vdd} 300.4n 0 303.9n 0 304.3n {vdd}
+ 400n {vdd} 400.4n 0 403.9n 0 404.3n {vdd}
+ 500n {vdd} 500.4n 0 503.9n 0 504.3n {vdd}
+ 600n {vdd} 600.4n 0 603.9n 0 604.3n {vdd}
+ 700n {vdd} 700.4n 0 703.9n 0 704.3n {vdd}
+ 800n {vdd} 800.4n 0 803.9n 0 804.3n {vdd}
+ 900n {vdd} 900.4n 0 903.9n 0 904.3n {vdd}
+ 1000n {vdd} 1000.4n 0 1003.9n 0 1004.3n {vdd}
+ 2.2u {vdd} 2.2004u 0 2.2035u 0 2.2039u {vdd})

* START rises at 100 ns, falls at 700 ns and rises again at 800 ns
vstart start 0 pwl(0 0 100n 0 100.5n {vdd} 700n {vdd} 700.5n 0 800n 0 800.5n {vdd})

xwd bn trip vin_wd vss watchdog
xst start settled vin_st vss settle_timer

* about one inverter input and its wire on each output
ctrip trip 0 5f
csettled settled 0 5f

.option chgtol=1e-16 klu

.control
set num_threads=1
* the kit's PSP model stops a run at a START edge with longer steps
tran 20p 3.2u 0 0.5n

let half_vin = v(vin_wd)[0]/2
meas tran bn_last when v(bn)=$&half_vin rise=10
meas tran trip_rise when v(trip)=$&half_vin rise=1 td=$&bn_last
meas tran bn_after when v(bn)=$&half_vin fall=11
meas tran bn_after_end when v(bn)=$&half_vin rise=11
meas tran trip_fall when v(trip)=$&half_vin fall=1 td=$&bn_after
meas tran trip_rise2 when v(trip)=$&half_vin rise=1 td=$&bn_after_end
meas tran start_rise when v(start)=$&half_vin rise=1
meas tran settled_rise when v(settled)=$&half_vin rise=1 td=$&start_rise
meas tran start_rise2 when v(start)=$&half_vin rise=2
meas tran settled_rise2 when v(settled)=$&half_vin rise=1 td=$&start_rise2
let trip_clear_ns = (trip_fall-bn_after)*1e9
let settle_ns = (settled_rise-start_rise)*1e9
let settle_restart_ns = (settled_rise2-start_rise2)*1e9
print trip_clear_ns settle_ns settle_restart_ns

* both trip times are printed under one name, so that both rows judge each
let trip_us = (trip_rise-bn_last)*1e6
print trip_us
let trip_us = (trip_rise2-bn_after_end)*1e6
print trip_us

* the watchdog runs with a settled bias over the last two periods of BN, and
* is tripped from 2.0 us until the pulse at 2.2 us
meas tran iwd_running avg i(vwd) from=800n to=1u
meas tran iwd_tripped avg i(vwd) from=2u to=2.2u
meas tran ist_idle avg i(vst) from=20n to=100n

* the charge that the START edge draws through the gates of the sink is left
* out, so the window opens 10 ns after the edge
let run_from = start_rise+10n
meas tran ist_running avg i(vst) from=$&run_from to=$&settled_rise
let watchdog_current_running_na = -iwd_running*1e9
let watchdog_current_tripped_na = -iwd_tripped*1e9
let timer_current_idle_na = -ist_idle*1e9
let timer_current_running_na = -ist_running*1e9
print watchdog_current_running_na watchdog_current_tripped_na
print timer_current_idle_na timer_current_running_na
.endc
.end
