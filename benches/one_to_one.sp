1:1 switched-capacitor cell charged from vin and discharged into vout
.param f=10meg c=100p r1=500 r2=500 duty=0.5 vin=3.3 dv=0.1 cycles=3 tedge=10p
.csparam f={f}
.csparam cycles={cycles}
.csparam tedge={tedge}

* sources
vin vin 0 {vin}
vout vout 0 {vin-dv}
vmid mid 0 0.5
vphase phase 0 pulse(0 1 0 {tedge} {tedge} {duty/f-tedge} {1/f})

* the discharge switch has its control nodes swapped, so both change when
* phase crosses mid, halfway through each edge, with neither overlap nor
* dead time. every cycle starts tedge/2 after m/f and charges for duty/f
.model charge sw vt=0 vh=0 ron={r1} roff=1e12
.model discharge sw vt=0 vh=0 ron={r2} roff=1e12
scharge vin top phase mid charge
sdischarge top vout mid phase discharge
c1 top 0 {c} ic=0

.tran {0.002/f} {cycles/f+tedge} 0 {0.002/f} uic

.control
set num_threads=1
set numdgt=9
run
let delivered = integ(i(vout))

* charge delivered at the start of the last three cycles, interpolated here
* because a time handed to meas at= keeps only six digits
let m = cycles - 2
while m <= cycles
  let at = m/f + tedge/2
  let i = floor(mean(time le at)*length(time) + 0.5) - 1
  let w = (at - time[i])/(time[i+1] - time[i])
  let q_$&m = delivered[i] + w*(delivered[i+1] - delivered[i])
  let m = m + 1
end

* mean output current over the last whole cycle and the one before it
let last = cycles - 1
let before = cycles - 2
let iout_last = (q_$&cycles - q_$&last)*f
let iout_before = (q_$&last - q_$&before)*f
print iout_last iout_before
.endc
.end
