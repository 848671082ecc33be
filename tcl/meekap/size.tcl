namespace eval meekap::size {
    namespace path ::meekap::exb

    # every select bit drives a changeover pair, so each switch is named for
    # its bit and for the level of the bit that closes it
    variable roles {
        a0_low  {bit 0 closed 0 node 0 cell sw_n}
        a0_high {bit 0 closed 1 node 0 cell sw_p}
        l1_b    {bit 1 closed 0 node 0 cell tg}
        l1_t    {bit 1 closed 1 node 0 cell tg}
        h1_b    {bit 2 closed 0 node 1 cell tg}
        h1_t    {bit 2 closed 1 node 1 cell tg}
        l2_b    {bit 3 closed 0 node 1 cell tg}
        l2_t    {bit 3 closed 1 node 1 cell tg}
        h2_b    {bit 4 closed 0 node 2 cell tg}
        h2_t    {bit 4 closed 1 node 2 cell tg}
        l3_b    {bit 5 closed 0 node 2 cell tg}
        l3_t    {bit 5 closed 1 node 2 cell tg}
        h3_b    {bit 6 closed 0 node 3 cell tg}
        h3_t    {bit 6 closed 1 node 3 cell tg}
    }

    # switches are widened in halves of their reference width, up to three times it
    variable scale_step 0.5
    variable scale_most 3.0

    # a cell of the size table has at most the four fingers of the reference cells
    variable fingers_most 4

    # the step clock is raised in these steps up to the fastest STEP of the pins
    variable fstep_step 2.5e6
    variable fstep_most 20e6

    # a driver tapered by four adds about a third of the gate charge it delivers
    variable driver_share [expr {1.0 / 3}]

    variable options {
        -fstep 10meg -cfly 100p -cout 200p -vin 3.3 -tdead 1n -iload 200u -ilight 20u
        -rstrap 15 -target 1200 -ripple 80m -ihouse 2u
    }
}

proc meekap::size {args} {
    set cmd meekap::size
    set opts [meekap::size::ParseOptions $cmd $args]
    set table [meekap::size::Table $cmd]
    set corners [dict keys [dict get $table corners]]
    set frames [meekap::size::Frames $cmd]

    set fstep [dict get $opts -fstep]
    set tried {}
    while 1 {
        set scales [meekap::size::Widen $cmd $table $frames $fstep $opts]
        set ripples {}
        foreach corner $corners {
            dict set ripples $corner [meekap::size::Ripple $cmd $table $frames $corner $scales $fstep 3 $opts]
        }
        set ripple_corner [meekap::size::Greatest $ripples]
        set ripple [dict get $ripples $ripple_corner]
        lappend tried [format "%.4g MHz: ripple %.1f mV at %s" [expr {$fstep / 1e6}] [expr {$ripple * 1e3}] $ripple_corner]
        if {$ripple <= [dict get $opts -ripple]} {
            break
        }
        set fstep [expr {$fstep + $meekap::size::fstep_step}]
        if {$fstep > $meekap::size::fstep_most * (1 + 1e-9)} {
            error "$cmd: no step clock up to [format %.4g [expr {$meekap::size::fstep_most / 1e6}]] MHz keeps the code-3 ripple within [format %.4g [expr {[dict get $opts -ripple] * 1e3}]] mV ([join $tried {; }])"
        }
    }

    set result [meekap::size::Figures $cmd $table $frames $scales $fstep $opts]
    dict set result ripple $ripples
    dict set result ripple_corner $ripple_corner
    dict set result tried $tried
    if {![dict get $opts -quiet]} {
        puts [meekap::size::Report $result $opts]
    }
    return $result
}

# options

