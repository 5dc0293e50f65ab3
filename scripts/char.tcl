# ------------------------------------------------------------------
# char.tcl   characterise mavote cells into Liberty
# ------------------------------------------------------------------
# Usage: tclsh scripts/char.tcl --corner NAME [--jobs N] [CELL ...]

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder library.tcl]
source [file join $script_folder liberty.tcl]
source [file join $script_folder char session.tcl]
source [file join $script_folder char search.tcl]
source [file join $script_folder char bench.tcl]

namespace eval char {
    variable root [file dirname $script_folder]
    variable config signoff/mavote.toml


    variable header_attributes {
        {delay_model                    bare}
        {capacitive_load_unit           complex}
        {current_unit                   string}
        {leakage_power_unit             string}
        {pulling_resistance_unit        string}
        {time_unit                      string}
        {voltage_unit                   string}
        {input_threshold_pct_fall       number}
        {input_threshold_pct_rise       number}
        {output_threshold_pct_fall      number}
        {output_threshold_pct_rise      number}
        {slew_derate_from_library       number}
        {slew_lower_threshold_pct_fall  number}
        {slew_lower_threshold_pct_rise  number}
        {slew_upper_threshold_pct_fall  number}
        {slew_upper_threshold_pct_rise  number}
        {nom_process                    number}
        {nom_temperature                number}
        {nom_voltage                    number}
    }

    variable ng

    # 1 searches each constraint table in a child session of its own,
    # as the command line does; 0 searches them in the cell's session
    variable tables_apart 0
}

proc char::fail {message} {
    return -code error -errorcode CHAR $message
}

# ------------------------------------------------------------------ corners
proc char::pdk_root {} {
    global env
    if {[info exists env(PDK_ROOT)]} {
        return $env(PDK_ROOT)
    }
    return /opt/pdk
}

proc char::kit_liberty {name} {
    return [file join [pdk_root] ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$name.lib]
}

proc char::kit_corners {} {
    set names {}
    foreach path [glob -nocomplain [kit_liberty *]] {
        regexp {sg13g2_stdcell_(.*)\.lib$} [file tail $path] -> name
        lappend names $name
    }
    return [lsort $names]
}

# A corner is known by the name of the kit's Liberty file, which also
# gives its voltage and temperature.
proc char::corner {name} {
    set pattern {^(typ|slow|fast)_(\d+)p(\d+)V_(m?)(\d+)C$}
    if {![regexp $pattern $name -> speed volts decimals minus degrees]
            || ![file exists [kit_liberty $name]]} {
        fail "unknown corner '$name' (kit corners: [join [kit_corners] {, }])"
    }
    set section [dict get {typ mos_tt slow mos_ss fast mos_ff} $speed]
    set vdd [expr {double("$volts.$decimals")}]
    set temperature [expr {$minus eq "m" ? -$degrees : $degrees}]
    set header [list \
        ".lib cornerMOSlv.lib $section" \
        ".temp $temperature" \
        ".option reltol=1e-4"]
    return [dict create name $name section $section vdd $vdd temperature $temperature \
        header $header]
}

# Library header and templates of the kit's Liberty for the corner.
proc char::kit_header {corner} {
    variable header_attributes
    set path [kit_liberty [dict get $corner name]]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set end [string first "  cell (" $text]
    if {$end < 0} {
        fail "$path holds no cell"
    }
    set library [liberty::group [liberty::parse "[string range $text 0 $end-1]\n\}\n"] library]
    set body [liberty::body $library]

    set attributes {}
    foreach item $header_attributes {
        lassign $item name form
        lappend attributes [list $name [liberty::attribute $body $name] $form]
    }
    foreach {key value} [list nom_voltage [dict get $corner vdd] \
            nom_temperature [dict get $corner temperature]] {
        if {abs([liberty::attribute $body $key] - $value) > 1e-6} {
            fail "$path gives $key [liberty::attribute $body $key], not $value"
        }
    }

    set operating [liberty::group $body operating_conditions]
    set operating_body [liberty::body $operating]
    set conditions [dict create name [dict get $corner name]]
    foreach key {process temperature voltage} {
        dict set conditions $key [liberty::attribute $operating_body $key]
    }

    set templates {}
    foreach statement $body {
        lassign $statement type kind arguments template_body
        if {$type ne "group" || $kind ni {lu_table_template power_lut_template}} continue
        set variables {}
        set indices {}
        foreach key {variable_1 variable_2 variable_3} {
            set variable [liberty::attribute $template_body $key {}]
            if {$variable ne ""} {
                lappend variables $variable
            }
        }
        foreach key {index_1 index_2 index_3} {
            set index [liberty::attribute $template_body $key {}]
            if {$index ne ""} {
                lappend indices [liberty::vector [lindex $index 0] "$kind $key"]
            }
        }
        lappend templates [dict create kind $kind name [lindex $arguments 0] \
            variables $variables indices $indices]
    }
    return [dict create attributes $attributes operating $conditions templates $templates \
        max_transition [liberty::attribute $body default_max_transition]]
}

