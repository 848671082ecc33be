v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter} -60 -140 0 0 0.3 0.3 {}
T {output inverter} 180 -140 0 0 0.3 0.3 {}
N 20 180 20 210 {lab=x}
N -60 240 -20 240 {lab=READY_RUN}
N 20 270 20 300 {lab=VSS}
N 20 240 60 240 {lab=VSS}
N 20 -60 20 -30 {lab=VDDL}
N -60 0 -20 0 {lab=READY_RUN}
N 20 30 20 60 {lab=x}
N 20 0 60 0 {lab=VDDL}
N 260 180 260 210 {lab=READY}
N 180 240 220 240 {lab=x}
N 260 270 260 300 {lab=VSS}
N 260 240 300 240 {lab=VSS}
N 260 -60 260 -30 {lab=VDDL}
N 180 0 220 0 {lab=x}
N 260 30 260 60 {lab=READY}
N 260 0 300 0 {lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 240 0 0 {name=M3
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=M4
l=0.4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 180 0 0 {name=l1 lab=x}
C {lab_pin.sym} -60 240 0 0 {name=l2 lab=READY_RUN}
C {lab_pin.sym} 20 300 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 60 240 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 20 -60 0 0 {name=l5 lab=VDDL}
C {lab_pin.sym} -60 0 0 0 {name=l6 lab=READY_RUN}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=x}
C {lab_pin.sym} 60 0 0 1 {name=l8 lab=VDDL}
C {lab_pin.sym} 260 180 0 0 {name=l9 lab=READY}
C {lab_pin.sym} 180 240 0 0 {name=l10 lab=x}
C {lab_pin.sym} 260 300 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 300 240 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 260 -60 0 0 {name=l13 lab=VDDL}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=x}
C {lab_pin.sym} 260 60 0 0 {name=l15 lab=READY}
C {lab_pin.sym} 300 0 0 1 {name=l16 lab=VDDL}
C {iopin.sym} -240 -140 0 0 {name=p1 lab=READY_RUN sim_pinnumber=1}
C {iopin.sym} -240 -100 0 0 {name=p2 lab=READY sim_pinnumber=2}
C {iopin.sym} -240 -60 0 0 {name=p3 lab=VDDL sim_pinnumber=3}
C {iopin.sym} -240 -20 0 0 {name=p4 lab=VIN sim_pinnumber=4}
C {iopin.sym} -240 20 0 0 {name=p5 lab=VSS sim_pinnumber=5}
