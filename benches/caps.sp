capacitance of the exb3 flying capacitors and output capacitor, and the parasitics of their plates

vin vin 0 {vdd}
vss vss 0 0

* each flying capacitor alone: its top plate driven, every other plate held
* at ground through a source that reads its current
vdrive1 t1 0 dc 0 ac 1
vmain1 b1 0 0
xmain1 t1 b1 0 0 0 0 exb3_cfly

vdrive2 t2 0 dc 0 ac 1
vmain2 b2 0 0
xmain2 0 0 t2 b2 0 0 exb3_cfly

vdrive3 t3 0 dc 0 ac 1
vmain3 b3 0 0
xmain3 0 0 0 0 t3 b3 exb3_cfly

* both plates of one capacitor driven alike, so the capacitor itself carries
* no current and each plate's source reads that plate's parasitic
vtop1 p1t 0 dc 0 ac 1
vbottom1 p1b 0 dc 0 ac 1
xplates1 p1t p1b 0 0 0 0 exb3_cfly
vtop2 p2t 0 dc 0 ac 1
vbottom2 p2b 0 dc 0 ac 1
xplates2 0 0 p2t p2b 0 0 exb3_cfly
vtop3 p3t 0 dc 0 ac 1
vbottom3 p3b 0 dc 0 ac 1
xplates3 0 0 0 0 p3t p3b exb3_cfly

* the output capacitor at the lowest, middle and highest output voltage:
* nmos units with the channel on VSS, pmos units with channel and well on VIN
vout_low out_low 0 dc 0.41 ac 1
xcout_low out_low vss out_low vin exb3_cout
vout_mid out_mid 0 dc 1.65 ac 1
xcout_mid out_mid vss out_mid vin exb3_cout
vout_high out_high 0 dc 2.89 ac 1
xcout_high out_high vss out_high vin exb3_cout

.control
ac lin 1 1meg 1meg
let w = 2*pi*1e6

let c1_pf = imag(i(vmain1))/w*1e12
let c2_pf = imag(i(vmain2))/w*1e12
let c3_pf = imag(i(vmain3))/w*1e12
let c1t_par_pct = -imag(i(vtop1))/w*1e12/c1_pf*100
let c1b_par_pct = -imag(i(vbottom1))/w*1e12/c1_pf*100
let c2t_par_pct = -imag(i(vtop2))/w*1e12/c2_pf*100
let c2b_par_pct = -imag(i(vbottom2))/w*1e12/c2_pf*100
let c3t_par_pct = -imag(i(vtop3))/w*1e12/c3_pf*100
let c3b_par_pct = -imag(i(vbottom3))/w*1e12/c3_pf*100
let cout_low_pf = -imag(i(vout_low))/w*1e12
let cout_mid_pf = -imag(i(vout_mid))/w*1e12
let cout_high_pf = -imag(i(vout_high))/w*1e12

print c1_pf c2_pf c3_pf
print c1t_par_pct c1b_par_pct c2t_par_pct c2b_par_pct c3t_par_pct c3b_par_pct
print cout_low_pf cout_mid_pf cout_high_pf
.endc
.end
