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
B 5 -82.5 -82.5 -77.5 -77.5 {name=Q dir=inout sim_pinnumber=1}
T {Q} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=RUN dir=inout sim_pinnumber=2}
T {RUN} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=BN dir=inout sim_pinnumber=3}
T {BN} -55 -46 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VIN dir=inout sim_pinnumber=8}
T {VIN} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout sim_pinnumber=9}
T {VSS} -55 74 0 0 0.2 0.2 {}
L 4 60 -80 80 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=GN0 dir=inout sim_pinnumber=4}
T {GN0} 55 -86 0 1 0.2 0.2 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=GP0 dir=inout sim_pinnumber=5}
T {GP0} 55 -66 0 1 0.2 0.2 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=GN1 dir=inout sim_pinnumber=6}
T {GN1} 55 -46 0 1 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=GP1 dir=inout sim_pinnumber=7}
T {GP1} 55 -26 0 1 0.2 0.2 {}
T {@symname} -30 -120 0 0 0.25 0.25 {}
T {@name} -30 105 0 0 0.2 0.2 {}
