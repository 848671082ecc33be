gate charge drawn from VIN per on-off cycle of sw_n, sw_p, tg and tg_40_80

vin vin 0 {vdd}
vss vss 0 0

* gates switch on at 10 ns and off at 60 ns, with 1 ns edges
vgate_sw_n gate_sw_n 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vgate_sw_p gate_sw_p 0 pulse({vdd} 0 10n 1n 1n 49n 100n)

* each rail switch has its channel on its own rail, where its gate takes the most charge
xsw_n vss gate_sw_n vss vss sw_n
xsw_p vin gate_sw_p vin vin sw_p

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
xtg0 sig0 sig0 gn0 gp0 vss vin tg
xtg1 sig1 sig1 gn1 gp1 vss vin tg
xtg2 sig2 sig2 gn2 gp2 vss vin tg
xtg3 sig3 sig3 gn3 gp3 vss vin tg
xtg4 sig4 sig4 gn4 gp4 vss vin tg

* the wide transmission gate of the parked switches at the same levels, with
* gate sources of its own
vwn0 wn0 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vwp0 wp0 0 pulse({vdd} 0 10n 1n 1n 49n 100n)
vwn1 wn1 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vwp1 wp1 0 pulse({vdd} 0 10n 1n 1n 49n 100n)
vwn2 wn2 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vwp2 wp2 0 pulse({vdd} 0 10n 1n 1n 49n 100n)
vwn3 wn3 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vwp3 wp3 0 pulse({vdd} 0 10n 1n 1n 49n 100n)
vwn4 wn4 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vwp4 wp4 0 pulse({vdd} 0 10n 1n 1n 49n 100n)
xwide0 sig0 sig0 wn0 wp0 vss vin tg_40_80
xwide1 sig1 sig1 wn1 wp1 vss vin tg_40_80
xwide2 sig2 sig2 wn2 wp2 vss vin tg_40_80
xwide3 sig3 sig3 wn3 wp3 vss vin tg_40_80
xwide4 sig4 sig4 wn4 wp4 vss vin tg_40_80

.control
tran 10p 100n

* a CMOS driver takes charge from VIN only while it pulls a gate up
meas tran charge_sw_n integ i(vgate_sw_n) from=10n to=20n
meas tran charge_sw_p integ i(vgate_sw_p) from=60n to=70n
let qg_sw_n = -charge_sw_n*1e12
let qg_sw_p = -charge_sw_p*1e12
print qg_sw_n qg_sw_p

* the gate pair of the transmission gate, at its worst signal level
let pick_values = vector(5)
let pick_places = vector(5)
foreach k 0 1 2 3 4
  meas tran charge_n integ i(vgn$k) from=10n to=20n
  meas tran charge_p integ i(vgp$k) from=60n to=70n
  let charge = -(charge_n+charge_p)*1e12
  print charge
  let pick_values[$k] = charge
  let pick_places[$k] = v(sig$k)[0]
end
let pick_sign = -1
.include pick.sp
let qg_tg = pick_value
let qg_tg_at = pick_place
print qg_tg qg_tg_at

let pick_values = vector(5)
let pick_places = vector(5)
foreach k 0 1 2 3 4
  meas tran charge_n integ i(vwn$k) from=10n to=20n
  meas tran charge_p integ i(vwp$k) from=60n to=70n
  let charge = -(charge_n+charge_p)*1e12
  print charge
  let pick_values[$k] = charge
  let pick_places[$k] = v(sig$k)[0]
end
let pick_sign = -1
.include pick.sp
let qg_tg_40_80 = pick_value
let qg_tg_40_80_at = pick_place
print qg_tg_40_80 qg_tg_40_80_at
.endc
