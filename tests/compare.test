# ------------------------------------------------------------------
# compare.test   comparison bench and its checks
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts compare.tcl]

set root    $::netlist::root
set cases   [file join $here cases]
set work    [file join $root build tests compare]
set toy     [file join $cases compare_toy.spice]
set keep    [file join $cases compare_keep.spice]
set liberty [file join $cases compare_liberty.lib]
set cell    [file join $root build extracted mav_cbff_1.spice]
file delete -force $work
file mkdir $work

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
testConstraint extracted [file exists $cell]

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------
proc typ_header {} {
    lindex [netlist::corner_header typ_1p20V_25C] 0
}

# A session with one deck of the bench sourced
proc open_deck {folder netlist cell_name slots lib} {
    set dir [file join $::work $folder]
    file mkdir $dir
    set deck [file join $dir deck.sp]
    compare::write_deck $deck [typ_header] $netlist $cell_name \
        [netlist::read_cell $netlist $cell_name] $slots $lib
    set compare::ng [netlist::session $dir]
    session::values [session::send compare::ng [list "source $deck"]] {}
}

proc close_deck {} {
    session::close_session compare::ng
}

proc toy_power {cell_name} {
    open_deck $cell_name $::toy $cell_name 6 0
    set status [catch {compare::power 1.2} figures]
    close_deck
    if {$status} {
        error $figures
    }
    return $figures
}

# Settled CQ (ps) of both data values in the paper's environment
proc settled_cq {folder step} {
    open_deck $folder $::cell mav_cbff_1 4 0
    set saved $compare::max_step
    set compare::max_step $step
    set status [catch {compare::timing_run {{settled 1 0} {settled 0 0}} 1.2 0} results]
    set compare::max_step $saved
    close_deck
    if {$status} {
        error $results
    }
    return [lmap result $results {expr {1000.0 * [compare::cq $result]}}]
}

proc result {final clock data output} {
    dict create final $final clock $clock data $data output $output
}

# A kept probe's result: Q's final level and its extreme (V)
proc kept {final extreme} {
    dict create final $final clock 5.0 data 5.1 output "" extreme $extreme
}

# Outcome of a kept hold probe of value on a cell of compare_keep.spice
proc toy_keep {cell_name value} {
    open_deck $cell_name $::keep $cell_name 4 1
    set status [catch {
        lindex [compare::timing_run [list [list hold $value 0.1 keep]] 1.2 1 \
            $compare::lib_load $compare::long_stop] 0
    } result options]
    close_deck
    if {$status} {
        return -options $options $result
    }
    compare::keep_outcome $result $value 1.2
}

# The Liberty case with one edit, in the work folder
proc edited_liberty {name pattern replacement} {
    set text [netlist::read_text $::liberty]
    if {![regsub -- $pattern $text $replacement text]} {
        error "the Liberty case holds no '$pattern'"
    }
    set path [file join $::work $name.lib]
    netlist::write_text $path $text
    return $path
}

# Per-condition figures of one edge, in the order of compare::conditions
proc conditions {name values} {
    set figures {}
    foreach condition $compare::conditions value $values {
        dict set figures ${name}_$condition $value
    }
    return $figures
}

# Shortfall and excess (ps) of a Liberty setup_rise of theirs against
# a longest of the bench, both given in ps
proc judged {longest theirs} {
    set figures {cq_rise 0.09 cq_fall 0.22}
    set reference {}
    foreach name [compare::figure_names] {
        set figures [dict merge $figures [conditions $name [lrepeat 8 0]]]
        dict set figures $name [expr {$longest / 1000.0}]
        dict set reference $name [expr {$theirs / 1000.0}]
    }
    set result [compare::against_liberty $figures $reference]
    lmap suffix {short over} {
        format %.1f [expr {1000.0 * [dict get $result setup_rise_$suffix]}]
    }
}

# Source times (ns) of the edges of a PWL, each {start end}
proc edges {points} {
    set found {}
    lassign $points previous last
    foreach {time level} [lrange $points 2 end] {
        if {$level != $last} {
            lappend found [list $previous $time]
        }
        set previous $time
        set last $level
    }
    return $found
}

# 20-80% time (ps) of a ramp {start end}
proc slew {ramp} {
    lassign $ramp start end
    format %.1f [expr {600.0 * ($end - $start)}]
}

# ------------------------------------------------------------------
# outcomes and least latency
# ------------------------------------------------------------------
test compare-growth-limit {CQ just at and just past 10% growth over settled} -body {
    list [compare::outcome [result 1.2 5.0 4.9 5.11] 1 1.2 0.1 0] \
        [compare::outcome [result 1.2 5.0 4.9 5.1101] 1 1.2 0.1 0]
} -result {captured not_captured}

test compare-growth-any {any capture takes a slow CQ with the right level} -body {
    compare::outcome [result 1.2 5.0 4.9 5.5] 1 1.2 0.1 1
} -result captured

