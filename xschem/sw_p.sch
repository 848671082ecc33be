v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 60 {lab=D}
N -60 0 -20 0 {lab=G}
N 20 -60 20 -30 {lab=S}
N 20 0 60 0 {lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=0.4u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {iopin.sym} 20 60 1 0 {name=p1 lab=D sim_pinnumber=1}
C {iopin.sym} -60 0 2 0 {name=p2 lab=G sim_pinnumber=2}
C {iopin.sym} 20 -60 3 0 {name=p3 lab=S sim_pinnumber=3}
C {iopin.sym} 60 0 0 0 {name=p4 lab=B sim_pinnumber=4}
