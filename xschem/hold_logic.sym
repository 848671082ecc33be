v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -160 60 160 {}
L 4 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=RESET dir=inout sim_pinnumber=1}
T {RESET} -55 -146 0 0 0.2 0.2 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VDDL_LOW dir=inout sim_pinnumber=2}
T {VDDL_LOW} -55 -126 0 0 0.2 0.2 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=TRIP dir=inout sim_pinnumber=3}
T {TRIP} -55 -106 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=SETTLED dir=inout sim_pinnumber=4}
T {SETTLED} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=DONE dir=inout sim_pinnumber=5}
T {DONE} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VIN dir=inout sim_pinnumber=10}
T {VIN} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout sim_pinnumber=11}
T {VSS} -55 -26 0 0 0.2 0.2 {}
L 4 60 -140 80 -140 {}
B 5 77.5 -142.5 82.5 -137.5 {name=START dir=inout sim_pinnumber=6}
T {START} 55 -146 0 1 0.2 0.2 {}
L 4 60 -120 80 -120 {}
B 5 77.5 -122.5 82.5 -117.5 {name=RUN dir=inout sim_pinnumber=7}
T {RUN} 55 -126 0 1 0.2 0.2 {}
L 4 60 -100 80 -100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=COUNT_CLEAR dir=inout sim_pinnumber=8}
T {COUNT_CLEAR} 55 -106 0 1 0.2 0.2 {}
L 4 60 -80 80 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=READY_RUN dir=inout sim_pinnumber=9}
T {READY_RUN} 55 -86 0 1 0.2 0.2 {}
T {@symname} -30 -180 0 0 0.25 0.25 {}
T {@name} -30 165 0 0 0.2 0.2 {}
