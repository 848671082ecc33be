namespace eval meekap::exb {
    namespace path ::meekap::exact

    # exb3 has three flying capacitors and plays frames of at most eight steps
    variable most_capacitors 3
    variable most_steps 8
    variable load_options {-iload -rloop -fstep -cfly -cout}

    # VOUT is sampled this many times in every step for the ripple
    variable ripple_points 40
}

proc meekap::exb {args} {
    set cmd meekap::exb
    lassign [meekap::exb::ParseArguments $cmd $args] n k opts
    set fraction $k/[expr {1 << $n}]
    set vin [dict get $opts -vin]

    set codes [meekap::exb::Spawn [meekap::exb::BinaryCode $n $k]]
    set resolution [meekap::exb::Resolution $n $k]
    if {[llength $codes] < $resolution + 1} {
        error "$cmd: $fraction spawned [llength $codes] codes, fewer than the [expr {$resolution + 1}] that its resolution of $resolution needs"
    }
    set used [meekap::exb::UsedCapacitors $codes]

    lassign [meekap::exb::VoltageSystem $codes $used] matrix rhs
    set system [meekap::exb::SolveVoltages $cmd $fraction $matrix $rhs $used]
    set voltages [dict get $system voltages]
    if {[meekap::exact::Compare [dict get $voltages VOUT] [meekap::exact::Frac $k [expr {1 << $n}]]] != 0} {
        error "$cmd: $fraction solves to VOUT = [meekap::exact::Text [dict get $voltages VOUT]] of VIN, not $fraction"
    }
    for {set j 1} {$j <= $n} {incr j} {
        if {![dict exists $voltages C$j]} {
            dict set voltages C$j [meekap::exact::Frac 1 [expr {1 << $j}]]
        }
    }

    set balance [meekap::exb::Weights $cmd $fraction $codes $used]
    set weights [dict get $balance weights]
    set frame [meekap::exb::Frame $cmd $fraction $codes $weights]

    set nodes {}
    set plates {}
    set selects {}
    foreach code $codes {
        lassign [meekap::exb::Nodes $cmd $fraction $code $voltages] code_nodes code_plates
        lappend nodes $code_nodes
        lappend plates $code_plates
        lappend selects [meekap::exb::Selects $code $code_plates]
    }

    set result [dict create n $n k $k fraction $fraction codes $codes used $used]
    dict set result voltages [meekap::exb::TextDict $voltages]
    dict set result weights [lmap w $weights {meekap::exact::Text $w}]
    dict set result least_squares [dict get $balance least_squares]
    dict set result frame [dict get $frame steps]
    dict set result selects $selects
    dict set result nodes [lmap row $nodes {lmap v $row {meekap::exact::Text $v}}]
    dict set result plates $plates
    dict set result changes [dict get $frame changes]
    if {[dict exists $opts -iload]} {
        dict set result steady [meekap::exb::Steady $cmd $result $voltages $opts]
    }

    if {![dict get $opts -quiet]} {
        puts [meekap::exb::Report $result $system $balance $vin]
    }
    return $result
}

# arguments

