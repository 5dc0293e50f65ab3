# ------------------------------------------------------------------
# draw_cell.tcl   paint a cell's .mag from its column placement
# ------------------------------------------------------------------
# Run in Magic with the kit's magicrc; MAVOTE_CELL names the cell and
# MAVOTE_OUT the folder that receives CELL.mag.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts layout plan.tcl]

proc um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc box_nm {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
}

# Shapes of a routed placement (layout/CELL.cols and CELL.routes), with
# the schematic's signal ports as pins
proc routed_plan {cell} {
    global root
    set handle [open [file join $root spice $cell.spice]]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "spice/$cell.spice has no .subckt $cell"
    }
    set pins [lsearch -all -inline -not -regexp $ports {^(VDD|VSS)$}]
    set output [exec python3 [file join $root scripts layout route.py] shapes \
                    [file join $root layout $cell.cols] [file join $root layout $cell.routes] \
                    --pins [join $pins ,]]
    set shapes {}
    set labels {}
    set width ""
    foreach line [split $output \n] {
        switch -- [lindex $line 0] {
            width { set width [lindex $line 1]; set height [lindex $line 3] }
            shape { lappend shapes [lrange $line 1 end] }
            label { lappend labels [lrange $line 1 end] }
            default { error "route.py: cannot read '$line'" }
        }
    }
    if {$width eq ""} {
        error "route.py gave no width"
    }
    return [dict create cell $cell width $width height $height shapes $shapes labels $labels]
}

set status [catch {
    set cell $env(MAVOTE_CELL)
    set out $env(MAVOTE_OUT)
    if {[file exists [file join $root layout $cell.cols]]} {
        set result [routed_plan $cell]
    } else {
        set result [plan::build [file join $root layout $cell.tcl]]
    }

    tech
    snap internal
    drc off
    cellname create $cell
    load $cell

    # layers in an order where each type lands on what it belongs to
    set order {nwell psd nsd ndiff pdiff poly ndc pdc psc nsc pc
               metal1 via1 metal2 via2 metal3}
    foreach layer $order {
        foreach shape [dict get $result shapes] {
            lassign $shape type x1 y1 x2 y2
            if {$type ne $layer} continue
            box_nm $x1 $y1 $x2 $y2
            paint $type
        }
    }
    foreach shape [dict get $result shapes] {
        if {[lindex $shape 0] ni $order} {
            error "unknown layer [lindex $shape 0]"
        }
    }

    # ports in the schematic's order, then plain labels
    set index 0
    set ports {}
    foreach label [dict get $result labels] {
        lassign $label text layer x1 y1 x2 y2 port
        box_nm $x1 $y1 $x2 $y2
        label $text c $layer
        if {$port} {
            lappend ports $text
        }
    }
    foreach name [lsort $ports] {
        select clear
        findlabel $name
        port make [incr index]
        switch -- $name {
            VDD     { port use power;  port class inout; port shape abutment }
            VSS     { port use ground; port class inout; port shape abutment }
            Q       { port use signal; port class output }
            default { port use signal; port class input }
        }
    }

    box_nm 0 0 [dict get $result width] [dict get $result height]
    property FIXED_BBOX [box values]
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    select top cell
    save [file join $out $cell]
} message]
if {$status} {
    puts stderr "draw_cell: $message"

    # quit ends Magic with status 0, so exit is called alone
    exit 1
}
quit -noprompt
