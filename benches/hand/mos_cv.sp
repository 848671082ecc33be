small-signal capacitance of the mosn and mosp units at 10 MHz over the output range
* corner.spice holds the corner's .lib line, and mosn.spice and mosp.spice are the
* netlists of xschem/mosn.sch and xschem/mosp.sch, all written beside the deck
.include corner.spice
.include mosn.spice
.include mosp.spice
.temp 27

* the units as in Cout, with the gates on vout and the bottom plates on vss and vin
vin vin 0 3.3
vout_n out_n 0 dc 0 ac 1
vout_p out_p 0 dc 0 ac 1
xn out_n 0 mosn
xp out_p vin mosp

.control
set num_threads=1
compose levels values 0.41 0.83 1.65 2.47 2.89
let omega = 2*pi*10e6
let k = 0
while k < length(levels)
  let vout = levels[k]
  alter vout_n dc = vout
  alter vout_p dc = vout
  ac lin 1 10e6 10e6

  * fc is where the channel resistance, fed from both edges, meets the plate capacitance,
  * which tells only where the channel is inverted
  let c_n = -imag(i(vout_n))/omega
  let c_p = -imag(i(vout_p))/omega
  let fc_n = 12*@n.xn.xm1.nsg13_hv_nmos[gds]/(2*pi*c_n)
  let fc_p = 12*@n.xp.xm1.nsg13_hv_pmos[gds]/(2*pi*c_p)
  print vout c_n c_p fc_n fc_p
  destroy
  let k = k+1
end
.endc
.end
