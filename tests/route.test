# ------------------------------------------------------------------
# route.test   channel model and exact router of the redraw
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work  [file join $root build tests route]
file delete -force $work
file mkdir $work
set python [exec python3 -c {import sys; print(sys.executable)}]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------
proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Exit code and output of the script, stderr included
proc route {args} {
    global root python
    set status [catch {
        exec $python [file join $root scripts layout route.py] {*}$args 2>@1
    } output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code [string trim $output]]
}

# ------------------------------------------------------------------
# Spacing rules, each on both sides of its limit
# ------------------------------------------------------------------
# Columns are 0.255 um apart, Metal1 lanes 0.34 or 0.365 um.
test clash-metal1-column "Metal1 of two nets in neighbouring columns" -body {
    list [route clash m:3:1.31 m:4:1.31] [route clash m:3:1.31 m:5:1.31]
} -result {{0 clash} {0 clear}}

test clash-metal1-level "Metal1 lanes 0.34 um apart" -body {
    route clash m:3:0.97 m:3:1.31
} -result {0 clear}

test clash-via-pad "Via1 pad 0.34 and 0.365 um from a lane" -body {
    list [route clash w:3:1.31 m:4:0.97] [route clash w:3:1.675 m:4:1.31]
} -result {{0 clash} {0 clear}}

test clash-via-pad-contact "Via1 pad on a contact is set towards the rail" -body {
    list [route clash w:3:0.63 m:3:0.97] [route clash w:3:3.08 m:3:2.72]
} -result {{0 clear} {0 clear}}

test clash-landing "pin landing keeps the Via1 pad's distances" -body {
    list [route clash l:3:1.31 m:2:0.97] [route clash l:3:1.675 m:2:1.31]
} -result {{0 clash} {0 clear}}

test clash-poly "poly 0.31 um apart, and closer" -body {
    list [route clash p:3:1.255 p:3:1.565] [route clash p:3:1.255 p:4:1.31]
} -result {{0 clear} {0 clash}}

test clash-poly-contact "poly contact 0.365 and 0.51 um from poly" -body {
    list [route clash v:3:1.675 p:4:1.31] [route clash v:3:1.675 p:4:2.185]
} -result {{0 clash} {0 clear}}

test clash-jumper "Metal2 jumpers in neighbouring columns and levels" -body {
    list [route clash j:3:1.31 j:4:1.31] [route clash j:3:1.31 j:5:1.31] \
         [route clash j:3:0.97 j:3:1.31] [route clash j:3:0.97 j:3:1.675]
} -result {{0 clash} {0 clear} {0 clash} {0 clear}}

test clash-garbled "nodes that are not KIND:COLUMN:LEVEL" -body {
    list [lindex [route clash m:3 m:4:1.31] 0] [lindex [route clash mp:3:1.31 m:4:1.31] 0]
} -result {1 1}

# A jumper closes every Metal2 track whose centre is nearer than
# 0.10 + 0.21 + 0.10 = 0.41 um.
test tracks-reach "tracks closed by a jumper at 0.43 and 0.44 um" -body {
    list [route tracks 0.43] [route tracks 0.44] [route tracks 0.42]
} -result {{0 1} {0 {1 2}} {0 1}}

# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------
set crossing [file join $cases route_crossing.cols]

test solve-jumper "a crossing needs a jumper, so no track budget fails" -body {
    list [route solve $crossing --tracks 0] [lindex [route solve $crossing --tracks 2] 0]
} -result {{2 unroutable} 0}

test solve-result "routes written for each net" -body {
    set out [file join $work crossing.json]
    route solve $crossing --tracks 2 --out $out
    set handle [open $out]
    set text [read $handle]
    close $handle
    list [regexp {"A":} $text] [regexp {"B":} $text] [regexp {"w"} $text]
} -result {1 1 1}

test solve-window "a window past the last column" -body {
    route solve $crossing --first 2 --last 9
} -result {1 {route.py: window 2..9 is outside the 5 columns}}

test solve-missing "a placement that is not there" -body {
    lindex [route solve [file join $work none.cols]] 0
} -result 1

test solve-garbled "a line that is not a column" -body {
    set path [write_file [file join $work garbled.cols] "c A B\ng C C wide .30\nc B A\n"]
    route solve $path
} -match glob -result {1 {route.py: *garbled.cols:2: width 'wide' is not a number}}

test solve-open-gate "a gate with no contact on one side" -body {
    set path [write_file [file join $work open.cols] "c A B\ng C C .30 .30\n"]
    lindex [route solve $path] 0
} -result 1

test solve-no-solver "yices-sat missing from the PATH" -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $work empty]
    set result [route solve $crossing --tracks 2]
    set ::env(PATH) $saved
    set result
} -result {1 {route.py: yices-sat is not on PATH}}