proc meekap::exb::ParseArguments {cmd arglist} {
    variable most_capacitors
    variable load_options
    if {[llength $arglist] < 2} {
        error "$cmd: usage: meekap::exb N K/2^N ?-vin V? ?-quiet? ?-iload I -rloop R -fstep F -cfly C -cout C ?-tdead T??"
    }
    set arglist [lassign $arglist n fraction]
    if {![regexp {^[1-9][0-9]*$} $n] || $n > $most_capacitors} {
        error "$cmd: N must be 1, 2 or 3, the number of flying capacitors of exb3, not \"$n\""
    }
    set denominator [expr {1 << $n}]
    if {![regexp {^(0|[1-9][0-9]*)/([1-9][0-9]*)$} $fraction -> k given]} {
        error "$cmd: \"$fraction\" is not a fraction K/$denominator such as 1/$denominator"
    }
    if {$given != $denominator} {
        error "$cmd: the denominator of $fraction must be 2^N = $denominator for N = $n"
    }
    if {$k < 1 || $k >= $denominator} {
        error "$cmd: K of $fraction must lie between 1 and [expr {$denominator - 1}] for N = $n"
    }

    set opts [dict create -vin 3.3 -quiet 0 -tdead 0]
    while {[llength $arglist] > 0} {
        set arglist [lassign $arglist option]
        if {$option eq "-quiet"} {
            dict set opts -quiet 1
            continue
        }
        if {$option ni [concat -vin -tdead $load_options]} {
            error "$cmd: unknown option \"$option\"; known options are -vin, -quiet, [join $load_options {, }] and -tdead"
        }
        if {[llength $arglist] == 0} {
            error "$cmd: option $option needs a value"
        }
        set arglist [lassign $arglist value]
        dict set opts $option $value
    }

    set given_load {}
    foreach option $load_options {
        if {[dict exists $opts $option]} {
            lappend given_load $option
        }
    }
    if {[llength $given_load] > 0 && [llength $given_load] < [llength $load_options]} {
        set missing [lmap option $load_options {expr {$option in $given_load ? [continue] : $option}}]
        error "$cmd: the loaded steady state needs [join $load_options {, }]; missing [join $missing {, }]"
    }
    if {[llength $given_load] == 0 && [dict get $opts -tdead] ne "0"} {
        error "$cmd: -tdead needs the load options [join $load_options {, }]"
    }

    dict set opts -vin [Value $cmd -vin [dict get $opts -vin] positive]
    if {[llength $given_load] > 0} {
        dict set opts -iload [Value $cmd -iload [dict get $opts -iload] not_negative]
        dict set opts -fstep [Value $cmd -fstep [dict get $opts -fstep] positive]
        dict set opts -cout [Value $cmd -cout [dict get $opts -cout] positive]
        dict set opts -tdead [Value $cmd -tdead [dict get $opts -tdead] not_negative]
        foreach option {-rloop -cfly} {
            dict set opts $option [lmap value [dict get $opts $option] {Value $cmd $option $value positive}]
            if {[llength [dict get $opts $option]] == 0} {
                error "$cmd: option $option needs a value"
            }
        }
        set step [expr {1.0 / [dict get $opts -fstep]}]
        if {[dict get $opts -tdead] >= $step} {
            error "$cmd: -tdead [dict get $opts -tdead] s is not shorter than one step of [format %.6g $step] s"
        }
        set cfly [dict get $opts -cfly]
        if {[llength $cfly] != 1 && [llength $cfly] != $n} {
            error "$cmd: -cfly needs one value or $n, one for each capacitor, not [llength $cfly]"
        }
    }
    return [list $n $k $opts]
}

