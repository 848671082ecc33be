v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up and sink} -60 -140 0 0 0.3 0.3 {}
T {bias stack} 420 -140 0 0 0.3 0.3 {}
T {capacitor, inverter and latch} 1140 -140 0 0 0.3 0.3 {}
N 20 -60 20 -30 {lab=c}
N -60 0 -20 0 {lab=BN}
N 20 30 20 60 {lab=VIN}
N 20 0 60 0 {lab=VIN}
N 260 180 260 210 {lab=c}
N 180 240 220 240 {lab=vb}
N 260 270 260 300 {lab=VSS}
N 260 240 300 240 {lab=VSS}
N 500 180 500 210 {lab=vb}
N 420 240 460 240 {lab=vb}
N 500 270 500 300 {lab=VSS}
N 500 240 540 240 {lab=VSS}
N 740 180 740 210 {lab=vm}
N 660 240 700 240 {lab=vm}
N 740 270 740 300 {lab=vb}
N 740 240 780 240 {lab=VSS}
N 980 -60 980 -30 {lab=vm}
N 900 0 940 0 {lab=vm}
N 980 30 980 60 {lab=vt}
N 980 0 1020 0 {lab=VIN}
N 1220 -60 1220 -30 {lab=vt}
N 1140 0 1180 0 {lab=TRIP}
N 1220 30 1220 60 {lab=VIN}
N 1220 0 1260 0 {lab=VIN}
N 1460 180 1460 210 {lab=VSS}
N 1380 240 1420 240 {lab=c}
N 1460 270 1460 300 {lab=VSS}
N 1460 240 1500 240 {lab=VSS}
N 1700 -60 1700 -30 {lab=TRIP}
N 1620 0 1660 0 {lab=c}
N 1700 30 1700 60 {lab=VIN}
N 1700 0 1740 0 {lab=VIN}
N 1940 180 1940 210 {lab=TRIP}
N 1860 240 1900 240 {lab=c}
N 1940 270 1940 300 {lab=VSS}
N 1940 240 1980 240 {lab=VSS}
N 2180 180 2180 210 {lab=c}
N 2100 240 2140 240 {lab=TRIP}
N 2180 270 2180 300 {lab=VSS}
N 2180 240 2220 240 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 240 0 0 {name=M2
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 240 0 0 {name=M3
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 240 0 0 {name=M4
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M6
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 240 0 0 {name=M7
l=2u
w=1.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M8
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 240 0 0 {name=M9
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 240 0 0 {name=M10
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 0 0 {name=l1 lab=c}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=BN}
C {lab_pin.sym} 20 60 0 0 {name=l3 lab=VIN}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=VIN}
C {lab_pin.sym} 260 180 0 0 {name=l5 lab=c}
C {lab_pin.sym} 180 240 0 0 {name=l6 lab=vb}
C {lab_pin.sym} 260 300 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 300 240 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 500 180 0 0 {name=l9 lab=vb}
C {lab_pin.sym} 420 240 0 0 {name=l10 lab=vb}
C {lab_pin.sym} 500 300 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 540 240 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 740 180 0 0 {name=l13 lab=vm}
C {lab_pin.sym} 660 240 0 0 {name=l14 lab=vm}
C {lab_pin.sym} 740 300 0 0 {name=l15 lab=vb}
C {lab_pin.sym} 780 240 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 980 -60 0 0 {name=l17 lab=vm}
C {lab_pin.sym} 900 0 0 0 {name=l18 lab=vm}
C {lab_pin.sym} 980 60 0 0 {name=l19 lab=vt}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=VIN}
C {lab_pin.sym} 1220 -60 0 0 {name=l21 lab=vt}
C {lab_pin.sym} 1140 0 0 0 {name=l22 lab=TRIP}
C {lab_pin.sym} 1220 60 0 0 {name=l23 lab=VIN}
C {lab_pin.sym} 1260 0 0 1 {name=l24 lab=VIN}
C {lab_pin.sym} 1460 180 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1380 240 0 0 {name=l26 lab=c}
C {lab_pin.sym} 1460 300 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1500 240 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1700 -60 0 0 {name=l29 lab=TRIP}
C {lab_pin.sym} 1620 0 0 0 {name=l30 lab=c}
C {lab_pin.sym} 1700 60 0 0 {name=l31 lab=VIN}
C {lab_pin.sym} 1740 0 0 1 {name=l32 lab=VIN}
C {lab_pin.sym} 1940 180 0 0 {name=l33 lab=TRIP}
C {lab_pin.sym} 1860 240 0 0 {name=l34 lab=c}
C {lab_pin.sym} 1940 300 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1980 240 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 2180 180 0 0 {name=l37 lab=c}
C {lab_pin.sym} 2100 240 0 0 {name=l38 lab=TRIP}
C {lab_pin.sym} 2180 300 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2220 240 0 1 {name=l40 lab=VSS}
C {iopin.sym} -240 -140 0 0 {name=p1 lab=BN sim_pinnumber=1}
C {iopin.sym} -240 -100 0 0 {name=p2 lab=TRIP sim_pinnumber=2}
C {iopin.sym} -240 -60 0 0 {name=p3 lab=VIN sim_pinnumber=3}
C {iopin.sym} -240 -20 0 0 {name=p4 lab=VSS sim_pinnumber=4}
