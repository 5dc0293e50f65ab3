# ------------------------------------------------------------------
# template.test   cell template against the kit and drawn cells
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts template_check.tcl]

# library cells
set drawn_cells {}
set drawn_error ""
if {[catch {
    set handle [open [file join $root signoff mavote.toml]]
    set text [read $handle]
    close $handle
    if {![regexp {\n\s*cells\s*=\s*\[([^\]]*)\]} $text -> body]} {
        error "signoff/mavote.toml has no cells list"
    }
    foreach {- name} [regexp -all -inline {"([A-Za-z0-9_]+)"} $body] {
        lappend drawn_cells $name
    }
} message]} {
    set drawn_error $message
}

# ------------------------------------------------------------------
# Synthetic cells
# ------------------------------------------------------------------
set work [file join $root build tests template]
file delete -force $work
file mkdir $work

set cases {
    good good_wide good_dip wide narrow offset tall short
    vss_rail_narrow vdd_rail_narrow vss_rail_wide
    nwell_bottom_up nwell_bottom_down nwell_top nwell_top_high
    nwell_overhang nwell_overhang_long nwell_notch_left nwell_notch_right
    psd_bottom psd_top psd_strip psd_overhang psd_overhang_long
    psd_notch_left psd_notch_right tap_narrow tap_wide no_ptap no_ntap
    pin_off_grid pin_no_shape no_pin_label
    no_rail rail_gap no_nwell other_cell
}
set generated [catch {
    exec {*}[template_check::python] [file join $root tests cases make_template_cells.py] \
        $work {*}$cases 2>@1
} generator_output]

proc case {name} {
    global work
    return [file join $work $name.gds]
}

# item names of a failure list, sorted
proc failed_items {failures} {
    set items {}
    foreach failure $failures {
        lappend items [string trimright [lindex $failure 1] :]
    }
    return [lsort $items]
}

proc fake_python {name text} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts $handle "#!/bin/sh\n$text"
    close $handle
    file attributes $path -permissions 0755
    return $path
}

proc with_python {python script} {
    global env
    set saved $env(PYTHON_EXE)
    set env(PYTHON_EXE) $python
    set status [catch {uplevel 1 $script} result]
    set env(PYTHON_EXE) $saved
    return -code $status $result
}

if {![info exists env(PYTHON_EXE)]} {
    set env(PYTHON_EXE) [template_check::python]
}

test cases-written {the synthetic cells were written} -body {
    list $generated $generator_output
} -result {0 {}}

# ------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------
test kit-equal {the template equals sg13g2_inv_1 and sg13g2_dfrbp_1} -body {
    template_check::kit_failures
} -result {}

test kit-reference-order {with sg13g2_dfrbp_1 as reference the spread items fail} -body {
    template_check::kit_failures {sg13g2_dfrbp_1 sg13g2_inv_1}
} -result [list \
    {sg13g2_dfrbp_1 psd_strip_overhang_right: measured 0.0800, expected 0.0700} \
    {sg13g2_dfrbp_1 psd_overhang_right: measured 0.0800, expected 0.0700} \
    {sg13g2_dfrbp_1 nwell_bottom_min: measured 1.7400, expected 1.7500} \
    {sg13g2_dfrbp_1 psd_bottom_min: measured 1.6600, expected 1.7600}]

# The kit's signal pins fix the grid offsets: half a pitch off in either
# axis leaves some pin without a via site.
proc with_template {name value script} {
    set saved [set ::template::$name]
    set ::template::$name $value
    set status [catch {uplevel 1 $script} result]
    set ::template::$name $saved
    return -code $status $result
}

test kit-pin-offset-x {a via grid 0.24 um off in x misses kit pins} -body {
    with_template pin_offset_x 0.24 {
        template_check::kit_failures
    }
} -result [list \
    {sg13g2_inv_1 lef_layer_Metal2_offset: measured 0.0000, expected 0.2400} \
    {sg13g2_inv_1 pin_sites_A: measured 0, expected at least 1} \
    {sg13g2_inv_1 pin_sites_Y: measured 0, expected at least 1} \
    {sg13g2_dfrbp_1 lef_layer_Metal2_offset: measured 0.0000, expected 0.2400} \
    {sg13g2_dfrbp_1 pin_sites_D: measured 0, expected at least 1} \
    {sg13g2_dfrbp_1 pin_sites_Q_N: measured 0, expected at least 1}]

