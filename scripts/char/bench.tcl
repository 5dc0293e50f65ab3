# ------------------------------------------------------------------
# bench.tcl   two-instance ngspice bench and its measurements
# ------------------------------------------------------------------
# Each instance stores its Q by .ic on its storage nets and has its
# own clock, data, supply and load. In the main deck instance a stores
# Q = 0 and b stores Q = 1, so one transient measures a rising and a
# falling arc. Times are in ns, loads in pF, energies in pJ and leakage
# in pW.

namespace eval bench {
    variable start        0.02
    variable settle       0.5
    variable gap          0.2
    variable precharge    0.5
    variable short        0.05
    variable resolve_more 5.0

    # largest step of a constraint run (ns); a step of 2 ps moves the
    # settled CQ at the first grid point by less than 1 ps
    variable constraint_step 0.01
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
# the stored Q level to {net level ...}, levels 0 or 1). instances maps
# each instance name to the Q level it stores.
proc bench::deck {cell corner netlist recipe {instances {a 0 b 1}}} {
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
    foreach instance [dict keys $instances] {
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
    dict for {instance level} $instances {
        set settings [dict get $recipe stored $level]
        set items {}
        foreach {net share} $settings {
            lappend items "v(x$instance.[string tolower $net])=[expr {$share * $vdd}]"
        }
        lappend items "v(q$instance)=[expr {$level * $vdd}]"
        lappend lines ".ic [join $items]"
    }
    set saved {}
    foreach instance [dict keys $instances] {
        foreach node {clk d q} {
            lappend saved v($node$instance)
        }
        foreach net [inner_nets $recipe] {
            lappend saved v(x$instance.$net)
        }
        foreach source {vdd vclk vd} {
            lappend saved i($source$instance)
        }
    }
    lappend lines ".save [join $saved]"
    lappend lines ".end"
    return [join $lines \n]\n
}

# Storage and sense nets of a recipe, in lower case
proc bench::inner_nets {recipe} {
    set nets {}
    foreach {net -} [concat [dict get $recipe stored 0] [dict get $recipe sensed 0]] {
        lappend nets [string tolower $net]
    }
    return $nets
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
# One transient. spec: stop, step (ns); instances, a dict from each
# instance name to {clk points d points load pF}; measures, a list of
# {name text} (text after the name); may_fail, names whose measure may
# fail; finals, nodes whose last value is returned as f<node>, with
# each dot of an inner net's name written as an underscore.
#
# Trapezoidal integration can stall at a breakpoint of one source while
# a node of another instance floats (A of a cell that has captured 0
# with D low), so a transient stopped by "timestep too small" is run
# once more with a fifth of the step. Any other error, or a second
# failure, stands.
proc bench::run {sessionVar spec} {
    upvar 1 $sessionVar session
    set lines [list "destroy all"]
    dict for {instance settings} [dict get $spec instances] {
        lappend lines "alter @vclk$instance\[pwl\] = [pwl_text [dict get $settings clk]]"
        lappend lines "alter @vd$instance\[pwl\] = [pwl_text [dict get $settings d]]"
        lappend lines "alter cl$instance = [format %.6g [expr {[dict get $settings load] * 1e-12}]]"
    }
    set step [seconds [dict get $spec step]]
    set tran [llength $lines]
    lappend lines "tran $step [seconds [dict get $spec stop]] 0 $step"
    set names {}
    foreach item [dict get $spec measures] {
        lassign $item name text
        lappend lines "meas tran $name $text"
        lappend names $name
    }
    foreach node [dict get $spec finals] {
        set name f[string map {. _} $node]
        lappend lines "let $name = v($node)\[length(time)-1\]" "print $name"
        lappend names $name
    }
    set may_fail {}
    if {[dict exists $spec may_fail]} {
        set may_fail [dict get $spec may_fail]
    }
    if {![catch {session::values [session::send session $lines] $names $may_fail} values]} {
        return $values
    }
    if {![string match -nocase "*timestep too small*" $values]} {
        error $values
    }
    set step [seconds [expr {[dict get $spec step] / 5.0}]]
    lset lines $tran "tran $step [seconds [dict get $spec stop]] 0 $step"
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
proc bench::clock_edge {sessionVar corner slew load leak_rise leak_fall} {
    upvar 1 $sessionVar session
    variable start
    set vdd [dict get $corner vdd]
    set ramp [ramp $slew]
    set stop [expr {$start + $ramp + 0.5 + 4.0 * (0.025 + 4.0 * $load)}]
    set clock50 [expr {$start + $ramp / 2.0}]
    set spec [dict create stop $stop step [step_for [expr {0.025 + 4.0 * $load}]] \
        finals {qa qb} measures {}]
    dict set spec instances a [dict create clk [wave $vdd 0 [list [list $start $slew]]] \
        d [wave $vdd 1 {}] load $load]
    dict set spec instances b [dict create clk [wave $vdd 0 [list [list $start $slew]]] \
        d [wave $vdd 0 {}] load $load]
    dict lappend spec measures \
        [list ra50 [crossing qa 0.5 rise $vdd 0]] \
        [list ra20 [crossing qa 0.2 rise $vdd 0]] \
        [list ra80 [crossing qa 0.8 rise $vdd 0]] \
        [list fb50 [crossing qb 0.5 fall $vdd 0]] \
        [list fb80 [crossing qb 0.8 fall $vdd 0]] \
        [list fb20 [crossing qb 0.2 fall $vdd 0]] \
        [list ea [charge vdda 0 $stop]] [list eb [charge vddb 0 $stop]]
    set values [run session $spec]
    require_level $values qa 1 $vdd "CLK to Q rise"
    require_level $values qb 0 $vdd "CLK to Q fall"
    set result [dict create \
        rise_delay [expr {[dict get $values ra50] * 1e9 - $clock50}] \
        rise_slew  [expr {([dict get $values ra80] - [dict get $values ra20]) * 1e9}] \
        fall_delay [expr {[dict get $values fb50] * 1e9 - $clock50}] \
        fall_slew  [expr {([dict get $values fb20] - [dict get $values fb80]) * 1e9}]]
    set load_energy [expr {$load * $vdd * $vdd}]
    dict set result rise_energy [expr {-[dict get $values ea] * $vdd * 1e12
        - $leak_rise * $stop * 1e-9 - $load_energy}]
    dict set result fall_energy [expr {-[dict get $values eb] * $vdd * 1e12
        - $leak_fall * $stop * 1e-9}]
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
        dict set spec instances $instance [dict create clk $clk d $d load 0.001]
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
# Search bounds (ns) of a constraint at one grid point. The earliest
# data edge a setup search may probe lies `early` before the clock's 50%
# point, which fixes the length of the cycle that clocks the stored value
# in. A hold search starts with the data's 50% point `settle` before the
# clock edge begins, so that with a slow data slew the earlier data edge
# settles no longer before the edge than a hold probe needs.
proc bench::constraint_bounds {kind data_slew clock_slew} {
    variable settle
    set data_ramp [ramp $data_slew]
    set clock_ramp [ramp $clock_slew]
    set reach [expr {$data_ramp + $clock_ramp + 1.0}]
    if {$kind eq "setup"} {
        return [list [expr {-$reach}] [expr {($data_ramp + $clock_ramp) / 2.0 + $settle}]]
    }
    return [list [expr {-($clock_ramp / 2.0 + $settle)}] $reach]
}

# Clock and data timing (ns) shared by every probe of one kind, grid
# point and history. A changing Q is clocked in by a clock pulse at the
# fastest slew that starts at `start`, and the data of a hold probe
# moves to the captured value at `move`, at move_slew (the fastest slew
# where not given). In history high it moves `settle` after the pulse
# has risen, so the bridge turns on, and the low phase before the
# measured edge lasts `precharge`. In history low the pulse lasts
# `settle`, the data moves `gap` after it has fallen and is settled for
# at least `settle` before the measured edge. History idle has the
# timing of history low without the pulse. Either way the measured
# edge begins at `begin`, late enough that the earliest data edge of
# the search range follows the move.
#
# A setup probe keeps the data at the other value through the pulse,
# so its settled CQ comes from the same cycle with the data moved early
# in the low phase, at `reference` and reference_slew: in history low
# and idle at `move`, in history high `short` after the clock has
# fallen, at the fastest slew, which alone settles in a low phase of
# `precharge`.
proc bench::constraint_timing {kind data_slew clock_slew fastest history {move_slew ""}} {
    variable start
    variable settle
    variable gap
    variable short
    variable precharge
    if {$move_slew eq ""} {
        set move_slew $fastest
    }
    set fast [ramp $fastest]
    set move_ramp [ramp $move_slew]
    set clock_ramp [ramp $clock_slew]
    set data_ramp [ramp $data_slew]
    lassign [constraint_bounds $kind $data_slew $clock_slew] lower upper
    set early [expr {$kind eq "setup" ? $upper : -$lower}]
    set room [expr {$early + $data_ramp / 2.0 - $clock_ramp / 2.0}]
    switch -- $history {
        high {
            set move [expr {$start + $fast + $settle}]
            set free [expr {$move + $move_ramp + $gap}]
            set begin [expr {max($free + $fast + $precharge, $free + $room)}]
            set fall [expr {$begin - $precharge - $fast}]
            set reference [expr {$fall + $fast + $short}]
            set reference_slew $fastest
        }
        low - idle {
            set fall [expr {$start + $fast + $settle}]
            set move [expr {$fall + $fast + $gap}]
            set free [expr {$move + $move_ramp + $gap}]
            set begin [expr {max($move + $move_ramp + $settle, $free + $room)}]
            set reference $move
            set reference_slew $move_slew
        }
        default {
            error "unknown history '$history'"
        }
    }
    return [dict create move $move move_slew $move_slew free $free fall $fall begin $begin \
        reference $reference reference_slew $reference_slew]
}

# Searches of one grid point, each {name want keep history own}. Search
# a captures 1 and b captures 0. A changing Q is clocked in by history
# high or low, or starts idle, with the earlier data edge at the fastest
# slew and, where the data slew is slower, at the data slew (own). A
# setup in history high has its reference edge at the fastest slew
# alone. One kept Q of each value follows.
proc bench::constraint_searches {kind data_slew fastest} {
    set variants {{high 0} {low 0} {idle 0}}
    if {$data_slew != $fastest} {
        if {$kind eq "hold"} {
            lappend variants {high 1}
        }
        lappend variants {low 1} {idle 1}
    }
    set searches {}
    foreach prefix {a b} want {1 0} {
        foreach variant $variants {
            lassign $variant history own
            lappend searches [list $prefix[string index $history 0][expr {$own ? "o" : "f"}] \
                $want 0 $history $own]
        }
        lappend searches [list ${prefix}k $want 1 high 0]
    }
    return $searches
}

# Instances of a deck for searches, each with the Q it stores at the start
proc bench::constraint_instances {searches} {
    set instances {}
    foreach search $searches {
        lassign $search name want keep
        dict set instances $name [expr {$keep ? $want : 1 - $want}]
    }
    return $instances
}

# Waves of one search of the constraint deck. For setup the data moves
# to the captured value want `parameter` before the measured clock's 50%
# point, for hold it leaves want `parameter` after it; with parameter ""
# it is settled.
#
# A changing Q is clocked in first (bench::constraint_timing), except
# in history idle, which starts from the operating point of the stored
# state with the clock low, as a cell whose clock has stopped. Hold
# grows the longer the clock has been low before the data moves, and
# idle is the limit. A hold probe and its settled run move the data to
# want at `move`. A setup
# probe keeps the data at the other value until its edge, and its
# settled run moves it at `reference`, early in the same low phase.
#
# A kept Q starts from the operating point of its stored state with the
# clock low and D at the other value, which is where a cell ends that
# has sat with its clock stopped. For a hold probe D moves to the stored
# value at `move` of history high. That start needs the longest hold for
# a kept 1 at the first grid point, longer than with D held at the
# stored value from the start or after a clocked-in cycle with a low
# phase of 0.5 ns, because X, Y and Z have settled in full with D low.
# It takes the measured edge of history high.
#
# Returns clk, d, begin and clock50 of the measured edge, and last, the
# end of the last ramp.
proc bench::constraint_waves {vdd kind search parameter data_slew clock_slew fastest} {
    variable start
    lassign $search - want keep history own
    set timing [constraint_timing $kind $data_slew $clock_slew $fastest $history \
        [expr {$own ? $data_slew : $fastest}]]
    set begin [dict get $timing begin]
    set clock_ramp [ramp $clock_slew]
    set data_ramp [ramp $data_slew]
    set edges {}
    set clock_edges {}
    if {$keep} {
        set level [expr {$parameter eq "" ? $want : 1 - $want}]
        if {$kind eq "hold" && $parameter ne ""} {
            lappend edges [list [dict get $timing move] $fastest]
        }
    } else {
        set level [expr {1 - $want}]
        if {$history ne "idle"} {
            lappend clock_edges [list $start $fastest] [list [dict get $timing fall] $fastest]
        }
        if {$kind eq "hold"} {
            lappend edges [list [dict get $timing move] [dict get $timing move_slew]]
        } elseif {$parameter eq ""} {
            lappend edges [list [dict get $timing reference] [dict get $timing reference_slew]]
        }
    }

    set last [expr {$begin + $clock_ramp}]
    foreach edge $edges {
        set last [expr {max($last, [lindex $edge 0] + [ramp [lindex $edge 1]])}]
    }
    if {$parameter ne ""} {
        set data50 [expr {$kind eq "setup" ? -$parameter : $parameter}]
        set data_begin [expr {$begin + $clock_ramp / 2.0 + $data50 - $data_ramp / 2.0}]
        if {$data_begin < [dict get $timing free] - 1e-9} {
            error [format "%s probe at %.4f ns lies outside its search bounds" $kind $parameter]
        }
        lappend edges [list $data_begin $data_slew]
        set last [expr {max($last, $data_begin + $data_ramp)}]
    }
    lappend clock_edges [list $begin $clock_slew]
    return [dict create clk [wave $vdd 0 $clock_edges] d [wave $vdd $level $edges] \
        begin $begin clock50 [expr {$begin + $clock_ramp / 2.0}] last $last]
}

# Spec of one constraint transient at one load. parameters holds one
# for the instances of search a and one for those of b ("" where the
# search is done or settled). Each changing
# instance measures its last 50% crossing after the measured edge
# begins, each kept one the extreme of its Q over the whole run, and
# every instance returns the final levels of Q and of the recipe's
# inner nets. settled holds the settled CQ (ns) of each changing
# search. Returns the spec and the measured clock's 50% point of each
# instance.
proc bench::constraint_spec {corner recipe kind data_slew clock_slew fastest load searches \
        settled parameters} {
    variable start
    variable constraint_step
    set vdd [dict get $corner vdd]
    set spec [dict create step $constraint_step finals {} measures {} may_fail {}]
    set longest [tcl::mathfunc::max {*}[dict values $settled]]
    set stop 0.0
    set clock50 [dict create]
    foreach search $searches {
        lassign $search name want keep
        set parameter [lindex $parameters [expr {1 - $want}]]
        set waves [constraint_waves $vdd $kind $search $parameter $data_slew $clock_slew $fastest]
        dict set clock50 $name [dict get $waves clock50]
        set cq [expr {$keep ? $longest : [dict get $settled $name]}]
        set stop [expr {max($stop, [dict get $waves last] + 0.3 + 3.0 * $cq)}]
        dict set spec instances $name [dict create clk [dict get $waves clk] \
            d [dict get $waves d] load $load]
        dict lappend spec finals q$name {*}[lmap net [inner_nets $recipe] {
            string cat x$name. $net
        }]
        if {$keep} {
            set extreme [expr {$want ? "min" : "max"}]
            dict lappend spec measures [list m$name "$extreme v(q$name) from=[seconds $start]"]
        } else {
            set direction [expr {$want ? "rise" : "fall"}]
            dict lappend spec measures [list t$name [crossing q$name 0.5 $direction $vdd \
                [dict get $waves begin] last]]
            dict lappend spec may_fail t$name
        }
    }
    dict set spec stop $stop
    return [list $spec $clock50]
}

# The value (0 or 1) with whose stored and sensed levels, and Q, every
# inner net of an instance agrees within 10% of the supply at the end of
# a run with the clock high, or "" while the cell is still deciding
proc bench::final_value {values recipe instance vdd} {
    foreach value {0 1} {
        set levels [list fq$instance $value]
        foreach {net level} [concat [dict get $recipe stored $value] \
                [dict get $recipe sensed $value]] {
            lappend levels fx${instance}_[string tolower $net] $level
        }
        set agrees 1
        foreach {name level} $levels {
            if {abs([dict get $values $name] / $vdd - $level) > 0.1} {
                set agrees 0
                break
            }
        }
        if {$agrees} {
            return $value
        }
    }
    return ""
}

# Runs a constraint spec. Near the capture limit the sense stage can
# stay undecided for nanoseconds with Q still at its rail, and lose the
# stored value after that, so a run that ends with any instance still
# deciding is run once more, longer by the resolve time.
proc bench::constraint_run {sessionVar corner recipe spec} {
    upvar 1 $sessionVar session
    variable resolve_more
    set vdd [dict get $corner vdd]
    set values [run session $spec]
    foreach instance [dict keys [dict get $spec instances]] {
        if {[final_value $values $recipe $instance $vdd] eq ""} {
            dict set spec stop [expr {[dict get $spec stop] + $resolve_more}]
            return [run session $spec]
        }
    }
    return $values
}

# Settled CQ (ns) of each changing search of one grid point and load,
# from one run with every search settled
proc bench::constraint_settled {sessionVar corner recipe kind data_slew clock_slew fastest load \
        searches} {
    upvar 1 $sessionVar session
    set vdd [dict get $corner vdd]

    # a first guess of the run's length, from the load
    set guess [dict create]
    foreach search $searches {
        dict set guess [lindex $search 0] [expr {0.2 + 4.0 * $load}]
    }
    lassign [constraint_spec $corner $recipe $kind $data_slew $clock_slew $fastest $load \
        $searches $guess {"" ""}] spec clock50
    set values [constraint_run session $corner $recipe $spec]
    set result [dict create]
    foreach search $searches {
        lassign $search name want keep
        if {[final_value $values $recipe $name $vdd] ne $want} {
            error "settled CQ: instance $name did not end with Q = $want"
        }
        if {$keep} {
            continue
        }
        set crossing [dict get $values t$name]
        if {$crossing eq "failed"} {
            error "settled CQ: Q of instance $name crossed 50% at no time"
        }
        dict set result $name [expr {$crossing * 1e9 - [dict get $clock50 $name]}]
    }
    return $result
}

# Probe of searches a and b of one grid point at one load, each over
# its instances. kind is setup or hold. A changing Q is captured where it
# reaches want within 1.1 times its settled CQ and its cell ends decided
# on want, a kept Q where it stays within 10% of its rail and its cell
# ends decided on want. A search is captured where every instance is.
# Returns the two outcomes, "" for a search given no parameter.
proc bench::constraint_probe {sessionVar corner recipe kind data_slew clock_slew fastest load \
        searches settled parameters} {
    upvar 1 $sessionVar session
    set vdd [dict get $corner vdd]
    lassign [constraint_spec $corner $recipe $kind $data_slew $clock_slew $fastest $load \
        $searches $settled $parameters] spec clock50
    set values [constraint_run session $corner $recipe $spec]

    set outcomes {}
    foreach want {1 0} parameter $parameters index {0 1} {
        if {$parameter eq ""} {
            lappend outcomes ""
            continue
        }
        set captured 1
        foreach search $searches {
            lassign $search name level keep
            if {$level != $want} {
                continue
            }
            if {[catch {
                if {$keep} {
                    set outcome not_captured
                    if {[final_value $values $recipe $name $vdd] eq $want} {
                        set outcome [search::kept $vdd [dict get $values m$name] \
                            [dict get $values fq$name] $want]
                    }
                } else {
                    set crossing [dict get $values t$name]
                    set cq ""
                    if {$crossing ne "failed"} {
                        set cq [expr {$crossing * 1e9 - [dict get $clock50 $name]}]
                    }
                    set final [dict get $values fq$name]
                    set share [expr {$final / $vdd}]
                    if {[final_value $values $recipe $name $vdd] eq ""
                            && ($share < 0.1 || $share > 0.9)} {
                        set outcome not_captured
                    } else {
                        set outcome [search::outcome $vdd $final $want $cq \
                            [dict get $settled $name]]
                    }
                }
            } message]} {
                return -code error -errorcode [list SEARCH $index] \
                    [format "%s %s at %.4f ns: %s" $kind $name $parameter $message]
            }
            if {$outcome ne "captured"} {
                set captured 0
            }
        }
        lappend outcomes [expr {$captured ? "captured" : "not_captured"}]
    }
    return $outcomes
}