test compare-wrong-level {a Q at the other rail is no capture} -body {
    compare::outcome [result 0.0 5.0 4.9 ""] 1 1.2 0.1 1
} -result not_captured

test compare-mid-level {a Q left between the rails fails} -body {
    compare::outcome [result 0.6 5.0 4.9 5.2] 1 1.2 0.1 0
} -returnCodes error -errorCode COMPARE -match glob -result {Q left at 0.600 V*}

test compare-least-first {the least D to Q, smaller first} -body {
    compare::least_latency {{setup 1 0.1} {setup 1 0.2}} \
        [list [result 1.2 5.0 4.9 5.2] [result 1.2 5.0 4.8 5.2]] 1 1.2
} -result {0.2999999999999998 0.1}

test compare-least-second {the least D to Q, smaller second} -body {
    compare::least_latency {{setup 1 0.1} {setup 1 0.2}} \
        [list [result 1.2 5.0 4.8 5.2] [result 1.2 5.0 4.9 5.2]] 1 1.2
} -result {0.2999999999999998 0.2}

test compare-sweep-first {a least D to Q at the sweep's first probe fails} -body {
    compare::inside_sweep {{setup 1 0.10} {setup 1 0.11} {setup 1 0.12}} 0.10 1
} -returnCodes error -result {the least D to Q for D = 1 lies at an end of the sweep}

test compare-sweep-last {a least D to Q at the sweep's last probe fails} -body {
    compare::inside_sweep {{setup 1 0.10} {setup 1 0.11} {setup 1 0.12}} 0.12 0
} -returnCodes error -result {the least D to Q for D = 0 lies at an end of the sweep}

test compare-sweep-inside {a least D to Q at an inner probe passes} -body {
    compare::inside_sweep {{setup 1 0.10} {setup 1 0.11} {setup 1 0.12}} 0.11 1
} -result {}

test compare-least-none {a sweep with no capture fails} -body {
    compare::least_latency {{setup 1 0.1}} [list [result 0.0 5.0 4.9 ""]] 1 1.2
} -returnCodes error -match glob -result {no probe of the D to Q sweep captured 1}

# ------------------------------------------------------------------
# kept probes and the longest condition
# ------------------------------------------------------------------
test compare-keep-high-below {a stored 1 dipping to 0.899 of VDD is lost} -body {
    compare::keep_outcome [kept 1.2 [expr {0.899 * 1.2}]] 1 1.2
} -result not_captured

test compare-keep-high-above {a stored 1 dipping to 0.901 of VDD is kept} -body {
    compare::keep_outcome [kept 1.2 [expr {0.901 * 1.2}]] 1 1.2
} -result captured

test compare-keep-low-above {a stored 0 rising to 0.101 of VDD is lost} -body {
    compare::keep_outcome [kept 0.0 [expr {0.101 * 1.2}]] 0 1.2
} -result not_captured

test compare-keep-low-below {a stored 0 rising to 0.099 of VDD is kept} -body {
    compare::keep_outcome [kept 0.0 [expr {0.099 * 1.2}]] 0 1.2
} -result captured

test compare-keep-mid {a kept Q left between the rails is not captured} -body {
    compare::keep_outcome [kept 0.6 0.6] 1 1.2
} -result not_captured

test compare-keep-other-rail {a kept Q that ends at the other rail is not captured} -body {
    compare::keep_outcome [kept 0.0 1.2] 1 1.2
} -result not_captured

test compare-keep-toy-high {Q dips to 0.899 and 0.901 of VDD in ngspice, stored 1} -body {
    list [toy_keep compare_keep_high_899 1] [toy_keep compare_keep_high_901 1]
} -result {not_captured captured}

test compare-keep-toy-low {Q rises to 0.101 and 0.099 of VDD in ngspice, stored 0} -body {
    list [toy_keep compare_keep_low_101 0] [toy_keep compare_keep_low_099 0]
} -result {not_captured captured}

test compare-keep-toy-never {a kept Q left at VDD/2 is not captured} -body {
    toy_keep compare_keep_never 1
} -result not_captured

test compare-longest-first {the longest of eight conditions, first} -body {
    set figures {}
    foreach name [compare::figure_names] {
        set figures [dict merge $figures [conditions $name {0.09 0.01 0.02 0.03 0.04 0.05 0.06 0.07}]]
    }
    set longest [compare::longest $figures]
    lmap name [compare::figure_names] {dict get $longest $name}
} -result {0.09 0.09 0.09 0.09 0.09}

test compare-longest-last {the longest of eight conditions, last} -body {
    set figures {}
    foreach name [compare::figure_names] values {
        {0.01 0.02 0.015 0.03 0.04 0.05 0.045 0.09}
        {-0.05 -0.04 -0.045 -0.03 -0.06 -0.07 -0.065 -0.01}
        {0.0744 0.0751 0.0752 0.0906 0.0789 0.0790 0.0791 0.0907}
        {0.125 0.118 0.119 0.041 0.101 0.110 0.111 0.126}
        {0.1432 0.1471 0.1465 0.0710 0.1390 0.1460 0.1461 0.1473}
    } {
        set figures [dict merge $figures [conditions $name $values]]
    }
    set longest [compare::longest $figures]
    lmap name [compare::figure_names] {dict get $longest $name}
} -result {0.09 -0.01 0.0907 0.126 0.1473}

