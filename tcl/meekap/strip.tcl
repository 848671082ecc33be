namespace eval meekap {
    lappend leaf_cells nog gate_pair

    # the changeover pairs in select order, each with the names of its
    # switch that is on at 0 and its switch that is on at 1
    variable strip_pairs {
        A0 {LOW HIGH}
        L1 {B T}
        H1 {B T}
        L2 {B T}
        H2 {B T}
        L3 {B T}
        H3 {B T}
    }

    # Metal3 stubs run up and down, Metal4 tracks across the channels
    variable track_pitch 1.2
    variable wire_width 0.6
    variable wire_space 0.3
}

# the control strip: level shifters, select register, non-overlap
# generator and the gate drivers of the fourteen switches, in three ringed
# rows joined by two routing channels
proc meekap::control_strip {args} {
    variable strip_pairs
    variable track_pitch
    variable ring_gap
    set cmd meekap::control_strip
    set args [lassign $args name]
    meekap::CheckName $cmd $name
    set opts [meekap::ParseOptions $cmd {
        {-dir path .}
    } $args]
    meekap::NewCell $name

    foreach leaf {lshift dffr_hv nog gate_pair} {
        set pads($leaf) [meekap::LeafPads $cmd $leaf]
        lassign [meekap::FixedBox $leaf] x1 y1 x2 y2
        set width($leaf) [expr {$x2 - $x1}]
        set height $y2
    }
    set pairs [dict keys $strip_pairs]
    set bits [expr {[llength $pairs] + 1}]

    # ring extents above and below a row, from a trial plan at y 0
    set trial [dict get [meekap::PlanRing psub [list 0 0 10 $height] $ring_gap] outer]
    set below [expr {-[lindex $trial 1]}]
    set above [expr {[lindex $trial 3] - $height}]

    # gate row at the bottom, then channel A, the register row with the
    # non-overlap generator on its left, channel B and the level shifters.
    # The shifters sit so that each OUT pad lies over the D pad it feeds
    set gate_y 0.0
    set channel_a [expr {$gate_y + $height + $above + 1.0}]
    set tracks_a [expr {[llength $pairs] + 2}]
    set register_y [meekap::RowAbove $channel_a $tracks_a $below]
    set channel_b [expr {$register_y + $height + $above + 1.0}]
    set shifter_y [meekap::RowAbove $channel_b 1 $below]
    set nog_width $width(nog)
    set d_x [lindex [meekap::PadCentre $pads(dffr_hv) D] 0]
    set out_x [lindex [meekap::PadCentre $pads(lshift) OUT] 0]
    set shifter_x [expr {$nog_width - $width(lshift) + $d_x - $out_x}]

    set rows {}
    for {set i 0} {$i < [llength $pairs]} {incr i} {
        lappend gates [meekap::PlaceLeaf gate_pair [expr {$i * $width(gate_pair)}] $gate_y]
    }
    lappend rows [list 0 $gate_y [expr {[llength $pairs] * $width(gate_pair)}]]
    set nog [meekap::PlaceLeaf nog 0 $register_y]
    for {set i 0} {$i < $bits} {incr i} {
        lappend flops [meekap::PlaceLeaf dffr_hv [expr {$nog_width + $i * $width(dffr_hv)}] $register_y]
    }
    lappend rows [list 0 $register_y [expr {$nog_width + $bits * $width(dffr_hv)}]]
    for {set i 0} {$i <= $bits} {incr i} {
        lappend shifters [meekap::PlaceLeaf lshift [expr {$shifter_x + $i * $width(lshift)}] $shifter_y]
    }
    lappend rows [list $shifter_x $shifter_y [expr {$shifter_x + ($bits + 1) * $width(lshift)}]]

    set left [expr {[lindex $trial 0] - 3.0}]
    foreach row $rows {
        lassign $row x1 y x2
        set plan [meekap::PlanRing psub [list $x1 $y $x2 [expr {$y + $height}]] $ring_gap]
        meekap::DrawRing $plan
        lassign [dict get $plan inner] ix1 iy1 ix2 iy2
        meekap::Paint m1 $ix1 $y $x1 [expr {$y + 1.0}]
        meekap::Paint m1 $x2 $y $ix2 [expr {$y + 1.0}]
        set left [expr {min($left, [lindex [dict get $plan outer] 0] - 3.0)}]
    }
    set bottom [expr {$gate_y - $below - 2.0}]
    set top [expr {$shifter_y + $height + $above + 2.0}]

    set wires [meekap::Wires]

    # channel B: STEP to the non-overlap generator, each select straight down
    meekap::Connect wires STEP_HV [list \
        [list {*}[meekap::Pad $shifters 0 $pads(lshift) OUT] down] \
        [list {*}[meekap::Pad [list $nog] 0 $pads(nog) STEP] up]] $channel_b
    for {set i 0} {$i < $bits} {incr i} {
        set from [meekap::Pad $shifters [expr {$i + 1}] $pads(lshift) OUT]
        set to [meekap::Pad $flops $i $pads(dffr_hv) D]
        meekap::Riser wires D$i [lindex $from 0] [lindex $to 1] [lindex $from 1]
        dict lappend wires vias2 $from
    }

    # clock and clear lines of the register, below its pads
    set clock_y [expr {[lindex [meekap::Pad $flops 0 $pads(dffr_hv) CLK] 1] - 1.5}]
    set clear_y [expr {$clock_y - $track_pitch}]
    set clock_pads [list [list {*}[meekap::Pad [list $nog] 0 $pads(nog) CLK] down]]
    for {set i 0} {$i < $bits} {incr i} {
        lappend clock_pads [list {*}[meekap::Pad $flops $i $pads(dffr_hv) CLK] down]
        lappend clear_pads [list {*}[meekap::Pad $flops $i $pads(dffr_hv) CLR] down]
    }
    meekap::Connect wires CLK $clock_pads $clock_y
    set clear_line [meekap::Connect wires CLR $clear_pads $clear_y]

    # channel A: each register output to its pair, blanking and run to every pair
    for {set i 0} {$i < [llength $pairs]} {incr i} {
        set net_pads($i) [list [list {*}[meekap::Pad $flops $i $pads(dffr_hv) Q] down] \
            [list {*}[meekap::Pad $gates $i $pads(gate_pair) Q] up]]
        lappend blank_pads [list {*}[meekap::Pad $gates $i $pads(gate_pair) BN] up]
        lappend run_pads [list {*}[meekap::Pad $gates $i $pads(gate_pair) RUN] up]
    }
    lappend blank_pads [list {*}[meekap::Pad [list $nog] 0 $pads(nog) BN] down]
    set nets_a {}
    for {set i 0} {$i < [llength $pairs]} {incr i} {
        lappend nets_a [list Q$i $net_pads($i)]
    }
    lappend nets_a [list BN $blank_pads] [list RUN $run_pads]
    set lines_a [meekap::Channel wires $nets_a $channel_a]

    # pins: host inputs at the top, gate outputs at the bottom
    set inputs [concat STEP $pairs SOFT]
    set pins {}
    foreach input $inputs i [meekap::exact::Range [llength $inputs]] {
        lassign [meekap::Pad $shifters $i $pads(lshift) IN] x y
        meekap::Riser wires $input $x $y $top
        lappend pins [list $input m3 [meekap::WireEnd $x $top]]
    }
    lappend pins [list CLR m4 $clear_line]
    lappend pins [list RUN m4 [dict get $lines_a RUN]]
    foreach pair $pairs i [meekap::exact::Range [llength $pairs]] {
        lassign [dict get $strip_pairs $pair] off_name on_name
        set outputs [list GN0 GN_${pair}_$off_name GP0 GP_${pair}_$off_name \
            GN1 GN_${pair}_$on_name GP1 GP_${pair}_$on_name]
        if {$pair eq "A0"} {
            # nmos switch to VSS and pmos switch to VIN, one gate each
            set outputs [list GN0 GN_A0_$off_name GP1 GP_A0_$on_name]
        }
        foreach {port pin} $outputs {
            lassign [meekap::Pad $gates $i $pads(gate_pair) $port] x y
            meekap::Riser wires $pin $x $bottom $y $y
            lappend pins [list $pin m3 [meekap::WireEnd $x $bottom]]
        }
    }
    set soft [meekap::Pad $flops [expr {$bits - 1}] $pads(dffr_hv) Q]
    lappend pins [list SOFTQ m2 [meekap::PadBox $soft]]

    meekap::CheckWires $cmd $wires
    meekap::DrawWires $wires
    meekap::Supplies $rows $height $left

    foreach pin $pins {
        meekap::Pin {*}$pin
    }
    lassign [dict get $pads(lshift) VDDL] layer rect
    lassign [lindex $rows 2] x1 y x2
    meekap::Pin VDDL $layer [list $x1 [expr {$y + [lindex $rect 1]}] $x2 [expr {$y + [lindex $rect 3]}]] power
    meekap::Pin VIN m3 [list [expr {$left + 1.0}] $gate_y [expr {$left + 2.0}] [expr {$shifter_y + $height}]] power
    meekap::Pin VSS m3 [list [expr {$left - 0.5}] $gate_y [expr {$left + 0.5}] [expr {$shifter_y + $height}]] ground
    return [meekap::SaveCell $name [dict get $opts -dir]]
}

