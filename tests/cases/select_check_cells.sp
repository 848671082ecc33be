* stand-in rows for the select check, of the stand-in cells of the setup and
* hold search
.include setup_hold_cells.sp

.subckt ls_control in8 in7 in6 in5 in4 in3 in2 in1 in0
+ out8 out7 out6 out5 out4 out3 out2 out1 out0
+ outb8 outb7 outb6 outb5 outb4 outb3 outb2 outb1 outb0 vddl vin vss
x0 in0 out0 outb0 vddl vin vss lshift
x1 in1 out1 outb1 vddl vin vss lshift
x2 in2 out2 outb2 vddl vin vss lshift
x3 in3 out3 outb3 vddl vin vss lshift
x4 in4 out4 outb4 vddl vin vss lshift
x5 in5 out5 outb5 vddl vin vss lshift
x6 in6 out6 outb6 vddl vin vss lshift
x7 in7 out7 outb7 vddl vin vss lshift
x8 in8 out8 outb8 vddl vin vss lshift
.ends

.subckt select_reg d7 d6 d5 d4 d3 d2 d1 d0 clk clr
+ q7 q6 q5 q4 q3 q2 q1 q0 vin vss
x0 d0 clk clr q0 vin vss dffr_hv
x1 d1 clk clr q1 vin vss dffr_hv
x2 d2 clk clr q2 vin vss dffr_hv
x3 d3 clk clr q3 vin vss dffr_hv
x4 d4 clk clr q4 vin vss dffr_hv
x5 d5 clk clr q5 vin vss dffr_hv
x6 d6 clk clr q6 vin vss dffr_hv
x7 d7 clk clr q7 vin vss dffr_hv
.ends
