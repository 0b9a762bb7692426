# Extraction of a flattened copy, and the kit left as it was

package require gossamer

source [file join [file dirname [info script]] helpers.tcl]

set folder [file join [tcltest::temporaryDirectory] extract]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc ext_lines {path keyword} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [llength [regexp -all -inline -line "^$keyword .*\$" $text]]
}

# the PNP array instances the kit's fixed cell, so a plain `extract all` would write beside it
test extract-kit-1 {extracting the PNP array writes nothing under PDK_ROOT} -body {
    set run [file join $folder pnp_array]
    lassign [draw_case tests/cases/pnp_array.dict $run] status output
    if {$status} { error $output }
    set before [gossamer::file_state $::env(PDK_ROOT)]
    set ext [extract_cell $run/mag pnp_array]
    set after [gossamer::file_state $::env(PDK_ROOT)]
    list [gossamer::file_changes $before $after] [ext_lines $ext device] [ext_lines $ext use]
} -result {{} 25 0}

test extract-kit-2 {a folder inside the kit is refused before Magic runs} -body {
    gossamer::extract_flat $folder/pnp_array/mag/pnp_array.mag [file join $::env(PDK_ROOT) nokit_extract]
} -returnCodes error -match glob -result {extract: the folder '*nokit_extract' is inside the kit}

test extract-missing-1 {a missing layout is an error} -body {
    gossamer::extract_flat [file join $folder none.mag] $folder
} -returnCodes error -match glob -result {extract: no layout '*none.mag'}

test extract-garbled-1 {a layout Magic cannot read is an error, not an empty extraction} -body {
    write_file [file join $folder garbled garbled.mag] "magic\ntech sky130A\nthis is not a layout\n"
    gossamer::extract_flat [file join $folder garbled garbled.mag] [file join $folder garbled out]
} -returnCodes error -match glob -result {extract: Magic could not read *garbled.mag*}

test extract-garbled-2 {a file that is no layout at all is an error} -body {
    write_file [file join $folder garbled other.mag] "nothing\n"
    gossamer::extract_flat [file join $folder garbled other.mag] [file join $folder garbled out]
} -returnCodes error -match glob -result {extract: Magic could not read *other.mag*}

# the listing that the two tests above and tests/all.tcl rely on
set tree [file join $folder tree]

test file-changes-1 {an unchanged folder shows no change} -setup {
    file delete -force $tree
    write_file $tree/a/one.mag "one"
} -body {
    gossamer::file_changes [gossamer::file_state $tree] [gossamer::file_state $tree]
} -result {}

test file-changes-2 {a new file in a subfolder is found} -body {
    set before [gossamer::file_state $tree]
    write_file $tree/a/one.ext "extracted"
    gossamer::file_changes $before [gossamer::file_state $tree]
} -result [list "new $tree/a/one.ext"]

test file-changes-3 {a hidden new file is found} -body {
    set before [gossamer::file_state $tree]
    write_file $tree/.hidden "x"
    gossamer::file_changes $before [gossamer::file_state $tree]
} -result [list "new $tree/.hidden"]

test file-changes-4 {a rewritten file of another size is found} -body {
    set before [gossamer::file_state $tree]
    write_file $tree/a/one.mag "one, longer"
    gossamer::file_changes $before [gossamer::file_state $tree]
} -result [list "changed $tree/a/one.mag"]

test file-changes-5 {a removed file is found} -body {
    set before [gossamer::file_state $tree]
    file delete $tree/a/one.ext
    gossamer::file_changes $before [gossamer::file_state $tree]
} -result [list "gone $tree/a/one.ext"]

test file-changes-6 {a missing folder is an error} -body {
    gossamer::file_state [file join $folder no_such_tree]
} -returnCodes error -match glob -result {file state: no folder *no_such_tree*}
