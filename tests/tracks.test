# ------------------------------------------------------------------
# tracks.test   free Metal2 and Metal3 tracks over each cell
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work  [file join $root build tests tracks]
file delete -force $work
file mkdir $work

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    set env(FLOW_HOME) /opt/orfs/flow
}
set tech        [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set flow_tracks [file join $env(FLOW_HOME) platforms ihp-sg13g2 make_tracks.tcl]
set case_tracks [file join $cases tracks_make_tracks.tcl]
set cell_lef    [file join $cases tracks_cell.lef]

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

# The text with one occurrence of from replaced
proc variant {text from to} {
    set at [string first $from $text]
    if {$at < 0} {
        error "variant: '$from' is not in the text"
    }
    return [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

# Exit code and output of the script, stderr included
proc tracks {args} {
    global root
    set status [catch {
        exec python3 [file join $root scripts free_tracks.py] {*}$args 2>@1
    } output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code [string trim $output]]
}

# Cell, free and inner counts of both layers from each table row
proc counts {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s+Metal2 free\s+(\d+) of\s+(\d+) .*Metal3 free\s+(\d+) of\s+(\d+) } \
                 $line -> cell free2 inner2 free3 inner3]} {
            lappend found $cell $free2 $inner2 $free3 $inner3
        }
    }
    return $found
}

# Free track positions of each layer, from --positions
proc positions {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^  (Metal\d) free at [xy] = (.*)$} $line -> layer places]} {
            lappend found $layer $places
        }
    }
    return $found
}

# ------------------------------------------------------------------
# Counts of the small cell
# ------------------------------------------------------------------
# tracks_make_tracks.tcl puts Metal2 on x = 0.25 + 1.5k and Metal3 on
# y = 1.2k. The kit's technology LEF gives both layers a 0.20 um wire,
# a spacing of 0.21 um, or 0.24 um to a shape wider than 0.39 um over a
# parallel run longer than 1.0 um, and a least enclosure of 0.005 um
# around Via1, Via2 and Via3. The limit is 0.10 + 0.21 = 0.31 um from the
# centre line, 0.34 um for a wide and long shape, and a cut is grown by
# 0.005 um first.
#
# Metal2, cell 13.75 um wide, the track at x = 13.75 on its edge is not
# inner, so 9 inner tracks:
#   0.25   free    OBS Metal2 0.56 at 0.31 exactly; Metal1, Metal3 and
#                  Via3 over it do not count
#   1.75   closed  PIN B Metal2 2.055 at 0.305
#   3.25   closed  PIN B Via1 3.56 at 0.31, grown 3.555 at 0.305
#   4.75   free    OBS Via2 5.065 at 0.315, grown 5.06 at 0.31
#   6.25   closed  OBS Via2 6.155 to 6.345 across it
#   7.75   closed  OBS Metal2 0.4 by 1.2 at 8.085, 0.335 inside 0.34
#   9.25   free    OBS Metal2 0.4 by 1.2 ending 8.91, 0.34 exactly
#   10.75  free    OBS Metal2 0.4 by 0.4 at 11.06, 0.31 (run too short)
#   12.25  free    OBS Metal2 0.2 by 1.2 at 12.56, 0.31 (too narrow)
# free 5 of 9
#
# Metal3, cell 7.2 um high, y = 0 and y = 7.2 on the edges, so 5 inner
# tracks:
#   1.2    closed  OBS Via2 1.105 to 1.295 across it
#   2.4    free    OBS Via2 2.715 grown 2.71 at 0.31; Metal1, Metal2 and
#                  Via1 over it do not count
#   3.6    closed  OBS Metal3 3.905 at 0.305
#   4.8    free    PIN A Metal3 ending 4.49 at 0.31 exactly
#   6.0    closed  OBS Via3 ending 5.69 at 0.31, grown 5.695 at 0.305
# free 2 of 5
test tracks-cell {free tracks of the small cell, counted from its coordinates} -body {
    lassign [tracks --tracks $case_tracks --tech $tech $cell_lef] code output
    list $code [counts $output]
} -result {0 {tracks_cell 5 9 2 5}}

