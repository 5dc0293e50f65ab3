# ------------------------------------------------------------------
# plan.tcl   rectangles of a cell from its column placement
# ------------------------------------------------------------------
# Plain Tcl, so that the plan can be tested without Magic. Lengths are
# whole nanometres, which Magic at magscale 1 2 takes as multiples of 5.

namespace eval plan {

    # ------------------------------------------------------------ rules
    variable pitch        480
    variable height       3780
    variable rail_half    220
    variable tap_half     150
    variable nwell_bottom 1750
    variable nwell_top    4170
    variable nwell_over   240
    variable n_bottom     480
    variable p_bottom     2060
    variable n_width_max  640
    variable gate_half    65
    variable endcap       180
    variable gate_reach   330
    variable diff_half    150
    variable cut_half     80
    variable cut_inset    70
    variable lane_half    100
    variable lane_inset   20
    variable pad_half     150
    variable n_contact_y  1340
    variable p_contact_y  1840
    variable m1_space     180
    variable m1_length    450
    variable m2_space     210
    variable via_half     100
    variable via_pad_half 150
    variable via_pad_rise 105
    variable tracks       {520 940 1360 1780 2200 2620 3040}
    variable layers       {metal2 metal3}
    variable pad_reach    370
    variable supplies     {VDD VSS}
}

proc plan::fail {message} {
    return -code error -errorcode PLAN "plan: $message"
}

# ------------------------------------------------------------------
# Chains into columns
# ------------------------------------------------------------------
# Each row becomes a dict: column -> {kind net width device}.
proc plan::read_chains {row spec columns} {
    set slots [dict create]
    foreach {start body} $spec {
        if {![string is integer -strict $start] || $start < 1} {
            fail "$row row: chain start '$start' is not a column"
        }

        # 03 and +3 name column 3, and must be the same dict key
        set start [scan $start %d]
        set column $start
        set previous ""
        for {set i 0} {$i < [llength $body]} {} {
            set kind [lindex $body $i]
            switch -- $kind {
                c - i {
                    set net [lindex $body [expr {$i + 1}]]
                    set item [list $kind $net 0 ""]
                    incr i 2
                    # a contact may be held lower than its diffusion
                    set reach [lindex $body $i]
                    if {$kind eq "c" && [string is double -strict $reach]} {
                        set item [list c $net [expr {round($reach * 1000)}] ""]
                        incr i
                    }
                }
                g {
                    lassign [lrange $body [expr {$i + 1}] [expr {$i + 3}]] net width device
                    if {![string is double -strict $width] || $width <= 0} {
                        fail "$row row: gate $device has no width"
                    }
                    set item [list g $net [expr {round($width * 1000)}] $device]
                    incr i 4
                }
                default {
                    fail "$row row: unknown item '$kind' at column $column"
                }
            }
            if {$net eq ""} {
                fail "$row row: item at column $column has no net"
            }
            set gate [expr {$kind eq "g"}]
            if {$gate != ($column % 2 == 0)} {
                fail "$row row: column $column holds a [expr {$gate ? {gate} : {contact}}], against the parity"
            }
            if {$previous eq "" && $kind ne "c"} {
                fail "$row row: chain at column $start starts on [expr {$gate ? {a gate} : {a shared node}}]"
            }
            if {$previous ne "" && ($previous eq "g") == $gate} {
                fail "$row row: two [expr {$gate ? {gates} : {contacts}}] in a row at column $column"
            }
            if {$column >= $columns} {
                fail "$row row: column $column is past the cell"
            }
            if {[dict exists $slots $column]} {
                fail "$row row: column $column is used twice"
            }
            dict set slots $column $item
            set previous $kind
            incr column
        }
        if {$previous ne "c"} {
            fail "$row row: chain at column $start ends on [expr {$previous eq {g} ? {a gate} : {a shared node}}]"
        }
    }

    # Chains start and end on contacts, which the parity puts in odd
    # columns, so chains that share no column leave an even column free
    # for the diffusion break between them.
    return $slots
}