proc char::template {kit name variables} {
    foreach template [dict get $kit templates] {
        if {[dict get $template name] eq $name} {
            if {[dict get $template variables] ne $variables} {
                fail "kit template $name has variables [dict get $template variables]"
            }
            return $template
        }
    }
    fail "the kit's Liberty has no template $name"
}

# ------------------------------------------------------------------ cells
proc char::library_cells {} {
    variable root
    variable config
    if {[catch {library::cells $root $config} cells]} {
        fail $cells
    }
    return $cells
}

proc char::lef_area {cell} {
    variable root
    set path [file join $root lef $cell.lef]
    if {![file readable $path]} {
        fail "$cell: missing lef/$cell.lef"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set pattern "MACRO\\s+$cell\\M.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;"
    if {![regexp $pattern $text -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        fail "$cell: lef/$cell.lef gives no SIZE for MACRO $cell"
    }
    return [expr {$width * $height}]
}

# ------------------------------------------------------------------ helpers
# Runs body in the caller; an error is given the cell, corner and step.
proc char::step {cell corner what body} {
    if {[catch {uplevel 1 $body} result options]} {
        if {[dict get $options -errorcode] eq "CHAR"} {
            return -options $options $result
        }
        fail "$cell [dict get $corner name]: $what: $result"
    }
    return $result
}

# Larger value of each entry over several equal-shaped lists of rows
proc char::larger {tables} {
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set rows {}
        foreach row_a $result row_b $table {
            if {[llength $row_a] != [llength $row_b]} {
                error "tables of different shape"
            }
            set row {}
            foreach a $row_a b $row_b {
                lappend row [expr {max($a, $b)}]
            }
            lappend rows $row
        }
        if {[llength $result] != [llength $table]} {
            error "tables of different shape"
        }
        set result $rows
    }
    return $result
}

proc char::range_of {values} {
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

proc char::table {template rows} {
    set table [dict create template [dict get $template name] values $rows]
    set number 0
    foreach index [dict get $template indices] {
        dict set table index_[incr number] $index
    }
    return $table
}

proc char::ns {value} {
    return [format %.4g $value]
}

# Seed of a constraint search from the results of neighbouring points
proc char::seed {results i j data_slews clock_slews default} {
    if {$i == 0 && $j == 0} {
        return $default
    }
    if {$i > 0 && $j > 0} {
        return [expr {[dict get $results [expr {$i - 1}],$j] + [dict get $results $i,[expr {$j - 1}]]
            - [dict get $results [expr {$i - 1}],[expr {$j - 1}]]}]
    }
    if {$i == 0} {
        set previous [dict get $results 0,[expr {$j - 1}]]
        if {$j < 2} {
            return $previous
        }
        set before [dict get $results 0,[expr {$j - 2}]]
        set scale [expr {([lindex $clock_slews $j] - [lindex $clock_slews $j-1])
            / ([lindex $clock_slews $j-1] - [lindex $clock_slews $j-2])}]
        return [expr {$previous + ($previous - $before) * $scale}]
    }
    set previous [dict get $results [expr {$i - 1}],0]
    if {$i < 2} {
        return $previous
    }
    set before [dict get $results [expr {$i - 2}],0]
    set scale [expr {([lindex $data_slews $i] - [lindex $data_slews $i-1])
        / ([lindex $data_slews $i-1] - [lindex $data_slews $i-2])}]
    return [expr {$previous + ($previous - $before) * $scale}]
}

# ------------------------------------------------------------------ power checks
# Charge into a pin is positive on either edge, and a rise and a fall
# together cost energy. A single edge may return energy through
# gate-drain coupling (CLK low and D rising does so here and in the
# kit's own flip-flop), so it is not refused alone.
proc char::check_capacitance {cell corner pin edge value where} {
    if {$value < 0} {
        fail [format "%s %s: %s %s capacitance %.4g pF is negative %s" \
            $cell [dict get $corner name] $pin $edge $value $where]
    }
}

proc char::check_energy {cell corner pin rise fall where} {
    if {$rise + $fall < 0} {
        fail [format "%s %s: %s rise plus fall internal energy %.4g pJ is negative %s\
            (rise %.4g, fall %.4g)" $cell [dict get $corner name] $pin \
            [expr {$rise + $fall}] $where $rise $fall]
    }
}

# Energy and capacitance of one input pin at one slew, both stored
# states, checked before they are kept
proc char::pin_power {cell corner pin name slew fastest clock_high leak} {
    variable ng
    set result [step $cell $corner "$name energy at slew [ns $slew] ns" {
        bench::toggle ng $corner $pin $slew $fastest $clock_high $leak
    }]
    foreach instance {a b} stored {0 1} {
        set figures [dict get $result $instance]
        set where "at slew [ns $slew] ns with Q = $stored"
        if {$pin eq "data"} {
            append where " and CLK = $clock_high"
        }
        foreach edge {rise fall} {
            check_capacitance $cell $corner $name $edge \
                [dict get $figures ${edge}_capacitance] $where
        }
        check_energy $cell $corner $name [dict get $figures rise_energy] \
            [dict get $figures fall_energy] $where
    }
    return $result
}

# ------------------------------------------------------------------ constraint searches
# Probes of the searches at the given positions of a pair, the others
# given no parameter. A probe error names its position in the subset.
proc char::probe_some {positions probe parameters} {
    set all {"" ""}
    foreach position $positions parameter $parameters {
        lset all $position $parameter
    }
    if {[catch {{*}$probe $all} outcomes options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "SEARCH"} {
            dict set options -errorcode [list SEARCH [lsearch $positions [lindex $code 1]]]
        }
        return -options $options $outcomes
    }
    return [lmap position $positions {lindex $outcomes $position}]
}

# Settled CQ of each changing instance of a grid point at one load,
# found once and kept in the caller's settled
proc char::point_settled {point searches load} {
    upvar 1 settled settled
    variable ng
    lassign $point cell corner recipe kind data_slew clock_slew fastest where
    set key [list $kind $data_slew $clock_slew $load]
    if {![dict exists $settled $key]} {
        dict set settled $key [step $cell $corner \
            "settled CLK to Q for $kind $where, load [ns $load] pF" {
            bench::constraint_settled ng $corner $recipe $kind $data_slew $clock_slew \
                $fastest $load $searches
        }]
    }
    return [dict get $settled $key]
}

# Runs script in the caller; an error names the constraint and grid point
proc char::at_point {point edge where script} {
    lassign $point cell corner recipe kind
    if {[catch {uplevel 1 $script} results options]} {
        set what "${kind}_rising"
        if {[lindex [dict get $options -errorcode] 0] eq "SEARCH"} {
            append what " ${edge}_constraint"
        }
        fail "$cell [dict get $corner name]: $what $where: $results"
    }
    return $results
}

# Edge of the constraint tables whose search captures want
proc char::edge_of {kind want} {
    return [expr {($kind eq "setup") == $want ? "rise" : "fall"}]
}

# One search of a grid point over all its instances: at the smallest
# load, then its result probed at the largest load and searched on
# upwards from it where that load needs more. point is {cell corner
# recipe kind data_slew clock_slew fastest where}, the search is the one
# at position (0 captures 1, 1 captures 0) of bench::constraint_probe,
# and the caller's settled keeps the settled CQs found.
proc char::constraint_point {point searches position smallest largest spec upper} {
    upvar 1 settled settled
    lassign $point cell corner recipe kind data_slew clock_slew fastest where
    set edge [edge_of $kind [expr {1 - $position}]]
    set probes {}
    foreach load [list $smallest $largest] {
        dict set probes $load [list char::probe_some [list $position] \
            [list bench::constraint_probe ::char::ng $corner $recipe $kind $data_slew \
                $clock_slew $fastest $load $searches [point_settled $point $searches $load]]]
    }

    set result [lindex [at_point $point $edge $where {
        search::together [dict get $probes $smallest] [list $spec]
    }] 0]
    set outcome [lindex [at_point $point $edge "$where, largest load" {
        {*}[dict get $probes $largest] [list $result]
    }] 0]
    if {$outcome ne "captured"} {
        set half [expr {$search::resolution / 2.0}]
        set result [lindex [at_point $point $edge "$where, largest load" {
            search::together [dict get $probes $largest] \
                [list [list [expr {$result + $half}] $half $result $upper]]
        }] 0]
    }
    return $result
}

# Rows of one constraint table of a cell: kind setup or hold, and the
# data edge of the search that captures want. Each entry is the longest
# over the instances of bench::constraint_searches that capture want.
proc char::constraint_table {cell corner kit netlist kind want} {
    set recipe [dict get $library::recipes $cell]
    lassign [dict get [template $kit TIMING_DELAY_7x7ds1 \
        {input_net_transition total_output_net_capacitance}] indices] slews loads
    lassign [dict get [template $kit CONSTRAINT_4x4 \
        {constrained_pin_transition related_pin_transition}] indices] data_slews clock_slews
    set fastest [lindex $slews 0]
    set smallest [tcl::mathfunc::min {*}$loads]
    set largest [tcl::mathfunc::max {*}$loads]
    set position [expr {1 - $want}]
    set default [expr {$kind eq "setup" ? 0.05 : 0.0}]

    set found [dict create]
    set settled [dict create]
    for {set i 0} {$i < [llength $data_slews]} {incr i} {
        set data_slew [lindex $data_slews $i]
        set searches [lsearch -all -inline -index 1 \
            [bench::constraint_searches $kind $data_slew $fastest] $want]
        constraint_deck $cell $corner $netlist $recipe $searches
        for {set j 0} {$j < [llength $clock_slews]} {incr j} {
            set clock_slew [lindex $clock_slews $j]
            set where "at data slew [ns $data_slew] ns, clock slew [ns $clock_slew] ns"
            lassign [bench::constraint_bounds $kind $data_slew $clock_slew] lower upper
            set seed [seed $found $i $j $data_slews $clock_slews $default]
            set halfwidth [expr {$i == 0 && $j == 0 ? 0.1 : 0.01}]
            set spec [list [expr {min($upper, max($lower, $seed))}] $halfwidth $lower $upper]
            set point [list $cell $corner $recipe $kind $data_slew $clock_slew $fastest $where]
            set result [constraint_point $point $searches $position $smallest $largest \
                $spec $upper]
            # to the femtosecond, so that a bisection's rounding error
            # near 0 is not written as 3.5e-18 ns
            dict set found $i,$j [expr {round($result * 1e6) / 1e6}]
        }
    }
    set rows {}
    for {set i 0} {$i < [llength $data_slews]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $clock_slews]} {incr j} {
            lappend row [dict get $found $i,$j]
        }
        lappend rows $row
    }
    return $rows
}