proc meekap::size::ParseOptions {cmd arglist} {
    variable options
    set opts [dict create -quiet 0]
    foreach {option value} $options {
        dict set opts $option $value
    }
    while {[llength $arglist] > 0} {
        set arglist [lassign $arglist option]
        if {$option eq "-quiet"} {
            dict set opts -quiet 1
            continue
        }
        if {![dict exists $options $option]} {
            error "$cmd: unknown option \"$option\"; known options are [join [dict keys $options] {, }] and -quiet"
        }
        if {[llength $arglist] == 0} {
            error "$cmd: option $option needs a value"
        }
        set arglist [lassign $arglist value]
        dict set opts $option $value
    }
    foreach option [dict keys $options] {
        set sense [expr {$option in {-rstrap -tdead -ihouse} ? "not_negative" : "positive"}]
        dict set opts $option [Value $cmd $option [dict get $opts $option] $sense]
    }
    if {[dict get $opts -tdead] >= 1.0 / [dict get $opts -fstep]} {
        error "$cmd: -tdead [dict get $opts -tdead] s is not shorter than one step of [format %.6g [expr {1.0 / [dict get $opts -fstep]}]] s"
    }
    if {[dict get $opts -fstep] > $meekap::size::fstep_most * (1 + 1e-9)} {
        error "$cmd: -fstep [dict get $opts -fstep] Hz is faster than the fastest STEP of [format %.4g $meekap::size::fstep_most] Hz"
    }
    return $opts
}

# the on-resistance and gate charge table of the reference cells

proc meekap::size::Table {cmd} {
    if {![info exists ::meekap::switch_table]} {
        error "$cmd: the switch table is not loaded; tcl/meekap/switch_table.tcl is missing"
    }
    set table $::meekap::switch_table
    foreach key {reference corners} {
        if {![dict exists $table $key]} {
            error "$cmd: the switch table has no $key"
        }
    }
    dict for {corner values} [dict get $table corners] {
        foreach key {node sw_n sw_p tg qgate} {
            if {![dict exists $values $key]} {
                error "$cmd: corner $corner of the switch table has no $key"
            }
        }
        set count [llength [dict get $values node]]
        foreach cell {sw_n sw_p tg} {
            if {[llength [dict get $values $cell]] != $count} {
                error "$cmd: corner $corner of the switch table has [llength [dict get $values $cell]] values of $cell for $count nodes"
            }
        }
    }
    return $table
}

# on-resistance of a reference cell at a node voltage, interpolated
proc meekap::size::Ron {cmd table corner cell v} {
    set values [dict get $table corners $corner]
    set nodes [dict get $values node]
    set ohms [dict get $values $cell]
    set first [lindex $nodes 0]
    set last [lindex $nodes end]
    if {$v < $first - 1e-9 || $v > $last + 1e-9} {
        error "$cmd: node voltage [format %.4g $v] V lies outside the switch table's $first to $last V"
    }
    for {set i 1} {$i < [llength $nodes] - 1} {incr i} {
        if {$v <= [lindex $nodes $i]} {
            break
        }
    }
    set v0 [lindex $nodes [expr {$i - 1}]]
    set v1 [lindex $nodes $i]
    set r0 [lindex $ohms [expr {$i - 1}]]
    set r1 [lindex $ohms $i]
    return [expr {$r0 + ($r1 - $r0) * ($v - $v0) / ($v1 - $v0)}]
}

# frames of every ratio from meekap::exb

proc meekap::size::Frames {cmd} {
    set frames {}
    for {set k 1} {$k <= 7} {incr k} {
        dict set frames $k [meekap::exb 3 $k/8 -quiet]
    }
    return $frames
}

# switches closed in one code, each with the node voltage it meets as a
# share of VIN
proc meekap::size::Closed {exb index} {
    variable roles
    set bits [lindex [dict get $exb selects] $index]
    set nodes [lindex [dict get $exb nodes] $index]
    set closed {}
    dict for {role info} $roles {
        if {[lindex $bits [dict get $info bit]] == [dict get $info closed]} {
            dict set closed $role [meekap::exact::Double [FracOf [lindex $nodes [dict get $info node]]]]
        }
    }
    return $closed
}