# Height of the diffusion under a contact or shared node.
proc plan::node_height {slots column} {
    set height 300
    foreach side {-1 1} {
        set next [expr {$column + $side}]
        if {[dict exists $slots $next]} {
            lassign [dict get $slots $next] kind - width
            if {$kind eq "g" && $width > $height} {
                set height $width
            }
        }
    }
    return $height
}

# Poly contacts of a gate column as net y pairs. A gate with nothing
# above it takes the high contact, so that a wide n device fits under.
proc plan::gate_contacts {n_net p_net} {
    variable n_contact_y
    variable p_contact_y
    if {$n_net ne "" && $p_net ne "" && $n_net ne $p_net} {
        return [list $n_net $n_contact_y $p_net $p_contact_y]
    }
    if {$n_net ne ""} {
        return [list $n_net $p_contact_y]
    }
    if {$p_net ne ""} {
        return [list $p_net $p_contact_y]
    }
    return {}
}

# Height of the contacted part of a contact's diffusion.
proc plan::contact_height {slots column} {
    set height [node_height $slots $column]
    set reach [lindex [dict get $slots $column] 2]
    if {$reach > 0} {
        if {$reach < 300 || $reach > $height} {
            fail "contact at column $column is held to [expr {$reach / 1000.0}] um, outside 0.30 um and its diffusion"
        }
        set height $reach
    }
    return $height
}

# ------------------------------------------------------------------
# Terminals of each column on its Metal1 lane
# ------------------------------------------------------------------
# Returns column -> list of {net low high}, low and high in y.
proc plan::terminals {n_slots p_slots columns} {
    variable n_bottom
    variable p_bottom
    variable height
    variable rail_half
    variable lane_inset
    variable n_contact_y
    variable p_contact_y
    variable pad_half
    variable n_width_max

    set result [dict create]
    for {set column 1} {$column < $columns} {incr column} {
        set items {}
        set n_gate ""
        set p_gate ""
        if {[dict exists $n_slots $column]} {
            lassign [dict get $n_slots $column] kind net width
            switch -- $kind {
                c {
                    set top [expr {$n_bottom + [contact_height $n_slots $column] - $lane_inset}]
                    set low [expr {$net eq "VSS" ? -$rail_half : $n_bottom + $lane_inset}]
                    lappend items [list $net $low $top]
                }
                g { set n_gate $net }
            }
        }
        if {[dict exists $p_slots $column]} {
            lassign [dict get $p_slots $column] kind net width
            switch -- $kind {
                c {
                    set top [expr {$p_bottom + [contact_height $p_slots $column] - $lane_inset}]
                    if {$net eq "VDD"} {
                        set top [expr {$height + $rail_half}]
                    }
                    lappend items [list $net [expr {$p_bottom + $lane_inset}] $top]
                }
                g { set p_gate $net }
            }
        }
        if {$n_gate ne "" && $n_gate ne $p_gate && $p_gate ne ""} {
            set width [lindex [dict get $n_slots $column] 2]
            if {$width > $n_width_max} {
                fail "n gate at column $column is [expr {$width / 1000.0}] um wide, more than the poly contact allows"
            }
        }
        foreach {net y} [gate_contacts $n_gate $p_gate] {
            lappend items [list $net [expr {$y - $pad_half}] [expr {$y + $pad_half}]]
        }
        dict set result $column $items
    }
    return $result
}

# ------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------
# Every signal net that reaches two or more columns gets one Metal2
# track. Within a column the Metal1 of two nets must keep m1_space, and
# two nets on one track must leave a free column between their ends.