# Loads the constraint deck of a set of searches unless it is loaded
proc char::constraint_deck {cell corner netlist recipe searches} {
    variable ng
    variable loaded_searches
    set names [lmap search $searches {lindex $search 0}]
    if {[info exists loaded_searches] && $loaded_searches eq $names} {
        return
    }
    set deck [file join [dict get $ng folder] ${cell}_constraint.sp]
    set handle [open $deck w]
    puts -nonewline $handle [step $cell $corner "constraint bench" {
        bench::deck $cell $corner $netlist $recipe [bench::constraint_instances $searches]
    }]
    close $handle
    step $cell $corner "loading $deck" {
        session::values [session::send ng [list "remcirc" "source [file normalize $deck]"]] {}
    }
    set loaded_searches $names
}

# ------------------------------------------------------------------ one cell
proc char::characterise {cell corner kit netlist} {
    # the constraint searches run beside the rest, in sessions of their own
    set children [start_tables $cell $corner]
    if {[catch {characterise_rest $cell $corner $kit $netlist $children} result options]} {
        stop_tables $children
        return -options $options $result
    }
    return $result
}

proc char::characterise_rest {cell corner kit netlist children} {
    variable ng
    set recipe [dict get $library::recipes $cell]
    set vdd [dict get $corner vdd]
    set clock [dict get $recipe clock]
    set data [dict get $recipe data]
    set output [dict get $recipe output]

    set delay_template [template $kit TIMING_DELAY_7x7ds1 \
        {input_net_transition total_output_net_capacitance}]
    set power_template [template $kit POWER_7x7ds1 \
        {input_transition_time total_output_net_capacitance}]
    set passive_template [template $kit passive_POWER_7x1ds1 input_transition_time]
    set constraint_template [template $kit CONSTRAINT_4x4 \
        {constrained_pin_transition related_pin_transition}]
    lassign [dict get $delay_template indices] slews loads
    if {[dict get $power_template indices] ne [dict get $delay_template indices]} {
        fail "the kit's power and delay templates have different indices"
    }
    set passive_slews [lindex [dict get $passive_template indices] 0]
    set fastest [lindex $slews 0]
    set smallest_load [tcl::mathfunc::min {*}$loads]
    set largest_load [tcl::mathfunc::max {*}$loads]
    set area [lef_area $cell]

    # leakage first, from decks of its own, before the bench is loaded
    set leakage [step $cell $corner "leakage" {
        bench::leakage ng $cell $corner $netlist $recipe
    }]

    set deck [file join [dict get $ng folder] $cell.sp]
    set handle [open $deck w]
    puts -nonewline $handle [step $cell $corner "bench" {
        bench::deck $cell $corner $netlist $recipe
    }]
    close $handle
    step $cell $corner "loading $deck" {
        session::values [session::send ng [list "source [file normalize $deck]"]] {}
    }

    set leak_of [list apply {{leakage clock data output levels} {
        lassign $levels c d q
        set when [join [list [expr {$c ? $clock : "!$clock"}] \
            [expr {$d ? $data : "!$data"}] [expr {$q ? $output : "!$output"}]] &]
        return [dict get $leakage $when]
    }} $leakage $clock $data $output]

    # clock to Q, with internal energy
    set tables [dict create]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set slew [lindex $slews $i]
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set load [lindex $loads $j]
            set where "at $clock slew [ns $slew] ns, load [ns $load] pF"
            set point [step $cell $corner "$clock to $output $where" {
                bench::clock_edge ng $corner $slew $load \
                    [{*}$leak_of {0 1 0}] [{*}$leak_of {0 0 1}]
            }]
            check_energy $cell $corner $output [dict get $point rise_energy] \
                [dict get $point fall_energy] $where
            dict for {key value} $point {
                dict set tables $key $i,$j $value
            }
        }
    }
    foreach key {rise_delay rise_slew fall_delay fall_slew rise_energy fall_energy} {
        set rows {}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            set row {}
            for {set j 0} {$j < [llength $loads]} {incr j} {
                lappend row [dict get $tables $key $i,$j]
            }
            lappend rows $row
        }
        set grid($key) $rows
    }

    # clock and data pin energy and capacitance
    set power [dict create]
    foreach {pin clock_high name} [list clock 0 $clock data 0 $data data 1 $data] {
        foreach slew $passive_slews {
            if {$pin eq "clock"} {
                set leak [dict create \
                    a_first [{*}$leak_of {0 0 0}] a_second [{*}$leak_of {1 0 0}] \
                    b_first [{*}$leak_of {0 1 1}] b_second [{*}$leak_of {1 1 1}]]
            } else {
                set c $clock_high
                set leak [dict create \
                    a_first [{*}$leak_of [list $c 0 0]] a_second [{*}$leak_of [list $c 1 0]] \
                    b_first [{*}$leak_of [list $c 1 1]] b_second [{*}$leak_of [list $c 0 1]]]
            }
            set result [pin_power $cell $corner $pin $name $slew $fastest $clock_high $leak]
            foreach instance {a b} stored {0 1} {
                set state [list $pin $clock_high $stored]
                dict for {key value} [dict get $result $instance] {
                    set so_far {}
                    if {[dict exists $power $state $key]} {
                        set so_far [dict get $power $state $key]
                    }
                    dict set power $state $key [linsert $so_far end $value]
                }
            }
        }
    }
    proc_power_tables

    # setup and hold tables, from the searches started above
    set constraints [finish_tables $cell $corner $kit $netlist $children]

    # Liberty cell
    set leakage_states {}
    foreach clock_level {0 1} {
        foreach data_level {0 1} {
            foreach stored {0 1} {
                set when [join [list [bench::state_text $clock $clock_level] \
                    [bench::state_text $data $data_level] [bench::state_text $output $stored]] &]
                lappend leakage_states [list $when [dict get $leakage $when]]
            }
        }
    }
    set max_transition [dict get $kit max_transition]
    set pins {}
    lappend pins [input_pin $clock true $max_transition $pin_capacitance($clock) \
        $pin_power($clock) {}]
    set timings {}
    foreach kind {hold setup} {
        lappend timings [dict create \
            attributes [list [list related_pin $clock string] \
                [list timing_type ${kind}_rising bare]] \
            rise_constraint [table $constraint_template [dict get $constraints $kind rise]] \
            fall_constraint [table $constraint_template [dict get $constraints $kind fall]]]
    }
    lappend pins [input_pin $data false $max_transition $pin_capacitance($data) \
        $pin_power($data) $timings]
    lappend pins [dict create name $output \
        attributes [list {direction output bare} {function IQ string} \
            [list min_capacitance $smallest_load number] \
            [list max_capacitance $largest_load number]] \
        timing [list [dict create \
            attributes [list [list related_pin $clock string] {timing_sense non_unate bare} \
                {timing_type rising_edge bare}] \
            cell_rise [table $delay_template $grid(rise_delay)] \
            rise_transition [table $delay_template $grid(rise_slew)] \
            cell_fall [table $delay_template $grid(fall_delay)] \
            fall_transition [table $delay_template $grid(fall_slew)]]] \
        internal_power [list [dict create \
            attributes [list [list related_pin $clock string]] \
            rise_power [table $power_template $grid(rise_energy)] \
            fall_power [table $power_template $grid(fall_energy)]]]]

    return [dict create name $cell area $area leakage $leakage_states \
        ff [dict create state IQ inverse IQN clocked_on $clock next_state $data] \
        pins $pins]
}

