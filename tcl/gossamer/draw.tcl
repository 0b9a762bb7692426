# Drawing steps shared by the primitives, in Magic internal units (5 nm)

proc gossamer::internal {um} {
    return [expr {int(round($um / $gossamer::grid))}]
}

proc gossamer::paint_rect {layer x0 y0 x1 y1} {
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    paint $layer
}

# Paints the loop between two nested boxes.
proc gossamer::paint_loop {layer outer inner} {
    lassign $outer ox0 oy0 ox1 oy1
    lassign $inner ix0 iy0 ix1 iy1
    paint_rect $layer $ox0 $oy0 $ox1 $iy0
    paint_rect $layer $ox0 $iy1 $ox1 $oy1
    paint_rect $layer $ox0 $iy0 $ix0 $iy1
    paint_rect $layer $ix1 $iy0 $ox1 $iy1
}

proc gossamer::grow {rect by} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

proc gossamer::port_label {name layer rect index} {
    box values {*}[lmap value $rect {string cat $value i}]
    label $name c $layer
    port $name make $index
}

# Opens a new, empty cell for editing.
proc gossamer::start_cell {cell} {
    if {$cell in [cellname list allcells]} {
        error "cell $cell is already open in this session"
    }
    load $cell
    box values 0 0 0 0
}

# Places one kit cell with its origin at (x, y) and names the instance.
proc gossamer::place {cell name x y} {
    box values ${x}i ${y}i ${x}i ${y}i
    getcell $cell
    identify $name
}

# Sets the edit cell's LEF outline to its drawn box grown to cover the tap
# implant around the ring. Magic paints no implant layer; its GDS output adds
# one outside the tap, so without this the LEF would sit inside the GDS and
# two cells abutted by their LEF outlines could overlap implants.
proc gossamer::set_outline {ring} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    lassign [grow [dict get $ring outer] [internal [rule n/psdm.5b]]] ix0 iy0 ix1 iy1
    set outline [list [expr {min($x0, $ix0)}] [expr {min($y0, $iy0)}] \
        [expr {max($x1, $ix1)}] [expr {max($y1, $iy1)}]]
    property FIXED_BBOX [join [lmap value $outline {string cat $value i}]]
    return $outline
}

# Writes a drawn cell and the unit cells of its groups as .mag files into
# folder/mag, with the primitive's declaration beside them as CELL.drawn
# (which the layout check reads), and its GDS and LEF when asked.
# Magic names a cell after the path it is saved to, so each view is written
# from inside its folder.
proc gossamer::write_cell {cell drawn folder {views {mag gds lef}}} {
    set folder [file normalize $folder]
    set here [pwd]
    foreach view $views {
        file mkdir [file join $folder $view]
    }
    try {
        cd [file join $folder mag]
        foreach group [dict get $drawn groups] {
            if {[dict exists $group unitcell]} {
                load [dict get $group unitcell]
                save [dict get $group unitcell]
            }
        }
        load $cell
        select top cell
        save $cell
        if {"gds" in $views} {
            cd [file join $folder gds]
            gds write $cell
        }
        if {"lef" in $views} {
            cd [file join $folder lef]
            lef write $cell
        }
    } finally {
        cd $here
    }
    set handle [open [file join $folder mag $cell.drawn] w]
    puts $handle $drawn
    close $handle
}
