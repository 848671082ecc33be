if {[info exists env(PDK_ROOT)]} {
    set PDK_ROOT $env(PDK_ROOT)
} else {
    set PDK_ROOT /opt/pdk
}
source $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

set meekap_root [file dirname [file normalize [info script]]]
lappend auto_path [file join $meekap_root tcl]
addpath [file join $meekap_root mag]