# Pin energy groups (one for each state, and one with no condition that
# holds the larger value of every state) and the capacitance range.
# Runs in characterise's frame.
proc char::proc_power_tables {} {
    uplevel 1 {
        foreach name [list $clock $data] {
            set pin_power($name) {}
            set pin_capacitance($name) {}
        }
        set capacitance_rise($clock) {}
        set capacitance_fall($clock) {}
        set capacitance_rise($data) {}
        set capacitance_fall($data) {}
        set state_tables($clock) {}
        set state_tables($data) {}
        dict for {state values} $power {
            lassign $state pin clock_high stored
            if {$pin eq "clock"} {
                set name $clock
                set when [expr {$stored ? "$data&$output" : "!$data&!$output"}]
            } else {
                set name $data
                set when [join [list [bench::state_text $clock $clock_high] \
                    [bench::state_text $output $stored]] &]
            }
            set rise [list [dict get $values rise_energy]]
            set fall [list [dict get $values fall_energy]]
            lappend pin_power($name) [dict create \
                attributes [list [list when $when string]] \
                rise_power [table $passive_template $rise] \
                fall_power [table $passive_template $fall]]
            lappend state_tables($name) [list $rise $fall]
            lappend capacitance_rise($name) {*}[dict get $values rise_capacitance]
            lappend capacitance_fall($name) {*}[dict get $values fall_capacitance]
        }
        foreach name [list $clock $data] {
            set rises {}
            set falls {}
            foreach pair $state_tables($name) {
                lappend rises [lindex $pair 0]
                lappend falls [lindex $pair 1]
            }
            lappend pin_power($name) [dict create attributes {} \
                rise_power [table $passive_template [char::larger $rises]] \
                fall_power [table $passive_template [char::larger $falls]]]
            set pin_capacitance($name) [dict create \
                rise [char::range_of $capacitance_rise($name)] \
                fall [char::range_of $capacitance_fall($name)]]
        }
    }
}

