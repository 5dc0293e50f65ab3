# ------------------------------------------------------------------
# library.tcl   cell list and flip-flop storage nets
# ------------------------------------------------------------------

namespace eval library {
    # Pins of each flip-flop, and the nets of each stored state as shares
    # of VDD: the latch (stored), the sense nodes with CLK high (sensed)
    # and with CLK low (precharged)
    variable recipes {
        mav_cbff_1 {
            clock  CLK
            data   D
            output Q
            stored {0 {QN 1 QI 0} 1 {QN 0 QI 1}}
            sensed {0 {SB 1 RB 0} 1 {SB 0 RB 1}}
            precharged {SB 1 RB 1}
        }
    }
}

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
