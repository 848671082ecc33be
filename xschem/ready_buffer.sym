v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -100 60 100 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=READY_RUN dir=inout sim_pinnumber=1}
T {READY_RUN} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDDL dir=inout sim_pinnumber=3}
T {VDDL} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VIN dir=inout sim_pinnumber=4}
T {VIN} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout sim_pinnumber=5}
T {VSS} -55 -26 0 0 0.2 0.2 {}
L 4 60 -80 80 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=READY dir=inout sim_pinnumber=2}
T {READY} 55 -86 0 1 0.2 0.2 {}
T {@symname} -30 -120 0 0 0.25 0.25 {}
T {@name} -30 105 0 0 0.2 0.2 {}
