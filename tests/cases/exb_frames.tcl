# usage: tclsh exb_frames.tcl OUT
# writes one line per ratio and step of exb3: k, step, select bits A0 L1 H1 .. L3 H3
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh exb_frames.tcl OUT"
    exit 1
}

if {[catch {
    package require meekap
    set lines {}
    for {set k 1} {$k <= 7} {incr k} {
        set exb [meekap::exb 3 $k/8 -quiet]
        set selects [dict get $exb selects]
        set s 0
        foreach code [dict get $exb frame] {
            lappend lines "$k $s [join [lindex $selects $code] {}]"
            incr s
        }
    }
    set file [open [lindex $argv 0] w]
    fconfigure $file -translation lf
    puts $file [join $lines \n]
    close $file
} message]} {
    puts "ERROR: $message"
    exit 1
}
