delay and static current of one level-shifter channel

vin vin 0 {vdd}
vddl vddl 0 {vddl}
vss vss 0 0

* the loads have a supply of their own, so that i(vin) is the channel's alone
vload vload 0 {vdd}

* IN rises at 20 ns and falls at 60 ns, with 1 ns edges
vinput in 0 pwl(0 0 20n 0 21n {vddl} 60n {vddl} 61n 0 100n 0)

xdut in out outb vddl vin vss lshift

* one inverter input and 3 fF of wire on each output, about the 10 fF of a
* flip-flop input
xload_out out out_load vload vss inv_hv
xload_outb outb outb_load vload vss inv_hv
cwire_out out 0 3f
cwire_outb outb 0 3f

* the default charge tolerance of 10 fC is about the whole charge of a small
* node of the extracted leaves, so a step could cross a latch edge unchecked
* and a Newton iterate reach a bias where the PSP model returns NaN
.option chgtol=1e-16 klu

* the control section reads the high level of IN from the plot const
.csparam high = {vddl}

.control
set num_threads=1
tran 10p 100n 0 2n

let half_vddl = v(vddl)[0]/2
let half_vin = v(vin)[0]/2

* each output crossing is taken after the input crossing that causes it
meas tran in_rise when v(in)=$&half_vddl rise=1
meas tran in_fall when v(in)=$&half_vddl fall=1
meas tran out_rise when v(out)=$&half_vin rise=1 td=$&in_rise
meas tran out_fall when v(out)=$&half_vin fall=1 td=$&in_fall
meas tran outb_fall when v(outb)=$&half_vin fall=1 td=$&in_rise
meas tran outb_rise when v(outb)=$&half_vin rise=1 td=$&in_fall
let t_rise_ns = (out_rise-in_rise)*1e9
let t_fall_ns = (out_fall-in_fall)*1e9
let t_outb_fall_ns = (outb_fall-in_rise)*1e9
let t_outb_rise_ns = (outb_rise-in_fall)*1e9
print t_rise_ns t_fall_ns t_outb_rise_ns t_outb_fall_ns

* static currents at the operating point with IN held low and held high;
* each op makes a plot of its own, so each prints its figures
op
let i_vin_low_na = -i(vin)*1e9
let i_vddl_low_na = -i(vddl)*1e9
print i_vin_low_na i_vddl_low_na
alter @vinput[pwl] = [ 0 $&high 1 $&high ]
op
let i_vin_high_na = -i(vin)*1e9
let i_vddl_high_na = -i(vddl)*1e9
print i_vin_high_na i_vddl_high_na
.endc
.end
