v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 -30 -140 -30 {lab=IN[8:0]}
N -80 -10 -140 -10 {lab=VDDL}
N -80 10 -140 10 {lab=VIN}
N -80 30 -140 30 {lab=VSS}
N 80 -30 140 -30 {lab=OUT[8:0]}
N 80 -10 140 -10 {lab=OUTB[8:0]}
C {lshift.sym} 0 0 0 0 {name=x1[8:0]}
C {iopin.sym} -140 -30 2 0 {name=p1 lab=IN[8:0] sim_pinnumber=1}
C {iopin.sym} 140 -30 0 0 {name=p2 lab=OUT[8:0] sim_pinnumber=2}
C {iopin.sym} 140 -10 0 0 {name=p3 lab=OUTB[8:0] sim_pinnumber=3}
C {iopin.sym} -140 -10 2 0 {name=p4 lab=VDDL sim_pinnumber=4}
C {iopin.sym} -140 10 2 0 {name=p5 lab=VIN sim_pinnumber=5}
C {iopin.sym} -140 30 2 0 {name=p6 lab=VSS sim_pinnumber=6}