# Metal1 span of a net in a column, with its via at track y (or none).
proc plan::lane_span {pieces track} {
    variable via_pad_rise
    variable m1_length
    set low 1e9
    set high -1e9
    foreach {low_piece high_piece} $pieces {
        set low [expr {min($low, $low_piece)}]
        set high [expr {max($high, $high_piece)}]
    }
    if {$track ne ""} {
        set low [expr {min($low, $track - $via_pad_rise)}]
        set high [expr {max($high, $track + $via_pad_rise)}]
    }
    # short pieces grow away from the gap, where the other row's nets are
    if {$high - $low < $m1_length} {
        variable rail_half
        variable height
        variable m1_space
        set floor [expr {$rail_half + $m1_space}]
        set ceiling [expr {$height - $rail_half - $m1_space}]
        if {$low + $high < $::plan::n_contact_y + $::plan::p_contact_y} {
            set low [expr {max($floor, $high - $m1_length)}]
            set high [expr {max($high, $low + $m1_length)}]
        } else {
            set high [expr {min($ceiling, $low + $m1_length)}]
            set low [expr {min($low, $high - $m1_length)}]
        }
    }
    return [list [expr {int($low)}] [expr {int($high)}]]
}

# net -> column -> list of low high pairs
proc plan::net_pieces {terminals} {
    set pieces [dict create]
    dict for {column items} $terminals {
        foreach item $items {
            lassign $item net low high
            dict lappend pieces $net $column [list $low $high]
        }
    }
    set result [dict create]
    dict for {net list} $pieces {
        set by_column [dict create]
        foreach {column pair} $list {
            dict lappend by_column $column {*}$pair
        }
        dict set result $net $by_column
    }
    return $result
}

# Spans are {net low high}. Every column also holds the two rails, which
# belong to VSS and VDD, so a supply lane may run into its own rail.
proc plan::column_clear {spans} {
    variable m1_space
    variable rail_half
    variable height
    lappend spans [list VSS -$rail_half $rail_half] \
        [list VDD [expr {$height - $rail_half}] [expr {$height + $rail_half}]]
    for {set i 0} {$i < [llength $spans]} {incr i} {
        lassign [lindex $spans $i] net low high
        for {set j [expr {$i + 1}]} {$j < [llength $spans]} {incr j} {
            lassign [lindex $spans $j] other other_low other_high
            if {$other eq $net} continue
            if {max($other_low - $high, $low - $other_high) < $m1_space} {
                return 0
            }
        }
    }
    return 1
}

proc plan::assign_tracks {pieces} {
    variable supplies
    variable tracks

    set routed {}
    dict for {net by_column} $pieces {
        if {$net in $supplies || [dict size $by_column] < 2} continue
        set columns [lsort -integer [dict keys $by_column]]
        lappend routed [list $net [lindex $columns 0] [lindex $columns end] $columns]
    }

    # longest nets first, then by name so the result never depends on dict order
    set routed [lsort -index 0 $routed]
    set routed [lsort -command {apply {{a b} {
        expr {([lindex $b 2] - [lindex $b 1]) - ([lindex $a 2] - [lindex $a 1])}
    }}} $routed]

    if {![llength $routed]} {
        return {}
    }
    set count 0
    set assignment [place_net $pieces $routed [dict create] count]
    if {$assignment eq ""} {
        fail "no track assignment for [join [lmap r $routed {lindex $r 0}] { }] on [llength $tracks] tracks"
    }
    return $assignment
}

# Depth-first search that always extends the net with the fewest
# routes left, and backs out as soon as any net has none. Returns the
# whole assignment, or nothing.
proc plan::place_net {pieces routed assignment countName} {
    upvar $countName count
    variable tracks
    variable layers
    if {[dict size $assignment] == [llength $routed]} {
        return $assignment
    }
    if {[incr count] > 20000} {
        fail "track search gave up after 20000 steps"
    }
    set best ""
    set best_routes {}
    foreach entry $routed {
        set net [lindex $entry 0]
        if {[dict exists $assignment $net]} continue
        set routes {}
        foreach layer $layers {
            foreach track $tracks {
                set route [list $layer $track]
                if {[fits $pieces $routed $assignment $net $route]} {
                    lappend routes $route
                }
            }
        }
        if {$routes eq ""} {
            return {}
        }
        if {$best eq "" || [llength $routes] < [llength $best_routes]} {
            set best $net
            set best_routes $routes
        }
    }
    foreach route $best_routes {
        set found [place_net $pieces $routed [dict replace $assignment $best $route] count]
        if {$found ne ""} {
            return $found
        }
    }
    return {}
}