test kit-pin-offset-y {a via grid 0.21 um off in y misses kit pins} -body {
    with_template pin_offset_y 0.21 {
        template_check::kit_failures
    }
} -result [list \
    {sg13g2_inv_1 lef_layer_Metal1_offset: measured 0.0000, expected 0.2100} \
    {sg13g2_inv_1 pin_sites_A: measured 0, expected at least 1} \
    {sg13g2_dfrbp_1 lef_layer_Metal1_offset: measured 0.0000, expected 0.2100} \
    {sg13g2_dfrbp_1 pin_sites_CLK: measured 0, expected at least 1}]

test kit-missing-cell {a kit cell that is not in the library is an error} -body {
    template_check::kit_failures {sg13g2_inv_1 nocell}
} -returnCodes error -match glob -result {*cell nocell is not a MACRO in*}

test kit-missing-gds {a missing kit GDS is an error} -body {
    template_check::kit_failures {} [file join $work absent.gds]
} -returnCodes error -match glob -result {*cannot read GDS*absent.gds*}

test kit-missing-lef {a missing kit LEF is an error} -body {
    template_check::kit_failures {} {} [list [file join $work absent.lef]]
} -returnCodes error -match glob -result {*cannot read LEF*absent.lef*}

test kit-garbled-lef {a text file given as LEF is an error} -setup {
    set path [file join $work text.lef]
    set handle [open $path w]
    puts $handle "this is a text file"
    close $handle
} -body {
    template_check::kit_failures {} {} [list $path]
} -returnCodes error -match glob -result {*text.lef line 1 is not LEF*}

# ------------------------------------------------------------------
# Cells on the template
# ------------------------------------------------------------------
test good {a cell on the template passes} -body {
    template_check::cell_failures [case good] syn_cell
} -result {}

test good-wide {a seven-site cell passes} -body {
    template_check::cell_failures [case good_wide] syn_cell
} -result {}

test good-dip {lower NWell and pSD edges that dip away from the sides pass} -body {
    template_check::cell_failures [case good_dip] syn_cell
} -result {}

# ------------------------------------------------------------------
# One grid step past each limit
# ------------------------------------------------------------------
test wide {a width 0.005 um past a multiple of the site fails} -body {
    template_check::cell_failures [case wide] syn_cell
} -result {{syn_cell width: measured 1.4450, expected a multiple of 0.4800}}

test narrow {a width 0.005 um short of a multiple of the site fails} -body {
    template_check::cell_failures [case narrow] syn_cell
} -result {{syn_cell width: measured 1.4350, expected a multiple of 0.4800}}

test offset {a boundary 0.005 um off the origin fails} -body {
    template_check::cell_failures [case offset] syn_cell
} -result {{syn_cell boundary_x: measured 0.0050, expected 0.0000}}

test tall {a height 0.005 um over the site fails} -body {
    failed_items [template_check::cell_failures [case tall] syn_cell]
} -result {height rail_vdd_bottom rail_vdd_top tap_vdd_bottom tap_vdd_top}

test short {a height 0.005 um under the site fails} -body {
    failed_items [template_check::cell_failures [case short] syn_cell]
} -result {height rail_vdd_bottom rail_vdd_top tap_vdd_bottom tap_vdd_top}

test vss-rail-narrow {a VSS rail 0.005 um narrow fails} -body {
    template_check::cell_failures [case vss_rail_narrow] syn_cell
} -result {{syn_cell rail_vss_top: measured 0.2150, expected 0.2200}}

test vdd-rail-narrow {a VDD rail 0.005 um narrow fails} -body {
    template_check::cell_failures [case vdd_rail_narrow] syn_cell
} -result {{syn_cell rail_vdd_bottom: measured 3.5650, expected 3.5600}}

test vss-rail-wide {a VSS rail 0.005 um wide fails} -body {
    template_check::cell_failures [case vss_rail_wide] syn_cell
} -result {{syn_cell rail_vss_top: measured 0.2250, expected 0.2200}}

