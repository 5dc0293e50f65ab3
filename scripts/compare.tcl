# ------------------------------------------------------------------
# compare.tcl   flip-flop beside the kit in the paper's environment
# ------------------------------------------------------------------
# Usage: tclsh scripts/compare.tcl CELL [--corner NAME] [--netlist FILE]
#            [--dir FOLDER] [--lib]

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder char session.tcl]
source [file join $script_folder char search.tcl]
source [file join $script_folder .. bench run_deck.tcl]
source [file join $script_folder char netlist.tcl]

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

    # Liberty's first grid point: 18.6 ps from 20% to 80%, 1 fF
    variable lib_ramp    [expr {0.0186 / 0.6}]
    variable lib_load    1e-15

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

proc compare::write_deck {path header netlist cell_name cell slots lib} {
    set lines [list "* comparison bench of $cell_name" $header \
        ".include \"[file normalize $netlist]\"" [inverter] "vsrc vsrc 0 {vdd}"]
    if {$lib} {
        lappend lines "vdd vdd 0 {vdd}"
    }
    for {set slot 0} {$slot < $slots} {incr slot} {
        lappend lines {*}[slot_lines $cell_name $cell $slot $lib]
    }
    lappend lines .end
    netlist::write_text $path [join $lines \n]
}

# ------------------------------------------------------------------
# waveforms (ns, shares of VDD)
# ------------------------------------------------------------------
# The sources are inverted twice on the way to the cell, so they carry
# the levels that the cell must see.
proc compare::clock_points {ramp} {
    variable first_edge
    variable clock_fall
    variable edge
    return [list 0 0 $first_edge 0 [expr {$first_edge + $ramp}] 1 \
        $clock_fall 1 [expr {$clock_fall + $ramp}] 0 \
        $edge 0 [expr {$edge + $ramp}] 1]
}

# D of one probe. kind setup: the other value until edge - parameter,
# then the value. hold: the value from settle to edge + parameter,
# then the other value. settled: the value from settle on.
proc compare::data_points {kind value parameter ramp} {
    variable edge
    variable settle
    set other [expr {1 - $value}]
    switch -- $kind {
        setup {
            set time [expr {$edge - $parameter}]
            return [list 0 $other $time $other [expr {$time + $ramp}] $value]
        }
        hold {
            set time [expr {$edge + $parameter}]
            return [list 0 $other $settle $other [expr {$settle + $ramp}] $value \
                $time $value [expr {$time + $ramp}] $other]
        }
        settled {
            return [list 0 $other $settle $other [expr {$settle + $ramp}] $value]
        }
    }
    fail "unknown probe kind '$kind'"
}

