waveforms of lshift.sp for a crossing read apart from its measures
.lib cornerMOShv.lib mos_tt
.temp 27

* vdd and vddl of the bench run, written beside the deck with its cells.spice
.include bias.spice
.include cells.spice

vin vin 0 {vdd}
vddl vddl 0 {vddl}
vss vss 0 0
vload vload 0 {vdd}
vinput in 0 pwl(0 0 20n 0 21n {vddl} 60n {vddl} 61n 0 100n 0)
xdut in out outb vddl vin vss lshift
xload_out out out_load vload vss inv_hv
xload_outb outb outb_load vload vss inv_hv
cwire_out out 0 3f
cwire_outb outb 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a step limit of its own, so that the two readings do not share time points
tran 5p 100n 0 5p
wrdata lshift_wave.txt v(in) v(out) v(outb) v(vddl) v(vin)
.endc
.end
