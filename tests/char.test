# ------------------------------------------------------------------
# char.test   characteriser searches, parsing and Liberty output
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts char.tcl]

set cases [file join $root tests cases]
set work  [file join $root build tests char]
file delete -force $work
file mkdir $work

set corner [char::corner typ_1p20V_25C]
set kit    [char::kit_header $corner]
lassign [dict get [char::template $kit TIMING_DELAY_7x7ds1 \
    {input_net_transition total_output_net_capacitance}] indices] delay_slews delay_loads
lassign [dict get [char::template $kit CONSTRAINT_4x4 \
    {constrained_pin_transition related_pin_transition}] indices] data_slews clock_slews
set passive_slews [lindex [dict get [char::template $kit passive_POWER_7x1ds1 \
    input_transition_time] indices] 0]

# ------------------------------------------------------------------
# Fake probes
# ------------------------------------------------------------------
set probed {}

# A search that never stops would hang the file, so the fakes end it.
proc record {parameter} {
    lappend ::probed $parameter
    if {[llength $::probed] > 1000} {
        error "search did not stop after 1000 probes"
    }
}

proc threshold_probe {edge parameter} {
    record $parameter
    return [expr {$parameter >= $edge ? "captured" : "not_captured"}]
}

proc constant_probe {outcome parameter} {
    record $parameter
    return $outcome
}

proc reversed_probe {edge parameter} {
    record $parameter
    return [expr {$parameter < $edge ? "captured" : "not_captured"}]
}

# The two bracket ends follow the edge, every later probe alternates.
proc noisy_probe {edge parameter} {
    record $parameter
    if {[llength $::probed] <= 2} {
        return [expr {$parameter >= $edge ? "captured" : "not_captured"}]
    }
    return [expr {[llength $::probed] % 2 ? "captured" : "not_captured"}]
}

proc failing_probe {edge count parameter} {
    record $parameter
    if {[llength $::probed] >= $count} {
        error "ngspice: doAnalyses: TRAN:  Timestep too small"
    }
    return [expr {$parameter >= $edge ? "captured" : "not_captured"}]
}

# Setup search of instance a, with Q to rise from 0 to 1.2 V and a
# settled CQ of 0.1 ns. Data after the edge leaves Q at 0 with no
# crossing. Captures in the window after the edge take growth times the
# settled CQ.
proc fake_cell {edge window growth parameter} {
    record $parameter
    if {$parameter < $edge} {
        return [search::outcome 1.2 0.0 1 "" 0.1]
    }
    set cq [expr {$parameter < $edge + $window ? $growth * 0.1 : 0.1}]
    return [search::outcome 1.2 1.2 1 $cq 0.1]
}

# A cell whose Q stays at level with no 50% crossing whatever the data
proc dead_cell {level parameter} {
    record $parameter
    return [search::outcome 1.2 $level 1 "" 0.1]
}

proc find {probe seed halfwidth lower upper} {
    set ::probed {}
    return [search::find $probe $seed $halfwidth $lower $upper]
}

# probes that the search may spend on a range
proc probe_bound {lower upper} {
    return [expr {2 + $search::widenings
        + int(ceil(log(($upper - $lower) / $search::resolution) / log(2.0)))}]
}

# Width of the last bracket of a threshold search: the result less the
# greatest probe below the edge.
proc last_bracket {edge result} {
    set below {}
    foreach parameter $::probed {
        if {$parameter < $edge} {
            lappend below $parameter
        }
    }
    return [expr {$result - [tcl::mathfunc::max {*}$below]}]
}

proc within {value low high} {
    return [expr {$value >= $low - 1e-9 && $value <= $high + 1e-9}]
}

# ------------------------------------------------------------------
# Probe outcomes
# ------------------------------------------------------------------
test outcome-1.1 {Q at VDD with the settled CQ is captured} -body {
    search::outcome 1.2 1.2 1 0.1 0.1
} -result captured

test outcome-1.2 {Q at VSS with the settled CQ is captured when 0 is wanted} -body {
    search::outcome 1.2 0.0 0 0.1 0.1
} -result captured

test outcome-1.3 {Q left at 0 with no crossing is not captured} -body {
    search::outcome 1.2 0.0 1 "" 0.1
} -result not_captured

test outcome-1.4 {Q left at VDD with no crossing is not captured when 0 is wanted} -body {
    search::outcome 1.2 1.2 0 "" 0.1
} -result not_captured

test outcome-1.5 {Q at half the supply is an error} -body {
    search::outcome 1.2 0.6 1 0.1 0.1
} -returnCodes error -match glob -result {Q left at 0.600 V*}

test outcome-1.6 {Q at 0.101 of the supply is an error} -body {
    search::outcome 1.2 0.1212 0 0.1 0.1
} -returnCodes error -match glob -result {Q left at 0.121 V*}

test outcome-1.7 {Q at 0.899 of the supply is an error} -body {
    search::outcome 1.2 1.0788 1 0.1 0.1
} -returnCodes error -match glob -result {Q left at 1.079 V*}

test outcome-1.8 {Q at 0.099 and 0.901 of the supply count as VSS and VDD} -body {
    list [search::outcome 1.2 0.1188 0 0.1 0.1] [search::outcome 1.2 1.0812 1 0.1 0.1]
} -result {captured captured}

