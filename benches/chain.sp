switch-resistor model of the exb3 chain playing the frames of one ratio
.param code=4 fstep=10meg rsw=200 cfly=100p cout=200p iload=200u vin=3.3 vhigh=1.2 tedge=0.1n
.param ic_c1=0 ic_c2=0 ic_c3=0 ic_vout=0 frames=2
.csparam frames={frames}
.csparam fstep={fstep}
.csparam tedge={tedge}

.include exb3_frames.inc

* supplies and frames
vin vin 0 {vin}
vss vss 0 0
vmid mid 0 {vhigh/2}
xframes step a0 l1 h1 l2 h2 l3 h3 exb3_frames code={code} fstep={fstep} vhigh={vhigh} tedge={tedge}

* the low switch of each pair has its control nodes swapped, so both change
* at vhigh/2 with neither overlap nor dead time. every step closes seven
* switches in series, so the loop resistance is 7*rsw
* roff of the open switches is the dc path of a parked plate
.model select sw vt=0 vh=0 ron={rsw} roff=1e12
sa0low vss n0 mid a0 select
sa0high vin n0 a0 mid select
sl1low n0 b1 mid l1 select
sl1high n0 t1 l1 mid select
sh1low b1 n1 mid h1 select
sh1high t1 n1 h1 mid select
sl2low n1 b2 mid l2 select
sl2high n1 t2 l2 mid select
sh2low b2 n2 mid h2 select
sh2high t2 n2 h2 mid select
sl3low n2 b3 mid l3 select
sl3high n2 t3 l3 mid select
sh3low b3 vout mid h3 select
sh3high t3 vout h3 mid select

* flying capacitors and load
c1 t1 b1 {cfly} ic={ic_c1}
c2 t2 b2 {cfly} ic={ic_c2}
c3 t3 b3 {cfly} ic={ic_c3}
cout vout 0 {cout} ic={ic_vout}
iload vout 0 {iload}

.tran {0.005/fstep} {frames*8/fstep+tedge} 0 {0.005/fstep} uic

.control
set numdgt=9
run
let c1 = v(t1) - v(b1)
let c2 = v(t2) - v(b2)
let c3 = v(t3) - v(b3)
let area = integ(v(vout))

* state at the switching instant that starts each frame, interpolated here
* because a time handed to meas at= keeps only six digits
let m = 0
while m <= frames
  let at = m*8/fstep + tedge/2
  let i = floor(mean(time le at)*length(time) + 0.5) - 1
  let w = (at - time[i])/(time[i+1] - time[i])
  let c1_$&m = c1[i] + w*(c1[i+1] - c1[i])
  let c2_$&m = c2[i] + w*(c2[i+1] - c2[i])
  let c3_$&m = c3[i] + w*(c3[i+1] - c3[i])
  let vout_$&m = vout[i] + w*(vout[i+1] - vout[i])
  let area_$&m = area[i] + w*(area[i+1] - area[i])
  print c1_$&m c2_$&m c3_$&m vout_$&m
  let m = m + 1
end

* mean over the last whole frame
let last = frames - 1
let mean_vout = (area_$&frames - area_$&last)*fstep/8
print mean_vout
.endc
.end