proc char::input_pin {name clock max_transition capacitance power timings} {
    lassign [dict get $capacitance rise] rise_low rise_high
    lassign [dict get $capacitance fall] fall_low fall_high
    set attributes {}
    if {$clock} {
        lappend attributes {clock true bare}
    }
    lappend attributes {direction input bare}
    if {!$clock} {
        lappend attributes {nextstate_type data string}
    }
    lappend attributes \
        [list max_transition $max_transition number] \
        [list capacitance [expr {max($rise_high, $fall_high)}] number] \
        [list rise_capacitance $rise_high number] \
        [list rise_capacitance_range [list [liberty::format_number $rise_low range] \
            [liberty::format_number $rise_high range]] complex] \
        [list fall_capacitance $fall_high number] \
        [list fall_capacitance_range [list [liberty::format_number $fall_low range] \
            [liberty::format_number $fall_high range]] complex]
    set pin [dict create name $name attributes $attributes internal_power $power]
    if {[llength $timings]} {
        dict set pin timing $timings
    }
    return $pin
}

# ------------------------------------------------------------------ constraint sessions
# Run folder of one constraint table
proc char::table_folder {corner kind want} {
    variable root
    return [file join $root build char [dict get $corner name]_${kind}_[edge_of $kind $want]]
}

# Starts a child session for each constraint table, or none where the
# tables are searched in this session
proc char::start_tables {cell corner} {
    variable tables_apart
    if {!$tables_apart} {
        return {}
    }
    if {![info exists ::char::children]} {
        set ::char::children {}
    }
    set children {}
    foreach kind {setup hold} {
        foreach want {1 0} {
            file delete -force [file join [table_folder $corner $kind $want] $cell.rows]
            set channel [open |[list [info nameofexecutable] $::char_script \
                --corner [dict get $corner name] --search $kind:$want $cell 2>@1] r]
            fconfigure $channel -blocking 0 -buffering line
            dict set ::char::children $channel open
            fileevent $channel readable [list char::child_output $channel]
            lappend children [list $kind $want $channel]
        }
    }
    return $children
}

