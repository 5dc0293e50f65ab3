# ------------------------------------------------------------------
# template_check.tcl   kit and drawn cells against the template
# ------------------------------------------------------------------

namespace eval template_check {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable tolerance 0.0005
    variable kit_cells {sg13g2_inv_1 sg13g2_dfrbp_1}

    # Kit cells differ in these items. The template takes the value of
    # the first (reference) kit cell, which must lie within the range of
    # all of them.
    variable spread_items {
        nwell_bottom_min
        psd_bottom_min
        psd_overhang_right
        psd_strip_overhang_right
    }
}

source [file join $template_check::root template sg13g2.tcl]

# ------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------
proc template_check::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    } else {
        set python [auto_execok python3]
    }
    if {$python eq "" || [auto_execok [lindex $python 0]] eq ""} {
        error "template_check: no Python with klayout (set PYTHON_EXE)"
    }
    return $python
}

proc template_check::measure {gds cell {lefs {}}} {
    variable root

    set command [list {*}[python] [file join $root scripts measure_cell.py] \
                     --gds $gds --cell $cell]
    foreach lef $lefs {
        lappend command --lef $lef
    }
    foreach {name layer} $::template::gds_layers {
        lappend command --layer $name=[join $layer /]
    }
    namespace upvar ::template pin_pitch_x pitch_x pin_pitch_y pitch_y \
        pin_offset_x offset_x pin_offset_y offset_y
    lappend command --pin-grid [join [list $pitch_x $pitch_y $offset_x $offset_y] ,]

    if {[catch {exec {*}$command 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        error "template_check: measuring $cell in $gds failed: [string trim $output]"
    }

    set measured [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^([a-z][A-Za-z0-9_]*) ([-A-Za-z0-9_.,]+)$} $line -> name value]} {
            error "template_check: unparsed measurement line '$line'"
        }
        if {[dict exists $measured $name]} {
            error "template_check: measurement '$name' given twice"
        }
        dict set measured $name $value
    }
    return $measured
}

# ------------------------------------------------------------------
# Expected values
# ------------------------------------------------------------------
# Items whose value is fixed by the template for every cell, kit or
# drawn. The lower NWell and pSD edges are held only in the bands at
# the cell sides, where a neighbour's shapes overlap.
proc template_check::cell_items {} {
    namespace upvar ::template \
        site_height height rail_width rail tap_width tap \
        nwell_bottom nwell_bottom nwell_top nwell_top nwell_overhang nwell_overhang \
        psd_bottom psd_bottom psd_top psd_top psd_strip_half strip psd_overhang psd_overhang

    set items [list \
        boundary_x               0 \
        boundary_y               0 \
        height                   $height \
        rail_vss_bottom          [expr {-$rail / 2.0}] \
        rail_vss_top             [expr {$rail / 2.0}] \
        rail_vdd_bottom          [expr {$height - $rail / 2.0}] \
        rail_vdd_top             [expr {$height + $rail / 2.0}] \
        tap_vss_bottom           [expr {-$tap / 2.0}] \
        tap_vss_top              [expr {$tap / 2.0}] \
        tap_vss_type             ptap \
        tap_vdd_bottom           [expr {$height - $tap / 2.0}] \
        tap_vdd_top              [expr {$height + $tap / 2.0}] \
        tap_vdd_type             ntap \
        nwell_overhang_left      $nwell_overhang \
        nwell_overhang_right     $nwell_overhang \
        psd_strip_bottom         [expr {-$strip}] \
        psd_strip_top            $strip \
        psd_strip_overhang_left  $psd_overhang \
        psd_strip_overhang_right $psd_overhang \
        psd_overhang_left        $psd_overhang \
        psd_overhang_right       $psd_overhang]

    foreach zone {"" _left _right} {
        foreach bound {min max} {
            lappend items nwell_top${zone}_$bound $nwell_top psd_top${zone}_$bound $psd_top
            if {$zone ne ""} {
                lappend items nwell_bottom${zone}_$bound $nwell_bottom \
                              psd_bottom${zone}_$bound $psd_bottom
            }
        }
    }
    return $items
}

# Items only the kit cells are held to: rail contacts, lower edges over
# the whole width, and the LEF site and routing grid.
proc template_check::kit_items {} {
    namespace upvar ::template \
        site_name site_name site_width site_width site_height site_height \
        rail_cont_pitch pitch rail_cont_offset offset cont_size size \
        nwell_bottom nwell_bottom psd_bottom psd_bottom \
        pin_pitch_x pin_pitch_x pin_pitch_y pin_pitch_y \
        pin_offset_x pin_offset_x pin_offset_y pin_offset_y

    set items [list \
        nwell_bottom_min                 $nwell_bottom \
        psd_bottom_min                   $psd_bottom \
        lef_macro_site                   $site_name \
        lef_macro_height                 $site_height \
        lef_site_${site_name}_width      $site_width \
        lef_site_${site_name}_height     $site_height \
        lef_layer_Metal2_direction       VERTICAL \
        lef_layer_Metal2_pitch           $pin_pitch_x \
        lef_layer_Metal2_offset          $pin_offset_x \
        lef_layer_Metal1_direction       HORIZONTAL \
        lef_layer_Metal1_pitch           $pin_pitch_y \
        lef_layer_Metal1_offset          $pin_offset_y]
    foreach rail {vss vdd} {
        lappend items \
            rail_cont_${rail}_offset    $offset \
            rail_cont_${rail}_pitch_min $pitch \
            rail_cont_${rail}_pitch_max $pitch \
            rail_cont_${rail}_size_min  $size \
            rail_cont_${rail}_size_max  $size
    }
    return $items
}

# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------
proc template_check::shown {value} {
    if {[string is double -strict $value]} {
        return [format %.4f $value]
    }
    return $value
}

proc template_check::differs {measured expected} {
    variable tolerance
    if {[string is double -strict $expected]} {
        if {![string is double -strict $measured]} {
            return 1
        }
        return [expr {abs($measured - $expected) > $tolerance}]
    }
    return [expr {$measured ne $expected}]
}

proc template_check::lookup {measured cell item} {
    if {![dict exists $measured $item]} {
        error "template_check: measurement of $cell has no item $item"
    }
    return [dict get $measured $item]
}

proc template_check::failure {cell item measured expected} {
    return "$cell $item: measured [shown $measured], expected [shown $expected]"
}

proc template_check::compare {measured cell items {skip {}}} {
    set failures {}
    foreach {item expected} $items {
        if {$item in $skip} continue
        set value [lookup $measured $cell $item]
        if {[differs $value $expected]} {
            lappend failures [failure $cell $item $value $expected]
        }
    }
    return $failures
}

proc template_check::width_failures {measured cell} {
    variable tolerance
    set width [lookup $measured $cell width]
    set site $::template::site_width
    if {![string is double -strict $width]} {
        error "template_check: width of $cell is '$width'"
    }
    set sites [expr {round($width / $site)}]
    if {$sites < 1 || abs($width - $sites * $site) > $tolerance} {
        return [list [failure $cell width $width "a multiple of [shown $site]"]]
    }
    return {}
}

# Every signal pin must cover at least one via site of the routing
# grid. A cell without signal pin labels cannot be checked.
proc template_check::pin_failures {measured cell} {
    set count [lookup $measured $cell pin_count]
    if {![string is integer -strict $count] || $count < 1} {
        error "template_check: $cell has no signal pin label on Metal1"
    }
    set failures {}
    set found 0
    foreach item [lsort [dict keys $measured pin_sites_*]] {
        incr found
        set sites [dict get $measured $item]
        if {![string is integer -strict $sites]} {
            error "template_check: $item of $cell is '$sites'"
        }
        if {$sites < 1} {
            lappend failures "$cell $item: measured $sites, expected at least 1"
        }
    }
    if {$found != $count} {
        error "template_check: $cell has $count signal pins but $found site counts"
    }
    return $failures
}

# ------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------
proc template_check::kit_failures {{cells {}} {gds {}} {lefs {}}} {
    variable kit_cells
    variable spread_items

    if {$cells eq ""} {
        set cells $kit_cells
    }
    if {$gds eq "" || $lefs eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "template_check: PDK_ROOT is not set"
        }
        set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
        if {$gds eq ""} {
            set gds [file join $kit gds sg13g2_stdcell.gds]
        }
        if {$lefs eq ""} {
            set lefs [list [file join $kit lef sg13g2_tech.lef] \
                          [file join $kit lef sg13g2_stdcell.lef]]
        }
    }

    set items [concat [cell_items] [kit_items]]
    set failures {}
    set spread [dict create]
    foreach cell $cells {
        set measured [measure $gds $cell $lefs]
        lappend failures {*}[compare $measured $cell $items $spread_items]
        lappend failures {*}[width_failures $measured $cell]
        lappend failures {*}[pin_failures $measured $cell]
        set width [lookup $measured $cell width]
        set lef_width [lookup $measured $cell lef_macro_width]
        if {[differs $lef_width $width]} {
            lappend failures [failure $cell lef_macro_width $lef_width $width]
        }
        foreach item $spread_items {
            dict lappend spread $item [lookup $measured $cell $item]
        }
    }

    # template against the reference cell and the kit's range
    set reference [lindex $cells 0]
    foreach {item expected} $items {
        if {$item ni $spread_items} continue
        set values [dict get $spread $item]
        foreach value $values {
            if {![string is double -strict $value]} {
                lappend failures [failure [join $cells ,] $item $values $expected]
                set values {}
                break
            }
        }
        if {$values eq ""} continue
        set value [lindex $values 0]
        if {[differs $value $expected]} {
            lappend failures [failure $reference $item $value $expected]
        }
        set low  [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        if {$expected < $low - $::template_check::tolerance
                || $expected > $high + $::template_check::tolerance} {
            lappend failures "[join $cells ,] $item: measured [shown $low] to [shown $high],\
                              expected [shown $expected] within that range"
        }
    }
    return $failures
}

# ------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------
proc template_check::cell_failures {gds cell} {
    set measured [measure $gds $cell]
    if {[lookup $measured $cell size_source] ne "prBoundary"} {
        error "template_check: $cell in $gds has no prBoundary"
    }
    set failures [compare $measured $cell [cell_items]]
    lappend failures {*}[width_failures $measured $cell]
    lappend failures {*}[pin_failures $measured $cell]
    return $failures
}
