v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=inout sim_pinnumber=1}
T {D} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=inout sim_pinnumber=2}
T {CLK} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLR dir=inout sim_pinnumber=3}
T {CLR} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VIN dir=inout sim_pinnumber=5}
T {VIN} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout sim_pinnumber=6}
T {VSS} -55 34 0 0 0.2 0.2 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=Q dir=inout sim_pinnumber=4}
T {Q} 55 -46 0 1 0.2 0.2 {}
T {@symname} -30 -80 0 0 0.25 0.25 {}
T {@name} -30 65 0 0 0.2 0.2 {}
