# ------------------------------------------------------------------
# mavote.tcl   command line of the mavote cell library
# ------------------------------------------------------------------
# Usage: tclsh mavote.tcl draw CELL
#        tclsh mavote.tcl views CELL [--layout]
#        tclsh mavote.tcl check CELL
#        tclsh mavote.tcl char --corner NAME [--jobs N] [CELL ...]
#        tclsh mavote.tcl block [--baseline]
#        tclsh mavote.tcl tracks [--positions] [LEF ...]
#        tclsh mavote.tcl upset CELL --node NODE|all [--corner NAME]
#        tclsh mavote.tcl compare CELL [--corner NAME] [--lib [--liberty FILE]]

set root   [file dirname [file normalize [info script]]]
set config signoff/mavote.toml
set ci_corners {typ_1p20V_25C slow_1p08V_125C}

proc fail {message} {
    return -code error -errorcode MAVOTE $message
}

# ------------------------------------------------------------------ library
source [file join $root scripts library.tcl]

proc library_cells {} {
    global root config
    if {[catch {library::cells $root $config} cells]} {
        fail $cells
    }
    return $cells
}

proc require_listed {cell} {
    if {$cell ni [library_cells]} {
        fail "unknown cell '$cell' (library: [join [library_cells] {, }])"
    }
}

proc require_cell {cell} {
    global root
    require_listed $cell
    foreach path [list mag/$cell.mag spice/$cell.spice] {
        if {![file exists [file join $root $path]]} {
            fail "$cell: missing $path"
        }
    }
}

proc require_tools {args} {
    foreach tool $args {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on the PATH"
        }
    }
}


# Output of each tool goes to the terminal; a non-zero exit stops the command.
proc run {what args} {
    global root
    set status [catch {
        exec -ignorestderr {*}$args >@ stdout 2>@ stderr
    } message options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            fail "$what failed (exit [lindex [dict get $options -errorcode] 2])"
        }
        fail "$what failed: $message"
    }
}

# ------------------------------------------------------------------ views
proc remove_views {cell} {
    global root
    foreach path [list build/gds/$cell.gds build/gds/$cell.gds.part \
                      build/lef/$cell.lef build/lef/$cell.lef.part.lef \
                      build/lef/$cell.lef.part] {
        file delete -force [file join $root $path]
    }
}

# Magic in batch with the kit's rc file, on one of the scripts/ files
proc run_magic {cell script} {
    global root env
    set rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    set env(MAVOTE_CELL) $cell
    run "magic ($cell)" magic -dnull -noconsole -rcfile $rcfile \
        [file join $root scripts $script] < /dev/null
}

proc views_layout {cell} {
    global root config
    require_cell $cell
    require_tools magic signoff
    file mkdir [file join $root build gds] [file join $root build lef]

    # Earlier views are removed first, so that a Magic run that writes
    # nothing cannot pass on them.
    remove_views $cell
    if {[catch {run_magic $cell magic_views.tcl} message]} {
        remove_views $cell
        fail $message
    }
    foreach path [list build/gds/$cell.gds build/lef/$cell.lef] {
        if {![file exists [file join $root $path]]} {
            remove_views $cell
            fail "$cell: magic wrote no $path"
        }
    }
    run "signoff extract ($cell)" signoff extract $config $cell
    if {![file exists [file join $root build extracted $cell.spice]]} {
        fail "$cell: signoff extract wrote no build/extracted/$cell.spice"
    }
}

# The .mag is drawn in build/mag and copied over the committed one only
# when Magic finishes.
proc draw_layout {cell} {
    global root env
    require_listed $cell
    set routed [file exists [file join $root layout $cell.cols]]
    if {$routed && ![file exists [file join $root layout $cell.routes]]} {
        fail "$cell: missing layout/$cell.routes"
    }
    if {!$routed && ![file exists [file join $root layout $cell.tcl]]} {
        fail "$cell: missing layout/$cell.tcl"
    }
    require_tools magic
    set out [file join $root build mag]
    file mkdir $out
    file delete -force [file join $out $cell.mag]

    set env(MAVOTE_OUT) $out
    run_magic $cell draw_cell.tcl
    if {![file exists [file join $out $cell.mag]]} {
        fail "$cell: magic wrote no build/mag/$cell.mag"
    }
    file copy -force [file join $out $cell.mag] [file join $root mag $cell.mag]
}

proc characterise {corner cell} {
    global root
    run "char ($corner)" tclsh [file join $root scripts char.tcl] --corner $corner $cell
}

