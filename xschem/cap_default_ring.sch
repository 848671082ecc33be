v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -30 {lab=AT}
N 0 30 0 60 {lab=AB}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA[0:0]
model=cap_cmim
w=50.0e-6
l=50.0e-6
m=1
spiceprefix=X
}
N 200 -60 200 -30 {lab=BT}
N 200 30 200 60 {lab=BB}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CB[0:0]
model=cap_cmim
w=50.0e-6
l=50.0e-6
m=1
spiceprefix=X
}
N 400 -60 400 -30 {lab=CT}
N 400 30 400 60 {lab=CB}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CC[0:0]
model=cap_cmim
w=50.0e-6
l=50.0e-6
m=1
spiceprefix=X
}
N 600 -60 600 -30 {lab=DUMT}
N 600 30 600 60 {lab=DUMB}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CDUM[11:0]
model=cap_cmim
w=50.0e-6
l=50.0e-6
m=1
spiceprefix=X
}
C {iopin.sym} 0 -60 3 0 {name=p1 lab=AT sim_pinnumber=1}
C {iopin.sym} 0 60 1 0 {name=p2 lab=AB sim_pinnumber=2}
C {iopin.sym} 200 -60 3 0 {name=p3 lab=BT sim_pinnumber=3}
C {iopin.sym} 200 60 1 0 {name=p4 lab=BB sim_pinnumber=4}
C {iopin.sym} 400 -60 3 0 {name=p5 lab=CT sim_pinnumber=5}
C {iopin.sym} 400 60 1 0 {name=p6 lab=CB sim_pinnumber=6}
C {iopin.sym} 600 -60 3 0 {name=p7 lab=DUMT sim_pinnumber=7}
C {iopin.sym} 600 60 1 0 {name=p8 lab=DUMB sim_pinnumber=8}
C {iopin.sym} 800 0 0 0 {name=p9 lab=VIN sim_pinnumber=9}
