* a register whose output is a lone inverter of the clock
.subckt dffr_hv D CLK CLR Q VIN VSS
XM1 Q CLK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2 Q CLK VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends
