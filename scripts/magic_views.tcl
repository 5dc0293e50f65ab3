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

    # Magic writes no cut layers, so the GDS's Via1 and Via2 cuts are
    # added to the pins and OBS before the LEF takes its name.
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        set python $env(PYTHON_EXE)
    } else {
        set python python3
    }
    if {[catch {
        exec {*}$python [file join $root scripts lef_cuts.py] --cell $cell \
            --gds $gds --lef $lef.part.lef --output $lef.part
    } output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        error [string trim $output]
    }
    file delete $lef.part.lef
    file rename -force $lef.part $lef
} message]
if {$status} {
    puts stderr "magic_views: $message"

    # quit ends Magic with status 0, so exit is called alone
    exit 1
}
quit -noprompt
