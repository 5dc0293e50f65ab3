# ------------------------------------------------------------------
# compare.tcl   flip-flop beside the kit in the paper's environment
# ------------------------------------------------------------------
# Usage: tclsh scripts/compare.tcl CELL [--corner NAME] [--netlist FILE]
#            [--dir FOLDER] [--lib [--liberty FILE]]

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder char session.tcl]
source [file join $script_folder char search.tcl]
source [file join $script_folder .. bench run_deck.tcl]
source [file join $script_folder char netlist.tcl]
source [file join $script_folder liberty.tcl]
source [file join $script_folder library.tcl]
source [file join $script_folder char bench.tcl]

namespace eval compare {
    variable ngspice {ngspice -p}

    # timing runs (ns): CLK rises at 1 and 5 and falls at 3, D settles
    # at 3.5 before the edge at 5 that is measured
    variable first_edge  1.0
    variable clock_fall  3.0
    variable edge        5.0
    variable settle      3.5
    variable stop        7.0
    variable ramp        0.02
    variable max_step    0.01
    variable limits      {-0.5 1.5}

    # Liberty's first grid point: 18.6 ps from 20% to 80%, 1 fF, with the
    # characteriser's histories and their timing before the measured
    # edge (bench::constraint_timing). A kept Q starts from the operating
    # point of its stored state (.ic) with CLK low until that edge.
    variable lib_slew    0.0186
    variable lib_load    1e-15

    # Grid points of the lib mode: slews (ns) of the measured data edge,
    # the clock and the earlier data edge (move), the edges searched and
    # the suffix of their figures. slowest is the last
    # constrained_pin_transition of the constraint tables, where the
    # earlier data edge is as slow as the measured one.
    variable points {
        first   {data 0.0186 clock 0.0186 move 0.0186 suffix ""
                 edges {{setup 1} {setup 0} {hold 1} {hold 0}}}
        slowest {data 2.5074 clock 0.0186 move 2.5074 suffix _slowest
                 edges {{hold 0}}}
    }

    # The Liberty must re-simulate within 5% of its value or 2 ps,
    # whichever is larger, both ways.
    variable allowance_floor 0.002
    variable allowance_share 0.05

    # Every run of the lib mode ends 15 ns after the measured edge,
    # which begins at edge for the first grid point. At
    # 0.3 pF and slow_1p08V_125C, CQ is near 1.5 ns and the slew over
    # 2 ns. When D leaves just before the hold boundary, SB and RB of
    # mav_cbff_1 can stay undecided for 4.5 ns after the edge before Q
    # falls, so a shorter run reads a lost value as kept or captured.
    # At typ and 1 fF, D falling 74 ps after a captured 1 still leaves Q
    # high at 7 ns, the end of a Section IV run, and Q is low at 7.1 ns.
    variable long_stop   20.0
    variable seeds       {}

    # setup and hold conditions of the lib mode, each searched for both
    # data edges: Q changing in history high, low or idle, or kept, at 1 fF or
    # at max_capacitance
    variable conditions  {high_small low_small idle_small keep_small high_large low_large idle_large
        keep_large}
    variable keep_band   0.1
    variable edge_names  {setup,1 setup_rise setup,0 setup_fall hold,1 hold_fall hold,0 hold_rise}
    variable edge_probes {{setup 1} {setup 0} {hold 1} {hold 0}}

    # minimum D to Q: points of each sweep and sweeps, from 50 ps below
    # to 20 ps above the setup time
    variable sweep_points 8
    variable sweeps       2
    variable sweep_window {0.05 0.02}

    # power runs: 250 MHz, 2 cycles to settle, then 10 cycles
    variable period      4.0
    variable warm        2
    variable cycles      10
    variable patterns    {a02 1111100000 a1 1010 zero 0}
    variable timings     {low 0.0 high 2.0}

    # what each cell port is tied to
    variable ties {
        clk     clock
        d       data
        q       output
        q_n     open
        reset_b supply
        vdd     supply
        vss     ground
    }
}

proc compare::fail {message} {
    return -code error -errorcode COMPARE $message
}

# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------
# The kit's sg13g2_inv_1, taken from its netlist alone so that no other
# kit cell meets the extracted one
proc compare::inverter {} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set cell [netlist::read_cell $path sg13g2_inv_1]
    return [join [concat [list ".subckt sg13g2_inv_1 [join [dict get $cell ports]]"] \
        [dict get $cell body] [list ".ends sg13g2_inv_1"]] \n]
}

proc compare::dut_ports {cell slot supply} {
    variable ties
    set nets [netlist::tie $cell $ties [list clock ck$slot data d$slot output q$slot \
        open qb$slot supply $supply ground 0] "comparison bench"]
    foreach net [list ck$slot d$slot q$slot] {
        if {$net ni $nets} {
            fail "the subcircuit lacks a clock, data or output port"
        }
    }
    return $nets
}

# One copy of the environment. In the paper's environment D and CLK
# pass two sg13g2_inv_1 from ideal sources, the last of each on its
# own supply, and Q drives four sg13g2_inv_1. With lib the sources
# drive the cell directly and Q carries 1 fF.
proc compare::slot_lines {cell_name cell slot lib} {
    variable lib_load
    if {$lib} {
        return [list \
            "vsd$slot d$slot 0 pwl(0 0 1n 0)" \
            "vsc$slot ck$slot 0 pwl(0 0 1n 0)" \
            "x$slot [join [dut_ports $cell $slot vdd]] $cell_name" \
            "cl$slot q$slot 0 [format %g $lib_load]"]
    }
    set lines [list \
        "vvd$slot vd$slot 0 {vdd}" \
        "vvck$slot vck$slot 0 {vdd}" \
        "vvint$slot vint$slot 0 {vdd}" \
        "vsd$slot sd$slot 0 pwl(0 0 1n 0)" \
        "xda$slot da$slot sd$slot vsrc 0 sg13g2_inv_1" \
        "xdb$slot d$slot da$slot vd$slot 0 sg13g2_inv_1" \
        "vsc$slot sc$slot 0 pwl(0 0 1n 0)" \
        "xca$slot ca$slot sc$slot vsrc 0 sg13g2_inv_1" \
        "xcb$slot ck$slot ca$slot vck$slot 0 sg13g2_inv_1" \
        "x$slot [join [dut_ports $cell $slot vint$slot]] $cell_name"]
    foreach load {1 2 3 4} {
        lappend lines "xl$load$slot lo$load$slot q$slot vsrc 0 sg13g2_inv_1"
    }
    return $lines
}