# loop resistance of every code of a ratio
proc meekap::size::Loops {cmd table exb corner scales vin rstrap} {
    variable roles
    set loops {}
    foreach code [dict get $exb codes] index [meekap::exact::Range [llength [dict get $exb codes]]] {
        set r 0.0
        dict for {role share} [Closed $exb $index] {
            set cell [dict get $roles $role cell]
            set ron [Ron $cmd $table $corner $cell [expr {$share * $vin}]]
            set r [expr {$r + $ron / [dict get $scales $role] + $rstrap}]
        }
        lappend loops $r
    }
    return $loops
}

# equivalent resistance of a frame of steps, each {time charge capacitance
# resistance} with the charge per ampere of output current. a step with a
# capacitor in its loop loses charge^2/(2C) coth(t/(2RC)) (Switched
# Capacitors Converters, slides 28 to 45), a step without one R charge^2/t
proc meekap::size::Equivalent {period steps} {
    set energy 0.0
    foreach step $steps {
        lassign $step time charge capacitance resistance
        if {$time <= 0 || $resistance <= 0} {
            error "meekap::size: a step of [format %.4g $time] s through [format %.4g $resistance] ohm cannot conduct; the dead time must be shorter than a step"
        }
        if {$capacitance > 0} {
            set beta [expr {$time / ($resistance * $capacitance)}]
            set coth [expr {1.0 / tanh($beta / 2)}]
            set energy [expr {$energy + $charge * $charge / (2 * $capacitance) * $coth}]
        } else {
            set energy [expr {$energy + $resistance * $charge * $charge / $time}]
        }
    }
    return [expr {$energy / $period}]
}

# Req of one ratio: every step carries its share of the frame's output
# charge through one loop, the closed switches in series with the
# capacitors of the code
proc meekap::size::Req {cmd table exb corner scales fstep opts} {
    set vin [dict get $opts -vin]
    set tdead [dict get $opts -tdead]
    set cfly [dict get $opts -cfly]
    set loops [Loops $cmd $table $exb $corner $scales $vin [dict get $opts -rstrap]]
    set frame [dict get $exb frame]
    set count [llength $frame]
    set steps {}
    foreach index $frame {
        set code [lindex [dict get $exb codes] $index]
        set weight [meekap::exact::Double [FracOf [lindex [dict get $exb weights] $index]]]
        set repeats [llength [lsearch -all -exact $frame $index]]
        set charge [expr {$weight / $repeats * $count / $fstep}]
        set inverse 0.0
        foreach digit [lrange $code 1 end] {
            if {$digit != 0} {
                set inverse [expr {$inverse + 1.0 / $cfly}]
            }
        }
        set capacitance [expr {$inverse > 0 ? 1.0 / $inverse : 0}]
        lappend steps [list [expr {1.0 / $fstep - $tdead}] $charge $capacitance [lindex $loops $index]]
    }
    return [Equivalent [expr {$count / $fstep}] $steps]
}

# gate charge drawn from VIN in one frame: a select that changes t times
# takes both switches of its pair through t/2 on-off cycles
proc meekap::size::FrameCharge {table exb corner scales} {
    variable roles
    set frame [dict get $exb frame]
    set selects [dict get $exb selects]
    set qgate [dict get $table corners $corner qgate]
    set charge 0.0
    for {set bit 0} {$bit < 7} {incr bit} {
        set changes 0
        foreach index $frame next [concat [lrange $frame 1 end] [lindex $frame 0]] {
            if {[lindex $selects $index $bit] != [lindex $selects $next $bit]} {
                incr changes
            }
        }
        dict for {role info} $roles {
            if {[dict get $info bit] == $bit} {
                set q [expr {[dict get $qgate [dict get $info cell]] * [dict get $scales $role]}]
                set charge [expr {$charge + $changes / 2.0 * $q}]
            }
        }
    }
    return $charge
}

proc meekap::size::Efficiency {cmd table exb corner scales fstep req opts} {
    variable driver_share
    set vin [dict get $opts -vin]
    set iload [dict get $opts -iload]
    set ratio [expr {[dict get $exb k] / 8.0}]
    set vout [expr {$vin * $ratio - $iload * $req}]
    set frame_rate [expr {$fstep / [llength [dict get $exb frame]]}]
    set drive [expr {[FrameCharge $table $exb $corner $scales] * (1 + $driver_share) * $frame_rate}]
    set input [expr {$vin * ($iload * $ratio + $drive + [dict get $opts -ihouse])}]
    return [expr {100.0 * $vout * $iload / $input}]
}

