on-resistance against node voltage and gate charge per cycle of sw_n, sw_p and tg

* kit corner, temperature, vdd and the three cell netlists, written beside the deck
.include corner.spice
.param vdiff=10m

* supplies
vin vin 0 {vdd}
vss vss 0 0

* the sweep sources count, so the node lands on exact multiples of vdd/33 and
* sign reverses the 10 mV across every switch
vpoint point 0 0
vsign sign 0 1
bnode node 0 v={vdd/33}*v(point)

ehigh_sw_n high_sw_n node sign 0 {vdiff/2}
elow_sw_n node low_sw_n sign 0 {vdiff/2}
xron_sw_n high_sw_n vin low_sw_n vss sw_n

ehigh_sw_p high_sw_p node sign 0 {vdiff/2}
elow_sw_p node low_sw_p sign 0 {vdiff/2}
xron_sw_p high_sw_p vss low_sw_p vin sw_p

ehigh_tg high_tg node sign 0 {vdiff/2}
elow_tg node low_tg sign 0 {vdiff/2}
xron_tg high_tg low_tg vin vss vss vin tg

* gates switch on at 10 ns and off at 60 ns, with 1 ns edges
vgate_sw_n gate_sw_n 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vgate_sw_p gate_sw_p 0 pulse({vdd} 0 10n 1n 1n 49n 100n)

* each rail switch has its channel on its own rail, where its gate takes the most charge
xq_sw_n vss gate_sw_n vss vss sw_n
xq_sw_p vin gate_sw_p vin vin sw_p

* the transmission gate at five signal levels between the rails
vsig0 sig0 0 0
vsig1 sig1 0 {0.25*vdd}
vsig2 sig2 0 {0.5*vdd}
vsig3 sig3 0 {0.75*vdd}
vsig4 sig4 0 {vdd}
vgn0 gn0 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vgp0 gp0 0 pulse({vdd} 0 10n 1n 1n 49n 100n)
vgn1 gn1 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vgp1 gp1 0 pulse({vdd} 0 10n 1n 1n 49n 100n)
vgn2 gn2 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vgp2 gp2 0 pulse({vdd} 0 10n 1n 1n 49n 100n)
vgn3 gn3 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vgp3 gp3 0 pulse({vdd} 0 10n 1n 1n 49n 100n)
vgn4 gn4 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vgp4 gp4 0 pulse({vdd} 0 10n 1n 1n 49n 100n)
xq_tg0 sig0 sig0 gn0 gp0 vss vin tg
xq_tg1 sig1 sig1 gn1 gp1 vss vin tg
xq_tg2 sig2 sig2 gn2 gp2 vss vin tg
xq_tg3 sig3 sig3 gn3 gp3 vss vin tg
xq_tg4 sig4 sig4 gn4 gp4 vss vin tg

.control
set num_threads=1

* a CMOS driver takes charge from VIN only while it pulls a gate up, in coulomb
tran 10p 100n
meas tran charge_sw_n integ i(vgate_sw_n) from=10n to=20n
meas tran charge_sw_p integ i(vgate_sw_p) from=60n to=70n
let charge = -charge_sw_n
echo "table qgate sw_n $&charge"
let charge = -charge_sw_p
echo "table qgate sw_p $&charge"
foreach signal 0 1 2 3 4
  meas tran charge_n integ i(vgn$signal) from=10n to=20n
  meas tran charge_p integ i(vgp$signal) from=60n to=70n
  let charge = -(charge_n+charge_p)
  echo "table qgate tg $signal $&charge"
end

* an off switch passes currents far below the default abstol, so the sweep runs
* at tight tolerances, after the transient, which keeps the defaults of qgate.sp
option reltol=1e-6 abstol=1e-16
dc vpoint 0 33 1 vsign -1 1 2

* the junction leakage of an off switch keeps its sign when the 10 mV reverses,
* so only the part of the current that reverses with it is counted as the
* channel's, in ohm
let points = length(v(node))/2
let k = 0
while k < points
  let forward = k + points
  let level = v(node)[forward]
  echo "table node $&k $&level"
  foreach dut sw_n sw_p tg
    let current = i(ehigh_{$dut})[k]-i(ehigh_{$dut})[forward]
    let across = v(high_{$dut})[forward]-v(low_{$dut})[forward]-v(high_{$dut})[k]+v(low_{$dut})[k]
    let resistance = across/current
    echo "table ron $dut $&k $&resistance"
  end
  let k = k + 1
end
.endc
.end
