proc meekap::ring {args} {
    variable ring_gap
    set cmd meekap::ring
    set args [lassign $args name]
    meekap::CheckName $cmd $name
    set opts [meekap::ParseOptions $cmd {
        {-around any {}}
        {-kind {psub nwell} {}}
        {-net any auto}
        {-dir path .}
    } $args]
    set cell [dict get $opts -around]
    set kind [dict get $opts -kind]
    set net [dict get $opts -net]
    if {$net eq "auto"} {
        set net [dict get {psub VSS nwell VIN} $kind]
    }
    set dir [dict get $opts -dir]

    if {$cell eq $name} {
        error "$cmd: -around names the new cell $name itself; ring another cell, or give the ring cell a name of its own"
    }
    foreach {option value} [list -around $cell -net $net] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
            error "$cmd: $option \"$value\" must start with a letter and hold only letters, digits and underscores"
        }
    }
    set file [meekap::CellFile $cmd $cell $dir]
    set extent [meekap::CellExtent $cmd $cell $file]
    if {$file eq "" || $cell in [cellname list modified]} {
        error "$cmd: cell $cell is loaded but not saved; save it first, because the ring cell refers to its .mag file"
    }
    if {$name in [meekap::Descendants $cell]} {
        error "$cmd: $cell holds a use of $name, so $name cannot hold $cell; give the ring cell a name that $cell does not use"
    }
    set ports [meekap::ReadPorts $cmd $file]
    set names [lsort -unique [lmap port $ports {lindex $port 1}]]
    if {$net in $names} {
        error "$cmd: $cell already has a port named $net; give -net a name that is none of its ports ([join $names {, }])"
    }

    meekap::NewCell $name
    meekap::Place $cell 0 0 0
    set plan [meekap::PlanRing $kind $extent $ring_gap]
    meekap::DrawRing $plan

    # signoff wants every port labelled in the top cell, so the guarded
    # cell's ports are painted and labelled again here
    foreach port $ports {
        lassign $port index text layer rect use class
        box {*}[lmap value $rect {format %.4fl $value}]
        if {$layer ne "space"} {
            paint $layer
        }
        label $text c $layer
        port make $index
        if {$use ne ""} {
            port $text use $use
        }
        if {$class ne ""} {
            port $text class $class
        }
    }
    meekap::Pin $net m1 [dict get $plan ring_pin] [dict get {psub ground nwell power} $kind]
    return [meekap::SaveCell $name $dir]
}

# the .mag file of the layout Magic uses for the cell, or nothing for a
# cell that was made in memory and never saved; a cell that is not loaded
# is looked for in dir and then on the search path
proc meekap::CellFile {cmd cell dir} {
    if {[cellname list exists $cell] ne "0"} {
        set file [cellname list filepath $cell]
        if {$file eq "default"} {
            return ""
        }
        if {[file extension $file] ne ".mag"} {
            append file .mag
        }
        # a cell that Magic failed to read stays listed with its file name
        if {[file exists $file]} {
            return $file
        }
    }
    foreach folder [concat [list $dir] [path search]] {
        set file [file join $folder $cell.mag]
        if {[file exists $file]} {
            return $file
        }
    }
    error "$cmd: cell $cell does not exist; it is not loaded and there is no $cell.mag in $dir or on Magic's search path ([path search])"
}

proc meekap::Descendants {cell} {
    if {[cellname list exists $cell] eq "0"} {
        return {}
    }
    set found {}
    foreach child [cellname list children $cell] {
        lappend found $child {*}[meekap::Descendants $child]
    }
    return [lsort -unique $found]
}

# the bounding box of the cell in um, which must hold paint or uses
proc meekap::CellExtent {cmd cell file} {
    set current [cellname list self]
    if {[cellname list exists $cell] ne "0"} {
        load $cell
    } else {
        load [file rootname $file]
    }
    select top cell
    set extent [box values]
    select clear
    select area
    lassign [what -list] paint labels uses
    select clear
    if {$current ne "" && $current ne "(UNNAMED)" && $current ne $cell} {
        load $current
    }
    if {$paint eq "" && $uses eq ""} {
        error "$cmd: cell $cell is empty, so there is no layout to ring; ring a cell that holds paint or cell uses"
    }
    return $extent
}

# the port labels of a saved cell as {index text layer rect use class},
# the rectangle in lambda and the list in port order
proc meekap::ReadPorts {cmd file} {
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set scale 1.0
    set label {}
    set ports {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        ::switch -- [lindex $fields 0] {
            magscale {
                lassign $fields keyword numerator denominator
                if {![string is integer -strict $numerator] || ![string is integer -strict $denominator]
                        || $numerator < 1 || $denominator < 1} {
                    error "$cmd: $file has the unreadable scale line \"$line\""
                }
                set scale [expr {double($numerator) / $denominator}]
            }
            rlabel - flabel {
                if {[lindex $fields 2] eq "s"} {
                    set fields [lreplace $fields 2 2]
                }
                set rect [lrange $fields 2 5]
                if {[llength $fields] < 8 || [llength [lsearch -all -regexp $rect {^-?[0-9]+$}]] != 4} {
                    error "$cmd: $file has the unreadable label line \"$line\""
                }
                set label [list [lindex $fields end] [lindex $fields 1] \
                    [lmap value $rect {expr {$value * $scale}}]]
            }
            port {
                lassign $fields keyword index directions use class
                if {$label eq ""} {
                    error "$cmd: $file has a port line that follows no label: \"$line\""
                }
                if {![string is integer -strict $index]} {
                    error "$cmd: $file has the unreadable port line \"$line\""
                }
                lappend ports [list $index {*}$label $use $class]
                set label {}
            }
            default {
                set label {}
            }
        }
    }
    return [lsort -integer -index 0 $ports]
}