set wide [file join $cases route_crossing_wide.cols]

test solve-margin "nets kept within one column of their ends" -body {
    lindex [route solve $wide --tracks 2 --margin 1] 0
} -result 0

test solve-before "a window continued from the routes left of it" -body {
    set left [file join $work left.json]
    set both [file join $work both.json]
    route solve $wide --first 0 --last 1 --tracks 2 --out $left
    set result [route solve $wide --first 2 --last 6 --tracks 2 --around $left --out $both]
    set handle [open $both]
    set text [read $handle]
    close $handle
    list [lindex $result 0] [regexp {\["m", 0, 0.63\]} $text] [regexp {\["m", 6, 3.08\]} $text]
} -result {0 1 1}

# The exits chosen by the left window can leave the rest unroutable,
# and do here when the window ends at column 3.
test solve-before-stuck "a continuation that the left window's exits block" -body {
    set left [file join $work left3.json]
    route solve $wide --first 0 --last 3 --tracks 2 --out $left
    route solve $wide --first 4 --last 6 --tracks 2 --around $left
} -result {2 unroutable}

test solve-before-garbled "routes left of the window that are not JSON" -body {
    set path [write_file [file join $work garbled.json] "{A: }\n"]
    lindex [route solve $wide --first 4 --last 6 --around $path] 0
} -result 1

test shapes-pins "shapes and a landing for the pin" -body {
    set routes [file join $work wide.json]
    route solve $wide --tracks 2 --out $routes
    set lines [split [lindex [route shapes $wide $routes --pins A] 1] \n]
    list [lindex $lines 0] [llength [lsearch -all $lines {label A metal1 *}]] \
         [expr {[llength [lsearch -all $lines {shape metal1 *}]] > 10}]
} -result {{width 2400 height 3780} 1 1}

test shapes-no-landing "a pin net that has no Metal1" -body {
    route shapes $wide [file join $work wide.json] --pins C
} -result {1 {route.py: pin C has no room for a landing on a Metal2 track}}

# A landing on Metal1 that does not join the pin's net must not be
# drawn, so the landing is chosen again on the net itself.
test shapes-floating-landing "a landing that floats free of its net" -body {
    set routes [file join $work wide.json]
    set handle [open $routes]
    set text [string trim [read $handle]]
    close $handle
    set floating [file join $work floating.json]
    write_file $floating [string map [list {"A": [} {"A": [[["m", 5, 1.675], ["l", 5, 1.675]], }] $text]
    set good [lindex [route shapes $wide $routes --pins A] 1]
    set result [route shapes $wide $floating --pins A]
    list [lindex $result 0] [expr {[lsort [split [lindex $result 1] \n]] eq [lsort [split $good \n]]}]
} -result {0 1}

test tree-unjoined "a terminal that its route does not reach" -body {
    set path [write_file [file join $work unjoined.json] \
        {{"A": [[["m", 0, 0.63], ["m", 0, 0.97]], [["m", 0, 0.97], ["l", 0, 0.97]], [["m", 6, 2.72], ["m", 6, 3.08]]]}}]
    route shapes $wide $path --pins A
} -match glob -result {1 {route.py: route does not join *}}

test shapes-outside "a route node outside the grid" -body {
    set path [write_file [file join $work outside.json] {{"A": [[["m", 9, 0.63], ["m", 10, 0.63]]]}}]
    lindex [route shapes $wide $path --pins A] 0
} -result 1

# The crossing needs one jumper, so improve keeps it and closes no more
# tracks than the route it was given.
test improve-sweep "windows rerouted in turn" -body {
    set routes [file join $work wide.json]
    set out [file join $work wide-better.json]
    set result [route improve $wide $routes --sweep 4 --out $out]
    list [lindex $result 0] [regexp {(\d+) tracks closed before, (\d+) after} [lindex $result 1] -> before after] \
         [expr {$after <= $before}] [file exists $out]
} -result {0 1 1 1}

test improve-random "windows drawn from a fixed seed give one result" -body {
    set routes [file join $work wide.json]
    route improve $wide $routes --random 3 --seed 5 --out [file join $work first.json]
    route improve $wide $routes --random 3 --seed 5 --out [file join $work second.json]
    set texts {}
    foreach name {first second} {
        set handle [open [file join $work $name.json]]
        lappend texts [read $handle]
        close $handle
    }
    expr {[lindex $texts 0] eq [lindex $texts 1]}
} -result 1

test improve-options "both window kinds at once" -body {
    route improve $wide [file join $work wide.json] --sweep 4 --random 3 --out [file join $work x.json]
} -result {1 {route.py: give exactly one of --sweep and --random}}

cleanupTests
