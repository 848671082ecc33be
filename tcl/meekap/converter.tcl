# the switch cells of exb3 at the sizes of the generated table; switches of
# one size share a cell, which is built once
proc meekap::exb3_switches {args} {
    set cmd meekap::exb3_switches
    set opts [meekap::ParseOptions $cmd {{-dir path .}} $args]
    if {![info exists meekap::exb3_switches]} {
        error "$cmd: the size table is not loaded; tcl/meekap/exb3_sizes.tcl is missing"
    }
    set built {}
    dict for {role entry} $meekap::exb3_switches {
        set cell [dict get $entry cell]
        if {$cell in $built} {
            continue
        }
        set nf [dict get $entry nf]
        set dir [dict get $opts -dir]
        ::switch -- [dict get $entry type] {
            n - p {
                meekap::switch $cell -type [dict get $entry type] -w [dict get $entry w] -nf $nf -dir $dir
            }
            tg {
                meekap::tgate $cell -wn [dict get $entry wn] -wp [dict get $entry wp] -nf $nf -dir $dir
            }
            default {
                error "$cmd: switch $role has the unknown type \"[dict get $entry type]\""
            }
        }
        lappend built $cell
    }
    return $built
}
