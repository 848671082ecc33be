v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 180 20 210 {lab=ckb}
N -60 240 -20 240 {lab=CLK}
N 20 270 20 300 {lab=VSS}
N 20 240 60 240 {lab=VSS}
N 20 -60 20 -30 {lab=VIN}
N -60 0 -20 0 {lab=CLK}
N 20 30 20 60 {lab=ckb}
N 20 0 60 0 {lab=VIN}
N 260 180 260 210 {lab=ck}
N 180 240 220 240 {lab=ckb}
N 260 270 260 300 {lab=VSS}
N 260 240 300 240 {lab=VSS}
N 260 -60 260 -30 {lab=VIN}
N 180 0 220 0 {lab=ckb}
N 260 30 260 60 {lab=ck}
N 260 0 300 0 {lab=VIN}
N 500 180 500 210 {lab=clrb}
N 420 240 460 240 {lab=CLR}
N 500 270 500 300 {lab=VSS}
N 500 240 540 240 {lab=VSS}
N 500 -60 500 -30 {lab=VIN}
N 420 0 460 0 {lab=CLR}
N 500 30 500 60 {lab=clrb}
N 500 0 540 0 {lab=VIN}
N 740 180 740 210 {lab=ma}
N 660 240 700 240 {lab=ckb}
N 740 270 740 300 {lab=D}
N 740 240 780 240 {lab=VSS}
N 740 -60 740 -30 {lab=D}
N 660 0 700 0 {lab=ck}
N 740 30 740 60 {lab=ma}
N 740 0 780 0 {lab=VIN}
N 980 180 980 210 {lab=ma}
N 900 240 940 240 {lab=ck}
N 980 270 980 300 {lab=x2}
N 980 240 1020 240 {lab=VSS}
N 980 -60 980 -30 {lab=x3}
N 900 0 940 0 {lab=ckb}
N 980 30 980 60 {lab=ma}
N 980 0 1020 0 {lab=VIN}
N 1220 180 1220 210 {lab=x2}
N 1140 240 1180 240 {lab=mb}
N 1220 270 1220 300 {lab=VSS}
N 1220 240 1260 240 {lab=VSS}
N 1220 -60 1220 -30 {lab=VIN}
N 1140 0 1180 0 {lab=mb}
N 1220 30 1220 60 {lab=x3}
N 1220 0 1260 0 {lab=VIN}
N 1460 180 1460 210 {lab=mb}
N 1380 240 1420 240 {lab=clrb}
N 1460 270 1460 300 {lab=x1}
N 1460 240 1500 240 {lab=VSS}
N 1460 -60 1460 -30 {lab=VIN}
N 1380 0 1420 0 {lab=ma}
N 1460 30 1460 60 {lab=mb}
N 1460 0 1500 0 {lab=VIN}
N 1700 180 1700 210 {lab=x1}
N 1620 240 1660 240 {lab=ma}
N 1700 270 1700 300 {lab=VSS}
N 1700 240 1740 240 {lab=VSS}
N 1700 -60 1700 -30 {lab=VIN}
N 1620 0 1660 0 {lab=clrb}
N 1700 30 1700 60 {lab=mb}
N 1700 0 1740 0 {lab=VIN}
N 1940 180 1940 210 {lab=sa}
N 1860 240 1900 240 {lab=ck}
N 1940 270 1940 300 {lab=mb}
N 1940 240 1980 240 {lab=VSS}
N 1940 -60 1940 -30 {lab=mb}
N 1860 0 1900 0 {lab=ckb}
N 1940 30 1940 60 {lab=sa}
N 1940 0 1980 0 {lab=VIN}
N 2180 180 2180 210 {lab=sa}
N 2100 240 2140 240 {lab=ckb}
N 2180 270 2180 300 {lab=x5}
N 2180 240 2220 240 {lab=VSS}
N 2180 -60 2180 -30 {lab=x6}
N 2100 0 2140 0 {lab=ck}
N 2180 30 2180 60 {lab=sa}
N 2180 0 2220 0 {lab=VIN}
N 2420 180 2420 210 {lab=x5}
N 2340 240 2380 240 {lab=Q}
N 2420 270 2420 300 {lab=VSS}
N 2420 240 2460 240 {lab=VSS}
N 2420 -60 2420 -30 {lab=VIN}
N 2340 0 2380 0 {lab=Q}
N 2420 30 2420 60 {lab=x6}
N 2420 0 2460 0 {lab=VIN}
N 2660 180 2660 210 {lab=Q}
N 2580 240 2620 240 {lab=sa}
N 2660 270 2660 300 {lab=VSS}
N 2660 240 2700 240 {lab=VSS}
N 2660 -60 2660 -30 {lab=VIN}
N 2580 0 2620 0 {lab=sa}
N 2660 30 2660 60 {lab=x4}
N 2660 0 2700 0 {lab=VIN}
N 2900 180 2900 210 {lab=Q}
N 2820 240 2860 240 {lab=CLR}
N 2900 270 2900 300 {lab=VSS}
N 2900 240 2940 240 {lab=VSS}
N 2900 -60 2900 -30 {lab=x4}
N 2820 0 2860 0 {lab=CLR}
N 2900 30 2900 60 {lab=Q}
N 2900 0 2940 0 {lab=VIN}
T {clock and clear inverters} -60 -140 0 0 0.3 0.3 {}
T {input gate} 660 -140 0 0 0.3 0.3 {}
T {master feedback} 900 -140 0 0 0.3 0.3 {}
T {master nand} 1380 -140 0 0 0.3 0.3 {}
T {slave gate} 1860 -140 0 0 0.3 0.3 {}
T {slave feedback} 2100 -140 0 0 0.3 0.3 {}
T {output nor} 2580 -140 0 0 0.3 0.3 {}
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
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=M18
l=0.4u
w=2u
ng=1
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
C {lab_pin.sym} 20 180 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -60 240 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 300 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 60 240 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 20 -60 0 0 {name=l5 lab=VIN}
C {lab_pin.sym} -60 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=ckb}
C {lab_pin.sym} 60 0 0 1 {name=l8 lab=VIN}
C {lab_pin.sym} 260 180 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 180 240 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 260 300 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 300 240 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 260 -60 0 0 {name=l13 lab=VIN}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 260 60 0 0 {name=l15 lab=ck}
C {lab_pin.sym} 300 0 0 1 {name=l16 lab=VIN}
C {lab_pin.sym} 500 180 0 0 {name=l17 lab=clrb}
C {lab_pin.sym} 420 240 0 0 {name=l18 lab=CLR}
C {lab_pin.sym} 500 300 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 540 240 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 500 -60 0 0 {name=l21 lab=VIN}
C {lab_pin.sym} 420 0 0 0 {name=l22 lab=CLR}
C {lab_pin.sym} 500 60 0 0 {name=l23 lab=clrb}
C {lab_pin.sym} 540 0 0 1 {name=l24 lab=VIN}
C {lab_pin.sym} 740 180 0 0 {name=l25 lab=ma}
C {lab_pin.sym} 660 240 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 740 300 0 0 {name=l27 lab=D}
C {lab_pin.sym} 780 240 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 740 -60 0 0 {name=l29 lab=D}
C {lab_pin.sym} 660 0 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 740 60 0 0 {name=l31 lab=ma}
C {lab_pin.sym} 780 0 0 1 {name=l32 lab=VIN}
C {lab_pin.sym} 980 180 0 0 {name=l33 lab=ma}
C {lab_pin.sym} 900 240 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 980 300 0 0 {name=l35 lab=x2}
C {lab_pin.sym} 1020 240 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 980 -60 0 0 {name=l37 lab=x3}
C {lab_pin.sym} 900 0 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 980 60 0 0 {name=l39 lab=ma}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=VIN}
C {lab_pin.sym} 1220 180 0 0 {name=l41 lab=x2}
C {lab_pin.sym} 1140 240 0 0 {name=l42 lab=mb}
C {lab_pin.sym} 1220 300 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1260 240 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1220 -60 0 0 {name=l45 lab=VIN}
C {lab_pin.sym} 1140 0 0 0 {name=l46 lab=mb}
C {lab_pin.sym} 1220 60 0 0 {name=l47 lab=x3}
C {lab_pin.sym} 1260 0 0 1 {name=l48 lab=VIN}
C {lab_pin.sym} 1460 180 0 0 {name=l49 lab=mb}
C {lab_pin.sym} 1380 240 0 0 {name=l50 lab=clrb}
C {lab_pin.sym} 1460 300 0 0 {name=l51 lab=x1}
C {lab_pin.sym} 1500 240 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1460 -60 0 0 {name=l53 lab=VIN}
C {lab_pin.sym} 1380 0 0 0 {name=l54 lab=ma}
C {lab_pin.sym} 1460 60 0 0 {name=l55 lab=mb}
C {lab_pin.sym} 1500 0 0 1 {name=l56 lab=VIN}
C {lab_pin.sym} 1700 180 0 0 {name=l57 lab=x1}
C {lab_pin.sym} 1620 240 0 0 {name=l58 lab=ma}
C {lab_pin.sym} 1700 300 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1740 240 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1700 -60 0 0 {name=l61 lab=VIN}
C {lab_pin.sym} 1620 0 0 0 {name=l62 lab=clrb}
C {lab_pin.sym} 1700 60 0 0 {name=l63 lab=mb}
C {lab_pin.sym} 1740 0 0 1 {name=l64 lab=VIN}
C {lab_pin.sym} 1940 180 0 0 {name=l65 lab=sa}
C {lab_pin.sym} 1860 240 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 1940 300 0 0 {name=l67 lab=mb}
C {lab_pin.sym} 1980 240 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1940 -60 0 0 {name=l69 lab=mb}
C {lab_pin.sym} 1860 0 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 1940 60 0 0 {name=l71 lab=sa}
C {lab_pin.sym} 1980 0 0 1 {name=l72 lab=VIN}
C {lab_pin.sym} 2180 180 0 0 {name=l73 lab=sa}
C {lab_pin.sym} 2100 240 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 2180 300 0 0 {name=l75 lab=x5}
C {lab_pin.sym} 2220 240 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 2180 -60 0 0 {name=l77 lab=x6}
C {lab_pin.sym} 2100 0 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 2180 60 0 0 {name=l79 lab=sa}
C {lab_pin.sym} 2220 0 0 1 {name=l80 lab=VIN}
C {lab_pin.sym} 2420 180 0 0 {name=l81 lab=x5}
C {lab_pin.sym} 2340 240 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 2420 300 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2460 240 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2420 -60 0 0 {name=l85 lab=VIN}
C {lab_pin.sym} 2340 0 0 0 {name=l86 lab=Q}
C {lab_pin.sym} 2420 60 0 0 {name=l87 lab=x6}
C {lab_pin.sym} 2460 0 0 1 {name=l88 lab=VIN}
C {lab_pin.sym} 2660 180 0 0 {name=l89 lab=Q}
C {lab_pin.sym} 2580 240 0 0 {name=l90 lab=sa}
C {lab_pin.sym} 2660 300 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2700 240 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2660 -60 0 0 {name=l93 lab=VIN}
C {lab_pin.sym} 2580 0 0 0 {name=l94 lab=sa}
C {lab_pin.sym} 2660 60 0 0 {name=l95 lab=x4}
C {lab_pin.sym} 2700 0 0 1 {name=l96 lab=VIN}
C {lab_pin.sym} 2900 180 0 0 {name=l97 lab=Q}
C {lab_pin.sym} 2820 240 0 0 {name=l98 lab=CLR}
C {lab_pin.sym} 2900 300 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2940 240 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 2900 -60 0 0 {name=l101 lab=x4}
C {lab_pin.sym} 2820 0 0 0 {name=l102 lab=CLR}
C {lab_pin.sym} 2900 60 0 0 {name=l103 lab=Q}
C {lab_pin.sym} 2940 0 0 1 {name=l104 lab=VIN}
C {iopin.sym} -240 -100 0 0 {name=p1 lab=D sim_pinnumber=1}
C {iopin.sym} -240 -60 0 0 {name=p2 lab=CLK sim_pinnumber=2}
C {iopin.sym} -240 -20 0 0 {name=p3 lab=CLR sim_pinnumber=3}
C {iopin.sym} -240 20 0 0 {name=p4 lab=Q sim_pinnumber=4}
C {iopin.sym} -240 60 0 0 {name=p5 lab=VIN sim_pinnumber=5}
C {iopin.sym} -240 100 0 0 {name=p6 lab=VSS sim_pinnumber=6}