# stored, where given, is the Q that each slot holds by .ic on its
# storage nets at the start of every run
proc compare::write_deck {path header netlist cell_name cell slots lib {stored {}}} {
    set lines [list "* comparison bench of $cell_name" $header \
        ".include \"[file normalize $netlist]\"" [inverter] "vsrc vsrc 0 {vdd}"]
    if {$lib} {
        lappend lines "vdd vdd 0 {vdd}"
    }
    for {set slot 0} {$slot < $slots} {incr slot} {
        lappend lines {*}[slot_lines $cell_name $cell $slot $lib]
    }
    if {[llength $stored]} {
        if {![dict exists $library::recipes $cell_name]} {
            fail "$cell_name has no storage nets for the lib mode"
        }
        set vdd [supply $header]
        set items {}
        set slot 0
        foreach value $stored {
            foreach {net share} [dict get $library::recipes $cell_name stored $value] {
                lappend items "v(x$slot.[string tolower $net])=[expr {$share * $vdd}]"
            }
            lappend items "v(q$slot)=[expr {$value * $vdd}]"
            incr slot
        }
        lappend lines ".ic [join $items]"
    }
    lappend lines .end
    netlist::write_text $path [join $lines \n]
}

# ------------------------------------------------------------------
# waveforms (ns, shares of VDD)
# ------------------------------------------------------------------
# The sources are inverted twice on the way to the cell, so they carry
# the levels that the cell must see.
# Times and ramps of one probe's waves: the clocked-in pulse (first,
# fall, pulse_ramp), the data's earlier edge to its captured value
# (move, move_ramp) or that of a setup's settled run (reference,
# reference_ramp), and the measured edge of CLK (edge, clock_ramp) and
# of D (data_ramp). The lib mode takes them from bench::constraint_timing
# for the kind of the probe (a settled run as hold, a reference as setup)
# at the grid point, history low, idle or high (any other), moved so that
# the measured edge begins at the point's edge.
proc compare::phases {lib {history high} {point first} {kind hold}} {
    variable edge
    if {!$lib} {
        variable first_edge
        variable clock_fall
        variable settle
        variable ramp
        return [dict create first $first_edge fall $clock_fall move $settle reference $settle \
            edge $edge pulse_ramp $ramp move_ramp $ramp reference_ramp $ramp \
            clock_ramp $ramp data_ramp $ramp]
    }
    variable lib_slew
    variable points
    set slews [dict get $points $point]
    set timing [bench::constraint_timing [expr {$kind in {setup reference} ? "setup" : "hold"}] \
        [dict get $slews data] [dict get $slews clock] $lib_slew \
        [expr {$history in {low idle} ? $history : "high"}] [dict get $slews move]]
    set at [point_edge $lib $point]
    set shift [expr {$at - [dict get $timing begin]}]
    set phases [dict create first [expr {$bench::start + $shift}] edge $at]
    foreach name {fall move reference} {
        dict set phases $name [expr {[dict get $timing $name] + $shift}]
    }
    foreach {name slew} [list pulse_ramp $lib_slew move_ramp [dict get $timing move_slew] \
            reference_ramp [dict get $timing reference_slew] clock_ramp [dict get $slews clock] \
            data_ramp [dict get $slews data]] {
        dict set phases $name [bench::ramp $slew]
    }
    return $phases
}

# Where the measured edge of a grid point begins (ns): at edge, or at
# the next whole ns where a clocked-in cycle of the point needs longer
proc compare::point_edge {lib point} {
    variable edge
    if {!$lib} {
        return $edge
    }
    variable lib_slew
    variable points
    set slews [dict get $points $point]
    set begins {}
    foreach kind {setup hold} {
        foreach history {high low idle} {
            lappend begins [dict get [bench::constraint_timing $kind [dict get $slews data] \
                [dict get $slews clock] $lib_slew $history [dict get $slews move]] begin]
        }
    }
    return [expr {max($edge, ceil([tcl::mathfunc::max {*}$begins]))}]
}

# Search bounds (ns) of the lib mode, those of the characteriser at the
# grid point, or of the paper's environment
proc compare::bounds {lib kind {point first}} {
    variable limits
    variable points
    if {$lib} {
        set slews [dict get $points $point]
        return [bench::constraint_bounds $kind [dict get $slews data] [dict get $slews clock]]
    }
    return $limits
}

# A kept or idle probe sees the measured edge alone.
proc compare::clock_points {{history change} {lib 0} {point first} {kind hold}} {
    set phases [phases $lib $history $point $kind]
    dict with phases {
        set measured [list $edge 0 [expr {$edge + $clock_ramp}] 1]
        if {$history in {keep idle}} {
            return [list 0 0 {*}$measured]
        }
        return [list 0 0 $first 0 [expr {$first + $pulse_ramp}] 1 \
            $fall 1 [expr {$fall + $pulse_ramp}] 0 {*}$measured]
    }
}

