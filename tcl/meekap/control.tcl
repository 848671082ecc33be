namespace eval meekap {
    lappend leaf_cells lshift inv_hv dffr_hv

    # ports of the control leaves that run along a row and are labelled
    # once for it, rather than for each channel
    variable row_rails {VSS VIN VDDL}
}

# level shifters from VDDL to VIN, one channel per bit, side by side on
# shared rails inside a substrate ring
proc meekap::lshift {args} {
    set cmd meekap::lshift
    set args [lassign $args name]
    meekap::CheckName $cmd $name
    set opts [meekap::ParseOptions $cmd {
        {-bits count 1}
        {-dir path .}
    } $args]
    set bits [dict get $opts -bits]
    meekap::NewCell $name
    set ports [meekap::TileRow $cmd lshift $bits]
    meekap::LabelChannels $ports $bits {}
    return [meekap::SaveCell $name [dict get $opts -dir]]
}

# flip-flops with clear, clocked together, one per bit
proc meekap::register_row {args} {
    set cmd meekap::register_row
    set args [lassign $args name]
    meekap::CheckName $cmd $name
    set opts [meekap::ParseOptions $cmd {
        {-bits count 8}
        {-dir path .}
    } $args]
    set bits [dict get $opts -bits]
    meekap::NewCell $name
    set ports [meekap::TileRow $cmd dffr_hv $bits]
    meekap::LabelChannels $ports $bits {CLK CLR}
    return [meekap::SaveCell $name [dict get $opts -dir]]
}

# places count copies of leaf and rings them; returns the leaf's ports as
# {text layer rect} in um with the pitch, for labelling
proc meekap::TileRow {cmd leaf count} {
    variable ring_gap
    lassign [meekap::FixedBox $leaf] x1 y1 x2 y2
    set pitch [expr {$x2 - $x1}]
    for {set i 0} {$i < $count} {incr i} {
        meekap::Place $leaf 0 [expr {$i * $pitch}] 0
    }
    set width [expr {$count * $pitch}]

    set plan [meekap::PlanRing psub [list 0 $y1 $width $y2] $ring_gap]
    meekap::DrawRing $plan

    # ReadPorts gives lambda, and a box of 100 lambda tells its size in um
    box 0 0 100l 100l
    set lambda [expr {[lindex [box values] 2] / 100.0}]
    set ports {}
    foreach port [meekap::ReadPorts $cmd [meekap::CellFile $cmd $leaf .]] {
        lassign $port index text layer rect
        lappend ports [list $text $layer [lmap value $rect {expr {$value * $lambda}}]]
    }

    # the VSS rail joins the ring at both ends of the row
    set rail [meekap::PortBox $cmd $leaf $ports VSS]
    lassign [dict get $plan inner] ix1 iy1 ix2 iy2
    meekap::Paint m1 $ix1 [lindex $rail 1] 0 [lindex $rail 3]
    meekap::Paint m1 $width [lindex $rail 1] $ix2 [lindex $rail 3]
    return [dict create ports $ports pitch $pitch width $width ring_pin [dict get $plan ring_pin]]
}

proc meekap::PortBox {cmd leaf ports text} {
    foreach port $ports {
        if {[lindex $port 0] eq $text} {
            return [lindex $port 2]
        }
    }
    error "$cmd: leaf cell $leaf has no port $text"
}

# labels the rails once along the row, joins each shared port of the
# channels on a line of its own, and labels the other ports of each channel
# with its index in brackets (no index for a row of one)
proc meekap::LabelChannels {row bits shared} {
    variable row_rails
    set pitch [dict get $row pitch]
    set width [dict get $row width]
    foreach port [dict get $row ports] {
        lassign $port text layer rect
        lassign $rect x1 y1 x2 y2
        if {$text in $row_rails} {
            if {$text eq "VSS"} {
                meekap::Pin VSS m1 [dict get $row ring_pin] ground
            } else {
                meekap::Pin $text $layer [list 0 $y1 $width $y2] power
            }
        } elseif {$text in $shared} {
            # a shared port runs on its own Metal4 line, fed from each
            # channel's pad by a Metal3 stub, so that no line of one port
            # crosses the pads of another
            set k [lsearch -exact $shared $text]
            set yc [expr {($y1 + $y2) / 2.0}]
            set yline [expr {$yc - 1.5 - 1.2 * $k}]
            set xc [expr {($x1 + $x2) / 2.0}]
            for {set i 0} {$i < $bits} {incr i} {
                set x [expr {$xc + $i * $pitch}]
                meekap::Paint via2 [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.15}]
                meekap::Paint m3 [expr {$x - 0.3}] [expr {$yline - 0.3}] [expr {$x + 0.3}] [expr {$yc + 0.3}]
                meekap::Paint via3 [expr {$x - 0.15}] [expr {$yline - 0.15}] [expr {$x + 0.15}] [expr {$yline + 0.15}]
            }
            meekap::Pin $text m4 [list [expr {$xc - 0.3}] [expr {$yline - 0.3}] \
                [expr {$xc + ($bits - 1) * $pitch + 0.3}] [expr {$yline + 0.3}]]
        } else {
            for {set i 0} {$i < $bits} {incr i} {
                set offset [expr {$i * $pitch}]
                set label [expr {$bits == 1 ? $text : "$text\[$i\]"}]
                meekap::Pin $label $layer [list [expr {$x1 + $offset}] $y1 [expr {$x2 + $offset}] $y2]
            }
        }
    }
}