test tracks-cell-positions {the free tracks of the small cell are the ones counted} -body {
    lassign [tracks --tracks $case_tracks --tech $tech --positions $cell_lef] code output
    list $code [positions $output]
} -result {0 {Metal2 {0.25 4.75 9.25 10.75 12.25} Metal3 {2.40 4.80}}}

test tracks-limit-metal2 {a Metal2 shape moved 0.005 um onto the limit closes its track} -body {
    set text [variant [read_file $cell_lef] "RECT 0.560 2.300 0.760 2.500" \
                  "RECT 0.555 2.300 0.755 2.500"]
    set path [write_file [file join $work limit_metal2.lef] $text]
    lassign [tracks --tracks $case_tracks --tech $tech --positions $path] code output
    list $code [positions $output]
} -result {0 {Metal2 {4.75 9.25 10.75 12.25} Metal3 {2.40 4.80}}}

test tracks-limit-metal3 {a Metal3 pin shape moved 0.005 um onto the limit closes its track} -body {
    set text [variant [read_file $cell_lef] "RECT 2.000 4.290 2.500 4.490" \
                  "RECT 2.000 4.295 2.500 4.495"]
    set path [write_file [file join $work limit_metal3.lef] $text]
    lassign [tracks --tracks $case_tracks --tech $tech --positions $path] code output
    list $code [positions $output]
} -result {0 {Metal2 {0.25 4.75 9.25 10.75 12.25} Metal3 2.40}}

test tracks-wire-width {the wire width is read from the technology LEF} -body {
    # A 0.30 um Metal2 wire moves every Metal2 limit out by 0.05 um, which
    # closes the five tracks left free at 0.31 and 0.34 um.
    set text [read_file $tech]
    set at [string first "LAYER Metal2\n" $text]
    set head [string range $text 0 $at-1]
    set tail [variant [string range $text $at end] "WIDTH\t\t0.20 ;" "WIDTH\t\t0.30 ;"]
    set path [write_file [file join $work wide_wire_tech.lef] $head$tail]
    lassign [tracks --tracks $case_tracks --tech $path $cell_lef] code output
    list $code [counts $output]
} -result {0 {tracks_cell 0 9 2 5}}

test tracks-header {the header states the origin and the limit conventions} -body {
    lassign [tracks --tracks $case_tracks --tech $tech $cell_lef] code output
    list $code \
        [string match "*origin (0, 0) lies on the origin of the track grid*" $output] \
        [string match "*a shape at exactly that distance leaves\nit free*" $output] \
        [regexp {\nMetal2  vertical +1\.50 +0\.25 +0\.20  Metal2 Via1 Via2\n} $output] \
        [regexp {\nMetal3  horizontal +1\.20 +0\.00 +0\.20  Metal3 Via2 Via3\n} $output]
} -result {0 1 1 1 1}

# ------------------------------------------------------------------
# Two cells in one file
# ------------------------------------------------------------------
# tracks_a, 3.25 by 2.4: Metal2 at 0.25 and 1.75, the second under an
# OBS Metal2 bar, free 1 of 2. Metal3 at 1.2, free 1 of 1.
# tracks_b, 6.25 by 3.6: Metal2 at 0.25, 1.75, 3.25 and 4.75, free 4 of
# 4. Metal3 at 1.2 and 2.4, the second under an OBS Metal3 bar, free 1
# of 2.
test tracks-two-cells {each cell keeps its own counts, whichever comes first} -body {
    set found {}
    foreach order {ab ba} {
        lassign [tracks --tracks $case_tracks --tech $tech \
                     [file join $cases tracks_two_$order.lef]] code output
        lappend found $order $code [counts $output]
    }
    set found
} -result {ab 0 {tracks_a 1 2 1 1 tracks_b 4 4 1 2} ba 0 {tracks_b 4 4 1 2 tracks_a 1 2 1 1}}

