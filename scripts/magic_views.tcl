# ------------------------------------------------------------------
# magic_views.tcl   GDS and LEF of one cell from its .mag
# ------------------------------------------------------------------
# Run in Magic with the kit's magicrc; MAVOTE_CELL names the cell. Both
# files are written under temporary names and renamed when complete.

set root [file dirname [file dirname [file normalize [info script]]]]

set status [catch {
    set cell $env(MAVOTE_CELL)
    set gds [file join $root build gds $cell.gds]
    set lef [file join $root build lef $cell.lef]

    drc off
    cd [file join $root mag]
    load $cell
    select top cell

    # Magic reads a .mag with a format error as a new, empty cell and
    # raises no error, so the drawn cell's FIXED_BBOX is looked for.
    if {[llength [property FIXED_BBOX]] != 4} {
        error "mag/$cell.mag loads as a cell without FIXED_BBOX"
    }

    # GDS
    gds write $gds.part
    file rename -force $gds.part $gds

    # LEF, with every unlabelled metal as obstruction
    lef write $lef.part.lef
    file rename -force $lef.part.lef $lef
} message]
if {$status} {
    puts stderr "magic_views: $message"

    # quit ends Magic with status 0, so exit is called alone
    exit 1
}
quit -noprompt