proc write_verilog {cell} {
    global root
    run "verilog ($cell)" tclsh [file join $root scripts write_verilog.tcl] $cell
}

# ------------------------------------------------------------------ commands
proc command_views {arguments} {
    global ci_corners
    set layout_only [expr {"--layout" in $arguments}]
    set rest [lsearch -all -inline -not -exact $arguments --layout]
    if {[llength $rest] != 1 || [string match -* [lindex $rest 0]]} {
        fail "usage: views CELL \[--layout\]"
    }
    set cell [lindex $rest 0]
    require_cell $cell
    if {!$layout_only} {
        require_tools ngspice
    }
    views_layout $cell
    if {$layout_only} {
        return
    }
    foreach corner $ci_corners {
        characterise $corner $cell
    }
    write_verilog $cell
}

proc command_draw {arguments} {
    if {[llength $arguments] != 1} {
        fail "usage: draw CELL"
    }
    draw_layout [lindex $arguments 0]
}

proc command_check {arguments} {
    global root config
    if {[llength $arguments] != 1} {
        fail "usage: check CELL"
    }
    require_cell [lindex $arguments 0]
    require_tools signoff
    puts "mavote: signoff judges every listed cell, so the best verdict here is SIGNOFF PARTIAL"
    set status [catch {
        exec -ignorestderr signoff run $config --only drc,lvs,logic >@ stdout 2>@ stderr
    } message options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            exit [lindex $code 2]
        }
        fail "signoff: $message"
    }
}

# scripts/char.tcl reads and checks its own arguments.
proc command_char {arguments} {
    global root
    run "char" tclsh [file join $root scripts char.tcl] {*}$arguments
}

# scripts/block.tcl reads and checks its own arguments.
proc command_block {arguments} {
    global root
    run "block" tclsh [file join $root scripts block.tcl] {*}$arguments
}

# A kit cell is extracted from the kit's layout first. A library cell
# takes the netlist that views extracted. Under signoff the netlist is
# signoff's own.
proc extracted_cell {cell usage} {
    global root config env
    if {$cell eq "" || [string match -* $cell]} {
        fail "usage: $usage"
    }
    if {$cell ni [library_cells] && ![kit_cell $cell]} {
        fail "unknown cell '$cell' (library: [join [library_cells] {, }], or a cell of sg13g2_stdcell)"
    }
    require_tools ngspice
    if {[info exists env(SIGNOFF_NETLIST)]} {
        return
    }
    if {$cell ni [library_cells]} {
        require_tools signoff
        run "signoff extract ($cell)" signoff extract $config $cell
    }
    if {![file exists [file join $root build extracted $cell.spice]]} {
        fail "$cell: no build/extracted/$cell.spice (tclsh mavote.tcl views $cell makes it)"
    }
}

proc command_upset {arguments} {
    global root
    extracted_cell [lindex $arguments 0] "upset CELL --node NODE|all \[--corner NAME\]"
    run "upset" tclsh [file join $root scripts upset.tcl] {*}$arguments
}

proc command_compare {arguments} {
    global root
    extracted_cell [lindex $arguments 0] "compare CELL \[--corner NAME\] \[--lib \[--liberty FILE\]\]"
    run "compare" tclsh [file join $root scripts compare.tcl] {*}$arguments
}

proc kit_cell {cell} {
    global env
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
    if {![file isfile $path]} {
        fail "no kit netlist at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [regexp -nocase -line "^\\.subckt\\s+[string map {. \\.} $cell]\\s" $text]
}

proc command_verilog {arguments} {
    if {[llength $arguments] != 1} {
        fail "usage: verilog CELL"
    }
    require_cell [lindex $arguments 0]
    write_verilog [lindex $arguments 0]
}

# ------------------------------------------------------------------ main
cd $root
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2

set arguments [lassign $argv command]
set status [catch {
switch -- $command {
    draw    { command_draw $arguments }
    views   { command_views $arguments }
    check   { command_check $arguments }
    char    { command_char $arguments }
    verilog { command_verilog $arguments }
    block   { command_block $arguments }
    tracks  { run "tracks" python3 [file join $root scripts free_tracks.py] {*}$arguments }
    upset   { command_upset $arguments }
    compare { command_compare $arguments }
    default {
        fail "unknown command '$command' (draw, views, check, char, verilog, block, tracks, upset, compare)"
    }
}
} message options]
if {$status} {
    if {[dict get $options -errorcode] ne "MAVOTE"} {
        set message "internal error: [dict get $options -errorinfo]"
    }
    puts stderr "mavote: $message"
    exit 1
}
