v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -160 20 -130 {lab=VIN}
C {lab_pin.sym} 20 -160 3 0 {name=l1 lab=VIN}
N 20 -70 20 -40 {lab=sb}
C {lab_pin.sym} 20 -40 1 0 {name=l2 lab=sb}
N -60 -100 -20 -100 {lab=STEP}
C {lab_pin.sym} -60 -100 0 0 {name=l3 lab=STEP}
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
N 20 40 20 70 {lab=sb}
C {lab_pin.sym} 20 40 3 0 {name=l5 lab=sb}
N 20 130 20 160 {lab=VSS}
C {lab_pin.sym} 20 160 1 0 {name=l6 lab=VSS}
N -60 100 -20 100 {lab=STEP}
C {lab_pin.sym} -60 100 0 0 {name=l7 lab=STEP}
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
N 260 -160 260 -130 {lab=VIN}
C {lab_pin.sym} 260 -160 3 0 {name=l9 lab=VIN}
N 260 -70 260 -40 {lab=st}
C {lab_pin.sym} 260 -40 1 0 {name=l10 lab=st}
N 180 -100 220 -100 {lab=sb}
C {lab_pin.sym} 180 -100 0 0 {name=l11 lab=sb}
N 260 -100 300 -100 {lab=VIN}
C {lab_pin.sym} 300 -100 2 0 {name=l12 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -100 0 0 {name=M3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 260 40 260 70 {lab=st}
C {lab_pin.sym} 260 40 3 0 {name=l13 lab=st}
N 260 130 260 160 {lab=VSS}
C {lab_pin.sym} 260 160 1 0 {name=l14 lab=VSS}
N 180 100 220 100 {lab=sb}
C {lab_pin.sym} 180 100 0 0 {name=l15 lab=sb}
N 260 100 300 100 {lab=VSS}
C {lab_pin.sym} 300 100 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 100 0 0 {name=M4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 -160 500 -130 {lab=VIN}
C {lab_pin.sym} 500 -160 3 0 {name=l17 lab=VIN}
N 500 -70 500 -40 {lab=c1}
C {lab_pin.sym} 500 -40 1 0 {name=l18 lab=c1}
N 420 -100 460 -100 {lab=sb}
C {lab_pin.sym} 420 -100 0 0 {name=l19 lab=sb}
N 500 -100 540 -100 {lab=VIN}
C {lab_pin.sym} 540 -100 2 0 {name=l20 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -100 0 0 {name=M5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 40 500 70 {lab=c1}
C {lab_pin.sym} 500 40 3 0 {name=l21 lab=c1}
N 500 130 500 160 {lab=VSS}
C {lab_pin.sym} 500 160 1 0 {name=l22 lab=VSS}
N 420 100 460 100 {lab=sb}
C {lab_pin.sym} 420 100 0 0 {name=l23 lab=sb}
N 500 100 540 100 {lab=VSS}
C {lab_pin.sym} 540 100 2 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 100 0 0 {name=M6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 -160 740 -130 {lab=VIN}
C {lab_pin.sym} 740 -160 3 0 {name=l25 lab=VIN}
N 740 -70 740 -40 {lab=c2}
C {lab_pin.sym} 740 -40 1 0 {name=l26 lab=c2}
N 660 -100 700 -100 {lab=c1}
C {lab_pin.sym} 660 -100 0 0 {name=l27 lab=c1}
N 740 -100 780 -100 {lab=VIN}
C {lab_pin.sym} 780 -100 2 0 {name=l28 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -100 0 0 {name=M7
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 40 740 70 {lab=c2}
C {lab_pin.sym} 740 40 3 0 {name=l29 lab=c2}
N 740 130 740 160 {lab=VSS}
C {lab_pin.sym} 740 160 1 0 {name=l30 lab=VSS}
N 660 100 700 100 {lab=c1}
C {lab_pin.sym} 660 100 0 0 {name=l31 lab=c1}
N 740 100 780 100 {lab=VSS}
C {lab_pin.sym} 780 100 2 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 100 0 0 {name=M8
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 980 -160 980 -130 {lab=VIN}
C {lab_pin.sym} 980 -160 3 0 {name=l33 lab=VIN}
N 980 -70 980 -40 {lab=CLK}
C {lab_pin.sym} 980 -40 1 0 {name=l34 lab=CLK}
N 900 -100 940 -100 {lab=c2}
C {lab_pin.sym} 900 -100 0 0 {name=l35 lab=c2}
N 980 -100 1020 -100 {lab=VIN}
C {lab_pin.sym} 1020 -100 2 0 {name=l36 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -100 0 0 {name=M9
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 980 40 980 70 {lab=CLK}
C {lab_pin.sym} 980 40 3 0 {name=l37 lab=CLK}
N 980 130 980 160 {lab=VSS}
C {lab_pin.sym} 980 160 1 0 {name=l38 lab=VSS}
N 900 100 940 100 {lab=c2}
C {lab_pin.sym} 900 100 0 0 {name=l39 lab=c2}
N 980 100 1020 100 {lab=VSS}
C {lab_pin.sym} 1020 100 2 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 100 0 0 {name=M10
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1220 -160 1220 -130 {lab=VIN}
C {lab_pin.sym} 1220 -160 3 0 {name=l41 lab=VIN}
N 1220 -70 1220 -40 {lab=se}
C {lab_pin.sym} 1220 -40 1 0 {name=l42 lab=se}
N 1140 -100 1180 -100 {lab=st}
C {lab_pin.sym} 1140 -100 0 0 {name=l43 lab=st}
N 1220 -100 1260 -100 {lab=VIN}
C {lab_pin.sym} 1260 -100 2 0 {name=l44 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=M11
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 40 1220 70 {lab=se}
C {lab_pin.sym} 1220 40 3 0 {name=l45 lab=se}
N 1220 130 1220 160 {lab=VSS}
C {lab_pin.sym} 1220 160 1 0 {name=l46 lab=VSS}
N 1140 100 1180 100 {lab=st}
C {lab_pin.sym} 1140 100 0 0 {name=l47 lab=st}
N 1220 100 1260 100 {lab=VSS}
C {lab_pin.sym} 1260 100 2 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=M12
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1460 -160 1460 -130 {lab=VIN}
C {lab_pin.sym} 1460 -160 3 0 {name=l49 lab=VIN}
N 1460 -70 1460 -40 {lab=xb}
C {lab_pin.sym} 1460 -40 1 0 {name=l50 lab=xb}
N 1380 -100 1420 -100 {lab=x}
C {lab_pin.sym} 1380 -100 0 0 {name=l51 lab=x}
N 1460 -100 1500 -100 {lab=VIN}
C {lab_pin.sym} 1500 -100 2 0 {name=l52 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -100 0 0 {name=M13
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1460 40 1460 70 {lab=xb}
C {lab_pin.sym} 1460 40 3 0 {name=l53 lab=xb}
N 1460 130 1460 160 {lab=VSS}
C {lab_pin.sym} 1460 160 1 0 {name=l54 lab=VSS}
N 1380 100 1420 100 {lab=x}
C {lab_pin.sym} 1380 100 0 0 {name=l55 lab=x}
N 1460 100 1500 100 {lab=VSS}
C {lab_pin.sym} 1500 100 2 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 100 0 0 {name=M14
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 -160 1700 -130 {lab=VIN}
C {lab_pin.sym} 1700 -160 3 0 {name=l57 lab=VIN}
N 1700 -70 1700 -40 {lab=dl}
C {lab_pin.sym} 1700 -40 1 0 {name=l58 lab=dl}
N 1620 -100 1660 -100 {lab=xb}
C {lab_pin.sym} 1620 -100 0 0 {name=l59 lab=xb}
N 1700 -100 1740 -100 {lab=VIN}
C {lab_pin.sym} 1740 -100 2 0 {name=l60 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -100 0 0 {name=M15
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1700 40 1700 70 {lab=dl}
C {lab_pin.sym} 1700 40 3 0 {name=l61 lab=dl}
N 1700 130 1700 160 {lab=VSS}
C {lab_pin.sym} 1700 160 1 0 {name=l62 lab=VSS}
N 1620 100 1660 100 {lab=xb}
C {lab_pin.sym} 1620 100 0 0 {name=l63 lab=xb}
N 1700 100 1740 100 {lab=VSS}
C {lab_pin.sym} 1740 100 2 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 100 0 0 {name=M16
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1940 -160 1940 -130 {lab=VIN}
C {lab_pin.sym} 1940 -160 3 0 {name=l65 lab=VIN}
N 1940 -70 1940 -40 {lab=BN}
C {lab_pin.sym} 1940 -40 1 0 {name=l66 lab=BN}
N 1860 -100 1900 -100 {lab=st}
C {lab_pin.sym} 1860 -100 0 0 {name=l67 lab=st}
N 1940 -100 1980 -100 {lab=VIN}
C {lab_pin.sym} 1980 -100 2 0 {name=l68 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -100 0 0 {name=M17
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1940 40 1940 70 {lab=BN}
C {lab_pin.sym} 1940 40 3 0 {name=l69 lab=BN}
N 1940 130 1940 160 {lab=stack}
C {lab_pin.sym} 1940 160 1 0 {name=l70 lab=stack}
N 1860 100 1900 100 {lab=st}
C {lab_pin.sym} 1860 100 0 0 {name=l71 lab=st}
N 1940 100 1980 100 {lab=VSS}
C {lab_pin.sym} 1980 100 2 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 100 0 0 {name=M18
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2180 -160 2180 -130 {lab=VIN}
C {lab_pin.sym} 2180 -160 3 0 {name=l73 lab=VIN}
N 2180 -70 2180 -40 {lab=BN}
C {lab_pin.sym} 2180 -40 1 0 {name=l74 lab=BN}
N 2100 -100 2140 -100 {lab=dl}
C {lab_pin.sym} 2100 -100 0 0 {name=l75 lab=dl}
N 2180 -100 2220 -100 {lab=VIN}
C {lab_pin.sym} 2220 -100 2 0 {name=l76 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -100 0 0 {name=M19
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2180 40 2180 70 {lab=stack}
C {lab_pin.sym} 2180 40 3 0 {name=l77 lab=stack}
N 2180 130 2180 160 {lab=VSS}
C {lab_pin.sym} 2180 160 1 0 {name=l78 lab=VSS}
N 2100 100 2140 100 {lab=dl}
C {lab_pin.sym} 2100 100 0 0 {name=l79 lab=dl}
N 2180 100 2220 100 {lab=VSS}
C {lab_pin.sym} 2220 100 2 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 100 0 0 {name=M20
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 340 20 370 {lab=VSS}
C {lab_pin.sym} 20 340 3 0 {name=l81 lab=VSS}
N 20 430 20 460 {lab=VSS}
C {lab_pin.sym} 20 460 1 0 {name=l82 lab=VSS}
N -60 400 -20 400 {lab=x}
C {lab_pin.sym} -60 400 0 0 {name=l83 lab=x}
N 20 400 60 400 {lab=VSS}
C {lab_pin.sym} 60 400 2 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M21
l=8u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 240 340 240 370 {lab=se}
C {lab_pin.sym} 240 340 3 0 {name=l85 lab=se}
N 240 430 240 460 {lab=xm}
C {lab_pin.sym} 240 460 1 0 {name=l86 lab=xm}
C {sg13g2_pr/rppd.sym} 240 400 0 0 {name=R1
w=0.5e-6
l=20e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 480 340 480 370 {lab=xm}
C {lab_pin.sym} 480 340 3 0 {name=l87 lab=xm}
N 480 430 480 460 {lab=x}
C {lab_pin.sym} 480 460 1 0 {name=l88 lab=x}
C {sg13g2_pr/rppd.sym} 480 400 0 0 {name=R2
w=0.5e-6
l=20e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N -300 -100 -260 -100 {lab=STEP}
C {iopin.sym} -300 -100 0 1 {name=p1 lab=STEP sim_pinnumber=1}
C {lab_pin.sym} -260 -100 2 0 {name=l89 lab=STEP}
N -300 -60 -260 -60 {lab=CLK}
C {iopin.sym} -300 -60 0 1 {name=p2 lab=CLK sim_pinnumber=2}
C {lab_pin.sym} -260 -60 2 0 {name=l90 lab=CLK}
N -300 -20 -260 -20 {lab=BN}
C {iopin.sym} -300 -20 0 1 {name=p3 lab=BN sim_pinnumber=3}
C {lab_pin.sym} -260 -20 2 0 {name=l91 lab=BN}
N -300 20 -260 20 {lab=VIN}
C {iopin.sym} -300 20 0 1 {name=p4 lab=VIN sim_pinnumber=4}
C {lab_pin.sym} -260 20 2 0 {name=l92 lab=VIN}
N -300 60 -260 60 {lab=VSS}
C {iopin.sym} -300 60 0 1 {name=p5 lab=VSS sim_pinnumber=5}
C {lab_pin.sym} -260 60 2 0 {name=l93 lab=VSS}