# a number with an optional SPICE scale suffix
proc meekap::exb::Value {cmd option text sense} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([+-]?(?:[0-9]+[.]?[0-9]*|[.][0-9]+)(?:e[+-]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> number suffix]} {
        error "$cmd: option $option needs a number with an optional suffix such as 200u, not \"$text\""
    }
    set value [expr {double($number)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    if {$sense eq "positive" && $value <= 0} {
        error "$cmd: option $option must be greater than zero, not $text"
    }
    if {$sense eq "not_negative" && $value < 0} {
        error "$cmd: option $option must not be negative, not $text"
    }
    return $value
}

# codes

proc meekap::exb::BinaryCode {n k} {
    set code 0
    for {set j 1} {$j <= $n} {incr j} {
        lappend code [expr {($k >> ($n - $j)) & 1}]
    }
    return $code
}

# each 1 at position j > 0 becomes -1 while 2^-(j-1) is added, which keeps
# the value; new codes spawn in turn until nothing new appears
proc meekap::exb::Spawn {binary} {
    set codes [list $binary]
    set queue [list $binary]
    while {[llength $queue] > 0} {
        set queue [lassign $queue code]
        for {set j 1} {$j < [llength $code]} {incr j} {
            if {[lindex $code $j] != 1} {
                continue
            }
            set spawned [AddUnit [lreplace $code $j $j -1] [expr {$j - 1}]]
            if {$spawned ne "" && $spawned ni $codes} {
                lappend codes $spawned
                lappend queue $spawned
            }
        }
    }
    return [lsort -command meekap::exb::CompareCodes $codes]
}

# codes are listed in ascending order of their digits, A0 first
proc meekap::exb::CompareCodes {a b} {
    foreach x $a y $b {
        if {$x != $y} {
            return [expr {$x < $y ? -1 : 1}]
        }
    }
    return 0
}

# adds one unit at a position with binary carry; a carry out of A0 leaves
# no code
proc meekap::exb::AddUnit {code position} {
    while {$position >= 0} {
        set digit [expr {[lindex $code $position] + 1}]
        if {$digit <= 1} {
            lset code $position $digit
            return $code
        }
        lset code $position 0
        incr position -1
    }
    return ""
}

proc meekap::exb::Resolution {n k} {
    while {$n > 0 && $k % 2 == 0} {
        set k [expr {$k / 2}]
        incr n -1
    }
    return $n
}

proc meekap::exb::UsedCapacitors {codes} {
    set used {}
    for {set j 1} {$j < [llength [lindex $codes 0]]} {incr j} {
        foreach code $codes {
            if {[lindex $code $j] != 0} {
                lappend used $j
                break
            }
        }
    }
    return $used
}

# linear system of the voltages: A0 VIN + sum Aj Vj = VOUT for every code,
# divided by VIN and written as A X = B over the used capacitors and VOUT
proc meekap::exb::VoltageSystem {codes used} {
    set matrix {}
    set rhs {}
    foreach code $codes {
        set row {}
        foreach j $used {
            lappend row [lindex $code $j]
        }
        lappend row -1
        lappend matrix $row
        lappend rhs [expr {-[lindex $code 0]}]
    }
    return [list $matrix $rhs]
}

proc meekap::exb::SolveVoltages {cmd fraction matrix rhs used} {
    set unknowns [llength [lindex $matrix 0]]
    set exact [Matrix $matrix]
    set augmented {}
    foreach row $matrix value $rhs {
        lappend augmented [concat $row [list $value]]
    }
    set rank [Rank $exact]
    set rank_augmented [Rank [Matrix $augmented]]
    if {$rank != $rank_augmented} {
        error "$cmd: the codes of $fraction give no steady state: rank(A) = $rank but the augmented matrix has rank $rank_augmented"
    }
    if {$rank != $unknowns} {
        error "$cmd: the codes of $fraction leave the voltages open: rank(A) = $rank with $unknowns unknowns"
    }
    lassign [SolveAll $exact [lmap value $rhs {Frac $value}]] solution
    set voltages {}
    foreach j $used value [lrange $solution 0 end-1] {
        dict set voltages C$j $value
    }
    dict set voltages VOUT [lindex $solution end]
    return [dict create matrix $matrix rhs $rhs rank $rank rank_augmented $rank_augmented \
        unknowns $unknowns voltages $voltages]
}

# charge balance: every used capacitor's charge sums to zero over the frame
# and the output charge to one; q of a code is its share of the output charge
proc meekap::exb::Weights {cmd fraction codes used} {
    set matrix {}
    set rhs {}
    foreach j $used {
        lappend matrix [lmap code $codes {lindex $code $j}]
        lappend rhs 0
    }
    lappend matrix [lrepeat [llength $codes] 1]
    lappend rhs 1
    set found [SolveAll [Matrix $matrix] [lmap value $rhs {Frac $value}]]
    if {$found eq ""} {
        error "$cmd: the codes of $fraction cannot balance the charge of every capacitor"
    }
    lassign $found particular basis
    set weights [LeastNorm $particular $basis]
    foreach weight $weights code $codes {
        if {[Sign $weight] < 0} {
            error "$cmd: the least-squares charge weights of $fraction give code {$code} the negative share [Text $weight]"
        }
    }
    set input [Frac 0]
    foreach weight $weights code $codes {
        if {[lindex $code 0] == 1} {
            set input [Add $input $weight]
        }
    }
    return [dict create weights $weights least_squares [expr {[llength $basis] > 0}] \
        free [llength $basis] input $input]
}

# frame

proc meekap::exb::Frame {cmd fraction codes weights} {
    variable most_steps
    set length 1
    foreach weight $weights {
        set length [Lcm $length [lindex $weight 1]]
    }
    if {$length > $most_steps} {
        error "$cmd: the weights of $fraction need a frame of $length steps, more than $most_steps"
    }
    set counts {}
    foreach weight $weights {
        lappend counts [expr {[lindex $weight 0] * $length / [lindex $weight 1]}]
    }

    # every arrangement is searched; rotations score alike, so the frame
    # starts with the first code that has steps
    set first [lsearch -exact -not $counts 0]
    lset counts $first [expr {[lindex $counts $first] - 1}]
    variable search [dict create best {} score {} codes $codes]
    Arrange [list $first] $counts [expr {$length - 1}]
    set steps [dict get $search best]

    set changes {}
    for {set j 1} {$j < [llength [lindex $codes 0]]} {incr j} {
        set digits [lmap step $steps {lindex $codes $step $j}]
        lappend changes [list [DirectionChanges $digits] [MostChanges $digits]]
    }
    return [dict create steps $steps changes $changes]
}

proc meekap::exb::Arrange {prefix counts left} {
    variable search
    if {$left == 0} {
        set score [Score [dict get $search codes] $prefix]
        set best [dict get $search score]
        if {$best eq "" || [lindex $score 0] > [lindex $best 0] ||
            ([lindex $score 0] == [lindex $best 0] && [lindex $score 1] < [lindex $best 1])} {
            dict set search score $score
            dict set search best $prefix
        }
        return
    }
    for {set i 0} {$i < [llength $counts]} {incr i} {
        if {[lindex $counts $i] == 0} {
            continue
        }
        lset counts $i [expr {[lindex $counts $i] - 1}]
        Arrange [concat $prefix $i] $counts [expr {$left - 1}]
        lset counts $i [expr {[lindex $counts $i] + 1}]
    }
}

# more direction changes first, then the smaller charge swing; each step
# moves the same charge
proc meekap::exb::Score {codes steps} {
    set changes 0
    set swing 0
    for {set j 1} {$j < [llength [lindex $codes 0]]} {incr j} {
        set digits [lmap step $steps {lindex $codes $step $j}]
        incr changes [DirectionChanges $digits]
        set charge 0
        set low 0
        set high 0
        foreach digit $digits {
            incr charge [expr {-$digit}]
            set low [expr {min($low, $charge)}]
            set high [expr {max($high, $charge)}]
        }
        incr swing [expr {$high - $low}]
    }
    return [list $changes $swing]
}

proc meekap::exb::DirectionChanges {digits} {
    set moves [lsearch -all -inline -exact -not $digits 0]
    set count 0
    set total [llength $moves]
    if {$total < 2} {
        return 0
    }
    for {set i 0} {$i < $total} {incr i} {
        if {[lindex $moves $i] != [lindex $moves [expr {($i + 1) % $total}]]} {
            incr count
        }
    }
    return $count
}

proc meekap::exb::MostChanges {digits} {
    set plus [llength [lsearch -all -exact $digits 1]]
    set minus [llength [lsearch -all -exact $digits -1]]
    return [expr {2 * min($plus, $minus)}]
}

# nodes and plates

# a parked capacitor sits on B while n + Vj stays at or below VIN, else on T
proc meekap::exb::Nodes {cmd fraction code voltages} {
    set zero [Frac 0]
    set one [Frac 1]
    set node [Frac [lindex $code 0]]
    set nodes [list $node]
    set plates {}
    for {set j 1} {$j < [llength $code]} {incr j} {
        set digit [lindex $code $j]
        set v [dict get $voltages C$j]
        if {$digit != 0} {
            set node [Add $node [Mul [Frac $digit] $v]]
            if {[Compare $node $zero] < 0 || [Compare $node $one] > 0} {
                error "$cmd: code {$code} of $fraction puts node n$j at [Text $node] of VIN, outside the rails"
            }
            lappend plates [lindex {-1 +1} [expr {$digit > 0}]]
        } elseif {[Compare [Add $node $v] $one] <= 0} {
            lappend plates B
        } elseif {[Compare [Sub $node $v] $zero] >= 0} {
            lappend plates T
        } else {
            error "$cmd: code {$code} of $fraction has no plate that keeps parked C$j between VSS and VIN (n$j = [Text $node], V$j = [Text $v] of VIN)"
        }
        lappend nodes $node
    }
    return [list $nodes $plates]
}

proc meekap::exb::Selects {code plates} {
    set bits [list [lindex $code 0]]
    foreach plate $plates {
        lappend bits {*}[dict get {+1 {0 1} -1 {1 0} B {0 0} T {1 1}} $plate]
    }
    return $bits
}

proc meekap::exb::TextDict {values} {
    set texts {}
    dict for {name value} $values {
        dict set texts $name [Text $value]
    }
    return $texts
}

# loaded steady state

# the state is the used capacitor voltages, VOUT, the integral of VOUT and
# a constant one, so that each step is one matrix exponential
proc meekap::exb::Steady {cmd result voltages opts} {
    variable ripple_points
    set codes [dict get $result codes]
    set used [dict get $result used]
    set vin [dict get $opts -vin]
    set iload [dict get $opts -iload]
    set step [expr {1.0 / [dict get $opts -fstep]}]
    set tdead [dict get $opts -tdead]
    set cout [dict get $opts -cout]
    set rloop [dict get $opts -rloop]
    if {[llength $rloop] == 1} {
        set rloop [lrepeat [llength $codes] $rloop]
    } elseif {[llength $rloop] != [llength $codes]} {
        error "$cmd: -rloop needs one value or [llength $codes], one for each code of [dict get $result fraction], not [llength $rloop]"
    }
    set cfly [dict get $opts -cfly]
    if {[llength $cfly] == 1} {
        set cfly [lrepeat [dict get $result n] $cfly]
    }

    set u [llength $used]
    set size [expr {$u + 3}]
    set vout $u
    set integral [expr {$u + 1}]
    set constant [expr {$u + 2}]

    set open [Zeros $size]
    lset open $vout $constant [expr {-$iload / $cout}]
    lset open $integral $vout 1.0
    set dead [Expm $open $tdead]

    set maps {}
    set parts {}
    foreach code $codes r $rloop {
        set m $open
        set loop {}
        foreach j $used {
            lappend loop [lindex $code $j]
        }
        # loop current i = (A0 VIN + sum Aj Vj - VOUT) / r
        set current [concat $loop -1.0 0.0 [expr {[lindex $code 0] * $vin}]]
        foreach a $loop index [meekap::exact::Range $u] j $used {
            set c [lindex $cfly [expr {$j - 1}]]
            for {set col 0} {$col < $size} {incr col} {
                lset m $index $col [expr {-$a * [lindex $current $col] / ($c * $r)}]
            }
        }
        for {set col 0} {$col < $size} {incr col} {
            lset m $vout $col [expr {[lindex $m $vout $col] + [lindex $current $col] / ($cout * $r)}]
        }
        lappend maps [MatMul [Expm $m [expr {$step - $tdead}]] $dead]
        lappend parts [Expm $m [expr {($step - $tdead) / $ripple_points}]]
    }

    set frame [Identity $size]
    foreach index [dict get $result frame] {
        set frame [MatMul [lindex $maps $index] $frame]
    }

    # periodic start: x = P x + p over the capacitors and VOUT
    set states [expr {$u + 1}]
    set system {}
    set rhs {}
    for {set i 0} {$i < $states} {incr i} {
        set row {}
        for {set col 0} {$col < $states} {incr col} {
            lappend row [expr {($i == $col ? 1.0 : 0.0) - [lindex $frame $i $col]}]
        }
        lappend system $row
        lappend rhs [lindex $frame $i $constant]
    }
    set start [SolveFloat $cmd $system $rhs]

    set area [lindex $frame $integral $constant]
    foreach value $start col [meekap::exact::Range $states] {
        set area [expr {$area + [lindex $frame $integral $col] * $value}]
    }
    set period [expr {$step * [llength [dict get $result frame]]}]
    set mean [expr {$area / $period}]

    # ripple: VOUT sampled through every step of one frame from the start
    set state [concat $start 0.0 1.0]
    set low [lindex $start end]
    set high $low
    foreach index [dict get $result frame] {
        set state [MatVec $dead $state]
        set low [expr {min($low, [lindex $state $vout])}]
        set part [lindex $parts $index]
        for {set p 0} {$p < $ripple_points} {incr p} {
            set state [MatVec $part $state]
            set low [expr {min($low, [lindex $state $vout])}]
            set high [expr {max($high, [lindex $state $vout])}]
        }
    }

    set starts {}
    foreach j $used value [lrange $start 0 end-1] {
        dict set starts C$j $value
    }
    dict set starts VOUT [lindex $start end]
    set steady [dict create vin $vin iload $iload fstep [dict get $opts -fstep] tdead $tdead \
        start $starts mean_vout $mean ripple [expr {$high - $low}]]
    if {$iload > 0} {
        set ideal [expr {[Double [dict get $voltages VOUT]] * $vin}]
        dict set steady rout [expr {($ideal - $mean) / $iload}]
    }
    return $steady
}

proc meekap::exb::MatVec {m v} {
    return [lmap row $m {
        set sum 0.0
        foreach a $row x $v {
            set sum [expr {$sum + $a * $x}]
        }
        set sum
    }]
}

proc meekap::exb::Zeros {size} {
    return [lrepeat $size [lrepeat $size 0.0]]
}

proc meekap::exb::Identity {size} {
    set m [Zeros $size]
    for {set i 0} {$i < $size} {incr i} {
        lset m $i $i 1.0
    }
    return $m
}

proc meekap::exb::MatMul {a b} {
    set size [llength $a]
    set product {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            for {set k 0} {$k < $size} {incr k} {
                set sum [expr {$sum + [lindex $a $i $k] * [lindex $b $k $j]}]
            }
            lappend row $sum
        }
        lappend product $row
    }
    return $product
}

