# Extraction of a drawn cell, and the file listing that shows it wrote nothing into the kit.
# Magic's `extract all` writes a .ext beside every subcell's .mag, the kit's
# cells under PDK_ROOT included, so the cell is flattened into a copy that
# takes its name and has no subcells, and only that copy is extracted.

namespace eval gossamer {}

proc gossamer::magic_rcfile {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so Magic cannot load the kit"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        error "the kit has no Magic start-up file $rcfile"
    }
    return $rcfile
}

# Extracts the cell of a .mag file into folder, after erasing every layer
# in each box of cuts (Magic internal units). Returns the .ext file's path.
proc gossamer::extract_flat {mag folder {cuts {}}} {
    set rcfile [magic_rcfile]
    set mag [file normalize $mag]
    set folder [file normalize $folder]
    if {![file readable $mag]} {
        error "extract: no layout '$mag'"
    }
    set kit [file normalize $::env(PDK_ROOT)]
    if {$folder eq $kit || [string first $kit/ $folder/] == 0} {
        error "extract: the folder '$folder' is inside the kit"
    }
    set cell [file rootname [file tail $mag]]
    file mkdir $folder
    set ext [file join $folder $cell.ext]
    file delete $ext

    set script [file join $folder extract_$cell.tcl]
    set handle [open $script w]
    puts $handle [list load [file rootname $mag]]
    puts $handle [list flatten ${cell}__flat]
    puts $handle [list load ${cell}__flat]
    puts $handle [list cellname delete $cell]
    puts $handle [list cellname rename ${cell}__flat $cell]
    foreach cut $cuts {
        puts $handle [list box values {*}$cut]
        puts $handle "erase *"
    }
    puts $handle [list cd $folder]
    puts $handle "extract all"
    puts $handle "quit -noprompt"
    close $handle

    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $script 2>@1} output]} {
        error "extract: Magic failed on $cell: $output"
    }
    if {[regexp {format error|Creating new cell} $output]} {
        error "extract: Magic could not read $mag: $output"
    }
    if {![file exists $ext]} {
        error "extract: Magic wrote no $ext: $output"
    }
    return $ext
}

# Size and modification time of every file under root, as a dict by path.
proc gossamer::file_state {root} {
    if {![file isdirectory $root]} {
        error "file state: no folder '$root'"
    }
    set state [dict create]
    set folders [list $root]
    while {[llength $folders] > 0} {
        set folders [lassign $folders folder]
        foreach path [glob -nocomplain -directory $folder * .*] {
            set name [file tail $path]
            if {$name in {. ..}} continue
            if {[file type $path] eq "directory"} {
                lappend folders $path
            } else {
                file lstat $path info
                dict set state $path [list $info(size) $info(mtime)]
            }
        }
    }
    return $state
}

# Files that are new, changed or gone between two file_state listings.
proc gossamer::file_changes {before after} {
    set changes {}
    dict for {path mark} $after {
        if {![dict exists $before $path]} {
            lappend changes "new $path"
        } elseif {[dict get $before $path] ne $mark} {
            lappend changes "changed $path"
        }
    }
    dict for {path mark} $before {
        if {![dict exists $after $path]} {
            lappend changes "gone $path"
        }
    }
    return [lsort $changes]
}
