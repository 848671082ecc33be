namespace eval meekap {
    # capacitor units and the straps that an array draws over them, in um
    # from the lower left of the unit's tile.  A plate's lines run up every
    # column, one for each capacitor with a unit there, and meet the plate's
    # buses at an edge of the array.  via_rows are the spans in y where a line
    # drops onto its own unit; bus_via_inset keeps each bus via inside both
    # metals by their enclosure rules.
    variable cap_families {
        mim {
            pitch {51.8 52.4}
            top {line metal7 line_width 3.0 line_pitch 5.0 first 10.0
                 via via6 via_width 1.9 via_rows {{5.45 7.35} {15.45 17.35} {25.45 27.35} {35.45 37.35} {45.45 47.35}}
                 bus metal6 bus_width 5.0 bus_pitch 7.0 bus_gap 2.0 bus_via via6 bus_via_inset 0.55}
            bottom {line metal4 line_width 2.0 line_pitch 3.0 first 10.0
                 via via4 via_width 1.2 via_rows {{0.35 0.59}}
                 bus metal5 bus_width 5.0 bus_pitch 6.0 bus_gap 1.0 bus_via via4 bus_via_inset 0.2}
        }
        mos {
            pitch {51.8 52.4}
            top {line metal3 line_width 2.0 line_pitch 3.0 first 4.0
                 via via2 via_width 1.2 via_rows {{51.05 51.75}}
                 bus metal2 bus_width 3.0 bus_pitch 4.0 bus_gap 1.0 bus_via via2 bus_via_inset 0.2}
            bottom {line metal3 line_width 2.0 line_pitch 3.0 first 28.0
                 via via2 via_width 1.2 via_rows {{0.65 1.35}}
                 bus metal2 bus_width 3.0 bus_pitch 4.0 bus_gap 1.0 bus_via via2 bus_via_inset 0.2}
        }
    }
    variable cap_units {cu50 mim mosn mos mosp mos}
    lappend leaf_cells cu50 mosn mosp

    # the straps of a column hold at most this many lines of a plate
    variable cap_nets_max 7
    variable dummy_net DUM
}

proc meekap::caparray {args} {
    variable cap_units
    variable cap_nets_max
    variable dummy_net
    set cmd meekap::caparray
    set args [lassign $args name]
    meekap::CheckName $cmd $name
    set opts [meekap::ParseOptions $cmd {
        {-unit list {}}
        {-map list {}}
        {-counts list none}
        {-columns count none}
        {-rows count none}
        {-dummies any 0}
        {-dir path .}
    } $args]
    set map [dict get $opts -map]
    set units [meekap::CapUnits $cmd [dict get $opts -unit] $map]
    set dummies [meekap::Decimal [dict get $opts -dummies]]
    if {$dummies eq "" || $dummies < 0} {
        error "$cmd: option -dummies needs the number of dummy rings, a whole number of 0 or more, not \"[dict get $opts -dummies]\""
    }
    if {$dummies > 0 && [llength $map] >= $cap_nets_max} {
        error "$cmd: the dummy units need a plate line of their own, so -map may name at most [expr {$cap_nets_max - 1}] capacitors with -dummies"
    }
    lassign [meekap::CapShape $cmd $map [dict get $opts -counts] \
        [dict get $opts -columns] [dict get $opts -rows]] counts columns rows
    set family [dict get $cap_units [lindex $units 0]]

    set grid [meekap::Interleave $map $counts $columns $rows]
    set nets $map
    set unit_of {}
    foreach capacitor $map unit $units {
        dict set unit_of $capacitor $unit
    }
    if {$dummies > 0} {
        lappend nets $dummy_net
        dict set unit_of $dummy_net [lindex $units 0]
        set grid [meekap::DummyRing $grid $dummies $dummy_net]
    }

    meekap::NewCell $name
    set layout [meekap::DrawCapArray $family $grid $nets $unit_of]
    foreach net $nets {
        set pin [expr {$net eq $dummy_net ? "DUM" : $net}]
        meekap::Pin ${pin}T [dict get $layout top_layer] [dict get $layout top_bus $net]
        meekap::Pin ${pin}B [dict get $layout bottom_layer] [dict get $layout bottom_bus $net]
    }
    return [meekap::SaveCell $name [dict get $opts -dir]]
}

