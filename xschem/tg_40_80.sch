v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -60 20 -30 {lab=B}
N -60 0 -20 0 {lab=GN}
N 20 30 20 60 {lab=A}
N 20 0 60 0 {lab=VSS}
N 220 60 220 30 {lab=B}
N 140 0 180 0 {lab=GP}
N 220 -60 220 -30 {lab=A}
N 220 0 260 0 {lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=0.45u
w=40u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2
l=0.4u
w=80u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 0 0 {name=l1 lab=B}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=GN}
C {lab_pin.sym} 20 60 0 0 {name=l3 lab=A}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 220 60 0 0 {name=l5 lab=B}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=GP}
C {lab_pin.sym} 220 -60 0 0 {name=l7 lab=A}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VIN}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=A sim_pinnumber=1}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=B sim_pinnumber=2}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=GN sim_pinnumber=3}
C {iopin.sym} -200 20 0 0 {name=p4 lab=GP sim_pinnumber=4}
C {iopin.sym} -200 60 0 0 {name=p5 lab=VSS sim_pinnumber=5}
C {iopin.sym} -200 100 0 0 {name=p6 lab=VIN sim_pinnumber=6}
