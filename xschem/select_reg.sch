v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 -40 -140 -40 {lab=D[7:0]}
N -80 -20 -140 -20 {lab=CLK}
N -80 0 -140 0 {lab=CLR}
N -80 20 -140 20 {lab=VIN}
N -80 40 -140 40 {lab=VSS}
N 80 -40 140 -40 {lab=Q[7:0]}
C {dffr_hv.sym} 0 0 0 0 {name=x1[7:0]}
C {iopin.sym} -140 -40 2 0 {name=p1 lab=D[7:0] sim_pinnumber=1}
C {iopin.sym} -140 -20 2 0 {name=p2 lab=CLK sim_pinnumber=2}
C {iopin.sym} -140 0 2 0 {name=p3 lab=CLR sim_pinnumber=3}
C {iopin.sym} 140 -40 0 0 {name=p4 lab=Q[7:0] sim_pinnumber=4}
C {iopin.sym} -140 20 2 0 {name=p5 lab=VIN sim_pinnumber=5}
C {iopin.sym} -140 40 2 0 {name=p6 lab=VSS sim_pinnumber=6}