# D of one probe, the parameter taken between the 50% points of D and
# CLK. kind setup: the other value until edge - parameter, then the
# value. hold: the value from move to edge + parameter, then the other
# value. settled: the value from move on, and reference: from
# reference on (a setup's settled run). A kept probe starts from the
# operating point of its value with CLK low and D at the other value,
# as the characteriser's does, and so takes the same waves.
proc compare::data_points {kind value parameter {history change} {lib 0} {point first}} {
    if {$history ni {change high low idle keep}} {
        fail "unknown probe history '$history'"
    }
    set phases [phases $lib $history $point $kind]
    set other [expr {1 - $value}]
    dict with phases {
        set middle [expr {$edge + ($clock_ramp - $data_ramp) / 2.0}]
        switch -- $kind {
            setup {
                set time [expr {$middle - $parameter}]
                return [list 0 $other $time $other [expr {$time + $data_ramp}] $value]
            }
            hold {
                set time [expr {$middle + $parameter}]
                return [list 0 $other $move $other [expr {$move + $move_ramp}] $value \
                    $time $value [expr {$time + $data_ramp}] $other]
            }
            settled {
                return [list 0 $other $move $other [expr {$move + $move_ramp}] $value]
            }
            reference {
                return [list 0 $other $reference $other [expr {$reference + $reference_ramp}] $value]
            }
        }
    }
    fail "unknown probe kind '$kind'"
}

# ------------------------------------------------------------------
# timing runs
# ------------------------------------------------------------------
# One transient with a probe in each slot, {kind value parameter
# ?history? ?point?}, or "" for an idle slot, which holds D settled at
# 0. Returns for each slot a dict of Q's final level (V) and the times
# (ns) at which CLK, D and Q cross VDD/2 at the measured edge (Q "" where
# it does not). A kept probe has no Q time and adds extreme, Q's lowest
# level (stored 1) or highest level (stored 0) over the whole run. load
# (F) sets the capacitor on every Q of the deck, and until (ns) ends
# the run.
proc compare::timing_run {probes vdd lib {load ""} {until ""}} {
    variable ng
    variable max_step
    variable stop
    if {$until eq ""} {
        set until $stop
    }
    set half [format %.6g [expr {$vdd / 2.0}]]

    set lines [list "destroy all"]
    set windows {}
    set slot 0
    foreach probe $probes {
        if {$probe eq ""} {
            set probe [list settled 0 0]
        }
        lassign $probe kind value parameter history point
        if {$history eq ""} {
            set history change
        }
        if {$point eq ""} {
            set point first
        }
        set data [data_points $kind $value $parameter $history $lib $point]
        lappend lines \
            "alter @vsc$slot\[pwl\] = [pwl_vector [clock_points $history $lib $point $kind] $vdd]" \
            "alter @vsd$slot\[pwl\] = [pwl_vector $data $vdd]"
        if {$load ne ""} {
            lappend lines "alter cl$slot = [format %g $load]"
        }
        lappend windows [windows $kind $data $lib $history $point]
        incr slot
    }
    lappend lines "tran 2p [seconds $until] 0 [seconds $max_step]"

    set names {}
    set may_fail {}
    set slot 0
    foreach probe $probes window $windows {
        if {$probe ne ""} {
            lassign $probe kind value parameter history
            lassign $window after from
            set after [seconds $after]
            if {$kind eq "hold"} {
                set data_edge [expr {$value ? "fall" : "rise"}]
            } else {
                set data_edge [expr {$value ? "rise" : "fall"}]
            }
            lappend lines \
                "meas tran tk$slot when v(ck$slot)=$half rise=1 from=$after" \
                "meas tran td$slot when v(d$slot)=$half $data_edge=1 from=[seconds $from]"
            lappend names tk$slot td$slot
            if {$history eq "keep"} {
                lappend lines "meas tran qx$slot [expr {$value ? "min" : "max"}] v(q$slot) from=0"
                lappend names qx$slot
            } else {
                lappend lines "meas tran tq$slot when v(q$slot)=$half [expr {$value ? "rise" : "fall"}]=1 from=$after"
                lappend names tq$slot
                lappend may_fail tq$slot
            }
            lappend lines \
                "let fq$slot = v(q$slot)\[length(time)-1\]" \
                "print fq$slot"
            lappend names fq$slot
        }
        incr slot
    }
    if {[catch {session::send ng $lines} output]} {
        fail $output
    }
    if {[catch {session::values $output $names $may_fail} values]} {
        fail $values
    }

    set results {}
    set slot 0
    foreach probe $probes {
        if {$probe eq ""} {
            lappend results ""
        } else {
            set result [dict create final [dict get $values fq$slot]]
            foreach key {tk td tq} name {clock data output} {
                set value [expr {[dict exists $values $key$slot] ? [dict get $values $key$slot] : "failed"}]
                dict set result $name [expr {$value eq "failed" ? "" : $value * 1e9}]
            }
            if {[dict exists $values qx$slot]} {
                dict set result extreme [dict get $values qx$slot]
            }
            lappend results $result
        }
        incr slot
    }
    return $results
}

# Times (ns) from which a slot's CLK and Q crossings, and its D
# crossing, are looked for. The lib mode takes CLK and Q once the
# clocked-in pulse has fallen and D from the start of D's last edge,
# which at the slowest grid point may lie over 4 ns before CLK.
proc compare::windows {kind data lib history point} {
    set phases [phases $lib $history $point $kind]
    if {$lib} {
        return [list [expr {[dict get $phases fall] + [dict get $phases pulse_ramp]}] \
            [lindex $data end-3]]
    }
    set settle [dict get $phases move]
    return [list [expr {$settle + 0.1}] \
        [expr {$kind eq "hold" ? [dict get $phases edge] - 0.6 : $settle - 0.3}]]
}

# Whether a level (V) lies within keep_band of the rail of value
proc compare::in_band {level value vdd} {
    variable keep_band
    set share [expr {$level / $vdd}]
    return [expr {$value ? $share >= 1.0 - $keep_band : $share <= $keep_band}]
}