proc char::stop_tables {children} {
    foreach child $children {
        set channel [lindex $child 2]
        if {[dict get $::char::children $channel] eq "open"} {
            foreach id [pid $channel] {
                catch {exec kill $id}
            }
        }
    }
}

# Constraint tables as {kind {edge rows ...}}, from the child sessions
# or searched here
proc char::finish_tables {cell corner kit netlist children} {
    set constraints [dict create]
    if {![llength $children]} {
        variable loaded_searches
        unset -nocomplain loaded_searches
        foreach kind {setup hold} {
            foreach want {1 0} {
                dict set constraints $kind [edge_of $kind $want] \
                    [constraint_table $cell $corner $kit $netlist $kind $want]
            }
        }
        return $constraints
    }

    set channels [lmap child $children {lindex $child 2}]
    while {[lsearch -exact [lmap channel $channels {dict get $::char::children $channel}] open] >= 0} {
        vwait ::char::children
    }
    foreach child $children {
        lassign $child kind want channel
        set what "$cell [dict get $corner name]: ${kind}_rising [edge_of $kind $want]_constraint"
        if {[dict get $::char::children $channel] ne "ok"} {
            fail "$what: its session failed"
        }
        dict set constraints $kind [edge_of $kind $want] \
            [read_rows [file join [table_folder $corner $kind $want] $cell.rows] $kit $what]
    }
    return $constraints
}

