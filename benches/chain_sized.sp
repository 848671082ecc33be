switch-resistor model of the exb3 chain with the sized switches, playing the frames of one ratio
.param code=4 fstep=10meg cfly=100p cout=200p iload=200u vin=3.3 vhigh=1.2 tedge=2n
.param ic_c1=0 ic_c2=0 ic_c3=0 ic_vout=0 frames=2
.csparam frames={frames}
.csparam fstep={fstep}
.csparam tedge={tedge}

.include exb3_frames.inc
.include switches.inc

* supplies and frames
vin vin 0 {vin}
vss vss 0 0
vlow low 0 {vhigh/4}
vhigh high 0 {3*vhigh/4}
xframes step a0 l1 h1 l2 h2 l3 h3 exb3_frames code={code} fstep={fstep} vhigh={vhigh} tedge={tedge}

* a switch closes above three quarters of vhigh and its partner below one
* quarter, so a changing pair is open for half of tedge, the dead time.
* each closed switch is a resistance that follows its node voltage
* a closed switch element adds 10 mohm to its curve. a wider ratio of roff to ron
* leaves the floating plates of a dead time singular
.model closer sw vt=0 vh=0 ron=10m roff=1e9
sa0_low vss xa0_low low a0 closer
ba0_low xa0_low n0 i=v(xa0_low,n0)/r_a0_low(v(n0))
sa0_high vin xa0_high a0 high closer
ba0_high xa0_high n0 i=v(xa0_high,n0)/r_a0_high(v(n0))
sl1_b n0 xl1_b low l1 closer
bl1_b xl1_b b1 i=v(xl1_b,b1)/r_l1_b(v(n0))
sl1_t n0 xl1_t l1 high closer
bl1_t xl1_t t1 i=v(xl1_t,t1)/r_l1_t(v(n0))
sh1_b n1 xh1_b low h1 closer
bh1_b xh1_b b1 i=v(xh1_b,b1)/r_h1_b(v(n1))
sh1_t n1 xh1_t h1 high closer
bh1_t xh1_t t1 i=v(xh1_t,t1)/r_h1_t(v(n1))
sl2_b n1 xl2_b low l2 closer
bl2_b xl2_b b2 i=v(xl2_b,b2)/r_l2_b(v(n1))
sl2_t n1 xl2_t l2 high closer
bl2_t xl2_t t2 i=v(xl2_t,t2)/r_l2_t(v(n1))
sh2_b n2 xh2_b low h2 closer
bh2_b xh2_b b2 i=v(xh2_b,b2)/r_h2_b(v(n2))
sh2_t n2 xh2_t h2 high closer
bh2_t xh2_t t2 i=v(xh2_t,t2)/r_h2_t(v(n2))
sl3_b n2 xl3_b low l3 closer
bl3_b xl3_b b3 i=v(xl3_b,b3)/r_l3_b(v(n2))
sl3_t n2 xl3_t l3 high closer
bl3_t xl3_t t3 i=v(xl3_t,t3)/r_l3_t(v(n2))
sh3_b vout xh3_b low h3 closer
bh3_b xh3_b b3 i=v(xh3_b,b3)/r_h3_b(v(vout))
sh3_t vout xh3_t h3 high closer
bh3_t xh3_t t3 i=v(xh3_t,t3)/r_h3_t(v(vout))

* flying capacitors and load
c1 t1 b1 {cfly} ic={ic_c1}
c2 t2 b2 {cfly} ic={ic_c2}
c3 t3 b3 {cfly} ic={ic_c3}
cout vout 0 {cout} ic={ic_vout}
iload vout 0 {iload}

.tran {0.005/fstep} {frames*8/fstep+2*tedge} 0 {0.005/fstep} uic

.control
set num_threads=1
set numdgt=9
run
let c1 = v(t1) - v(b1)
let c2 = v(t2) - v(b2)
let c3 = v(t3) - v(b3)
let area = integ(v(vout))

* the frame source plays eight steps, so frames of two and four steps
* repeat within them. the state is read as each group of eight starts,
* once the first edge is over
let m = 0
while m <= frames
  let at = m*8/fstep + tedge
  let i = floor(mean(time le at)*length(time) + 0.5) - 1
  let w = (at - time[i])/(time[i+1] - time[i])
  let c1_$&m = c1[i] + w*(c1[i+1] - c1[i])
  let c2_$&m = c2[i] + w*(c2[i+1] - c2[i])
  let c3_$&m = c3[i] + w*(c3[i+1] - c3[i])
  let area_$&m = area[i] + w*(area[i+1] - area[i])
  print c1_$&m c2_$&m c3_$&m
  if m > 0
    let last = m - 1
    let mean_vout_$&m = (area_$&m - area_$&last)*fstep/8
    let inside = (time ge (at - 8/fstep)) & (time lt at)
    let vout_max_$&m = vecmax(v(vout)*inside - 10*(1 - inside))
    let vout_min_$&m = vecmin(v(vout)*inside + 10*(1 - inside))
    print mean_vout_$&m vout_max_$&m vout_min_$&m
  end
  let m = m + 1
end
.endc
.end