test compare-longest-idle {an idle condition's longest, at 1 fF or at the largest load} -body {
    set figures {}
    foreach name [compare::figure_names] {
        set figures [dict merge $figures [conditions $name [lrepeat 8 0]]]
    }
    lmap values {{0.10 0.11 0.1743 0.05 0.09 0.10 0.1742 0.04} {0.10 0.11 0.1742 0.05 0.09 0.10 0.1743 0.04}} {
        dict get [compare::longest [dict merge $figures [conditions hold_rise $values]]] hold_rise
    }
} -result {0.1743 0.1743}

test compare-longest-slowest {the slowest point's longest, in either order} -body {
    set figures {}
    foreach name [compare::figure_names] {
        set figures [dict merge $figures [conditions $name [lrepeat 8 0]]]
    }
    lmap values {{0.1473 0.1471 0.1472 0.0710 0.1390 0.1460 0.1455 0.0650} {0.1471 0.1473 0.1472 0.0710 0.1390 0.1460 0.1455 0.0650}} {
        dict get [compare::longest [dict merge $figures [conditions hold_rise_slowest $values]]] \
            hold_rise_slowest
    }
} -result {0.1473 0.1473}

test compare-figure-names {the lib mode's setup and hold figures, in print order} -body {
    compare::figure_names
} -result {setup_rise setup_fall hold_fall hold_rise hold_rise_slowest}

test compare-against-liberty {the Liberty's shortfall is the bench's longest minus the Liberty} -body {
    set figures {cq_rise 0.09 cq_fall 0.22}
    set reference {}
    foreach name [compare::figure_names] longest {0.010 0.050 0.0906 0.120 0.1473} \
            theirs {0.012 0.050 0.0719 0.124 0.131667} {
        set figures [dict merge $figures [conditions $name [list $longest 0 0 0 0 0 0 0]]]
        dict set figures $name $longest
        dict set reference $name $theirs
    }
    set result [compare::against_liberty $figures $reference]
    list [lrange [dict keys $result] 2 13] [lrange [dict keys $result] end-11 end] \
        [lmap name [compare::figure_names] {
            format %.1f [expr {1000.0 * [dict get $result ${name}_short]}]
        }] \
        [lmap name [compare::figure_names] {
            format %.1f [expr {1000.0 * [dict get $result ${name}_over]}]
        }]
} -result {{setup_rise_high_small setup_rise_low_small setup_rise_idle_small setup_rise_keep_small setup_rise_high_large setup_rise_low_large setup_rise_idle_large setup_rise_keep_large setup_rise lib_setup_rise setup_rise_short setup_rise_over} {hold_rise_slowest_high_small hold_rise_slowest_low_small hold_rise_slowest_idle_small hold_rise_slowest_keep_small hold_rise_slowest_high_large hold_rise_slowest_low_large hold_rise_slowest_idle_large hold_rise_slowest_keep_large hold_rise_slowest lib_hold_rise_slowest hold_rise_slowest_short hold_rise_slowest_over} {-2.0 0.0 18.7 -4.0 15.6} {0.0 -2.5 -22.3 -2.2 -22.2}}

# The allowance is 2 ps below a Liberty value of 40 ps and 5% of it
# above, so 30 ps and 131.7 ps test each side of each limit.
test compare-over-floor {2 ps allowance, just inside and just past} -body {
    list [judged 28.1 30.0] [judged 27.9 30.0]
} -result {{-1.9 -0.1} {-2.1 0.1}}

test compare-over-share {5% allowance, just inside and just past} -body {
    list [judged 125.215 131.7] [judged 125.015 131.7]
} -result {{-6.5 -0.1} {-6.7 0.1}}

test compare-over-negative {a negative Liberty value has 5% of its size} -body {
    list [judged -62.9 -60.0] [judged -63.1 -60.0]
} -result {{-2.9 -0.1} {-3.1 0.1}}

test compare-short-limit {a longest just inside and just past 2 ps over the Liberty} -body {
    list [judged 101.9 100.0] [judged 102.1 100.0]
} -result {{1.9 -6.9} {2.1 -7.1}}

test compare-run-conditions-paper {the paper's environment runs its one condition} -setup {
    rename compare::timing_run saved_timing_run
    proc compare::timing_run {probes vdd lib {load ""} {until ""}} {
        lmap probe $probes {expr {$probe eq "" ? "" : [list $probe $load $until]}}
    }
    set compare::lib 0
    set compare::vdd 1.2
} -body {
    compare::run_conditions {{setup 1 0.1 change} {hold 0 0.3 change}} \
        {{setup 1 change small} {hold 0 change small}}
} -cleanup {
    rename compare::timing_run ""
    rename saved_timing_run compare::timing_run
} -result [list [list {setup 1 0.1 change} "" ""] [list {hold 0 0.3 change} "" ""]]

