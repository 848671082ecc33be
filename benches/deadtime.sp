dead time of the control strip driving the gates of the fourteen switches

vin vin 0 {vdd}
vddl vddl 0 {vddl}
vss vss 0 0

* the default charge tolerance of 10 fC is about the whole charge of a small
* node of the extracted leaves, so a step could cross a latch edge unchecked
* and a Newton iterate reach a bias where the PSP model returns NaN. With the
* gate pairs in the circuit, 1e-16 C stopped 8 of 90 samples on such a NaN
* and 1e-17 C one, so this deck takes 1e-18 C
.option chgtol=1e-18 klu

* the datasheet's setup and hold times of the selects against STEP, both
* taken between the starts of 0.5 ns edges at the pins, and the rising edges
* of STEP at 10 MHz
.param tsu = 3n
.param th = 1n
.param tedge = 0.5n
.param e1 = 50n
.param e2 = 150n
.param e3 = 250n
.param e4 = 350n
.param e5 = 450n

* The register is cleared, and the five edges load the codes (A0 L1 H1 L2
* H2 L3 H3) 0000101, 1111010, 0010000, 1100000 and 0010000: a load from
* the clear, the last code of ratio 5, the change to ratio 4 and one code-4
* frame. Every gate turns off and on at least once. The selects change at
* the setup limit before the edges e1, e3 and e5 and at the hold limit
* after e1 and e3, so H2 and H3 hold their value for e1 only from 3 ns
* before to 1 ns after it
vstep in0 0 pulse(0 {vddl} {e1} {tedge} {tedge} {50n-tedge} 100n)
vsel0 in1 0 pwl(0 0 {e1+th} 0 {e1+th+tedge} {vddl} {e3-tsu} {vddl} {e3-tsu+tedge} 0 {e3+th} 0 {e3+th+tedge} {vddl} {e5-tsu} {vddl} {e5-tsu+tedge} 0)
vsel1 in2 0 pwl(0 0 {e1+th} 0 {e1+th+tedge} {vddl} {e3-tsu} {vddl} {e3-tsu+tedge} 0 {e3+th} 0 {e3+th+tedge} {vddl} {e5-tsu} {vddl} {e5-tsu+tedge} 0)
vsel2 in3 0 pwl(0 0 {e1+th} 0 {e1+th+tedge} {vddl} {e3+th} {vddl} {e3+th+tedge} 0 {e5-tsu} 0 {e5-tsu+tedge} {vddl})
vsel3 in4 0 pwl(0 0 {e1+th} 0 {e1+th+tedge} {vddl} {e3-tsu} {vddl} {e3-tsu+tedge} 0)
vsel4 in5 0 pwl(0 0 {e1-tsu} 0 {e1-tsu+tedge} {vddl} {e1+th} {vddl} {e1+th+tedge} 0)
vsel5 in6 0 pwl(0 0 {e1+th} 0 {e1+th+tedge} {vddl} {e3-tsu} {vddl} {e3-tsu+tedge} 0)
vsel6 in7 0 pwl(0 0 {e1-tsu} 0 {e1-tsu+tedge} {vddl} {e1+th} {vddl} {e1+th+tedge} 0)
vsoft soft 0 0
vclr clr 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vrun run 0 {vdd}

xstrip in0 in1 in2 in3 in4 in5 in6 in7 soft clr run
+ gn_a0_low gp_a0_high
+ gn_l1_b gp_l1_b gn_l1_t gp_l1_t gn_h1_b gp_h1_b gn_h1_t gp_h1_t
+ gn_l2_b gp_l2_b gn_l2_t gp_l2_t gn_h2_b gp_h2_b gn_h2_t gp_h2_t
+ gn_l3_b gp_l3_b gn_l3_t gp_l3_t gn_h3_b gp_h3_b gn_h3_t gp_h3_t
+ softq vddl vin vss control_strip

