on-resistance of plain hv devices at the worst points of ron.sp
.lib cornerMOShv.lib mos_tt
.temp 27

* vdd and the worst node voltages at_sw_n, at_sw_p and at_tg, written beside the deck
.include bias.spice

vin vin 0 {vdd}
vss vss 0 0

* drain and source share one node, so gds is the channel conductance at zero vds
vnode_sw_n node_sw_n 0 {at_sw_n}
xmn_sw_n node_sw_n vin node_sw_n vss sg13_hv_nmos w=20u l=0.45u ng=4

vnode_sw_p node_sw_p 0 {at_sw_p}
xmp_sw_p node_sw_p vss node_sw_p vin sg13_hv_pmos w=40u l=0.4u ng=8

vnode_tg node_tg 0 {at_tg}
xmn_tg node_tg vin node_tg vss sg13_hv_nmos w=20u l=0.45u ng=4
xmp_tg node_tg vss node_tg vin sg13_hv_pmos w=40u l=0.4u ng=8

.control
set num_threads=1
op
let ron_sw_n = 1/@n.xmn_sw_n.nsg13_hv_nmos[gds]
let ron_sw_p = 1/@n.xmp_sw_p.nsg13_hv_pmos[gds]
let ron_tg = 1/(@n.xmn_tg.nsg13_hv_nmos[gds]+@n.xmp_tg.nsg13_hv_pmos[gds])
print ron_sw_n ron_sw_p ron_tg
.endc
.end