# ripple from the loaded steady state of meekap::exb with the loop
# resistance of every code. the strap allowance is left out, because less
# resistance gives more ripple
proc meekap::size::Ripple {cmd table frames corner scales fstep k opts} {
    set exb [dict get $frames $k]
    set loops [Loops $cmd $table $exb $corner $scales [dict get $opts -vin] 0]
    set steady [meekap::exb 3 $k/8 -quiet -vin [dict get $opts -vin] -iload [dict get $opts -iload] \
        -rloop $loops -fstep $fstep -cfly [dict get $opts -cfly] -cout [dict get $opts -cout] \
        -tdead [dict get $opts -tdead]]
    return [dict get $steady steady ripple]
}

# choosing

# the key of the greatest value; the first of equal ones
proc meekap::size::Greatest {values} {
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value > [dict get $values $best]} {
            set best $key
        }
    }
    if {$best eq ""} {
        error "meekap::size: nothing to choose from"
    }
    return $best
}

# the candidate {name gain cost} to widen next: a gain that costs no gate
# charge comes first, then the greatest gain for its cost
proc meekap::size::Pick {candidates} {
    set free {}
    set paid {}
    foreach candidate $candidates {
        lassign $candidate name gain cost
        if {$gain <= 0} {
            continue
        }
        if {$cost <= 0} {
            dict set free $name $gain
        } else {
            dict set paid $name [expr {$gain / $cost}]
        }
    }
    if {[dict size $free] > 0} {
        return [Greatest $free]
    }
    if {[dict size $paid] > 0} {
        return [Greatest $paid]
    }
    return ""
}

# groups that are widened together: the rail pair, the switches of each
# capacitor in the chain, and the closed switches of the capacitors that are
# parked through every step, which cost no gate charge
proc meekap::size::Groups {exb} {
    variable roles
    set closed {}
    set active {}
    foreach index [lsort -unique [dict get $exb frame]] {
        dict for {role share} [Closed $exb $index] {
            dict set closed $role 1
        }
        foreach digit [lrange [lindex [dict get $exb codes] $index] 1 end] j {1 2 3} {
            if {$digit != 0} {
                dict set active $j 1
            }
        }
    }
    set groups {}
    dict for {role info} $roles {
        if {![dict exists $closed $role]} {
            continue
        }
        set bit [dict get $info bit]
        set j [expr {($bit + 1) / 2}]
        if {$bit == 0} {
            dict lappend groups rail $role
        } elseif {[dict exists $active $j]} {
            dict lappend groups c$j $role
        } else {
            dict lappend groups parked $role
        }
    }
    return $groups
}

proc meekap::size::Widen {cmd table frames fstep opts} {
    variable roles
    variable scale_step
    variable scale_most
    set scales {}
    foreach role [dict keys $roles] {
        dict set scales $role 1.0
    }
    set exb [dict get $frames 4]
    set groups [Groups $exb]
    set target [dict get $opts -target]

    while 1 {
        set reqs {}
        foreach corner [dict keys [dict get $table corners]] {
            dict set reqs $corner [Req $cmd $table $exb $corner $scales $fstep $opts]
        }
        set corner [Greatest $reqs]
        set req [dict get $reqs $corner]
        if {$req <= $target} {
            return $scales
        }
        set charge [FrameCharge $table $exb $corner $scales]
        set candidates {}
        dict for {group members} $groups {
            set wider $scales
            set room 1
            foreach role $members {
                set scale [expr {[dict get $scales $role] + $scale_step}]
                if {$scale > $scale_most + 1e-9} {
                    set room 0
                }
                dict set wider $role $scale
            }
            if {!$room} {
                continue
            }
            set gain [expr {$req - [Req $cmd $table $exb $corner $wider $fstep $opts]}]
            set cost [expr {[FrameCharge $table $exb $corner $wider] - $charge}]
            lappend candidates [list $group $gain $cost]
        }
        set group [Pick $candidates]
        if {$group eq ""} {
            error "$cmd: code 4 keeps [format %.0f $req] ohm at $corner with every switch at [format %.3g $scale_most] times its reference width, above the target of [format %.0f $target] ohm"
        }
        foreach role [dict get $groups $group] {
            dict set scales $role [expr {[dict get $scales $role] + $scale_step}]
        }
    }
}