test nwell-bottom-up {a lower NWell edge 0.005 um high fails} -body {
    failed_items [template_check::cell_failures [case nwell_bottom_up] syn_cell]
} -result {nwell_bottom_left_max nwell_bottom_left_min nwell_bottom_right_max nwell_bottom_right_min}

test nwell-bottom-down {a lower NWell edge 0.005 um low fails} -body {
    failed_items [template_check::cell_failures [case nwell_bottom_down] syn_cell]
} -result {nwell_bottom_left_max nwell_bottom_left_min nwell_bottom_right_max nwell_bottom_right_min}

test nwell-top {an upper NWell edge 0.005 um low fails} -body {
    failed_items [template_check::cell_failures [case nwell_top] syn_cell]
} -result {nwell_top_left_max nwell_top_left_min nwell_top_max nwell_top_min nwell_top_right_max nwell_top_right_min}

test nwell-top-high {an upper NWell edge 0.005 um high fails} -body {
    failed_items [template_check::cell_failures [case nwell_top_high] syn_cell]
} -result {nwell_top_left_max nwell_top_left_min nwell_top_max nwell_top_min nwell_top_right_max nwell_top_right_min}

test nwell-overhang-long {an NWell overhang 0.005 um long fails} -body {
    failed_items [template_check::cell_failures [case nwell_overhang_long] syn_cell]
} -result {nwell_overhang_left nwell_overhang_right}

test nwell-overhang {an NWell overhang 0.005 um short fails} -body {
    failed_items [template_check::cell_failures [case nwell_overhang] syn_cell]
} -result {nwell_overhang_left nwell_overhang_right}

test nwell-notch-left {a lower NWell edge 0.005 um low at the left side fails} -body {
    template_check::cell_failures [case nwell_notch_left] syn_cell
} -result {{syn_cell nwell_bottom_left_min: measured 1.7450, expected 1.7500}}

test nwell-notch-right {a lower NWell edge 0.005 um low at the right side fails} -body {
    template_check::cell_failures [case nwell_notch_right] syn_cell
} -result {{syn_cell nwell_bottom_right_min: measured 1.7450, expected 1.7500}}

test psd-bottom {a lower pSD edge 0.005 um high fails} -body {
    failed_items [template_check::cell_failures [case psd_bottom] syn_cell]
} -result {psd_bottom_left_max psd_bottom_left_min psd_bottom_right_max psd_bottom_right_min}

test psd-top {an upper pSD edge 0.005 um low fails} -body {
    failed_items [template_check::cell_failures [case psd_top] syn_cell]
} -result {psd_top_left_max psd_top_left_min psd_top_max psd_top_min psd_top_right_max psd_top_right_min}

test psd-strip {a pSD strip 0.005 um narrow on each side fails} -body {
    failed_items [template_check::cell_failures [case psd_strip] syn_cell]
} -result {psd_strip_bottom psd_strip_top}

test psd-overhang {a pSD overhang 0.005 um short fails} -body {
    failed_items [template_check::cell_failures [case psd_overhang] syn_cell]
} -result {psd_overhang_left psd_overhang_right psd_strip_overhang_left psd_strip_overhang_right}

test psd-overhang-long {a pSD overhang 0.005 um long fails} -body {
    failed_items [template_check::cell_failures [case psd_overhang_long] syn_cell]
} -result {psd_overhang_left psd_overhang_right psd_strip_overhang_left psd_strip_overhang_right}

test psd-notch-left {a lower pSD edge 0.005 um low at the left side fails} -body {
    failed_items [template_check::cell_failures [case psd_notch_left] syn_cell]
} -result {psd_bottom_left_max psd_bottom_left_min}

test psd-notch-right {a lower pSD edge 0.005 um low at the right side fails} -body {
    failed_items [template_check::cell_failures [case psd_notch_right] syn_cell]
} -result {psd_bottom_right_max psd_bottom_right_min}

test tap-narrow {tap strips 0.005 um narrow on each side fail} -body {
    failed_items [template_check::cell_failures [case tap_narrow] syn_cell]
} -result {tap_vdd_bottom tap_vdd_top tap_vss_bottom tap_vss_top}

test tap-wide {tap strips 0.005 um wide on each side fail} -body {
    failed_items [template_check::cell_failures [case tap_wide] syn_cell]
} -result {tap_vdd_bottom tap_vdd_top tap_vss_bottom tap_vss_top}

