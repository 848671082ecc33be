v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -160 20 -130 {lab=VDDL}
C {lab_pin.sym} 20 -160 3 0 {name=l1 lab=VDDL}
N 20 -70 20 -40 {lab=INB}
C {lab_pin.sym} 20 -40 1 0 {name=l2 lab=INB}
N -60 -100 -20 -100 {lab=IN}
C {lab_pin.sym} -60 -100 0 0 {name=l3 lab=IN}
N 20 -100 60 -100 {lab=VDDL}
C {lab_pin.sym} 60 -100 2 0 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1
l=0.4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 40 20 70 {lab=INB}
C {lab_pin.sym} 20 40 3 0 {name=l5 lab=INB}
N 20 130 20 160 {lab=VSS}
C {lab_pin.sym} 20 160 1 0 {name=l6 lab=VSS}
N -60 100 -20 100 {lab=IN}
C {lab_pin.sym} -60 100 0 0 {name=l7 lab=IN}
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
N 220 40 220 70 {lab=X}
C {lab_pin.sym} 220 40 3 0 {name=l9 lab=X}
N 220 130 220 160 {lab=VSS}
C {lab_pin.sym} 220 160 1 0 {name=l10 lab=VSS}
N 140 100 180 100 {lab=IN}
C {lab_pin.sym} 140 100 0 0 {name=l11 lab=IN}
N 220 100 260 100 {lab=VSS}
C {lab_pin.sym} 260 100 2 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M3
l=0.45u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 420 40 420 70 {lab=Y}
C {lab_pin.sym} 420 40 3 0 {name=l13 lab=Y}
N 420 130 420 160 {lab=VSS}
C {lab_pin.sym} 420 160 1 0 {name=l14 lab=VSS}
N 340 100 380 100 {lab=INB}
C {lab_pin.sym} 340 100 0 0 {name=l15 lab=INB}
N 420 100 460 100 {lab=VSS}
C {lab_pin.sym} 460 100 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M4
l=0.45u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 -160 220 -130 {lab=VIN}
C {lab_pin.sym} 220 -160 3 0 {name=l17 lab=VIN}
N 220 -70 220 -40 {lab=X}
C {lab_pin.sym} 220 -40 1 0 {name=l18 lab=X}
N 140 -100 180 -100 {lab=Y}
C {lab_pin.sym} 140 -100 0 0 {name=l19 lab=Y}
N 220 -100 260 -100 {lab=VIN}
C {lab_pin.sym} 260 -100 2 0 {name=l20 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=M5
l=1.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 420 -160 420 -130 {lab=VIN}
C {lab_pin.sym} 420 -160 3 0 {name=l21 lab=VIN}
N 420 -70 420 -40 {lab=Y}
C {lab_pin.sym} 420 -40 1 0 {name=l22 lab=Y}
N 340 -100 380 -100 {lab=X}
C {lab_pin.sym} 340 -100 0 0 {name=l23 lab=X}
N 420 -100 460 -100 {lab=VIN}
C {lab_pin.sym} 460 -100 2 0 {name=l24 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M6
l=1.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 620 40 620 70 {lab=OUT}
C {lab_pin.sym} 620 40 3 0 {name=l25 lab=OUT}
N 620 130 620 160 {lab=VSS}
C {lab_pin.sym} 620 160 1 0 {name=l26 lab=VSS}
N 540 100 580 100 {lab=X}
C {lab_pin.sym} 540 100 0 0 {name=l27 lab=X}
N 620 100 660 100 {lab=VSS}
C {lab_pin.sym} 660 100 2 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 -160 620 -130 {lab=VIN}
C {lab_pin.sym} 620 -160 3 0 {name=l29 lab=VIN}
N 620 -70 620 -40 {lab=OUT}
C {lab_pin.sym} 620 -40 1 0 {name=l30 lab=OUT}
N 540 -100 580 -100 {lab=X}
C {lab_pin.sym} 540 -100 0 0 {name=l31 lab=X}
N 620 -100 660 -100 {lab=VIN}
C {lab_pin.sym} 660 -100 2 0 {name=l32 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M8
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 820 40 820 70 {lab=OUTB}
C {lab_pin.sym} 820 40 3 0 {name=l33 lab=OUTB}
N 820 130 820 160 {lab=VSS}
C {lab_pin.sym} 820 160 1 0 {name=l34 lab=VSS}
N 740 100 780 100 {lab=Y}
C {lab_pin.sym} 740 100 0 0 {name=l35 lab=Y}
N 820 100 860 100 {lab=VSS}
C {lab_pin.sym} 860 100 2 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=M9
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 -160 820 -130 {lab=VIN}
C {lab_pin.sym} 820 -160 3 0 {name=l37 lab=VIN}
N 820 -70 820 -40 {lab=OUTB}
C {lab_pin.sym} 820 -40 1 0 {name=l38 lab=OUTB}
N 740 -100 780 -100 {lab=Y}
C {lab_pin.sym} 740 -100 0 0 {name=l39 lab=Y}
N 820 -100 860 -100 {lab=VIN}
C {lab_pin.sym} 860 -100 2 0 {name=l40 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=M10
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -300 -100 -260 -100 {lab=IN}
C {iopin.sym} -300 -100 0 1 {name=p1 lab=IN sim_pinnumber=1}
C {lab_pin.sym} -260 -100 2 0 {name=l41 lab=IN}
N -300 -60 -260 -60 {lab=OUT}
C {iopin.sym} -300 -60 0 1 {name=p2 lab=OUT sim_pinnumber=2}
C {lab_pin.sym} -260 -60 2 0 {name=l42 lab=OUT}
N -300 -20 -260 -20 {lab=OUTB}
C {iopin.sym} -300 -20 0 1 {name=p3 lab=OUTB sim_pinnumber=3}
C {lab_pin.sym} -260 -20 2 0 {name=l43 lab=OUTB}
N -300 20 -260 20 {lab=VDDL}
C {iopin.sym} -300 20 0 1 {name=p4 lab=VDDL sim_pinnumber=4}
C {lab_pin.sym} -260 20 2 0 {name=l44 lab=VDDL}
N -300 60 -260 60 {lab=VIN}
C {iopin.sym} -300 60 0 1 {name=p5 lab=VIN sim_pinnumber=5}
C {lab_pin.sym} -260 60 2 0 {name=l45 lab=VIN}
N -300 100 -260 100 {lab=VSS}
C {iopin.sym} -300 100 0 1 {name=p6 lab=VSS sim_pinnumber=6}
C {lab_pin.sym} -260 100 2 0 {name=l46 lab=VSS}