test tracks-select-cell {--cell reports only the named cell} -body {
    lassign [tracks --tracks $case_tracks --tech $tech --cell tracks_b \
                 [file join $cases tracks_two_ab.lef]] code output
    list $code [counts $output]
} -result {0 {tracks_b 4 4 1 2}}

# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------
test tracks-lef-missing {a missing LEF fails} -body {
    set path [file join $work absent.lef]
    string map [list $path LEF] [tracks --tracks $case_tracks --tech $tech $path]
} -result {1 {free_tracks: cannot read LEF LEF: No such file or directory}}

test tracks-rect-three {a RECT with three numbers fails} -body {
    set text [variant [read_file $cell_lef] "RECT 2.055 0.200 2.255 0.400" "RECT 2.055 0.200 2.255"]
    set path [write_file [file join $work rect_three.lef] $text]
    string map [list $path LEF] [tracks --tracks $case_tracks --tech $tech $path]
} -result {1 {free_tracks: LEF:26: RECT '2.055 0.200 2.255' does not hold four numbers}}

test tracks-rect-word {a RECT with a word for a number fails} -body {
    set text [variant [read_file $cell_lef] "RECT 3.560 2.305" "RECT 3.560 2.3O5"]
    set path [write_file [file join $work rect_word.lef] $text]
    string map [list $path LEF] [tracks --tracks $case_tracks --tech $tech $path]
} -result {1 {free_tracks: LEF:28: '2.3O5' is not a number}}

test tracks-polygon {a POLYGON fails, because it is not read} -body {
    set text [variant [read_file $cell_lef] "RECT 12.560 0.300 12.760 1.500 ;" \
                  "POLYGON 12.56 0.3 12.76 0.3 12.76 1.5 12.56 1.5 ;"]
    set path [write_file [file join $work polygon.lef] $text]
    string map [list $path LEF] [tracks --tracks $case_tracks --tech $tech $path]
} -result {1 {free_tracks: LEF:37: unexpected 'POLYGON 12.56 0.3 12.76 0.3 12.76 1.5 12.56 1.5'}}

test tracks-origin {a shifted ORIGIN fails} -body {
    set text [variant [read_file $cell_lef] "ORIGIN 0.000 0.000" "ORIGIN 0.480 0.000"]
    set path [write_file [file join $work origin.lef] $text]
    string map [list $path LEF] [tracks --tracks $case_tracks --tech $tech $path]
} -result {1 {free_tracks: LEF:7: ORIGIN 0.480 0.000 is not handled}}

test tracks-truncated {a LEF that ends inside its MACRO fails} -body {
    set text [read_file $cell_lef]
    set path [write_file [file join $work truncated.lef] \
                  [string range $text 0 [string first "  OBS" $text]-1]]
    string map [list $path LEF] [tracks --tracks $case_tracks --tech $tech $path]
} -result {1 {free_tracks: LEF ends inside MACRO tracks_cell}}

test tracks-no-macro {a LEF without a MACRO fails} -body {
    set path [write_file [file join $work no_macro.lef] "VERSION 5.7 ;\nEND LIBRARY\n"]
    string map [list $path LEF] [tracks --tracks $case_tracks --tech $tech $path]
} -result {1 {free_tracks: LEF holds no MACRO}}

test tracks-unknown-cell {a --cell that no LEF holds fails} -body {
    set path [file join $cases tracks_two_ab.lef]
    string map [list $path LEF] [tracks --tracks $case_tracks --tech $tech --cell tracks_c $path]
} -result {1 {free_tracks: no MACRO tracks_c in LEF}}

test tracks-make-tracks-missing {a missing make_tracks.tcl fails} -body {
    set path [file join $work absent_make_tracks.tcl]
    string map [list $path TRACKS] [tracks --tracks $path --tech $tech $cell_lef]
} -result {1 {free_tracks: cannot read track file TRACKS: No such file or directory}}

test tracks-make-tracks-no-metal2 {a make_tracks.tcl without a Metal2 line fails} -body {
    set text [variant [read_file $case_tracks] \
                  "make_tracks Metal2 -x_offset 0.25 -x_pitch 1.5 -y_offset 0.1 -y_pitch 0.7\n" ""]
    set path [write_file [file join $work no_metal2.tcl] $text]
    string map [list $path TRACKS] [tracks --tracks $path --tech $tech $cell_lef]
} -result {1 {free_tracks: TRACKS has no make_tracks line for Metal2}}

