set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require meekap

# the script is the first argument; an error exits with 1 and its message
if {[llength $argv] != 1} {
    puts "ERROR: usage: tclsh size_eval.tcl SCRIPT"
    exit 2
}
if {[catch {uplevel #0 [lindex $argv 0]} result]} {
    puts "ERROR: [string map {\n { }} $result]"
    exit 1
}
puts $result