# A route is {layer y}. A Metal3 route leaves a Metal2 pad, about three
# columns long, on its track at each of its columns.
proc plan::occupancy {entry route} {
    lassign $entry net first last columns
    lassign $route layer y
    set items [list [list $layer $y $first $last]]
    if {$layer eq "metal3"} {
        foreach column $columns {
            lappend items [list metal2 $y $column $column]
        }
    }
    return $items
}

proc plan::fits {pieces routed assignment net route} {
    set entry [lsearch -inline -index 0 $routed $net]
    set mine [occupancy $entry $route]
    foreach other_entry $routed {
        set other [lindex $other_entry 0]
        if {![dict exists $assignment $other]} continue
        foreach a $mine {
            foreach b [occupancy $other_entry [dict get $assignment $other]] {
                if {[lrange $a 0 1] ne [lrange $b 0 1]} continue
                if {!([lindex $b 3] + 2 <= [lindex $a 2] || [lindex $a 3] + 2 <= [lindex $b 2])} {
                    return 0
                }
            }
        }
    }
    set trial [dict replace $assignment $net $route]
    dict for {column pair_list} [dict get $pieces $net] {
        set spans {}
        dict for {other by_column} $pieces {
            if {![dict exists $by_column $column]} continue
            set other_track ""
            if {[dict exists $trial $other]} {
                set other_track [lindex [dict get $trial $other] 1]
            } elseif {$other ni $::plan::supplies && [dict size $by_column] >= 2} {
                # not placed yet, judged when it is
                continue
            }
            lappend spans [list $other {*}[lane_span [dict get $by_column $column] $other_track]]
        }
        if {![column_clear $spans]} {
            return 0
        }
    }
    return 1
}

# Every column, with every net's lane, once the tracks are chosen.
proc plan::all_clear {pieces assignment} {
    set columns [dict create]
    dict for {net by_column} $pieces {
        set track ""
        if {[dict exists $assignment $net]} {
            set track [lindex [dict get $assignment $net] 1]
        }
        dict for {column pair_list} $by_column {
            dict lappend columns $column [list $net {*}[lane_span $pair_list $track]]
        }
    }
    dict for {column spans} $columns {
        if {![column_clear $spans]} {
            fail "Metal1 of two nets comes too near in column $column"
        }
    }
}