test outcome-1.9 {Q at its new level with no 50% crossing is an error} -body {
    search::outcome 1.2 1.2 1 "" 0.1
} -returnCodes error -result {Q reached its new level but crossed 50% at no time}

# ------------------------------------------------------------------
# CQ rule
# ------------------------------------------------------------------
test cq-1.1 {CQ of 1.1 times settled is captured} -body {
    list [search::outcome 1.2 1.2 1 0.11 0.1] [search::outcome 1.2 0.0 0 0.11 0.1]
} -result {captured captured}

test cq-1.2 {CQ of 1.11 times settled is not captured} -body {
    list [search::outcome 1.2 1.2 1 0.111 0.1] [search::outcome 1.2 0.0 0 0.111 0.1]
} -result {not_captured not_captured}

test cq-1.3 {CQ of 1.2 times settled is not captured} -body {
    list [search::outcome 1.2 1.2 1 0.12 0.1] [search::outcome 1.2 0.0 0 0.12 0.1]
} -result {not_captured not_captured}

test cq-1.4 {CQ below settled is captured} -body {
    search::outcome 1.2 1.2 1 0.09 0.1
} -result captured

test cq-1.5 {CQ of 1.1 times settled is captured for settled CQs from 0.1 to 199.9 ps} -body {
    set refused {}
    for {set tenths 1} {$tenths < 2000} {incr tenths} {
        set settled [expr {$tenths / 10000.0}]
        set cq [format %.10g [expr {$tenths * 11 / 100000.0}]]
        if {[search::outcome 1.2 1.2 1 $cq $settled] ne "captured"} {
            lappend refused "$cq/$settled"
        }
    }
    set refused
} -result {}

# ------------------------------------------------------------------
# Bracket search
# ------------------------------------------------------------------
test find-1.1 {both ends of the first bracket are probed first} -body {
    find {threshold_probe 0.0123} 0.05 0.1 -1.2 1.2
    list [within [lindex $::probed 0] -0.05 -0.05] [within [lindex $::probed 1] 0.15 0.15]
} -result {1 1}

test find-1.2 {the result is within 5 ps above the edge} -body {
    within [find {threshold_probe 0.0123} 0.05 0.1 -1.2 1.2] 0.0123 0.0173
} -result 1

test find-1.3 {the result was probed and captured} -body {
    set result [find {threshold_probe 0.0123} 0.05 0.1 -1.2 1.2]
    list [expr {$result in $::probed}] [threshold_probe 0.0123 $result]
} -result {1 captured}

test find-1.4 {the search stops at a bracket of 2.5 to 5 ps} -body {
    set result [find {threshold_probe 0.0123} 0.05 0.1 -1.2 1.2]
    within [last_bracket 0.0123 $result] 0.0025 0.005
} -result 1

test find-1.5 {an edge in a 200 ps bracket costs its ends and six halvings} -body {
    find {threshold_probe 0.0123} 0.05 0.1 -1.2 1.2
    llength $::probed
} -result 8

test find-1.6 {an edge above the first bracket is found by widening} -body {
    set result [find {threshold_probe 0.5} 0.0 0.01 -1.2 1.2]
    list [within $result 0.5 0.505] [within [last_bracket 0.5 $result] 0.0025 0.005]
} -result {1 1}

test find-1.7 {an edge below the first bracket is found by widening} -body {
    set result [find {threshold_probe -0.4} 0.0 0.01 -1.2 1.2]
    list [within $result -0.4 -0.395] [within [last_bracket -0.4 $result] 0.0025 0.005]
} -result {1 1}

test find-1.8 {a widened search stays within its count of probes} -body {
    find {threshold_probe 1.1} 0.0 0.01 -1.2 1.2
    expr {[llength $::probed] <= [probe_bound -1.2 1.2]}
} -result 1

test find-1.9 {a bracket narrower than 5 ps is opened to 5 ps and not halved} -body {
    set result [find {threshold_probe 0.0123} 0.012 0.001 -1.2 1.2]
    list [llength $::probed] [within [expr {[lindex $::probed 1] - [lindex $::probed 0]}] 0.005 0.005] \
        [within $result 0.0123 0.0173]
} -result {2 1 1}

test find-1.10 {the search ends after its count of halvings whatever the probes say} -body {
    set result [find {noisy_probe 0.0123} 0.05 0.1 -1.2 1.2]
    list [llength $::probed] [within $result -0.05 0.15]
} -result {8 1}

test find-1.11 {an edge at the upper limit is found} -body {
    within [find {threshold_probe 1.2} 1.0 0.1 -1.2 1.2] 1.2 1.2
} -result 1

test find-1.12 {ends that are both captured are an error, never a result} -body {
    find {constant_probe captured} 0.05 0.1 -1.2 1.2
} -returnCodes error -match glob -result {no crossing in bracket*}

test find-1.13 {ends that are both not captured are an error, never a result} -body {
    find {constant_probe not_captured} 0.05 0.1 -1.2 1.2
} -returnCodes error -match glob -result {no crossing in bracket*}

