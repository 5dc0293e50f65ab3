# ------------------------------------------------------------------
# search.tcl   probe outcomes and bounded constraint searches
# ------------------------------------------------------------------
# Parameters are in ns. A search looks for the least parameter at
# which a probe is captured, with captures above and misses below.

namespace eval search {
    variable resolution  0.001
    variable widenings   7
    variable cq_growth   1.1
}

# Outcome of one probe from Q's final level and its clock-to-Q time.
# Final levels decide only errors; a right level with a CQ more than
# 1.1 times the settled CQ is not a capture.
proc search::outcome {vdd final want cq settled} {
    variable cq_growth
    set share [expr {$final / $vdd}]
    if {$share > 0.1 && $share < 0.9} {
        error [format "Q left at %.3f V, between 10%% and 90%% of the supply" $final]
    }

    # A crossing at or before the clock edge is an error at either final
    # level, because the Q of an edge-triggered cell follows the clock.
    if {[string is double -strict $cq] && $cq <= 0} {
        error [format "Q crossed 50%% at %.4f ns, not after the clock edge" $cq]
    }
    set level [expr {$share >= 0.9 ? 1 : 0}]
    if {$level != $want} {
        return not_captured
    }
    if {![string is double -strict $cq]} {
        error "Q reached its new level but crossed 50% at no time"
    }
    # a relative 1e-9 keeps a CQ of exactly 1.1 times settled from failing on rounding
    if {$cq > $cq_growth * $settled * (1 + 1e-9)} {
        return not_captured
    }
    return captured
}

# Outcome of a probe whose Q must keep its value want, from the
# farthest Q went from that rail and Q's final level
proc search::kept {vdd extreme final want} {
    foreach level [list $extreme $final] {
        set share [expr {$level / $vdd}]
        if {$want ? $share < 0.9 : $share > 0.1} {
            return not_captured
        }
    }
    return captured
}

# Finds the boundary between not_captured (below) and captured
# (above). probe is a command prefix called with a parameter; it
# returns an outcome or raises an error. Both ends of the first bracket
# are probed before anything else. Ends that agree move the bracket
# outwards, doubling its width, at most `widenings` times and never
# past lower and upper; ends that still agree are an error. The
# bisection then runs a fixed count of steps down to `resolution`.
proc search::find {probe seed halfwidth lower upper} {
    variable resolution
    variable widenings
    if {$lower >= $upper} {
        error "empty search range \[$lower, $upper\] ns"
    }
    set low [expr {max($lower, $seed - $halfwidth)}]
    set high [expr {min($upper, $seed + $halfwidth)}]
    if {$high - $low < $resolution} {
        set high [expr {min($upper, $low + $resolution)}]
        set low [expr {max($lower, $high - $resolution)}]
    }
    set low_outcome [{*}$probe $low]
    set high_outcome [{*}$probe $high]

    for {set count 0} {1} {incr count} {
        check_outcome $low_outcome
        check_outcome $high_outcome
        if {$low_outcome eq "not_captured" && $high_outcome eq "captured"} break
        if {$low_outcome eq "captured" && $high_outcome eq "not_captured"} {
            error [format "captured at %.4f ns but not at %.4f ns" $low $high]
        }
        set width [expr {$high - $low}]
        set at_limit [expr {$low_outcome eq "captured" ? $low <= $lower : $high >= $upper}]
        if {$count >= $widenings || $at_limit} {
            error [format "no crossing in bracket \[%.4f, %.4f\] ns" $low $high]
        }
        if {$low_outcome eq "captured"} {
            set high $low
            set high_outcome captured
            set low [expr {max($lower, $low - 2.0 * $width)}]
            set low_outcome [{*}$probe $low]
        } else {
            set low $high
            set low_outcome not_captured
            set high [expr {min($upper, $high + 2.0 * $width)}]
            set high_outcome [{*}$probe $high]
        }
    }

    set steps [steps [expr {$high - $low}]]
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set outcome [{*}$probe $middle]
        check_outcome $outcome
        if {$outcome eq "captured"} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

proc search::steps {width} {
    variable resolution
    if {$width <= $resolution * (1 + 1e-9)} {
        return 0
    }
    return [expr {int(ceil(log($width / $resolution) / log(2.0) - 1e-9))}]
}

proc search::check_outcome {outcome} {
    if {$outcome ni {captured not_captured}} {
        error "probe gave '$outcome'"
    }
}

# ------------------------------------------------------------------ pairs
# Runs several searches side by side, each in its own coroutine, so
# that one simulation serves a probe of each. probes is a command
# prefix called with the list of parameters ("" for a finished search)
# that returns the list of outcomes. Each spec is {seed halfwidth lower
# upper}. Returns the results in order; the first error stops all.
proc search::together {probes specs} {
    variable serial
    if {![info exists serial]} {
        set serial 0
    }
    set names {}
    set requests {}
    set index 0
    foreach spec $specs {
        set name ::search::co[incr serial]
        lappend names $name
        if {[catch {coroutine $name search::run_one {*}$spec} reply]} {
            cleanup $names
            return -code error -errorcode [list SEARCH $index] $reply
        }
        lappend requests $reply
        incr index
    }
    set results [lrepeat [llength $specs] ""]
    while 1 {
        set parameters {}
        set active 0
        foreach request $requests {
            if {[lindex $request 0] eq "probe"} {
                lappend parameters [lindex $request 1]
                incr active
            } else {
                lappend parameters ""
            }
        }
        if {!$active} break
        if {[catch {{*}$probes $parameters} outcomes options]} {
            cleanup $names
            return -options $options $outcomes
        }
        if {[llength $outcomes] != [llength $specs]} {
            cleanup $names
            error "probes gave [llength $outcomes] outcomes for [llength $specs] searches"
        }
        set next {}
        set index 0
        foreach name $names request $requests outcome $outcomes {
            if {[lindex $request 0] ne "probe"} {
                lappend next $request
                incr index
                continue
            }
            if {[catch {$name $outcome} reply]} {
                cleanup $names
                return -code error -errorcode [list SEARCH $index] $reply
            }
            lappend next $reply
            incr index
        }
        set requests $next
    }
    set result {}
    foreach request $requests {
        lappend result [lindex $request 1]
    }
    return $result
}

proc search::run_one {seed halfwidth lower upper} {
    return [list done [find search::ask $seed $halfwidth $lower $upper]]
}

proc search::ask {parameter} {
    return [yield [list probe $parameter]]
}

proc search::cleanup {names} {
    foreach name $names {
        if {[llength [info commands $name]]} {
            rename $name ""
        }
    }
}