# ports of a leaf as text -> {layer rect} in um
proc meekap::LeafPads {cmd leaf} {
    box 0 0 100l 100l
    set lambda [expr {[lindex [box values] 2] / 100.0}]
    set pads {}
    foreach port [meekap::ReadPorts $cmd [meekap::CellFile $cmd $leaf .]] {
        lassign $port index text layer rect
        dict set pads $text [list $layer [lmap value $rect {expr {$value * $lambda}}]]
    }
    return $pads
}

proc meekap::PadCentre {pads text} {
    lassign [lindex [dict get $pads $text] 1] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# the centre of a port of the i-th placed copy of a leaf
proc meekap::Pad {origins i pads text} {
    lassign [lindex $origins $i] ox oy
    lassign [meekap::PadCentre $pads $text] x y
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

proc meekap::PadBox {centre} {
    lassign $centre x y
    return [list [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]]
}

proc meekap::WireEnd {x y} {
    return [list [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.5}]]
}

proc meekap::PlaceLeaf {leaf x y} {
    meekap::Place $leaf 0 $x $y
    return [list $x $y]
}

# the leaf origin of a row whose ring clears the last of count tracks
proc meekap::RowAbove {channel count below} {
    variable track_pitch
    set last [expr {$channel + ($count - 1) * $track_pitch}]
    return [expr {ceil(($last + 1.0 + $below) * 2.0) / 2.0}]
}

proc meekap::Wires {} {
    return [dict create risers {} tracks {} vias2 {} vias3 {}]
}

# a Metal3 riser of one net from y1 to y2, with a via to the Metal2 pad at
# pad_y when that is given
proc meekap::Riser {wiresVar net x y1 y2 {pad_y {}}} {
    upvar 1 $wiresVar wires
    if {$pad_y eq ""} {
        set pad_y $y1
    }
    dict lappend wires risers [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    dict lappend wires vias2 [list $x $pad_y]
}

# every pad of a net to one Metal4 track at y; returns the track's box
proc meekap::Connect {wiresVar net pads y} {
    upvar 1 $wiresVar wires
    set xs {}
    foreach pad $pads {
        lassign $pad x pad_y
        meekap::Riser wires $net $x $y $pad_y $pad_y
        dict lappend wires vias3 [list $x $y]
        lappend xs $x
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    dict lappend wires tracks [list $net $y $x1 $x2]
    return [list [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]]
}

# nets across a channel whose pads lie above (down) and below (up) it. A
# riser from below must end under a riser from above at the same x, so
# the nets are ordered from the bottom track up by those constraints
proc meekap::Channel {wiresVar nets y} {
    upvar 1 $wiresVar wires
    variable track_pitch
    variable wire_width
    variable wire_space
    set names [lmap net $nets {lindex $net 0}]
    foreach net $nets {
        set below([lindex $net 0]) {}
    }
    foreach a $nets {
        foreach b $nets {
            lassign $a name_a pads_a
            lassign $b name_b pads_b
            if {$name_a eq $name_b} {
                continue
            }
            foreach pad_a $pads_a {
                foreach pad_b $pads_b {
                    if {[lindex $pad_a 2] eq "up" && [lindex $pad_b 2] eq "down"
                            && abs([lindex $pad_a 0] - [lindex $pad_b 0]) < $wire_width + $wire_space} {
                        lappend below($name_b) $name_a
                    }
                }
            }
        }
    }
    set order {}
    while {[llength $order] < [llength $names]} {
        set placed 0
        foreach name $names {
            if {$name in $order} {
                continue
            }
            set ready 1
            foreach other $below($name) {
                if {$other ni $order} {
                    set ready 0
                }
            }
            if {$ready} {
                lappend order $name
                set placed 1
            }
        }
        if {!$placed} {
            error "meekap: the channel at y $y has no track order for nets [join $names {, }]"
        }
    }
    set lines {}
    foreach name $order k [meekap::exact::Range [llength $order]] {
        set pads [lindex $nets [lsearch -exact $names $name] 1]
        dict set lines $name [meekap::Connect wires $name $pads [expr {$y + $k * $track_pitch}]]
    }
    return $lines
}

# no two wires of different nets on one layer may come closer than the
# spacing; wires of one net may touch
proc meekap::CheckWires {cmd wires} {
    variable wire_width
    variable wire_space
    set reach [expr {$wire_width + $wire_space}]
    foreach {kind label} {risers Metal3 tracks Metal4} {
        set items [dict get $wires $kind]
        for {set i 0} {$i < [llength $items]} {incr i} {
            lassign [lindex $items $i] net_a across_a lo_a hi_a
            for {set j [expr {$i + 1}]} {$j < [llength $items]} {incr j} {
                lassign [lindex $items $j] net_b across_b lo_b hi_b
                if {$net_a ne $net_b && abs($across_a - $across_b) < $reach
                        && $lo_a < $hi_b + $reach && $lo_b < $hi_a + $reach} {
                    error "$cmd: $label wires of $net_a and $net_b would touch near [meekap::Um $across_a] um"
                }
            }
        }
    }
}

proc meekap::DrawWires {wires} {
    foreach riser [dict get $wires risers] {
        lassign $riser net x y1 y2
        meekap::Paint m3 [expr {$x - 0.3}] [expr {$y1 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
    }
    foreach track [dict get $wires tracks] {
        lassign $track net y x1 x2
        meekap::Paint m4 [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
    }
    foreach {kind layer} {vias2 via2 vias3 via3} {
        foreach via [dict get $wires $kind] {
            lassign $via x y
            meekap::Paint $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
    }
}

# VSS and VIN straps on Metal3 left of the rings, each fed to the rails of
# every row by a Metal2 jumper that crosses the ring
proc meekap::Supplies {rows height left} {
    set top [lindex $rows end 1]
    meekap::Paint m3 [expr {$left - 0.5}] [lindex $rows 0 1] [expr {$left + 0.5}] [expr {$top + $height}]
    meekap::Paint m3 [expr {$left + 1.0}] [lindex $rows 0 1] [expr {$left + 2.0}] [expr {$top + $height}]
    foreach row $rows {
        lassign $row x1 y x2
        foreach {strap rail} [list $left [expr {$y + 0.5}] [expr {$left + 1.5}] [expr {$y + $height - 0.5}]] {
            meekap::Paint m2 [expr {$strap - 0.5}] [expr {$rail - 0.3}] [expr {$x1 + 1.0}] [expr {$rail + 0.3}]
            meekap::Paint via2 [expr {$strap - 0.15}] [expr {$rail - 0.15}] [expr {$strap + 0.15}] [expr {$rail + 0.15}]
            meekap::Paint via1 [expr {$x1 + 0.45}] [expr {$rail - 0.15}] [expr {$x1 + 0.75}] [expr {$rail + 0.15}]
        }
    }
}