# exp(m t) by scaling and squaring of a Taylor series
proc meekap::exb::Expm {m t} {
    set size [llength $m]
    set norm 0.0
    foreach row $m {
        set sum 0.0
        foreach value $row {
            set sum [expr {$sum + abs($value)}]
        }
        set norm [expr {max($norm, $sum * $t)}]
    }
    set squarings [expr {$norm > 0.5 ? int(ceil(log($norm / 0.5) / log(2))) : 0}]
    set scale [expr {$t / pow(2, $squarings)}]
    set scaled [lmap row $m {lmap value $row {expr {$value * $scale}}}]
    set result [Identity $size]
    set term [Identity $size]
    for {set order 1} {$order <= 18} {incr order} {
        set term [lmap row [MatMul $term $scaled] {lmap value $row {expr {$value / $order}}}]
        set result [lmap a $result b $term {lmap x $a y $b {expr {$x + $y}}}]
    }
    for {set i 0} {$i < $squarings} {incr i} {
        set result [MatMul $result $result]
    }
    return $result
}

# Gaussian elimination with partial pivoting
proc meekap::exb::SolveFloat {cmd matrix rhs} {
    set size [llength $matrix]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $rhs $i]]
    }
    for {set c 0} {$c < $size} {incr c} {
        set pivot $c
        for {set i $c} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $c]) > abs([lindex $matrix $pivot $c])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $c]) < 1e-12} {
            error "$cmd: the frame has no single loaded steady state"
        }
        set row [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $c]
        lset matrix $c $row
        for {set i [expr {$c + 1}]} {$i < $size} {incr i} {
            set factor [expr {double([lindex $matrix $i $c]) / [lindex $row $c]}]
            lset matrix $i [lmap x [lindex $matrix $i] y $row {expr {$x - $factor * $y}}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {double($sum) / [lindex $matrix $i $i]}]
    }
    return $solution
}