# Rows written by a child session, checked against the kit's constraint
# template
proc char::read_rows {path kit what} {
    lassign [dict get [template $kit CONSTRAINT_4x4 \
        {constrained_pin_transition related_pin_transition}] indices] data_slews clock_slews
    if {[catch {set handle [open $path]} message]} {
        fail "$what: no rows from its session ($message)"
    }
    set rows [read $handle]
    close $handle
    set good [expr {[string is list $rows] && [llength $rows] == [llength $data_slews]}]
    foreach row [expr {$good ? $rows : {}}] {
        if {![string is list $row] || [llength $row] != [llength $clock_slews]} {
            set good 0
            break
        }
        foreach value $row {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                set good 0
            }
        }
    }
    if {!$good} {
        fail "$what: garbled rows in $path"
    }
    return $rows
}

# One constraint table in a session of its own, written to its folder
proc char::run_table {corner_name cell kind want} {
    variable root
    variable ng
    set corner [corner $corner_name]
    set kit [kit_header $corner]
    set folder [table_folder $corner $kind $want]
    set ng [open_session $folder]
    set status [catch {
        set start [clock milliseconds]
        set rows [constraint_table $cell $corner $kit \
            [file join $root build extracted $cell.spice] $kind $want]
        set handle [open [file join $folder $cell.rows] w]
        puts $handle [join [lmap row $rows {list $row}] \n]
        close $handle
        puts [format "char: %s %s %s_rising %s_constraint %.1f s" $cell $corner_name $kind \
            [edge_of $kind $want] [expr {([clock milliseconds] - $start) / 1000.0}]]
        flush stdout
    } message options]
    session::close_session ng
    if {$status} {
        return -options $options $message
    }
}

