# ------------------------------------------------------------------
# library.tcl   cell list of the sign-off configuration
# ------------------------------------------------------------------

namespace eval library {}

# Cells of [library] cells in CONFIG under ROOT. Errors carry the
# code LIBRARY so that each caller can print them as its own.
proc library::cells {root config} {
    set path [file join $root $config]
    if {![file readable $path]} {
        return -code error -errorcode LIBRARY "cannot read $config"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {\n\s*cells\s*=\s*\[([^\]]*)\]} $text -> body]} {
        return -code error -errorcode LIBRARY "$config has no cells list"
    }
    set cells {}
    foreach {- name} [regexp -all -inline {"([A-Za-z0-9_]+)"} $body] {
        lappend cells $name
    }
    return $cells
}