# figures of the chosen size

proc meekap::size::Widths {table scales} {
    variable roles
    set widths {}
    dict for {role info} $roles {
        set cell [dict get $info cell]
        set reference [dict get $table reference $cell]
        set scale [dict get $scales $role]
        set entry [dict create cell $cell scale $scale]
        foreach key {w wn wp} {
            if {[dict exists $reference $key]} {
                dict set entry $key [expr {[dict get $reference $key] * $scale}]
            }
        }
        dict set widths $role $entry
    }
    return $widths
}

proc meekap::size::Figures {cmd table frames scales fstep opts} {
    set result [dict create fstep $fstep scales $scales widths [Widths $table $scales]]
    foreach corner [dict keys [dict get $table corners]] {
        for {set k 1} {$k <= 7} {incr k} {
            set exb [dict get $frames $k]
            set req [Req $cmd $table $exb $corner $scales $fstep $opts]
            dict set result req $corner $k $req
            dict set result ratio_error $corner $k [expr {[dict get $opts -ilight] * $req}]
        }
        set exb [dict get $frames 4]
        dict set result efficiency $corner [Efficiency $cmd $table $exb $corner $scales $fstep \
            [dict get $result req $corner 4] $opts]
    }
    set corner [Greatest [dict map {corner values} [dict get $result req] {dict get $values 4}]]
    dict set result rout_corner $corner
    dict set result rout [dict get $result req $corner 4]
    return $result
}

proc meekap::size::Report {result opts} {
    set corners [dict keys [dict get $result req]]
    set lines {}
    lappend lines [format "meekap::size: step clock %.4g MHz, dead time %.3g ns, flying capacitors %.4g pF, Cout %.4g pF, %.3g ohm strap allowance per switch" \
        [expr {[dict get $result fstep] / 1e6}] [expr {[dict get $opts -tdead] * 1e9}] \
        [expr {[dict get $opts -cfly] * 1e12}] [expr {[dict get $opts -cout] * 1e12}] [dict get $opts -rstrap]]
    lappend lines ""
    lappend lines [format "%-8s %-5s %6s %6s %6s %6s" switch cell scale w wn wp]
    dict for {role entry} [dict get $result widths] {
        set row [format "%-8s %-5s %6.2f" $role [dict get $entry cell] [dict get $entry scale]]
        foreach key {w wn wp} {
            append row [format " %6s" [expr {[dict exists $entry $key] ? [meekap::Um [dict get $entry $key]] : "-"}]]
        }
        lappend lines $row
    }
    lappend lines "widths in um"
    lappend lines ""
    set header [format %-22s "Req (ohm)"]
    foreach corner $corners {
        append header [format %9s $corner]
    }
    lappend lines $header
    for {set k 1} {$k <= 7} {incr k} {
        set row [format %-22s "  code $k"]
        foreach corner $corners {
            append row [format %9.0f [dict get $result req $corner $k]]
        }
        lappend lines $row
    }
    set row [format %-22s [format "ratio error, %.3g uA" [expr {[dict get $opts -ilight] * 1e6}]]]
    foreach corner $corners {
        set errors [dict get $result ratio_error $corner]
        set k [Greatest $errors]
        append row [format %9s [format "%.1f@%d" [expr {[dict get $errors $k] * 1e3}] $k]]
    }
    lappend lines $row
    set row [format %-22s "efficiency, code 4 (%)"]
    foreach corner $corners {
        append row [format %9.1f [dict get $result efficiency $corner]]
    }
    lappend lines $row
    set row [format %-22s "ripple, code 3 (mV)"]
    foreach corner $corners {
        append row [format %9.1f [expr {[dict get $result ripple $corner] * 1e3}]]
    }
    lappend lines $row
    lappend lines ""
    lappend lines [format "output resistance at code 4: %.0f ohm at %s against a target of %.0f ohm" \
        [dict get $result rout] [dict get $result rout_corner] [dict get $opts -target]]
    lappend lines [format "ripple at code 3: %.1f mV at %s against a bound of %.0f mV" \
        [expr {[dict get $result ripple [dict get $result ripple_corner]] * 1e3}] \
        [dict get $result ripple_corner] [expr {[dict get $opts -ripple] * 1e3}]]
    return [join $lines \n]
}

