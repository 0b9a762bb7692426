# Placement patterns: one word per row, a letter per unit, D for a dummy

namespace eval gossamer::pattern {
    namespace export parse
}

# Parses a pattern such as "DDDDD DBBBD DBABD DBBBD DDDDD".  Positions are
# {column row} with column 0 on the left and row 0 the first (top) word.
# With border set, every unit on the outside of the array must be a dummy;
# with ends set, every row must start and end with one.  Every letter must
# have the same centroid, in one row as in several.
proc gossamer::pattern::parse {text {border 0} {ends 0}} {
    set rows [regexp -all -inline {\S+} $text]
    if {[llength $rows] == 0} {
        error "pattern is empty"
    }
    set width [string length [lindex $rows 0]]
    set units [dict create]
    set number 0
    foreach row $rows {
        incr number
        if {![regexp {^[A-HD]+$} $row]} {
            error "pattern row $number '$row' holds a letter other than A to H and D"
        }
        if {[string length $row] != $width} {
            error "pattern row $number '$row' has [string length $row] units, but row 1 has $width"
        }
    }
    set height [llength $rows]
    set number 0
    foreach row $rows {
        if {$border} {
            set outside [expr {$number == 0 || $number == $height - 1}]
            if {$outside && ![regexp {^D+$} $row]} {
                error "pattern row [expr {$number + 1}] '$row' is on the border and must be all dummies"
            }
        }
        if {$border || $ends} {
            if {[string index $row 0] ne "D" || [string index $row end] ne "D"} {
                error "pattern row [expr {$number + 1}] '$row' must start and end with a dummy"
            }
        }
        set column 0
        foreach letter [split $row ""] {
            dict lappend units $letter [list $column $number]
            incr column
        }
        incr number
    }

    set letters [lsort [lsearch -all -inline -not [dict keys $units] D]]
    if {[llength $letters] == 0} {
        error "pattern '$text' has no device letters"
    }
    # D is the dummy, so device letters skip it
    set alphabet {A B C E F G H}
    set last [lindex $letters end]
    foreach letter [lrange $alphabet 0 [lsearch $alphabet $last]] {
        if {$letter ni $letters} {
            error "pattern uses $last but not $letter: letters name devices in order from A"
        }
    }

    set counts [dict create]
    set sums [dict create]
    set centroids [dict create]
    foreach letter [dict keys $units] {
        set places [dict get $units $letter]
        set sumx 0
        set sumy 0
        foreach place $places {
            lassign $place x y
            set sumx [expr {$sumx + $x}]
            set sumy [expr {$sumy + $y}]
        }
        set count [llength $places]
        dict set counts $letter $count
        dict set sums $letter [list $sumx $sumy]
        dict set centroids $letter [list [expr {double($sumx) / $count}] [expr {double($sumy) / $count}]]
    }

    # compared as whole-number sums, so that 1/3 against 2/6 is exact
    set first [lindex $letters 0]
    foreach letter [lrange $letters 1 end] {
        foreach axis {0 1} {
            set mine [expr {[lindex [dict get $sums $letter] $axis] * [dict get $counts $first]}]
            set theirs [expr {[lindex [dict get $sums $first] $axis] * [dict get $counts $letter]}]
            if {$mine != $theirs} {
                error "pattern letters do not share one centroid: [centroid_text $first $centroids], [centroid_text $letter $centroids]"
            }
        }
    }
    return [dict create rows $rows columns $width height $height letters $letters \
        units $units counts $counts centroids $centroids]
}

proc gossamer::pattern::centroid_text {letter centroids} {
    lassign [dict get $centroids $letter] x y
    return [format "%s at column %.3g, row %.3g" $letter $x $y]
}

# The first unit (column, row) whose letter differs from the unit opposite it
# through the pattern's centre, or an empty list when the pattern is
# point-symmetric.
proc gossamer::pattern::asymmetric {rows} {
    set height [llength $rows]
    for {set row 0} {$row < $height} {incr row} {
        set word [lindex $rows $row]
        set opposite [string reverse [lindex $rows [expr {$height - 1 - $row}]]]
        for {set column 0} {$column < [string length $word]} {incr column} {
            if {[string index $word $column] ne [string index $opposite $column]} {
                return [list $column $row]
            }
        }
    }
    return {}
}
