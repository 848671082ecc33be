registered code with the selects at the setup limit and at the hold limit of the datasheet

vin vin 0 {vdd}
vddl vddl 0 {vddl}
vss vss 0 0

* the default charge tolerance of 10 fC is about the whole charge of a small
* node of the extracted leaves, so a step could cross a latch edge unchecked
* and a Newton iterate reach a bias where the PSP model returns NaN
.option chgtol=1e-16 klu

* the datasheet's setup and hold times of the selects against STEP, both
* taken between the starts of 0.5 ns edges at the pins
.param tsu = 3n
.param th = 1n
.param tedge = 0.5n

* STEP rises every 12 ns from 6 ns. The selects hold code A, change to its
* complement B at the setup limit before the edge at 18 ns, back to A at the
* hold limit after 30 ns, to B at the hold limit after 54 ns and to A at the
* setup limit before 66 ns, so every bit meets both limits rising and falling
vstep in0 0 pulse(0 {vddl} 6n {tedge} {tedge} {6n-tedge} 12n)
vsel0 in1 0 pwl(0 {0*vddl} {18n-tsu} {0*vddl} {18n-tsu+tedge} {1*vddl} {30n+th} {1*vddl} {30n+th+tedge} {0*vddl} {54n+th} {0*vddl} {54n+th+tedge} {1*vddl} {66n-tsu} {1*vddl} {66n-tsu+tedge} {0*vddl})
vsel1 in2 0 pwl(0 {1*vddl} {18n-tsu} {1*vddl} {18n-tsu+tedge} {0*vddl} {30n+th} {0*vddl} {30n+th+tedge} {1*vddl} {54n+th} {1*vddl} {54n+th+tedge} {0*vddl} {66n-tsu} {0*vddl} {66n-tsu+tedge} {1*vddl})
vsel2 in3 0 pwl(0 {0*vddl} {18n-tsu} {0*vddl} {18n-tsu+tedge} {1*vddl} {30n+th} {1*vddl} {30n+th+tedge} {0*vddl} {54n+th} {0*vddl} {54n+th+tedge} {1*vddl} {66n-tsu} {1*vddl} {66n-tsu+tedge} {0*vddl})
vsel3 in4 0 pwl(0 {1*vddl} {18n-tsu} {1*vddl} {18n-tsu+tedge} {0*vddl} {30n+th} {0*vddl} {30n+th+tedge} {1*vddl} {54n+th} {1*vddl} {54n+th+tedge} {0*vddl} {66n-tsu} {0*vddl} {66n-tsu+tedge} {1*vddl})
vsel4 in5 0 pwl(0 {0*vddl} {18n-tsu} {0*vddl} {18n-tsu+tedge} {1*vddl} {30n+th} {1*vddl} {30n+th+tedge} {0*vddl} {54n+th} {0*vddl} {54n+th+tedge} {1*vddl} {66n-tsu} {1*vddl} {66n-tsu+tedge} {0*vddl})
vsel5 in6 0 pwl(0 {1*vddl} {18n-tsu} {1*vddl} {18n-tsu+tedge} {0*vddl} {30n+th} {0*vddl} {30n+th+tedge} {1*vddl} {54n+th} {1*vddl} {54n+th+tedge} {0*vddl} {66n-tsu} {0*vddl} {66n-tsu+tedge} {1*vddl})
vsel6 in7 0 pwl(0 {0*vddl} {18n-tsu} {0*vddl} {18n-tsu+tedge} {1*vddl} {30n+th} {1*vddl} {30n+th+tedge} {0*vddl} {54n+th} {0*vddl} {54n+th+tedge} {1*vddl} {66n-tsu} {1*vddl} {66n-tsu+tedge} {0*vddl})
vsel7 in8 0 pwl(0 {1*vddl} {18n-tsu} {1*vddl} {18n-tsu+tedge} {0*vddl} {30n+th} {0*vddl} {30n+th+tedge} {1*vddl} {54n+th} {1*vddl} {54n+th+tedge} {0*vddl} {66n-tsu} {0*vddl} {66n-tsu+tedge} {1*vddl})
vclr clr 0 0

* channel 0 is STEP, channels 1 to 8 the seven selects and SOFT
xls in8 in7 in6 in5 in4 in3 in2 in1 in0
+ out8 out7 out6 out5 out4 out3 out2 out1 out0
+ outb8 outb7 outb6 outb5 outb4 outb3 outb2 outb1 outb0 vddl vin vss ls_control
xreg out8 out7 out6 out5 out4 out3 out2 out1 out0 clr
+ q7 q6 q5 q4 q3 q2 q1 q0 vin vss select_reg

* the register must hold B after the edges at 18 and 30 ns and A after
* those at 54 and 66 ns. A measure that fails leaves its vector as it was,
* so each is set to -10 V first, and a level not read fails both checks
.control
set num_threads=1
tran 20p 78n 0 2n
let select_setup_ok = 1
let select_hold_ok = 1
let high = v(vin)[0]/2
foreach i 0 1 2 3 4 5 6 7
  let q_setup_b = -10
  let q_hold_b = -10
  let q_hold_a = -10
  let q_setup_a = -10
  meas tran q_setup_b find v(q$i) at=28n
  meas tran q_hold_b find v(q$i) at=40n
  meas tran q_hold_a find v(q$i) at=64n
  meas tran q_setup_a find v(q$i) at=76n
  let read = (q_setup_b gt -1) * (q_hold_b gt -1) * (q_hold_a gt -1) * (q_setup_a gt -1)
  let a = $i - 2*floor($i/2)
  let setup_right = ((q_setup_b gt high) eq (1 - a)) * ((q_setup_a gt high) eq a)
  let hold_right = ((q_hold_b gt high) eq (1 - a)) * ((q_hold_a gt high) eq a)
  let select_setup_ok = select_setup_ok * read * setup_right
  let select_hold_ok = select_hold_ok * read * hold_right
end
print select_setup_ok select_hold_ok

* every bit changes at the edges at 18 and 42 ns. The slowest of them, from
* STEP at the pin to Q at half of VIN, is printed to compare integration
* settings, and only when all sixteen were read
let half_vddl = v(vddl)[0]/2
let step_b = -10
let step_a = -10
meas tran step_b when v(in0)=$&half_vddl rise=2
meas tran step_a when v(in0)=$&half_vddl rise=4
let slowest = 0
let crossings = (step_b gt 0) + (step_a gt 0)
foreach i 0 1 2 3 4 5 6 7
  let q_b = -10
  let q_a = -10
  meas tran q_b when v(q$i)=$&high cross=1 td=$&step_b
  meas tran q_a when v(q$i)=$&high cross=1 td=$&step_a
  let crossings = crossings + (q_b gt 0) + (q_a gt 0)
  if q_b - step_b > slowest
    let slowest = q_b - step_b
  end
  if q_a - step_a > slowest
    let slowest = q_a - step_a
  end
end
if crossings = 18
  let clock_to_q_ns = slowest*1e9
  print clock_to_q_ns
end
.endc
.end
