namespace eval meekap {
    variable leaf_cells {hvn_finger hvp_finger psub_side psub_corner nwell_side nwell_corner}

    # finger leaves: channel width of one tile, pitch of the Metal2 strap
    # lines, width of the Metal1 column on each side, gate strap band
    # above the channel
    variable fingers {
        n {cell hvn_finger unit 5.0 line_pitch 1.0 column 0.30 gate {5.17 5.43}}
        p {cell hvp_finger unit 5.0 line_pitch 1.0 column 0.30 gate {5.17 5.43}}
    }
    variable rings {
        psub {side psub_side corner psub_corner well 0}
        nwell {side nwell_side corner nwell_corner well 0.62}
    }

    # clearances in um
    variable ring_gap 0.6
    variable gate_bus {0.60 0.30}
    variable bus_width 0.8
    variable bus_gap 0.4
    variable well_gap 2.0
}

proc meekap::switch {args} {
    set cmd meekap::switch
    set args [lassign $args name]
    meekap::CheckName $cmd $name
    set opts [meekap::ParseOptions $cmd {
        {-type {n p} {}}
        {-w number {}}
        {-nf count {}}
        {-ring {psub nwell none} auto}
        {-dir path .}
    } $args]
    set type [dict get $opts -type]
    set ring [dict get $opts -ring]
    if {$ring eq "auto"} {
        set ring [dict get {n psub p nwell} $type]
    }
    if {($type eq "n" && $ring eq "nwell") || ($type eq "p" && $ring eq "psub")} {
        error "$cmd: a $type-type switch cannot sit in a $ring ring; use -ring [dict get {n psub p nwell} $type] or none"
    }
    set nf [dict get $opts -nf]
    set unit [dict get $meekap::fingers $type unit]
    set rows [meekap::CheckWidth $cmd -w [dict get $opts -w] $nf $unit]
    set dir [dict get $opts -dir]
    if {$ring eq "none"} {
        return [meekap::DrawSwitch $name $type $rows $nf $dir]
    }

    # the bare array goes in its own cell and meekap::ring guards it
    set core ${name}_core
    meekap::CheckName $cmd $core
    meekap::DrawSwitch $core $type $rows $nf $dir
    return [meekap::ring $name -around $core -kind $ring -net B -dir $dir]
}

# a finger array with its source and drain buses and gate pad, no ring
proc meekap::DrawSwitch {name type rows nf dir} {
    meekap::NewCell $name
    set plan [meekap::PlanArray $type $rows $nf none 0 0]
    meekap::DrawArray $plan

    set outer [dict get $plan outer]
    set y1 [lindex $outer 1]
    set y2 [lindex $outer 3]
    set sbus [meekap::BusLeft [lindex $outer 0]]
    set dbus [meekap::BusRight [lindex $outer 2]]
    meekap::DrawBus $sbus $y1 $y2 [dict get $plan s_lines] [dict get $plan array_x1]
    meekap::DrawBus $dbus $y1 $y2 [dict get $plan d_lines] [dict get $plan array_x2]
    set gpad [meekap::DrawGateExit $plan [lindex $sbus 0]]

    meekap::Pin D m3 [meekap::BusBox $dbus $y1 $y2]
    meekap::Pin G m2 $gpad
    meekap::Pin S m3 [meekap::BusBox $sbus $y1 $y2]
    return [meekap::SaveCell $name $dir]
}