# one unit for every capacitor, all of one family
proc meekap::CapUnits {cmd unit map} {
    variable cap_units
    variable cap_nets_max
    variable dummy_net
    if {[llength $map] == 0} {
        error "$cmd: option -map needs at least one capacitor name"
    }
    if {[llength $map] > $cap_nets_max} {
        error "$cmd: option -map names [llength $map] capacitors; a column holds the lines of at most $cap_nets_max"
    }
    set seen {}
    foreach capacitor $map {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $capacitor]} {
            error "$cmd: capacitor name \"$capacitor\" in -map must start with a letter and hold only letters, digits and underscores"
        }
        if {$capacitor eq $dummy_net} {
            error "$cmd: capacitor name $dummy_net in -map is kept for the dummy units"
        }
        if {$capacitor in $seen} {
            error "$cmd: capacitor $capacitor is named twice in -map"
        }
        lappend seen $capacitor
    }
    if {[llength $unit] == 1} {
        set unit [lrepeat [llength $map] [lindex $unit 0]]
    }
    if {[llength $unit] != [llength $map]} {
        error "$cmd: option -unit needs one unit or one for each of the [llength $map] capacitors of -map, not [llength $unit]"
    }
    foreach u $unit {
        if {![dict exists $cap_units $u]} {
            error "$cmd: unknown unit \"$u\"; known units are [join [dict keys $cap_units] {, }]"
        }
    }
    set families [lsort -unique [lmap u $unit {dict get $cap_units $u}]]
    if {[llength $families] > 1} {
        error "$cmd: units $unit mix MIM and MOS capacitors, whose plates are strapped on different layers; build one array of each"
    }
    return $unit
}

# unit counts and the array's columns and rows; the counts must fill it, and
# without counts or a shape each capacitor has one unit
proc meekap::CapShape {cmd map counts columns rows} {
    if {$counts eq "none" && $columns eq "none" && $rows eq "none"} {
        # the default array: one unit of each capacitor, shaped below as
        # given counts are
        set counts [lrepeat [llength $map] 1]
    } elseif {$counts eq "none"} {
        if {$columns eq "none" || $rows eq "none"} {
            error "$cmd: give -counts, or -columns and -rows to share the array equally, or none of the three for one unit of each capacitor"
        }
        set slots [expr {$columns * $rows}]
        if {$slots % [llength $map] != 0} {
            error "$cmd: $slots units of a $columns by $rows array do not share equally among [llength $map] capacitors; give -counts"
        }
        set counts [lrepeat [llength $map] [expr {$slots / [llength $map]}]]
    }
    if {[llength $counts] != [llength $map]} {
        error "$cmd: option -counts needs one count for each of the [llength $map] capacitors of -map, not [llength $counts]"
    }
    set total 0
    set whole {}
    foreach count $counts capacitor $map {
        set value [meekap::Decimal $count]
        if {$value eq "" || $value < 1} {
            error "$cmd: count \"$count\" of capacitor $capacitor must be a whole number of at least 1"
        }
        lappend whole $value
        incr total $value
    }
    set counts $whole
    if {$columns ne "none" && $rows ne "none"} {
        if {$columns * $rows != $total} {
            error "$cmd: the counts add up to $total units, which do not fill a $columns by $rows array of [expr {$columns * $rows}]"
        }
    } elseif {$columns ne "none"} {
        if {$total % $columns != 0} {
            error "$cmd: the counts add up to $total units, which do not fill rows of $columns columns"
        }
        set rows [expr {$total / $columns}]
    } elseif {$rows ne "none"} {
        if {$total % $rows != 0} {
            error "$cmd: the counts add up to $total units, which do not fill $rows rows"
        }
        set columns [expr {$total / $rows}]
    } else {
        # the factor pair nearest to a square, with more columns than rows
        set rows 1
        for {set r 1} {$r * $r <= $total} {incr r} {
            if {$total % $r == 0} {
                set rows $r
            }
        }
        set columns [expr {$total / $rows}]
    }
    return [list $counts $columns $rows]
}

