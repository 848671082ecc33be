* stand-in cells for the setup and hold search: an ideal level shifter of
* fixed delay and a sampling flip-flop whose data path is longer than its
* clock path by a set time, so that its setup time is that time and its
* hold time the negative of it
.param shift_delay = 1n
.param data_delay = 2n
.param clock_delay = 0.5n

.subckt lshift in out outb vddl vin vss
e_level lifted vss vol='v(in, vss)*v(vin, vss)/v(vddl, vss)'
r_source lifted near 50
t_delay near vss far vss z0=50 td={shift_delay}
r_load far vss 50
e_out out vss far vss 2
e_outb outb vss vol='v(vin, vss) - 2*v(far, vss)'
.ends

.subckt dffr_hv d clk clr q vin vss
t_data d vss d_late vss z0=50 td={data_delay}
r_data d_late vss 50
t_clock clk vss clk_late vss z0=50 td={clock_delay}
r_clock clk_late vss 50
a_in [d_late clk_late clr vss] [d_digital clk_digital clr_digital zero] to_digital
a_flop d_digital clk_digital zero clr_digital q_digital q_bar flop
a_out [q_digital] [q_level] to_analog
e_q q vss q_level vss 3.3
.model to_digital adc_bridge(in_low=1.6 in_high=1.7)
.model to_analog dac_bridge(out_low=0 out_high=1)
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12)
.ends