# Results come back in the order of the searches when the conditions
# are interleaved, each condition in its own run at its own load.
test compare-run-conditions {each condition runs apart and its results return in order} -setup {
    rename compare::timing_run saved_timing_run
    proc compare::timing_run {probes vdd lib load until} {
        lmap probe $probes {expr {$probe eq "" ? "" : [list $probe $load $until]}}
    }
    set compare::lib 1
    set compare::vdd 1.2
    set compare::large_load 3e-13
} -body {
    compare::run_conditions {{hold 1 0.1 keep} {setup 0 0.2 high} "" {hold 0 0.3 low}} \
        {{hold 1 keep large} {setup 0 high small} {setup 1 keep small} {hold 0 low large}}
} -cleanup {
    rename compare::timing_run ""
    rename saved_timing_run compare::timing_run
} -result [list [list {hold 1 0.1 keep} 3e-13 20.0] [list {setup 0 0.2 high} 1e-15 20.0] \
    "" [list {hold 0 0.3 low} 3e-13 20.0]]

# The deck stores in each slot the value that suits its edge, so the
# slowest point's hold of rising D takes the slot of hold_rise and a
# run of its own, 5 ns longer.
test compare-run-conditions-slowest {a probe of the slowest point runs in its edge's slot} -setup {
    rename compare::timing_run saved_timing_run
    proc compare::timing_run {probes vdd lib load until} {
        lappend ::groups $probes
        lmap probe $probes {expr {$probe eq "" ? "" : [list $probe $load $until]}}
    }
    set compare::lib 1
    set compare::vdd 1.2
    set compare::large_load 3e-13
    set groups {}
} -body {
    list [compare::run_conditions {{hold 0 0.13 high slowest} {hold 0 0.12 high first}} \
        {{hold 0 high small slowest} {hold 0 high small first}}] $groups
} -cleanup {
    rename compare::timing_run ""
    rename saved_timing_run compare::timing_run
} -result [list [list [list {hold 0 0.13 high slowest} 1e-15 25.0] [list {hold 0 0.12 high first} 1e-15 20.0]] \
    {{{} {} {} {hold 0 0.12 high first}} {{} {} {} {hold 0 0.13 high slowest}}}]

# ------------------------------------------------------------------
# waveforms, ports and inputs
# ------------------------------------------------------------------
test compare-pattern-low {1111100000 changes D at 20 and 40 ns, halfway through CLK low} -body {
    compare::pattern_points 1111100000 low
} -result {0 1 20.0 1 20.02 0 40.0 0 40.02 1}

test compare-pattern-high {1010 changes D 2 ns earlier, halfway through CLK high} -body {
    lrange [compare::pattern_points 1010 high] 0 6
} -result {0 1 2.0 1 2.02 0 6.0}

test compare-pattern-zero {all-zero data never changes} -body {
    compare::pattern_points 0 low
} -result {0 0}

test compare-data-hold {a hold probe holds the value until the edge plus the parameter} -body {
    lmap item [compare::data_points hold 1 0.05] {format %.4g $item}
} -result {0 0 3.5 0 3.52 1 5.05 1 5.07 0}

test compare-data-keep-hold {a kept hold probe starts at the other value, as a changing one} -body {
    list [lmap item [compare::data_points hold 1 0.05 keep 1] {format %.4g $item}] \
        [expr {[compare::data_points hold 1 0.05 keep 1] eq [compare::data_points hold 1 0.05 high 1]}]
} -result [list [lmap item [compare::data_points hold 1 0.05 high 1] {format %.4g $item}] 1]

test compare-data-keep-setup {a kept setup probe starts at the other value and returns} -body {
    lmap item [compare::data_points setup 0 0.05 keep] {format %.4g $item}
} -result {0 1 4.95 1 4.97 0}

test compare-clock-keep {a kept probe's clock rises at the measured edge alone} -body {
    compare::clock_points keep
} -result {0 0 5.0 0 5.02 1}

test compare-lib-high {history high moves D while CLK is high and leaves a 0.5 ns low phase} -body {
    set clock [compare::clock_points high 1]
    set data [compare::data_points hold 1 0.05 high 1]
    list [format %.3f [expr {[lindex $clock 10] - [lindex $clock 8]}]] \
        [expr {[lindex $data 2] > [lindex $clock 4] && [lindex $data 4] < [lindex $clock 6]}]
} -result {0.500 1}

test compare-lib-low {history low moves D after CLK has fallen, as long before the edge as the characteriser} -body {
    set clock [compare::clock_points low 1]
    set data [compare::data_points hold 1 0.05 low 1]
    list [format %.3f [expr {[lindex $clock 10] - [lindex $data 4]}]] \
        [expr {[lindex $data 2] > [lindex $clock 8]}]
} -result [list [format %.3f [expr {[dict get [bench::constraint_timing hold 0.0186 0.0186 0.0186 low] begin]
    - [dict get [bench::constraint_timing hold 0.0186 0.0186 0.0186 low] move] - 0.0186 / 0.6}]] 1]