proc compare::seconds {time} {
    return [format %.9g [expr {$time * 1e-9}]]
}

proc compare::pwl_vector {points vdd} {
    set items {}
    foreach {time level} $points {
        lappend items [seconds $time] [format %.6g [expr {$level * $vdd}]]
    }
    return "\[ [join $items] \]"
}

# CQ (ns) of a result, "" without a Q crossing
proc compare::cq {result} {
    if {[dict get $result output] eq ""} {
        return ""
    }
    return [expr {[dict get $result output] - [dict get $result clock]}]
}

# Outcome of a probe. With any, a right final level is a capture at
# whatever CQ.
proc compare::outcome {result value vdd settled any} {
    set cq [cq $result]
    if {$any} {
        set settled 1e9
    }
    if {[catch {search::outcome $vdd [dict get $result final] $value $cq $settled} outcome]} {
        fail $outcome
    }
    return $outcome
}

# Outcome of a kept probe: captured while Q stays within keep_band of
# its rail from the first capture to the end of the run and ends there,
# else not_captured, including a Q left between the rails
proc compare::keep_outcome {result value vdd} {
    if {[in_band [dict get $result final] $value $vdd]
            && [in_band [dict get $result extreme] $value $vdd]} {
        return captured
    }
    return not_captured
}

# Load (F) and run length (ns) of a size of load at a grid point, ""
# for the paper's environment
proc compare::condition_run {size {point first}} {
    variable lib
    variable lib_load
    variable large_load
    variable long_stop
    variable edge
    if {!$lib} {
        return {"" ""}
    }
    return [list [expr {$size eq "large" ? $large_load : $lib_load}] \
        [expr {$long_stop - $edge + [point_edge $lib $point]}]]
}

# Figure name of an edge {kind value} at a grid point, as setup_rise or
# hold_rise_slowest
proc compare::edge_name {edge {point first}} {
    variable edge_names
    variable points
    return [dict get $edge_names [join $edge ,]][dict get $points $point suffix]
}

# Names of the setup and hold figures of the lib mode, in print order
proc compare::figure_names {} {
    variable points
    set names {}
    dict for {point slews} $points {
        foreach edge [dict get $slews edges] {
            lappend names [edge_name $edge $point]
        }
    }
    return $names
}

# Figure name of a search {kind value history size ?point?}, as
# setup_rise in the paper's environment or setup_rise_keep_large in the
# lib mode
proc compare::search_name {search} {
    variable lib
    lassign $search kind value history size point
    if {!$lib} {
        return [edge_name [list $kind $value]]
    }
    if {$point eq ""} {
        set point first
    }
    return [edge_name [list $kind $value] $point]_${history}_$size
}

# One run for each condition and grid point of the probes' searches,
# each probe in the slot of its edge, whose stored value suits it.
# Returns the results in the order of the probes.
proc compare::run_conditions {probes searches} {
    variable vdd
    variable lib
    variable edge_probes
    set results [lrepeat [llength $probes] ""]
    set runs [lsort -unique [lmap search $searches {
        lrange [concat $search first] 2 4
    }]]
    foreach run $runs {
        lassign $run history size point
        set slots {}
        set group [lrepeat [llength $edge_probes] ""]
        foreach probe $probes search $searches {
            if {[lrange [concat $search first] 2 4] eq $run} {
                set slot [lsearch -exact $edge_probes [lrange $search 0 1]]
                lappend slots $slot
                lset group $slot $probe
            } else {
                lappend slots ""
            }
        }
        if {[lsearch -not -exact $group ""] < 0} {
            continue
        }
        set outcome [timing_run $group $vdd $lib {*}[condition_run $size $point]]
        set position 0
        foreach slot $slots {
            if {$slot ne ""} {
                lset results $position [lindex $outcome $slot]
            }
            incr position
        }
    }
    return $results
}

# probes of search::together: one run for every search still going
proc compare::probes {parameters} {
    variable searches
    variable settled
    variable vdd
    set probes [lmap search $searches parameter $parameters {
        lassign $search kind value history size point
        expr {$parameter eq "" ? "" : [list $kind $value $parameter $history $point]}
    }]
    set outcomes {}
    foreach probe $probes search $searches result [run_conditions $probes $searches] {
        if {$probe eq ""} {
            lappend outcomes ""
            continue
        }
        lassign $search kind value history size point
        if {$history eq "keep"} {
            lappend outcomes [keep_outcome $result $value $vdd]
            continue
        }
        if {[catch {outcome $result $value $vdd [dict get $settled $point $kind $history $size $value] 0} \
                outcome]} {
            fail "probe of [search_name $search] at [format %.4f [lindex $probe 2]] ns: $outcome"
        }
        lappend outcomes $outcome
    }
    return $outcomes
}

# ------------------------------------------------------------------
# timing figures
# ------------------------------------------------------------------
# Setup and hold (ns) of the searches, each {kind value history size
# point}, at 1 ps, from the pin-level times of their boundary probes,
# and the parameters found at the sources. In the lib mode each search
# starts from a 20 ps bracket around the Liberty's value, which saves
# probes and leaves the result as it is, because both ends are probed
# and the bracket widens until they differ.
proc compare::search_pass {searches} {
    variable lib
    variable seeds
    set ::compare::searches $searches
    set specs [lmap search $searches {
        lassign $search kind value - - point
        lassign [bounds $lib $kind $point] lower upper
        set name [expr {$lib ? [edge_name [list $kind $value] $point] : ""}]
        if {$lib && [dict exists $seeds $name]} {
            set seed [expr {min($upper, max($lower, [dict get $seeds $name]))}]
            list $seed 0.01 $lower $upper
        } else {
            list 0.1 0.1 $lower $upper
        }
    }]
    set saved $search::resolution
    set search::resolution 0.001
    set status [catch {search::together compare::probes $specs} found options]
    set search::resolution $saved
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "SEARCH"} {
            set search [lindex $searches [lindex $code 1]]
            fail "search of [expr {$lib ? [search_name $search] : [lrange $search 0 1]}]: $found"
        }
        return -options $options $found
    }

    # a hold probe that captures 1 ends with D falling
    set probes [lmap search $searches parameter $found {
        lassign $search kind value history size point
        list $kind $value $parameter $history $point
    }]
    set figures {}
    foreach search $searches result [run_conditions $probes $searches] {
        set clock [dict get $result clock]
        set data [dict get $result data]
        if {$clock eq "" || $data eq ""} {
            fail "the boundary probe of [search_name $search] has no CLK or D crossing"
        }
        dict set figures [search_name $search] \
            [expr {[lindex $search 0] eq "setup" ? $clock - $data : $data - $clock}]
    }
    return [list $figures $found]
}

