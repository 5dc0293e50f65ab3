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

set status [catch {
    set cell $env(MAVOTE_CELL)
    set out $env(MAVOTE_OUT)
    set result [plan::build [file join $root layout $cell.tcl]]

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