test find-1.14 {agreeing ends stop the search after its count of widenings} -body {
    catch {find {constant_probe not_captured} 0.0 0.01 -100 100}
    expr {[llength $::probed] <= 2 + $search::widenings}
} -result 1

test find-1.15 {an edge past the upper limit is an error} -body {
    find {threshold_probe 1.3} 1.0 0.1 -1.2 1.2
} -returnCodes error -match glob -result {no crossing in bracket*}

test find-1.16 {capture below and no capture above is an error} -body {
    find {reversed_probe 0.0123} 0.05 0.1 -1.2 1.2
} -returnCodes error -match glob -result {captured at -0.0500 ns but not at 0.1500 ns}

test find-1.17 {a probe error stops the search} -body {
    list [catch {find {failing_probe 0.0123 4} 0.05 0.1 -1.2 1.2} message] $message \
        [llength $::probed]
} -result {1 {ngspice: doAnalyses: TRAN:  Timestep too small} 4}

test find-1.18 {a probe that gives no outcome is an error} -body {
    find {constant_probe {}} 0.05 0.1 -1.2 1.2
} -returnCodes error -result {probe gave ''}

test find-1.19 {an empty range is an error} -body {
    find {threshold_probe 0.0} 0.0 0.1 0.5 0.5
} -returnCodes error -match glob -result {empty search range*}

# ------------------------------------------------------------------
# Searches on fake cells
# ------------------------------------------------------------------
test cell-1.1 {a late data edge is an outcome and the setup is found} -body {
    within [find {fake_cell 0.03 0 1.0} 0.05 0.1 -1.2 1.2] 0.03 0.035
} -result 1

test cell-1.2 {captures with CQ 1.2 times settled move the setup past them} -body {
    within [find {fake_cell 0.03 0.04 1.2} 0.05 0.1 -1.2 1.2] 0.07 0.075
} -result 1

test cell-1.3 {captures with CQ 1.1 times settled count} -body {
    within [find {fake_cell 0.03 0.04 1.1} 0.05 0.1 -1.2 1.2] 0.03 0.035
} -result 1

test cell-1.4 {a dead cell whose Q never switches is an error} -body {
    find {dead_cell 0.0} 0.05 0.1 -1.2 1.2
} -returnCodes error -match glob -result {no crossing in bracket*}

test cell-1.5 {a dead cell stops after its count of widenings} -body {
    catch {find {dead_cell 0.0} 0.05 0.1 -100 100}
    expr {[llength $::probed] <= 2 + $search::widenings}
} -result 1

test cell-1.6 {a cell whose Q sits mid-rail is an error} -body {
    find {dead_cell 0.6} 0.05 0.1 -1.2 1.2
} -returnCodes error -match glob -result {Q left at 0.600 V*}

test cell-1.7 {a cell whose Q sits at VDD with no crossing is an error} -body {
    find {dead_cell 1.2} 0.05 0.1 -1.2 1.2
} -returnCodes error -result {Q reached its new level but crossed 50% at no time}

# ------------------------------------------------------------------
# Searches side by side
# ------------------------------------------------------------------
proc pair_probe {edges parameters} {
    record $parameters
    set outcomes {}
    foreach edge $edges parameter $parameters {
        if {$parameter eq ""} {
            lappend outcomes ""
        } else {
            lappend outcomes [expr {$parameter >= $edge ? "captured" : "not_captured"}]
        }
    }
    return $outcomes
}

proc broken_pair {parameters} {
    return -code error -errorcode {SEARCH 0} "setup at 0.0500 ns: Q left at 0.600 V"
}

proc search_coroutines {} {
    return [info commands ::search::co*]
}

test together-1.1 {searches side by side give the results of each alone} -body {
    set alone [list [find {threshold_probe 0.0123} 0.05 0.1 -1.2 1.2] \
        [find {threshold_probe 0.5} 0.0 0.01 -1.2 1.2]]
    set ::probed {}
    set both [search::together {pair_probe {0.0123 0.5}} \
        {{0.05 0.1 -1.2 1.2} {0.0 0.01 -1.2 1.2}}]
    expr {$both eq $alone}
} -result 1

test together-1.2 {a finished search is given no parameter} -body {
    set ::probed {}
    search::together {pair_probe {0.0123 0.5}} {{0.05 0.1 -1.2 1.2} {0.0 0.01 -1.2 1.2}}
    list [llength $::probed] [lindex $::probed end 0]
} -result {12 {}}

test together-1.3 {a dead search stops both and names itself} -body {
    set ::probed {}
    set status [catch {search::together {pair_probe {0.0123 9.0}} \
        {{0.05 0.1 -1.2 1.2} {0.0 0.01 -1.2 1.2}}} message options]
    list $status [dict get $options -errorcode] [string match {no crossing*} $message] \
        [search_coroutines]
} -result {1 {SEARCH 1} 1 {}}

test together-1.4 {a probe error keeps its error code} -body {
    set status [catch {search::together broken_pair \
        {{0.05 0.1 -1.2 1.2} {0.0 0.01 -1.2 1.2}}} message options]
    list $status [dict get $options -errorcode] $message [search_coroutines]
} -result {1 {SEARCH 0} {setup at 0.0500 ns: Q left at 0.600 V} {}}