# each slot, row by row, takes the capacitor furthest behind its share,
# passing over one that would sit beside or above its own unit
proc meekap::Interleave {map counts columns rows} {
    set total [expr {$columns * $rows}]
    set credit [lrepeat [llength $map] 0]
    set left $counts
    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $columns} {incr c} {
            set order {}
            for {set i 0} {$i < [llength $map]} {incr i} {
                lset credit $i [expr {[lindex $credit $i] + [lindex $counts $i]}]
                if {[lindex $left $i] > 0} {
                    lappend order [list $i [lindex $credit $i]]
                }
            }
            set order [lsort -integer -decreasing -index 1 $order]
            set neighbours {}
            if {$c > 0} {
                lappend neighbours [lindex $row end]
            }
            if {$r > 0} {
                lappend neighbours [lindex $grid end $c]
            }
            set pick [lindex $order 0 0]
            foreach item $order {
                if {[lindex $map [lindex $item 0]] ni $neighbours} {
                    set pick [lindex $item 0]
                    break
                }
            }
            lset credit $pick [expr {[lindex $credit $pick] - $total}]
            lset left $pick [expr {[lindex $left $pick] - 1}]
            lappend row [lindex $map $pick]
        }
        lappend grid $row
    }
    return $grid
}

proc meekap::DummyRing {grid dummies net} {
    set columns [expr {[llength [lindex $grid 0]] + 2 * $dummies}]
    set ring [lrepeat $columns $net]
    set framed [lrepeat $dummies $ring]
    foreach row $grid {
        lappend framed [concat [lrepeat $dummies $net] $row [lrepeat $dummies $net]]
    }
    return [concat $framed [lrepeat $dummies $ring]]
}

# the units, their plate lines and the buses; returns the bus boxes
proc meekap::DrawCapArray {family grid nets unit_of} {
    variable cap_families
    set spec [dict get $cap_families $family]
    lassign [dict get $spec pitch] pitch_x pitch_y
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set width [expr {$columns * $pitch_x}]
    set height [expr {$rows * $pitch_y}]

    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set net [lindex $grid $r $c]
            meekap::Place [dict get $unit_of $net] 0 [expr {$c * $pitch_x}] [expr {$r * $pitch_y}]
        }
    }

    set layout [dict create top_layer [dict get $spec top bus] bottom_layer [dict get $spec bottom bus]]
    foreach plate {top bottom} {
        set strap [dict get $spec $plate]
        dict with strap {}
        set buses {}
        set k 0
        foreach net $nets {
            if {$plate eq "top"} {
                set y1 [expr {$height + $bus_gap + $k * $bus_pitch}]
            } else {
                set y1 [expr {-$bus_gap - $bus_width - $k * $bus_pitch}]
            }
            set box [list 0 $y1 $width [expr {$y1 + $bus_width}]]
            meekap::Paint $bus {*}$box
            dict set buses $net $box
            dict set layout ${plate}_bus $net $box
            incr k
        }
        set bus_far [expr {$bus_gap + ($k - 1) * $bus_pitch + $bus_width}]

        for {set c 0} {$c < $columns} {incr c} {
            set column [lmap row $grid {lindex $row $c}]
            set i 0
            foreach net $nets {
                set x1 [expr {$c * $pitch_x + $first + $i * $line_pitch}]
                set x2 [expr {$x1 + $line_width}]
                set xc [expr {($x1 + $x2) / 2.0}]
                incr i
                if {$net ni $column} {
                    continue
                }
                # a line reaches from its bus to its furthest unit only, to keep
                # it from under the plates of other capacitors
                set own [lsearch -all -exact $column $net]
                if {$plate eq "top"} {
                    set line_y1 [expr {[lindex $own 0] * $pitch_y}]
                    set line_y2 [expr {$height + $bus_far}]
                } else {
                    set line_y1 [expr {-$bus_far}]
                    set line_y2 [expr {([lindex $own end] + 1) * $pitch_y}]
                }
                meekap::Paint $line $x1 $line_y1 $x2 $line_y2
                foreach r $own {
                    foreach span $via_rows {
                        lassign $span v1 v2
                        meekap::Paint $via [expr {$xc - $via_width / 2.0}] [expr {$r * $pitch_y + $v1}] \
                            [expr {$xc + $via_width / 2.0}] [expr {$r * $pitch_y + $v2}]
                    }
                }
                lassign [dict get $buses $net] bx1 by1 bx2 by2
                meekap::Paint $bus_via [expr {$x1 + $bus_via_inset}] [expr {$by1 + $bus_via_inset}] \
                    [expr {$x2 - $bus_via_inset}] [expr {$by2 - $bus_via_inset}]
            }
        }
    }
    return $layout
}