proc meekap::tgate {args} {
    set cmd meekap::tgate
    set args [lassign $args name]
    meekap::CheckName $cmd $name
    set opts [meekap::ParseOptions $cmd {
        {-wn number {}}
        {-wp number {}}
        {-nf count {}}
        {-dir path .}
    } $args]
    set nf [dict get $opts -nf]
    set rows_n [meekap::CheckWidth $cmd -wn [dict get $opts -wn] $nf [dict get $meekap::fingers n unit]]
    set rows_p [meekap::CheckWidth $cmd -wp [dict get $opts -wp] $nf [dict get $meekap::fingers p unit]]

    meekap::NewCell $name
    set nplan [meekap::PlanArray n $rows_n $nf psub 0 0]

    # the pmos ring's well keeps well_gap from the substrate ring's taps
    set trial [meekap::PlanArray p $rows_p $nf nwell 0 0]
    set shift [expr {[lindex [dict get $nplan outer] 3] + $meekap::well_gap \
        + [dict get $meekap::rings nwell well] - [lindex [dict get $trial outer] 1]}]
    set pplan [meekap::PlanArray p $rows_p $nf nwell 0 [meekap::Grid $shift]]
    meekap::DrawArray $nplan
    meekap::DrawArray $pplan

    set nouter [dict get $nplan outer]
    set pouter [dict get $pplan outer]
    set x1 [expr {min([lindex $nouter 0], [lindex $pouter 0])}]
    set x2 [expr {max([lindex $nouter 2], [lindex $pouter 2])}]
    set y1 [lindex $nouter 1]
    set y2 [lindex $pouter 3]
    set abus [meekap::BusLeft $x1]
    set bbus [meekap::BusRight $x2]
    foreach plan [list $nplan $pplan] {
        meekap::DrawBus $abus $y1 $y2 [dict get $plan s_lines] [dict get $plan array_x1]
        meekap::DrawBus $bbus $y1 $y2 [dict get $plan d_lines] [dict get $plan array_x2]
    }
    set gnpad [meekap::DrawGateExit $nplan [lindex $abus 0]]
    set gppad [meekap::DrawGateExit $pplan [lindex $abus 0]]

    meekap::Pin A m3 [meekap::BusBox $abus $y1 $y2]
    meekap::Pin B m3 [meekap::BusBox $bbus $y1 $y2]
    meekap::Pin GN m2 $gnpad
    meekap::Pin GP m2 $gppad
    meekap::Pin VSS m1 [dict get $nplan ring_pin] ground
    meekap::Pin VIN m1 [dict get $pplan ring_pin] power
    return [meekap::SaveCell $name [dict get $opts -dir]]
}

# geometry of one finger array and its ring, with the array's lower left
# row origin at x0 y0
proc meekap::PlanArray {type rows nf ring x0 y0} {
    variable fingers
    variable ring_gap
    variable gate_bus
    set leaf [dict get $fingers $type]
    set cell [dict get $leaf cell]
    lassign [meekap::FixedBox $cell] fx1 fy1 fx2 fy2
    set pitch_x [expr {$fx2 - $fx1}]
    set pitch_y [expr {$fy2 - $fy1}]
    lassign [dict get $leaf gate] g1 g2
    set unit [dict get $leaf unit]
    set line_pitch [dict get $leaf line_pitch]

    set column [dict get $leaf column]
    set tiles {}
    set s_lines {}
    set d_lines {}
    set vias {}
    for {set r 0} {$r < $rows} {incr r} {
        set yr [expr {$y0 + $r * $pitch_y}]
        for {set i 0} {$i < $nf} {incr i} {
            if {$i % 2 == 0} {
                lappend tiles [list $cell 0 [expr {$x0 + $i * $pitch_x}] $yr]
            } else {
                lappend tiles [list $cell h [expr {$x0 + ($i + 1) * $pitch_x}] $yr]
            }
        }
        set lines [expr {round($unit / $line_pitch)}]
        for {set k 0} {$k < $lines} {incr k} {
            set c [expr {$yr + ($k + 0.5) * $line_pitch}]
            if {$k % 2 == 0} {
                lappend s_lines $c
            } else {
                lappend d_lines $c
            }
            # mirrored neighbours share a column, so its via is placed here
            # once rather than in both leaves; even columns are sources
            for {set j [expr {$k % 2}]} {$j <= $nf} {incr j 2} {
                set xb [expr {$x0 + $j * $pitch_x}]
                if {$j == 0} {
                    set xc [expr {$xb + $column / 2.0}]
                } elseif {$j == $nf} {
                    set xc [expr {$xb - $column / 2.0}]
                } else {
                    set xc $xb
                }
                lappend vias [list [expr {$xc - 0.1}] [expr {$c - 0.1}] [expr {$xc + 0.1}] [expr {$c + 0.1}]]
            }
        }
    }
    set top [expr {$y0 + ($rows - 1) * $pitch_y}]
    set array_x2 [expr {$x0 + $nf * $pitch_x}]
    set bus_x1 [expr {$x0 - [lindex $gate_bus 0]}]
    set bus_x2 [expr {$x0 - [lindex $gate_bus 1]}]
    set content [list $bus_x1 [expr {$y0 + $fy1}] $array_x2 [expr {$top + $fy2}]]

    set plan [dict create type $type tiles $tiles s_lines $s_lines d_lines $d_lines \
        array_x1 $x0 array_x2 $array_x2 vias $vias \
        gate_bus [list $bus_x1 [expr {$y0 + $g1}] $bus_x2 [expr {$top + $g2}]] \
        gate_straps {} gate_exit [expr {$top + ($g1 + $g2) / 2.0}] ring $ring]
    for {set r 0} {$r < $rows} {incr r} {
        set yr [expr {$y0 + $r * $pitch_y}]
        dict lappend plan gate_straps [list $bus_x1 [expr {$yr + $g1}] $x0 [expr {$yr + $g2}]]
    }

    lassign $content cx1 cy1 cx2 cy2
    if {$ring eq "none"} {
        dict set plan outer [list [expr {$cx1 - $ring_gap}] [expr {$cy1 - $ring_gap}] \
            [expr {$cx2 + $ring_gap}] [expr {$cy2 + $ring_gap}]]
        return $plan
    }
    return [dict merge $plan [meekap::PlanRing $ring $content $ring_gap]]
}

