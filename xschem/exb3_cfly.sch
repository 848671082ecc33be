v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -30 {lab=C1T}
N 0 30 0 60 {lab=C1B}
N 200 -60 200 -30 {lab=C2T}
N 200 30 200 60 {lab=C2B}
N 400 -60 400 -30 {lab=C3T}
N 400 30 400 60 {lab=C3B}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1[22:0]
model=cap_cmim
w=50.0e-6
l=50.0e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2[22:0]
model=cap_cmim
w=50.0e-6
l=50.0e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3[22:0]
model=cap_cmim
w=50.0e-6
l=50.0e-6
m=1
spiceprefix=X
}
C {iopin.sym} 0 -60 3 0 {name=p1 lab=C1T sim_pinnumber=1}
C {iopin.sym} 0 60 1 0 {name=p2 lab=C1B sim_pinnumber=2}
C {iopin.sym} 200 -60 3 0 {name=p3 lab=C2T sim_pinnumber=3}
C {iopin.sym} 200 60 1 0 {name=p4 lab=C2B sim_pinnumber=4}
C {iopin.sym} 400 -60 3 0 {name=p5 lab=C3T sim_pinnumber=5}
C {iopin.sym} 400 60 1 0 {name=p6 lab=C3B sim_pinnumber=6}
