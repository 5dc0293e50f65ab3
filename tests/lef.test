# ------------------------------------------------------------------
# lef.test   Via1 and Via2 cuts in each cell's LEF
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work  [file join $root build tests lef]
file delete -force $work
file mkdir $work

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    set env(PYTHON_EXE) python3
}
set python $env(PYTHON_EXE)
set kit    [file join $env(PDK_ROOT) ihp-sg13g2]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The case text with one occurrence of from replaced
proc variant {text from to} {
    set at [string first $from $text]
    if {$at < 0} {
        error "variant: '$from' is not in the case"
    }
    return [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

# Runs the merger; returns its exit code, its messages and whether it
# left an output file.
proc merge {cell gds lef} {
    global root python work
    set output [file join $work $cell.out.lef]
    file delete -force $output
    set status [catch {
        exec {*}$python [file join $root scripts lef_cuts.py] --cell $cell \
            --gds $gds --lef $lef --output $output 2>@1
    } message options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $message {} message
    }
    return [list $code [string trim $message] [file exists $output]]
}

proc merged {cell} {
    global work
    return [read_file [file join $work $cell.out.lef]]
}

# Via1 RECTs of each PORT, as pin and corners
proc port_cuts {text} {
    set found {}
    set pin ""
    set layer ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            PIN   { set pin [lindex $words 1] }
            OBS   { set pin OBS }
            LAYER { set layer [lindex $words 1] }
            RECT  {
                if {$layer eq "Via1"} {
                    lappend found $pin [lrange $words 1 4]
                }
            }
        }
    }
    return $found
}

# The LEF with every Via1 and Via2 layer taken out, and an OBS that held
# nothing else
proc without_cuts {text} {
    set kept {}
    set skipping 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "LAYER"} {
            set skipping [expr {[lindex $words 1] in {Via1 Via2}}]
        } elseif {[lindex $words 0] ne "RECT"} {
            set skipping 0
        }
        if {!$skipping} {
            lappend kept $line
        }
    }
    set text [join $kept \n]
    regsub -all {\n  OBS\n  END\n} $text \n text
    return $text
}

# ------------------------------------------------------------------
# Small cells
# ------------------------------------------------------------------
set generated [catch {
    exec {*}$python [file join $cases lef_gds.py] [file join $cases lef_cuts.txt] $work 2>@1
} generator_output]
set gds [file join $work cases.gds]

test lef-cases-written {the small GDS files were written} -body {
    list $generated $generator_output
} -result {0 {}}

test lef-pin-and-obs {a cut under a pin's metal goes to its PORT, any other to OBS} -body {
    list [merge lef_pin $gds [file join $cases lef_pin.lef]] \
        [expr {[merged lef_pin] eq [read_file [file join $cases lef_pin.expected.lef]]}]
} -result {{0 {} 1} 1}

test lef-pin-metal1 {a Via1 under the pin's Metal1 alone goes to its PORT} -body {
    merge lef_pin $gds [file join $cases lef_pin.lef]
    port_cuts [merged lef_pin]
} -result {A {0.405 1.705 0.595 1.895} A {0.405 0.605 0.595 0.795} OBS {1.405 0.905 1.595 1.095}}

test lef-edge {a cut flush inside a pin's edge is the pin's, one touching it outside is OBS} -body {
    list [merge lef_edge $gds [file join $cases lef_edge.lef]] \
        [expr {[merged lef_edge] eq [read_file [file join $cases lef_edge.expected.lef]]}]
} -result {{0 {} 1} 1}

