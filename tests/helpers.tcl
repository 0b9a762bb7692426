# Procedures shared by the test files that run Magic

# Draws one case through tcl/build.tcl into its own folder; returns {status output}
proc draw_case {path folder} {
    set magicrc [gossamer::magic_rcfile]
    file delete -force $folder
    set status [catch {
        exec env GOSSAMER_CASE=$path GOSSAMER_BUILD=$folder \
            magic -dnull -noconsole -rcfile $magicrc tcl/build.tcl 2>@1
    } output]
    return [list $status $output]
}

# Has Magic extract a flattened copy of a drawn cell in its folder, after
# erasing every layer in each box of `cuts` (in Magic internal units);
# returns the .ext file's path.
proc extract_cell {folder cell {cuts {}}} {
    return [gossamer::extract_flat [file join $folder $cell.mag] $folder $cuts]
}
