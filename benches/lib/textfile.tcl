# Whole-file reader

namespace eval ::textfile {}

# Return the whole text of a file, failing in the name of the caller's script
proc ::textfile::contents {owner path} {
    if {![file exists $path]} {
        error "$owner: no such file: $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}