test pin-off-grid {a pin edge 0.005 um short of the nearest via site fails} -body {
    template_check::cell_failures [case pin_off_grid] syn_cell
} -result {{syn_cell pin_sites_A: measured 0, expected at least 1}}

test pin-no-shape {a pin label without a Metal1 pin shape fails} -body {
    template_check::cell_failures [case pin_no_shape] syn_cell
} -result {{syn_cell pin_sites_A: measured 0, expected at least 1}}

test no-ptap {a cell without the VSS tap strip fails} -body {
    failed_items [template_check::cell_failures [case no_ptap] syn_cell]
} -result {tap_vss_bottom tap_vss_top tap_vss_type}

test no-ntap {a cell without the VDD tap strip fails} -body {
    failed_items [template_check::cell_failures [case no_ntap] syn_cell]
} -result {tap_vdd_bottom tap_vdd_top tap_vdd_type}

# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------
test no-rail {a cell without a VSS rail is an error} -body {
    template_check::cell_failures [case no_rail] syn_cell
} -returnCodes error -match glob -result {*no Metal1 rail across its width at y = 0.000*}

test rail-gap {a VSS rail with a 0.005 um gap is an error} -body {
    template_check::cell_failures [case rail_gap] syn_cell
} -returnCodes error -match glob -result {*no Metal1 rail across its width at y = 0.000*}

test no-layer {a cell without NWell is an error} -body {
    template_check::cell_failures [case no_nwell] syn_cell
} -returnCodes error -match glob -result {*no shapes on layer NWell 31/0*}

test no-pin-label {a cell without signal pin labels is an error} -body {
    template_check::cell_failures [case no_pin_label] syn_cell
} -returnCodes error -match glob -result {*syn_cell has no signal pin label on Metal1*}

test missing-cell {a GDS without the named cell is an error} -body {
    template_check::cell_failures [case other_cell] syn_cell
} -returnCodes error -match glob -result {*cell syn_cell is not in*}

test missing-file {a missing GDS is an error} -body {
    template_check::cell_failures [file join $work absent.gds] syn_cell
} -returnCodes error -match glob -result {*cannot read GDS*absent.gds*}

test text-as-gds {a text file named .gds is an error} -setup {
    set path [file join $work text.gds]
    set handle [open $path w]
    puts $handle "this is a text file"
    close $handle
} -body {
    template_check::cell_failures $path syn_cell
} -returnCodes error -match glob -result {*is not a GDS stream*}

test truncated-gds {a GDS cut short is an error} -setup {
    set path [file join $work truncated.gds]
    set source [open [case good] rb]
    set data [read $source 200]
    close $source
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
} -body {
    template_check::cell_failures $path syn_cell
} -returnCodes error -match glob -result {*cannot read GDS*}

test unparsed-line {an unparsed measurement line is an error} -body {
    with_python [fake_python garbled.sh {echo "width is 1.44"}] {
        template_check::cell_failures [case good] syn_cell
    }
} -returnCodes error -match glob -result {*unparsed measurement line 'width is 1.44'*}

test missing-item {a measurement without an item is an error} -body {
    with_python [fake_python partial.sh {echo "size_source prBoundary"; echo "width 1.4400"}] {
        template_check::cell_failures [case good] syn_cell
    }
} -returnCodes error -match glob -result {*has no item*}

test missing-python {a Python that is not there is an error} -body {
    with_python [file join $work nopython] {
        template_check::cell_failures [case good] syn_cell
    }
} -returnCodes error -match glob -result {*no Python with klayout*}

# ------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------
test drawn-list {the library lists its cells} -body {
    list $drawn_error [expr {[llength $drawn_cells] > 0}]
} -result {{} 1}

foreach cell $drawn_cells {
    test drawn-$cell "$cell is on the template" -body {
        set gds [file join $root build gds $cell.gds]
        if {![file exists $gds]} {
            error "build/gds/$cell.gds is missing: run make (or tclsh mavote.tcl views $cell --layout)\
                   before the tests"
        }
        template_check::cell_failures $gds $cell
    } -result {}
}

file delete -force $work
cleanupTests
