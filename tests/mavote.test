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

proc read_bytes {path} {
    set handle [open $path rb]
    set bytes [read $handle]
    close $handle
    return $bytes
}

# GDS and LEF written by Magic from the committed .mag, as a later run
# finds them in build/
proc good_views {copy} {
    global env
    set pdk_root /opt/pdk
    if {[info exists env(PDK_ROOT)]} {
        set pdk_root $env(PDK_ROOT)
    }
    set rcfile [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    file mkdir $copy/build/gds $copy/build/lef
    exec env MAVOTE_CELL=mav_cbff_1 magic -dnull -noconsole -rcfile $rcfile \
        $copy/scripts/magic_views.tcl < /dev/null 2>@1
    return [dict create \
        gds/mav_cbff_1.gds [read_bytes $copy/build/gds/mav_cbff_1.gds] \
        lef/mav_cbff_1.lef [read_bytes $copy/build/lef/mav_cbff_1.lef]]
}

# files in build/gds and build/lef that are not the earlier views
proc views_changed {copy before} {
    set changed {}
    foreach path [lsort [glob -nocomplain -directory $copy/build gds/* lef/*]] {
        set name [file join [file tail [file dirname $path]] [file tail $path]]
        if {![dict exists $before $name] || [read_bytes $path] ne [dict get $before $name]} {
            lappend changed $name
        }
    }
    return $changed
}

# a magic on the PATH that runs tests/cases/magic_fake.sh in one mode
proc fake_magic {copy mode} {
    global root env
    set bin [file join $copy fake_bin]
    file mkdir $bin
    set handle [open $bin/magic w]
    puts $handle "#!/bin/sh\nexec sh [file join $root tests cases magic_fake.sh] $mode \"\$@\""
    close $handle
    file attributes $bin/magic -permissions 0755
    set env(PATH) $bin:$env(PATH)
}

test unknown-command {an unknown command fails and names it} -setup {
    set copy [scratch_copy]
} -body {
    mavote $copy frobnicate
} -result {1 {mavote: unknown command 'frobnicate' (draw, views, check, char, verilog, block, tracks, upset, compare)}}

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

test upset-usage {upset without a cell fails with its usage} -setup {
    set copy [scratch_copy]
} -body {
    mavote $copy upset
} -result {1 {mavote: usage: upset CELL --node NODE|all [--corner NAME]}}

test upset-unknown-cell {upset of a cell in neither the library nor the kit fails} -setup {
    set copy [scratch_copy]
} -body {
    mavote $copy upset nokit_dff_1 --node all
} -result {1 {mavote: unknown cell 'nokit_dff_1' (library: mav_cbff_1, or a cell of sg13g2_stdcell)}}

test upset-no-netlist {upset of a library cell before its views fails and names the netlist} -setup {
    set copy [scratch_copy]
} -body {
    mavote $copy upset mav_cbff_1 --node all
} -result {1 {mavote: mav_cbff_1: no build/extracted/mav_cbff_1.spice (tclsh mavote.tcl views mav_cbff_1 makes it)}}

test compare-usage {compare without a cell fails with its usage} -setup {
    set copy [scratch_copy]
} -body {
    mavote $copy compare
} -result {1 {mavote: usage: compare CELL [--corner NAME] [--lib [--liberty FILE]]}}

test compare-unknown-cell {compare of a cell in neither the library nor the kit fails} -setup {
    set copy [scratch_copy]
} -body {
    lindex [mavote $copy compare nokit_dff_1] 0
} -result 1

test missing-mag {a missing .mag fails and leaves no partial view} -setup {
    set copy [scratch_copy]
    file delete $copy/mag/mav_cbff_1.mag
} -body {
    list {*}[mavote $copy views mav_cbff_1 --layout] \
        [file exists $copy/build/gds/mav_cbff_1.gds] \
        [file exists $copy/build/lef/mav_cbff_1.lef]
} -result {1 {mavote: mav_cbff_1: missing mag/mav_cbff_1.mag} 0 0}

test magic-unreadable {a .mag Magic cannot read fails and leaves no partial view} -setup {
    set copy [scratch_copy]
    set before [good_views $copy]
    set handle [open $copy/mag/mav_cbff_1.mag w]
    puts $handle garbage
    close $handle
} -body {
    lassign [mavote $copy views mav_cbff_1 --layout] code output
    set lines [split $output \n]
    list [dict size $before] $code [lsearch -all -inline -glob $lines magic_views:*] \
        [lindex $lines end] [views_changed $copy $before]
} -result {2 1 {{magic_views: mag/mav_cbff_1.mag loads as a cell without FIXED_BBOX}}\
 {mavote: magic (mav_cbff_1) failed (exit 1)} {}}

test magic-partial {Magic that writes part of a view and fails leaves no partial view} -setup {
    set copy [scratch_copy]
    set before [good_views $copy]
    set saved $env(PATH)
    fake_magic $copy partial
} -body {
    list {*}[mavote $copy views mav_cbff_1 --layout] [views_changed $copy $before]
} -cleanup {
    set env(PATH) $saved
} -result {1 {mavote: magic (mav_cbff_1) failed (exit 3)} {}}

test magic-silent {Magic that writes nothing does not pass on earlier views} -setup {
    set copy [scratch_copy]
    set before [good_views $copy]
    set saved $env(PATH)
    fake_magic $copy silent
} -body {
    list {*}[mavote $copy views mav_cbff_1 --layout] [views_changed $copy $before]
} -cleanup {
    set env(PATH) $saved
} -result {1 {mavote: mav_cbff_1: magic wrote no build/gds/mav_cbff_1.gds} {}}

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

test draw-missing-routes {draw of a placement without its routes fails and keeps the .mag} -setup {
    set copy [scratch_copy]
    file delete $copy/layout/mav_cbff_1.routes
    set before [file size $copy/mag/mav_cbff_1.mag]
} -body {
    list {*}[mavote $copy draw mav_cbff_1] [expr {[file size $copy/mag/mav_cbff_1.mag] == $before}]
} -result {1 {mavote: mav_cbff_1: missing layout/mav_cbff_1.routes} 1}

test draw-missing-placement {draw with neither placement fails and keeps the .mag} -setup {
    set copy [scratch_copy]
    file delete $copy/layout/mav_cbff_1.routes $copy/layout/mav_cbff_1.cols
    set before [file size $copy/mag/mav_cbff_1.mag]
} -body {
    list {*}[mavote $copy draw mav_cbff_1] [expr {[file size $copy/mag/mav_cbff_1.mag] == $before}]
} -result {1 {mavote: mav_cbff_1: missing layout/mav_cbff_1.tcl} 1}

cleanupTests
