namespace eval meekap::exact {}

# fractions are {numerator denominator} with a positive denominator, in
# lowest terms; Tcl integers do not overflow, so every step stays exact

proc meekap::exact::Gcd {a b} {
    set a [expr {abs($a)}]
    set b [expr {abs($b)}]
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc meekap::exact::Frac {numerator {denominator 1}} {
    if {$denominator == 0} {
        error "meekap: division by zero in exact arithmetic"
    }
    if {$denominator < 0} {
        set numerator [expr {-$numerator}]
        set denominator [expr {-$denominator}]
    }
    set divisor [Gcd $numerator $denominator]
    if {$divisor > 1} {
        set numerator [expr {$numerator / $divisor}]
        set denominator [expr {$denominator / $divisor}]
    }
    return [list $numerator $denominator]
}

proc meekap::exact::Add {x y} {
    lassign $x a b
    lassign $y c d
    return [Frac [expr {$a * $d + $c * $b}] [expr {$b * $d}]]
}

proc meekap::exact::Sub {x y} {
    lassign $y c d
    return [Add $x [list [expr {-$c}] $d]]
}

proc meekap::exact::Mul {x y} {
    lassign $x a b
    lassign $y c d
    return [Frac [expr {$a * $c}] [expr {$b * $d}]]
}

proc meekap::exact::Div {x y} {
    lassign $x a b
    lassign $y c d
    return [Frac [expr {$a * $d}] [expr {$b * $c}]]
}

proc meekap::exact::IsZero {x} {
    return [expr {[lindex $x 0] == 0}]
}

proc meekap::exact::Sign {x} {
    set a [lindex $x 0]
    return [expr {$a > 0 ? 1 : ($a < 0 ? -1 : 0)}]
}

proc meekap::exact::Compare {x y} {
    return [Sign [Sub $x $y]]
}

proc meekap::exact::Text {x} {
    lassign $x a b
    if {$b == 1} {
        return $a
    }
    return $a/$b
}

proc meekap::exact::Double {x} {
    lassign $x a b
    return [expr {double($a) / $b}]
}

proc meekap::exact::Lcm {a b} {
    return [expr {$a / [Gcd $a $b] * $b}]
}

# matrices are lists of rows of fractions

proc meekap::exact::Matrix {rows} {
    set matrix {}
    foreach row $rows {
        set converted {}
        foreach value $row {
            lappend converted [Frac $value]
        }
        lappend matrix $converted
    }
    return $matrix
}

# reduced row echelon form by Gauss-Jordan elimination; returns the
# reduced matrix and the list of pivot columns
proc meekap::exact::Reduce {matrix} {
    set rows [llength $matrix]
    set columns [llength [lindex $matrix 0]]
    set pivots {}
    set r 0
    for {set c 0} {$c < $columns && $r < $rows} {incr c} {
        set found -1
        for {set i $r} {$i < $rows} {incr i} {
            if {![IsZero [lindex $matrix $i $c]]} {
                set found $i
                break
            }
        }
        if {$found < 0} {
            continue
        }
        set pivot_row [lindex $matrix $found]
        lset matrix $found [lindex $matrix $r]
        set scale [lindex $pivot_row $c]
        set normal {}
        foreach value $pivot_row {
            lappend normal [Div $value $scale]
        }
        lset matrix $r $normal
        for {set i 0} {$i < $rows} {incr i} {
            if {$i == $r} {
                continue
            }
            set factor [lindex $matrix $i $c]
            if {[IsZero $factor]} {
                continue
            }
            set updated {}
            foreach value [lindex $matrix $i] pivot_value $normal {
                lappend updated [Sub $value [Mul $factor $pivot_value]]
            }
            lset matrix $i $updated
        }
        lappend pivots $c
        incr r
    }
    return [list $matrix $pivots]
}

proc meekap::exact::Rank {matrix} {
    return [llength [lindex [Reduce $matrix] 1]]
}

# every solution of A x = b is the returned particular solution plus a
# combination of the null-space basis; an inconsistent system gives {}
proc meekap::exact::SolveAll {matrix rhs} {
    set columns [llength [lindex $matrix 0]]
    set augmented {}
    foreach row $matrix value $rhs {
        lappend augmented [concat $row [list $value]]
    }
    lassign [Reduce $augmented] reduced pivots
    if {$columns in $pivots} {
        return {}
    }
    set particular [lrepeat $columns [Frac 0]]
    foreach c $pivots r [Range [llength $pivots]] {
        lset particular $c [lindex $reduced $r $columns]
    }
    set basis {}
    for {set free 0} {$free < $columns} {incr free} {
        if {$free in $pivots} {
            continue
        }
        set vector [lrepeat $columns [Frac 0]]
        lset vector $free [Frac 1]
        foreach c $pivots r [Range [llength $pivots]] {
            lset vector $c [Sub [Frac 0] [lindex $reduced $r $free]]
        }
        lappend basis $vector
    }
    return [list $particular $basis]
}

proc meekap::exact::Dot {x y} {
    set sum [Frac 0]
    foreach a $x b $y {
        set sum [Add $sum [Mul $a $b]]
    }
    return $sum
}

# the solution of least Euclidean norm: the particular solution less its
# projection on the null space
proc meekap::exact::LeastNorm {particular basis} {
    if {[llength $basis] == 0} {
        return $particular
    }
    set gram {}
    set projections {}
    foreach u $basis {
        set row {}
        foreach v $basis {
            lappend row [Dot $u $v]
        }
        lappend gram $row
        lappend projections [Dot $u $particular]
    }
    set coefficients [lindex [SolveAll $gram $projections] 0]
    set result $particular
    foreach u $basis y $coefficients {
        set shifted {}
        foreach value $result component $u {
            lappend shifted [Sub $value [Mul $y $component]]
        }
        set result $shifted
    }
    return $result
}

proc meekap::exact::Range {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}
