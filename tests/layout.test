# ------------------------------------------------------------------
# layout.test   column placement plan and the drawn .mag
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts layout plan.tcl]

set work [file join $root build tests layout]
file delete -force $work
file mkdir $work

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
proc write_file {name text} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# a placement file with no labels unless extra sets them
proc placement {name columns n p {extra {}}} {
    return [write_file $name.tcl [join [list \
        "set cell      $name" \
        "set columns   $columns" \
        "set chains(n) {$n}" \
        "set chains(p) {$p}" \
        "set pins      {}" \
        "set internals {}" \
        $extra] \n]]
}

proc plan_of {args} {
    return [plan::build [placement {*}$args]]
}

proc read_lines {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

proc without_timestamp {lines} {
    return [lsearch -all -inline -not -regexp $lines {^timestamp }]
}

# net -> columns of its contacts and gates, read straight from the chains
proc chain_columns {file} {
    set reader [interp create -safe]
    set handle [open $file]
    interp eval $reader [read $handle]
    close $handle
    set result [dict create]
    foreach row {n p} {
        foreach {start body} [interp eval $reader [list set chains($row)]] {
            set column $start
            for {set i 0} {$i < [llength $body]} {incr column} {
                set kind [lindex $body $i]
                set net [lindex $body [expr {$i + 1}]]
                switch -- $kind {
                    c {
                        incr i 2
                        if {[string is double -strict [lindex $body $i]]} {
                            incr i
                        }
                    }
                    g { incr i 4 }
                    i { incr i 2 }
                }
                if {$kind eq "i"} continue
                if {![dict exists $result $net] || $column ni [dict get $result $net]} {
                    dict lappend result $net $column
                }
            }
        }
    }
    interp delete $reader
    return $result
}

# rows that reach a limit in a few columns
set base_n {3 {c A g B 0.50 MN c VSS}}
set base_p {3 {c VDD g C 0.42 MP c Y}}

# ------------------------------------------------------------------
# Drawn cell
# ------------------------------------------------------------------
test mag-current {mag/mav_cbff_1.mag is what draw_cell.tcl writes now} -body {
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    exec env MAVOTE_CELL=mav_cbff_1 MAVOTE_OUT=$work \
        magic -dnull -noconsole -rcfile $rcfile [file join $root scripts draw_cell.tcl] \
        < /dev/null 2>@1
    set committed [without_timestamp [read_lines [file join $root mag mav_cbff_1.mag]]]
    set fresh [without_timestamp [read_lines [file join $work mav_cbff_1.mag]]]
    list [llength $fresh] [expr {$committed eq $fresh}]
} -match glob -result {[1-9]* 1}

# ------------------------------------------------------------------
# Plan of the 43-column placement of mav_cbff_1
# ------------------------------------------------------------------
set placement_file [file join $root tests cases plan_mav_cbff_1.tcl]
set built [catch {plan::build $placement_file} cell]

test cell-builds {the 43-column plan of mav_cbff_1 builds} -body {
    list $built [expr {$built ? $cell : [dict get $cell cell]}]
} -result {0 mav_cbff_1}

test cell-width {the 43-column plan is 20.64 um wide} -body {
    list [dict get $cell width] [dict get $cell height]
} -result {20640 3780}

test cell-grid {every shape and label lies on the 5 nm grid} -body {
    set off {}
    foreach shape [dict get $cell shapes] {
        foreach value [lrange $shape 1 4] {
            if {$value % 5} {
                lappend off $shape
                break
            }
        }
    }
    foreach label [dict get $cell labels] {
        foreach value [lrange $label 2 5] {
            if {$value % 5} {
                lappend off $label
                break
            }
        }
    }
    list [llength [dict get $cell shapes]] $off
} -match glob -result {[1-9]* {}}

test cell-tracks {every net on two or more columns has a track} -body {
    set routed {}
    dict for {net columns} [chain_columns $placement_file] {
        if {$net ni {VDD VSS} && [llength $columns] > 1} {
            lappend routed $net
        }
    }
    list [lsort $routed] [lsort [dict keys [dict get $cell tracks]]]
} -result [lrepeat 2 {A CBG CLK D DB QI QN RB SB X Y Z}]

test cell-pins {D, CLK and Q each cover a point of the pin grid} -body {
    set found {}
    foreach label [dict get $cell labels] {
        lassign $label text layer x1 y1 x2 y2 port
        if {$text ni {D CLK Q} || !$port} continue
        set x [expr {(($x1 + 479) / 480) * 480}]
        set y [expr {(($y1 + 419) / 420) * 420}]
        if {$layer eq "metal1" && $x <= $x2 && $y <= $y2} {
            lappend found $text
        }
    }
    lsort $found
} -result {CLK D Q}

# ------------------------------------------------------------------
# One step past each limit
# ------------------------------------------------------------------
test split-gate {an n gate of 0.64 um under a different p gate passes} -body {
    dict get [plan_of split_gate 7 {3 {c A g B 0.64 MN c VSS}} $base_p] width
} -result 3360

test split-gate-wide {an n gate of 0.645 um under a different p gate fails} -body {
    plan_of split_gate_wide 7 {3 {c A g B 0.645 MN c VSS}} $base_p
} -returnCodes error -errorCode PLAN \
  -result {plan: n gate at column 4 is 0.645 um wide, more than the poly contact allows}

test contact-held {a contact held to 0.30 um passes} -body {
    dict get [plan_of contact_held 7 {3 {c A 0.30 g B 0.50 MN c VSS}} $base_p] width
} -result 3360

test contact-held-short {a contact held to 0.295 um fails} -body {
    plan_of contact_held_short 7 {3 {c A 0.295 g B 0.50 MN c VSS}} $base_p
} -returnCodes error -errorCode PLAN \
  -result {plan: contact at column 3 is held to 0.295 um, outside 0.30 um and its diffusion}

test p-left {a p chain from column 3 passes} -body {
    dict get [plan_of p_left 7 $base_n {3 {c VDD g C 0.42 MP c Y}}] width
} -result 3360

test chain-gate-start {a chain that starts on a gate fails} -body {
    plan_of chain_gate_start 7 $base_n {2 {g C 0.42 MP c Y}}
} -returnCodes error -errorCode PLAN -result {plan: p row: chain at column 2 starts on a gate}

test p-left-side {a p chain from column 1 fails} -body {
    plan_of p_left_side 7 $base_n {1 {c VDD g C 0.42 MP c Y}}
} -returnCodes error -errorCode PLAN \
  -result {plan: p row: column 1 is too near the side for the pSD clearance}

test p-right {a p device two columns from the right side passes} -body {
    dict get [plan_of p_right 7 $base_n $base_p] width
} -result 3360

test p-right-side {a p device one column from the right side fails} -body {
    plan_of p_right_side 6 $base_n $base_p
} -returnCodes error -errorCode PLAN \
  -result {plan: p row: column 5 is too near the side for the pSD clearance}

test chain-gate-end {a chain that ends on a gate fails} -body {
    plan_of chain_gate_end 7 {3 {c A g B 0.50 MN}} $base_p
} -returnCodes error -errorCode PLAN -result {plan: n row: chain at column 3 ends on a gate}

test gate-odd {a gate on an odd column fails} -body {
    plan_of gate_odd 7 {3 {g B 0.50 MN c A}} $base_p
} -returnCodes error -errorCode PLAN \
  -result {plan: n row: column 3 holds a gate, against the parity}

test start-spelling {a chain start written 03 is column 3} -body {
    plan_of start_spelling 9 {1 {c A g B 0.50 M1 c C} 03 {c C g D 0.50 M2 c E}} $base_p
} -returnCodes error -errorCode PLAN -result {plan: n row: column 3 is used twice}

test column-twice {a column used by two chains fails} -body {
    plan_of column_twice 9 {1 {c A g B 0.50 M1 c C} 3 {c C g D 0.50 M2 c E}} $base_p
} -returnCodes error -errorCode PLAN -result {plan: n row: column 3 is used twice}

test item-unknown {an unknown item kind fails} -body {
    plan_of item_unknown 7 {3 {c A x B 0.50 MN c VSS}} $base_p
} -returnCodes error -errorCode PLAN -result {plan: n row: unknown item 'x' at column 4}

# ------------------------------------------------------------------
# Track search
# ------------------------------------------------------------------
# A and B each fit only the 1.36 um track: the split gate keeps the via
# low and the n contact under the p contact keeps it high.
test tracks-short {two nets that fit only one track have no assignment} -body {
    plan_of tracks_short 9 \
        {3 {c U g A 0.30 M1 c V g B 0.30 M2 c W}} \
        {3 {c A g H 0.30 M3 c B g K 0.30 M4 c VDD}}
} -returnCodes error -errorCode PLAN -result {plan: no track assignment for A B on 7 tracks}

# The VSS contact under A rises to 1.10 um, so A has no track at all.
test tracks-supply {a net whose via would reach the VSS lane has no assignment} -body {
    plan_of tracks_supply 7 {3 {c VSS g A 0.64 M1 c W}} {3 {c A g H 0.30 M2 c VDD}}
} -returnCodes error -errorCode PLAN -result {plan: no track assignment for A on 7 tracks}

test tracks-repeat {a placement that fits gets the same tracks on every run} -setup {
    set path [placement tracks_repeat 13 \
        {3 {c Y g A 0.50 MN1 c VSS g Y 0.50 MN2 c Z} 9 {c VSS g Z 0.50 MN3 c Q}} \
        {3 {c Y g A 0.50 MP1 c VDD g Y 0.50 MP2 c Z} 9 {c VDD g Z 0.50 MP3 c Q}} \
        {set pins {Q}; set internals {A Y Z}}]
    set script [write_file tracks_repeat_run.tcl [format {
        source %s
        puts [dict get [plan::build %s] tracks]
    } [list [file join $root scripts layout plan.tcl]] [list $path]]]
} -body {
    set first [plan::build $path]
    set second [plan::build $path]
    set child [exec [info nameofexecutable] $script]
    list [dict size [dict get $first tracks]] [expr {$first eq $second}] \
        [expr {[dict get $first tracks] eq $child}]
} -result {2 1 1}

# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------
test file-missing {a missing placement file fails} -body {
    plan::build [file join $work absent.tcl]
} -returnCodes error -errorCode PLAN -match glob -result {plan: cannot read *absent.tcl}

test file-syntax {a placement file with a Tcl syntax error fails} -body {
    plan::build [write_file syntax.tcl "set columns \{7\nset cell syntax"]
} -returnCodes error -errorCode PLAN -match glob -result {plan: *syntax.tcl: missing close-brace}

test file-no-columns {a placement file without columns fails} -body {
    plan::build [write_file no_columns.tcl [join [list \
        "set cell      no_columns" \
        "set chains(n) {$base_n}" \
        "set chains(p) {$base_p}" \
        "set pins      {}" \
        "set internals {}"] \n]]
} -returnCodes error -errorCode PLAN -match glob \
  -result {plan: *no_columns.tcl: can't read "columns": no such variable}

test file-columns-word {a placement file whose columns is not a number fails} -body {
    plan_of columns_word seven $base_n $base_p
} -returnCodes error -errorCode PLAN -match glob -result {plan: *}

# ------------------------------------------------------------------
# Lane spacing
# ------------------------------------------------------------------
test lane-space {two lanes 180 nm apart are clear} -body {
    list [plan::column_clear {{A 1000 1200} {B 1380 1600}}] \
         [plan::column_clear {{B 1380 1600} {A 1000 1200}}]
} -result {1 1}

test lane-space-short {two lanes 175 nm apart are not clear} -body {
    list [plan::column_clear {{A 1000 1200} {B 1375 1600}}] \
         [plan::column_clear {{B 1375 1600} {A 1000 1200}}]
} -result {0 0}

test lane-supply {a lane 180 nm above a VSS lane is clear} -body {
    list [plan::column_clear {{VSS -220 1100} {A 1280 2340}}] \
         [plan::column_clear {{A 1280 2340} {VSS -220 1100}}]
} -result {1 1}

test lane-supply-short {a lane 175 nm above a VSS lane is not clear} -body {
    list [plan::column_clear {{VSS -220 1100} {A 1275 2340}}] \
         [plan::column_clear {{A 1275 2340} {VSS -220 1100}}]
} -result {0 0}

test lane-supply-overlap {a lane that overlaps a VSS lane is not clear} -body {
    list [plan::column_clear {{VSS -220 1100} {A 415 2340}}] \
         [plan::column_clear {{A 415 2340} {VSS -220 1100}}]
} -result {0 0}

test lane-same-net {two pieces of one net may overlap} -body {
    list [plan::column_clear {{A 1000 1200} {A 1100 1600}}] \
         [plan::column_clear {{A 1100 1600} {A 1000 1200}}]
} -result {1 1}

# ------------------------------------------------------------------
# Fault patches
# ------------------------------------------------------------------
# tests/faults/make_patches.sh writes them from the committed .mag, so a
# redrawn cell needs the patches written again.
test faults-apply {every fault patch applies to the committed views} -body {
    set copy [file join $root build tests layout patched]
    set failed {}
    foreach patch [lsort [glob [file join $root tests faults *.patch]]] {
        file delete -force $copy
        file mkdir $copy
        file copy [file join $root mag] [file join $root spice] $copy
        if {[catch {exec patch -p1 -s -d $copy -i $patch} message]} {
            lappend failed [file tail $patch]
        }
    }
    set failed
} -result {}

cleanupTests
