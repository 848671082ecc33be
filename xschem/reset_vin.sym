v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50 60 50 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VIN dir=inout sim_pinnumber=2}
T {VIN} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout sim_pinnumber=3}
T {VSS} -55 24 0 0 0.2 0.2 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=RESET dir=inout sim_pinnumber=1}
T {RESET} 55 -36 0 1 0.2 0.2 {}
T {@symname} -30 -70 0 0 0.25 0.25 {}
T {@name} -30 55 0 0 0.2 0.2 {}
