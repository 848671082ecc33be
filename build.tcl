package require meekap

meekap::switch sw_n -type n -w 20 -nf 4 -ring psub -dir build/mag
meekap::switch sw_p -type p -w 40 -nf 4 -ring nwell -dir build/mag
meekap::tgate tg -wn 20 -wp 40 -nf 4 -dir build/mag

# the switch cells of exb3 at the sizes of tcl/meekap/exb3_sizes.tcl
meekap::exb3_switches -dir build/mag
quit -noprompt
