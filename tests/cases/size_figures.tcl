set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require meekap

# runs meekap::size with the options given and prints its figures one to
# a line as name, keys and value
if {[catch {meekap::size -quiet {*}$argv} result]} {
    puts "ERROR: [string map {\n { }} $result]"
    exit 1
}
foreach name {fstep rout rout_corner ripple_corner} {
    puts "$name [dict get $result $name]"
}
dict for {role scale} [dict get $result scales] {
    puts "scale $role $scale"
}
foreach name {req ratio_error} {
    dict for {corner values} [dict get $result $name] {
        dict for {k value} $values {
            puts "$name $corner $k $value"
        }
    }
}
foreach name {efficiency ripple} {
    dict for {corner value} [dict get $result $name] {
        puts "$name $corner $value"
    }
}