# Settled CQ, setup and hold at 10% CQ growth, and the least D to Q of
# each data edge, in ns at the cell's pins. The lib mode adds the other
# histories, the kept probes, the runs at large (F) and the later grid
# points, gives each setup and hold the longest of its conditions and
# leaves out the least D to Q.
proc compare::timing {supply with_lib {large ""}} {
    variable sweep_points
    variable sweeps
    variable settled
    variable conditions
    variable vdd $supply
    variable lib $with_lib
    variable large_load $large

    # settled CQ of each grid point, history and load, for setup and
    # for hold apart
    set figures {}
    set settled {}
    foreach point [grid_points] {
        foreach condition [expr {$lib ? {high_small low_small idle_small high_large low_large idle_large}
                : "change_small"}] {
            lassign [split $condition _] history size
            set probes [settled_probes $point $history]
            set results [timing_run $probes $vdd $lib {*}[condition_run $size $point]]
            foreach probe $probes result $results {
                if {$probe eq ""} {
                    continue
                }
                lassign $probe kind value
                set judged [expr {!$lib ? {setup hold} : $kind eq "reference" ? "setup" : "hold"}]
                set cq [cq $result]
                if {$cq eq "" || [outcome $result $value $vdd $cq 0] ne "captured"} {
                    fail "the settled probe[expr {$lib ? " of [edge_name [list $judged $value] $point]\
                        in history $history" : ""}][expr {$size eq "large" ? " at the largest load" : ""}]\
                        did not capture $value"
                }
                foreach kind $judged {
                    dict set settled $point $kind $history $size $value $cq
                }
            }
        }
    }

    # CQ from the history whose D settles longest before the edge
    set history [expr {$lib ? "low" : "change"}]
    dict set figures cq_rise [dict get $settled first hold $history small 1]
    dict set figures cq_fall [dict get $settled first hold $history small 0]

    # setup and hold at 10% CQ growth, or with Q kept. The kept probes
    # of the lib mode run last, on a deck that holds each slot's value
    # by .ic.
    foreach pass [expr {$lib ? {change keep} : {change}}] {
        set searches {}
        foreach point [grid_points] {
            foreach condition [expr {$lib ? $conditions : "change_small"}] {
                lassign [split $condition _] history size
                if {($history eq "keep") == ($pass eq "keep")} {
                    foreach edge [point_edges $point] {
                        lappend searches [list {*}$edge $history $size $point]
                    }
                }
            }
        }
        if {$pass eq "keep"} {
            variable ng
            variable keep_deck
            if {[catch {session::values [session::send ng \
                    [list "remcirc" "source [file normalize $keep_deck]"]] {}} message]} {
                fail $message
            }
        }
        lassign [search_pass $searches] more found
        set figures [dict merge $figures $more]
        if {$pass eq "change"} {
            set changing $found
        }
    }
    if {$lib} {
        set figures [longest $figures]
    }

    # The least D to Q is a figure of the paper's environment alone.
    if {$lib} {
        return $figures
    }

    # least D to Q around the setup time, on a deck of more slots
    variable ng
    variable sweep_deck
    variable sweep_window
    session::send ng [list "remcirc" "source [file normalize $sweep_deck]"]
    set windows {}
    foreach setup [lrange $changing 0 1] {
        lassign $sweep_window below above
        lappend windows [list [expr {$setup - $below}] [expr {$setup + $above}]]
    }
    for {set sweep 0} {$sweep < $sweeps} {incr sweep} {
        set probes {}
        set steps {}
        foreach value {1 0} window $windows {
            lassign $window low high
            set step [expr {($high - $low) / ($sweep_points - 1)}]
            lappend steps $step
            for {set point 0} {$point < $sweep_points} {incr point} {
                lappend probes [list setup $value [expr {$low + $point * $step}]]
            }
        }
        set results [timing_run $probes $vdd $lib]
        set windows {}
        set least {}
        foreach value {1 0} step $steps first {0 1} {
            set range [lrange $results [expr {$first * $sweep_points}] \
                [expr {($first + 1) * $sweep_points - 1}]]
            set points [lrange $probes [expr {$first * $sweep_points}] \
                [expr {($first + 1) * $sweep_points - 1}]]
            set latency [least_latency $points $range $value $vdd]
            lassign $latency best at
            if {$sweep == 0} {
                inside_sweep $points $at $value
            }
            lappend least $best
            lappend windows [list [expr {$at - $step}] [expr {$at + $step}]]
        }
    }
    lassign $least dq_rise dq_fall
    dict set figures dq_rise $dq_rise
    dict set figures dq_fall $dq_fall
    return $figures
}

# Grid points of the mode
proc compare::grid_points {} {
    variable lib
    variable points
    return [expr {$lib ? [dict keys $points] : "first"}]
}

proc compare::point_edges {point} {
    variable points
    return [dict get $points $point edges]
}