test compare-lib-idle {history idle has no clocked-in pulse and moves D as history low does} -body {
    list [compare::clock_points idle 1] \
        [expr {[compare::data_points hold 1 0.05 idle 1] eq [compare::data_points hold 1 0.05 low 1]}] \
        [expr {[compare::data_points setup 0 0.05 idle 1] eq [compare::data_points setup 0 0.05 low 1]}]
} -result {{0 0 5.0 0 5.031 1} 1 1}

test compare-history-unknown {an unknown history fails} -body {
    compare::data_points hold 1 0.05 middle
} -returnCodes error -result {unknown probe history 'middle'}

# A setup probe of history high keeps D at the other value through the
# clocked-in pulse, so its settled run moves D 50 ps after CLK has
# fallen. A hold's moves D while CLK is high, at move.
test compare-settled-high {history high settles D for setup after CLK has fallen, for hold while CLK is high} -setup {
    set compare::lib 1
} -body {
    set probes [compare::settled_probes first high]
    lassign [edges [compare::clock_points high 1]] pulse_rise pulse_fall
    set setup [lindex [edges [compare::data_points {*}[lrange [lindex $probes 0] 0 2] high 1]] 0]
    set hold [lindex [edges [compare::data_points {*}[lrange [lindex $probes 2] 0 2] high 1]] 0]
    foreach kind {setup hold} {
        set timing($kind) [bench::constraint_timing $kind 0.0186 0.0186 0.0186 high]
        set shift($kind) [expr {$compare::edge - [dict get $timing($kind) begin]}]
    }
    list [lmap probe $probes {lrange $probe 0 1}] \
        [format %.3f [expr {[lindex $setup 0] - [lindex $pulse_fall 1]}]] \
        [expr {abs([lindex $setup 0] - [dict get $timing(setup) reference] - $shift(setup)) < 1e-9}] \
        [expr {abs([lindex $hold 0] - [dict get $timing(hold) move] - $shift(hold)) < 1e-9}] \
        [expr {[lindex $hold 0] > [lindex $pulse_rise 1] && [lindex $hold 1] < [lindex $pulse_fall 0]}] \
        [slew $setup] [slew $hold]
} -result {{{reference 1} {reference 0} {settled 1} {settled 0}} 0.050 1 1 1 18.6 18.6}

test compare-settled-low {history low settles D at the move of each kind's own timing} -setup {
    set compare::lib 1
} -body {
    lmap {probe kind} {reference setup settled hold} {
        set low [bench::constraint_timing $kind 0.0186 0.0186 0.0186 low]
        set offset [expr {$compare::edge - [dict get $low begin]}]
        set move [lindex [edges [compare::data_points $probe 1 0 low 1]] 0 0]
        expr {abs($move - [dict get $low move] - $offset) < 1e-9}
    }
} -result {1 1}

# At the slowest point D falls to the captured 0 (move) and rises after
# CLK (the measured edge) both at 2.5074 ns, and CLK rises at 18.6 ps.
test compare-slowest-waves {the slowest point's data edges take 2.5074 ns, its clock 18.6 ps} -body {
    lmap history {high low idle keep} {
        set clock [lindex [edges [compare::clock_points $history 1 slowest]] end]
        lassign [edges [compare::data_points hold 0 0.13 $history 1 slowest]] move measured
        list [slew $move] [slew $measured] [slew $clock] [format %.3f [expr {
            ([lindex $measured 0] + [lindex $measured 1]) / 2.0
            - ([lindex $clock 0] + [lindex $clock 1]) / 2.0}]]
    }
} -result {{2507.4 2507.4 18.6 0.130} {2507.4 2507.4 18.6 0.130} {2507.4 2507.4 18.6 0.130} {2507.4 2507.4 18.6 0.130}}

test compare-slowest-settled {the slowest point's settled run moves D to 0 at 2.5074 ns, in hold's slot} -setup {
    set compare::lib 1
} -body {
    lmap history {high low} {
        set probes [compare::settled_probes slowest $history]
        list $probes [slew [lindex [edges [compare::data_points {*}[lrange [lindex $probes 3] 0 2] \
            $history 1 slowest]] 0]]
    }
} -result {{{{} {} {} {settled 0 0 high slowest}} 2507.4} {{{} {} {} {settled 0 0 low slowest}} 2507.4}}

