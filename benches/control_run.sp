the level shifters and the select register for 2 us of STEP at 10 MHz, the selects toggling

vin vin 0 {vdd}
vddl vddl 0 {vddl}
vss vss 0 0

* the default charge tolerance of 10 fC is about the whole charge of a small
* node of the extracted leaves, so a step could cross a latch edge unchecked
* and a Newton iterate reach a bias where the PSP model returns NaN
.option chgtol=1e-16 klu

* STEP rises at 50 ns and every 100 ns after it. As a host sequencer does,
* the selects and SOFT change with 1 ns edges on the falling edge of STEP,
* each staying one, two or three periods
vstep step_in 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
vs0 s0 0 pulse(0 {vddl} 100n 1n 1n 99n 200n)
vs1 s1 0 pulse(0 {vddl} 100n 1n 1n 199n 400n)
vs2 s2 0 pulse(0 {vddl} 100n 1n 1n 299n 600n)
vs3 s3 0 pulse({vddl} 0 200n 1n 1n 99n 200n)
vs4 s4 0 pulse(0 {vddl} 300n 1n 1n 199n 400n)
vs5 s5 0 pulse({vddl} 0 200n 1n 1n 299n 600n)
vs6 s6 0 pulse(0 {vddl} 400n 1n 1n 99n 200n)
vs7 s7 0 pulse({vddl} 0 100n 1n 1n 99n 300n)
vclr clr 0 0

* channel 0 is STEP, channels 1 to 8 the seven selects and SOFT
xls s7 s6 s5 s4 s3 s2 s1 s0 step_in
+ out8 out7 out6 out5 out4 out3 out2 out1 out0
+ outb8 outb7 outb6 outb5 outb4 outb3 outb2 outb1 outb0 vddl vin vss ls_control
xreg out8 out7 out6 out5 out4 out3 out2 out1 out0 clr
+ q7 q6 q5 q4 q3 q2 q1 q0 vin vss select_reg

* 40 ns after each of the 20 rising edges every bit of the register must
* hold the level that its select had at the edge. A measure that fails
* leaves its vector as it was, so each is set to -10 V first, and a run that
* stopped early fails on the first edge it did not reach
.control
set num_threads=1
tran 20p 2u 0 2n
let half_vddl = v(vddl)[0]/2
let half_vin = v(vin)[0]/2
let code_ok = 1
let bits_checked = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let edge = 50e-9 + $k*100e-9
  let after = edge + 40e-9
  foreach i 0 1 2 3 4 5 6 7
    let host = -10
    let held = -10
    meas tran host find v(s$i) at=$&edge
    meas tran held find v(q$i) at=$&after
    let read = (host gt -1) * (held gt -1)
    let code_ok = code_ok * read * ((host gt half_vddl) eq (held gt half_vin))
    let bits_checked = bits_checked + read
  end
end
print code_ok bits_checked
.endc
.end
