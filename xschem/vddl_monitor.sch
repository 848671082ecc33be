v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -160 20 -130 {lab=VIN}
C {lab_pin.sym} 20 -160 3 0 {name=l1 lab=VIN}
N 20 -70 20 -40 {lab=bias}
C {lab_pin.sym} 20 -40 1 0 {name=l2 lab=bias}
N -60 -100 -20 -100 {lab=bias}
C {lab_pin.sym} -60 -100 0 0 {name=l3 lab=bias}
N 20 -100 60 -100 {lab=VIN}
C {lab_pin.sym} 60 -100 2 0 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 260 -160 260 -130 {lab=bias}
C {lab_pin.sym} 260 -160 3 0 {name=l5 lab=bias}
N 260 -70 260 -40 {lab=detect}
C {lab_pin.sym} 260 -40 1 0 {name=l6 lab=detect}
N 180 -100 220 -100 {lab=VDDL}
C {lab_pin.sym} 180 -100 0 0 {name=l7 lab=VDDL}
N 260 -100 300 -100 {lab=VIN}
C {lab_pin.sym} 300 -100 2 0 {name=l8 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -100 0 0 {name=M2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 40 500 70 {lab=detect}
C {lab_pin.sym} 500 40 3 0 {name=l9 lab=detect}
N 500 130 500 160 {lab=VSS}
C {lab_pin.sym} 500 160 1 0 {name=l10 lab=VSS}
N 420 100 460 100 {lab=VDDL}
C {lab_pin.sym} 420 100 0 0 {name=l11 lab=VDDL}
N 500 100 540 100 {lab=VSS}
C {lab_pin.sym} 540 100 2 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 100 0 0 {name=M3
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 -160 740 -130 {lab=VIN}
C {lab_pin.sym} 740 -160 3 0 {name=l13 lab=VIN}
N 740 -70 740 -40 {lab=present}
C {lab_pin.sym} 740 -40 1 0 {name=l14 lab=present}
N 660 -100 700 -100 {lab=detect}
C {lab_pin.sym} 660 -100 0 0 {name=l15 lab=detect}
N 740 -100 780 -100 {lab=VIN}
C {lab_pin.sym} 780 -100 2 0 {name=l16 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -100 0 0 {name=M4
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 980 40 980 70 {lab=present}
C {lab_pin.sym} 980 40 3 0 {name=l17 lab=present}
N 980 130 980 160 {lab=VSS}
C {lab_pin.sym} 980 160 1 0 {name=l18 lab=VSS}
N 900 100 940 100 {lab=detect}
C {lab_pin.sym} 900 100 0 0 {name=l19 lab=detect}
N 980 100 1020 100 {lab=VSS}
C {lab_pin.sym} 1020 100 2 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 100 0 0 {name=M5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1220 -160 1220 -130 {lab=VIN}
C {lab_pin.sym} 1220 -160 3 0 {name=l21 lab=VIN}
N 1220 -70 1220 -40 {lab=VDDL_LOW}
C {lab_pin.sym} 1220 -40 1 0 {name=l22 lab=VDDL_LOW}
N 1140 -100 1180 -100 {lab=present}
C {lab_pin.sym} 1140 -100 0 0 {name=l23 lab=present}
N 1220 -100 1260 -100 {lab=VIN}
C {lab_pin.sym} 1260 -100 2 0 {name=l24 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=M6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1460 40 1460 70 {lab=VDDL_LOW}
C {lab_pin.sym} 1460 40 3 0 {name=l25 lab=VDDL_LOW}
N 1460 130 1460 160 {lab=VSS}
C {lab_pin.sym} 1460 160 1 0 {name=l26 lab=VSS}
N 1380 100 1420 100 {lab=present}
C {lab_pin.sym} 1380 100 0 0 {name=l27 lab=present}
N 1460 100 1500 100 {lab=VSS}
C {lab_pin.sym} 1500 100 2 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 100 0 0 {name=M7
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -300 -100 -260 -100 {lab=VDDL}
C {iopin.sym} -300 -100 0 1 {name=p1 lab=VDDL sim_pinnumber=1}
C {lab_pin.sym} -260 -100 2 0 {name=l29 lab=VDDL}
N -300 -60 -260 -60 {lab=VDDL_LOW}
C {iopin.sym} -300 -60 0 1 {name=p2 lab=VDDL_LOW sim_pinnumber=2}
C {lab_pin.sym} -260 -60 2 0 {name=l30 lab=VDDL_LOW}
N -300 -20 -260 -20 {lab=VIN}
C {iopin.sym} -300 -20 0 1 {name=p3 lab=VIN sim_pinnumber=3}
C {lab_pin.sym} -260 -20 2 0 {name=l31 lab=VIN}
N -300 20 -260 20 {lab=VSS}
C {iopin.sym} -300 20 0 1 {name=p4 lab=VSS sim_pinnumber=4}
C {lab_pin.sym} -260 20 2 0 {name=l32 lab=VSS}