# The measured edge follows the latest begin of the histories and
# kinds, whichever it is, and never comes before 5 ns.
test compare-point-edge {a grid point's edge after the latest of its histories' begins} -setup {
    rename bench::constraint_timing saved_constraint_timing
    proc bench::constraint_timing {kind data_slew clock_slew fastest history {move_slew ""}} {
        dict create begin [expr {[dict get $::begins $history] + ($kind eq "hold" ? $::later : 0)}]
    }
} -body {
    set later 0.0
    set edges [lmap begins {{high 10.2 low 9.6 idle 9.6} {high 9.6 low 10.2 idle 9.6}
            {high 9.6 low 9.6 idle 10.2} {high 1.3 low 1.5 idle 1.4} {high 1.5 low 1.3 idle 1.4}} {
        compare::point_edge 1 slowest
    }]
    set begins {high 9.6 low 9.6 idle 9.6}
    set later 1.0
    lappend edges [compare::point_edge 1 slowest]
} -cleanup {
    rename bench::constraint_timing ""
    rename saved_constraint_timing bench::constraint_timing
} -result {11.0 11.0 11.0 5.0 5.0 11.0}

# The earliest hold of the slowest point's search range begins D's
# rise 0.2 ns after its fall has ended. The setup timing of that point
# begins latest, so the measured edge moves to 10 ns and the runs to
# 25 ns.
test compare-slowest-range {the slowest point's bounds, edge and run} -setup {
    set compare::lib 1
    set compare::large_load 3e-13
} -body {
    lassign [compare::bounds 1 hold slowest] lower upper
    set gaps [lmap history {high low idle keep} {
        lassign [edges [compare::data_points hold 0 $lower $history 1 slowest]] move measured
        format %.3f [expr {[lindex $measured 0] - [lindex $move 1]}]
    }]
    list [format %.4f $lower] [format %.4f $upper] $gaps [compare::point_edge 1 slowest] \
        [compare::condition_run large slowest] [compare::condition_run small first]
} -result [list -0.5155 5.2100 {0.200 0.200 0.200 0.200} 10.0 {3e-13 25.0} {1e-15 20.0}]

# ------------------------------------------------------------------
# Liberty reader
# ------------------------------------------------------------------
# The case's constraint template has the related pin first, so the
# slowest point's value lies in the first row and the last column.
test compare-liberty-read {the first grid point, the slowest point and max_capacitance of the Liberty case} -body {
    set figures [compare::liberty_first $liberty mav_cbff_1]
    list [lmap name {cq_rise cq_fall setup_rise setup_fall hold_rise hold_fall hold_rise_slowest} {
        format %.1f [expr {1000.0 * [dict get $figures $name]}]
    }] [dict get $figures max_capacitance]
} -result {{92.4 219.8 -6.2 53.1 125.0 71.9 131.7} 3e-13}

# The committed Liberty has the constrained pin first, so the slowest
# point's value lies in the last row and the first column.
test compare-liberty-slowest-committed {the slowest point of the committed Liberty at both corners} -body {
    lmap corner {typ_1p20V_25C slow_1p08V_125C} {
        format %.1f [expr {1000.0 * [dict get [compare::liberty_first \
            [file join $root lib $corner mav_cbff_1.lib] mav_cbff_1] hold_rise_slowest]}]
    }
} -result {174.3 262.2}

test compare-liberty-picoseconds {a time unit of 1ps scales every time} -body {
    set text [string map {
        {time_unit : "1ns"} {time_unit : "1ps"}
        {"0.0186, 0.5, 2.5074"} {"18.6, 500, 2507.4"}
        {"0.0186, 0.5"} {"18.6, 500"}
        {"0.071875, 0.181875,} {"71.875, 181.875,}
        {"0.125, 0.245, 0.131667"} {"125, 245, 131.667"}
    } [netlist::read_text $liberty]]
    set path [file join $work picoseconds.lib]
    netlist::write_text $path $text
    set figures [compare::liberty_first $path mav_cbff_1]
    lmap name {hold_fall hold_rise_slowest} {format %.1f [expr {1000.0 * [dict get $figures $name]}]}
} -result {71.9 131.7}

test compare-liberty-missing {a missing Liberty fails} -body {
    compare::liberty_first [file join $work none.lib] mav_cbff_1
} -returnCodes error -errorCode COMPARE -match glob -result {no Liberty at */none.lib}

test compare-liberty-garbled {a Liberty that does not parse fails} -body {
    compare::liberty_first [edited_liberty garbled {max_capacitance : 0.3;} {max_capacitance : 0.3}] \
        mav_cbff_1
} -returnCodes error -errorCode COMPARE -match glob -result {liberty: */garbled.lib: line *}

test compare-liberty-no-cell {a Liberty without the cell fails} -body {
    compare::liberty_first $liberty mav_cbff_2
} -returnCodes error -errorCode COMPARE -match glob -result {*compare_liberty.lib has no cell (mav_cbff_2)}

test compare-liberty-no-pin {a Liberty without pin Q fails} -body {
    compare::liberty_first [edited_liberty no_pin {pin \(Q\)} {pin (QB)}] mav_cbff_1
} -returnCodes error -errorCode COMPARE -match glob -result {*: cell mav_cbff_1 has no pin (Q)}

