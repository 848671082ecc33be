package require meekap

set results [open $env(MEEKAP_RESULTS) w]
puts $results "PACKAGE [file normalize $meekap::here]"

set handle [open $env(MEEKAP_CASES)]
set lines [split [read $handle] \n]
close $handle

foreach line $lines {
    if {[string trim $line] eq ""} {
        continue
    }
    set command [lassign $line name]
    if {[catch {{*}$command} message]} {
        puts $results "CASE $name REFUSED: [string map {\n { }} $message]"
    } else {
        puts $results "CASE $name BUILT: $message"
    }
    flush $results
}

puts $results "CASES DONE"
close $results
quit -noprompt