# ------------------------------------------------------------------
# Rectangles
# ------------------------------------------------------------------
# Returns a list of {layer x1 y1 x2 y2} in nm, and labels as
# {text layer x1 y1 x2 y2 port}.
proc plan::build {file} {
    variable pitch
    variable height
    variable rail_half
    variable tap_half
    variable nwell_bottom
    variable nwell_top
    variable nwell_over
    variable n_bottom
    variable p_bottom
    variable gate_half
    variable endcap
    variable gate_reach
    variable diff_half
    variable cut_half
    variable cut_inset
    variable lane_half
    variable pad_half
    variable n_contact_y
    variable p_contact_y
    variable via_half
    variable via_pad_half

    if {![file readable $file]} {
        fail "cannot read $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set spec [dict create]
    set interp [interp create -safe]
    set status [catch {
        interp eval $interp [list eval $text]
        foreach name {cell columns pins} {
            dict set spec $name [interp eval $interp [list set $name]]
        }
        dict set spec n [interp eval $interp {set chains(n)}]
        dict set spec p [interp eval $interp {set chains(p)}]
    } message]
    interp delete $interp
    if {$status} {
        fail "$file: $message"
    }
    set columns [dict get $spec columns]
    if {![string is integer -strict $columns] || $columns < 3} {
        fail "$file: columns '$columns' is not a whole number of at least 3"
    }
    set width [expr {$columns * $pitch}]

    set n_slots [read_chains n [dict get $spec n] $columns]
    set p_slots [read_chains p [dict get $spec p] $columns]
    dict for {column item} $p_slots {
        if {$column < 2 || $column > $columns - 2} {
            fail "p row: column $column is too near the side for the pSD clearance"
        }
    }

    set terminals [terminals $n_slots $p_slots $columns]
    set pieces [net_pieces $terminals]
    set assignment [assign_tracks $pieces]
    all_clear $pieces $assignment

    set shapes {}

    # rails, taps and well
    lappend shapes [list metal1 0 -$rail_half $width $rail_half]
    lappend shapes [list metal1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]]
    lappend shapes [list psd 0 -$tap_half $width $tap_half]
    lappend shapes [list nsd 0 [expr {$height - $tap_half}] $width [expr {$height + $tap_half}]]
    for {set x [expr {$pitch / 2}]} {$x < $width} {incr x $pitch} {
        lappend shapes [list psc [expr {$x - $cut_half}] -$cut_half [expr {$x + $cut_half}] $cut_half]
        lappend shapes [list nsc [expr {$x - $cut_half}] [expr {$height - $cut_half}] \
                            [expr {$x + $cut_half}] [expr {$height + $cut_half}]]
    }
    lappend shapes [list nwell -$nwell_over $nwell_bottom [expr {$width + $nwell_over}] $nwell_top]

    # diffusion, gates and contacts
    foreach row {n p} {
        set slots [set ${row}_slots]
        set bottom [set ${row}_bottom]
        set diff [expr {$row eq "n" ? "ndiff" : "pdiff"}]
        set cut [expr {$row eq "n" ? "ndc" : "pdc"}]
        dict for {column item} $slots {
            lassign $item kind net gate_width
            set x [expr {$column * $pitch}]
            if {$kind eq "g"} {
                lappend shapes [list $diff [expr {$x - $gate_reach}] $bottom \
                                    [expr {$x + $gate_reach}] [expr {$bottom + $gate_width}]]
            } else {
                set top [expr {$bottom + [node_height $slots $column]}]
                lappend shapes [list $diff [expr {$x - $diff_half}] $bottom [expr {$x + $diff_half}] $top]
                if {$kind eq "c"} {
                    set reach [expr {$bottom + [contact_height $slots $column]}]
                    lappend shapes [list $cut [expr {$x - $cut_half}] [expr {$bottom + $cut_inset}] \
                                        [expr {$x + $cut_half}] [expr {$reach - $cut_inset}]]
                }
            }
        }
    }

    # poly: one gate per column, split when the n and p gates differ
    for {set column 2} {$column < $columns} {incr column 2} {
        set x [expr {$column * $pitch}]
        set n_net ""
        set p_net ""
        if {[dict exists $n_slots $column]} {
            lassign [dict get $n_slots $column] - n_net n_width
        }
        if {[dict exists $p_slots $column]} {
            lassign [dict get $p_slots $column] - p_net p_width
        }
        if {$n_net eq "" && $p_net eq ""} continue
        set contacts {}
        foreach {net y} [gate_contacts $n_net $p_net] {
            lappend contacts $y
        }
        if {$p_net ne "" && ($n_net eq "" || $n_net eq $p_net)} {
            # one poly line, from the n endcap or the p contact to the p endcap
            set low [expr {$n_net eq "" ? $p_contact_y - $pad_half : $n_bottom - $endcap}]
            lappend shapes [list poly [expr {$x - $gate_half}] $low \
                                [expr {$x + $gate_half}] [expr {$p_bottom + $p_width + $endcap}]]
        } elseif {$p_net eq ""} {
            lappend shapes [list poly [expr {$x - $gate_half}] [expr {$n_bottom - $endcap}] \
                                [expr {$x + $gate_half}] [expr {$p_contact_y + $pad_half}]]
        } else {
            lappend shapes [list poly [expr {$x - $gate_half}] [expr {$n_bottom - $endcap}] \
                                [expr {$x + $gate_half}] [expr {$n_contact_y + $pad_half}]]
            lappend shapes [list poly [expr {$x - $gate_half}] [expr {$p_contact_y - $pad_half}] \
                                [expr {$x + $gate_half}] [expr {$p_bottom + $p_width + $endcap}]]
        }
        foreach y $contacts {
            lappend shapes [list poly [expr {$x - $pad_half}] [expr {$y - $pad_half}] \
                                [expr {$x + $pad_half}] [expr {$y + $pad_half}]]
            lappend shapes [list pc [expr {$x - $cut_half}] [expr {$y - $cut_half}] \
                                [expr {$x + $cut_half}] [expr {$y + $cut_half}]]
        }
    }

    # Metal1 lanes, vias and tracks
    variable pad_reach
    variable via_pad_rise
    set lanes [dict create]
    dict for {net by_column} $pieces {
        set layer ""
        set track ""
        if {[dict exists $assignment $net]} {
            lassign [dict get $assignment $net] layer track
        }
        dict for {column pair_list} $by_column {
            set x [expr {$column * $pitch}]
            lassign [lane_span $pair_list $track] low high
            lappend shapes [list metal1 [expr {$x - $lane_half}] $low [expr {$x + $lane_half}] $high]
            dict lappend lanes $net [list $column $low $high]
            if {$track eq ""} continue
            lappend shapes [list metal1 [expr {$x - $via_pad_half}] [expr {$track - $via_pad_rise}] \
                                [expr {$x + $via_pad_half}] [expr {$track + $via_pad_rise}]]
            lappend shapes [list via1 [expr {$x - $via_half}] [expr {$track - $via_half}] \
                                [expr {$x + $via_half}] [expr {$track + $via_half}]]
            if {$layer eq "metal3"} {
                lappend shapes [list metal2 [expr {$x - $pad_reach}] [expr {$track - $via_half}] \
                                    [expr {$x + $pad_reach}] [expr {$track + $via_half}]]
                lappend shapes [list via2 [expr {$x - $via_half}] [expr {$track - $via_half}] \
                                    [expr {$x + $via_half}] [expr {$track + $via_half}]]
            }
        }
        if {$track ne ""} {
            set used [lsort -integer [dict keys $by_column]]
            set left [expr {[lindex $used 0] * $pitch - $via_pad_half}]
            set right [expr {[lindex $used end] * $pitch + $via_pad_half}]
            lappend shapes [list $layer $left [expr {$track - $via_half}] $right [expr {$track + $via_half}]]
        }
    }

    # labels sit on bare Metal1, because Magic moves a label that
    # touches a contact or via onto that layer
    set cuts [dict create]
    foreach shape $shapes {
        lassign $shape type x1 y1 x2 y2
        if {$type ni {ndc pdc pc via1}} continue
        dict lappend cuts [expr {($x1 + $x2) / 2 / $pitch}] [list $y1 $y2]
    }
    proc bare {cuts column low high} {
        if {![dict exists $cuts $column]} {
            return 1
        }
        foreach cut [dict get $cuts $column] {
            if {[lindex $cut 0] < $high && [lindex $cut 1] > $low} {
                return 0
            }
        }
        return 1
    }

    # labels: ports on a pin-grid point of their lane, others anywhere
    set labels {}
    lappend labels [list VSS metal1 0 -$rail_half $width $rail_half 1]
    lappend labels [list VDD metal1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}] 1]
    foreach net [dict get $spec pins] {
        if {![dict exists $lanes $net]} {
            fail "pin $net has no Metal1"
        }
        set placed 0
        foreach lane [lsort -integer -index 0 [dict get $lanes $net]] {
            lassign $lane column low high
            set x [expr {$column * $pitch}]
            for {set y 420} {$y < $height} {incr y 420} {
                if {$y - $lane_half >= $low && $y + $lane_half <= $high
                    && [bare $cuts $column [expr {$y - $lane_half}] [expr {$y + $lane_half}]]} {
                    lappend labels [list $net metal1 [expr {$x - $lane_half}] [expr {$y - $lane_half}] \
                                        [expr {$x + $lane_half}] [expr {$y + $lane_half}] 1]
                    set placed 1
                    break
                }
            }
            if {$placed} break
        }
        if {!$placed} {
            fail "pin $net covers no point of the pin grid"
        }
    }

    return [dict create cell [dict get $spec cell] width $width height $height \
                shapes $shapes labels $labels tracks $assignment]
}
