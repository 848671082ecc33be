package provide meekap 0.1

namespace eval meekap {
    variable here [file dirname [file normalize [info script]]]
}

source [file join $meekap::here options.tcl]
source [file join $meekap::here switch.tcl]
