set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require meekap

# a missing command exits with 2, so that it never passes for refused input
if {[info commands meekap::size::cell] eq ""} {
    puts "MISSING: meekap has no meekap::size::cell"
    exit 2
}
if {[catch {meekap::size::cell {*}$argv} result]} {
    puts "ERROR: [string map {\n { }} $result]"
    exit 1
}
puts $result
