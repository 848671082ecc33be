v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {request nor} -60 -140 0 0 0.3 0.3 {}
T {count clear nand} 660 -140 0 0 0.3 0.3 {}
T {hold latch} 1140 -140 0 0 0.3 0.3 {}
T {run driver} 1860 -140 0 0 0.3 0.3 {}
T {start nor} 2100 -140 0 0 0.3 0.3 {}
T {ready latch} 2580 -140 0 0 0.3 0.3 {}
N 20 180 20 210 {lab=reqb}
N -60 240 -20 240 {lab=RESET}
N 20 270 20 300 {lab=VSS}
N 20 240 60 240 {lab=VSS}
N 20 -60 20 -30 {lab=a1}
N -60 0 -20 0 {lab=RESET}
N 20 30 20 60 {lab=reqb}
N 20 0 60 0 {lab=VIN}
N 260 180 260 210 {lab=reqb}
N 180 240 220 240 {lab=VDDL_LOW}
N 260 270 260 300 {lab=VSS}
N 260 240 300 240 {lab=VSS}
N 260 -60 260 -30 {lab=a2}
N 180 0 220 0 {lab=VDDL_LOW}
N 260 30 260 60 {lab=a1}
N 260 0 300 0 {lab=VIN}
N 500 180 500 210 {lab=reqb}
N 420 240 460 240 {lab=TRIP}
N 500 270 500 300 {lab=VSS}
N 500 240 540 240 {lab=VSS}
N 500 -60 500 -30 {lab=VIN}
N 420 0 460 0 {lab=TRIP}
N 500 30 500 60 {lab=a2}
N 500 0 540 0 {lab=VIN}
N 740 180 740 210 {lab=b1}
N 660 240 700 240 {lab=SETTLED}
N 740 270 740 300 {lab=VSS}
N 740 240 780 240 {lab=VSS}
N 740 -60 740 -30 {lab=VIN}
N 660 0 700 0 {lab=SETTLED}
N 740 30 740 60 {lab=COUNT_CLEAR}
N 740 0 780 0 {lab=VIN}
N 980 180 980 210 {lab=COUNT_CLEAR}
N 900 240 940 240 {lab=reqb}
N 980 270 980 300 {lab=b1}
N 980 240 1020 240 {lab=VSS}
N 980 -60 980 -30 {lab=VIN}
N 900 0 940 0 {lab=reqb}
N 980 30 980 60 {lab=COUNT_CLEAR}
N 980 0 1020 0 {lab=VIN}
N 1220 180 1220 210 {lab=m}
N 1140 240 1180 240 {lab=DONE}
N 1220 270 1220 300 {lab=VSS}
N 1220 240 1260 240 {lab=VSS}
N 1220 -60 1220 -30 {lab=c1}
N 1140 0 1180 0 {lab=DONE}
N 1220 30 1220 60 {lab=h}
N 1220 0 1260 0 {lab=VIN}
N 1460 180 1460 210 {lab=m}
N 1380 240 1420 240 {lab=RUN}
N 1460 270 1460 300 {lab=VSS}
N 1460 240 1500 240 {lab=VSS}
N 1460 -60 1460 -30 {lab=VIN}
N 1380 0 1420 0 {lab=RUN}
N 1460 30 1460 60 {lab=c1}
N 1460 0 1500 0 {lab=VIN}
N 1700 180 1700 210 {lab=h}
N 1620 240 1660 240 {lab=reqb}
N 1700 270 1700 300 {lab=m}
N 1700 240 1740 240 {lab=VSS}
N 1700 -60 1700 -30 {lab=VIN}
N 1620 0 1660 0 {lab=reqb}
N 1700 30 1700 60 {lab=h}
N 1700 0 1740 0 {lab=VIN}
N 1940 180 1940 210 {lab=RUN}
N 1860 240 1900 240 {lab=h}
N 1940 270 1940 300 {lab=VSS}
N 1940 240 1980 240 {lab=VSS}
N 1940 -60 1940 -30 {lab=VIN}
N 1860 0 1900 0 {lab=h}
N 1940 30 1940 60 {lab=RUN}
N 1940 0 1980 0 {lab=VIN}
N 2180 180 2180 210 {lab=START}
N 2100 240 2140 240 {lab=RUN}
N 2180 270 2180 300 {lab=VSS}
N 2180 240 2220 240 {lab=VSS}
N 2180 -60 2180 -30 {lab=VIN}
N 2100 0 2140 0 {lab=RUN}
N 2180 30 2180 60 {lab=e1}
N 2180 0 2220 0 {lab=VIN}
N 2420 180 2420 210 {lab=START}
N 2340 240 2380 240 {lab=RESET}
N 2420 270 2420 300 {lab=VSS}
N 2420 240 2460 240 {lab=VSS}
N 2420 -60 2420 -30 {lab=e1}
N 2340 0 2380 0 {lab=RESET}
N 2420 30 2420 60 {lab=START}
N 2420 0 2460 0 {lab=VIN}
N 2660 180 2660 210 {lab=rb}
N 2580 240 2620 240 {lab=READY_RUN}
N 2660 270 2660 300 {lab=VSS}
N 2660 240 2700 240 {lab=VSS}
N 2660 -60 2660 -30 {lab=VIN}
N 2580 0 2620 0 {lab=READY_RUN}
N 2660 30 2660 60 {lab=rb}
N 2660 0 2700 0 {lab=VIN}
N 2900 180 2900 210 {lab=q}
N 2820 240 2860 240 {lab=rb}
N 2900 270 2900 300 {lab=VSS}
N 2900 240 2940 240 {lab=VSS}
N 2900 -60 2900 -30 {lab=VIN}
N 2820 0 2860 0 {lab=rb}
N 2900 30 2900 60 {lab=f1}
N 2900 0 2940 0 {lab=VIN}
N 3140 180 3140 210 {lab=q}
N 3060 240 3100 240 {lab=SETTLED}
N 3140 270 3140 300 {lab=VSS}
N 3140 240 3180 240 {lab=VSS}
N 3140 -60 3140 -30 {lab=f1}
N 3060 0 3100 0 {lab=SETTLED}
N 3140 30 3140 60 {lab=f2}
N 3140 0 3180 0 {lab=VIN}
N 3380 180 3380 210 {lab=q}
N 3300 240 3340 240 {lab=RESET}
N 3380 270 3380 300 {lab=VSS}
N 3380 240 3420 240 {lab=VSS}
N 3380 -60 3380 -30 {lab=f2}
N 3300 0 3340 0 {lab=RESET}
N 3380 30 3380 60 {lab=READY_RUN}
N 3380 0 3420 0 {lab=VIN}
N 3620 180 3620 210 {lab=READY_RUN}
N 3540 240 3580 240 {lab=h}
N 3620 270 3620 300 {lab=q}
N 3620 240 3660 240 {lab=VSS}
N 3620 -60 3620 -30 {lab=VIN}
N 3540 0 3580 0 {lab=h}
N 3620 30 3620 60 {lab=READY_RUN}
N 3620 0 3660 0 {lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 240 0 0 {name=M3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=M4
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 240 0 0 {name=M5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=M6
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 240 0 0 {name=M7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=M8
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 240 0 0 {name=M9
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M10
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=M11
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M12
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 240 0 0 {name=M13
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=M14
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 240 0 0 {name=M15
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M16
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 240 0 0 {name=M17
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=M18
l=0.4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 240 0 0 {name=M19
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=M20
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 240 0 0 {name=M21
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M22
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 240 0 0 {name=M23
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 0 0 0 {name=M24
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 240 0 0 {name=M25
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 0 0 0 {name=M26
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 240 0 0 {name=M27
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 0 0 0 {name=M28
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 240 0 0 {name=M29
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 0 0 0 {name=M30
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 240 0 0 {name=M31
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=M32
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 180 0 0 {name=l1 lab=reqb}
C {lab_pin.sym} -60 240 0 0 {name=l2 lab=RESET}
C {lab_pin.sym} 20 300 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 60 240 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 20 -60 0 0 {name=l5 lab=a1}
C {lab_pin.sym} -60 0 0 0 {name=l6 lab=RESET}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=reqb}
C {lab_pin.sym} 60 0 0 1 {name=l8 lab=VIN}
C {lab_pin.sym} 260 180 0 0 {name=l9 lab=reqb}
C {lab_pin.sym} 180 240 0 0 {name=l10 lab=VDDL_LOW}
C {lab_pin.sym} 260 300 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 300 240 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 260 -60 0 0 {name=l13 lab=a2}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=VDDL_LOW}
C {lab_pin.sym} 260 60 0 0 {name=l15 lab=a1}
C {lab_pin.sym} 300 0 0 1 {name=l16 lab=VIN}
C {lab_pin.sym} 500 180 0 0 {name=l17 lab=reqb}
C {lab_pin.sym} 420 240 0 0 {name=l18 lab=TRIP}
C {lab_pin.sym} 500 300 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 540 240 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 500 -60 0 0 {name=l21 lab=VIN}
C {lab_pin.sym} 420 0 0 0 {name=l22 lab=TRIP}
C {lab_pin.sym} 500 60 0 0 {name=l23 lab=a2}
C {lab_pin.sym} 540 0 0 1 {name=l24 lab=VIN}
C {lab_pin.sym} 740 180 0 0 {name=l25 lab=b1}
C {lab_pin.sym} 660 240 0 0 {name=l26 lab=SETTLED}
C {lab_pin.sym} 740 300 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 780 240 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 740 -60 0 0 {name=l29 lab=VIN}
C {lab_pin.sym} 660 0 0 0 {name=l30 lab=SETTLED}
C {lab_pin.sym} 740 60 0 0 {name=l31 lab=COUNT_CLEAR}
C {lab_pin.sym} 780 0 0 1 {name=l32 lab=VIN}
C {lab_pin.sym} 980 180 0 0 {name=l33 lab=COUNT_CLEAR}
C {lab_pin.sym} 900 240 0 0 {name=l34 lab=reqb}
C {lab_pin.sym} 980 300 0 0 {name=l35 lab=b1}
C {lab_pin.sym} 1020 240 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 980 -60 0 0 {name=l37 lab=VIN}
C {lab_pin.sym} 900 0 0 0 {name=l38 lab=reqb}
C {lab_pin.sym} 980 60 0 0 {name=l39 lab=COUNT_CLEAR}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=VIN}
C {lab_pin.sym} 1220 180 0 0 {name=l41 lab=m}
C {lab_pin.sym} 1140 240 0 0 {name=l42 lab=DONE}
C {lab_pin.sym} 1220 300 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1260 240 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1220 -60 0 0 {name=l45 lab=c1}
C {lab_pin.sym} 1140 0 0 0 {name=l46 lab=DONE}
C {lab_pin.sym} 1220 60 0 0 {name=l47 lab=h}
C {lab_pin.sym} 1260 0 0 1 {name=l48 lab=VIN}
C {lab_pin.sym} 1460 180 0 0 {name=l49 lab=m}
C {lab_pin.sym} 1380 240 0 0 {name=l50 lab=RUN}
C {lab_pin.sym} 1460 300 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1500 240 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1460 -60 0 0 {name=l53 lab=VIN}
C {lab_pin.sym} 1380 0 0 0 {name=l54 lab=RUN}
C {lab_pin.sym} 1460 60 0 0 {name=l55 lab=c1}
C {lab_pin.sym} 1500 0 0 1 {name=l56 lab=VIN}
C {lab_pin.sym} 1700 180 0 0 {name=l57 lab=h}
C {lab_pin.sym} 1620 240 0 0 {name=l58 lab=reqb}
C {lab_pin.sym} 1700 300 0 0 {name=l59 lab=m}
C {lab_pin.sym} 1740 240 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1700 -60 0 0 {name=l61 lab=VIN}
C {lab_pin.sym} 1620 0 0 0 {name=l62 lab=reqb}
C {lab_pin.sym} 1700 60 0 0 {name=l63 lab=h}
C {lab_pin.sym} 1740 0 0 1 {name=l64 lab=VIN}
C {lab_pin.sym} 1940 180 0 0 {name=l65 lab=RUN}
C {lab_pin.sym} 1860 240 0 0 {name=l66 lab=h}
C {lab_pin.sym} 1940 300 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1980 240 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1940 -60 0 0 {name=l69 lab=VIN}
C {lab_pin.sym} 1860 0 0 0 {name=l70 lab=h}
C {lab_pin.sym} 1940 60 0 0 {name=l71 lab=RUN}
C {lab_pin.sym} 1980 0 0 1 {name=l72 lab=VIN}
C {lab_pin.sym} 2180 180 0 0 {name=l73 lab=START}
C {lab_pin.sym} 2100 240 0 0 {name=l74 lab=RUN}
C {lab_pin.sym} 2180 300 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2220 240 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 2180 -60 0 0 {name=l77 lab=VIN}
C {lab_pin.sym} 2100 0 0 0 {name=l78 lab=RUN}
C {lab_pin.sym} 2180 60 0 0 {name=l79 lab=e1}
C {lab_pin.sym} 2220 0 0 1 {name=l80 lab=VIN}
C {lab_pin.sym} 2420 180 0 0 {name=l81 lab=START}
C {lab_pin.sym} 2340 240 0 0 {name=l82 lab=RESET}
C {lab_pin.sym} 2420 300 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2460 240 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2420 -60 0 0 {name=l85 lab=e1}
C {lab_pin.sym} 2340 0 0 0 {name=l86 lab=RESET}
C {lab_pin.sym} 2420 60 0 0 {name=l87 lab=START}
C {lab_pin.sym} 2460 0 0 1 {name=l88 lab=VIN}
C {lab_pin.sym} 2660 180 0 0 {name=l89 lab=rb}
C {lab_pin.sym} 2580 240 0 0 {name=l90 lab=READY_RUN}
C {lab_pin.sym} 2660 300 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2700 240 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2660 -60 0 0 {name=l93 lab=VIN}
C {lab_pin.sym} 2580 0 0 0 {name=l94 lab=READY_RUN}
C {lab_pin.sym} 2660 60 0 0 {name=l95 lab=rb}
C {lab_pin.sym} 2700 0 0 1 {name=l96 lab=VIN}
C {lab_pin.sym} 2900 180 0 0 {name=l97 lab=q}
C {lab_pin.sym} 2820 240 0 0 {name=l98 lab=rb}
C {lab_pin.sym} 2900 300 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2940 240 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 2900 -60 0 0 {name=l101 lab=VIN}
C {lab_pin.sym} 2820 0 0 0 {name=l102 lab=rb}
C {lab_pin.sym} 2900 60 0 0 {name=l103 lab=f1}
C {lab_pin.sym} 2940 0 0 1 {name=l104 lab=VIN}
C {lab_pin.sym} 3140 180 0 0 {name=l105 lab=q}
C {lab_pin.sym} 3060 240 0 0 {name=l106 lab=SETTLED}
C {lab_pin.sym} 3140 300 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 3180 240 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 3140 -60 0 0 {name=l109 lab=f1}
C {lab_pin.sym} 3060 0 0 0 {name=l110 lab=SETTLED}
C {lab_pin.sym} 3140 60 0 0 {name=l111 lab=f2}
C {lab_pin.sym} 3180 0 0 1 {name=l112 lab=VIN}
C {lab_pin.sym} 3380 180 0 0 {name=l113 lab=q}
C {lab_pin.sym} 3300 240 0 0 {name=l114 lab=RESET}
C {lab_pin.sym} 3380 300 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 3420 240 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 3380 -60 0 0 {name=l117 lab=f2}
C {lab_pin.sym} 3300 0 0 0 {name=l118 lab=RESET}
C {lab_pin.sym} 3380 60 0 0 {name=l119 lab=READY_RUN}
C {lab_pin.sym} 3420 0 0 1 {name=l120 lab=VIN}
C {lab_pin.sym} 3620 180 0 0 {name=l121 lab=READY_RUN}
C {lab_pin.sym} 3540 240 0 0 {name=l122 lab=h}
C {lab_pin.sym} 3620 300 0 0 {name=l123 lab=q}
C {lab_pin.sym} 3660 240 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 3620 -60 0 0 {name=l125 lab=VIN}
C {lab_pin.sym} 3540 0 0 0 {name=l126 lab=h}
C {lab_pin.sym} 3620 60 0 0 {name=l127 lab=READY_RUN}
C {lab_pin.sym} 3660 0 0 1 {name=l128 lab=VIN}
C {iopin.sym} -240 -140 0 0 {name=p1 lab=RESET sim_pinnumber=1}
C {iopin.sym} -240 -100 0 0 {name=p2 lab=VDDL_LOW sim_pinnumber=2}
C {iopin.sym} -240 -60 0 0 {name=p3 lab=TRIP sim_pinnumber=3}
C {iopin.sym} -240 -20 0 0 {name=p4 lab=SETTLED sim_pinnumber=4}
C {iopin.sym} -240 20 0 0 {name=p5 lab=DONE sim_pinnumber=5}
C {iopin.sym} -240 60 0 0 {name=p6 lab=START sim_pinnumber=6}
C {iopin.sym} -240 100 0 0 {name=p7 lab=RUN sim_pinnumber=7}
C {iopin.sym} -240 140 0 0 {name=p8 lab=COUNT_CLEAR sim_pinnumber=8}
C {iopin.sym} -240 180 0 0 {name=p9 lab=READY_RUN sim_pinnumber=9}
C {iopin.sym} -240 220 0 0 {name=p10 lab=VIN sim_pinnumber=10}
C {iopin.sym} -240 260 0 0 {name=p11 lab=VSS sim_pinnumber=11}