# Probes of the settled runs of a grid point and history. The lib mode
# has one in the slot of each edge that the point searches: a hold's
# with D moved to its value at move, a setup's at reference. In
# history high these differ, because a setup probe keeps D at the other
# value through the clocked-in pulse.
proc compare::settled_probes {point history} {
    variable lib
    variable edge_probes
    if {!$lib} {
        return [list [list settled 1 0 $history] [list settled 0 0 $history]]
    }
    return [lmap edge $edge_probes {
        lassign $edge kind value
        expr {$edge in [point_edges $point]
            ? [list [expr {$kind eq "setup" ? "reference" : "settled"}] $value 0 $history $point]
            : ""}
    }]
}

# Each setup and hold of the lib mode as the longest of its conditions
proc compare::longest {figures} {
    variable conditions
    foreach name [figure_names] {
        set values [lmap condition $conditions {dict get $figures ${name}_$condition}]
        dict set figures $name [tcl::mathfunc::max {*}$values]
    }
    return $figures
}

# The least D to Q of the first sweep must lie between its first and
# last probes, or the true least may lie outside the sweep.
proc compare::inside_sweep {probes at value} {
    if {$at <= [lindex $probes 0 2] || $at >= [lindex $probes end 2]} {
        fail "the least D to Q for D = $value lies at an end of the sweep"
    }
}

# Least D to Q (ns) over the captured probes of a sweep, with the
# parameter of the probe that gave it
proc compare::least_latency {probes results value vdd} {
    set latencies {}
    foreach probe $probes result $results {
        if {[catch {outcome $result $value $vdd 1 1} outcome]} {
            fail "D to Q sweep of D = $value at [format %.4f [lindex $probe 2]] ns: $outcome"
        }
        if {$outcome eq "captured"} {
            lappend latencies [list [expr {[dict get $result output] - [dict get $result data]}] \
                [lindex $probe 2]]
        }
    }
    if {![llength $latencies]} {
        fail "no probe of the D to Q sweep captured $value"
    }
    return [lindex [lsort -real -index 0 $latencies] 0]
}

# ------------------------------------------------------------------
# power
# ------------------------------------------------------------------
# D of a pattern: bit k of the pattern (repeated) is set halfway
# through the low phase before the k-th rising edge, or halfway
# through the high phase before that.
proc compare::pattern_points {bits timing} {
    variable period
    variable timings
    variable warm
    variable cycles
    variable ramp
    set offset [expr {-[dict get $timings $timing]}]
    set count [expr {$warm + $cycles + 1}]
    set length [string length $bits]
    set level [string index $bits 0]
    set points [list 0 $level]
    for {set cycle 1} {$cycle < $count} {incr cycle} {
        set next [string index $bits [expr {$cycle % $length}]]
        if {$next ne $level} {
            set time [expr {$cycle * $period + $offset}]
            lappend points $time $level [expr {$time + $ramp}] $next
            set level $next
        }
    }
    return $points
}

proc compare::power_clock_points {} {
    variable period
    variable warm
    variable cycles
    variable first_edge
    variable ramp
    set points [list 0 0]
    for {set cycle 0} {$cycle <= $warm + $cycles} {incr cycle} {
        set rise [expr {$first_edge + $cycle * $period}]
        set fall [expr {$rise + $period / 2.0}]
        lappend points $rise 0 [expr {$rise + $ramp}] 1 $fall 1 [expr {$fall + $ramp}] 0
    }
    return $points
}

# Mean power (uW) of VDD_D, VDD_CK and VDD_INT for every pattern and
# timing, each in its own slot of one transient
proc compare::power {vdd} {
    variable ng
    variable patterns
    variable timings
    variable period
    variable warm
    variable cycles
    set from [expr {$warm * $period}]
    set to [expr {($warm + $cycles) * $period}]
    set lines [list "destroy all"]
    set names {}
    set slot 0
    foreach {pattern bits} $patterns {
        foreach {timing -} $timings {
            lappend lines \
                "alter @vsc$slot\[pwl\] = [pwl_vector [power_clock_points] $vdd]" \
                "alter @vsd$slot\[pwl\] = [pwl_vector [pattern_points $bits $timing] $vdd]"
            incr slot
        }
    }
    lappend lines "tran 5p [seconds [expr {$to + 0.1}]] 0 20p"
    set slot 0
    foreach {pattern bits} $patterns {
        foreach {timing -} $timings {
            foreach supply {d ck int} source {vvd vvck vvint} {
                lappend lines "meas tran p$supply$slot integ i($source$slot) from=[seconds $from] to=[seconds $to]"
                lappend names p$supply$slot
            }
            incr slot
        }
    }
    if {[catch {session::send ng $lines} output]} {
        fail $output
    }
    if {[catch {session::values $output $names} values]} {
        fail $values
    }

    # a source that delivers current reads negative
    set figures {}
    set slot 0
    foreach {pattern bits} $patterns {
        foreach {timing -} $timings {
            foreach supply {d ck int} {
                set charge [dict get $values p$supply$slot]
                dict set figures p_${supply}_${pattern}_$timing \
                    [expr {-$charge * $vdd / (($to - $from) * 1e-9) * 1e6}]
            }
            incr slot
        }
    }
    return $figures
}

# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------
# First grid point of a cell's Liberty: CQ, setup and hold (ns) and the
# max_capacitance of Q (F), with the setup and hold of the later grid
# points (hold_rise_slowest). Anything missing stops the command.
proc compare::liberty_first {path cell_name} {
    variable points
    if {![file isfile $path]} {
        fail "no Liberty at $path"
    }
    if {[catch {liberty::read_file $path} statements]} {
        fail $statements
    }
    set library [liberty_group $statements library * $path]
    lassign [liberty_units $library $path] time_scale load_scale
    set cell [liberty_group $library cell $cell_name $path]

    set figures {}
    foreach {pin type tables} {
        Q rising_edge  {cell_rise cq_rise cell_fall cq_fall}
        D setup_rising {rise_constraint setup_rise fall_constraint setup_fall}
        D hold_rising  {rise_constraint hold_rise fall_constraint hold_fall}
    } {
        set pin_body [liberty_group $cell pin $pin "$path: cell $cell_name"]
        set timing [liberty_timing $pin_body $type "$path: pin $pin of $cell_name"]
        foreach {kind name} $tables {
            set what "$path: $type timing of pin $pin of $cell_name"
            if {[catch {liberty::table [liberty::group $timing $kind * $what] $library \
                    "$what, $kind"} table]} {
                fail $table
            }
            first_point $table $library "$what, $kind" $time_scale $load_scale
            dict set figures $name [expr {$time_scale * [lindex [dict get $table values] 0 0]}]
            # the same table at the later grid points
            foreach point [lrange [dict keys $points] 1 end] {
                foreach edge [point_edges $point] {
                    if {[edge_name $edge] eq $name} {
                        dict set figures [edge_name $edge $point] [expr {$time_scale
                            * [table_value $table $library "$what, $kind" $time_scale $point]}]
                    }
                }
            }
        }
    }

    set pin_body [liberty_group $cell pin Q "$path: cell $cell_name"]
    if {[catch {liberty::number [liberty::single_attribute $pin_body max_capacitance \
            "$path: pin Q of $cell_name"] "$path: max_capacitance of pin Q"} value]} {
        fail $value
    }
    dict set figures max_capacitance [expr {$load_scale * $value}]
    return $figures
}

# Body of the one group of a kind and name in statements
proc compare::liberty_group {statements kind name what} {
    if {[catch {liberty::body [liberty::group $statements $kind $name $what]} body]} {
        fail $body
    }
    return $body
}

# Body of the one timing group of a type related to CLK
proc compare::liberty_timing {pin_body type what} {
    set found {}
    foreach timing [liberty::groups $pin_body timing] {
        set body [liberty::body $timing]
        if {[liberty::attribute $body timing_type ""] eq $type
                && [liberty::attribute $body related_pin ""] eq "CLK"} {
            lappend found $body
        }
    }
    if {[llength $found] != 1} {
        fail "$what has [expr {[llength $found] ? [llength $found] : "no"}] $type timing to CLK"
    }
    return [lindex $found 0]
}

# ns in a time unit and F in a load unit of the library
proc compare::liberty_units {library path} {
    set time [liberty::attribute $library time_unit ""]
    if {![regexp {^([0-9.]+)(ps|ns)$} $time -> count unit] || ![string is double -strict $count]} {
        fail "$path has [expr {$time eq "" ? "no time_unit" : "time_unit '$time', not a count of ps or ns"}]"
    }
    set load [liberty::attributes $library capacitive_load_unit]
    lassign [lindex $load 0] amount prefix
    if {[llength $load] != 1 || ![string is double -strict $amount]
            || ![dict exists {ff 1e-15 pf 1e-12} [string tolower $prefix]]} {
        fail "$path has no capacitive_load_unit in ff or pf"
    }
    return [list [expr {$count * ($unit eq "ps" ? 1e-3 : 1.0)}] \
        [expr {$amount * [dict get {ff 1e-15 pf 1e-12} [string tolower $prefix]]}]]
}

# A table's first grid point must be the bench's: 18.6 ps on every
# transition index and 1 fF on a load index.
proc compare::first_point {table library what time_scale load_scale} {
    variable lib_slew
    variable lib_load
    set template [liberty_group $library lu_table_template [dict get $table template] \
        "$what: the library"]
    foreach index {index_1 index_2} variable {variable_1 variable_2} {
        if {![dict exists $table $index]} {
            fail "$what has no $index"
        }
        set first [lindex [dict get $table $index] 0]
        set kind [liberty::attribute $template $variable ""]
        switch -glob -- $kind {
            *transition {
                set have [expr {$first * $time_scale}]
                set want $lib_slew
            }
            *capacitance {
                set have [expr {$first * $load_scale}]
                set want $lib_load
            }
            default {
                fail "$what: template [dict get $table template] has $variable '$kind'"
            }
        }
        if {abs($have - $want) > 1e-3 * $want} {
            fail "$what: the first $index value $first is not the bench's grid point"
        }
    }
}

# Value of a constraint table at the slews of a grid point, found by
# the positions of its data slew on the constrained_pin_transition
# index and its clock slew on the related_pin_transition index
proc compare::table_value {table library what time_scale point} {
    variable points
    set slews [dict get $points $point]
    set wanted [dict create constrained_pin_transition [dict get $slews data] \
        related_pin_transition [dict get $slews clock]]
    set template [liberty_group $library lu_table_template [dict get $table template] \
        "$what: the library"]
    set positions {}
    foreach index {index_1 index_2} variable {variable_1 variable_2} {
        set kind [liberty::attribute $template $variable ""]
        if {![dict exists $wanted $kind]} {
            fail "$what: template [dict get $table template] has $variable '$kind', not a pin transition"
        }
        set want [dict get $wanted $kind]
        set found [lsearch -exact [lmap value [dict get $table $index] {
            expr {abs($value * $time_scale - $want) <= 1e-3 * $want}
        }] 1]
        if {$found < 0} {
            fail "$what has no $kind of $want ns on $index"
        }
        lappend positions $found
    }
    return [lindex [dict get $table values] {*}$positions]
}

# Margin (ns) that the Liberty may keep over the bench's longest
proc compare::allowance {theirs} {
    variable allowance_floor
    variable allowance_share
    return [expr {max($allowance_floor, $allowance_share * abs($theirs))}]
}