test compare-liberty-no-timing {a Liberty without a hold_rising timing fails} -body {
    compare::liberty_first [edited_liberty no_timing {hold_rising} {hold_falling}] mav_cbff_1
} -returnCodes error -errorCode COMPARE -match glob \
    -result {*: pin D of mav_cbff_1 has no hold_rising timing to CLK}

test compare-liberty-no-table {a Liberty without the hold table of falling D fails} -body {
    compare::liberty_first [edited_liberty no_table {fall_constraint} {fall_transition}] mav_cbff_1
} -returnCodes error -errorCode COMPARE -match glob \
    -result {*: hold_rising timing of pin D of mav_cbff_1 has no fall_constraint}

test compare-liberty-no-max-capacitance {a Liberty without max_capacitance on Q fails} -body {
    compare::liberty_first [edited_liberty no_max {\s+max_capacitance : 0.3;} {}] mav_cbff_1
} -returnCodes error -errorCode COMPARE -match glob \
    -result {*: pin Q of mav_cbff_1 has no max_capacitance}

test compare-liberty-no-unit {a Liberty without a time unit fails} -body {
    compare::liberty_first [edited_liberty no_unit {\s+time_unit : "1ns";} {}] mav_cbff_1
} -returnCodes error -errorCode COMPARE -match glob -result {*no_unit.lib has no time_unit}