test lef-straddle {a cut 0.001 um across a pin's edge fails} -body {
    merge lef_straddle $gds [file join $cases lef_straddle.lef]
} -result {1 {lef_cuts: Via1 cut at (1.811, 1.005) crosses the edge of pin A's Metal2} 0}

test lef-short {a cut under the metal of two pins fails} -body {
    merge lef_short $gds [file join $cases lef_short.lef]
} -result {1 {lef_cuts: Via1 cut at (0.405, 1.005) joins the metal of pins A and B} 0}

test lef-two-pins {each cut goes to its own pin, whichever pin and cut come first} -body {
    set found {}
    foreach order {ab ba} {
        foreach first {left right} {
            merge lef_two_pins [file join $work two_${first}_first.gds] \
                [file join $cases lef_two_pins_$order.lef]
            lappend found $order $first [port_cuts [merged lef_two_pins]]
        }
    }
    set found
} -result {ab left {A {0.405 1.005 0.595 1.195} B {2.405 1.005 2.595 1.195}}\
 ab right {A {0.405 1.005 0.595 1.195} B {2.405 1.005 2.595 1.195}}\
 ba left {A {2.405 1.005 2.595 1.195} B {0.405 1.005 0.595 1.195}}\
 ba right {A {2.405 1.005 2.595 1.195} B {0.405 1.005 0.595 1.195}}}

test lef-no-cuts {a cell without cuts keeps Magic's LEF unchanged} -body {
    list [merge lef_pin [file join $work no_cuts.gds] [file join $cases lef_pin.lef]] \
        [expr {[merged lef_pin] eq [read_file [file join $cases lef_pin.lef]]}]
} -result {{0 {} 1} 1}

# ------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------
test lef-gds-other-cell {a GDS without the cell fails} -body {
    set path [file join $work other_cell.gds]
    string map [list $path GDS] [merge lef_pin $path [file join $cases lef_pin.lef]]
} -result {1 {lef_cuts: GDS has no cell lef_pin} 0}

test lef-gds-missing {a missing GDS fails} -body {
    set path [file join $work absent.gds]
    string map [list $path GDS] [merge lef_pin $path [file join $cases lef_pin.lef]]
} -result {1 {lef_cuts: no GDS GDS} 0}

test lef-gds-garbled {a file that is no GDS fails} -body {
    set path [write_file [file join $work garbled.gds] "garbage\n"]
    lassign [merge lef_pin $path [file join $cases lef_pin.lef]] code message output
    list $code [string match "lef_cuts: cannot read GDS $path: *" $message] $output
} -result {1 1 0}

test lef-lef-missing {a missing LEF fails} -body {
    set path [file join $work absent.lef]
    string map [list $path LEF] [merge lef_pin $gds $path]
} -result {1 {lef_cuts: cannot read LEF LEF: No such file or directory} 0}

test lef-lef-truncated {a LEF that ends inside its MACRO fails} -body {
    set text [read_file [file join $cases lef_pin.lef]]
    set path [write_file [file join $work truncated.lef] \
                  [string range $text 0 [string first "  END Y" $text]-1]]
    string map [list $path LEF] [merge lef_pin $gds $path]
} -result {1 {lef_cuts: LEF ends inside MACRO lef_pin} 0}

test lef-lef-garbled-rect {a RECT with three numbers fails} -body {
    set text [variant [read_file [file join $cases lef_pin.lef]] \
                  "RECT 0.400 0.500 0.600 2.000 ;" "RECT 0.400 0.500 0.600 ;"]
    set path [write_file [file join $work garbled_rect.lef] $text]
    string map [list $path LEF] [merge lef_pin $gds $path]
} -result {1 {lef_cuts: LEF:20: unexpected 'RECT 0.400 0.500 0.600 ;'} 0}

test lef-lef-off-grid {a RECT off the GDS grid fails} -body {
    set text [variant [read_file [file join $cases lef_pin.lef]] \
                  "RECT 0.400 0.500 0.600 2.000 ;" "RECT 0.400 0.500 0.6005 2.000 ;"]
    set path [write_file [file join $work off_grid.lef] $text]
    string map [list $path LEF] [merge lef_pin $gds $path]
} -result {1 {lef_cuts: LEF:20: 0.6005 is off the 0.001 um grid} 0}

test lef-lef-other-macro {a LEF of another cell fails} -body {
    set path [file join $cases lef_edge.lef]
    string map [list $path LEF] [merge lef_pin $gds $path]
} -result {1 {lef_cuts: LEF:5: MACRO lef_edge, not lef_pin} 0}

test lef-lef-has-cuts {a LEF that already holds Via1 fails} -body {
    set text [variant [read_file [file join $cases lef_pin.lef]] \
                  "      LAYER Metal1 ;\n        RECT 0.400" "      LAYER Via1 ;\n        RECT 0.400"]
    set path [write_file [file join $work has_cuts.lef] $text]
    string map [list $path LEF] [merge lef_pin $gds $path]
} -result {1 {lef_cuts: LEF:19: Magic's LEF already holds Via1} 0}

test lef-lef-unknown-layer {a LEF layer the kit does not have fails} -body {
    set text [variant [read_file [file join $cases lef_pin.lef]] "LAYER Metal3 ;" "LAYER Metal9 ;"]
    set path [write_file [file join $work unknown_layer.lef] $text]
    string map [list $path LEF] [merge lef_pin $gds $path]
} -result {1 {lef_cuts: LEF:38: layer Metal9 is not in the kit} 0}

test lef-no-kit {a kit without its layer map and technology LEF fails} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $work nokit]
} -body {
    lassign [merge lef_pin $gds [file join $cases lef_pin.lef]] code message output
    list $code [string match "lef_cuts: cannot read technology LEF *" $message] $output
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {1 1 0}

# ------------------------------------------------------------------
# Built cell
# ------------------------------------------------------------------
# mav_cbff_1 has Via1 jumpers and no Metal3, so no Via2.
set cell     mav_cbff_1
set lef_path [file join $root build lef $cell.lef]
set gds_path [file join $root build gds $cell.gds]

test lef-real-counts {every cut of the built GDS is a RECT of the built LEF, in its own pin or OBS} -body {
    foreach path [list $lef_path $gds_path] {
        if {![file exists $path]} {
            error "$path is missing: run make (or tclsh mavote.tcl views $cell --layout)"
        }
    }
    set report [exec {*}$python [file join $cases lef_real.py] \
                    [file join $kit libs.tech klayout tech sg13g2.lyt] $gds_path $lef_path $cell 2>@1]
    set counts {}
    set misplaced {}
    foreach line [split $report \n] {
        switch -- [lindex $line 0] {
            cuts      { dict set counts [lindex $line 1] [lrange $line 2 3] }
            misplaced { lappend misplaced $line }
            default   { error "unparsed line '$line'" }
        }
    }
    set equal 1
    dict for {layer pair} $counts {
        if {[lindex $pair 0] != [lindex $pair 1] || [lindex $pair 1] == 0} {
            set equal 0
        }
    }
    list [lsort [dict keys $counts]] $equal $misplaced
} -result {Via1 1 {}}

test lef-real-unchanged {the built LEF is Magic's LEF with only cut layers added} -body {
    if {![file exists $lef_path]} {
        error "$lef_path is missing: run make (or tclsh mavote.tcl views $cell --layout)"
    }
    set magic_lef [file join $work magic $cell.lef]
    file mkdir [file dirname $magic_lef]
    set script [write_file [file join $work magic_lef.tcl] [join [list \
        "drc off" \
        "cd [list [file join $root mag]]" \
        "load $cell" \
        "select top cell" \
        "lef write [list $magic_lef]" \
        "quit -noprompt"] \n]]
    exec -ignorestderr magic -dnull -noconsole \
        -rcfile [file join $kit libs.tech magic ihp-sg13g2.magicrc] $script < /dev/null
    set built [read_file $lef_path]
    list [regexp -all {LAYER Via[12] ;} $built] \
        [expr {[without_cuts $built] eq [read_file $magic_lef]}]
} -match glob -result {[1-9]* 1}

# ------------------------------------------------------------------
# Views command
# ------------------------------------------------------------------
# mavote.tcl runs in a copy of the project so that no test touches build/.
proc scratch_copy {} {
    global root work
    set copy [file join $work copy]
    file delete -force $copy
    file mkdir $copy
    foreach item {mavote.tcl signoff spice mag layout scripts template} {
        if {[file exists [file join $root $item]]} {
            file copy [file join $root $item] [file join $copy $item]
        }
    }
    return $copy
}

proc views {copy} {
    set status [catch {
        exec tclsh [file join $copy mavote.tcl] views mav_cbff_1 --layout 2>@1
    } output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set lines [split [string trim $output] \n]
    return [list $code [lsearch -all -inline -glob $lines magic_views:*] [lindex $lines end]]
}

proc built_views {copy} {
    return [lsort [glob -nocomplain -tails -directory [file join $copy build] gds/* lef/*]]
}

test lef-views-rebuilt {the views command writes the built LEF again, byte for byte} -setup {
    set copy [scratch_copy]
} -body {
    if {![file exists $lef_path]} {
        error "$lef_path is missing: run make (or tclsh mavote.tcl views $cell --layout)"
    }
    list [views $copy] [built_views $copy] \
        [expr {[read_file [file join $copy build lef $cell.lef]] eq [read_file $lef_path]}]
} -result {{0 {} {wrote build/extracted/mav_cbff_1.spice}} {gds/mav_cbff_1.gds lef/mav_cbff_1.lef} 1}

test lef-views-merge-fails {a failed cut merge stops the views command and leaves no view} -setup {
    set copy [scratch_copy]
    set saved $env(PYTHON_EXE)
    set fake [write_file [file join $work fake_python.sh] \
                  "#!/bin/sh\necho 'lef_cuts: planted failure' >&2\nexit 1\n"]
    file attributes $fake -permissions 0755
    set env(PYTHON_EXE) $fake
} -body {
    list [views $copy] [built_views $copy]
} -cleanup {
    set env(PYTHON_EXE) $saved
} -result {{1 {{magic_views: lef_cuts: planted failure}}\
 {mavote: magic (mav_cbff_1) failed (exit 1)}} {}}

cleanupTests
