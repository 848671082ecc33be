* stand-in cells for the setup and hold search: an ideal level shifter of
* fixed delay and a sampling flip-flop whose data path is longer than its
* clock path by a set time, so that its setup time is that time and its
* hold time the negative of it. The delays are digital XSPICE buffers,
* because a transmission line read freed memory on a second transient
.param shift_delay = 1n
.param data_delay = 2n
.param clock_delay = 0.5n

.subckt lshift in out outb vddl vin vss
e_level lifted vss vol='v(in, vss)*v(vin, vss)/v(vddl, vss)'
a_in [lifted] [lifted_digital] to_digital
a_delay lifted_digital late_digital shifter
a_out [late_digital] [level] to_analog
e_out out vss vol='v(level, vss)*v(vin, vss)'
e_outb outb vss vol='(1 - v(level, vss))*v(vin, vss)'
.model to_digital adc_bridge(in_low=1.6 in_high=1.7)
.model to_analog dac_bridge(out_low=0 out_high=1)
.model shifter d_buffer(rise_delay={shift_delay} fall_delay={shift_delay})
.ends

.subckt dffr_hv d clk clr q vin vss
a_in [d clk clr vss] [d_digital clk_digital clr_digital zero] to_digital
a_data d_digital d_late data_path
a_clock clk_digital clk_late clock_path
a_flop d_late clk_late zero clr_digital q_digital q_bar flop
a_out [q_digital] [q_level] to_analog
e_q q vss vol='v(q_level, vss)*v(vin, vss)'
.model to_digital adc_bridge(in_low=1.6 in_high=1.7)
.model to_analog dac_bridge(out_low=0 out_high=1)
.model data_path d_buffer(rise_delay={data_delay} fall_delay={data_delay})
.model clock_path d_buffer(rise_delay={clock_delay} fall_delay={clock_delay})
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12)
.ends