# ngspice session in a run folder of its own, one thread
proc char::open_session {folder} {
    file mkdir $folder
    file copy -force [file join [pdk_root] ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set ::env(PDK) ihp-sg13g2
    set ::env(PDK_ROOT) [pdk_root]
    set session [session::open_session $folder]
    if {[catch {session::values [session::send session [list "set num_threads=1"]] {}} message]} {
        session::close_session session
        error $message
    }
    return $session
}

# ------------------------------------------------------------------ session
proc char::run_session {corner_name cells folder_name} {
    variable root
    variable ng
    set corner [corner $corner_name]
    set kit [kit_header $corner]
    set ng [open_session [file join $root build char $folder_name]]
    set status [catch {
        foreach cell $cells {
            set start [clock milliseconds]
            set netlist [file join $root build extracted $cell.spice]
            set characterised [characterise $cell $corner $kit $netlist]
            set library [dict create \
                name mavote_$corner_name \
                generator "tclsh scripts/char.tcl --corner $corner_name from build/extracted/$cell.spice" \
                attributes [dict get $kit attributes] \
                operating [dict get $kit operating] \
                templates [dict get $kit templates] \
                cells [list $characterised]]
            liberty::write_file [file join $root build lib $corner_name $cell.lib] $library
            puts [format "char: %s %s %.1f s" $cell $corner_name \
                [expr {([clock milliseconds] - $start) / 1000.0}]]
            flush stdout
            session::send ng [list "remcirc"]
        }
    } message options]
    session::close_session ng
    if {$status} {
        return -options $options $message
    }
}

# Several sessions: each is a child tclsh with its own run folder.
proc char::run_children {corner_name groups} {
    variable script
    set children {}
    set number 0
    foreach group $groups {
        incr number
        set channel [open |[list [info nameofexecutable] $::char_script \
            --corner $corner_name --session $number {*}$group 2>@1] r]
        fconfigure $channel -blocking 0 -buffering line
        dict set children $channel open
        fileevent $channel readable [list char::child_output $channel]
    }
    set ::char::children $children
    set failed 0
    while {[llength [dict keys [dict filter $::char::children value open]]]} {
        vwait ::char::children
    }
    dict for {channel state} $::char::children {
        if {$state ne "ok"} {
            set failed 1
        }
    }
    if {$failed} {
        fail "$corner_name: a session failed"
    }
}

proc char::child_output {channel} {
    while {[gets $channel line] >= 0} {
        puts $line
    }
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set state ok
        if {[catch {close $channel}]} {
            set state failed
        }
        dict set ::char::children $channel $state
    }
}

# ------------------------------------------------------------------ main
proc char::main {arguments} {
    variable root
    set corner_name ""
    set search ""
    set searched 0
    set jobs 1
    set session_number 0
    set cells {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        switch -- $word {
            --corner  { set corner_name [lindex $arguments [incr i]] }
            --jobs    { set jobs [lindex $arguments [incr i]] }
            --session { set session_number [lindex $arguments [incr i]] }
            --search  { set search [lindex $arguments [incr i]]
                        set searched 1 }
            default {
                if {[string match -* $word]} {
                    fail "unknown option $word"
                }
                lappend cells $word
            }
        }
    }
    if {$corner_name eq ""} {
        fail "usage: tclsh scripts/char.tcl --corner NAME \[--jobs N\] \[CELL ...\]"
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "--jobs takes a whole number of at least 1"
    }
    corner $corner_name
    set library [library_cells]
    if {![llength $cells]} {
        set cells $library
    }
    foreach cell $cells {
        if {$cell ni $library} {
            fail "unknown cell '$cell' (library: [join $library {, }])"
        }
        if {![dict exists $library::recipes $cell]} {
            fail "$cell: no characterisation recipe"
        }
        if {![file exists [file join $root build extracted $cell.spice]]} {
            fail "$cell $corner_name: missing build/extracted/$cell.spice (run signoff extract)"
        }
        lef_area $cell
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the PATH"
    }

    # a child session of one constraint table
    if {$searched} {
        if {![regexp {^(setup|hold):([01])$} $search -> kind want] || [llength $cells] != 1} {
            fail "--search takes setup:1, setup:0, hold:1 or hold:0 and one cell"
        }
        run_table $corner_name [lindex $cells 0] $kind $want
        return
    }

    variable tables_apart 1
    set start [clock milliseconds]
    set sessions [expr {min($jobs, [llength $cells])}]
    if {$session_number} {
        run_session $corner_name $cells $corner_name-$session_number
    } elseif {$sessions <= 1} {
        run_session $corner_name $cells $corner_name
    } else {
        set groups [lrepeat $sessions {}]
        set index 0
        foreach cell $cells {
            lset groups [expr {$index % $sessions}] \
                [concat [lindex $groups [expr {$index % $sessions}]] [list $cell]]
            incr index
        }
        run_children $corner_name $groups
    }
    if {!$session_number} {
        puts [format "char: %s %.1f s" $corner_name [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
}

set char_script [file normalize [info script]]
if {[info exists argv0] && [file normalize $argv0] eq $char_script} {
    if {[catch {char::main $argv} message options]} {
        if {[dict get $options -errorcode] ne "CHAR"} {
            set message "internal error: [dict get $options -errorinfo]"
        }
        puts stderr "char: $message"
        exit 1
    }
}
