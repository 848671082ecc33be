package require json::write

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require meekap

proc array_of {items {kind number}} {
    return [json::write array {*}[lmap item $items {
        expr {$kind eq "string" ? [json::write string $item] : $item}
    }]]
}

proc object_of {values {kind number}} {
    set pairs {}
    dict for {name value} $values {
        lappend pairs $name [expr {$kind eq "string" ? [json::write string $value] : $value}]
    }
    return [json::write object {*}$pairs]
}

# -quiet goes right after N and the fraction, so that an option left
# without its value at the end is still seen as such
set arguments $argv
if {[llength $arguments] >= 2} {
    set arguments [linsert $arguments 2 -quiet]
}
if {[catch {meekap::exb {*}$arguments} result]} {
    puts "ERROR: [string map {\n { }} $result]"
    exit 1
}

set fields [list \
    n [dict get $result n] \
    k [dict get $result k] \
    fraction [json::write string [dict get $result fraction]] \
    codes [json::write array {*}[lmap code [dict get $result codes] {array_of $code}]] \
    used [array_of [dict get $result used]] \
    voltages [object_of [dict get $result voltages] string] \
    weights [array_of [dict get $result weights] string] \
    least_squares [dict get $result least_squares] \
    frame [array_of [dict get $result frame]] \
    selects [json::write array {*}[lmap bits [dict get $result selects] {array_of $bits}]] \
    nodes [json::write array {*}[lmap row [dict get $result nodes] {array_of $row string}]] \
    plates [json::write array {*}[lmap row [dict get $result plates] {array_of $row string}]] \
    changes [json::write array {*}[lmap pair [dict get $result changes] {array_of $pair}]]]
if {[dict exists $result steady]} {
    set steady [dict get $result steady]
    set start [object_of [dict get $steady start]]
    dict set steady start $start
    lappend fields steady [object_of $steady]
}
json::write indented 0
puts [json::write object {*}$fields]