* the switch devices as sized, each with its channel on the rail where its
* gate takes the most charge
xa0_low vss gn_a0_low vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xa0_high vin gp_a0_high vin vin sg13_hv_pmos w=40u l=0.4u ng=8
xl1_b_n vss gn_l1_b vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xl1_b_p vin gp_l1_b vin vin sg13_hv_pmos w=40u l=0.4u ng=8
xl1_t_n vss gn_l1_t vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xl1_t_p vin gp_l1_t vin vin sg13_hv_pmos w=40u l=0.4u ng=8
xh1_b_n vss gn_h1_b vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xh1_b_p vin gp_h1_b vin vin sg13_hv_pmos w=40u l=0.4u ng=8
xh1_t_n vss gn_h1_t vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xh1_t_p vin gp_h1_t vin vin sg13_hv_pmos w=40u l=0.4u ng=8
xl2_b_n vss gn_l2_b vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xl2_b_p vin gp_l2_b vin vin sg13_hv_pmos w=80u l=0.4u ng=16
xl2_t_n vss gn_l2_t vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xl2_t_p vin gp_l2_t vin vin sg13_hv_pmos w=40u l=0.4u ng=8
xh2_b_n vss gn_h2_b vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xh2_b_p vin gp_h2_b vin vin sg13_hv_pmos w=80u l=0.4u ng=16
xh2_t_n vss gn_h2_t vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xh2_t_p vin gp_h2_t vin vin sg13_hv_pmos w=40u l=0.4u ng=8
xl3_b_n vss gn_l3_b vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xl3_b_p vin gp_l3_b vin vin sg13_hv_pmos w=80u l=0.4u ng=16
xl3_t_n vss gn_l3_t vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xl3_t_p vin gp_l3_t vin vin sg13_hv_pmos w=40u l=0.4u ng=8
xh3_b_n vss gn_h3_b vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xh3_b_p vin gp_h3_b vin vin sg13_hv_pmos w=80u l=0.4u ng=16
xh3_t_n vss gn_h3_t vss vss sg13_hv_nmos w=20u l=0.45u ng=4
xh3_t_p vin gp_h3_t vin vin sg13_hv_pmos w=40u l=0.4u ng=8

* benches/deadtime.py reads the gaps and the registered code from the
* waveforms. The run ends 45 ns after e5, before STEP falls. The charge from
* VIN over the code-4 frame, taken over the two periods from 45 ns after e3
* (295 to 495 ns),
* and the width of the blanking pulse at each edge are printed here
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 495n 0 2n
wrdata deadtime.txt v(vin) v(vddl) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
+ v(gn_a0_low) v(gp_a0_high)
+ v(gn_l1_b) v(gp_l1_b) v(gn_l1_t) v(gp_l1_t) v(gn_h1_b) v(gp_h1_b) v(gn_h1_t) v(gp_h1_t)
+ v(gn_l2_b) v(gp_l2_b) v(gn_l2_t) v(gp_l2_t) v(gn_h2_b) v(gp_h2_b) v(gn_h2_t) v(gp_h2_t)
+ v(gn_l3_b) v(gp_l3_b) v(gn_l3_t) v(gp_l3_t) v(gn_h3_b) v(gp_h3_b) v(gn_h3_t) v(gp_h3_t)
meas tran frame_charge integ i(vin) from=295n to=495n
let qframe_pc = -frame_charge*1e12
print qframe_pc
let half = v(vin)[0]/2
let narrowest = 1
let widest = 0
foreach k 1 2 3 4 5
  meas tran blank_start when v(xstrip.bn)=$&half fall=$k
  meas tran blank_end when v(xstrip.bn)=$&half rise=$k
  let width = blank_end - blank_start
  if width < narrowest
    let narrowest = width
  end
  if width > widest
    let widest = width
  end
end
let blank_min_ns = narrowest*1e9
let blank_max_ns = widest*1e9
print blank_min_ns blank_max_ns

* the register clock lags the level-shifted STEP by the four inverters of
* nog, which benches/setup_hold.sp leaves out
meas tran step_shifted when v(xstrip.step_hv)=$&half rise=3
meas tran register_clock when v(xstrip.clk)=$&half rise=3
let clock_lag_ns = (register_clock - step_shifted)*1e9
print clock_lag_ns
.endc
.end
