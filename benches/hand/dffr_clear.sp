clear of dffr_hv
* the corner's model library and temperature (corner.spice) and the netlist of dffr_hv
* (dffr_hv.spice), written beside the deck
.include corner.spice
.include dffr_hv.spice
.param vdd=3.3

vin vin 0 {vdd}
vss vss 0 0

* 0.5 ns edges; the clock crosses half of VIN rising at 5, 15, 25, 35 and 45 ns, and D stays
* high, so every edge would load a one
vclk clk 0 pulse(0 {vdd} 4.75n 0.5n 0.5n 4.5n 10n)
vd d 0 {vdd}

* the clear crosses half of VIN at 2 ns, rises again at 12 ns while the clock is low
* and falls at 37 ns while it is high
vclr clr 0 pwl(0 {vdd} 1.75n {vdd} 2.25n 0 11.75n 0 12.25n {vdd} 36.75n {vdd} 37.25n 0)
xdff d clk clr q vin vss dffr_hv
cq q 0 10f

.control
set num_threads=1
let supply = @vin[dc]
let half = supply/2
let limit = supply/10

* a measure that fails leaves these marks, which the checks below refuse
let q_before = -1
let delay = -1
let q_held = -1
let q_released = -1
let q_after = -1
tran 5p 50n 0 20p

meas tran q_before find v(q) at=11.5n
meas tran delay trig v(clr) val=$&half td=10n rise=1 targ v(q) val=$&half td=10n fall=1
meas tran q_held max v(q) from=13n to=37n
meas tran q_released max v(q) from=37n to=44.9n
meas tran q_after find v(q) at=49.5n
let tclrq_ps = delay*1e12
let q_held_mv = q_held*1e3
let q_released_mv = q_released*1e3
print q_before tclrq_ps q_held_mv q_released_mv q_after

* the edges at 15, 25 and 35 ns fall inside the clear, and the released register must
* wait for the edge at 45 ns
if q_before lt supply - limit
  echo "error: the edge at 5 ns did not load a one before the clear"
  quit 1
end
if delay le 0
  echo "error: no fall of Q after the clear at 12 ns"
  quit 1
end
if (q_held eq -1) or (q_held gt limit) or (q_released eq -1) or (q_released gt limit)
  echo "error: Q rose above a tenth of VIN while the clear held it or before the next edge"
  quit 1
end
if q_after lt supply - limit
  echo "error: the edge at 45 ns did not load a one after the clear"
  quit 1
end
.endc
.end
