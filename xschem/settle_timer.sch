v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter} -60 -140 0 0 0.3 0.3 {}
T {pull-up and sink} 420 -140 0 0 0.3 0.3 {}
T {capacitor and detector} 1140 -140 0 0 0.3 0.3 {}
N 20 -60 20 -30 {lab=sb}
N -60 0 -20 0 {lab=START}
N 20 30 20 60 {lab=VIN}
N 20 0 60 0 {lab=VIN}
N 260 180 260 210 {lab=sb}
N 180 240 220 240 {lab=START}
N 260 270 260 300 {lab=VSS}
N 260 240 300 240 {lab=VSS}
N 500 -60 500 -30 {lab=c}
N 420 0 460 0 {lab=START}
N 500 30 500 60 {lab=VIN}
N 500 0 540 0 {lab=VIN}
N 740 -60 740 -30 {lab=m}
N 660 0 700 0 {lab=VSS}
N 740 30 740 60 {lab=c}
N 740 0 780 0 {lab=VIN}
N 980 -60 980 -30 {lab=VSS}
N 900 0 940 0 {lab=sb}
N 980 30 980 60 {lab=m}
N 980 0 1020 0 {lab=VIN}
N 1220 180 1220 210 {lab=VSS}
N 1140 240 1180 240 {lab=c}
N 1220 270 1220 300 {lab=VSS}
N 1220 240 1260 240 {lab=VSS}
N 1460 -60 1460 -30 {lab=SETTLED}
N 1380 0 1420 0 {lab=c}
N 1460 30 1460 60 {lab=VIN}
N 1460 0 1500 0 {lab=VIN}
N 1700 180 1700 210 {lab=SETTLED}
N 1620 240 1660 240 {lab=sb}
N 1700 270 1700 300 {lab=VSS}
N 1700 240 1740 240 {lab=VSS}
N 1940 180 1940 210 {lab=c}
N 1860 240 1900 240 {lab=SETTLED}
N 1940 270 1940 300 {lab=VSS}
N 1940 240 1980 240 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 240 0 0 {name=M2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=M3
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=M4
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M5
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=M6
l=7.8u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=M7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 240 0 0 {name=M8
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 240 0 0 {name=M9
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 0 0 {name=l1 lab=sb}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=START}
C {lab_pin.sym} 20 60 0 0 {name=l3 lab=VIN}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=VIN}
C {lab_pin.sym} 260 180 0 0 {name=l5 lab=sb}
C {lab_pin.sym} 180 240 0 0 {name=l6 lab=START}
C {lab_pin.sym} 260 300 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 300 240 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 500 -60 0 0 {name=l9 lab=c}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=START}
C {lab_pin.sym} 500 60 0 0 {name=l11 lab=VIN}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VIN}
C {lab_pin.sym} 740 -60 0 0 {name=l13 lab=m}
C {lab_pin.sym} 660 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 740 60 0 0 {name=l15 lab=c}
C {lab_pin.sym} 780 0 0 1 {name=l16 lab=VIN}
C {lab_pin.sym} 980 -60 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 900 0 0 0 {name=l18 lab=sb}
C {lab_pin.sym} 980 60 0 0 {name=l19 lab=m}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=VIN}
C {lab_pin.sym} 1220 180 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1140 240 0 0 {name=l22 lab=c}
C {lab_pin.sym} 1220 300 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1260 240 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1460 -60 0 0 {name=l25 lab=SETTLED}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=c}
C {lab_pin.sym} 1460 60 0 0 {name=l27 lab=VIN}
C {lab_pin.sym} 1500 0 0 1 {name=l28 lab=VIN}
C {lab_pin.sym} 1700 180 0 0 {name=l29 lab=SETTLED}
C {lab_pin.sym} 1620 240 0 0 {name=l30 lab=sb}
C {lab_pin.sym} 1700 300 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1740 240 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1940 180 0 0 {name=l33 lab=c}
C {lab_pin.sym} 1860 240 0 0 {name=l34 lab=SETTLED}
C {lab_pin.sym} 1940 300 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1980 240 0 1 {name=l36 lab=VSS}
C {iopin.sym} -240 -140 0 0 {name=p1 lab=START sim_pinnumber=1}
C {iopin.sym} -240 -100 0 0 {name=p2 lab=SETTLED sim_pinnumber=2}
C {iopin.sym} -240 -60 0 0 {name=p3 lab=VIN sim_pinnumber=3}
C {iopin.sym} -240 -20 0 0 {name=p4 lab=VSS sim_pinnumber=4}