test together-1.5 {a wrong count of outcomes is an error} -body {
    search::together {constant_probe captured} {{0.05 0.1 -1.2 1.2} {0.0 0.01 -1.2 1.2}}
} -returnCodes error -result {probes gave 1 outcomes for 2 searches}

# ------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------
# copied from a session log of the characteriser
set measured {ngspice 5652 -> meas tran ta when v(qa)=0.6 rise=last from=0
ta                  =  2.498597e-09
ngspice 5653 -> meas tran tb when v(qb)=0.6 fall=last from=0
tb                  =  2.704580e-09
ngspice 5654 -> let fqa = v(qa)[length(time)-1]
ngspice 5655 -> print fqa
fqa = 1.200000e+00
ngspice 5656 -> let fqb = v(qb)[length(time)-1]
ngspice 5657 -> print fqb
fqb = 7.369346e-08
}
set failed_ta {ngspice 7952 -> meas tran ta when v(qa)=0.6 rise=last from=0
Error: measure  ta  when(WHEN) : out of interval
 meas tran ta when v(qa)=0.6 rise=last from=0 failed!
ngspice 7953 -> print fqa
fqa = 1.854313e-08
}
set names {ta tb fqa fqb}

test values-1.1 {printed values are read} -body {
    session::values $measured $names
} -result {ta 2.498597e-9 tb 2.70458e-9 fqa 1.2 fqb 7.369346e-8}

test values-1.2 {the notes of a loaded deck are no error} -body {
    session::values "\nNote: No compatibility mode selected!\n\n\nCircuit: * mav_cbff_1\n\n" {}
} -result {}

test values-1.3 {a garbled number is an error} -body {
    session::values [string map {2.498597e-09 2.4985x7e-09} $measured] $names
} -returnCodes error -result {ngspice printed '2.4985x7e-09' for ta, which is not a number}

test values-1.4 {a line without its equals sign is an error} -body {
    session::values [string map {"tb                  =" "tb "} $measured] $names
} -returnCodes error -result {ngspice printed no value for tb}

test values-1.5 {a value cut off at the end of the output is an error} -body {
    session::values [string map {"= 7.369346e-08" "="} $measured] $names
} -returnCodes error -result {ngspice printed no value for fqb}

test values-1.6 {a value missing from its line is not taken from the next line} -body {
    session::values "ta =\n2.498597e-09\n" ta
} -returnCodes error -result {ngspice printed no value for ta}

test values-1.7 {a value missing from truncated output is an error} -body {
    session::values [string range $measured 0 [string first "ngspice 5656" $measured]-1] $names
} -returnCodes error -result {ngspice printed no value for fqb}

test values-1.8 {a nan is an error} -body {
    session::values [string map {7.369346e-08 nan} $measured] $names
} -returnCodes error -result {ngspice printed 'nan' for fqb, which is not a number}

