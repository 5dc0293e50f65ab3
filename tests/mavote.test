# ------------------------------------------------------------------
# mavote.test   command-line errors of mavote.tcl
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Runs mavote.tcl in a copy of the project so that no test touches build/.
proc scratch_copy {} {
    global root
    set copy [makeDirectory scratch]
    file delete -force $copy
    file mkdir $copy
    foreach item {mavote.tcl signoff spice mag layout scripts template} {
        if {[file exists $root/$item]} {
            file copy $root/$item $copy/$item
        }
    }
    return $copy
}

proc mavote {copy args} {
    set status [catch {exec tclsh $copy/mavote.tcl {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code [string trim $output]]
}

test unknown-command {an unknown command fails and names it} -setup {
    set copy [scratch_copy]
} -body {
    mavote $copy frobnicate
} -result {1 {mavote: unknown command 'frobnicate' (draw, views, check, char, verilog)}}

test unknown-cell {an unknown cell fails and names it} -setup {
    set copy [scratch_copy]
} -body {
    lindex [mavote $copy views nocell --layout] 0
} -result 1

test unknown-cell-message {the message names the unknown cell} -setup {
    set copy [scratch_copy]
} -body {
    string match "*unknown cell 'nocell'*" [lindex [mavote $copy views nocell] 1]
} -result 1

test missing-mag {a missing .mag fails and leaves no partial view} -setup {
    set copy [scratch_copy]
    file delete $copy/mag/mav_cbff_1.mag
} -body {
    list {*}[mavote $copy views mav_cbff_1 --layout] \
        [file exists $copy/build/gds/mav_cbff_1.gds] \
        [file exists $copy/build/lef/mav_cbff_1.lef]
} -result {1 {mavote: mav_cbff_1: missing mag/mav_cbff_1.mag} 0 0}

test missing-schematic {a missing schematic fails and names it} -setup {
    set copy [scratch_copy]
    file delete $copy/spice/mav_cbff_1.spice
} -body {
    mavote $copy views mav_cbff_1 --layout
} -result {1 {mavote: mav_cbff_1: missing spice/mav_cbff_1.spice}}

test missing-tool {a tool missing from PATH fails and names it} -setup {
    set copy [scratch_copy]
    set saved $env(PATH)
    set bin [file join $copy bin]
    file mkdir $bin
    file link -symbolic $bin/tclsh [auto_execok tclsh]
    set env(PATH) $bin
} -body {
    mavote $copy views mav_cbff_1 --layout
} -cleanup {
    set env(PATH) $saved
} -result {1 {mavote: magic is not on the PATH}}

test unknown-corner {an unknown corner fails and names it} -setup {
    set copy [scratch_copy]
} -body {
    mavote $copy char --corner nokit_1p00V_25C
} -match glob -result {1 {char: unknown corner 'nokit_1p00V_25C'*mavote: char failed (exit 1)}}

test bad-jobs {--jobs takes a whole number} -setup {
    set copy [scratch_copy]
} -body {
    mavote $copy char --corner typ_1p20V_25C --jobs 0
} -result {1 {char: --jobs takes a whole number of at least 1
mavote: char failed (exit 1)}}

test check-usage {check without a cell fails} -setup {
    set copy [scratch_copy]
} -body {
    mavote $copy check
} -result {1 {mavote: usage: check CELL}}

test garbled-config {a configuration with no cells list fails} -setup {
    set copy [scratch_copy]
    set handle [open $copy/signoff/mavote.toml w]
    puts $handle "name = \"mavote\""
    close $handle
} -body {
    mavote $copy views mav_cbff_1
} -result {1 {mavote: signoff/mavote.toml has no cells list}}

test draw-usage {draw without a cell fails} -setup {
    set copy [scratch_copy]
} -body {
    mavote $copy draw
} -result {1 {mavote: usage: draw CELL}}

test draw-unknown-cell {draw of a cell outside the library fails} -setup {
    set copy [scratch_copy]
} -body {
    mavote $copy draw nokit_inv_1
} -result {1 {mavote: unknown cell 'nokit_inv_1' (library: mav_cbff_1)}}

test draw-missing-placement {draw without the placement file fails and keeps the .mag} -setup {
    set copy [scratch_copy]
    file delete $copy/layout/mav_cbff_1.tcl
    set before [file size $copy/mag/mav_cbff_1.mag]
} -body {
    list {*}[mavote $copy draw mav_cbff_1] [expr {[file size $copy/mag/mav_cbff_1.mag] == $before}]
} -result {1 {mavote: mav_cbff_1: missing layout/mav_cbff_1.tcl} 1}

cleanupTests