test tracks-make-tracks-no-pitch {a Metal2 line without -x_pitch fails} -body {
    set text [variant [read_file $case_tracks] "-x_pitch 1.5 " ""]
    set path [write_file [file join $work no_pitch.tcl] $text]
    string map [list $path TRACKS] [tracks --tracks $path --tech $tech $cell_lef]
} -result {1 {free_tracks: TRACKS:2: make_tracks Metal2 has no -x_pitch}}

test tracks-tech-missing {a missing technology LEF fails} -body {
    set path [file join $work absent_tech.lef]
    string map [list $path TECH] [tracks --tracks $case_tracks --tech $path $cell_lef]
} -result {1 {free_tracks: cannot read technology LEF TECH: No such file or directory}}

test tracks-tech-no-spacing {a Metal2 layer without a spacing fails} -body {
    set text [read_file $tech]
    set at [string first "LAYER Metal2\n" $text]
    set table [string range $text [string first "  SPACINGTABLE" $text $at] \
                   [string first ";" $text [string first "  SPACINGTABLE" $text $at]]]
    set path [write_file [file join $work no_spacing_tech.lef] [variant $text $table ""]]
    string map [list $path TECH] [tracks --tracks $case_tracks --tech $path $cell_lef]
} -result {1 {free_tracks: TECH LAYER Metal2 has neither SPACING nor SPACINGTABLE}}

# ------------------------------------------------------------------
# Real cells
# ------------------------------------------------------------------
# tracks_mav_cbff_1_43.lef is lef/mav_cbff_1.lef of the 43-site cell
# (20.64 um). On the flow's 0.42 um Metal2 pitch its inner tracks run
# from 0.42 to 20.58, 49 of them, and the Metal2 bars between x = 0.33
# and 19.35 close all but 19.74, 20.16 and 20.58. Its Metal3 bar at
# y = 0.42 to 0.62 closes the track at 0.48 of the 7 on the 0.48 um pitch.
test tracks-mav-cbff-43 {the 43-site mav_cbff_1 on the flow's own tracks} -body {
    lassign [tracks --tracks $flow_tracks --tech $tech --positions \
                 [file join $cases tracks_mav_cbff_1_43.lef]] code output
    list $code [counts $output] [positions $output]
} -result {0 {mav_cbff_1 3 49 6 7} {Metal2 {19.74 20.16 20.58} Metal3 {0.96 1.44 1.92 2.40 2.88 3.36}}}

test tracks-kit {the kit's sg13g2_dfrbp_1 leaves every inner track free} -body {
    lassign [tracks] code output
    list $code [lrange [counts $output] end-4 end]
} -result {0 {sg13g2_dfrbp_1 33 33 7 7}}

# Every cell of lef/ must leave at least 75% of its inner Metal2 tracks
# free.
test tracks-library {every cell of lef/ leaves 75% of its Metal2 tracks free} -body {
    lassign [tracks] code output
    set cells {}
    set short {}
    foreach {cell free2 inner2 free3 inner3} [lrange [counts $output] 0 end-5] {
        lappend cells $cell
        if {4 * $free2 < 3 * $inner2} {
            lappend short "$cell Metal2 free $free2 of $inner2"
        }
    }
    set files [lmap path [lsort [glob -directory [file join $root lef] *.lef]] {
        file rootname [file tail $path]
    }]
    list $code [expr {$cells eq $files}] $short
} -result {0 1 {}}

test tracks-command {tclsh mavote.tcl tracks prints the script's table} -body {
    set direct [tracks --positions]
    set status [catch {exec tclsh [file join $root mavote.tcl] tracks --positions 2>@1} output]
    list $status [expr {[string trim $output] eq [lindex $direct 1]}] [lindex $direct 0]
} -result {0 1 0}

cleanupTests
