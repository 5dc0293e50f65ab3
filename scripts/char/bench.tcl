# ------------------------------------------------------------------
# bench.tcl   two-instance ngspice bench and its measurements
# ------------------------------------------------------------------
# Instance a stores Q = 0 and instance b stores Q = 1, each by .ic on
# its storage nets. Each has its own clock, data, supply and load, so
# one transient measures a rising and a falling arc. Times are in ns,
# loads in pF, energies in pJ and leakage in pW.

namespace eval bench {
    variable start      0.02
    variable settle     0.5
    variable cq_load    0.001
    variable resolve_more 5.0
}

# ------------------------------------------------------------------ deck
# Reads the port order of the cell's subcircuit.
proc bench::ports {netlist cell} {
    if {![file readable $netlist]} {
        error "missing netlist $netlist"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]
                && [string equal -nocase $name $cell]} {
            foreach word $rest {
                if {[string first = $word] >= 0} break
                lappend found $word
            }
            return [list $found $text]
        }
    }
    error "$netlist holds no subcircuit $cell"
}

# Deck text. recipe holds clock, data, output, and stored (a dict from
# the stored Q level to {net level ...}, levels 0 or 1).
proc bench::deck {cell corner netlist recipe} {
    lassign [ports $netlist $cell] ports text
    set vdd [dict get $corner vdd]

    set expected [list [dict get $recipe clock] [dict get $recipe data] \
        [dict get $recipe output] VDD VSS]
    foreach port $ports {
        if {[string toupper $port] ni $expected} {
            error "$cell has port $port, which the bench does not drive"
        }
    }
    foreach name $expected {
        if {$name ni [string toupper $ports]} {
            error "$cell has no port $name"
        }
    }

    set nets {}
    dict for {level settings} [dict get $recipe stored] {
        foreach {net -} $settings {
            if {![regexp -nocase "\[\\s(\]$net\[\\s)\]" $text]} {
                error "$netlist has no net $net for the stored state"
            }
        }
    }

    set lines [list "* $cell characterisation bench, [dict get $corner name]"]
    foreach line [dict get $corner header] {
        lappend lines $line
    }
    lappend lines ".include [file normalize $netlist]"
    foreach instance {a b} {
        lappend lines "vdd$instance vdd$instance 0 $vdd"
        lappend lines "vclk$instance clk$instance 0 pwl(0 0 1 0)"
        lappend lines "vd$instance d$instance 0 pwl(0 0 1 0)"
        set connections {}
        foreach port $ports {
            switch -- [string toupper $port] {
                VDD     { lappend connections vdd$instance }
                VSS     { lappend connections 0 }
                default {
                    set role [lsearch -exact $expected [string toupper $port]]
                    lappend connections [lindex {clk d q} $role]$instance
                }
            }
        }
        lappend lines "x$instance [join $connections] $cell"
        lappend lines "cl$instance q$instance 0 1e-15"
    }
    foreach instance {a b} level {0 1} {
        set settings [dict get $recipe stored $level]
        set items {}
        foreach {net share} $settings {
            lappend items "v(x$instance.[string tolower $net])=[expr {$share * $vdd}]"
        }
        lappend items "v(q$instance)=[expr {$level * $vdd}]"
        lappend lines ".ic [join $items]"
    }
    set saved {}
    foreach instance {a b} {
        foreach node {clk d q} {
            lappend saved v($node$instance)
        }
        foreach source {vdd vclk vd} {
            lappend saved i($source$instance)
        }
    }
    lappend lines ".save [join $saved]"
    lappend lines ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------ waves
proc bench::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# PWL of a signal that starts at level (0 or 1) and toggles at each
# edge {start slew}; the ramp is straight with its 20-80% time the slew.
proc bench::wave {vdd level edges} {
    set points [list 0 [expr {$level * $vdd}]]
    set last 0.0
    foreach edge $edges {
        lassign $edge begin slew
        set end [expr {$begin + [ramp $slew]}]
        if {$begin <= $last} {
            error "edges of a wave overlap at $begin ns"
        }
        lappend points $begin [expr {$level * $vdd}]
        set level [expr {1 - $level}]
        lappend points $end [expr {$level * $vdd}]
        set last $end
    }
    return $points
}

proc bench::pwl_text {points} {
    set items {}
    foreach {time value} $points {
        lappend items [format %.9g [expr {$time * 1e-9}]] [format %.9g $value]
    }
    return "\[ [join $items] \]"
}

proc bench::seconds {time} {
    return [format %.9g [expr {$time * 1e-9}]]
}

# ------------------------------------------------------------------ runs
# One transient. spec: stop, step (ns); a and b, each {clk points d
# points load pF}; measures, a list of {name text} (text after the
# name); may_fail, names whose measure may fail; finals, nodes whose
# last value is returned as f<node>.
proc bench::run {sessionVar spec} {
    upvar 1 $sessionVar session
    set lines [list "destroy all"]
    foreach instance {a b} {
        set settings [dict get $spec $instance]
        lappend lines "alter @vclk$instance\[pwl\] = [pwl_text [dict get $settings clk]]"
        lappend lines "alter @vd$instance\[pwl\] = [pwl_text [dict get $settings d]]"
        lappend lines "alter cl$instance = [format %.6g [expr {[dict get $settings load] * 1e-12}]]"
    }
    set step [seconds [dict get $spec step]]
    lappend lines "tran $step [seconds [dict get $spec stop]] 0 $step"
    set names {}
    foreach item [dict get $spec measures] {
        lassign $item name text
        lappend lines "meas tran $name $text"
        lappend names $name
    }
    foreach node [dict get $spec finals] {
        lappend lines "let f$node = v($node)\[length(time)-1\]" "print f$node"
        lappend names f$node
    }
    set may_fail {}
    if {[dict exists $spec may_fail]} {
        set may_fail [dict get $spec may_fail]
    }
    return [session::values [session::send session $lines] $names $may_fail]
}

proc bench::crossing {node share direction vdd from {which 1}} {
    set level [format %.6g [expr {$share * $vdd}]]
    return "when v($node)=$level $direction=$which from=[seconds $from]"
}

proc bench::charge {source from to} {
    return "integ i($source) from=[seconds $from] to=[seconds $to]"
}

# Step for a transient whose fastest output edge is about `edge` ns.
proc bench::step_for {edge} {
    return [expr {min(0.02, max(0.001, $edge / 6.0))}]
}

proc bench::require_level {values node want vdd what} {
    set final [dict get $values f$node]
    set share [expr {$final / $vdd}]
    if {($want && $share < 0.9) || (!$want && $share > 0.1)} {
        error [format "%s: Q ended at %.3f V, not at %s" $what $final \
            [expr {$want ? "VDD" : "VSS"}]]
    }
}

# ------------------------------------------------------------------ leakage
# Leakage of every clock, data and stored state, in pW, keyed by the
# Liberty `when` text. With CLK = 1 the stored value is captured first
# and D then moves to its level.
# Leakage is the DC operating point of each state. Nodes that float while
# CLK is high settle over tens of microseconds, which a transient cannot
# afford, so each state gets its own one-instance deck whose storage
# nets are seeded by .nodeset, and the levels found are checked.
proc bench::leakage {sessionVar cell corner netlist recipe} {
    upvar 1 $sessionVar session
    lassign [ports $netlist $cell] ports
    set vdd [dict get $corner vdd]
    set clock [dict get $recipe clock]
    set data [dict get $recipe data]
    set output [dict get $recipe output]
    set folder [dict get $session folder]
    set result [dict create]
    foreach clock_level {0 1} {
        foreach data_level {0 1} {
            foreach stored {0 1} {
                set when [join [list [state_text $clock $clock_level] \
                    [state_text $data $data_level] [state_text $output $stored]] &]
                set seeds [dict get $recipe stored $stored]
                if {$clock_level} {
                    set seeds [concat $seeds [dict get $recipe sensed $stored]]
                } else {
                    set seeds [concat $seeds [dict get $recipe precharged]]
                }

                set lines [list "* $cell leakage, $when, [dict get $corner name]"]
                lappend lines {*}[dict get $corner header]
                lappend lines ".include [file normalize $netlist]"
                lappend lines "vdd vdd 0 $vdd" \
                    "vclk clk 0 [expr {$clock_level * $vdd}]" \
                    "vd d 0 [expr {$data_level * $vdd}]"
                set connections {}
                foreach port $ports {
                    switch -- [string toupper $port] {
                        VDD     { lappend connections vdd }
                        VSS     { lappend connections 0 }
                        default {
                            set role [lsearch -exact [list $clock $data $output] [string toupper $port]]
                            lappend connections [lindex {clk d q} $role]
                        }
                    }
                }
                lappend lines "x1 [join $connections] $cell"
                set items [list "v(q)=[expr {$stored * $vdd}]"]
                foreach {net share} $seeds {
                    lappend items "v(x1.[string tolower $net])=[expr {$share * $vdd}]"
                }
                lappend lines ".nodeset [join $items]" ".end"
                set deck [file join $folder leakage.sp]
                set handle [open $deck w]
                puts $handle [join $lines \n]
                close $handle

                set checked [list q $stored]
                foreach {net share} $seeds {
                    lappend checked x1.[string tolower $net] $share
                }
                set commands [list "source [file normalize $deck]" "op" \
                    "let leak_pw = -1e12 * (v(vdd) * i(vdd) + v(clk) * i(vclk) + v(d) * i(vd))" \
                    "print leak_pw"]
                set names {leak_pw}
                set index 0
                foreach {node share} $checked {
                    lappend commands "let level$index = v($node) / $vdd" "print level$index"
                    lappend names level$index
                    incr index
                }
                lappend commands "remcirc"
                set values [session::values [session::send session $commands] $names]
                set index 0
                foreach {node share} $checked {
                    set level [dict get $values level$index]
                    if {abs($level - $share) > 0.1} {
                        error [format "leakage %s: the operating point left %s at %.3f of the supply, not %s" \
                            $when $node $level $share]
                    }
                    incr index
                }
                dict set result $when [dict get $values leak_pw]
            }
        }
    }
    return $result
}

proc bench::state_text {pin level} {
    return [expr {$level ? $pin : "!$pin"}]
}

# ------------------------------------------------------------------ clock edge
# CLK rises with D held at the opposite of each stored value, so Q
# rises in a and falls in b. Returns delays, slews and internal
# energies (supply energy less leakage, less C*VDD^2 for the rise).
proc bench::clock_edge {sessionVar corner slew load leak_rise leak_fall {energy 1}} {
    upvar 1 $sessionVar session
    variable start
    set vdd [dict get $corner vdd]
    set ramp [ramp $slew]
    set stop [expr {$start + $ramp + 0.5 + 4.0 * (0.025 + 4.0 * $load)}]
    set clock50 [expr {$start + $ramp / 2.0}]
    set spec [dict create stop $stop step [step_for [expr {0.025 + 4.0 * $load}]] \
        finals {qa qb} measures {}]
    dict set spec a [dict create clk [wave $vdd 0 [list [list $start $slew]]] \
        d [wave $vdd 1 {}] load $load]
    dict set spec b [dict create clk [wave $vdd 0 [list [list $start $slew]]] \
        d [wave $vdd 0 {}] load $load]
    dict lappend spec measures \
        [list ra50 [crossing qa 0.5 rise $vdd 0]] \
        [list ra20 [crossing qa 0.2 rise $vdd 0]] \
        [list ra80 [crossing qa 0.8 rise $vdd 0]] \
        [list fb50 [crossing qb 0.5 fall $vdd 0]] \
        [list fb80 [crossing qb 0.8 fall $vdd 0]] \
        [list fb20 [crossing qb 0.2 fall $vdd 0]]
    if {$energy} {
        dict lappend spec measures \
            [list ea [charge vdda 0 $stop]] [list eb [charge vddb 0 $stop]]
    }
    set values [run session $spec]
    require_level $values qa 1 $vdd "CLK to Q rise"
    require_level $values qb 0 $vdd "CLK to Q fall"
    set result [dict create \
        rise_delay [expr {[dict get $values ra50] * 1e9 - $clock50}] \
        rise_slew  [expr {([dict get $values ra80] - [dict get $values ra20]) * 1e9}] \
        fall_delay [expr {[dict get $values fb50] * 1e9 - $clock50}] \
        fall_slew  [expr {([dict get $values fb20] - [dict get $values fb80]) * 1e9}]]
    if {$energy} {
        set load_energy [expr {$load * $vdd * $vdd}]
        dict set result rise_energy [expr {-[dict get $values ea] * $vdd * 1e12
            - $leak_rise * $stop * 1e-9 - $load_energy}]
        dict set result fall_energy [expr {-[dict get $values eb] * $vdd * 1e12
            - $leak_fall * $stop * 1e-9}]
    }
    return $result
}

# ------------------------------------------------------------------ pin toggles
# Toggles one input twice with the other input held so that Q keeps
# its stored value. The clock rises and falls in both instances; the
# data leaves its stored level and returns. pin is clock or data; with
# clock_high the clock first rises at the fastest slew and the data pin
# toggles after it. Returns, per instance, the rise and fall energy
# (pJ) and the pin's rise and fall capacitance (pF). leak is a dict of
# the leakage of the states the windows start in, keyed a_first,
# a_second, b_first, b_second.
proc bench::toggle {sessionVar corner pin slew fastest clock_high leak} {
    upvar 1 $sessionVar session
    variable start
    variable settle
    set vdd [dict get $corner vdd]
    set ramp [ramp $slew]
    set first $start
    if {$clock_high} {
        set first [expr {$start + [ramp $fastest] + $settle}]
    }
    set second [expr {$first + $ramp + $settle}]
    set stop [expr {$second + $ramp + $settle}]
    set spec [dict create stop $stop step [step_for [expr {max(0.03, $ramp)}]] \
        finals {qa qb} measures {}]
    foreach instance {a b} stored {0 1} {
        set edges [list [list $first $slew] [list $second $slew]]
        if {$pin eq "clock"} {
            set clk [wave $vdd 0 $edges]
            set d [wave $vdd $stored {}]
            set source vclk$instance
        } else {
            set clk [wave $vdd 0 [expr {$clock_high ? [list [list $start $fastest]] : {}}]]
            set d [wave $vdd $stored $edges]
            set source vd$instance
        }
        dict set spec $instance [dict create clk $clk d $d load 0.001]
        dict lappend spec measures \
            [list s1$instance [charge vdd$instance $first $second]] \
            [list s2$instance [charge vdd$instance $second $stop]] \
            [list p1$instance [charge $source $first $second]] \
            [list p2$instance [charge $source $second $stop]]
        if {$pin eq "data"} {
            set extreme [expr {$stored ? "min" : "max"}]
            dict lappend spec measures [list m$instance \
                "$extreme v(q$instance) from=[seconds $first] to=[seconds $stop]"]
        }
    }
    set values [run session $spec]

    set result [dict create]
    foreach instance {a b} stored {0 1} {
        require_level $values q$instance $stored $vdd "$pin toggle"
        if {$pin eq "data"} {
            set extreme [expr {[dict get $values m$instance] / $vdd}]
            if {($stored && $extreme < 0.9) || (!$stored && $extreme > 0.1)} {
                error [format "Q moved to %.3f V while D changed" [dict get $values m$instance]]
            }
        }

        # The clock starts low in both instances, the data at the stored
        # value, so each window is named by the edge the pin makes in it.
        set first_edge [expr {$pin eq "data" && $stored ? "fall" : "rise"}]
        set second_edge [expr {$first_edge eq "rise" ? "fall" : "rise"}]
        set windows [list \
            $first_edge  s1 p1 ${instance}_first  [expr {$second - $first}] \
            $second_edge s2 p2 ${instance}_second [expr {$stop - $second}]]
        set figures [dict create]
        foreach {edge supply pin_charge leak_key length} $windows {
            set energy [expr {-[dict get $values $supply$instance] * $vdd * 1e12
                - [dict get $leak $leak_key] * $length * 1e-9}]
            set charge [expr {[dict get $values $pin_charge$instance] / $vdd * 1e12}]
            if {$edge eq "rise"} {
                set charge [expr {-$charge}]
            }
            dict set figures ${edge}_energy $energy
            dict set figures ${edge}_capacitance $charge
        }
        dict set result $instance $figures
    }
    return $result
}

# ------------------------------------------------------------------ constraints
# Probe of a pair of constraint searches. kind is setup or hold. Per
# instance: parameter (ns, "" if its search is done), data slew and
# clock slew. In a the captured value is 1 and in b it is 0. For setup
# the data moves to the captured value `parameter` before the clock's
# 50% point; for hold it leaves it `parameter` after. settled is a
# dict {a cq b cq}. Returns the two outcomes.
proc bench::constraint_probe {sessionVar corner kind data_slew clock_slew settled parameters} {
    upvar 1 $sessionVar session
    variable start
    variable cq_load
    variable resolve_more
    set vdd [dict get $corner vdd]
    set clock_ramp [ramp $clock_slew]
    set data_ramp [ramp $data_slew]
    set spec [dict create step 0.005 finals {qa qb} measures {} may_fail {ta tb}]
    set stop 0.0
    set clock50 [dict create]
    foreach instance {a b} want {1 0} parameter $parameters {
        set stored [expr {1 - $want}]
        set cq [dict get $settled $instance]
        if {$parameter eq ""} {
            set base $start
            set d [wave $vdd $want {}]
            set last [expr {$base + $clock_ramp}]
        } else {
            set data50 [expr {$kind eq "setup" ? -$parameter : $parameter}]
            set offset [expr {$clock_ramp / 2.0 + $data50 - $data_ramp / 2.0}]
            set base [expr {$start - min(0.0, $offset)}]
            set data_begin [expr {$base + $offset}]
            if {$kind eq "setup"} {
                set d [wave $vdd $stored [list [list $data_begin $data_slew]]]
            } else {
                set d [wave $vdd $want [list [list $data_begin $data_slew]]]
            }
            set last [expr {max($base + $clock_ramp, $data_begin + $data_ramp)}]
        }
        dict set clock50 $instance [expr {$base + $clock_ramp / 2.0}]
        set stop [expr {max($stop, $last + 0.3 + 3.0 * $cq)}]
        dict set spec $instance [dict create clk [wave $vdd 0 [list [list $base $clock_slew]]] \
            d $d load $cq_load]
        set direction [expr {$want ? "rise" : "fall"}]
        dict lappend spec measures [list t$instance [crossing q$instance 0.5 $direction $vdd 0 last]]
    }
    dict set spec stop $stop
    set values [run session $spec]

    # Near the capture limit the sense stage can take nanoseconds to
    # resolve. A Q still between the rails gets one longer run before
    # it counts as an error.
    foreach instance {a b} {
        set share [expr {[dict get $values fq$instance] / $vdd}]
        if {$share > 0.1 && $share < 0.9} {
            dict set spec stop [expr {$stop + $resolve_more}]
            set values [run session $spec]
            break
        }
    }

    set outcomes {}
    foreach instance {a b} want {1 0} parameter $parameters {
        if {$parameter eq ""} {
            lappend outcomes ""
            continue
        }
        set crossing [dict get $values t$instance]
        set cq ""
        if {$crossing ne "failed"} {
            set cq [expr {$crossing * 1e9 - [dict get $clock50 $instance]}]
        }
        set index [expr {$instance eq "a" ? 0 : 1}]
        if {[catch {search::outcome $vdd [dict get $values fq$instance] $want \
                $cq [dict get $settled $instance]} outcome]} {
            return -code error -errorcode [list SEARCH $index] \
                [format "%s at %.4f ns: %s" $kind $parameter $outcome]
        }
        lappend outcomes $outcome
    }
    return $outcomes
}
