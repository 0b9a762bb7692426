# Procedures shared by the test files that run Magic

# Draws one case through tcl/build.tcl into its own folder; returns {status output}
proc draw_case {path folder} {
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    file delete -force $folder
    set status [catch {
        exec env GOSSAMER_CASE=$path GOSSAMER_BUILD=$folder \
            magic -dnull -noconsole -rcfile $magicrc tcl/build.tcl 2>@1
    } output]
    return [list $status $output]
}

# Has Magic extract a drawn cell in its folder, after erasing every layer in
# each box of `cuts` (in Magic internal units); returns the .ext file's path.
proc extract_cell {folder cell {cuts {}}} {
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script [file join $folder extract.tcl]
    set handle [open $script w]
    puts $handle "load $cell"
    foreach cut $cuts {
        puts $handle "box values $cut"
        puts $handle "erase *"
    }
    puts $handle "extract all"
    puts $handle "quit -noprompt"
    close $handle
    file delete [file join $folder $cell.ext]
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc extract.tcl 2>@1} output]
    cd $here
    if {$status} {
        error "extract_cell: Magic failed on $cell: $output"
    }
    return [file join $folder $cell.ext]
}