# ------------------------------------------------------------------
# timing runs
# ------------------------------------------------------------------
# One transient with a probe in each slot, {kind value parameter}, or
# "" for an idle slot, which holds D settled at 0. Returns for each
# slot a dict of Q's final level (V) and the times (ns) at which CLK,
# D and Q cross VDD/2 at the measured edge (Q "" where it does not).
proc compare::timing_run {probes vdd lib} {
    variable ng
    variable ramp
    variable max_step
    variable lib_ramp
    variable edge
    variable settle
    variable stop
    set slope [expr {$lib ? $lib_ramp : $ramp}]
    set half [format %.6g [expr {$vdd / 2.0}]]
    set after [seconds [expr {$settle + 0.1}]]
    set lines [list "destroy all"]
    set slot 0
    foreach probe $probes {
        if {$probe eq ""} {
            set probe [list settled 0 0]
        }
        lassign $probe kind value parameter
        lappend lines \
            "alter @vsc$slot\[pwl\] = [pwl_vector [clock_points $slope] $vdd]" \
            "alter @vsd$slot\[pwl\] = [pwl_vector [data_points $kind $value $parameter $slope] $vdd]"
        incr slot
    }
    lappend lines "tran 2p [seconds $stop] 0 [seconds $max_step]"

    set names {}
    set may_fail {}
    set slot 0
    foreach probe $probes {
        if {$probe ne ""} {
            lassign $probe kind value
            if {$kind eq "hold"} {
                set data_edge [expr {$value ? "fall" : "rise"}]
                set from [seconds [expr {$edge - 0.6}]]
            } else {
                set data_edge [expr {$value ? "rise" : "fall"}]
                set from [seconds [expr {$settle - 0.3}]]
            }
            lappend lines \
                "meas tran tk$slot when v(ck$slot)=$half rise=1 from=$after" \
                "meas tran td$slot when v(d$slot)=$half $data_edge=1 from=$from" \
                "meas tran tq$slot when v(q$slot)=$half [expr {$value ? "rise" : "fall"}]=1 from=$after" \
                "let fq$slot = v(q$slot)\[length(time)-1\]" \
                "print fq$slot"
            lappend names tk$slot td$slot tq$slot fq$slot
            lappend may_fail tq$slot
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
            set times {}
            foreach key {tk td tq} {
                set value [dict get $values $key$slot]
                lappend times [expr {$value eq "failed" ? "" : $value * 1e9}]
            }
            lassign $times clock data output
            lappend results [dict create final [dict get $values fq$slot] \
                clock $clock data $data output $output]
        }
        incr slot
    }
    return $results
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

# probes of search::together: one run for every search still going
proc compare::probes {parameters} {
    variable searches
    variable settled
    variable vdd
    variable lib
    set probes [lmap search $searches parameter $parameters {
        expr {$parameter eq "" ? "" : [list {*}$search $parameter]}
    }]
    set outcomes {}
    foreach probe $probes search $searches result [timing_run $probes $vdd $lib] {
        if {$probe eq ""} {
            lappend outcomes ""
            continue
        }
        lassign $search kind value
        if {[catch {outcome $result $value $vdd [dict get $settled $value] 0} outcome]} {
            fail "$kind probe of D = $value at [format %.4f [lindex $probe 2]] ns: $outcome"
        }
        lappend outcomes $outcome
    }
    return $outcomes
}

# ------------------------------------------------------------------
# timing figures
# ------------------------------------------------------------------
# Settled CQ, setup and hold at 10% CQ growth, and the least D to Q of
# each data edge, in ns at the cell's pins
proc compare::timing {supply with_lib} {
    variable limits
    variable sweep_points
    variable sweeps
    variable searches
    variable settled
    variable vdd $supply
    variable lib $with_lib

    set figures {}
    set settled {}
    foreach result [timing_run {{settled 1 0} {settled 0 0}} $vdd $lib] value {1 0} {
        set cq [cq $result]
        if {$cq eq "" || [outcome $result $value $vdd $cq 0] ne "captured"} {
            fail "the settled probe did not capture $value"
        }
        dict set settled $value $cq
    }
    dict set figures cq_rise [dict get $settled 1]
    dict set figures cq_fall [dict get $settled 0]

    # setup and hold at 10% CQ growth
    set searches {{setup 1} {setup 0} {hold 1} {hold 0}}
    lassign $limits lower upper
    set saved $search::resolution
    set search::resolution 0.001
    set status [catch {
        search::together compare::probes [lrepeat [llength $searches] [list 0.1 0.1 $lower $upper]]
    } found options]
    set search::resolution $saved
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "SEARCH"} {
            fail "search of [lindex $searches [lindex $code 1]]: $found"
        }
        return -options $options $found
    }

    # pin-level times of the boundary probes
    set boundary [timing_run [lmap search $searches parameter $found {
        list {*}$search $parameter
    }] $vdd $lib]
    # a hold probe that captures 1 ends with D falling
    foreach search $searches result $boundary \
            name {setup_rise setup_fall hold_fall hold_rise} {
        set clock [dict get $result clock]
        set data [dict get $result data]
        dict set figures $name [expr {[lindex $search 0] eq "setup" ? $clock - $data : $data - $clock}]
    }

    # least D to Q around the setup time, on a deck of more slots
    variable ng
    variable sweep_deck
    variable sweep_window
    session::send ng [list "remcirc" "source [file normalize $sweep_deck]"]
    set windows {}
    foreach setup [lrange $found 0 1] {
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
# session
# ------------------------------------------------------------------
proc compare::measure {folder header netlist cell_name lib} {
    variable ng
    variable ngspice
    variable sweep_points
    variable patterns
    variable timings
    set cell [netlist::read_cell $netlist $cell_name]
    set vdd [supply $header]
    file mkdir $folder
    variable sweep_deck [file join $folder sweep.sp]
    set timing_deck [file join $folder timing.sp]
    write_deck $timing_deck $header $netlist $cell_name $cell 4 $lib
    write_deck $sweep_deck $header $netlist $cell_name $cell [expr {2 * $sweep_points}] $lib
    set ng [netlist::session $folder $ngspice]
    set status [catch {
        if {[catch {session::values [session::send ng [list "source [file normalize $timing_deck]"]] {}} message]} {
            fail $message
        }
        set figures [timing $vdd $lib]
        if {!$lib} {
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
    set usage "usage: compare.tcl CELL ?--corner NAME? ?--netlist FILE? ?--dir FOLDER? ?--lib?"
    set cell_name ""
    set corner typ_1p20V_25C
    set netlist ""
    set dir ""
    set lib 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --corner - --netlist - --dir {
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
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }

    # under signoff its corner, header, netlist and run folder
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        foreach name {SIGNOFF_HEADER SIGNOFF_DIR} {
            if {![info exists ::env($name)]} {
                fail "$name is not set"
            }
        }
        set header [netlist::read_text $::env(SIGNOFF_HEADER)]
        print_figures [measure [file join $::env(SIGNOFF_DIR) compare] $header \
            $::env(SIGNOFF_NETLIST) $cell_name $lib]
        return
    }

    if {$netlist eq ""} {
        set netlist [file join $netlist::root build extracted $cell_name.spice]
    }
    lassign [netlist::corner_header $corner] header
    set folder $dir
    if {$folder eq ""} {
        set folder [file join $netlist::root build compare $cell_name $corner[expr {$lib ? "_lib" : ""}]]
    }
    set start [clock milliseconds]
    print_figures [measure $folder $header $netlist $cell_name $lib]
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