# the two-phase cell: one capacitor charged through r1 for the duty and
# discharged through r2 for the rest of every period
proc meekap::size::cell {args} {
    set cmd meekap::size::cell
    set opts [dict create -duty 0.5 -tdead 0]
    set known {-f -c -r1 -r2 -duty -tdead}
    while {[llength $args] > 0} {
        set args [lassign $args option]
        if {$option ni $known} {
            error "$cmd: unknown option \"$option\"; known options are [join $known {, }]"
        }
        if {[llength $args] == 0} {
            error "$cmd: option $option needs a value"
        }
        set args [lassign $args value]
        dict set opts $option $value
    }
    foreach option {-f -c -r1 -r2} {
        if {![dict exists $opts $option]} {
            error "$cmd: option $option is required"
        }
        dict set opts $option [Value $cmd $option [dict get $opts $option] positive]
    }
    set duty [Value $cmd -duty [dict get $opts -duty] positive]
    set tdead [Value $cmd -tdead [dict get $opts -tdead] not_negative]
    if {$duty >= 1} {
        error "$cmd: -duty must lie between 0 and 1, not $duty"
    }
    set f [dict get $opts -f]
    set c [dict get $opts -c]
    set t1 [expr {$duty / $f - $tdead}]
    set t2 [expr {(1 - $duty) / $f - $tdead}]
    if {$t1 <= 0 || $t2 <= 0} {
        error "$cmd: -tdead $tdead s is not shorter than each phase ([format %.6g [expr {$duty / $f}]] s and [format %.6g [expr {(1 - $duty) / $f}]] s)"
    }
    set charge [expr {1.0 / $f}]
    return [Equivalent $charge [list \
        [list $t1 $charge $c [dict get $opts -r1]] \
        [list $t2 $charge $c [dict get $opts -r2]]]]
}

# resistance curves of the fourteen switches at one corner, with the strap
# allowance, as functions of the node voltage for benches/chain_sized.sp.
# a switch in its off range is written as 1 Mohm, because the deck's open
# switch elements stand for the open path and the solver fails on a
# conductance near 1e-15
proc meekap::size::curves {path corner scales {rstrap 15}} {
    variable roles
    set cmd meekap::size::curves
    set table [Table $cmd]
    if {![dict exists $table corners $corner]} {
        error "$cmd: the switch table has no corner \"$corner\"; it has [join [dict keys [dict get $table corners]] {, }]"
    }
    set rstrap [Value $cmd rstrap $rstrap not_negative]
    set nodes [dict get $table corners $corner node]
    set lines [list "* exb3 switch resistances at $corner from the switch table, written by meekap::size::curves"]
    dict for {role info} $roles {
        if {![dict exists $scales $role]} {
            error "$cmd: no scale for switch $role"
        }
        set scale [Value $cmd $role [dict get $scales $role] positive]
        set points {}
        foreach v $nodes r [dict get $table corners $corner [dict get $info cell]] {
            lappend points $v [format %.6g [expr {min($r / $scale + $rstrap, 1e6)}]]
        }
        lappend lines ".func r_$role\(v) {pwl(v, [join $points {, }])}"
    }
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return $path
}

