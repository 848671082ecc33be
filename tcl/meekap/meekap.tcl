package provide meekap 0.1

namespace eval meekap {
    variable here [file dirname [file normalize [info script]]]
}

source [file join $meekap::here options.tcl]
source [file join $meekap::here switch.tcl]
source [file join $meekap::here ring.tcl]
source [file join $meekap::here caparray.tcl]
source [file join $meekap::here control.tcl]
source [file join $meekap::here strip.tcl]
source [file join $meekap::here exact.tcl]
source [file join $meekap::here exb.tcl]
source [file join $meekap::here seq_verilog.tcl]
source [file join $meekap::here seq_spice.tcl]
source [file join $meekap::here switch_table.tcl]
source [file join $meekap::here size.tcl]
source [file join $meekap::here exb3_sizes.tcl]
source [file join $meekap::here converter.tcl]