# a closed ring of the kind's side and corner pieces around the content
# box, at least gap clear of it on every side
proc meekap::PlanRing {kind content gap} {
    variable rings
    lassign $content cx1 cy1 cx2 cy2
    set side [dict get $rings $kind side]
    set corner [dict get $rings $kind corner]
    lassign [meekap::FixedBox $side] sx1 sy1 sx2 sy2
    set step [expr {$sx2 - $sx1}]
    set width [expr {$sy2 - $sy1}]
    lassign [meekap::RingSpan [expr {$cx1 - $gap}] [expr {$cx2 + $gap}] $step] ix nx
    lassign [meekap::RingSpan [expr {$cy1 - $gap}] [expr {$cy2 + $gap}] $step] iy ny
    set ix2 [expr {$ix + $nx * $step}]
    set iy2 [expr {$iy + $ny * $step}]
    set pieces {}
    for {set k 0} {$k < $nx} {incr k} {
        set x [expr {$ix + $k * $step}]
        lappend pieces [list $side 0 $x [expr {$iy - $width}]]
        lappend pieces [list $side 0 $x $iy2]
    }
    for {set k 0} {$k < $ny} {incr k} {
        set y [expr {$iy + $k * $step}]
        lappend pieces [list $side 270 $ix $y]
        lappend pieces [list $side 270 [expr {$ix2 + $width}] $y]
    }
    foreach {x y} [list [expr {$ix - $width}] [expr {$iy - $width}] $ix2 [expr {$iy - $width}] \
            [expr {$ix - $width}] $iy2 $ix2 $iy2] {
        lappend pieces [list $corner 0 $x $y]
    }
    return [dict create ring $kind pieces $pieces inner [list $ix $iy $ix2 $iy2] \
        outer [list [expr {$ix - $width}] [expr {$iy - $width}] [expr {$ix2 + $width}] [expr {$iy2 + $width}]] \
        ring_pin [list $ix [expr {$iy - $width}] [expr {$ix + $step}] $iy]]
}

# the smallest whole number of ring steps that spans lo to hi, centred
proc meekap::RingSpan {lo hi step} {
    set n [expr {int(ceil(($hi - $lo) / $step - 1e-9))}]
    while 1 {
        set start [expr {floor((($lo + $hi) / 2.0 - $n * $step / 2.0) * 200) / 200.0}]
        if {$start <= $lo + 1e-9 && $start + $n * $step >= $hi - 1e-9} {
            return [list $start $n]
        }
        incr n
    }
}

proc meekap::DrawArray {plan} {
    foreach tile [dict get $plan tiles] {
        meekap::Place {*}$tile
    }
    if {[dict get $plan ring] ne "none"} {
        meekap::DrawRing $plan
    }
    foreach via [dict get $plan vias] {
        meekap::Paint via1 {*}$via
    }
    meekap::Paint m1 {*}[dict get $plan gate_bus]
    foreach strap [dict get $plan gate_straps] {
        meekap::Paint m1 {*}$strap
    }
}

# the ring pieces of a plan, with the well under the ring's inside for an
# nwell ring
proc meekap::DrawRing {plan} {
    foreach piece [dict get $plan pieces] {
        meekap::Place {*}$piece
    }
    if {[dict get $plan ring] eq "nwell"} {
        meekap::Paint nwell {*}[dict get $plan inner]
    }
}