test values-1.9 {an ngspice error line is an error even with every value printed} -body {
    session::values "Error: there aren't any circuits loaded.\n$measured" $names
} -returnCodes error -result {ngspice: Error: there aren't any circuits loaded.}

test values-1.10 {a timestep failure is an error even with every value printed} -body {
    session::values "$measured\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-10\ntran simulation(s) aborted\n" $names
} -returnCodes error -match glob -result {ngspice: doAnalyses: TRAN:  Timestep too small*}

test values-1.11 {a missing vector is an error} -body {
    session::values "Warning from checkvalid: vector fqb is not available or has zero length.\n" fqb
} -returnCodes error -match glob -result {ngspice: Warning from checkvalid*}

test values-1.12 {a failed measure is an error unless it may fail} -body {
    session::values $failed_ta {ta fqa}
} -returnCodes error -result {ngspice: measure ta failed}

test values-1.13 {a failed measure that may fail is marked, not zero} -body {
    session::values $failed_ta {ta fqa} {ta tb}
} -result {ta failed fqa 1.854313e-8}

test values-1.14 {a late data edge reads as not captured} -body {
    set values [session::values $failed_ta {ta fqa} {ta tb}]
    search::outcome 1.2 [dict get $values fqa] 1 "" 0.1
} -result not_captured

# ------------------------------------------------------------------
# ngspice session with a fake program
# ------------------------------------------------------------------
set fake_ngspice [file join $cases char_ngspice_fake.sh]

proc fake_session {name args} {
    set folder [file join $::work $name]
    file mkdir $folder
    return [session::open_session $folder [list sh $::fake_ngspice {*}$args]]
}

proc fake_run {args} {
    set ng [fake_session run {*}$args]
    set spec [dict create stop 1.0 step 0.005 finals qa \
        measures {{ta {when v(qa)=0.6 rise=last from=0}}} \
        a {clk {0 0} d {0 0} load 0.001} b {clk {0 0} d {0 0} load 0.001}]
    catch {bench::run ng $spec} result options
    session::close_session ng
    return -options $options $result
}

proc fake_probe {settled parameters args} {
    set ng [fake_session probe {*}$args]
    set status [catch {bench::constraint_probe ng $::corner setup 0.0186 0.0186 $settled \
        $parameters} result options]
    session::close_session ng
    if {$status} {
        return [list error [dict get $options -errorcode] $result]
    }
    return $result
}

test session-1.1 {values come back through the pipe} -body {
    fake_run ta=2.5e-10 fqa=1.2
} -result {ta 2.5e-10 fqa 1.2}

test session-1.2 {ngspice that ends before the run finishes is an error} -body {
    fake_run ta=2.5e-10 fqa=1.2 tran=end
} -returnCodes error -result {ngspice output ended before the run finished (last command: print fqa)}

test session-1.3 {a garbled value through the pipe is an error} -body {
    fake_run ta=garbled fqa=1.2
} -returnCodes error -match glob -result {*for ta, which is not a number}

test session-1.4 {a value that never comes is an error} -body {
    fake_run ta=2.5e-10
} -returnCodes error -result {ngspice printed no value for fqa}

test session-1.5 {an aborted transient is an error} -body {
    fake_run ta=2.5e-10 fqa=1.2 tran=abort
} -returnCodes error -match glob -result {ngspice: doAnalyses: TRAN:  Timestep too small*}

test session-1.6 {a program that cannot start is an error} -body {
    session::open_session $work [list [file join $cases no_such_ngspice]]
} -returnCodes error -match glob -result {cannot start ngspice*}

# The probe's clock is at 50% 35.5 ps into the run with both slews at
# 18.6 ps and a setup of 0.
test probe-1.1 {a late data edge in a setup probe is not captured} -body {
    fake_probe {a 0.1 b 0.1} {0.0 ""} ta=failed fqa=0 tb=failed fqb=0
} -result {not_captured {}}

test probe-1.2 {a setup probe with CQ 1.05 times settled is captured} -body {
    fake_probe {a 0.1 b 0.1} {0.0 ""} ta=1.405e-10 fqa=1.2 tb=failed fqb=0
} -result {captured {}}

test probe-1.3 {a setup probe with CQ 1.2 times settled is not captured} -body {
    fake_probe {a 0.1 b 0.1} {0.0 ""} ta=1.555e-10 fqa=1.2 tb=failed fqb=0
} -result {not_captured {}}

test probe-1.5 {a Q still mid-rail gets one longer run, which decides the outcome} -body {
    fake_probe {a 0.1 b 0.1} {"" 0.0} ta=failed fqa=1.2 tb=failed/2.0e-10 fqb=0.6/0
} -result {{} not_captured}

test probe-1.6 {the longer run ends later by the resolve time} -body {
    set ng [fake_session probe_stop ta=failed fqa=1.2 tb=failed/2.0e-10 fqb=0.6/0]
    bench::constraint_probe ng $::corner setup 0.0186 0.0186 {a 0.1 b 0.1} {"" 0.0}
    session::close_session ng
    set log [read [set handle [open [file join $::work probe_stop session.log]]]]
    close $handle
    set stops [lmap {- stop} [regexp -all -inline -line {^> tran \S+ (\S+)} $log] {expr {$stop * 1e9}}]
    list [llength $stops] [format %.3f [expr {[lindex $stops 1] - [lindex $stops 0]}]]
} -result [list 2 [format %.3f $bench::resolve_more]]

test probe-1.4 {a probe with Q mid-rail is an error of its own search} -body {
    fake_probe {a 0.1 b 0.1} {"" 0.0} ta=failed fqa=1.2 tb=failed fqb=0.6
} -result {error {SEARCH 1} {setup at 0.0000 ns: Q left at 0.600 V, between 10% and 90% of the supply}}

# ------------------------------------------------------------------
# Larger, least and greatest values
# ------------------------------------------------------------------
test larger-1.1 {the larger entry is taken from either table} -body {
    list [char::larger {{{1 5} {3 2}} {{4 2} {1 6}}}] [char::larger {{{4 2} {1 6}} {{1 5} {3 2}}}]
} -result {{{4 5} {3 6}} {{4 5} {3 6}}}

test larger-1.2 {the larger of three tables, each winning one entry} -body {
    char::larger {{{9 1 1}} {{1 9 1}} {{1 1 9}}}
} -result {{9 9 9}}

test larger-1.3 {the larger of negative energies is the one nearer zero} -body {
    list [char::larger {{{-3 -1}} {{-2 -4}}}] [char::larger {{{-2 -4}} {{-3 -1}}}]
} -result {{{-2 -1}} {{-2 -1}}}

test larger-1.4 {tables of different shape are an error} -body {
    list [catch {char::larger {{{1 2}} {{1 2 3}}}}] [catch {char::larger {{{1 2}} {{1 2} {3 4}}}}]
} -result {1 1}

test range-1.1 {the range is the least and greatest value in any order} -body {
    list [char::range_of {0.003 0.001 0.002}] [char::range_of {0.001 0.003 0.002}] \
        [char::range_of {0.002 0.003 0.001}]
} -result {{0.001 0.003} {0.001 0.003} {0.001 0.003}}

proc pin_capacitance {rise fall} {
    set pin [char::input_pin D false 2.5 [dict create rise $rise fall $fall] {} {}]
    set found {}
    foreach item [dict get $pin attributes] {
        lassign $item name value
        if {$name in {capacitance rise_capacitance fall_capacitance}} {
            lappend found $name $value
        }
    }
    return $found
}

test pin-1.1 {pin capacitance is the rise capacitance when it is the larger} -body {
    pin_capacitance {0.001 0.004} {0.002 0.003}
} -result {capacitance 0.004 rise_capacitance 0.004 fall_capacitance 0.003}

test pin-1.2 {pin capacitance is the fall capacitance when it is the larger} -body {
    pin_capacitance {0.002 0.003} {0.001 0.004}
} -result {capacitance 0.004 rise_capacitance 0.003 fall_capacitance 0.004}

# ------------------------------------------------------------------
# Liberty writer
# ------------------------------------------------------------------
proc emitted_table {table} {
    set text ""
    liberty::emit_table text 0 cell_rise $table test
    return [liberty::table [lindex [liberty::parse $text] 0]]
}

test liberty-1.1 {a table keeps its numbers and order} -body {
    emitted_table {template T index_1 {0.0186 0.0966} index_2 {0.001 0.0234 0.039}
        values {{0.3 0.1 0.2} {-0.05 12345.6 1.5e-05}}}
} -result {template T index_1 {0.0186 0.0966} index_2 {0.001 0.0234 0.039} values {{0.3 0.1 0.2} {-0.05 12345.6 1.5e-5}}}

test liberty-1.2 {numbers are written to six significant digits} -body {
    set text ""
    liberty::emit_table text 0 cell_rise {template T index_1 {0.1} values {{1.234567891e-05}}} test
    regexp -inline {"1\.[0-9e+-]*"} $text
} -result {{"1.23457e-05"}}

test liberty-1.3 {a nan in a table is refused} -body {
    emitted_table {template T index_1 {0.1 0.2} values {{0.1 nan}}}
} -returnCodes error -match glob -result {*not a number}

test liberty-1.4 {a row of the wrong length is refused} -body {
    emitted_table {template T index_1 {0.1 0.2} index_2 {0.1 0.2} values {{0.1 0.2} {0.3}}}
} -returnCodes error -match glob -result {*a row of 1 values, not 2}

test liberty-1.5 {a failed write leaves the earlier file} -body {
    set path [file join $work kept.lib]
    set handle [open $path w]
    puts -nonewline $handle earlier
    close $handle
    catch {liberty::write_file $path [dict create name broken]}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text
} -result earlier

# ------------------------------------------------------------------
# Cell from fake benches
# ------------------------------------------------------------------
namespace eval fake {
    variable clock_leakage {}
}

proc fake::send {sessionVar lines} {
    return ""
}

proc fake::deck {cell corner netlist recipe} {
    return "* fake bench of $cell\n"
}

proc fake::leakage_value {clock data output} {
    return [expr {100 + 40 * $clock + 20 * $data + 10 * $output}]
}

proc fake::leakage {sessionVar cell corner netlist recipe} {
    set result [dict create]
    foreach clock {0 1} {
        foreach data {0 1} {
            foreach output {0 1} {
                set when [join [list [bench::state_text CLK $clock] [bench::state_text D $data] \
                    [bench::state_text Q $output]] &]
                dict set result $when [leakage_value $clock $data $output]
            }
        }
    }
    return $result
}

# Clock-to-Q figures hold their grid position as 0.1ij and so on.
proc fake::clock_edge {sessionVar corner slew load leak_rise leak_fall {energy 1}} {
    if {!$energy} {
        return [dict create rise_delay 0.1 rise_slew 0.03 fall_delay 0.12 fall_slew 0.03]
    }
    variable clock_leakage
    lappend clock_leakage [list $leak_rise $leak_fall]
    set i [lsearch -real $::delay_slews $slew]
    set j [lsearch -real $::delay_loads $load]
    set result [dict create]
    foreach key {rise_delay rise_slew fall_delay fall_slew rise_energy fall_energy} base {1 2 3 4 5 6} {
        dict set result $key [expr {$base / 10.0 + $i / 100.0 + $j / 1000.0}]
    }
    return $result
}

# State k of a pin: the stored value for the clock, 2 * clock_high +
# stored for the data. The state with the largest energy changes with
# the slew, so every state wins some entries.
proc fake::state_energy {k s} {
    return [list [expr {$s + (($s + $k) % 4) / 10.0}] [expr {$s + (($s + $k + 2) % 4) / 10.0}]]
}

proc fake::state_capacitance {pin k s} {
    set rise [expr {(($s + $k) % 3) / 10000.0}]
    set fall [expr {(($s + 2 * $k) % 4) / 10000.0}]
    if {$pin eq "clock"} {
        return [list [expr {0.001 + $rise}] [expr {0.003 + $fall}]]
    }
    return [list [expr {0.004 + $rise}] [expr {0.002 + $fall}]]
}

proc fake::toggle {sessionVar corner pin slew fastest clock_high leak} {
    set s [lsearch -real $::passive_slews $slew]
    set result [dict create]
    foreach instance {a b} stored {0 1} {
        set k [expr {$pin eq "clock" ? $stored : 2 * $clock_high + $stored}]
        lassign [state_energy $k $s] rise_energy fall_energy
        lassign [state_capacitance $pin $k $s] rise_capacitance fall_capacitance
        dict set result $instance [dict create rise_energy $rise_energy fall_energy $fall_energy \
            rise_capacitance $rise_capacitance fall_capacitance $fall_capacitance]
    }
    return $result
}

# Setup and hold edges (ns) that differ with each slew and arc
proc fake::constraint_edge {kind instance i j} {
    switch -- $kind,$instance {
        setup,a { return [expr {0.1 + 0.02 * $i - 0.01 * $j}] }
        setup,b { return [expr {0.15 + 0.02 * $i - 0.01 * $j}] }
        hold,a  { return [expr {-0.05 + 0.03 * $j - 0.01 * $i}] }
        hold,b  { return [expr {0.02 + 0.03 * $j - 0.01 * $i}] }
    }
}

proc fake::constraint_probe {sessionVar corner kind data_slew clock_slew settled parameters} {
    set i [lsearch -real $::data_slews $data_slew]
    set j [lsearch -real $::clock_slews $clock_slew]
    set outcomes {}
    foreach instance {a b} parameter $parameters {
        if {$parameter eq ""} {
            lappend outcomes ""
            continue
        }
        set edge [constraint_edge $kind $instance $i $j]
        lappend outcomes [expr {$parameter >= $edge ? "captured" : "not_captured"}]
    }
    return $outcomes
}

proc with_fakes {script} {
    set names {session::send bench::deck bench::leakage bench::clock_edge bench::toggle
               bench::constraint_probe}
    foreach name $names {
        rename ::$name ::${name}_real
        interp alias {} ::$name {} ::fake::[namespace tail $name]
    }
    set status [catch {uplevel 1 $script} result options]
    foreach name $names {
        interp alias {} ::$name {}
        rename ::${name}_real ::$name
    }
    return -options $options $result
}

file mkdir [file join $work assembled]
set char::ng [dict create folder [file join $work assembled]]
set assembled_lib [file join $work assembled mav_cbff_1.lib]
set assembled_status [catch {
    set cell [with_fakes {
        char::characterise mav_cbff_1 $corner $kit [file join $work assembled none.spice]
    }]
    liberty::write_file $assembled_lib [dict create \
        name mavote_typ_1p20V_25C \
        generator "char.test with fake benches" \
        attributes [dict get $kit attributes] \
        operating [dict get $kit operating] \
        templates [dict get $kit templates] \
        cells [list $cell]]
    set assembled [liberty::read_file $assembled_lib]
} assembled_message]

proc assembled_cell {} {
    set library [liberty::body [liberty::group $::assembled library]]
    return [liberty::body [liberty::group $library cell mav_cbff_1]]
}

proc assembled_pin {name} {
    return [liberty::body [liberty::group [assembled_cell] pin $name]]
}

proc timing_table {pin type kind} {
    foreach timing [liberty::groups [assembled_pin $pin] timing] {
        if {[liberty::attribute [liberty::body $timing] timing_type] eq $type} {
            return [liberty::table [liberty::group [liberty::body $timing] $kind]]
        }
    }
    error "pin $pin has no $type timing"
}

# internal_power of a pin without a when, or with the given one
proc power_table {pin when kind} {
    foreach power [liberty::groups [assembled_pin $pin] internal_power] {
        if {[liberty::attribute [liberty::body $power] when {}] eq $when} {
            return [dict get [liberty::table [liberty::group [liberty::body $power] $kind]] values]
        }
    }
    error "pin $pin has no internal_power for '$when'"
}

proc close_to {values expected} {
    foreach row $values want_row $expected {
        if {[llength $row] != [llength $want_row]} {
            return "$values, not $expected"
        }
        foreach value $row want $want_row {
            if {abs($value - $want) > 1e-9 * max(1.0, abs($want))} {
                return "$values, not $expected"
            }
        }
    }
    return ok
}

test assembled-1.1 {the fake benches give a cell whose Liberty reads back} -body {
    list $assembled_status $assembled_message
} -match glob -result {0 *}

test assembled-1.2 {cell_rise keeps slews in rows and loads in columns} -body {
    set rows {}
    for {set i 0} {$i < 7} {incr i} {
        set row {}
        for {set j 0} {$j < 7} {incr j} {
            lappend row [expr {0.1 + $i / 100.0 + $j / 1000.0}]
        }
        lappend rows $row
    }
    set table [timing_table Q rising_edge cell_rise]
    list [close_to [dict get $table values] $rows] [dict get $table index_1] [dict get $table index_2]
} -result [list ok $delay_slews $delay_loads]

test assembled-1.3 {each clock-to-Q table holds its own figure} -body {
    lmap kind {cell_rise rise_transition cell_fall fall_transition} {
        lindex [dict get [timing_table Q rising_edge $kind] values] 2 3
    }
} -result {0.123 0.223 0.323 0.423}

test assembled-1.4 {Q capacitance runs from the least to the greatest load} -body {
    list [liberty::attribute [assembled_pin Q] min_capacitance] \
        [liberty::attribute [assembled_pin Q] max_capacitance]
} -result [list [tcl::mathfunc::min {*}$delay_loads] [tcl::mathfunc::max {*}$delay_loads]]

test assembled-1.5 {D capacitance is its larger rise capacitance} -body {
    lmap name {capacitance rise_capacitance fall_capacitance rise_capacitance_range
               fall_capacitance_range} {
        liberty::attribute [assembled_pin D] $name
    }
} -result {0.0042 0.0042 0.0023 {0.004 0.0042} {0.002 0.0023}}

test assembled-1.6 {CLK capacitance is its larger fall capacitance} -body {
    lmap name {capacitance rise_capacitance fall_capacitance rise_capacitance_range
               fall_capacitance_range} {
        liberty::attribute [assembled_pin CLK] $name
    }
} -result {0.0033 0.0012 0.0033 {0.001 0.0012} {0.003 0.0033}}

proc larger_energy {states edge} {
    set row {}
    for {set s 0} {$s < 7} {incr s} {
        set values {}
        foreach k $states {
            lappend values [lindex [fake::state_energy $k $s] [expr {$edge eq "fall"}]]
        }
        lappend row [tcl::mathfunc::max {*}$values]
    }
    return [list $row]
}

test assembled-1.7 {D power without a condition is the larger of its four states} -body {
    list [close_to [power_table D "" rise_power] [larger_energy {0 1 2 3} rise]] \
        [close_to [power_table D "" fall_power] [larger_energy {0 1 2 3} fall]]
} -result {ok ok}

test assembled-1.8 {CLK power without a condition is the larger of its two states} -body {
    list [close_to [power_table CLK "" rise_power] [larger_energy {0 1} rise]] \
        [close_to [power_table CLK "" fall_power] [larger_energy {0 1} fall]]
} -result {ok ok}

test assembled-1.9 {D power of each state keeps its own energies} -body {
    lmap when {!CLK&!Q !CLK&Q CLK&!Q CLK&Q} k {0 1 2 3} {
        set row {}
        for {set s 0} {$s < 7} {incr s} {
            lappend row [lindex [fake::state_energy $k $s] 0]
        }
        close_to [power_table D $when rise_power] [list $row]
    }
} -result {ok ok ok ok}

test assembled-1.10 {leakage keeps each state and the mean} -body {
    set cell [assembled_cell]
    set states {}
    foreach group [liberty::groups $cell leakage_power] {
        set body [liberty::body $group]
        lappend states [liberty::attribute $body when] [liberty::attribute $body value]
    }
    list [dict get $states CLK&!D&Q] [dict get $states !CLK&D&!Q] [llength $states] \
        [liberty::attribute $cell cell_leakage_power]
} -result {150 120 16 135}

test assembled-1.11 {clock-to-Q energy is given the leakage before the edge} -body {
    lsort -unique $fake::clock_leakage
} -result [list [list [fake::leakage_value 0 1 0] [fake::leakage_value 0 0 1]]]

proc constraint_misses {kind type edges} {
    set misses {}
    foreach edge $edges instance {a b} {
        set values [dict get [timing_table D ${kind}_rising ${edge}_constraint] values]
        for {set i 0} {$i < 4} {incr i} {
            for {set j 0} {$j < 4} {incr j} {
                set found [lindex $values $i $j]
                set want [fake::constraint_edge $kind $instance $i $j]
                if {![within $found $want [expr {$want + 0.005}]]} {
                    lappend misses "${edge}_constraint $i,$j: $found, not within 5 ps above $want"
                }
            }
        }
    }
    return $misses
}

test assembled-1.12 {setup tables hold each search result in its place} -body {
    constraint_misses setup setup {rise fall}
} -result {}

test assembled-1.13 {hold tables hold each search result in its place} -body {
    constraint_misses hold hold {fall rise}
} -result {}

test assembled-1.14 {sta reads the Liberty without a warning} -body {
    if {[auto_execok sta] eq ""} {
        error "sta is not on the PATH"
    }
    set script [file join $work sta_read.tcl]
    set handle [open $script w]
    puts $handle "read_liberty $assembled_lib"
    puts $handle "puts \"cells: \[llength \[get_lib_cells */mav_cbff_1\]\]\""
    close $handle
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -nocase {warning|error} $output] [string trim $output]
} -result {0 {cells: 1}}