test compare-liberty-grid {a first grid point other than the bench's fails} -body {
    compare::liberty_first [edited_liberty grid {index_1 \("0.0186, 0.5, 2.5074"\)} \
        {index_1 ("0.02, 0.5, 2.5074")}] mav_cbff_1
} -returnCodes error -errorCode COMPARE -match glob \
    -result {*: setup_rising timing of pin D of mav_cbff_1, rise_constraint: the first index_1 value 0.02 is not the bench's grid point}

test compare-liberty-no-slowest {a Liberty without the slowest data slew fails} -body {
    compare::liberty_first [edited_liberty no_slowest {index_2 \("0.0186, 0.5, 2.5074"\)} \
        {index_2 ("0.0186, 0.5, 2.4")}] mav_cbff_1
} -returnCodes error -errorCode COMPARE -match glob \
    -result {*: hold_rising timing of pin D of mav_cbff_1, rise_constraint has no constrained_pin_transition of 2.5074 ns on index_2}

test compare-liberty-orientation {the slowest point follows the template's variables} -body {
    set text [string map {
        {variable_1 : related_pin_transition;} {variable_1 : constrained_pin_transition;}
        {variable_2 : constrained_pin_transition;} {variable_2 : related_pin_transition;}
    } [netlist::read_text $liberty]]
    set path [file join $work swapped.lib]
    netlist::write_text $path $text
    format %.1f [expr {1000.0 * [dict get [compare::liberty_first $path mav_cbff_1] hold_rise_slowest]}]
} -result 85.0

test compare-liberty-no-slowest-table {a Liberty without the hold table of rising D fails} -body {
    compare::liberty_first [edited_liberty no_rise_table {rise_constraint} {rise_transition}] mav_cbff_1
} -returnCodes error -errorCode COMPARE -match glob \
    -result {*: hold_rising timing of pin D of mav_cbff_1 has no rise_constraint}

test compare-liberty-option-missing {the lib mode with a missing --liberty file fails and names it} -body {
    set status [catch {exec tclsh [file join $root scripts compare.tcl] compare_small --lib \
        --netlist $toy --liberty [file join $work none.lib] --dir [file join $work option] 2>@1} output]
    list $status [string match "compare: no Liberty at */none.lib\n*" $output]
} -result {1 1}

test compare-liberty-option-alone {--liberty without --lib fails} -body {
    set status [catch {exec tclsh [file join $root scripts compare.tcl] compare_small \
        --liberty $liberty 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {compare: --liberty needs --lib}}

test compare-liberty-lib-mode {the lib mode without a Liberty fails before any run} -body {
    compare::measure [file join $work nolib] [typ_header] $toy compare_small 1
} -returnCodes error -errorCode COMPARE -result {the lib mode needs a Liberty file}

# ------------------------------------------------------------------
# power against a hand calculation
# ------------------------------------------------------------------
# compare_large has 10 fF more on CLK and on D. At 250 MHz and 1.2 V the
# clock driver's supply takes 10 fF * 1.44 V2 * 250 MHz = 3.6 uW more,
# and D's driver half of that for 1010 (one rise in two cycles).
test compare-power-hand {10 fF more on CLK and D costs C V2 f on their drivers} -body {
    set small [toy_power compare_small]
    set large [toy_power compare_large]
    set clock [expr {[dict get $large p_ck_a1_low] - [dict get $small p_ck_a1_low]}]
    set data [expr {[dict get $large p_d_a1_low] - [dict get $small p_d_a1_low]}]
    set inner [dict get $large p_int_a1_low]
    list [expr {abs($clock - 3.6) < 0.03 * 3.6}] [expr {abs($data - 1.8) < 0.03 * 1.8}] \
        [expr {abs($inner) < 0.01}]
} -result {1 1 1}

# ------------------------------------------------------------------
# extracted cell
# ------------------------------------------------------------------
test compare-finer-step {settled CQ with a 2 ps step is within 1 ps of the bench's} -constraints extracted -body {
    set bench [settled_cq bench $compare::max_step]
    set fine [settled_cq fine 0.002]
    lmap coarse $bench finer $fine {
        expr {abs($coarse - $finer) <= 1.0}
    }
} -result {1 1}

# The lib-mode bench (ideal ramps, setup and hold the longest of their
# conditions) against the committed Liberty of the same netlist, one
# test for each corner and figure. Both corners run side by side, each
# in a tclsh of its own, and their printed figures are read back in ns.
set first_point {}
proc bench_first {corner} {
    global first_point
    if {![dict size $first_point]} {
        set channels {}
        foreach name {typ_1p20V_25C slow_1p08V_125C} {
            dict set channels $name [open |[list [info nameofexecutable] \
                [file join $::root scripts compare.tcl] mav_cbff_1 --lib --corner $name \
                --dir [file join $::work lib_$name] 2>@1] r]
        }
        dict for {name channel} $channels {
            set output [read $channel]
            if {[catch {close $channel} message]} {
                error "compare --lib at $name failed: [string trim $output]"
            }
            set figures {}
            foreach line [split $output \n] {
                if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
                    dict set figures $key [expr {$value / 1000.0}]
                }
            }
            dict set first_point $name $figures
        }
    }
    return [dict get $first_point $corner]
}

foreach corner {typ_1p20V_25C slow_1p08V_125C} {
    foreach name {cq_rise cq_fall setup_rise setup_fall hold_rise hold_fall} {
        set limit [expr {[string match cq_* $name] ? "2%" : "5 ps"}]
        test compare-liberty-[lindex [split $corner _] 0]-$name \
            "$name within $limit of the committed Liberty at $corner" -constraints extracted -body {
            set ours [expr {1000.0 * [dict get [bench_first $corner] $name]}]
            set theirs [expr {1000.0 * [dict get [compare::liberty_first \
                [file join $root lib $corner mav_cbff_1.lib] mav_cbff_1] $name]}]
            set limit [expr {[string match cq_* $name] ? 0.02 * $theirs : 5.0}]
            if {abs($ours - $theirs) > $limit} {
                format "%.1f against %.1f ps" $ours $theirs
            }
        } -result {}
    }
}

# The Liberty's excess over the bench's longest beyond 2 ps or 5% at
# the first grid point, and the hold of rising D at the slowest point
# both ways, against the limits of the rows in signoff/mavote.toml
foreach corner {typ_1p20V_25C slow_1p08V_125C} {
    foreach {name limit} {
        setup_rise_over         0
        setup_fall_over         0
        hold_fall_over          0
        hold_rise_over          0
        hold_rise_slowest_short 2
        hold_rise_slowest_over  0
    } {
        test compare-liberty-[lindex [split $corner _] 0]-$name \
            "$name at most $limit ps against the committed Liberty at $corner" -constraints extracted -body {
            set figures [bench_first $corner]
            set edge [string range $name 0 [string last _ $name]-1]
            set value [expr {1000.0 * [dict get $figures $name]}]
            if {$value > $limit} {
                format "%.1f ps, the bench's longest %.1f against the Liberty's %.1f ps" $value \
                    [expr {1000.0 * [dict get $figures $edge]}] \
                    [expr {1000.0 * [dict get $figures lib_$edge]}]
            }
        } -result {}
    }
}

# compare_liberty.lib holds the first grid point of a Liberty that was
# characterised with Q changing alone, from an .ic start (hold for
# falling D 71.9 ps at typ). The bench must find it short by more than
# the 2 ps of the lib_hold_fall row.
test compare-liberty-changing-alone {the bench finds a hold characterised with Q changing alone too short} -constraints extracted -body {
    set result [compare::against_liberty [bench_first typ_1p20V_25C] \
        [compare::liberty_first $liberty mav_cbff_1]]
    expr {1000.0 * [dict get $result hold_fall_short] > 2.0}
} -result 1

# D falling 52 to 58 ps after a 1 is sampled violates hold. A user
# expects Q at a rail 2 ns later, at either value, with CLK still high.
test compare-hold-violation-rail {a hold violation leaves Q at a rail on the schematic netlist} -body {
    set schematic [file join $root spice mav_cbff_1.spice]
    open_deck violation $schematic mav_cbff_1 4 0
    set status [catch {
        compare::timing_run {{hold 1 0.052} {hold 1 0.054} {hold 1 0.056} {hold 1 0.058}} 1.2 0
    } results]
    close_deck
    if {$status} {
        error $results
    }
    lmap result $results {
        set final [dict get $result final]
        expr {$final > 0.12 && $final < 1.08}
    }
} -result {0 0 0 0}

cleanupTests