# select bits of every step of the frame of each exb3 ratio, for the
# generated sequencer and frame sources
proc meekap::exb::FrameSelects {cmd} {
    set frames {}
    for {set k 1} {$k <= 7} {incr k} {
        set exb [meekap::exb 3 $k/8 -quiet]
        set frame [dict get $exb frame]
        if {[llength $frame] ni {2 4 8}} {
            error "$cmd: frame of $k/8 has [llength $frame] steps, not 2, 4 or 8"
        }
        set steps {}
        foreach code $frame s [meekap::exact::Range [llength $frame]] {
            set bits [lindex [dict get $exb selects] $code]
            if {[llength $bits] != 7 || ![regexp {^[01]{7}$} [join $bits ""]]} {
                error "$cmd: step $s of $k/8 has select bits \"$bits\", not seven 0/1 values"
            }
            lappend steps $bits
        }
        dict set frames $k $steps
    }
    return $frames
}

# dithering between ratios: the mean output of a host that plays n1 frames
# of the first ratio, then n2 of the second, and so on
proc meekap::exb::dither {pairs} {
    set cmd meekap::exb::dither
    if {[llength $pairs] == 0 || [llength $pairs] % 2 != 0} {
        error "$cmd: needs pairs of a ratio and a frame count, such as {3/8 4 4/8 1}"
    }
    set sum [Frac 0]
    set frames 0
    foreach {fraction count} $pairs {
        if {![regexp {^[1-9][0-9]*$} $count]} {
            error "$cmd: the frame count of $fraction must be a whole number of at least 1, not \"$count\""
        }
        if {![regexp {^[^/]*/([1-9][0-9]*)$} $fraction -> denominator] || [Log2 $denominator] == 0} {
            error "$cmd: \"$fraction\" is not a ratio K/2^N such as 3/8"
        }
        set n [Log2 $denominator]
        set result [meekap::exb $n $fraction -quiet]
        set sum [Add $sum [Mul [FracOf [dict get $result voltages VOUT]] [Frac $count]]]
        incr frames $count
    }
    return [Text [Div $sum [Frac $frames]]]
}