# Lib-mode figures in print order, each setup and hold with its
# conditions, its longest, the Liberty's value, the Liberty's shortfall
# against the longest and its excess over the longest beyond the
# allowance
proc compare::against_liberty {figures reference} {
    variable conditions
    set ordered {}
    foreach name {cq_rise cq_fall} {
        dict set ordered $name [dict get $figures $name]
    }
    foreach name [figure_names] {
        foreach condition $conditions {
            dict set ordered ${name}_$condition [dict get $figures ${name}_$condition]
        }
        set longest [dict get $figures $name]
        set theirs [dict get $reference $name]
        dict set ordered $name $longest
        dict set ordered lib_$name $theirs
        dict set ordered ${name}_short [expr {$longest - $theirs}]
        dict set ordered ${name}_over [expr {$theirs - $longest - [allowance $theirs]}]
    }
    return $ordered
}

# ------------------------------------------------------------------
# session
# ------------------------------------------------------------------
proc compare::measure {folder header netlist cell_name lib {liberty ""}} {
    variable ng
    variable ngspice
    variable sweep_points
    variable patterns
    variable timings
    set cell [netlist::read_cell $netlist $cell_name]
    set vdd [supply $header]
    if {$lib} {
        if {$liberty eq ""} {
            fail "the lib mode needs a Liberty file"
        }
        set reference [liberty_first $liberty $cell_name]
    }
    file mkdir $folder
    variable sweep_deck [file join $folder sweep.sp]
    variable keep_deck [file join $folder keep.sp]
    set timing_deck [file join $folder timing.sp]
    # In the lib mode each slot starts at the value that its search's
    # changing Q leaves, or keeps, so that the first edge moves no Q.
    if {$lib} {
        variable edge_probes
        set values [lmap probe $edge_probes {lindex $probe 1}]
        write_deck $timing_deck $header $netlist $cell_name $cell 4 1 \
            [lmap value $values {expr {1 - $value}}]
        write_deck $keep_deck $header $netlist $cell_name $cell 4 1 $values
    } else {
        write_deck $timing_deck $header $netlist $cell_name $cell 4 0
        write_deck $sweep_deck $header $netlist $cell_name $cell [expr {2 * $sweep_points}] 0
    }
    set ng [netlist::session $folder $ngspice]
    set status [catch {
        if {[catch {session::values [session::send ng [list "source [file normalize $timing_deck]"]] {}} message]} {
            fail $message
        }
        if {$lib} {
            variable seeds $reference
            set figures [against_liberty [timing $vdd 1 [dict get $reference max_capacitance]] $reference]
        } else {
            set figures [timing $vdd 0]
            set power_deck [file join $folder power.sp]
            write_deck $power_deck $header $netlist $cell_name $cell \
                [expr {[llength $patterns] / 2 * [llength $timings] / 2}] 0
            session::send ng [list "remcirc" "source [file normalize $power_deck]"]
            set figures [dict merge $figures [power $vdd]]
        }
    } message options]
    session::close_session ng
    if {$status} {
        return -options $options $message
    }
    return $figures
}

# VDD from the header's .param vdd
proc compare::supply {header} {
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} $header -> vdd]
            || ![string is double -strict $vdd]} {
        fail "the header sets no .param vdd"
    }
    return $vdd
}

# Times in ps, power in uW
proc compare::print_figures {figures} {
    dict for {name value} $figures {
        if {[string match p_* $name]} {
            puts [format "%s = %.3f" $name $value]
        } else {
            puts [format "%s = %.1f" $name [expr {$value * 1000.0}]]
        }
    }
}

# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------
proc compare::main {arguments} {
    set usage "usage: compare.tcl CELL ?--corner NAME? ?--netlist FILE? ?--dir FOLDER? ?--lib ?--liberty FILE??"
    set cell_name ""
    set corner typ_1p20V_25C
    set netlist ""
    set dir ""
    set liberty ""
    set lib 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --corner - --netlist - --dir - --liberty {
                if {![llength $arguments]} {
                    fail "$word takes a value"
                }
                set arguments [lassign $arguments value]
                set [string range $word 2 end] $value
            }
            --lib { set lib 1 }
            default {
                if {[string match -* $word] || $cell_name ne ""} {
                    fail $usage
                }
                set cell_name $word
            }
        }
    }
    if {$cell_name eq ""} {
        fail $usage
    }
    if {$liberty ne "" && !$lib} {
        fail "--liberty needs --lib"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }

    # under signoff its corner, header, netlist and run folder
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        foreach name [concat {SIGNOFF_HEADER SIGNOFF_DIR} [expr {$lib ? "SIGNOFF_CORNER" : ""}]] {
            if {![info exists ::env($name)]} {
                fail "$name is not set"
            }
        }
        if {$lib && $liberty eq ""} {
            set liberty [file join $netlist::root lib $::env(SIGNOFF_CORNER) $cell_name.lib]
        }
        set header [netlist::read_text $::env(SIGNOFF_HEADER)]
        print_figures [measure [file join $::env(SIGNOFF_DIR) compare] $header \
            $::env(SIGNOFF_NETLIST) $cell_name $lib $liberty]
        return
    }

    if {$netlist eq ""} {
        set netlist [file join $netlist::root build extracted $cell_name.spice]
    }
    if {$lib && $liberty eq ""} {
        set liberty [file join $netlist::root lib $corner $cell_name.lib]
    }
    lassign [netlist::corner_header $corner] header
    set folder $dir
    if {$folder eq ""} {
        set folder [file join $netlist::root build compare $cell_name $corner[expr {$lib ? "_lib" : ""}]]
    }
    set start [clock milliseconds]
    print_figures [measure $folder $header $netlist $cell_name $lib $liberty]
    puts [format "compare: %s %s %.1f s" $cell_name $corner \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $::argv} message options]} {
        if {[dict get $options -errorcode] ni {COMPARE NETLIST}} {
            set message "internal error: [dict get $options -errorinfo]"
        }
        puts stderr "compare: $message"
        exit 1
    }
}
