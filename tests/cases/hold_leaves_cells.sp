* stand-in cells for the supply monitor and timer benches, each set by the
* parameters below. The timers charge 1 pF through 1 Mohm from a copy of
* VIN, which draws nothing from VIN, so a cell's supply current is that of
* its leak and run resistors alone
.param reset_threshold = 2.2
.param reset_return = 5
.param reset_leak = 66meg
.param vddl_threshold = 0.7
.param monitor_leak = 66meg
.param monitor_bias = 66meg
.param first_trip = 0.6u
.param second_trip = 0.6u
.param trip_clear = 5n
.param watchdog_leak = 330meg
.param watchdog_run = 33meg
.param settle_delay = 300n
.param restart_delay = 300n
.param timer_leak = 330meg
.param timer_run = 33meg

* RESET follows VIN up to reset_threshold and again from reset_return
.subckt reset_vin reset vin vss
b_reset reset vss v = v(vin, vss)*(1 - 0.5*tanh((v(vin, vss) - reset_threshold)/2m)
+ + 0.5*tanh((v(vin, vss) - reset_return)/2m))
r_leak vin vss {reset_leak}
.ends

.subckt vddl_monitor vddl vddl_low vin vss
b_low vddl_low vss v = v(vin, vss)*(0.5 - 0.5*tanh((v(vddl, vss) - vddl_threshold)/2m))
r_leak vin vss {monitor_leak}
s_bias vin bias vddl vss bias_on
r_bias bias vss {monitor_bias}
.model bias_on sw vt={vddl_threshold} vh=0 ron=1 roff=1e15
.ends

* the bench trips the watchdog once after ten pulses and once more after a
* pulse at 2.2 us, so the trip time changes from first_trip to second_trip
* at 2.1 us, while TRIP is high. TRIP falls trip_clear after the ramp is
* cleared
.subckt watchdog bn trip vin vss
e_top top vss vin vss 1
r_ramp top ramp 1meg
c_ramp ramp vss 1p
b_clear ramp vss i = v(ramp, vss)*(0.5 - 0.5*tanh((v(bn, vss) - v(vin, vss)/2)/10m))
b_over over vss v = 0.5 + 0.5*tanh((v(ramp, vss)
+ - v(vin, vss)*(1 - exp(-(time < 2.1u ? first_trip : second_trip)/1u)))/1m)
a_in [over] [over_digital] to_digital
a_out [over_digital] [level] to_analog
e_trip trip vss vol='v(level, vss)*v(vin, vss)'
r_leak vin vss {watchdog_leak}
b_run vin vss i = v(vin, vss)/watchdog_run*(0.5 - 0.5*tanh((v(trip, vss) - v(vin, vss)/2)/10m))
.model to_digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay={trip_clear})
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=1e-11 t_fall=1e-11)
.ends

* the bench starts the timer at 100 ns and again at 800 ns, so the delay
* changes from settle_delay to restart_delay at 750 ns, while START is low
.subckt settle_timer start settled vin vss
e_top top vss vin vss 1
r_ramp top ramp 1meg
c_ramp ramp vss 1p
b_clear ramp vss i = v(ramp, vss)*(0.5 - 0.5*tanh((v(start, vss) - v(vin, vss)/2)/10m))
b_settled settled vss v = v(vin, vss)*(0.5 + 0.5*tanh((v(ramp, vss)
+ - v(vin, vss)*(1 - exp(-(time < 750n ? settle_delay : restart_delay)/1u)))/1m))
r_leak vin vss {timer_leak}
b_run vin vss i = v(vin, vss)/timer_run*(0.5 + 0.5*tanh((v(start, vss) - v(vin, vss)/2)/10m))
+ *(0.5 - 0.5*tanh((v(settled, vss) - v(vin, vss)/2)/10m))
.ends
