on-resistance of sw_n, sw_p, tg and tg_40_80 at their worst conducting voltage
.param vdiff=10m

* supplies
vin vin 0 {vdd}
vss vss 0 0

* one sweep source moves every node from 0 to 1 of its range
vfrac frac 0 0

* sw_n and sw_p are the A0 pair, sw_n ties n0 to VSS and sw_p ties n0 to VIN,
* so each conducts only with n0 within a tenth of VIN of its own rail
bnode_sw_n node_sw_n 0 v={0.1*vdd}*v(frac)
vhigh_sw_n high_sw_n node_sw_n {vdiff/2}
vlow_sw_n node_sw_n low_sw_n {vdiff/2}
xsw_n high_sw_n vin low_sw_n vss sw_n

bnode_sw_p node_sw_p 0 v={vdd}*(1-0.1*v(frac))
vhigh_sw_p high_sw_p node_sw_p {vdiff/2}
vlow_sw_p node_sw_p low_sw_p {vdiff/2}
xsw_p high_sw_p vss low_sw_p vin sw_p

bnode_tg node_tg 0 v={vdd}*v(frac)
vhigh_tg high_tg node_tg {vdiff/2}
vlow_tg node_tg low_tg {vdiff/2}
xtg high_tg low_tg vin vss vss vin tg

bnode_tg_40_80 node_tg_40_80 0 v={vdd}*v(frac)
vhigh_tg_40_80 high_tg_40_80 node_tg_40_80 {vdiff/2}
vlow_tg_40_80 node_tg_40_80 low_tg_40_80 {vdiff/2}
xtg_40_80 high_tg_40_80 low_tg_40_80 vin vss vss vin tg_40_80

.control
dc vfrac 0 1 2.5m

* the least conductance is the worst point, and a current of the wrong sign
* gives a negative one, so it is picked and fails the row
foreach dut sw_n sw_p tg tg_40_80
  let pick_values = -i(vhigh_{$dut})/(v(high_{$dut})-v(low_{$dut}))
  let pick_places = v(node_{$dut})
  let pick_sign = 1
  .include pick.sp
  let ron_{$dut} = 1/pick_value
  let ron_{$dut}_at = pick_place
  print ron_{$dut} ron_{$dut}_at
end
.endc
