small-signal gate capacitance of sw_n, sw_p and tg over a gate sweep from 0 to vdd
.lib cornerMOShv.lib mos_tt
.temp 27

* vdd and the worst signal level at_tg of qgate.sp, written beside the deck
.include bias.spice
.include cells.spice
.csparam vdd={vdd}

vin vin 0 {vdd}
vss vss 0 0

* channels as in qgate.sp
vgate_sw_n gate_sw_n 0 dc 0 ac 1
vgate_sw_p gate_sw_p 0 dc 0 ac 1
xsw_n vss gate_sw_n vss vss sw_n
xsw_p vin gate_sw_p vin vin sw_p

* gp sits at vdd-vg and moves against gn, as on the edges of qgate.sp
vsig sig 0 {at_tg}
vgn gn 0 dc 0 ac 1
vgp gp 0 dc {vdd} ac 1 180
xtg sig sig gn gp vss vin tg

.control
set num_threads=1
let steps = 66
let omega = 2*pi*1e6
let k = 0
while k <= steps
  let vg = vdd*k/steps
  let vg_opposite = vdd-vg
  alter vgate_sw_n dc = vg
  alter vgate_sw_p dc = vg
  alter vgn dc = vg
  alter vgp dc = vg_opposite
  ac lin 1 1e6 1e6

  * cgg_tg_gp is the gp capacitance at gp = vdd-vg, its ac source being in antiphase
  let cgg_sw_n = -imag(i(vgate_sw_n))/omega
  let cgg_sw_p = -imag(i(vgate_sw_p))/omega
  let cgg_tg_gn = -imag(i(vgn))/omega
  let cgg_tg_gp = imag(i(vgp))/omega
  print vg cgg_sw_n cgg_sw_p cgg_tg_gn cgg_tg_gp
  destroy
  let k = k+1
end
.endc
.end