# the N of a denominator 2^N, or 0 when it is no such power
proc meekap::exb::Log2 {denominator} {
    if {![regexp {^[1-9][0-9]*$} $denominator]} {
        return 0
    }
    set n 0
    while {$denominator > 1 && $denominator % 2 == 0} {
        set denominator [expr {$denominator / 2}]
        incr n
    }
    return [expr {$denominator == 1 ? $n : 0}]
}

# report

proc meekap::exb::Report {result system balance vin} {
    set n [dict get $result n]
    set fraction [dict get $result fraction]
    set codes [dict get $result codes]
    set used [dict get $result used]
    set frame [dict get $result frame]
    set lines {}

    lappend lines "meekap::exb $n $fraction: [llength $codes] codes, capacitors [join [lmap j $used {string cat C $j}] { }] used"
    lappend lines ""
    set header [format %-5s code]
    for {set j 0} {$j <= $n} {incr j} {
        append header [format %4s A$j]
    }
    append header [format "  %-7s %5s" weight steps]
    lappend lines $header
    foreach code $codes weight [dict get $result weights] index [meekap::exact::Range [llength $codes]] {
        set line [format %-5s c[expr {$index + 1}]]
        foreach digit $code {
            append line [format %4s $digit]
        }
        append line [format "  %-7s %5d" $weight [llength [lsearch -all -exact $frame $index]]]
        lappend lines $line
    }

    lappend lines ""
    set unknowns [concat [lmap j $used {string cat V $j}] VOUT]
    lappend lines "linear system A X = B over X = [join $unknowns {, }] in units of VIN"
    foreach row [dict get $system matrix] value [dict get $system rhs] {
        lappend lines "  [join [lmap a $row {format %3d $a}] { }]   | [format %3d $value]"
    }
    lappend lines "rank(A) = [dict get $system rank], rank of the augmented matrix = [dict get $system rank_augmented], unknowns = [dict get $system unknowns]"

    lappend lines ""
    lappend lines "capacitor voltages"
    dict for {name value} [dict get $result voltages] {
        set note ""
        if {[string match C* $name] && [string range $name 1 end] ni $used} {
            set note "  (unused; held at its binary weight)"
        }
        lappend lines [format "  %-4s %-5s of VIN = %.4f V%s" $name $value [expr {[Double [FracOf $value]] * $vin}] $note]
    }

    lappend lines ""
    if {[dict get $balance least_squares]} {
        lappend lines "charge weights: the balance leaves [dict get $balance free] free parameter(s), so the least-squares weights are taken"
    } else {
        lappend lines "charge weights: the balance has one solution"
    }
    lappend lines "input charge = [Text [dict get $balance input]] of the output charge"
    lappend lines "frame of [llength $frame] steps: [join [lmap index $frame {string cat c [expr {$index + 1}]}] { }]"
    foreach change [dict get $result changes] j [meekap::exact::Range $n] {
        lassign $change achieved most
        lappend lines "  C[expr {$j + 1}] changes direction $achieved times of the $most that its steps allow"
    }

    lappend lines ""
    set header [format %-5s code]
    for {set j 0} {$j <= $n} {incr j} {
        append header [format %7s n$j]
    }
    for {set j 1} {$j <= $n} {incr j} {
        append header [format %4s C$j]
    }
    append header "   A0"
    for {set j 1} {$j <= $n} {incr j} {
        append header " L$j H$j"
    }
    lappend lines $header
    foreach nodes [dict get $result nodes] plates [dict get $result plates] selects [dict get $result selects] index [meekap::exact::Range [llength $codes]] {
        set line [format %-5s c[expr {$index + 1}]]
        foreach node $nodes {
            append line [format %7s $node]
        }
        foreach plate $plates {
            append line [format %4s $plate]
        }
        append line "  "
        foreach bit $selects {
            append line [format %3s $bit]
        }
        lappend lines $line
    }
    lappend lines "node voltages in units of VIN; +1 and -1 are capacitors in the chain, B and T the plate of a parked capacitor"

    if {[dict exists $result steady]} {
        set steady [dict get $result steady]
        lappend lines ""
        lappend lines [format "loaded steady state at %.4g A, %.4g Hz step, %.4g s dead time, VIN %.4g V" \
            [dict get $steady iload] [dict get $steady fstep] [dict get $steady tdead] [dict get $steady vin]]
        dict for {name value} [dict get $steady start] {
            lappend lines [format "  %-4s %.6f V at the start of the frame" $name $value]
        }
        lappend lines [format "  frame mean of VOUT %.6f V" [dict get $steady mean_vout]]
        if {[dict exists $steady rout]} {
            lappend lines [format "  output resistance %.1f ohm" [dict get $steady rout]]
        }
        lappend lines [format "  ripple of VOUT %.2f mV peak to peak" [expr {[dict get $steady ripple] * 1e3}]]
    }
    return [join $lines \n]
}

proc meekap::exb::FracOf {text} {
    lassign [split $text /] a b
    if {$b eq ""} {
        set b 1
    }
    return [Frac $a $b]
}