# the size table that the exb3 schematic and layout read. switches of one
# size share a cell, named for its widths unless it is a reference cell
proc meekap::size::write {path result} {
    variable fingers_most
    set cmd meekap::size::write
    set table [Table $cmd]
    set rows {}
    dict for {role entry} [dict get $result widths] {
        set cell [dict get $entry cell]
        set reference [dict get $table reference $cell]
        set widths [lmap key {w wn wp} {
            expr {[dict exists $entry $key] ? [dict get $entry $key] : [continue]}
        }]
        set nf [Fingers $cmd $widths $fingers_most]
        if {[dict get $entry scale] != 1.0} {
            set cell [join [concat $cell [lmap w $widths {meekap::Um $w}]] _]
        }
        set row [list $role cell $cell type [dict get {sw_n n sw_p p tg tg} [dict get $entry cell]]]
        foreach key {w wn wp} {
            if {[dict exists $entry $key]} {
                lappend row $key [meekap::Um [dict get $entry $key]]
            }
        }
        lappend row nf $nf
        lappend rows $row
    }
    set lines [list \
        "# generated by tcl/generate.tcl from meekap::size and the switch table; edit the generator, not this file" \
        "namespace eval meekap \{" \
        "    variable exb3_fstep [format %.6g [dict get $result fstep]]" \
        "    variable exb3_switches \{"]
    foreach row $rows {
        lappend lines [format "        %-8s {%s}" [lindex $row 0] [lrange $row 1 end]]
    }
    lappend lines "    \}" "\}"
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
    return $path
}

# the most fingers, up to the reference cell's count, that tile every width
# of a cell with whole rows of the finger leaf
proc meekap::size::Fingers {cmd widths most} {
    set unit [dict get $meekap::fingers n unit]
    for {set nf $most} {$nf >= 1} {incr nf -1} {
        set fits 1
        foreach w $widths {
            set rows [expr {$w / ($nf * $unit)}]
            if {abs($rows - round($rows)) > 1e-6 || round($rows) < 1} {
                set fits 0
            }
        }
        if {$fits} {
            return $nf
        }
    }
    error "$cmd: widths [join $widths {, }] um are no whole number of [meekap::Um $unit] um rows"
}

# Req of one ratio at one corner with the switches of the size table
proc meekap::size::req {args} {
    set cmd meekap::size::req
    if {[llength $args] < 2} {
        error "$cmd: usage: meekap::size::req K/8 CORNER ?option value ...?"
    }
    set args [lassign $args fraction corner]
    if {![regexp {^([0-9]+)/8$} $fraction -> k] || $k < 1 || $k > 7} {
        error "$cmd: the ratio must be one of 1/8 to 7/8, not \"$fraction\""
    }
    set k [scan $k %d]
    set table [Table $cmd]
    if {![dict exists $table corners $corner]} {
        error "$cmd: the switch table has no corner \"$corner\"; it has [join [dict keys [dict get $table corners]] {, }]"
    }
    if {![info exists ::meekap::exb3_switches]} {
        error "$cmd: the size table is not loaded; tcl/meekap/exb3_sizes.tcl is missing"
    }
    set opts [ParseOptions $cmd [concat -fstep $::meekap::exb3_fstep $args]]
    set scales [TableScales $cmd $table $::meekap::exb3_switches]
    set exb [meekap::exb 3 $k/8 -quiet]
    return [Req $cmd $table $exb $corner $scales [dict get $opts -fstep] $opts]
}

# width of every switch of the size table over its reference cell's width
proc meekap::size::TableScales {cmd table sizes} {
    variable roles
    set scales {}
    dict for {role info} $roles {
        if {![dict exists $sizes $role]} {
            error "$cmd: the size table has no switch $role"
        }
        set reference [dict get $table reference [dict get $info cell]]
        set key [expr {[dict exists $reference w] ? "w" : "wn"}]
        set scale [expr {double([dict get $sizes $role $key]) / [dict get $reference $key]}]
        if {$key eq "wn"} {
            set other [expr {double([dict get $sizes $role wp]) / [dict get $reference wp]}]
            if {abs($other - $scale) > 1e-9 * $scale} {
                error "$cmd: switch $role keeps wn and wp in another ratio than its reference cell, so its on-resistance cannot be scaled from the table"
            }
        }
        dict set scales $role $scale
    }
    return $scales
}