proc meekap::BusLeft {x} {
    variable bus_width
    variable bus_gap
    set x2 [expr {$x - $bus_gap}]
    return [list [expr {$x2 - $bus_width}] $x2]
}

proc meekap::BusRight {x} {
    variable bus_width
    variable bus_gap
    set x1 [expr {$x + $bus_gap}]
    return [list $x1 [expr {$x1 + $bus_width}]]
}

proc meekap::BusBox {bus y1 y2} {
    return [list [lindex $bus 0] $y1 [lindex $bus 1] $y2]
}

# a Metal3 bus with a Metal2 run and a Via2 to each strap line
proc meekap::DrawBus {bus y1 y2 lines array_edge} {
    lassign $bus bx1 bx2
    meekap::Paint m3 $bx1 $y1 $bx2 $y2
    foreach c $lines {
        meekap::Paint m2 [expr {min($bx1, $array_edge)}] [expr {$c - 0.2}] \
            [expr {max($bx2, $array_edge)}] [expr {$c + 0.2}]
        meekap::Paint via2 [expr {$bx1 + 0.09}] [expr {$c - 0.1}] [expr {$bx2 - 0.09}] [expr {$c + 0.1}]
    }
}

# the gate leaves on Metal2 past the source bus to a pad on its left
proc meekap::DrawGateExit {plan bus_x1} {
    variable bus_gap
    variable bus_width
    lassign [dict get $plan gate_bus] gx1 gy1 gx2 gy2
    set c [dict get $plan gate_exit]
    set pad_x2 [expr {$bus_x1 - $bus_gap}]
    set pad [list [expr {$pad_x2 - $bus_width}] [expr {$c - 0.3}] $pad_x2 [expr {$c + 0.3}]]
    meekap::Paint via1 [expr {$gx1 + 0.05}] [expr {$c - 0.1}] [expr {$gx2 - 0.05}] [expr {$c + 0.1}]
    meekap::Paint m2 [lindex $pad 0] [expr {$c - 0.2}] $gx2 [expr {$c + 0.2}]
    meekap::Paint m2 {*}$pad
    return $pad
}

proc meekap::FixedBox {cell} {
    variable fixed_boxes
    if {![info exists fixed_boxes($cell)]} {
        set found 0
        foreach dir [path search] {
            if {[file exists [file join $dir $cell.mag]]} {
                set found 1
            }
        }
        if {!$found} {
            error "meekap: leaf cell $cell.mag is not on Magic's search path ([path search])"
        }
        set current [cellname list self]
        load $cell
        set fixed_boxes($cell) [property FIXED_BBOX]
        if {$current ne "" && $current ne "(UNNAMED)"} {
            load $current
        }
        if {[llength $fixed_boxes($cell)] != 4} {
            set found $fixed_boxes($cell)
            unset fixed_boxes($cell)
            error "meekap: leaf cell $cell has no abutment box (FIXED_BBOX), found \"$found\""
        }
    }
    return $fixed_boxes($cell)
}

proc meekap::NewCell {name} {
    foreach cell $meekap::leaf_cells {
        meekap::FixedBox $cell
    }
    # the exists query answers with the cell's name or 0
    if {[cellname list exists $name] ne "0"} {
        load $name
        select top cell
        erase *
        foreach use [cellname list childinst $name] {
            select cell $use
            delete
        }
    } else {
        cellname create $name
        load $name
    }
}

# save with a path argument renames the cell in memory to that path, so
# the folder is set as the cell's file path instead
proc meekap::SaveCell {name dir} {
    file mkdir $dir
    cellname filepath $name $dir
    save
    return [file join $dir $name].mag
}

proc meekap::Grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc meekap::Paint {type x1 y1 x2 y2} {
    box [meekap::Grid $x1] [meekap::Grid $y1] [meekap::Grid $x2] [meekap::Grid $y2]
    paint $type
}

proc meekap::Place {cell orient x y} {
    box [meekap::Grid $x] [meekap::Grid $y] [meekap::Grid $x] [meekap::Grid $y]
    getcell $cell $orient child 0 0 parent [meekap::Grid $x] [meekap::Grid $y]
}

proc meekap::Pin {name layer area {use signal}} {
    meekap::Paint $layer {*}$area
    label $name c $layer
    port make
    port use $use
    port class inout
}