# ------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------
test ngspice-1.1 {clock to Q at the smallest slew and load is under 1 ns} -body {
    set netlist [file join $root build extracted mav_cbff_1.spice]
    if {![file exists $netlist]} {
        error "build/extracted/mav_cbff_1.spice is missing: run make layout before the tests"
    }
    set folder [file join $work ngspice]
    file mkdir $folder
    file copy -force [file join [char::pdk_root] ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set env(PDK) ihp-sg13g2
    set env(PDK_ROOT) [char::pdk_root]
    set deck [file join $folder mav_cbff_1.sp]
    set handle [open $deck w]
    puts -nonewline $handle [bench::deck mav_cbff_1 $corner $netlist \
        [dict get $char::recipes mav_cbff_1]]
    close $handle

    set ng [session::open_session $folder]
    set status [catch {
        session::values [session::send ng [list "source $deck"]] {}
        bench::clock_edge ng $corner [tcl::mathfunc::min {*}$delay_slews] \
            [tcl::mathfunc::min {*}$delay_loads] 0 0 0
    } point]
    session::close_session ng
    if {$status} {
        error $point
    }
    set wrong {}
    foreach key {rise_delay fall_delay} {
        set delay [dict get $point $key]
        if {!($delay > 0 && $delay < 1)} {
            lappend wrong "$key $delay ns"
        }
    }
    set wrong
} -result {}

cleanupTests
