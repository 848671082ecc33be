namespace eval meekap {}

# option parsing shared by the cell commands
#
# spec is a list of {option kind default}; kind is number (greater than
# zero), count (integer of at least one), path, or a list of choices.  A
# default of {} marks a required option.  Kinds list and any are checked
# by the command itself.
proc meekap::ParseOptions {cmd spec arglist} {
    set known {}
    set values {}
    foreach item $spec {
        lassign $item option kind default
        lappend known $option
        if {$default ne ""} {
            dict set values $option $default
        }
    }
    while {[llength $arglist] > 0} {
        set arglist [lassign $arglist option]
        if {$option ni $known} {
            error "$cmd: unknown option \"$option\"; known options are [join $known {, }]"
        }
        if {[llength $arglist] == 0} {
            error "$cmd: option $option needs a value"
        }
        set arglist [lassign $arglist value]
        dict set values $option [meekap::CheckValue $cmd $spec $option $value]
    }
    foreach item $spec {
        set option [lindex $item 0]
        if {![dict exists $values $option]} {
            error "$cmd: option $option is required"
        }
    }
    return $values
}

proc meekap::CheckValue {cmd spec option value} {
    foreach item $spec {
        if {[lindex $item 0] eq $option} {
            set kind [lindex $item 1]
        }
    }
    ::switch -- $kind {
        number {
            if {![regexp {^[+-]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
                error "$cmd: option $option needs a number, not \"$value\""
            }
            if {$value <= 0} {
                error "$cmd: option $option must be greater than zero, not $value"
            }
        }
        count {
            set whole [meekap::Decimal $value]
            if {$whole eq ""} {
                error "$cmd: option $option needs a whole number, not \"$value\""
            }
            if {$whole < 1} {
                error "$cmd: option $option must be at least 1, not $value"
            }
            set value $whole
        }
        path {
            if {$value eq ""} {
                error "$cmd: option $option needs a folder name"
            }
        }
        list - any {}
        default {
            if {$value ni $kind} {
                error "$cmd: option $option must be one of [join $kind {, }], not \"$value\""
            }
        }
    }
    return $value
}

# a whole number in decimal, or "" for anything else; Tcl itself would read
# 010 as octal 8 and 0x10 as 16
proc meekap::Decimal {text} {
    if {![regexp {^[+-]?[0-9]+$} $text]} {
        return ""
    }
    scan $text %d value
    return $value
}

proc meekap::CheckName {cmd name} {
    variable leaf_cells
    if {$name eq "" || [string index $name 0] eq "-"} {
        error "$cmd: the first argument must be the name of the new cell"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$cmd: cell name \"$name\" must start with a letter and hold only letters, digits and underscores"
    }
    if {$name in $leaf_cells} {
        error "$cmd: cell name \"$name\" is a leaf cell of meekap and would overwrite it"
    }
}

# a width must be a whole number of leaf rows of nf fingers
proc meekap::CheckWidth {cmd option width nf unit} {
    set step [expr {$nf * $unit}]
    set ratio [expr {$width / $step}]
    set rows [expr {round($ratio)}]
    if {$rows >= 1 && abs($ratio - $rows) < 1e-6} {
        return $rows
    }
    set below [expr {int(floor($ratio + 1e-6)) * $step}]
    set above [expr {int(ceil($ratio - 1e-6)) * $step}]
    set tiling "$nf fingers of [meekap::Um $unit] um"
    if {$nf == 1} {
        set tiling "one finger of [meekap::Um $unit] um"
    }
    if {$below < $step} {
        error "$cmd: $option [meekap::Um $width] um is not a whole number of rows of $tiling; the least legal width is [meekap::Um $above] um"
    }
    error "$cmd: $option [meekap::Um $width] um is not a whole number of rows of $tiling; the nearest legal widths are [meekap::Um $below] um and [meekap::Um $above] um"
}

proc meekap::Um {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}
