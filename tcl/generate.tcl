if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tcl/generate.tcl FOLDER"
    exit 2
}
lappend auto_path [file dirname [file normalize [info script]]]
package require meekap

set folder [lindex $argv 0]
file mkdir $folder
meekap::exb_verilog [file join $folder exb3_seq.v]
meekap::exb_spice [file join $folder exb3_frames.inc]
meekap::size::write [file join $folder exb3_sizes.tcl] [meekap::size -quiet]
