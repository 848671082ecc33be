v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -160 20 -130 {lab=VIN}
C {lab_pin.sym} 20 -160 3 0 {name=l1 lab=VIN}
N 20 -70 20 -40 {lab=Y}
C {lab_pin.sym} 20 -40 1 0 {name=l2 lab=Y}
N -60 -100 -20 -100 {lab=A}
C {lab_pin.sym} -60 -100 0 0 {name=l3 lab=A}
N 20 -100 60 -100 {lab=VIN}
C {lab_pin.sym} 60 -100 2 0 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 40 20 70 {lab=Y}
C {lab_pin.sym} 20 40 3 0 {name=l5 lab=Y}
N 20 130 20 160 {lab=VSS}
C {lab_pin.sym} 20 160 1 0 {name=l6 lab=VSS}
N -60 100 -20 100 {lab=A}
C {lab_pin.sym} -60 100 0 0 {name=l7 lab=A}
N 20 100 60 100 {lab=VSS}
C {lab_pin.sym} 60 100 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -300 -60 -260 -60 {lab=A}
C {iopin.sym} -300 -60 0 1 {name=p1 lab=A sim_pinnumber=1}
C {lab_pin.sym} -260 -60 2 0 {name=l9 lab=A}
N -300 -20 -260 -20 {lab=Y}
C {iopin.sym} -300 -20 0 1 {name=p2 lab=Y sim_pinnumber=2}
C {lab_pin.sym} -260 -20 2 0 {name=l10 lab=Y}
N -300 20 -260 20 {lab=VIN}
C {iopin.sym} -300 20 0 1 {name=p3 lab=VIN sim_pinnumber=3}
C {lab_pin.sym} -260 20 2 0 {name=l11 lab=VIN}
N -300 60 -260 60 {lab=VSS}
C {iopin.sym} -300 60 0 1 {name=p4 lab=VSS sim_pinnumber=4}
C {lab_pin.sym} -260 60 2 0 {name=l12 lab=VSS}
